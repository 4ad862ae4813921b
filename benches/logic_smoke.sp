SAR logic smoke test through d_cosim

* Run by `make logic_smoke`, which writes sar_logic_smoke.inc with $ROOT filled in.
.param vdd=1.2
.include sar_logic_smoke.inc

* clock, 5 MS/s with a 30 ns track phase
vclk clk 0 pulse({vdd} 0 30n 100p 100p 169.9n 200n)
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})

* NC = 4 throughout
vnc2 nc2 0 {vdd}
vnc1 nc1 0 0
vnc0 nc0 0 0

* ND = 12 for conversions 3 and 5, and dropped to 0 in the middle of each to show it is held
vnd3 nd3 0 pwl(0 0 615n 0 615.1n {vdd} 680n {vdd} 680.1n 0 1015n 0 1015.1n {vdd} 1100n {vdd} 1100.1n 0)
vnd2 nd2 0 pwl(0 0 615n 0 615.1n {vdd} 680n {vdd} 680.1n 0 1015n 0 1015.1n {vdd} 1100n {vdd} 1100.1n 0)
vnd1 nd1 0 0
vnd0 nd0 0 0

* comparator stand-in
* A 5 ns ready train gated by EN, and by a stall signal that hangs the comparator after five
* decisions of conversion 4 and after three decisions and five wait pulses of conversion 5.
vtrain train 0 pulse(0 {vdd} 31.5n 100p 100p 2.4n 5n)
valive alive 0 pwl(0 {vdd} 855n {vdd} 855.1n 0 1005n 0 1005.1n {vdd} 1070n {vdd} 1070.1n 0 1205n 0 1205.1n {vdd})
bready cmprdy 0 v = v(train) * u(v(en) - {vdd/2}) * u(v(alive) - {vdd/2})

* The rails return to zero inside each ready pulse, 0.1 ns ahead of both its edges, and the
* side below picks the one that rises.
vrails rails 0 pulse(0 {vdd} 31.4n 100p 100p 2.4n 5n)
boutp outp 0 v = v(rails) * u(v(en) - {vdd/2}) * u(v(alive) - {vdd/2}) * u(v(side) - {vdd/2})
boutn outn 0 v = v(rails) * u(v(en) - {vdd/2}) * u(v(alive) - {vdd/2}) * u({vdd/2} - v(side))

* winning side per pulse (1 for P), changed in the middle of each low phase
* conversion 0: 1 0 0 0 0 0 1 0 0 0 0
* conversion 1: all 1
* conversion 2: 0 0 0 0 0 0 0 0 1 1 1
* conversion 3: 0 1 1, twelve wait pulses at 1, then 0 1 1 0 1 0 1 1
* conversion 4: 1 0 1 1 0, then the comparator hangs
* conversion 5: 0 0 1, five wait pulses at 1, then the comparator hangs
* conversion 6: 0 1 1 1 1 1 1 1 1 1 1
vside side 0 pwl(
+ 0n 0 30.25n 0 30.35n {vdd} 35.25n {vdd} 35.35n 0 60.25n 0 60.35n {vdd} 65.25n {vdd} 65.35n 0
+ 230.25n 0 230.35n {vdd} 410n {vdd} 410.1n 0 470.25n 0 470.35n {vdd} 610n {vdd} 610.1n 0
+ 635.25n 0 635.35n {vdd} 705.25n {vdd} 705.35n 0 710.25n 0 710.35n {vdd} 720.25n {vdd}
+ 720.35n 0 725.25n 0 725.35n {vdd} 730.25n {vdd} 730.35n 0 735.25n 0 735.35n {vdd} 810n {vdd}
+ 810.1n 0 830.25n 0 830.35n {vdd} 835.25n {vdd} 835.35n 0 840.25n 0 840.35n {vdd}
+ 850.25n {vdd} 850.35n 0 1040.25n 0 1040.35n {vdd} 1210n {vdd} 1210.1n 0 1235.25n 0
+ 1235.35n {vdd} 1410n {vdd} 1410.1n 0)

