.subckt taps clk tap1 tap2 vddd vss
* one block for each pair of columns, routed to both with clk
xtap1 tap1 clk vddd vss sg13g2_dlygate4sd3_1 $ 0.42 ns at ff_hot with two columns, above the 0.3 ns that the columns need between the summing and the free plates

* tap2 counts from a copy of tap1 that carries no line, and a buffer drives the lines, so the gap
* does not grow with the columns' load (two columns on one delay cell gave 0.62 ns at ss_cold)
xlead lead clk vddd vss sg13g2_dlygate4sd3_1 $ same cell as xtap1, so lead tracks tap1 over the corners
xgap gap lead vddd vss sg13g2_dlygate4sd3_1
xtap2 tap2 gap vddd vss sg13g2_buf_2 $ drives both columns' tap2 lines
.ends
