* meredecap analog core: switches, DAC, comparator, loop and decoupling array
.subckt meredecap_core INP INN CLK VREF EN
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OUTP OUTN CMPRDY SLOW VDD VSS

* sampling
xswitchp INP TOPP CLK VDD VSS BOOSTP bootstrap_switch
xswitchn INN TOPN CLK VDD VSS BOOSTN bootstrap_switch

* DAC
xdac TOPP TOPN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CLK INP INN BOOSTP BOOSTN VREF VDD VSS cdac

* comparator and loop
xcomparator TOPP TOPN CLKC OUTP OUTN VDD VSS comparator
xloop EN OUTP OUTN CLKC CMPRDY SLOW VDD VSS async_loop

* reference decoupling
xdecap VREF VSS decap

* estimated wire loads
* the clock runs the length of the array to both switches and the LSB reset
xwclk CLK VSS cparasitic c=12f
xwclkc CLKC VSS cparasitic c=4f
xwready CMPRDY VSS cparasitic c=6f
xwslow SLOW VSS cparasitic c=4f
xwen EN VSS cparasitic c=4f
* VREF strap from the pin over the drivers
xwvref VREF VSS cparasitic c=20f
* logic to driver routes, about 60 um each
xwdp9 DP9 VSS cparasitic c=3f
xwdp8 DP8 VSS cparasitic c=3f
xwdp7 DP7 VSS cparasitic c=3f
xwdp6 DP6 VSS cparasitic c=3f
xwdp5 DP5 VSS cparasitic c=3f
xwdp4 DP4 VSS cparasitic c=3f
xwdp3 DP3 VSS cparasitic c=3f
xwdp2 DP2 VSS cparasitic c=3f
xwdp1 DP1 VSS cparasitic c=3f
xwdp0 DP0 VSS cparasitic c=3f
xwdn9 DN9 VSS cparasitic c=3f
xwdn8 DN8 VSS cparasitic c=3f
xwdn7 DN7 VSS cparasitic c=3f
xwdn6 DN6 VSS cparasitic c=3f
xwdn5 DN5 VSS cparasitic c=3f
xwdn4 DN4 VSS cparasitic c=3f
xwdn3 DN3 VSS cparasitic c=3f
xwdn2 DN2 VSS cparasitic c=3f
xwdn1 DN1 VSS cparasitic c=3f
xwdn0 DN0 VSS cparasitic c=3f
.ends meredecap_core
