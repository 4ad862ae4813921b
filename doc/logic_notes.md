# SAR logic

The SAR logic (rtl/sar_logic.sv) runs one conversion per CLK period. The falling CLK edge registers NC and ND and raises EN, and from then on every comparator ready pulse (CMPRDY) either takes the next decision or, in bit-cycle NC, is counted off while the reference recovers. Eleven decisions later, EN falls, the code is registered on DOUT, the DAC bits return to zero and DONE goes high. The logic is synthesised onto sg13g2_stdcell and runs inside ngspice through d_cosim with Icarus.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | high is the track phase, the falling edge is the sampling instant |
| RST_N | in | asynchronous reset, low active |
| CMPRDY | in | one rising edge per comparator decision |
| OUTP | in | 1 when the P side compared higher, valid while CMPRDY is high |
| NC[2:0] | in | bit-cycle of the reference wait, 1 to 6 |
| ND[3:0] | in | pulses to wait in bit-cycle NC, 0 to 15 |
| EN | out | high while a conversion runs, enables the comparator loop |
| DP[9:0], DN[9:0] | out | DAC bottom plates switched to VSS on the P and N side |
| DOUT[9:0] | out | offset-binary code |
| DONE | out | one pulse per conversion |

RST_N clears every flop, and every output is then low. It must be low at some point before the first conversion (holding it low from time zero is fine), otherwise the flops start unknown.

## Normal operation

While CLK is high, EN, DP and DN are low, so every bottom plate sits on VREF. At the falling CLK edge NC and ND are registered and held for the whole conversion, and EN rises. Decision k (1 to 10) switches DP[10-k] when OUTP is 1 and DN[10-k] otherwise, so decision 1 drives bit 9 and decision 10 drives bit 0. Decision 11 selects no capacitor.

Each decision has its own P and N flop, clocked exactly once per conversion by CMPRDY through an AND gate. The gate is opened by a one-hot token that moves on the falling CMPRDY edge, so the DAC bits switch on the rising edge and the enables only change in the low phase, where they cannot glitch the gates. OUTP is also gated into a flop's D pin only in its own bit-cycle.

In bit-cycle NC the first ND pulses only step a 4-bit ripple counter, and pulse ND+1 is the decision. With NC = 4 and ND = 12 a conversion therefore takes 23 pulses: decisions 1 to 3, twelve wait pulses, then decisions 4 to 11. ND = 0, or NC outside 1 to 6, turns the wait off.

The falling CMPRDY edge after decision 11 ends the conversion. EN falls, DOUT is registered, DP and DN clear, and DONE rises and stays high until the next falling CLK edge. DOUT holds from that DONE to the next one, and it changes together with the rising DONE edge, so a bench should sample it while DONE is high.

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

The d_cosim wrapper (benches/sar_logic.inc) gives every output one delay. Its figures come from OpenSTA on the synthesised netlist with the typical Liberty (1.20 V, 25 C), 10 fF on every output and 0.1 ns input slew (`make logic_timing`).

| Figure | Value | Where it is used |
|---|---|---|
| CMPRDY to DP/DN, worst | 0.347 ns | d_cosim delay 0.28 ns plus half the output ramp |
| DP/DN slew, 20 to 80 % | 80 ps | dac_bridge ramp 130 ps |
| last CMPRDY fall to EN fall | 0.64 ns | modelled as 0.35 ns |
| CLK fall to EN rise | 0.75 ns | modelled as 0.35 ns |
| decision 11 to the DOUT flops | 0.33 ns | needs that much CMPRDY high time on the last pulse |

In bit-cycle NC the ripple counter and its compare must settle while CMPRDY is low. Adding up the stage delays from OpenSTA (about 0.23 ns for each of four stages, then the compare and the gate enable) gives about 1.5 ns at the typical corner. This is an estimate, not a timed path, and it has not been checked at the slow corner.

## Power

