# Real-number model

The model converts long records that the transistors cannot reach in CI. It is SystemVerilog in Icarus (`iverilog -g2012`) around the unchanged rtl/sar_logic.sv, so NC, ND, the wait, the redundancy decode and the cut at the rising CLK edge are the logic's own. The model only supplies the comparator's decisions with their timing and reads DP and DN back. Every number in it comes from short ngspice runs of the blocks at the same corner and mismatch sample.

## How it works

Each top plate floats from the falling CLK edge and holds its charge, so its voltage is the sampled input plus the ratio of every unit group times the move of that group's bottom plate:

V_top = V_in + sum over bits of r_k (V_bottom,k - V_bottom,k at the sample)

The ratio r_k is the group's capacitance over everything on the top plate (units, wiring, switch junctions, comparator gates), so the parasitics of the plate are inside it. The attenuating units of bits 7 and 6 follow the input while CLK is high. From the sampling edge until decision 3 they sit on the joined plates at the input common mode, which moves both sides alike, and from decision 3 on they are driven to VREF or VSS like any other bit. A sampled difference therefore comes out scaled by 1 - r_7 - r_6 while the steps keep their size.

The internal VREF node is the decoupling array behind Ro. The reference net is the array plus every bottom plate that sits on VREF, with its unit capacitors, its own wiring to ground and its wiring to the other bottom plates. We keep the charge of that net. When a driver moves a plate off VREF, the plate leaves with its charge and the node is solved again for the new state. This gives the droop of every step from the charge that the bottom-plate moves really take, including the top plate's move and the neighbours that a falling plate drags along. Between events the node recovers with the exact exponential exp(-t / (Ro C)), where C is the capacitance that the net presents in that state (about the array alone while the top plates float). The reset of the bits after decision 11 and the rising CLK edge, where the switches take over the top plates, are charge steps of the same kind.

The comparator compares the two plates at each rising CLKC edge, minus its offset, plus a seeded Gaussian noise sample. OUTP or OUTN and CMPRDY follow together after the decision time, and the loop starts the next evaluation one loop cycle after the last one, counted from the decision. The cycle depends on the plates' common mode and difference at that evaluation (The loop cycle in the model), and while the logic's SLOW is high it is longer by what the loop bench measures. At the rising CLK edge each input is moved by the sampler's error (The sampler in the model). DP and DN reach the drivers a logic delay after the rail, which the model reads from the d_cosim line that the transistor benches use (0.40 ns since the power trim of 2026-12-25, through the rail's half gate, the decision gate and the set latch; 0.25 ns before it, and 0.28 ns with the earlier logic that took its decisions on CMPRDY; the runs quoted below from before 2026-12-25 06:00 UTC used 0.25 or 0.28 ns), and EN starts the first evaluation 0.75 ns after the sampling edge plus the loop's start delay. kT/C noise of each top plate is added at the sampling edge.

| File | Module | Contents |
|---|---|---|
| model/meredecap_model.sv | meredecap_model | clock, reset, inputs from a file, codes to a file, the logic and the three models below |
| model/dac_model.sv | dac_model | charge balance of both top plates and of the reference net |
| model/comparator_model.sv | comparator_model | offset, noise, decision time, ready pulse |
| model/loop_model.sv | loop_model | comparator clock from EN and the ready pulse |
| model/model_parameters.sv | model_parameters | reads the parameter file; a missing name stops the run |

## Parameters

scripts/model_extract.py writes small decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs them with one thread each. The DAC and the decoupling array are the extracted netlists whenever the configuration gives them layout keys.

