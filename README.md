# meredecap

meredecap is a 10-bit, 5 MS/s asynchronous SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It takes its 1.0 V reference from a weak shared buffer through one pin and holds it inside the macro with a small MIM decoupling array (at most 8 times the DAC capacitance per side). In one chosen bit-cycle (NC) the converter waits ND extra loop cycles so that the decoupling array can recover through the reference's source resistance, and an 8-LSB redundant capacitor absorbs the droop that is left. The aim is 56 dB SNDR with the reference behind 2 kOhm.

The analog blocks are transistors, and the DAC array with its drivers and the decoupling array are drawn (layout/). The converter runs whole in ngspice with the SAR logic in d_cosim at every corner, on the extracted DAC and decoupling array, and meets its code-error rows there and under mismatch. The real-number model, the logic's bench, reset test and flow are not written, and several figures are open (listed in signoff/pending).

## Block diagram

```
            CLK                       VREF (behind Ro)
             |                          |
   INP --[bootstrap_switch]--+     [decap 9 pF]
             |               |          |
   INN --[bootstrap_switch]--+--TOPP/TOPN--[cdac: 65 units a side, bridge LSB array,
                             |                     redundant unit, inverter drivers]
                             |                          ^ DP[9:0], DN[9:0]
                        [comparator]                    |
                          OUTP/OUTN --> [async_loop] --CMPRDY--> [sar_logic] --> DOUT[9:0], DONE
                             ^               |                     ^    |
                             +----CLKC-------+                 NC, ND   EN
```

The analog top is circuits/meredecap_core.sp. The logic (rtl/sar_logic.sv) is synthesised onto sg13g2_stdcell and runs inside ngspice through d_cosim with Icarus.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VREF | analog in | 1.0 V reference, source resistance 250 Ohm (fast mode) to 2 kOhm (relaxed mode) |
| INP, INN | analog in | 2 Vpp differential, common mode 0.50 V +- 0.05 V |
| CLK | in | 5 MHz, high 30 ns (track), the falling edge samples |
| RST_N | in | asynchronous reset, low active |
| NC[2:0] | in | bit-cycle of the wait, 1 to 6 |
| ND[3:0] | in | extra loop cycles, 0 to 15 |
| DOUT[9:0] | out | offset-binary code, valid from DONE to the next DONE |
| DONE | out | one pulse per conversion |

Fast mode is ND = 0. Relaxed mode is NC = 4, ND = 12.

## Results

The figures below come from one `signoff run signoff/meredecap.toml` on 2026-12-24 from 20:09 UTC in the working tree, with the DAC and the decoupling array extracted from the drawn layout (capacitance only, "extracted") and every other block a schematic with its estimated wire loads. Rows on comparator, loop and switch benches alone are schematic. The model is not written, so no figure comes from it yet. Rows marked open are on the pending list.

