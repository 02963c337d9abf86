# THURA control clock to rwlen delay

set liberty $::env(CONTROL_LIBERTY)
set netlist $::env(CONTROL_NETLIST)
set library $::env(CONTROL_CORNER)
source [file join [file dirname [info script]] control_loads.tcl]

# Load the library and the synthesized netlist
puts "sta_control: $netlist on $liberty"
read_liberty $liberty
read_verilog $netlist
link_design thura_control

# Read the routed wires where the netlist comes from the flow
if {[info exists ::env(CONTROL_SPEF)] && $::env(CONTROL_SPEF) ne ""} {
    puts "sta_control: wires from $::env(CONTROL_SPEF)"
    read_spef $::env(CONTROL_SPEF)
}
set_cmd_units -time ns -capacitance fF

# Drive the inputs with 100 ps edges and load each output with its core pin
# The clock is left undefined on purpose, so that the gated path from the clk
# pin to rwlen is timed as data and not as an ideal clock network.
set_input_transition 0.1 [all_inputs]
set_pin_loads $library

# Report the slowest rising path from clk to rwlen
report_units
report_checks -path_delay max -rise_from [get_ports clk] -rise_to [get_ports rwlen] \
    -unconstrained -format full -digits 4 -fields {slew cap input_pins}
