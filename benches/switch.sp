sampling switch with its DAC load

* supplies, ramped from zero so the boost capacitors start empty
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0
vref vref_pin 0 pwl(0 0 20n {vref})
rref vref_pin vref 250
xdecap vref vss decap

* inputs behind 100 ohm
* Full-scale steps at 200 and 400 ns, the droop case at 0.45 V common mode from 600 ns,
* and a 500 kHz full-scale sine at 0.55 V common mode from 1000 ns.
vstep_p step_p 0 pwl(0 0 20n 1.0 200n 1.0 200.15n 0 400n 0 400.15n 1.0 600n 1.0 600.15n 0.722 940n 0.722 940.15n 0.55)
vstep_n step_n 0 pwl(0 0 20n 0 200n 0 200.15n 1.0 400n 1.0 400.15n 0 600n 0 600.15n 0.178 940n 0.178 940.15n 0.55)
vsine_p source_p step_p sin(0 0.5 500k 1000n)
vsine_n source_n step_n sin(0 -0.5 500k 1000n)
rin_p source_p in_p 100
rin_n source_n in_n 100

* clock
* Four 30 ns tracks at 200 ns spacing, then seventeen at 125 ns spacing. The first of them
* only leads in: it follows the droop case, whose bits leave the attenuating bottom plates far
* from mid-range, while in the converter every track starts from plates that the join has left
* near mid-range, as it does here from the second track on. The sixteen held samples after it
* cover exactly one period of the sine.
vclock clock_source 0 pwl(0 0
+ 100n 0 100.15n {vdd} 130n {vdd} 130.15n 0
+ 300n 0 300.15n {vdd} 330n {vdd} 330.15n 0
+ 500n 0 500.15n {vdd} 530n {vdd} 530.15n 0
+ 700n 0 700.15n {vdd} 730n {vdd} 730.15n 0)
vclock_sine clock_sine clock_source pulse(0 {vdd} 1020n 0.15n 0.15n 29.85n 125n)
rclock clock_sine clk 100

* DAC bits for the droop case
* 64 units switch on P (DP9 to DP3) and 24 on N (DN8, DN7). With the input at 0.722 and
* 0.178 V this leaves both top plates near -0.06 V at ff_hot, where the comparator input adds
* about 0.3 pF. The attenuating units of bits 6 and 5 lift each plate by their share of
* VREF minus the input. The droop depends steeply on the plate voltages, so the plates
* must land within a few mV of each other (printed below).
vbits bits_source 0 pwl(0 0 735n 0 735.15n {vdd} 930n {vdd} 930.15n 0)
rbits_p bits_source bits_p 200
rbits_n bits_source bits_n 200

* switches and their load
xswitch_p in_p topp clk vdd vss boost_p bootstrap_switch
xswitch_n in_n topn clk vdd vss boost_n bootstrap_switch
xdac topp topn bits_p bits_p bits_p bits_p bits_p bits_p bits_p vss vss vss
+ vss bits_n bits_n vss vss vss vss vss vss vss clk in_p in_n boost_p boost_n vref vdd vss cdac
* The comparator loads the plates as in the converter: in reset (CLKC low) while the plates
* track and hold the sine, so that its input pair, with the drains held low and the tail off,
* shows no channel; and evaluating (CLKC high) through the droop case, where its input pair is
* on and adds the most capacitance to the plates.
vclkc clkc 0 pwl(0 0 735n 0 735.15n {vdd} 930n {vdd} 930.15n 0)
xcomparator topp topn clkc comp_p comp_n vdd vss comparator

.save v(topp) v(topn) v(in_p) v(in_n) v(source_p) v(source_n) v(clk) v(vdd) v(vss) v(vref)
.save v(xdac.bottom7_p) v(xdac.bottom6_p) v(xdac.bottom7_n) v(xdac.bottom6_n)
.save v(xswitch_p.clock_bar) v(xswitch_p.clock_late) v(xswitch_p.clamp_gate) v(boost_p) v(xswitch_p.middle) v(xswitch_p.boost_top) v(xswitch_p.boost_bottom) v(xswitch_p.transfer_gate) v(xswitch_p.discharge_tail)
.save v(xswitch_n.clock_bar) v(xswitch_n.clock_late) v(xswitch_n.clamp_gate) v(boost_n) v(xswitch_n.middle) v(xswitch_n.boost_top) v(xswitch_n.boost_bottom) v(xswitch_n.transfer_gate) v(xswitch_n.discharge_tail)

.control
tran 0.5n 3080n uic

