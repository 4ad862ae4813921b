# SAR logic through OpenROAD

The SAR logic (rtl/sar_logic.sv) goes through the stock OpenROAD flow scripts in $FLOW_HOME on the ihp-sg13g2 platform, unchanged, from synthesis with yosys-slang to a routed and filled block. `make flow` (flow/flow.mk) runs scripts/flow_run.py, which calls the flow's own Makefile with flow/config.mk and WORK_HOME build/flow, and then reads the flow's logs and reports. The script fails if the flow fails or if any figure is missing from them, and `make flow_reports` reads the last run again without running the flow.

Timing is judged at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session, with the parasitics that OpenRCX extracts from the routed layout and a derate of 5 % on every cell and net delay, early and late.

## Clocks

| Clock | Defined on | Waveform | Reason |
|---|---|---|---|
| clk | CLK | 200 ns, high 0 to 30 ns | 5 MS/s, the falling edge samples |
| outp, outn | OUTP, OUTN | 4.70 ns, high 0 to 0.51 ns | the comparator rails, which lead CMPRDY |
| cmprdy | CMPRDY | 4.70 ns, high 0.11 to 0.63 ns | shortest loop cycle and shortest CMPRDY pulse, both at ff_cold |
| high_rail_early, high_rail_late, low_rail_early, low_rail_late | output of each rail's half gate | as outp and outn, combinational | carry the deciding pulses of decisions 1 to 6 and 7 to 11 |
| high1 to high11, low1 to low11 | output of each decision's rail gate | as the half gate's clock, combinational | set the P and N latch of each decision |
| decision1 to decision11 | output of each CMPRDY gate | as cmprdy, combinational | move the token, one flop each |
| wait | output of the wait gate | as cmprdy, combinational | clocks the wait counter |
| count1 to count3 | inverter ahead of counter stage 1, 2, 3 | divided by 2 at each stage, on the falling edges of wait | ripple counter |
| conversion_end | output of the gate that forms busy | inverted decision11 | registers DOUT, DONE and the finish toggle |

The 0.52 ns pulse and the rail edges come from a copy of the loop bench that also measures the CMPRDY pulse (schematic, ff_cold and ss_cold, run with `signoff sim` on a scratch configuration on 2026-12-24, and not kept in the project). A second copy with a 0.5 V input measured the first CMPRDY edge 0.53 ns after EN at ff_cold. At ff_cold the rail rises 0.11 ns before CMPRDY and falls 0.12 ns before CMPRDY falls, so it is high for 0.51 ns. At ss_cold the pulse lasts 0.88 ns and the rail leads CMPRDY by 0.23 ns. We use the ff_cold figures at both Liberty corners because they are the shorter ones. The rails are the time reference, so CMPRDY rises 0.11 ns into the period.

The generated clocks on the gates are combinational, so that OpenSTA never traces a clock through the enable registers. Their price is that OpenSTA no longer infers the clock gating check on those gates. Each enable pin therefore gets a data check against the next rising edge of its gate's clock (CMPRDY or a rail), with a multicycle of one to move it off the same edge. This times the ripple of the wait counter and its compare, which must settle while CMPRDY is low (Timing in the SAR logic notes), and it must settle 0.11 ns earlier for the rail gates. A second data check, a hold check against the falling edge at the same gate, requires each enable to change only after that gate's clock has fallen. It carries a hold multicycle of -1, because the setup multicycle would otherwise compare it with the fall a period earlier. Every enable comes from flops clocked by falling edges of the CMPRDY gates, from the wait counter, which also counts on falling edges, or from NC and ND, which are registered at the sampling edge before the loop starts, so the check mainly guards the rails. A rail that fell late at its gate, behind its input buffer, while the token had already moved would set the next decision's flop.

conversion_end stands for the normal end of a conversion, the fall of CMPRDY after decision 11. A conversion cut at the rising CLK edge is not timed.

## Ports

| Port | Constraint | Reason |
|---|---|---|
| OUTP, OUTN | clocks outp and outn, and behind the half gates high_rail_early, high_rail_late, low_rail_early, low_rail_late | the rails set the decision latches, and the ready detector puts CMPRDY 0.11 ns behind them |
| NC, ND | input, at most 25 ns after the rising CLK edge | settled 5 ns before the sampling edge that registers them |
| RST_N | input, as NC and ND | released in the track phase |
| DP, DN | output, within 1.1 ns of the rising rail of their side (outp for DP, outn for DN), 20 fF | the DAC settles in 0.85 ns at ss_cold and gets 2 ns together with the logic (DAC notes, Results), counted from the CMPRDY edge, so timing from the rail keeps the rail lead in hand |
| EN | output, within 1.8 ns of the sampling edge, 10 fF | the first evaluation is due 2 ns after the sampling edge (architecture, Budgets), and the loop starts 0.15 ns after EN at ss_cold |
| DOUT, DONE | output, within one loop cycle of conversion_end, 10 fF | read while DONE is high, which lasts until the next sampling edge |

