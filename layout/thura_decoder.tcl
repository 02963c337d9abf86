# THURA row decoder layout

units microns
drc off
source layout/thura_draw.tcl

# Each slice of 4.16 um holds one gate row for the two array rows beside it, VSS on its lower
# edge and vddr on its upper edge, and every odd slice is mirrored so that neighbours share rails.
# Two rows of gates side by side fit the 9 um of PMOS that each row needs at one finger height of
# 1.0 um, and leave four Metal1 tracks between the NMOS and PMOS for the row's own nets.
namespace eval decoder {
    variable base 0.4
    variable slice 4.16
    variable slices 8
    variable origin 0.4
    variable flip 0

    # device bands and Metal1 tracks in slice coordinates
    variable nbottom 0.32
    variable ptop 3.84
    variable nvia 0.72
    variable pvia 3.2
    variable track
    array set track {1 1.39 2 1.78 3 2.17 4 2.56}
    variable mid
    array set mid {1 1.40 2 1.81 3 2.22 4 2.63}
    variable unit 0.51
    variable half 0.255

    # word line heights of the lower and upper row in a slice
    variable lower_wl 0.97
    variable lower_rwl 0.45
    variable upper_wl 3.19
    variable upper_rwl 3.71

    variable x
    variable line
}

# Convert a slice coordinate to the core frame
proc decoder::Y {y} {
    variable origin
    variable slice
    variable flip
    if {$flip} {
        return [expr {$origin + $slice - $y}]
    }
    return [expr {$origin + $y}]
}

# Paint a rectangle given in slice coordinates
proc decoder::rect {layer x0 y0 x1 y1} {
    set ya [decoder::Y $y0]
    set yb [decoder::Y $y1]
    thura::rect $layer [expr {min($x0, $x1)}] [expr {min($ya, $yb)}] [expr {max($x0, $x1)}] [expr {max($ya, $yb)}]
}

proc decoder::via1 {x y} {
    thura::via1 $x [decoder::Y $y]
}

proc decoder::via2 {x y} {
    thura::via2 $x [decoder::Y $y]
}

# Select the slice for the drawing procs below
proc decoder::enter {index} {
    variable base
    variable slice
    variable origin [expr {$base + $index * $slice}]
    variable flip [expr {$index % 2}]
}

# Paint a Metal1 track segment
proc decoder::track {number x0 x1} {
    variable track
    set y $track($number)
    decoder::rect m1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
}

# Run Metal2 between two heights of a slice
proc decoder::jump {x y0 y1} {
    decoder::rect m2 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
}

# Paint one poly gate column
proc decoder::poly {x y0 y1 {length 0.13}} {
    set h [expr {$length / 2.0}]
    decoder::rect poly [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Contact a gate on a track
proc decoder::gate_pad {x number} {
    variable track
    set y $track($number)
    decoder::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    decoder::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    decoder::rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Paint the NMOS or PMOS diffusion of a gate
proc decoder::diffusion {type x0 x1 width} {
    variable nbottom
    variable ptop
    if {$type eq "n"} {
        decoder::rect ndiff $x0 $nbottom $x1 [expr {$nbottom + $width}]
    } else {
        decoder::rect pdiff $x0 [expr {$ptop - $width}] $x1 $ptop
    }
}

# Contact a source or drain column and strap it to its rail, or to a via for a drain
proc decoder::contact {type x width role} {
    variable nbottom
    variable ptop
    variable nvia
    variable pvia
    set x0 [expr {$x - 0.08}]
    set x1 [expr {$x + 0.08}]
    set width [expr {max($width, 0.3)}]
    set count [expr {int(($width - 0.3) / 0.34 + 1e-6) + 1}]
    if {$type eq "n"} {
        set layer ndc
        set first [expr {$nbottom + 0.07}]
        set last [expr {$first + 0.34 * ($count - 1) + 0.16}]
    } else {
        set layer pdc
        set last [expr {$ptop - 0.07}]
        set first [expr {$last - 0.34 * ($count - 1) - 0.16}]
    }
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + 0.34 * $i}]
        decoder::rect $layer $x0 $y $x1 [expr {$y + 0.16}]
    }
    set low [expr {$first - 0.05}]
    set high [expr {$last + 0.05}]
    switch -- $type,$role {
        n,source { decoder::rect m1 $x0 0 $x1 $high }
        p,source { decoder::rect m1 $x0 $low $x1 4.16 }
        n,drain {
            decoder::rect m1 $x0 $low $x1 [expr {max($high, $nvia + 0.145)}]
            decoder::via1 $x $nvia
        }
        p,drain {
            decoder::rect m1 $x0 [expr {min($low, $pvia - 0.145)}] $x1 $high
            decoder::via1 $x $pvia
        }
    }
}

