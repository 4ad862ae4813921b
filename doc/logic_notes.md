# SAR logic

The SAR logic (rtl/sar_logic.sv) runs one conversion per CLK period. The falling CLK edge registers NC and ND and raises EN, and from then on every comparator ready pulse (CMPRDY) either takes the next decision or, in bit-cycle NC, is counted off while the reference recovers. Eleven decisions later, EN falls, the code is registered on DOUT, the DAC bits return to zero and DONE goes high. The logic is synthesised onto sg13g2_stdcell and runs inside ngspice through d_cosim with Icarus.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | high is the track phase, the falling edge is the sampling instant |
| RST_N | in | asynchronous reset, low active |
| CMPRDY | in | one rising edge per comparator decision |
| OUTP | in | rises when the P side compared higher, back to 0 before CMPRDY falls |
| OUTN | in | rises when the N side compared higher, back to 0 before CMPRDY falls |
| NC[2:0] | in | bit-cycle of the reference wait, 1 to 6 |
| ND[3:0] | in | pulses to wait in bit-cycle NC, 0 to 15 |
| EN | out | high while a conversion runs, enables the comparator loop |
| DP[9:0], DN[9:0] | out | DAC bottom plates switched to VSS on the P and N side |
| DOUT[9:0] | out | offset-binary code |
| DONE | out | one pulse per conversion |
| SLOW | out | high from bit-cycle NC to the end of the conversion when ND is 1 to 12, lengthens the loop's cycle |

RST_N clears every flop and latch, and every output is then low. It must be low at some point before the first conversion (holding it low from time zero is fine), otherwise the flops start unknown.

## Normal operation

While CLK is high, EN, DP and DN are low, so every bottom plate sits on VREF. At the falling CLK edge NC and ND are registered and held for the whole conversion, and EN rises. Decision k (1 to 10) switches DP[10-k] when OUTP is 1 and DN[10-k] otherwise, so decision 1 drives bit 9 and decision 10 drives bit 0. Decision 11 selects no capacitor.

Each decision has its own P and N set latch (sg13g2_dlhrq_1 with its data tied high, cleared between conversions). A one-hot token opens three AND gates for the decision in hand, one each on CMPRDY and on the two gated rails. Each rail first passes one of two half gates, open only on the deciding pulses of decisions 1 to 6 or of decisions 7 to 11, so that the decision gates behind them and their wire see neither the wait pulses, nor the other half's decisions, nor an idle comparator. The rail that rises opens its own latch, so the DAC bit switches straight from the comparator's answer, and the falling edge of the gated CMPRDY moves the token on. The enables (the token, the wait, taken[6] for the halves, and busy) therefore change only after CMPRDY has fallen, and because CMPRDY falls after both rails, all gate inputs are low by then and no gate can glitch.

In bit-cycle NC the first ND pulses only step a 4-bit ripple counter, whose gate closes once the count reaches ND, and pulse ND+1 is the decision. With NC = 4 and ND = 12 a conversion therefore takes 23 pulses: decisions 1 to 3, twelve wait pulses, then decisions 4 to 11. ND = 0, or NC outside 1 to 6, turns the wait off.

SLOW rises after the falling CMPRDY edge that ends bit-cycle NC - 1 (at the falling CLK edge for NC = 1) and falls with EN, as long as ND is 1 to 12. The loop then adds about 0.9 ns to every cycle at ss_cold, so the reference recovers longer in the wait and between the steps after it (Self-oscillation loop, Slow cycles). Waits of 13 to 15 cycles are long enough without it, and the longest of them has no time to spare at fast transistors with slow passives and 95 C. SLOW changes only when the token does, so it is as free of glitches as the other enables. The flow leaves it untimed, since a late edge only moves one loop cycle by part of the added delay, and the converter's decision margins include that. The logic bench checks SLOW after every falling CMPRDY edge.

The falling CMPRDY edge after decision 11 ends the conversion. EN falls, DOUT is registered, DP and DN clear, and DONE rises and stays high until the next falling CLK edge. DOUT holds from that DONE to the next one, and it changes together with the rising DONE edge, so a bench should sample it while DONE is high.

## Decision capture

