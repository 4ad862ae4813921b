# Comparator and self-oscillation loop

## Design

The comparator is a dynamic two-stage circuit. While CLKC is low the integration nodes DP and DN sit at VSS and the latch nodes XP, XN and their sources SP, SN sit at VDD, so both outputs are low. When CLKC rises the PMOS tail turns on and the input pair charges DP and DN at rates set by the two inputs. The latch input NMOS turn on as DP and DN pass their threshold, the latch regenerates, and one output rises (OUTP when INP is higher). The pair is 24u/0.8u for each side (19 um2 of gate), with its nwell on VDD.

The clock goes through three inverters inside the comparator. CLKB drives the tail, and CLKR, about 100 ps later, releases the reset of DP and DN. As TAIL rises the pair forms its channel. Without the hold that charge comes out of DP and DN, pulls them to -0.3 V (-0.5 V at the low end) and costs about 0.25 ns before the integration really begins. With the reset held, the reset switches supply that charge instead. The tail is 3u/0.13u (ng=2), a little weaker than a plain switch, so the pair current at -0.06 V is lower and the preamplifier keeps more of its gain there. At 0.55 V it still drops only about 0.1 V.

The loop makes CMPRDY from OUTP or OUTN and gates CLKC with EN. A decision pulls the delay node DLY down at once, which drops CLKC and resets the comparator. When the outputs have fallen, DLY charges again through an rppd of about 39 kOhm into an 80 fF cap_cmim, and a skewed inverter starts the next evaluation. Nearly all of the delay is therefore in the reset phase, and the comparator keeps its decision only until the loop has seen it. EN low holds CLKC low, and no stray clock edge appears after EN falls.

| Port | Block | Description |
|---|---|---|
| INP, INN | comparator | top plates, -0.06 to 0.55 V common mode |
| CLKC | both | low resets, high evaluates |
| OUTP, OUTN | both | both low in reset, one rises per decision |
| EN | async_loop | high runs the loop |
| CMPRDY | async_loop | OUTP or OUTN, drives the logic (10 fF) |

## Results

Every figure below is from `signoff sim` on the schematic (benches comparator, comparator_noise and loop, no mismatch), one corner at a time. The comparator bench feeds the inputs through 2 kOhm onto 1.17 pF cap_cmim top plates and leaves them floating for the kickback run. The loop bench decides a 1-LSB input at 0.55 V, the slowest decision, with 5 fF on each output and 10 fF on CMPRDY. The power columns scale the energy of one cycle to 23 cycles a conversion at 5 MS/s.

| Corner | offset_mv | decision_ns | kickback_lsb | noise_uv (low / high end) | cycle_ns | cycle_max_ns | start_ns | loop_power_uw | comparator_power_uw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.031 | 0.817 | 0.031 | 156 (140 / 156) | 5.59 | 5.67 | 0.10 | 24.5 | 42.8 |
| ss_cold | 0.029 | 1.315 | 0.030 | 124 (110 / 124) | 6.57 | 6.71 | 0.14 | 21.2 | 31.7 |
| ff_cold | 0.039 | 0.540 | 0.035 | 136 (123 / 136) | 4.30 | 4.35 | 0.08 | 27.2 | 52.5 |
| ff_hot | 0.033 | 0.603 | 0.031 | 191 (172 / 191) | 5.16 | 5.21 | 0.08 | 30.0 | 58.0 |

Without mismatch the offset and its drift stay under 0.1 mV at every corner. The comparator power above is for decisions at 0.55 V. At -0.06 V the loop bench gives 81.2 uW at tt (`--at vcm=-0.06`), because the pair is then far into strong inversion.

Mismatch, `signoff sim signoff/meredecap.toml comparator --corner tt --samples 30`, schematic:

| Figure | Mean | Sigma | Range |
|---|---|---|---|
| offset_mv (0.55 V) | 0.23 mV | 1.32 mV | -2.6 to 2.5 mV |
| offset_low_cm_mv (-0.06 V) | 0.23 mV | 3.55 mV | -6.3 to 6.5 mV |
| offset_drift_mv | 2.10 mV | 1.04 mV | 0.29 to 4.6 mV |
| offset_abs_mv | 3.17 mV | 1.50 mV | 0.95 to 6.5 mV |
| decision_ns | 0.818 ns | 0.007 ns | 0.802 to 0.829 ns |
| kickback_lsb | 0.056 | 0.033 | 0.014 to 0.136 |

The bench searches the offset over +-20 mV in 0.1 mV steps, and a run whose first decision already goes to OUTP fails, because its offset lies below the range. Before these changes the same run gave 1.72 mV at 0.55 V and 4.53 mV at -0.06 V, with one sample below the old -10 mV range.

Loop cycle at the crossings, run once with the same loop deck outside signoff (kit corner libraries set by hand):

| Transistors | R and C | Supply, temperature | cycle_ns | cycle_max_ns |
|---|---|---|---|---|
| ff | wcs | 1.26 V, -40 C | 5.51 | 5.56 |
| ff | wcs | 1.26 V, 95 C | 6.65 | 6.70 |
| ss | bcs | 1.14 V, -40 C | 5.42 | 5.52 |

## Offset attempts

