# Design notes

Each entry is a failure met while designing the column, with its cause and the fix. Figures name
the run that made them.

## OTA

**Follower of the FVF in triode at vcmi = 0.4 V.** The first cut mirrored the FVF feedback
transistor to the output PMOS, so that device was wide and its source-gate voltage small. At tt
the follower's source-drain voltage was 40 mV and the OTA reached 324 uS of transconductance
against the 770 uS expected (open-loop scratch run, tt). The FVF needs the input between
vdda - Vsg(feedback) - Vsg(follower) + Vdsat and vdda - Vsg(follower) - Vdsat(feedback), and with
a mirrored feedback device that window does not overlap between ss_cold and ff_hot. The feedback
device is now small (0.6/0.3 um) and carries only the FVF current, the PMOS outputs are fed through
an NMOS-to-PMOS turnaround from the input pair's drains, and vcmi is 0.45 V, inside the window at
every corner.

**Low phase margin from a slow FVF loop.** With a 2/1 um feedback device the margin into 1 pF was
44 degrees at 120 MHz, and a wider device made it worse. The FVF loop's bandwidth is the
feedback device's gm over the gate capacitance at its gate, so the same W/L at a shorter length
(0.6/0.3 um) raised the margin to 64 degrees at 115 MHz (open-loop scratch runs, tt, 1 pF a side).

**FVF feedback device in triode at ss_cold and tt.** The 0.6/0.3 um feedback devices xmba and
xmbb sat 167 mV into triode at ss_cold and 66 mV at tt (ota_op, commit 40da237). Their source-drain
voltage is vdda - Vx - Vsg(xmfa), and the follower's is Vsg(xmba) less that, so with vcmi fixed
the two margins trade against each other over the corners: the supply and the PMOS threshold
move Vsd(xmba) by about 0.25 V between ss_cold and ff_hot, more than the window of a small-overdrive
feedback device holds. Three attempts, each an ota_op run on the schematic at ss_cold, tt and
ff_hot on the working tree of commit 40da237 with the change named:
- xmba and xmbb 8/0.2 um (replica xrfb 2/0.2 um): xmba +28.6 mV at ss_cold, but xmfa 130 mV into
  triode at ff_hot, and the lighter networks' phase margin fell to 52.8 degrees at ss_cold (ota_pm).
- 1.2, 2 and 3 um at 0.3 um: xmba -92, -51 and -25 mV at ss_cold, xmfa +62, -6 and -49 mV at
  ff_hot. The sum stays negative, so no width holds both ends.
- 1.2/0.3 um, taken (replica xrfb 0.3/0.3 um, and xmp1 at 1.5 um length so that vcasp leaves xmop
  its saturation voltage at ff_hot): xmba -90.4 mV at ss_cold, +8.7 mV at tt, +109.9 mV at ff_hot,
  xmfa +53.8 mV at ff_hot (`make record-op` and ota_op at tt and ff_hot, schematic of commit
  0494901). The least device at ff_hot is now the replica's cascode xrcn (-91.1 mV), whose drain is
  the low vbcm node, as it was at ff_wcs before; the replica's feedback device xrfb is -36.7 mV at
  ss_cold. The FVF no longer starves the input pair at ss_cold, so the settling error
  there fell from 0.155 to 0.058 mV (ota_settle, same tree); the lighter networks' margin at
  ff_hot went from 58.5 to 56.7 degrees (ota_pm). With the follower's current no longer cut by a
  feedback device in triode, the analog supply current at tt rose from 133.7 to 145.7 uA, against
  the specification's 150 uA (adc_dc, CI of commit de4960d with the extracted amp).
The plan's 0.1 V on every device at ss_cold needs either a common mode at X that tracks
vdda - Vsg(xmfa), or a level shift in the FVF loop. Both change the architecture, so the item
stays open with the taken sizes.

**Floating bias line.** The first bias cell had an nb port that nothing drove, so the FVF sinks
took about 1 uA instead of 5 uA. The input current's own diode now feeds the sinks directly (the
amp's nb port is the bias cell's ibias node).

## Common-mode feedback

**Static common-mode error from the reference.** In steady state the switched-capacitor CMFB
puts the output common mode at vcm plus the difference between the gate voltage that the CM
sinks need and vbcm. The first reference was a diode carrying a fixed share of the bias current,
but the sink current that balances the output branch is the small difference of the source
current and the class-AB sink (about 9.7 uA against 21 uA at tt), and it moves with the corner.
With X at vcmi and the outputs forced to vcm, the needed gate voltage stood 33 mV above vbcm at
tt, 27 mV at ss_cold and 38 mV at ff_hot (a static sweep of the OTA and bias in a run folder),
and the column ran with its common mode about 57 mV high. vbcm now comes from a quarter-scale
replica of one half of the OTA at rest, whose output closes onto the gate of its own CM sink.
With that sink at exactly a quarter of the OTA's, the needed gate voltage still stood 7, 12 and
2 mV above vbcm at tt, ss_cold and ff_hot, and a replica at half scale tracked worse (10 to 21 mV),
because its devices differ more from the OTA's in finger count.

**Common mode of the clocked column below the static balance.** With the replica trimmed to the
static balance (gap +0.5 mV at tt), the clocked column held its common mode 12.6 mV under vcm in
the hold phases and 9.7 mV under it at the end of the count (adc_dc, tt), and with the output
branch at 1.25 times its width the shift was 11.5 to 15.3 mV down over the three corners (adc_dc
at vid = 0, run folder). The cause was not isolated. The replica's sink is now a quarter of the
OTA's widened 16 %, which puts the static gap at +13.6, +20.1 and +8.1 mV (cm_balance at tt,
ss_cold and ff_hot) and the clocked common mode within 2.0, 10.8 and 7.2 mV of vcm at the strobe
and at the end of every hold phase (adc_dc at vid = 0, run folder). The latch's own kick after
the strobe reaches 14.7 to 23.7 mV (cm_peak_mv) and is gone by the end of the phase.

**Slow convergence after power-up.** The refresh capacitors were half the sense capacitors and were
recharged only during the common gate pulse, so the output common mode moved about 30 mV a clock
from 1.04 V at power-up. The refresh now has its own control bit, which toggles every clock while
the column idles and during a start-up count, and the refresh capacitors equal the sense
capacitors, so each refresh halves the error.

## Switch network

**Holds that took the free-plate charge.** The first phase table put a holding capacitor's
summing plate back on vcmi while its free plate floated (C1 and C2 in PH4 and PHA, CR1 and CR2
from PH4 to PH8). The gate pulse opens the summing plate first, but it closes again 1.5 ns later,
and then the charge that the free-plate switch injected on opening becomes part of the held
charge. CR1 held -0.41978 V for -0.4 V at ff_hot (leak bench in its first form), and the PHC
residue for a +0.4 V input came out at 441.3 mV for 400 mV (ota_settle, tt). Every capacitor now
holds with both plates open, so the summing-plate charge stays frozen from the moment its switch
opened. The same residue is now 402.96 mV (ota_settle, tt), and the hold leakage of CR1 falls from
0.144 to 0.026 LSB (a run-folder variant of the leak bench at ff_hot).

