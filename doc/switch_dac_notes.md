# Sampling switch, DAC and decoupling array

These notes cover the three analog blocks in front of the comparator: the bootstrapped sampling switch (one per side), the differential capacitive DAC with its drivers, and the MIM array that holds VREF inside the macro. All figures below come from the block testbenches run with `signoff sim` unless a line says otherwise.

## Sampling switch

The switch is a bootstrapped NMOS split into two halves in series (a T-switch). While CLK is high, an 800 fF MIM boost capacitor sits between the input and the common gate of both halves, so the gate follows VIN with about 0.9 VDD on top. The same boosted gate (BOOST) also drives the input gates of the DAC's attenuating units on that side (Attenuating input gates, below). On the falling edge of CLK the gate is discharged through a cascode, and a short delay later the node between the halves (`middle`) is clamped to VSS. The boost capacitor is recharged to VDD during hold.

| Pin | Description |
|---|---|
| VIN | input pin, 0 to 1.05 V |
| VOUT | DAC top plate |
| CLK | logic level, high tracks, falling edge samples |
| BOOST | boosted gate, to the DAC's attenuating input gates (BOOSTP, BOOSTN) |
| VDD, VSS | supply |

We split the switch because of hold leakage at ff_hot. At the end of a conversion the top plates sit near -0.06 V, so an off switch with its gate at VSS has Vgs = +0.06 V. A single device leaks about 10 nA/um at that point with 1 V across it, and much less when the input is close to the plate, so the leakage would depend on the input and show up as a differential error of a few LSB. With the middle node clamped, the output half always sees the same 60 mV across it on both sides, and its leakage becomes common mode.

The halves are sized unequally. The input half (9 um) has its channel charge go back to the input and its hold leakage into the clamp, so it can be wide. The output half (2 um) sets most of the on-resistance, but its charge injection and its leakage land on the top plate, and under mismatch its leakage turns differential. It was doubled from 1 um to cut the tracking lag (below), and the droop under mismatch at ff_hot still stays under the limit at that width. Minimum length is used throughout, because in this kit the minimum-length NMOS leaks the least (2.7 nA/um at ff_hot with 60 mV across, against 33 nA/um at 0.5 um).

The tracking lag is the time by which the top plate follows a moving input, through the 100 Ohm driver and the switch into the 1.2 pF plate. The first cut (3 um and 1 um halves, 300 fF boost capacitor) lagged 1.71 ns at tt, which was most of the 64-sample record's code error of 3 LSB. The present sizes lag 0.78 ns at tt and at most 0.92 ns at ss_cold (`lag_ns`, switch testbench) with the 600 fF boost capacitor of that step. The boost capacitor grew with the gate load so that the gate still sits about 0.9 VDD above the input, last to 800 fF when the DAC's attenuating gates and about 25 fF of their extracted route came onto the gate. The lag is now 0.79 ns at tt and 0.97 ns at ss_cold.

The wider output half adds junction and overlap capacitance on the top plate. In hold at tt the switch presents 1.83 fF on VOUT against 0.92 fF before, so about 0.9 fF more per side (AC run of the switch alone with CLK low and VIN at 0.5 V, outside signoff). Against about 1.2 pF of plate this moves the full scale by under 0.1 %.

### Clock sequence

Three internal phases come from CLK: `clock_bar`, `clock_late` and `clamp_gate`. The last one is a weak inverter loaded by two MOS capacitors, which gives a few hundred ps of delay.

At the rising edge the discharge path opens first (`clock_bar`), then the transfer PMOS turns on (`clock_late`) and charges the gate from the boost capacitor, and only after that is the bottom plate of the boost capacitor released (`clamp_gate`). The bottom plate must not float while the top plate shares its charge with the gate, or both plates are pulled below ground. The bottom plate then follows VIN through a deliberately slow device (0.15/3 um). After a full-scale step the output catches up before the gate is fully boosted, so the gate never gets more than 1.5 V above either end of the channel.