The rails set the decision latches because CMPRDY is made from them. The ready detector puts CMPRDY out as the OR of OUTP and OUTN (Self-oscillation loop), so OUTP leads CMPRDY only by the detector's delay, 0.11 ns at ff_cold and 0.23 ns at ss_cold in the schematic loop runs. An earlier version of this logic sampled OUTP on a clock gated from CMPRDY. At the slow Liberty corner that flop needed about 0.48 ns of lead, so a decision where the P side won could be registered as an N decision (SAR logic through OpenROAD, Results). The d_cosim runs never showed it, because the RTL has no internal delay. With each rail setting its own latch (a flop in the version before the power trim of 2026-12-25) no data pin races its clock, and the one order left to hold, both rails low before CMPRDY falls, is given by the detector itself.

A comparator that decides close to metastability could in principle lift the losing rail for a moment before the latch resolves. The comparator's output stage (circuits/comparator.sp) makes that unlikely. Each output inverter has a weak PMOS, which puts its trip point low, so an output only rises once its latch node has been pulled well below mid-supply, and both latch nodes sagging together early in the evaluation lift neither output. A latch that hangs holds its two nodes together in the same way, and once one node leads, the cross-coupled pair pulls the other back up, so only the winning node reaches the trip point. In the comparator runs the losing output peaks near 0.1 V, at ff_hot with a -0.06 V common mode (Comparator, Design), well under the logic's input threshold. Those runs did not aim at metastability, and no run here has.

If a runt on the losing rail did reach the logic, both latches of that decision would be set. The logic does not detect or repair this. The DAC then switches that bit on both sides, which leaves the differential top-plate voltage where it was, and the decode reads the decision as a 1, because DOUT counts the P latches only. Nothing hangs and the conversion ends normally, but the code comes out high by about that decision's step (half its weight), from 256 LSB for decision 1 down to 1 LSB for decision 10. These figures come from a short Python model of the search with the decode's weights, run once outside the project for inputs that leave the residue within half an LSB of zero at that decision. We accept this, since a runt needs the losing output to pass mid-supply, which the output stage does not allow, and any scheme that picks one side after the fact would need a time window of its own and bring the race back.

## Decode

Each decision weighs twice the step it selects:

| Decision | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DAC bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | none |
| Step (LSB) | 256 | 128 | 64 | 32 | 16 | 8 | 8 | 4 | 2 | 1 | |
| Weight | 512 | 256 | 128 | 64 | 32 | 16 | 16 | 8 | 4 | 2 | 1 |

DOUT is the sum of the weights of the decisions that read 1, minus 8, clamped to 0 to 1023. Bit 3 is the redundant 8-LSB unit. For example, an input 8.25 LSB above mid-scale gives decisions 1 0 0 0 0 0 1 0 0 0 0 and DOUT = 512 + 16 - 8 = 520.

## Conversions cut by CLK

If CLK rises while a conversion still runs (a hung comparator), the logic ends it at that edge in the same way as a normal end. The decisions not yet taken are filled: the first undecided one reads 1 and the rest 0, and decision 8 also reads 1 while decision 6 is still open, so that the redundant decision 7 is accounted for. This puts the code half an LSB above the middle of the range left by the decided bits. For example, with decisions 1 0 1 1 0 taken, the remaining weights add up to 47, and the fill (decisions 6 and 8) gives 704 + 24 - 8 = 720 against a middle of 719.5. A cut conversion counts as a timing failure elsewhere.

## Timing

The d_cosim wrapper (benches/sar_logic.inc) gives every output one delay. Its figures come from OpenSTA on the synthesised netlist with the typical Liberty (1.20 V, 25 C), 10 fF on every output and 0.1 ns input slew. `make logic_timing` gives the first two rows, on the logic with the rail half gates and set latches (2026-12-25). The others come from OpenSTA runs by hand on the netlist before that change, with clocks on CLK, CMPRDY and the rails (2026-12-24, not kept), and were not repeated; the paths to EN and into the code flops did not change.

