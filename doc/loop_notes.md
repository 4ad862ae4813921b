# Self-oscillation loop

## Design

The loop clocks the comparator during a conversion. It makes CMPRDY from OUTP or OUTN, ends each evaluation as soon as a decision is there, and starts the next one after a delay that sets the bit cycle. EN from the logic gates CLKC, so EN low holds the comparator in reset and no stray edge appears after the last decision.

A decision raises one comparator output. That output, in series with an NMOS gated by CLKC, empties the delay node DLY, and the delay detector then drops GO, which takes CLKC low. As soon as CLKC is low the discharge path opens and DLY charges again from VDD through an rppd of about 39 kOhm. The comparator resets while DLY ramps, so its reset time is no longer in series with the delay. When DLY passes the detector's trip point GO rises, and the NAND of EN, GO and RDYB raises CLKC again. RDYB (the NOR of the outputs) keeps CLKC low until both outputs have really fallen, which matters only if a reset were ever slower than the ramp.

The delay capacitance is a small cap_cmim (about 21 fF) in parallel with the gate of a 3.5/2.5 um PMOS whose source, drain and well sit on VDD. The PMOS is inverted from the start of the ramp up to the trip point, so over that range it behaves as a plain capacitor of roughly 100 fF. Its capacitance follows the transistor corner (thinner oxide at ff) and not the capacitor corner. We chose it because an RC of rppd and MIM alone spreads 1.49 times between the bcs and wcs passive corners, which is more than the 1.467 that the window of 4.5 to 6.6 ns allows even before the transistors and the temperature add their part. With most of the capacitance in the gate, the passive corners move only the resistor (and the MIM share), and the fast transistors lengthen the delay slightly, the way the slower comparator at ss needs.

The detector is a skewed inverter (PMOS 2/0.13 um, NMOS 0.3/0.7 um) whose trip point lies between VDD/2 and VDD minus the PMOS threshold. Slow transistors and a low supply trip earlier on the ramp and take back part of the slower comparator. A stronger skew would compensate more, but its trip point also follows the threshold's temperature drift, which lengthens the hot corners. The NMOS length of 0.7 um balances the two ends (see Attempts).

### Slow cycles

For a wait of 1 to 12 cycles, the logic raises SLOW from the wait's bit-cycle to the end of the conversion. SLOW opens a 2 um PMOS that otherwise shorts a short rhigh resistor at the VDD end of the charging path, so every cycle from there on gets about 0.9 ns longer at ss_cold, the 12 wait cycles and the decisions after them alike. The reference then recovers about 18 ns longer before decision Nc, and the steps after the wait land further apart.

Three choices shaped it:

- A MIM switched onto DLY through a transmission gate added only 0.14 ns of the 0.8 ns we wanted, because DLY ramps between about 0.2 and 0.65 V, where neither half of the gate conducts well at ss_cold. A switch at the VDD end always has the full supply on its gate.
- The first version used 8.4 kOhm of rppd. It added 0.82 ns at ss_cold but 1.07 ns at ff transistors with wcs passives at 95 C, where the PMOS gate capacitance is largest, and there the relaxed conversion then ended only 7.6 ns before the rising CLK edge (10 ns required). rhigh falls by about 27 % from -40 to 95 C, so the added time is now nearly the same at both ends (0.91 and 0.81 ns).
- The longest wait (Nd 15) has only 10.1 ns to spare at that crossing without slow cycles, so 23 slow cycles could add at most 0.44 ns each. Waits of 13 to 15 cycles therefore get none. They are long enough without them.

The main rppd was shortened from 74 to 72.5 um to pay for the PMOS's on-resistance, so the plain cycle stayed within 0.3 % of what it was.

The model showed the need. With the loop cycle taken at the plates' real common mode (model notes, The loop cycle in the model), sndr_relaxed at ss_cold fell to 55.83 dB. Longer wait cycles alone gave back 0.37 dB in the model, and longer cycles from the wait on gave 0.53 dB.

