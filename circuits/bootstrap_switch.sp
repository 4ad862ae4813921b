* bootstrapped sampling switch, CLK high tracks
.subckt bootstrap_switch VIN VOUT CLK VDD VSS BOOST
* The boosted gate (BOOST) also drives the DAC's attenuating input gates, so that they track
* with the same constant drive and open at the same edge as the main switch.

* clock phases
xinv1_p clock_bar CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the discharge and ground gates, sets the sampling edge
xinv1_n clock_bar CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half the PMOS for a balanced edge
xinv2_p clock_late clock_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ light load, near minimum
xinv2_n clock_late clock_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load, near minimum
xinv3_p clamp_gate clock_late VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak, forms the delay with the load below
xinv3_n clamp_gate clock_late VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak, forms the delay with the load below
xdelay_n VSS clamp_gate VSS VSS sg13_lv_nmos w=1u l=1u $ with its PMOS about 30 fF, a few hundred ps of delay
xdelay_p VDD clamp_gate VDD VDD sg13_lv_pmos w=1u l=1u $ keeps the node stiff when it sits low

* main switch, two halves
xmain_in VIN BOOST middle VSS sg13_lv_nmos w=9u l=0.13u $ wide, its charge and leakage go to the input or the clamp
xmain_out middle BOOST VOUT VSS sg13_lv_nmos w=2u l=0.13u $ sets most of the on-resistance, its leakage lands on the top plate, so no wider

* hold clamp
* In hold the middle node is pulled to VSS, so the output half sees the same small Vds on both
* sides whatever the input does, and its leakage stays common mode.
xclamp middle clamp_gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ only sinks input-half leakage

* boost capacitor
xboost boost_top boost_bottom cap_cmim w=23u l=23u $ about 800 fF, ten times the gate load with the DAC's attenuating gates on it
xwire_top boost_top VSS cparasitic c=3f
xwire_gate BOOST VSS cparasitic c=8f $ own wiring and the route to the DAC's attenuating gates

* recharge in hold
* The bottom plate is released only after the transfer switch is on, so it never floats
* while the top plate shares its charge with the gate.
xcharge boost_top BOOST VDD boost_top sg13_lv_pmos w=1u l=0.13u $ refills 300 fF well inside the hold phase
xground boost_bottom clock_bar VSS VSS sg13_lv_nmos w=1u l=0.13u $ grounds the bottom plate at the sampling edge
xground_late boost_bottom clamp_gate VSS VSS sg13_lv_nmos w=4u l=0.13u $ holds the bottom plate while the gate charges; 1u let the DAC's gate load pull it to -0.3 V at ff_cold

* transfer in track
* The NMOS on the gate or tail nodes sit in p-wells isolated by nBuLay and tied to their
* sources, because a substrate bulk would see VIN + VDD.
* The bottom plate follows VIN through a slow device. After a full-scale step the output then
* catches up before the gate is fully boosted, and the gate stays within 1.5 V of both channel ends.
xtransfer boost_top transfer_gate BOOST boost_top sg13_lv_pmos w=1u l=0.13u $ charges the gate in a few hundred ps
xfollow VIN BOOST boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=3u $ slower than the output on purpose
xtransfer_on transfer_gate BOOST boost_bottom boost_bottom sg13_lv_nmos w=0.3u l=0.13u $ keeper for high VIN, where the start device runs out of drive
xtransfer_start transfer_gate clock_late boost_bottom VSS sg13_lv_nmos w=0.5u l=0.13u $ turns the transfer PMOS on
xtransfer_off transfer_gate clock_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ turns the transfer PMOS off in hold
xwire_well boost_bottom VSS cparasitic c=3f

* gate discharge
xcascode BOOST VDD discharge_tail discharge_tail sg13_lv_nmos w=4u l=0.13u $ wide, so the tail stays up while the gate falls
xdischarge discharge_tail clock_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ sets the discharge current and the edge rate
xtail_charge discharge_tail clock_bar VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks the tail at VDD in track, minimum size
.ends bootstrap_switch