Every input has a 0.1 ns transition.

## Exceptions

| Exception | Reason |
|---|---|
| 2.3 ns maximum from clk into the comparator clocks, latency ignored, no hold | the sampling edge releases the clear and registers NC and ND, and the first CMPRDY edge comes at least 0.53 ns after EN (ff_cold, 0.5 V input), so these paths get the EN budget plus 0.5 ns |
| false path from the comparator clocks and conversion_end to clk | busy reaches the cut flop, which samples it only to end a hung conversion, and EN, whose fall has no deadline |
| false path from RST_N to the comparator clocks | converting stays low after reset until the next sampling edge, so RST_N never releases their clear |
| false path from conversion_end to the comparator clocks | the end of a conversion only asserts their clear |
| false path from clk to conversion_end | DONE falls at the sampling edge and RST_N clears the finish flops, and neither meets an edge of conversion_end |
| multicycle of 2 from decision1 to decision10, high1 to high10 and low1 to low10 into conversion_end | those decisions are taken at least one loop cycle before the end of the conversion |

## Flow settings

| Setting | Value | Trap it avoids |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read as in rtl/rtl.mk |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, platform defaults | the flow otherwise repairs only one corner |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | repair stops exactly at zero otherwise |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| PRE_CTS_TCL (flow/pre_cts.tcl) | trees on CLK and on the end of conversion only, and a delay cell ahead of the code flops | see below |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL (flow/post_cts.tcl) | 1, reads the constraints again with propagated clocks, then repairs and legalises | repair after the tree must see the tree's latency, and SDC_FILE is gone by then (MEREDECAP_SDC carries the path) |
| MAKE_TRACKS (flow/make_tracks.tcl) | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid (site 0.48 um by 3.78 um, nine times 0.42 um) |
| FASTROUTE_TCL (flow/fastroute.tcl) | layer adjustment 0.3 | the platform's 0.05 is known to slow detailed routing on this kit (not compared here) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the platform's list adds decap cells, which are known to upset routing on this kit (not tried here) |
| POST_FINAL_REPORT_TCL (flow/final_slack.tcl) | worst slack of every path group at each corner | report_worst_slack has no corner option |
| NUM_CORES | 2 | |

CMPRDY feeds twelve gates, and in an earlier version each gate drove three flops. The clock tree builder put two buffer levels on CMPRDY and two more behind every gate, which made the decision flops' clock 0.8 ns late at the slow corner and pushed the DAC bits past their budget. The tree is therefore built on CLK and on the end-of-conversion net only. CMPRDY drives its gates directly. Each rail drives two half gates of the logic (decisions 1 to 6 and 7 to 11), and each half gate up to six decision gates, so the port sees two gate inputs and 6.7 fF of wire. Until 2026-12-25 each rail drove its eleven decision gates through one sg13g2_buf_4 that flow/pre_cts.tcl inserted (without it the port had seen about 45 fF); the half gates in the RTL took its place when the logic's power was trimmed (Power from the routed netlist).

The code flops take decision 11 only a CMPRDY pulse after it is taken, 0.52 ns at ff_cold. A delay cell (sg13g2_dlygate4sd1_1, code_clock_delay) ahead of their tree delays that clock by about 0.25 ns at the slow corner and gives the decode the time it needs. It delays DOUT and DONE by the same amount, which nothing depends on.

## Results

From `signoff sim signoff/meredecap.toml flow` (scripts/flow_run.py) on 2026-12-25 (07:31 to 07:33 UTC, 1.7 minutes on 2 threads), routed layout with OpenRCX parasitics, on the logic with the rail half gates and set latches.

| Figure | slow | fast | Printed as |
|---|---|---|---|
| Worst setup slack (ns) | 0.109 | 0.376 | setup_slack_ns = 0.109 |
| Worst hold slack (ns) | 0.378 | 0.153 | hold_slack_ns = 0.153 |
| Routing and antenna violations | | | route_violations = 0 |
| Standard-cell area, fill excluded (um2) | | | area_um2 = 5194.6 |
| Standard cells, fill excluded | | | cell_count = 374 |
| Die, with the 17.5 um margin for the power rings (um2) | | | die_area_um2 = 21264 |

