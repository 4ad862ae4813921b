* carries: 32 conversions 0.05 LSB either side of 15 code boundaries, relaxed mode, VREF behind 2 kOhm
.param nc=4 nd=12 ro=2k tfirst=40n

vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
.include benches/carries_inputs.inc
.include benches/converter.inc
.include benches/sar_logic.inc
.include circuits/meredecap_core.sp

* The whole converter runs at the default reltol. At tt, 32 conversions gave the same codes
* as at 1e-4 in half the time (344 s against 666 s).
.option reltol=1e-3

* The top plates float during the conversion. A 10 GOhm shunt on every node keeps the matrix
* well conditioned (at ff_hot the drawn DAC stopped at a timestep of 2.5e-22 s with none, and
* one mismatch sample at ff_cold stopped the same way with 1 TOhm). It leaks at most 100 pA
* from a plate, about 14 uV (0.007 LSB) over a conversion.
.option rshunt=1e10

* gmin is raised from 1e-12 to 1e-10 because at ff_cold the deck stopped at a timestep of
* 2.5e-22 s in conversion 24 with the logic delay at 0.25 ns, and ran through with it at 0.28 ns.
.option gmin=1e-10

* XSPICE holds each analog input of a code model to a step of 0.1 V between Newton passes and
* counts the pass as unconverged when it does. The logic's input bridges only compare with VDD/2,
* so we lift the limit: it buys nothing here, and on a failing time step it hides the node that
* ngspice would otherwise name ("cause unrecorded").
.option convstep=1e3 convabsstep=1e3

* KLU in place of the default Sparse solver. With Sparse this deck stopped at ff_hot with a
* time step too small (2.949 us, in the wait of conversion 15), and so did a record chunk at tt
* and the code-boundary inputs at ff_hot on an earlier design; all three run through with KLU,
* the record chunk with the same codes.
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(srcp) v(srcn) v(cmprdy) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvdd) i(vvref)
tran 0.1n 6.48u 0 0.2n
wrdata conversions.txt v(clk) v(srcp) v(srcn) v(cmprdy) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvdd) i(vvref)
eprvcd xlogic.clk_d xlogic.rst_n_d xlogic.cmprdy_d xlogic.outp_d xlogic.outn_d xlogic.nc2_d xlogic.nc1_d xlogic.nc0_d xlogic.nd3_d xlogic.nd2_d xlogic.nd1_d xlogic.nd0_d xlogic.done_d > logic.vcd
.endc
.end
