# THURA column layout

set pitch 7.2
set height 2.08
set rows 16
set base 0.4
set gds build/thura_column.gds

# Metal3 track centres in the cell
# WL goes no higher because its Metal2 landing then couples more into the QB climb above it.
set rwl_line 0.45
set wl_line 0.97
set q_line 1.415
set qb_line 1.825

units microns
drc off
source layout/thura_draw.tcl

# Paint one rectangle, mirrored about the cell's centre line when asked
proc rect {layer x1 y1 x2 y2 {mirror 0}} {
    if {$mirror} {
        set x1 [expr {$::pitch - $x1}]
        set x2 [expr {$::pitch - $x2}]
    }
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a 0.2 um via centred on (x, y)
proc cut {layer x y {mirror 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $mirror
}

# Draw one latch half; the right half is the mirror image of the left
# The NMOS strip runs along the row from the shared rail contact to the shared bitline contact,
# and the pull-up runs along the row above it with its source contact on the upper row edge.
proc cell_half {side} {
    set m [expr {$side eq "right"}]
    set h $::height

    # tail, pull-down and access on one strip, inner node left uncontacted
    rect ndiff 0.20 0.27 1.95 0.47 $m
    rect ndiff 0.20 -0.15 0.50 0.27 $m
    rect ndiff 1.65 -0.15 1.95 0.27 $m
    rect ndiff 1.08 0.22 1.38 0.52 $m
    rect ndc 0.27 -0.08 0.43 0.08 $m
    rect ndc 1.72 -0.08 1.88 0.08 $m
    rect ndc 1.15 0.29 1.31 0.45 $m

    # pull-up along the row
    rect pdiff 0.31 1.315 2.55 1.465 $m
    rect pdiff 0.31 1.315 0.61 [expr {$h + 0.15}] $m
    rect pdiff 2.25 1.24 2.55 1.54 $m
    rect pdc 0.38 [expr {$h - 0.08}] 0.54 [expr {$h + 0.08}] $m
    rect pdc 2.32 1.31 2.48 1.47 $m

    # join the tail and pull-down gates to the pull-up gate
    rect poly 0.57 0.09 0.70 0.65 $m
    rect poly 0.88 0.09 1.01 0.65 $m
    rect poly 0.57 0.65 1.01 1.135 $m
    rect poly 0.68 1.135 2.18 1.645 $m
    rect pc 0.71 0.72 0.87 0.88 $m

    # bring the access gate up to its contact
    rect poly 1.45 0.09 1.58 0.65 $m
    rect poly 1.45 0.65 1.85 0.95 $m
    rect pc 1.62 0.72 1.78 0.88 $m

    # rail and bitline pads on the shared row edge
    rect m1 0.19 -0.15 0.51 0.15 $m
    rect m1 1.64 -0.15 1.96 0.15 $m
    cut via1 1.80 0.0 $m

    # run the storage node up to the pull-up drain
    rect m1 1.10 0.29 1.36 0.45 $m
    rect m1 1.15 0.29 1.31 1.495 $m
    rect m1 1.15 1.285 2.56 1.495 $m

    # lift the gate of the opposite node to Metal2
    rect m1 0.66 0.65 0.97 0.95 $m
    cut via1 0.82 0.80 $m

    # lift the access gate to the word line
    rect m1 1.55 0.695 2.45 0.905 $m
    cut via1 2.30 0.80 $m
    rect m2 2.11 0.57 2.50 [expr {$::wl_line + 0.1}] $m
    cut via2 2.30 $::wl_line $m

    # tap the N well on the upper row edge
    rect nsd 1.10 [expr {$h - 0.155}] 1.50 [expr {$h + 0.155}] $m
    rect nsc 1.22 [expr {$h - 0.08}] 1.38 [expr {$h + 0.08}] $m
}

# Draw the bit cell
proc draw_cell {} {
    load thura_cell -silent
    puts "layout: drawing thura_cell"
    set h $::height

    # cover both pull-ups with N well, clear of the read stack below it
    rect nwell 0 0.88 2.95 $h
    rect nwell 4.25 0.88 $::pitch $h
    rect nwell 2.95 1.34 4.25 $h

    cell_half left
    cell_half right

    # stand the read stack under RBL on the shared VSS contact
    rect ndiff 3.45 -0.15 3.75 1.03
    rect ndc 3.52 -0.08 3.68 0.08
    rect ndc 3.52 0.80 3.68 0.96
    rect poly 3.27 0.22 4.45 0.35
    rect poly 4.15 0.15 4.45 0.45
    rect pc 4.22 0.22 4.38 0.38
    rect poly 2.75 0.53 3.93 0.66
    rect poly 2.75 0.50 3.05 0.80
    rect pc 2.82 0.57 2.98 0.73

    # drop the read port onto the read bitline
    rect m1 3.44 0.73 3.76 1.03
    cut via1 3.60 0.88

    # tie the substrate beside the read stack and join both to the VSS line
    rect psd 2.55 -0.25 3.05 0.25
    box values 2.72 -0.08 2.88 0.08
    sg13g2::subconn_draw
    rect m1 2.14 -0.15 3.76 0.15
    cut via1 2.30 0.0
    rect m2 2.11 -0.19 2.49 0.19
    cut via2 2.30 0.0

    # carry the right rail contact over to its climb
    rect m1 5.75 -0.105 6.75 0.105
    cut via1 6.05 0.0
    rect m2 5.86 -0.19 6.24 0.19
    cut via2 6.05 0.0

    # join the left rail contact to both VSS lines
    cut via1 0.35 0.0
    cut via2 0.35 0.0
    rect m3 0.2 -0.1 6.2 0.1

    # lift the read word line gate
    rect m1 2.74 0.50 3.06 0.80
    cut via1 2.90 0.65
    rect m2 2.71 0.31 3.09 0.75
    cut via2 2.90 $::rwl_line

    # cross-couple the halves on Metal3
    # Q climbs at the left pull-up drain and lands on the read gate and the right gates;
    # QB climbs at the right pull-up drain and lands on the left gates.
    # Both climbs start on a Metal1 stub above the drain, to keep their Metal2 clear of the WL landings.
    set q_top [expr {$::q_line + 0.15}]
    set qb_top [expr {$::qb_line + 0.15}]
    rect m1 2.25 1.285 2.55 1.71
    cut via1 2.40 1.60
    rect m2 2.15 [expr {$::q_line - 0.1}] 2.60 1.70
    cut via2 2.40 $::q_line
    rect m1 4.10 0.15 4.45 0.41
    cut via1 4.25 0.30
    rect m2 4.15 0.15 4.35 $q_top
    cut via2 4.25 $::q_line
    rect m2 6.28 0.65 6.48 $q_top
    cut via2 6.38 $::q_line
    rect m3 2.25 [expr {$::q_line - 0.1}] 6.53 [expr {$::q_line + 0.1}]
    rect m1 4.65 1.285 4.95 1.71
    cut via1 4.80 1.60
    rect m2 4.60 1.50 5.04 $qb_top
    cut via2 4.80 $::qb_line
    rect m2 0.72 0.65 0.92 $qb_top
    cut via2 0.82 $::qb_line
    rect m3 0.67 [expr {$::qb_line - 0.1}] 4.95 [expr {$::qb_line + 0.1}]

    # run the supply rail on the upper row edge
    rect m1 0 [expr {$h - 0.12}] $::pitch [expr {$h + 0.12}]
    cut via1 6.85 $h

    # run the vertical Metal2 lines
    foreach {x1 x2} {0.2 0.5 1.7 1.9 3.5 3.7 5.3 5.5 6.7 7.0} {
        rect m2 $x1 -0.15 $x2 [expr {$h + 0.15}]
    }

    # run the word lines across the full pitch
    rect m3 0 [expr {$::rwl_line - 0.1}] $::pitch [expr {$::rwl_line + 0.1}]
    rect m3 0 [expr {$::wl_line - 0.1}] $::pitch [expr {$::wl_line + 0.1}]

    # label the ports
    foreach {name x y layer} [list \
        wbl 1.8 1.0 m2  wblb 5.4 1.0 m2  rbl 3.6 1.5 m2  vss 0.35 1.0 m2  vdd 6.85 1.0 m2 \
        wl 0.1 $::wl_line m3  rwl 0.1 $::rwl_line m3 \
    ] {
        box values $x $y $x $y
        label $name n $layer
    }
}

# Tile the rows, odd rows mirrored so that neighbours share contacts, rails and taps
proc draw_array {} {
    load thura_column -silent
    puts "layout: tiling $::rows rows"
    for {set row 0} {$row < $::rows} {incr row} {
        box values 0 0 0 0
        if {$row % 2} {
            set y [expr {$::base + ($row + 1) * $::height}]
            getcell thura_cell v child 0 0 parent 0 $y
            set wl [expr {$y - $::wl_line}]
            set rwl [expr {$y - $::rwl_line}]
        } else {
            set y [expr {$::base + $row * $::height}]
            getcell thura_cell child 0 0 parent 0 $y
            set wl [expr {$y + $::wl_line}]
            set rwl [expr {$y + $::rwl_line}]
        }
        foreach {name y} [list wl$row $wl rwl$row $rwl] {
            rect m3 0 [expr {$y - 0.1}] 1.0 [expr {$y + 0.1}]
            box values 0.8 $y 0.8 $y
            label $name n m3
        }
    }

    # carry the vertical lines down to the periphery edge
    set top [expr {$::base + $::rows * $::height + 0.15}]
    foreach {x1 x2} {0.2 0.5 1.7 1.9 3.5 3.7 5.3 5.5 6.7 7.0} {
        rect m2 $x1 0 $x2 $top
    }
    foreach {name x} {vss 0.35 vdd 6.85} {
        box values $x 0.1 $x 0.1
        label $name n m2
    }
}

# Periphery blocks: precharge, write driver and read sense

# Draw the supply rails, taps and vertical supply lines common to every block
proc thura::supplies {top bottom vssrail vddrail ties taps} {
    variable pitch
    thura::hwire m1 $vssrail 0 $pitch 0.3
    thura::hwire m1 $vddrail 0 $pitch 0.3
    foreach {x0 x1} $ties {
        thura::tie $x0 [expr {$vssrail - 0.08}] $x1 [expr {$vssrail + 0.08}]
    }
    foreach {x0 x1} $taps {
        thura::ntap $x0 [expr {$vddrail - 0.08}] $x1 [expr {$vddrail + 0.08}]
    }
    thura::rect m2 0.2 $bottom 0.5 $top
    thura::rect m2 6.7 $bottom 7.0 $top
    thura::via1 0.35 $vssrail
    thura::via1 6.85 $vddrail
}

# Draw the write driver with NMOS under a top VSS rail and PMOS over a bottom VDD rail
proc thura::write_driver {} {
    variable pitch
    thura::open thura_write_driver
    set top 0.0
    set bottom -4.1
    set vssrail -0.3
    set vddrail -3.95
    set yn -1.9
    set yp -2.7
    set ymid -2.3

    # cover the PMOS row and the VDD taps with NWell
    thura::rect nwell 0 -4.4 $pitch -2.6
    thura::supplies $top $bottom $vssrail $vddrail {2.5 3.2 5.9 6.5} {1.0 2.0 4.3 5.0}

    # place devices
    thura::chain sg13_lv_nmos 0.6 {xman1 0.13 xman2 0.13} 0.78 $yn bottom
    thura::chain sg13_lv_nmos 0.3 {xmdn1 0.13 xmdn2 0.13} 2.9 $yn bottom
    thura::chain sg13_lv_nmos 0.6 {xmbn2 0.13 xmbn1 0.13} 5.4 $yn bottom
    thura::chain sg13_lv_pmos 0.4 {xmap1 0.26 xmap2 0.26} 0.52 $yp top
    thura::put xmdp sg13_lv_pmos 0.15 0.5 a 2.9 $yp top
    thura::chain sg13_lv_pmos 0.4 {xmbp2 0.26 xmbp1 0.26} 5.4 $yp top
    set gn [thura::y xman1 g]
    set gp [thura::y xmap1 g]
    foreach name {xman1 xman2 xmdn1 xmdn2 xmbn2 xmbn1 xmap1 xmap2 xmbp2 xmbp1} {
        thura::gate_pad $name
    }

    # tie sources to the rails
    thura::strap xman1 a $vssrail
    thura::strap xmdn2 b $vssrail
    thura::strap xmbn1 b $vssrail
    thura::strap xmap1 a $vddrail
    thura::strap xmdp b $vddrail
    thura::strap xmbp1 b $vddrail

    # cover the stack joints
    foreach {name key} {xman1 b xmdn1 b xmbn2 b xmap1 b xmbp2 b} {
        thura::pad $name $key
    }

    # drop the bitlines onto the driver outputs
    thura::contact_via xman2 b
    set y [thura::contact_via xmap2 b]
    thura::rect m2 1.7 [expr {$y - 0.15}] 1.9 $top
    thura::contact_via xmbn2 a
    set y [thura::contact_via xmbp2 a]
    thura::rect m2 5.3 [expr {$y - 0.15}] 5.5 $top

    # run the enables out to the control lines
    thura::hwire m1 $gn [thura::edge xman2 g x0] 2.5
    thura::hwire m1 $gp [thura::edge xmap2 g x0] 2.5
    thura::hwire m1 $gn 4.7 [thura::edge xmbn2 g x1]
    thura::hwire m1 $gp 4.7 [thura::edge xmbp2 g x1]
    thura::stack 2.35 $gn
    thura::stack 2.35 $gp
    thura::stack 4.85 $gn
    thura::stack 4.85 $gp
    thura::hwire m3 $gn 0 $pitch 0.26
    thura::hwire m3 $gp 0 $pitch 0.26

    # join the data complement drains on Metal2 and the WBL gates on Metal1
    set xdn [thura::x xmdn1 a]
    set ydn [thura::contact_via xmdn1 a]
    set ydp [expr {[thura::edge xmdp a y0] - 0.2}]
    thura::rect m1 [expr {$xdn - 0.15}] [expr {$ydp - 0.105}] [expr {$xdn + 0.15}] [thura::y xmdp a]
    thura::via1 $xdn $ydp
    thura::vwire m2 $xdn [expr {$ydp - 0.15}] [expr {$ydn + 0.15}]
    thura::via1 $xdn $ymid
    thura::vwire m1 0.94 [expr {$gp - 0.1}] [expr {$gn + 0.1}]
    thura::hwire m1 $gn 0.84 [thura::edge xman1 g x1]
    thura::hwire m1 $ymid 0.84 $xdn

    # join the data input to its five gates
    thura::hwire m1 $gn [thura::edge xmdn1 g x0] [thura::edge xmdn2 g x1]
    thura::vwire m1 3.4 [expr {$gp - 0.1}] [expr {$gn + 0.1}]
    thura::rect m1 [expr {[thura::edge xmbn1 g x0] - 0.05}] [expr {$gn - 0.1}] 6.36 [expr {$gn + 0.1}]
    thura::rect m1 6.16 [expr {$gp - 0.1}] [expr {[thura::edge xmbp1 g x1] + 0.05}] [expr {$gp + 0.1}]
    thura::vwire m1 6.26 [expr {$gp - 0.1}] [expr {$gn + 0.1}]
    thura::hwire m1 $ymid 3.3 6.36
    thura::via1 6.26 $ymid
    thura::rect m2 6.16 $bottom 6.36 $ymid

    # label ports
    thura::port wbl m2 1.8 -0.1
    thura::port wblb m2 5.4 -0.1
    thura::port d m2 6.26 [expr {$bottom + 0.1}]
    thura::port wen m3 0.3 $gn
    thura::port wen_n m3 0.3 $gp
    set thura::line(wen) $gn
    set thura::line(wen_n) $gp
    thura::port vss m1 0.8 $vssrail
    thura::port vdd m1 0.8 $vddrail
}

# Draw the precharge with PMOS under a top VDD rail and the park NMOS over a bottom VSS rail
proc thura::precharge {} {
    variable pitch
    thura::open thura_precharge
    set top 0.0
    set bottom -4.15
    set vddrail -0.15
    set vssrail -4.0
    set yp -2.0
    set yn -2.8

    # cover the PMOS row and the VDD taps with NWell
    thura::rect nwell 0 -2.05 $pitch 0.3
    thura::supplies $top $bottom $vssrail $vddrail {5.0 6.0} {1.0 2.0 4.3 5.0}

    # place devices
    thura::put xmpre sg13_lv_pmos 0.6 0.26 b 3.345 $yp bottom
    thura::put xmkeep sg13_lv_pmos 0.15 2.0 a 3.855 $yp bottom
    thura::put xmpark sg13_lv_nmos 0.15 0.13 b 3.6 $yn top
    set gp [thura::y xmpre g]
    set gn [thura::y xmpark g]
    thura::gate_pad xmpark

    # tie sources to the rails
    thura::strap xmpre a $vddrail
    thura::strap xmkeep b $vddrail
    thura::strap xmpark a $vssrail

    # join the drains to RBL
    set ylow [thura::edge xmkeep a y0]
    thura::rect m1 [thura::edge xmpre b x0] $ylow [thura::edge xmkeep a x1] [thura::edge xmkeep a y1]
    thura::via1 3.6 [thura::y xmkeep a]
    thura::contact_via xmpark b
    thura::rect m2 3.5 $bottom 3.7 $top

    # run the gates out to the control lines
    thura::hwire m1 $gp 1.7 [thura::edge xmpre g x1]
    thura::stack 1.85 $gp
    thura::hwire m3 $gp 0 $pitch 0.26
    thura::hwire m1 $gn 2.35 [thura::edge xmpark g x1]
    thura::stack 2.5 $gn
    thura::hwire m3 $gn 0 $pitch 0.26

    # take the keeper gate down to the sense output
    thura::via1 4.6 $gp
    thura::rect m2 4.5 $bottom 4.7 $gp

    # label ports
    thura::port rbl m2 3.6 -0.1
    thura::port pre_n m3 0.3 $gp
    thura::port slp m3 0.3 $gn
    set thura::line(pre_n) $gp
    set thura::line(slp) $gn
    thura::port sns m2 4.6 [expr {$bottom + 0.1}]
    thura::port vdd m1 0.8 $vddrail
    thura::port vss m1 0.8 $vssrail
}

# Draw the read sense with the sense inverter and latch input over a middle VDD rail
# and the latch loop and output driver under it
proc thura::read_sense {} {
    variable pitch
    thura::open thura_read_sense
    set top 0.0
    set bottom -8.36
    set vssrail -0.15
    set vddrail -4.42
    set vssrail2 -8.21

    # cover both PMOS rows and the middle taps with NWell
    thura::rect nwell 0 -5.7 $pitch -2.55
    thura::supplies $top $bottom $vssrail $vddrail {5.0 6.0} {1.0 2.0 6.25 6.55}
    thura::hwire m1 $vssrail2 0 $pitch 0.3
    thura::tie 1.0 [expr {$vssrail2 - 0.08}] 2.0 [expr {$vssrail2 + 0.08}]
    thura::tie 4.0 [expr {$vssrail2 - 0.08}] 5.0 [expr {$vssrail2 + 0.08}]
    thura::via1 0.35 $vssrail2

    # place the sense inverter and latch input
    thura::chain sg13_lv_nmos 0.6 {xmin3 0.13 xmin2 0.13 xmin1 0.13} 0.9 -1.55 bottom
    thura::chain sg13_lv_nmos 0.15 {xmsn1 0.13 xmsn2 0.13} 3.03 -1.55 bottom
    thura::chain sg13_lv_pmos 0.45 {xmip1 0.26 xmip2 0.26} 0.47 -2.6 top
    thura::put xmsp sg13_lv_pmos 1.0 0.13 a 3.345 -2.6 top
    thura::put xmop sg13_lv_pmos 0.8 0.26 b 5.82 -2.6 top

    # place the latch loop and output driver
    thura::put xmkp2 sg13_lv_pmos 0.15 0.13 a 0.9 -5.64 bottom
    thura::put xmkp1 sg13_lv_pmos 0.15 0.5 a 2.0 -5.64 bottom
    thura::put xmfp sg13_lv_pmos 0.15 0.5 a 3.6 -5.64 bottom
    thura::chain sg13_lv_nmos 0.15 {xmkn3 0.13 xmkn2 0.13 xmkn1 0.13} 0.9 -7.04 top
    thura::chain sg13_lv_nmos 0.15 {xmfn1 0.13 xmfn2 0.13} 3.6 -7.04 top
    thura::put xmon sg13_lv_nmos 0.15 0.13 b 5.82 -7.04 top

    set gn1 [thura::y xmin3 g]
    set gp1 [thura::y xmip1 g]
    set gp2 [thura::y xmkp2 g]
    set gn2 [thura::y xmkn3 g]
    set ysns [expr {$gn1 - 0.45}]
    set ylenn [expr {$ysns - 0.45}]
    set ylen2 [expr {$gp2 - 0.4}]
    set yx [expr {$ylen2 - 0.45}]
    set ylenn2 [expr {$yx - 0.45}]
    foreach name {xmin3 xmin2 xmin1 xmsn1 xmsn2 xmip1 xmip2 xmsp xmkp2 xmkn3 xmkn2 xmkn1 xmfn1 xmfn2 xmon xmop} {
        thura::gate_pad $name
    }

    # tie sources to the rails
    thura::strap xmin1 b $vssrail
    thura::strap xmsn2 b $vssrail
    thura::strap xmip1 a $vddrail
    thura::strap xmsp a $vddrail
    thura::strap xmkp1 b $vddrail
    thura::strap xmfp b $vddrail
    thura::strap xmop a $vddrail
    thura::strap xmkn1 b $vssrail2
    thura::strap xmfn2 b $vssrail2
    thura::strap xmon a $vssrail2

    # cover the stack joints
    foreach {name key} {xmin3 b xmin2 b xmsn1 b xmip1 b xmkn3 b xmkn2 b xmfn1 b} {
        thura::pad $name $key
    }

    # join the sense inverter gates to RBL
    thura::hwire m1 $gn1 [thura::edge xmsn1 g x0] [thura::edge xmsn2 g x1]
    thura::via1 3.6 $gn1
    thura::via1 3.6 [thura::y xmsp g]
    thura::hwire m1 [thura::y xmsp g] 3.3 3.9
    thura::rect m2 3.5 [expr {[thura::y xmsp g] - 0.15}] 3.7 $top

    # join the inverter drains, the latch input gates and the keeper line from above on SNS
    set y [thura::contact_via xmsn1 a]
    thura::vwire m2 3.03 [expr {$ysns - 0.15}] [expr {$y + 0.15}]
    thura::via1 3.03 $ysns
    thura::vwire m1 [thura::x xmin1 g] $ysns $gn1
    thura::vwire m1 [thura::x xmip1 g] $gp1 $ysns
    thura::hwire m1 $ysns [expr {[thura::x xmip1 g] - 0.1}] 4.75
    thura::via1 4.6 $ysns
    thura::rect m1 [thura::edge xmsp b x0] -3.6 4.75 -3.39
    thura::via1 4.6 -3.495
    thura::rect m2 4.5 -3.645 4.7 $top

    # run the latch enables out to the control lines
    thura::hwire m1 $gn1 [thura::edge xmin3 g x0] [thura::edge xmin2 g x1]
    thura::stack 1.41 $gn1
    thura::hwire m3 $gn1 0 $pitch 0.26
    thura::vwire m1 [thura::x xmip2 g] $ylenn $gp1
    thura::hwire m1 $ylenn [expr {[thura::x xmip2 g] - 0.1}] 1.6
    thura::stack 1.45 $ylenn
    thura::hwire m3 $ylenn 0 $pitch 0.26
    thura::vwire m1 [thura::x xmkp2 g] $ylen2 $gp2 0.26
    thura::hwire m1 $ylen2 [expr {[thura::x xmkp2 g] - 0.1}] 1.6
    thura::stack 1.45 $ylen2
    thura::hwire m3 $ylen2 0 $pitch 0.26
    thura::vwire m1 [thura::x xmkn3 g] $gn2 $ylenn2 0.26
    thura::hwire m1 $ylenn2 [expr {[thura::x xmkn3 g] - 0.1}] 1.6
    thura::stack 1.45 $ylenn2
    thura::hwire m3 $ylenn2 0 $pitch 0.26

    # tie each latch enable line to its twin in the lower half
    # Both halves carry LEN and LEN_N on Metal3 from edge to edge, so that each gate has a short drop.
    thura::via2 2.1 $gn1
    thura::via2 2.1 $ylen2
    thura::vwire m2 2.1 [expr {$ylen2 - 0.15}] [expr {$gn1 + 0.15}]
    thura::via2 2.6 $ylenn
    thura::via2 2.6 $ylenn2
    thura::vwire m2 2.6 [expr {$ylenn2 - 0.15}] [expr {$ylenn + 0.15}]

    # join the latch input drains on X and take X down to the loop and the output driver gates
    set yxn [thura::contact_via xmin3 a]
    set yxp [thura::pad xmip2 b]
    thura::rect m1 [expr {[thura::x xmip2 b] - 0.1}] -3.9 [expr {[thura::x xmip2 b] + 0.1}] $yxp
    thura::hwire m1 -3.8 0.75 [expr {[thura::x xmip2 b] + 0.1}]
    thura::via1 0.9 -3.8
    set yk [thura::contact_via xmkp2 a]
    set ym [thura::contact_via xmkn3 a]
    thura::vwire m2 0.9 [expr {$ym - 0.15}] [expr {$yxn + 0.15}]
    thura::via2 0.9 $yx
    thura::hwire m3 $yx 0.75 4.8
    set xf [thura::x xmfp g]
    set xo [thura::x xmon g]
    thura::vwire m1 $xf [expr {$gn2 - 0.1}] [expr {$gp2 + 0.1}]
    thura::hwire m1 $gn2 [thura::edge xmfn1 g x0] [thura::edge xmfn2 g x1]
    thura::vwire m1 $xo [expr {$gn2 - 0.1}] [expr {$yx + 0.1}]
    thura::hwire m1 $yx [expr {$xf - 0.1}] [expr {$xo + 0.1}] 0.21

    # climb beside Q to the output PMOS gate in the upper row
    set yo [thura::y xmop g]
    thura::via1 5.2 $yx
    thura::vwire m2 5.2 [expr {$yx - 0.15}] [expr {$yo + 0.15}]
    thura::via1 5.2 $yo
    thura::hwire m1 $yo 5.05 [thura::edge xmop g x1]
    thura::stack 4.65 $yx

    # join the forward inverter drains on Y to the loop gates
    set yyp [thura::contact_via xmfp a]
    set yyn [thura::contact_via xmfn1 a]
    thura::vwire m2 3.6 [expr {$yyn - 0.15}] [expr {$yyp + 0.15}]
    thura::via1 3.6 $yx
    thura::hwire m1 $yx 2.4 3.6
    thura::vwire m1 2.4 [expr {$gn2 - 0.1}] [expr {$gp2 + 0.1}]
    thura::hwire m1 $gn2 [thura::edge xmkn2 g x0] [thura::edge xmkn1 g x1]

    # join the keeper stack across its two diffusions
    thura::rect m1 [thura::edge xmkp2 b x0] [thura::edge xmkp2 b y0] [thura::edge xmkp1 a x1] [thura::edge xmkp2 b y1]
    thura::pad xmkp2 b

    # take Q down to the bottom edge
    set yqp [thura::contact_via xmop b]
    thura::contact_via xmon b
    thura::vwire m2 5.82 $bottom [expr {$yqp + 0.15}]

    # label ports
    thura::port rbl m2 3.6 -0.1
    thura::port sns m2 4.6 -0.1
    thura::port len m3 0.3 $gn1
    thura::port len_n m3 0.3 $ylenn
    set thura::line(len) $gn1
    set thura::line(len_n) $ylenn
    thura::port q m2 5.82 [expr {$bottom + 0.1}]
    thura::port vss m1 0.8 $vssrail
    thura::port vdd m1 0.8 $vddrail
}

# Place the three blocks under the array in the current edit cell, top edge at y = 0
proc thura_periphery_draw {} {
    set parent [cellname list self]
    thura::write_driver
    thura::precharge
    thura::read_sense
    load $parent

    # stack the blocks so that neighbouring rails coincide, and record each control line's height
    set rows {thura_write_driver 0.0 {wen wen_n} thura_precharge -3.8 {pre_n slp} thura_read_sense -7.65 {len len_n}}
    foreach {cell y names} $rows {
        box values 0 $y 0 $y
        getcell $cell child 0 0 parent 0 $y
        foreach name $names {
            set thura::line($name) [expr {$thura::line($name) + $y}]
        }
    }
    set bottom -16.01

    # pass RBL through the write driver and D through the precharge and read sense
    thura::rect m2 3.5 -3.8 3.7 0.0
    thura::rect m2 6.16 $bottom 6.36 -4.1
    return $bottom
}

# Draw the periphery under the array and label its ports in the top cell
proc draw_periphery {} {
    puts "layout: drawing the periphery"
    set bottom [thura_periphery_draw]
    load thura_column
    foreach name {pre_n slp wen wen_n len len_n} {
        set y $thura::line($name)
        rect m3 0 [expr {$y - 0.1}] 1.0 [expr {$y + 0.1}]
        box values 0.8 $y 0.8 $y
        label $name n m3
    }
    foreach {name x} {d 6.26 q 5.82} {
        rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.3}]
        box values $x [expr {$bottom + 0.1}] $x [expr {$bottom + 0.1}]
        label $name n m2
    }
}

# Draw the whole column into thura_column
proc draw_column {} {
    draw_cell
    draw_array
    draw_periphery
    load thura_column
    select top cell
    puts "layout: thura_column bounding box [box values]"
}

# Write the column on its own, unless the core's script is drawing it
if {![info exists ::thura_assembly]} {
    draw_column
    gds write $gds
    puts "layout: wrote $gds"
    quit -noprompt
}