| Figure | Value | Where it is used |
|---|---|---|
| OUTP or OUTN to DP/DN, worst | 0.468 ns (0.315 ns with the earlier flops and no half gates) | d_cosim delay 0.40 ns plus half the output ramp |
| DP/DN slew, 20 to 80 % | 83 ps | dac_bridge ramp 130 ps |
| last CMPRDY fall to EN fall | 0.58 ns | modelled as 0.47 ns |
| CLK fall to EN rise | 0.71 ns | modelled as 0.47 ns |
| rail of decision 11 to the DOUT flops | 0.43 ns | needs that much time from the last rail to the fall of CMPRDY |

The half gate costs 0.15 ns on the way from a rail to its DAC bit at the typical corner (0.147 ns for the gate and its six loads). The model takes its logic delay from the same d_cosim line, so both see 0.40 ns.

In bit-cycle NC the ripple counter and its compare must settle while CMPRDY is low. Adding up the stage delays from OpenSTA (about 0.23 ns for each of four stages, then the compare and the gate enable) gives about 1.5 ns at the typical corner. The flow times this path as a check of each gate enable against the next rising CMPRDY edge, and it had 1.43 ns of slack at the slow Liberty corner in the flow bench run of 2026-12-24, 22:29 UTC, before the decision capture moved to the rails (flow notes).

## Power

The logic's power is computed by scripts/logic_power.py. It reads the VCD that ngspice's eprvcd writes for the wrapper's digital nodes, replays the inputs on the synthesised netlist with the kit's cell models in Icarus, and runs OpenSTA's report_power with the resulting activity. It also checks that the replay raises DONE wherever ngspice did.

A converter bench that instantiates the wrapper as `xlogic` inside `xcore` writes the VCD with this line in its .control block, after the tran:

```
eprvcd xcore.xlogic.clk_d xcore.xlogic.rst_n_d xcore.xlogic.cmprdy_d xcore.xlogic.outp_d xcore.xlogic.outn_d xcore.xlogic.nc2_d xcore.xlogic.nc1_d xcore.xlogic.nc0_d xcore.xlogic.nd3_d xcore.xlogic.nd2_d xcore.xlogic.nd1_d xcore.xlogic.nd0_d xcore.xlogic.done_d > logic.vcd
```

It then runs `python3 scripts/logic_power.py logic.vcd`, with `--start-ns` and `--stop-ns` to average over the same window as the supply power. The script prints `logic_power_uw = X` and exits non-zero on any missing file, broken VCD or tool failure. Only the twelve inputs are needed, and done_d adds the check against the replay.

| Stimulus | Synthesised netlist | Routed netlist with SPEF |
|---|---|---|
| smoke deck, 7 conversions in 1.4 us (2 relaxed, 2 cut) | 37.8 uW | |
| 10 conversions at 5 MS/s, ND = 0 | 35.5 uW | 46.7 uW |
| 10 conversions at 5 MS/s, NC = 4 and ND = 12 | 49.1 uW | 60.7 uW |

The last two are synthetic stimuli from tests/logic_stimulus.py with random decisions, in which OUTP or OUTN rises and falls 0.1 ns ahead of CMPRDY. The figures are from 2026-12-25, on the logic with the rail half gates and set latches, with the output loads of the flow's constraints (20 fF on each DAC bit, 10 fF on the other outputs). The relaxed one is above the 40 uW that the meredecap architecture gives the logic (Budgets); the converter's power row is met all the same (Converter runs below). Before the power trim the same stimuli read 41.0, 37.8 and 52.7 uW synthesised without output loads, and the routed relaxed one 75.6 uW. The trim and its steps are in the flow notes (Power from the routed netlist, The power trim). A flop that is set and cleared once per conversion still costs about 0.5 uW at 5 MS/s in this library, and a set latch about a third of that. The wait counter alone takes about 12 uW in relaxed mode, because each counted pulse clocks its first stage.

## Smoke test

`make logic_smoke` runs benches/logic_smoke.sp in plain ngspice with ideal sources, then the power script on its VCD. The comparator stand-in raises OUTP or OUTN in each ready pulse, 0.1 ns ahead of its rising edge, and drops it 0.1 ns ahead of its falling edge. The deck checks 50 node values and delays at fixed instants and prints `smoke_failures`. The three delays (OUTP to DP, last CMPRDY fall to EN, CLK fall to EN) must each be the wrapper's 0.466 ns within 25 ps.

