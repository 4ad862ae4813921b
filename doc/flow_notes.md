# SAR logic through OpenROAD

The SAR logic (rtl/sar_logic.sv) goes through the stock OpenROAD flow scripts in $FLOW_HOME on the ihp-sg13g2 platform, unchanged, from synthesis with yosys-slang to a routed and filled block. `make flow` (flow/flow.mk) runs scripts/flow_run.py, which calls the flow's own Makefile with flow/config.mk and WORK_HOME build/flow, and then reads the flow's logs and reports. The script fails if the flow fails or if any figure is missing from them, and `make flow_reports` reads the last run again without running the flow.

Timing is judged at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session, with the parasitics that OpenRCX extracts from the routed layout and a derate of 5 % on every cell and net delay, early and late.

## Clocks

| Clock | Defined on | Waveform | Reason |
|---|---|---|---|
| clk | CLK | 200 ns, high 0 to 30 ns | 5 MS/s, the falling edge samples |
| cmprdy | CMPRDY | 4.70 ns, high 0.52 ns | shortest loop cycle and shortest CMPRDY pulse, both at ff_cold |
| decision1 to decision11 | output of each decision gate | as cmprdy, combinational | one gated clock per decision, three flops each |
| wait | output of the wait gate | as cmprdy, combinational | clocks the wait counter |
| count1 to count3 | inverter ahead of counter stage 1, 2, 3 | divided by 2 at each stage, on the falling edges of wait | ripple counter |
| conversion_end | output of the gate that forms busy | inverted decision11 | registers DOUT, DONE and the finish toggle |

The 0.52 ns pulse, and the OUTP edges below, come from a copy of the loop bench that also measures the CMPRDY pulse (schematic, ff_cold and ss_cold, run with `signoff sim` on a scratch configuration on 2026-12-24, and not kept in the project). A second copy with a 0.5 V input measured the first CMPRDY edge 0.53 ns after EN at ff_cold. At ss_cold the pulse lasts 0.88 ns and OUTP leads CMPRDY by 0.23 ns. We use the ff_cold figures at both Liberty corners because they are the shorter ones.

The generated clocks on the gates are combinational, so that OpenSTA never traces a clock through the enable registers. Their price is that OpenSTA no longer infers the clock gating check on those gates. Each enable pin therefore gets a data check against the next rising CMPRDY edge, with a multicycle of one to move it off the same edge. This times the ripple of the wait counter and its compare, which must settle while CMPRDY is low (Timing in the SAR logic notes). The hold side, that an enable changes only after CMPRDY falls, is not checked by STA. It holds by construction, because every enable comes from flops clocked by falling edges of the gated clocks, from the wait counter, which also counts on falling edges, or from NC and ND, which are registered at the sampling edge before the loop starts.

conversion_end stands for the normal end of a conversion, the fall of CMPRDY after decision 11. A conversion cut at the rising CLK edge is not timed.

## Ports

| Port | Constraint | Reason |
|---|---|---|
| OUTP | input, 0.11 ns before the CMPRDY edge (max), 0.40 ns after it (min) | the ready detector puts CMPRDY 0.11 ns behind OUTP, and OUTP falls 0.12 ns before CMPRDY does |
| NC, ND | input, at most 25 ns after the rising CLK edge | settled 5 ns before the sampling edge that registers them |
| RST_N | input, as NC and ND | released in the track phase |
| DP, DN | output, within 1.1 ns of the CMPRDY edge, 20 fF | the DAC settles in 0.85 ns at ss_cold and gets 2 ns together with the logic (DAC notes, Results) |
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
| multicycle of 2 from decision1 to decision10 into conversion_end | those decisions are taken at least one loop cycle before the end of the conversion |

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

CMPRDY feeds twelve gates and each gate three flops, so the clock tree builder put two buffer levels on CMPRDY and two more behind every gate. That made the decision flops' clock 0.8 ns late at the slow corner, which pushed the DAC bits past their budget and let the flops sample OUTP after it had fallen. The tree is therefore built on CLK and on the end-of-conversion net only, and CMPRDY drives the gates directly.

The code flops take decision 11 only a CMPRDY pulse after it is taken, 0.52 ns at ff_cold. A delay cell (sg13g2_dlygate4sd1_1, code_clock_delay) ahead of their tree delays that clock by about 0.25 ns at the slow corner and gives the decode the time it needs. It delays DOUT and DONE by the same amount, which nothing depends on.

