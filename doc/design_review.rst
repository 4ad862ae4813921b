Design review findings
======================

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it. A second reading of the plan
added four more cases. Each finding is kept here with the case that shows it, the
fix, and the test or run that covers it today. "Open" means the fix or its cover
is not built yet, and the item is on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Decode weights of 8 and 8 for the 8-LSB step and the redundant step. An input
       8.25 LSB above mid-scale gives decisions 1 0 0 0 0 0 1 0 0 0 0 and decodes to
       512 instead of 520.
     - Serious
     - Weights 512 256 128 64 32 16 16 8 4 2 1, code is the sum minus 8, clamped.
     - ``conversions.code_error_lsb`` with inputs at codes 508 to 515;
       ``tests/test_adcmeasure.py::test_redundant_weights`` for the measurement's own
       decode; the logic bench with its behavioural DAC (``logic_bench``, redundant group).
   * - 2
     - Decision 3 overflows the redundancy near codes 134 and 890: at tt with an input
       of +378 LSB, steps 1 and 2 leave VREF 28 mV low and decision 3 is 10.7 LSB off
       against 7.5 LSB of tolerance.
     - Serious
     - Loop cycle of at least 4.5 ns at every corner, droop budgeted per decision,
       inputs near 134 and 890 in the conversions bench.
     - ``conversions.code_error_lsb`` at every corner (inputs 133 to 135 and 888 to
       892); the loop bench prints the cycle per corner; the model's ``sndr_relaxed`` at
       every corner.
   * - 3
     - Droop after the wait reaches decisions 7 to 11, which have no redundancy. At
       ff_cold with a 3.3 ns cycle, near code 900, decision 7 sees 3.7 LSB.
     - Serious
     - Loop cycle between 4.5 and 6.6 ns with an RC delay of rppd and MIM, comparator
       noise target of 300 uV.
     - ``conversions.code_error_lsb`` with inputs at 900 and 902; ``loop.cycle_ns``
       per corner; ``make crossings`` (doc/crossings.md); the model's ``sndr_relaxed``.
   * - 4
     - The decision margin was measured to the falling CLK edge, so a conversion cut
       at the rising edge still passed.
     - Serious
     - The margin runs from the 11th decision to the next rising CLK edge, and a
       conversion without its 11th decision gives a negative margin.
     - ``conversions.decision_margin_ns``;
       ``tests/test_adcmeasure.py::test_missing_eleventh_decision_is_negative``.
   * - 5
     - The power row left out the logic, which draws nothing inside ngspice.
     - Serious
     - ``power_uw`` adds the logic's power from OpenSTA with the run's own switching
       activity, and the logic clocks each decision flop once per conversion.
     - ``conversions.power_uw`` at tt, printed with its parts.
   * - 6
     - Drawn blocks had no configuration that runs DRC, LVS and extraction.
     - Serious
     - The DAC and the decoupling array get configurations of kind analog once drawn.
     - ``signoff run signoff/cdac.toml`` and ``signoff run signoff/decap.toml``: DRC, LVS,
       extraction and their rows at tt, ss_cold and ff_hot, both SIGNOFF PASS.
   * - 7
     - With the input common mode at 0.45 V the top plates end at -0.06 V, outside the
       old comparator range of 0 to 0.55 V.
     - Minor
     - PMOS input pair, range -0.06 to 0.55 V, noise and offset held at both ends.
     - ``comparator_noise.noise_uv`` (the worse end) and the comparator bench.
   * - 8
     - The off sampling switch sees a small positive Vgs with the top plates at
       -0.06 V at ff_hot.
     - Minor
     - Hold droop budget stated at that condition.
     - ``switch.droop_lsb`` at ff_hot with the input common mode at 0.45 V.
   * - 9
     - The slowest reference recovery comes with the high capacitor corner, which the
       crossings pair with fast transistors.
     - Minor
     - The loop bounds hold at the crossings too.
     - The crossing run of the loop bench, recorded with its results.
   * - 10
     - A discharge cascode gated at VDD sees about 1.5 V with 1.1 V on an input.
     - Minor
     - Each input pin stays within 0 to 1.05 V; the switch bench prints the largest
       terminal voltage of every device.
     - ``switch.vmax_v`` at ff_hot with a full-scale input.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The 256-LSB step is 32/65 of VREF, so the full scale is about 1.97 Vpp against
       the specification's 2 Vpp. At +0.90 V an ideal 2 Vpp quantizer gives 972 and the
       converter about 981, and every input above about +0.98 V reads 1023. The
       fitted gain hides it.
     - Serious
     - Let the bottom plates of a few units per side follow the input during
       tracking, and score codes against a fixed 2 Vpp scale.
     - ``conversions.full_scale_vpp`` (row ``input_range``) and
       ``conversions.code_error_fixed_lsb`` (row ``full_scale_error``, every corner
       against the 2 Vpp range with no gain fit);
       ``tests/test_adcmeasure.py::test_fixed_scale_sees_a_short_full_scale``. The
       attenuation is built (R1): 2.002 to 2.065 Vpp over the corners in the ``signoff run signoff/meredecap.toml`` of 2026-12-24 from 20:09 UTC (extracted DAC and decoupling array).
       ``full_scale_error`` stays open (3 to 16 LSB).
   * - 12
     - A startup row that fits the gain to its single conversion passes almost any
       wrong code: 640 in place of 767 fits a gain of 0.5.
     - Serious
     - The first conversion is scored with the gain of the conversions that follow it
       in the same run, never with a gain fitted to itself.
     - ``startup.code_error_lsb``;
       ``tests/test_adcmeasure.py::test_fixed_gain_sees_a_wrong_startup_code``.
   * - 13
     - Nd of 14 and 15 needs up to 178.6 ns at ss_cold, but CLK is low for 170 ns, so
       the conversion is cut and DONE looks normal.
     - Serious
     - Run Nd = 15 at every corner, with inputs that make decision 4 slow, and require
       the conversion to finish before CLK rises.
     - ``longest_wait.decision_margin_ns`` (row ``longest_wait_margin``). With the slow
       cycles of R11 the conversion ends 4.18 ns before the rising CLK edge at ss_cold, its
       worst corner (``signoff sim signoff/meredecap.toml longest_wait --corner ss_cold``,
       2026-12-25 from 19:36 UTC, extracted DAC and decoupling array); it was 23.99 ns
       without them.
   * - 14
     - A 1 mV offset sigma leaves only 1.56 sigma beside 2.2 LSB of droop, so about
       12% of parts exceed 3 LSB.
     - Serious
     - Offset sigma budget of 0.5 mV, measured in a comparator mismatch run.
     - Rows ``comparator_offset_sigma`` and ``comparator_offset_low_sigma`` take the
       sigma of ``comparator.offset_mv`` and ``comparator.offset_low_cm_mv`` over 30
       mismatch samples, and ``code_error_mismatch`` runs the converter under mismatch.
       The case holds for the offset rows: after the attempts recorded in the comparator
       notes the sigma is 1.14 mV at 0.55 V and 2.17 mV at -0.06 V (30 samples, tt,
       schematic), so those rows are open. ``code_error_mismatch`` is met, 2 to 3 LSB over
       its four samples in the ``signoff run signoff/meredecap.toml`` of 2026-12-24 from 20:09 UTC (extracted DAC and decoupling array), once the converter's own offset of about
       -2 LSB was trimmed out (R2).

