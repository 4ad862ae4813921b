# meredecap

meredecap is a 10-bit, 5 MS/s asynchronous SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It takes its 1.0 V reference from a weak shared buffer through one pin and holds it inside the macro with a small MIM decoupling array (at most 8 times the DAC capacitance per side). In one chosen bit-cycle (NC) the converter waits ND extra loop cycles so that the decoupling array can recover through the reference's source resistance, and an 8-LSB redundant capacitor absorbs the droop that is left. The aim is 56 dB SNDR with the reference behind 2 kOhm.

The analog blocks are transistors, and the DAC array with its drivers and the decoupling array are drawn (layout/). The converter runs whole in ngspice with the SAR logic in d_cosim at every corner, on the extracted DAC and decoupling array. The drawn DAC does not yet hold the schematic's accuracy, the real-number model is not written, and several figures are open (listed in signoff/pending).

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

The figures below come from one `signoff run signoff/meredecap.toml` on 2026-12-24 in a clean clone, with the DAC and the decoupling array extracted from the drawn layout (capacitance only) and every other block as a schematic with its estimated wire loads. The model is not written, so no figure comes from it yet. Rows marked open are on the pending list.

| Figure | Limit | tt | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Code error, 32 conversions, relaxed, 2 kOhm (LSB) | at most 3 | 5 | 4 | 6 | 6 | conversions, open |
| Code error under mismatch, 4 samples at tt (LSB) | at most 3 | 4 to 5 | | | | conversions, open |
| Full scale from the fitted gain (Vpp) | at least 2 | 1.900 | 1.919 | 1.869 | 1.866 | conversions, open |
| Code error against 2 Vpp, no gain fit (LSB) | at most 3 | 27 | 20 | 32 | 33 | conversions, open |
| Decision margin (ns) | at least 10 | 49.8 | 41.5 | 67.5 | 52.5 | conversions |
| Decision margin, Nc 4 with Nd 15 (ns) | at least 0 | 33.4 | 23.0 | 53.3 | 36.2 | longest_wait |
| Power (uW) | at most 200 | 177.3 | | | | conversions (core 105.8, reference 10.4, logic 61.2) |
| Record code error, 64 samples (LSB) | at most 3 | 13 | | | | record, open |
| Start-up code error (LSB) | at most 3 | 5 | 3 | 0 | 1 | startup, open at tt |
| DAC step error, stiff reference (LSB) | at most 0.25 | 1.27 | 1.19 | 1.35 | 1.33 | dac_steps, open |
| DAC capacitance per side (pF) | at least 1.0 | 1.252 | 1.365 | 1.138 | 1.138 | capacitance |
| Decoupling over DAC capacitance | at most 8 | 7.26 | 7.32 | 7.20 | 7.20 | capacitance |
| Comparator noise, .noise estimate (uV rms) | at most 500 | 523 | 391 | 494 | 719 | comparator_noise, open |
| Comparator decision, 1 LSB (ns) | at most 0.8 | 0.830 | | | | comparator, open |
| Comparator kickback (LSB) | at most 0.25 | 0.032 | 0.031 | 0.036 | 0.031 | comparator |
| Loop cycle, mean (ns) | at least 4.5 | 5.64 | 6.42 | 4.74 | 5.39 | loop |
| Loop cycle, longest (ns) | at most 6.6 | 5.66 | 6.43 | 4.75 | 5.41 | loop |
| Switch settling (LSB) | at most 0.25 | 0.003 | 0.002 | 0.003 | 0.008 | switch |
| Switch hold droop (LSB) | at most 0.25 | 0.008 | 0.006 | 0.021 | 0.310 | switch, open at ff_hot |
| Switch distortion, 500 kHz (dBc) | below -70 | -63.2 | -59.4 | -65.2 | -68.1 | switch, open |
| Switch tracking lag (ns) | | 0.86 | 1.00 | 0.70 | 0.81 | switch |
| Largest device voltage (V) | at most 1.5 | 1.41 | 1.40 | 1.45 | 1.45 | switch |

The same run's 30 comparator mismatch samples at tt give an offset sigma of 1.23 mV at 0.55 V and 2.62 mV at -0.06 V (both open, 0.5 mV budget) and a worst drift of 2.62 mV (met). The offset stays in every code error, untrimmed. The drawn DAC and decoupling array pass `signoff run signoff/cdac.toml` and `signoff run signoff/decap.toml` (DRC, LVS, extraction and their rows at tt, ss_cold and ff_hot, see doc/layout_notes.md).

On the schematic DAC before it was drawn, the same conversions bench gave a code error of 1 LSB and a full scale of 2.025 to 2.054 Vpp at tt, ss_cold and ff_hot (first-cut comparator, loop and switch, doc/converter_notes.md). The drawn array adds about 80 fF of wiring to each top plate and couples its bottom-plate routes unequally into the top plates, which costs both the range and the step ratios. Mending the array's routing is the next step. The crossings are in doc/crossings.md, the comparator in doc/comparator_notes.md, the loop in doc/loop_notes.md.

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
