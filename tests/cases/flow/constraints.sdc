###############################################################################
# Created by write_sdc
###############################################################################
current_design bist_march
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {we}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
