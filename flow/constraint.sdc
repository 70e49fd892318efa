current_design ocore_ctrl

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The reset pin is released at any time, and the two-stage synchroniser behind it takes care
# of that, so its paths are not timed.
set_false_path -from [get_ports rst_n]

# inputs
# The StrongARM fires on the rising edge and its latch output is sampled on the falling edge.
# We give the comparator 300 ns to resolve, leaving the logic 200 ns ahead of the capture.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {cmp thr[*]}]
set_input_delay -clock clk -max 300 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]
set_input_delay -clock clk -max 300 [get_ports {thr[*]}]
set_input_delay -clock clk -min 0 [get_ports {thr[*]}]

# outputs
# Every output drives small analog inverters over a short wire, taken as 10 fF. The trim DAC
# and the other analog inputs get the second half of the period.
set outputs [get_ports {dac[*] run cal cal_done edge_pos edge_neg valid}]
set_load 0.01 $outputs
set_output_delay -clock clk -max 500 $outputs
set_output_delay -clock clk -min 0 $outputs
