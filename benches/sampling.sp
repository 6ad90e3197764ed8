sampling: C2 and C1 take the pixel input after the worst residue of the previous conversion

.include $ROOT/tests/cases/pixel_sf.sp

.param tclk=50n tword=0.5n tedge=0.2n

* one bit of the switch word: a level for each clock from idle to PH3
.subckt word bit params: p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0
vword level 0 pwl(0 {p0*vdd}
+ {1*tclk+tword} {p0*vdd} {1*tclk+tword+tedge} {p1*vdd}
+ {2*tclk+tword} {p1*vdd} {2*tclk+tword+tedge} {p2*vdd}
+ {3*tclk+tword} {p2*vdd} {3*tclk+tword+tedge} {p3*vdd}
+ {4*tclk+tword} {p3*vdd} {4*tclk+tword+tedge} {p4*vdd}
+ {5*tclk+tword} {p4*vdd} {5*tclk+tword+tedge} {p5*vdd}
+ {6*tclk+tword} {p5*vdd} {6*tclk+tword+tedge} {p6*vdd}
+ {7*tclk+tword} {p6*vdd} {7*tclk+tword+tedge} {p7*vdd})
rword level bit 100
.ends

* switch network with its pixel, references and stand-ins for the OTA
.subckt column clk sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 vdda vddd params: vid=0 residue=0
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm clk sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rs rsb vdda vddd 0 swnet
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

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {tclk-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50

* PH9 puts the residue on C1 and C2 and PHC keeps it there, then PH1 and PH2 track the pixel
*            idle PH9 PHA PHB PHC PH1 PH2 PH3
xword0 sw0 word p0=1 p1=0 p2=1 p3=0 p4=0 p5=1 p6=0 p7=0 $ xr
xword1 sw1 word p0=1 p1=0 p2=1 p3=1 p4=0 p5=1 p6=1 p7=0 $ sr
xword2 sw2 word p0=0 p1=0 p2=0 p3=1 p4=0 p5=0 p6=1 p7=0 $ a1x
xword3 sw3 word p0=1 p1=1 p2=0 p3=0 p4=1 p5=1 p6=0 p7=1 $ a1c
xword4 sw4 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=1 p6=0 p7=0 $ b1i
xword5 sw5 word p0=0 p1=1 p2=0 p3=1 p4=1 p5=0 p6=1 p7=1 $ b1o
xword6 sw6 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b1p
xword7 sw7 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b1n
xword8 sw8 word p0=1 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b1z
xword9 sw9 word p0=0 p1=0 p2=0 p3=0 p4=1 p5=0 p6=0 p7=1 $ a2s
xword10 sw10 word p0=1 p1=1 p2=0 p3=0 p4=0 p5=1 p6=1 p7=0 $ a2c
xword11 sw11 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=1 p6=1 p7=0 $ b2i
xword12 sw12 word p0=0 p1=1 p2=0 p3=0 p4=1 p5=0 p6=0 p7=1 $ b2o
xword13 sw13 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b2p
xword14 sw14 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b2n
xword15 sw15 word p0=1 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b2z
xword16 sw16 word p0=0 p1=0 p2=0 p3=1 p4=0 p5=0 p6=0 p7=0 $ a3x
xword17 sw17 word p0=1 p1=0 p2=0 p3=0 p4=1 p5=1 p6=1 p7=1 $ a3c
xword18 sw18 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b3o
xword19 sw19 word p0=1 p1=0 p2=0 p3=1 p4=1 p5=1 p6=1 p7=1 $ b3z
xword20 sw20 word p0=0 p1=0 p2=0 p3=0 p4=1 p5=0 p6=0 p7=0 $ a4s
xword21 sw21 word p0=1 p1=0 p2=0 p3=0 p4=0 p5=1 p6=1 p7=1 $ a4c
xword22 sw22 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ b4o
xword23 sw23 word p0=1 p1=0 p2=0 p3=0 p4=1 p5=1 p6=1 p7=1 $ b4z
xword24 sw24 word p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ r1x
xword25 sw25 word p0=1 p1=1 p2=1 p3=1 p4=1 p5=1 p6=1 p7=1 $ r1c
xword26 sw26 word p0=0 p1=0 p2=0 p3=0 p4=1 p5=0 p6=0 p7=1 $ q1o
xword27 sw27 word p0=1 p1=1 p2=1 p3=1 p4=0 p5=1 p6=1 p7=0 $ q1z
xword28 sw28 word p0=0 p1=1 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 $ r2s
xword29 sw29 word p0=1 p1=0 p2=1 p3=1 p4=1 p5=1 p6=1 p7=1 $ r2c
xword30 sw30 word p0=0 p1=1 p2=0 p3=0 p4=1 p5=0 p6=0 p7=1 $ q2o
xword31 sw31 word p0=1 p1=0 p2=1 p3=1 p4=0 p5=1 p6=1 p7=0 $ q2z

* worst residues, in range and over range, and their mirrors
xcase1 clk sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 vdda vddd column vid=0.4 residue=-0.4
xcase2 clk sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 vdda vddd column vid=0.4 residue=-0.45
xcase3 clk sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 vdda vddd column vid=-0.4 residue=0.4
xcase4 clk sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 vdda vddd column vid=-0.4 residue=0.45

.control
set num_threads=1
save clk vdda xcase1.xsw.enable_summing xcase1.xsw.enable_free1
+ xcase1.xsw.gn_a2c xcase1.xsw.gn_b2i xcase1.xsw.gp_b2i xcase1.xsw.gn_b1i
+ xcase1.xsw.c1_sum_p xcase1.xsw.c1_free_p xcase1.xsw.c1_sum_m xcase1.xsw.c1_free_m
+ xcase1.xsw.c2_sum_p xcase1.xsw.c2_free_p xcase1.xsw.c2_sum_m xcase1.xsw.c2_free_m
+ xcase2.xsw.c1_sum_p xcase2.xsw.c1_free_p xcase2.xsw.c1_sum_m xcase2.xsw.c1_free_m
+ xcase2.xsw.c2_sum_p xcase2.xsw.c2_free_p xcase2.xsw.c2_sum_m xcase2.xsw.c2_free_m
+ xcase3.xsw.c1_sum_p xcase3.xsw.c1_free_p xcase3.xsw.c1_sum_m xcase3.xsw.c1_free_m
+ xcase3.xsw.c2_sum_p xcase3.xsw.c2_free_p xcase3.xsw.c2_sum_m xcase3.xsw.c2_free_m
+ xcase4.xsw.c1_sum_p xcase4.xsw.c1_free_p xcase4.xsw.c1_sum_m xcase4.xsw.c1_free_m
+ xcase4.xsw.c2_sum_p xcase4.xsw.c2_free_p xcase4.xsw.c2_sum_m xcase4.xsw.c2_free_m
tran 0.5n 356n

let half = vdda[0]/2
let lsb = 0.8/1024

* read C1 at the PH2 edge and C2 at the PH3 edge, after the summing plate has opened and
* just before the free plate starts to open: the summing-plate charge is frozen from then on
let start = 0.9*vdda[0]
meas tran t_c1 when v(xcase1.xsw.gn_b1i)=$&start fall=1 td=300n
meas tran t_c2 when v(xcase1.xsw.gn_b2i)=$&start fall=1 td=350n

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
meas tran t_clk when v(clk)=half rise=1 td=349n
meas tran t_summing_low when v(xcase1.xsw.enable_summing)=half fall=1 td=349n
meas tran t_summing_high when v(xcase1.xsw.enable_summing)=half rise=1 td=349n
meas tran t_free_low when v(xcase1.xsw.enable_free1)=half fall=1 td=349n
meas tran t_summing_off when v(xcase1.xsw.gn_a2c)=half fall=1 td=349n
meas tran t_free_off_p when v(xcase1.xsw.gp_b2i)=half rise=1 td=349n
meas tran t_free_off_n when v(xcase1.xsw.gn_b2i)=half fall=1 td=349n
let summing_low = (t_summing_low - t_clk)*1e9
let free_low = (t_free_low - t_clk)*1e9
let word_margin = 0.3 - free_low
if summing_low > free_low
  let word_margin = 0.3 - summing_low
end
let pulse = (t_summing_high - t_summing_low)*1e9
let lead = (t_free_off_p - t_summing_off)*1e9
let lead_n = (t_free_off_n - t_summing_off)*1e9
if lead_n < lead
  let lead = lead_n
end

echo "err_lsb = $&worst_c2"
* C1 takes one clock of tracking, and its error reaches the residue only through 1/(A+2)
echo "err_c1_lsb = $&worst_c1"
echo "gate_low_ns = $&summing_low"
echo "gate_free_low_ns = $&free_low"
echo "word_margin_ns = $&word_margin"
echo "pulse_ns = $&pulse"
echo "lead_ns = $&lead"
.endc

.end
