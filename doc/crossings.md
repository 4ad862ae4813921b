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

Run with `make -f benches/crossings.mk crossings` on 2026-12-24 from 11:02 UTC, schematic, no mismatch. The comparator was the one in the tree at that time (reset hold, 3u/0.13u tail, the edits of that morning not yet committed), as were the attenuating DAC and the decoupling array without wire-load estimates on the DAC. Values that miss a limit are marked "miss".

| Figure | Limit | slow_cold | fast_hot_low | ff_wcs_cold | ff_wcs_hot | ss_bcs_cold |
|---|---|---|---|---|---|---|
| switch.settle_lsb | at most 0.25 | 0.0009 | 0.0043 | 0.0012 | 0.0048 | 0.0005 |
| switch.droop_lsb | at most 0.25 | 0.001 | 0.024 | 0.012 | 0.346 miss | 0.001 |
| switch.thd_db | below -70 | -57.5 miss | -62.4 miss | -65.0 miss | -68.0 miss | -56.3 miss |
| switch.vmax_v | at most 1.5 | 1.406 | 1.323 | 1.453 | 1.449 | 1.380 |
| switch.vgate_sub_v | stated exception | 2.121 | 2.100 | 2.230 | 2.227 | 2.110 |
| switch.lag_ns | | 0.92 | 0.81 | 0.72 | 0.84 | 0.80 |
| dac_settling.settle_ns | about 1.7 | 0.85 | 0.30 | 0.51 | 0.51 | 0.73 |
| dac_settling.droop_mv | | 23.9 | 23.1 | 23.9 | 23.9 | 23.2 |
| comparator.offset_mv | | 0.030 | 0.027 | 0.029 | 0.020 | 0.038 |
| comparator.offset_low_cm_mv | | 0.026 | 0.047 | 0.030 | 0.036 | 0.034 |
| comparator.offset_drift_mv | at most 4 | 0.004 | 0.020 | 0.001 | 0.016 | 0.004 |
| comparator.decision_ns | 0.8 at tt only | 1.423 | 0.726 | 0.549 | 0.595 | 1.430 |
| comparator.kickback_lsb | at most 0.25 | 0.031 | 0.032 | 0.030 | 0.026 | 0.038 |
| comparator_noise.noise_uv | at most 500 | 391 | 684 miss | 494 | 719 miss | 391 |
| comparator_noise.noise_low_cm_uv | | 391 | 684 | 494 | 719 | 391 |
| comparator_noise.noise_high_cm_uv | | 165 | 334 | 232 | 346 | 165 |
| loop.cycle_ns | at least 4.5 | 6.42 | 5.46 | 5.66 | 6.44 | 5.58 |
| loop.cycle_max_ns | at most 6.6 | 6.43 | 5.48 | 5.68 | 6.46 | 5.58 |
| loop.loop_power_uw | | 25.8 | 29.7 | 37.4 | 40.5 | 25.3 |
| loop.comparator_power_uw | | 34.2 | 46.4 | 57.7 | 64.3 | 33.8 |
| capacitance.dac_pf | at least 1.0 | 1.286 | 1.059 | 1.286 | 1.287 | 1.059 |
| capacitance.decap_ratio | at most 8 | 7.731 | 7.691 | 7.731 | 7.731 | 7.691 |

## What the crossings found

The loop holds both rows at every crossing. Its widest crossing is ff transistors with wcs passives at 95 C (6.46 ns), about as long as ss_cold. doc/loop_notes.md has the design that made this possible.

The switch's droop at ff_wcs_hot (0.346 LSB) misses its limit. The top plates sit lower there than the droop case aims for, and the leakage of the wider output half grows steeply with that. The distortion misses at every crossing, as at every corner, because of the attenuating units' input path in the DAC (doc/switch_dac_notes.md).

The comparator noise misses 500 uV at the two hot crossings (684 and 719 uV at the low common-mode end). Its estimate was being reworked in the tree during the run, so these figures come from that work in progress. The comparator and its noise bench are listed here and not mended in these notes.

Nothing else missed. The dac_settling and capacitance benches hold at every crossing.
