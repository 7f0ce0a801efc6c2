.. ============================================================================
.. design_review.rst    HODEC design review results
.. ============================================================================

=====================
HODEC design review
=====================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand against the kit's models. Every fault they
could show is listed below with its fix and the test or run that covers it.
A bench still on the pending list is named as pending.

.. list-table:: Faults of the first review
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain 9 fF offset plate is 7.3 fF at cap low, so the full code leaves
       40 fF (4% of span) of a 500 fF imbalance, and at cap high half a step
       is already 0.55%.
     - Blocks the offset rows
     - Each step is a MIM plate of about 53 fF whose bottom plate swings
       0.175 VREF from a poly divider, which spreads only with the area term
       (7.94 to 10.7 fF).
     - trim bench at every corner (offset row), crossing runs with passives
       against transistors (`make crossings-trim`)
   * - A search that keeps each bit while the sign holds can end a whole step
       off (0.71% at ss_cold where the neighbour gives 0.39%).
     - Blocks offset and gain rows at ss_cold
     - Each search compares its code with the neighbour across the zero and
       keeps the smaller error. A search that reaches a full code with its
       first sign fails.
     - unit tests of the search (tests/test_search.py), trim bench
   * - Switch events shared clock edges, so buffer skew set their order
       (0.37% of gain for 0.1 ns).
     - Can block the gain row
     - Every switch around a capacitor closes on a falling edge and opens on a
       rising edge.
     - logic testbench (phase order and spacing), gain row at every corner
   * - The preamplifier reset of half a clock with a 400 ns time constant left
       4 to 18% of the previous sample.
     - Blocks the gain row
     - The reset lasts 0.94 us with a time constant under 120 ns (gm near
       150 uS, reset switches under 5 kOhm).
     - gain row at every corner, ota_ac (worse phase of track and reset),
       model reset residue (pending)
   * - Offsets after the demodulator (slope-current mismatch, integrator
       offset and 1/f noise) are neither chopped nor seen by the trim.
     - Costs the stretch row and resolution margin
     - Conversions alternate the demodulator polarity and the count sign. S
       is half the difference of both polarities and the DAC step the mean of
       an up and a down step.
     - conversion bench, trim bench, model resolution row (pending)
   * - A 24-bit data port wraps beyond 437 fF, a 16-bit count at conv_len of
       3414, and the first outputs after reset are flagged valid.
     - Blocks the model rows
     - count is 17 bits and data 30 bits. conv_len is taken at a boundary and
       drdy stays low for two conversions after reset or a change.
     - logic testbench at full scale and conv_len 4095, across reset and a
       change of conv_len
   * - An SC resistor carries no current while its clocks stand, so the slope
       reference starts from zero and a 4 to 5 us loop costs 3 to 5 counts.
     - Can block the conversion row at tt
     - The SC clocks run from CLK during reset as well, and the integrator is
       held in reset for 8 chop periods.
     - startup and iref_step benches, conversion bench
   * - Eleven trim runs of up to 22 evaluations would take CI to 32 to
       50 minutes.
     - Costs the CI aim
     - An evaluation is one chop period in each polarity of the front end
       alone, and all evaluations share one ngspice session.
     - CI time of each landing

2. Second review
================

A second reading of the plan found the case below, which held for the plan.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The last sample of a conversion is tracked with that conversion's
       polarity but dumped and counted in the next conversion, with the other
       sign. At conv_len = 4 and x = 3.84 the second conversion counts 23
       instead of 31.
     - Blocks the conversion count after the first conversion
     - The tracking polarity changes one half period before the conversion
       boundary, so it matches the counting sign at the dump.
     - logic testbench (conversions 2 and 3), three-conversion transistor
       run at tt (`make conversions`, HODEC datasheet section 9)

3. Review of the first circuit
==============================

The first transistor-level circuit was reviewed against its waveforms, with
its own benches run again over mismatch samples at the process corners. The
cases below were found and repaired. Each names the run that covers it.

