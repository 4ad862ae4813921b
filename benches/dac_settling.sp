DAC settling after the 256-LSB step, reference behind 2 kOhm

* supplies
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0
vref vref_pin 0 pwl(0 0 20n {vref})
rref vref_pin vref 2k
xdecap vref vss decap

* mid-scale input, sampled by the real switches
* The first track only clears what the supply ramp left on the plates.
vin_p source_p 0 0.5
vin_n source_n 0 0.5
rin_p source_p in_p 100
rin_n source_n in_n 100
vclock clock_source 0 pwl(0 0 100n 0 100.15n {vdd} 130n {vdd} 130.15n 0 300n 0 300.15n {vdd} 330n {vdd} 330.15n 0)
rclock clock_source clk 100
xswitch_p in_p topp clk vdd vss boost_p bootstrap_switch
xswitch_n in_n topn clk vdd vss boost_n bootstrap_switch

* first decision: DP9 rises 5 ns after sampling
vbit bit_source 0 pwl(0 0 335n 0 335.15n {vdd})
rbit bit_source dp9 200
xdac topp topn dp9 vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss clk in_p in_n boost_p boost_n vref vdd vss cdac
* comparator input pair stand-in, same size as its PMOS input devices
xinput_p vdd topp vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12
xinput_n vdd topn vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12

.save v(topp) v(topn) v(vref) v(dp9) v(vdd)

.control
tran 0.05n 400n uic

* edge at the DAC pin
let above = (v(dp9) ge 0.5*v(vdd)) * (time gt 100n)
let edge = vecmin(time*above + 1*(1 - above))

* settling
* The reference recovers with a 20 ns time constant and drags both plates along. We take
* that out with the slope of the held difference against VREF, fitted between 20 and 60 ns
* after the edge, and judge what is left against 0.5 LSB (0.96 mV differential).
let held = v(topp) - v(topn)
let late = (time ge edge + 20n) * (time le edge + 20.05n)
let later = (time ge edge + 60n) * (time le edge + 60.05n)
let held_1 = mean(held*late)/mean(late)
let held_2 = mean(held*later)/mean(later)
let vref_1 = mean(v(vref)*late)/mean(late)
let vref_2 = mean(v(vref)*later)/mean(later)
let slope = (held_2 - held_1)/(vref_2 - vref_1)
let residue = held - slope*v(vref) - (held_2 - slope*vref_2)
let outside = (abs(residue) gt 0.96m) * (time le edge + 60n)
let settle_ns = (vecmax(time*outside) - edge)*1e9

* reference droop
let before = vecmax(v(vref)*(time le edge)*(time ge edge - 1n))
let droop_mv = (before - vecmin(v(vref) + 10*(time lt edge)))*1e3

echo "settle_ns = $&settle_ns"
echo "droop_mv = $&droop_mv"
echo "plate slope against VREF $&slope"
.endc
.end
