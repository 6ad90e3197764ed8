.subckt taps clk tap1 tap2 vddd vss
* made once at the array's edge and routed to every column with clk
xtap1 tap1 clk vddd vss sg13g2_dlygate4sd3_1 $ 0.38 ns at ff_hot, above the 0.3 ns that the columns need between the summing and the free plates
xtap2 tap2 tap1 vddd vss sg13g2_dlygate4sd3_1
.ends
