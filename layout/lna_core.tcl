# Drawn core of euclna: lna_stage1 and lna_stage2, each with its own lna_bias
#
# The sizes below carry the schematics' device names. A new size or count in
# xschem/ needs the same change on exactly one line here.

# lna_stage1
set stage1(Q1) 20
set stage1(Q2) 20
set stage1(CB2) 5
set stage1(CB2_w) 12.9
set stage1(CV) 2
set stage1(CV_w) 25
set stage1(RT_l) 1.2
set stage1(RB2_l) 27.8
set stage1(rb_l) 12
set stage1(rr_l) 122.5

# lna_stage2
set stage2(CC_w) 18
set stage2(Q3) 38
set stage2(Q4) 19
set stage2(CB) 4
set stage2(CB_w) 12.9
set stage2(CD) 1
set stage2(CD_w) 36
set stage2(RD1_l) 1.2
set stage2(RD2_l) 27.8
set stage2(RQ_l) 1.3
set stage2(rb_l) 6
set stage2(rr_l) 119

# lna_bias, in both stages
set bias(QR) 2
set bias(CF_w) 12
set bias(CN_w) 8

# every rppd
set rppd_w 0.5

# Kit cell pitch. The npn13G2 rings abut, so the arrays share one salicided
# p+ grid that the vss frame ties at its edge.
set dx 6.3
set dy 6.71
set tile_gap 0.3

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]

# Drawing primitives

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc metal {k} {
    return metal$k
}

