# Real-number model

The model converts long records that the transistors cannot reach in CI. It is SystemVerilog in Icarus (`iverilog -g2012`) around the unchanged rtl/sar_logic.sv, so NC, ND, the wait, the redundancy decode and the cut at the rising CLK edge are the logic's own. The model only supplies the comparator's decisions with their timing and reads DP and DN back. Every number in it comes from short ngspice runs of the blocks at the same corner and mismatch sample.

## How it works

Each top plate floats from the falling CLK edge and holds its charge, so its voltage is the sampled input plus the ratio of every unit group times the move of that group's bottom plate:

V_top = V_in + sum over bits of r_k (V_bottom,k - V_bottom,k at the sample)

The ratio r_k is the group's capacitance over everything on the top plate (units, wiring, switch junctions, comparator gates), so the parasitics of the plate are inside it. The attenuating units of bits 7 and 6 follow the input while CLK is high. From the sampling edge until decision 3 they sit on the joined plates at the input common mode, which moves both sides alike, and from decision 3 on they are driven to VREF or VSS like any other bit. A sampled difference therefore comes out scaled by 1 - r_7 - r_6 while the steps keep their size.

The internal VREF node is the decoupling array behind Ro. The reference net is the array plus every bottom plate that sits on VREF, with its unit capacitors, its own wiring to ground and its wiring to the other bottom plates. We keep the charge of that net. When a driver moves a plate off VREF, the plate leaves with its charge and the node is solved again for the new state. This gives the droop of every step from the charge that the bottom-plate moves really take, including the top plate's move and the neighbours that a falling plate drags along. Between events the node recovers with the exact exponential exp(-t / (Ro C)), where C is the capacitance that the net presents in that state (about the array alone while the top plates float). The reset of the bits after decision 11 and the rising CLK edge, where the switches take over the top plates, are charge steps of the same kind.

The comparator compares the two plates at each rising CLKC edge, minus its offset, plus a seeded Gaussian noise sample. OUTP or OUTN and CMPRDY follow together after the decision time, and the loop starts the next evaluation one loop cycle after the last one, counted from the decision. DP and DN reach the drivers 0.25 ns after the rail, which is the logic delay that the d_cosim bridge uses (the runs quoted below were made with the earlier logic, which took its decisions on CMPRDY, and 0.28 ns after it), and EN starts the first evaluation 0.75 ns after the sampling edge plus the loop's start delay. kT/C noise of each top plate is added at the sampling edge.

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
| ratio_p0 to ratio_n9 | model_steps | each bit's step on the difference of the plates over VREF, one bit at a time, stiff reference, both switches and the comparator on the plates, the other side's bit 7 high so that the attenuating plates are driven | bit 9: 0.4322 (P), 0.4315 (N) |
| total_p_f, total_n_f | model_steps | 100 fC pushed into each floating plate | 1.323 pF |
| bottom_*_f, coupling_*_f | netlist | wiring of each bottom-plate node to fixed nets and to the other bottom plates, read from the extracted cdac | 976 fF between bottom plates |
| decoupling_f | model_reference | 100 fC drawn from the internal node with the array and its wire estimate | 9.18 pF |
| offset_v, decision_ns | model_comparator (benches/comparator.sp) | offset at -0.06 V common mode, decision on 1 LSB | 0.05 mV, 0.79 ns |
| noise_rms_v | model_noise (benches/comparator_noise.sp) | .noise estimate at -0.06 V common mode, an estimate and not a transient noise figure | 293 uV |
| cycle_ns, start_ns | model_loop (benches/loop.sp) | mean loop cycle, EN to the first CLKC edge | 5.61 ns, 0.11 ns |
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

`signoff sim signoff/meredecap.toml model --corner CORNER --samples 0` at each corner on 2026-12-24 (the four runs of `make sndr_vs_ro`, from 22:47 UTC), model with parameters from the extracted DAC and decoupling array and every other block a schematic. No mismatch samples were run, so sfdr_mismatch is unmeasured.

| Figure | Limit | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sndr_relaxed_db | at least 56 | 52.08 | 53.07 | 51.80 | 51.85 |
| sndr_fast_db | at least 57 | 57.13 | 58.25 | 56.14 | 55.61 |
| relaxed_gain_db | at least 3 (stretch) | 5.14 | 5.54 | 5.01 | 4.94 |
| sfdr_db | at least 66 (stretch, under mismatch) | 64.89 | 65.81 | 61.68 | 62.09 |
| sndr_no_wait_db | | 46.95 | 47.53 | 46.78 | 46.92 |
| model_cycle_ns | | 5.61 | 6.43 | 4.71 | 5.34 |
| model_noise_uv | | 293 | 204 | 283 | 420 |
| model_decoupling_pf | | 9.18 | 10.08 | 8.28 | 8.28 |
| model_plate_pf | | 1.323 | 1.435 | 1.209 | 1.210 |

The clean-clone CI run of 2026-12-24 from 23:57 UTC, after the logic moved its decisions onto the comparator rails and the model's logic delay to 0.25 ns, gave sndr_relaxed_db 52.11, 53.08, 51.78 and 51.85 dB, sndr_fast_db 57.14, 58.28, 56.13 and 55.62 dB, relaxed_gain_db 5.16, 5.49, 4.99 and 4.87 dB at tt, ss_cold, ff_cold and ff_hot, and sfdr_db from 62.18 to 65.27 dB over the 8 mismatch samples of sfdr_mismatch at tt (stretch, 66 dB).