| Parameter | Deck | What is measured | tt, nominal |
|---|---|---|---|
| ratio_p0 to ratio_n9 | model_steps | each bit's step on the difference of the plates over VREF, one bit at a time, stiff reference, both switches and the comparator on the plates, the other side's bit 7 high so that the attenuating plates are driven | bit 9: 0.4318 (P), 0.4305 (N) |
| total_p_f, total_n_f | model_steps | 100 fC pushed into each floating plate | 1.319 pF (P), 1.325 pF (N) |
| bottom_*_f, coupling_*_f | netlist | wiring of each bottom-plate node to fixed nets and to the other bottom plates, read from the extracted cdac | 78 fF between bottom plates (976 fF in the first drawn DAC) |
| decoupling_f | model_reference | 100 fC drawn from the internal node with the array and its wire estimate | 9.18 pF |
| offset_v, decision_ns | model_comparator (benches/comparator.sp) | offset at -0.06 V common mode, decision on 1 LSB | 0.05 mV, 0.79 ns |
| noise_rms_v | model_noise (benches/comparator_noise.sp) | .noise estimate at -0.06 V common mode, an estimate and not a transient noise figure | 293 uV |
| cycle_ns, start_ns, slow_extra_ns | model_loop (benches/loop.sp) | mean loop cycle at 0.55 V common mode on 1 LSB, EN to the first CLKC edge, and what SLOW adds to the cycle | 5.62 ns, 0.11 ns, 0.67 ns |
| cycle_mid_ns, cycle_low_ns, cycle_ln_ns | model_loop_mid, model_loop_low, model_loop_large (benches/loop.sp at other inputs) | loop cycle at 0.30 and 0.05 V common mode on 1.92 mV, and its change per neper of input from 1.92 to 60 mV at 0.30 V | see The loop cycle in the model |
| sampler_a2, sampler_a3, sampler_t0_ns, sampler_t1_ns, sampler_t2_ns, sampler_memory | model_sampler | held difference of both switches with the DAC and comparator as load, against the input's level, slope and previous sample | see The sampler in the model |
| sampling_rms_v | none | kT/C of one plate at the corner's temperature | 39.4 uV |

The step deck also checks the decoupling deck. Ro times the measured array capacitance (18.37 ns at 2 kOhm) agrees with the recovery that the same run shows (18.22 ns).

The noise deck is benches/comparator_noise.sp run at the low common-mode end only, where decisions 7 to 11 are taken. Under mismatch its transient copy can pick XN as the winning node, and then the window measurement on XP fails (sample 6 at tt did). Our copy therefore drives the transient input 1 LSB beyond the sample's own offset and divides by that whole input to get the preamplifier gain. Where the offset sits in the latch this is right, and where it sits in the preamplifier the estimate errs high.

## The model bench

scripts/model_run.py extracts the parameters in its own run folder, compiles the model there and converts three records of 4096 samples (409 cycles, 499 kHz, -1 dBFS of 2 Vpp). Nothing is shared between corners or samples. It prints:

| Figure | Record |
|---|---|
| sndr_relaxed_db | Nc 4, Nd 12, Ro 2 kOhm |
| sndr_fast_db | Nd 0, Ro 250 Ohm |
| relaxed_gain_db | sndr_relaxed_db minus Nd 0 at 2 kOhm |
| sfdr_db | the relaxed record |
| sndr_no_wait_db, cut_conversions, model_cycle_ns, model_noise_uv, model_decoupling_pf, model_plate_pf | for the table, no row of their own |

SNDR and SFDR come from adcmeasure.spectrum_figures on the coherent record without a window. The bench exits non-zero when a deck, a measurement or a model run fails.

## Results

The clean-clone CI run of 2026-12-25 from 21:31 UTC (.ci/run on commit 6572eed) ran the model bench at each corner and at 8 mismatch samples at tt. These are model figures, with parameters from the extracted DAC and decoupling array and every other block a schematic, the sampler and loop-cycle terms in, and SLOW in the logic and the loop.

| Figure | Limit | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sndr_relaxed_db | at least 56 | 56.80 | 56.36 | 56.74 | 56.51 |
| sndr_fast_db | at least 57 | 58.87 | 58.91 | 59.15 | 58.05 |
| relaxed_gain_db | at least 3 (stretch) | 12.20 | 10.78 | 11.67 | 11.59 |
| sfdr_db | at least 66 (stretch, under mismatch) | 71.60 | 69.87 | 71.16 | 71.90 |
| sndr_no_wait_db | | 44.60 | 45.58 | 45.06 | 44.92 |
| model_cycle_ns | | 5.62 | 6.45 | 4.70 | 5.34 |
| model_noise_uv | | 293 | 204 | 283 | 420 |
| model_decoupling_pf | | 9.18 | 10.08 | 8.28 | 8.28 |
| model_plate_pf | | 1.319 | 1.429 | 1.207 | 1.208 |

The 8 mismatch samples at tt gave sfdr_db from 66.42 to 74.59 dB, which meets the stretch row sfdr_mismatch, and sndr_relaxed_db from 53.40 to 57.73 dB; seven of the eight stay above 56 dB, and the one below is the sample whose noise estimate reads 913 uV. The row itself is judged without mismatch. No conversion was cut at the rising CLK edge. In the clean-clone CI run from 16:26 UTC, before the new terms and SLOW, the rows read 56.58, 56.23, 56.47 and 56.39 dB relaxed and 58.87, 58.89, 59.14 and 57.97 dB fast.

A corner takes about 150 s on one thread with other runs on the machine: the DAC steps about 23 s, the comparator decks about 20 s, the four loop decks about 28 s, the sampler about 20 s, and the three records of 4096 samples the rest.

