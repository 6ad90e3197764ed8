sampling: C2 and C1 take the pixel input after the worst residue of the previous conversion

.include $ROOT/tests/cases/pixel_sf.sp
.param tclk=50n tedge=0.2n

* idle, PH9, PHA, PHB, PHC, PH1, PH2 and PH3 from 25 ns on: PH9 puts the residue on C1 and C2,
* PHC keeps it there, then PH1 and PH2 track the pixel
.include $ROOT/build/benches/sampling.inc

* switch network with its pixel, references and stand-ins for the OTA
.subckt column wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18
+ wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7
+ pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27
+ pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd params: vid=0 residue=0
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11
+ wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30
+ wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19
+ pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd
+ vssa vssd swnet
xpixel vinp vinm vcm_level pixel_sf vid={vid}

vcm_level vcm_level 0 0.6
rvcm vcm_level vcm 50
vcmi_level vcmi_level 0 0.45
rvcmi vcmi_level vcmi 50
vrefp_level vrefp_level 0 0.8
rvrefp vrefp_level vrefp 50
vrefm_level vrefm_level 0 0.4
rvrefm vrefm_level vrefm 50

* no OTA here, so X and the outputs are held through 2 kOhm, near its closed-loop impedance
vhold_p hold_p 0 0.45
rhold_p hold_p xp 2k
cgate_p xp 0 18f $ OTA input gate, bringing X to 30 fF
vhold_m hold_m 0 0.45
rhold_m hold_m xm 2k
cgate_m xm 0 18f
vout_p drive_p 0 {0.6+residue/2}
rout_p drive_p outp 2k
vout_m drive_m 0 {0.6-residue/2}
rout_m drive_m outm 2k

* gates of the CMFB refresh switches
crs rs 0 60f
crsb rsb 0 90f
.ends

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5

* clk, and tap1 from the array's edge, so that the drivers open the plates at their own edges
vclk clk_source 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50
.param clk_first={tclk/2-tedge/2}
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)

* worst residues, in range and over range, and their mirrors
xcase1 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8
+ pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28
+ pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd column vid=0.4 residue=-0.4
xcase2 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8
+ pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28
+ pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd column vid=0.4 residue=-0.45
xcase3 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8
+ pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28
+ pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd column vid=-0.4 residue=0.4
xcase4 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8
+ pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28
+ pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd column vid=-0.4 residue=0.45

.control
set num_threads=1
save clk vdda xcase1.xsw.gn_a2c xcase1.xsw.gn_a2s xcase1.xsw.gn_b2i xcase1.xsw.gp_b2i xcase1.xsw.gn_b1i
+ xcase1.xsw.gp_b1i
+ xcase1.xsw.c1_sum_p xcase1.xsw.c1_free_p xcase1.xsw.c1_sum_m xcase1.xsw.c1_free_m
+ xcase1.xsw.c2_sum_p xcase1.xsw.c2_free_p xcase1.xsw.c2_sum_m xcase1.xsw.c2_free_m
+ xcase2.xsw.c1_sum_p xcase2.xsw.c1_free_p xcase2.xsw.c1_sum_m xcase2.xsw.c1_free_m
+ xcase2.xsw.c2_sum_p xcase2.xsw.c2_free_p xcase2.xsw.c2_sum_m xcase2.xsw.c2_free_m
+ xcase3.xsw.c1_sum_p xcase3.xsw.c1_free_p xcase3.xsw.c1_sum_m xcase3.xsw.c1_free_m
+ xcase3.xsw.c2_sum_p xcase3.xsw.c2_free_p xcase3.xsw.c2_sum_m xcase3.xsw.c2_free_m
+ xcase4.xsw.c1_sum_p xcase4.xsw.c1_free_p xcase4.xsw.c1_sum_m xcase4.xsw.c1_free_m
+ xcase4.xsw.c2_sum_p xcase4.xsw.c2_free_p xcase4.xsw.c2_sum_m xcase4.xsw.c2_free_m
tran 0.5n 331n

let half = vdda[0]/2
let lsb = 0.8/1024

* read C1 at the PH2 edge and C2 at the PH3 edge, after the summing plate has opened and
* just before the free plate starts to open: the summing-plate charge is frozen from then on
* Whichever gate of the free plate moves first counts, because its kick on the free plate reaches
* the reading through the summing plate's own capacitance, though not the frozen charge.
let start = 0.9*vdda[0]
let begin = 0.1*vdda[0]
meas tran t_c1_n when v(xcase1.xsw.gn_b1i)=$&start fall=1 td=270n
meas tran t_c1_p when v(xcase1.xsw.gp_b1i)=$&begin rise=1 td=270n
meas tran t_c2_n when v(xcase1.xsw.gn_b2i)=$&start fall=1 td=320n
meas tran t_c2_p when v(xcase1.xsw.gp_b2i)=$&begin rise=1 td=320n
let t_c1 = t_c1_n
if t_c1_p < t_c1_n
  let t_c1 = t_c1_p
