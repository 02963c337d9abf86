# THURA core line drivers

units microns
drc off
source layout/thura_draw.tcl

namespace eval lines {
    # Frame and tracks in the core's frame
    variable bottom -16.01
    variable top -1.2
    variable out_end 0.5
    variable outputs {wen -1.75 wen_n -2.85 pre_n -5.65 slp -6.75 len -9.05 len_n -9.95}

    # Upper row: NMOS under a VSS rail, PMOS over the VDDG rail
    # Lower row: PMOS under the VDD rail, NMOS over the VSSG rail
    # Each row gives the facing edge of its NMOS and PMOS, which way each grows, and its gate contact height.
    variable row
    array set row {
        upper,n -3.9 upper,ndir 1 upper,p -4.84 upper,pdir -1 upper,gate -4.37
        lower,n -13.54 lower,ndir -1 lower,p -12.6 lower,pdir 1 lower,gate -13.07
    }
    variable rail_vss -1.40
    variable rail_vddg -9.15
    variable rail_vdd -9.65
    variable rail_vssg -15.83

    # Stage pitch along a row, and the right edge of the last PMOS, which keeps the NWell 1.0 um off the column
    variable pitch 1.58
    variable right_active -1.40
    variable nwell_right -1.09
    variable metal_right -0.6

    # Place the stages from the right edge. Each driver's second stage sits one drain pitch right of
    # its first, so that the first stage's drain lies under the second stage's gate contact. The block's
    # left edge comes out at -17.11.
    variable start [expr {$right_active - 0.15 - 2.06 - 3 * $pitch}]
    variable origin [expr {$start - 6.51}]
    variable left [expr {$origin - 2.25}]
}

# Draw one transistor of single or parallel fingers
# Columns sit at first + k * (0.40 + l) and the active grows from its facing edge y in direction dir.
# The gates run past that edge to the gate bar, which joins them outside the active.
proc lines::fingers {type first y w l nf dir} {
    if {$type eq "nmos"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    set step [expr {0.40 + $l}]
    set last [expr {$first + $nf * $step}]
    set far [expr {$y + $dir * $w}]
    thura::rect $diff [expr {$first - 0.15}] [expr {min($y, $far)}] [expr {$last + 0.15}] [expr {max($y, $far)}]

    # contacts and their Metal1
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $step}]
        lappend columns $x
        set y0 [expr {$y + $dir * 0.07}]
        set y1 [expr {$far - $dir * 0.07}]
        thura::rect $contact [expr {$x - 0.08}] [expr {min($y0, $y1)}] [expr {$x + 0.08}] [expr {max($y0, $y1)}]
        set y0 [expr {$y + $dir * 0.02}]
        set y1 [expr {$far - $dir * 0.02}]
        thura::rect m1 [expr {$x - 0.08}] [expr {min($y0, $y1)}] [expr {$x + 0.08}] [expr {max($y0, $y1)}]
    }

    # gates and the bar that joins them
    set end [expr {$far + $dir * 0.18}]
    set bar [expr {$y - $dir * 0.38}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$first + $k * $step + 0.20}]
        thura::rect poly $x [expr {min($end, $bar)}] [expr {$x + $l}] [expr {max($end, $bar)}]
    }
    set inner [expr {$y - $dir * 0.18}]
    thura::rect poly [expr {$first + 0.20}] [expr {min($inner, $bar)}] [expr {$last - 0.20}] [expr {max($inner, $bar)}]
    return $columns
}

# Run a column's Metal1 from its contacts to a rail
proc lines::strap {x y rail} {
    thura::vwire m1 $x $y $rail 0.16
}

# Contact the gate bars on a poly strap at x0 (its left edge) at height ygate
proc lines::gate {x0 y0 y1 ygate} {
    thura::rect poly $x0 [expr {min($y0, $y1, $ygate - 0.15)}] [expr {$x0 + 0.30}] [expr {max($y0, $y1, $ygate + 0.15)}]
    set x [expr {$x0 + 0.15}]
    thura::rect pc [expr {$x - 0.08}] [expr {$ygate - 0.08}] [expr {$x + 0.08}] [expr {$ygate + 0.08}]
    thura::rect m1 $x0 [expr {$ygate - 0.16}] [expr {$x0 + 0.30}] [expr {$ygate + 0.16}]
    return $x
}

