# Register file constraints

# Clock on the clk pin, 200 MHz
create_clock -name clk -period 5.0 -waveform {0 2.5} [get_ports clk]

# Inputs from the datapath register, 0.3 ns after the rising edge
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk 0.3 $data_inputs
set_input_transition 0.1 [all_inputs]

# Outputs read by the datapath at the next rising edge
set_output_delay -clock clk 0.0 [all_outputs]
set_load 0.01 [all_outputs]
