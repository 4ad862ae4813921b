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

NC and ND are registered at the falling CLK edge and held for the whole conversion, so a change on the pins takes effect at the next sample. ND = 0, or NC outside 1 to 6, turns the wait off. NC = 4 with ND = 15 is the longest wait the pins allow, and it still ends before the rising CLK edge at every corner (see Timing).

## Timing

| Figure | Value | Source |
|---|---|---|
| Sample rate | 5 MS/s, one conversion per CLK period | |
| Track time | 30 ns (CLK high) | |
| Decisions per conversion | 11, plus ND in bit-cycle NC | |
| Loop cycle, mean | 4.70 (ff_cold) to 6.43 ns (ss_cold) | schematic, loop bench |
| Loop cycle, longest | 6.44 ns (ss_cold) | schematic, loop bench |
| Comparator decision, 1 LSB at tt | 0.787 ns | schematic, comparator bench |
| Margin from the 11th decision to the rising CLK edge, relaxed | 42.0 ns (ss_cold) to 67.9 ns (ff_cold) | extracted, conversions bench |
| Same margin, NC 4 with ND 15 | 24.0 ns (ss_cold) to 53.6 ns (ff_cold) | extracted, longest_wait bench |

The timing figures come from the same CI run.

A conversion still running at the rising CLK edge (a comparator that does not decide) is ended there, DONE still comes, and the undecided bits are filled to half an LSB above the middle of the range they leave.

## Performance

Every figure in this section comes from the clean-clone CI run of 2026-12-24 from 23:57 UTC (.ci/run, whose `signoff run signoff/meredecap.toml` ran every bench at every corner). In it the DAC and the decoupling array are extracted from the drawn layout, the switches, comparator and loop are schematics with estimated wire loads, and the model takes its parameters from block runs of the same netlists at the same corner.

| Figure | Limit | tt | ss_cold | ff_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|---|
| SNDR, relaxed (Nc 4, Nd 12), Ro 2 kOhm, 499 kHz, -1 dBFS (dB) | at least 56 | 52.11 | 53.08 | 51.78 | 51.85 | model, open |
| SNDR, fast (Nd 0), Ro 250 Ohm (dB) | at least 57 | 57.14 | 58.28 | 56.13 | 55.62 | model, open at ff_cold and ff_hot |
| Relaxed over Nd 0, both at 2 kOhm (dB) | at least 3 (stretch) | 5.16 | 5.49 | 4.99 | 4.87 | model |
| SFDR, relaxed, 2 kOhm, no mismatch (dB) | | 65.02 | 65.73 | 61.72 | 61.88 | model |
| SFDR, relaxed, 2 kOhm, 8 mismatch samples at tt (dB) | at least 66 (stretch) | 62.18 to 65.27 | | | | model |
| Record SNDR, 64 samples, comparator noise off (dB) | | 51.41 | | | | extracted, record |
| Model on the same 64 samples (dB) | | 51.64 | | | | model, record |
| Model against the record (dB) | at most 2 | 0.23 | | | | record |
| Record code error (LSB) | at most 3 | 3 | | | | extracted, record |
| Code error, 32 conversions, relaxed, 2 kOhm (LSB) | at most 3 | 2 | 3 | 2 | 2 | extracted, conversions |
| Code error under mismatch, 4 samples at tt (LSB) | at most 3 | 2 to 3 | | | | extracted, conversions |
| Full scale from the fitted gain (Vpp) | at least 2 | 2.036 | 2.065 | 2.004 | 2.004 | extracted, conversions |
| Code error against 2 Vpp, no gain fitted (LSB) | at most 3 | 10 | 16 | 3 | 3 | extracted, conversions, open |
| Margin to the rising CLK edge (ns) | at least 10 | 50.5 | 42.0 | 67.9 | 53.0 | extracted, conversions |
| Start-up code error (LSB) | at most 3 | 1 | 1 | 1 | 1 | extracted, startup |
| DAC step error, stiff reference (LSB) | at most 0.25 | 0.127 | 0.117 | 0.140 | 0.131 | extracted, dac_steps |
| DAC capacitance per side (pF) | at least 1.0 | 1.269 | 1.384 | 1.154 | 1.154 | extracted, capacitance |
| Decoupling over DAC capacitance | at most 8 | 7.16 | 7.22 | 7.10 | 7.10 | extracted, capacitance |
| Comparator noise, .noise estimate (uV rms) | at most 500 | 293 | 203 | 283 | 420 | schematic, comparator_noise |
| Comparator decision, 1 LSB (ns) | at most 0.8 | 0.787 | | | | schematic, comparator |
| Comparator kickback, balanced DAC (LSB) | at most 0.25 | 0.012 | 0.013 | 0.012 | 0.010 | schematic, comparator |
| Switch settling (LSB) | at most 0.25 | 0.002 | 0.001 | 0.002 | 0.007 | extracted DAC as load, switch |
| Switch hold droop (LSB) | at most 0.25 | 0.004 | 0.002 | 0.001 | 0.005 | extracted DAC as load, switch |
| Switch distortion, held voltage (dBc) | below -70 | -51.4 | -39.5 | -48.6 | -53.8 | extracted DAC as load, switch, open |
| Largest device voltage (V) | at most 1.5 | 1.41 | 1.41 | 1.45 | 1.45 | extracted DAC as load, switch |
| Logic bench failures | 0 | 0 | | | | Icarus, logic |
| Outputs unknown after reset, netlist | 0 | 0 | | | | Icarus, logic |
| Routing violations of the logic | 0 | 0 | | | | OpenROAD, flow |
| Setup slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 0.113 | | | | OpenROAD, flow |
| Hold slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | 0.153 | | | | OpenROAD, flow |

