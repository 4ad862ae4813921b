* comparator and self-oscillation loop over one conversion
.param vcm=0.55 vd=1.92m
.param slow=0

* separate supplies so the loop power can be read alone
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

* enable from the logic, high for 170 ns
VEN end 0 pwl(0 0 5n 0 5.15n {vdd} 175n {vdd} 175.15n 0)
REN end en 500

* top plates at the first-decision common mode, 1 LSB apart
* The 0.55 V end is the slowest decision at every corner.
VIP inpd 0 {vcm+vd/2}
VIN innd 0 {vcm-vd/2}
RIP inpd inp 2k
RIN innd inn 2k
XCIP inp 0 cap_cmim w=27.8u l=27.8u
XCIN inn 0 cap_cmim w=27.8u l=27.8u

XCMP inp inn clkc outp outn vddc 0 comparator
* SLOW from the logic, low for the cycle rows
VSLOW slow 0 {slow*vdd}
XLOOP en outp outn clkc cmprdy slow vddl 0 async_loop

* loads: a standard-cell input on each output, the logic on CMPRDY
XLP outp 0 cparasitic c=5f
XLN outn 0 cparasitic c=5f
XLR cmprdy 0 cparasitic c=10f

.save v(en) v(clkc) v(vddl) i(vddl) i(vddc)
.tran 20p 190n

.control
run
let vh = v(vddl)[0]/2
meas tran start trig v(en) val=$&vh rise=1 targ v(clkc) val=$&vh rise=1
meas tran t1 when v(clkc)=$&vh rise=1
meas tran t25 when v(clkc)=$&vh rise=25
let cycle = (t25-t1)/24*1e9

* longest single period
set longest = 0
let k = 1
while k < 25
  let kn = k + 1
  meas tran ta when v(clkc)=$&vh rise=$&k
  meas tran tb when v(clkc)=$&vh rise=$&kn
  let period = (tb-ta)*1e9
  if period > $longest
    set longest = $&period
  end
  let k = k + 1
end

* power at 23 cycles a conversion and 5 MS/s
meas tran qloop integ i(vddl) from=$&t1 to=$&t25
meas tran qcmp integ i(vddc) from=$&t1 to=$&t25
let loop_uw = -qloop/24*v(vddl)[0]*23*5e6*1e6
let cmp_uw = -qcmp/24*v(vddl)[0]*23*5e6*1e6

* no stray clock once EN is low
meas tran idle max v(clkc) from=176n to=190n

let start_ns = start*1e9
echo "cycle_ns = $&cycle"
echo "cycle_max_ns = $longest"
echo "start_ns = $&start_ns"
echo "loop_power_uw = $&loop_uw"
echo "comparator_power_uw = $&cmp_uw"
echo "clkc_idle_v = $&idle"

* the slow cycle, 20 of them inside the enable
alterparam slow=1
reset
run
let vh = v(vddl)[0]/2
meas tran t1 when v(clkc)=$&vh rise=1
meas tran t21 when v(clkc)=$&vh rise=21
let slow_cycle = (t21-t1)/20*1e9
echo "slow_cycle_ns = $&slow_cycle"
.endc
.end
