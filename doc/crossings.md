# Crossings

The four signoff corners pair slow transistors with slow passives and fast with fast. The specification's ranges also allow the crossings below, and we ran each block's shortest bench once at each of them. The crossings are corners of benches/crossings.toml, which has the same kit, [library], options and benches as signoff/meredecap.toml, and `make crossings` (benches/crossings.mk) runs every bench at every crossing through `signoff sim benches/crossings.toml BENCH --corner CROSSING`. CI does not run it.

| Crossing | Transistors | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 95 C | bcs |
| ff_wcs_cold | ff | 1.26 V | -40 C | wcs |
| ff_wcs_hot | ff | 1.26 V | 95 C | wcs |
| ss_bcs_cold | ss | 1.14 V | -40 C | bcs |

slow_cold is the same as ss_cold and is kept so that the run is complete by itself.

## Results

Run with `make -j6 crossings` on 2026-12-24 in two parts of the same tree: the comparator, comparator_noise and loop benches from 19:00 UTC (`CROSSINGS_BENCHES="comparator comparator_noise loop"`, blocks not changed since), and the switch, dac_settling, dac_steps and capacitance benches from 20:43 UTC on the DAC as committed with these notes. The DAC and the decoupling array are extracted from the drawn layout, as in signoff/meredecap.toml; every other block is a schematic, without mismatch. Values that miss a limit are marked "miss".

The comparator rows were run again on 2026-12-25 from 19:40 UTC (`make -j3 crossings CROSSINGS_BENCHES="loop comparator"`) with the comparator bench's two-stage offset search (comparator notes), and the loop rows from 20:07 UTC (`CROSSINGS_BENCHES=loop`) with SLOW on its rhigh segment (loop notes, Slow cycles). The offsets moved by up to 0.06 mV, within the search's 0.1 mV steps. The switch, dac_settling and dac_steps rows below were run again on 2026-12-25 (`make -j2 crossings CROSSINGS_BENCHES=switch` and `make -j5 crossings CROSSINGS_BENCHES="dac_settling dac_steps"`), with the comparator itself on the plates, the wider join and the attenuating input gates on the switches' boosted gates (switch and DAC notes, Switch distortion on the drawn DAC). The earlier run, with a PMOS stand-in of the comparator's input pair, read -39.5 to -55.0 dBc of distortion and up to 0.119 LSB of droop.

| Figure | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ff_wcs_hot | ss_bcs_cold |
|---|---|---|---|---|---|---|
| switch.settle_lsb | at most 0.25 | 0.032 | 0.012 | 0.002 | 0.011 | 0.016 |
| switch.droop_lsb | at most 0.25 | 0.000 | 0.096 | 0.040 | 0.134 | 0.003 |
| switch.thd_db | below -70 | -80.7 | -84.7 | -89.2 | -84.8 | -82.3 |
| switch.vmax_v | at most 1.5 | 1.452 | 1.334 | 1.480 | 1.470 | 1.433 |
| switch.vgate_sub_v | stated exception | 2.060 | 2.026 | 2.175 | 2.162 | 2.041 |
| switch.lag_ns |  | 0.97 | 0.83 | 0.72 | 0.83 | 0.86 |
| dac_settling.settle_ns | about 1.7 | 1.67 | 0.84 | 1.05 | 0.99 | 1.54 |
| dac_settling.droop_mv |  | 14.6 | 13.8 | 14.7 | 14.7 | 13.6 |
| dac_steps.dac_step_error_lsb | at most 0.25 | 0.167 | 0.150 | 0.167 | 0.180 | 0.158 |
| comparator.offset_mv |  | 0.034 | 0.062 | 0.064 | 0.059 | 0.042 |
| comparator.offset_low_cm_mv |  | 0.079 | 0.026 | 0.087 | 0.002 | 0.097 |
| comparator.offset_drift_mv | at most 4 | 0.045 | 0.036 | 0.023 | 0.056 | 0.055 |
| comparator.decision_ns | 0.8 at tt only | 1.450 | 0.656 | 0.517 | 0.548 | 1.402 |
| comparator.kickback_lsb | at most 0.25 | 0.013 | 0.010 | 0.010 | 0.008 | 0.015 |
| comparator_noise.noise_uv | at most 500 | 203 | 405 | 268 | 397 | 216 |
| comparator_noise.noise_high_cm_uv |  | 101 | 213 | 140 | 212 | 105 |
| loop.cycle_ns | at least 4.5 | 6.45 | 5.41 | 5.61 | 6.38 | 5.57 |
| loop.cycle_max_ns | at most 6.6 | 6.46 | 5.42 | 5.64 | 6.40 | 5.58 |
| loop.loop_power_uw |  | 25.8 | 29.6 | 37.3 | 40.3 | 25.3 |
| loop.comparator_power_uw |  | 43.2 | 58.7 | 72.3 | 81.6 | 42.2 |
| loop.slow_cycle_ns |  | 7.36 | 5.85 | 6.65 | 7.19 | 6.09 |
| capacitance.dac_pf | at least 1.0 | 1.384 | 1.154 | 1.384 | 1.384 | 1.154 |
| capacitance.decap_ratio | at most 8 | 7.219 | 7.097 | 7.218 | 7.219 | 7.097 |

## What the crossings found

The loop holds both rows at every crossing, from 5.41 to 6.46 ns, and SLOW adds 0.44 to 1.04 ns (the most at ff_wcs_cold). Its widest crossing is slow_cold, as at the corners. doc/loop_notes.md has the design.

The comparator noise is under 500 uV at every crossing (405 uV at fast_hot_low, the worst), and so is the offset drift. The decision time at the slow crossings (1.45 ns) is the same as at ss_cold, where the plan sets no row.

The DAC steps hold at every crossing (at most 0.180 LSB, ff_wcs_hot), and so do the capacitance rows and the switch's settling, droop and device voltages.

The switch's distortion is below -80 dBc at every crossing, -80.7 dBc at slow_cold the worst, and its droop is 0.134 LSB at most (ff_wcs_hot). In the first run of the crossings it missed -70 dBc at every one, with a stand-in of the comparator's input on the plates, a slower join and CMOS input gates on the attenuating plates (switch and DAC notes).

dac_settling takes 1.54 to 1.67 ns at the two slow crossings, inside the plan's budget of about 1.7 ns, and 0.8 to 1.1 ns elsewhere. In the first run of the crossings it took 3.4 to 3.5 ns there, while the join of the attenuating plates, then driven through four 1.2 um PMOS in series, was still settling when DP9 stepped 5 ns after the sampling edge. The join has since been widened (switch and DAC notes). The reference droop after the step now reads about 14 mV against about 30 mV in that first run. That is about the factor of two by which the bit-9 step's charge fell when the bottom-plate tracks went under ground (converter notes, Where the residual comes from), but the droop itself was not examined further.
