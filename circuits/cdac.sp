* differential capacitive DAC, top-plate sampling, downward switching
.subckt cdac TOPP TOPN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CLK INP INN BOOSTP BOOSTN VREF VDD VSS

* LSB node reset clock
xreset_inv_p clock_bar CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives two small reset gates
xreset_inv_n clock_bar CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the PMOS

* attenuation clocks
* The bottom plates of bits 7 and 6 follow the input while CLK is high, float from the
* sampling edge on, and go to VREF once decision 3 has set DP7 or DN7. The plate charge is
* the same as if they had gone to VREF at the sampling edge, but the 220 fC that they draw
* now falls at the start of the wait, so decisions 1 to 3 no longer see it.
* Their input gates sit on the sampling switches' boosted gates (BOOSTP, BOOSTN), so they see a
* constant gate drive and open at the same edge as the top plates. A CMOS pair on CLK was weak
* near mid-range at ss_cold and left the plates up to 18 mV behind a fast input (-60.9 dBc).
xlate_inv_p clock_late clock_bar VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak, forms the delay with the load below
xlate_inv_n clock_late clock_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ weak, forms the delay with the load below
xlate_load_n VSS clock_late VSS VSS sg13_lv_nmos w=1u l=1u $ gate load, a few hundred ps with the weak inverter
xlate_load_p VDD clock_late VDD VDD sg13_lv_pmos w=1u l=1u $ gate load for the other polarity
xref_nor_p1 ref_nor_a DP7 VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ series pair, turns the VREF gates off after the conversion
xref_nor_p2 ref_off DN7 ref_nor_a VDD sg13_lv_pmos w=2.4u l=0.13u $ series pair
xref_nor_n1 ref_off DP7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ turns the four VREF gates on, about 25 fF, in about 100 ps
xref_nor_n2 ref_off DN7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as n1
xtrack_nand_p1 track_bar CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
xtrack_nand_p2 track_bar clock_late VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
xtrack_nand_n1 track_bar CLK track_nand_a VSS sg13_lv_nmos w=1.2u l=0.13u $ series pair, twice the inverter NMOS
xtrack_nand_n2 track_nand_a clock_late VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ series pair, twice the inverter NMOS
xtrack_inv_p track track_bar VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ drives the join's NOR, 10.5 um of gate in all
xtrack_inv_n track track_bar VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ half the PMOS

* While they float, the bottom plates of bits 7 and 6 are joined across the sides, from
* just after the sampling edge until decision 3. A floating plate alone leaves its wiring and
* junctions (about 65 fF a side, extracted) in series with the units on the top plate, so
* decisions 2 and 3 saw steps about 5% short of the ones after decision 3 and read 10 to
* 14 LSB early near codes 890 and 134. Joined, the two plates form one node that moves only
* in common mode, so the differential steps are those of the driven array from decision 1
* on. The join waits until the input gates are off (track low), which is after the top plates
* float, and opens on the rising CLK edge before the plates follow the input again.
xshort_on_p1 short_on_x CLK VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 $ series four of a NOR into 120 fF of extracted wire; 1.2u left the join open until 10 ns after sampling at ss_cold
xshort_on_p2 short_on_y track short_on_x VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 $ series four
xshort_on_p3 short_on_z DP7 short_on_y VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 $ series four
xshort_on_p4 short_on DN7 short_on_z VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 $ series four
xshort_on_n1 short_on CLK VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ opens the join at the rising CLK edge; three times 0.3u, as the join's gates
xshort_on_n2 short_on track VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ holds it open while the input gates are on
xshort_on_n3 short_on DP7 VSS VSS sg13_lv_nmos w=1.8u l=0.13u $ decision 3 opens the join one gate after it sets a driver; three times 0.6u, as the join's gates
xshort_on_n4 short_on DN7 VSS VSS sg13_lv_nmos w=1.8u l=0.13u $ as n3
xshort_off_p short_off short_on VDD VDD sg13_lv_pmos w=1.8u l=0.13u $ gate of the PMOS halves, three times theirs
xshort_off_n short_off short_on VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ half the PMOS
xjoin7_n bottom7_n short_on bottom7_p VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ the plates sit near mid-supply, where both halves are weak; 2u settled in 3.5 ns at ss_cold
xjoin7_p bottom7_n short_off bottom7_p VDD sg13_lv_pmos w=12u l=0.13u ng=3 $ carries the join where the plates sit above mid-supply
xjoin6_n bottom6_n short_on bottom6_p VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ half of bit 7's, half the load
xjoin6_p bottom6_n short_off bottom6_p VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ half of bit 7's

