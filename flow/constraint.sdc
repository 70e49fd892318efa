current_design ocore_ctrl

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The reset pin is released at any time, and the two-stage synchroniser behind it takes care
# of that, so its paths are not timed.
set_false_path -from [get_ports rst_n]

# comparator clock
# The kit's clock gate passes clk to the StrongARM in the compare cycles alone. Its output is a
# clock of its own, so that the gate's delay is part of the path from a fire to the capture of cmp.
create_generated_clock -name clk_cmp -source [get_ports clk] -divide_by 1 [get_pins cmp_clock_gate/GCLK]
set_load 0.01 [get_ports clk_cmp]

# inputs
# The StrongARM fires on the rising edge of clk_cmp and its latch output is sampled on the falling
# edge of clk. We give the comparator 300 ns to resolve, leaving the logic 200 ns ahead of the
# capture.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {cmp thr[*]}]
set_input_delay -clock clk_cmp -max 300 [get_ports cmp]
set_input_delay -clock clk_cmp -min 0 [get_ports cmp]
set_input_delay -clock clk -max 300 [get_ports {thr[*]}]
set_input_delay -clock clk -min 0 [get_ports {thr[*]}]

# outputs
# Every output drives a short wire into small analog inverters or the chip's logic, taken as
# 10 fF, and gets the second half of the period.
set outputs [get_ports {dac[*] run cal search cal_done edge_pos edge_neg valid addr[*] frame edge_pos_map[*] edge_neg_map[*]}]
set_load 0.01 $outputs
set_output_delay -clock clk -max 500 $outputs
set_output_delay -clock clk -min 0 $outputs