# Tie the substrate on the VSS rail and the well on the vddr rail
proc decoder::ties {x0 x1} {
    set y0 [decoder::Y -0.08]
    set y1 [decoder::Y 0.08]
    thura::tie $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
    set y0 [decoder::Y 4.08]
    set y1 [decoder::Y 4.24]
    thura::ntap $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
}

# Draw a two-input gate, its inputs on two tracks and its drains joined on a third
# The roles name the left, middle and right contact of the NMOS and of the PMOS.
proc decoder::gate2 {x first second out nroles proles nwidth pwidth} {
    variable unit
    variable half
    variable track
    variable nvia
    variable pvia
    set b [expr {$x + $unit}]
    set left [expr {$x - $half - 0.15}]
    set right [expr {$b + $half + 0.15}]
    decoder::diffusion n $left $right $nwidth
    decoder::diffusion p $left $right $pwidth
    decoder::poly $x 0.14 4.02
    decoder::poly $b 0.14 4.02
    decoder::gate_pad $x $first
    decoder::gate_pad $b $second

    # contact the sources and drains, then join the drains on the output track
    set columns [list [expr {$x - $half}] [expr {$x + $half}] [expr {$b + $half}]]
    foreach type {n p} roles [list $nroles $proles] width [list $nwidth $pwidth] via [list $nvia $pvia] {
        foreach c $columns role $roles {
            if {$role eq "none"} {
                continue
            }
            decoder::contact $type $c $width $role
            if {$role eq "drain"} {
                decoder::jump $c $via $track($out)
                decoder::via1 $c $track($out)
            }
        }
    }
}

# Draw a NOR2, NMOS in parallel and PMOS in series with the first input at vddr
proc decoder::nor2 {x first second out} {
    decoder::gate2 $x $first $second $out {source drain source} {source none drain} 0.3 1.0
}

# Draw a NAND2, NMOS in series with the second input at the output, PMOS in parallel
proc decoder::nand2 {x first second out pwidth nwidth} {
    decoder::gate2 $x $first $second $out {source none drain} {source drain source} $nwidth $pwidth
}

# Draw an inverter of several fingers, PMOS on every gate and NMOS on the first few
# Returns the drain columns, which are joined on Metal2 at the PMOS via.
proc decoder::inverter {x fingers nfingers pwidth nwidth input} {
    variable unit
    variable half
    variable track
    variable nvia
    variable pvia
    set last [expr {$x + $unit * ($fingers - 1)}]
    set nlast [expr {$x + $unit * ($nfingers - 1)}]
    decoder::diffusion p [expr {$x - $half - 0.15}] [expr {$last + $half + 0.15}] $pwidth
    decoder::diffusion n [expr {$x - $half - 0.15}] [expr {$nlast + $half + 0.15}] $nwidth
    set drains {}
    for {set i 0} {$i < $fingers} {incr i} {
        set g [expr {$x + $unit * $i}]
        if {$i < $nfingers} {
            decoder::poly $g 0.14 4.02
        } else {
            decoder::poly $g [expr {$track($input) - 0.15}] 4.02
        }
        decoder::gate_pad $g $input
    }
    decoder::track $input [expr {$x - 0.13}] [expr {$last + 0.13}]

    # drains on the even contacts, sources on the odd ones
    for {set i 0} {$i <= $fingers} {incr i} {
        set c [expr {$x - $half + $unit * $i}]
        set role [expr {$i % 2 ? "source" : "drain"}]
        decoder::contact p $c $pwidth $role
        if {$i <= $nfingers} {
            decoder::contact n $c $nwidth $role
            if {$role eq "drain"} {
                decoder::jump $c $nvia $pvia
            }
        }
        if {$role eq "drain"} {
            lappend drains $c
        }
    }
    if {[llength $drains] > 1} {
        decoder::rect m2 [lindex $drains 0] [expr {$pvia - 0.1}] [lindex $drains end] [expr {$pvia + 0.1}]
    }
    return $drains
}