With the SLOW output (logic notes), the flow in the clean-clone CI run of 2026-12-25 from 21:31 UTC gives 0.084 and 0.385 ns of setup slack, 0.369 and 0.152 ns of hold, no routing violations, 382 cells with 5245.4 um2 and a 21652 um2 die. SLOW itself is not timed (flow/constraint.sdc says why). Which path lost the 25 ps of setup slack was not looked at. The table above is from before SLOW.

The closest groups at the slow corner are the DAC bits (outn 0.109 ns, outp 0.113 ns), which now pass a half gate, the decision gate and the set latch, and decision 11 into the code flops (conversion_end, 0.131 ns). At the fast corner hold is closest on the rail half gates (0.153 to 0.159 ns) and the CLK group (0.158 ns). The checks that every enable changes only after its gate's clock has fallen sit in the cmprdy, outp, outn and half-gate hold groups, whose worst slacks at the fast corner are 0.234, 0.353, 0.352 and 0.153 ns.

The run before the power trim (2026-12-24, 23:03 UTC, flops for the DAC bits and a buffer on each rail) gave 0.113 and 0.353 ns of setup slack, 0.371 and 0.153 ns of hold, 5501.3 um2 of cells in 366 instances and a 23174 um2 die.

The slowest enable, from the token through the wait compare, reaches its gates about 3 ns after the rail at the slow corner, which leaves about 1.7 ns.

An earlier version of the logic sampled OUTP in flops clocked through the CMPRDY gates. Setup failed on those paths only, by 0.385 ns at the slow corner and 0.059 ns at the fast one, because CMPRDY is made from OUTP and trails it by only 0.11 ns at ff_cold. At the slow corner OUTP needed 0.39 ns through its input buffer and the gate ahead of D, and the flop 0.19 ns of setup, against 0.10 ns of clock path. A fixed delay on CMPRDY could not fix it, since the window in which OUTP is valid (0.51 ns at ff_cold) was too short for one delay to suit both corners. The rails now set the decision flops themselves (Decision capture in the SAR logic notes), so no data pin is timed against a clock made from it.

With the decision flops of that time, the same constraints without the rail buffers gave 0.278 ns of setup slack at the slow corner and 0.586 ns at the fast one, with hold at 0.371 and 0.153 ns, in a run on one thread on the same day. That run did not yet have the hold checks on the gate enables.

EN is not timed. Each taken flop closes its own gate, and busy clocks the finish toggle that ends it, so the timing graph has loops through clock pins. OpenSTA cuts them at arcs of its own choosing (report_disabled_edges), among them the busy gate's input from converting, which is the path from the sampling edge to EN, and each taken flop's path into its own gate enable. Naming other arcs with set_disable_timing does not move these cuts. In the earlier version, added up from OpenSTA's stage delays, EN rose about 1.4 ns after the sampling edge at the slow corner and 0.6 ns at the fast one, inside its 1.8 ns budget. That path (CLK, start toggle, busy gate, EN) is unchanged, and it was not added up again for this run.

The port loads in the routed block are about 47 fF on CMPRDY (twelve gate inputs and 19.7 fF of wire) and about 12 fF on each of OUTP and OUTN (two half-gate inputs and 6.7 fF of wire), with the typical Liberty's pin capacitances. The loop bench loads CMPRDY with 10 fF and OUTP with 5 fF.

## Power from the routed netlist

scripts/logic_power.py takes `--routed` to use the routed netlist of the flow bench's last run (build/flow/results/ihp-sg13g2/meredecap_logic/base/6_final.v) with its SPEF, or `--netlist` and `--spef` for any other pair; `flow_run.routed_files(WORK_HOME)` names the pair under any other WORK_HOME. A missing or unreadable SPEF is an error. The output loads of the flow's constraints (20 fF on each DP and DN, 10 fF on EN, DOUT and DONE) are set in the power run as well, since the benches' ideal output bridges charge the next blocks' inputs from nowhere.

The conversions bench takes its power_logic_uw from the routed logic: its post script runs the flow in the run's own folder (about 2 to 3 minutes on 2 threads) and replays the run's digital activity on that netlist with its SPEF and the loads. It does so at tt, nominal and mismatch samples, where the power row is judged; at the other corners it prints the core and reference power only, which saves three flow runs in every `signoff run`.

| Stimulus | Synthesised netlist | Routed netlist, no SPEF | Routed netlist with SPEF |
|---|---|---|---|
| 10 conversions, NC = 4 and ND = 12 | 49.1 uW | 56.0 uW | 60.7 uW |
| 10 conversions, ND = 0 | 35.5 uW | 42.7 uW | 46.7 uW |

