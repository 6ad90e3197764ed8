ron: on-resistance and junction load of the switches of swnet, in place

* capacitor plates behind open switches have no dc path, so every node gets 1 TOhm to ground
.option rshunt=1e12

xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11
+ wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30
+ wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19
+ pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd
+ vssa vssd swnet

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5

* static words, with W and P alike, so the drivers follow the word at either level of clk and tap1
vclk clk 0 0
vtap1 tap1 0 0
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
.param wlo=8216 whi=132
.include $ROOT/build/benches/word.inc

.control
set num_threads=1

* summing, input, reference, output and vcm switches over 0.4 to 0.8 V
dc vsignal 0.4 0.8 0.02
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
alterparam wlo = 1
alterparam whi = 0
reset
dc vsignal 0.4 0.8 0.02
let ron_short = vecmax(1m/abs(i(voutp)))
echo "ron_short_ohm = $&ron_short"

* load on X and S with every switch open; S follows X so that Cc carries no current
alterparam wlo = 0
reset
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