* device voltages
* Each group of four nodes is one device. A main switch half is entered twice, without its
* bulk and then without its gate, so that the gate against the substrate stays out.
set terminals = ( )
set terminals = ( $terminals xswitch_p.clock_bar clk vdd vdd )
set terminals = ( $terminals xswitch_p.clock_bar clk vss vss )
set terminals = ( $terminals xswitch_p.clock_late xswitch_p.clock_bar vdd vdd )
set terminals = ( $terminals xswitch_p.clock_late xswitch_p.clock_bar vss vss )
set terminals = ( $terminals xswitch_p.clamp_gate xswitch_p.clock_late vdd vdd )
set terminals = ( $terminals xswitch_p.clamp_gate xswitch_p.clock_late vss vss )
set terminals = ( $terminals vss xswitch_p.clamp_gate vss vss )
set terminals = ( $terminals vdd xswitch_p.clamp_gate vdd vdd )
set terminals = ( $terminals in_p boost_p xswitch_p.middle in_p )
set terminals = ( $terminals in_p xswitch_p.middle vss vss )
set terminals = ( $terminals xswitch_p.middle boost_p topp topp )
set terminals = ( $terminals xswitch_p.middle topp vss vss )
set terminals = ( $terminals xswitch_p.middle xswitch_p.clamp_gate vss vss )
set terminals = ( $terminals xswitch_p.boost_top boost_p vdd xswitch_p.boost_top )
set terminals = ( $terminals xswitch_p.boost_bottom xswitch_p.clock_bar vss vss )
set terminals = ( $terminals xswitch_p.boost_bottom xswitch_p.clamp_gate vss vss )
set terminals = ( $terminals xswitch_p.boost_top xswitch_p.transfer_gate boost_p xswitch_p.boost_top )
set terminals = ( $terminals in_p boost_p xswitch_p.boost_bottom xswitch_p.boost_bottom )
set terminals = ( $terminals xswitch_p.transfer_gate boost_p xswitch_p.boost_bottom xswitch_p.boost_bottom )
set terminals = ( $terminals xswitch_p.transfer_gate xswitch_p.clock_late xswitch_p.boost_bottom vss )
set terminals = ( $terminals xswitch_p.transfer_gate xswitch_p.clock_late vdd vdd )
set terminals = ( $terminals boost_p vdd xswitch_p.discharge_tail xswitch_p.discharge_tail )
set terminals = ( $terminals xswitch_p.discharge_tail xswitch_p.clock_bar vss vss )
set terminals = ( $terminals xswitch_p.discharge_tail xswitch_p.clock_bar vdd vdd )
set terminals = ( $terminals xswitch_n.clock_bar clk vdd vdd )
set terminals = ( $terminals xswitch_n.clock_bar clk vss vss )
set terminals = ( $terminals xswitch_n.clock_late xswitch_n.clock_bar vdd vdd )
set terminals = ( $terminals xswitch_n.clock_late xswitch_n.clock_bar vss vss )
set terminals = ( $terminals xswitch_n.clamp_gate xswitch_n.clock_late vdd vdd )
set terminals = ( $terminals xswitch_n.clamp_gate xswitch_n.clock_late vss vss )
set terminals = ( $terminals vss xswitch_n.clamp_gate vss vss )
set terminals = ( $terminals vdd xswitch_n.clamp_gate vdd vdd )
set terminals = ( $terminals in_n boost_n xswitch_n.middle in_n )
set terminals = ( $terminals in_n xswitch_n.middle vss vss )
set terminals = ( $terminals xswitch_n.middle boost_n topn topn )
set terminals = ( $terminals xswitch_n.middle topn vss vss )
set terminals = ( $terminals xswitch_n.middle xswitch_n.clamp_gate vss vss )
set terminals = ( $terminals xswitch_n.boost_top boost_n vdd xswitch_n.boost_top )
set terminals = ( $terminals xswitch_n.boost_bottom xswitch_n.clock_bar vss vss )
set terminals = ( $terminals xswitch_n.boost_bottom xswitch_n.clamp_gate vss vss )
set terminals = ( $terminals xswitch_n.boost_top xswitch_n.transfer_gate boost_n xswitch_n.boost_top )
set terminals = ( $terminals in_n boost_n xswitch_n.boost_bottom xswitch_n.boost_bottom )
set terminals = ( $terminals xswitch_n.transfer_gate boost_n xswitch_n.boost_bottom xswitch_n.boost_bottom )
set terminals = ( $terminals xswitch_n.transfer_gate xswitch_n.clock_late xswitch_n.boost_bottom vss )
set terminals = ( $terminals xswitch_n.transfer_gate xswitch_n.clock_late vdd vdd )
set terminals = ( $terminals boost_n vdd xswitch_n.discharge_tail xswitch_n.discharge_tail )
set terminals = ( $terminals xswitch_n.discharge_tail xswitch_n.clock_bar vss vss )
set terminals = ( $terminals xswitch_n.discharge_tail xswitch_n.clock_bar vdd vdd )
* the DAC's attenuating input gates, on the boosted gates
set terminals = ( $terminals xdac.bottom7_p boost_p in_p xdac.bottom7_p )
set terminals = ( $terminals xdac.bottom7_p in_p vss vss )
set terminals = ( $terminals xdac.bottom6_p boost_p in_p xdac.bottom6_p )
set terminals = ( $terminals xdac.bottom6_p in_p vss vss )
set terminals = ( $terminals xdac.bottom7_n boost_n in_n xdac.bottom7_n )
set terminals = ( $terminals xdac.bottom7_n in_n vss vss )
set terminals = ( $terminals xdac.bottom6_n boost_n in_n xdac.bottom6_n )
set terminals = ( $terminals xdac.bottom6_n in_n vss vss )
let vmax_v = 0
let device = 0
while device lt 56
  let a = device*4 + 1
  while a lt device*4 + 4
    let b = a + 1
    while b le device*4 + 4
      set first = $terminals[$&a]
      set second = $terminals[$&b]
      let pair = vecmax(abs(v($first) - v($second)))
      let vmax_v = (vmax_v + pair + abs(vmax_v - pair))/2
      let b = b + 1
    end
    let a = a + 1
  end
  let device = device + 1