Each attempt started from the sizes before it unless noted. The sigmas come from ngspice runs outside signoff with the kit's tt mismatch library, offset search only, on the same 12 seeds, so the rows compare with each other (the final sizes also have the 30-sample signoff run above). Decision time, noise and power are from `signoff sim` at tt without mismatch.

| Attempt | Sizes changed | Sigma at 0.55 V | Sigma at -0.06 V | decision_ns | noise_uv | comparator_power_uw |
|---|---|---|---|---|---|---|
| before | as in the first cut | 1.59 mV | 5.09 mV | 0.845 | 146 | 40.1 |
| 1, larger devices | pair 96u/0.8u (ng=48, 77 um2), tail 8u/0.13u (ng=4), XLIP/XLIN 8u/1u, XLNP/XLNN 4u/0.4u | 1.13 mV | 2.74 mV | 1.092 | 70 | 107 |
| 2, current-limiting tail | tail 1u/0.13u, all else as before | 1.13 mV | 2.60 mV | 1.252 | 139 | 27.5 |
| 3, tail and reset hold | tail 2u/0.13u, XCKN 2u, DP and DN released by CLKR | 0.87 mV | 1.81 mV | 0.926 | 151 | 38.5 |
| 4, kept | as 3 with tail 3u/0.13u (ng=2), XLNP/XLNN 2u/0.3u | 0.89 mV | 2.10 mV | 0.817 | 156 | 42.8 |

The larger pair of attempt 1 helps less than its area suggests. TAIL has to charge four times the gate-source charge at every clock edge, which makes the decision slow and the power more than twice the budget. Attempt 2 shows that the low end mostly wants less current, and it also saves power, but the weak tail charges TAIL slowly and the decision at 0.55 V grows to 1.25 ns. Attempt 4 gives up some of the low-end gain of attempt 3 to bring the decision back to about 0.8 ns. With 12 seeds a sigma is only known to about 20 %, so attempts 3 and 4 are not clearly apart at 0.55 V.

## Open items

The loop cycle is outside 4.5 to 6.6 ns at ff_cold (4.30 ns), and cycle_max at ss_cold (6.71 ns) and the hot fast crossing (6.65 ns, measured before the comparator changes) are just over the top. The rppd and cap_cmim corners alone spread the RC by 1.49 between bcs and wcs, which is more than the 1.47 that the window allows, and the comparator and gate delays add to the slow end. The skewed detector takes some of this back, because its trip point follows the PMOS threshold, but the same threshold also moves with temperature and lengthens the hot corners. A compensation that follows process and supply and not temperature is still needed.

The offset is still far from the target of 0.5 mV at both ends (three sigma in 0.8 LSB), and the drift reaches 4.6 mV under mismatch, over its 4 mV limit. The decision at tt (0.817 ns) is also just over 0.8 ns. We estimated each group's share by shifting one device of a pair by a known threshold or length in a nominal run, and scaling with the kit's mismatch figures (final sizes, tt, in mV):

| Group | Gate area per device | 0.55 V | -0.06 V |
|---|---|---|---|
| pair XINP/XINN | 19.2 um2 | 0.88 (threshold 0.71, length 0.51) | 1.52 (0.71, 1.35) |
| latch input XLIP/XLIN | 2.0 um2 | 0.64 | 2.34 |
| latch NMOS XLNP/XLNN | 0.6 um2 | 0.46 | 1.53 |
| latch PMOS XLPP/XLPN | 0.4 um2 | 0.14 | 0.46 |
| DP reset XRSP/XRSN | 0.13 um2 | 0.34 | 0.72 |
| all, root sum of squares | | 1.23 | 3.29 |

Two things keep us from the target. First, the pair alone gives 0.71 mV from its threshold, and the kit adds a length mismatch of 2 nm per device that does not shrink with area, so the pair needs about 80 um2 and a longer channel. Every such pair we tried was slower than 1 ns, because TAIL carries the whole gate-source charge. Second, at -0.06 V the pair leaves saturation once DP passes about CM + |Vth|, near 0.45 V, while the latch fires at about 0.55 V. The gain from the inputs to DP - DN peaks near 4 at DP = 0.2 V and falls to about 1 by the time XP falls, so the latch devices are hardly divided at the low end. A preamplifier that stops integrating before the pair leaves saturation, or a latch that fires below 0.4 V on DP, would be needed. Both are changes of topology and are not done yet.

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
| DP and DN pulled to -0.3 V (-0.5 V at the low end) at the start of each evaluation, about 0.25 ns lost | The pair took its channel charge out of DP and DN as TAIL rose, because they were already released | Reset of DP and DN held about 100 ps past the tail turn-on (CLKR) |
| Low-end offset over 4 mV although the latch is behind the preamplifier | The pair enters triode before the latch fires at -0.06 V, so the preamplifier gain falls to about 1 | Partly, with the weaker tail. Still open |
| Decision past 1 ns and comparator power over 100 uW with a 77 um2 pair | TAIL has to charge four times the gate-source charge at every clock edge | Pair kept at 19 um2 |
| An offset below the search range read as -10 mV | A flip at the first clock edge was taken as the offset | Range widened to +-20 mV, and a flip at the first edge fails the run |
