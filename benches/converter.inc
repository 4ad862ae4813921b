* whole converter around the core: clock, reset, mode pins, input and reference networks, logic
* benches define vdd, vref and the sources vvdd (vdd), vvref (vrefsrc), vsrcp (srcp), vsrcn (srcn)
* and the parameters nc, nd, ro and tfirst (first rising CLK edge)

* reference behind its source resistance
rref vrefsrc vref {ro}

* input driver resistance
rinp srcp inp 100
rinn srcn inn 100

* 5 MHz clock, 30 ns high, through the driver's resistance
vclk clksrc 0 pulse(0 {vdd} {tfirst} 150p 150p 29.85n 200n)
rclk clksrc clk 200

* reset released before the first clock
vrst rstsrc 0 pwl(0 0 {tfirst-20n} 0 {tfirst-19n} {vdd})
rrst rstsrc rst_n 1k

* mode pins, tied as on the chip
vnc2 nc2 0 {vdd*floor(nc/4)}
vnc1 nc1 0 {vdd*(floor(nc/2)-2*floor(nc/4))}
vnc0 nc0 0 {vdd*(nc-2*floor(nc/2))}
vnd3 nd3 0 {vdd*floor(nd/8)}
vnd2 nd2 0 {vdd*(floor(nd/4)-2*floor(nd/8))}
vnd1 nd1 0 {vdd*(floor(nd/2)-2*floor(nd/4))}
vnd0 nd0 0 {vdd*(nd-2*floor(nd/2))}

xcore inp inn clk vref en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ outp outn cmprdy slow vdd 0 meredecap_core

xlogic clk rst_n cmprdy outp outn nc2 nc1 nc0 nd3 nd2 nd1 nd0 en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done slow sar_logic_cosim
