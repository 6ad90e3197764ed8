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

An island switch i24 on each side joins the summing plates of C2 and C4 (PHB and PHC).

## Control word

The controller drives 32 switch bits, the CMFB refresh bit rf and the comparator enable. A bit at 1
closes its switch on both sides. Each bit reaches swnet on two lines, W and P (Timing). VR is applied through b1p, b1n, b1z (C1) and b2p, b2n, b2z (C2): p puts vrefp on the p side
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

i24 is not a bit of the word. swnet closes it where b2o and b4z are closed and a4c is open, which
the table below gives in PHB and PHC alone, decoding that once from the W lines and once from the P
lines of the three bits, and it moves as a summing-plate switch (Timing).

## Phases

A conversion runs PH1 to PH3 once and PH4 to PHC nine times. Every phase lasts one clock. The bits
that are closed in each phase are listed below, and every other bit is open. A capacitor with both
plates open holds its charge, and every capacitor holds that way, except C2 and C4 in PHB (below): a
summing plate that went back to vcmi while its free plate floats would take the charge that the
free-plate switch injected when it opened. VR stands for p, n or z from the decision registered at
the start of PH4.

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
| PHB | sr a1x b1o b2o a3x b3z b4z r1c q1o r2c q2o | C3's charge returns to C1, Cc stores, CR1 CR2 sample, i24 moves C4's charge to C2 |
| PHC | a1c b1o a2s b2o a3c b3z a4s b4z r1c q1o r2c q2o | C4's charge returns to C2 through Cc (i24 closed), C1 CR1 CR2 sample, decision |

CR1 and CR2 sample the output from PH2 and PHB on, one phase before the decision phases PH3 and PHC,
so those phases start near their final value. CR1 and CR2 are empty when they start, because PH1 and
PHA reset them, and their summing plates stay on vcmi, so the early sample does not enter the residue.

PHC returns C4's charge to C2, and C2's free plate must draw that charge, C (Vres - VR), from the
output. In PHB the summing plates of C2 and C4 are therefore joined through i24 and touch nothing
else, while C2's free plate sits on the output and C4's on vcm, so the charge moves while PHB settles
its own step. PHC then joins S to plates that already sit near its level. The two summing plates
have held their sum of charge since PH6 and PH9, so the PHC residue and Cc's correction are the same
as without i24.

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

Each bit leaves the controller on two lines, both complemented: W (wn0 to wn31, rfwn), the next
phase's word, registered at tap2's fall half a clock before its phase begins, and P (pn0 to pn31,
rfpn), the present word, which takes W at tap2's rise. tap1 and tap2 are delayed copies of clk, made
once at the array's edge by the taps block and routed to every column with the clock. Each bit's
driver in swnet is one kit gate that closes the switch while P and (W or not edge), where the edge
is clk for a summing-plate bit and tap1 for a free-plate bit and rf, so the switches move in three
ordered instants after each rising edge, each made at the switch itself:

| Instant | Switches that move | Gate |
|---|---|---|
| clk's rise | summing-plate switches that open (xr, sr, a*, r*, i24) | W is 0 and the edge rises |
| tap1's rise | free-plate switches that open (b*, q*) and rf | W is 0 and the edge rises |
| P's move after tap2's rise | every switch that closes, and cmp_en | P takes W, which is 1 |

A capacitor that starts to hold therefore opens its summing plate first, and the charge that its
free-plate switch injects on opening has no path onto it. A free plate that changes source opens
before the new switch closes. When clk and tap1 fall, every gate follows P, which equals W by then,
and W moves only after tap1's fall, so nothing moves in the second half of a clock. The controller's
own clock trees set none of these instants. It must only deliver its lines within the column's timing
requirement (datasheet, Timing), which the routed controller meets with slack at the kit's slow and
fast corners. Every closing waits for P, so P's latest move in that requirement is set by the
settling of PHC.

The gate is an a21oi on the complemented lines, with the edge on the input next to its output. Its
output drives the nmos gates of both sides, and an inverter after it drives the pmos gates of a
transmission gate (inv_4 for the 24 um of the output switches, inv_2 for 12 um elsewhere), so a
summing-plate bit needs no inverter. The output short shares xr's driver, since no free plate meets
the outputs in a reset phase. i24's a21oi takes its W and P from a nor2 and a nand2 each, on the
lines of b2o, b4z and a4c. No word change of the table moves those three bits so that the decode
passes through a closed island on the way, so the gate needs no other guard. The CMFB's refresh switches take rs and rsb as complements, so rsb
leads from a non-inverting a21o and rs follows through an inverter: with rs leading, the closing edge
joined vcmfb to vbcm while the refresh capacitors still held their new charge. The gates take clk
and tap1 straight from the column's lines, about 60 fF on clk and 160 fF on tap1 a column.

The comparator's strobe is cmp_en and not tap2, from one nor2b cell, so it evaluates from tap2's fall
in the second half of PH3 and PHC and resets at tap2's rise, after the summing plates of C1, CR1 and
CR2 have opened.

The taps block serves one pair of columns. A delay cell that carries no line sets tap1, and a buf_16
drives both columns' tap1 lines. tap2 counts from a buffered branch of the same cell through two more
delay cells, the first between two inverters, so that each edge of tap2 passes one slow fall of a
delay cell and the gap is alike at both edges, and a buf_2 drives the tap2 lines. The column's benches drive tap1 and tap2 at 0.42 and 0.82 ns after clk at every
corner, and the edge bench puts clk, tap1 and the lines at both ends of the requirement.

## Calibration

A calibration conversion differs from a normal one only in PH1 and PH2 (see Phases). The sequence of
16 conversions, the offset register and the handling of start and cal_req are in the datasheet,
section Calibration.