Review of the first cut
-----------------------

The whole converter of the first landing was read as at a design review, with one run of
four conversions near codes 890, 134 and 900 and the 64-sample record in three modes.
"Open" below means the finding's fix or its cover is not complete, and the item is on the
pending list. Figures named "the full run" come from the ``signoff run signoff/meredecap.toml`` of 2026-12-24 from 20:09 UTC (extracted DAC and decoupling array).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Full scale 1.85 to 1.87 Vpp against 2 Vpp, codes near the ends 30 to 36 LSB off.
     - Serious
     - The bottom plates of bits 7 and 6 (twelve units a side) follow the input while CLK
       is high, are joined across the sides while they float, and are driven at decision 3
       (converter notes, Input range).
     - ``conversions.full_scale_vpp`` (row ``input_range``) at every corner: 2.002 to
       2.065 Vpp in the full run. ``full_scale_error`` stays open (3 to 16 LSB), because
       3 LSB needs the full scale inside 2.000 to 2.012 Vpp and the corners spread it by
       about 3 %.
   * - R2
     - Comparator offset sigma 3.55 mV at the low common-mode end, one mismatch sample
       of the converter 5 LSB off.
     - Serious
     - Integration capacitors on the comparator's DP and DN, a shorter and wider pair: 1.14
       and 2.17 mV (30 samples, tt). The converter's own offset of about -2 LSB, from TOPN
       carrying 7 fF more wiring than TOPP, is trimmed by a 7 fF capacitor on TOPP. The
       offset rows stay open after the attempts in the comparator notes.
     - ``code_error_mismatch``: 2 to 3 LSB over four samples at tt in the full run (met).
       ``comparator_offset_sigma`` and ``comparator_offset_low_sigma`` (open).
   * - R3
     - Each evaluation kicks the top plates by about 80 mV in common mode and rings VREF.
     - Minor
     - Measured near code 900 at decisions 7 and 11 under four mismatch samples
       (benches/kickback.sp, comparator notes): about -2.4 LSB of differential shift while
       the latch decides, 0.42 LSB left one loop cycle later, 14.9 mV of VREF ripple.
       Near code 512 the shift is under 0.3 LSB, so it acts mostly as a gain error.
       Neutralization was tried and not kept (20 uW). Not reduced.
     - The kickback run in the comparator notes, outside signoff; ``code_error`` and
       ``code_error_mismatch`` (met at 3 LSB and under).
   * - R4
     - Record code error at its limit, from a 1.5 ns tracking lag.
     - Minor
     - Switch halves 9 and 2 um, boost capacitor 600 fF: lag 0.69 to 0.96 ns over the
       corners in the full run.
     - ``switch.lag_ns``; ``record_code_error`` 3 LSB at tt in the full run (met, no
       margin).
   * - R5
     - Loop cycle 4.30 ns at ff_cold and 6.71 ns at ss_cold.
     - Serious
     - The delay capacitance is mostly a PMOS gate, which follows the transistor corner
       against the rppd corner: 4.70 to 6.44 ns over the corners in the full run, 5.40 to
       6.44 ns at the crossings.
     - ``loop.cycle_ns`` and ``loop.cycle_max_ns`` at every corner, and ``make crossings``
       (doc/crossings.md).
   * - R6
     - A reset test on the RTL could not see an unreset flop.
     - Serious
     - The reset test runs on the synthesised netlist with the kit's cell models, without the
       RTL's simulation-only reset replay, and counts every unknown output bit after reset.
     - ``logic_reset`` (met, 0 unknown bits).
   * - R7
     - Headline margin under 1 dB at ff_cold.
     - Serious
     - Loop cycle at ff_cold raised from 4.30 to 4.70 ns. The record after the changes
       gives 51.41 dB at tt (full run) and 50.81 dB at ff_cold (``signoff sim
       signoff/meredecap.toml record --corner ff_cold``, the same evening), both on the
       extracted DAC with comparator noise off, so the margin is now negative. The codes
       show no harmonic above -62 dBc. The residual comes from the decisions: the reference
       droop, doubled and more by about 976 fF of coupling between the bottom-plate tracks of
       the drawn DAC (the model's breakdown), and the comparator's evaluation kick, which moves
       the top-plate difference by up to 2.9 LSB as a decision starts (converter notes, Where
       the residual comes from). The bottom-plate tracks now run on Metal2 and Metal3 under a
       Metal4 ground plane, with ground tracks between them in the channel, which leaves 78 fF
       between bottom plates, and each side's bridge is trimmed on the extracted steps (layout
       notes, Bottom-plate tracks; model notes, Attempts on the SNDR rows). In the clean-clone
       CI run of 2026-12-25 from 03:47 UTC the record gives 57.10 dB at tt on the transistors
       and 58.25 dB from the model. The model's ``sndr_relaxed`` is 56.24 to 56.60 dB over the
       corners, a margin of 0.24 dB, which is less than the model's 1.15 dB lead on the record.
       The record at ff_cold, rerun outside CI after the change, gives 57.39 dB on the
       transistors and 57.73 dB from the model. After the logic's power trim and the wider
       join of the attenuating plates, the clean-clone CI run of 2026-12-25 from 08:52 UTC
       gives 56.82 dB on the transistors and 57.28 dB from the model (a gap of 0.46 dB), and
       ``sndr_relaxed`` 56.23 to 56.58 dB; a record run between the two changes had given a
       gap of 1.73 dB, so the gap on the 64-sample record is known to several tenths of a dB
       only, which is more than the relaxed row's margin.
     - The record at ff_cold outside CI, ``record.model_gap_db`` and the model's
       ``sndr_relaxed`` (met).
   * - R8
     - The comparator noise estimate left out the latch and the integration nodes' kT/C.
     - Serious
     - Both are in the estimate, divided by the preamplifier gain that the transient copy
       measures, and the integration capacitors lower the kT/C: 203 to 420 uV over the
       corners in the full run.
     - ``comparator_noise.noise_uv`` (met at every corner).
   * - R9
     - The decision flops sampled OUTP on a clock gated from CMPRDY, which the ready
       detector makes from OUTP itself, so OUTP led its own capture edge by only 0.11 ns
       at ff_cold. The stock flow showed -0.385 ns of setup slack at the slow corner.
     - Serious
     - Each decision's P flop is now set by OUTP and its N flop by OUTN through the
       decision's enable gate, and CMPRDY keeps only the token, the wait counter and the
       end of conversion (logic notes, Decision capture). The flow then gives 0.113 ns of
       setup and 0.153 ns of hold slack.
     - ``flow_setup_slack`` and ``flow_hold_slack`` (met), the race group of the logic bench.
   * - R10
     - The power row took the logic's power from the synthesised netlist. Routed, with its
       parasitics, the logic read 75.6 uW against 52.7 uW on the relaxed stimulus, which would
       have put the total near 207 uW at tt against 200.
     - Serious
     - The conversions bench now runs the OpenROAD flow in its own folder and takes the routed
       netlist with its SPEF and the constraints' output loads. The logic was trimmed: each
       rail passes a half gate open only on deciding pulses, the DAC bits sit in set latches,
       and the wait gate closes at ND (flow notes, Power from the routed netlist). The total is
       193.2 uW at tt in the clean-clone CI run of 2026-12-25 from 08:52 UTC, with 61.6 uW of
       logic, and the flow keeps 0.109 ns of setup and 0.153 ns of hold slack.
     - ``conversions.power_uw`` at tt (met), ``flow_setup_slack`` and ``flow_hold_slack``.

