ron: on-resistance and junction load of the switches of swnet, in place

* capacitor plates behind open switches have no dc path, so every node gets 1 TOhm to ground
.option rshunt=1e12

xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf rs rsb vdda vddd 0 swnet

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrf rf 0 0
vsignal signal 0 0.6
vinp vinp signal 0.5m
vinm vinm signal 0
voutp outp signal dc 0.5m ac 0
voutm outm signal -0.5m
vcm vcm 0 0.6
vcmi vcmi 0 0.3995
vrefp vrefp 0 0.8
vrefm vrefm 0 0.4
vx xp 0 dc 0.4 ac 0
vxm xm 0 0.4
vs xsw.s_p 0 dc 0.4 ac 0

* sources on inner nets set 1 mV across each closed switch: first a1c, b1i, b2p, b3o
* and b4z are closed, then xr alone, then nothing
vsumming xsw.c1_sum_p 0 0.4005
vinput xsw.c1_free_p signal -0.5m
vrefp_plate xsw.c2_free_p 0 0.799
vrefm_plate xsw.c2_free_m 0 0.401
voutput xsw.c3_free_p signal -0.5m
vvcm_plate xsw.c4_free_p 0 0.599

* switch word
vbit0 sw0 0 0
vbit1 sw1 0 0
vbit2 sw2 0 0
vbit3 sw3 0 {vdd}
vbit4 sw4 0 {vdd}
vbit5 sw5 0 0
vbit6 sw6 0 0
vbit7 sw7 0 0
vbit8 sw8 0 0
vbit9 sw9 0 0
vbit10 sw10 0 0
vbit11 sw11 0 0
vbit12 sw12 0 0
vbit13 sw13 0 {vdd}
vbit14 sw14 0 0
vbit15 sw15 0 0
vbit16 sw16 0 0
vbit17 sw17 0 0
vbit18 sw18 0 {vdd}
vbit19 sw19 0 0
vbit20 sw20 0 0
vbit21 sw21 0 0
vbit22 sw22 0 0
vbit23 sw23 0 {vdd}
vbit24 sw24 0 0
vbit25 sw25 0 0
vbit26 sw26 0 0
vbit27 sw27 0 0
vbit28 sw28 0 0
vbit29 sw29 0 0
vbit30 sw30 0 0
vbit31 sw31 0 0

.control
set num_threads=1

* summing, input, reference, output and vcm switches over 0.4 to 0.8 V
dc vsignal 0.4 0.8 0.02
let supply = vdda[0]
let ron_summing = vecmax(1m/abs(i(vsumming)))
let ron_input = vecmax(1m/abs(i(vinput)))
let ron_output = vecmax(1m/abs(i(voutput)))
let ron_refp = vecmax(1m/abs(i(vrefp_plate)))
let ron_refm = vecmax(1m/abs(i(vrefm_plate)))
let ron_reference = ron_refp
if ron_refm > ron_refp
  let ron_reference = ron_refm
end
let ron_vcm = vecmax(1m/abs(i(vvcm_plate)))
echo "ron_summing_ohm = $&ron_summing"
echo "ron_input_ohm = $&ron_input"
echo "ron_output_ohm = $&ron_output"
echo "ron_reference_ohm = $&ron_reference"
echo "ron_vcm_ohm = $&ron_vcm"

* output short
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vbit13 dc = 0
alter vbit18 dc = 0
alter vbit23 dc = 0
alter vbit0 dc = $&supply
dc vsignal 0.4 0.8 0.02
let ron_short = vecmax(1m/abs(i(voutp)))
echo "ron_short_ohm = $&ron_short"

* load on X and S with every switch open; S follows X so that Cc carries no current
alter vbit0 dc = 0
alter vx acmag = 1
alter vs acmag = 1
ac lin 1 1meg 1meg
let cx = abs(imag(i(vx)))/(2*pi*1meg)*1e15
let cs = abs(imag(i(vs)))/(2*pi*1meg)*1e15
echo "cx_ff = $&cx"
echo "cs_ff = $&cs"

* load on one output
alter vx acmag = 0
alter vs acmag = 0
alter voutp acmag = 1
ac lin 1 1meg 1meg
let cout = abs(imag(i(voutp)))/(2*pi*1meg)*1e15
echo "cout_ff = $&cout"
.endc

.end