## Attempts on the SNDR rows

In the first drawn DAC, sndr_relaxed missed 56 dB at every corner (51.78 to 53.08 dB) and sndr_fast missed 57 dB at ff_cold (56.13) and ff_hot (55.62). These figures come from the clean-clone CI run of 2026-12-25 from 02:00 UTC, and they match the run of 2026-12-24. Before anything was drawn, we varied the tt parameters of that run in the model alone (4096-sample records, 2026-12-25, build outside the tree), to see which term the rows wait on:

| Variant of the tt parameters | Relaxed (dB) | Fast (dB) |
|---|---|---|
| as extracted | 52.11 | 57.14 |
| no wiring between bottom plates | 55.29 | 57.15 |
| that wiring a tenth | 55.31 | 57.16 |
| that wiring moved to ground on both plates | 56.40 (with the LSB array below) | |
| LSB array (bits 2 to 0) at the plan's ratios, stiff reference | 60.18 (57.84 without) | |
| no bottom-plate wiring and the LSB array at the plan's ratios | 56.54 (ff_hot 56.34, ss_cold 56.93) | 58.91 (ff_hot 57.67) |
| decoupling array 0.5 to 0.9 times, wiring removed | flat within 0.3 dB | |

Two terms stand out. The first is the wiring between bottom plates, which the reference pays for at every fall while the neighbour is on VREF; wiring to ground draws nothing while the plates only fall. The second is the N side's LSB array, 9 % short. A larger decoupling array does not help. It takes less droop per step, but it recovers more slowly during the wait, and the two effects cancel. Each attempt below is `signoff sim signoff/meredecap.toml model --corner C --samples 0` on the rebuilt layout (2026-12-25, model with parameters from the extracted DAC and decoupling array). The last column is the extracted wiring between all bottom plates.

| Attempt | Change | Relaxed tt / ss_cold / ff_cold / ff_hot (dB) | Fast tt / ss_cold / ff_cold / ff_hot (dB) | Between plates (fF) |
|---|---|---|---|---|
| 0 | first drawn DAC (CI run above) | 52.11 / 53.08 / 51.78 / 51.85 | 57.14 / 58.28 / 56.13 / 55.62 | 976 |
| 1 | Metal4 and Metal3 tracks in a checkerboard with ground lines | 54.41 / - / - / - | 56.51 / - / - / - | 252 |
| 1b | and a bridge of its own size on each side (4.30 and 4.50 um) | 55.73 / - / - / - | 58.76 / - / - / - | |
| 2 | and a ground track between the plate tracks in the channel | 55.89 / - / - / - | 58.77 / - / - / - | 145 |
| 2b | and the Metal3 tracks across the channel on Metal5 over ground | 56.31 / 56.51 / 55.79 / 55.72 | 58.80 / 59.39 / 58.30 / 57.37 | 103 |
| 2c | bridges 4.33 and 4.53 um, between the corners | - / 56.22 / 56.05 / 55.96 | - / 59.12 / 58.70 / 57.59 | |
| 3 | Metal2 and Metal3 tracks under a Metal4 ground plane | 56.64 / 56.54 / 56.32 / 56.03 | 59.10 / 59.28 / 58.75 / 57.66 | 83 |
| 3b | and the LSB lines on Metal2 | 56.31 / 55.64 / 56.65 / 56.56 | 58.54 / 57.88 / 59.35 / 58.24 | 78 |
| 3c | bridges 4.28 and 4.48 um (the layout as it stands) | 56.60 / 56.24 / 56.52 / 56.40 | 58.85 / 58.80 / 59.19 / 58.02 | 78 |

Attempt 1 lost 0.6 dB in fast mode at first, because the N side's LSB steps fell to 10 % short (the new pads and lines loaded the node). The bridges of attempt 1b brought the LSB steps to within 1 % of the plan at tt. From attempt 2b on, the wiring left between the plates costs under 0.4 dB (0.12 dB at ff_hot on attempt 3, with that wiring set to zero in the model). What remains at ff_hot is comparator noise (1.2 dB with noise off, on attempt 2b) and the LSB steps' spread over the corners, since their node's wiring does not follow the units' capacitor corner. Attempt 3b made the node lighter, which moved the LSB steps up at every corner, and attempt 3c sets the bridges back between ss_cold and ff. Both rows are met at every corner with attempt 3c. The margins are 0.24 dB (relaxed, ss_cold) and 1.02 dB (fast, ff_hot).

## Check against the plan

