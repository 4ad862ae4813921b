# Whole converter

The whole converter runs as one ngspice transient: circuits/meredecap_core.sp with every block as transistors, the synthesised logic in d_cosim (benches/sar_logic.inc), and a stimulus (benches/converter.inc) that feeds CLK, the input pair and VREF through real source resistances. The conversions, startup and longest_wait benches are plain decks. The 64-sample record is a command bench (scripts/record.py), because it must write its own decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It runs as eight chunks of eight samples at once, each in its own folder on one ngspice thread, and each chunk converts one lead-in sample before its eight, with the sine's phase moved to the chunk's start. The chunks' codes join into one record. On the design of 2026-12-25 the chunked record at tt gave the same codes as the record in one run but one (909 against 910, a decision near its threshold), and took 5 minutes instead of 24 (`signoff sim signoff/meredecap.toml record --corner tt`). Codes are read from DOUT 1 ns after each rising DONE edge, and the input is read from the sources at each falling CLK edge.

## Scoring

code_error_lsb compares each code with a 10-bit mid-rise quantizer whose gain is fitted to the record by least squares (clipped codes left out) and whose offset is kept. The converter's own full scale is smaller than 2 Vpp (the fitted gain is printed with every run), so the conversions bench also prints code_error_fixed_lsb against the 2 Vpp range with no gain fitted. The startup bench never fits a gain to its first conversion. It scores that conversion with the gain of the four conversions that follow it in the same run.

## Input range

The sampled difference is attenuated so that the converter spans the 2 Vpp range. The drawn top plates carry about 85 fF of wiring each besides the 65 units, the comparator and the switch, so the attenuation now takes all of bits 7 and 6, twelve units a side (circuits/cdac.sp).

1. While CLK is high, the bottom plates of bits 7 and 6 follow the input of their own side through an NMOS on that side's boosted switch gate (BOOSTP, BOOSTN), so those units hold no input charge.
2. The input gates open at the falling CLK edge, together with the top plates. From then on the two sides' bottom plates of each bit are joined by a transmission gate (short_on, a NOR of CLK, track, DP7 and DN7). Its gate carries about 120 fF of extracted wire, so the NOR's series PMOS are 9.6 um each; with 1.2 um the join came on only 5 to 10 ns after the sampling edge at ss_cold (Switch distortion on the drawn DAC, in the switch and DAC notes).
3. Decision 3 sets DP7 or DN7. The join opens one gate later, and the plates are driven: bit 7 of the side that switched to VSS, every other plate of bits 7 and 6 to VREF through a gate in series with its driver (ref_off, a NOR of DP7 and DN7).

From the top plates' side the charge is the same as if the units had gone to VREF at the sampling edge: the sampled difference is scaled by 1 - 12 Cu / Ctot while the steps keep their size. Three things make this order better than driving the plates at the sampling edge:

- The attenuating units draw about 220 fC from the internal VREF when they are driven. At the sampling edge that droop (about 22 mV on the 9.7 pF array behind 2 kOhm) shortened the steps of decisions 1 to 3. At decision 3 it falls just before the wait of the relaxed mode (Nc 4).
- While the plates float, the joined pair is one node that moves only in common mode, so for the differential signal the units sit on a fixed node, exactly as they do once driven, and decisions 2 and 3 see the same steps as the later ones. Each plate alone carries about 200 fF of extracted wiring to ground (mostly its Metal5 bottom plates and tracks), and floating alone it put that in series with the units: the top plate saw more capacitance before decision 3 than after, decisions 2 and 3 came 10 to 14 LSB early, and codes from about 880 to 895 all read 888 (and 135 on the negative side), which the 8-LSB redundancy cannot take (conversions bench at tt, 7 LSB, and ss_cold, 10 LSB, 2026-12-24, extracted DAC).
- The join needs no reference charge. Before it was drawn, ideal switches between the plates, closed from decision 1 to decision 3, in the extracted netlist of those runs gave 3 LSB at tt and at ss_cold (ngspice outside signoff).