| Conversion | Setting | Decisions | DOUT |
|---|---|---|---|
| 0 | ND = 0 | 1 0 0 0 0 0 1 0 0 0 0 | 520 |
| 1 | ND = 0 | all 1 (sum 1039, clamped) | 1023 |
| 2 | ND = 0 | 0 0 0 0 0 0 0 0 1 1 1 (sum 7, clamped) | 0 |
| 3 | NC = 4, ND = 12 | 0 1 1 0 1 1 0 1 0 1 1, wait pulses at OUTP = 1 | 435 |
| 4 | ND = 0, cut after 5 | 1 0 1 1 0, filled 1 at 6 and 8 | 720 |
| 5 | NC = 4, ND = 12, cut in the wait | 0 0 1, filled 1 at 4 and 8 | 192 |
| 6 | ND = 0 | 0 1 1 1 1 1 1 1 1 1 1 | 519 |

ND is dropped to 0 in the middle of conversions 3 and 5 to show that it is held. All 50 checks pass. The deck was run at 1.2 V only, since the logic in d_cosim has no corner of its own.

## Verification

The logic's testbench (rtl/sar_logic_tb.sv) runs it in Icarus inside a behavioural converter front end and checks every conversion by itself. scripts/logic_bench.py builds and runs it twice, on the RTL and on the synthesised netlist, and prints the two figures of the logic rows, `failures` and `unknown_outputs`.

### Front end

sar_dac_model gives the drop of each top plate from the DAC bits that are switched to VSS on its side, with the steps 256, 128, 64, 32, 16, 8, 8 (bit 3, the redundant unit), 4, 2 and 1 LSB. sar_loop_model is an ideal comparator with the loop's timing. The first CMPRDY pulse rises 1.5 ns after EN, each pulse is high for 2.4 ns and they repeat every 5 ns. In each pulse OUTP or OUTN rises 50 ps ahead of CMPRDY and falls 50 ps ahead of it, and EN low forces all three low, as in the transistor loop. The race group moves the rail edges (Checks). CLK has the converter's period of 200 ns, 30 ns of it high.

Inputs are odd multiples of 1/128 LSB. Every DAC level is a whole number of LSB, so no input sits exactly on a threshold and the ideal comparator's answer is never ambiguous.

### Expected codes

We never use the decode's weight table for the expected code. A full conversion must give the 10-bit mid-rise quantizer of the differential input v (in LSB), floor(v + 512) clamped to 0 to 1023. With an ideal comparator the search over these steps lands on it exactly, because after each decision the residue stays inside the range of the steps that follow.

A conversion cut by CLK must read 512 plus the difference that the DAC balances at the cut (the P drop minus the N drop), clamped. That is the code half an LSB above the middle of the range the decided bits leave. For the example under Conversions cut by CLK (decisions 1 0 1 1 0) it gives 512 + 256 - 128 + 64 + 32 - 16 = 720. If the pulse still high at the cut is decision 11, the code is complete and the quantizer applies.

### Checks

Every conversion is checked as follows.

| Check | Rule |
|---|---|
| Sampling | EN, DP and DN low just before the falling CLK edge, EN rises on it |
| Each pulse | exactly one rail rises, a decision pulse sets the DAC bit of its own decision on the side whose rail rose, a wait pulse or decision 11 changes nothing |
| Pulse count | 11, plus ND when NC is 1 to 6 |
| EN length | 1.5 ns + (pulses - 1) x 5 ns + 2.4 ns, up to the fall of the last pulse |
| DONE | one rising edge, at the fall of EN, still high 28 ns after CLK rises |
| DOUT | the expected code 0.1 ns after DONE rises and again 28 ns after CLK rises |
| After the conversion | EN, DP and DN low |

In a cut conversion EN must stay high up to the rising CLK edge and fall on it, and the pulse count is what the comparator gave.

The groups run in this order with seed 1.

