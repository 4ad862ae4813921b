* dac_steps: each DAC bit's step on the TOPP plate against the 256-LSB step
* A stiff reference keeps the droop out, so the ratios are those of the capacitors.
.param tfall=35n spacing=20n

vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10

* sample 0.5 V on both plates, then hold
* The run starts in track. Started in hold, the top plates, the LSB nodes and the floating
* bottom plates of bits 7 and 6 have no DC path, and the operating point only converged
* through ngspice's transient fallback. In track the switches and the LSB reset set them.
* The boost capacitors then start with VDD less the input instead of a full VDD, which still
* closes the switches on a DC input well before the sampling edge.
vinp inpsrc 0 0.5
vinn innsrc 0 0.5
rinp inpsrc inp 100
rinn innsrc inn 100
vclk clksrc 0 pwl(0 {vdd} {tfall} {vdd} {tfall+0.15n} 0)
rclk clksrc clk 200
xswitchp inp topp clk vdd 0 boostp bootstrap_switch
xswitchn inn topn clk vdd 0 boostn bootstrap_switch

* one bit at a time, high for 10 ns, MSB first
vdp9 dp9s 0 pwl(0 0 {tfall+1*spacing} 0 {tfall+1*spacing+0.1n} {vdd} {tfall+1*spacing+10n} {vdd} {tfall+1*spacing+10.1n} 0)
vdp8 dp8s 0 pwl(0 0 {tfall+2*spacing} 0 {tfall+2*spacing+0.1n} {vdd} {tfall+2*spacing+10n} {vdd} {tfall+2*spacing+10.1n} 0)
vdp7 dp7s 0 pwl(0 0 {tfall+3*spacing} 0 {tfall+3*spacing+0.1n} {vdd} {tfall+3*spacing+10n} {vdd} {tfall+3*spacing+10.1n} 0)
vdp6 dp6s 0 pwl(0 0 {tfall+4*spacing} 0 {tfall+4*spacing+0.1n} {vdd} {tfall+4*spacing+10n} {vdd} {tfall+4*spacing+10.1n} 0)
vdp5 dp5s 0 pwl(0 0 {tfall+5*spacing} 0 {tfall+5*spacing+0.1n} {vdd} {tfall+5*spacing+10n} {vdd} {tfall+5*spacing+10.1n} 0)
vdp4 dp4s 0 pwl(0 0 {tfall+6*spacing} 0 {tfall+6*spacing+0.1n} {vdd} {tfall+6*spacing+10n} {vdd} {tfall+6*spacing+10.1n} 0)
vdp3 dp3s 0 pwl(0 0 {tfall+7*spacing} 0 {tfall+7*spacing+0.1n} {vdd} {tfall+7*spacing+10n} {vdd} {tfall+7*spacing+10.1n} 0)
vdp2 dp2s 0 pwl(0 0 {tfall+8*spacing} 0 {tfall+8*spacing+0.1n} {vdd} {tfall+8*spacing+10n} {vdd} {tfall+8*spacing+10.1n} 0)
vdp1 dp1s 0 pwl(0 0 {tfall+9*spacing} 0 {tfall+9*spacing+0.1n} {vdd} {tfall+9*spacing+10n} {vdd} {tfall+9*spacing+10.1n} 0)
vdp0 dp0s 0 pwl(0 0 {tfall+10*spacing} 0 {tfall+10*spacing+0.1n} {vdd} {tfall+10*spacing+10n} {vdd} {tfall+10*spacing+10.1n} 0)
rdp9 dp9s dp9 200
rdp8 dp8s dp8 200
rdp7 dp7s dp7 200
rdp6 dp6s dp6 200
rdp5 dp5s dp5 200
rdp4 dp4s dp4 200
rdp3 dp3s dp3 200
rdp2 dp2s dp2 200
rdp1 dp1s dp1 200
rdp0 dp0s dp0 200
vlow low 0 0

* DN7 high from just after sampling, as after decision 3 of a conversion, so that the bottom
* plates of bits 7 and 6 sit on VREF while the P side steps
vdn7 dn7s 0 pwl(0 0 {tfall+5n} 0 {tfall+5.1n} {vdd})
rdn7 dn7s dn7 200

xdac topp topn dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ low low dn7 low low low low low low low clk inp inn boostp boostn vref vdd 0 cdac

.save v(topp)
.tran 50p 260n

.control
run
* step of bit k: plate just before its edge less the plate 8 ns after it
compose weights values 1 2 4 8 8 16 32 64 128 256
let steps = weights*0
let k = 0
while k < 10
  let edge = 35n + (10-k)*20n
  let before = edge - 1n
  let after = edge + 8n
  meas tran vbefore find v(topp) at=$&before
  meas tran vafter find v(topp) at=$&after
  let steps[k] = vbefore - vafter
  let k = k + 1
end
let unit = steps[9]/256
let errors = steps/unit - weights
let worst = 0
let k = 0
while k < 10
  let step_mv = steps[k]*1e3
  let error = errors[k]
  echo "bit $&k step $&step_mv mV error $&error LSB"
  if abs(error) > worst
    let worst = abs(error)
  end
  let k = k + 1
end
let lsb_mv = unit*1e3
echo "lsb_step_mv = $&lsb_mv"
echo "dac_step_error_lsb = $&worst"
.endc
.end