No conversion was cut at the rising CLK edge. One corner takes 200 to 210 s on one thread (ngspice about 150 s, of which the comparator offset and noise decks take 80 to 90 s, and three model records of about 20 s each when the machine is idle, up to 60 s under load).

sndr_relaxed misses 56 dB at every corner by 3 to 4 dB, and sndr_fast misses 57 dB at ff_cold and ff_hot. Almost all of the shortfall is the wiring between the bottom plates of the drawn DAC (see below). With that wiring set to zero, the tt parameters give 56.3 dB on the 64-sample relaxed record without noise, against 52.2 dB with it (Agreement with the transistors, below). A falling plate pulls every neighbour track on VREF down through that wiring, and the reference has to restore it. Shields between the bottom-plate tracks should be tied to VSS and not to VREF, because a VREF shield would draw the same charge.

Before the coupling was in the model, a short run of 8 mismatch samples at tt (`signoff sim` without `--samples 0`, so the samples ran in parallel) gave sfdr_db from 66.7 to 69.9 on the seven samples that finished. Those figures are superseded and are given only to show the spread.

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

## SNDR against Ro

`make sndr_vs_ro` runs the model bench at the four corners without mismatch samples, takes the parameters of the corner with the lowest sndr_relaxed_db (ff_cold, 51.80 dB) and sweeps Ro for both modes. It writes doc/sndr_vs_ro.csv and doc/sndr_vs_ro.png. matplotlib draws the figure, and the CI environment does not install it, so MODEL_PYTHON must name a Python that has it. The run of 2026-12-24 (23:05 UTC, model, ff_cold parameters, extracted DAC and decoupling array) gave:

| Ro (Ohm) | Fast, Nd 0 (dB) | Relaxed, Nc 4, Nd 12 (dB) |
|---|---|---|
| 250 | 56.14 | 55.85 |
| 500 | 54.92 | 54.84 |
| 1000 | 49.15 | 53.60 |
| 2000 | 46.78 | 51.80 |
| 4000 | 46.31 | 50.24 |
| 8000 | 44.48 | 47.80 |

Relaxed mode stays ahead of Nd 0 from 1 kOhm up, by 4.4 to 5 dB, and the two meet at 250 to 500 Ohm, where the wait buys nothing.

![SNDR against Ro](sndr_vs_ro.png)

## Planted fault

tests/faults/missing_unit_128.patch leaves one unit of the 128-LSB group (bit 8) out on TOPP. The layout script draws its slot in the last outer row of the P side as a spare, and the schematic drops the same unit, so LVS still matches. The extracted step ratio of bit 8 on P falls from 0.2157 to 0.2050.

| Figure | tt, clean | tt, fault | ff_cold, clean | ff_cold, fault |
|---|---|---|---|---|
| sndr_relaxed_db | 52.08 | 39.22 | 51.80 | 39.42 |
| sndr_fast_db | 57.13 | 39.28 | 56.14 | 39.48 |
| relaxed_gain_db | 5.14 | 0.41 | 5.01 | 0.28 |
| sfdr_db | 64.89 | 43.16 | 61.68 | 43.20 |

The fault runs are `signoff sim` of the model bench with `--samples 0` in a patched copy of the tree, after `make -f layout/layout.mk layout` (2026-12-24, 23:06 UTC). ss_cold and ff_hot were not run with the fault. The 8-LSB step error lies beyond the 7.5-LSB redundancy and costs about 13 dB in every mode, so the fault fails sndr_relaxed with a wide margin. The fault's entry in the configuration names sndr_fast, because a fault must turn a corner of a row from pass to fail. sndr_relaxed already fails at every corner without the fault, and relaxed_gain, which the fault takes from about 5 dB to 0.3 to 0.4 dB, is a stretch row that signoff does not judge (a first entry on it was refused in the clean-clone CI run of 2026-12-25 from 00:37 UTC). sndr_fast passes at tt and ss_cold without the fault (57.14 and 58.28 dB) and falls to about 39 dB with it.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The model's SNDR stood 4.9 dB above the transistor record (56.3 against 51.4 dB at tt) | The bottom-plate tracks of the drawn DAC couple to each other (about 225 fF from bottom9_p alone), and a falling plate drags its neighbours on VREF down, which the reference then pays for. The step deck showed twice the charge-balance charge for bit 9 and 10 to 25 times for the LSB bits. | The model takes the wiring between bottom plates from the extracted netlist, and the gap fell to under 1 dB |
| The first estimate of the top-plate capacitance was twice too large | It came from the reference charge of the bit 9 step, which carries the coupled neighbours' charge too | The step deck pushes a known charge into each floating plate |
| comparator_noise failed in one of eight mismatch samples at tt | The transient copy's fixed 1.92 mV input lay on the other side of that sample's offset | Our copy drives 1 LSB beyond the sample's own offset |
| A 4096-sample record took 60 s once the coupling was in | Every state change summed all 123 coupled pairs | Pairs under 1 fF are dropped (7 fF of 980 fF), and the pairs are kept in a list |
| sndr_relaxed misses 56 dB | See Results | Open |