Before trusting the rows we ran the model with the plan's DAC and ideal parts: 65 units of 18 fF a side and no attenuating units, no parasitics, the table's loop cycles, 300 uV of comparator noise, no offset and no kT/C. Ro Cdec is the table's, and the unit capacitance follows the same capacitor corner (18 fF times Ro Cdec over 18.5 ns). The decision and logic delays are those of tt. Each cell gives the model's SNDR in dB, with the plan's estimate in parentheses (`make model_plan`, 2026-12-24, model only).

| Corner, loop cycle | Relaxed, 2 kOhm | Fast, 250 Ohm | Nd 0, 2 kOhm |
|---|---|---|---|
| ff_cold, 3.3 ns | 56.0 (56.5) | 59.9 (59.9) | 49.3 (50.6) |
| ff_cold, 4.5 ns | 57.1 (57.1) | 60.0 (59.7) | 50.7 (51.0) |
| tt, 5.0 ns | 57.1 (57.2) | 60.0 (59.8) | 50.7 (51.0) |
| ss_cold, 6.6 ns | 57.9 (57.6) | 60.1 (59.8) | 51.8 (52.2) |
| ff transistors with cap wcs, 3.3 ns | 55.2 (55.7) | 59.7 (59.6) | 48.8 (49.1) |

Only one cell differs by more than 1 dB, Nd 0 at ff_cold with a 3.3 ns cycle (1.3 dB). The plan weighed every code equally, while the specification's record is a sine, which spends more of its samples near its peaks, where the droop errors of Nd 0 gather (decision 3 near codes 890 and 134). The same model on a ramp that visits every code evenly, scored against the sine's power, gives 50.3 dB for that cell, and 56.8 dB relaxed. The rest is timing. The model moves the DAC 1.1 ns after the comparator's clock edge (decision time plus logic delay), which leaves the reference 2.2 ns of a 3.3 ns cycle to recover. Moving the switch to the clock edge itself gives 49.7 dB on the sine. Neither number is wrong, but the sine record is the specification's figure, so the plan's estimate is about 1 dB optimistic for Nd 0 at the shortest cycle. These runs are from the model only (build/model/planx, 2026-12-24).

## Agreement with the transistors

scripts/record.py runs the model on the same 64 samples as the transistor record (7 cycles, relaxed mode, 2 kOhm), read from the sources at each falling CLK edge, with comparator noise and kT/C off and with parameters that it extracts itself at its corner. It prints model_gap_db, the magnitude of the difference of the two SNDRs. `signoff sim signoff/meredecap.toml record --corner tt` on 2026-12-24 (from 22:38 UTC, 25 minutes) gave 51.41 dB on the transistors (extracted DAC and decoupling array) and 52.22 dB from the model, a gap of 0.81 dB against the 2 dB limit. That run's model kept the couplings under 1 fF, which the present extraction drops. On the same parameters that changes the tt record by about 0.1 dB.

In the clean-clone CI run of 2026-12-24 from 23:57 UTC, with the logic that takes its decisions from the comparator rails, the record gave 51.41 dB on the transistors and 51.64 dB from the model, a gap of 0.23 dB.

On the layout of attempt 3c (Attempts on the SNDR rows), `make record` on 2026-12-25 (from 03:12 UTC, about 30 minutes with other runs on the machine) gave 57.10 dB on the transistors and 58.25 dB from the model, a gap of 1.15 dB against the 2 dB limit. The record's code error is 2 LSB. The transistors gained 5.7 dB over the first drawn DAC, and the model gained 6.6 dB. On this record the model is 1.15 dB optimistic, which is more than the 0.24 dB margin of sndr_relaxed at ss_cold. At ff_cold the same record, run outside CI (`signoff sim signoff/meredecap.toml record --corner ff_cold`, 2026-12-25 from 04:35 UTC, about 27 minutes), gives 57.39 dB on the transistors and 57.73 dB from the model, a gap of 0.34 dB, with 2 LSB of code error. The row judges the model, and the model meets it; a transistor record of 4096 samples is out of CI's reach. `make model_breakdown` on this record (2026-12-25) gives:

