# Switch network

Each side of the column (p and m) holds seven equal capacitors of 300 fF (cap_cmim, 14.1 um square):
C1, C2, C3, C4, CR1, CR2 and the correction capacitor Cc. X is the OTA input of that side and S the
node between Cc and the capacitors on the summing side. Cc sits permanently between X and S. Each
capacitor has a summing plate (the top plate, on X, S or vcmi) and a free plate (the bottom plate, on
the input, the output, a reference or vcm).

| Capacitor | Summing plate goes to | Free plate goes to |
|---|---|---|
| C1 | X or vcmi | vin, out, VR or vcm |
| C2 | S or vcmi | vin, out, VR or vcm |
| C3 | X or vcmi | out or vcm |
| C4 | S or vcmi | out or vcm |
| CR1 | X or vcmi | out or vcm |
| CR2 | S or vcmi | out or vcm |

## Control word

The controller drives 32 switch bits, the CMFB refresh bit rf and the comparator enable. A bit at 1
closes its switch on both sides. VR is applied through b1p, b1n, b1z (C1) and b2p, b2n, b2z (C2): p puts vrefp on the p side
and vrefm on the m side (VR = +Vref), n the reverse (VR = -Vref), z puts vcm on both (VR = 0).

| Bit | Name | Switch |
|---|---|---|
| 0 | xr | X to vcmi on both sides, outp to outm |
| 1 | sr | S to vcmi |
| 2 | a1x | C1 summing plate to X |
| 3 | a1c | C1 summing plate to vcmi |
| 4 | b1i | C1 free plate to vin (vinp, vinm) |
| 5 | b1o | C1 free plate to out (outp, outm) |
| 6 | b1p | C1 free plate to +VR |
| 7 | b1n | C1 free plate to -VR |
| 8 | b1z | C1 free plate to vcm |
| 9 | a2s | C2 summing plate to S |
| 10 | a2c | C2 summing plate to vcmi |
| 11 | b2i | C2 free plate to vin |
| 12 | b2o | C2 free plate to out |
| 13 | b2p | C2 free plate to +VR |
| 14 | b2n | C2 free plate to -VR |
| 15 | b2z | C2 free plate to vcm |
| 16 | a3x | C3 summing plate to X |
| 17 | a3c | C3 summing plate to vcmi |
| 18 | b3o | C3 free plate to out |
| 19 | b3z | C3 free plate to vcm |
| 20 | a4s | C4 summing plate to S |
| 21 | a4c | C4 summing plate to vcmi |
| 22 | b4o | C4 free plate to out |
| 23 | b4z | C4 free plate to vcm |
| 24 | r1x | CR1 summing plate to X |
| 25 | r1c | CR1 summing plate to vcmi |
| 26 | q1o | CR1 free plate to out |
| 27 | q1z | CR1 free plate to vcm |
| 28 | r2s | CR2 summing plate to S |
| 29 | r2c | CR2 summing plate to vcmi |
| 30 | q2o | CR2 free plate to out |
| 31 | q2z | CR2 free plate to vcm |
| - | rf | CMFB refresh capacitors to the outputs and vcmfb, otherwise to vcm and vbcm |
| - | cmp_en | comparator enable |

cmp_en is high in PH3 and PHC. The comparator strobes while cmp_en is high and tap2 is low.

## Phases

A conversion runs PH1 to PH3 once and PH4 to PHC nine times. Every phase lasts one clock. The bits
that are closed in each phase are listed below, and every other bit is open. A capacitor with both
plates open holds its charge, and every capacitor holds that way: a summing plate that went back to
vcmi while its free plate floats would take the charge that the free-plate switch injected when it
opened. VR stands for p, n or z from the decision registered at the start of PH4.

| Phase | Closed | Action |
|---|---|---|
| idle | xr sr a1c b1z a2c b2z a3c b3z a4c b4z r1c q1z r2c q2z | every capacitor empty |
| PH1 | xr sr a1c b1i a2c b2i a3c b3z a4c b4z r1c q1z r2c q2z | reset, C1 samples vin, C2 tracks vin |
| PH2 | sr a1x b1o a2c b2i a3c b3z a4c b4z r1c q1o r2c q2o | C1 in feedback, Cc stores the error, C2 tracks vin, CR1 CR2 sample |
| PH3 | a1c b1o a2s b2o a3c b3z a4c b4z r1c q1o r2c q2o | C2 in feedback through Cc, C1 CR1 CR2 sample, decision |
| PH4 | xr sr a3c b3z a4c b4z | reset, C3 and C4 emptied, C1 C2 CR1 CR2 hold |
| PH5 | sr a1x b1(VR) a3x b3o a4c b4z | C1's charge (Vres - VR) moves to C3, Cc stores |
| PH6 | a1c b1z a2s b2(VR) a4s b4o | C2's charge moves to C4 through Cc, C3 holds |
| PH7 | xr sr a1c b1z a2c b2z | reset, C3 C4 CR1 CR2 hold |
| PH8 | sr a1c b1z a2c b2z r1x q1o | CR1 in feedback, Cc stores |
| PH9 | a1c b1o a2c b2o r1c q1z r2s q2o | CR2 in feedback through Cc, C1 and C2 sample |
| PHA | xr sr r1c q1z r2c q2z | reset, C1 C2 C3 C4 hold |
| PHB | sr a1x b1o a3x b3z r1c q1o r2c q2o | C3's charge returns to C1, Cc stores, CR1 CR2 sample |
| PHC | a1c b1o a2s b2o a3c b3z a4s b4z r1c q1o r2c q2o | C4's charge returns to C2 through Cc, C1 CR1 CR2 sample, decision |

