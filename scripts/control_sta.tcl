# THURA control routed timing

set corner  $::env(CONTROL_CORNER)
set liberty $::env(CONTROL_LIBERTY)
set netlist $::env(CONTROL_NETLIST)
set spef    $::env(CONTROL_SPEF)
set sdc     $::env(CONTROL_SDC)

# Load the corner's library, the routed netlist, the constraints and then the parasitics
# The SDC sets the pin loads, so the SPEF is read after it.
puts "control_sta: corner $corner, $netlist on $liberty"
read_liberty $liberty
read_verilog $netlist
link_design thura_control
set ::env(CONTROL_LOAD_LIBRARY) $corner
read_sdc $sdc
read_spef $spef
set_propagated_clock [all_clocks]
report_units
puts "control_sta: check_setup"
check_setup -verbose
puts "control_sta: check_setup done"

proc section {name} {
    puts "control_sta: section $name"
}

# Report one path from a clk edge to an output edge
proc report_edge {kind from_edge from to_edge port} {
    report_checks -path_delay $kind -${from_edge}_from $from -${to_edge}_to [get_ports $port] \
        -format full_clock_expanded -digits 4
}

# Output delays without derating, for the macro's decks
# Gated enables start at the clk port, the latched and registered outputs at the clock edge.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set clock [get_clocks clk]
set outputs {}
foreach bit {0 1 2 3} {
    lappend outputs "a_q\[$bit\]" fall $clock fall $clock
}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs "d_q\[$bit\]" rise $clock rise $clock
}
lappend outputs slp rise $clock rise $clock
foreach port {wlen wen rwlen len pre_n} {
    lappend outputs $port rise [get_ports clk] fall [get_ports clk]
}
foreach {port rise_edge rise_from fall_edge fall_from} $outputs {
    foreach kind {max min} {
        section "delay $port rise $kind"
        report_edge $kind $rise_edge $rise_from rise $port
        section "delay $port fall $kind"
        report_edge $kind $fall_edge $fall_from fall $port
    }
}

# Slack and races with 5% derating
set_timing_derate -early 0.95
set_timing_derate -late 1.05
section "slack setup"
report_worst_slack -max -digits 4
section "slack hold"
report_worst_slack -min -digits 4
section "path setup"
report_checks -path_delay max -format full_clock_expanded -digits 4
section "path hold"
report_checks -path_delay min -format full_clock_expanded -digits 4

# Earliest address change and latest wordline enable fall after the falling edge
foreach bit {0 1 2 3} {
    section "race a_q\[$bit\] min"
    report_checks -path_delay min -fall_from $clock -to [get_ports "a_q\[$bit\]"] -format full_clock_expanded -digits 4
}
foreach port {wlen rwlen} {
    section "race $port fall max"
    report_edge max fall [get_ports clk] fall $port
}

# Latest latch enable fall and earliest precharge start at the end of a read
section "race len fall max"
report_edge max fall [get_ports clk] fall len
section "race pre_n fall min"
report_edge min fall [get_ports clk] fall pre_n
section "end"
