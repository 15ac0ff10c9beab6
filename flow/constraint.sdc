# Constraints of bist_march, the self-test controller of the sram256 macro

create_clock -name clk -period 10.0 [get_ports clk]

# Port loads and drivers
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set macro_outputs {}
set status_outputs {}
foreach port [all_outputs] {
  if {[regexp {^(ce|we|a\[\d+\]|d\[\d+\])$} [get_full_name $port]]} {
    lappend macro_outputs $port
  } else {
    lappend status_outputs $port
  }
}
set macro_inputs {}
set control_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[regexp {^q\[\d+\]$} [get_full_name $port]]} {
    lappend macro_inputs $port
  } else {
    lappend control_inputs $port
  }
}

# Port delays count from the mean clock arrival at the registers once the
# tree is built (a reference pin), and from the clock before that.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The macro latches CE, WE, A and D while CLK is high, so they must settle
# before CLK falls and change no earlier than its 0.3 ns hold time after the
# rising edge.
set_output_delay {*}$outside -max 5.0 $macro_outputs
set_output_delay {*}$outside -min -0.3 $macro_outputs

# Q is valid within the 5 ns access time after the rising edge.
set_input_delay {*}$outside -max 5.0 $macro_inputs
set_input_delay {*}$outside -min 0.0 $macro_inputs

set_input_delay {*}$outside -max 2.0 $control_inputs
set_input_delay {*}$outside -min 0.0 $control_inputs
set_output_delay {*}$outside -max 2.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
