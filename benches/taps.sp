hemcyc taps: delays of tap1 after clk and of tap2 after tap1, at the column's inputs

.param tedge=0.2n

vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
vck ck 0 pulse(0 {vdd} 25n {tedge} {tedge} {25n-tedge} 50n)
rck ck clk 50

xtaps clk tap1 tap2 vddd 0 taps

* one column's load: the tap lines, the controller's inputs and the comparator's strobe gate
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
xload1 load1 tap1 vddd 0 sg13g2_inv_1
xload2 load2 tap2 vddd 0 sg13g2_inv_1
xstrobe strobe tap2 0 vddd 0 sg13g2_nor2b_1

.csparam half={vdd/2}
.control
set num_threads=1
save v(clk) v(tap1) v(tap2)
tran 10p 175n
meas tran clk_rise when v(clk)=half rise=3
meas tran tap1_rise when v(tap1)=half rise=3
meas tran tap2_rise when v(tap2)=half rise=3
meas tran clk_fall when v(clk)=half fall=3
meas tran tap1_fall when v(tap1)=half fall=3
meas tran tap2_fall when v(tap2)=half fall=3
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
