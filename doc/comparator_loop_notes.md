# Comparator and self-oscillation loop

## Design

The comparator is a dynamic two-stage circuit. While CLKC is low the integration nodes DP and DN sit at VSS and the latch nodes XP, XN and their sources SP, SN sit at VDD, so both outputs are low. When CLKC rises the PMOS tail turns on and the input pair charges DP and DN at rates set by the two inputs. The latch input NMOS turn on as DP and DN pass their threshold, the latch regenerates, and one output rises (OUTP when INP is higher). The pair is 24u/0.8u for each side, with its nwell on VDD.

The loop makes CMPRDY from OUTP or OUTN and gates CLKC with EN. A decision pulls the delay node DLY down at once, which drops CLKC and resets the comparator. When the outputs have fallen, DLY charges again through an rppd of about 39 kOhm into an 80 fF cap_cmim, and a skewed inverter starts the next evaluation. Nearly all of the delay is therefore in the reset phase, and the comparator keeps its decision only until the loop has seen it. EN low holds CLKC low, and no stray clock edge appears after EN falls.

| Port | Block | Description |
|---|---|---|
| INP, INN | comparator | top plates, -0.06 to 0.55 V common mode |
| CLKC | both | low resets, high evaluates |
| OUTP, OUTN | both | both low in reset, one rises per decision |
| EN | async_loop | high runs the loop |
| CMPRDY | async_loop | OUTP or OUTN, drives the logic (10 fF) |

## Results

Every figure below is from `signoff sim` on the schematic, one corner at a time. The comparator bench feeds the inputs through 2 kOhm onto 1.17 pF cap_cmim top plates and leaves them floating for the kickback run. The loop bench decides a 1-LSB input at 0.55 V, the slowest decision, with 5 fF on each output and 10 fF on CMPRDY. The power columns scale the energy of one cycle to 23 cycles a conversion at 5 MS/s.

| Corner | offset_mv | decision_ns | kickback_lsb | noise_uv (low / high end) | cycle_ns | cycle_max_ns | start_ns | loop_power_uw | comparator_power_uw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.034 | 0.845 | 0.030 | 146 (127 / 146) | 5.55 | 5.62 | 0.10 | 24.0 | 40.1 |
| ss_cold | 0.033 | 1.326 | 0.029 | 119 (99 / 119) | 6.50 | 6.61 | 0.13 | 20.7 | 28.2 |
| ff_cold | 0.041 | 0.572 | 0.034 | 124 (112 / 124) | 4.27 | 4.32 | 0.08 | 26.7 | 50.1 |
| ff_hot | 0.034 | 0.634 | 0.030 | 171 (156 / 171) | 5.13 | 5.17 | 0.08 | 29.4 | 55.0 |

Without mismatch the offset and its drift stay under 0.1 mV at every corner. The comparator power above is for decisions at 0.55 V. At -0.06 V the loop bench gives 83.5 uW at tt (`--at vcm=-0.06`), because the pair is then far into strong inversion.

Mismatch, comparator bench at tt, `--samples 30`:

| Figure | Mean | Sigma | Range |
|---|---|---|---|
| offset_mv (0.55 V) | -0.12 mV | 1.72 mV | -3.6 to 3.6 mV |
| offset_low_cm_mv (-0.06 V) | -0.73 mV | 4.53 mV | below -10 to 9.2 mV |
| offset_drift_mv | 2.42 mV | 1.72 mV | 0.09 to 6.4 mV |
| kickback_lsb | 0.057 | 0.043 | 0.010 to 0.170 |

One sample had its low-end offset beyond the -10 mV search range, so the low-end sigma reads low.

Loop cycle at the crossings, run once with the same loop deck outside signoff (kit corner libraries set by hand):

| Transistors | R and C | Supply, temperature | cycle_ns | cycle_max_ns |
|---|---|---|---|---|
| ff | wcs | 1.26 V, -40 C | 5.51 | 5.56 |
| ff | wcs | 1.26 V, 95 C | 6.65 | 6.70 |
| ss | bcs | 1.14 V, -40 C | 5.42 | 5.52 |

## Open items

The loop cycle is outside 4.5 to 6.6 ns at ff_cold (4.27 ns), and cycle_max at ss_cold (6.61 ns) and the hot fast crossing (6.65 ns) are just over the top. The rppd and cap_cmim corners alone spread the RC by 1.49 between bcs and wcs, which is more than the 1.47 that the window allows, and the comparator and gate delays add to the slow end. The skewed detector takes some of this back, because its trip point follows the PMOS threshold, but the same threshold also moves with temperature and lengthens the hot corners. A compensation that follows process and supply and not temperature is still needed.

The offset is far from the target of 0.5 mV and from the 1 mV limit, and its drift exceeds 4 mV under mismatch. At the low end the pair runs in strong inversion, so the preamplifier gain at the latch threshold is low and the latch input NMOS dominate (switching off mismatch one device group at a time showed this on earlier sizings). A current-limiting tail gave no clear gain in a few samples and pushed the decision at 0.55 V past 1.5 ns at tt, so it was not kept. The decision at tt (0.845 ns) is also just over 0.8 ns, and the comparator energy at the low end is about twice its share.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Top plates kicked by about 100 mV in common mode, high energy per decision | Pair nwell tied to TAIL, so the tail swing coupled through the gate-to-well capacitance | Nwell of the pair on VDD |
| Decisions alternated at inputs of 0.6 mV | SP and SN charged through the latch NMOS in subthreshold and ended a few mV apart after reset, against the last winner | PMOS reset on SP and SN |
| Both outputs partly high before the latch settled | Both latch nodes sag together early in the evaluation, and a balanced output inverter followed them | Output inverters with a weak PMOS and a low trip point |
| Offset of -0.56 mV at -0.06 V without mismatch | The alternation above, read by the rising ramp | Gone with the SP and SN reset (0.05 mV) |
| Loop slower at ss_cold after skewing the detector | The weak detector NMOS drove a wide NOR gate | A small inverter after the detector, then the NAND |
| Noise estimate too low | inoise falls above 1 GHz, where gate-drain feedthrough adds gain that the integrator never sees | Output noise referred with the 10 MHz gain |
| Results lost between runs in a control loop | Vectors belong to the plot of the run that made them | Results kept in control variables (set) |