# Draw the two standby clamps, each 0.15 um wide with its contacts on wider diffusion
# The wide contact pads stand 0.07 um off the gates (Gat.d), so the clamps sit on a wider pitch.
proc decoder::clamps {x wl rwl} {
    variable nbottom
    variable nvia
    set half 0.285
    set b [expr {$x + 2 * $half}]
    set contacts [list [expr {$x - $half}] [expr {$x + $half}] [expr {$b + $half}]]
    decoder::rect ndiff [expr {$x - $half}] $nbottom [expr {$b + $half}] [expr {$nbottom + 0.15}]
    foreach c $contacts {
        decoder::rect ndiff [expr {$c - 0.15}] $nbottom [expr {$c + 0.15}] [expr {$nbottom + 0.3}]
    }
    decoder::poly $x 0.14 1.54
    decoder::poly $b 0.14 1.54
    decoder::gate_pad $x 1
    decoder::gate_pad $b 1
    decoder::contact n [lindex $contacts 1] 0.15 source

    # lift each drain to its word line
    foreach c [list [lindex $contacts 0] [lindex $contacts 2]] y [list $wl $rwl] {
        decoder::contact n $c 0.15 drain
        decoder::jump $c [expr {min($nvia - 0.2, $y)}] [expr {max($nvia + 0.3, $y)}]
        decoder::via2 $c $y
    }
}

# Place the columns of one row's gates from its left edge x
proc decoder::columns {x} {
    variable unit
    set step [expr {$unit + 1.02}]
    set a [expr {$x + 0.6}]
    set c [expr {$a + $step}]
    set e [expr {$c + $step}]
    set g [expr {$e + $step}]
    set i [expr {$g + $step}]
    set m [expr {$i + 3 * $unit + 1.1}]
    set slp [expr {$m + 1.3}]
    return [dict create a $a c $c e $e g $g i $i m $m slp $slp \
        rwlen [expr {$slp + 0.42}] wlen [expr {$slp + 0.84}]]
}

# Draw one row's gates from x, driving the lower or upper word lines of the slice
proc decoder::row {x side} {
    variable unit
    variable half
    variable track
    if {$side eq "lower"} {
        set wl $decoder::lower_wl
        set rwl $decoder::lower_rwl
    } else {
        set wl $decoder::upper_wl
        set rwl $decoder::upper_rwl
    }
    set cols [decoder::columns $x]
    dict with cols {}

    # tie under the lines that feed the row
    decoder::ties [expr {$x - 1.4}] [expr {$x - 0.6}]

    # select NOR2 from the predecode lines on tracks 1 and 2, sel on track 3
    decoder::nor2 $a 1 2 3

    # write gate and driver, wlb on track 1
    decoder::nand2 $c 3 4 1 0.5 0.8
    set wlb [decoder::inverter $e 2 2 1.0 0.4 1]
    decoder::track 1 [expr {$c + $half - 0.15}] $e
    decoder::track 3 [expr {$a + $half - 0.15}] [expr {$c + 0.13}]

    # read gate and driver, rwlb on track 1
    decoder::nand2 $g 3 2 1 0.5 0.8
    set rwlb [decoder::inverter $i 4 2 1.0 0.4 1]
    decoder::track 1 [expr {$g + $half - 0.15}] $i
    decoder::track 3 [expr {$c + 0.13}] [expr {$g + 0.13}]

    # send both lines to the array
    foreach out [list [lindex $wlb end] [lindex $rwlb 1]] y [list $wl $rwl] {
        decoder::jump $out $decoder::nvia $y
        decoder::via2 $out $y
        decoder::rect m3 $out [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]
    }

    # clamps on the slp track
    decoder::clamps $m $wl $rwl

    # feed each enable from its own line
    decoder::track 1 [expr {$m - 0.13}] [expr {$slp + 0.15}]
    decoder::via1 $slp $track(1)
    decoder::track 2 [expr {$g + $unit - 0.13}] [expr {$rwlen + 0.15}]
    decoder::via1 $rwlen $track(2)
    decoder::track 4 [expr {$c + $unit - 0.13}] [expr {$wlen + 0.15}]
    decoder::via1 $wlen $track(4)

    # cover the PMOS from the well tap to the read driver
    decoder::rect nwell [expr {$x - 1.75}] 2.45 [expr {$i + 3 * $unit + $half + 0.46}] 4.16
}

