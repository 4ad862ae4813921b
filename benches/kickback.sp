* kickback: one comparator evaluation on the real DAC near code 900, decisions 7 to 11
.param vcm=0.05 vd=0.55m ro=2k
.param p9=1 p8=1 p7=1 p6=0 p5=0 p4=0 p3=0 p2=0 p1=0 p0=0
.param n9=0 n8=0 n7=0 n6=1 n5=1 n4=1 n3=0 n2=0 n1=0 n0=0

* supplies, reference behind its source resistance
VDD vdd 0 {vdd}
VREFS vrefsrc 0 {vref}
RREF vrefsrc vref {ro}
XDECAP vref 0 decap

* one evaluation, edges as from the loop
VCK ckd 0 pwl(0 0 2n 0 2.15n {vdd} 4.5n {vdd} 4.65n 0)
RCK ckd clkc 200

* DAC held after sampling, bits of decisions 1 to 6 (high, high, high, low, low, low)
VCLK clk 0 0
VINP inp 0 0.5
VINN inn 0 0.5
VP9 dp9 0 {p9*vdd}
VP8 dp8 0 {p8*vdd}
VP7 dp7 0 {p7*vdd}
VP6 dp6 0 {p6*vdd}
VP5 dp5 0 {p5*vdd}
VP4 dp4 0 {p4*vdd}
VP3 dp3 0 {p3*vdd}
VP2 dp2 0 {p2*vdd}
VP1 dp1 0 {p1*vdd}
VP0 dp0 0 {p0*vdd}
VN9 dn9 0 {n9*vdd}
VN8 dn8 0 {n8*vdd}
VN7 dn7 0 {n7*vdd}
VN6 dn6 0 {n6*vdd}
VN5 dn5 0 {n5*vdd}
VN4 dn4 0 {n4*vdd}
VN3 dn3 0 {n3*vdd}
VN2 dn2 0 {n2*vdd}
VN1 dn1 0 {n1*vdd}
VN0 dn0 0 {n0*vdd}
XDAC topp topn dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 clk inp inn 0 0 vref vdd 0 cdac

* top plates float at the decision level
* 1 GOhm sets their DC level and holds it for milliseconds, so a kick stays put over the run.
VTP platep 0 {vcm+vd/2}
VTN platen 0 {vcm-vd/2}
RTP topp platep 1e9
RTN topn platen 1e9

X1 topp topn clkc outp outn vdd 0 comparator
XLP outp 0 cparasitic c=5f
XLN outn 0 cparasitic c=5f

* Without a shunt on every node the operating point fails under mismatch, and the transient
* operating point that follows leaves the floating plates far from their level.
.option rshunt=1e12

.save v(vdd) v(topp) v(topn) v(vref) v(clkc) v(outp) v(outn)

.control
* Differences of TOPP - TOPN against the level before the clock edge, in LSB of 1.953 mV
* as in the comparator bench: while the latch decides (2.6 ns) and one loop cycle after the
* edge (7.6 ns), where the next decision is taken. With TOPP 0.3 LSB above TOPN, OUTP
* must win. States: 7 and 11 are decisions 7 and 11 near code 900, where decision 11 adds the bits of decisions
* 7 to 10 (high, low, high, low), and 512 is decision 7 near code 512 (high, then five lows)
* with the two sides nearly balanced on VREF.
foreach state 7 11 512
  if $state = 11
    alterparam p3=1
    alterparam n2=1
    alterparam p1=1
    alterparam n0=1
  end
  if $state = 512
    alterparam p8=0
    alterparam p7=0
    alterparam p3=0
    alterparam p1=0
    alterparam n8=1
    alterparam n7=1
    alterparam n2=0
    alterparam n0=0
  end
  reset
  tran 5p 10n
  let lsb = 1.953e-3
  meas tran vp0 find v(topp) at=1.9n
  meas tran vn0 find v(topn) at=1.9n
  meas tran vpd find v(topp) at=2.6n
  meas tran vnd find v(topn) at=2.6n
  meas tran vp1 find v(topp) at=7.6n
  meas tran vn1 find v(topn) at=7.6n
  meas tran cmmax max v(topp) from=2n to=7.6n
  meas tran vrefmax max v(vref) from=2n to=7.6n
  meas tran vrefmin min v(vref) from=2n to=7.6n
  meas tran outp_max max v(outp) from=2n to=4.5n
  let during = ((vpd-vnd)-(vp0-vn0))/lsb
  let after = ((vp1-vn1)-(vp0-vn0))/lsb
  let lift = (cmmax-vp0)*1e3
  let ripple = (vrefmax-vrefmin)*1e3
  let right = 0
  if outp_max > v(vdd)[0]/2
    let right = 1
  end
  echo "kick_during_d$state = $&during"
  echo "kick_after_d$state = $&after"
  echo "lift_mv_d$state = $&lift"
  echo "vref_ripple_mv_d$state = $&ripple"
  echo "decision_right_d$state = $&right"
end
.endc
.end