| Group | Conversions | Cases |
|---|---|---|
| random | 3000 | inputs uniform over +-540 LSB, so both clamps are reached, with random NC (0 to 7) and ND (0 to 15) |
| transitions | 2046 | every code transition, 1/128 LSB below and above, NC = 4 and ND = 12 |
| redundant | 1016 | the transitions into codes 0 and 8 modulo 16, at 1/128 and 65/128 LSB on each side, with ND = 0 and ND = 12 |
| wait | 512 | every NC from 0 to 7 with every ND from 0 to 15, four random inputs each |
| held | 400 | NC and ND set to new random values 0.5 to 167.4 ns after the sampling edge, then one conversion with the new values |
| hung | 452 | the comparator hangs after 0 to (pulses - 1) answers, for NC/ND of 4/12, 0/0, 1/15, 6/15, 3/5 and 7/9, and again with one more pulse still high at the rising CLK edge, each followed by a normal conversion |
| reset | 600 | RST_N low for 0.5 to 8 ns, starting 0.2 to 188 ns after the sampling edge, each followed by a normal conversion with random NC and ND |
| race | 600 | as random, with the rail rising 1 ps before CMPRDY, then 0.2 ns after it, and falling 1 ps before CMPRDY falls |

The redundant group aims at the two places where decision 7 matters. At the transitions into codes 8 modulo 16 decision 7 itself turns over, and at the transitions into codes 0 modulo 16 decisions 6 and 7 swap their answers (1 0 against 0 1), so that only their equal weight keeps the code. The window of codes 508 to 515 from the design review lies inside. The race group covers the order of the rail and CMPRDY. A rail 0.2 ns behind CMPRDY stands for a rail that reaches the decision flops later than CMPRDY reaches its gates, which is what broke the earlier sampling logic, and it gave 3085 failures in that group when that logic was run in this bench. In the held group the running conversion must keep the sampled NC and ND, which shows in its pulse count, its EN length and the place of its wait pulses.

In the reset group every output must be low 10 ps into the reset pulse and 10 ps after its release. The period must then end with EN, DP, DN, DOUT and DONE low and no DONE after the release.

### Reset test on the netlist

The same testbench, compiled with NETLIST defined, runs on build/rtl/sar_logic_synth.v with the kit's sg13g2_stdcell Verilog models. Yosys reads the RTL with SYNTHESIS defined, which leaves out the reset replay at time zero, and the script refuses a netlist that still contains it. Without the replay, an unreset flop shows up as an unknown output.

Every input starts unknown. RST_N goes low at 5 ns with the rest still unknown, CLK (high), NC and ND become defined at 15 ns and RST_N rises at 20 ns. The 32 output bits (DP, DN, DOUT, DONE, EN) are sampled at 15, 20 and 25 ns and at the end of every later period, and each bit that is X or Z counts in `unknown_outputs`. The netlist then runs 64 random conversions, ten cut ones (after 0, 5, 10, 15 and 20 answers with NC = 4 and ND = 12, with and without a late pulse) and a reset in the middle of a conversion, under the checks above (group netlist).

Icarus ignores the cell models' specify blocks without -gspecify, so the netlist runs with zero delays. This shows function and reset, not timing. The models' ifnone paths are stripped as for the power script.

### Running it

`make logic_bench` runs scripts/logic_bench.py into build/rtl/bench and fails unless both figures are 0. The script takes the work folder as its argument, or $SIGNOFF_DIR, and prints one line per group, the first five failure messages of each group, then the two figures. It exits non-zero if the netlist is missing (`make synth` builds it), if either run fails to compile or to finish, or if its log has a line that it does not understand, a missing group, or a total line that is missing or disagrees with the groups. A limit of 50 ms of simulated time ends a run that gets stuck, without its total line.

The results below are from `make logic_bench` on 2026-12-25, on the RTL with the rail half gates and set latches and its netlist; the counts are the same as on 2026-12-24 with the rail-set decision flops. The logic has no process corner. Both runs together take about 10 s on one thread. Each decision pulse now also counts its rail check, so every group has more checks than before.

| Group | Checks | Failures |
|---|---|---|
| random | 121544 | 0 |
| transitions | 108438 | 0 |
| redundant | 41656 | 0 |
| wait | 20608 | 0 |
| held | 16052 | 0 |
| hung | 17438 | 0 |
| reset | 23066 | 0 |
| race | 24238 | 0 |
| netlist | 2953 | 0 |
| unknown output bits, 79 samples | | 0 |

### Converter runs