| Port | Direction | Description |
|---|---|---|
| EN | in | high runs the loop, low holds CLKC low |
| OUTP, OUTN | in | comparator outputs, both low in reset, one rises per decision |
| CLKC | out | comparator clock, low resets, high evaluates (3 fF wire estimate) |
| CMPRDY | out | OUTP or OUTN, to the logic (10 fF in the bench) |
| SLOW | in | from the logic, high lengthens every cycle by about 0.9 ns at ss_cold |
| VDD, VSS | supply | |

## Results

The loop bench decides a 1-LSB input at 0.55 V common mode, the comparator's slowest decision, with 5 fF on each output and 10 fF on CMPRDY. cycle_ns is the mean of 24 periods and cycle_max_ns the longest one. The power columns scale the energy of one cycle to 23 cycles a conversion at 5 MS/s. Every figure is from the schematic, with the comparator that was in the tree on 2026-12-24 (the version with the reset hold and the 3u/0.13u tail, as edited that morning), run with `signoff sim signoff/meredecap.toml loop --corner CORNER` for the four corners and `signoff sim benches/crossings.toml loop --corner CROSSING` for the crossings (doc/crossings.md).

| Corner | cycle_ns | cycle_max_ns | start_ns | loop_power_uw | comparator_power_uw |
|---|---|---|---|---|---|
| tt | 5.64 | 5.66 | 0.11 | 30.5 | 46.1 |
| ss_cold | 6.42 | 6.43 | 0.15 | 25.8 | 34.2 |
| ff_cold | 4.74 | 4.76 | 0.09 | 35.6 | 57.0 |
| ff_hot | 5.39 | 5.41 | 0.09 | 38.2 | 63.5 |

The limits are 4.5 ns for the mean and 6.6 ns for the longest cycle, at every corner and crossing. The crossings are in doc/crossings.md. The widest of them, ff transistors with wcs passives at 95 C, gives 6.44 ns mean and 6.46 ns longest, and the shortest crossing mean is 5.46 ns (ff, 1.14 V, 95 C). At ss_cold the 23 cycles of relaxed mode take 23 x 6.43 = 148 ns, so with 2 ns of start and 5 ns for one slow decision the conversion ends about 15 ns before the rising CLK edge (budget 10 ns). The loop power at tt is 30.5 uW against a budget of 30 uW. It is higher at the fast corners because the detector passes crowbar current on the slow ramp.

With SLOW, `signoff sim signoff/meredecap.toml loop --corner CORNER --samples 0` on 2026-12-25 (from 20:05 UTC, schematic) gives:

| Corner | cycle_ns | cycle_max_ns | slow_cycle_ns | loop_power_uw |
|---|---|---|---|---|
| tt | 5.62 | 5.63 | 6.28 | 30.5 |
| ss_cold | 6.45 | 6.46 | 7.36 | 25.8 |
| ff_cold | 4.70 | 4.71 | 5.30 | 35.5 |
| ff_hot | 5.34 | 5.35 | 5.80 | 38.1 |

The bench holds SLOW low for the cycle rows and then runs 20 cycles with it high for slow_cycle_ns. At the crossings SLOW adds 0.44 to 1.04 ns (doc/crossings.md).

## Attempts

The first cut charged DLY from RDYB through the rppd into an 80 fF MIM, so the comparator reset came before the ramp, and its detector had a 0.3/1 um NMOS. Every attempt below was run on all four corners and the four crossings that differ from them, with a copy of the loop bench that also prints the phase times of one cycle, under a configuration in build/ that has the same kit, options and corners as signoff/meredecap.toml and benches/crossings.toml. The first six used the comparator as it was at 09:50 on 2026-12-24, the rest the one in the tree at 10:45.