These are the synthetic stimuli of tests/logic_stimulus.py, at the typical Liberty with the output loads, run on 2026-12-25 on the netlists of the run above. Before the power trim the same stimuli without output loads read 52.7 and 37.8 uW synthesised and 75.6 and 53.0 uW routed with SPEF (2026-12-24). An earlier version still had read 124.9 and 74.3 uW routed, because timing repair had sized the OUTP buffers up to sg13g2_buf_16 and sg13g2_inv_16 while chasing the OUTP paths, and those toggled on most CMPRDY pulses.

### The power trim

The routed logic first read 75.6 uW on the relaxed stimulus, which would have taken the conversions bench's 184.0 uW at tt over 200 uW. OpenSTA's report_power per instance on the routed netlist with the conversions bench's activity at tt (the clean-clone CI run of 2026-12-25 from 03:47 UTC) put it in these places: the two rail buffers 12.9 uW (each rail toggled on every comparator pulse, waits included, and drove eleven gates and 23 fF of wire), the wait counter 13.4 uW, the 22 DAC-bit flops 9.6 uW, the 11 token flops 6.6 uW, the code flops 4.6 uW, and repair buffers, the clock trees and the decode. Three changes in the logic took it down, each measured on the same activity (flow and power each run on a copy of the project, 2026-12-25):

| Change | Routed logic, no output loads |
|---|---|
| as it was | 75.8 uW |
| rail gates open only on deciding pulses, no rail buffer (one gate a rail, sg13g2_and2_2) | 67.3 uW (with the code decoded after its register) |
| DAC bits in set latches (sg13g2_dlhrq_1), wait gate closed once the count reaches ND | 58.6 uW (same) |
| code decoded before its register again, as DOUT must be valid when DONE rises | 65.1 uW |
| two half gates a rail (decisions 1 to 6 and 7 to 11) | 59.5 uW, the logic kept |

A flop costs 11 to 21 fJ on each clock edge in this library and 26 fJ when its output toggles; the latch with its data tied high takes about 40 fJ when it is set and almost nothing when it is only cleared, against 85 and 22 fJ for the flop. Decoding the code after its register would have saved another 6.5 uW, since the decode toggles on every decision, but DOUT would then settle about 0.6 ns after DONE rises at the slow corner, against the pin table's promise that DOUT is valid from DONE. Raising the core utilisation from 35 to 50 or 65 % changed the power by less than 1 uW and left the DAC bits with less setup slack, so it stays at 35 %.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The constraints stopped at synthesis (STA-0363, then "get_property is not an object") | OpenROAD does not match escaped brackets together with a wildcard, and OpenSTA on a Verilog netlist does not match "?" for a bracket | the counter stages are found by matching their names in Tcl |
| Clock of the decision flops 0.8 ns late at the slow corner, OUTP hold -0.06 ns | two buffer levels on CMPRDY and two behind each gate | trees on CLK and the end-of-conversion net only |
| Hold repair put 1.3 ns of delay cells between the finish toggle and the clear | a removal check on a path that only ever asserts the clear | false path from conversion_end to the comparator clocks |
| Wait counter and gate enables untimed | the combinational generated clocks keep OpenSTA from inferring gating checks | a data check on every enable pin |
| Decision 11 into DOUT -0.45 ns at the slow corner | the decode takes longer than the 0.52 ns CMPRDY pulse | delay cell ahead of the code flops' tree |
| EN untimed | OpenSTA cuts the loop through busy and the finish toggle at the path from the sampling edge to EN | checked by hand, see Results |
| Per-corner slack report failed (STA-0562) | report_worst_slack takes no -corner | report_checks -corner with -format slack_only |
| Setup -0.385 ns at slow and -0.059 ns at fast from OUTP into the decision flops | OUTP leads the flop clock by the ready detector delay only | the rails set the decision flops, see Results |
| OUTP and OUTN each loaded with about 45 fF once they clocked the decision gates | eleven gate inputs and their wire on each port, which the flow left without an input buffer, as it does CMPRDY | one sg13g2_buf_4 on each rail in flow/pre_cts.tcl, later replaced by the half gates in the RTL |
| Routed logic 75.6 uW, total power over 200 uW at tt | rails toggling eleven gates and their wire on every comparator pulse, flops where a set latch does | half gates open only on deciding pulses, set latches, wait gate closed at ND (The power trim) |
| Hold checks on the gate enables met by about 5 ns | the setup multicycle of one also moved the hold edge a period earlier | hold multicycle of -1 on the enable pins |