## Results

From `python3 scripts/flow_run.py` on 2026-12-24 (22:29 to 22:31 UTC, 2.1 minutes on 2 threads), routed layout with OpenRCX parasitics. The same bench under `signoff sim` (22:32 to 22:34 UTC, on a scratch configuration that holds only this bench) printed the same figures and took 128 s.

| Figure | slow | fast | Printed as |
|---|---|---|---|
| Worst setup slack (ns) | -0.385 | -0.059 | setup_slack_ns = -0.385 |
| Worst hold slack (ns) | 0.370 | 0.152 | hold_slack_ns = 0.152 |
| Routing and antenna violations | | | route_violations = 0 |
| Standard-cell area, fill excluded (um2) | | | area_um2 = 5463.2 |
| Standard cells, fill excluded | | | cell_count = 350 |
| Die, with the 17.5 um margin for the power rings (um2) | | | die_area_um2 = 22971.9 |

Setup fails on one group of paths only, from OUTP into the decision flops (decision1 to decision11). Every other group meets setup, the closest ones at the slow corner being conversion_end (0.150 ns) and the DAC bits (0.205 ns). The wait counter's ripple and compare reach the gate enables about 3.3 ns after the CMPRDY edge at the slow corner, which leaves about 1.4 ns.

The OUTP paths are a property of the logic and not of the flow. The decision flop takes OUTP on a clock made from CMPRDY, which the ready detector derives from OUTP itself, so OUTP leads the flop's clock by only 0.11 ns at ff_cold (0.23 ns at ss_cold). At the slow corner OUTP needs 0.39 ns through its input buffer and the gate ahead of D, and the flop needs 0.19 ns of setup, against 0.10 ns of clock path, so the lead would have to be about 0.48 ns. A fixed delay on CMPRDY does not help. In a trial on the clock tree database of an earlier run (OpenROAD, placement parasitics, before the delay cell ahead of the code flops), sg13g2_dlygate4sd1_1 on CMPRDY brought setup to -0.17 ns at the slow corner and broke hold by -0.22 ns at the fast one, and sg13g2_buf_1 gave -0.21 ns and -0.11 ns. Both also broke the DAC bits' budget at the slow corner. The window in which OUTP is valid (0.51 ns at ff_cold) is too short for one delay to suit both corners.

EN is not timed. Each taken flop closes its own gate, and busy clocks the finish toggle that ends it, so the timing graph has loops through clock pins. OpenSTA cuts them at arcs of its own choosing (report_disabled_edges), among them the busy gate's input from converting, which is the path from the sampling edge to EN, and each taken flop's path into its own gate enable. Naming other arcs with set_disable_timing does not move these cuts. Added up from OpenSTA's stage delays, EN rises about 1.4 ns after the sampling edge at the slow corner and 0.6 ns at the fast one, inside its 1.8 ns budget.

The port loads in the routed block are 52 fF on CMPRDY (twelve gate inputs and 24 fF of wire) and 20 fF on OUTP (the input buffer that the flow sized up). The loop bench loads CMPRDY with 10 fF and OUTP with 5 fF.

## Power from the routed netlist

scripts/logic_power.py takes `--routed` to use build/flow/results/ihp-sg13g2/meredecap_logic/base/6_final.v with its SPEF, or `--netlist` and `--spef` for any other pair. From Python, `logic_power_uw(..., netlist=logic_power.ROUTED_NETLIST, spef=logic_power.ROUTED_SPEF)` does the same. A missing or unreadable SPEF is an error.

| Stimulus | Synthesised netlist | Routed netlist with SPEF |
|---|---|---|
| 10 conversions, NC = 4 and ND = 12 | 60.0 uW | 124.9 uW |
| 10 conversions, ND = 0 | 41.1 uW | 74.3 uW |

These are the synthetic stimuli of tests/logic_stimulus.py, at the typical Liberty, run on the netlists of the run above. The routed netlist reads about twice as high. Without its SPEF it gives 116.8 uW in relaxed mode, so the cells and not the wires make the difference. Timing repair sized the OUTP buffers up to sg13g2_buf_16 and sg13g2_inv_16 while chasing the OUTP paths, and those toggle on most CMPRDY pulses.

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
| Setup -0.385 ns at slow and -0.059 ns at fast from OUTP into the decision flops | OUTP leads the flop clock by the ready detector delay only | open, see Results |
