# THURA control clock gate feed

# Take out the buffers that the tree put between clk and the clock gates
# The gates' own sink tree holds them, although the gates drive no register. Each
# chain must be single-fanout buffers all the way up to clk, or it is kept.
proc control_gate_buffers {gated} {
    set block [ord::get_db_block]
    set root [$block findNet clk]
    set buffers {}
    foreach name $gated {
        set net [$block findNet $name]
        set driver [$net getFirstOutput]
        if {$driver eq "NULL"} {
            continue
        }
        foreach pin [[$driver getInst] getITerms] {
            set chain {}
            set feed [$pin getNet]
            if {![$pin isInputSignal] || $feed eq "NULL"} {
                continue
            }
            while {$feed ne $root} {
                set source [$feed getFirstOutput]
                if {$source eq "NULL" || [llength [$feed getITerms]] != 2} {
                    set chain {}
                    break
                }
                set inst [$source getInst]
                if {![get_property [get_lib_cells -of_objects [get_cells [$inst getName]]] is_buffer]} {
                    set chain {}
                    break
                }
                lappend chain [$inst getName]
                set feed NULL
                foreach term [$inst getITerms] {
                    if {[$term isInputSignal]} {
                        set feed [$term getNet]
                    }
                }
                if {$feed eq "NULL"} {
                    set chain {}
                    break
                }
            }
            lappend buffers {*}$chain
        }
    }
    return [lsort -unique $buffers]
}

set control_gate_feed [control_gate_buffers $::control_gated]
puts "post_cts: clk reaches the gates through [llength $control_gate_feed] buffers: [join $control_gate_feed {, }]"
if {[llength $control_gate_feed] > 0} {
    remove_buffers {*}$control_gate_feed
}
