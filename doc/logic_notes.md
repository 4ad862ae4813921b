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

If CLK rises while a conversion still runs (a hung comparator), the logic ends it at that edge in the same way as a normal end. The decisions not yet taken are filled: the first undecided one reads 1 and the rest 0, and decision 8 also reads 1 while the redundant decision 7 is still open. This puts the code half an LSB above the middle of the range left by the decided bits. For example, with decisions 1 0 1 1 0 taken, the remaining weights add up to 47, and the fill (decisions 6 and 8) gives 704 + 24 - 8 = 720 against a middle of 719.5. A cut conversion counts as a timing failure elsewhere.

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
