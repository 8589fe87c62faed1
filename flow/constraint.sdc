# ------------------------------------------------------------------------------
# constraint.sdc - timing of cal_search at 100 MHz
# ------------------------------------------------------------------------------

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
# Every port meets a stdcell buffer of the analog top. An output sees the
# input of an sg13g2_buf_2 and about 150 um of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n cmp}]
set_load 0.025 [all_outputs]

# Comparator result
# cmp_clk leaves up to 1 ns after the clock edge, the comparator decides
# within 5 ns and its latch and buffer add 0.5 ns.
set_input_delay -clock clk -max 6.5 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# Switch, reset and strobe outputs
# The analog side steps on both clock edges, so every output must settle
# within 1.5 ns of the edge that launches it. That keeps adjacent half-cycle
# steps more than 3.5 ns apart. Nothing there samples the outputs, so they
# carry no hold requirement.
set_output_delay -clock clk -max 3.5 [all_outputs]
set_output_delay -clock clk -max 3.5 -clock_fall -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay [all_outputs]

# Asynchronous reset
# rst_n has no relation to clk, so only a bound on its delay to the
# registers is kept. The zero input delay only anchors that bound.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
