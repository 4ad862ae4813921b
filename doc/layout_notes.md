# DAC and decoupling array layout

The differential DAC (cell cdac) and the decoupling array (cell decap) are drawn by one klayout.db script, layout/cdac_layout.py, with the kit's cap_cmim, nmos and pmos PCells. `make layout` writes build/layout/cdac.gds and build/layout/decap.gds, `make layout_png` draws doc/core.png and `make kit_rules` runs our own LU.b and wide-metal check (scripts/kit_rules.py) on both cells. The Makefile includes layout/layout.mk, so these targets run from the project root.

![core](core.png)

## Capacitor array

Both sides share one array of 19 columns by 8 rows at a 6 um pitch, inside a ring of 58 dummy units. Each row belongs to one side (rows 1, 3, 4, 6 are TOPP, rows 0, 2, 5, 7 are TOPN). Every bit with an even unit count is placed point-symmetric about the array centre. The singles (bits 4 and 3), the bridge (B), the termination (T), the spare slots (S, no capacitor) and the LSB array (bits 2, 1, 0) sit in the inner rows of each side. The N side is the mirror image of the P side, except for X, a 2.1 um square capacitor (about 7 fF) from TOPP to ground in one of the P side's spare slots. TOPN has both rows beside the dummy ring (rows 0 and 7), so its strap carries 38.4 fF to ground against 28.8 fF for TOPP (extracted). As the plates fall in common mode during a conversion, that difference gave the converter an offset of about -2 LSB at tt. With X in place it reads about 0 at mid-scale (one conversions run at tt on the extracted DAC with a 7 fF capacitor added to the netlist, ngspice outside signoff, before X was drawn).

```
row 7 N  8 7 8 9 8 6 8 7 9 5 9 7 8 6 8 9 8 7 8
row 6 P  8 7 8 9 8 6 8 7 9 5 9 7 8 6 8 9 8 7 8
row 5 N  2 1 S 9 9 9 9 9 9 3 9 9 9 9 9 9 S T 2
row 4 P  2 T S 9 9 9 9 9 9 3 9 9 9 9 9 9 X 1 2
row 3 P  2 1 B 9 9 9 9 9 9 4 9 9 9 9 9 9 S 0 2
row 2 N  2 0 S 9 9 9 9 9 9 4 9 9 9 9 9 9 B 1 2
row 1 P  8 7 8 9 8 6 8 7 9 5 9 7 8 6 8 9 8 7 8
row 0 N  8 7 8 9 8 6 8 7 9 5 9 7 8 6 8 9 8 7 8
```

## Routes

The top plates of a row are joined by a TopMetal1 strap, which runs on over the plate edge at the row ends so that an end unit sees the same strap as any other. Two TopMetal2 spines beside the centre column (TOPP left, TOPN right, equal length) join the straps of their side and carry the TOPP and TOPN pins at the top edge. A Metal5 ground grid fills every gap between plates, as wide as the plate spacing allows (0.9 um between two plates), so the straps and spines are shielded from the tracks below wherever they cross. The dummy units and the spare slots are tied to this grid.

### Bottom-plate tracks

The bottom plates of a row reach their drivers on tracks that run under the plates of the row and leave the array on its side (P to the left, N to the right). A row holds up to five bits, so its tracks lie in five slots 0.6 um apart. Under the array the even slots are on Metal2 and the odd ones on Metal3, below a Metal4 ground plane that is open only round the via stacks up to the plates. Metal2 ground lines lie in the odd slots and Metal3 ground lines in the even ones, so every track has ground beside it and over it, and no track faces another track or the plate of another bit. Bit 9 takes the middle slot, and the bits that step last take the Metal3 slots. The plane ties to the grid in every column gap, and the Metal2 and Metal3 lines meet at the far end on bars that rise to it.

At the array edge the Metal2 tracks rise to Metal4. Between the array and the channel the even slots are Metal4 with Metal4 ground lines in the odd slots, and the Metal3 tracks rise to Metal5 just before the channel and cross it over those ground lines. The channel has a ground track between every two plate tracks, joined on a Metal4 strap below the crossing and tied to the ground lines that cross it.

