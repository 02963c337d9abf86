# THURA layout procedures

namespace eval thura {
    variable pin
    variable line
    variable pitch 7.2
}

# Paint one rectangle, corners in um
proc thura::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a wire centred on a line
proc thura::hwire {layer y x0 x1 {width 0.2}} {
    set h [expr {$width / 2.0}]
    thura::rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc thura::vwire {layer x y0 y1 {width 0.2}} {
    set h [expr {$width / 2.0}]
    thura::rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Drop Metal2 onto Metal1, with end caps across x on Metal1 and along y on Metal2
proc thura::via1 {x y} {
    thura::rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    thura::rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    thura::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Drop Metal3 onto Metal2
proc thura::via2 {x y} {
    thura::rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    thura::rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    thura::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack Metal1 to Metal3 on a square Metal2 landing, which meets the minimum area
proc thura::stack {x y} {
    thura::rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    thura::rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    thura::rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    thura::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    thura::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Paint a substrate tie
proc thura::tie {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    sg13g2::subconn_draw
}

# Paint an N tap by hand, because the kit's tie procedure paints P+ even inside NWell
proc thura::ntap {x0 y0 x1 y1} {
    thura::rect nsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    thura::rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    thura::rect nsc $x0 $y0 $x1 $y1
}

# Record the contacts of a placed device
proc thura::measure {name} {
    variable pin
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set pin($name,bbox) [list $x0 $y0 $x1 $y1]
    set xm [expr {($x0 + $x1) / 2.0}]
    foreach {key left right} [list a $x0 $xm b $xm $x1] {
        select clear
        box values $left $y0 $right $y1
        select area ndiffc,pdiffc
        set pin($name,$key) [select bbox]
    }
    select clear
    box values $x0 $y0 $x1 $y1
    select area pc
    set pin($name,g) [select bbox]
    select clear
}

# Return the centre of a recorded contact, a (left), b (right) or g (gate)
proc thura::x {name key} {
    variable pin
    lassign $pin($name,$key) x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

proc thura::y {name key} {
    variable pin
    lassign $pin($name,$key) x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Return one edge (x0 y0 x1 y1) of a recorded contact
proc thura::edge {name key side} {
    variable pin
    lassign $pin($name,$key) x0 y0 x1 y1
    return [set $side]
}

# Place a kit device with contact a or b centred at x, its bbox bottom on y for a bottom gate
# and its bbox top on y for a top gate
proc thura::put {name type w l which x y gate} {
    variable pin
    # Draw and measure it far from the rest, so that no neighbour enters the measurement.
    box values 100 100 100 100
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    magic::gencell sg13g2::$type $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 {*}$contacts
    thura::measure $name
    lassign $pin($name,bbox) x0 y0 x1 y1
    set dx [expr {$x - [thura::x $name $which]}]
    if {$gate eq "top"} {
        set dy [expr {$y - $y1}]
    } else {
        set dy [expr {$y - $y0}]
    }
    select cell $name
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    select cell $name
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
    foreach key {bbox a b g} {
        lassign $pin($name,$key) x0 y0 x1 y1
        set pin($name,$key) [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
}

# Place a series chain left to right, each device sharing its left contact with the one before
proc thura::chain {type w specs x y gate} {
    foreach {name l} $specs {
        thura::put $name $type $w $l a $x $y $gate
        set x [thura::x $name b]
    }
}

# Run a terminal straight to a horizontal rail on Metal1
proc thura::strap {name key yrail} {
    set x [thura::x $name $key]
    thura::vwire m1 $x [thura::y $name $key] $yrail
}

# Grow a contact's Metal1 away from its gate to meet the minimum area
proc thura::pad {name key} {
    variable pin
    lassign $pin($name,$key) x0 y0 x1 y1
    if {[thura::y $name g] < $y0} {
        thura::rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] [expr {max($y1, $y0 + 0.4)}]
        return [expr {$y0 + 0.2}]
    }
    thura::rect m1 [expr {$x0 - 0.05}] [expr {min($y0, $y1 - 0.4)}] [expr {$x1 + 0.05}] $y1
    return [expr {$y1 - 0.2}]
}

# Drop Metal2 onto a contact, clear of its gate
proc thura::contact_via {name key} {
    set y [thura::pad $name $key]
    thura::via1 [thura::x $name $key] $y
    return $y
}

# Widen a gate contact's Metal1 for joining wires
proc thura::gate_pad {name} {
    variable pin
    lassign $pin($name,g) x0 y0 x1 y1
    thura::rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.02}] [expr {$x1 + 0.05}] [expr {$y1 + 0.02}]
}

# Put a port label on a layer
proc thura::port {name layer x y} {
    box values [expr {$x - 0.01}] [expr {$y - 0.01}] [expr {$x + 0.01}] [expr {$y + 0.01}]
    label $name c $layer
}

# Open a fresh cell for drawing
proc thura::open {cell} {
    load $cell
    select top cell
    select clear
    box values 0 0 0 0
}
