Design review
=============

The plan was reviewed before any circuit was drawn, a second reading of the plan and the
specification added three cases later, and the first cut's measured figures were reviewed once
more. Each row gives the failing case, its severity, what was
done about it and the test or run that covers it now. Rows whose cover needs a part that is not
built yet name that part, and the part stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The redundancy bench's own case uses 135 of the 150 mV window. With the +300 mV threshold
       moved to +375 mV, y at 374 mV on the strobe and 434 mV at t0, a fine LSB 3.5 % small or a
       16 mV SAR offset gives a wrong code.
     - serious
     - The coarse pairs and VREFP/VREFN come from one ladder, and the 15 mV left is split into a
       2 % LSB scale error and a 5 mV (3 sigma) SAR comparator offset. The array samples y on its
       bottom plates with a 20th unit, so the LSB no longer depends on the top-plate parasitics
       and VREFP - VREFN is 10 LSB.
     - ``quantizer_redundancy`` at every corner on the schematic, with both shift and drift signs
       for all three comparators. The extracted core comes with the layout.
   * - Above 40 MHz C1 is a short, the feedback factor falls to R1/(R1 + Rz) and Rz makes a pole
       with the virtual-ground capacitance, so a 400 MHz OTA1 leaves 16 to 34 degrees of margin.
     - serious
     - Rz = 0.6 R1, Cz = 80 fF across Rz cancels part of the pole, and OTA1 has a 4 mW budget.
       The bench figures are defined on the integrator's own loop gain. The virtual-ground
       capacitance came out near 290 fF with the input pair's overlap capacitance (an AC run
       while designing), and the margin holds with it (63.7 degrees at ff_cold on the
       schematic, CI run at commit d39b41a).
     - ``ota1_loop`` at every corner with the DAC's switches and sinks on the virtual grounds and
       the second integrator attached.
   * - With a fixed bias, gm falls 12 to 16 % from 27 to 85 C and the MIM cap is 10 % high at
       wcs, so a 400 MHz OTA1 gives 305 to 318 MHz at ss_hot.
     - serious
     - OTA1 is designed for 500 MHz at tt.
     - ``ota1_loop`` at ss_hot.
   * - Iu mirrored from a fixed current while R1 follows rppd moves the full scale from 1.07 to
       1.33 Vpp, and a model without corner passives disagrees by 1.8 to 2.7 % of full scale.
     - serious
     - Every bench makes its bias currents from a fixed voltage across an rppd replica
       (``benches/sources.inc``), so Iu R1 holds over the resistor corners.
     - ``modulator`` at every corner. The agreement row comes with the model.
   * - With RC 21 % high the ideal SQNR falls to 66.5 dB, and DAC units at the 0.3 % limit put
       several draws under 60 dB.
     - serious
     - DAC units are sized for 0.1 %. The model will run both slow corners with two fixed draws.
     - ``dac_match`` (30 samples). The SNDR row comes with the model.
   * - Segment latches took C 0.31 ns before the coarse comparators reset, level-sensitive
       latches passed the next decision through, and an output register on the same edge raced
       them.
     - minor
     - Edge-triggered segment registers on the rising edge of CLKD, CLKC falling at 5.6 ns, and
       the output logic on the falling edge of CLKD.
     - ``quantizer_timing`` and ``modulator`` with the full clock set. The logic bench comes with
       the output logic.
   * - The drift of y over T/4 reaches 83 to 97 mV at ff_cold, which with a 75 mV coarse offset
       exceeds 150 mV.
     - minor
     - Coarse comparators are designed for a 3-sigma offset of 40 mV, and the drift is measured.
     - ``modulator.drift_max_mv`` at every corner on transistors, and the redundancy budget row
       below.
   * - The array reconnected to y 0.95 ns before the next strobe, while y had moved by up to
       126 mV.
     - minor
     - The array reconnects at 5.0 ns.
     - ``quantizer_redundancy`` with back-to-back periods and y driven through the second
       integrator itself, and ``modulator``.
   * - With two inverting integrators, D units steered into the virtual ground fed by VINP give
       positive feedback.
     - minor
     - The D units go to the virtual ground fed by VINN.
     - ``modulator`` (a +-300 mV input must not drive D to an end code).
   * - The timing chain mixed a typical comparator time with slow-corner SAR cycles.
     - minor
     - The budget is taken at the slow corners with a 0.1 mV last decision.
     - ``quantizer_timing`` with y 0.1 mV from every threshold, at every corner.
   * - The plan allowed 45 minutes of CI against the specification's 30.
     - minor
     - The modulator corners start first and the mismatch samples run beside them.
     - ``.ci/run`` prints its duration.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A coarse offset that passes its 75 mV row plus the real drift (85 mV at ff_cold, more with
       finite OTA bandwidth) exceeds the 150 mV redundancy, and no row checks the sum.
     - serious
     - The drift is measured in the transistor run of the whole modulator, with the OTAs' own
       settling, and a project goal holds the sum of the drift, the coarse comparator's 3-sigma
       offset, its common-mode shift and 15 mV of fine errors to 150 mV. OTA2 was made faster
       and the loop was redesigned for an out-of-band gain of 2, which lowers the drift. On the
       schematic, in the records of the CI run at commit d39b41a, the drift is 146 mV at tt and
       254 mV at ss_cold, so the sum is over 150 mV and stays in ``signoff/pending``.
     - ``modulator.drift_max_mv`` at every corner and the goal ``redundancy_used_mv``.
   * - A ladder fixed over supply with a user's centre of 0.6 V puts the +300 mV pair off the
       quantizer's common mode at 1.08 V, and the StrongARM's two pairs then trip at about 395 mV.
     - serious
     - Every coarse pair is centred on VCMQ at every supply with a fixed difference, the benches
       generate them so from one ladder, and the port table allows 10 mV of common-mode error.
       On the schematic, with 30 mV the +300 mV threshold moved 45 mV at ss_cold (``coarse_cm``
       under ``signoff sim`` while designing), and with 10 mV it moves 14.9 mV (the CI run at
       commit d39b41a).
     - ``coarse_cm`` at 1.08 and 1.32 V with the pair 10 mV off VCMQ, held to 20 mV by the
       project row ``coarse_common_mode``.
   * - Nothing checks the SAR comparator's 5 mV budget or the capacitor array's matching, so a
       25 mV SAR offset would pass every row.
     - serious
     - Fixed-seed mismatch runs of the SAR comparator's offset and of the array's step errors,
       held to 5 mV and 2 % by project rows. In the CI run at commit d39b41a (schematic) the
       array meets its row (0.73 %) and the comparator misses it (7.46 mV at 3 sigma), which
       stays in ``signoff/pending``.
     - ``fine_match``, which reads both on the quantizer's top plates, on the extracted core
       (rows ``sar_offset`` and ``array_f2``, ``array_f1``, ``array_coarse1`` to
       ``array_coarse3``).