A falling bottom plate drags every plate that couples to it and still sits on VREF, and the reference pays for that charge (Real-number model, Attempts on the SNDR rows). With the tracks side by side on Metal4, the first drawn DAC had 976 fF between its bottom plates. The present one has 78 fF (extraction of 2026-12-25, capacitance only), most of it in the channel and the driver columns, and the tracks carry more to ground instead (bit 9 390 fF, bit 0 59 fF of wiring in all).

### LSB node

The LSB node needs more care, because every femtofarad from a bottom plate to it moves the step of that bit by about a ninth of a femtofarad at the top plate. The LSB units at the row ends have their own strap, which drops through TopVia1 to a Metal5 island in the column gap. The island drops to a Metal2 line in the row gap next to the other side's row, and the bridge reaches the same line with a Metal5 tab. Each side has two such lines, one a row, with grounded guards on Metal2 and Metal4 1.2 um away on either side. The lines rise to Metal4 at the array edge. In the channel the LSB track comes first, next to the ground track, and every channel track ends where its last line lands.

The extracted LSB node carries 65 fF (P) and 68.5 fF (N) of wiring, about 50 fF of it to ground, and under 5.1 fF to any bottom plate, which is the node's own bit 2. The bridge is sized for that load, so the drawn bridge is larger than the 8/7 unit of an ideal array, and each side has its own size: 4.28 um square on P and 4.48 um on N. The N node's drop islands end beside the TOPP straps of the outer P rows (1.75 fF to TOPP), which takes part of every N LSB step to the other plate, while the P islands end beside the N side's own LSB straps. With equal bridges the N side's LSB steps were about 9 % short of the P side's. The same sizes stand in the schematic for LVS, which makes the schematic's LSB steps about a third too large on their own.

The wiring does not follow the capacitor corner of the units, so the LSB steps move against bit 9 by about 5 % from ff to ss. The bridges are trimmed so that the steps sit between the corners: in the model bench's step deck, bit 2 reads 0.02 to 0.08 LSB long at tt, against 0.05 short at ff_hot and 0.15 long at ss_cold (2026-12-25, extracted).

## Drivers

Each side has two stacks of driver bands beside the array with a channel of vertical Metal3 tracks between them, one track per net. The join of the attenuating bits' floating bottom plates (doc/converter_notes.md, Input range) sits in the P side's clock stack and its NOR in the N side's, so the join's two gate signals and the N plates of bits 7 and 6 cross below the array. The inner stack is mirrored so that both reach the channel on Metal2. Each band holds the devices of one bit (or one clock gate) with a substrate tie and, for the PMOS, a well tie. Nets used by both stacks have two tracks joined above the array on Metal4. Nets shared by both sides cross below the array on Metal4, 0.25 um apart. The crossing N plates of bits 7 and 6 each lie between two ground lines, and each P plate has an open line of the same length between ground lines below them, so the two plates of a joined pair carry about the same wiring (bottom7 274 and 283 fF, bottom6 249 and 258 fF of extracted wiring in all). Before the guards the N plate of bit 7 ran beside clock_bar over the whole width (35.5 fF) and the balancing line of the P plate beside CLK (41 fF). The ports are labelled on their Metal3 tracks at the bottom edge.

## Area

| Cell | Size (um) | Area (um2) |
|---|---|---|
| cdac | 252.62 x 79.20 | 20008 |
| decap | 139.70 x 54.20 | 7572 |

The two cells alone take 27580 um2, which is above the 0.015 mm2 that the architecture (Budgets) gives the whole macro. This stays open. The DAC was 253.26 um wide (20337 um2) until the join of the attenuating plates and its NOR were widened on 2026-12-25, and then 257.34 um (20664 um2) until the attenuating input gates became single NMOS on the switches' boosted gates, which took the four PMOS halves out of the bit-7 and bit-6 bands (Switch distortion on the drawn DAC, in the switch and DAC notes).

## Results

`signoff run signoff/cdac.toml` and `signoff run signoff/decap.toml` in the clean-clone CI runs of 2026-12-25 from 15:24 and 16:26 UTC, with the attenuating input gates on the switches' boosted gates, extracted layout (capacitance only): both SIGNOFF PASS, zero DRC errors in the kit's KLayout deck, netgen's LVS match for both cells, and the planted layout fault caught. `make kit_rules` on the same layout finds no violation of our own latch-up tie and wide-metal checks.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| capacitance.dac_pf (pF) | 1.270 | 1.385 | 1.155 | at least 1.0 |
| capacitance.decap_ratio | 7.663 | 7.678 | 7.646 | at most 8 |