The flow rows are judged at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and are printed under tt. The SNDR rows miss their limits, mostly because the DAC's steps draw about twice the charge that charge balance gives from the internal reference, through about 976 fF of coupling between the drawn DAC's bottom-plate tracks (model notes, Agreement with the transistors). The comparator's evaluation kick adds a code-dependent error at decisions 7 to 11 (converter notes, Where the residual comes from).

The record's codes at tt give 3 LSB of code error against the source read at the CLK pin, most of it the 1.5 ns that the input lags the source through the driver and the switch, which costs no SNDR.

## Offset

The offset is not trimmed. Without mismatch the converter's offset, fitted to the 32 conversions of the conversions bench, is -0.34 LSB at ss_cold and -0.55 to -0.57 LSB at the other corners (extracted, CI run of 2026-12-24 from 23:57 UTC). Over the four mismatch samples of the same bench at tt it is +1.15, -0.29, -1.13 and +0.30 LSB, a mean of 0.0 LSB and a sample sigma of 1.0 LSB, which four samples only roughly define. The comparator alone, over 30 mismatch samples at tt (schematic, same run), has an offset sigma of 1.14 mV at 0.55 V common mode and 2.17 mV at -0.06 V, where decisions 7 to 11 are taken, which is 0.6 and 1.1 LSB. Its drift between the two ends is at most 2.76 mV.

## Power

Power at tt, relaxed mode, 5 MS/s, from the conversions bench of the same CI run (extracted DAC and decoupling array, other blocks schematic). The logic's share is computed by OpenSTA with the typical Liberty on the synthesised netlist, with the switching activity of the same run.

| Part | Power (uW) | Source |
|---|---|---|
| VDD, analog core | 118.2 | extracted, conversions |
| VREF | 11.8 | extracted, conversions |
| Logic | 53.3 | synthesised netlist, conversions |
| Total | 183.2 (limit 200) | |

Within the core, the loop bench puts the comparator at about 57.9 uW and the loop at 30.5 uW for 23 decisions a conversion at tt (schematic, comparator notes). The remainder, about 30 uW, is the DAC drivers and the sampling switches. The total is 167.2 uW at ss_cold, 202.5 uW at ff_cold and 212.7 uW at ff_hot, and the row is judged at tt. The routed logic reads higher than the synthesised one (75.6 against 52.7 uW on the relaxed stimulus, scripts/logic_power.py with and without --routed), which would put the total at about 206 uW, so the routed figure is on the pending list.

## Area

| Part | Size (um) | Area (um2) | Source |
|---|---|---|---|
| DAC array with its drivers (cdac) | 244.46 x 79.70 | 19483 | drawn |
| Decoupling array (decap) | 139.70 x 54.20 | 7572 | drawn |
| Logic, routed die with the margin for its power rings | | 23174 | OpenROAD flow |
| Logic, standard cells alone (366 cells) | | 5501 | OpenROAD flow |
| Sampling switches, comparator, loop | | not drawn | |

The drawn blocks and the routed logic add up to about 50000 um2 (0.050 mm2) before the switches, comparator, loop and the top-level wiring, which are not drawn, against the 0.015 mm2 that the architecture aimed at. The area is therefore an open item.

## Device voltages

No sg13_lv device sees more than 1.5 V between two terminals (1.45 V at most, ff_cold, extracted DAC as the switch's load), except the gate of the sampling switches' main devices against the substrate while the channel is inverted, which reaches about 2.2 V at the fast corners. The boosted nodes of the switch's helper devices sit in isolated p-wells tied to their sources.

## Plots

![SNDR against Ro](sndr_vs_ro.png)

SNDR against the reference's source resistance for both modes, from the model with the parameters extracted at ff_cold, the worst corner for the relaxed row (`make sndr_vs_ro`, doc/sndr_vs_ro.csv, 2026-12-24). Relaxed mode keeps about 5 dB over Nd 0 at 2 kOhm, and both modes meet about 56 dB only with a stiff reference.

![Model spectrum](model_spectrum.png)

Spectrum of the model's relaxed record at ff_cold, 4096 samples, 409 cycles, no window (`make model_spectrum`, from the ff_cold run of `make sndr_vs_ro`'s model bench, 2026-12-24).

![Drawn core](core.png)

The drawn DAC array with its drivers and the decoupling array (`make layout`, layout/core_png.py).

## Open items

The rows and parts still open are listed in signoff/pending with their best figures. In short: the two SNDR rows (bottom-plate coupling of the drawn DAC and the comparator's evaluation kick), the setup slack of the logic (the OUTP race), the full-scale error against 2 Vpp (a fixed attenuation against a 3 % corner spread of the top-plate parasitics), the comparator's offset sigma at both common-mode ends (1.14 and 2.17 mV against 0.5 mV), the switch distortion row as its bench reads it, the area, and the routed logic's power.