# Draw one inverter stage of a row, drain column at c, and return its gate contact x
# Both drains share column c, and the sources sit left of it and run out to their rails.
proc lines::stage {where c wp lp wn ln psource nsource} {
    variable row
    set lmax [expr {max($lp, $ln)}]
    set x0 [expr {$c - 1.05 - $lmax}]
    set sp [expr {$c - 0.40 - $lp}]
    set sn [expr {$c - 0.40 - $ln}]
    set yp $row($where,p)
    set pdir $row($where,pdir)
    set yn $row($where,n)
    set ndir $row($where,ndir)
    lines::fingers pmos $sp $yp $wp $lp 1 $pdir
    lines::fingers nmos $sn $yn $wn $ln 1 $ndir

    # join the bars to the strap and run the shared drain through the middle
    set pbar [expr {$yp - $pdir * 0.38}]
    set nbar [expr {$yn - $ndir * 0.38}]
    thura::rect poly [expr {$x0 + 0.1}] [expr {min($pbar, $yp - $pdir * 0.18)}] [expr {$sp + 0.20}] [expr {max($pbar, $yp - $pdir * 0.18)}]
    thura::rect poly [expr {$x0 + 0.1}] [expr {min($nbar, $yn - $ndir * 0.18)}] [expr {$sn + 0.20}] [expr {max($nbar, $yn - $ndir * 0.18)}]
    set xg [lines::gate $x0 [expr {$yp - $pdir * 0.18}] [expr {$yn - $ndir * 0.18}] $row($where,gate)]
    set y0 [expr {$yp + $pdir * ($wp - 0.02)}]
    set y1 [expr {$yn + $ndir * ($wn - 0.02)}]
    thura::vwire m1 $c $y0 $y1 0.16

    # tie sources to the rails
    lines::strap $sp [expr {$yp + $pdir * 0.02}] $psource
    lines::strap $sn [expr {$yn + $ndir * 0.02}] $nsource
    return $xg
}

# Draw a two-finger supply switch that grows down from y, gate strap at x0, outer columns to a rail
proc lines::switch {type x0 y w rail ygate} {
    set columns [lines::fingers $type [expr {$x0 + 0.65}] $y $w 0.13 2 -1]
    lassign $columns outer middle last
    thura::rect poly [expr {$x0 + 0.1}] [expr {$y + 0.18}] [expr {$outer + 0.2}] [expr {$y + 0.38}]
    lines::gate $x0 [expr {$y + 0.18}] [expr {$y + 0.18}] $ygate
    lines::strap $outer [expr {$y - 0.02}] $rail
    lines::strap $last [expr {$y - 0.02}] $rail
    return $columns
}

# Drop Metal2 onto a point of Metal1 and run it to another height
proc lines::riser {x y0 y1} {
    thura::via1 $x $y0
    thura::vwire m2 $x [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}]
}

# Take an output from Metal2 to its Metal3 line and on to the columns
proc lines::output {name x} {
    variable outputs
    variable out_end
    set y [dict get $outputs $name]
    thura::via2 $x $y
    thura::hwire m3 $y [expr {$x - 0.15}] $out_end 0.26
    thura::port $name m3 [expr {$out_end - 0.3}] $y
}

# Bring an input up from the bottom edge to a gate contact
proc lines::input {name x y} {
    variable bottom
    thura::via1 $x $y
    thura::rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$y + 0.15}]
    thura::port $name m2 $x [expr {$bottom + 0.1}]
}

# Take a pin up to the top edge
proc lines::top_pin {name x y} {
    variable top
    thura::rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $top
    thura::port $name m2 $x [expr {$top - 0.1}]
}

