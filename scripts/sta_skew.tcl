# THURA control falling-edge skew

set liberty $::env(CONTROL_LIBERTY)
set netlist $::env(CONTROL_NETLIST)
set library $::env(CONTROL_CORNER)
source [file join [file dirname [info script]] control_loads.tcl]

# Load the library and the synthesized netlist
puts "sta_skew: $netlist on $liberty"
read_liberty $liberty
read_verilog $netlist
link_design thura_control
set_cmd_units -time ns -capacitance fF

# Time the enables from the clk pin as data, as for the read access
set_input_transition 0.1 [all_inputs]
set_pin_loads $library
foreach port {wlen rwlen len pre_n} {
    puts "sta_skew: clk fall to $port fall"
    report_checks -path_delay min_max -fall_from [get_ports clk] -fall_to [get_ports $port] \
        -unconstrained -digits 4
}

# Clock the latches so that the address latch's GATE_N to Q arc is timed
# The address must move after wlen and rwlen fall, and len must fall before pre_n does.
create_clock -name clk -period 5 [get_ports clk]
set_output_delay 0 -clock clk [get_ports a_q*]
foreach port {a_q[0] a_q[1] a_q[2] a_q[3]} {
    puts "sta_skew: clk fall to $port, from the fall edge at 2.5 ns"
    report_checks -path_delay min_max -to [get_ports $port] -digits 4
}
