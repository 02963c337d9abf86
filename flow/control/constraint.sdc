# THURA control constraints

# Clock on the clk pin, 200 MHz
create_clock -name clk -period 5.0 -waveform {0 2.5} [get_ports clk]

# Inputs from the datapath register, which moves them 0.3 ns after the rising edge at the pin
set control_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -min 0.3 $control_inputs
set_input_delay -clock clk -max 0.3 $control_inputs
set_input_transition 0.1 [all_inputs]

# Outputs settled by the next rising edge at the pin
# wlen, wen, rwlen, len and pre_n are clk gated by the latched request. The clock
# reaches these ports through the gate, so OpenSTA times them from clk as data:
# the request path against the next rising edge and the clock path itself.
set_output_delay -clock clk 0.0 [all_outputs]

# Load each output with the core pin behind it
# The pin figures are in fF, so the command units change for them and return to the library's.
source $::env(CONTROL_LOADS)
set library_capacitance [sta::unit_scale_abbrev_suffix capacitance]
set_cmd_units -capacitance fF
set_pin_loads $::env(CONTROL_LOAD_LIBRARY)
set_cmd_units -capacitance $library_capacitance

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
