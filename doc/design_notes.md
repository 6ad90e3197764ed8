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
2 mV above vbcm at tt, ss_cold and ff_hot. The sink is now 10 % narrower, which centres the
difference: +0.5 mV at tt, +6.0 at ss_cold, -5.3 at ff_hot, +5.5 at ss, 1.14 V and 85 C, and
-3.9 at ff, 1.14 V and 0 C (the same sweep). A replica at half scale tracked worse (10 to 21 mV),
because its devices differ more from the OTA's in finger count.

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

**Input sampling error over 0.5 LSB.** The charge on C2 after PH2 is 0.93 LSB from the input in
the worst case (previous residue -0.4 V, input +0.4 V) at tt and 1.27 LSB at ss_cold (sampling).
The error is the pixel line's settling, not the switch resistance. C1 and C2 together kick the
line by about 0.15 V per side at the start of PH1, and Rsf (10 kOhm) with Ccol (1 pF), C1, C2 and
about 70 fF of switch junctions gives a time constant of about 17 ns, so the two clocks of
tracking leave about 0.3 % of the kick. Attempts: the first cut (0.94 LSB at tt); parking C1 on
vcm in the last PHC, which halves the kick (0.67 LSB at tt, run-folder variant of the bench).
The row stays open.

## Residue settling

PHC is the slowest loop (feedback factor about 0.43 with C1, CR1, CR2, about 170 fF of switch
junctions, the CMFB and the comparator on each output). Its loop crosses over at 27 MHz with
87 degrees (ota_pm, tt), a time constant of about 5.9 ns, and the residue is 2.9 mV from its final
value 25 ns into PHC (ota_settle, tt) against 0.2 mV. Reaching 0.2 mV needs about 7.6 time
constants in the 23 ns left after the gate pulse, so a crossover near 53 MHz, about twice the
present transconductance for the same load. Attempts, each a run of the PHC network's loop gain
in a run folder: the first cut (27.0 MHz, 114 uA for amp and bias); output switches at half width,
which cuts about 85 fF of junctions from each output (29.7 MHz, +10 %); the signal path of the OTA
at 1.5 times its width and current (34.2 MHz, 149 uA for amp and bias alone, which would leave no
room under the 150 uA supply limit, and PH8's margin falls to 58 degrees). The row stays open
until the load or the transconductance per current changes.

## Simulation time

One whole-column conversion (adc_dc at tt, 4.95 us with 12 clocks of reset first) takes
951 to 971 s of one thread (the three adc_dc runs at tt), against the plan's 2 minutes. The
switch drivers hold about 120 kit cells, and the gate pulse switches every one of them and every
switch at each clock edge, so ngspice steps finely at 40 edges a microsecond through about 700 PSP
devices at reltol 1e-4. A looser tolerance (1e-3) ran 2.3 times faster in a run-folder test of the
reset phases; it is used only for the long start-up run of ota_pm, where a current average is
measured.

## Benches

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

ota_offset gives a sigma of 6.9 mV over 30 samples at tt in the signoff run of a clean clone. A
run of the same deck in the working tree gave 0.15 mV, from bench includes in build/ that had not
been remade after the offset sequence was shortened, so only figures from a clean build are used.
The measurement has not yet been checked against a known offset (an offset source in series with
one input).

## Back-to-back conversions

An over-range input of +0.41 V followed at once by 0 V gives 513 for the second conversion,
2 LSB from the ideal 511 (adc_b2b at tt, make record-b2b, 2026-12-22), within the 3 LSB of R4.

## Comparator

**Triode-input latch without gain.** A first latch with triode input devices found no flip within
100 mV in 23 of 30 mismatch samples at tt, because the inputs gave almost no gain over the offset
of the latch devices. The latch is now a StrongARM type with the two weighted pairs in parallel.

**Hold latch loading the decision.** A NOR2 hold latch driven directly from the latch outputs
loaded them by the stored bit, and the decision flipped on every strobe for inputs from 90 to
120 mV. Each latch output now drives an inverter, which drives the hold latch.