In the clean-clone CI run of 2026-12-25 from 08:52 UTC, after the logic's power trim (logic delay 0.40 ns in both the d_cosim line and the model) and the wider join of the attenuating plates, the record gives 56.82 dB on the transistors and 57.28 dB from the model, a gap of 0.46 dB, with 2 LSB of code error. In a run of the record bench alone at tt on the trimmed logic but the earlier join (2026-12-25 from 07:27 UTC) it had given 56.53 and 58.25 dB, a gap of 1.73 dB. Between these three runs the 64-sample figure moved by up to 1 dB on each side for changes that moved the model's 4096-sample rows by 0.1 dB at most, so the gap on this short record is known only to several tenths of a dB. In the clean-clone CI run from 15:24 UTC, with the attenuating input gates on the switches' boosted gates, the record at tt gives 56.71 dB on the transistors and 57.28 dB from the model (gap 0.57 dB); chunked, in the run from 16:26 UTC, one code moves by 1 LSB and the record gives 56.27 dB (gap 1.01 dB). The same bench at ss_cold outside CI (2026-12-25) gives 55.22 dB and 56.63 dB, a gap of 1.42 dB, where the CMOS input gates had given 54.16 dB and a gap of 2.47 dB (switch and DAC notes, Attenuating input gates). The table below is from the 03:12 UTC run.

| Case | SNDR (dB) | Sine-fit residual (rms LSB) | Residual off the transistors' (rms LSB) | Correlation with the transistors' residual |
|---|---|---|---|---|
| transistors, extracted DAC | 57.10 | 0.44 | 0 | 1 |
| model as extracted | 58.25 | 0.38 | 0.47 | 0.36 |
| reference stiff (Ro 1 Ohm) | 60.53 | 0.30 | 0.53 | 0.01 |
| capacitor ratios ideal | 57.26 | 0.43 | 0.59 | 0.08 |
| no wiring between bottom plates | 56.89 | 0.45 | 0.59 | 0.11 |
| ratios ideal and reference stiff | 60.84 | 0.28 | 0.55 | -0.10 |

`make records` runs the same bench at all four corners and prints the gap at each. Its run of 2026-12-25 from 19:57 UTC, on the present circuits with the slow cycles and with the model's sampler and loop-cycle terms, gave the table below (extracted DAC and decoupling array, the other blocks schematic, comparator noise off). Its record decks still ran on the Sparse solver without the lifted step limit, which the record has taken since, and it was not run again.

| Corner | Transistors (dB) | Model (dB) | Gap (dB) | SFDR, transistors (dB) | Code error (LSB) |
|---|---|---|---|---|---|
| tt | 57.79 | 57.52 | 0.27 | 66.73 | 2 |
| ss_cold | 57.45 | 57.19 | 0.26 | 61.88 | 2 |
| ff_cold | 59.36 | 58.19 | 1.17 | 68.79 | 2 |
| ff_hot | 58.71 | 58.46 | 0.25 | 66.52 | 2 |

The gap is within 2 dB at every corner, and the transistors read above 56 dB at every corner. At ff_hot the gap of 2.42 dB that the review of the drawn core found (57.01 against 59.42 dB) went with the attenuating plates' CMOS input gates: on the boosted gates the same bench gave 57.49 dB on the transistors and 57.48 dB from the model before the model's new terms (2026-12-25 from 18:45 UTC). Before the slow cycles, at ss_cold, the transistors gave 55.31 dB and the model with its new terms 56.59 dB.

Sixty-four samples are too few to rank terms of a few tenths of a dB, so removing a term can even lower the SNDR. The output-bit weights fitted to the transistors' codes show bit 6 0.41 LSB heavy and bit 3 0.33 LSB light, and the model's fit does not (0.05 and -0.01 LSB). The candidates are where the model simplifies: the join of the attenuating plates of bits 7 and 6, which opens at decision 3, the redundant step of bit 3, and the comparator's evaluation kick, which the model does not have. None of them was measured separately. The first record's breakdown, below, found the wiring between the bottom plates; it is kept because it led to attempts 1 to 3.

`make model_breakdown RECORD_RUN=...` runs the model on that record with one term made ideal at a time. The residual is what a sine of the record's frequency leaves of the codes.

| Case | SNDR (dB) | Residual (rms LSB) | Residual minus the transistors' (rms LSB) | Correlation with the transistors' residual |
|---|---|---|---|---|
| transistors, extracted DAC | 51.41 | 0.85 | 0 | 1 |
| model as extracted | 52.22 | 0.78 | 0.96 | 0.31 |
| reference stiff (Ro 1 Ohm) | 58.32 | 0.38 | 0.88 | 0.14 |
| capacitor ratios ideal | 51.97 | 0.80 | 0.96 | 0.33 |
| N side ratios equal to P side | 51.90 | 0.81 | 0.84 | 0.49 |
| no wiring between bottom plates | 56.27 | 0.48 | 0.90 | 0.19 |
| no bottom-plate wiring to fixed nets | 51.35 | 0.86 | 0.87 | 0.48 |
| no comparator offset | 52.22 | 0.78 | 0.96 | 0.31 |
| ratios ideal and reference stiff | 60.28 | 0.30 | 0.90 | 0.03 |