# One via level over a region, with the metal margins that its rules ask for
proc via {k x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    switch $k {
        5 {
            rect metal5 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
            set grow [expr {max(0.32, (1.7 - min($x2 - $x1, $y2 - $y1)) / 2)}]
            rect metal6 [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
        6 {
            rect metal6 $x1 $y1 $x2 $y2
            rect metal7 $x1 $y1 $x2 $y2
        }
        default {
            rect [metal $k] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
            rect [metal [expr {$k + 1}]] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        }
    }
    rect via$k $x1 $y1 $x2 $y2
}

proc stack {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k < $hi} {incr k} {
        via $k $x1 $y1 $x2 $y2
    }
}

proc span {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc label_on {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Ring of substrate contacts outside a rectangle
proc ptap_ring {x1 y1 x2 y2 width} {
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer a b c d
    foreach {p q r s} [list $a $b $c $y1  $a $y2 $c $d  $a $b $x1 $d  $x2 $b $c $d] {
        rect psubdiff $p $q $r $s
        rect metal1 [expr {$p + 0.05}] [expr {$q + 0.05}] [expr {$r - 0.05}] [expr {$s - 0.05}]
    }
    foreach {p q r s} [list $a $b $c $y1  $a $y2 $c $d] {
        rect psc [expr {$p + 0.1}] [expr {$q + 0.1}] [expr {$r - 0.1}] [expr {$s - 0.1}]
    }
    foreach {p q r s} [list $a $y1 $x1 $y2  $x2 $y1 $c $y2] {
        rect psc [expr {$p + 0.1}] [expr {$q + 0.2}] [expr {$r - 0.1}] [expr {$s - 0.2}]
    }
}

# Kit devices

proc place {cellname x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cellname $orient child 0 0
}

# Lower left corner of the cell's bounding box at (x, y)
proc place_corner {cellname x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cellname $orient
}

# Magic's resistor along x with its lower left corner at (x, y); returns the x of its heads
proc rppd_bar {length x y} {
    global rppd_w owner
    set cellname [magic::gencell_makecell sg13g2::rppd w $rppd_w l $length bar 0 guard 0 owner $owner]
    place_corner $cellname $x $y 90
    return [list [expr {$x + 0.19}] [expr {$x + $length + 0.67}]]
}

# The same along y; returns the y of its heads
proc rppd_post {length x y} {
    global rppd_w owner
    set cellname [magic::gencell_makecell sg13g2::rppd w $rppd_w l $length bar 0 guard 0 owner $owner]
    place_corner $cellname $x $y
    return [list [expr {$y + 0.19}] [expr {$y + $length + 0.67}]]
}

# Square cmim with the corner of its Metal5 at (x, y). Metal5 reaches 0.6 um past the MIM.
proc cmim {side x y} {
    global owner
    set cellname [magic::gencell_makecell sg13g2::cap_cmim w $side l $side wmax 0 lmax 0 owner $owner]
    place_corner $cellname $x $y
}

# Device pieces

# Emitter of a lower device or a reference device, stacked up to TopMetal2
proc emitter_stack {x y} {
    stack 2 5 [expr {$x - 0.8}] [expr {$y - 0.6}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    via 5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect metal6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    via 6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# Collector of an upper device, stacked up to its TopMetal1 finger. The stack
# stands 1.1 um clear of the emitter pad to keep collector and emitter apart.
# s is -1 in a tile drawn upside down.
proc collector_stack {x y s} {
    rect metal1 [expr {$x - 0.975}] [expr {$y + $s * 1.02}] [expr {$x + 0.975}] [expr {$y + $s * 2.45}]
    stack 1 5 [expr {$x - 0.85}] [expr {$y + $s * 1.95}] [expr {$x + 0.85}] [expr {$y + $s * 2.4}]
    via 5 [expr {$x - 0.5}] [expr {$y + $s * 1.7}] [expr {$x + 0.5}] [expr {$y + $s * 2.4}]
}

# Via stack from Metal2 to TopMetal1 on a small square around (x, y)
proc post {x y {lo 2} {hi 6}} {
    stack $lo $hi [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Cascode array
#
# One tile per bypass cap, stacked in y. A tile holds the lower devices in
# `rows` rows and the upper devices in one row above them. The reference
# devices take the first lower row, left of column 0. Returns the places that
# the stage connects to.
proc cascode {nlow nup ntile nref bypass_w} {
    global dx dy tile_gap
    set ncol [expr {($nup + $ntile - 1) / $ntile}]
    set rows [expr {($nlow + $ncol * $ntile - 1) / ($ncol * $ntile)}]
    # Tiles sit far enough apart for the bypass caps' TopMetal1 plates to keep 1.64 um (TM1.b)
    set pitch [expr {max(($rows + 1) * $dy + $tile_gap, $bypass_w + 1.3)}]
    set xr [expr {($ncol - 1) * $dx + 3.15}]
    set xl [expr {-$nref * $dx - 3.15}]
    set ytop [expr {($ntile - 1) * $pitch + $rows * $dy + 3.58}]
    set spine_e -4.4
    set spine_c [expr {$xr + 6.3}]
    set lower_rails {}
    set upper_rails {}
    set buses {}
    set centres {}
    set e_fingers {}
    set c_fingers {}

    for {set t 0} {$t < $ntile} {incr t} {
        set nu [expr {$nup / $ntile + ($t < $nup % $ntile)}]
        set nl [expr {$nlow / $ntile + ($t < $nlow % $ntile)}]
        # Every second tile is drawn upside down, so that neighbouring tiles
        # meet collector row to collector row and emitter row to emitter row.
        set bottom [expr {$t * $pitch - 3.13}]
        if {$t % 2 == 0} {
            set s 1
            set orient 0
            set y0 [expr {$bottom + 3.13}]
        } else {
            set s -1
            set orient v
            set y0 [expr {$bottom + 3.58 + $rows * $dy}]
        }
        set yl [expr {$y0 + $s * ($rows - 1) * $dy}]
        set yu [expr {$y0 + $s * $rows * $dy}]
        lappend centres [expr {$bottom + ($rows + 1) * $dy / 2.0}]
        array unset low
        array unset up

        # lower devices, column by column
        for {set k 0} {$k < $nl} {incr k} {
            set c [expr {$k / $rows}]
            set r [expr {$k % $rows}]
            set low($c,$r) 1
            set x [expr {$c * $dx}]
            set y [expr {$y0 + $s * $r * $dy}]
            place npn13G2 $x $y $orient
            emitter_stack $x $y
            if {$r == $rows - 1} {
                rect metal1 [expr {$x - 0.975}] [expr {$y + $s * 1.02}] [expr {$x + 0.975}] [expr {$y + $s * 1.5}]
                via 1 [expr {$x - 0.8}] [expr {$y + $s * 1.1}] [expr {$x + 0.8}] [expr {$y + $s * 1.4}]
            } else {
                # collector of a lower row out to the side, up to the cascode bus
                rect metal1 [expr {$x - 0.975}] [expr {$y + $s * 1.02}] [expr {$x + 2.45}] [expr {$y + $s * 1.5}]
                stack 1 3 [expr {$x + 1.95}] [expr {$y + $s * 1.1}] [expr {$x + 2.35}] [expr {$y + $s * 1.4}]
                rect metal3 [expr {$x + 1.9}] [expr {$y + $s * 1.05}] [expr {$x + 2.4}] [expr {$yl + $s * 3.25}]
            }
        }

        # upper devices
        for {set c 0} {$c < $nu} {incr c} {
            set up($c) 1
            set x [expr {$c * $dx}]
            place npn13G2 $x $yu $orient
            collector_stack $x $yu $s
        }

        # cascode node: a strap in each column and a bus over the tile
        for {set c 0} {$c < $ncol} {incr c} {
            if {![info exists low($c,[expr {$rows - 1}])] && ![info exists up($c)]} {
                continue
            }
            set x [expr {$c * $dx}]
            set ya [expr {[info exists low($c,[expr {$rows - 1}])] ? $yl + $s * 1.05 : $yl + $s * 2.75}]
            set yb [expr {[info exists up($c)] ? $yu + $s * 0.785 : $yl + $s * 3.25}]
            rect metal2 [expr {$x - 0.925}] $ya [expr {$x + 0.925}] $yb
            via 2 [expr {$x - 0.8}] [expr {$yl + $s * 2.8}] [expr {$x + 0.8}] [expr {$yl + $s * 3.2}]
        }
        rect metal3 -0.925 [expr {$yl + $s * 2.75}] [expr {$xr + 1.7}] [expr {$yl + $s * 3.25}]
        lappend buses [expr {$yl + $s * 3.0}]

        # lower base rails, out to the left
        for {set r 0} {$r < $rows} {incr r} {
            set last -1
            for {set c 0} {$c < $ncol} {incr c} {
                if {[info exists low($c,$r)]} { set last $c }
            }
            if {$last < 0} { continue }
            set y [expr {$y0 + $s * $r * $dy}]
            rect metal1 -2.9 [expr {$y - $s * 1.75}] [expr {$last * $dx + 0.925}] [expr {$y - $s * 1.01}]
            via 1 -2.85 [expr {$y - $s * 1.63}] -2.45 [expr {$y - $s * 1.13}]
            lappend lower_rails [expr {$y - $s * 1.38}]
        }

        # upper base rail, out to the right
        rect metal1 -0.925 [expr {$yu - $s * 1.75}] [expr {$xr - 0.25}] [expr {$yu - $s * 1.01}]
        via 1 [expr {$xr - 0.7}] [expr {$yu - $s * 1.63}] [expr {$xr - 0.3}] [expr {$yu - $s * 1.13}]
        rect metal2 [expr {$xr - 0.75}] [expr {$yu - $s * 1.68}] [expr {$xr + 1.0}] [expr {$yu - $s * 1.08}]
        lappend upper_rails [expr {$yu - $s * 1.38}]

        # emitter finger on TopMetal2 over the lower rows, collector finger on TopMetal1 over the upper row
        set x_finger [expr {$t == 0 ? -$nref * $dx - 1.2 : $spine_e}]
        rect metal7 $x_finger [expr {$y0 - $s * 1.6}] [expr {$xr - 1.0}] [expr {$yl + $s * 1.6}]
        rect metal6 -1.1 [expr {$yu + $s * 1.0}] $spine_c [expr {$yu + $s * 2.8}]
        lappend e_fingers [expr {$y0 - $s * 1.6}] [expr {$yl + $s * 1.6}]
        lappend c_fingers [expr {$yu + $s * 1.0}] [expr {$yu + $s * 2.8}]
    }

    # reference devices beside the first lower row, the same way up
    if {$nref > 0} {
        for {set k 1} {$k <= $nref} {incr k} {
            set x [expr {-$k * $dx}]
            place npn13G2 $x 0
            emitter_stack $x 0
        }
        set x0 [expr {-$nref * $dx}]
        rect metal1 [expr {$xl + 0.25}] -1.75 [expr {-$dx + 0.925}] -1.01
        via 1 [expr {$xl + 0.3}] -1.63 [expr {$xl + 0.7}] -1.13
        rect metal1 [expr {$x0 - 0.975}] 1.02 [expr {-$dx + 0.975}] 1.5
        via 1 [expr {$x0 - 0.9}] 1.1 [expr {$x0 - 0.5}] 1.4
    }

    # spines: emitter (TopMetal2) and lower bases (Metal2 and Metal3) on the
    # left; upper bases (Metal2), cascode node (Metal3) and collectors
    # (TopMetal1) on the right. The emitter spine stays clear of the collector
    # fingers, because collector to emitter coupling feeds the output back
    # through the common-base device.
    lassign [span $e_fingers] ya yb
    rect metal7 $spine_e $ya [expr {$spine_e + 3.0}] $yb
    foreach y $lower_rails {
        rect metal2 -5.1 [expr {$y - 0.3}] -2.4 [expr {$y + 0.3}]
    }
    lassign [span $lower_rails] ya yb
    rect metal2 -5.1 [expr {$ya - 0.3}] -3.5 [expr {$yb + 0.3}]
    via 2 -5.0 $ya -3.6 $yb
    lassign [span [concat $upper_rails $centres]] ya yb
    rect metal2 [expr {$xr + 0.4}] [expr {$ya - 0.3}] [expr {$xr + 1.0}] [expr {$yb + 0.3}]
    lassign [span $buses] ya yb
    rect metal3 [expr {$xr + 1.2}] [expr {$ya - 0.25}] [expr {$xr + 1.7}] [expr {$yb + 0.25}]
    lassign [span $c_fingers] ya yb
    rect metal6 [expr {$xr + 2.8}] $ya $spine_c [expr {$ytop + 4.5}]

    # vss frame, tied down to Metal5 along its bottom and top
    # The frame keeps clear of the rings, because Activ merged with an npn13G2
    # ring needs 0.2 um of pSD around it (npnG2.c).
    set ring [list [expr {$xl - 0.22}] -3.35 [expr {$xr + 0.22}] [expr {$ytop + 0.22}]]
    lassign $ring fx1 fy1 fx2 fy2
    ptap_ring $fx1 $fy1 $fx2 $fy2 0.8
    foreach {a b} [list [expr {$fx1 - 0.65}] -5.6 -3.0 [expr {$fx2 + 0.65}]] {
        stack 1 5 $a [expr {$fy1 - 0.65}] $b [expr {$fy1 - 0.15}]
        stack 1 5 $a [expr {$fy2 + 0.15}] $b [expr {$fy2 + 0.65}]
    }

    return [dict create xl $xl xr $xr ytop $ytop pitch $pitch rows $rows ncol $ncol \
        lower_rails $lower_rails upper_rails $upper_rails centres $centres \
        spine_e $spine_e spine_c $spine_c frame $ring]
}

# Stage cell
#
# p holds the counts and sizes under generic keys (lower, upper, bypass,
# bypass_w, decap, decap_w, top_l, bottom_l, rb_l, rr_l, and for stage 2
# cc_w and rq_l) and the port names (base, emitter, collector, reference).
proc stage {cellname p} {
    global bias dx dy owner
    load $cellname
    # Each stage gets resistor and cap cells of its own: a cell that both
    # stages shared came out of Magic's second GDS write without its pSD.
    set owner $cellname
    box values 0 0 0 0
    set g [cascode [dict get $p lower] [dict get $p upper] [dict get $p bypass] $bias(QR) [dict get $p bypass_w]]
    dict with g {}
    set y_rb -6.5
    set y_rr -8.0
    set y_iref -10.0

    # Rb and Rr side by side, both along x; Rb ends under the lower base spine
    set rb_l [dict get $p rb_l]
    set rr_l [dict get $p rr_l]
    set x_res [expr {-4.3 - $rb_l - 0.67}]
    lassign [rppd_bar $rb_l $x_res $y_rb] rb_ref rb_base
    lassign [rppd_bar $rr_l $x_res $y_rr] rr_nb rr_ref
    set yb [expr {$y_rb + 0.25}]
    set yr [expr {$y_rr + 0.25}]
    rect metal2 -5.1 [expr {$yb - 0.3}] -3.5 [lindex $lower_rails 0]

    # nb: reference bases to Rr
    rect metal2 [expr {$xl - 1.9}] -1.68 [expr {$xl + 0.75}] -1.08
    via 2 [expr {$xl - 1.85}] -1.63 [expr {$xl - 1.45}] -1.13
    rect metal3 [expr {$xl - 1.9}] [expr {$yr - 0.3}] [expr {$xl - 1.4}] -1.08
    via 2 [expr {$xl - 1.85}] [expr {$yr - 0.2}] [expr {$xl - 1.45}] [expr {$yr + 0.2}]
    rect metal2 [expr {min($xl - 1.9, $rr_nb - 0.3)}] [expr {$yr - 0.25}] [expr {max($xl - 1.4, $rr_nb + 0.3)}] [expr {$yr + 0.25}]

    # iref: reference collectors to Rb, Rr, CF and the pin
    set x_ref [expr {$xl - 3.6}]
    rect metal2 $x_ref 1.05 [expr {-$bias(QR) * $dx - 0.45}] 1.45
    rect metal2 $x_ref [expr {$y_iref - 0.3}] [expr {$x_ref + 0.5}] 1.45
    rect metal2 [expr {min($x_ref, $rb_ref - 0.3)}] [expr {$yb - 0.25}] [expr {max($x_ref + 0.5, $rb_ref + 0.3)}] [expr {$yb + 0.25}]
    rect metal2 [expr {$rr_ref - 0.3}] [expr {$y_iref - 0.3}] [expr {$rr_ref + 0.3}] [expr {$yr + 0.25}]
    via 2 [expr {$x_ref + 0.05}] [expr {$y_iref - 0.25}] [expr {$x_ref + 0.45}] [expr {$y_iref + 0.25}]
    via 2 [expr {$rr_ref - 0.2}] [expr {$y_iref - 0.25}] [expr {$rr_ref + 0.2}] [expr {$y_iref + 0.25}]
    rect metal3 $x_ref [expr {$y_iref - 0.35}] [expr {$rr_ref + 0.3}] [expr {$y_iref + 0.35}]
    label_on [dict get $p reference] metal3 $x_ref [expr {$y_iref - 0.35}] [expr {$x_ref + 2.0}] [expr {$y_iref + 0.35}]

    # CF (iref to vss) and CN (nb to the emitter) left of the frame
    set x_bc [expr {$x_ref - 1.0}]
    set cf [expr {$bias(CF_w) + 1.2}]
    set cn [expr {$bias(CN_w) + 1.2}]
    set fy1 [lindex $frame 1]
    set y_cf [expr {$fy1 - 0.8}]
    set y_cn [expr {$y_cf + $cf + 1.0}]
    cmim $bias(CF_w) [expr {$x_bc - $cf}] $y_cf
    cmim $bias(CN_w) [expr {$x_bc - $cn}] $y_cn
    set y [expr {$y_cf + $cf / 2.0}]
    rect metal2 $x_ref 1.05 [expr {$x_ref + 0.5}] [expr {$y + 0.36}]
    post [expr {$x_ref + 0.25}] $y
    rect metal6 [expr {$x_bc - 2.0}] [expr {$y - 0.85}] [expr {$x_ref + 1.1}] [expr {$y + 0.85}]
    rect metal5 [expr {$x_bc - 1.0}] [expr {$fy1 - 0.7}] [expr {[lindex $frame 0] - 0.6}] [expr {$fy1 - 0.1}]
    set y [expr {$y_cn + 2.0}]
    rect metal3 [expr {$xl - 1.9}] -1.68 [expr {$xl - 1.4}] [expr {$y + 0.36}]
    post [expr {$xl - 1.65}] $y 3 6
    rect metal6 [expr {$x_bc - 2.0}] [expr {$y - 0.85}] [expr {$xl - 0.8}] [expr {$y + 0.85}]
    set y [expr {$y_cn + $cn - 2.2}]
    rect metal5 [expr {$x_bc - 1.0}] [expr {$y - 0.5}] [expr {$xl + 1.36}] [expr {$y + 0.5}]
    via 5 [expr {$xl + 0.69}] [expr {$y - 0.31}] [expr {$xl + 1.31}] [expr {$y + 0.31}]
    via 6 [expr {$xl + 0.05}] [expr {$y - 0.95}] [expr {$xl + 1.95}] [expr {$y + 0.95}]
    rect metal7 [expr {$xl + 0.05}] [expr {$y - 1.0}] $spine_e [expr {$y + 1.0}]

    # bypass caps, one beside each tile, each fed from the upper base spine
    set bw [dict get $p bypass_w]
    set x_cb [expr {$xr + 9.8}]
    set cb [expr {$bw + 1.2}]
    foreach y $centres {
        cmim $bw $x_cb [expr {$y - $cb / 2.0}]
        rect metal2 [expr {$xr + 0.4}] [expr {$y - 0.3}] [expr {$xr + 9.16}] [expr {$y + 0.3}]
        post [expr {$xr + 8.81}] $y
        rect metal6 [expr {$xr + 7.96}] [expr {$y - 0.85}] [expr {$x_cb + 2.0}] [expr {$y + 0.85}]
    }
    rect metal5 $x_cb [expr {[lindex $centres 0] - $cb / 2.0}] [expr {$x_cb + $cb}] [expr {[lindex $centres end] + $cb / 2.0}]
    set fy2 [lindex $frame 3]
    rect metal5 [expr {[lindex $frame 2] + 0.6}] [expr {$fy1 - 0.7}] [expr {$x_cb + 1.0}] [expr {$fy1 - 0.1}]
    rect metal5 [expr {[lindex $frame 2] + 0.6}] [expr {$fy2 + 0.1}] [expr {$x_cb + 2.0}] [expr {$fy2 + 0.7}]
    rect metal5 $x_cb [lindex $centres end] [expr {$x_cb + 2.0}] [expr {$fy2 + 0.7}]

    # divider: the top resistor from vcc at the bottom, the bottom resistor above it to vss
    set top_l [dict get $p top_l]
    set bottom_l [dict get $p bottom_l]
    set x_div [expr {$x_cb + $cb + 1.5}]
    lassign [rppd_post $top_l $x_div $fy1] top_vcc top_base
    lassign [rppd_post $bottom_l $x_div [expr {$fy1 + $top_l + 1.86}]] bottom_base bottom_vss
    set xd [expr {$x_div + 0.25}]
    set y_link [expr {($top_base + $bottom_base) / 2.0}]
    rect metal2 [expr {$xd - 0.3}] [expr {$top_base - 0.2}] [expr {$xd + 0.3}] [expr {$bottom_base + 0.2}]
    rect metal2 [expr {$xr + 0.4}] [expr {$y_link - 0.3}] [expr {$xd + 0.3}] [expr {$y_link + 0.3}]
    rect metal2 [expr {$xr + 0.4}] [expr {$y_link - 0.3}] [expr {$xr + 1.0}] [lindex $upper_rails 0]
    post $xd $bottom_vss 2 5
    rect metal5 [expr {$x_cb + $cb - 1.0}] [expr {$bottom_vss - 0.36}] [expr {$xd + 0.36}] [expr {$bottom_vss + 0.36}]
    post $xd $top_vcc

    # supply decoupling right of the divider, side by side
    set dw [dict get $p decap_w]
    set x_cv [expr {$x_div + 2.5}]
    set x $x_cv
    for {set k 0} {$k < [dict get $p decap]} {incr k} {
        cmim $dw $x [expr {$fy1 - 0.8}]
        set x [expr {$x + $dw + 1.2}]
    }
    set x_end $x
    rect metal6 [expr {$xd - 0.85}] [expr {$top_vcc - 0.85}] [expr {$x_cv + 2.5}] [expr {$top_vcc + 0.85}]
    rect metal6 [expr {$x_cv + 0.8}] $fy1 [expr {$x_end - 0.8}] [expr {$fy1 + $dw - 0.4}]
    rect metal5 [expr {$x_cb + $cb - 1.0}] 10.0 [expr {$x_cv + 1.0}] 12.0
    label_on vcc metal6 [expr {$x_cv + 1.0}] [expr {$fy1 + 1.0}] [expr {$x_cv + 4.0}] [expr {$fy1 + 4.0}]

    # stage 2: de-Q resistor from the collector spine to vcc, along the top
    if {[dict exists $p rq_l]} {
        set y_q [expr {[lindex $frame 3] + 1.5}]
        set yq [expr {$y_q + 0.25}]
        lassign [rppd_bar [dict get $p rq_l] [expr {$xr + 3.0}] $y_q] rq_c rq_vcc
        post $rq_c $yq
        set x_v [expr {$xr + 8.8}]
        rect metal2 [expr {$rq_vcc - 0.3}] [expr {$yq - 0.25}] [expr {$x_v + 0.36}] [expr {$yq + 0.25}]
        post $x_v $yq
        rect metal6 [expr {$x_v - 0.85}] [expr {$yq - 0.85}] [expr {$x_cv + 5.0}] [expr {$yq + 0.85}]
        rect metal6 [expr {$x_cv + 2.0}] [expr {$fy1 + $dw - 2.0}] [expr {$x_cv + 5.0}] [expr {$yq + 0.85}]
    }

    # stage 2: coupling cap from in2 to the lower bases, above CN
    if {[dict exists $p cc_w]} {
        set cc [expr {[dict get $p cc_w] + 1.2}]
        set y_cc [expr {$y_cn + $cn + 1.0}]
        cmim [dict get $p cc_w] [expr {$x_bc - $cc}] $y_cc
        set y [expr {$y_cc + $cc / 2.0}]
        rect metal2 [expr {$x_bc + 0.24}] [expr {$y - 0.3}] -3.5 [expr {$y + 0.3}]
        post [expr {$x_bc + 0.6}] $y 2 5
        rect metal5 [expr {$x_bc - 1.0}] [expr {$y - 0.36}] [expr {$x_bc + 0.96}] [expr {$y + 0.36}]
        label_on in2 metal6 [expr {$x_bc - $cc + 1.0}] [expr {$y - 1.5}] [expr {$x_bc - 1.0}] [expr {$y + 1.5}]
    }

    # ports on the spines and the vss frame
    set mid [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
    label_on [dict get $p emitter] metal7 $spine_e [expr {$mid - 1.5}] [expr {$spine_e + 3.0}] [expr {$mid + 1.5}]
    label_on [dict get $p collector] metal6 [expr {$xr + 2.8}] [expr {$ytop + 1.5}] $spine_c [expr {$ytop + 4.5}]
    label_on vss metal5 [expr {[lindex $frame 2] + 0.6}] [expr {$fy1 - 0.7}] [expr {[lindex $frame 2] + 3.0}] [expr {$fy1 - 0.1}]
    if {[dict get $p base] ne ""} {
        label_on [dict get $p base] metal2 -5.1 [lindex $lower_rails 0] -3.5 [expr {[lindex $lower_rails 0] + 2.0}]
    }
    return [dict create xl $xl xr $xr x_bc $x_bc x_cv $x_cv frame $frame ytop $ytop spine_c $spine_c]
}

# Cells
#
# Magic's own npn generator gives GDS that the kit's deck refuses, so every
# npn13G2 is the kit's cell, read with its layers kept.

proc build {} {
    global env out stage1 stage2
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

    stage lna_stage1 [dict create lower $stage1(Q1) upper $stage1(Q2) \
        bypass $stage1(CB2) bypass_w $stage1(CB2_w) decap $stage1(CV) decap_w $stage1(CV_w) \
        top_l $stage1(RT_l) bottom_l $stage1(RB2_l) rb_l $stage1(rb_l) rr_l $stage1(rr_l) \
        base b1 emitter e1 collector c1 reference ib1]
    stage lna_stage2 [dict create cc_w $stage2(CC_w) lower $stage2(Q3) upper $stage2(Q4) \
        bypass $stage2(CB) bypass_w $stage2(CB_w) decap $stage2(CD) decap_w $stage2(CD_w) \
        top_l $stage2(RD1_l) bottom_l $stage2(RD2_l) rq_l $stage2(RQ_l) rb_l $stage2(rb_l) rr_l $stage2(rr_l) \
        base "" emitter e2 collector c2 reference ib2]

    # both stages side by side, for the picture only
    load lna_core
    place_corner lna_stage1 0 0
    set right [lindex [box values] 2]
    place_corner lna_stage2 [expr {$right + 20.0}] 0

    file mkdir $out
    foreach cellname {lna_stage1 lna_stage2 lna_core} {
        load $cellname
        select top cell
        gds write [file join $out $cellname.gds]
    }
}

if {[catch build problem]} {
    puts "lna_core.tcl: $problem"
    exit 1
}
quit -noprompt
