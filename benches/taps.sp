hemcyc taps: delays of tap1 after clk and of tap2 after tap1, at the inputs of the far column of a pair

.param tedge=0.2n

vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssd vssd 0 0.5
vck ck 0 pulse(0 {vdd} 25n {tedge} {tedge} {25n-tedge} 50n)
rck ck clk 50

xtaps clk tap1 tap2 vddd vssd taps

* one of swnet's switch drivers on an edge line, with its switch gates, inverter and wire as a load
* W = 0 and P = 1, so every driver's output follows every edge, the heaviest case for the line
.subckt driver_1 edge vddd vssd params: load=15f
xgate out edge vddd vssd vddd vssd sg13g2_a21oi_1
cload out vssd {load}
.ends
.subckt driver_2 edge vddd vssd params: load=31f
xgate out edge vddd vssd vddd vssd sg13g2_a21oi_2
cload out vssd {load}
.ends

* what one column puts on each line
.subckt column clk tap1 tap2 vddd vssd

* clk: the controller's clock-tree root, the summing-plate drivers and the line
cw_clk clk vssd 10f
xclk_root clk_tree clk vddd vssd sg13g2_buf_8
cclk_tree clk_tree vssd 168f $ eight buf_16 inputs and 32 fF of wire in the routed controller
xd_xr clk vddd vssd driver_2 load=44f $ two 3u gates, the output short's 16u, an inv_4 and wire
xd_sr clk vddd vssd driver_1 load=15f $ two 3u gates and wire
xd_a1x clk vddd vssd driver_1 load=15f
xd_a1c clk vddd vssd driver_1 load=15f
xd_a2s clk vddd vssd driver_1 load=15f
xd_a2c clk vddd vssd driver_1 load=15f
xd_a3x clk vddd vssd driver_1 load=15f
xd_a3c clk vddd vssd driver_1 load=15f
xd_a4s clk vddd vssd driver_1 load=15f
xd_a4c clk vddd vssd driver_1 load=15f
xd_r1x clk vddd vssd driver_1 load=15f
xd_r1c clk vddd vssd driver_1 load=15f
xd_r2s clk vddd vssd driver_1 load=15f
xd_r2c clk vddd vssd driver_1 load=15f

* tap1: the free-plate and refresh drivers and the line
cw_tap1 tap1 vssd 10f
xd_b1i tap1 vddd vssd driver_2 load=31f $ two 8u gates, an inv_2 and wire
xd_b1p tap1 vddd vssd driver_2 load=31f
xd_b1n tap1 vddd vssd driver_2 load=31f
xd_b1z tap1 vddd vssd driver_2 load=31f
xd_b2i tap1 vddd vssd driver_2 load=31f
xd_b2p tap1 vddd vssd driver_2 load=31f
xd_b2n tap1 vddd vssd driver_2 load=31f
xd_b2z tap1 vddd vssd driver_2 load=31f
xd_b3z tap1 vddd vssd driver_2 load=31f
xd_b4z tap1 vddd vssd driver_2 load=31f
xd_q1z tap1 vddd vssd driver_2 load=31f
xd_q2z tap1 vddd vssd driver_2 load=31f
xd_b1o tap1 vddd vssd driver_2 load=54f $ two 16u gates, an inv_4 and wire
xd_b2o tap1 vddd vssd driver_2 load=54f
xd_b3o tap1 vddd vssd driver_2 load=54f
xd_b4o tap1 vddd vssd driver_2 load=54f
xd_q1o tap1 vddd vssd driver_2 load=54f
xd_q2o tap1 vddd vssd driver_2 load=54f
xd_rf tap1 vddd vssd driver_1 load=11f $ six 0.5u gates, an inv_1 and wire

* tap2: the controller's clock-tree root, the comparator's strobe gate and the line
cw_tap2 tap2 vssd 10f
xtap2_root tap2_tree tap2 vddd vssd sg13g2_buf_8
ctap2_tree tap2_tree vssd 305f $ sixteen buf_16 inputs and 32 fF of wire in the routed controller
* cmp_en held high, so the strobe follows every edge of tap2
xstrobe strobe tap2 vddd vddd vssd sg13g2_nor2b_1
cstrobe strobe vssd 26f $ both latches' strobe inputs, 23 fF, and 3 fF of wire
.ends

* the pair, the second column one 10 um pitch of Metal3 further on
xnear clk tap1 tap2 vddd vssd column
rpitch_clk clk clk_far 1.8
cpitch_clk clk_far vssd 1f
rpitch_tap1 tap1 tap1_far 1.8
cpitch_tap1 tap1_far vssd 1f
rpitch_tap2 tap2 tap2_far 1.8
cpitch_tap2 tap2_far vssd 1f
xfar clk_far tap1_far tap2_far vddd vssd column

.csparam half={vdd/2}
.control
set num_threads=1
save v(clk_far) v(tap1_far) v(tap2_far)
tran 10p 175n

* clk is read at the far column too, since the column counts its taps from its own clk
meas tran clk_rise when v(clk_far)=half rise=3
meas tran tap1_rise when v(tap1_far)=half rise=3
meas tran tap2_rise when v(tap2_far)=half rise=3
meas tran clk_fall when v(clk_far)=half fall=3
meas tran tap1_fall when v(tap1_far)=half fall=3
meas tran tap2_fall when v(tap2_far)=half fall=3

* each delay printed for the rising and then the falling edges
let tap1_ns = 1e9*(tap1_rise - clk_rise)
let gap_ns = 1e9*(tap2_rise - tap1_rise)
echo "tap1_ns = $&tap1_ns"
echo "gap_ns = $&gap_ns"
let tap1_ns = 1e9*(tap1_fall - clk_fall)
let gap_ns = 1e9*(tap2_fall - tap1_fall)
echo "tap1_ns = $&tap1_ns"
echo "gap_ns = $&gap_ns"
.endc
.end