Review of the drawn core
------------------------

The drawn DAC and decoupling array, the model, the logic bench and the flow were read again
with runs of the 64-sample record at ss_cold and ff_hot, the conversions deck with other
inputs at every corner and further mismatch draws. The findings continue the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The record at ss_cold gave 54.16 dB on the transistors against 56.63 dB from the
       model, a gap of 2.47 dB, and 57.01 against 59.42 dB at ff_hot. The attenuating plates'
       CMOS input gates were weak near mid-range at ss_cold (switch distortion -60.9 dBc), and
       the model had no sampler and was compared at tt only.
     - Serious
     - The attenuating input gates are single NMOS on the switches' boosted gates (switch
       and DAC notes). The model takes the sampler's held difference against the input's
       level, slope and previous sample, and the loop cycle against the plates' common mode
       and the input's size, both measured at its own corner (model notes). That showed
       sndr_relaxed at ss_cold at 55.83 dB, so the logic's SLOW output now lengthens every
       loop cycle from the wait on by about 0.8 ns (loop notes, Slow cycles).
     - ``switch_distortion`` at every corner; the record at tt and ss_cold in CI with
       ``model_agreement``, ``model_agreement_ss_cold`` and the stretch rows ``record_sndr``
       and ``record_code_error_ss_cold``; ``make records`` at every corner outside CI (model
       notes); ``sndr_relaxed`` and ``sndr_fast`` with both new terms.
   * - R12
     - The conversions deck at ff_hot stopped with a time step too small on inputs 0.05 LSB
       either side of 15 code boundaries.
     - Serious
     - No circuit node was found at fault. The stop depends on the exact time steps (a 1 %
       change of the shunt, the KLU solver or reltol 1e-4 all run through), and the input
       bridges' step limit flagged the last Newton pass and hid its node. Every
       whole-converter deck now lifts that limit and runs on the KLU solver, after two more
       stops on Sparse in a CI run with the slow cycles (converter notes, Simulator
       settings). That lowers the odds of a stop on other inputs and cannot rule it out.
     - ``make carries`` at every corner outside CI: every corner finishes, 1 to 2 LSB
       (converter notes, Inputs at code boundaries).
   * - R13
     - The comparator noise estimate swings from 91 to 971 uV over eight mismatch samples,
       and one sample reads 53.1 dB relaxed.
     - Serious
     - Open.
     - Open; on the pending list as part of the offset and noise rework.
   * - R14
     - CI took 52 minutes, with the record starting 21 minutes in on one thread.
     - Minor
     - The record runs as eight chunks at once, the benches are listed longest first, the
       conversions bench runs the flow at tt only, and the comparator bench finds its offset
       with a coarse ramp before the fine one.
     - The clean-clone CI time (README).
   * - R15
     - code_error_mismatch reaches its limit of 3 LSB in some mismatch draws.
     - Serious
     - Open.
     - ``code_error_mismatch``, ``comparator_offset_sigma`` and
       ``comparator_offset_low_sigma`` (the offset rows are on the pending list).
   * - R16
     - Power had 3.4 % to spare at tt.
     - Minor
     - Open.
     - ``power`` at tt.
   * - R17
     - Findings 1 to 3 above still called the logic bench, the model's SNDR and the crossing
       run open, and the dac_steps bench's operating point converged only through the
       transient fallback.
     - Minor
     - This table is brought up to date. The dac_steps bench starts in track, so the switches
       set the top plates, the LSB reset sets the bridge nodes and the input gates set the
       attenuating plates (switch and DAC notes).
     - This table; the dac_steps run without the fallback note.
   * - R18
     - The README and the datasheet gave the code-error rows as met without saying that
       the gain is fitted to each run.
     - Minor
     - Those rows say "gain fitted"; the README adds the 2 Vpp row, open.
     - README, Results; datasheet, Performance.
