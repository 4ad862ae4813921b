# meredecap datasheet

meredecap is a 10-bit, 5 MS/s asynchronous SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It samples a 2 Vpp differential input on the top plates of a differential capacitor DAC and converts it with downward monotonic switching against a 1.0 V reference that enters through one pin. A MIM decoupling array of about 7.2 times the DAC capacitance holds the reference inside the macro. In one bit-cycle (NC) the conversion waits ND extra loop cycles, so that the array can recover through the reference's source resistance, and an 8-LSB redundant unit absorbs the droop that is left.

Every figure below names its source: the real-number model (model), the whole converter on transistors with the DAC and decoupling array extracted from the drawn layout and the other blocks as schematics with estimated wire loads (extracted), or a block's schematic alone (schematic). Each section names the run that made its figures, and a row that misses its limit is marked open.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VREF | analog in | 1.0 V reference, source resistance 250 Ohm (fast mode) to 2 kOhm (relaxed mode) |
| INP, INN | analog in | 2 Vpp differential, common mode 0.50 V +- 0.05 V, each pin within -0.05 to 1.05 V |
| CLK | in | 5 MHz, high for 30 ns (track), the falling edge samples |
| RST_N | in | asynchronous reset, low active, must be low once before the first conversion |
| NC[2:0] | in | bit-cycle of the wait, 1 to 6 |
| ND[3:0] | in | extra loop cycles of the wait, 0 to 15 |
| DOUT[9:0] | out | offset-binary code, valid from DONE until the next DONE |
| DONE | out | one pulse per conversion, high from the end of the conversion to the next falling CLK edge |

## Modes

| Mode | NC | ND | Reference source | Use |
|---|---|---|---|---|
| Fast | any | 0 | up to 250 Ohm | a stiff reference, shortest conversion |
| Relaxed | 4 | 12 | up to 2 kOhm | a weak shared reference buffer |

NC and ND are registered at the falling CLK edge and held for the whole conversion, so a change on the pins takes effect at the next sample. ND = 0, or NC outside 1 to 6, turns the wait off. For ND of 1 to 12 every loop cycle from bit-cycle NC to the end of the conversion is about 0.9 ns longer at ss_cold (0.7 ns at tt), which gives the reference more time to recover; waits of 13 to 15 cycles run at the plain cycle. NC = 4 with ND = 15 is the longest wait the pins allow, and it still ends before the rising CLK edge at every corner (see Timing).

## Timing

| Figure | Value | Source |
|---|---|---|
| Sample rate | 5 MS/s, one conversion per CLK period | |
| Track time | 30 ns (CLK high) | |
| Decisions per conversion | 11, plus ND in bit-cycle NC | |
| Loop cycle, mean | 4.70 (ff_cold) to 6.45 ns (ss_cold) | schematic, loop bench |
| Loop cycle, longest | 6.46 ns (ss_cold) | schematic, loop bench |
| Loop cycle with SLOW (ND 1 to 12, from bit-cycle NC on) | 5.30 (ff_cold) to 7.36 ns (ss_cold) | schematic, loop bench |
| Comparator decision, 1 LSB at tt | 0.787 ns | schematic, comparator bench |
| Margin from the 11th decision to the rising CLK edge, relaxed | 23.3 ns (ss_cold) to 55.6 ns (ff_cold) | extracted, conversions bench |
| Same margin, NC 4 with ND 15 | 23.1 ns (ss_cold) to 53.5 ns (ff_cold) | extracted, longest_wait bench |

The timing figures come from the clean-clone CI run of 2026-12-25 from 21:31 UTC. At the crossing of ff transistors with wcs passives at 95 C, outside CI, NC 4 with ND 15 ends 10.2 ns before the rising CLK edge (loop notes, Slow cycles).

A conversion still running at the rising CLK edge (a comparator that does not decide) is ended there, DONE still comes, and the undecided bits are filled to half an LSB above the middle of the range they leave.

## Performance

Every figure in this section comes from the clean-clone CI run of 2026-12-25 from 21:31 UTC (.ci/run on commit 6572eed, whose `signoff run signoff/meredecap.toml` ran every bench at every corner). In it the DAC and the decoupling array are extracted from the drawn layout, the switches, comparator and loop are schematics with estimated wire loads, and the model takes its parameters from block runs of the same netlists at the same corner.