At the falling edge the gate discharges through the cascode, which sets the sampling instant. The bottom plate is grounded at the same time, and the middle clamp follows after the delay. In track the cascode tail is parked at VDD by a small PMOS, so the cascode has at most about VIN across it.

### Device voltages and wells

Every node that reaches VIN + VDD (the gate and the boost top plate) touches only these devices:

- the gates of the two main halves, whose gate-to-substrate voltage is the stated exception (about 2.2 V at ff corners)
- the gates of the DAC's four attenuating input NMOS, whose channels carry the input as the main halves' do, with the same exception
- PMOS devices whose n-well is tied to the boost top plate
- three NMOS devices in p-wells isolated by nBuLay and tied to their own sources: `xfollow` and `xtransfer_on` share one well on `boost_bottom`, and `xcascode` has its own well on `discharge_tail`

The isolated wells and the n-well on the boost top plate are a layout requirement. The n-well to substrate junction on the boost top plate sees up to about 2.2 V, which is a well junction and not a device terminal. The junction of the isolated well on `boost_bottom` is covered by a 3 fF wiring estimate, and the one on `discharge_tail` is not modelled.

The first-cut switches drew about 0.6 uW together from VDD at 5 MS/s (a private copy of the switch testbench at tt, VDD current averaged over one 200 ns period, DAC clock inverter included). The present sizes were not measured again. Their gate and boost capacitance is about 2.5 times larger, so we expect about 1.5 uW, still far below the 15 uW budget.

## DAC

Each side has an MSB array of 32, 16, 8, 4, 2 and 1 units plus the redundant unit, and an LSB array of 4, 2 and 1 units plus a termination unit behind a bridge capacitor. The unit is one cap_cmim of 3.41 um square (18.0 fF typical, 16.2 fF at the low capacitor corner), and every unit is its own instance. The top plate sees 65 units during a conversion.

| Bit | Units | Step (LSB) | NMOS | PMOS |
|---|---|---|---|---|
| 9 | 32 | 256 | 4 um | 12 um |
| 8 | 16 | 128 | 2 um | 6 um |
| 7 | 8 | 64 | 1 um | 3 um |
| 6 | 4 | 32 | 0.5 um | 1.5 um |
| 5 | 2 | 16 | 0.3 um | 0.8 um |
| 4 | 1 | 8 | 0.3 um | 0.5 um |
| 3 | 1 (redundant) | 8 | 0.3 um | 0.5 um |
| 2, 1, 0 | 4, 2, 1 behind the bridge | 4, 2, 1 | 0.3 um | 0.5 um |

The DN bits map the same way on the TOPN side. Each bit has one inverter with its PMOS source on VREF and its NMOS source on VSS, so a low bit holds the bottom plates at VREF and a high bit pulls them to VSS. The NMOS gets 0.125 um a unit. The PMOS is three times wider, because after any step the plates of every bit still on VREF are pulled down with the top plate and must be restored through their PMOS within the same loop cycle.

The bridge capacitor is 3.71 um square (21.3 fF), which is 8/7 of a unit plus 1/7 of the estimated 5 fF parasitic on the LSB node. A private bench that switches the bits one by one gives LSB-array steps within 0.25% of half the next step at tt, ss_cold and ff_hot, so the correction holds over the capacitor corners.

The LSB node is reset to VREF by a PMOS while CLK is high. During a conversion the node can only fall, and with all LSB bits switched and the top plate down by 1.1 V it reaches about 0.1 V. A reset to VSS would push it about 0.8 V below ground and forward-bias the drain junction of the reset device. The termination unit has its bottom plate on VSS.

Wire loads are cparasitic estimates: 15 fF on each top plate, 1 to 12 fF on the bottom-plate nets and 4 fF on each LSB node.

Since then the array has been drawn (doc/layout_notes.md), and every converter bench runs on its extracted netlist. Bits 7 and 6 are now the attenuating units, with their bottom plates joined across the sides while they float, and the bridge is 4.25 um square for the drawn LSB node (doc/converter_notes.md, Input range). The table above and the bridge and wire-load paragraphs describe the first cut.