The join moves the bottom plates after sampling, and the top plates follow through their nonlinear capacitance (comparator gates and switch junctions). The held voltage that the switch bench measures 10 ns after the edge therefore carries a third harmonic of about -52 dBc at tt (the bench's own samples, FFT of the 16 held values from the bench at tt, ngspice outside signoff with the join's nodes saved), against -71.7 dBc when the plates simply floated. The conversion itself does not depend on that path: once the last decision is taken the top plates are near each other, and the charge each one holds is the charge it took at the sampling edge plus what the final bottom-plate voltages move through the units, whatever the plates did in between. The join changes the held voltage in the middle of the conversion, not the sampled charge, so the converter's linearity is that of the sampled charge, as long as the early decisions stay inside the redundancy. The switch bench's held value shows it only where the plates' own tracking is nonlinear. With the attenuating input gates on the boosted gates the bench reads -80.7 dBc at ss_cold and below -84 dBc at the other corners (switch and DAC notes, Attenuating input gates), so switch_distortion is met. The record's SNDR (below) is the converter-level check.

The full scale lies between 2.002 Vpp (ff_cold) and 2.065 Vpp (ss_cold) over the four corners, against the 2.0 Vpp row and the 2.08 Vpp aim, and the code error is 2 to 3 LSB at every corner and over the four mismatch samples (`signoff run signoff/meredecap.toml` of 2026-12-24 from 20:09 UTC, extracted DAC and decoupling array).

full_scale_error cannot be met with a fixed attenuation. A code error of at most 3 LSB at the ends against the 2 Vpp quantizer needs the full scale between 2.000 and 2.012 Vpp, a window of 0.6 %, while the top-plate parasitics spread it by about 3 % over the corners here (the MIM corners move the units and not the wiring). The full scale is 2 VREF Csw / (Ctot - Catt), with Csw the 64 switched units, Ctot everything on a top plate and Catt the attenuating units. For 2.0 Vpp the denominator is pinned at about 64 units, whatever the split between more attenuation and more fixed load, so its share that does not follow the MIM corners (the comparator's gates, the switch junctions and the wiring, about 10 units' worth) sets the sensitivity: about 0.16 of the MIM corner's own spread, which is about +-9 % here (dac_pf 1.155 to 1.384 pF). Adding MIM load on the top plates and attenuating more cancels out, and shrinking the comparator's input pair to cut the fixed share five times would raise its offset, which already misses its own row. Without a trim the row is out of reach on this DAC. The attempts below narrow the spread but none meets the row, so it stays on the pending list.

### Attempts at the full-scale error

We screened each idea with a small-signal estimate before running the converter. An AC run at 1 MHz (ngspice outside signoff) drives both top plates in differential mode in the sampling state: the extracted DAC with CLK high and its attenuating plates following the inputs, both switches in hold and the comparator in reset. The current into a plate gives S, the capacitance that holds input charge at the sampling edge, averaged over the input swing, and the full scale is 128 Cu / S, with Cu one unit (17.99 fF at tt) plus its 0.33 fF of strap coupling to its own bottom plate. On the design as it stands the estimate reads 2.016 Vpp at ff_hot and 2.085 Vpp at ss_cold, and on every run below it came within about 3 mV of the converter at ff_hot and 8 to 12 mV above it at ss_cold. At tt S is about 1140 fF a side:

| Share of S at tt | fF |
|---|---|
| 52 non-attenuating units, the LSB array through its bridge and the trim capacitor | 967 |
| drawn wiring: 31 fF to ground, 27 fF to the other plate (counted twice in differential mode), 18 fF to the plate's own bottom plates and a few fF elsewhere | 106 |
| comparator input pair in reset | 62 to 64 |
| switch in hold | 2 |

Only the units follow the MIM corner. A capacitor whose far end follows the input while the plate tracks holds no input charge, whatever its kind, so it never enters S. That is what the attenuating units do.

| Attempt | ff_hot | tt | ss_cold | Kept |
|---|---|---|---|---|
| design as it stands | 2.017 / 6 | 2.050 / 13 | 2.076 / 19 | |
| 1. bit 6 plain, its attenuation on a PMOS capacitor | (1.684) | (1.732) | (1.773) | no |
| 2. rows grouped by side, two load units a side | 2.007 / 3 | 2.033 / 9 | 2.053 / 14 | no |
| 3. comparator input off the plates while CLK is high, bit 6 plain | 2.005 / 2 | 2.023 / 6 | 2.037 / 10 | no |
| 2 and 3 together | 2.008 / 3 | 2.021 / 6 | 2.029 / 8 | no |

