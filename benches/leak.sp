leak: drift of the charge on CR1 and C3 through their holds, with the outputs swung away from the held levels

.param tclk=50n tedge=0.2n

* idle, PH3, PH4, PH5 and PH6 with VR = 0, PH7, PH8, PH9, PHA and PHB from 25 ns on
.include $ROOT/build/benches/leak.inc

* switch network with its references and stand-ins for the OTA; the outputs sit at
* sign*0.4 V until the swing time and at -sign*0.4 V after it
.subckt column wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18
+ wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7
+ pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27
+ pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd params: swing=0 sign=1
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11
+ wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30
+ wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19
+ pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd
+ vssa vssd swnet

vcm_level vcm_level 0 0.6
rvcm vcm_level vcm 50
vcmi_level vcmi_level 0 0.45
rvcmi vcmi_level vcmi 50
vrefp_level vrefp_level 0 0.8
rvrefp vrefp_level vrefp 50
vrefm_level vrefm_level 0 0.4
rvrefm vrefm_level vrefm 50
rin_p vcm_level vinp 100
rin_m vcm_level vinm 100

* no OTA here, so X and the outputs are held through 2 kOhm, near its closed-loop impedance
vhold_p hold_p 0 0.45
rhold_p hold_p xp 2k
cgate_p xp 0 18f $ OTA input gate, bringing X to 30 fF
vhold_m hold_m 0 0.45
rhold_m hold_m xm 2k
cgate_m xm 0 18f
vout_p drive_p 0 pwl(0 {0.6+sign*0.2} {swing} {0.6+sign*0.2} {swing+tedge} {0.6-sign*0.2})
rout_p drive_p outp 2k
vout_m drive_m 0 pwl(0 {0.6-sign*0.2} {swing} {0.6-sign*0.2} {swing+tedge} {0.6+sign*0.2})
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

* CR1 samples +0.4 V in PH3 and holds PH4 to PH7 with both plates open;
* C3 samples -0.4 V in PH5 and holds PH6 to PHA with both plates open
xcr1 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20
+ wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9
+ pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28
+ pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd column swing={1.5*tclk+5n} sign=1
xc3 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20
+ wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9
+ pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28
+ pn29 pn30 pn31 rfwn rfpn clk tap1 vdda vddd vssa vssd column swing={3.5*tclk+5n} sign=-1

.control
set num_threads=1
save xcr1.xsw.r1_sum_p xcr1.xsw.r1_free_p xcr1.xsw.r1_sum_m xcr1.xsw.r1_free_m
+ xc3.xsw.c3_sum_p xc3.xsw.c3_free_p xc3.xsw.c3_sum_m xc3.xsw.c3_free_m
tran 0.5n 435n

* read each hold from 5 ns after its first edge to 1 ns before the edge that ends it
let lsb = 0.8/1024
let r1_start = 75n + 5n
let r1_end = 275n - 1n
let c3_start = 175n + 5n
let c3_end = 425n - 1n
let held_r1 = v(xcr1.xsw.r1_sum_p) - v(xcr1.xsw.r1_free_p) - v(xcr1.xsw.r1_sum_m) + v(xcr1.xsw.r1_free_m)
let held_c3 = v(xc3.xsw.c3_sum_p) - v(xc3.xsw.c3_free_p) - v(xc3.xsw.c3_sum_m) + v(xc3.xsw.c3_free_m)
meas tran r1_first find held_r1 at=$&r1_start
meas tran r1_last find held_r1 at=$&r1_end
meas tran c3_first find held_c3 at=$&c3_start
meas tran c3_last find held_c3 at=$&c3_end
let leak_r1 = abs(r1_last - r1_first)/lsb
let leak_c3 = abs(c3_last - c3_first)/lsb
let leak = leak_r1
if leak_c3 > leak_r1
  let leak = leak_c3
end
echo "leak_cr1_lsb = $&leak_r1"
echo "leak_c3_lsb = $&leak_c3"
echo "leak_lsb = $&leak"
.endc

.end
