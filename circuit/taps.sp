.subckt taps clk tap1 tap2 vddd vss
* one block for each pair of columns, routed to both with clk
* Stage sizes were chosen on the taps bench so that tap1 and the gap sit inside their window from
* ss at 85 C to ff at 0 C, the slowest and the fastest case, and not only at the corners.

* tap1
* the delay cell carries no line, and xtap1 alone sees the columns' load
xdelay1 delay1 clk vddd vss sg13g2_dlygate4sd2_1 $ most of tap1's delay, in long channels that spread less over the corners than buffers
xdrive1 drive1 delay1 vddd vss sg13g2_buf_4 $ drives the 17 fF input of xtap1
xtap1 tap1 drive1 vddd vss sg13g2_buf_16 $ drives the pair's tap1 lines, about 300 fF of switch drivers

* gap
* The delay cell's output falls slower than it rises, so the first delay cell gets the inverse
* edges: each edge of tap2 then carries one slow fall, and the gap is alike at both edges.
xbranch branch delay1 vddd vss sg13g2_buf_4 $ keeps the gap's chain off the delay cell, and its input lifts tap1 from 0.30 to 0.31 ns at ff and 0 C
xinvert2 invert2 branch vddd vss sg13g2_inv_1 $ smallest
xdelay2 delay2 invert2 vddd vss sg13g2_dlygate4sd2_1 $ same cell as xdelay1, so the gap tracks tap1
xrestore2 restore2 delay2 vddd vss sg13g2_inv_2 $ its larger input slows xdelay2, which lifts the gap by 3 to 8 ps
xdelay3 delay3 restore2 vddd vss sg13g2_dlygate4sd2_1 $ as xdelay2
xtap2 tap2 delay3 vddd vss sg13g2_buf_2 $ drives the pair's tap2 lines, about 45 fF, since a buf_4 left the gap under 0.3 ns at ff and 0 C
.ends
