# Whole converter

The whole converter runs as one ngspice transient: circuits/meredecap_core.sp with every block as transistors, the synthesised logic in d_cosim (benches/sar_logic.inc), and a stimulus (benches/converter.inc) that feeds CLK, the input pair and VREF through real source resistances. The conversions, startup and longest_wait benches are plain decks. The 64-sample record is a command bench (scripts/record.py), because it must write its own deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Codes are read from DOUT 1 ns after each rising DONE edge, and the input is read from the sources at each falling CLK edge.

## Scoring

code_error_lsb compares each code with a 10-bit mid-rise quantizer whose gain is fitted to the record by least squares (clipped codes left out) and whose offset is kept. The converter's own full scale is smaller than 2 Vpp (the fitted gain is printed with every run), so the conversions bench also prints code_error_fixed_lsb against the 2 Vpp range with no gain fitted. The startup bench never fits a gain to its first conversion. It scores that conversion with the gain of the four conversions that follow it in the same run.

## Input range

The sampled difference is attenuated so that the converter spans the 2 Vpp range. The bottom plates of bits 6 and 5 (six units a side) follow the input of their own side through a transmission gate while CLK is high. After the falling edge the gate opens and, once a delayed copy of CLK has fallen too, the plates go to VREF through a PMOS in series with the bit's driver. The sampled difference is then scaled by 1 - 6 Cu / Ctot while the steps keep their size, and the top plates start about 44 mV higher in common mode. The conversions bench (`signoff sim ... conversions --corner X --samples 0`, 2026-12-24, schematic DAC with its wire estimates, first-cut comparator, loop and switch) gave a full scale of 2.0458 Vpp at tt, 2.0542 Vpp at ss_cold and 2.0246 Vpp at ff_hot, with the code error at 1 LSB at all three.

full_scale_error cannot be met with a fixed attenuation. A code error of at most 3 LSB at the ends against the 2 Vpp quantizer needs the full scale between 2.000 and 2.012 Vpp, a window of 0.6%, while the top-plate parasitics spread it by 1.4% over the corners. The row stays open with its best figure.

The attenuating units add two costs. At every sampling edge they draw about 108 fC from the internal VREF (11.6 mV of droop before decision 1, common to both sides). Their charge also redistributes through the voltage-dependent parasitics of the top plates (comparator gates and switch junctions), which brings the switch bench's distortion to -62 dBc at tt against -70 dBc. With the units tied to VREF the same switch gives -81.5 dBc.

## The record's code error

The 64-sample record at tt gives 3 LSB, at the limit. Its errors have the sign of the input's slope. A refit of the same codes (record bench of the whole `signoff run` of 2026-12-24, tt, schematic) against the source delayed by 1.5 ns gives at most 1 LSB and 0.42 LSB rms (0.36 LSB with the first-cut comparator). The input therefore lags the source by about 1.5 ns, through the 100 Ohm driver and the switch resistance into the 1.2 pF top plate, plus the delay from the CLK pin to the switch's turn-off. At the record's steepest slope (1.5 LSB/ns) that lag is worth about 2 LSB. The measurement keeps reading the input at the CLK pin's falling edge, so the lag counts as code error. A lower switch resistance is the cure, since the lag costs no SNDR.

## Simulator settings

The whole-converter decks set `.option reltol=1e-3` after the header's 1e-4. On the conversions bench at tt (`signoff sim`, once with each setting, schematic, first-cut comparator) both settings gave the same 32 codes, and the run took 344 s against 666 s on one thread, so only the looser setting fits the 8-minute budget. Block benches keep 1e-4.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The conversions post script stopped on a 33rd sampling edge | The clock runs on past the last conversion, so the record holds one falling edge more than it has conversions | Only the first N sampling edges are scored, and each must end in exactly one DONE |
| Fitted gain of 1.055, full scale about 1.87 Vpp | Top-plate parasitics (comparator pair gates, switch junctions and the wire estimates) add to the 65 units, which shrinks every DAC step against the sampled charge | Six attenuating units a side (bits 6 and 5), full scale 2.025 to 2.054 Vpp |
| Conversions run over its time budget at reltol 1e-4 | The converter has thousands of edges in 6.4 us, and every one is resolved to the tight tolerance | reltol 1e-3 in the whole-converter decks, checked against 1e-4 on the same inputs |
| code_error_mismatch at 5 LSB on one of four samples | Every code of that draw reads 3 to 5 LSB high, the comparator offset at the low common-mode end (sigma 3.55 mV, 1.8 LSB) | Not fixed yet. The comparator offset budget of 0.5 mV is the cure, and the row stays on the pending list until it is met |
| Switch distortion -62 dBc after the attenuating units came in | Their charge redistributes at the sampling edge through the voltage-dependent top-plate parasitics | Not fixed. switch_distortion is on the pending list |