The first model, without the wiring between bottom plates, gave 56.27 dB and a gap of 4.9 dB. The term that it lacked is that wiring. We found it in the step deck: the reference delivered 512 fC for the bit 9 step on P, against 254 fC from the charge balance of the plates, and 106 fC for bit 1 against 4 fC. The extracted cdac puts about 225 fF between bottom9_p and the other P bottom plates (50 fF to bottom7_p and 49 fF to bottom6_p, for example) and 976 fF between all bottom plates. Taken into the charge of the reference net, it brings the model to 52.22 dB, and the residual rises from 0.48 to 0.78 LSB rms against 0.85 LSB on the transistors.

The rest of the breakdown, on the transistors' record at tt:

- Droop on the reference costs the most, about 6 dB (52.2 against 58.3 dB with a stiff reference), and the coupled wiring makes up about 4 dB of it.
- The capacitor ratios cost little. The step deck shows the N side's LSB array (bits 2 to 0) about 9 % short of the P side's, which dac_steps cannot see because it steps the P side only. Made equal to the P side, it gained 2.1 dB in the first model without the coupling, and nothing once the coupling is in (51.9 against 52.2 dB).
- The attenuating units are in every row. Their charge at decision 3 is part of the droop, and the tracking lag only shifts the sine's phase, which the fit takes out.
- What the model still lacks leaves the two residuals correlated by only 0.31 and 0.96 LSB rms apart on single codes, while the SNDRs agree within 0.8 dB. The candidates are the DAC drivers' settling (the model steps at once), the comparator's kick on the plates and through the DAC onto VREF, the join of the attenuating plates before decision 3, and the top plates' voltage-dependent capacitance. The record's largest errors (2.8 and 2.3 LSB) sit near codes 887 and 160, where decision 3 runs out of redundancy, so the droop there is larger on the transistors than in the model. None of these was measured separately.

## The sampler in the model

The model's inputs carry the differential slope at each sample besides the two levels. At the rising CLK edge the model moves the differential input by

e = a2 v^2 + a3 v^3 + s (t0 + t1 v + t2 v^2) + m v_prev

where v is the differential input, s its slope in V/ns and v_prev the previous sample's input, and splits e evenly between the two sides. The terms come from the deck model_sampler at the same corner and sample. It runs both sampling switches with the extracted DAC (bits low, so the attenuating plates track and join as in a conversion) and the comparator in reset on the plates, clocked with 30 ns tracks 100 ns apart. Two held zeros, one after +0.9 V and one after -0.9 V, show the plates' memory, and 16 samples of a -1 dBFS sine at the record's frequency follow (24 in the runs of the table below, whose terms 16 samples reproduce within a few percent at ss_cold). The held difference is read 15 ns after each sampling edge, when the join has settled, and a least-squares fit with offset and gain gives the terms. The gain (0.836 to 0.840) is the attenuation that the DAC ratios already carry, so the terms are referred to the input through it, and the offset is left out.

| Corner | a3 (1/V^2) | t0 (ns) | t2 (ns/V^2) | memory | Fit leaves (uV rms) |
|---|---|---|---|---|---|
| tt | 1.58e-4 | -0.78 | 0.008 | -8.6e-6 | 7.7 |
| ss_cold | 1.21e-4 | -0.98 | 0.005 | -2.1e-6 | 3.6 |
| ff_hot | 1.69e-4 | -0.69 | 0.031 | 3.4e-6 | 6.5 |

These are from the model bench runs of 2026-12-25 from 19:26 UTC (schematic switches, extracted DAC). t0 is the tracking lag, which only shifts the sine's phase. The cubic term is about 85 uV (0.04 LSB) at the sine's peak, and the slope terms and the memory are smaller still, so the sampler costs 0.13 dB of sndr_relaxed at ss_cold (55.96 dB without it, 55.83 dB with it, before the slow cycles). With the CMOS input gates of the attenuating plates the same deck would have carried the -61 dBc that the switch bench showed at ss_cold.

## The loop cycle in the model

The loop bench decides a 1-LSB input at 0.55 V common mode, the comparator's slowest case, and the model first used that cycle for every decision. A trace of one conversion at ss_cold (input +0.8 V, extracted DAC) showed the transistors' cycles at 5.66 to 5.83 ns through the wait, where the plates sit near 0.15 to 0.19 V, against 6.43 ns in the model. The wait in the model therefore lasted about 9 ns longer, and the reference recovered further than on the transistors. The model now takes the cycle at three common modes and two input sizes (12 cycles each, with the enable cut short) and interpolates between them at each evaluation, from the plates' own common mode and difference. At ss_cold the cycle is 6.43, 5.90 and 5.83 ns at 0.55, 0.30 and 0.05 V, and it falls by 0.041 ns per neper of input. This cost 0.39 dB of sndr_relaxed at ss_cold (56.22 to 55.83 dB), and on the record at ss_cold it brought the model from 57.01 to 56.59 dB against 55.31 dB on the transistors.

