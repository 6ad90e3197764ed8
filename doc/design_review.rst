Design review
=============

The plan of the column was reviewed before any circuit was drawn, by working concrete cases
through it: headroom, range, stability and start-up at the worst corner with real loads and
parasitics, the logic's sequences, and the CPU time of the longest run. No circuit was simulated
in the review. Each fault below was shown by a failing case, and the plan carries its fix. The
last column says whether the test or run that covers it exists and passes yet.

R11 to R14 come from the waveforms of the first landed column and a clean clone's CI, and R15 to
R19 from reading the repairs proposed for them. R20 to R27 come from a second reading of the
repaired plan (driver timing, CMFB refresh and start-up, the precharge of CR1 and CR2), worked
by hand and with small scratch runs of the latch reset and of the static common-mode balance,
before the repairs were built. R29 to R31 come from a reading after the real-number model landed.
They were seen in a clean clone's CI of the column with the extracted amp and the model, in scratch
runs of adc_dc's deck, and in model ramps on the parameter files of the 30 mismatch samples.

R32 to R36 come from a reading of the pair of columns before it was built (the bias cell out of the
column and shared by two columns, one taps block for both, both controllers in one d_cosim
instance). They were worked with scratch runs of the taps bench with a second column's load, an
.op and .ac of the bias cell alone, and one run of adc_dc's deck at +0.32 V and tt that saved the
bias and reference lines. R37 comes from the timing of the routed controller (ctrl_flow).

