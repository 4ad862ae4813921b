* SAR logic in ngspice, RTL in Icarus through d_cosim

.subckt sar_logic_cosim CLK RST_N CMPRDY OUTP OUTN NC2 NC1 NC0 ND3 ND2 ND1 ND0 EN
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE SLOW

* inputs
ainputs [CLK RST_N CMPRDY OUTP OUTN NC2 NC1 NC0 ND3 ND2 ND1 ND0]
+ [clk_d rst_n_d cmprdy_d outp_d outn_d nc2_d nc1_d nc0_d nd3_d nd2_d nd1_d nd0_d] sar_logic_in
* The bridge only finds the 50 % crossing, so its delay is a token 1 ps. The input gate's own
* delay is counted in the d_cosim figure below.
.model sar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic
* Port order is the module's: inputs, then outputs, vectors MSB first.
alogic [clk_d rst_n_d cmprdy_d outp_d outn_d nc2_d nc1_d nc0_d nd3_d nd2_d nd1_d nd0_d]
+ [en_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d slow_d] sar_logic_rtl
* OpenSTA on the synthesised netlist, typical Liberty (1.20 V, 25 C), 10 fF on every output, 0.1 ns
* input slew: OUTP or OUTN to DP/DN is 0.468 ns worst (make logic_timing), through the rail's half
* gate, the decision gate and the set latch. The bridges add 1 ps and half of the 130 ps output
* ramp, so the model delay is 0.468 - 0.001 - 0.065 = 0.40 ns. Every
* output gets this one figure, which is early for EN (0.58 ns after the last CMPRDY fall, 0.71 ns
* after the CLK fall) and for DOUT/DONE.
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"] delay=0.40n

* outputs
aoutputs [en_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d slow_d]
+ [EN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE SLOW] sar_logic_out
* The same STA run gives a 20-80 % output slew of 80 ps, which is a linear ramp of 130 ps. An
* unknown output sits at mid-supply so that a bench can catch it.
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=130p t_fall=130p

.ends sar_logic_cosim
