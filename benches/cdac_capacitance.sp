DAC top-plate capacitance per side, small-signal

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
vss vss 0 0

* reset state: every bit low, CLK high, inputs at mid-scale
vclk clk 0 {vdd}
vlow low 0 0
vinp inp 0 0.5
vinn inn 0 0.5
* the switches' boosted gates in track over the 0.5 V inputs
vboost boost 0 {vdd+0.5}
vtopn topn 0 0.5
vtopp topp 0 dc 0.5 ac 1
xdac topp topn low low low low low low low low low low low low low low low low low low low low clk inp inn boost boost vref vdd vss cdac

.control
ac lin 1 1meg 1meg
let dac_pf = -imag(i(vtopp))/(2*pi*1e6)*1e12
let dac_n_pf = -imag(i(vtopn))/(2*pi*1e6)*1e12
echo "dac_pf = $&dac_pf"
echo "TOPN sees $&dac_n_pf pF of coupling from TOPP"
.endc
.end