| Figure | Limit | tt | ss_cold | ff_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|---|
| SNDR, relaxed (Nc 4, Nd 12), Ro 2 kOhm, 499 kHz, -1 dBFS (dB) | at least 56 | 56.80 | 56.36 | 56.74 | 56.51 | model |
| SNDR, fast (Nd 0), Ro 250 Ohm (dB) | at least 57 | 58.87 | 58.91 | 59.15 | 58.05 | model |
| SNDR, relaxed, 8 mismatch samples at tt (dB) | | 53.40 to 57.73 | | | | model |
| Relaxed over Nd 0, both at 2 kOhm (dB) | at least 3 (stretch) | 12.20 | 10.78 | 11.67 | 11.59 | model |
| SFDR, relaxed, 2 kOhm, no mismatch (dB) | | 71.60 | 69.87 | 71.16 | 71.90 | model |
| SFDR, relaxed, 2 kOhm, 8 mismatch samples at tt (dB) | at least 66 (stretch) | 66.42 to 74.59 | | | | model |
| Record SNDR, 64 samples, comparator noise off (dB) | at least 56 (stretch) | 57.79 | 57.45 | | | extracted, record |
| Model on the same 64 samples (dB) | | 57.52 | 57.19 | | | model, record |
| Model against the record (dB) | at most 2 | 0.27 | 0.26 | | | record |
| Record code error, gain fitted (LSB) | at most 3 (tt) | 2 | 2 | | | extracted, record |
| Code error, 32 conversions, relaxed, 2 kOhm, gain fitted (LSB) | at most 3 | 1 | 1 | 1 | 2 | extracted, conversions |
| Code error under mismatch, 4 samples at tt, gain fitted (LSB) | at most 3 | 1 to 2 | | | | extracted, conversions |
| Full scale from the fitted gain (Vpp) | at least 2 | 2.052 | 2.077 | 2.019 | 2.017 | extracted, conversions |
| Code error against 2 Vpp, no gain fitted (LSB) | at most 3 | 14 | 19 | 6 | 6 | extracted, conversions, open |
| Margin to the rising CLK edge (ns) | at least 10 | 36.6 | 23.3 | 55.6 | 43.5 | extracted, conversions |
| Start-up code error (LSB) | at most 3 | 0 | 0 | 1 | 1 | extracted, startup |
| DAC step error, stiff reference (LSB) | at most 0.25 | 0.144 | 0.167 | 0.158 | 0.150 | extracted, dac_steps |
| DAC capacitance per side (pF) | at least 1.0 | 1.270 | 1.385 | 1.154 | 1.155 | extracted, capacitance |
| Decoupling over DAC capacitance | at most 8 | 7.16 | 7.21 | 7.09 | 7.09 | extracted, capacitance |
| Comparator noise, .noise estimate (uV rms) | at most 500 | 293 | 203 | 283 | 420 | schematic, comparator_noise |
| Comparator decision, 1 LSB (ns) | at most 0.8 | 0.787 | | | | schematic, comparator |
| Comparator kickback, balanced DAC (LSB) | at most 0.25 | 0.012 | 0.013 | 0.012 | 0.010 | schematic, comparator |
| Switch settling (LSB) | at most 0.25 | 0.006 | 0.032 | 0.001 | 0.010 | extracted DAC as load, switch |
| Switch hold droop, comparator evaluating (LSB) | at most 0.25 | 0.019 | 0.000 | 0.038 | 0.106 | extracted DAC as load, switch |
| Switch distortion, held voltage (dBc) | below -70 | -86.7 | -80.7 | -88.3 | -84.8 | extracted DAC as load, switch |
| Largest device voltage (V) | at most 1.5 | 1.44 | 1.45 | 1.47 | 1.46 | extracted DAC as load, switch |
| Logic bench failures | 0 | 0 | | | | Icarus, logic |
| Outputs unknown after reset, netlist | 0 | 0 | | | | Icarus, logic |
| Routing violations of the logic | 0 | 0 | | | | OpenROAD, flow |
| Setup slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 0.084 | | | | OpenROAD, flow |
| Hold slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 0.152 | | | | OpenROAD, flow |