xlogic clk rst_n cmprdy outp outn nc2 nc1 nc0 nd3 nd2 nd1 nd0 en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done slow sar_logic_cosim

* output words
bdp dp_word 0 v = 512*u(v(dp9)-{vdd/2}) + 256*u(v(dp8)-{vdd/2}) + 128*u(v(dp7)-{vdd/2})
+ + 64*u(v(dp6)-{vdd/2}) + 32*u(v(dp5)-{vdd/2}) + 16*u(v(dp4)-{vdd/2}) + 8*u(v(dp3)-{vdd/2})
+ + 4*u(v(dp2)-{vdd/2}) + 2*u(v(dp1)-{vdd/2}) + u(v(dp0)-{vdd/2})
bdn dn_word 0 v = 512*u(v(dn9)-{vdd/2}) + 256*u(v(dn8)-{vdd/2}) + 128*u(v(dn7)-{vdd/2})
+ + 64*u(v(dn6)-{vdd/2}) + 32*u(v(dn5)-{vdd/2}) + 16*u(v(dn4)-{vdd/2}) + 8*u(v(dn3)-{vdd/2})
+ + 4*u(v(dn2)-{vdd/2}) + 2*u(v(dn1)-{vdd/2}) + u(v(dn0)-{vdd/2})
bdout dout_word 0 v = 512*u(v(dout9)-{vdd/2}) + 256*u(v(dout8)-{vdd/2}) + 128*u(v(dout7)-{vdd/2})
+ + 64*u(v(dout6)-{vdd/2}) + 32*u(v(dout5)-{vdd/2}) + 16*u(v(dout4)-{vdd/2})
+ + 8*u(v(dout3)-{vdd/2}) + 4*u(v(dout2)-{vdd/2}) + 2*u(v(dout1)-{vdd/2}) + u(v(dout0)-{vdd/2})

* outputs left at mid-supply (unknown)
bunknown unknown 0 v = u(0.1-abs(v(en)-{vdd/2})) + u(0.1-abs(v(done)-{vdd/2}))
+ + u(0.1-abs(v(dp9)-{vdd/2})) + u(0.1-abs(v(dp8)-{vdd/2})) + u(0.1-abs(v(dp7)-{vdd/2}))
+ + u(0.1-abs(v(dp6)-{vdd/2})) + u(0.1-abs(v(dp5)-{vdd/2})) + u(0.1-abs(v(dp4)-{vdd/2}))
+ + u(0.1-abs(v(dp3)-{vdd/2})) + u(0.1-abs(v(dp2)-{vdd/2})) + u(0.1-abs(v(dp1)-{vdd/2}))
+ + u(0.1-abs(v(dp0)-{vdd/2})) + u(0.1-abs(v(dn9)-{vdd/2})) + u(0.1-abs(v(dn8)-{vdd/2}))
+ + u(0.1-abs(v(dn7)-{vdd/2})) + u(0.1-abs(v(dn6)-{vdd/2})) + u(0.1-abs(v(dn5)-{vdd/2}))
+ + u(0.1-abs(v(dn4)-{vdd/2})) + u(0.1-abs(v(dn3)-{vdd/2})) + u(0.1-abs(v(dn2)-{vdd/2}))
+ + u(0.1-abs(v(dn1)-{vdd/2})) + u(0.1-abs(v(dn0)-{vdd/2})) + u(0.1-abs(v(dout9)-{vdd/2}))
+ + u(0.1-abs(v(dout8)-{vdd/2})) + u(0.1-abs(v(dout7)-{vdd/2})) + u(0.1-abs(v(dout6)-{vdd/2}))
+ + u(0.1-abs(v(dout5)-{vdd/2})) + u(0.1-abs(v(dout4)-{vdd/2})) + u(0.1-abs(v(dout3)-{vdd/2}))
+ + u(0.1-abs(v(dout2)-{vdd/2})) + u(0.1-abs(v(dout1)-{vdd/2})) + u(0.1-abs(v(dout0)-{vdd/2}))