The logic's power is computed by scripts/logic_power.py. It reads the VCD that ngspice's eprvcd writes for the wrapper's digital nodes, replays the inputs on the synthesised netlist with the kit's cell models in Icarus, and runs OpenSTA's report_power with the resulting activity. It also checks that the replay raises DONE wherever ngspice did.

A converter bench that instantiates the wrapper as `xlogic` inside `xcore` writes the VCD with this line in its .control block, after the tran:

```
eprvcd xcore.xlogic.clk_d xcore.xlogic.rst_n_d xcore.xlogic.cmprdy_d xcore.xlogic.outp_d xcore.xlogic.nc2_d xcore.xlogic.nc1_d xcore.xlogic.nc0_d xcore.xlogic.nd3_d xcore.xlogic.nd2_d xcore.xlogic.nd1_d xcore.xlogic.nd0_d xcore.xlogic.done_d > logic.vcd
```

It then runs `python3 scripts/logic_power.py logic.vcd`, with `--start-ns` and `--stop-ns` to average over the same window as the supply power. The script prints `logic_power_uw = X` and exits non-zero on any missing file, broken VCD or tool failure. Only the eleven inputs are needed, and done_d adds the check against the replay.

| Stimulus | Power |
|---|---|
| smoke deck, 7 conversions in 1.4 us (2 relaxed, 2 cut) | 42.9 uW |
| 10 conversions at 5 MS/s, ND = 0 (tests/cases/logic_fast.vcd) | 41.2 uW |
| 10 conversions at 5 MS/s, NC = 4 and ND = 12 (tests/cases/logic_relaxed.vcd) | 59.0 uW |

The last two are synthetic stimuli with random decisions and a return-to-zero OUTP. Both are above the 40 uW that the meredecap architecture gives the logic (Budgets). A flop that is set and cleared once per conversion still costs about 0.5 uW at 5 MS/s in this library, and there are 58 of them. The wait counter alone takes about 12 uW in relaxed mode, because each counted pulse clocks its first stage.

## Smoke test

`make logic_smoke` runs benches/logic_smoke.sp in plain ngspice with ideal sources, then the power script on its VCD. The deck checks 50 node values and delays at fixed instants and prints `smoke_failures`.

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

sar_dac_model gives the drop of each top plate from the DAC bits that are switched to VSS on its side, with the steps 256, 128, 64, 32, 16, 8, 8 (bit 3, the redundant unit), 4, 2 and 1 LSB. sar_loop_model is an ideal comparator with the loop's timing. The first CMPRDY pulse rises 1.5 ns after EN, each pulse is high for 2.4 ns and they repeat every 5 ns. OUTP is set 50 ps ahead of CMPRDY and returns to zero with it, and EN low forces both low, as in the transistor loop. CLK has the converter's period of 200 ns, 30 ns of it high.

Inputs are odd multiples of 1/128 LSB. Every DAC level is a whole number of LSB, so no input sits exactly on a threshold and the ideal comparator's answer is never ambiguous.

### Expected codes

We never use the decode's weight table for the expected code. A full conversion must give the 10-bit mid-rise quantizer of the differential input v (in LSB), floor(v + 512) clamped to 0 to 1023. With an ideal comparator the search over these steps lands on it exactly, because after each decision the residue stays inside the range of the steps that follow.

A conversion cut by CLK must read 512 plus the difference that the DAC balances at the cut (the P drop minus the N drop), clamped. That is the code half an LSB above the middle of the range the decided bits leave. For the example under Conversions cut by CLK (decisions 1 0 1 1 0) it gives 512 + 256 - 128 + 64 + 32 - 16 = 720. If the pulse still high at the cut is decision 11, the code is complete and the quantizer applies.

### Checks

Every conversion is checked as follows.

| Check | Rule |
|---|---|
| Sampling | EN, DP and DN low just before the falling CLK edge, EN rises on it |
| Each pulse | a decision pulse sets the DAC bit of its own decision on the side that compared higher, a wait pulse or decision 11 changes nothing |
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