Each cell gives full_scale_vpp and code_error_fixed_lsb. Figures in parentheses come from the estimate alone. All others come from `signoff sim signoff/meredecap.toml conversions --corner C --samples 0` on copies of the project (2026-12-25, extracted DAC and decoupling array, the switches, comparator, loop and the new isolation gates as schematics, mismatch samples left out). code_error (fitted gain) stayed at 1 to 2 LSB in every run. At ff_cold attempts 2 and 3 together gave 2.008 Vpp and 3 LSB.

1. Attenuation on capacitance of the fixed load's kind. The aim was a denominator that follows the MIM corner alone. Bit 6 became a plain bit and a PMOS capacitor took over its attenuation (two 40/1 um devices a side, gate on the plate, source and drain on the input, well on VDD). In the estimate the full scale fell by 15 % and its spread grew from 69 to 88 mV. The attenuating part of the PMOS drops out of S like any attenuating capacitor, and what it adds to S is its gate-to-well capacitance, which is fixed load. Moving attenuation between kinds therefore cannot change the sensitivity. Nothing was drawn or run on the converter.

2. Less wiring on the plates. The rows alternate between the sides, so the TopMetal1 straps of the two plates face each other across six row gaps. With TOPN on rows 0, 1, 6 and 7 and TOPP on rows 2 to 5 the coupling between the plates falls from 27 to 11 fF, which takes 32 fF out of S. Two spare slots a side now hold a unit to ground, which brings the full scale back down. The LSB lines now run between rows of their own side and couple 2.5 fF to their own plate instead of 0.75 fF, so the bridges shrink to 4.15 and 4.35 um. DRC, LVS and extraction pass, but dac_steps was not run. The spread falls from 59 to 46 mV. The 31 fF to ground, which the extraction gives as the substrate capacitance of the plate's TopMetal1 and TopMetal2 shapes, hardly moved with a narrower strap (1 um gave 29 fF and broke DRC).

3. Comparator input off the plates during the track. The comparator's input pair is the largest fixed item, and its size is set by the offset. Two transmission gates (1 um NMOS, 2 um PMOS) now connect the comparator to the plates only while CLK is low, and a third (0.5 and 1 um) joins the two comparator inputs while CLK is high. A NOR of CLK and a delayed copy closes the gates 0.48 ns after the falling CLK edge at ss_cold and 0.26 ns at ff_hot (a transient of the switch and the gates alone). That is after the switches are off, except for inputs near 0 V at ff_hot where the two overlap by a few tens of ps, and close to the first CLKC edge, which follows EN about 0.5 ns after CLK. Decision 1 needs only the sign, which the comparator takes from the plates as soon as the gates start to close. On the rising edge the gates open at once, and the join closes only after that. At the sampling edge the comparator's gates hold no input charge, and they bring the same charge to both plates, so they act as attenuation and their nonlinearity drops out as well. Bit 6 became a plain bit again (drivers 1.5 and 0.5 um, no input gate and no join) to make up for the lost attenuation. The gates sit in the core as schematic devices. Bit 6 was drawn, DRC and LVS pass, and the DAC shrinks to 251.52 x 77.00 um. The spread falls from 59 to 33 mV.

With attempts 2 and 3 together the spread is 21 mV, still about twice the window. What remains of the fixed share is the drawn wiring (31 fF to ground and 11 fF between the plates), the switch junctions and the isolation gates. For 3 LSB that share must fall to about 35 fF a side, 3 % of S, so the wiring would have to go as well. None of the attempts is kept. Besides missing the row, they change bit 6 and the comparator's connection, which the switch and DAC notes, the switch bench and the model's extraction still describe as before, and the rows they touch (code_error_mismatch, startup, the record, model_agreement, longest_wait and the crossings) were not run on them. The switch bench gave -91.1 dBc at ss_cold with bit 6 plain, against -80.7 dBc on the design as it stands (`signoff sim signoff/meredecap.toml switch --corner ss_cold`, extracted DAC), and dac_step_error reads 0.18 and 0.20 LSB at tt and ss_cold with attempts 2 and 3 together. The cure that remains is a trim of the attenuation, and attempts 2 and 3 would narrow the range it has to cover. Sampling on the bottom plates of the whole array, with every unit on the input and the top plates held, would make the full scale a ratio of MIM units alone. Neither was tried.