# Set the x of every block, line and gate group, right edge at -0.6
proc decoder::plan {} {
    variable x
    variable line
    variable unit
    set reach [dict get [decoder::columns 0] wlen]
    set x(upper_row) [expr {-0.6 - 0.15 - 0.92 - $reach}]
    set x(lower_row) [expr {$x(upper_row) - $reach - 2.2}]
    foreach side {lower upper} {
        set x($side,lines) [decoder::columns $x(${side}_row)]
        set wlen [dict get $x($side,lines) wlen]
        set x($side,vss) [expr {$wlen + 0.5}]
        set x($side,vddr) [expr {$wlen + 0.92}]
    }
    set x(drop_low) [expr {$x(upper_row) - 0.8}]
    set x(drop_high) [expr {$x(upper_row) - 0.38}]

    # predecode lines, then true and complement address, then the address inputs
    set names {low0 low1 low2 low3 high0 high1 high2 high3}
    for {set j 0} {$j < 8} {incr j} {
        set line([lindex $names $j]) [expr {$x(lower_row) - 0.3 - 0.42 * (7 - $j)}]
    }
    set names {a0_n a0_t a1_n a1_t a2_n a2_t a3_n a3_t}
    for {set j 0} {$j < 8} {incr j} {
        set line([lindex $names $j]) [expr {$line(low0) - 0.84 - 0.42 * (7 - $j)}]
    }
    for {set j 0} {$j < 4} {incr j} {
        set line(a$j) [expr {$line(a0_n) - 0.42 * (4 - $j)}]
    }

    # predecode gates, then the supply lines in the gap between the wells, then the header
    set x(inverter) [expr {$line(a0) - 0.9}]
    set x(nand) [expr {$x(inverter) - 1.02 - $unit}]
    set x(slp_left) [expr {$x(nand) - 3.0}]
    set x(vss) [expr {$x(slp_left) - 0.42}]
    set x(vdd) [expr {$x(vss) - 0.42}]
    set x(header) [expr {$x(nand) - 6.6}]
    set x(left) [expr {$x(header) - 1.41}]
    set x(right) [expr {$x(upper,vddr) + 0.15}]
}

# Draw the predecode NAND2 and the address inverter of one slice
proc decoder::predecode {first second output input inverted} {
    variable x
    variable line
    variable unit
    variable half
    variable track
    variable mid
    set p $x(nand)
    set q $x(inverter)
    decoder::ties [expr {$p - 1.7}] [expr {$p - 0.9}]
    decoder::nand2 $p 2 1 4 0.6 0.8
    decoder::track 4 [expr {$p + $half - 0.15}] [expr {$p + $unit + $half + 0.15}]

    # share a track with the NAND2 where the inverter takes the same line
    set level [expr {$input eq $second ? 2 : 3}]
    set drains [decoder::inverter $q 1 1 0.6 0.4 $level]

    # inputs from their lines
    set numbers {1 2}
    set gates [list [expr {$p + $unit}] $p]
    set names [list $first $second]
    if {$level == 3} {
        lappend numbers 3
        lappend gates $q
        lappend names $input
    }
    foreach number $numbers gate $gates name $names {
        decoder::track $number [expr {$gate - 0.13}] [expr {$line($name) + 0.15}]
        decoder::via1 $line($name) $track($number)
    }

    # outputs to their lines on Metal3
    set out [expr {$p + $unit + $half}]
    decoder::via2 $out $mid(1)
    decoder::rect m3 $out [expr {$mid(1) - 0.1}] [expr {$line($output) + 0.15}] [expr {$mid(1) + 0.1}]
    decoder::via2 $line($output) $mid(1)
    set out [lindex $drains 0]
    decoder::via2 $out $mid(2)
    decoder::rect m3 $out [expr {$mid(2) - 0.1}] [expr {$line($inverted) + 0.15}] [expr {$mid(2) + 0.1}]
    decoder::via2 $line($inverted) $mid(2)

    decoder::rect nwell [expr {$p - 2.01}] 2.45 [expr {$q + 0.715}] 4.16
}