* TOPP side

* bit 9, 32 units
xdrive9_p_p bottom9_p DP9 VREF VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ three times the NMOS, restores the plates a neighbour step pulls down
xdrive9_p_n bottom9_p DP9 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 0.125 um a unit, the 256-LSB step settles in under 1 ns at ss_cold
xc9_p_01 TOPP bottom9_p cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc9_p_02 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_03 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_04 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_05 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_06 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_07 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_08 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_09 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_10 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_11 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_12 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_13 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_14 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_15 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_16 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_17 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_18 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_19 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_20 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_21 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_22 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_23 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_24 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_25 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_26 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_27 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_28 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_29 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_30 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_31 TOPP bottom9_p cap_cmim w=3.41u l=3.41u
xc9_p_32 TOPP bottom9_p cap_cmim w=3.41u l=3.41u

* bit 8, 16 units
xdrive8_p_p bottom8_p DP8 VREF VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ scaled by weight
xdrive8_p_n bottom8_p DP8 VSS VSS sg13_lv_nmos w=2u l=0.13u $ scaled by weight
xc8_p_01 TOPP bottom8_p cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc8_p_02 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_03 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_04 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_05 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_06 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_07 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_08 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_09 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_10 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_11 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_12 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_13 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_14 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_15 TOPP bottom8_p cap_cmim w=3.41u l=3.41u
xc8_p_16 TOPP bottom8_p cap_cmim w=3.41u l=3.41u

* bit 7, 8 units, attenuating
xdrive7_p_p bottom7_p DP7 ref7_p VDD sg13_lv_pmos w=6u l=0.13u $ twice the plain driver, in series with the VREF gate
xgate7_p ref7_p ref_off VREF VDD sg13_lv_pmos w=6u l=0.13u $ off while the plates follow the input
xdrive7_p_n bottom7_p DP7 VSS VSS sg13_lv_nmos w=1u l=0.13u $ scaled by weight
xfollow7_p bottom7_p BOOSTP INP VSS sg13_lv_nmos w=2u l=0.13u $ input gate, as wide as the switch's output half for a fifth of its load
xc7_p_01 TOPP bottom7_p cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc7_p_02 TOPP bottom7_p cap_cmim w=3.41u l=3.41u
xc7_p_03 TOPP bottom7_p cap_cmim w=3.41u l=3.41u
xc7_p_04 TOPP bottom7_p cap_cmim w=3.41u l=3.41u
xc7_p_05 TOPP bottom7_p cap_cmim w=3.41u l=3.41u
xc7_p_06 TOPP bottom7_p cap_cmim w=3.41u l=3.41u
xc7_p_07 TOPP bottom7_p cap_cmim w=3.41u l=3.41u
xc7_p_08 TOPP bottom7_p cap_cmim w=3.41u l=3.41u

* bit 6, 4 units, attenuating
xdrive6_p_p bottom6_p DP6 ref6_p VDD sg13_lv_pmos w=3u l=0.13u $ twice the plain driver, in series with the VREF gate
xgate6_p ref6_p ref_off VREF VDD sg13_lv_pmos w=3u l=0.13u $ off while the plates follow the input
xdrive6_p_n bottom6_p DP6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ scaled by weight
xfollow6_p bottom6_p BOOSTP INP VSS sg13_lv_nmos w=1u l=0.13u $ half of bit 7's, half the load
xc6_p_01 TOPP bottom6_p cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc6_p_02 TOPP bottom6_p cap_cmim w=3.41u l=3.41u
xc6_p_03 TOPP bottom6_p cap_cmim w=3.41u l=3.41u
xc6_p_04 TOPP bottom6_p cap_cmim w=3.41u l=3.41u

* top-plate balance
* The N top plate has two rows beside the dummy ring, so the drawn TOPN carries about 7 fF
* more to ground than TOPP (extracted). Through the common-mode fall of the plates in a
* conversion that gave an offset of about -2 LSB (conversions bench at tt).
xtrim_p TOPP VSS cap_cmim w=2.1u l=2.1u $ about 7 fF, evens the drawn plates