With the row under 56 dB, the circuit was changed and not the model: SLOW from the logic lengthens every cycle from the wait on (loop notes, Slow cycles), and the model adds the loop bench's slow_extra_ns while SLOW is high. The model bench then gives 56.33 dB at ss_cold (2026-12-25 from 19:26 UTC), and the record at ss_cold reads 57.16 dB on the transistors and 57.27 dB from the model.

## What the model leaves out

Each item was measured on the transistors at ss_cold unless stated:

| Item | Measured | In the model |
|---|---|---|
| VREF before the first decision | 0.9905 V on the transistors against 0.9925 V in the model (trace at +0.8 V); the first step drops it by 13.0 mV against 10.4 mV | no. The codes' gain against the input is 0.14 % higher on the transistors than in the model at ss_cold, 0.17 % at ff_hot and 0.03 % at tt, which fits a reference 1.5 to 2 mV lower; the drivers' crowbar charge is the likely cause, and it was not measured apart |
| The join of the attenuating plates at decision 1 | the plates still differ by 797.7 mV of the 800 mV input at the first evaluation, 0.6 ns after the sampling edge, against 669.3 mV once joined | no; the first decision only needs the sign |
| Comparator kick onto floating plates | 0.013 LSB a decision (comparator bench, kickback_lsb) | no |
| Voltage-dependent plate capacitance | the step ratios move by at most 0.05 % between plate levels of 0.2 and 0.8 V (step deck at other input levels) | no |
| Hold leakage | switch droop 0.106 LSB over 160 ns with the plates at -0.06 V, the worst corner | no |

The 64-sample record is too short to rank these. With the ss_cold parameters, changes of the input's gain by up to 0.3 % move the model's SNDR on the same samples from 55.77 to 57.65 dB, because single codes flip. A gap of a few tenths of a dB on the record therefore says little, which is why record_sndr is only printed.

## SNDR against Ro

`make sndr_vs_ro` runs the model bench at the four corners without mismatch samples. It takes the parameters of the corner with the lowest sndr_relaxed_db and sweeps Ro for both modes, then writes doc/sndr_vs_ro.csv and doc/sndr_vs_ro.png. matplotlib draws the figure, and the CI environment does not install it, so MODEL_PYTHON must name a Python that has it. The run of 2026-12-25 (from 20:18 UTC, model with the sampler, the loop cycle against common mode and the slow cycles, extracted DAC and decoupling array) took ss_cold (56.35 dB) and gave:

| Ro (Ohm) | Fast, Nd 0 (dB) | Relaxed, Nc 4, Nd 12 (dB) |
|---|---|---|
| 250 | 58.91 | 58.81 |
| 500 | 52.45 | 58.77 |
| 1000 | 46.62 | 58.07 |
| 2000 | 45.56 | 56.35 |
| 4000 | 45.11 | 51.65 |
| 8000 | 44.94 | 46.53 |

Relaxed mode is 6.3 to 11.5 dB ahead of Nd 0 from 500 Ohm to 2 kOhm, and the two meet at 250 Ohm, where the wait buys nothing. Above 2 kOhm the 12-cycle wait no longer lets the reference recover, and relaxed mode falls below 56 dB. The run from 09:33 UTC, before the model's new terms and the slow cycles, had given 56.23 dB at 2 kOhm and 52.24 dB at 4 kOhm.

![SNDR against Ro](sndr_vs_ro.png)

## Search for Nc and Nd

`make nc_nd_search` runs scripts/model_search.py on the corner runs of the last `make sndr_vs_ro`. The loop's timing does not depend on Ro. The script therefore first converts a 256-sample record at ss_cold, the slowest loop, for every Nc from 0 to 7 and every Nd from 0 to 15, and it keeps the settings whose conversions all end before the rising CLK edge. At each Ro of the sweep it scores every kept setting on 1024 samples (101 cycles) with the parameters of the worst corner for sndr_relaxed. It then converts the best setting again on the specification's 4096 samples, next to relaxed mode and Nd 0. SEARCH_JOBS model runs go at once, one thread each. The run of 2026-12-25 (from 20:35 UTC, about 12 minutes with 6 jobs, model, ss_cold parameters of the 20:18 UTC `make sndr_vs_ro`) wrote doc/nc_nd_search.csv:

