* async_loop: ready detector and RC delay that clock the comparator

.subckt async_loop EN OUTP OUTN CLKC CMPRDY VDD VSS

* ready detector
XR1P RDYB_A OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u $ stacked pull-up of the NOR, charges the RC
XR2P RDYB OUTN RDYB_A VDD sg13_lv_pmos w=1u l=0.13u $ same as XR1P
XR1N RDYB OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the comparator output
XR2N RDYB OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XR1N
XRIP CMPRDY RDYB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the logic, about 10 fF
XRIN CMPRDY RDYB VSS VSS sg13_lv_nmos w=1u l=0.13u $ balanced edges with XRIP

* reset-phase delay
* DLY falls at once on a decision and rises through the RC once the comparator has reset,
* so the reset phase carries almost all of the delay.
XRD RDYB DLY VSS rppd w=0.5u l=74u $ about 39 kOhm, sets the cycle with XCD
XCD DLY VSS cap_cmim w=7.2u l=7.2u $ about 80 fF, small enough for the power budget
XPDP DLY OUTP VSS VSS sg13_lv_nmos w=3u l=0.13u $ empties XCD at once on a decision
XPDN DLY OUTN VSS VSS sg13_lv_nmos w=3u l=0.13u $ same as XPDP

* delay detector
* The trip point sits near VDD minus the PMOS threshold. Slow corners (high threshold,
* low VDD) trip earlier on the RC ramp, which takes back part of the RC corner spread.
XDP DLYB DLY VDD VDD sg13_lv_pmos w=2u l=0.13u $ strong side of the skewed trip point
XDN DLYB DLY VSS VSS sg13_lv_nmos w=0.3u l=1u $ weak side, also limits crowbar current on the slow ramp
XGP GO DLYB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load for the weak XDN
XGN GO DLYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load for the weak XDN

* clock gate
XNP1 CLKB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ EN low holds CLKC low
XNP2 CLKB GO VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XNP1
XNN1 CLKB EN NAB VSS sg13_lv_nmos w=1u l=0.13u $ stacked, twice the unit width
XNN2 NAB GO VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNN1
XCP CLKC CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the comparator clock and its wire
XCN CLKC CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u $ balanced edges with XCP

* wire loads
XWC CLKC VSS cparasitic c=3f
XWR CMPRDY VSS cparasitic c=3f

.ends async_loop
