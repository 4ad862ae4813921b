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

The switch rows below were made with a PMOS stand-in of the comparator's input pair on the plates and before the join of the attenuating plates was widened. Since 2026-12-25 the switch bench loads the plates with the comparator itself and the join settles faster at the slow corners (switch and DAC notes, Switch distortion on the drawn DAC); the crossings were not run again.

| Figure | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ff_wcs_hot | ss_bcs_cold |
|---|---|---|---|---|---|---|
| switch.settle_lsb | at most 0.25 | 0.0014 | 0.0061 | 0.0017 | 0.0065 | 0.0008 |
| switch.droop_lsb | at most 0.25 | 0.002 | 0.012 | 0.010 | 0.119 | 0.000 |
| switch.thd_db | below -70 | -39.5 miss | -51.0 miss | -49.7 miss | -55.0 miss | -40.0 miss |
| switch.vmax_v | at most 1.5 | 1.408 | 1.322 | 1.453 | 1.450 | 1.384 |
| switch.vgate_sub_v | stated exception | 2.122 | 2.099 | 2.227 | 2.226 | 2.111 |
| switch.lag_ns |  | 0.96 | 0.89 | 0.78 | 0.90 | 0.86 |
| dac_settling.settle_ns | about 1.7 | 3.44 | 0.76 | 0.96 | 0.60 | 3.52 |
| dac_settling.droop_mv |  | 29.6 | 31.9 | 30.7 | 30.5 | 30.6 |
| dac_steps.dac_step_error_lsb | at most 0.25 | 0.117 | 0.131 | 0.117 | 0.110 | 0.140 |
| comparator.offset_mv |  | 0.026 | 0.038 | 0.035 | 0.032 | 0.034 |
| comparator.offset_low_cm_mv |  | 0.042 | 0.072 | 0.046 | 0.057 | 0.053 |
| comparator.offset_drift_mv | at most 4 | 0.016 | 0.034 | 0.011 | 0.025 | 0.019 |
| comparator.decision_ns | 0.8 at tt only | 1.450 | 0.657 | 0.517 | 0.549 | 1.402 |
| comparator.kickback_lsb | at most 0.25 | 0.013 | 0.011 | 0.010 | 0.008 | 0.015 |
| comparator_noise.noise_uv | at most 500 | 203 | 405 | 268 | 397 | 216 |
| comparator_noise.noise_high_cm_uv |  | 101 | 213 | 140 | 212 | 105 |
| loop.cycle_ns | at least 4.5 | 6.43 | 5.40 | 5.63 | 6.40 | 5.54 |
| loop.cycle_max_ns | at most 6.6 | 6.44 | 5.42 | 5.66 | 6.42 | 5.55 |
| loop.loop_power_uw |  | 25.8 | 29.6 | 37.3 | 40.4 | 25.3 |
| loop.comparator_power_uw |  | 43.2 | 58.7 | 72.3 | 81.6 | 42.2 |
| capacitance.dac_pf | at least 1.0 | 1.384 | 1.154 | 1.384 | 1.384 | 1.154 |
| capacitance.decap_ratio | at most 8 | 7.219 | 7.097 | 7.218 | 7.219 | 7.097 |

## What the crossings found

The loop holds both rows at every crossing, from 5.40 to 6.44 ns. Its widest crossing is slow_cold, as at the corners. doc/loop_notes.md has the design.

The comparator noise is under 500 uV at every crossing (405 uV at fast_hot_low, the worst), and so is the offset drift. The decision time at the slow crossings (1.45 ns) is the same as at ss_cold, where the plan sets no row.

The DAC steps hold at every crossing (at most 0.140 LSB), and so do the capacitance rows and the switch's settling, droop and device voltages.

The switch's distortion misses -70 dBc at every crossing, as at every corner, and most at the slow ones (-39.5 dBc). The bench reads the held voltage 10 ns after the sampling edge, while the joined bottom plates of bits 7 and 6 move and, at the slow crossings, are still moving (doc/converter_notes.md, Input range). switch_distortion is on the pending list.

dac_settling takes 3.4 to 3.5 ns at the two slow crossings against about 1.7 ns in the plan's budget, and 0.6 to 1.0 ns elsewhere. The bench steps DP9 5 ns after the sampling edge. Its waveforms were not examined; the likely cause is the join of the attenuating plates, whose transmission gate sits near mid-supply where both halves are weak at ss transistors and 1.14 V, still settling then (before the join the same bench gave 0.85 ns at slow_cold). The converter took 2 LSB at ss_cold with it (conversions, `signoff run` of 2026-12-24 from 20:09 UTC), so the redundancy covers it, but the join is slower than the step it precedes. A wider join or one that closes earlier is the mend; it is not made yet, and this figure has no locked row.
