.subckt cmp15 inp inm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd

* strobe
* the latch resets at tap2's rise, after the summing plates have opened at the edge, so the kick of
* its reset reaches no capacitor that still samples the outputs
xstrobe strobe tap2 cmp_en vddd vssd sg13g2_nor2b_1
cw_strobe strobe vssd 3f

* latches
xhi inp inm vrefp vrefm strobe hi_outp hi_outm vdda vssa latch
xlo inp inm vrefm vrefp strobe lo_outp lo_outm vdda vssa latch

* hold until the next decision
* each latch output drives one inverter, so its load does not depend on the stored bit
xhset h_set hi_outm vddd vssd sg13g2_inv_1
xhreset h_reset hi_outp vddd vssd sg13g2_inv_1
xlset l_set lo_outm vddd vssd sg13g2_inv_1
xlreset l_reset lo_outp vddd vssd sg13g2_inv_1
xh h h_reset h_n vddd vssd sg13g2_nor2_1
xhn h_n h_set h vddd vssd sg13g2_nor2_1
xl l l_reset l_n vddd vssd sg13g2_nor2_1
xln l_n l_set l vddd vssd sg13g2_nor2_1

* wiring
cw_h h vssd 5f
cw_l l vssd 5f
.ends