**Input sampling error over 0.5 LSB.** The charge on C2 after PH2 was 0.93 LSB from the input in
the worst case (previous residue -0.4 V, input +0.4 V) at tt and 1.27 LSB at ss_cold (sampling,
first drivers). It was put down to the pixel line's settling: C1 and C2 kick the line by about
0.15 V per side at the start of PH1, and Rsf with Ccol, C1, C2 and the switch junctions gives a
time constant of about 17 ns. Attempts: the first cut (0.94 LSB at tt); parking C1 on vcm in the
last PHC, which halves the kick (0.67 LSB at tt, run-folder variant of the bench). With the
drivers that move one bit at a time, C2's summing plate opening 0.41 ns before its free plate
(lead_ns in the bench), and the bench on the generated word, the same case gives 0.27 LSB at tt,
0.33 at ss_cold and 0.36 at ff_hot (sampling, signoff sim), so the row is met. The share of the
old figure that came from the switch edges rather than the line was not isolated.

**Sampling error read after the free plate's kick.** The bench read C2 just before its free plate's
nmos gate fell, after the summing plate had opened. The old drivers turned the pmos gate off first,
and its kick reached the voltage across C2 through the summing plate's own capacitance, though not
the charge frozen there, and cancelled most of the line's shortfall. With the gated drivers the nmos
gate moves first, and the bench now reads C2 before either free-plate gate moves: 0.97 LSB at tt,
1.33 at ss_cold and 0.82 at ff_hot (sampling, clean-clone CI of 34eadc4). Read the same way, the
previous drivers give 0.99, 1.30 and 0.81 LSB (the same decks at HEAD, run in a scratch copy), so
the row was never met. The line still stands 0.71 mV short of the input at the end of PH2 at tt,
after 24 mV at the PH2 edge. sampling_error is in the pending list, and the fix (less charge on C2
when it joins the line, or a faster line) is not built.