## Decoupling array

The array is ten cap_cmim units of 24.5 um square (about 900 fF each) plus a 40 fF wiring estimate, 9.1 pF in total at tt. This is about 7.65 times the DAC side and leaves room for the wiring of the drawn array under the limit of 8.

## Testbenches

| Bench | What it does |
|---|---|
| capacitance | DAC in its reset state (bits low, CLK high), 1 V AC on TOPP at 1 MHz with every other node on a source. `dac_pf` is the imaginary part of the current over 2 pi f. `decap_ratio` is the array measured the same way over `dac_pf`. |
| switch | Both switches with the real DAC (its attenuating units follow `in_p` and `in_n`), the comparator itself on the plates (in reset through the tracks and the sine, evaluating through the droop case; a PMOS stand-in of its input pair, 24/0.8 um, until 2026-12-25), VREF behind 250 Ohm with the decoupling array, inputs behind 100 Ohm and clock edges of 150 ps. Supplies ramp from zero with every node at zero. |
| dac_steps | Both switches sample 0.5 V, then each DAC bit steps on TOPP against a 10 Ohm reference; the error of each step against its weight, scaled from the 256-LSB step. The run starts in track (CLK high from time zero), so the switches, the LSB reset and the input gates set every node that floats in hold, and the operating point converges without ngspice's transient fallback (since 2026-12-25; the figures did not move by more than 0.0002 LSB). |
| dac_settling | Both switches sample 0.5 V (the attenuating units follow the switch inputs), then DP9 rises 5 ns later through 200 Ohm. VREF is fed through 2 kOhm with the decoupling array on the internal node. |

The switch testbench prints these figures:

- `settle_lsb` is the worse of two full-scale steps (2 V differential, one each way) at the end of the 30 ns track, in LSB of 1.92 mV differential.
- `droop_lsb` is the change of the held difference over 160 ns. Both plates are first brought near -0.06 V (64 units switched on P and 24 on N, input 0.722 and 0.178 V, so 0.45 V common mode). The droop depends steeply on the plate voltages, so the testbench prints them, and they must land within a few mV of each other.
- `lag_ns` is the tracking lag, the difference between input and plates just before the sampling edges at 1050 and 2050 ns over the input's slope there, averaged over the two edges (opposite slopes, so an offset cancels).
- `thd_db` comes from 16 held samples, one per 125 ns and each 10 ns after its sampling edge, of a full-scale 500 kHz sine at 0.55 V common mode. The samples cover exactly one period, so harmonics 2 to 8 fall in their own DFT bins. One track before them only leads in (since 2026-12-25): it follows the droop case, after which the attenuating bottom plates sit far from mid-range, while in the converter, and here from the second track on, every track starts from plates that the join left near mid-range. The pins then reach 1.05 V, which also sets the worst case for the device voltages. The method returns -72.0 dB for an added cubic term of 0.001, as expected.
- `vmax_v` is the largest voltage between any two terminals of any MOS in either switch over the whole transient, the gate of the main halves against the substrate left out. That one is printed as `vgate_sub_v`.

In `dac_settling` the reference recovers with a 20 ns time constant and drags both plates with it, so the raw difference never settles to 0.5 LSB within a loop cycle. We take this out with the slope of the held difference against VREF, fitted between 20 and 60 ns after the edge, and `settle_ns` is the last time the rest lies outside 0.96 mV, counted from the DP9 edge at the DAC pin. `droop_mv` is the largest VREF drop after the edge.

## Results

