* comparator: offset, drift, decision time and kickback
.param vcm=0.55 vd=0 vramp=40m tramp=200n tstop=204n feed=1

* supplies and clock, 5 ns period
VDD vdd 0 {vdd}
VCK ckd 0 pulse(0 {vdd} 2n 150p 150p 2.35n 5n)
RCK ckd clkc 200

* differential ramp behind 2 kOhm for the offset search
VRP rampp 0 pwl(0 {vcm+vd/2} 2n {vcm+vd/2} {tramp+2n} {vcm+vd/2+vramp/2})
VRN rampn 0 pwl(0 {vcm-vd/2} 2n {vcm-vd/2} {tramp+2n} {vcm-vd/2-vramp/2})
RRP rampp inp {2k*feed+1e12*(1-feed)}
RRN rampn inn {2k*feed+1e12*(1-feed)}

* top plates
* With feed=0 the plates float on a 1 GOhm bias, as in conversion, so that a kick stays put.
XCP inp 0 cap_cmim w=27.8u l=27.8u
XCN inn 0 cap_cmim w=27.8u l=27.8u
RBP inp rampp 1e9
RBN inn rampn 1e9

X1 inp inn clkc outp outn vdd 0 comparator

* one standard-cell input on each output
XLP outp 0 cparasitic c=5f
XLN outn 0 cparasitic c=5f

.save v(vdd) v(inp) v(inn) v(clkc) v(outp) v(outn)
.tran 50p {tstop}

.control
* Offset is v(INP) - v(INN) at the first decision that goes to OUTP on a rising ramp,
* read on the top plates at that clock edge. A coarse ramp in 1 mV steps over +-20 mV finds
* it, and a ramp in 0.1 mV steps from 4 mV below to 3 mV above that reads it. The coarse ramp
* flips up to about 1.5 mV late, because the plates have not settled from the last kick, so the
* fine ramp starts well below, where it has the history of a single 0.1 mV ramp over the range.
* A flip on the first edge of either ramp means the offset lies below its range, so the run
* is voided.
set worst_ns = 0
set worst_kick = 0
foreach cm -0.06 0.55
  alterparam vcm=$cm
  alterparam vd=-20m
  alterparam vramp=40m
  alterparam tramp=200n
  alterparam tstop=204n
  alterparam feed=1
  reset
  run
  let vh = v(vdd)[0]/2
  meas tran tflip when v(outp)=$&vh rise=1
  let tedge = 2n + 5n*floor((tflip-2n)/5n)
  if tedge < 7n
    echo "Error: offset below the coarse search range at vcm = $cm"
  end
  meas tran vpe find v(inp) at=$&tedge
  meas tran vne find v(inn) at=$&tedge
  let vstart = vpe - vne - 4e-3

  alterparam vd=$&vstart
  alterparam vramp=7m
  alterparam tramp=350n
  alterparam tstop=354n
  reset
  run
  let vh = v(vdd)[0]/2
  meas tran tflip when v(outp)=$&vh rise=1
  let tedge = 2n + 5n*floor((tflip-2n)/5n)
  if tedge < 7n
    echo "Error: offset below the fine search range at vcm = $cm"
  end
  meas tran vpe find v(inp) at=$&tedge
  meas tran vne find v(inn) at=$&tedge
  let off = (vpe-vne)*1e3
  if $cm < 0
    set off_low = $&off
  else
    set off_high = $&off
  end

  * 1 LSB beyond the offset, plates floating
  let vnext = off*1e-3 + 1.92e-3
  alterparam vd=$&vnext
  alterparam vramp=0
  alterparam tstop=12n
  alterparam feed=0
  reset
  run
  let vh = v(vdd)[0]/2
  meas tran td trig v(clkc) val=$&vh rise=1 targ v(outp) val=$&vh rise=1
  meas tran vp0 find v(inp) at=1.9n
  meas tran vn0 find v(inn) at=1.9n
  meas tran vp1 find v(inp) at=6.9n
  meas tran vn1 find v(inn) at=6.9n
  let kick = abs((vp1-vn1)-(vp0-vn0))/1.953e-3
  let ns = td*1e9
  if ns > $worst_ns
    set worst_ns = $&ns
  end
  if kick > $worst_kick
    set worst_kick = $&kick
  end
end

let drift = abs($off_low - $off_high)
let worst_off = abs($off_low)
if abs($off_high) > worst_off
  let worst_off = abs($off_high)
end
echo "offset_mv = $off_high"
echo "offset_low_cm_mv = $off_low"
echo "offset_drift_mv = $&drift"
echo "offset_abs_mv = $&worst_off"
echo "decision_ns = $worst_ns"
echo "kickback_lsb = $worst_kick"
.endc
.end