.. list-table:: Cases of the review of the first circuit
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With mismatch at ff_hot the gain search of one sample ended at code
       63 with +0.28 steps left, and another needed code 62. Without
       mismatch the codes were 14, 33 and 58 at ss_cold, tt and ff_hot, so
       the range sat off centre.
     - Blocks the gain rows at the low MIM corner
     - The fixed part of the gain array is 97 units, so Cg = 1.552 pF +
       g x 16 fF and the codes without mismatch are 8, 28 and 52.
     - trim at every corner, and four mismatch samples each at ss_cold and
       ff_hot (`make trim-ranges`, HODEC datasheet section 10)
   * - The reference loop amplifier was a degenerated split-tail pair, so
       its tail mismatch flowed through about 4 MOhm of degeneration. Eight
       samples of iref_step at tt gave 142.3 to 159.0 nA (sigma 3.7%), and
       one trimmed sample drifted to a gain error of 0.92% at 85 C.
     - Blocks the gain rows with mismatch
     - The amplifier's tails and loads are swapped at half the clock rate by
       a divider inside the cell, so their mismatch is chopped. The Cr
       switches are wider and the slope mirror longer.
     - iref_step over eight and sixteen samples at tt (sigma 0.51% and
       0.55%, against an aim of 0.5%, listed as unmet), gain_mismatch row
       in CI
   * - 63 offset steps of 7.94 fF at the low MIM corner are 500.2 fF, so the
       search ended at the full code at ff_hot in every run.
     - Blocks the offset rows at the low MIM corner
     - Offset plates of 5.05 um give 8.12 fF at cap low (63 steps of
       511.5 fF) and half a step of 0.547% at cap high.
     - trim at every corner and at the passive crossings (HODEC datasheet
       sections 10 and 13)
   * - The table above named the conversion bench for the second
       conversion, but that bench simulates only the first.
     - Leaves a fix without a covering run
     - A make target runs three conversions on transistors at tt.
     - `make conversions` (HODEC datasheet section 9)
   * - The comparator had no bench, so its offset, its decision time and its
       kickback onto the integrator output (about 50 mV at each strobe) were
       not measured.
     - Leaves a block unmeasured at the crossings
     - A comparator bench prints offset_mv, decision_ns and kickback_mv.
     - `make comparator` and `make crossings` (HODEC datasheet sections 5
       and 13)

4. Review of the data word, the model and the overload
======================================================

The data word, the overload behaviour and the model bench changed the plan
of the control logic and of verification, so they were worked through the
same way, with the logic bench, the model bench and one transistor overload
run. The cases found are listed below.

.. list-table:: Cases of the review of the data word and the model
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The weights of one conversion add up to 36 L^2, which passes 2^29 at
       conv_len = 3862. An overload at conv_len = 4095 would wrap the 30-bit
       data word to the opposite sign.
     - Wrong output under overload
     - The weighted sum and the data word are clipped at +-(2^29 - 1).
     - logic bench, overload at conv_len = 4095
   * - After an overload, a conversion of the opposite polarity starts with
       the integrator at its rail, and its count fell short of full scale
       (30 against 38.5 at conv_len = 4).
     - Count folds back under overload
     - A conversion that ends in 24 decisions one way flags the next, whose
       count is clipped to 12 L in its own sign.
     - logic bench, and `make overload` on transistors (HODEC datasheet
       section 12)
   * - The model took its slope currents from the DAC steps of the
       front-end run that its integrator step is compared with, so the
       agreement row could not see an error of the slope DAC.
     - Leaves the slope DAC out of the model's agreement row
     - The model takes the slope currents from a block deck of the running
       reference loop.
     - model bench, row model_agreement at every corner

5. Review of the sign-off budget
================================

The sign-off of commit bfe1c59 took 41 to 48 minutes of wall time and 269 to
287 minutes of processor time, and it could not finish on a machine of two
cores. Its benches were profiled before any cure. In a conversion run at tt,
ngspice spends 90% of its time in its own code (77% of the analysis in
loading the device matrix), libm 8%, and the co-simulated logic about 0.1%
(perf, 25 s of one run). A run at tt stopped at 82 us (by hand, folded OTA,
commit e260bd6) had taken 20,507 time points, and a whole run of 124 us at tt
on commit e6c332d took 25,043, so the settle needs
about 250 time points a microsecond and the conversion about 110. The cases below were worked against that profile.