CR1 and CR2 sample the output from PH2 and PHB on, one phase before the decision phases PH3 and PHC,
so those phases start near their final value. CR1 and CR2 are empty when they start, because PH1 and
PHA reset them, and their summing plates stay on vcmi, so the early sample does not enter the residue.

In a calibration conversion, b1z and b2z take the place of b1i and b2i in PH1 and PH2, so both
sampling capacitors see vcm (input shorted). Its PH1 word is then the same as the idle word.

The phase table is kept once, in benches/phase_pwl.py. The controller's word table
(rtl/hemcyc_phases.svh) and the switch words of the block benches are generated from it, and the unit
tests compare this page, the controller's testbench and the static words of ota_pm with it.

## Refresh and start-up

rf closes the CMFB refresh capacitors onto the outputs. In a conversion it follows the reset phases
(PH1, PH4, PH7 and PHA), where nothing samples the outputs. While the column is idle, and during the
start-up count, it toggles every clock, so the refresh capacitors spend one clock on the outputs and
one clock recharging to vcm - vbcm. After rst_n rises the controller holds the idle word for 16 clocks
before busy can rise. A start or cal_req that arrives during the count is held until the count ends.

## Timing

The controller registers the word W at the rising clock edge and copies it into a second register P
at the rising edge of tap2. tap1 and tap2 are delayed copies of clk, made once at the array's edge
by the taps block (kit delay cells and a buffer) and routed to every column
with the clock. The outputs move in three ordered instants after each rising edge.

| Instant | Switches that move | Output |
|---|---|---|
| clock edge | summing-plate switches that open (xr, sr, a*, r*) | P & W |
| tap1 | free-plate switches that open (b*, q*) and rf | (P & W) \| (P & ~W & ~tap1) |
| tap2 | every switch that closes, cmp_en | W, once P has taken it |

A capacitor that starts to hold therefore opens its summing plate first, and the charge that its
free-plate switch injects on opening has no path onto it. A free plate that changes source opens
before the new switch closes. The comparator's strobe is cmp_en and not tap2, from one nor2b cell, so
it evaluates from tap2's fall in the second half of PH3 and PHC and resets at tap2's rise, after the
summing plates of C1, CR1 and CR2 have opened.

A column needs tap1's edges 0.3 to 0.6 ns after clk's and tap2's 0.3 to 0.6 ns after tap1's. The
lower bound keeps the free plates' openings behind the summing plates' and the closings behind both,
and the upper bound keeps the settling time of each phase.

The taps block serves one pair of columns. tap2 counts from a copy of tap1's delay cell that
carries no line, and a buffer drives the tap2 lines, so the gap does not grow with the load. With a
pair's load, at the far column (taps bench, rising and falling edges, signoff run of 00b2209):

| Delay (50 %) | tt | ss_cold | ff_hot |
|---|---|---|---|
| clk to tap1 | 0.46 to 0.48 ns | 0.55 to 0.58 ns | 0.42 ns |
| tap1 to tap2 | 0.37 to 0.39 ns | 0.45 to 0.48 ns | 0.34 ns |

The column's benches drive tap1 and tap2 at 0.42 and 0.82 ns after clk at every corner.

The d_cosim bridges add about 0.45 ns to each instant. Each bit has its own driver of two kit
inverters: the first gives the inverted bit to the PMOS gates of a transmission gate, the second the bit
to the NMOS gates, so a switch moves only when its own bit changes. The output short shares xr's
driver, since no free plate meets the outputs in a reset phase. rf drives rs and rsb, which also drive
the refresh switches of the CMFB.

## Calibration

A calibration conversion differs from a normal one only in PH1 and PH2 (see Phases). The sequence of
16 conversions, the offset register and the handling of start and cal_req are in the datasheet,
section Calibration.