| Figure | tt | ss_cold | ff_cold | ff_hot | Requirement |
|---|---|---|---|---|---|
| capacitance.dac_pf | 1.187 | 1.302 | 1.072 | 1.073 | at least 1.0 |
| capacitance.decap_ratio | 7.649 | 7.667 | 7.627 | 7.627 | at most 8 |
| switch.settle_lsb | 0.0009 | 0.0009 | 0.0012 | 0.0050 | 0.25 |
| switch.droop_lsb | 0.008 | 0.001 | 0.003 | 0.007 | 0.25 at ff_hot |
| switch.thd_db | -62.1 | -57.5 | -63.6 | -66.5 | -70 |
| switch.vmax_v | 1.406 | 1.406 | 1.452 | 1.446 | 1.5 |
| switch.vgate_sub_v | 2.169 | 2.121 | 2.217 | 2.214 | stated exception |
| switch.lag_ns | 0.78 | 0.92 | 0.62 | 0.73 | well below 1 ns (first cut 1.71 at tt) |
| dac_settling.settle_ns | 0.65 | 0.85 | 0.40 | 0.42 | about 1.7 at ss_cold (2 ns less 0.3 ns logic) |
| dac_settling.droop_mv | 23.6 | 23.9 | 23.1 | 23.0 | budget in the architecture |

These rows describe the first cut and the schematic DAC; the figures on the drawn DAC are in the README's results table and doc/crossings.md. The capacitance rows are from the first cut. The switch and dac_settling rows are from `signoff sim signoff/meredecap.toml switch --corner CORNER` (and dac_settling) on 2026-12-24, schematic, with the attenuating DAC then in the tree. The distortion misses -70 dBc at every corner. It comes from the attenuating units' input path and not from the switch: the same bench with the units' INP and INN tied to VREF gives -81.5 dBc at tt with the present switch, and the first-cut switch gives the same -62.1 dBc with the attenuating DAC.

Each testbench runs in about 10 s a corner. With mismatch, `switch` at ff_hot over 4 samples gives `droop_lsb` from 0.078 to 0.290 with the present 2 um output half (0.016 to 0.159 in the first cut with 1 um, against the first-cut DAC), so one sample misses 0.25, `dac_settling` at ss_cold over 2 samples gives `settle_ns` from 0.85 to 0.90, and `capacitance` at tt over 2 samples gives `dac_pf` from 1.1869 to 1.1879.

At ss_cold the switch reaches 0.25 LSB about 22 ns into the track (private copy of the switch testbench), so about 8 ns of the track are left. The DAC drivers have about twice the speed they need and could be made smaller once the loop cycle is known.

## Switch distortion on the drawn DAC

On the drawn DAC the clean-clone CI run of 2026-12-25 from 03:47 UTC read `thd_db` at -51.4, -38.7, -48.6 and -53.9 dBc at tt, ss_cold, ff_cold and ff_hot, against -70. The transistor record's codes at tt had their second to fifth harmonics at -70.9, -71.9, -71.7 and -80.4 dBc (64 samples, -1 dBFS, run of 2026-12-25 07:27 UTC), so most of that was in the bench and not in the conversion. The attempts, each with `signoff sim signoff/meredecap.toml switch --corner C` on the extracted DAC on 2026-12-25:

| Attempt | tt | ss_cold | ff_cold | ff_hot | Kept |
|---|---|---|---|---|---|
| before (stand-in of the comparator input) | -51.4 | -38.7 | -48.6 | -53.9 | |
| 1. the comparator itself on the plates, in reset while they track and hold | -73.0 | -38.5 | -73.9 | -77.6 | yes |
| 2. the join of the attenuating plates driven harder (below) | -73.1 | -57.1 | | | yes |
| 3. one lead-in track before the 16 samples | -73.3 | -60.8 | | | yes |
| 4. attenuating input gates three times wider (bit 6 four times) and their drivers twice | | -65.9 | | | no |
| 5. attenuating input gates six times wider (bit 6 eight times) and their drivers four times | | -67.2 | | | no |
| 6. a charge readout in place of the held voltage (both plates held at 0.55 V from 10 to 80 ns after each edge, charge from the current), with attempt 1 | (-58.2) | | | | no |
| attempts 1 to 3, with the NOR's NMOS also three times wider | -73.2 | -60.9 | -74.2 | -77.8 | yes |
| 7. the attenuating input gates as single NMOS on the switches' boosted gates (below) | -86.7 | -80.7 | -88.3 | -84.8 | yes |

