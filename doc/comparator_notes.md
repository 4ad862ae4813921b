# Comparator

## Design

The comparator (circuits/comparator.sp) is a dynamic two-stage circuit. While CLKC is low the integration nodes DP and DN sit at VSS, and the latch nodes XP, XN and their sources SP, SN sit at VDD, so both outputs are low. When CLKC rises the PMOS tail turns on and the input pair charges DP and DN at rates set by the two inputs. The latch input NMOS (XLIP, XLIN) turn on as DP and DN pass their threshold, the latch regenerates, and one output rises (OUTP when INP is higher).

The pair is 40u/0.5u a side (20 um2) with its nwell on VDD, the tail is 3.5u/0.13u, and DP and DN each carry a 4u x 4u cap_cmim (about 25 fF) to VSS, which doubles the node capacitance at reset to about 60 fF.

The clock goes through three inverters inside the comparator. CLKB drives the tail, and CLKR releases the reset of DP and DN about 150 ps later, so that the pair takes its channel charge from the reset switches and not from DP and DN.

The inputs are the DAC top plates, and decisions 7 to 11 are taken with them near 0 to 0.1 V. There the pair leaves saturation (near DP = 0.45 V) before the latch fires (near DP = 0.55 V), and the preamplifier gain at the end of its window is 1.2 to 2 over the corners, against 3 to 6 at 0.55 V. Whatever sits behind the preamplifier is therefore hardly divided at the low end, which sets both offset and noise there.