**Free plates slower than the closings.** The first gated driver was an o21ai on the true lines with
~clk and ~tap1 from a local inverter each, its output on the pmos gates and an inverter on the nmos
gates. The o21ai's two series pmos pulling about 100 fF of pmos gate opened a free plate 0.76 ns
after tap1 at ss_cold, while a summing plate closed 0.20 ns after P moved, so P would have had to
wait 0.66 ns after tap1 to keep 0.1 ns of order (a scratch run of swnet's drivers at ss_cold). The
gate is now an a21oi on the complemented lines, whose output is the nmos gate and whose inverter
drives the wider pmos gates, and a summing-plate bit needs no inverter at all. The same case then
opened the free plate 0.57 ns after tap1 with the local buffers.

**Refresh switches joined at the closing edge.** The refresh switches take rs and rsb as
complements, so every change passes through a moment where both positions conduct. With rs from the
gate and rsb from an inverter after it, rs rose first at the closing edge, and for about 0.25 ns
vcmfb was joined to vbcm through both bottom switches while the refresh capacitors still held their
new charge. vbcm fell by 28 mV in that moment, the capacitors stored the wrong level, and the output
common mode settled 20 to 28 mV above vcm at tt (a scratch run of adc_dc's deck, 26 mV at the first
PH2, cm_err 28.7 mV). rsb now leads from a non-inverting a21o and rs follows through an inverter, as
with the first drivers, and the DC bench gives 4.3 mV at the first PH2 and cm_err 5.7 mV at tt
(adc_dc, clean-clone CI of 34eadc4).

**Local buffers on clk and tap1.** The gates first took clk and tap1 through a local buffer each
(buf_2 and buf_4). Each buffer added about 0.23 ns to every opening at ss_cold, and the edge bench
read an order of 0.074 ns from q1o's opening to q1z's closing at PH8 to PH9 at ss_cold with P at its
earliest (against 0.1 ns). The buffers' own edges also cost about a quarter of the column's
simulation time (132 s against 100 s of CPU and 50 601 against 39 018 Newton iterations for 30
clocks of adc_dc's deck at tt). The gates now take the lines directly, which puts about 60 fF on
each column's clk and 160 fF on its tap1, and the taps block drives tap1 through a buf_16. The edge
bench then reads 0.265 ns at ss_cold (edges, clean-clone CI of 34eadc4).

## Residue settling

The first column's PHC began with CR1 and CR2 joining the output empty, so the output fell from
397 to 226 mV within 3 ns and was still 2.9 mV short 25 ns in at tt and 7.47 mV at ss_cold
(ota_settle in its first form). Three attempts on that network are kept here: the first cut
(27.0 MHz crossover in PHC, tt), output switches at half width (29.7 MHz) and the OTA's signal
path at 1.5 times its current (34.2 MHz, at the supply limit), each a run of the PHC network's
loop gain in a run folder.

CR1 and CR2 now sample the output already in PHB (and in PH2 before PH3), so PHC starts near its
final value, and ota_settle takes its reference from a run with PHB and PHC each held six clocks,
so that PHB's shortfall, which Cc carries into PHC, counts in the figure. Attempts on this design,
each at ss_cold on the schematic:

| Attempt | PHB crossover | err_mv at 25 ns | PHB's part | Run |
|---|---|---|---|---|
| precharge of CR1 and CR2 alone | 23.1 MHz | 0.561 mV | 0.302 mV | ota_settle, signoff sim |
| output branch at 1.25 times its width (mirror ratios 2.5 and 1.875) | 29.5 MHz | 0.159 mV | 0.048 mV | ota_settle, signoff sim in a run folder |

The loop-gain figures come from the PHB network of ota_pm in a run folder. PHB's heavier load
(about 3.4 pF over its feedback factor) made it the slower of the two phases, so the
transconductance went up where it costs least: the output mirrors carry a quarter more current
(about 10 uA at tt) while the input stage stays as it was. PH8's margin falls from 65.5 to 58.6
degrees at ff_hot (same loop-gain run). The comparator's strobe 25 ns into PHC moves the residue at
49 ns by 0.004 mV (ota_settle, ss_cold), so the latch inputs need no isolation.

**Settling read one clock late.** phase_pwl's first word is the state before the first edge, so in
the old ota_settle PHB began at 1275 ns and PHC at 1325 ns, one clock earlier than the deck assumed.
Its reading at 1399.9 ns fell 74.9 ns into PHC, in a repeated PHC clock, and its only input, +0.4 V,
is the one where C2's held residue equals PHC's output. The ota_settle figures above that came from
that deck were read so. The bench now runs three first cycles back to back,
+0.4 V with VR = +Vref and +0.105 V and -0.105 V just past the thresholds with VR = +Vref and
-Vref, and reads each 24.9 ns after PHC's own edge against the same cycles with PHB and PHC held
three clocks. The three-clock reference gives 398.93 mV at +0.4 V, as the six-clock one did. Read so,
the design of 7b6b322 gave 0.012, 1.49 and 1.52 mV at ss_cold (ota_settle on 9d3f343), so the
settling row was missed after a decision just past a threshold.

**PHC's charge return drawn from the output.** In PHC C4's charge C (Vres - VR) returns to C2
through S, and C2's free plate draws it from the output. In waveforms of the +0.105 V cycle at
ss_cold (a scratch copy of the run folder with the nodes of C2, C4, X and S saved) the output stood
within 2 mV of its final value at the end of PHB, jumped by about 47 mV within 1.5 ns of the
closings and came back with about 5.4 ns, 1.4 mV short at 24.9 ns. At +0.4 V nothing is drawn.
Attempts, each ota_settle at ss_cold with the extracted amp:

| Attempt | +0.4 V | +0.105 V | -0.105 V | PHB's part | Run |
|---|---|---|---|---|---|
| design of 7b6b322 | 0.012 mV | 1.49 mV | 1.52 mV | 0.05 to 0.07 mV | ota_settle on 9d3f343 |
| b2o and b4z closed in PHB, summing plates of C2 and C4 floating | 0.036 mV | 1.29 mV | 1.31 mV | 0.08 to 0.10 mV | signoff sim, scratch tree |
| the same with i24 joining the summing plates of C2 and C4 in PHB and PHC, taken | 0.088 mV | 0.102 mV | 0.093 mV | 0.18 to 0.19 mV | signoff sim on the tree of acaf2f5 |

The second attempt put the free plates at their PHC levels before PHC, and the kick stayed, so it
was the charge and not the plates' moves. With i24 the return happens in PHB, while the OTA settles
PHB's own step from reset over the whole clock, and S then joins plates that already sit near its
level. The summing plates of C2 and C4 hold their sum of charge from PH9 and PH6 until S joins them,
so the residues moved by 0.012 mV at most. PHB's shortfall grew with C2 and C4 in series on its
output, and it now sets most of what is left at 24.9 ns. With tap1, tap2 and P at the late end of
the timing requirement (0.6, 1.2 and 3.0 ns after clk) the figure is 0.068 mV, and at the early end
(0.3, 0.6 and 0.8 ns) 0.115 mV (the runs of make record-settle-ends, on the tree of acaf2f5): a later P lengthens PHB's
shortfall, which Cc carries into PHC against PHC's own error, so the error does not grow with P's
delay. P's latest move in the requirement was 1 ns before clk's fall and is now 2 ns after tap2's
rise, about 0.8 ns more than the routed controller takes at the kit's slow corner (ctrl_flow on
7b6b322, output setup slack 22.2 ns against the old bound).

**Figures that moved with i24** (clean-clone CI of b99d3d0 against that of 34eadc4): codes, supply
current, common mode and phase margins are as before. The model's largest DNL at ss_cold rose from
0.036 to 0.097 LSB (0.036 LSB at tt and ff_hot), the calibrated offset went from 0.34 to 0.30 LSB
and the uncalibrated one from 0.73 to 0.76 LSB, and the level gap between model and transistors at
+-0.32 V and ss_cold from 0.36 to 0.40 LSB. The rise of the DNL at ss_cold was not traced. The routed
controller grew from 1083 to 1165 cells to meet the new bound on P, with +0.888 ns of setup slack
at the slow corner. The charge stored at the PHC to PH4 edge (make record-inject) and the
back-to-back case (make record-b2b) were not rerun.

That CI took 79.8 minutes and 422 CPU-minutes, twice the 41.7 minutes and 215 CPU-minutes of
34eadc4's, with each conversion 816 to 991 s against 440 to 486 s. The change is not the cause:
adc_dc at tt and vid = 0 on 7b6b322 and on b99d3d0, run side by side after that CI, took 876 and 912
s for the conversion with 158 200 and 159 260 Newton iterations, where the same circuit as 7b6b322's
took 431 s in make record-cpu on 34eadc4. The machine itself ran about half as fast that day.

**i24 beside the static words and the edge bench.** The first build of i24 changed the phase table
and swnet alone. The static PHB words of ota_pm and of the characterisation, the sequence testbench's
table and the switch network reference still held the old PHB, so four unit tests and the sequence
testbench failed and the PHB network's margin and time constant would have been taken without the
island's load. The edge bench also left gn_i24 out, and a scratch run with i24's gate on tap1 passed
it at ff_hot while i24 opened 0.031 ns before b2o. Both were found by a review of the change before it
was built. The words now follow the table, and the edge bench judges gn_i24 against the logic that
it decodes from the lines of b2o, b4z and a4c.

## Simulation time

The first column's drivers held about 120 kit cells behind a common gate pulse that switched every
driver and every switch at each clock edge. One conversion took 951 to 971 s of one thread in the
last CI, and 2022 s in `make record-cpu` at that design on this machine (2026-12-22). The drivers
now move a switch only when its bit changes, with two inverters a bit and one delay line of two
cells, and the strobe has no delay chain. The same target gives 691 s at tt with the first OTA,
and 616 to 625 s at tt, ss_cold and ff_hot with the present one (adc_dc at vid = 0, signoff sim in
a run folder), for 16 clocks of start-up count and 84 of conversion. That is about three times
faster, still five times the plan's two minutes. The analog core alone (about 200 PSP devices at
reltol 1e-4 and a 1 ns maximum step through 5.1 us) now sets the time, so a further step needs a
smaller netlist or a looser tolerance that is first shown to move the residues by under 0.05 LSB.
A looser tolerance (1e-3) is used only for the long start-up run of ota_pm, where a current
average is measured.

Where the time goes now, per conversion clock at tt (a 28-clock timing run): about 434 accepted
time points, 227 of them in the 1.6 ns after the rising edge and about 130 in the 1.5 ns after the
falling edge, where only the delay line moves; about 3.1 Newton iterations a point with a quarter
of the points rejected; about 3.6 ms an iteration for some 280 PSP devices. A delay line of
inverters with capacitive loads took about 88 points a clock against 130 in a run-folder test, so
at most about 10 % more is there.

