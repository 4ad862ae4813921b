# Comparator

## Design

The comparator (circuits/comparator.sp) is a dynamic two-stage circuit. While CLKC is low the integration nodes DP and DN sit at VSS, and the latch nodes XP, XN and their sources SP, SN sit at VDD, so both outputs are low. When CLKC rises the PMOS tail turns on and the input pair charges DP and DN at rates set by the two inputs. The latch input NMOS (XLIP, XLIN) turn on as DP and DN pass their threshold, the latch regenerates, and one output rises (OUTP when INP is higher). The pair is 24u/0.8u a side (19 um2) with its nwell on VDD.

The clock goes through three inverters inside the comparator. CLKB drives the tail, and CLKR releases the reset of DP and DN about 150 ps later, so that the pair takes its channel charge from the reset switches and not from DP and DN.

The inputs are the DAC top plates, and decisions 7 to 11 are taken with them near 0 to 0.1 V. There the pair leaves saturation (near DP = 0.45 V) before the latch fires (near DP = 0.55 V), so the preamplifier gain at the end of its window is only about 1.2 at tt, against about 3 at 0.55 V. Whatever sits behind the preamplifier is therefore hardly divided at the low end. That sets offset and noise there, and the sizes below put area where the low end needs it.

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | top plates, -0.06 to 0.6 V common mode |
| CLKC | in | low resets, high evaluates |
| OUTP, OUTN | out | both low in reset, one rises per decision, OUTP when INP is higher |
| VDD, VSS | supply | 1.14 to 1.26 V |

Changes from the first cut: XLIP/XLIN 8u/0.5u (was 4u/0.5u), XCRN 0.3u/0.6u for a longer DP/DN reset hold (was 0.3u/0.3u), latch PMOS 2u/0.15u (was 2u/0.2u) and output PMOS 0.7u (was 0.5u). The last three win back the time that the larger latch input costs. The losing output stays under 0.1 V at every corner.

## Results per corner

Schematic, no mismatch. Comparator figures from `signoff sim signoff/meredecap.toml comparator --corner tt,ss_cold,ff_cold,ff_hot --samples 0 -j 2 --out build/comparator/corners`. Noise from the same command with the bench comparator_noise (`--out build/comparator/noise`). Loop figures from the bench loop (`--out build/comparator/loop`), with the loop as it stands in the tree at the time of the run.

| Corner | decision_ns | kickback_lsb | noise_uv (low / high end) | cycle_ns | cycle_max_ns | comparator_power_uw |
|---|---|---|---|---|---|---|
| tt | 0.830 | 0.032 | 523 (523 / 251) | 5.64 | 5.66 | 46.1 |
| ss_cold | 1.423 | 0.031 | 391 (391 / 188) | 6.42 | 6.43 | 34.2 |
| ff_cold | 0.546 | 0.036 | 494 (494 / 232) | 4.74 | 4.76 | 57.0 |
| ff_hot | 0.591 | 0.031 | 719 (719 / 346) | 5.39 | 5.41 | 63.5 |

Without mismatch the offset stays under 0.05 mV and the drift under 0.03 mV at every corner. The comparator power is the loop bench's figure for decisions at 0.55 V (42.8 uW with the first cut at tt).

## Mismatch

`signoff sim signoff/meredecap.toml comparator --corner tt --samples 30 -j 1 --out build/comparator/mc30`, schematic:

| Figure | Sigma | Range | First cut, sigma |
|---|---|---|---|
| offset_mv (0.55 V) | 1.23 mV | -2.44 to 2.47 mV | 1.32 mV |
| offset_low_cm_mv (-0.06 V) | 2.62 mV | -4.82 to 5.03 mV | 3.55 mV |
| offset_drift_mv | 0.71 mV | 0.27 to 2.62 mV | worst 4.63 mV |
| decision_ns | 0.006 ns | 0.818 to 0.843 ns | |
| kickback_lsb | 0.031 | 0.012 to 0.105 | |

The drift now meets its 4 mV row. Both offset sigmas are still far over 0.5 mV.

## Noise estimate

The bench comparator_noise is an estimate from .noise, because ngspice has no periodic noise. It adds three parts at each common-mode end, all taken at operating points read from a transient copy at the same corner:

