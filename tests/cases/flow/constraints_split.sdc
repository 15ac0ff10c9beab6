create_clock -name clk -period 12.5000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9700
set_timing_derate -cell_delay -late 1.0300
set_timing_derate -net_delay -early 0.9200
set_timing_derate -net_delay -late 1.0800