The extracted wiring is 4577 fF in cdac, 84 fF of it between bottom plates (sum of the capacitors in the extracted netlist of the 15:24 UTC run; 4745 and 83 fF with the CMOS input gates, 4678 and 78 fF before the join was widened), and 112 fF in decap. The first drawn DAC had 3658 fF of wiring, 976 fF of it between bottom plates.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: LSB top plates floating | Via4 of the drop landed outside its Metal5 island | Taller island, grid cut over the whole row |
| LVS: bit 9 had 34 units and bit 8 had 14 | Typo in the outer-row pattern | Palindromic pattern checked for counts |
| DRC M2.b, LVS shorts after splitting the driver stacks | Metal2 lines from both stacks crossed in the channel | Separate track sets for each stack, joined on Metal4 |
| Fault not caught | The clean run also printed "LU.b" | The fault now matches the finding text |
| Extracted converter 4 to 6 LSB off, bit 2 step 1.27 LSB short, bit 8 1.14 LSB short | The LSB node ran as a Metal4 track along the inner rows, 51 fF beside bit 9's track, and its channel track lay between bit 4's and CLK's (13 fF each), so the node carried about 100 fF of coupling | LSB lines in the row gaps with ground guards, LSB track next to the ground track, channel tracks cut to length, bridge resized for the node's ground load |
| Bit 8 step 0.25 LSB short after that | The row strap stopped at the centre of the end units, four of bit 8's sixteen | Strap runs on over the plate edge at the row ends |
| DRC M2.b after the attenuating bit moved to bit 7 | The Metal2 ends of the two driver stacks met on neighbouring tracks | One spare track pitch between the two track sets |
| Converter 7 LSB off near codes 888 and 135 on the extracted DAC (decisions 2 and 3 early) | The floating bottom plates of bits 7 and 6 left their extracted wiring (about 200 fF a plate, mostly the Metal5 bottom plates and tracks to ground) in series with the units, so the top plate saw more capacitance before decision 3 than after | The two sides' plates joined while they float (drivers on the P side, guarded crossing) |
| Offset of about -2 LSB at every corner | TOPN's two rows beside the dummy ring, 7 fF more than TOPP | Trim capacitor X on TOPP |
| Switch distortion -64 to -51 dBc after the join came in | The N plate's crossing line ran beside clock lines, and the held samples now pass through the plates' nonlinear capacitance as the joined plates move (doc/converter_notes.md) | Guards and balancing lines; the rest came from the attenuating plates' CMOS input gates, now NMOS on the switches' boosted gates (switch and DAC notes) |
| Two layout builds at once (the planted faults' copies) failed in the kit's PCell library with a missing /tmp/rfcmim_code_pre.py | The library writes a preprocessed module under the temporary folder by a fixed name and deletes it after loading | Each layout build sets TMPDIR to a folder of its own under build/layout |
| sndr_relaxed 3 to 4 dB short in the model, droop on the reference about twice the charge balance | The bottom-plate tracks ran side by side on Metal4 under the plates, 976 fF between bottom plates; every falling plate dragged its neighbours on VREF down | Checkerboard of Metal3 and Metal4 tracks and ground lines (252 fF), ground tracks in the channel (145 fF), Metal3 tracks across the channel on Metal5 (103 fF), then Metal2 and Metal3 tracks under a Metal4 plane (78 fF) |
| N side's LSB steps 9 to 10 % short of the P side's | The N LSB node's drop islands end beside TOPP straps (1.75 fF) | A bridge of its own size on each side, trimmed on the extracted steps |
| DRC M4.c1 at the first layer change of the Metal3 tracks | The Metal4 piece ended at the centre of its Via3 | The piece runs 0.15 um past the via |
| DRC M4.d (area) on the first crossing pads | 0.4 x 0.3 um Metal4 pads under the 0.144 um2 minimum | 0.5 x 0.3 um pads |
| A plane via check passed no via on the edge slots | The 0.4 um check square reached past the plane's edge over the outer tracks | The plane reaches 0.05 um further and the check uses the via with its enclosure |