## The record's code error

The 64-sample record at tt gives 3 LSB, at the limit. Its errors have the sign of the input's slope. A refit of the same codes (record bench of the whole `signoff run` of 2026-12-24, tt, schematic) against the source delayed by 1.5 ns gives at most 1 LSB and 0.42 LSB rms (0.36 LSB with the first-cut comparator). The input therefore lags the source by about 1.5 ns, through the 100 Ohm driver and the switch resistance into the 1.2 pF top plate, plus the delay from the CLK pin to the switch's turn-off. At the record's steepest slope (1.5 LSB/ns) that lag is worth about 2 LSB. The measurement keeps reading the input at the CLK pin's falling edge, so the lag counts as code error. A lower switch resistance is the cure, since the lag costs no SNDR.

On the first drawn DAC the record at tt gave 3 LSB of code error and 51.41 dB SNDR (same signoff run), and at ff_cold 3 LSB and 50.81 dB (`signoff sim signoff/meredecap.toml record --corner ff_cold`, outside CI). A sine fitted to the codes left about 0.85 LSB rms at tt and 0.93 LSB rms at ff_cold, with no harmonic above -62 dBc, against about 0.3 LSB for quantization alone. With the bottom-plate tracks under ground (layout notes, Bottom-plate tracks), the record gives 2 LSB and 57.10 dB at tt (clean-clone CI run of 2026-12-25 from 03:47 UTC) and 2 LSB and 57.39 dB at ff_cold (`signoff sim signoff/meredecap.toml record --corner ff_cold`, outside CI, 2026-12-25 from 04:35 UTC), with the model 1.15 and 0.34 dB above them.

### Where the residual comes from

Two effects put the residual into the decisions, and neither is in the DAC's ratios or the sampling.

The first is the reference droop, which the model breaks down (model notes, Agreement with the transistors). The rest of this section describes the first drawn DAC, whose record gave 51.41 dB; its bottom-plate tracks have since been put under ground. In that DAC the tracks ran side by side under each row and coupled to each other by about 976 fF in all. A plate that falls to VSS drags its neighbours on VREF down with it, and their drivers refill them from the internal VREF, so a step draws about twice the charge that charge balance gives for bit 9, and 10 to 25 times for the LSB bits. With that wiring in the model, the model's record gives 52.22 dB against the transistors' 51.41 dB, with a stiff reference 58.3 dB, and the wiring alone is worth about 4 dB.

The second is the comparator's evaluation kick. We ran the record's own deck at tt once more with ngspice outside signoff (the deck that `signoff sim signoff/meredecap.toml record --corner tt` writes, with the top plates, the internal VREF, CLKC and the DAC bits saved as well, 2026-12-24, extracted DAC). It gave the same 64 codes and 51.41 dB.

- The DAC state plus the top-plate difference left after decision 11 reproduce the input to 0.59 LSB rms with the ideal binary weights, once the input is taken as a sine of free phase (the 1.5 ns tracking lag). So the codes are wrong because decisions are, not because the DAC's steps are.
- Read 30 ps before each rising CLKC edge, the top-plate difference disagrees with the decision taken in 5, 10, 12, 12 and 27 of the 64 conversions at decisions 7 to 11, at differences up to 1.5 units of 1.95 mV. Read 0.2 ns after the edge, decisions 1 to 9 all agree with it, and decisions 10 and 11 disagree 6 and 5 times.
- The difference therefore jumps when the comparator starts to evaluate, by -2.9 to +2.9 LSB (1.5 LSB rms) at decisions 7 to 11. The evaluation lifts both plates by about 37 mV in the first 0.2 ns, and the internal VREF by about 2 mV, which goes on rising to about 12 mV. A fit of the jump against the difference in VREF-connected units between the sides gives 0.037 LSB a unit (the ripple on VREF returning through the DAC), which mostly acts as a gain, and leaves 0.36 LSB rms that acts like a code-dependent offset.

