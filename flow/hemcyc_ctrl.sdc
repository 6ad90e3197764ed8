current_design hemcyc_ctrl

set period 50.0

# clocks
# tap1 and tap2 are delayed copies of clk from the taps block at the array's edge. tap1 no longer
# enters the block, so it is a virtual clock that the switch outputs are held against. Each tap
# takes the earliest edge that the column's timing requirement allows (0.3 ns after clk, then
# 0.3 ns after tap1), which leaves the least time between tap1 and the moves of W and P.
create_clock -name clk -period $period -waveform [list 0.0 [expr {$period / 2}]] [get_ports clk]
create_clock -name tap1 -period $period -waveform [list 0.3 [expr {$period / 2 + 0.3}]]
create_clock -name tap2 -period $period -waveform [list 0.6 [expr {$period / 2 + 0.6}]] [get_ports tap2]
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk tap2 rst_n start cal_req}]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports {h l}]
set_load 0.02 [get_ports {w_n[*] p_n[*] rfw_n rfp_n cmp_en}]
set_load 0.05 [get_ports {code[*] valid busy}]

# array controls
# rst_n, start and cal_req change at clk's fall, as in the column's benches, and may take a
# fifth of the period along the row
set controls [get_ports {rst_n start cal_req}]
set_input_delay -clock clk -clock_fall -max 10.0 $controls
set_input_delay -clock clk -clock_fall -min 0.0 $controls

# comparator decisions
# The latch evaluates from tap2's fall and holds h and l until the next comparator phase. The
# 10 ns allow a slow decision on a small input, far beyond the 0.3 ns of a normal one.
set decisions [get_ports {h l}]
set_input_delay -clock tap2 -clock_fall -max 10.0 $decisions
set_input_delay -clock tap2 -clock_fall -min 0.0 $decisions

# next word W
# A driver gates W with clk at a summing plate and with tap1 at a free plate, so W must be
# settled 1 ns before clk's rise. While either edge is still high at the driver, a move of W
# would open a switch of the present phase, so W must hold until tap1's fall has passed the
# column's local tap1 buffer (about 0.23 ns at ss_cold), 0.4 ns with a margin.
set next_word [get_ports {w_n[*] rfw_n}]
set_output_delay -clock clk -max 1.0 $next_word
set_output_delay -clock tap1 -clock_fall -min -0.4 -add_delay $next_word

# present word P
# A move of P closes a summing plate about 0.2 ns later at ss_cold, while a free plate that
# tap1 opens takes about 0.57 ns, so P must hold until 0.5 ns after tap1's rise. Every closing
# waits for P, and the residue must settle 25 ns after clk's rise, so P must be settled 2 ns
# after tap2's rise, a period less 2 ns before the next one.
set present_word [get_ports {p_n[*] rfp_n}]
set_output_delay -clock tap2 -max [expr {$period - 2.0}] $present_word
set_output_delay -clock tap1 -min -0.5 -add_delay $present_word

# comparator enable
# the strobe is cmp_en and not tap2, so cmp_en must settle between tap2's rise and its fall
set_output_delay -clock tap2 -clock_fall -max 0.0 [get_ports cmp_en]
set_output_delay -clock tap2 -min 0.0 -add_delay [get_ports cmp_en]

# readout
# the array takes code, valid and busy at the next rising edge, with half a period for the row
set readout [get_ports {code[*] valid busy}]
set_output_delay -clock clk -max [expr {$period / 2}] $readout
set_output_delay -clock clk -min 0.0 $readout