The flow rows are judged at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and are printed under tt. Both SNDR rows are met at every corner in the model, the relaxed row by 0.36 dB at ss_cold. The model now carries the sampling switches' measured transfer and the loop cycle at the plates' own common mode, and the logic's SLOW output lengthens the loop cycles from the wait on (model notes, The sampler in the model and The loop cycle in the model; loop notes, Slow cycles). Without SLOW the relaxed row read 55.83 dB at ss_cold in the model, and the record at ss_cold 55.31 dB on the transistors. The 64-sample record runs at tt and ss_cold in CI, and the model reads 0.27 and 0.26 dB below the transistors there. `make records` gave the same figures at tt and ss_cold and 59.36 against 58.19 dB at ff_cold and 58.71 against 58.46 dB at ff_hot (model notes, Agreement with the transistors). A 64-sample SNDR moves by up to about 1 dB with changes of the gain under 0.3 %, so it is printed as a stretch row. Under the eight mismatch samples at tt the model's relaxed SNDR spans 53.40 to 57.73 dB, and seven of the eight samples stay above 56 dB; sample 2, whose comparator noise estimate reads 913 uV, is the one below. The specification judges the row without mismatch.

The switch bench loads the plates with the comparator itself (in reset while they track and hold, evaluating through the droop case). The attenuating units' input gates sit on the switches' boosted gates, which took the distortion at ss_cold from -60.9 to -80.7 dBc (switch and DAC notes, Switch distortion on the drawn DAC).

The record's codes at tt give 2 LSB of code error against the source read at the CLK pin, most of it the lag of the input behind the source through the driver and the switch, which costs no SNDR.

## Offset

The offset is not trimmed. Without mismatch the converter's offset, fitted to the 32 conversions of the conversions bench, is -0.52 LSB at ss_cold, -0.53 LSB at tt, -0.65 LSB at ff_cold and -0.71 LSB at ff_hot (extracted, the clean-clone CI run of 2026-12-25 from 21:31 UTC). Over the four mismatch samples of the same bench at tt it is +0.70, 0.00, -1.00 and +0.93 LSB, which four samples only roughly define. The comparator alone, over 30 mismatch samples at tt (schematic, same run), has an offset sigma of 1.16 mV at 0.55 V common mode and 2.17 mV at -0.06 V, where decisions 7 to 11 are taken, which is 0.6 and 1.1 LSB.

## Power

Power at tt, relaxed mode, 5 MS/s, from the conversions bench of the same CI run (extracted DAC and decoupling array, other blocks schematic). The logic's share is computed by OpenSTA with the typical Liberty on the routed netlist with its parasitics, which the bench's post script takes through the OpenROAD flow in its own run folder, with the switching activity of the same run and the output loads of the flow's constraints.

| Part | Power (uW) | Source |
|---|---|---|
| VDD, analog core | 116.7 | extracted, conversions |
| VREF | 12.3 | extracted, conversions |
| Logic | 61.6 | routed netlist with parasitics, conversions |
| Total | 190.7 (limit 200) | |

These are from the clean-clone CI run of 2026-12-25 from 21:31 UTC. SLOW left the total as it was (190.65 uW in both this run and the one of 16:26 UTC).

Within the core, the loop bench puts the comparator at about 57.9 uW and the loop at 30.5 uW for 23 decisions a conversion at tt (schematic, comparator notes). The remainder, about 28 uW, is the DAC drivers and the sampling switches. The core drew 119.4 uW in the clean-clone CI run of 2026-12-25 from 08:52 UTC, before the attenuating input gates moved onto the boosted gates; where the 2.7 uW went was not run down. The row is judged at tt, and the bench times the logic at tt only. At the other corners the core draws 100.1 uW (ss_cold), 136.8 uW (ff_cold) and 147.1 uW (ff_hot), and VREF 12.5, 12.0 and 12.0 uW (the clean-clone CI run of 2026-12-25 from 21:31 UTC); with the logic's 61.4 to 61.9 uW at the typical Liberty (clean-clone CI run of 2026-12-25 from 15:24 UTC, which still timed it everywhere) the totals were then 174.7, 210.3 and 220.6 uW. Over the four mismatch samples at tt the total is 188.9 to 189.9 uW. Before the logic's power trim the routed logic read 75.6 uW on the relaxed synthetic stimulus and would have put the total at about 207 uW; the trim (rail half gates, set latches for the DAC bits, the wait gate closed at ND) is in the flow notes (Power from the routed netlist).