- the preamplifier, as before: the pair integrating with DP and DN pinned at 0.2 V, weighted with the sinc^2 of its window (clock edge until XP or XN falls to 90 % of VDD)
- the kT/C of DP and DN when the reset opens, with the node capacitance read by an AC run at 1 GHz, divided by the preamplifier gain
- the latch input pair and the latch, held at their bias at the end of the preamplifier window and integrated until XP reaches VDD/2, divided by the preamplifier gain

The gain is (DN - DP)/(INP - INN) at the end of the preamplifier window. At tt it gives, in uV rms at the input:

| End | Preamplifier | Latch | kT/C (node) | Gain | Total |
|---|---|---|---|---|---|
| -0.06 V | 139 | 190 | 467 (27 fF) | 1.18 | 523 |
| 0.55 V | 152 | 75 | 185 (25 fF) | 3.10 | 251 |

With the same bench the first cut gives 628 uV at the low end (gain 1.12, node 21 fF), so the 156 uV of the old estimate was the preamplifier alone. The row (500 uV) is now missed at tt (523) and ff_hot (719), and the 300 uV target is missed at every corner. The kT/C of the integration nodes dominates, because the gain does not divide it at the low end.

## Kickback near threshold

benches/kickback.sp puts the comparator on the real DAC (circuits/cdac.sp with its INP and INN ports, held with CLK low) and the decoupling array, with VREF behind 2 kOhm. The bits are in the state of decision 7 near code 900 (decisions 1 to 3 high, 4 to 6 low), in the state of decision 11 (decisions 7 to 10 high, low, high, low) and, for comparison, in the state of decision 7 near code 512. The top plates float at 0.05 V, 0.3 LSB apart (TOPP higher), and one clock edge runs one evaluation. The deck is not in the signoff configuration. It was run with ngspice on the kit's tt mismatch libraries (`.option seed=N`, seeds 1 to 4) and once without mismatch. Differences are in LSB of 1.953 mV.

| Run | State | During the decision | One loop cycle later | Plate lift | VREF ripple | Decision |
|---|---|---|---|---|---|---|
| nominal | 7, code 900 | -1.97 | 0.42 | 117 mV | 14.0 mV | wrong |
| nominal | 11, code 900 | -1.96 | 0.41 | 117 mV | 13.6 mV | wrong |
| nominal | 7, code 512 | -0.16 | 0.004 | 121 mV | 13.7 mV | right |
| seeds 1 to 4 | 7, code 900 | -1.85 to -2.01 | 0.42 to 0.43 | 117 mV | 14.0 to 14.1 mV | wrong in all four |
| seeds 1 to 4 | 11, code 900 | -1.83 to -2.00 | 0.41 to 0.42 | 117 mV | 13.6 to 13.7 mV | wrong in all four |
| seeds 1 to 4 | 7, code 512 | -0.24 to 0.34 | 0.007 to 0.014 | 121 mV | 13.6 to 13.7 mV | right in two, wrong in two (offset) |

The first cut gives -2.87 LSB during the decision in the decision-7 state. The kick is a common-mode one, and it turns differential through the DAC. When the tail turns on, TAIL jumps by about 0.6 V and lifts both plates by about 40 mV through the pair's gate capacitance, and by about 117 mV by the end of the evaluation. Near code 900 the N side has 58 units on VREF, which only the 9 pF array holds, against 9 on the P side. The N side's plate capacitance is therefore about 10 % lower, and it rises further. The error seen while the latch decides is -2 LSB there and near zero at mid-scale, so it grows with the distance of the code from the middle and acts mostly like a gain error. Mismatch hardly changes it. What stays on the plates one loop cycle later is 0.42 LSB near code 900.

Neutralization was tried and is not in the design. A 40u x 1u cap_cmim (about 63 fF) from CLKB to each input takes the error during the decision from -1.97 to +0.04 LSB, leaves 0.16 LSB after one cycle, and gets the decision right. With CLKB driving those capacitors, the decision at tt grows from 0.83 to 1.00 ns and the comparator power by about 20 uW. It also adds 5 % to the top-plate capacitance, which shrinks the full scale. A separate driver and a smaller capacitor (30u x 1u gives -0.46 LSB) are the next step.