end
let t_c2 = t_c2_n
if t_c2_p < t_c2_n
  let t_c2 = t_c2_p
end

let held1_1 = v(xcase1.xsw.c1_sum_p) - v(xcase1.xsw.c1_free_p) - v(xcase1.xsw.c1_sum_m) + v(xcase1.xsw.c1_free_m)
meas tran q1_1 find held1_1 at=$&t_c1
let held1_2 = v(xcase2.xsw.c1_sum_p) - v(xcase2.xsw.c1_free_p) - v(xcase2.xsw.c1_sum_m) + v(xcase2.xsw.c1_free_m)
meas tran q1_2 find held1_2 at=$&t_c1
let held1_3 = v(xcase3.xsw.c1_sum_p) - v(xcase3.xsw.c1_free_p) - v(xcase3.xsw.c1_sum_m) + v(xcase3.xsw.c1_free_m)
meas tran q1_3 find held1_3 at=$&t_c1
let held1_4 = v(xcase4.xsw.c1_sum_p) - v(xcase4.xsw.c1_free_p) - v(xcase4.xsw.c1_sum_m) + v(xcase4.xsw.c1_free_m)
meas tran q1_4 find held1_4 at=$&t_c1
let held2_1 = v(xcase1.xsw.c2_sum_p) - v(xcase1.xsw.c2_free_p) - v(xcase1.xsw.c2_sum_m) + v(xcase1.xsw.c2_free_m)
meas tran q2_1 find held2_1 at=$&t_c2
let held2_2 = v(xcase2.xsw.c2_sum_p) - v(xcase2.xsw.c2_free_p) - v(xcase2.xsw.c2_sum_m) + v(xcase2.xsw.c2_free_m)
meas tran q2_2 find held2_2 at=$&t_c2
let held2_3 = v(xcase3.xsw.c2_sum_p) - v(xcase3.xsw.c2_free_p) - v(xcase3.xsw.c2_sum_m) + v(xcase3.xsw.c2_free_m)
meas tran q2_3 find held2_3 at=$&t_c2
let held2_4 = v(xcase4.xsw.c2_sum_p) - v(xcase4.xsw.c2_free_p) - v(xcase4.xsw.c2_sum_m) + v(xcase4.xsw.c2_free_m)
meas tran q2_4 find held2_4 at=$&t_c2

* a capacitor holds vcmi - vin on each side, so the ideal differential is -vid
let c1_1 = (q1_1 + 0.4)/lsb
let c1_2 = (q1_2 + 0.4)/lsb
let c1_3 = (q1_3 - 0.4)/lsb
let c1_4 = (q1_4 - 0.4)/lsb
let c1_1 = abs(c1_1)
let c1_2 = abs(c1_2)
let c1_3 = abs(c1_3)
let c1_4 = abs(c1_4)
compose err_c1 values $&c1_1 $&c1_2 $&c1_3 $&c1_4
let c2_1 = (q2_1 + 0.4)/lsb
let c2_2 = (q2_2 + 0.4)/lsb
let c2_3 = (q2_3 - 0.4)/lsb
let c2_4 = (q2_4 - 0.4)/lsb
let c2_1 = abs(c2_1)
let c2_2 = abs(c2_2)
let c2_3 = abs(c2_3)
let c2_4 = abs(c2_4)
compose err_c2 values $&c2_1 $&c2_2 $&c2_3 $&c2_4
let worst_c1 = vecmax(err_c1)
let worst_c2 = vecmax(err_c2)

* driver timing at the PH3 edge
meas tran t_clk when v(clk)=half rise=1 td=320n
meas tran t_summing_off when v(xcase1.xsw.gn_a2c)=half fall=1 td=320n
meas tran t_free_off_p when v(xcase1.xsw.gp_b2i)=half rise=1 td=320n
meas tran t_free_off_n when v(xcase1.xsw.gn_b2i)=half fall=1 td=320n
meas tran t_close when v(xcase1.xsw.gn_a2s)=half rise=1 td=320n
let summing_off = (t_summing_off - t_clk)*1e9
let lead = (t_free_off_p - t_summing_off)*1e9
let lead_n = (t_free_off_n - t_summing_off)*1e9
if lead_n < lead
  let lead = lead_n
end
let close = (t_close - t_clk)*1e9

echo "err_lsb = $&worst_c2"
* C1 takes one clock of tracking, and its error reaches the residue only through 1/(A+2)
echo "err_c1_lsb = $&worst_c1"
echo "summing_off_ns = $&summing_off"
echo "lead_ns = $&lead"
echo "close_ns = $&close"
.endc

.end