The comparator's kickback row (0.012 LSB) is measured with a stiff reference and a balanced DAC, so it does not see this path. The kickback deck of the comparator notes (Kickback near threshold) does, and found -2.37 LSB during the decision in the state of decision 7 near code 900. The model has no term for the kick, and its errors correlate with the transistors' by only 0.31 sample by sample, although the two SNDR figures agree within 1 dB.

The cures are in the layout and the comparator. Ground lines between the bottom-plate tracks (on VSS, since a line on VREF would draw the same charge) need fewer tracks under each row than the present array has, because a track must lie under its plates to reach them. Neutralization from the comparator's own driver got the decision near code 900 right with 30u x 1u of cap_cmim a side, for about 20 uW and 3.5 % of full scale (comparator notes). Both are open under R7 of the design review.

## Inputs at code boundaries

The carries bench (benches/carries.sp) converts 32 inputs that sit 0.05 LSB below and above the 15 code boundaries where the most bits change: 512, 256, 768, 128, 384, 640, 896, 64, 448, 576, 960, 32, 992, 320 and 704, the side below first, between two lead-in conversions at the centre of code 512. An input 0.05 LSB from a boundary must come out as one of the two codes beside it, so each pair shows whether the redundancy takes the droop and the kick where a carry ripples through the upper bits. scripts/make_inputs.py writes the inputs to benches/carries_inputs.inc. The bench has its own configuration, benches/carries.toml, with the corners of the locked limits and no rows, so CI never runs it. `make carries` (three corners at a time with `make -j3 carries`) runs it at tt, ss_cold, ff_cold and ff_hot, writes each corner's figures, start time, run time and codes to build/carries/CORNER.line, and fails when a corner stops or prints no figures.

`make -j3 carries` gave the results below on 2026-12-25 from 20:18 UTC, with the slow loop cycles of SLOW (loop notes), extracted DAC and decoupling array, the switches, comparator and loop as schematics, and the step limit of Simulator settings lifted. Every corner finished.

| Corner | code_error_lsb | Full scale (Vpp) | Offset (LSB) | Margin (ns) | Start (UTC) | Run time |
|---|---|---|---|---|---|---|
| tt | 1 | 2.0515 | -0.56 | 36.4 | 20:18 | 505 s |
| ss_cold | 1 | 2.0754 | -0.44 | 22.7 | 20:18 | 530 s |
| ff_cold | 2 | 2.0170 | -0.72 | 55.6 | 20:18 | 527 s |
| ff_hot | 2 | 2.0163 | -0.66 | 43.4 | 20:27 | 482 s |

Before SLOW, from 19:46 and 19:55 UTC the same day, every corner gave 1 LSB, with margins of 50.0, 41.0, 67.6 and 52.5 ns.

Note that the inputs sit at the boundaries of the 2 Vpp quantizer, not at the converter's own transitions, which the full scale above 2 Vpp and the offset of about -0.5 LSB move. Most pairs therefore give the same code on both sides (at tt, for example, 261 and 261 for the pair at 256), and before SLOW the code error after the gain fit was 0 or -1 LSB on every conversion at every corner. Before the step limit was lifted, the same inputs gave 1 LSB at ss_cold, ff_cold and ff_hot as well (2026-12-25 from 18:47 and 19:11 UTC).

## Simulator settings

The whole-converter decks also set `.option rshunt=1e10` (see the failures below).


The whole-converter decks set `.option reltol=1e-3` after the header's 1e-4. On the conversions bench at tt (`signoff sim`, once with each setting, schematic, first-cut comparator) both settings gave the same 32 codes, and the run took 344 s against 666 s on one thread, so only the looser setting fits the 8-minute budget. Block benches keep 1e-4.

The plain whole-converter decks (conversions, startup, longest_wait and carries) also lift XSPICE's step limit on the analog inputs of code models (`.option convstep=1e3 convabsstep=1e3`). By default XSPICE lets such an input move by at most 0.1 V or a quarter of its last value, whichever is larger, from one Newton pass to the next, and counts the pass as unconverged when it clips. The logic's input bridges only compare CLK, RST_N, CMPRDY, OUTP and OUTN with VDD/2, so the limit gains nothing there, and on a time step that fails it hides the node that ngspice would otherwise name. The record's decks (scripts/record.py) lift it too.