end
echo "vmax_v = $&vmax_v"
let gate_p = vecmax(v(boost_p) - v(vss))
let gate_n = vecmax(v(boost_n) - v(vss))
let vgate_sub_v = (gate_p + gate_n + abs(gate_p - gate_n))/2
echo "vgate_sub_v = $&vgate_sub_v"

linearize v(topp) v(topn) v(source_p) v(source_n)
let held = v(topp) - v(topn)
let input = v(source_p) - v(source_n)
* figures in LSB of 1.92 mV, differential
let lsb = 1.92m
let step = 0.5n

* settling at the end of the two tracks after a full-scale step
let error_fall = abs(held[floor(330n/step + 0.5)] - input[floor(330n/step + 0.5)])
let error_rise = abs(held[floor(530n/step + 0.5)] - input[floor(530n/step + 0.5)])
let settle_lsb = (error_fall + error_rise + abs(error_fall - error_rise))/2/lsb

* hold droop, 160 ns from 25 ns after the bits switched
let droop_lsb = abs(held[floor(920n/step + 0.5)] - held[floor(760n/step + 0.5)])/lsb
let top_p = v(topp)[floor(760n/step + 0.5)]
let top_n = v(topn)[floor(760n/step + 0.5)]

* tracking lag of the plates behind the input
* Taken just before the sampling edges at 1050 and 2050 ns, where the sine is near its
* steepest and the slopes have opposite signs, so a static offset cancels.
let before_1 = floor(1049.5n/step + 0.5)
let before_2 = floor(2049.5n/step + 0.5)
let slope_1 = (input[before_1 + 1] - input[before_1 - 1])/(2*step)
let slope_2 = (input[before_2 + 1] - input[before_2 - 1])/(2*step)
let lag_1 = (input[before_1] - held[before_1])/slope_1
let lag_2 = (input[before_2] - held[before_2])/slope_2
let lag_ns = (lag_1 + lag_2)/2*1e9

* distortion from 16 held samples, 10 ns after each sampling edge from the second on
let samples = vector(16)
let k = 0
while k lt 16
  let samples[k] = held[floor((1185n + k*125n)/step + 0.5)]
  let k = k + 1
end
let harmonic_power = 0
let h = 1
while h le 8
  let real_part = 0
  let imag_part = 0
  let k = 0
  while k lt 16
    let real_part = real_part + samples[k]*cos(2*pi*h*k/16)
    let imag_part = imag_part + samples[k]*sin(2*pi*h*k/16)
    let k = k + 1
  end
  let power = real_part^2 + imag_part^2
  if h eq 8
    let power = power/4
  end
  if h eq 1
    let fundamental = power
  else
    let harmonic_power = harmonic_power + power
  end
  let h = h + 1
end
let thd_db = 10*log10(harmonic_power/fundamental)

echo "settle_lsb = $&settle_lsb"
echo "droop_lsb = $&droop_lsb"
echo "thd_db = $&thd_db"
echo "lag_ns = $&lag_ns"
echo "top plates in the droop case: $&top_p V and $&top_n V"
.endc
.end