.. list-table:: Cases of the review of the sign-off budget
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A settle cut on the strength of iref_step, whose ideal 2 uA bias
       ramps in 1 us, would start the first conversion at ss_cold on a
       slope current still moving, which no row sees.
     - A product change that sign-off would pass and a part would not
     - The settle is not cut. The control logic keeps its 8 chop periods,
       and the time came from the benches instead, so no start-up bench
       was needed for this stage.
     - conversion rows at every corner, on the unchanged settle
   * - Altering the bridge at a conversion boundary in a bench that
       settles once leaves the first sample of the next conversion on the
       old imbalance, 3.84 decisions off against a row that allows 4
       counts.
     - The conversion rows would judge another conversion than before
     - The conversion bench settles once a corner and judges conversions
       1, 3 and 5 (polarity +1) at -400, 0 and +400 fF. The bridge changes
       0.3 clocks into the preamplifier reset that opens the last half
       period of changeovers 2 and 4, and the bench refuses a run whose
       polarities or changeover ends are out of place.
     - tests/test_conversion.py (change time inside the reset pulse), and
       the conversion rows; at tt the counts are -28, 0 and +28 against
       -28, 0 and +30 from three separate runs, with the same count_error
       of 2.769 and order_margin of 28
   * - The demodulator's planted fault must stay on a figure of the model,
       and it reruns the model bench at every corner.
     - The cheapest place for the fault would leave the model uncaught
     - The fault stays on the resolution row. The model bench starts its
       real-number runs as soon as the block decks have written the
       parameter file, beside its front-end session, and the extracted OTA
       is simulated with its fingers folded. The OTA's cascode bias slip
       is planted in the drawn block's configuration, whose new row
       preamp_gain_extracted catches it at 55.8 dB, so the macro has two
       faults and each gets half the machine.
     - faults of both configurations in the sign-off run of commit
       cb4be13, where the faulted model gave 12.19, 12.11 and 12.20 bits
       at tt, ss_cold and ff_hot
   * - signoff ran twelve workers on eight cores, each conversion corner
       started three ngspice runs and each model run up to three processes, and
       the drivers' own time-outs (40 minutes for a conversion run, 20 for
       the model, 10 for a block deck) followed none of it.
     - The sign-off could not finish on two cores
     - `make check` gives signoff no job count, so it takes one worker a
       core of the machine. The conversion bench is one process a corner,
       whose driver takes its time-out from the bench's 90 minutes. The
       model's time-outs of 20 and 10 minutes are over twice its longest
       runs on one core.
     - the processor-time record of the sign-off run of commit cb4be13
       (HODEC datasheet section 8), 31.5 minutes and 175.5 processor
       minutes on 8 cores; the wall time is still over its limit (HODEC
       design failures, note 46)

6. Review of the slope-current noise, the zero and the overload flag
====================================================================

The model of commit bfe1c59 spread by 24 to 26 aF rms at tt, and gave the
slope sources nearly all of it. The cases below come from the HODEC design
review's sections 17 to 20 and from what the work on them met.

.. list-table:: Cases of the review of the noise floor, the zero and the overload flag
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model drew one white slope-noise value for a whole run of equal
       decisions, read the strobe period as half a clock, and gave both
       sources the larger density, so the slope noise it blamed was
       overstated (HODEC design failures, note 47).
     - Attempts would have gone to a block that was not the floor
     - Every pulse draws anew, the period comes from known strobes, each
       source has its own density and flicker, and the reference loop's
       share is one gain noise common to both (commit c06f117).
     - tests/test_model_runs.py (white noise of one source against its
       analytic spread, each flicker term, the loop term nil at zero
       input); model bench at tt: 15.93 and 16.04 bits at -400 and +400 fF
       on the unchanged circuit
   * - The slope-noise aims judged through the zero's idle pattern
       (section 18).
     - Attempts spent on the wrong block
     - The model bench prints the resolution at each input and that of one
       conversion's weighted sum; the slope-noise cure and the noise budget
       are judged at -400 and +400 fF, with the 0 fF figure printed beside
       them.
     - model bench of commit 12047bb: 16.39/16.46, 16.50/16.58 and
       16.16/16.34 bits at -400/+400 fF at tt, ss_cold and ff_hot; the
       noise budget of commit a89c89a (HODEC datasheet section 11.4)
   * - The down sink's NMOS mirror held the slope current's flicker.
     - The floor above its budget at every corner
     - 1 MOhm of res_high_po under each NMOS stack and under the VCN diodes
       (commit 12047bb): the sink's flicker at 10 Hz falls from 7.9e-25 to
       1.2e-25 A^2/Hz; its white density at 800 kHz stays, set by the top
       device of each stack.
     - iref_step at three corners and four crossings (overshoot 0.21 to
       1.76%), supply at tt (71.22 uA), model bench at three corners
   * - The demodulator's planted fault must stay far below the resolution
       row after each cure (section 17).
     - A later cure could let the fault pass
     - Its faulted model bench was run after the slope-noise cure: 12.37,
       12.18 and 13.24 bits at tt, ss_cold and ff_hot, worst of three
       inputs (tree of commit a89c89a, by hand), and 12.46, 12.32 and 13.81
       bits in the sign-off run of commit 287506d, so the slip stays for
       now. At -400 and +400 fF alone it gives 13.61 to 14.19 bits, and at
       ff_hot its worst input is 0.19 bit below the row, so the catch at
       that corner already rests on the sampling spread, and the slip must
       be replaced before the zero is cured. Not done here.
     - faults of the sign-off run of commit 287506d
   * - An overload inside a long conversion that ends in the span went
       unflagged (section 19).
     - The flag missed the overloads a sensor meets most
     - ovr latches whenever a one-way run reaches the limit of 24 during a
       conversion and is set with the words of that conversion and the two
       after it (commit 3909a81).
     - the logic bench, with overload pulses of both signs inside one
       conversion, in-span pulses, held overloads of both signs and a 1 ms
       excursion in a conv_len 1000 conversion; the reset test clears ovr
       after a railed loop
   * - The overload margin at +-500 fF was judged on the model only; a
       whole-circuit report gave ovr at ss_cold.
     - Valid words flagged
     - Trimmed transistor conversions at +-500 fF at each corner: longest
       run 17, no ovr.
     - conversion_span_overload row
   * - The idle pattern of the first-order loop at zero input (noise-free
       spread 4.1 aF at 0 fF, 19.4 aF at +0.05 fF and 8.9 aF at x = 1/2 at
       tt on the model of commit 12047bb).
     - The resolution at the sensor's rest point rests on the noise
     - Not cured. A forced-decision dither made it worse (HODEC design
       failures, note 50), a comparator-threshold dither left 2.4 to 3.2
       aF at 0 fF and needs a threshold DAC (note 53), and the second-order
       loop removed the pattern in the model but overloaded at the span's
       ends as tried (note 54). The case stays open in signoff/pending for
       the second-order mode.
     - `make zero` (records/zero.csv), noise-free at each corner and with
       noise at tt