# Feed both rows of a slice from the predecode lines
proc decoder::select {lower upper} {
    variable x
    variable line
    variable unit
    variable track
    variable mid
    set a [dict get [decoder::columns $x(lower_row)] a]
    set names [list low[expr {$lower % 4}] high[expr {$lower / 4}]]
    foreach number {1 2} name $names gate [list $a [expr {$a + $unit}]] {
        decoder::via1 $line($name) $track($number)
        decoder::track $number [expr {$line($name) - 0.15}] [expr {$gate + 0.13}]
    }

    # the upper row's lines cross the lower row on Metal3
    set a [dict get [decoder::columns $x(upper_row)] a]
    set names [list low[expr {$upper % 4}] high[expr {$upper / 4}]]
    foreach number {1 2} level {3 4} name $names drop [list $x(drop_low) $x(drop_high)] \
        gate [list $a [expr {$a + $unit}]] {
        decoder::via2 $line($name) $mid($level)
        decoder::rect m3 [expr {$line($name) - 0.15}] [expr {$mid($level) - 0.1}] [expr {$drop + 0.15}] [expr {$mid($level) + 0.1}]
        decoder::via2 $drop $mid($level)
        decoder::jump $drop $track($number) $mid($level)
        decoder::via1 $drop $track($number)
        decoder::track $number [expr {$drop - 0.15}] [expr {$gate + 0.13}]
    }
}

# Draw the standby header in slice 0, four fingers of 1.0 um in a well of its own on vdd
# That well must stand 1.8 um clear of the vddr wells (NW.b1), so the header has a column to itself.
proc decoder::header {} {
    variable x
    variable track
    variable pvia
    set h $x(header)
    set pitch 0.58
    decoder::rect pdiff [expr {$h - 0.44}] 2.84 [expr {$h + 3 * $pitch + 0.44}] 3.84
    for {set i 0} {$i < 4} {incr i} {
        set g [expr {$h + $pitch * $i}]
        decoder::poly $g [expr {$track(4) - 0.15}] 4.02 0.2
        decoder::gate_pad $g 4
    }
    decoder::track 4 [expr {$h - 0.13}] [expr {$x(slp_left) + 0.15}]
    decoder::via1 $x(slp_left) $track(4)

    # vdd on the outer contacts, vddr on the inner ones
    for {set i 0} {$i <= 4} {incr i} {
        set c [expr {$h - $pitch / 2.0 + $pitch * $i}]
        decoder::contact p $c 1.0 [expr {$i % 2 ? "source" : "drain"}]
    }
    set y0 [decoder::Y 3.26]
    set y1 [decoder::Y 3.42]
    thura::ntap [expr {$h - 1.1}] [expr {min($y0, $y1)}] [expr {$h - 0.8}] [expr {max($y0, $y1)}]
    decoder::via1 [expr {$h - 0.95}] $pvia
    decoder::rect m2 [expr {$h - 1.05}] [expr {$pvia - 0.1}] $x(vdd) [expr {$pvia + 0.1}]
    decoder::rect nwell [expr {$h - 1.41}] 2.45 [expr {$h + 3 * $pitch + 0.75}] 4.16
}