Review of the first cut
-----------------------

The changed plan (DAC timing, SAR budget, drawn core, CPU time) was reviewed again with the
first cut's measured figures. The figures in the last column come from the schematic, in the
runs named there.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The first cut measured 146 mV of coarse-to-fine drift at tt and 254 mV at ss_cold. With
       a 40 mV coarse offset and 15 mV of fine errors that is 201 mV at tt against the 150 mV
       redundancy. The drift of each period follows the last DAC step, because only about 40 %
       of the direct step is in by the coarse strobe.
     - serious
     - The DAC update moves to t0 + T/2 (CLKD leads it by the registers' 0.15 ns), and the direct
       path through OTA1's Rz loop and OTA2 is made faster, so that 80 % of a DAC step is in by
       the strobe at every corner.
     - ``loop_step.direct_pct`` at every corner (project row ``direct_step``), then
       ``modulator.drift_max_mv`` and the goal ``redundancy_used_mv``.
   * - Halving the modulator's 50 CPU minutes needs about half of its 690 transistors removed.
       A 590-transistor modulator takes about 43 minutes a corner, and CI 45 minutes or more.
     - serious
     - Fewer switching devices in the SAR logic and the segment registers, a reset input on both
       integrators so that the run starts from a defined state after one period, and a 30-minute
       budget a corner, timed on a 100 ns slice before a change is committed.
     - The CPU time of the modulator run (``doc/failures.rst``) and the duration that
       ``.ci/run`` prints.
   * - The SAR's start at t0 + 0.2 ns is a tt figure, about 0.31 ns at the slow corners, and
       three cycles of 0.7 ns end at 3.98 ns, leaving 2 FO4 for the drawn core's wiring.
     - serious
     - About 5 FO4 a cycle and the code ready by 3.6 ns at the slow corners on the schematic.
     - ``quantizer_timing`` on the schematic, then on the extracted core.
   * - A 5 mV (3 sigma) SAR comparator needs 40 to 115 fF of gate on each top plate, and that
       capacitance does not follow the MIM corners, so the LSB moves by about 3 % with a 5 fF unit.
     - serious
     - A unit near 10 fF with a PMOS input pair, and the LSB scale held to 2 % over the capacitor
       corners with the gate capacitance fixed.
     - ``fine_match`` at tt with mismatch and ``quantizer_redundancy`` at every corner, both on
       the extracted core.
   * - The timing bench sets y 0.1 mV from the ideal thresholds, but the extracted core has a few
       millivolts of systematic offset, so the last decision is far quicker than a true 0.1 mV
       one.
     - serious
     - The bench bisects each effective threshold on the corner's own netlist until two periods
       no more than 0.2 mV apart straddle it, so that one lies within 0.1 mV of it, and reports
       the slower of the two, up to the reset. On the first drawing of the core the thresholds
       lay 1 to 31 mV above ideal, and with the SAR's front end drawn as a mirror image they lie
       -10.4 to +11.9 mV from ideal at tt (CI run of commit 726a48a, extracted core).
     - ``quantizer_timing`` in both configurations.
   * - The first cut's loop (out-of-band gain 2, matched for 0.66 T) gives 60.6 dB at -3 dBFS
       at RC x 1.21 in the behavioural loop, which leaves nothing for noise and mismatch.
     - serious
     - The loop is redesigned for an out-of-band gain of 2.5 with lags of 0.3 and 0.5 ns and the
       DAC at t0 + T/2. ``make loop`` gives 65.1 dB at RC x 1.21 and an end-code run of 2 with a
       full-scale tone at RC x 0.81. Lags of 0.5 and 1.0 ns made it limit-cycle at RC x 0.81,
       so the lags are held by ``loop_step``.
     - ``make loop``, ``loop_step`` for the lags, then the model's SNDR row.
   * - With CLKD fixed, the registers' delay moves the DAC update later at the slow corners and
       earlier at ff_cold.
     - minor
     - The update is at t0 + T/2 at tt. The new registers move it by +0.026 ns (ss_cold),
       +0.021 ns (ss_hot) and -0.017 ns (ff_cold) on the schematic (``dac_step``), and the model
       will take those delays from each corner's block runs.
     - ``dac_step`` at every corner (project row ``dac_update``), then the model's agreement.
