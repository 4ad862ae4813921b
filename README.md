# meredecap

meredecap is a 10-bit, 5 MS/s asynchronous SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It takes its 1.0 V reference from a weak shared buffer through one pin and holds it inside the macro with a small MIM decoupling array (at most 8 times the DAC capacitance per side). In one chosen bit-cycle (NC) the converter waits ND extra loop cycles so that the decoupling array can recover through the reference's source resistance, and an 8-LSB redundant capacitor absorbs the droop that is left. The aim is 56 dB SNDR with the reference behind 2 kOhm.

The analog blocks are transistors, and the DAC array with its drivers and the decoupling array are drawn (layout/). The converter runs whole in ngspice with the SAR logic in d_cosim at every corner, on the extracted DAC and decoupling array, and meets its code-error rows with the gain fitted to each run, there and under mismatch. Against the ideal 2 Vpp quantizer the codes lie 6 to 19 LSB off, which is open (signoff/pending). A real-number model around the same logic carries the long SNDR records with parameters that CI extracts from the blocks at each corner. The logic has a self-checking bench, a reset test on its netlist and a run through the stock OpenROAD flow. Both SNDR rows are met in the model at every corner. Several figures are still open (signoff/pending).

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
                             ^   |           |                  ^  ^    |
                             |   +-----------|------OUTP/OUTN---+  |    EN
                             +----CLKC-------+                   NC, ND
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

The datasheet (doc/datasheet.md) holds every figure with its source (model, schematic or extracted layout) and the run that made it, together with the pins, modes, timing, offset, power by block, area and the plots. In short, from the clean-clone CI run of 2026-12-25 from 21:31 UTC (29.9 minutes and 192 CPU-minutes on 8 cores):

| Figure | Limit | Worst corner | Source |
|---|---|---|---|
| SNDR, relaxed, Ro 2 kOhm (dB) | at least 56 | 56.36 (ss_cold) | model |
| SNDR, fast, Ro 250 Ohm (dB) | at least 57 | 58.05 (ff_hot) | model |
| Model against the transistor record, tt and ss_cold (dB) | at most 2 | 0.27 (tt) | model and extracted |
| Transistor record SNDR, 64 samples (dB) | at least 56 (printed only) | 57.45 (ss_cold) | extracted |
| Code error, 32 conversions, gain fitted (LSB) | at most 3 | 2 (ff_hot) | extracted |
| Code error against 2 Vpp, no gain fitted (LSB) | at most 3 | 19 (ss_cold), open | extracted |
| Sampling switch distortion (dBc) | at most -70 | -80.7 (ss_cold) | extracted DAC as load |
| Power at tt (uW) | at most 200 | 190.7, routed logic | extracted |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus |
| Logic setup and hold slack, slow and fast (ns) | at least 0 | 0.084 and 0.152 | OpenROAD |

Rows still open are on the pending list (signoff/pending) with their best figures and reasons. The SNDR rows rest on the model, which takes the sampling switches' measured transfer and the loop cycle at the plates' own common mode from block runs at each corner, and which reads within 0.27 dB of the transistors on the 64-sample record at tt and ss_cold in CI and within 1.17 dB at all four corners in `make records` (model notes, Agreement with the transistors).

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenSTA (`sta`), OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with its venv module, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The first make target that runs Python creates a virtual environment in build/venv with numpy, scipy, pytest, the klayout module and psutil from PyPI, and every recipe runs with its bin first on PATH. The layout is drawn with `$PYTHON_EXE` when that is set (a Python with the klayout module), otherwise with the environment's python3. matplotlib for the plots is not installed there, so the plot targets take MODEL_PYTHON, a Python that has it. Only a SIGNOFF PASS from `signoff run signoff/meredecap.toml` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

| Command | What it does |
|---|---|
| `make` | sets up the Python environment, builds the logic and the layout, converts the 64-sample record at tt (eight ngspice runs at once, about 5 minutes), runs the model on the same samples, then prints the code error, the SNDR, the model's gap and the codes |
| `make test` | sets up the Python environment, builds the logic, its netlist and the layout, runs pytest, then `signoff run` on signoff/meredecap.toml, signoff/cdac.toml and signoff/decap.toml (about 30 minutes on 8 cores in the run of 2026-12-25 from 21:31 UTC, 81 minutes on the slower machine of 2026-12-26 from 11:48 UTC) |
| `make pytest` | the pytest part of `make test` alone |
| `make venv` | the Python environment alone |
| `make clean` | removes build/, the Python environment included |
| `make logic_smoke` | a short d_cosim run of the logic alone |
| `make logic_bench` | the logic's self-checking bench and the reset test on the synthesised netlist |
| `make flow` | the logic through the stock OpenROAD flow, with its slack and violations |
| `make records` | the 64-sample record at all four corners, outside CI, with a table of the transistors' SNDR, the model's and the gap at each; it fails where the gap is over 2 dB |
| `make model` | compiles the real-number model |
| `make model_plan` | the model with ideal parts against the plan's charge-balance table |
| `make sndr_vs_ro` | the model bench at every corner, then SNDR against Ro at the worst one (needs matplotlib in MODEL_PYTHON) |
| `make model_spectrum` | the model's spectrum at the worst corner of the last `sndr_vs_ro` run |
| `make nc_nd_search` | the Nc and Nd with the best SNDR at each Ro of the sweep that still end in time at ss_cold, from the last `sndr_vs_ro` run |
| `make layout` | draws build/layout/cdac.gds and build/layout/decap.gds |
| `make kit_rules` | the project's own LU.b and wide-metal spacing checks on the drawn GDS |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make carries` | the whole converter on inputs 0.05 LSB either side of 15 code boundaries at the four corners, with each corner's code error and codes, outside CI |
| `signoff sim signoff/meredecap.toml BENCH --corner tt` | one bench at one corner while designing |

.ci/run installs make and Python's venv module with apt, checks that the tools are on PATH, prints the pending list and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, the converter's stimulus and the d_cosim wrapper |
| rtl/ | the SAR logic, its self-checking bench and their make targets |
| model/ | the real-number model of the converter |
| flow/ | the OpenROAD flow's configuration and constraints |
| scripts/ | measurement code and the record bench (Python) |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/ |
| layout/ | the klayout.db script that draws the DAC and the decoupling array |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design notes, failures met and the design review table |