| Attempt | Change | Shortest cycle_ns | Longest cycle_max_ns | Ratio |
|---|---|---|---|---|
| first cut | as above | 4.30 (ff_cold) | 6.73 (ff, wcs, 95 C) | 1.56 |
| 1, balanced detector | PMOS 1/0.13 um, NMOS 0.5/0.13 um | 3.67 (ff_cold) | 6.61 (ss_cold) | 1.80 |
| 2, divider on DLY | rppd and an NMOS gated by RDYB from DLY to VSS, balanced detector | 4.16 (ff_cold) | over 6.8 (ss_cold, 24 cycles not reached) | over 1.6 |
| 3, resistor-loaded detector | PMOS 0.5/1 um near its zero-temperature-coefficient point with 170 kOhm of rppd as load | 5.14 (ff_cold) | over 7.4 (ss, bcs and ss_cold) | over 1.44 |
| 4, reset beside the ramp | DLY charged from VDD, discharge gated by CLKC, NAND3 with RDYB, first-cut detector, MIM 8.45 um | 4.33 (ff_cold) | 6.59 (ff, wcs, 95 C) | 1.52 |
| 5, weaker skew | as 4, detector NMOS 0.3/0.7 um, MIM 8.9 um | 4.36 (ff_cold) | 6.52 (ff, wcs, 95 C) | 1.50 |
| 6, stronger gate chain | as 5, GO inverter 1/0.6 um, NAND 2/3 um | 4.58 (ff_cold) | 6.95 (ss_cold) | 1.52 |
| 7, gate capacitor | as 5, MIM 4.5 um and PMOS gate 3/2.5 um | 4.63 (ff_cold) | 6.37 (ss_cold) | 1.38 |
| 8, kept | as 5, MIM 3.7 um and PMOS gate 3.5/2.5 um | 4.74 (ff_cold) | 6.46 (ff, wcs, 95 C) | 1.36 |

The balanced detector of attempt 1 is nearly free of temperature (the delay at ff moves by 2.5 % from -40 to 95 C), but it gives back all process compensation, and the slow comparator at ss sets the top end. Attempts 2 and 3 tried to make the trip point follow the process and not the temperature. The divider made ss slower, because the NOR pull-up and the detector at ss add more than the divider takes away. The resistor-loaded PMOS was flat over temperature as intended, but its trip point moves only about 60 to 90 mV between ss and ff, which is far too little on a ramp of that slope. Attempt 4 takes the comparator reset (0.38 ns at ff_cold, 0.72 ns at ss_cold) out of the series path and removes most of the spread between the mean and the longest cycle. Attempts 4 to 6 show that detector skew and gate strength only trade the hot end against the slow end. The gate capacitor of attempts 7 and 8 is what finally brought the ratio under 1.467, because it takes most of the capacitance out of the passive corners.

Note that the delay now follows the decoupling array's corner only through its MIM share. Between ff_cold and ff transistors with wcs passives, the 12-cycle wait still lasts about 3.5 Ro Cdec in both cases (57 ns against 16.6 ns, 68 ns against 20.4 ns at -40 C).

## Open items

The loop meets both rows at every corner and crossing that was run. The fast end (4.74 ns at ff_cold) is still short of the 5 ns that would take the post-wait droop off decisions 7 to 11, and a larger gate share would move it further up at the cost of some of the hot margin (6.46 ns with wcs passives at 95 C). Mismatch was not run on the loop. The PMOS gate capacitor and the detector are sensitive to threshold mismatch, so the cycle spread under mismatch should be checked before the layout.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Loop slower at ss_cold after skewing the detector | The weak detector NMOS drove a wide NOR gate | A small inverter after the detector, then the NAND |
| Results lost between runs in a control loop | Vectors belong to the plot of the run that made them | Results kept in control variables (set) |
| Cycle at ff_cold 4.30 ns and at ss_cold 6.71 ns, outside 4.5 to 6.6 ns | rppd and MIM spread the RC by 1.49 over the passive corners, and the skewed detector added the threshold's temperature drift | Reset beside the ramp, and most of the delay capacitance in a PMOS gate |
| Longest cycle 0.14 ns above the mean at ss_cold | The comparator reset was in series with the ramp | DLY charged from VDD and released by CLKC |
| A resistor-loaded detector fired twice in some cycles | Its slow output edge crossed the next inverter's threshold more than once on the ramp | Not used |
