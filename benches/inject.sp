hemcyc inject: charge that the PHC to PH4 edge leaves on C1, CR1 and CR2, at +0.4 V and -0.4 V of residue

* vid = +-0.2 V with VR = 0 gives a PHC residue of twice the input
.param vcmi=0.45 tedge=0.2n
.param tph4=1375n
.include $ROOT/build/benches/inject.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

.subckt column vcm vcmi vrefp vrefm clk tap1 tap2 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn cmp_en vdda vddd vssa vssd params: vid=0
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf vid={vid}
xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd cmp15
.ends

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
vck ck 0 pulse(0 {vdd} {25n-tedge/2} {tedge} {tedge} {25n-tedge} 50n)
rck ck clk 50
.param clk_first={25n-tedge/2}
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)

xhigh vcm vcmi vrefp vrefm clk tap1 tap2 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn cmp_en vdda vddd vssa vssd column vid=0.2
xlow vcm vcmi vrefp vrefm clk tap1 tap2 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn cmp_en vdda vddd vssa vssd column vid=-0.2

.option rshunt=1e12
.csparam tbefore={tph4-0.5n} tafter={tph4+2n} half={vdd/2}
.control
set num_threads=1
save v(clk) v(xhigh.outp) v(xhigh.outm) v(xlow.outp) v(xlow.outm)
+ v(xhigh.xcmp.strobe) v(xhigh.xsw.gn_a1c) v(xhigh.xsw.gp_b1o) v(xhigh.xsw.gn_b1o)
+ v(xlow.xcmp.strobe) v(xlow.xsw.gn_a1c)
+ v(xhigh.xsw.c1_sum_p) v(xhigh.xsw.c1_free_p) v(xhigh.xsw.c1_sum_m) v(xhigh.xsw.c1_free_m)
+ v(xhigh.xsw.r1_sum_p) v(xhigh.xsw.r1_free_p) v(xhigh.xsw.r1_sum_m) v(xhigh.xsw.r1_free_m)
+ v(xhigh.xsw.r2_sum_p) v(xhigh.xsw.r2_free_p) v(xhigh.xsw.r2_sum_m) v(xhigh.xsw.r2_free_m)
+ v(xlow.xsw.c1_sum_p) v(xlow.xsw.c1_free_p) v(xlow.xsw.c1_sum_m) v(xlow.xsw.c1_free_m)
+ v(xlow.xsw.r1_sum_p) v(xlow.xsw.r1_free_p) v(xlow.xsw.r1_sum_m) v(xlow.xsw.r1_free_m)
+ v(xlow.xsw.r2_sum_p) v(xlow.xsw.r2_free_p) v(xlow.xsw.r2_sum_m) v(xlow.xsw.r2_free_m)
tran 1n 1380n
rusage time

* order at the edge: the summing gate of C1 past 0.8 V, the strobe's end, the free gate of C1
meas tran t_clk when v(clk)=half rise=1 td=$&tbefore
meas tran t_summing when v(xhigh.xsw.gn_a1c)=0.8 fall=1 td=$&tbefore
meas tran t_strobe when v(xhigh.xcmp.strobe)=half fall=1 td=$&tbefore
meas tran t_free when v(xhigh.xsw.gp_b1o)=half rise=1 td=$&tbefore
let summing_ns = 1e9*(t_summing - t_clk)
let strobe_ns = 1e9*(t_strobe - t_clk)
let free_ns = 1e9*(t_free - t_clk)
let strobe_margin_ns = strobe_ns - summing_ns
echo "summing_off_ns = $&summing_ns"
echo "strobe_end_ns = $&strobe_ns"
echo "free_off_ns = $&free_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"
let topening = t_free - 20p

* Held differential voltage of each capacitor before the edge, just before its free plate opens and
* after the edge. The first step is charge on the floating summing plate. The second comes from the
* free plate, which floats from then on, and leaves the summing plate's charge as it was.
foreach case high low
  let residue = v(x{$case}.outp) - v(x{$case}.outm)
  meas tran residue_out find residue at=$&tbefore
  let value = 1000*residue_out
  echo "residue_{$case}_mv = $&value"
  foreach cap c1 r1 r2
    let held = v(x{$case}.xsw.{$cap}_sum_p) - v(x{$case}.xsw.{$cap}_free_p) - v(x{$case}.xsw.{$cap}_sum_m) + v(x{$case}.xsw.{$cap}_free_m)
    meas tran before find held at=$&tbefore
    meas tran opening find held at=$&topening
    meas tran after find held at=$&tafter
    let value = 1000*(after - before)
    echo "shift_{$cap}_{$case}_mv = $&value"
    let value = 300*(after - before)
    echo "charge_{$cap}_{$case}_fc = $&value"
    let value = 1000*(opening - before)
    echo "stored_{$cap}_{$case}_mv = $&value"
    let value = 300*(opening - before)
    echo "stored_charge_{$cap}_{$case}_fc = $&value"
  end
end
.endc
.end
