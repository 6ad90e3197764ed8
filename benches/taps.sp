hemcyc taps: delays of tap1 after clk and of tap2 after tap1, at the inputs of the far column of a pair

.param tedge=0.2n

vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
vck ck 0 pulse(0 {vdd} 25n {tedge} {tedge} {25n-tedge} 50n)
rck ck clk 50

xtaps clk tap1 tap2 vddd 0 taps

* a pair's load: for each column the tap lines, the controller's inputs and the comparator's
* strobe gate, the second column one 10 um pitch of Metal3 further on
cw_tap1a tap1 0 10f
cw_tap2a tap2 0 10f
xload1a load1a tap1 vddd 0 sg13g2_inv_1
xload2a load2a tap2 vddd 0 sg13g2_inv_1
xstrobea strobea tap2 0 vddd 0 sg13g2_nor2b_1
rpitch1 tap1 tap1b 1.8
cpitch1 tap1b 0 1f
rpitch2 tap2 tap2b 1.8
cpitch2 tap2b 0 1f
cw_tap1b tap1b 0 10f
cw_tap2b tap2b 0 10f
xload1b load1b tap1b vddd 0 sg13g2_inv_1
xload2b load2b tap2b vddd 0 sg13g2_inv_1
xstrobeb strobeb tap2b 0 vddd 0 sg13g2_nor2b_1

.csparam half={vdd/2}
.control
set num_threads=1
save v(clk) v(tap1b) v(tap2b)
tran 10p 175n
meas tran clk_rise when v(clk)=half rise=3
meas tran tap1_rise when v(tap1b)=half rise=3
meas tran tap2_rise when v(tap2b)=half rise=3
meas tran clk_fall when v(clk)=half fall=3
meas tran tap1_fall when v(tap1b)=half fall=3
meas tran tap2_fall when v(tap2b)=half fall=3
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
