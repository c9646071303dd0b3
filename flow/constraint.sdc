current_design pelmdac_logic

create_clock -name p1 -period 100 [get_ports p1]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# thermometer inputs
# The comparator latches settle about 1.5 ns after p1e falls at 47.5 ns and hold until the
# next sampling edge, so t changes 47.5 to 50 ns after a p1 rise and is registered on the next.
set_input_delay -clock p1 -max 50.0 [get_ports {t[*]}]
set_input_delay -clock p1 -min 47.5 [get_ports {t[*]}]

# code outputs
# The back end registers d and valid on the next p1 rise. Leave it 5 ns for setup and
# wiring, and hold the old code 1 ns past the edge in case its clock arrives late.
set_output_delay -clock p1 -max 5.0 [get_ports {d[*] valid}]
set_output_delay -clock p1 -min -1.0 [get_ports {d[*] valid}]

# asynchronous reset
# rst_n is asynchronous to p1. The max delay replaces the clocked recovery check with a
# bound on the release, so every register leaves reset within a few nanoseconds of the
# others, and removal is not checked.
set_input_delay -clock p1 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