## Area

| Part | Size (um) | Area (um2) | Source |
|---|---|---|---|
| DAC array with its drivers (cdac) | 252.62 x 79.20 | 20008 | drawn |
| Decoupling array (decap) | 139.70 x 54.20 | 7572 | drawn |
| Logic, routed die with the margin for its power rings | | 21652 | OpenROAD flow |
| Logic, standard cells alone (382 cells) | | 5245 | OpenROAD flow |
| Sampling switches, comparator, loop | | not drawn | |

The drawn blocks and the routed logic (clean-clone CI run of 2026-12-25 from 21:31 UTC) add up to about 49200 um2 (0.049 mm2) before the switches, comparator, loop and the top-level wiring, which are not drawn, against the 0.015 mm2 that the architecture aimed at. The area is therefore an open item.

## Device voltages

No sg13_lv device sees more than 1.5 V between two terminals (1.47 V at most, ff_cold, extracted DAC as the switch's load), except the gate of the sampling switches' main devices and of the DAC's attenuating input gates against the substrate while the channel is inverted, which reaches about 2.2 V at the fast corners. The boosted nodes of the switch's helper devices sit in isolated p-wells tied to their sources.

## Plots

![SNDR against Ro](sndr_vs_ro.png)

SNDR against the reference's source resistance for both modes, from the model with the parameters extracted at ss_cold, the worst corner for the relaxed row (`make sndr_vs_ro`, doc/sndr_vs_ro.csv, 2026-12-25 from 20:18 UTC). Relaxed mode keeps 10.8 dB over Nd 0 at 2 kOhm and holds 56 dB up to 2 kOhm. Nd 0 needs about 250 Ohm.

![Model spectrum](model_spectrum.png)

Spectrum of the model's relaxed record at ss_cold, 4096 samples, 409 cycles, no window (`make model_spectrum SPECTRUM_CORNER=ss_cold`, from the ss_cold run of `make sndr_vs_ro`'s model bench, 2026-12-25 from 20:18 UTC).

![Drawn core](core.png)

The drawn DAC array with its drivers and the decoupling array (`make layout`, layout/core_png.py, redrawn on 2026-12-25 with the attenuating input gates on the boosted gates).

## Open items

The rows and parts still open are listed in signoff/pending with their best figures. In short: the full-scale error against 2 Vpp (a fixed attenuation against a 3 % corner spread of the top-plate parasitics; three attempts in the converter notes, the best 3 to 8 LSB and not kept), the comparator's offset sigma at both common-mode ends (1.16 and 2.17 mV against 0.5 mV), and the area.

## Choosing Nc and Nd

`make nc_nd_search` searches the model for the Nc and Nd with the best SNDR at each Ro, among the settings that end every conversion before the rising CLK edge at ss_cold (scripts/model_search.py, doc/nc_nd_search.csv, 2026-12-25 from 20:35 UTC, parameters of the `make sndr_vs_ro` run above). Every setting of the pins ends in time at ss_cold. The settings are scored on 1024 samples at ss_cold, the worst corner, and the best one is converted again on 4096 samples:

| Ro (Ohm) | Best Nc, Nd | Best (dB) | Relaxed, Nc 4, Nd 12 (dB) | Nd 0 (dB) |
|---|---|---|---|---|
| 250 | 5, 7 | 58.87 | 58.81 | 58.91 |
| 500 | 4, 7 | 58.77 | 58.77 | 52.45 |
| 1000 | 4, 8 | 58.04 | 58.07 | 46.62 |
| 2000 | 4, 12 | 56.35 | 56.35 | 45.56 |
| 4000 | 4, 13 | 52.73 | 51.65 | 45.11 |
| 8000 | 4, 13 | 48.44 | 46.53 | 44.94 |

Nc 4 wins from 500 Ohm up, and relaxed mode is the best setting at 2 kOhm. Above that, Nd 13 is best, one cycle past the range where SLOW lengthens the cycles. At 250 Ohm the reference recovers within a loop cycle, so every setting gives about the same codes, and the listed choice means nothing; at 1 kOhm the pick from 1024 samples scores a little below relaxed mode on 4096, which is the short record's scatter.
