# THURA control clock tree set-up

# Find the nets below the clock gates
# The gated enables leave the control as outputs. A tree or delay buffers below
# their gates would only add delay from clk, so the tree serves the latches and flops alone.
proc control_gated_nets {net} {
    set nets {}
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        if {![$iterm isInputSignal] || [[$inst getMaster] isSequential]} {
            continue
        }
        foreach pin [$inst getITerms] {
            set out [$pin getNet]
            if {[$pin isOutputSignal] && $out ne "NULL"} {
                lappend nets [$out getName] {*}[control_gated_nets $out]
            }
        }
    }
    return $nets
}

set ::control_gated [lsort -unique [control_gated_nets [[ord::get_db_block] findNet clk]]]
puts "pre_cts: no tree on [join $::control_gated {, }]"
set_cts_config -skip_nets $::control_gated -delay_buffer_derate 0