# Run a vertical Metal2 line in the core frame
proc decoder::vertical {x y0 y1} {
    thura::rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# Draw the rails, the vertical lines and their joins, and the supply pads
proc decoder::supplies {} {
    variable x
    variable line
    variable base
    variable slice
    variable slices
    set top [expr {$base + $slices * $slice}]

    # Metal1 rails, VSS on even slice edges and vddr on odd ones
    for {set k 0} {$k <= $slices} {incr k} {
        set y [expr {$base + $k * $slice}]
        thura::hwire m1 $y $x(left) $x(right) 0.3
        if {$k % 2} {
            thura::via1 $x(lower,vddr) $y
            thura::via1 $x(upper,vddr) $y
        } else {
            foreach xv [list $x(vss) $x(lower,vss) $x(upper,vss)] {
                thura::via1 $xv $y
            }
        }
    }
    foreach xv [list $x(vss) $x(vdd) $x(lower,vss) $x(lower,vddr) $x(upper,vss) $x(upper,vddr)] {
        decoder::vertical $xv [expr {$base - 0.15}] [expr {$top + 0.15}]
    }

    # predecode and address lines
    foreach name [array names line] {
        if {[regexp {^a([0-3])$} $name -> bit]} {
            decoder::vertical $line($name) 0 [expr {$base + $bit * $slice + 2.6}]
        } else {
            decoder::vertical $line($name) 0.5 [expr {$top - 0.4}]
        }
    }

    # enable lines, the lower row's from the pins, joined to the upper row's at the edges
    set bottom 0.4
    set join(rwlen) [expr {$top + 0.07}]
    set join(wlen) [expr {$top + 0.52}]
    foreach name {slp rwlen wlen} {
        set lower [dict get $x(lower,lines) $name]
        set upper [dict get $x(upper,lines) $name]
        decoder::vertical $lower 0 [expr {$top + 0.67}]
        decoder::vertical $upper 0.25 [expr {$top + 0.67}]
    }
    decoder::vertical $x(slp_left) 0.25 [expr {$base + 3.0}]
    set lower [dict get $x(lower,lines) slp]
    set upper [dict get $x(upper,lines) slp]
    foreach xv [list $x(slp_left) $lower $upper] {
        thura::via2 $xv $bottom
    }
    thura::hwire m3 $bottom [expr {$x(slp_left) - 0.15}] [expr {$upper + 0.15}]
    foreach name {rwlen wlen} {
        set lower [dict get $x(lower,lines) $name]
        set upper [dict get $x(upper,lines) $name]
        thura::via2 $lower $join($name)
        thura::via2 $upper $join($name)
        thura::hwire m3 $join($name) [expr {$lower - 0.15}] [expr {$upper + 0.15}]
    }

    # Metal3 landing pads over the supply lines beside the header, at the middle of slices clear of other Metal3
    foreach name {vss vdd vdd vss} k {1 2 5 6} {
        set y [expr {$base + ($k + 0.5) * $slice}]
        thura::via2 $x($name) $y
        thura::rect m3 [expr {$x($name) - 0.4}] [expr {$y - 0.4}] [expr {$x($name) + 0.4}] [expr {$y + 0.4}]
        thura::port $name m3 $x($name) $y
    }
}

# Label the pins on the lower edge and the word lines at the array edge
proc decoder::labels {} {
    variable x
    variable line
    variable base
    variable slice
    for {set j 0} {$j < 4} {incr j} {
        thura::port a$j m2 $line(a$j) 0.05
    }
    foreach name {wlen rwlen slp} {
        thura::port $name m2 [dict get $x(lower,lines) $name] 0.05
    }
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$base + 2.08 * ($row + $row % 2)}]
        set sign [expr {$row % 2 ? -1 : 1}]
        thura::port wl$row m3 0.3 [expr {$y + $sign * $decoder::lower_wl}]
        thura::port rwl$row m3 0.3 [expr {$y + $sign * $decoder::lower_rwl}]
    }
    thura::port vddr m1 [expr {$x(left) + 0.3}] [expr {$base + $slice}]
}

# Draw the whole block into thura_decoder
proc draw_decoder {} {
    thura::open thura_decoder
    puts "layout: drawing thura_decoder"
    decoder::plan

    # predecode NAND2 inputs and output, then the inverter's input and output, by slice
    set inputs {
        {a1_n a0_n low0 a0 a0_n} {a1_n a0_t low1 a1 a1_n} {a1_t a0_n low2 a2 a2_n} {a1_t a0_t low3 a3 a3_n}
        {a3_n a2_n high0 a0_n a0_t} {a3_n a2_t high1 a1_n a1_t} {a3_t a2_n high2 a2_n a2_t} {a3_t a2_t high3 a3_n a3_t}
    }
    for {set k 0} {$k < $decoder::slices} {incr k} {
        decoder::enter $k
        decoder::row $decoder::x(lower_row) lower
        decoder::row $decoder::x(upper_row) upper
        decoder::predecode {*}[lindex $inputs $k]

        # the lower gate row of a mirrored slice drives the upper array row
        if {$k % 2} {
            decoder::select [expr {2 * $k + 1}] [expr {2 * $k}]
        } else {
            decoder::select [expr {2 * $k}] [expr {2 * $k + 1}]
        }
    }
    decoder::enter 0
    decoder::header
    decoder::supplies
    decoder::labels
    select top cell
    puts "layout: thura_decoder bounding box [box values]"
}

# Write the block on its own, unless the core's script is drawing it
if {![info exists ::thura_assembly]} {
    draw_decoder
    gds write build/thura_decoder.gds
    puts "layout: wrote build/thura_decoder.gds"
    quit -noprompt
}
