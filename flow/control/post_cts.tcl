# THURA control clock gate feed

# Find the buffers that the tree put between clk and the clock gates
# The gates' own sink tree holds them, although the gates drive no register. A
# buffer is taken out when everything it drives is a clock gate or another such
# buffer, so that the register tree stays whole.
proc control_gate_buffer {inst gates} {
    if {![get_property [get_lib_cells -of_objects [get_cells [$inst getName]]] is_buffer]} {
        return 0
    }
    foreach term [$inst getITerms] {
        if {![$term isOutputSignal]} {
            continue
        }
        set net [$term getNet]
        if {$net eq "NULL"} {
            continue
        }
        foreach sink [$net getITerms] {
            set load [$sink getInst]
            if {$load eq $inst} {
                continue
            }
            if {[lsearch -exact $gates [$load getName]] < 0 && ![control_gate_buffer $load $gates]} {
                return 0
            }
        }
        if {[llength [$net getBTerms]] > 0} {
            return 0
        }
    }
    return 1
}

proc control_gate_buffers {net gates} {
    set buffers {}
    foreach sink [$net getITerms] {
        set inst [$sink getInst]
        if {![$sink isInputSignal] || ![control_gate_buffer $inst $gates]} {
            continue
        }
        lappend buffers [$inst getName]
        foreach term [$inst getITerms] {
            if {[$term isOutputSignal] && [$term getNet] ne "NULL"} {
                lappend buffers {*}[control_gate_buffers [$term getNet] $gates]
            }
        }
    }
    return $buffers
}

# Name the cells that drive the gated enables
set block [ord::get_db_block]
set control_gates {}
foreach name $::control_gated {
    set driver [[$block findNet $name] getFirstOutput]
    if {$driver ne "NULL"} {
        lappend control_gates [[$driver getInst] getName]
    }
}
set control_gates [lsort -unique $control_gates]

# Delete the tree's dummy loads on that side, whose outputs are open, and bypass the rest
set control_gate_feed {}
foreach name [lsort -unique [control_gate_buffers [$block findNet clk] $control_gates]] {
    set inst [$block findInst $name]
    set open 1
    foreach term [$inst getITerms] {
        if {[$term isOutputSignal] && [$term getNet] ne "NULL"} {
            set open 0
        }
    }
    if {$open} {
        puts "post_cts: deleting the open tree load $name"
        odb::dbInst_destroy $inst
    } else {
        lappend control_gate_feed $name
    }
}
puts "post_cts: clk reaches the gates through [llength $control_gate_feed] buffers: [join $control_gate_feed {, }]"
if {[llength $control_gate_feed] > 0} {
    remove_buffers {*}$control_gate_feed
}

# Give each gate of an enable its next drive strength
# The enables drive the core's line drivers and their wires straight from the
# gates, with no port buffer. The flow sizes no path from the clock pin, because
# OpenSTA times the gated outputs as unconstrained data.
set control_resized 0
foreach name $control_gates {
    set inst [$block findInst $name]
    set master [[$inst getMaster] getName]
    if {![regexp {^(.*)_1$} $master -> family]} {
        continue
    }
    set stronger [get_lib_cells -quiet ${family}_2]
    if {[llength $stronger] == 0} {
        puts "post_cts: $name stays $master, the library has no ${family}_2"
        continue
    }
    replace_cell $name [get_name [lindex $stronger 0]]
    puts "post_cts: $name from $master to ${family}_2"
    incr control_resized
}
if {$control_resized > 0} {
    detailed_placement
    check_placement -verbose
}
