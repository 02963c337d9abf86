# THURA core layout

set ::thura_assembly 1
units microns
drc off
source layout/thura_draw.tcl
source layout/thura_column.tcl
source layout/thura_decoder.tcl
source layout/thura_line_drivers.tcl

namespace eval core {
    variable columns 16
    variable pitch 7.2
    variable bottom -16.01
    variable gds build/thura_core.gds
    variable lef build/thura_core.lef

    # Metal3 tracks of the channel between the line drivers and the decoder
    variable tracks {-0.98 -0.57 -0.16}

    # Heights of the supply pads on each column: the gaps between the periphery's control lines,
    # then every odd row boundary, where the cells keep Metal3 clear of the supply lines
    variable pads {-15.4 -11.75 -7.9 -4.25 -0.66 2.48 6.64 10.8 14.96 19.12 23.28 27.44 31.6}
    variable supply_lines {vss {0.2 0.45} vdd {6.75 7.0}}

    # Metal5 rails across the core, centre and net
    variable rails {-13.0 vss -6.6 vdd -0.2 vss 6.2 vdd 12.6 vss 19.0 vdd 25.4 vss 31.8 vdd}
    variable rail_width 1.2

    variable ports {a3 a2 a1 a0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
        wlen_c rwlen_c wen_c pre_c slp_c len_c q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss}
    variable pin
}

# Return the metal rectangle under a block's label, in the block's own frame
# A pad may carry a via under its label, so a pad is the union of the chunks found at points
# around the label.
proc core::find {cell name layer {occurrence 0} {probes {{0 0}}}} {
    load $cell
    select top cell
    select clear
    box values 9999 9999 9999 9999
    findlabel $name $occurrence
    lassign [box values] x y
    if {$x == 9999} {
        return {}
    }
    set rect {}
    foreach probe $probes {
        lassign $probe dx dy
        box values [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        select chunk $layer
        lassign [select bbox] u0 v0 u1 v1
        select clear
        if {$u1 - $u0 < 0.01} {
            continue
        }
        if {$rect eq {}} {
            set rect [list $u0 $v0 $u1 $v1]
        } else {
            lassign $rect x0 y0 x1 y1
            set rect [list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]]
        }
    }
    return $rect
}

# Record a pin that a block must have
proc core::measure {cell name layer} {
    variable pin
    set rect [core::find $cell $name $layer]
    if {$rect eq {}} {
        error "core: no $layer under label $name in $cell"
    }
    set pin($cell,$name) $rect
}

# Record the blocks' pins and their supply landings
proc core::survey {} {
    variable pin
    foreach name {wlen rwlen slp a0 a1 a2 a3} {
        core::measure thura_decoder $name m2
    }
    foreach name {wlen rwlen slp wen_c pre_c len_c slp_c wlen_c rwlen_c} {
        core::measure thura_line_drivers $name m2
    }
    foreach name {d q} {
        core::measure thura_column $name m2
    }
    set pin(landings) {}
    set probes {{0 0}}
    foreach step {0.25 0.3 0.35 0.38} {
        lappend probes [list 0 $step] [list 0 -$step] [list $step 0] [list -$step 0]
    }
    foreach cell {thura_decoder thura_line_drivers} {
        load $cell
        select top cell
        set pin($cell,bbox) [box values]
        foreach net {vdd vss} {
            for {set index 0} {$index < 100} {incr index} {
                box values 9999 9999 9999 9999
                findlabel $net $index
                if {[lindex [box values] 0] == 9999} {
                    break
                }
                set rect [core::find $cell $net m3 $index $probes]
                lassign $rect x0 y0 x1 y1
                if {$rect ne {} && $x1 - $x0 > 0.79 && $y1 - $y0 > 0.79} {
                    lappend pin(landings) $net $rect
                }
            }
        }
    }
    puts "layout: [expr {[llength $pin(landings)] / 2}] supply landings in the blocks"
}

# Return the centre of a rectangle
proc core::centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Place the blocks, all in the core's own frame
proc core::place {} {
    variable columns
    variable pitch
    thura::open thura_core
    foreach cell {thura_decoder thura_line_drivers} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent 0 0
    }
    for {set bit 0} {$bit < $columns} {incr bit} {
        set x [expr {$pitch * $bit}]
        box values $x 0 $x 0
        getcell thura_column child 0 0 parent $x 0
    }
}