| Ro (Ohm) | Best Nc, Nd | Best on 1024 (dB) | Best on 4096 (dB) | Relaxed on 4096 (dB) | Nd 0 on 4096 (dB) |
|---|---|---|---|---|---|
| 250 | 5, 7 | 59.27 | 58.87 | 58.81 | 58.91 |
| 500 | 4, 7 | 59.08 | 58.77 | 58.77 | 52.45 |
| 1000 | 4, 8 | 58.09 | 58.04 | 58.07 | 46.62 |
| 2000 | 4, 12 | 56.35 | 56.35 | 56.35 | 45.56 |
| 4000 | 4, 13 | 52.63 | 52.73 | 51.65 | 45.11 |
| 8000 | 4, 13 | 48.38 | 48.44 | 46.53 | 44.94 |

Every setting ends in time at ss_cold in the model. Relaxed mode itself is the best setting at 2 kOhm. Above that, Nd 13 scores best; waits of 13 to 15 cycles run without slow cycles (loop notes, Slow cycles). At 250 Ohm every setting gives about the same codes on 4096 samples, so the choice listed there means nothing, and at 1 kOhm the pick from 1024 samples lands a little below relaxed mode on 4096. The search scores on 1024 samples, whose scatter is about 0.1 to 0.3 dB against 4096, so a setting within that of the best is as good.

## Planted fault

tests/faults/missing_unit_128.patch leaves one unit of the 128-LSB group (bit 8) out on TOPP. The layout script draws its slot in the last outer row of the P side as a spare, and the schematic drops the same unit, so LVS still matches. The extracted step ratio of bit 8 on P falls from 0.2157 to 0.2050.

| Figure | tt, clean | tt, fault | ff_cold, clean | ff_cold, fault |
|---|---|---|---|---|
| sndr_relaxed_db | 52.08 | 39.22 | 51.80 | 39.42 |
| sndr_fast_db | 57.13 | 39.28 | 56.14 | 39.48 |
| relaxed_gain_db | 5.14 | 0.41 | 5.01 | 0.28 |
| sfdr_db | 64.89 | 43.16 | 61.68 | 43.20 |

The figures in the table are `signoff sim` runs of the model bench with `--samples 0` in a patched copy of the tree, after `make -f layout/layout.mk layout`, on the first drawn DAC (2026-12-24, 23:06 UTC). The 8-LSB step error lies beyond the 7.5-LSB redundancy and costs about 13 dB in every mode. The fault's entry in the configuration names sndr_relaxed, which now passes at every corner without the fault. In the clean-clone CI run of 2026-12-25 from 03:47 UTC, on the present layout, the fault took sndr_relaxed to 39.18 to 39.55 dB at the four corners, and signoff counted it caught. Earlier entries named sndr_fast, and, while sndr_relaxed still failed, the stretch row relaxed_gain. signoff refused both, because the row failed without the fault at some corner (sndr_fast at ff_cold and ff_hot, CI run of 2026-12-25 from 02:00 UTC) or is not judged (relaxed_gain, CI run of 2026-12-25 from 00:37 UTC).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The model's SNDR stood 4.9 dB above the transistor record (56.3 against 51.4 dB at tt) | The bottom-plate tracks of the drawn DAC couple to each other (about 225 fF from bottom9_p alone), and a falling plate drags its neighbours on VREF down, which the reference then pays for. The step deck showed twice the charge-balance charge for bit 9 and 10 to 25 times for the LSB bits. | The model takes the wiring between bottom plates from the extracted netlist, and the gap fell to under 1 dB |
| The first estimate of the top-plate capacitance was twice too large | It came from the reference charge of the bit 9 step, which carries the coupled neighbours' charge too | The step deck pushes a known charge into each floating plate |
| comparator_noise failed in one of eight mismatch samples at tt | The transient copy's fixed 1.92 mV input lay on the other side of that sample's offset | Our copy drives 1 LSB beyond the sample's own offset |
| A 4096-sample record took 60 s once the coupling was in | Every state change summed all 123 coupled pairs | Pairs under 1 fF are dropped (7 fF of 980 fF), and the pairs are kept in a list |
| sndr_relaxed missed 56 dB by 3 to 4 dB and sndr_fast 57 dB at ff_cold and ff_hot | The wiring between the bottom plates of the first drawn DAC, and the N side's LSB steps 9 % short | Attempts on the SNDR rows: tracks under ground, a bridge per side; both rows met |
| `make nc_nd_search` counted no cut conversions and lost the last code where a wait was too long | The model stopped after the last sample's period, before the rising CLK edge that ends a cut conversion | The model gives one more rising CLK edge after the last sample |