# Paint a via array with Metal on both sides
proc lines::vias {via below above x0 y0 x1 y1} {
    thura::rect $below [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    thura::rect $above [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    thura::rect $via $x0 $y0 $x1 $y1
}

# Land a supply on a Metal3 pad over its Metal2 strap
proc lines::pad {name x y} {
    thura::rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    thura::rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    thura::rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    thura::port $name m3 $x $y
}

# Draw the whole block into thura_line_drivers
# The namespace's settings are linked in, so that every other name stays local to this proc.
proc draw_line_drivers {} {
    namespace upvar ::lines row row outputs outputs pitch pitch right_active right_active \
        nwell_right nwell_right metal_right metal_right rail_vss rail_vss rail_vddg rail_vddg \
        rail_vdd rail_vdd rail_vssg rail_vssg start start origin origin left left
    thura::open thura_line_drivers
    puts "layout: drawing thura_line_drivers"

    set vss_strap [expr {$left + 0.4}]
    set vdd_strap [expr {$left + 1.6}]
    set gu $row(upper,gate)
    set gl $row(lower,gate)

    # cover both PMOS rows and the VDD rail with NWell
    thura::rect nwell $left [expr {$row(lower,p) - 0.31}] $nwell_right [expr {$row(upper,p) + 0.31}]

    # slp buffer and precharge drivers on the upper row, ungated
    set c_pre1 [expr {$origin + 1.18}]
    set g_pre1 [lines::stage upper $c_pre1 0.6 0.13 0.4 0.13 $rail_vddg $rail_vss]
    set c_slp1 [expr {$origin + 1.58 + 1.31}]
    set g_slp1 [lines::stage upper $c_slp1 0.3 0.26 0.3 0.13 $rail_vddg $rail_vss]
    set c_slp2 [expr {$c_slp1 + 0.15 + 0.25 + 1.18}]
    set g_slp2 [lines::stage upper $c_slp2 1.0 0.13 0.6 0.13 $rail_vddg $rail_vss]

    # header, sources on the VDD part of the rail, drains over the top to VDDG
    set x_header [expr {$c_slp2 + 0.15 + 0.25}]
    lassign [lines::switch pmos $x_header $row(upper,p) 4.0 $rail_vdd $gu] h0 h1 h2
    set g_header [expr {$x_header + 0.15}]
    set split [expr {$h2 + 0.26}]
    thura::rect m1 [expr {$h1 - 0.08}] -4.66 [expr {$split + 0.3}] -4.40
    thura::vwire m1 $h1 [expr {$row(upper,p) - 0.02}] -4.5 0.16
    thura::rect m1 $split $rail_vddg [expr {$split + 0.3}] -4.5
    thura::port vddg m1 [expr {$split + 0.15}] -6.0

    # supply rails
    # The upper row's PMOS rail is VDD as far as the header's last source and joins the VDD rail below;
    # right of the header's drain strap it is VDDG.
    thura::hwire m1 $rail_vss $left $metal_right 0.3
    thura::rect m1 [expr {$vdd_strap - 0.4}] [expr {$rail_vdd - 0.15}] [expr {$h2 + 0.08}] [expr {$rail_vddg + 0.15}]
    thura::hwire m1 $rail_vdd [expr {$vdd_strap - 0.4}] $metal_right 0.3
    thura::hwire m1 $rail_vddg $split $metal_right 0.3
    thura::hwire m1 $rail_vssg [expr {$origin + 0.5}] $metal_right 0.26
    thura::port vssg m1 [expr {$metal_right - 0.3}] $rail_vssg

    # tie the substrate under the VSS rail
    for {set x [expr {$origin + 0.3}]} {$x < $right_active - 0.6} {set x [expr {$x + 2.0}]} {
        thura::tie $x [expr {$rail_vss - 0.08}] [expr {$x + 1.0}] [expr {$rail_vss + 0.08}]
    }

    # tap the NWell where the lower row has no PMOS under the rail
    # A tap beside a lower PMOS gate cuts into the pSD that must surround that gate.
    foreach x [list [expr {$origin + 2.8}] [expr {$origin + 4.8}]] {
        thura::ntap $x [expr {$rail_vdd - 0.08}] [expr {$x + 0.8}] [expr {$rail_vdd + 0.08}]
    }

    # second stages on the upper row, first stages on the lower row
    set drivers {wen 2.5 1.5 3.0 1.5 len 2.5 1.5 4.0 1.5 wlen 1.0 1.0 4.0 2.0 rwlen 1.0 1.0 4.0 2.0}
    set k 0
    foreach {name wp1 wn1 wp2 wn2} $drivers {
        set c1 [expr {$start + $k * $pitch + 1.03}]
        set c2 [expr {$c1 + 1.03}]
        set g1 [lines::stage lower $c1 $wp1 0.13 $wn1 0.13 $rail_vdd $rail_vssg]
        set g2 [lines::stage upper $c2 $wp2 0.13 $wn2 0.13 $rail_vddg $rail_vss]
        set first($name) $c1
        set second($name) $c2
        lines::input ${name}_c $g1 $gl
        incr k
    }

    # precharge second stage under its first, VDD on top and VSSG below
    set c_pre2 [expr {$c_pre1 + 1.03}]
    set g_pre2 [lines::stage lower $c_pre2 2.0 0.13 1.0 0.13 $rail_vdd $rail_vssg]

    # footer, drains to VSSG, source column up to the VSS rail on Metal2
    set x_footer [expr {$c_slp1 - 0.15}]
    lassign [lines::switch nmos $x_footer $row(lower,n) 2.0 $rail_vssg $gl] f0 f1 f2
    set g_footer [expr {$x_footer + 0.15}]
    thura::vwire m1 $f1 [expr {$row(lower,n) - 0.02}] $gl 0.16
    lines::riser $f1 $gl $rail_vss
    thura::via1 $f1 $rail_vss

    # slp buffer wiring
    lines::input slp_c $g_slp1 $gu
    thura::hwire m1 $gu $c_slp1 $g_slp2 0.21
    lines::riser $c_slp1 $gu $gl
    thura::via1 $g_footer $gl
    thura::port slp_n m1 $c_slp1 [expr {$gu + 0.3}]
    thura::hwire m1 $gu $c_slp2 $g_header 0.21
    lines::riser $c_slp2 $gu [dict get $outputs slp]
    lines::top_pin slp $c_slp2 $gu
    lines::output slp $c_slp2

    # precharge wiring
    lines::input pre_c $g_pre1 $gu
    lines::riser $c_pre1 $gu $gl
    thura::via1 $g_pre2 $gl
    thura::port pre_i m1 $c_pre1 [expr {$gu + 0.3}]
    lines::riser $c_pre2 $gl [dict get $outputs pre_n]
    lines::output pre_n $c_pre2

    # join each first stage to its second and take both out
    foreach name {wen len wlen rwlen} {
        lines::riser $first($name) $gl $gu
        thura::via1 $first($name) $gu
        thura::via1 $second($name) $gu
    }
    thura::vwire m2 $first(wen) $gu [dict get $outputs wen_n]
    lines::output wen_n $first(wen)
    lines::output len_n $first(len)
    lines::riser $second(wen) $gu [dict get $outputs wen]
    lines::output wen $second(wen)
    lines::riser $second(len) $gu [dict get $outputs len]
    lines::output len $second(len)
    foreach name {wlen rwlen} {
        lines::top_pin $name $second($name) $gu
        thura::port ${name}_n m1 $first($name) [expr {$gl - 0.3}]
    }

    # supply straps and landing pads at the left edge
    thura::rect m2 [expr {$vss_strap - 0.4}] -15.2 [expr {$vss_strap + 0.4}] -1.3
    lines::vias via1 m1 m2 [expr {$vss_strap - 0.3}] [expr {$rail_vss - 0.1}] [expr {$vss_strap + 0.3}] [expr {$rail_vss + 0.1}]
    lines::pad vss $vss_strap -2.2
    lines::pad vss $vss_strap -14.8
    thura::rect m2 [expr {$vdd_strap - 0.4}] -12.4 [expr {$vdd_strap + 0.4}] -5.8
    lines::vias via1 m1 m2 [expr {$vdd_strap - 0.3}] [expr {$rail_vdd - 0.1}] [expr {$vdd_strap + 0.3}] [expr {$rail_vddg + 0.1}]
    lines::pad vdd $vdd_strap -6.2
    lines::pad vdd $vdd_strap -12.0

    select top cell
    puts "layout: thura_line_drivers bounding box [box values]"
}

# Write the block on its own, unless the core's script is drawing it
if {![info exists ::thura_assembly]} {
    draw_line_drivers
    gds write build/thura_line_drivers.gds
    puts "layout: wrote build/thura_line_drivers.gds"
    quit -noprompt
}