# Return the M2 runs of one channel plan: net, x, bottom and top of each vertical
proc core::plan_climbs {order} {
    variable pin
    variable tracks
    set runs {}
    foreach net {wlen rwlen slp} track $order {
        lassign [core::centre $pin(thura_line_drivers,$net)] xlow
        lassign [core::centre $pin(thura_decoder,$net)] xhigh
        set ylow [expr {[lindex $pin(thura_line_drivers,$net) 3] - 0.3}]
        set yhigh [expr {[lindex $pin(thura_decoder,$net) 1] + 0.3}]
        if {abs($xlow - $xhigh) < 0.01} {
            lappend runs $net $xlow $ylow $yhigh
        } else {
            lappend runs $net $xlow $ylow [expr {$track + 0.15}] $net $xhigh [expr {$track - 0.15}] $yhigh
        }
    }
    return $runs
}

# Return true when two nets' M2 runs come closer than the Metal2 space
proc core::clash {runs} {
    set count [expr {[llength $runs] / 4}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $runs [expr {4 * $i}] [expr {4 * $i + 3}]] net x y0 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lrange $runs [expr {4 * $j}] [expr {4 * $j + 3}]] other u v0 v1
            if {$net eq $other} {
                continue
            }
            if {abs($x - $u) < 0.42 && $y0 < $v1 + 0.21 && $v0 < $y1 + 0.21} {
                return 1
            }
        }
    }
    return 0
}

# Join the line drivers' top pins to the decoder's bottom pins across the channel
# Each net climbs on Metal2 to its own Metal3 track and crosses to the decoder's pin there.
# The tracks are given to the nets in the first order whose climbs keep the Metal2 space.
proc core::join_enables {} {
    variable pin
    variable tracks
    lassign $tracks t0 t1 t2
    set chosen {}
    foreach order [list [list $t0 $t1 $t2] [list $t0 $t2 $t1] [list $t1 $t0 $t2] \
                       [list $t1 $t2 $t0] [list $t2 $t0 $t1] [list $t2 $t1 $t0]] {
        if {![core::clash [core::plan_climbs $order]]} {
            set chosen $order
            break
        }
    }
    if {$chosen eq {}} {
        error "core: no channel order keeps the Metal2 space between the enable climbs"
    }
    foreach {net x y0 y1} [core::plan_climbs $chosen] {
        thura::vwire m2 $x $y0 $y1
    }
    foreach net {wlen rwlen slp} track $chosen {
        lassign [core::centre $pin(thura_line_drivers,$net)] xlow
        lassign [core::centre $pin(thura_decoder,$net)] xhigh
        if {abs($xlow - $xhigh) < 0.01} {
            continue
        }
        thura::via2 $xlow $track
        thura::via2 $xhigh $track
        thura::hwire m3 $track [expr {min($xlow, $xhigh) - 0.15}] [expr {max($xlow, $xhigh) + 0.15}]
    }
}

# Run the address pins straight down to the core's bottom edge
proc core::run_address {} {
    variable pin
    variable bottom
    foreach name {a0 a1 a2 a3} {
        lassign [core::centre $pin(thura_decoder,$name)] x
        thura::vwire m2 $x $bottom [expr {[lindex $pin(thura_decoder,$name) 1] + 0.3}]
    }
}

# Strap each column's supply lines on Metal4, with a Metal3 pad at every free height
proc core::strap_columns {} {
    variable columns
    variable pitch
    variable pads
    variable supply_lines
    variable rails
    variable rail_width
    set half [expr {$rail_width / 2.0}]
    set low [expr {min([lindex $pads 0] - 0.4, [lindex $rails 0] - $half)}]
    set high [expr {max([lindex $pads end] + 0.4, [lindex $rails end-1] + $half)}]
    for {set bit 0} {$bit < $columns} {incr bit} {
        foreach {net span} $supply_lines {
            lassign $span x0 x1
            set x0 [expr {$x0 + $pitch * $bit}]
            set x1 [expr {$x1 + $pitch * $bit}]
            thura::rect m4 $x0 $low $x1 $high
            foreach y $pads {
                thura::rect m3 $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
                # Via2 below and Via3 above the pad's centre, each with its end cap on the pad
                thura::rect via2 $x0 [expr {$y - 0.27}] $x1 [expr {$y - 0.07}]
                thura::rect via3 $x0 [expr {$y + 0.07}] $x1 [expr {$y + 0.27}]
            }
        }
    }
}

# Run the Metal5 rails across the core and drop them onto the column straps of their net
proc core::run_rails {left right} {
    variable columns
    variable pitch
    variable rails
    variable rail_width
    variable supply_lines
    set half [expr {$rail_width / 2.0}]
    foreach {y net} $rails {
        thura::rect m5 $left [expr {$y - $half}] $right [expr {$y + $half}]
        lassign [dict get $supply_lines $net] x0 x1
        for {set bit 0} {$bit < $columns} {incr bit} {
            thura::rect via4 [expr {$x0 + $pitch * $bit}] [expr {$y - $half + 0.1}] \
                [expr {$x1 + $pitch * $bit}] [expr {$y + $half - 0.1}]
        }
    }
}