**The taps leave the column.** A profile of one conversion at tt (adc_dc's deck at vid = 0 with
`rusage all`, one thread beside one other ngspice run, commit 126356c) took 349 s of CPU: 42 051
accepted and 14 085 rejected time points, 178 046 Newton iterations, 318 s of matrix load (91 %),
17 s of factor and 4 s of solve. Of its 407 accepted points a clock, 73 fell in the first 0.6 ns
after the rising edge, 139 from 0.6 to 1.6 ns (the controller's three instants), 42 in the rest of
the high half, 128 in the 1.6 ns after the falling edge and 26 in the rest. The falling edge moves
nothing in the column but the two kit delay cells of the tap line and the strobe. In a
column-parallel array the taps are made once at the array's edge and routed with the clock, so the
delay cells are now a block of their own (circuit/taps.sp) and the column takes tap1 and tap2 as
inputs, 0.42 and 0.82 ns after clk in every bench at every corner. The same profile then gives
198 s of CPU (29 231 accepted and 6 547 rejected points, 109 886 iterations, 180 s of load, 10 s
of factor, 2 s of solve; `make record-cpu` on 08c13b4, the machine otherwise nearly idle), with 283
points a clock of which only 48 follow the falling edge. Codes, supply current, common mode and the
continuous level are unchanged (511, 145.69 uA, 4.29 mV, 511.75). One conversion with its start-up
count now takes 3.3 minutes of one thread, and the DC bench with the model's characterisation and
conversion 4.1 minutes (243 s).

The other levers were tried on the same deck (scratch copies of the run folder, three runs side by
side on 08c13b4's tree, where the taps-from-sources run took 223 s):

| Lever | CPU of the transistor run | Code, level at vid = 0 | ota_settle err_mv at ss_cold | Taken |
|---|---|---|---|---|
| taps from sources, gear | 223 s | 511, 511.751 | 0.1131 mV | yes |
| trapezoidal integration | 191 s | 511, 511.752 | 0.1180 mV | see below |
| controller output edges 0.5 ns in place of 0.2 ns | 212 s | 511, 511.757 | not run | no |

The slower bridge edges gained 5 % and moved the level by 0.006 LSB and the common mode by 0.2 mV,
so they were not kept. Trapezoidal integration gained 15 % and moved err_mv by 0.005 mV, under the
0.01 mV allowed. Gear was first chosen because SG13G2 transients stopped on 'timestep too small',
so the method was judged on a whole signoff run of every bench, corner and mismatch sample (a copy
of the configuration with method=trap, d85d185's tree, -j 5). Every row passed, every code of the
DC bench equalled gear's with the levels within 0.005 LSB, and settling was 0.118 mV, but the nine
transistor conversions took 194 s on average against 194 s with gear in the signoff run of
08c13b4, and the whole run 5392 CPU-s against 5196. The gain of the single run did not hold with
every core busy, so gear stays. reltol stays 1e-4 and the maximum step 1 ns in every run.

**CI after the change.** The clean-clone .ci/run of 811f1c0 took 17.6 minutes and 119 CPU-minutes
(7125 s of user and system time from /usr/bin/time) on 8 cores, against 61.3 minutes and 430
CPU-minutes for ce60af3 and 64.4 minutes and 447 CPU-minutes for 126356c. Where the time goes:

| Part of the CI | CPU-minutes |
|---|---|
| adc_dc, nine runs (transistors 242 to 307 s, characterisation 46 to 54 s each) | 47 |
| model_offset, 30 samples (characterisation 58 s on average) | 31 |
| model, three corners (characterisation 59 to 63 s, ramp, sine and noise of the model) | about 6 |
| ota_pm, cmp_thr (90 samples), ota_offset (30 samples), sampling, ota_settle, taps, the three faults, amp's configuration, the builds, unit tests and Icarus benches | about 35 |

A conversion takes 198 s alone against 242 to 307 s with every core busy, so on a machine of two
cores the same 119 CPU-minutes would take about 50 to 60 minutes, under CI's 120. The longest
single run is one DC bench of about 5 minutes.

Figures that moved in that CI against ce60af3: settling 0.116 to 0.113 mV (PHB's part 0.042 to
0.041 mV) and the common mode 14.1 to 14.2 mV at ss_cold, and sampling_error 0.36 to 0.35 LSB at
ff_hot. In these benches the comparator's tap2 now comes at 0.82 ns at every corner where the delay
cells gave 0.98 ns at ss_cold, and the delay cells no longer load vddd and clk. The two causes were
not separated. The model's
figures moved with the capacitance at X (below): offset after calibration 0.34 to 0.28 LSB, before
0.64 to 0.67 LSB, noise 0.77 to 0.79 LSB at tt (0.73 to 0.76 LSB of it the OTA's) and SNDR 52.8 to
52.5 dB. The rise of the OTA's share with the heavier X was not traced further.

**Timing requirement at its ends.** adc_dc with the taps at the late end of the requirement (tap1
0.6 ns, tap2 1.2 ns after clk) at ss_cold and at the early end (0.3 and 0.6 ns) at ff_hot, both at
vid = +0.32 V (`make record-taps-ends` on 08c13b4's tree): 920 at a level of 920.70 at ss_cold and
921 at 921.31 at ff_hot, against 920.71 and 921.30 with the bench's own taps (signoff run of
08c13b4). The output common mode stays within 14.1 mV and 4.9 mV of vcm, and the model agrees within
1 LSB (921 and 921).

**Gated drivers.** With a gate a bit on clk or tap1, one conversion at tt (`make record-cpu`, the
change's tree and the tree before it run side by side on an otherwise idle machine) took 431 s of
CPU against 224 s: 38 919 accepted and 10 586 rejected time points against 29 231 and 6 547, and 158
200 Newton iterations against 109 886 at 2.41 against 1.83 ms of matrix load each. The device count
explains the cost of an iteration. The iterations come from the gates' own edges. In a scratch PWL
run of 30 clocks of the column (ota_settle's first transient), the gated drivers took 21 650
iterations, the same drivers with clk and tap1 held low 15 357, the old drivers 15 549, and each
group of gates alone on its edge about 19 000. In the second half of a clock, where the old drivers
moved nothing, clk's and tap1's falls and W's move now kick every gate by up to 24 mV, and the time
step follows the kicks into the switches and the capacitors. A characterisation took 58 s against 43
s.

Tried on the same scratch run, in Newton iterations: local buffers on clk and tap1, 28 239 (removed,
Switch network); the o21ai driver of the plan with its local inverters, 26 831, and with a second
inverter a transmission gate, 26 790, both with more devices; a21oi_1 in place of a21oi_2, 20 270;
clk on the gate's input next to the supply, 22 547; tap1 falling with clk, 20 230; tap1 and tap2
falling with clk and W moving 0.45 ns after clk's fall, 19 103. The last would need a taps block whose
taps fall with clk and a new requirement for W, so it is a change of the switch timing, and it is not
built. No bit can go without its gate: worked through every word change of the phase table, each summing
plate leaves at some edge where free plates open, and each free plate at some edge where switches
close.

**CI with the gated drivers.** The clean-clone .ci/run of 34eadc4 took 41.7 minutes and 215
CPU-minutes on 8 cores (12 903 s of user and system time from /usr/bin/time), against 23.5 minutes
and 118 CPU-minutes for d64b2d5, and is over both of its aims. The nine DC benches took 4168 s of
transistor conversion (440 to 486 s each) and 620 s of characterisation, model_offset's 30 samples
2431 s of characterisation, and the pair 445 and 1072 s. The pair's row is the last of the locked
limits, so its runs began about 22 minutes in, and the stepped run alone then took 18 minutes. On a
machine of two cores the same work would take about 110 minutes, close to CI's limit of 120. A second
clean-clone run, of 0630501 with the same generated sources, gave the same figures in 49.8 minutes
and 256 CPU-minutes, each conversion 508 to 565 s, so the same work varies by a fifth from run to
run on this machine, and two cores could then take past 120 minutes. Nothing
was taken out of CI to make room: every run in it belongs to a row, and each gate a bit is needed
(above).

**Figures that moved with the gated drivers** (CI of 34eadc4 against CI of 811f1c0 and the signoff
run of c84bbba): the codes at tt became 102, 511, 921 (920 before at +0.32 V), so model_agreement is
0 at tt and stays 1 LSB at ss_cold; the level gap is -0.36 to +0.36 LSB at ss_cold as before.
settling 0.113 to 0.119 mV and cm_error 14.2 to 15.1 mV at ss_cold (4.4 to 5.8 mV at tt). The
model's noise estimate rose from 0.79 to 0.83 LSB at tt, with the OTA's part 0.71 LSB and the
summing nodes' 0.28 LSB, and SNDR fell from 52.5 to 52.4 dB; offset_calibrated rose from 0.28 to
0.34 LSB and offset_uncalibrated from 0.67 to 0.73 LSB. The rise of the noise with the gates was not
traced. The charge stored at the PHC to PH4 edge grew from 0.23 to 0.32 fC on C1 and from 0.31 to
0.43 fC on CR1 and CR2 at ff_hot (make record-inject on 34eadc4 against 92d0f7d), while the strobe
now ends 0.81 ns after C1's summing gate has crossed, against 0.14 ns. The back-to-back case still
gives 513 (make record-b2b on 34eadc4), and ota_op's least margins are unchanged (-90.4 mV at
ss_cold, -91.1 mV at ff_hot).

## Crossings and operating margins

Each block's shortest bench ran once, nominal sample, at the crossings of the specification's
ranges (`make record-crossings` on commit e2ca98f, benches/crossings.toml): ss at 1.14 V and
85 C (ss_hot), ff at 1.14 V and 0 C (ff_cold_low), ss MOS with bcs passives at 1.14 V and 0 C
(ss_bcs), and ff MOS with wcs passives at 1.26 V and 85 C (ff_wcs).

| Figure | ss_hot | ff_cold_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ota_offset vos_mv | 0.0005 | 0.0000 | -0.0001 | 0.0000 |
| ron summing, input, output (Ohm) | 1148, 1304, 652 | 698, 519, 259 | 1299, 2838, 1419 | 467, 290, 145 |
| leak_lsb | 0.012 | 0.007 | 0.001 | 0.027 |
| cmp_thr err_hi_mv, err_lo_mv | -3.7, 3.7 | -1.0, 1.0 | -4.1, 4.1 | -1.4, 1.0 |
| ota_op op_ocm_v | 0.601 | 0.601 | 0.601 | 0.601 |
| ota_op op_margin_mv | -170.8 | -77.8 | -167.4 | -101.9 |

Every bench ran and every block worked at every crossing. The one figure out of its target is the
operating margin, which is also short at ss_cold: the FVF feedback devices xmba and xmbb sit
167 mV into triode there (ota_op, `make record-op`), their replica xrfb in the bias cell 88 mV,
and at ff_wcs the replica's NMOS cascode xrcn, whose drain is the low vbcm node, 102 mV. Every
other device keeps at least 20 mV at ss_cold (xmop and xmom are the next lowest). The FVF feedback
device is small on purpose, for the FVF loop's bandwidth, and carries a large overdrive, so its
window is reworked before amp is drawn; the item stays in the pending list.

With amp drawn (`make record-crossings` and ota_pm, ota_settle at ss_hot and ff_cold_low through
benches/crossings.toml, on commit c24cf97 with the extracted amp; ota_op on the schematic):
ota_offset's nominal offset is 0.04 to 0.07 mV, switch resistances, leakage and comparator
thresholds are as above, and the least operating margin is xmba at -87.2 mV (ss_hot), -3.0 mV
(ff_cold_low), -90.4 mV (ss_bcs) and xrcn at -91.1 mV (ff_wcs). Settling is 0.107 mV at ss_hot and
0.006 mV at ff_cold_low, the phase margin 69.1 degrees least in PH3 and PH9 and 60.9 degrees in the
lighter networks (ff_cold_low), bias start-up 100 % at both, and ota_settle's printed common-mode
error 17.4 mV at ss_hot.

## Layout of amp

**Dummy gate vias without Metal2 (DRC M2.c1, 12 markers).** The dummies' gate pads kept the
Via1 of a live gate with no Metal2 over it. A dummy now ties its gate, source and drain in Metal1
and has no via.

**nBuLay notches at the taps (DRC NBL.b, 6 markers).** The kit generates nBuLay about 1 um inside
every well wider than 3 um, and an ntap1's own nBuLay crossed that edge and left notches under
1.5 um. Each well is now one rectangle that reaches 1.3 um past every tap. The wells of the input
row moved to 2.38 um apart to keep NW.b1 (1.8 um between wells on different nets).

**Feedback device width (LVS).** xmba and xmbb were drawn at the 0.6 um of the earlier schematic
while the schematic moved to 1.2 um, and LVS refused the sizes. Their width and finger count are
one pair of constants at the top of the layout script.

**nbb shorted to d2 (LVS).** When d2's track moved above nbb's under the input row, xmd2's drain
stub at x = 2.03 um met xm2's nbb stub at 1.98 um. nbb's track stays above np, d1, d2 and t1, and
the script says so where the tracks are ordered.

**Metal2 spacing at the follower sinks (DRC M2.b).** xm1's d1 stubs at +-9.6 um ran past the stubs
of xmsa and xmsb at +-9.23 um once d1's track sat below theirs. d1 and na stay above nca and ncb.

**Short drain stubs (DRC M2.d).** With the channel under the input row 3.6 um below it, the drain
stubs fell under Metal2's least area. The channel sits 4.0 um below the row.

**Phase margin lost to the extracted wiring.** The first drawing ran the mirror and FVF nets in
Metal3 tracks across the whole block and gave them 12 to 21 fF each (na 12.0, nbb 15.4, nca 12.9,
ncb 14.2, d1 19.6, d2 20.7, t1 15.2, np 16.1 fF), against an estimate of a few fF. On that
extraction the margin in PH8 fell from 56.7 to 42.6 degrees at ff_hot and PH9 to 57.8 degrees
(ota_pm at ff_hot). Lumped capacitors on the schematic's nodes put most of the loss on the FVF nodes
(7.6 degrees) and d1, d2 (5.4 degrees). The nets now cross between channels on risers beside their
own devices, and the channel under the input row sits closer to it: na 11.0, nbb 7.8, nca 8.8,
ncb 9.6, d1 9.9, d2 8.3, t1 and t2 5.7, np 7.8, nm 9.4 fF. Two antiparallel cap_cmim between the
outputs (xcc1, xcc2) set the light networks' bandwidth, and their side trades the margin against
the settling at ss_cold (ota_pm at ff_hot and ota_settle at ss_cold on the extracted amp, scratch
trees of the working copy):

| Side (um) | PH8 margin at ff_hot (deg) | Settling at ss_cold (mV) |
|---|---|---|
| 6.0 | 59.0 | 0.091 |
| 7.0 | 61.4 | 0.116 |
| 8.0 | 63.8 | 0.154 |
| 8.9 | 65.9 | 0.203 |

7 um (about 75 fF) is drawn. The outputs carry 27.6 fF of wiring each with the routing to these
capacitors.

## Benches

**Reset test without an edge.** The controller's asynchronous reset never fired in Icarus at time
zero, because rst_n started low and made no edge. The testbench starts rst_n unknown and pulls it
low at 0.1 ns.

**Injection measured on the wrong plate.** The first inject bench took the voltage across each
capacitor times 300 fF, which counted the injection onto the floating free plate after it opened
as stored charge. The bench now prints the charge stored while the summing plate is open and
before the free plate opens, which alone enters the residue.

**ngspice names built from variables.** `$&name_{$case}` does not expand in an ngspice control
script, and a unit slip made the charge 1000 times too large. Both were caught on a stub deck
before the real runs.


**Operating point of a static network.** In a hold phase X is closed only through capacitors, so
with X held by a plain source the open-loop OTA goes to a rail at the operating point. ota_pm
holds X, S and the CMFB node through 1 GOhm from their clocked levels and adds slow servos
(1 GOhm and 1 F) on the held differential level and on the CMFB level, which fix the dc point and
leave the ac band untouched. The servo moves the CMFB node by about 0.6 mV from the clocked level
(ota_pm, tt, PH2 to PH5).

**Holds against rshunt.** With rshunt at 1e12 the operating point of PH5 and PH8 still failed to
converge at tt and ss_cold once every holding capacitor floated on both plates, and the run timed
out (signoff run, ota_pm). At 1e10 it converges, but the 1 GOhm holds then formed a 9 % divider
with rshunt on the CMFB node and put the output common mode at 0.76 V. The holds and the servo
filters are now 10 MOhm, far below rshunt and far above the loop impedances near crossover, and
the ac sweep starts at 1 MHz. The output common mode is 0.602 V at every corner (ac part of
ota_pm, signoff sim).

**Floating plates.** A capacitor that holds its charge floats on both plates, and in adc_dc every
switch is open until the controller's first clock edge, so ngspice found no operating point.
Both benches set rshunt = 1e12, which leaks about 7 uV from a 300 fF plate over a conversion.

**alterparam and the switch word.** ngspice's alterparam read a 32-bit switch word as a signed
integer, so words above 2^31 broke the static networks. The word is now split in two 16-bit
halves (wlo, whi).

**d_cosim vectors wider than 32 bits.** The shim that `ngspice vlnggen` builds reads output bits
with a 32-bit shift, so bits 32 to 44 of a single 45-bit vector repeated bits 0 to 12. The wrapper
has one 32-bit vector for the switch word and one for the rest, and `make cosim` checks the port
order that Verilator chose.

## OTA offset

ota_offset gave a sigma of 6.9 mV over 30 samples at tt in the signoff run of a clean clone. A
run of the same deck in the working tree gave 0.15 mV, from bench includes in build/ that had not
been remade after the offset sequence was shortened, so only figures from a clean build are used.
The measurement is now checked against a known offset: tests/test_ota_offset.py puts +4 mV and
-4 mV in series with the amp's xp input and reads back -4.21 and +4.21 mV at tt (105 % of the
shift, on the network with the new drivers). That showed a noise gain of 2.21 where the deck
divided by 2.1, and the deck now divides by 2.2.

**CMFB node at the operating point.** ota_offset's operating point falls in a reset phase of the
refresh, where the CMFB node meets only capacitors, so rshunt set its level: 0.30 V at 1e12 and
0.03 V at 1e10, with the output common mode at 1.06 to 1.14 V, and the one refresh before PH2
brought it down only to 0.84 to 0.91 V at 1e12. Between the two values of rshunt a sample's offset
moved by up to 1.34 mV (0.58 mV rms over 30 samples). The bench now holds the node with the slow
servo of the column's characterisation at vbcm plus the output's common-mode error, the fixed point
of the refresh, which puts the output common mode at 0.58 to 0.70 V as in the characterisation, and
rshunt moves no sample by more than 1.1 uV. The sigma over 30 samples at tt is 3.92 mV before and
after (`signoff sim signoff/hemcyc.toml ota_offset --corner tt --samples 30 -j 2`); scratch copies
at rshunt = 1e10 give 3.83 mV before and 3.92 mV after. For the same seeds the characterisation's
PH2 output agrees with the bench's within 33 uV, and its offsets are 3.8 % larger (sigma 4.07 mV,
`signoff sim signoff/hemcyc.toml model_offset --corner tt --samples 30 -j 2`) only because it
divides by (C1 + Cc + Cx) / C1 = 2.117 where the bench divides by 2.2. The characterisation takes
Cx as 35 fF from X driven on one side. Driven differentially, X holds 17 fF more, because each input
also drives the input device whose source follows the other input, and in PH2 C1's summing node
adds 5.5 fF (a scratch copy of the capacitor deck, seed 1). That makes 2.19, and the planted +-4 mV
of tests/test_ota_offset.py reads back 99.5 % through 2.2, so the bench keeps its divisor.

## Back-to-back conversions

An over-range input of +0.41 V followed at once by 0 V gives 513 for the second conversion,
2 LSB from the ideal 511 (adc_b2b at tt, make record-b2b), within the 3 LSB of R4, both with the first drivers and OTA and on commit 92d0f7d.

## Comparator

**Triode-input latch without gain.** A first latch with triode input devices found no flip within
100 mV in 23 of 30 mismatch samples at tt, because the inputs gave almost no gain over the offset
of the latch devices. The latch is now a StrongARM type with the two weighted pairs in parallel.

**Hold latch loading the decision.** A NOR2 hold latch driven directly from the latch outputs
loaded them by the stored bit, and the decision flipped on every strobe for inputs from 90 to
120 mV. Each latch output now drives an inverter, which drives the hold latch.

**Thresholds against the input common mode.** The weighted pairs set Vref/4 only where the
outputs sit at the references' common mode, so the thresholds move with the OTA's common mode.
At the cm_error row's extremes, vcm - 20 mV and vcm + 20 mV, 30 samples at ss_cold give a worst
|mean| + 3 sigma of 26.4 mV on the high threshold and 31.8 mV on the low one, both at vcm + 20 mV
(`make record-cmp-cm`), within the 40 mV target and the 50 mV that the last decision tolerates.

## Real-number model

**Residue error as an output shift.** The first model added the transistors' PH3 residue error to
the output at the end of PH3 and recomputed X and S from their charge. S floats in PH3, so only
about half of the shift reached C2's charge, and a residue error of 2 LSB moved the code by 1
(tests/test_model.py). The error now enters as charge on S when its reset switch opens before PH3
(and before PHC for a cycle's error), which is where the transistors put it, and 2 LSB moves the
code by 2.

**Calibration words outside the table.** A calibration conversion samples vcm where the table
samples vin, so the model found no phase for its PH2 word and stopped (ctrl_tb). The model now
matches a word against the table with b1i and b2i replaced by b1z and b2z as well.

**Mean code of an offset-free column.** The controller first took the offset against 16 times
the zero-input code 511. A zero input lies 0.75 LSB into code 511, so once noise spreads the
codes over a code, an offset-free column averages 511.25, and the register read a quarter LSB too
high on average. The reference is now 16 x 511.25 = 8180.

**Simulation time of the model.** The model in Icarus took 27 ms a conversion (500 conversions of a
ramp in 13.4 s, of which 1.7 s is the controller and the bench), so the 17120 conversions of the
DNL ramp would take 8 minutes at each corner. Verilator runs the same sources in 0.6 ms a
conversion with the same codes (500-conversion ramp compared code by code), so the model's command
benches use a Verilator build (make model) and ctrl_tb runs in Icarus, where it takes about 5 s.
Icarus 13 crashed on a function that held a local unpacked array inside nested loops, and the
phase lookup is written without one.

**Threshold errors and the last decision.** The review expected the last decision to tolerate only
Vref/8 (50 mV) of threshold error, because its l bit is dropped by B1 + (B0 >> 1). The model does
not show that. The last decision's h threshold decides between two codes that differ by one LSB
for every input alike, so its error moves all transitions by the same fraction of an LSB, which is
an offset and leaves the DNL alone. Ramps of the model with the nominal parameters and both
thresholds 49 or 55 mV off in either direction give a DNL of 0.04 to 0.10 LSB and no missing code,
as do thresholds of 0.2 and -0.2 V (DNL 0.34 LSB). A high threshold of 0.23 V leaves 187 codes
missing, because residues then leave the +-Vref range (tests/test_model.py and scratch ramps of
the model). The thresholds therefore have the +-Vref/4 of redundancy at every decision.

**Noise above the stretch row.** The model's noise estimate is 0.77 LSB rms at tt against the 0.5
LSB of the stretch row, and its SNDR near Nyquist 52.8 dB against 56 dB (model, clean-clone CI of
ce60af3; 0.73 and 0.95 LSB, 53.2 and 51.3 dB at ss_cold and ff_hot). Nearly all of it is the OTA:
the integrated differential output noise of the hold networks from .noise is 0.33 to 0.72 mV rms
(PH3 0.33 mV, PH5 0.72 mV), which the model adds to the output at the end of each hold phase and
which alone gives 0.73 LSB. The kT/C of the summing nodes' resets gives 0.24 LSB, that of the
emptied plates 0.12 LSB and that of the input sample 0.10 LSB. The noise figures of the hold
networks include the thermal noise of their own switches, so the model adds no separate kT/C for the
capacitors that sample the output. These rows gate nothing, and lowering the OTA's noise is left for
work beyond the specification.

**Agreement at +0.32 V.** At tt and ss_cold the transistor column gives 920 for +0.32 V and the
model 921, one LSB apart and at the limit (model_dc, clean-clone CIs of 4bbe43c and ce60af3). The
model converts to 921.16 at tt and 921.08 at ss_cold on a continuous scale (ideal 921.35), so the
transistors lose at least another 0.16 and 0.08 LSB at 80 % of full scale that the model does not
hold. At ff_hot both give 921. The characterisation measures residue errors at zero input only, so a
signal-dependent error, such as the charge that the input switches leave as they open, is not in the
model.

The DC bench now converts each point on transistors and on the model in one run, and prints both
on a continuous scale (transistor_level from the decisions and the last PHC residue, model_level
from the model's). In a signoff run of 08c13b4 (-j 6, every row) the gap model - transistors was
-0.23 and +0.21 LSB at -0.32 and +0.32 V at tt, -0.34 and +0.37 LSB at ss_cold and -0.03 and
+0.03 LSB at ff_hot, and under 0.02 LSB at zero input. The transistors' transfer is compressed by
about 0.05 % at 80 % of full scale at the slow corners, a gain error that the zero-input
characterisation does not give the model. The codes agree within the 1 LSB of model_agreement
(920 against 921 at +0.32 V at tt and ss_cold, as before), so the characterisation still takes the
residue errors at zero input only.

**Gain servo under mismatch.** In the first CI of the model, 12 of the 30 model_offset samples
stopped in the gain characterisation, which required the servo to hold each target within 5 mV.
The servo closes a unity loop around the amp, so the amp's input offset stays on the output at
every target, 4.6 to 11.7 mV in those samples (char_gain, clean-clone CI of 4bbe43c). A target
now counts as held when its error is that of the rest point within 5 mV, and the rest point's own
error must stay under 30 mV. The logs of the 12 samples pass that test with the whole sweep of
+-0.6 V.

**Characterisation time.** One characterisation takes 97 to 167 s of one thread (model, model_dc and
the 30 model_offset samples, clean-clone CI of ce60af3 with every core busy), and the model's
benches add about 190 CPU-minutes to CI, which now takes 430 CPU-minutes and 61 minutes on 8 cores.
The nine whole-column runs of model_dc (854 to 877 s each) are most of that, so the column's
simulation time is still the lever for the CI time. Of one characterisation, the zero-input
transient of one cycle about 58 s, the loop gain and .noise of the eight hold networks about 46 s
(three operating points each), the threshold search 15 s, the gain table 8 s and the capacitors 5 s
(one run at tt, signoff sim). Source stepping made the operating points three times faster, but
failed one of them at ss_cold and stopped one mismatch sample's transient, so the default strategy
stays.

Each run now characterises only what its figures use. The DC bench's model conversion has no
noise, so its characterisation runs no .noise, and the column's transient is lighter without the
tap delay cells. In the signoff run of 08c13b4 with six runs side by side:

| Run | Characterises | CPU before (CI of ce60af3) | CPU after (08c13b4) |
|---|---|---|---|
| adc_dc (was adc_dc and model_dc) | gain, capacitors, thresholds, zero-input cycle, loop crossings; no .noise | 854 to 877 s transistors twice over (adc_dc and model_dc) plus 97 to 167 s | 184 to 204 s transistors plus 36 to 43 s |
| model | as above with .noise of the eight hold networks | 97 to 167 s | 41 to 45 s |
| model_offset (each of 30 samples) | as model, since the calibration averages noisy conversions | 97 to 167 s | 37 to 49 s |

**Capacitance at X.** The capacitor deck drove X of one side with the other side's X at ac ground,
and gave 35 fF at tt. The amp's input sees X differentially, and each side then also charges the
input device whose source follows the other side, so the model's noise gain (C1 + Cc + Cx) / C1
came out 2.12 where the planted offset of tests/test_ota_offset.py reads back through about 2.19,
and the characterised offsets were 3.6 % too large. The deck now drives both sides of X (and of S)
in antiphase, which gives 51.6 fF at tt and a noise gain of 2.17 (characterisation at tt, signoff
sim on 08c13b4's tree with the new deck).

## Controller

**Switch order against tap1.** In the first controller the word moved at clk's edge and tap1's, and
the free plates opened at tap1 only if the word had moved before tap1 reached the driver. In the
routed controller the clock-edge moves reached sw 1.33 ns after clk at the kit's slow corner (0.56
ns of clock tree and 0.28 ns from clock to output), while tap1 may come 0.3 ns after clk, so a free
plate could open with its summing plate, and the slack was -1.08 ns at the slow corner and -0.32 ns
at the fast corner (ctrl_flow, signoff run of c84bbba). The edges are now made at the switches. The
controller registers the next phase's word W at tap2's fall and copies it into P at tap2's rise, and
each switch's gate in swnet opens a leaving summing plate at clk's rise and a leaving free plate at
tap1's rise (Switch network). The controller delivers only levels, and the column's timing
requirement states them (datasheet, Timing).

**Word hand-off to tap2.** P took W at tap2's rise with W registered at clk's rise, so the two had
the 0.3 to 0.6 ns between the edges less the difference of the two clock trees, and missed by 0.30
ns at the slow corner (same run). W is now registered at tap2's fall, half a period before P takes
it.

**enable into tap2's domain.** The first routed run of the new controller missed setup by 0.065 ns
at the slow corner on the path from enable, registered at clk's rise, to cmp_en at tap2's rise,
which again had only the gap between the edges while clk's tree is the slower one. enable is now
registered at tap2's fall from phase_next, with W, so every path from clk's registers into tap2's
has half a period. With it the routed controller has no violation and slack of +9.43 ns (setup),
+13.64 ns (recovery), +0.253 ns (hold) and +0.516 ns (removal) at the slow corner and +12.33,
+14.40, +0.095 and +0.197 ns at the fast corner, 1083 cells and 37384 um2 of core (ctrl_flow,
clean-clone CI of 34eadc4). The word lines keep 0.785 and 0.268 ns over their earliest move after
tap1's fall, and 0.652 and 0.150 ns after tap1's rise, at the slow and fast corners (a timing
session on the same layout).

**Requests against W.** W is taken at tap2's fall from the phase that the next rising edge will
enter, so a start or a cal_req that arrived between the two would start a phase whose word was never
given. start and cal_req are registered at clk's rise, and the sequencer and W read only those
copies, so a conversion begins one clock later than before. rst_n reaches the tap2 registers through
a two-stage synchroniser on tap2's rise, so they leave reset at tap2's second rise and the first two
idle clocks after a reset carry no refresh.

## Pair of columns

**One taps block on two columns at ss_cold.** With both columns' tap lines on the two delay cells,
the gap from tap1 to tap2 grew from 0.52 to 0.62 ns at ss_cold (0.72 ns with three columns), over
the 0.6 ns that a column allows, because the second cell drove the lines and the first cell's output
slowed with the second column's inputs (scratch runs of the taps bench with a second column's load).
tap2 now counts from a copy of tap1's cell that carries no line, and a buf_2 drives the tap2 lines.
With a pair's load at the far column the taps bench gives tap1 0.415 to 0.578 ns and the gap 0.335
to 0.483 ns over tt, ss_cold and ff_hot (signoff run of 00b2209). A taps block serves one pair of
columns.

**Taps block under the gates' load.** With swnet's gates on the lines (about 160 fF of tap1 and 60
fF of clk a column) and the routed controller's buf_8 clock roots on clk and tap2, the taps block of
three cells gave tap1 0.634 ns after clk at ss_cold, over the 0.6 ns of the requirement (taps bench,
scratch run). A delay cell that carries no line now sets tap1 and a buf_4 and a buf_16 drive the
pair's lines. tap2 counts from a buffered branch of the same cell through two more delay cells,
the first between two inverters, because the delay cell's output falls slower than it rises: each
edge of tap2 then carries one slow fall, and the gap is alike at both edges. tap1 comes 0.327 to
0.540 ns after clk and the gap is 0.332 to 0.542 ns over the three corners (taps, clean-clone CI of
34eadc4), and both stay inside 0.3 to 0.6 ns at ss with 85 C and at ff with 0 C (signoff sim taps
with --at temp).

**Two d_cosim instances crash ngspice.** A deck with two instances of the controller stopped with a
segmentation fault after "Duplicate value 1 in cm_irreversible()", also with the second instance
loading a copy of the library under another name. ngspice's Verilator shim frees its
VerilatedContext when setup returns and keeps the last outputs in static arrays, so a second
instance writes over the first. Both controllers of the pair are one Verilator model
(rtl/hemcyc_pair_cosim.sv) in one d_cosim instance, with each output vector at 32 bits or fewer.

**Crosstalk figure on a code edge.** The first choice of A's input, +0.32 V, puts A's level at
920.955, 0.045 LSB under a code edge, so any crosstalk above 0.05 LSB would have read as a whole
code and a larger one below it as none. Column A converts +0.3196 V, near the middle of code 920,
and the change of its continuous level is printed beside the code.

**CPU time of the pair.** Three runs at tt (A alone, B quiet at 0 V, B stepped from -0.398 to
+0.398 V) took 567, 1244 and 1260 s of CPU and 21 minutes of wall time (signoff sim pair on
8889064). Each run spends about 200 000 Newton iterations against 115 000 for adc_dc with its taps
from sources, because the delay cells' slow internal nodes set the time step, and the second column
doubles the cost of each iteration. A's code was 920 in all three runs, and its level moved by
+0.0045 LSB beside the stepped B and by -0.0007 LSB between the quiet and the stepped B, so the part
of the crosstalk that follows B's signal is below the 0.006 LSB by which 0.5 ns controller edges
alone moved the level (Simulation time). The
bench now runs only A alone and beside the stepped B, since the quiet run took 21 CPU-minutes for
a figure that the stepped run already bounds.

**The pair started too late in CI.** signoff queues a run in the order of its rows, and the pair's
row is the last of the locked limits, so in a whole `signoff run` of 00b2209 on 8 cores the pair
began 12 minutes after the start and would have ended after about 33 minutes. The taps block
doubled each run's Newton iterations, so the pair now drives both columns' tap lines from the
sources that every column bench uses (0.42 and 0.82 ns after clk), and the taps bench shows the
taps block meeting the requirement with a pair's load at every corner. The two runs took 289 and
586 s of CPU, and A's level moved by +0.0037 LSB beside the stepped B (signoff sim pair on
b0eeea0), against +0.0045 LSB with the taps block. In a whole `signoff run` of c84bbba on 8 cores,
with only a build, the unit tests and signoff/amp.toml of another checkout beside it for about a
minute while the pair ran, the pair began 11.1 minutes after the start, its two runs took 218 and
465 s of CPU, the rows ended after 19.0 minutes and the planted faults after 20.6 minutes; of the
105 CPU-minutes, adc_dc took 38, model_offset 24, the pair 11, cmp_thr 10 and ota_pm 7 (CPU of
each tool process, sampled every 2 s). A whole `signoff run` of signoff/amp.toml took 11 s
of wall time and 28 s of CPU on c84bbba, so `make test` runs the two configurations one after the
other.