* bit 5, 2 units
xdrive5_p_p bottom5_p DP5 VREF VDD sg13_lv_pmos w=0.8u l=0.13u $ scaled by weight
xdrive5_p_n bottom5_p DP5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ scaled by weight
xc5_p_01 TOPP bottom5_p cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc5_p_02 TOPP bottom5_p cap_cmim w=3.41u l=3.41u

* bit 4, 1 unit
xdrive4_p_p bottom4_p DP4 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive4_p_n bottom4_p DP4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc4_p_01 TOPP bottom4_p cap_cmim w=3.41u l=3.41u $ 18 fF unit

* bit 3, 1 unit, redundant
xdrive3_p_p bottom3_p DP3 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive3_p_n bottom3_p DP3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc3_p_01 TOPP bottom3_p cap_cmim w=3.41u l=3.41u $ 18 fF unit

* LSB array behind the bridge
* The LSB node is reset to VREF. Its bottom plates can only fall during a conversion, which
* takes the node down to about 0.1 V at worst, so it stays inside the rails and no junction
* on it forward-biases. A reset to VSS would push it about 0.8 V below ground.
xbridge_p TOPP lsb_p cap_cmim w=4.28u l=4.28u $ 8/7 unit plus 1/7 of the drawn LSB node parasitic (about 58 fF to ground), trimmed on the extracted steps
xreset_p lsb_p clock_bar VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ settles the node well inside the track
xdrive2_p_p bottom2_p DP2 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive2_p_n bottom2_p DP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc2_p_1 lsb_p bottom2_p cap_cmim w=3.41u l=3.41u
xc2_p_2 lsb_p bottom2_p cap_cmim w=3.41u l=3.41u
xc2_p_3 lsb_p bottom2_p cap_cmim w=3.41u l=3.41u
xc2_p_4 lsb_p bottom2_p cap_cmim w=3.41u l=3.41u
xdrive1_p_p bottom1_p DP1 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive1_p_n bottom1_p DP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc1_p_1 lsb_p bottom1_p cap_cmim w=3.41u l=3.41u
xc1_p_2 lsb_p bottom1_p cap_cmim w=3.41u l=3.41u
xdrive0_p_p bottom0_p DP0 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive0_p_n bottom0_p DP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc0_p_1 lsb_p bottom0_p cap_cmim w=3.41u l=3.41u
xterm_p lsb_p VSS cap_cmim w=3.41u l=3.41u $ termination, bottom plate fixed

* TOPN side

* bit 9, 32 units
xdrive9_n_p bottom9_n DN9 VREF VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ three times the NMOS, restores the plates a neighbour step pulls down
xdrive9_n_n bottom9_n DN9 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 0.125 um a unit, the 256-LSB step settles in under 1 ns at ss_cold
xc9_n_01 TOPN bottom9_n cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc9_n_02 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_03 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_04 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_05 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_06 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_07 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_08 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_09 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_10 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_11 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_12 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_13 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_14 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_15 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_16 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_17 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_18 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_19 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_20 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_21 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_22 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_23 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_24 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_25 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_26 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_27 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_28 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_29 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_30 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_31 TOPN bottom9_n cap_cmim w=3.41u l=3.41u
xc9_n_32 TOPN bottom9_n cap_cmim w=3.41u l=3.41u

* bit 8, 16 units
xdrive8_n_p bottom8_n DN8 VREF VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ scaled by weight
xdrive8_n_n bottom8_n DN8 VSS VSS sg13_lv_nmos w=2u l=0.13u $ scaled by weight
xc8_n_01 TOPN bottom8_n cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc8_n_02 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_03 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_04 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_05 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_06 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_07 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_08 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_09 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_10 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_11 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_12 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_13 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_14 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_15 TOPN bottom8_n cap_cmim w=3.41u l=3.41u
xc8_n_16 TOPN bottom8_n cap_cmim w=3.41u l=3.41u