The redundant group aims at the two places where decision 7 matters. At the transitions into codes 8 modulo 16 decision 7 itself turns over, and at the transitions into codes 0 modulo 16 decisions 6 and 7 swap their answers (1 0 against 0 1), so that only their equal weight keeps the code. The window of codes 508 to 515 from the design review lies inside. In the held group the running conversion must keep the sampled NC and ND, which shows in its pulse count, its EN length and the place of its wait pulses.

In the reset group every output must be low 10 ps into the reset pulse and 10 ps after its release. The period must then end with EN, DP, DN, DOUT and DONE low and no DONE after the release.

### Reset test on the netlist

The same testbench, compiled with NETLIST defined, runs on build/rtl/sar_logic_synth.v with the kit's sg13g2_stdcell Verilog models. Yosys reads the RTL with SYNTHESIS defined, which leaves out the reset replay at time zero, and the script refuses a netlist that still contains it. Without the replay, an unreset flop shows up as an unknown output.

Every input starts unknown. RST_N goes low at 5 ns with the rest still unknown, CLK (high), NC and ND become defined at 15 ns and RST_N rises at 20 ns. The 32 output bits (DP, DN, DOUT, DONE, EN) are sampled at 15, 20 and 25 ns and at the end of every later period, and each bit that is X or Z counts in `unknown_outputs`. The netlist then runs 64 random conversions, ten cut ones (after 0, 5, 10, 15 and 20 answers with NC = 4 and ND = 12, with and without a late pulse) and a reset in the middle of a conversion, under the checks above (group netlist).

Icarus ignores the cell models' specify blocks without -gspecify, so the netlist runs with zero delays. This shows function and reset, not timing. The models' ifnone paths are stripped as for the power script.

### Running it

`make logic_bench` runs scripts/logic_bench.py into build/rtl/bench and fails unless both figures are 0. The script takes the work folder as its argument, or $SIGNOFF_DIR, and prints one line per group, the first five failure messages of each group, then the two figures. It exits non-zero if the netlist is missing (`make synth` builds it), if either run fails to compile or to finish, or if its log has a line that it does not understand, a missing group, or a total line that is missing or disagrees with the groups. A limit of 50 ms of simulated time ends a run that gets stuck, without its total line.

The results below are from `make logic_bench` on 2026-12-24, on the RTL and the netlist of that day, and `signoff sim` of the logic bench at tt gave the same figures. The logic has no process corner. Both runs together take about 8 s on one thread.

| Group | Checks | Failures |
|---|---|---|
| random | 71272 | 0 |
| transitions | 61380 | 0 |
| redundant | 24384 | 0 |
| wait | 12096 | 0 |
| held | 9426 | 0 |
| hung | 10301 | 0 |
| reset | 13183 | 0 |
| netlist | 1741 | 0 |
| unknown output bits, 79 samples | | 0 |

### Planted bugs

The logic's planted fault (tests/faults/redundant_weight.patch) decodes the redundant decision with a weight of 8. Applied to a copy of the project and rebuilt with `make logic synth`, it gives `failures = 3744` in `signoff sim` at tt, with failures in every group (34 of them on the netlist).

The bugs below were planted by hand in scratch copies of rtl/sar_logic.sv or of the netlist to see which group catches what. Only the first is kept, as the fault above. The first and the last are repeated by tests/test_logic_bench.py.

| Bug | Caught by |
|---|---|
| redundant decision with weight 8 | every group (3710 failures on the RTL) |
| decision 8 filled while decision 7 is open, instead of decision 6 | hung (12) |
| wait cycle compared with the NC pin instead of the held value | held (406) |
| wait count compared with the ND pin instead of the held value | held (635) |
| wait ends one pulse late | every group |
| DOUT or finished_once without reset | reset (900 each) |
| start_toggle flop of the netlist without reset | reset test (2389 unknown bits) |
| DOUT[3] flop of the netlist without reset | reset test (3 unknown bits) |