R38 to R40 come from a reading of the change that makes the switch edges at the switches (W
registered at tap2's fall, one gate a bit on clk or tap1), worked by hand through each bit's four
transitions at every edge before it was built. R42 and R43 come from a reading of the column's
netlists and benches. Nothing was simulated in either reading.

R28 comes from a reading of the OTA's change when amp was drawn (feedback devices of the FVF at
1.2/0.3 um, the extracted amp in every bench, two antiparallel load capacitors between the
outputs). It was worked with scratch runs of ota_settle and ota_pm at ss_cold, ss_hot, ff_hot and
ff_cold_low on the first extraction with 8.9 um capacitors added, and of ota_op and cm_balance on
the schematic at those corners and tt; adc_dc was not run. Those runs showed no other fault: the
least phase margin was 59.7 degrees (PH8, ff_cold_low), settling 0.156 mV at ss_cold (ss_hot and
ff_hot lower), bias start-up 100 %, the strobe's kick under 0.02 mV, and the static common-mode gap
up by about 3 mV from the wider feedback devices (22.8 mV at ss_cold). The drawn amp has the
revised wiring and 7 um capacitors, whose margin and settling are in the design notes.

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
     - met: 0.36 LSB worst at ff_hot and 0.27 LSB at tt, against 0.5 LSB (sampling on the
       schematic, CI of ce60af3)
   * - R2
     - serious
     - Phase margin was to be measured in PHC (feedback factor 0.4). PH3 and PH9 have 0.74, and
       reset phases in unity feedback had 1 with a light load.
     - Reset phases close no loop (X at vcmi, outputs shorted). ``ota_pm`` measures the
       differential and common-mode loops with a Tian probe in every phase's network.
     - ``ota_pm`` (phase_margin row, and the project's phase_margin_light row)
     - met on the extracted amp in the CI of ce60af3 (ota_pm). PH3 and PH9 keep 68.2 degrees at
       least (PH9 at ff_hot), and the lighter networks 61.0 degrees (PH8 at ss_cold).
   * - R3
     - serious
     - With the OTA input at vcm = 0.6 V the input pair and its flipped voltage followers have no
       headroom at ss_cold and 1.14 V.
     - A separate input common mode vcmi for X and the summing plates, chosen with the input
       pair. The followers' feedback devices are small and not mirrored, which widens the range
       of vcmi that serves every corner, and vcmi is 0.45 V.
     - operating point of amp at ss_cold and ff_hot; the Ron sweep of the switches (``make record-ron``)
     - open, on the pending list as ota_headroom. The FVF feedback devices xmba and xmbb sit
       90.4 mV into triode at ss_cold and the replica's xrfb 36.7 mV, and the replica's cascode
       xrcn 91.1 mV at ff_hot (ota_op on the schematic, ``make record-op`` and runs at tt and
       ff_hot on 0494901). Three recorded attempts found no width that holds both corners with
       vcmi fixed (design notes, OTA).
   * - R4
     - serious
     - C3 and C4 were never reset, so an input over full scale left charge that entered the next
       conversion as about 60 LSB.
     - C3 and C4 are emptied in every PH4.
     - recorded transistor run of +0.41 V then 0 V back to back, within 3 LSB (``make record-b2b``);
       the same case in the model (tests/test_model.py)
     - done on the schematic: the second code is 513 for 511 at tt (adc_b2b, ``make record-b2b``
       on 92d0f7d), and no run has been recorded since. The model passes at +0.41 and -0.41 V
       (tests/test_model.py), and the back-to-back case of ctrl_tb around the model has no
       failure (CI of ce60af3).
   * - R5
     - serious
     - Benches that froze one phase left X and the CMFB node floating, so the operating point was
       set by leakage.
     - Every amp bench starts with the real switch network in a clocked reset. The ac margins hold
       X and the CMFB node at the levels of that run, through 1 GOhm with slow servos that keep
       the open-loop point off the rails. Start-up compares the clocked supply current 2 us after
       a supply ramp with that 10 us after.
     - ``ota_pm`` prints the output common mode and the servo's shift of the CMFB node, and startup_pct
     - done: bias start-up is 100 % at tt, ss_cold and ff_hot on the extracted amp (ota_pm, CI
       of ce60af3). The output common mode of 0.602 V and the servo's shift under 1 mV come from
       the schematic (ota_pm, signoff sim) and have not been recorded with the extracted amp.
   * - R6
     - serious
     - A CMFB refresh bank meeting the outputs while C1, CR1 and CR2 sample kicks the residue by
       several LSB.
     - The refresh capacitors meet the outputs only in reset phases.
     - ``adc_dc`` at -0.32 and +0.32 V
     - met on the extracted amp: 1 LSB at most over nine conversions, with 102 and 920 at tt and
       ss_cold and 102 and 921 at ff_hot for an ideal 102 and 921 (adc_dc, CI of ce60af3)
   * - R7
     - moderate
     - With Cu = 200 fF the kT/C events alone give 0.52 LSB rms at 85 C.
     - Cu = 300 fF. The noise estimate sums every kT/C event plus the OTA's .noise in each
       sampling network.
     - ``model``: the noise estimate by contribution
     - estimate 0.77 LSB rms at tt in the CI of ce60af3 (OTA's .noise in the hold networks 0.73 LSB, kT/C of the summing
       nodes 0.24, of the emptied plates 0.12, of the input sample 0.10), so the stretch row is
       missed; see the design notes
   * - R8
     - moderate
     - The whole-column runs that the rows imply exceed the CI time at 5 minutes a run.
     - One whole-column run under 2 minutes on one thread, circuit faults on block rows, the pair
       at tt only.
     - CPU time of ``adc_dc`` recorded in the design notes
     - over budget: one conversion took 854 to 877 s of one thread with every core busy, against
       2 minutes, and the whole CI took 61.3 minutes and 430 CPU-minutes (adc_dc and model_dc,
       CI of ce60af3). R29 carries the next step.
   * - R9
     - moderate
     - The combination drops the l bit of the last decision, so that decision tolerates only
       Vref/8 (50 mV) of threshold error.
     - Comparator target 40 mV (mean magnitude plus 3 sigma) at every corner. The model's DNL uses
       the characterised thresholds.
     - ``cmp_thr``; ``model`` with the characterised thresholds; tests/test_model.py with both
       thresholds 49 and 55 mV off
     - comparator at 21.0 mV worst, on the low threshold at ss_cold (15.9 mV on the high one),
       within the 40 mV target (cmp_thr on the schematic, CI of ce60af3). The model does not bear
       out the Vref/8. An error of the last decision's threshold moves every transition alike, and
       49 and 55 mV off in either direction give DNL under 0.1 LSB with no missing code, so both
       cases pass (design notes, real-number model). With the characterised thresholds the DNL
       is 0.036 LSB at worst with no missing code (model, CI of ce60af3).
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
     - met on the extracted amp: 61.0 degrees least in the lighter networks (PH8 at ss_cold),
       against 68.2 degrees in PH3 and PH9 (ota_pm, CI of ce60af3). The case held, as PH8 sets
       the least margin of every network.
   * - R11
     - serious
     - The output common mode sat at 1.04 V after six reset clocks, 0.73 V through PHC and 0.657 V
       after 60 reset clocks, against vcm = 0.6 V. X's common mode swung from 0.28 to 0.76 V and
       the OTA's gain was about 75 instead of about 510. The codes stayed within 1 LSB, so no row
       saw it, and ota_pm servoed the common mode onto vcm.
     - vbcm from a quarter-scale replica of the OTA's output branch, refresh capacitors equal to
       the sense capacitors, refresh on its own bit that toggles in idle, and a start-up count of
       16 clocks before busy can rise.
     - ``cm_balance`` (static gap), ``adc_dc`` and ``ota_settle`` (cm_err_mv, X range), project row
       cm_error at 20 mV on every corner
     - met on the extracted amp at the nominal sample: 14.1 mV worst at ss_cold, 4.3 mV at tt and
       5.0 mV at ff_hot, with X within 0.417 to 0.457 V (adc_dc, CI of ce60af3). Under mismatch
       the common mode is open, see R31.
   * - R12
     - serious
     - PHC's output fell from 397 to 226 mV within 3 ns as CR1 and CR2 joined it empty, and the loop
       was 2.88 mV short 25 ns in at tt (7.47 mV at ss_cold).
     - CR1 and CR2 sample the output already in PH2 and PHB, so they see no switch move at the start
       of PH3 and PHC.
     - ``ota_settle`` (settling row, ss_cold)
     - met on the extracted amp: 0.102 mV at ss_cold against 0.2 mV, worst of three first cycles
       read 24.9 ns after PHC's edge (ota_settle, signoff sim on the tree of acaf2f5). The earlier
       figures of this row were read 74.9 ns into PHC (design notes, Residue settling).
   * - R13
     - serious
     - One conversion took 951 to 971 s of one thread in the last CI, because 770 of about 940 MOS
       devices sat in driver and strobe kit cells that a common gate pulse switched at every edge.
     - The gate pulse and 28 delay cells are gone. Each bit has two inverters and moves only when it
       changes, and one delay line gives the controller its two taps.
     - ``make record-cpu``
     - 2022 s before and 616 to 625 s after at tt, ss_cold and ff_hot on the schematic (adc_dc,
       run folder). No run of ``make record-cpu`` has been recorded since the amp was drawn. In
       the CI of ce60af3, with every core busy, a conversion took 854 to 877 s, still over the
       2 minutes (see R29).
   * - R14
     - moderate
     - The phase table was typed in the RTL, its testbench, phase_pwl.py, the documentation and two
       benches, and the RTL copy was compared with none of them.
     - The table in phase_pwl.py is the one source. It generates the controller's table and every
       bench word, and unit tests hold the documentation and the testbench to it.
     - unit tests (test_phase_words.py)
     - done: the RTL table is generated and tested, sampling and leak take generated words
   * - R15
     - serious
     - A word given in two steps opens both plates of a capacitor at one instant, so an output
       switch's charge (about 40 mV differential at a 0.4 V residue) can land on C1, CR1 and CR2
       while their summing plates are still closed.
     - Three ordered instants: summing plates open at the edge, free plates at tap1, closing
       switches at tap2.
     - ``make record-inject`` at ff_hot and ss_cold
     - refuted: the edge stores 0.23 fC on C1 and 0.31 fC on CR1 and CR2 at ff_hot (0.78 and 1.03 mV), 0.077 and 0.18 fC at ss_cold, proportional to the residue (make record-inject, commit 92d0f7d)
   * - R16
     - serious
     - With CR1 and CR2 on PHB, PHB's shortfall reaches the PHC residue through Cc at a weight of
       about 0.75, and a reference taken from PHC held longer holds the same error.
     - ota_settle takes its reference from a run with PHB and PHC each held six clocks.
     - ``ota_settle`` (err_mv and phb_err_mv)
     - done: PHB's part is 0.18 to 0.19 mV at its end at ss_cold on the extracted amp (ota_settle,
       signoff sim on the tree of acaf2f5), inside the settling figure of R12
   * - R17
     - serious
     - Drivers that move only with their bit would never drop the CMFB refresh while xr stays closed
       in idle, so the CMFB would get no refresh before the first conversion.
     - The refresh has its own bit rf, which toggles every clock in idle and in the count and
       follows the reset phases in a conversion.
     - ``adc_dc`` (common mode at the end of the count and in the first hold phases)
     - done in the hold phases: the common mode sits within 4.3 mV of vcm at tt and 14.1 mV at
       ss_cold at the strobe and at the end of every hold phase after the count, the first ones
       included (adc_dc, CI of ce60af3). adc_dc also prints cm_ph2_mv, the common mode at the end
       of the first PH2 after the count, but no figure of it has been recorded. The earlier figure,
       within about 10 mV of the steady value at the end of the count at tt, came from an adc_dc
       run on the schematic that names no commit.
   * - R18
     - moderate
     - The comparator's evaluation 25 ns into PHC draws charge from the outputs, estimated at 13 mV
       of differential dip and 0.37 mV left at 50 ns at ss_cold.
     - Measured first. The latch inputs are isolated or the strobe moved only if it matters.
     - ``ota_settle`` (late_err_mv: residue 49 ns into PHC, after the strobe, against the held run)
     - refuted: the strobe moved the residue 49 ns into PHC by 0.004 mV at ss_cold on the
       schematic (ota_settle with a run without the strobe, since dropped), so nothing was changed.
       With the extracted amp the residue 49 ns in, strobe included, is within 0.079 mV of the held
       value at ss_cold (ota_settle, signoff sim on the tree of acaf2f5).
   * - R19
     - moderate
     - The latch thresholds follow the input common mode, estimated at 80 mV instead of 100 mV at
       0.657 V and 130 to 150 mV at 0.55 V (ss_cold).
     - The common mode is held within 20 mV by the cm_error row.
     - ``make record-cmp-cm`` (cmp_thr at vcm - 20 mV and vcm + 20 mV)
     - recorded: at ss_cold with 30 samples the worst \|mean\| + 3 sigma is 26.4 mV (high) and
       31.8 mV (low) at vcm + 20 mV, within the 50 mV of the last decision (cmp_thr on the
       schematic, ``make record-cmp-cm`` on e2ca98f)
   * - R20
     - serious
     - With the order given only by the controller, block benches that step every bit at one instant
       would open both plates of C2 together (sampling) and of C1 (ota_settle), storing the charge of
       R15 in the very benches that judge it.
     - phase_pwl.py gives every bench word in the same three instants, with the taps' delays at tt,
       and sampling and leak take their words from it.
     - unit tests (test_phase_words.py); ``record-inject``
     - done: every bench word comes from phase_pwl.py; a unit test finds no hand-typed switch source
   * - R21
     - moderate
     - About 180 kit-cell devices and 120 clocks at the old cost per device and clock still give
       about 600 s a conversion, and a 32-clock count adds 1.6 us to every transient bench.
     - The count is 16 clocks. The CPU time of the new netlist is measured before CI is planned.
     - ``make record-cpu``; clean-clone CI time
     - count at 16 clocks. The CI of ce60af3, with the extracted amp and the model's benches,
       took 61.3 minutes and 430 CPU-minutes on 8 cores, over the 30-minute aim (see R29).
   * - R22
     - moderate
     - The gate voltage that the CM sinks need stood 27 to 38 mV above the old vbcm at five corners,
       and a replica current mended at tt alone still left -17.6 to +12.1 mV.
     - The replica of the whole output branch, trimmed to centre the corners.
     - ``cm_balance`` at every corner; crossings
     - done: the replica of the output branch; gap printed by cm_balance at every corner
   * - R23
     - moderate
     - PHB with CR1 and CR2 crosses over at 23 MHz at ss_cold (tau 6.9 ns), so it leaves about
       0.3 mV after 49 ns and about 0.25 mV reaches PHC through Cc.
     - A speed lever with the precharge, chosen from the measured settling.
     - ``ota_settle`` at ss_cold
     - done: output branch at 1.25 times its width and current, PHB crosses over at 29.5 MHz
       instead of 23.1 MHz at ss_cold (loop gain of ota_pm's PHB network on the schematic, run
       folder). Settling is met on the extracted amp at 0.116 mV (ota_settle, CI of ce60af3).
   * - R24
     - moderate
     - A start held through the count would meet cal_req only if cal_req were still high when the
       count ended, so a calibration requested in the count would convert the pixel.
     - cal_req is latched with the held start, and both clear when PH1 begins.
     - ``ctrl_seq_tb`` (start and cal_req in the count)
     - done: ctrl_seq_tb starts a calibration inside the count
   * - R25
     - minor
     - With strobe = cmp_en and not tap1 the latch reset came 55 ps before the summing gates crossed
       at ff_hot.
     - The strobe ends on tap2. Wire loads on the gate nets, the taps and the strobe.
     - ``record-inject`` (strobe end against the summing gate)
     - done on the schematic: the strobe ends 0.14 ns after the summing gates cross at ff_hot and
       0.40 ns at ss_cold (inject, ``make record-inject`` on 92d0f7d, whose PWL word steps the
       summing plates about 0.2 ns later than the controller does). No run has been recorded
       since, and tap1 and tap2 now come from outside the column (R29).
   * - R26
     - moderate
     - The PH2 and PHB rows change while the RTL is compared with no other copy of the table.
     - As R14.
     - unit tests
     - done, as R14
   * - R27
     - minor
     - An unreset P register would leave the word unknown until the first tap2 edge.
     - P resets with W, and the testbench drives the taps.
     - ``ctrl_seq_tb`` (unknown outputs after reset)
     - done: ctrl_seq_tb checks for unknown outputs after reset, and ctrl_reset finds none (CI of
       ce60af3). The routed controller's timing is R37.
   * - R28
     - minor
     - The open headroom item named only xmba and xmbb at ss_cold, while at ff_hot the least device
       is the replica's cascode xrcn (-91.1 mV) and the replica's xrfb is -36.7 mV at ss_cold.
     - The item names the replica's devices, with figures from a fresh ota_op run.
     - ``make record-op`` and ota_op at tt and ff_hot (schematic)
     - done: the item stays open with xmba -90.4 mV at ss_cold and xrcn -91.1 mV at ff_hot
   * - R29
     - serious
     - A clean clone's CI took 64.4 minutes and 447 CPU-minutes on 8 cores, which is about 3.7
       hours on 2 cores, past CI's limit of 120 minutes. adc_dc and model_dc converted the same
       nine points twice, and the two kit delay cells of the taps took 43 % of a column run's
       Newton iterations (185 s against 104 s of CPU with ideal taps, over the start-up count and
       14 clocks).
     - One DC bench, in which adc_dc converts each point on transistors and on the model, and
       model_dc is removed. The tap delay line leaves the column, so tap1 and tap2 are inputs made
       once at the array's edge by a taps block of its own, which has its own bench. Each
       characterisation runs only what its figures use, so that of the DC bench has no .noise.
     - CPU time of one conversion before and after, recorded in the design notes, and a clean
       clone's CI within 25 minutes and 200 CPU-minutes
     - done: one conversion takes 198 s of CPU against 349 s with the taps inside the column
       (``make record-cpu`` on 08c13b4), and the clean clone's CI of 811f1c0 took 17.6 minutes and
       119 CPU-minutes on 8 cores
   * - R30
     - moderate
     - The model's transfer lacks the transistors' signal-dependent error. The model converts
       +0.32 V to 921.16 at tt and 921.08 at ss_cold where the transistors give 920, so
       model_agreement sits at its 1 LSB limit. The model's DNL is 0.036 LSB in all 30 mismatch
       samples, which is the resolution of the ramp.
     - The transistors' continuous level is printed beside the model's. The residue error is
       characterised at several residue levels if the gap grows.
     - ``adc_dc`` prints transistor_level and level_gap_lsb
     - done: the gap is -0.23 and +0.21 LSB at -0.32 and +0.32 V at tt, -0.34 and +0.37 LSB at
       ss_cold and -0.03 and +0.03 LSB at ff_hot (signoff run of 08c13b4). The codes still agree
       within 1 LSB, so the residue error is still characterised at zero input only.
   * - R31
     - moderate
     - Under mismatch the output common mode sat 40 to 100 mV from vcm in two samples. The CMFB
       puts it at vcm plus the gap between the gate voltage that the CM sinks need and vbcm, and
       the quarter-scale replica that makes vbcm, whose sink carries the small difference current,
       turns device mismatch into that gap. No row judges the common mode under mismatch.
     - It is measured over 30 samples first. The repair, a CM sink that carries more of the
       current or a larger replica, follows with its own row.
     - ``model_offset`` prints cm_err_mv for each of its 30 samples, with the sigma printed and no
       limit
     - measured: 2.8 to 102.5 mV over the 30 samples, 13 of them above 20 mV (signoff run of
       08c13b4). The repair is open in the pending list.
   * - R32
     - serious
     - One taps block on two columns misses the column's timing at ss_cold: the gap from tap1 to
       tap2 grows from 0.52 to 0.62 ns (0.72 ns with three columns), against 0.6 ns. The taps
       bench loaded one column, so no row saw it.
     - tap2 counts from a lightly loaded copy of tap1's cell and a buffer drives its lines. The
       taps bench carries a pair's load, and one taps block serves one pair of columns.
     - ``taps`` (tap1_delay and tap2_gap at every corner, far column of a pair)
     - done: tap1 0.415 to 0.578 ns and the gap 0.335 to 0.483 ns over the three corners
       (signoff run of 00b2209)
   * - R33
     - serious
     - Column A at +0.32 V sits at a level of 920.955, 0.045 LSB under a code edge, so the code
       difference reads 1 for a crosstalk of 0.05 LSB and 0 for one of -0.95 LSB.
     - A converts +0.3196 V, near the middle of code 920, and the change of its continuous level
       is printed beside the code.
     - ``pair`` (xtalk_lsb and xtalk_level_lsb)
     - done: A's level is 920.44 alone and 920.45 beside B (signoff sim pair on b0eeea0)
   * - R34
     - moderate
     - A's code against A alone mixes the loading of the shared lines and B's signal-independent
       kicks with the crosstalk that follows B's signal, and B's step adds nothing over a dc input
       near full scale, since its current flows into vcmi and B's own column line.
     - B steps from -0.398 to +0.398 V, so its residues are large in most cycles. A run with B
       at 0 V separates the part that follows B's signal.
     - ``pair``, and the three-run ``signoff sim pair`` on 8889064
     - done: +0.0045 LSB beside the stepped B against A alone, -0.0007 LSB between a quiet and a
       stepped B (signoff sim pair on 8889064). The quiet run is not in CI (design notes, Pair of
       columns).
   * - R35
     - moderate
     - The plan's CPU estimate took the delay cells' cost from 14 clocks, not from a whole
       conversion, and the base from the later CI. The reading gave 19 to 26 CPU-minutes for the
       pair and a 13 to 17 minute job.
     - The pair bench is listed first, CPU is recorded from one pair run, and the quiet run stays
       out of CI.
     - CPU of ``signoff sim pair`` and of the clean clone's CI
     - done: 567, 1244 and 1260 s of CPU for the three runs with the taps block (signoff sim pair
       on 8889064). The pair's row comes last in the locked limits, so its runs start about 9
       minutes into CI, and the stepped run alone would have ended past 30 minutes. The pair now
       takes tap1 and tap2 from the column benches' sources, and its two runs took 289 and 586 s
       (signoff sim pair on b0eeea0).
   * - R36
     - minor
     - The pair says nothing about an array: each column adds 41 fF on vcasn and 103 fF on vcasp,
       whose lines have 57 and 71 kOhm, so at about 20 columns on one bias cell roughly 40 mV of
       the clock's kick would remain at the strobe (estimate).
     - The datasheet states that the crosstalk figure covers a pair on one bias cell and does not
       claim an array.
     - datasheet
     - done: no number of columns for one bias cell is given beyond the pair
   * - R37
     - serious
     - In the routed controller the moves at clk's edge reach sw 1.33 ns after clk at the kit's
       slow corner, while tap1 may come 0.3 ns after clk and reaches sw about 0.46 ns later, so a
       free plate can open with its summing plate. P takes W at tap2, whose tree is 0.26 ns
       shorter than clk's, and misses by 0.30 ns at the slow corner with tap2 at its earliest. The
       column's benches do not see it, since the controller runs in d_cosim with 0.45 ns
       delays.
     - Open the summing plates from clk through gates as the free plates are opened by tap1, with
       W registered half a clock earlier, and balance the trees of clk and tap2.
     - ``ctrl_flow`` (logic_slack)
     - done: the summing plates open at clk's rise through their gates and W is registered at
       tap2's fall, so the controller only delivers levels. No violation, and slack +9.43 (setup),
       +0.253 (hold), +13.64 (recovery) and +0.516 ns (removal) at the slow corner, +12.33, +0.095,
       +14.40 and +0.197 ns at the fast corner (ctrl_flow, clean-clone CI of 34eadc4).
   * - R38
     - serious
     - W is registered at tap2's fall, but the sequencer sampled start and cal_req at clk's rise.
       A start 5 ns after clk's fall misses W's edge and makes the phase's, so PH1 runs with the
       idle word and C2 tracks for one clock from empty (about 3.3 LSB at +0.32 V). A cal_req
       beside a start gives a calibration that samples vin, and rst_n's recovery into the tap2
       registers fails by about 9 ns.
     - start and cal_req are registered at clk's rise, and the sequencer and W read only those
       copies (one clock more to begin, in the datasheet). rst_n reaches the tap2 registers
       through a synchroniser on tap2.
     - ``ctrl_tb`` with start and cal_req at 0.5, 5, 12 and 24.5 ns after clk's fall;
       ``ctrl_flow`` (recovery and removal in logic_slack)
     - done: ctrl_tb 0 failures, recovery +13.64 and +14.40 ns, removal +0.516 and +0.197 ns at the
       slow and fast corners (clean-clone CI of 34eadc4)
   * - R39
     - moderate
     - The ~tap1 inverter drives about 19 gates. If W changes just after tap1's fall, some free
       plates open for about 0.2 ns in PH3 and close again before the strobe; a P change just after
       tap1's rise does the same to b1i.
     - The requirement counts from the gates' view: W unchanged until 0.4 ns after tap1's fall,
       P until 0.5 ns after tap1's rise, as minimum output delays in the constraints. The local
       buffers were later removed (design notes, Switch network), so the gates see the lines.
     - ``edges`` (edge_glitches) at every corner with W and P at their earliest; ``ctrl_flow``
     - done: no glitch at tt, ss_cold and ff_hot in either case; the routed controller keeps 0.785
       and 0.268 ns over W's earliest move and 0.652 and 0.150 ns over P's at the slow and fast
       corners (clean-clone CI of 34eadc4, and a timing session on the routed layout)
   * - R40
     - moderate
     - The gates add about 136 devices to the column's 345. One conversion was estimated near 340 s
       against 198 s, over the 5-minute row, and the DC bench near 390 s.
     - Profile one conversion before taking the gates, and keep CI within 30 minutes and 200
       CPU-minutes.
     - ``make record-cpu`` before and after; the clean clone's CI time
     - open: 431 s against 224 s for one conversion at tt, with 158 200 against 109 886 Newton
       iterations, the gates' own edges being most of the rise (design notes, Simulation time).
       The clean-clone CI took 41.7 minutes and 215 CPU-minutes, over its budget.
   * - R42
     - serious
     - The taps bench loaded each line with an inv_1, but the routed controller puts buf_8 clock
       roots on clk and tap2, and swnet's gates put their inputs on clk and tap1.
     - The taps bench takes its loads from the routed netlist and from swnet's gates; tap1 and tap2
       are driven through buffers from delay cells that carry no line.
     - ``taps`` at every corner with the real loads
     - done: tap1 0.327 to 0.540 ns after clk and the gap 0.332 to 0.542 ns (clean-clone CI of 34eadc4); at ss_cold and
       85 C and at ff_hot and 0 C both stay inside 0.3 to 0.6 ns (signoff sim taps)
   * - R43
     - moderate
     - adc_core had one vss for the amplifier, the latches and the drivers, tied to node 0 in every
       bench, so no run could show the drivers' return current on the amplifier's sources.
     - adc_core has an analog return (amplifier, latches) and a driver return (drivers, gates,
       comparator logic), each with its own 0.5 Ohm in every bench, as the supplies have.
     - ``adc_dc`` and ``ota_settle`` with the split returns
     - done: codes and the common mode as in the Characteristics of the datasheet (clean-clone CI
       of 34eadc4)
   * - R44
     - serious
     - After a decision just past a threshold, PHC drew C4's returned charge from the output: 1.52 mV
       left 25 ns in at ss_cold.
     - i24 joins C2's and C4's summing plates in PHB.
     - ``ota_settle``; ``edges`` judges i24
     - done: 0.115 mV worst over P's range
