* comparator input-referred noise, an estimate from .noise
* ngspice has no periodic noise, so each part is estimated at a static operating point taken
* from a transient copy at the same corner and referred to the input.
*  preamplifier: the pair in its integrating state, DP and DN pinned at 0.2 V, weighted with
*    the sinc^2 response of an integrator whose window runs from the clock edge until XP or XN
*    has fallen to 90 % of VDD.
*  integration nodes: kT/C of DP and DN when the reset opens, divided by the preamplifier gain.
*  latch: the latch input pair and the latch at the bias they have when the preamplifier window
*    ends, integrated over the next window (until XP, the winning node, reaches VDD/2), divided
*    by the preamplifier gain.
* The preamplifier gain is (DN - DP)/(INP - INN) at the end of its window in the transient copy.
* At the low common-mode end it is only 1.2 to 2, so the last two parts hardly shrink there.
.param vcm=0.55 vhold=0.2 vlatchd=0.4 vlatchs=0.6 vlatchx=1.08

* supplies and clock
VDD vdd 0 {vdd}
VCK ckd 0 pulse(0 {vdd} 2n 150p 150p 2.35n 5n)
RCK ckd clk 200
BT temperature 0 V=temper

* transient copy for the windows, the gain and the latch bias
VCP tinp 0 {vcm+0.96m}
VCN tinn 0 {vcm-0.96m}
XT tinp tinn clk toutp toutn vdd 0 comparator
XTLP toutp 0 cparasitic c=5f
XTLN toutn 0 cparasitic c=5f

* preamplifier copy, clock held high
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

* integration-node copy, DP driven at the reset level to read its capacitance
XC cm cm clkc coutp coutn vdd 0 comparator
VCD xc.dp 0 dc 0 ac 1
VCDN xc.dn 0 dc 0

* latch copy, DP and DN driven, SP, SN, XP and XN pinned at their bias from the transient
VLC latchcm 0 {vlatchd}
VLD xl.dp latchcm dc 0 ac 1
ELD xl.dn latchcm xl.dp latchcm -1
XL cm cm clkc loutp loutn vdd 0 comparator
VLSP xl.sp 0 {vlatchs}
VLSN xl.sn 0 {vlatchs}
VLXP xl.xp 0 {vlatchx}
VLXN xl.xn 0 {vlatchx}
HLP latchp 0 poly(2) VLSP VLXP 0 1 1
HLN latchn 0 poly(2) VLSN VLXN 0 1 1

* KLU breaks .noise
.option sparse

.control
echo "noise_uv is an estimate from .noise (no periodic noise in ngspice)"
set worst = 0
foreach cm -0.06 0.55
  alterparam vcm=$cm
  reset
  tran 5p 8n
  let vh = v(vdd)[0]/2
  let v90 = 0.9*v(vdd)[0]
  meas tran tclk when v(clk)=$&vh rise=1
  meas tran tp90 when v(xt.xp)=$&v90 fall=1
  meas tran tn90 when v(xt.xn)=$&v90 fall=1
  meas tran tp50 when v(xt.xp)=$&vh fall=1
  let t90 = tp90
  if tn90 < tp90
    let t90 = tn90
  end
  let preamp_window = t90 - tclk
  let latch_window = tp50 - t90
  set preamp_window = $&preamp_window
  set latch_window = $&latch_window
  meas tran dpe find v(xt.dp) at=$&t90
  meas tran dne find v(xt.dn) at=$&t90
  meas tran spe find v(xt.sp) at=$&t90
  meas tran sne find v(xt.sn) at=$&t90
  meas tran xpe find v(xt.xp) at=$&t90
  meas tran xne find v(xt.xn) at=$&t90
  let gain_pre = abs(dne-dpe)/1.92e-3
  set gain_pre = $&gain_pre
  let vld = (dpe+dne)/2
  let vls = (spe+sne)/2
  let vlx = (xpe+xne)/2
  alterparam vlatchd=$&vld
  alterparam vlatchs=$&vls
  alterparam vlatchx=$&vlx
  reset

  * preamplifier
  * Refer to the input with the 10 MHz gain. Above a GHz the gate-drain feedthrough
  * adds gain that the integrator never sees.
  noise v(sensep,sensen) VDF dec 20 1k 100G
  setplot previous
  let gain = onoise_spectrum[80]/inoise_spectrum[80]
  let density = (onoise_spectrum/gain)^2
  let f = frequency
  let x = pi*f*$preamp_window
  let weighted = density*(sin(x)/x)^2
  let n = length(f)
  let acc = 0
  let i = 1
  while i < n
    let acc = acc + 0.5*(weighted[i]+weighted[i-1])*(f[i]-f[i-1])
    let i = i + 1
  end
  set pre = $&acc

  * latch, referred to DP - DN and then to the input
  noise v(latchp,latchn) VLD dec 20 1k 100G
  setplot previous
  let gain = onoise_spectrum[80]/inoise_spectrum[80]
  let density = (onoise_spectrum/gain)^2
  let f = frequency
  let x = pi*f*$latch_window
  let weighted = density*(sin(x)/x)^2
  let n = length(f)
  let acc = 0
  let i = 1
  while i < n
    let acc = acc + 0.5*(weighted[i]+weighted[i-1])*(f[i]-f[i-1])
    let i = i + 1
  end
  set latch = $&acc

  * integration nodes
  op
  let kelvin = v(temperature) + 273.15
  set kelvin = $&kelvin
  ac lin 1 1G 1G
  let cnode = abs(imag(i(vcd)))/(2*pi*1e9)
  let ktc = 2*1.380649e-23*$kelvin/cnode

  let total = $pre + ($latch + ktc)/($gain_pre^2)
  let vn = sqrt(total)*1e6
  let vpre = sqrt($pre)*1e6
  let vlatch = sqrt($latch)/$gain_pre*1e6
  let vktc = sqrt(ktc)/$gain_pre*1e6
  let cff = cnode*1e15
  echo "at $cm V: preamplifier $&vpre uV, latch $&vlatch uV, kT/C $&vktc uV (node $&cff fF), gain $gain_pre, windows $preamp_window s and $latch_window s"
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