.control
set num_threads=1
save clk cmprdy outp en done dp_word dn_word dout_word unknown
tran 20p 1400n

* digital activity for scripts/logic_power.py
eprvcd xlogic.clk_d xlogic.rst_n_d xlogic.cmprdy_d xlogic.outp_d xlogic.outn_d xlogic.nc2_d xlogic.nc1_d xlogic.nc0_d xlogic.nd3_d xlogic.nd2_d xlogic.nd1_d xlogic.nd0_d xlogic.en_d xlogic.dp9_d xlogic.dp8_d xlogic.dp7_d xlogic.dp6_d xlogic.dp5_d xlogic.dp4_d xlogic.dp3_d xlogic.dp2_d xlogic.dp1_d xlogic.dp0_d xlogic.dn9_d xlogic.dn8_d xlogic.dn7_d xlogic.dn6_d xlogic.dn5_d xlogic.dn4_d xlogic.dn3_d xlogic.dn2_d xlogic.dn1_d xlogic.dn0_d xlogic.dout9_d xlogic.dout8_d xlogic.dout7_d xlogic.dout6_d xlogic.dout5_d xlogic.dout4_d xlogic.dout3_d xlogic.dout2_d xlogic.dout1_d xlogic.dout0_d xlogic.done_d > logic_smoke.vcd

* Node values at quiet instants, away from every edge. Each expected code is the hand sum of the
* weights of the decisions that read 1, less 8, clamped to 0..1023.
meas tran rst_en find v(en) at=5n
meas tran rst_unknown find v(unknown) at=5n
meas tran rst_dp find v(dp_word) at=5n
meas tran rst_dn find v(dn_word) at=5n
meas tran rst_dout find v(dout_word) at=5n
meas tran rst_done find v(done) at=5n
meas tran c0_en_start find v(en) at=31n
meas tran c0_unknown find v(unknown) at=31n
meas tran c0_dp_d1 find v(dp_word) at=34n
meas tran c0_dn_d1 find v(dn_word) at=34n
meas tran c0_dn_d2 find v(dn_word) at=39n
meas tran c0_dp_d7 find v(dp_word) at=64n
meas tran c0_dn_d7 find v(dn_word) at=64n
meas tran c0_en_last find v(en) at=83n
meas tran c0_en_end find v(en) at=86n
meas tran c0_dp_end find v(dp_word) at=86n
meas tran c0_dn_end find v(dn_word) at=86n
meas tran c0_done find v(done) at=86n
meas tran c0_dout find v(dout_word) at=190n
meas tran c1_done find v(done) at=235n
meas tran c1_dout_held find v(dout_word) at=235n
meas tran c1_dout find v(dout_word) at=390n
meas tran c2_dout find v(dout_word) at=590n
meas tran c3_dp_d3 find v(dp_word) at=644n
meas tran c3_dn_d3 find v(dn_word) at=644n
meas tran c3_dp_wait find v(dp_word) at=705n
meas tran c3_dn_wait find v(dn_word) at=705n
meas tran c3_en_wait find v(en) at=705n
meas tran c3_dn_d4 find v(dn_word) at=708n
meas tran c3_en_last find v(en) at=743n
meas tran c3_en_end find v(en) at=746n
meas tran c3_dout find v(dout_word) at=790n
meas tran c4_en_hung find v(en) at=990n
meas tran c4_dp_hung find v(dp_word) at=990n
meas tran c4_dn_hung find v(dn_word) at=990n
meas tran c4_done_hung find v(done) at=990n
meas tran c4_en_cut find v(en) at=1002n
meas tran c4_dp_cut find v(dp_word) at=1002n
meas tran c4_dn_cut find v(dn_word) at=1002n
meas tran c4_done_cut find v(done) at=1002n
meas tran c4_dout find v(dout_word) at=1020n
meas tran c5_en_hung find v(en) at=1190n
meas tran c5_dp_hung find v(dp_word) at=1190n
meas tran c5_dn_hung find v(dn_word) at=1190n
meas tran c5_dout find v(dout_word) at=1220n
meas tran c6_dout find v(dout_word) at=1390n
meas tran c6_unknown find v(unknown) at=1390n