The whole converter was run with this logic on 2026-12-24 with `signoff sim signoff/meredecap.toml conversions --corner X --samples 0` (schematic switches, comparator and loop, drawn DAC and decoupling array, about 11 minutes each on one thread). The d_cosim timing has no internal skew, so these runs check function and power, not the race.

| Corner | code_error_lsb | decision_margin_ns | power_logic_uw | power_uw |
|---|---|---|---|---|
| tt | 2 | 50.469 | 53.26 | 183.22 |
| ff_cold | 2 | 67.858 | 53.29 | 202.5 |

With the sampling logic the same bench had given 2 LSB and 50.353 ns at tt, and 3 LSB, 67.805 ns and 60.55 uW of logic power at ff_cold. The ff_cold row of power stays over 200 uW, as it was before the change.

With the trimmed logic (rail half gates, set latches, the wait gate closed at ND) and the logic delay at 0.40 ns, the clean-clone CI run of 2026-12-25 from 08:52 UTC gives, with the logic's power now from its routed netlist with parasitics and output loads:

| Corner | code_error_lsb | decision_margin_ns | power_logic_uw | power_uw |
|---|---|---|---|---|
| tt | 1 | 50.240 | 61.59 | 193.22 |
| ss_cold | 2 | 41.871 | 61.48 | 177.14 |
| ff_cold | 2 | 67.654 | 61.97 | 213.25 |
| ff_hot | 2 | 52.836 | 61.94 | 223.54 |

The power row is judged at tt. The deck ran through at ff_cold with the new delay, as it did with the earlier ones.

At ff_cold the deck first stopped at 4.874 us, in conversion 24, with a time step of 2.5e-22 s. Copies of the deck run by hand all went through and gave the same 2 LSB: with the logic delay at the earlier 0.28 ns, with reltol at 1e-4, and with gmin at 1e-10. The stop therefore depends on tens of picoseconds of edge timing and not on the logic's function, and benches/conversions.sp now sets gmin to 1e-10. The tt figures above are with that option, and they match a run without it (50.458 ns, the rest the same).

### Planted bugs

The logic's planted fault (tests/faults/redundant_weight.patch) decodes the redundant decision with a weight of 8. Applied to a copy of the project and rebuilt with `make logic synth`, it gives `failures = 4031` from scripts/logic_bench.py on 2026-12-24, with failures in every group (34 of them on the netlist).

The bugs below were planted by hand in scratch copies of rtl/sar_logic.sv or of the netlist to see which group catches what. Only the first is kept, as the fault above. The first and the last are repeated by tests/test_logic_bench.py. The counts in the first two rows are from the logic with rail-set decision flops, the others from the earlier sampling logic.

| Bug | Caught by |
|---|---|
| redundant decision with weight 8 | every group (3997 failures on the RTL) |
| decision flops clocked by CMPRDY and sampling OUTP (the earlier logic) | race (3085) |
| decision 8 filled while decision 7 is open, instead of decision 6 | hung (12) |
| wait cycle compared with the NC pin instead of the held value | held (406) |
| wait count compared with the ND pin instead of the held value | held (635) |
| wait ends one pulse late | every group |
| DOUT or finished_once without reset | reset (900 each) |
| start_toggle flop of the netlist without reset | reset test (2389 unknown bits) |
| DOUT[3] flop of the netlist without reset | reset test (3 unknown bits) |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Setup -0.385 ns at the slow corner from OUTP into the decision flops (SAR logic through OpenROAD) | the flops sampled OUTP on a clock gated from CMPRDY, which the ready detector makes from OUTP itself | each rail sets its own flop, and CMPRDY only moves the token |
| Every decision pulse failed in the testbench after the change | the bench took the expected side from the DAC model at the CMPRDY edge, after the rail had already switched the bit | the side is taken from the rail that rose in the pulse |
| The converter at ff_cold stopped at 4.874 us with a time step of 2.5e-22 s | numerical, the run went through with the logic delay 30 ps longer, with a tighter reltol or with a larger gmin | gmin of 1e-10 in benches/conversions.sp |
| The power replay ran and matched every DONE while OUTN was left out of it | the replay only knew the inputs of its own list, and a floating OUTN still lets every conversion end | OUTN is in the list, so a VCD without outn_d fails |