* bit 7, 8 units, attenuating
xdrive7_n_p bottom7_n DN7 ref7_n VDD sg13_lv_pmos w=6u l=0.13u $ twice the plain driver, in series with the VREF gate
xgate7_n ref7_n ref_off VREF VDD sg13_lv_pmos w=6u l=0.13u $ off while the plates follow the input
xdrive7_n_n bottom7_n DN7 VSS VSS sg13_lv_nmos w=1u l=0.13u $ scaled by weight
xfollow7_n bottom7_n BOOSTN INN VSS sg13_lv_nmos w=2u l=0.13u $ as on TOPP
xc7_n_01 TOPN bottom7_n cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc7_n_02 TOPN bottom7_n cap_cmim w=3.41u l=3.41u
xc7_n_03 TOPN bottom7_n cap_cmim w=3.41u l=3.41u
xc7_n_04 TOPN bottom7_n cap_cmim w=3.41u l=3.41u
xc7_n_05 TOPN bottom7_n cap_cmim w=3.41u l=3.41u
xc7_n_06 TOPN bottom7_n cap_cmim w=3.41u l=3.41u
xc7_n_07 TOPN bottom7_n cap_cmim w=3.41u l=3.41u
xc7_n_08 TOPN bottom7_n cap_cmim w=3.41u l=3.41u

* bit 6, 4 units, attenuating
xdrive6_n_p bottom6_n DN6 ref6_n VDD sg13_lv_pmos w=3u l=0.13u $ twice the plain driver, in series with the VREF gate
xgate6_n ref6_n ref_off VREF VDD sg13_lv_pmos w=3u l=0.13u $ off while the plates follow the input
xdrive6_n_n bottom6_n DN6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ scaled by weight
xfollow6_n bottom6_n BOOSTN INN VSS sg13_lv_nmos w=1u l=0.13u $ half of bit 7's, half the load
xc6_n_01 TOPN bottom6_n cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc6_n_02 TOPN bottom6_n cap_cmim w=3.41u l=3.41u
xc6_n_03 TOPN bottom6_n cap_cmim w=3.41u l=3.41u
xc6_n_04 TOPN bottom6_n cap_cmim w=3.41u l=3.41u

* bit 5, 2 units
xdrive5_n_p bottom5_n DN5 VREF VDD sg13_lv_pmos w=0.8u l=0.13u $ scaled by weight
xdrive5_n_n bottom5_n DN5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ scaled by weight
xc5_n_01 TOPN bottom5_n cap_cmim w=3.41u l=3.41u $ 18 fF unit
xc5_n_02 TOPN bottom5_n cap_cmim w=3.41u l=3.41u

* bit 4, 1 unit
xdrive4_n_p bottom4_n DN4 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive4_n_n bottom4_n DN4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc4_n_01 TOPN bottom4_n cap_cmim w=3.41u l=3.41u $ 18 fF unit

* bit 3, 1 unit, redundant
xdrive3_n_p bottom3_n DN3 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive3_n_n bottom3_n DN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc3_n_01 TOPN bottom3_n cap_cmim w=3.41u l=3.41u $ 18 fF unit

* LSB array behind the bridge
xbridge_n TOPN lsb_n cap_cmim w=4.48u l=4.48u $ larger: its drop islands end next to TOPP straps (1.75 fF), which takes part of each step to the other plate
xreset_n lsb_n clock_bar VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ settles the node well inside the track
xdrive2_n_p bottom2_n DN2 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive2_n_n bottom2_n DN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc2_n_1 lsb_n bottom2_n cap_cmim w=3.41u l=3.41u
xc2_n_2 lsb_n bottom2_n cap_cmim w=3.41u l=3.41u
xc2_n_3 lsb_n bottom2_n cap_cmim w=3.41u l=3.41u
xc2_n_4 lsb_n bottom2_n cap_cmim w=3.41u l=3.41u
xdrive1_n_p bottom1_n DN1 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive1_n_n bottom1_n DN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc1_n_1 lsb_n bottom1_n cap_cmim w=3.41u l=3.41u
xc1_n_2 lsb_n bottom1_n cap_cmim w=3.41u l=3.41u
xdrive0_n_p bottom0_n DN0 VREF VDD sg13_lv_pmos w=0.5u l=0.13u $ near minimum, light load
xdrive0_n_n bottom0_n DN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, light load
xc0_n_1 lsb_n bottom0_n cap_cmim w=3.41u l=3.41u
xterm_n lsb_n VSS cap_cmim w=3.41u l=3.41u $ termination, bottom plate fixed
.ends cdac
