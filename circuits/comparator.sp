* comparator: PMOS-input integrating preamplifier and cross-coupled latch

.subckt comparator INP INN CLKC OUTP OUTN VDD VSS

* clock inverters
* DP and DN are released about 100 ps after the tail turns on. The pair pulls its channel
* charge from the reset switches, not from DP and DN, and the integration starts sooner.
XCKP CLKB CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u $ tail turn-off is not timing critical
XCKN CLKB CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u $ fast tail turn-on, the evaluation starts here
XCDP CLKD CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ first stage of the reset delay
XCDN CLKD CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load on CLKB
XCRP CLKR CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u $ quick reset of DP and DN after a decision
XCRN CLKR CLKD VSS VSS sg13_lv_nmos w=0.3u l=0.6u $ slow fall holds DP and DN until TAIL is nearly up

* preamplifier
* The nwell of the pair goes to VDD, not to TAIL. With the well on TAIL its swing couples
* through the gate-to-well capacitance onto the floating top plates and costs energy.
XTAIL TAIL CLKB VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 $ limits the pair current at -0.06 V, 56 mV drop at 0.55 V and ss_cold
XINP DP INP TAIL VDD sg13_lv_pmos w=40u l=0.5u ng=20 $ 20 um2 for offset, W/L 80 charges the added node capacitance in time at 0.55 V
XINN DN INN TAIL VDD sg13_lv_pmos w=40u l=0.5u ng=20 $ matched to XINP
XRSP DP CLKR VSS VSS sg13_lv_nmos w=1u l=0.13u $ clears DP well inside the shortest reset
XRSN DN CLKR VSS VSS sg13_lv_nmos w=1u l=0.13u $ matched to XRSP

* integration capacitors
* The latch input gates add about as much again to DP and DN once they invert, on the leading
* node first, which compresses DN - DP just before the latch fires. A linear capacitor dilutes
* that and lowers the kT/C that the low-end gain of about 1.6 hardly divides.
XCIP DP VSS cap_cmim w=4u l=4u $ about 25 fF, doubles the node at reset, 0.79 ns decision at tt
XCIN DN VSS cap_cmim w=4u l=4u $ matched to XCIP

* latch
XLIP SP DN VSS VSS sg13_lv_nmos w=8u l=0.5u $ 4 um2, largest share at the low end, where the preamplifier gain is under 2
XLIN SN DP VSS VSS sg13_lv_nmos w=8u l=0.5u $ matched to XLIP
XLNP XP XN SP VSS sg13_lv_nmos w=2u l=0.3u $ 0.6 um2 for offset at the low end, 15 ps slower
XLNN XN XP SN VSS sg13_lv_nmos w=2u l=0.3u $ matched to XLNP
XLPP XP XN VDD VDD sg13_lv_pmos w=2u l=0.15u $ shorter for regeneration, PMOS mismatch is small here
XLPN XN XP VDD VDD sg13_lv_pmos w=2u l=0.15u $ matched to XLPP

* latch reset
* SP and SN are reset too. Left to charge through the latch NMOS they end a few mV apart
* in subthreshold, and the next decision then leans against the last one.
XRPP XP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores XP well inside the reset phase
XRPN XN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u $ matched to XRPP
XRSP2 SP CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small node, minimum switch
XRSN2 SN CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ matched to XRSP2

* output inverters
* The weak PMOS puts the trip point low, so both latch nodes sagging together in the
* first part of the evaluation never lifts an output.
XOPP OUTP XP VDD VDD sg13_lv_pmos w=0.7u l=0.13u $ weak pull-up puts the trip low, the losing output stays under 0.1 V
XOPN OUTP XP VSS VSS sg13_lv_nmos w=1u l=0.13u $ fast reset of OUTP
XONP OUTN XN VDD VDD sg13_lv_pmos w=0.7u l=0.13u $ matched to XOPP
XONN OUTN XN VSS VSS sg13_lv_nmos w=1u l=0.13u $ matched to XOPN

.ends comparator