With the limit lifted, the conversions bench keeps the figures of the clean-clone CI run of 2026-12-25 from 16:26 UTC (`signoff sim signoff/meredecap.toml conversions`, from 19:46 UTC on 2026-12-25, extracted DAC and decoupling array). At tt it gives 1 LSB, 2.0499 Vpp, a 50.18 ns margin and 190.66 uW, with the same 32 codes as a tt run on the same circuits at 15:13 UTC that day, in 9 min 50 s with the logic's flow. At ff_hot it gives 2 LSB, 2.017 Vpp, an offset of -0.68 LSB and a 52.83 ns margin, in 7 min 44 s. At ff_hot the startup bench gives 1 LSB and the longest_wait bench a 36.48 ns margin (from 19:55 and 19:59 UTC).

The whole-converter decks, the record's included, also run on the KLU solver (`.option klu`) in place of the default Sparse 1.3. With SLOW in place, the clean-clone CI run of 2026-12-25 from 20:47 UTC stopped twice with a time step too small on Sparse: the conversions deck at ff_hot at 2.949 us, in the wait of conversion 15, with "cause unrecorded" even with the step limit lifted, and chunk 6 of the record at tt at 475.5 ns, 5.5 ns after a sampling edge, with "trouble with node clk". Both stop at the same point when run again. On KLU both run through (ngspice outside signoff, the decks that CI wrote, extracted DAC), the record chunk with the same nine codes as two Sparse runs that got through with gmin 1e-10 or without the lifted step limit, in 137 s of CPU. KLU took 457 s for the conversions deck at ff_hot. So far every such stop has gone away with a change that moves the time steps, and none pointed at a circuit node, so KLU lowers the odds and does not rule a stop out.

### The stall at ff_hot on the code-boundary inputs

On the design of main cce591b the carries deck stops at ff_hot at 1.1119 us with `Timestep too small; time = 1.1119e-06, timestep = 2.5e-22: cause unrecorded`, in the wait of its sixth conversion (+499.9 mV). It stops at the same point every time (`signoff sim benches/carries.toml carries --corner ff_hot` on a copy of that commit, 2026-12-25 from 18:56 UTC, and two plain ngspice runs of the same deck with more nodes saved, extracted DAC). At the last accepted time point, 1.111896 us, the loop's delay node has just reached the trip point of its detector (DLY 0.821 V, DLYB 0.618 V and falling, GO 0.240 V and rising), the clock gate has not yet pulled CLKB down, and CLKC is still at 0 V. The comparator is in reset, the top plates sit at 0.131 and 0.233 V, every DAC bottom plate is at 0.979 V, the join has been open since decision 3, and no node lies outside the rails. The steps before it were at the 0.2 ns maximum.

The printed step is ngspice's minimum step (1e-11 of the 0.2 ns maximum, 2e-21 s) divided by 8, so Newton failed at every step size down to the minimum, and no truncation-error cut was involved. "cause unrecorded" means that no node failed the convergence test on the last Newton pass. A device flagged the pass instead, and in this netlist only the logic's input bridges do that, through the step limit above. No comparator output, CMPRDY or CLK can move 0.1 V in 2e-21 s, so the Newton iterates were not converging anywhere, and the limit hid where.

