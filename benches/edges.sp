hemcyc edges: order of the switch edges and gate glitches at the ends of the timing requirement

* late=0 puts tap1 and the lines at the early end of the column's timing requirement, late=1 at
* the late end. The sequence holds every word change of the phase table.
.param vcmi=0.45
.include $ROOT/build/benches/edges.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

* supplies and returns
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5

* column lines of clk and tap1
cw_clk clk vssd 10f $ as in adc_core
cw_tap1 tap1 vssd 10f

xpix vinp vinm vcm pixel_sf vid=0.2

* amplifier outputs, held near vcm
vhold hold 0 0.6
rhold_p outp hold 2k $ the OTA's closed-loop output, roughly
rhold_m outm hold 2k

* gates of the cmfb's refresh switches
crs rs vssa 3f $ three 0.5u nmos gates
crsb rsb vssa 3f $ three 0.5u pmos gates

xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15
+ wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7
+ pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29
+ pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet

.option rshunt=1e12
.control
set num_threads=1
rusage time

set lines = ( v(clk) v(tap1) v(rfwn) v(rfpn) v(wn0) v(wn1) v(wn2) v(wn3) v(wn4) v(wn5) v(wn6) v(wn7) v(wn8)
+ v(wn9) v(wn10) v(wn11) v(wn12) v(wn13) v(wn14) v(wn15) v(wn16) v(wn17) v(wn18) v(wn19) v(wn20) v(wn21)
+ v(wn22) v(wn23) v(wn24) v(wn25) v(wn26) v(wn27) v(wn28) v(wn29) v(wn30) v(wn31) v(pn0) v(pn1) v(pn2) v(pn3)
+ v(pn4) v(pn5) v(pn6) v(pn7) v(pn8) v(pn9) v(pn10) v(pn11) v(pn12) v(pn13) v(pn14) v(pn15) v(pn16) v(pn17)
+ v(pn18) v(pn19) v(pn20) v(pn21) v(pn22) v(pn23) v(pn24) v(pn25) v(pn26) v(pn27) v(pn28) v(pn29) v(pn30)
+ v(pn31) )
set gates = ( v(rs) v(rsb) v(xsw.gn_xr) v(xsw.gn_sr) v(xsw.gn_a1x) v(xsw.gn_a1c) v(xsw.gn_b1i) v(xsw.gn_b1o)
+ v(xsw.gn_b1p) v(xsw.gn_b1n) v(xsw.gn_b1z) v(xsw.gn_a2s) v(xsw.gn_a2c) v(xsw.gn_b2i) v(xsw.gn_b2o)
+ v(xsw.gn_b2p) v(xsw.gn_b2n) v(xsw.gn_b2z) v(xsw.gn_a3x) v(xsw.gn_a3c) v(xsw.gn_b3o) v(xsw.gn_b3z)
+ v(xsw.gn_a4s) v(xsw.gn_a4c) v(xsw.gn_b4o) v(xsw.gn_b4z) v(xsw.gn_r1x) v(xsw.gn_r1c) v(xsw.gn_q1o)
+ v(xsw.gn_q1z) v(xsw.gn_r2s) v(xsw.gn_r2c) v(xsw.gn_q2o) v(xsw.gn_q2z) v(xsw.gn_i24) v(xsw.gp_xr) v(xsw.gp_b1i)
+ v(xsw.gp_b1o) v(xsw.gp_b1p) v(xsw.gp_b1n) v(xsw.gp_b1z) v(xsw.gp_b2i) v(xsw.gp_b2o) v(xsw.gp_b2p)
+ v(xsw.gp_b2n) v(xsw.gp_b2z) v(xsw.gp_b3o) v(xsw.gp_b3z) v(xsw.gp_b4o) v(xsw.gp_b4z) v(xsw.gp_q1o)
+ v(xsw.gp_q1z) v(xsw.gp_q2o) v(xsw.gp_q2z) )

save $lines $gates
tran 1n $&edges_stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata edges.txt $lines $gates
rusage time
.endc

.end
