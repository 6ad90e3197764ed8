hemcyc char_caps: capacitors of the switch network and the X and S nodes with every switch open
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param wlo=0 whi=0 vcmi=0.45
.include $ROOT/build/benches/word.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

* supplies
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf

* an ac analysis with every switch held open, so the edges rest low
vclk clk 0 0
vtap1 tap1 0 0

* the column with every switch open, no comparator since the outputs are held
xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb cmfbo cmfbi vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet

* amp at rest through the servos of the gain bench, x and the outputs at ac ground through 1 F,
* x through its current meter
bod od 0 v=v(outp)-v(outm)
rod od odl 10meg
cod odl 0 1
boc oc 0 v=(v(outp)+v(outm))/2-v(vcm)
roc oc ocl 10meg
coc ocl 0 1
bxp xps 0 v=v(vcmi)+v(odl)/2
bxm xms 0 v=v(vcmi)-v(odl)/2
rxp xps xp 1k
rxm xms xm 1k
bcm cms 0 v=0.35+0.3*tanh(300*v(ocl))
rcmfb cms cmfbi 10k
cxp xp mxp 1
vxp mxp 0 dc 0 ac 0
cxm xm mxm 1
vxm mxm 0 dc 0 ac 0 180
coutp outp 0 1
coutm outm 0 1

* plates at their reset levels
vsp xsw.s_p 0 dc {vcmi} ac 0
vsm xsw.s_m 0 dc {vcmi} ac 0 180
vc1sp xsw.c1_sum_p 0 dc {vcmi} ac 0
vc2sp xsw.c2_sum_p 0 dc {vcmi} ac 0
vc3sp xsw.c3_sum_p 0 dc {vcmi} ac 0
vc4sp xsw.c4_sum_p 0 dc {vcmi} ac 0
vr1sp xsw.r1_sum_p 0 dc {vcmi} ac 0
vr2sp xsw.r2_sum_p 0 dc {vcmi} ac 0
vc1sm xsw.c1_sum_m 0 dc {vcmi} ac 0
vc2sm xsw.c2_sum_m 0 dc {vcmi} ac 0
vc3sm xsw.c3_sum_m 0 dc {vcmi} ac 0
vc4sm xsw.c4_sum_m 0 dc {vcmi} ac 0
vr1sm xsw.r1_sum_m 0 dc {vcmi} ac 0
vr2sm xsw.r2_sum_m 0 dc {vcmi} ac 0
vc1fp xsw.c1_free_p 0 dc 0.6 ac 0
vc2fp xsw.c2_free_p 0 dc 0.6 ac 0
vc3fp xsw.c3_free_p 0 dc 0.6 ac 0
vc4fp xsw.c4_free_p 0 dc 0.6 ac 0
vr1fp xsw.r1_free_p 0 dc 0.6 ac 0
vr2fp xsw.r2_free_p 0 dc 0.6 ac 0
vc1fm xsw.c1_free_m 0 dc 0.6 ac 0
vc2fm xsw.c2_free_m 0 dc 0.6 ac 0
vc3fm xsw.c3_free_m 0 dc 0.6 ac 0
vc4fm xsw.c4_free_m 0 dc 0.6 ac 0
vr1fm xsw.r1_free_m 0 dc 0.6 ac 0
vr2fm xsw.r2_free_m 0 dc 0.6 ac 0

.option rshunt=1e10

.control
set num_threads=1
rusage time
let omega = 2*pi*1e6
save vxp#branch vxm#branch vsp#branch vsm#branch vc1fp#branch vc2fp#branch vc3fp#branch vc4fp#branch vr1fp#branch vr2fp#branch vc1fm#branch vc2fm#branch vc3fm#branch vc4fm#branch vr1fm#branch vr2fm#branch

* summing plates driven, each free plate's current
set plates = ( c1 c2 c3 c4 r1 r2 )
foreach plate $plates
  alter v{$plate}sp acmag = 1
  alter v{$plate}sm acmag = 1
end
ac lin 1 1meg 1meg
foreach plate $plates
  let cap = imag(i(v{$plate}fp))/omega
  echo "cap_{$plate}_p = $&cap"
  let cap = imag(i(v{$plate}fm))/omega
  echo "cap_{$plate}_m = $&cap"
  alter v{$plate}sp acmag = 0
  alter v{$plate}sm acmag = 0
end
destroy all

* x driven differentially, as the amp's input pair sees it: each side then also charges the input
* device whose source follows the other side, about 17 fF that a one-sided drive misses
alter vxp acmag = 1
alter vxm acmag = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vxp))/omega
echo "total_x_p = $&cap"
let cap = imag(i(vxm))/omega
echo "total_x_m = $&cap"
let cap = imag(i(vsp))/omega
echo "cap_cc_p = $&cap"
let cap = -imag(i(vsm))/omega
echo "cap_cc_m = $&cap"
alter vxp acmag = 0
alter vxm acmag = 0
destroy all

* s driven differentially
alter vsp acmag = 1
alter vsm acmag = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vsp))/omega
echo "total_s_p = $&cap"
let cap = imag(i(vsm))/omega
echo "total_s_m = $&cap"
alter vsp acmag = 0
alter vsm acmag = 0
destroy all
rusage time
.endc
.end