Attempts 2 and 3 were run with the NOR's NMOS still at 0.3 and 0.6 um; the last row is the design as it stands, with attempts 1 to 3 and 7 in it. Attempts 4 and 5 were run on copies of the project with attempt 3's bench.

The stand-in held its source, drain and bulk at VDD, so with the plates between 0.05 and 1.05 V its channel turned on and off within the sine. The comparator in reset holds its pair's drains low with the tail off, and the pair shows no channel, as in the converter's track phase. In the droop case the comparator evaluates, which adds the most capacitance to the plates and raises the droop at ff_hot from 0.002 to 0.106 LSB, against 0.25.

At ss_cold the join of the attenuating bottom plates turned on only 5 to 10 ns after the sampling edge, and settled with a time constant of about 3.5 ns. The extracted join gate (short_on) carries 122 fF of wire, and the NOR that drives it had four 1.2 um PMOS in series. At 10 ns the two plates of bit 7 still differed by 0.13 V for a full-scale input, and the held difference moved by 2.8 % until 30 ns. The NOR's PMOS are now 9.6 um (two fingers each), its NMOS three times wider, the join devices three times wider and the inverter for their PMOS halves as well (circuits/cdac.sp); the drawn DAC grew from 253.26 to 257.34 um in width. In a conversion at ss_cold decisions 2 and 3 are taken in that window, so they too now see plates that have nearly settled; no conversion figure moved at ss_cold (code error 2 LSB before and after, conversions bench).

The first of the 16 samples followed the droop case, whose bits leave the attenuating plates at 0.26 V, and at ss_cold the input gates left that plate 15 mV short after the track. In a conversion no track starts there: after the last decision DP7 and DN7 are low, the join closes again and the plates meet near mid-range, as they do here after every later sample.

After attempt 3 what was left at ss_cold was the attenuating plates' tracking near mid-range, where both halves of their CMOS input gates were weak at the cold slow corner: up to 5 mV on bit 7 and 12 mV on bit 6 at mid-range on the steep part of the sine, 0.1 to 0.6 mV at the ends (waveforms of the attempt-3 run). Wider input gates helped less than their width (attempts 4 and 5). The switch itself read -70.5 dBc at ss_cold in the held voltage 1 to 3 ns after the edge, before the join (waveforms of the attempt-1 run), and we took that for a floor of the switch; with the attenuating plates tracking linearly (attempt 7) the whole bench reads -80.7 dBc there, so most of that reading came from the attenuating plates as well. Attempts 4 and 5 are not kept: they miss the row, widen the DAC, and put more junction capacitance on the inputs.

The charge readout (attempt 6) was meant to read what the conversion reads at balance. It gave -58.2 dBc at tt, worse than the held voltage, while the record's codes show no harmonic above -70.9 dBc, which points to the readout disturbing something that the conversion does not; the comparator's floating tail and the joined plates both move when the plates are forced, and which of them it is was not run down. The readout was dropped.

### Attenuating input gates

The attenuating plates follow the input through one NMOS each, gated by the sampling switch's own boosted gate (BOOST, which reaches the DAC as BOOSTP and BOOSTN). That gate sits about 0.9 VDD above the input while CLK is high, so the input devices see the same drive at every input level, and they turn off together with the top plates at the falling edge. They replace a CMOS pair on CLK (track and track_bar), which was barely on near mid-range at ss_cold. The table gives the difference between the input and the plates of each side, taken differentially 0.1 ns before the sampling edges of the switch bench at ss_cold (private copy of the bench with the plates saved, extracted DAC, 2026-12-25), for a few of the 16 input levels of the sine.

