Design review
=============

The plan of the column was reviewed before any circuit was drawn, by working concrete cases
through it: headroom, range, stability and start-up at the worst corner with real loads and
parasitics, the logic's sequences, and the CPU time of the longest run. No circuit was simulated
in the review. Each fault below was shown by a failing case, and the plan carries its fix. The
last column says whether the test or run that covers it exists and passes yet.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - serious
     - C2 sampled the input for one clock from the residue it still held. Through Rsf = 10 kOhm
       and Ccol = 1 pF (tau 12 ns) 0.3 % of the difference stays, 1.2 to 4.4 LSB, depending on
       the input and invisible to the calibration.
     - C2 tracks the input through PH1 and PH2. C1 keeps one clock, because its sample enters
       only through 1/(A+2). The model includes the input path.
     - ``sampling`` bench (project row, 0.5 LSB, every corner)
     - open: 0.93 LSB at tt, 1.34 LSB at ss_cold
   * - R2
     - serious
     - Phase margin was to be measured in PHC (feedback factor 0.4). PH3 and PH9 have 0.74, and
       reset phases in unity feedback had 1 with a light load.
     - Reset phases close no loop (X at vcmi, outputs shorted). ``ota_pm`` measures the
       differential and common-mode loops with a Tian probe in every phase's network.
     - ``ota_pm`` (phase_margin row, and the project's phase_margin_light row)
     - met on the schematic, 76 degrees least; the extracted OTA is not drawn yet
   * - R3
     - serious
     - With the OTA input at vcm = 0.6 V the input pair and its flipped voltage followers have no
       headroom at ss_cold and 1.14 V.
     - A separate input common mode vcmi for X and the summing plates, chosen with the input
       pair. The followers' feedback devices are small and not mirrored, which widens the range
       of vcmi that serves every corner, and vcmi is 0.45 V.
     - operating point of amp at ss_cold and ff_hot; the Ron sweep of the switches (``make record-ron``)
     - partly done: the column converts at ss_cold and ff_hot, the Ron sweep is recorded, the per-device margin print is not built
   * - R4
     - serious
     - C3 and C4 were never reset, so an input over full scale left charge that entered the next
       conversion as about 60 LSB.
     - C3 and C4 are emptied in every PH4.
     - recorded transistor run of +0.41 V then 0 V back to back, within 3 LSB (``make record-b2b``)
     - done: second code 513 for 511 at tt
   * - R5
     - serious
     - Benches that froze one phase left X and the CMFB node floating, so the operating point was
       set by leakage.
     - Every amp bench starts with the real switch network in a clocked reset. The ac margins hold
       X and the CMFB node at the levels of that run, through 1 GOhm with slow servos that keep
       the open-loop point off the rails. Start-up compares the clocked supply current 2 us after
       a supply ramp with that 10 us after.
     - ``ota_pm`` prints the output common mode and the servo's shift of the CMFB node, and startup_pct
     - done on the schematic: common mode 0.602 V, shift under 1 mV, start-up 100 %
   * - R6
     - serious
     - A CMFB refresh bank meeting the outputs while C1, CR1 and CR2 sample kicks the residue by
       several LSB.
     - The refresh capacitors meet the outputs only in reset phases.
     - ``adc_dc`` at -0.32 and +0.32 V
     - met on the schematic, 1 LSB at most
   * - R7
     - moderate
     - With Cu = 200 fF the kT/C events alone give 0.52 LSB rms at 85 C.
     - Cu = 300 fF. The noise estimate sums every kT/C event plus the OTA's .noise in each
       sampling network.
     - model bench (not built)
     - open
   * - R8
     - moderate
     - The whole-column runs that the rows imply exceed the CI time at 5 minutes a run.
     - One whole-column run under 2 minutes on one thread, circuit faults on block rows, the pair
       at tt only.
     - CPU time of ``adc_dc`` recorded in doc/design_notes.md
     - over budget, see the design notes
   * - R9
     - moderate
     - The combination drops the l bit of the last decision, so that decision tolerates only
       Vref/8 (50 mV) of threshold error.
     - Comparator target 40 mV (mean magnitude plus 3 sigma) at every corner. The model's DNL uses
       the characterised thresholds.
     - ``cmp_thr``; model bench (not built)
     - comparator at 24 mV worst (ss_cold); the model is open
   * - R10
     - serious
     - The OTA is compensated by its load, so the fastest loop is where the feedback factor over
       the load is largest. PH8 and PH2 carry no sampling capacitors (0.48 over about 307 fF) and
       cross over about 1.5 times higher than PH9, and the common-mode loop sees the load fall
       2.5 times in reset phases. A margin held only in PH3 and PH9 hides these.
     - ``ota_pm`` runs the differential loop in the PH2, PH5, PH6, PH8, PHB and PHC networks
       too, and the common-mode loop in each of them and in a reset phase. Their least margin is
       the project's pm_light row at 55 degrees.
     - ``ota_pm``, figure pm_light_deg
     - met on the schematic, 65 degrees least (PH8 at ff_hot); the case held, PH8 sits 11 degrees under PH9
