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

## Benches

**Operating point of a static network.** In a hold phase X is closed only through capacitors, so
with X held by a plain source the open-loop OTA goes to a rail at the operating point. ota_pm
holds X, S and the CMFB node through 1 GOhm from their clocked levels and adds slow servos
(1 GOhm and 1 F) on the held differential level and on the CMFB level, which fix the dc point and
leave the ac band untouched. The servo moves the CMFB node by about 0.6 mV from the clocked level
(ota_pm, tt, PH2 to PH5).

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

## Comparator

**Triode-input latch without gain.** A first latch with triode input devices found no flip within
100 mV in 23 of 30 mismatch samples at tt, because the inputs gave almost no gain over the offset
of the latch devices. The latch is now a StrongARM type with the two weighted pairs in parallel.

**Hold latch loading the decision.** A NOR2 hold latch driven directly from the latch outputs
loaded them by the stored bit, and the decision flipped on every strobe for inputs from 90 to
120 mV. Each latch output now drives an inverter, which drives the hold latch.
