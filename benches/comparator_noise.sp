* comparator input-referred noise, an estimate from .noise
* ngspice has no periodic noise. We hold the preamplifier in its integrating state at a
* static operating point (tail on, integration nodes pinned at 0.2 V by sources that read
* their current) and weight the input-referred density with the sinc^2 response of an
* integrator whose window runs from the clock edge until the latch starts to regenerate.
* The window comes from a transient copy at the same corner. Latch noise and the kT/C of
* the integration nodes are left out, both are divided by the preamplifier gain.
.param vcm=0.55 vhold=0.2

* supplies and clock
VDD vdd 0 {vdd}
VCK ckd 0 pulse(0 {vdd} 2n 150p 150p 2.35n 5n)
RCK ckd clk 200

* transient copy for the integration window
VCP tinp 0 {vcm+0.96m}
VCN tinn 0 {vcm-0.96m}
XT tinp tinn clk toutp toutn vdd 0 comparator
XTLP toutp 0 cparasitic c=5f
XTLN toutn 0 cparasitic c=5f

* noise copy, clock held high
VCM cm 0 {vcm}
VDF inp cm dc 0 ac 1
EDF inn cm inp cm -1
VEV clkc 0 {vdd}
X1 inp inn clkc outp outn vdd 0 comparator
VHP x1.dp holdp {vhold}
VHN x1.dn holdn {vhold}
VSP holdp 0 0
VSN holdn 0 0
HP sensep 0 VSP 1
HN sensen 0 VSN 1

* KLU breaks .noise
.option sparse

.control
echo "noise_uv is an estimate from .noise (no periodic noise in ngspice)"
set worst = 0
foreach cm -0.06 0.55
  alterparam vcm=$cm
  reset
  tran 10p 8n
  let vh = v(vdd)[0]/2
  let v90 = 0.9*v(vdd)[0]
  meas tran twp trig v(clk) val=$&vh rise=1 targ v(xt.xp) val=$&v90 fall=1
  meas tran twn trig v(clk) val=$&vh rise=1 targ v(xt.xn) val=$&v90 fall=1
  let tw = twp
  if twn < twp
    let tw = twn
  end
  set window = $&tw

  * Refer to the input with the 10 MHz gain. Above a GHz the gate-drain feedthrough
  * adds gain that the integrator never sees.
  noise v(sensep,sensen) VDF dec 20 1k 100G
  setplot previous
  let gain = onoise_spectrum[80]/inoise_spectrum[80]
  let density = (onoise_spectrum/gain)^2
  let f = frequency
  let x = pi*f*$window
  let weighted = density*(sin(x)/x)^2
  let n = length(f)
  let acc = 0
  let i = 1
  while i < n
    let acc = acc + 0.5*(weighted[i]+weighted[i-1])*(f[i]-f[i-1])
    let i = i + 1
  end
  let vn = sqrt(acc)*1e6
  if $cm < 0
    set low = $&vn
  else
    set high = $&vn
  end
  if vn > $worst
    set worst = $&vn
  end
end
echo "noise_uv = $worst"
echo "noise_low_cm_uv = $low"
echo "noise_high_cm_uv = $high"
.endc
.end