7. Review of the sign-off budget, second pass
=============================================

The sign-off run of commit 287506d took 39.1 minutes and 211.2 processor
minutes on 8 cores. Its rows ran for 31.1 minutes, because the three
conversion runs of about 18 minutes each started behind the seven trims,
8.5 to 12.6 minutes in, and the drawn block's configuration ran for 2.8
minutes before them. The cases below come from the HODEC design review's
sections 16, 17 and 20 and from what this pass met.

.. list-table:: Cases of the second review of the sign-off budget
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The demodulator's planted slip (Cs a tenth of its size) was caught
       at ff_hot by 0.19 bit and at -400 and +400 fF not at all, so a cure
       of the zero would have let it pass there (section 17).
     - A later cure could let the fault pass
     - The slip is now a decimal point lost in the side that both
       dimensions of Cs take, so Cs is 9 to 14 fF over the corners. Its model bench gave
       9.41, 9.40 and 10.31 bits at tt, ss_cold and ff_hot, worst of three
       inputs, and 10.42 to 11.16 bits at -400 and +400 fF alone, with the
       INL row missed as well (0.106 to 0.146%), so the catch no longer
       rests on the zero or on the noise floor.
     - `signoff sim signoff/hodec.toml model` on the tree of commit 028fd12
       with the patch applied, by hand; faults of the sign-off run of
       commit c789e37, which caught it at 9.40 bits (9.41, 9.40 and 10.31
       at tt, ss_cold and ff_hot)
   * - Each changeover of the conversion bench ran four chop periods that
       nothing judges, 80 of the 284 us of a conversion run, on the
       critical path of the sign-off (section 16).
     - A fifth of the longest runs spent on conversions nobody reads
     - The changeovers take conv_len 1, the shortest conversion: the bench
       sets the conv_len pins in the last half period of each judged
       conversion and sets them back with the bridge in the changeover's own
       last half period, and refuses a run whose changeovers end anywhere
       else. The judged conversions keep their length, polarity, bridge
       change and settle.
     - tests/test_conversion.py (lengths, stops inside the reset pulses, a
       run with changeovers of four chop periods refused), and the
       conversion rows; at tt the counts are -28, 0 and +30 with the same
       count_error of 2.769 and order_margin of 28 as before, and the three
       runs took 36.2 processor minutes against 54.9 in the sign-off run of
       commit c789e37
   * - The drawn block's configuration ran before the macro's, 2.7 minutes
       on the critical path (section 20).
     - Wall time over its limit
     - `make check` starts both configurations and the unit tests together
       and judges each verdict, the macro's printed last. The macro's rows
       still started only when the drawn block's run had ended (HODEC design
       failures, note 55), so the 2.7 minutes remain.
     - the sign-off run of commit c789e37, 31.2 minutes and 187.2 processor
       minutes on 8 cores, still over 30 minutes and 180 processor minutes
       (ci.time in signoff/pending)