| in_p at the edge (V) | bit 7, CMOS pair (mV) | bit 7, boosted NMOS (mV) | bit 6, CMOS pair (mV) | bit 6, boosted NMOS (mV) | top plates (mV) |
|---|---|---|---|---|---|
| 0.056 | +0.07 | +0.08 | +0.14 | +0.16 | +0.38 |
| 0.289 | -1.00 | -0.42 | -1.91 | -0.85 | -2.13 |
| 0.472 | -7.64 | -0.48 | -17.91 | -0.98 | -2.42 |
| 0.628 | +7.21 | +0.48 | +17.48 | +0.97 | +2.42 |
| 1.036 | +0.13 | +0.12 | +0.23 | +0.24 | +0.63 |

With the boosted gates the error follows the input's slope at every level, a lag of about 0.2 ns on bit 7 and 0.4 ns on bit 6 against about 1 ns on the top plates. A lag that does not depend on the level only shifts the phase of the sampled sine, so it costs no distortion. The PMOS halves are gone, which takes their junctions off the plates and the input pins, and the DAC is 252.62 um wide (was 257.34).

The boosted gate now carries about 35 fF more: the four input gates, about 25 fF of extracted route inside the DAC (mostly beside the DP3 and bit-9 tracks) and a share of the switch's 8 fF wiring estimate for the route from the switch to the DAC. At the rising edge that charge is drawn through the boost capacitor, and with the 1 um late ground device the capacitor's bottom plate dipped to -0.3 V at ff_cold, which put 1.57 V across the transfer start and stop devices (`vmax_v`). The late ground device is now 4 um, and the boost capacitor 800 fF so that the gate keeps its drive. The figures of the switch bench on the drawn DAC (`signoff sim signoff/meredecap.toml switch --corner C`, 2026-12-25) are:

| Figure | tt | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| thd_db (dBc) | -86.7 | -80.7 | -88.3 | -84.8 | -70 |
| settle_lsb | 0.006 | 0.032 | 0.001 | 0.010 | 0.25 |
| droop_lsb | 0.019 | 0.000 | 0.038 | 0.106 | 0.25 |
| vmax_v (V) | 1.44 | 1.45 | 1.47 | 1.46 | 1.5 |
| vgate_sub_v (V) | 2.11 | 2.06 | 2.15 | 2.14 | stated exception |
| lag_ns | 0.79 | 0.97 | 0.63 | 0.73 | |

The settling at ss_cold was 0.002 LSB before and reads 0.054 LSB with the 600 fF capacitor and the added load. The 800 fF capacitor brings it back to 0.032 LSB.

On the whole converter the 64-sample record at ss_cold (`signoff sim signoff/meredecap.toml record --corner ss_cold`, extracted DAC, comparator noise off, 2026-12-25) gives 55.22 dB of SNDR on the transistors, against 54.16 dB with the CMOS input gates, and the model reads 56.63 dB on the same samples, a gap of 1.42 dB (2.47 dB before). After a sine fit, the samples within 150 codes of mid-range leave 0.48 LSB rms (0.81 LSB before), and no harmonic of the record is above -72 dBc. The largest residuals now sit near codes 127 and 870 to 950, and the largest spur (-60.2 dBc) is in the first bin, not at a harmonic. At tt the record gives 56.71 dB and the model 57.28 dB (gap 0.57 dB), within the record's known scatter of the earlier 56.82 dB.

The join of the attenuating plates still follows track, which falls about 0.23 ns after the CLK edge. In the same private runs the join starts to conduct (short_on at 0.3 V) between 50 ps before and 50 ps after the boosted gates fall to 0.3 V above the input, at ff_cold and ss_cold alike, so the two overlap briefly. The distortion figures above are measured with that overlap. We did not remove it, because a later join would delay decisions 2 and 3 (see above).

## Problems met on the way

