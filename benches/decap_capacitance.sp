Decoupling capacitance over the DAC capacitance per side, small-signal

* The DAC is the schematic (not a cell of this configuration), and the array is the drawn one.
.include "$ROOT/circuits/cdac.sp"

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
vss vss 0 0

* DAC in its reset state
vclk clk 0 {vdd}
vlow low 0 0
vinp inp 0 0.5
vinn inn 0 0.5
* the switches' boosted gates in track over the 0.5 V inputs
vboost boost 0 {vdd+0.5}
vtopn topn 0 0.5
vtopp topp 0 dc 0.5 ac 1
xdac topp topn low low low low low low low low low low low low low low low low low low low low clk inp inn boost boost vref vdd vss cdac

* decoupling array alone
vdecap decap_node 0 dc {vref} ac 1
xdecap decap_node vss decap

.control
ac lin 1 1meg 1meg
let dac_pf = -imag(i(vtopp))/(2*pi*1e6)*1e12
let decap_pf = -imag(i(vdecap))/(2*pi*1e6)*1e12
let decap_ratio = decap_pf/dac_pf
echo "decap_ratio = $&decap_ratio"
echo "decoupling array $&decap_pf pF, DAC side $&dac_pf pF"
.endc
.end