A second effect cost as much gain as the loss of saturation. The gates of XLIP and XLIN add about 35 fF to DP and DN once they invert (25 fF at 0 V and 62 fF at 0.4 V in the previous design, AC run at tt with the clock high), and the leading node inverts first. The charge difference that the pair has built is then spread over more capacitance on one side, and DN - DP shrinks just before the latch fires. At tt and -0.06 V the gain of the previous design peaked at 2.6 near DP = 0.25 V and had fallen to 1.2 when the latch fired (the noise deck's transient copy, run outside signoff with DP and DN saved). The linear capacitors dilute that step, and they lower the kT/C of DP and DN, which was the largest noise term. The pair is shorter and wider at the same area, so that its weak-inversion current at 0.55 V charges the larger nodes in the same time, and the slightly wider tail wins back the slow corner.

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | top plates, -0.06 to 0.6 V common mode |
| CLKC | in | low resets, high evaluates |
| OUTP, OUTN | out | both low in reset, one rises per decision, OUTP when INP is higher |
| VDD, VSS | supply | 1.14 to 1.26 V |

Changes from the previous design: XINP/XINN 40u/0.5u ng=20 (was 24u/0.8u ng=12), XTAIL 3.5u (was 3u), and the new XCIP/XCIN. The losing output peaks near 0.1 V at ff_hot and -0.06 V, as before, and stays lower elsewhere (one evaluation at 1.92 mV on floating plates at each corner, ngspice outside signoff, schematic).

Each input presents about 57 fF in reset at 0.5 V (47 fF before), from the pair's wider overlap and drain junctions (AC run at tt, schematic, outside signoff). The extra 10 fF per top plate shrinks the converter's full scale by about 0.7 %.

## Results per corner

Schematic, no mismatch, from these commands (each with `--samples 0 --schematic`):

- `signoff sim signoff/meredecap.toml comparator --corner tt,ss_cold,ff_cold,ff_hot -j 2 --out build/comparator2/corners`
- `signoff sim signoff/meredecap.toml comparator_noise --corner tt,ss_cold,ff_cold,ff_hot -j 2 --out build/comparator2/noise`
- `signoff sim signoff/meredecap.toml loop --corner X --out build/comparator2/loop_X` for each corner X, with circuits/async_loop.sp as in the tree

| Corner | decision_ns | kickback_lsb | noise_uv (low / high end) | cycle_ns | cycle_max_ns | comparator_power_uw |
|---|---|---|---|---|---|---|
| tt | 0.787 | 0.012 | 293 (293 / 156) | 5.61 | 5.62 | 57.9 |
| ss_cold | 1.450 | 0.013 | 203 (203 / 101) | 6.43 | 6.44 | 43.2 |
| ff_cold | 0.502 | 0.012 | 283 (283 / 144) | 4.70 | 4.72 | 70.7 |
| ff_hot | 0.535 | 0.010 | 420 (420 / 217) | 5.34 | 5.35 | 79.8 |

The decision row (0.8 ns at tt) and the noise row (500 uV) are met, and the noise meets the 300 uV target at tt and ss_cold. Without mismatch the offset stays under 0.08 mV and the drift under 0.04 mV at every corner. The comparator power is the loop bench's figure for decisions at 0.55 V. It grew from 46.1 to 57.9 uW at tt, mostly the larger DP and DN charged on every decision.

One converter run with this comparator, `signoff sim signoff/meredecap.toml conversions --corner tt --samples 0 --out build/comparator2/conversions_tt` (extracted DAC and decoupling array as built in the tree at the time, other blocks schematic), gives power_uw = 188.0 uW (core 114.7, reference 12.0, logic 61.3) against the 200 uW row, a code error of 7 LSB (near codes 135 and 888, the droop cases) and a decision margin of 50.3 ns. The DAC had changed since the run behind the README (full scale 2.038 against 1.900 Vpp), so that code error cannot be set against the earlier 5 LSB to judge the comparator.

## Mismatch

`signoff sim signoff/meredecap.toml comparator --corner tt --samples 30 --schematic -j 1 --out build/comparator2/mc30`:

| Figure | Sigma | Range | Previous design, sigma |
|---|---|---|---|
| offset_mv (0.55 V) | 1.14 mV | -2.18 to 2.83 mV | 1.23 mV |
| offset_low_cm_mv (-0.06 V) | 2.17 mV | -3.80 to 5.59 mV | 2.62 mV |
| offset_drift_mv | 0.64 mV | 0.04 to 2.76 mV | 0.71 mV |
| decision_ns | 0.007 ns | 0.776 to 0.801 ns | 0.006 ns |
| kickback_lsb | 0.011 | 0.003 to 0.041 | 0.031 |

Both offset sigmas fell (1.23 to 1.14 mV and 2.62 to 2.17 mV), because the higher preamplifier gain divides the latch mismatch further, but both remain far over 0.5 mV. The drift meets its 4 mV row. One sample decides in 0.801 ns, at the nominal 0.787 ns plus two sigma.

### Offset search

The bench reads the offset as the plates' difference at the first decision that goes to OUTP on a rising ramp. It first ran one ramp in 0.1 mV steps over +-20 mV, 400 clocks at each common-mode end, which took about a minute a run and 34 runs in CI. It now finds the offset with a coarse ramp in 1 mV steps (40 clocks) and reads it with a fine ramp in 0.1 mV steps from 4 mV below the coarse answer to 3 mV above it. The fine ramp rises as slowly as the single ramp did, so the plates lag the source by the same amount. The coarse ramp flips up to about 1.5 mV late, because the plates have not settled from the last kick at its faster rate: with the fine ramp starting only 1.5 mV below, one of 30 samples flipped on the fine ramp's first clock and voided its run. A run now takes about 15 s. Over the 30 samples at tt (`signoff sim signoff/meredecap.toml comparator --corner tt -j 2`, 2026-12-25 from 19:29 UTC, schematic) the sigmas are 1.156 and 2.165 mV against 1.14 and 2.17 mV from the single ramp, and no sample's offset moved by more than 0.1 mV, the ramp's step.

## Noise estimate

The bench comparator_noise is an estimate from .noise, because ngspice has no periodic noise. It adds three parts at each common-mode end, all taken at operating points read from a transient copy at the same corner:

- the preamplifier: the pair integrating with DP and DN pinned at 0.2 V, weighted with the sinc^2 of its window (clock edge until XP or XN falls to 90 % of VDD)
- the kT/C of DP and DN when the reset opens, with the node capacitance read by an AC run at 1 GHz, divided by the preamplifier gain
- the latch input pair and the latch, held at their bias at the end of the preamplifier window and integrated until XP reaches VDD/2, divided by the preamplifier gain

The gain is (DN - DP)/(INP - INN) at the end of the preamplifier window. The integration capacitors sit on DP and DN, so the bench needed no new probe. From the noise run above, in uV rms at the input:

| Corner, end | Preamplifier | Latch | kT/C (node) | Gain | Total |
|---|---|---|---|---|---|
| tt, -0.06 V | 103 | 143 | 234 (61 fF) | 1.58 | 293 |
| tt, 0.55 V | 106 | 61 | 97 (57 fF) | 3.91 | 156 |
| ss_cold, -0.06 V | 79 | 91 | 164 (63 fF) | 1.96 | 203 |
| ff_cold, -0.06 V | 91 | 133 | 233 (59 fF) | 1.42 | 283 |
| ff_hot, -0.06 V | 127 | 211 | 340 (59 fF) | 1.22 | 420 |
| ff_hot, 0.55 V | 135 | 89 | 144 (56 fF) | 2.97 | 217 |

The previous design gave 523 uV at tt (kT/C 467 uV of a 27 fF node, gain 1.18) and 719 uV at ff_hot (kT/C 642 uV, gain 0.93), from `signoff sim signoff/meredecap.toml comparator_noise --corner tt --samples 0 --schematic --out build/comparator2/noise_base_tt` and the same deck at ff_hot outside signoff. The low end at ff_hot is still the worst case, with the kT/C of DP and DN the largest part.

## Kickback near threshold

benches/kickback.sp puts the comparator on the real DAC (circuits/cdac.sp with its INP and INN ports, held with CLK low) and the decoupling array, with VREF behind 2 kOhm. The bits are in the state of decision 7 near code 900 (decisions 1 to 3 high, 4 to 6 low), in the state of decision 11 (decisions 7 to 10 high, low, high, low) and, for comparison, in the state of decision 7 near code 512. The top plates float at 0.05 V, 0.3 LSB apart (TOPP higher), and one clock edge runs one evaluation. The deck is not in the signoff configuration. It was run with ngspice on the kit's tt libraries, once without mismatch and with the mismatch libraries at `.option seed=N` for seeds 1 to 4, with circuits/cdac.sp and circuits/decap.sp as committed in fb282c4. Differences are in LSB of 1.953 mV.

| Run | State | During the decision | One loop cycle later | Plate lift | VREF ripple | Decision |
|---|---|---|---|---|---|---|
| nominal | 7, code 900 | -2.37 | 0.42 | 124 mV | 14.9 mV | wrong |
| nominal | 11, code 900 | -2.37 | 0.42 | 124 mV | 14.5 mV | wrong |
| nominal | 7, code 512 | -0.19 | 0.007 | 128 mV | 14.5 mV | right |
| seeds 1 to 4 | 7, code 900 | -2.17 to -2.84 | 0.42 to 0.43 | 124 mV | 14.9 to 15.0 mV | wrong in all four |
| seeds 1 to 4 | 11, code 900 | -2.17 to -2.84 | 0.41 to 0.42 | 124 mV | 14.4 to 14.6 mV | wrong in all four |
| seeds 1 to 4 | 7, code 512 | -0.13 to 0.32 | 0.008 to 0.009 | 128 to 129 mV | 14.5 mV | right in one, wrong in three (offset) |

The previous design gave -1.97 LSB during the decision and 0.42 LSB one cycle later in the decision-7 state, with a 117 mV lift. The kick is a common-mode one, and it turns differential through the DAC. The pair's channel forms under the floating plates when the tail turns on, and the plates rise by its charge over their capacitance, about 124 mV by the end of the evaluation. Near code 900 the N side has 58 units on VREF, which only the 9 pF array holds, against 9 on the P side. The N side's plate capacitance is therefore about 10 % lower, and it rises further. The error seen while the latch decides is about -2.4 LSB there and near zero at mid-scale, so it grows with the distance of the code from the middle and acts mostly like a gain error. What stays on the plates one loop cycle later is 0.42 LSB near code 900.

Neutralization with its own driver was tried and is not in the design. An inverter from CLKC (1u PMOS, 2u NMOS, like the tail's driver) drives a cap_cmim of W x 1u to each input, so CLKB keeps its load and the tail its timing. Same deck and DAC as above, tt:

| Capacitor | During, state 7 | After, state 7 | Lift | Decision 7 / 11, nominal | Decision 7, seeds 1 to 4 | comparator_power_uw (loop, tt) | Input in reset |
|---|---|---|---|---|---|---|---|
| none (kept) | -2.37 | 0.42 | 124 mV | wrong / wrong | wrong in four | 57.9 | 57 fF |
| 20u x 1u | -1.72 | 0.27 | 110 mV | wrong / wrong | | | |
| 30u x 1u | -1.55 | 0.19 | 96 mV | right / right | right in two (offset) | 78.2 | 104 fF |
| 40u x 1u | -1.12 | 0.10 | 82 mV | right / right | | 84.3 | 120 fF |

The 30u capacitor gets the nominal decision right near code 900 and leaves 0.19 LSB after one cycle, but it costs about 20 uW, because every cancelled femtocoulomb has to come from VDD on every decision, and it adds 47 fF to each top plate, which shrinks the full scale by about 3.5 %. The converter run above leaves 12 uW of power margin, so it was not taken. Under mismatch the 0.3 LSB input is within the offset, and two of four seeds decide wrongly with or without it.

## Attempts

### Offset

Sigmas from ngspice runs outside signoff with the kit's tt mismatch library and a bisection of the offset on the same 8 seeds, so the rows compare with each other. Decision time is from the same runs at tt without mismatch, at 0.55 V. Power is the integrated supply charge of one evaluation scaled to 23 a conversion at 5 MS/s, which reads higher than the loop bench. These attempts came before the present design.

| Attempt | Change from the first cut | Sigma at 0.55 V | Sigma at -0.06 V | decision_ns | Power at 0.55 / -0.06 V |
|---|---|---|---|---|---|
| first cut | | 1.29 mV | 3.82 mV | 0.822 | 54 / 106 uW |
| 1, PMOS-input StrongARM | pair drains feed the cross-coupled PMOS directly | 1.26 mV (3 seeds) | 11.6 mV (3 seeds) | 1.05 | 31 / 68 uW |
| 2, mirror tail | rhigh and diode bias, current source above the clocked switch, ratio 32 | 1.41 mV (6 seeds) | 4.14 mV (6 seeds) | 1.14 | 56 / 88 uW |
| 3, latch input area | XLIP/XLIN 8u/0.5u | 1.15 mV | 2.37 mV | 0.883 | 66 / 122 uW |
| 4, more latch area | XLIP/XLIN 8u/1u, XLNP/XLNN 4u/0.4u | 0.99 mV | 1.98 mV | 1.134 | 80 / 142 uW |
| 5 | 3 with XCRN 0.3u/0.6u, latch PMOS l=0.15u, output PMOS 0.7u | 1.18 mV | 2.59 mV | 0.833 | 67 / 122 uW |

Attempt 1 fails at the low end. The pair pulls P and N to -0.5 V for its channel charge, then charges them past its saturation edge in about 100 ps, long before the latch outputs move, so the latch phase sees the pair in triode. Attempt 2 limits the low-end current as intended, but the stacked source costs headroom at 0.55 V, and the low-end offset got worse, not better. A stronger tail (3.5u or 4u) on attempt 5 speeds up the decision, but it gives back most of the low-end gain of attempt 3 (2.7 to 2.8 mV). A wider pair (32u/0.8u) was slower (0.91 ns) for 2.17 mV. Three attempts at the offset rows are recorded here, and the rows remain out of reach with this topology. The best figures are attempt 4 for offset (0.99 and 1.98 mV, 8 seeds) and the present design for the design as kept (1.14 and 2.17 mV, 30 samples).

### Noise

Each attempt starts from attempt 5 above. Noise is the comparator_noise deck and decision_ns the comparator deck, both run with ngspice outside signoff on the kit's libraries (schematic), with the comparator swapped. Where the comparator deck was not run, the decision is from one evaluation at 0.55 V with 1.92 mV on floating 1.3 pF plates, a deck that gives 0.846 ns for attempt 5 (0.830 ns in the comparator deck). Offset sigmas are from 30 seeds of the bisection above, on which attempt 5 gives 1.16 mV at 0.55 V and 2.36 mV at -0.06 V. The loop cycle is the loop deck.

| Attempt | Change from attempt 5 | noise_uv tt / ff_hot | Decision at tt | Loop at ss_cold (mean / longest) | Offset sigma 0.55 / -0.06 V |
|---|---|---|---|---|---|
| 6a, capacitors alone | cap_cmim 3u x 3u on DP and DN (node 41 fF) | 392 / 551 | 0.959 ns (one evaluation) | | |
| 6b | cap_cmim 4u x 4u (node 52 fF) | 338 / 480 | 1.043 ns (one evaluation) | | |
| 6c | cap_cmim 5u x 5u (node 65 fF) | 295 / 424 | 1.146 ns (one evaluation) | | |
| 7, shorter pair | 6b with pair 32u/0.6u | 303 / 434 | 0.898 ns (one evaluation) | | |
| 8, shorter and wider pair | 6b with pair 40u/0.5u | 275 / 397 | 0.829 ns | 6.50 / 6.51 ns | 1.13 / 1.95 mV |
| 9, kept | 8 with tail 3.5u | 293 / 420 | 0.787 ns | 6.43 / 6.44 ns | 1.15 / 2.09 mV |
| 10, stronger tail | 8 with tail 4u | ff_hot 441 | | 6.37 / 6.38 ns | |

The capacitors alone meet the noise row but slow the decision by 0.1 to 0.3 ns, because at 0.55 V the pair runs near weak inversion and its current does not grow with the load. At the same gate area a shorter, wider pair carries more current there and also raises the gain at both ends. Attempt 8 is the quietest, but its tail drops 60 mV at ss_cold and 0.55 V, which in weak inversion costs most of the pair current, and the loop cycle there came within 0.09 ns of its 6.6 ns bound. The 3.5u tail gives that back and brings the decision at tt under 0.8 ns, for 23 uV more noise at ff_hot. Attempt 10 moves on along the same line and gives away low-end gain for speed that is no longer needed, and ff_cold (4.69 ns) comes closer to its 4.5 ns bound.

## Open items

| Row | Best figure | Limit |
|---|---|---|
| comparator_offset_sigma | 1.16 mV (30 samples, tt, two-stage search; 1.14 mV with the single ramp) | 0.5 mV |
| comparator_offset_low_sigma | 2.17 mV (30 samples, tt) | 0.5 mV |

The decision near code 900 on a 0.3 LSB input is still wrong (see Kickback near threshold). The remaining levers we see are an offset trim, which is a topology change, and a kick cancellation that does not draw its charge from VDD.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Noise estimate of 156 uV was the preamplifier alone | Latch and integration-node kT/C were taken as divided by the gain, which is about 1 at the low end | Both included, divided by the measured gain (523 uV at tt) |
| Noise 523 uV at tt and 719 uV at ff_hot | kT/C of a 27 fF node, divided by a low-end gain of 1.18, which the latch input gates compress as they invert | 25 fF cap_cmim on DP and DN, pair 40u/0.5u, tail 3.5u (293 and 420 uV) |
| Integration capacitors slowed the decision to 1.04 ns | The pair runs near weak inversion at 0.55 V, so its current does not follow the load | Pair W/L 80 at the same area (0.829 ns) |
| Loop cycle at ss_cold within 0.09 ns of 6.6 ns | 60 mV tail drop at 0.55 V costs pair current exponentially at ss_cold | Tail 3.5u (6.44 ns) |
| StrongARM offset 12 mV at -0.06 V | Pair in triode for the whole latch phase at the low end | Dropped |
| Mirror tail worse at the low end and slow at 0.55 V | Stacked current source costs headroom, low-end gain did not improve | Dropped |
| Kickback deck under mismatch showed plates 0.35 V apart | Operating point failed, and the transient operating point left the floating plates anywhere | `.option rshunt=1e12` in the deck |
| Decision near code 900 wrong on a 0.3 LSB input | Common-mode kick made differential by the unequal VREF load of the two sides | Open, neutralization with its own driver fixes it nominally for 20 uW (see Kickback near threshold) |
| An early comparison of attempts was misread | Two parallel runs printed their results without a name | Every result line carries its run name |