| Problem | Cause | Fix |
|---|---|---|
| Differential hold droop of a few LSB at ff_hot (estimate for one 5 um switch) | Positive Vgs of the off switch with the plates at -0.06 V, with a leakage that depends on the input | T-switch with the middle node clamped to VSS in hold, small output half |
| Droop up to 0.32 LSB in one of 4 mismatch samples at ff_hot with 2 um halves | Vt mismatch of the output half makes its common-mode leakage differential | Output half cut to 1 um, input half raised to 3 um. Now 0.016 to 0.159 LSB. |
| -72 dBc at tt with 6 um halves, while the tracking error alone was at -116 dB | Charge injection through the body effect. A sweep gave -77, -71 and -66 dB for 3, 6 and 12 um. | Smaller halves. It is now -78 dB with the comparator load, which is limited by that load's nonlinear gate capacitance. |
| Helper NMOS would see VIN + VDD (about 2.2 V) against the substrate | Their gates or drains sit on the boosted nodes | Isolated p-wells tied to their sources |
| Gate 1.73 V above the output after a full-scale step | The gate boosted with VIN while the 1.2 pF plate lagged behind | Slow follow device, now 0.15/3 um. The margin was rechecked after the comparator load was added. |
| Boost bottom plate at -0.27 V at the start of track, 1.5 V across the transfer devices | The bottom plate floated while the top plate shared its charge with the gate | Second ground device held until the delayed phase |
| Delay inverter output kicked to -0.26 V | Miller coupling through long-channel inverter devices | Minimum-length weak inverter with MOS capacitor load |
| Cascode at 1.44 V drain-source at ss_cold | The tail floated at VDD minus a cold threshold | Tail parked at VDD in track, cascode 4 um and discharge device 0.5 um |
| Droop testbench landed the plates at +0.10 and -0.05 V | The 0.3 pF of comparator input cut the DAC step, so the first choice of input and code no longer reached -0.06 V | New input and code, and the plate voltages are printed |
| Record code error of 3 LSB, mostly a tracking lag of 1.71 ns | 3 um and 1 um halves into 1.2 pF behind 100 Ohm | Halves 9 um and 2 um, boost capacitor 600 fF. Lag 0.62 to 0.92 ns. The droop under mismatch at ff_hot now reaches 0.290 LSB in one of 4 samples, still open |
| Droop testbench landed the plates at -0.04 and 0.00 V with the attenuating DAC | The attenuating units lift each plate by their share of VREF minus the input | 24 units on N and inputs 0.722 and 0.178 V, plates now -0.063 and -0.064 V |
| DAC testbench showed a 32 mV VREF dip before the step | The supply ramp left the plates near VREF, and the first track pulled them down | A first track clears the plates before the measured one |
| Distortion -51.4 dBc at tt on the drawn DAC while the record's codes had no harmonic above -70.9 dBc | The stand-in of the comparator input held its channel at VDD, so its gate capacitance switched between inversion and depletion within the sine | The comparator itself loads the plates, in reset as in the track phase: -73.0 dBc |
| Join of the attenuating plates on only 5 to 10 ns after the sampling edge at ss_cold | 122 fF of extracted wire on its gate behind four 1.2 um PMOS in series | NOR PMOS 9.6 um, NMOS, join devices and their inverter three times wider |
| Distortion -60.9 dBc at ss_cold, up to 18 mV of lag on the attenuating plates near mid-range | Their CMOS input gates on CLK were barely on near mid-range at 1.14 V and -40 C | Single NMOS input gates on the sampling switches' boosted gates: -80.7 dBc |
| 1.57 V across the switch's transfer start and stop devices at ff_cold | The DAC's gates and route on the boosted gate draw more charge through the boost capacitor at the rising edge, and its bottom plate dipped to -0.3 V behind a 1 um late ground device | Late ground device 4 um (1.47 V), boost capacitor 800 fF to keep the gate drive |

## Not covered yet

- The crossings are in doc/crossings.md. At ff transistors with wcs passives and 95 C the droop reads 0.346 LSB, over the limit, and the distortion misses -70 dBc at every crossing. Those runs had the stand-in of the comparator input on the plates and the earlier join, and they were not run again after the changes of 2026-12-25.
- A power-up with CLK held high was not run. The testbench keeps CLK low while the supplies ramp.
- The LSB node reset and the isolated wells need checking again after extraction, because their parasitics are estimates.