The stop sits on a knife edge of the time-step sequence. The same deck on the same design runs to the end with the step limit lifted (1 LSB, `signoff sim` from 20:03 UTC with the deck as it now stands) and with the KLU solver in place of Sparse 1.3, and past the stop with the 10 GOhm shunt changed by 1 % either way (both runs were stopped after about four minutes, well past 1.1119 us) and with reltol 1e-4 (design review, Review of the drawn core, R12). Each of these changes moves every time point from the start, so none of them points at a cause. The present design, whose attenuating input gates have since moved onto the boosted switch gates, runs the same inputs at ff_hot to the end (1 LSB, 7 min 52 s, 2026-12-25 from 18:47 UTC, extracted DAC). We found no node whose behaviour in the circuit causes the stop, and no setting can rule out such a stop on some other input set, since it depends on the exact time steps. With the step limit lifted, the next one will at least name its node, and `make carries` keeps these inputs running at every corner.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The conversions post script stopped on a 33rd sampling edge | The clock runs on past the last conversion, so the record holds one falling edge more than it has conversions | Only the first N sampling edges are scored, and each must end in exactly one DONE |
| Fitted gain of 1.055, full scale about 1.87 Vpp | Top-plate parasitics (comparator pair gates, switch junctions and the wire estimates) add to the 65 units, which shrinks every DAC step against the sampled charge | Six attenuating units a side (bits 6 and 5), full scale 2.025 to 2.054 Vpp |
| Conversions run over its time budget at reltol 1e-4 | The converter has thousands of edges in 6.4 us, and every one is resolved to the tight tolerance | reltol 1e-3 in the whole-converter decks, checked against 1e-4 on the same inputs |
| code_error_mismatch at 5 LSB on one of four samples | Every code of that draw reads 3 to 5 LSB high, the comparator offset at the low common-mode end (sigma 3.55 mV, 1.8 LSB) | Not fixed yet. The comparator offset budget of 0.5 mV is the cure, and the row stays on the pending list until it is met |
| Switch distortion -62 dBc after the attenuating units came in | Their charge redistributes at the sampling edge through the voltage-dependent top-plate parasitics, and their CMOS input gates were weak near mid-range at ss_cold | Comparator itself on the plates in the bench, faster join, input gates on the switches' boosted gates (switch and DAC notes): -80.7 dBc at ss_cold |
| Code error 10 LSB at tt with the attenuating units driven to VREF at the sampling edge | Their 220 fC droop on VREF shortened the steps of decisions 1 to 3 | The units float from the sampling edge and are driven at decision 3 |
| Codes 880 to 895 all read 888 (7 LSB at tt, 10 LSB at ss_cold) once they floated | Each floating plate kept its extracted wiring in series with the units, so decisions 2 and 3 saw shorter steps than the later ones | The two sides' plates joined while they float |
| Offset of about -2 LSB at every corner on the extracted DAC | TOPN 7 fF heavier than TOPP (its rows beside the dummy ring) against a common-mode fall of about 0.5 V | 7 fF trim capacitor from TOPP to ground in a spare slot |
| One mismatch sample at ff_cold stopped at a timestep of 2.5e-22 s | Floating plates under a 1 TOhm shunt | 10 GOhm shunt, which leaks about 14 uV from a plate in a conversion; the same deck then ran past the stop with it and with gmin 1e-10 (ngspice outside signoff) |
| The conversions deck at ff_hot and record chunk 6 at tt stopped with a time step too small (CI run from 20:47 UTC, Sparse solver) | Not found; both repeat exactly and run through with a changed time-step sequence | KLU in every whole-converter deck (Simulator settings) |
| Every conversions run of a clean-clone CI run on 2026-12-26 (from 09:38 UTC) stopped at its 20-minute time-out, so code_error, power and the other rows of that bench gave no value | The machine: the deck at tt took 25 minutes alone on one thread there (ngspice outside signoff, the deck that CI wrote), against 9 min 50 s on 2026-12-25, and the record's chunks took 14 minutes at tt against 5. No run stalled | `patience = 3` in signoff/meredecap.toml, which triples every time-out; the clean-clone CI run from 11:48 UTC that day passed in 81 minutes with the figures of the 21:31 UTC run of 2026-12-25 |
| The carries deck stopped at ff_hot at 1.1119 us with a step of 2.5e-22 s and "cause unrecorded" (design of main cce591b) | Newton failed at every step size at the loop's CLKC edge in the wait. A 1 % change of the shunt, the KLU solver, reltol 1e-4 and the present design all run through, so the stop is a knife edge of the time-step sequence, and no circuit node was found at fault. The input bridges' step limit flagged the last pass and hid its node | The step limit is lifted in the plain whole-converter decks, so that a future stop names its node, and `make carries` runs these inputs at every corner (Inputs at code boundaries) |