* delays as the wrapper models them, 50 % to 50 %
meas tran rail_to_dp trig v(outp) val=0.6 rise=1 targ v(dp_word) val=256 rise=1
meas tran ready_to_en trig v(cmprdy) val=0.6 fall=11 targ v(en) val=0.6 fall=1
meas tran clk_to_en trig v(clk) val=0.6 fall=1 targ v(en) val=0.6 rise=1

let smoke_failures = (abs(rst_en - 0) gt 0.1) + (abs(rst_unknown - 0) gt 0.1) +
+ (abs(rst_dp - 0) gt 0.5) + (abs(rst_dn - 0) gt 0.5) + (abs(rst_dout - 0) gt 0.5) +
+ (abs(rst_done - 0) gt 0.1) + (abs(c0_en_start - 1.2) gt 0.1) + (abs(c0_unknown - 0) gt 0.1) +
+ (abs(c0_dp_d1 - 512) gt 0.5) + (abs(c0_dn_d1 - 0) gt 0.5) + (abs(c0_dn_d2 - 256) gt 0.5) +
+ (abs(c0_dp_d7 - 520) gt 0.5) + (abs(c0_dn_d7 - 496) gt 0.5) + (abs(c0_en_last - 1.2) gt 0.1) +
+ (abs(c0_en_end - 0) gt 0.1) + (abs(c0_dp_end - 0) gt 0.5) + (abs(c0_dn_end - 0) gt 0.5) +
+ (abs(c0_done - 1.2) gt 0.1) + (abs(c0_dout - 520) gt 0.5) + (abs(c1_done - 0) gt 0.1) +
+ (abs(c1_dout_held - 520) gt 0.5) + (abs(c1_dout - 1023) gt 0.5) + (abs(c2_dout - 0) gt 0.5) +
+ (abs(c3_dp_d3 - 384) gt 0.5) + (abs(c3_dn_d3 - 512) gt 0.5) + (abs(c3_dp_wait - 384) gt 0.5) +
+ (abs(c3_dn_wait - 512) gt 0.5) + (abs(c3_en_wait - 1.2) gt 0.1) + (abs(c3_dn_d4 - 576) gt 0.5) +
+ (abs(c3_en_last - 1.2) gt 0.1) + (abs(c3_en_end - 0) gt 0.1) + (abs(c3_dout - 435) gt 0.5) +
+ (abs(c4_en_hung - 1.2) gt 0.1) + (abs(c4_dp_hung - 704) gt 0.5) +
+ (abs(c4_dn_hung - 288) gt 0.5) + (abs(c4_done_hung - 0) gt 0.1) + (abs(c4_en_cut - 0) gt 0.1) +
+ (abs(c4_dp_cut - 0) gt 0.5) + (abs(c4_dn_cut - 0) gt 0.5) + (abs(c4_done_cut - 1.2) gt 0.1) +
+ (abs(c4_dout - 720) gt 0.5) + (abs(c5_en_hung - 1.2) gt 0.1) + (abs(c5_dp_hung - 128) gt 0.5) +
+ (abs(c5_dn_hung - 768) gt 0.5) + (abs(c5_dout - 192) gt 0.5) + (abs(c6_dout - 519) gt 0.5) +
+ (abs(c6_unknown - 0) gt 0.1)
+ + (abs(rail_to_dp - 466p) gt 25p) + (abs(ready_to_en - 466p) gt 25p) + (abs(clk_to_en - 466p) gt 25p)
let smoke_checks = 50
echo smoke_checks = $&smoke_checks
echo smoke_failures = $&smoke_failures
quit
.endc

.end
