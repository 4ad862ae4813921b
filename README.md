# meredecap

meredecap is a 10-bit, 5 MS/s asynchronous SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It takes its 1.0 V reference from a weak shared buffer through one pin and holds it inside the macro with a small MIM decoupling array (at most 8 times the DAC capacitance per side). In one chosen bit-cycle (NC) the converter waits ND extra loop cycles so that the decoupling array can recover through the reference's source resistance, and an 8-LSB redundant capacitor absorbs the droop that is left. The aim is 56 dB SNDR with the reference behind 2 kOhm.

Every analog block is first-cut transistors today. The converter runs whole in ngspice with the SAR logic in d_cosim at every corner, but nothing is drawn yet, the real-number model is not written, and several figures are still open (listed in signoff/pending).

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

Every figure below is from the schematic (no block is drawn yet), with the kit's pre-layout junction areas and estimated wire loads. All come from one `signoff run signoff/meredecap.toml` on 2026-12-24 (19 minutes on 8 cores). The model is not written, so no figure comes from it yet. Rows marked open are on the pending list.

| Figure | Limit | tt | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Code error, 32 conversions, relaxed, 2 kOhm (LSB) | at most 3 | 1 | 1 | 1 | 2 | conversions |
| Code error under mismatch, 4 samples at tt (LSB) | at most 3 | 2, 1, 1, 5 | | | | conversions, open |
| Fitted gain | | 1.055 | 1.052 | 1.062 | 1.065 | conversions |
| Full scale from the fitted gain (Vpp) | at least 2 | 1.866 | 1.872 | 1.854 | 1.848 | conversions, open |
| Code error against 2 Vpp, no gain fit (LSB) | at most 3 | 32 | 30 | 35 | 36 | conversions, open |
| Decision margin (ns) | at least 10 | 49.5 | 33.5 | 76.5 | 58.4 | conversions |
| Decision margin, Nc 4 with Nd 15 (ns) | at least 0 | 33.0 | 14.8 | 63.7 | 43.2 | longest_wait |
| Power (uW) | at most 200 | 152.9 | | | | conversions (core 88.5, reference 3.4, logic 61.1) |
| Record code error, 64 samples (LSB) | at most 3 | 3 | | | | record |
| Record SNDR and SFDR, 64 samples (dB) | | 58.7, 66.9 | | | | record |
| Start-up code error (LSB) | at most 3 | 1 | 1 | 0 | 0 | startup |
| Comparator noise, .noise estimate (uV rms) | at most 500 | 156 | 124 | 136 | 191 | comparator_noise |
| Comparator offset sigma at 0.55 V, 30 samples (mV) | at most 0.5 | 1.32 | | | | comparator, open |
| Comparator offset sigma at -0.06 V, 30 samples (mV) | at most 0.5 | 3.55 | | | | comparator, open |
| Comparator offset drift, worst of 30 samples (mV) | at most 4 | 4.63 | | | | comparator, open |
| Comparator decision, 1 LSB (ns) | at most 0.8 | 0.817 | | | | comparator, open |
| Comparator kickback (LSB) | at most 0.25 | 0.031 | 0.030 | 0.035 | 0.031 | comparator |
| Loop cycle, mean (ns) | at least 4.5 | 5.59 | 6.57 | 4.30 | 5.16 | loop, open at ff_cold |
| Loop cycle, longest (ns) | at most 6.6 | 5.67 | 6.71 | 4.35 | 5.21 | loop, open at ss_cold |
| DAC capacitance per side (pF) | at least 1.0 | 1.187 | 1.302 | 1.072 | 1.073 | capacitance |
| Decoupling over DAC capacitance | at most 8 | 7.649 | 7.667 | 7.627 | 7.627 | capacitance |
| Switch settling (LSB) | at most 0.25 | 0.0003 | 0.013 | 0.002 | 0.008 | switch |
| Switch hold droop (LSB) | at most 0.25 | 0.007 | 0.002 | 0.001 | 0.016 | switch |
| Switch distortion, 500 kHz (dBc) | below -70 | -78.5 | -77.7 | -78.3 | -82.1 | switch |
| Largest device voltage (V) | at most 1.5 | 1.32 | 1.30 | 1.38 | 1.37 | switch |

The offset stays in every code error, untrimmed. The mismatch sample that reads 5 LSB is off by +3 to +5 LSB at every code, which is the comparator offset of that draw, so it is the same open item as the offset sigma. The switch gate sees up to 2.2 V against the substrate while its channel is inverted, the one stated exception to the 1.5 V device limit. The record's code error of 3 LSB is mostly the input's tracking lag of about 1.5 ns at the record's fastest slope (see doc/converter_notes.md). The SNDR rows of the specification are judged on the model, which is not written yet.

Run times, one ngspice thread each: the conversions bench took 344 s alone on the machine and 512 to 556 s with eight runs sharing 8 cores, and the 64-sample record took 13.9 minutes alone (`make`), both measured before the last comparator change. The budgets are 8 and 15 minutes.

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenSTA (`sta`), Python 3 with numpy and scipy (pytest for the tests), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run signoff/meredecap.toml` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the logic and converts the 64-sample record at tt, then prints the code error, the SNDR and the codes |
| `make test` | builds the logic, runs pytest, then `signoff run signoff/meredecap.toml` |
| `make logic_smoke` | a short d_cosim run of the logic alone |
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
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, failures met and the design review table |