## Attempts

Sigmas from ngspice runs outside signoff with the kit's tt mismatch library and a bisection of the offset on the same 8 seeds, so the rows compare with each other. The seeds give the same draws as signoff's samples 1 to 8. Decision time is from the same runs at tt without mismatch, at 0.55 V. Power is the integrated supply charge of one evaluation scaled to 23 a conversion at 5 MS/s, which reads higher than the loop bench.

| Attempt | Change from the first cut | Sigma at 0.55 V | Sigma at -0.06 V | decision_ns | Power at 0.55 / -0.06 V |
|---|---|---|---|---|---|
| first cut | | 1.29 mV | 3.82 mV | 0.822 | 54 / 106 uW |
| 1, PMOS-input StrongARM | pair drains feed the cross-coupled PMOS directly | 1.26 mV (3 seeds) | 11.6 mV (3 seeds) | 1.05 | 31 / 68 uW |
| 2, mirror tail | rhigh and diode bias, current source above the clocked switch, ratio 32 | 1.41 mV (6 seeds) | 4.14 mV (6 seeds) | 1.14 | 56 / 88 uW |
| 3, latch input area | XLIP/XLIN 8u/0.5u | 1.15 mV | 2.37 mV | 0.883 | 66 / 122 uW |
| 4, more latch area | XLIP/XLIN 8u/1u, XLNP/XLNN 4u/0.4u | 0.99 mV | 1.98 mV | 1.134 | 80 / 142 uW |
| 5, kept | 3 with XCRN 0.3u/0.6u, latch PMOS l=0.15u, output PMOS 0.7u | 1.18 mV | 2.59 mV | 0.833 | 67 / 122 uW |

Attempt 1 fails at the low end. The pair pulls P and N to -0.5 V for its channel charge, then charges them past its saturation edge in about 100 ps, long before the latch outputs move, so the latch phase sees the pair in triode. Attempt 2 limits the low-end current as intended, but the stacked source costs headroom at 0.55 V, and the low-end offset got worse, not better. A stronger tail (3.5u or 4u) speeds up the decision, but it gives back most of the low-end gain of attempt 3 (2.7 to 2.8 mV). A wider pair (32u/0.8u) was slower (0.91 ns) for 2.17 mV. Three attempts at the offset rows are recorded here, and the rows remain out of reach with this topology. The best figures are attempt 4 for offset (0.99 and 1.98 mV, 8 seeds) and attempt 5 for the design as kept (1.23 and 2.62 mV, 30 samples).

## Open items

| Row | Best figure | Limit |
|---|---|---|
| comparator_offset_sigma | 1.23 mV (30 samples, tt) | 0.5 mV |
| comparator_offset_low_sigma | 2.62 mV (30 samples, tt) | 0.5 mV |
| comparator_decision | 0.830 ns (tt) | 0.8 ns |
| comparator_noise | 523 uV at tt, 719 uV at ff_hot (estimate with latch and kT/C) | 500 uV |

The remaining levers we see are a charge-limited preamplifier with more gain at the low end, which also divides the kT/C, and an offset trim. Both are topology changes.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Noise estimate of 156 uV was the preamplifier alone | Latch and integration-node kT/C were taken as divided by the gain, which is about 1 at the low end | Both included, divided by the measured gain (523 uV at tt) |
| StrongARM offset 12 mV at -0.06 V | Pair in triode for the whole latch phase at the low end | Dropped |
| Mirror tail worse at the low end and slow at 0.55 V | Stacked current source costs headroom, low-end gain did not improve | Dropped |
| Kickback deck under mismatch showed plates 0.35 V apart | Operating point failed, and the transient operating point left the floating plates anywhere | `.option rshunt=1e12` in the deck |
| Decision near code 900 wrong on a 0.3 LSB input | Common-mode kick made differential by the unequal VREF load of the two sides | Open, neutralization tried (see Kickback near threshold) |
| An early comparison of attempts was misread | Two parallel runs printed their results without a name | Every result line carries its run name |
