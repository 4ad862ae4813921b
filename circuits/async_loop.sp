* async_loop: ready detector and RC delay that clock the comparator

.subckt async_loop EN OUTP OUTN CLKC CMPRDY SLOW VDD VSS

* ready detector
XR1P RDYB_A OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u $ stacked pull-up of the NOR
XR2P RDYB OUTN RDYB_A VDD sg13_lv_pmos w=1u l=0.13u $ same as XR1P
XR1N RDYB OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the comparator output
XR2N RDYB OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XR1N
XRIP CMPRDY RDYB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the logic, about 10 fF
XRIN CMPRDY RDYB VSS VSS sg13_lv_nmos w=1u l=0.13u $ balanced edges with XRIP

* delay
* DLY is emptied only while CLKC is still high after a decision. Once CLKC falls it charges
* from VDD again, so the comparator reset runs during the RC and not before it.
* Most of the delay capacitance is the gate of XCM, which follows the transistor corner and
* not the capacitor corner. An RC of rppd and MIM alone spreads 1.49 times over the passive
* corners, more than the cycle window allows.
XRD SLOWR DLY VSS rppd w=0.5u l=72.5u $ about 38 kOhm, sets the cycle with XCD and XCM, and XBP's resistance
XCD DLY VSS cap_cmim w=3.7u l=3.7u $ about 21 fF, the share that follows the decoupling array
XCM VDD DLY VDD VDD sg13_lv_pmos w=3.5u l=2.5u $ gate capacitor, inverted over the whole ramp up to the trip point
XPDP DLY OUTP PD VSS sg13_lv_nmos w=3u l=0.13u $ empties XCD within the gate delays up to CLKC
XPDN DLY OUTN PD VSS sg13_lv_nmos w=3u l=0.13u $ same as XPDP
XPDC PD CLKC VSS VSS sg13_lv_nmos w=3u l=0.13u $ releases DLY as soon as CLKC falls

* slow cycles
* From the wait's bit-cycle on, SLOW opens XBP and XRL joins the charging path, so the
* reference gets that much longer to recover in every cycle that is left. A switch at the VDD
* end has the whole supply on its gate, which a switch on DLY, at mid-rail, would not.
XRL VDD SLOWR VSS rhigh w=0.5u l=2u $ about 0.9 ns more a cycle at ss_cold, 0.8 ns at ff with wcs passives and 95 C
XBP SLOWR SLOW VDD VDD sg13_lv_pmos w=2u l=0.13u $ shorts XRL while SLOW is low

* delay detector
* The trip point sits between VDD/2 and VDD minus the PMOS threshold. Slow transistors and a
* low supply trip earlier on the ramp, which takes back part of the slower comparator. A
* stronger skew also follows the threshold's temperature drift, so the skew is a compromise.
XDP DLYB DLY VDD VDD sg13_lv_pmos w=2u l=0.13u $ strong side of the skewed trip point
XDN DLYB DLY VSS VSS sg13_lv_nmos w=0.3u l=0.7u $ weak side, also limits crowbar current on the slow ramp
XGP GO DLYB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load for the weak XDN
XGN GO DLYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load for the weak XDN

* clock gate
* RDYB keeps CLKC low until both comparator outputs have reset.
XNP1 CLKB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ EN low holds CLKC low
XNP2 CLKB GO VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XNP1
XNP3 CLKB RDYB VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XNP1
XNN1 CLKB EN NA1 VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three, 1.5 times the unit width
XNN2 NA1 GO NA2 VSS sg13_lv_nmos w=1.5u l=0.13u $ same as XNN1
XNN3 NA2 RDYB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ same as XNN1
XCP CLKC CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the comparator clock and its wire
XCN CLKC CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u $ balanced edges with XCP

* wire loads
XWC CLKC VSS cparasitic c=3f
XWR CMPRDY VSS cparasitic c=3f

.ends async_loop