# Return true when a Metal4 rectangle comes within the Metal4 space of one of another net
proc core::crowded {net rect drawn} {
    lassign $rect x0 y0 x1 y1
    foreach {other box} $drawn {
        lassign $box u0 v0 u1 v1
        if {$other ne $net && $x0 < $u1 + 0.21 && $u0 < $x1 + 0.21 && $y0 < $v1 + 0.21 && $v0 < $y1 + 0.21} {
            return 1
        }
    }
    return 0
}

# Land each block's supply pad on Metal4 and run it to the nearest rail of its net
# A run that would pass another net's pad or run goes to the next rail of its net instead.
proc core::land_blocks {} {
    variable pin
    variable rails
    variable rail_width
    set half [expr {$rail_width / 2.0}]
    set drawn $pin(landings)
    foreach {net rect} $pin(landings) {
        lassign $rect x0 y0 x1 y1
        lassign [core::centre $rect] x y
        set choices {}
        foreach {rail name} $rails {
            if {$name eq $net} {
                lappend choices [list [expr {abs($rail - $y)}] $rail]
            }
        }
        set run {}
        foreach choice [lsort -real -index 0 $choices] {
            set rail [lindex $choice 1]
            set box [list [expr {$x - 0.15}] [expr {min($y, $rail - $half)}] [expr {$x + 0.15}] [expr {max($y, $rail + $half)}]]
            if {![core::crowded $net $box $drawn]} {
                set run $box
                break
            }
        }
        if {$run eq {}} {
            error "core: the $net pad at $x $y has no clear Metal4 run to a rail"
        }
        lappend drawn $net $run
        thura::rect m4 $x0 $y0 $x1 $y1
        thura::rect via3 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
        thura::rect m4 {*}$run
        thura::rect via4 [expr {$x - 0.15}] [expr {$rail - $half + 0.1}] [expr {$x + 0.15}] [expr {$rail + $half - 0.1}]
    }
}

# Label one port of the core over a painted rectangle
proc core::expose {name layer rect} {
    variable ports
    lassign $rect x0 y0 x1 y1
    thura::rect $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
    if {$name in {vdd vss}} {
        port use [expr {$name eq "vdd" ? "power" : "ground"}]
        port class inout
    } elseif {[string match q* $name]} {
        port class output
    } else {
        port class input
    }
}

# Label every port on the core's edge
# Each input and output is labelled over the bottom 0.3 um of its Metal2 pin, and each supply
# over every one of its rails.
proc core::label_ports {left right} {
    variable pin
    variable columns
    variable pitch
    variable bottom
    variable rails
    variable rail_width
    set top [expr {$bottom + 0.3}]
    foreach name {a3 a2 a1 a0} {
        lassign [core::centre $pin(thura_decoder,$name)] x
        core::expose $name m2 [list [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top]
    }
    for {set bit 0} {$bit < $columns} {incr bit} {
        foreach name {d q} {
            lassign $pin(thura_column,$name) x0 y0 x1 y1
            set dx [expr {$pitch * $bit}]
            core::expose $name$bit m2 [list [expr {$x0 + $dx}] $bottom [expr {$x1 + $dx}] $top]
        }
    }
    foreach name {wlen_c rwlen_c wen_c pre_c slp_c len_c} {
        lassign $pin(thura_line_drivers,$name) x0 y0 x1 y1
        core::expose $name m2 [list $x0 $bottom $x1 $top]
    }
    set half [expr {$rail_width / 2.0}]
    foreach {y net} $rails {
        core::expose $net m5 [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
    }
}

# Draw the whole core into thura_core
proc draw_core {} {
    draw_column
    draw_decoder
    draw_line_drivers
    core::survey

    # bounds of the core from its blocks
    set left [expr {min([lindex $core::pin(thura_decoder,bbox) 0], [lindex $core::pin(thura_line_drivers,bbox) 0])}]
    set right [expr {$core::pitch * $core::columns}]

    core::place
    core::join_enables
    core::run_address
    core::strap_columns
    core::run_rails $left $right
    core::land_blocks
    core::label_ports $left $right
    load thura_core
    select top cell
    puts "layout: thura_core bounding box [box values]"
}

# Write the core and its abstract, every wire but the pins hidden
draw_core
file delete $core::gds $core::lef
gds write $core::gds
puts "layout: wrote $core::gds"
lef write $core::lef -hide
puts "layout: wrote $core::lef"
quit -noprompt