| Figure | Limit | tt | ss_cold | ff_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|---|
| Code error, 32 conversions, relaxed, 2 kOhm (LSB) | at most 3 | 2 | 2 | 3 | 2 | extracted, conversions |
| Code error under mismatch, 4 samples at tt (LSB) | at most 3 | 2 to 3 | | | | extracted, conversions |
| Full scale from the fitted gain (Vpp) | at least 2 | 2.036 | 2.065 | 2.002 | 2.003 | extracted, conversions |
| Code error against 2 Vpp, no gain fit (LSB) | at most 3 | 10 | 16 | 3 | 3 | extracted, conversions, open |
| Decision margin (ns) | at least 10 | 50.4 | 42.0 | 67.8 | 53.0 | extracted, conversions |
| Decision margin, Nc 4 with Nd 15 (ns) | at least 0 | 33.6 | 24.0 | 53.6 | 36.6 | extracted, longest_wait |
| Power (uW) | at most 200 | 191.2 | | | | extracted, conversions (core 118.2, reference 11.8, logic 61.2) |
| Record code error, 64 samples (LSB) | at most 3 | 3 | | | | extracted, record |
| Record SNDR, comparator noise off (dB) | no row of its own | 51.41 | | | | extracted, record |
| Start-up code error (LSB) | at most 3 | 1 | 1 | 1 | 1 | extracted, startup |
| DAC step error, stiff reference (LSB) | at most 0.25 | 0.127 | 0.117 | 0.140 | 0.131 | extracted, dac_steps |
| DAC capacitance per side (pF) | at least 1.0 | 1.269 | 1.384 | 1.154 | 1.154 | extracted, capacitance |
| Decoupling over DAC capacitance | at most 8 | 7.16 | 7.22 | 7.10 | 7.10 | extracted, capacitance |
| Comparator noise, .noise estimate (uV rms) | at most 500 | 293 | 203 | 283 | 420 | schematic, comparator_noise |
| Comparator decision, 1 LSB (ns) | at most 0.8 | 0.787 | | | | schematic, comparator |
| Comparator kickback (LSB) | at most 0.25 | 0.012 | 0.013 | 0.012 | 0.010 | schematic, comparator |
| Loop cycle, mean (ns) | at least 4.5 | 5.61 | 6.43 | 4.70 | 5.34 | schematic, loop |
| Loop cycle, longest (ns) | at most 6.6 | 5.62 | 6.44 | 4.72 | 5.35 | schematic, loop |
| Switch settling (LSB) | at most 0.25 | 0.002 | 0.001 | 0.002 | 0.007 | extracted DAC as load, switch |
| Switch hold droop (LSB) | at most 0.25 | 0.004 | 0.002 | 0.001 | 0.005 | extracted DAC as load, switch |
| Switch distortion, 500 kHz (dBc) | below -70 | -51.4 | -39.5 | -48.6 | -53.8 | extracted DAC as load, switch, open |
| Largest device voltage (V) | at most 1.5 | 1.41 | 1.41 | 1.45 | 1.45 | extracted DAC as load, switch |

The same run's 30 comparator mismatch samples at tt (schematic) give an offset sigma of 1.14 mV at 0.55 V and 2.17 mV at -0.06 V (both open, 0.5 mV budget) and a worst drift of 2.76 mV (met). The offset stays in every code error, untrimmed. The run's planted fault (the bridge drawn as one unit) was caught by dac_step_error. The drawn DAC and decoupling array pass `signoff run signoff/cdac.toml` and `signoff run signoff/decap.toml` (DRC, LVS, extraction and their rows at tt, ss_cold and ff_hot, see doc/layout_notes.md).

The switch bench reads the held voltage 10 ns after the sampling edge, after the joined bottom plates of the attenuating bits have moved, and the plates' nonlinear capacitance bends that voltage. The conversion depends on the sampled charge instead, and the record's codes at tt show a third harmonic of -80.8 dBc (doc/converter_notes.md, Input range). The record's SNDR is 51.41 dB at tt and 50.81 dB at ff_cold (`signoff sim signoff/meredecap.toml record --corner ff_cold`, outside CI), below the 56 dB of the specification; the model's rows are to judge it, and the cause is open (doc/design_review.rst, R7). The crossings are in doc/crossings.md, the comparator in doc/comparator_notes.md, the loop in doc/loop_notes.md.

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenSTA (`sta`), Python 3 with numpy, scipy and the klayout module (pytest for the tests), KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run signoff/meredecap.toml` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the logic and converts the 64-sample record at tt, then prints the code error, the SNDR and the codes |
| `make test` | builds the logic and the layout, runs pytest, then `signoff run` on signoff/meredecap.toml, signoff/cdac.toml and signoff/decap.toml |
| `make logic_smoke` | a short d_cosim run of the logic alone |
| `make layout` | draws build/layout/cdac.gds and build/layout/decap.gds |
| `make kit_rules` | the project's own LU.b and wide-metal spacing checks on the drawn GDS |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `signoff sim signoff/meredecap.toml BENCH --corner tt` | one bench at one corner while designing |

.ci/run installs what the tests use and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, the converter's stimulus and the d_cosim wrapper |
| rtl/ | the SAR logic and its make targets |
| scripts/ | measurement code and the record bench (Python) |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/ |
| layout/ | the klayout.db script that draws the DAC and the decoupling array |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design notes, failures met and the design review table |
