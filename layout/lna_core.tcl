# Drawn core of euclna: lna_stage1 and lna_stage2, each with its own lna_bias
#
# The sizes below carry the schematics' device names. A new size or count in
# xschem/ needs the same change on exactly one line here. The columns of the
# lower block are a floorplan choice of this script alone.

# lna_stage1
set stage1(Q1) 20
set stage1(Q1_columns) 5
set stage1(Q2) 20
set stage1(CB2) 8
set stage1(CB2_w) 10
set stage1(CV) 2
set stage1(CV_w) 25
set stage1(CS_w) 52
set stage1(RS_w) 2
set stage1(RS_l) 2.2
set stage1(RT_w) 0.5
set stage1(RT_l) 1.2
set stage1(RB2_w) 0.5
set stage1(RB2_l) 27.8
set stage1(RDQ_model) rsil
set stage1(RDQ_w) 1
set stage1(RDQ_l) 55.9
set stage1(rb_l) 12
set stage1(rr_l) 122.5

# lna_stage2
set stage2(CC_w) 18
set stage2(Q3) 38
set stage2(Q3_columns) 6
set stage2(Q4) 19
set stage2(CB) 8
set stage2(CB_w) 9.1
set stage2(CD) 1
set stage2(CD_w) 36
set stage2(CS_w) 52
set stage2(RS_w) 2
set stage2(RS_l) 2.2
set stage2(RD1_w) 0.5
set stage2(RD1_l) 1.2
set stage2(RD2_w) 0.5
set stage2(RD2_l) 27.8
set stage2(RQ_model) rppd
set stage2(RQ_w) 0.5
set stage2(RQ_l) 2.65
set stage2(rb_l) 6
set stage2(rr_l) 119

# lna_bias, in both stages
set bias(QR) 2
set bias(QD) 1
set bias(CF_w) 12
set bias(CN_w) 8
set bias(RB_w) 0.5
set bias(RR_w) 0.5

# Kit cell pitch. The npn13G2 rings abut, so each array shares one salicided
# p+ grid. An upright row followed by an upside-down row abuts at 7.16 um, the
# other way round at 6.26 um.
set dx 6.3
set dy 6.71
set pitch_up_down 7.16
set pitch_down_up 6.26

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

# Centres of posts and of the wires that meet them sit on a 0.01 um grid, so
# that the metal grown around them lands on the 0.005 um grid without jogs.
proc snap {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc stack {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k < $hi} {incr k} {
        via $k $x1 $y1 $x2 $y2
    }
}

# Via stack on a small square around (x, y), by default from Metal2 to TopMetal1
proc post {x y {lo 2} {hi 6}} {
    set x [snap $x]
    set y [snap $y]
    stack $lo $hi [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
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

# Via stack from Metal1 to Metal5 along a horizontal strip, broken where lower
# metal has to cross it
proc strip_stack {x1 x2 y1 y2 gaps} {
    set pieces [list $x1]
    foreach {a b} $gaps {
        lappend pieces [expr {$a - 0.35}] [expr {$b + 0.35}]
    }
    lappend pieces $x2
    foreach {a b} $pieces {
        if {$b - $a > 1.0} {
            stack 1 5 $a $y1 $b $y2
        }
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

# Poly resistor from Magic's generator. Its heads lie 0.19 um (rppd) or
# 0.15 um (rsil) inside the cell at each end.
proc resistor {kind w l} {
    global owner
    return [magic::gencell_makecell sg13g2::$kind w $w l $l bar 0 guard 0 owner $owner]
}

proc head_offsets {kind l} {
    if {$kind eq "rsil"} {
        return [list 0.15 [expr {$l + 0.55}]]
    }
    return [list 0.19 [expr {$l + 0.67}]]
}

# Resistor along x with its lower left corner at (x, y); returns the x of its
# heads and the y of its axis
proc bar {kind w l x y} {
    place_corner [resistor $kind $w $l] $x $y 90
    lassign [head_offsets $kind $l] a b
    return [list [snap [expr {$x + $a}]] [snap [expr {$x + $b}]] [snap [expr {$y + $w / 2.0}]]]
}

# The same along y; returns the y of its heads and the x of its axis
proc column {kind w l x y} {
    place_corner [resistor $kind $w $l] $x $y
    lassign [head_offsets $kind $l] a b
    return [list [snap [expr {$y + $a}]] [snap [expr {$y + $b}]] [snap [expr {$x + $w / 2.0}]]]
}

# Square cmim with the corner of its Metal5 at (x, y). Metal5 reaches 0.6 um
# past the MIM and the TopMetal1 plate stops 0.2 um inside it.
proc cmim {side x y} {
    global owner
    set cellname [magic::gencell_makecell sg13g2::cap_cmim w $side l $side wmax 0 lmax 0 owner $owner]
    place_corner $cellname $x $y
}

# Emitter of a lower or reference device, stacked straight up to TopMetal2
proc emitter_stack {x y} {
    stack 2 5 [expr {$x - 0.8}] [expr {$y - 0.6}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    via 5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect metal6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    via 6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# Metal5 up to the TopMetal2 vss bar
proc bar_tap {x y} {
    via 5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect metal6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    via 6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

proc nearest {value candidates} {
    set best {}
    foreach c $candidates {
        if {$best eq {} || abs($c - $value) < abs($best - $value)} {
            set best $c
        }
    }
    return $best
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Cascode array
#
# The lower devices fill a block of `ncol` columns under a TopMetal2 emitter
# plate. Cells left over from full rows sit right of the block in its middle
# rows, and the reference devices sit left of it, the same way up, with the
# start-up diode above them. The upper devices take two rows above and two
# below the block, drawn in pairs that face each other with their collectors,
# so each collector band lies a row away from the emitter plate. The cascode
# node rises from the lower rows and reaches the upper rows on Metal3 straps
# between the columns.
proc cascode {nlow ncol nup nref ndiode} {
    global dx dy pitch_up_down pitch_down_up
    set nrow [expr {$nlow / $ncol}]
    set nbump [expr {$nlow % $ncol}]
    set rest [expr {$nup - 2 * $ncol}]
    set ref0 [expr {($nrow - $nref) / 2}]
    if {$nrow < 2 || $nbump > $nrow || $ref0 + $nref + $ndiode > $nrow || $rest < 2 || $rest > 2 * $ncol} {
        error "cascode: $nlow lower cells in $ncol columns with $nup upper cells do not fit the floorplan"
    }
    set na2 [expr {($rest + 1) / 2}]
    set nb2 [expr {$rest / 2}]
    set bump0 [expr {($nrow - $nbump) / 2}]

    set ya1 [expr {$nrow * $dy}]
    set ya2 [expr {$ya1 + $pitch_up_down}]
    set yb1 [expr {-$pitch_down_up}]
    set yb2 [expr {$yb1 - $pitch_up_down}]
    set xlast [expr {($ncol - 1) * $dx}]
    set xa1 [expr {($nref > 0 ? -$dx : 0) - 3.15}]
    set xa2 [expr {($nbump > 0 ? $ncol * $dx : $xlast) + 3.15}]
    set x_spine -4.45

    set gaps {}
    for {set c 0} {$c < $ncol - 1} {incr c} {
        lappend gaps [expr {($c + 0.5) * $dx}]
    }
    set inner_gaps $gaps
    if {$nbump > 0} {
        lappend gaps [expr {($ncol - 0.5) * $dx}]
    }
    set emitters {}
    set mid_paths {}

    # lower block
    for {set r 0} {$r < $nrow} {incr r} {
        set y [expr {$r * $dy}]
        set cols $ncol
        if {$r >= $bump0 && $r < $bump0 + $nbump} {
            set cols [expr {$ncol + 1}]
        }
        set xend [expr {($cols - 1) * $dx}]
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$c * $dx}]
            place npn13G2 $x $y
            emitter_stack $x $y
            lappend emitters [list $x $y]
            # cascode node path: along the collector rail to a strap, up or down it to the nearest upper row
            set g [nearest $x $gaps]
            lappend mid_paths [expr {abs($g - $x) + min(abs($yb1 - $y - 1.13), abs($ya1 - $y - 1.13))}]
        }
        # base rail out to the spine on the left
        rect metal1 [expr {$x_spine - 0.5}] [expr {$y - 1.75}] [expr {$xend + 0.975}] [expr {$y - 1.01}]
        via 1 [expr {$x_spine - 0.4}] [expr {$y - 1.63}] [expr {$x_spine + 0.4}] [expr {$y - 1.13}]
        # collector rail, tied to every strap that it passes
        rect metal1 -0.975 [expr {$y + 1.02}] [expr {$xend + 0.975}] [expr {$y + 1.5}]
        foreach g $gaps {
            if {$g < $xend} {
                stack 1 3 [expr {$g - 0.2}] [expr {$y + 1.1}] [expr {$g + 0.2}] [expr {$y + 1.4}]
            }
        }
    }

    # emitter plate over the block, with tabs over the extra and the reference cells
    set plate [list -1.2 -1.2 [expr {$xlast + 1.2}] [expr {($nrow - 1) * $dy + 1.2}]]
    rect metal7 {*}$plate
    if {$nbump > 0} {
        rect metal7 $xlast [expr {$bump0 * $dy - 1.2}] [expr {$ncol * $dx + 1.2}] [expr {($bump0 + $nbump - 1) * $dy + 1.2}]
    }
    set centre [list [expr {$xlast / 2.0}] [expr {($nrow - 1) * $dy / 2.0}]]
    # A plate over 30 um each way needs slits (Slt.c). Two holes between the
    # emitter landings, a row above and below the centre, are enough.
    lassign $plate px1 py1 px2 py2
    if {$px2 - $px1 > 29.0 && $py2 - $py1 > 29.0} {
        set xh [nearest [lindex $centre 0] $gaps]
        foreach yh [list [expr {[lindex $centre 1] - $dy}] [expr {[lindex $centre 1] + $dy}]] {
            set yh [expr {(round($yh / $dy - 0.5) + 0.5) * $dy}]
            box values [um [expr {$xh - 1.2}]] [um [expr {$yh - 1.2}]] [um [expr {$xh + 1.2}]] [um [expr {$yh + 1.2}]]
            erase metal7
        }
    }

    # reference devices left of the block
    set refs {}
    if {$nref > 0} {
        set x [expr {-$dx}]
        for {set k 0} {$k < $nref} {incr k} {
            set y [expr {($ref0 + $k) * $dy}]
            place npn13G2 $x $y
            emitter_stack $x $y
            lappend refs [list $x $y]
            # base out to the left, to the nb strap
            rect metal1 [expr {$x - 2.9}] [expr {$y - 1.5}] [expr {$x - 0.975}] [expr {$y - 1.02}]
            via 1 [expr {$x - 2.8}] [expr {$y - 1.45}] [expr {$x - 2.4}] [expr {$y - 1.1}]
            # collector out to the left, to the iref strap
            rect metal1 [expr {$x - 1.95}] [expr {$y + 1.01}] [expr {$x - 0.925}] [expr {$y + 1.5}]
            stack 1 3 [expr {$x - 1.85}] [expr {$y + 1.1}] [expr {$x - 1.45}] [expr {$y + 1.4}]
        }
        set ylo [expr {$ref0 * $dy}]
        set yhi [expr {($ref0 + $nref - 1) * $dy}]
        rect metal7 [expr {$x - 1.2}] [expr {$ylo - 1.2}] -1.2 [expr {$yhi + 1.2}]

        # start-up diodes above the pair: collector and base to iref, emitter to nb
        for {set k 0} {$k < $ndiode} {incr k} {
            set y [expr {$yhi + ($k + 1) * $dy}]
            place npn13G2 $x $y
            rect metal1 [expr {$x - 1.95}] [expr {$y + 1.01}] [expr {$x - 0.925}] [expr {$y + 1.5}]
            stack 1 3 [expr {$x - 1.85}] [expr {$y + 1.1}] [expr {$x - 1.45}] [expr {$y + 1.4}]
            rect metal1 [expr {$x - 1.95}] [expr {$y - 1.5}] [expr {$x - 0.875}] [expr {$y - 1.02}]
            stack 1 3 [expr {$x - 1.85}] [expr {$y - 1.4}] [expr {$x - 1.45}] [expr {$y - 1.1}]
            rect metal2 [expr {$x - 2.85}] [expr {$y - 0.3}] [expr {$x - 0.875}] [expr {$y + 0.3}]
        }
        set ytop [expr {$yhi + $ndiode * $dy}]
        rect metal2 [expr {$x - 2.85}] [expr {$ylo - 1.5}] [expr {$x - 2.35}] [expr {$ndiode > 0 ? $ytop + 0.3 : $yhi - 1.05}]
        rect metal3 [expr {$x - 1.9}] [expr {$ylo + 1.05}] [expr {$x - 1.4}] [expr {$ytop + 1.45}]
    }

    # upper rows: y, 1 upright or -1 upside down, first column, count
    set rows [list \
        [list $yb2 1 [expr {($ncol - $nb2) / 2}] $nb2] \
        [list $yb1 -1 0 $ncol] \
        [list $ya1 1 0 $ncol] \
        [list $ya2 -1 [expr {($ncol - $na2) / 2}] $na2]]
    set xmid0 [expr {min(0, [lindex $gaps 0]) - 0.925}]
    set xmid1 [expr {max($xlast, [lindex $gaps end]) + 0.925}]
    set upper {}
    foreach row $rows {
        lassign $row y s first count
        set orient [expr {$s > 0 ? 0 : "v"}]
        for {set c $first} {$c < $first + $count} {incr c} {
            set x [expr {$c * $dx}]
            place npn13G2 $x $y $orient
            via 2 [expr {$x - 0.8}] [expr {$y - $s * 0.6}] [expr {$x + 0.8}] [expr {$y + $s * 0.05}]
            lappend upper [list $x $y $s]
        }
        # base rail, out through the right side of the frame
        set yr [expr {$y - $s * 1.38}]
        rect metal1 -0.975 [expr {$yr - 0.37}] [expr {$xa2 - 0.4}] [expr {$yr + 0.37}]
        via 1 [expr {$xa2 - 0.85}] [expr {$yr - 0.25}] [expr {$xa2 - 0.45}] [expr {$yr + 0.25}]
        # cascode node rail over the emitters
        rect metal3 $xmid0 [expr {$y - $s * 0.65}] $xmid1 [expr {$y + $s * 0.1}]
    }

    # collector bands between each facing pair, up to TopMetal1
    # The band keeps to the middle of the pair, and its stacks stay small,
    # because every square micron of collector metal near the cascode node's
    # straps feeds the output back through the common-base device.
    set bands {}
    foreach {lower upper_row} $rows {
        set ylo [lindex $lower 0]
        set yhi [lindex $upper_row 0]
        set ym [snap [expr {($ylo + $yhi) / 2.0}]]
        for {set c 0} {$c < $ncol} {incr c} {
            set x [expr {$c * $dx}]
            rect metal1 [expr {$x - 0.3}] [expr {$ylo + 1.01}] [expr {$x + 0.3}] [expr {$yhi - 1.01}]
            stack 1 5 [expr {$x - 0.5}] [expr {$ym - 0.5}] [expr {$x + 0.5}] [expr {$ym + 0.5}]
            via 5 [expr {$x - 0.5}] [expr {$ym - 0.5}] [expr {$x + 0.5}] [expr {$ym + 0.5}]
        }
        lappend bands $ym
        # base straps between the pair's two rails
        foreach g $inner_gaps {
            set ra [expr {$ylo - 1.38}]
            set rb [expr {$yhi + 1.38}]
            via 1 [expr {$g - 0.2}] [expr {$ra - 0.25}] [expr {$g + 0.2}] [expr {$ra + 0.25}]
            via 1 [expr {$g - 0.2}] [expr {$rb - 0.25}] [expr {$g + 0.2}] [expr {$rb + 0.25}]
            rect metal2 [expr {$g - 0.3}] [expr {$ra - 0.3}] [expr {$g + 0.3}] [expr {$rb + 0.3}]
        }
    }

    # cascode node straps, from the lowest upper row to the highest
    foreach g $gaps {
        rect metal3 [expr {$g - 0.3}] [expr {$yb2 - 0.4}] [expr {$g + 0.3}] [expr {$ya2 + 0.4}]
    }

    # posts on the outer base rails, each column up to a TopMetal1 bar
    # The inner rows reach the same bar on TopMetal2, straight over their
    # pair's collector band, so no inner base has to go round by a strap.
    foreach {inner outer s} [list $yb1 $yb2 1 $ya1 $ya2 -1] {
        set yp [expr {$outer - $s * 1.38}]
        set yi [expr {$inner + $s * 1.38}]
        for {set c 0} {$c < $ncol} {incr c} {
            set x [expr {$c * $dx}]
            post $x $yp 1 6
            post $x $yi 1 6
            foreach y [list $yp $yi] {
                via 6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            }
            rect metal7 [expr {$x - 1.0}] [expr {min($yp, $yi) - 0.95}] [expr {$x + 1.0}] [expr {max($yp, $yi) + 0.95}]
        }
        rect metal6 -0.95 [expr {$yp - 0.95}] [expr {$xlast + 0.95}] [expr {$yp + 0.95}]
    }

    # substrate frame, tied down to Metal5 along its top and bottom
    # The frame keeps clear of the rings, because Activ merged with an npn13G2
    # ring needs 0.2 um of pSD around it (npnG2.c).
    set frame [list [expr {$xa1 - 0.22}] [expr {$yb2 - 3.35}] [expr {$xa2 + 0.22}] [expr {$ya2 + 3.35}]]
    lassign $frame fx1 fy1 fx2 fy2
    ptap_ring $fx1 $fy1 $fx2 $fy2 0.8
    strip_stack [expr {$fx1 - 0.65}] [expr {$fx2 + 0.65}] [expr {$fy1 - 0.65}] [expr {$fy1 - 0.15}] \
        [list [expr {$x_spine - 0.5}] [expr {$x_spine + 0.5}]]
    strip_stack [expr {$fx1 - 0.65}] [expr {$fx2 + 0.65}] [expr {$fy2 + 0.15}] [expr {$fy2 + 0.65}] {}

    # emitter paths, straight along the plate from its centre
    lassign $centre xc yc
    set paths {}
    foreach e $emitters {
        lassign $e x y
        lappend paths [expr {hypot($x - $xc, $y - $yc)}]
    }
    set ref_paths {}
    foreach e $refs {
        lassign $e x y
        lappend ref_paths [expr {hypot($x - $xc, $y - $yc)}]
    }

    return [dict create nrow $nrow ncol $ncol xlast $xlast xa1 $xa1 xa2 $xa2 \
        ya1 $ya1 ya2 $ya2 yb1 $yb1 yb2 $yb2 x_spine $x_spine ref0 $ref0 \
        gaps $gaps inner_gaps $inner_gaps bands $bands upper $upper centre $centre \
        plate $plate frame $frame emitter_paths $paths ref_paths $ref_paths mid_paths $mid_paths]
}

# x spans of the TopMetal1 plates of a row of square cmims that starts at x0
proc plate_spans {count side x0} {
    set size [expr {$side + 1.2}]
    set spans {}
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$x0 + $k * ($size + 1.0) + 0.8}]
        lappend spans [list $a [expr {$a + $size - 1.6}]]
    }
    return $spans
}

proc span_distance {x span} {
    lassign $span a b
    return [expr {$x < $a ? $a - $x : ($x > $b ? $x - $b : 0.0)}]
}

# Bypass path of each cap in a row. An upper device's path to a cap is its
# rise from the base to the cap's MIM edge plus the run along the bar to the
# cap's plate. A cap gets the mean over the devices that it is nearest to, or
# over the devices of its nearest column if it is nearest to none.
proc cap_paths {devices spans} {
    set count [llength $spans]
    for {set k 0} {$k < $count} {incr k} {
        set served($k) {}
    }
    foreach device $devices {
        lassign $device x rise
        set best {}
        for {set k 0} {$k < $count} {incr k} {
            set d [span_distance $x [lindex $spans $k]]
            if {$best eq {} || $d < $along - 1e-6} {
                set best $k
                set along $d
            }
        }
        lappend served($best) [expr {$rise + $along}]
    }
    set paths {}
    for {set k 0} {$k < $count} {incr k} {
        set values $served($k)
        if {![llength $values]} {
            set nearest {}
            foreach device $devices {
                lassign $device x rise
                set d [span_distance $x [lindex $spans $k]]
                if {$nearest eq {} || $d < $nearest - 1e-6} {
                    set nearest $d
                    set values {}
                }
                if {abs($d - $nearest) < 1e-6} {
                    lappend values [expr {$rise + $d}]
                }
            }
        }
        lappend paths [mean $values]
    }
    return $paths
}

# Bypass caps in a row above (s = 1) or below (s = -1) the array on one Metal5
# plate, their MIM edge 1.6 um out from the bar of posts at yp. The TopMetal1
# bar runs the length of the row, and a link as wide as each top plate joins
# it. The row slides up to a column pitch either way from the centre, inside
# xmin and xmax, to where the mean of its caps' paths is shortest. Returns the
# row's x extent and the caps' paths.
proc bypass_row {count side devices xc xmin xmax yp s} {
    global dx
    set size [expr {$side + 1.2}]
    set width [expr {$count * ($size + 1.0) - 1.0}]
    set best {}
    for {set i -126} {$i <= 126} {incr i} {
        set x0 [snap [expr {$xc - $width / 2.0 + $i * $dx / 126.0}]]
        if {$x0 < $xmin || $x0 + $width > $xmax} {
            continue
        }
        set score [mean [cap_paths $devices [plate_spans $count $side $x0]]]
        if {$best eq {} || $score < $best - 1e-6 || (abs($score - $best) < 1e-6 && abs($i) < abs($shift))} {
            set best $score
            set shift $i
            set start $x0
        }
    }
    if {$best eq {}} {
        error "bypass_row: $count caps of $side um do not fit between x = $xmin and $xmax"
    }

    set ymim [expr {$yp + $s * 1.6}]
    set y [expr {$s > 0 ? $yp + 1.0 : $yp - 1.0 - $size}]
    set spans [plate_spans $count $side $start]
    for {set k 0} {$k < $count} {incr k} {
        cmim $side [expr {$start + $k * ($size + 1.0)}] $y
        lassign [lindex $spans $k] a b
        rect metal6 $a $yp $b [expr {$ymim + $s * 0.7}]
    }
    rect metal6 [lindex $spans 0 0] [expr {$yp - 0.95}] [lindex $spans end 1] [expr {$yp + 0.95}]
    rect metal5 $start $y [expr {$start + $width}] [expr {$y + $size}]
    return [list $start [expr {$start + $width}] [cap_paths $devices $spans]]
}

# Stage cell
#
# p holds the counts and sizes under generic keys and the port names (base,
# emitter, collector, reference, node). For stage 2 it also holds cc_w.
proc stage {cellname p} {
    global bias dx dy owner
    load $cellname
    # Each stage gets resistor and cap cells of its own: a cell that both
    # stages shared came out of Magic's second GDS write without its pSD.
    set owner $cellname
    box values 0 0 0 0
    set g [cascode [dict get $p lower] [dict get $p columns] [dict get $p upper] $bias(QR) $bias(QD)]
    dict with g {}
    lassign $frame fx1 fy1 fx2 fy2
    set xl [expr {$fx1 - 0.8}]
    set xr [expr {$fx2 + 0.8}]
    set yl [expr {$fy1 - 0.8}]
    set yh [expr {$fy2 + 0.8}]
    lassign $centre xc yc

    # columns right of the frame, and the way the de-Q resistor stands
    set xc1 [expr {$xr + 3.0}]
    set xc2 [expr {$xr + 6.0}]
    set x_dc [expr {$xr + 14.0}]
    set deq_model [dict get $p deq_model]
    set deq_w [dict get $p deq_w]
    set deq_l [dict get $p deq_l]
    set y_dq [lindex $bands end]
    lassign [head_offsets $deq_model $deq_l] head_a head_b
    set deq_down [expr {$y_dq - ($head_b - $head_a) < [lindex $bands 0] - 3.5}]

    # bypass caps above and below, each row on the bar of its side's outer base rail
    # The rows keep between CF's left edge and the supply caps. The lower row
    # also stops short of the collector spine when the de-Q resistor stands
    # under it, because its vcc head lies below the frame.
    set nbypass [dict get $p bypass]
    set bw [dict get $p bypass_w]
    set xmin [expr {$xl - 1.4 - $bias(CF_w) - 1.2}]
    set bypass_paths {}
    set bypass_rows {}
    foreach count [list [expr {($nbypass + 1) / 2}] [expr {$nbypass / 2}]] yp [list [expr {$ya2 + 1.38}] [expr {$yb2 - 1.38}]] s {1 -1} {
        set ymim [expr {$yp + $s * 1.6}]
        set devices {}
        foreach cell $upper {
            lassign $cell x y r
            if {($y > 0) == ($s > 0)} {
                lappend devices [list $x [expr {abs($ymim - ($y - $r * 1.14))}]]
            }
        }
        set xmax [expr {$s < 0 && $deq_down ? $xc1 - 0.6 : $x_dc - 2.0}]
        if {$count == 0} {
            continue
        }
        lassign [bypass_row $count $bw $devices $xc $xmin $xmax $yp $s] x_start x_end caps
        lappend bypass_paths {*}$caps
        lappend bypass_rows [list $x_start $x_end [expr {$s > 0 ? $yh : $yl}]]
    }

    # upper base spine right of the frame, tied to every upper rail
    set xb [expr {$xr + 0.9}]
    foreach {y s} [list $yb2 1 $yb1 -1 $ya1 1 $ya2 -1] {
        set yr [expr {$y - $s * 1.38}]
        rect metal2 [expr {$xa2 - 0.9}] [expr {$yr - 0.3}] [expr {$xb + 0.3}] [expr {$yr + 0.3}]
    }
    rect metal2 [expr {$xb - 0.3}] [expr {$yb2 - 1.68}] [expr {$xb + 0.3}] [expr {$ya2 + 1.68}]

    # collector spine on TopMetal1, 6 um or more from the emitter plate
    foreach ym $bands {
        rect metal6 -1.0 [expr {$ym - 0.85}] $xc2 [expr {$ym + 0.85}]
    }
    rect metal6 $xc1 [expr {[lindex $bands 0] - 0.85}] $xc2 [expr {[lindex $bands end] + 0.85}]

    # divider: the bottom resistor from vss upwards, the top resistor above it to vcc
    set x_div [expr {$xr + 8.5}]
    set bottom_w [dict get $p bottom_w]
    set top_w [dict get $p top_w]
    lassign [column rppd $bottom_w [dict get $p bottom_l] [expr {$x_div - $bottom_w / 2.0}] $yb1] bottom_vss bottom_base xd
    lassign [column rppd $top_w [dict get $p top_l] [expr {$x_div - $top_w / 2.0}] [expr {$bottom_base + 1.67}]] top_base top_vcc
    rect metal2 [expr {$xd - 0.3}] [expr {$bottom_base - 0.2}] [expr {$xd + 0.3}] [expr {$top_base + 0.2}]
    set y_link [expr {($bottom_base + $top_base) / 2.0}]
    rect metal2 [expr {$xb - 0.3}] [expr {$y_link - 0.3}] [expr {$xd + 0.3}] [expr {$y_link + 0.3}]
    post $xd $bottom_vss 2 5
    post $xd $top_vcc

    # vss: Metal5 along the frame's top and bottom, a link on the right
    set x_vss1 [expr {$xr + 10.5}]
    set x_vss2 [expr {$xr + 12.5}]
    rect metal5 $xd [expr {$bottom_vss - 0.36}] $x_vss2 [expr {$bottom_vss + 0.36}]
    rect metal5 $x_vss1 [expr {$yl - 0.3}] $x_vss2 [expr {$yh + 0.3}]

    # de-Q resistor from the collector spine to vcc
    # A short one lies right of the spine, level with the upper band. One whose
    # vcc head would land 3.5 um or more below the lower band stands straight
    # under the spine instead, with its collector head at the upper band, so c1
    # gains only one via stack, and its vcc head clears the spine on TopMetal1.
    if {$deq_down} {
        set x_vp [snap [expr {($xc1 + $xc2) / 2.0}]]
        lassign [column $deq_model $deq_w $deq_l [expr {$x_vp - $deq_w / 2.0}] [expr {$y_dq - $head_b}]] y_vp dq_c
        post $x_vp $dq_c
    } else {
        lassign [bar $deq_model $deq_w $deq_l [expr {$xc2 + 0.6}] [expr {$y_dq - $deq_w / 2.0}]] dq_c dq_vcc
        rect metal2 [expr {$xc1 + 1.2}] [expr {$y_dq - 0.3}] [expr {$dq_c + 0.2}] [expr {$y_dq + 0.3}]
        post [expr {$xc1 + 1.5}] $y_dq
        set x_vp [expr {max($dq_vcc, $xd)}]
        set y_vp $y_dq
        rect metal2 [expr {$dq_vcc - 0.2}] [expr {$y_dq - 0.3}] [expr {$x_vp + 0.36}] [expr {$y_dq + 0.3}]
    }
    post $x_vp $y_vp

    # supply decoupling: snubber cap at the bottom, decaps above it, the snubber resistor between
    set cs [expr {[dict get $p snub_w] + 1.2}]
    set dw [dict get $p decap_w]
    set cd [expr {$dw + 1.2}]
    set ndecap [dict get $p decap]
    set y_cs [expr {$yl - 15.8}]
    cmim [dict get $p snub_w] $x_dc $y_cs
    set y_cs_top [expr {$y_cs + $cs}]
    set y_cv [expr {$y_cs_top + 4.0}]
    set x $x_dc
    for {set k 0} {$k < $ndecap} {incr k} {
        cmim $dw $x $y_cv
        set x [expr {$x + $cd + 1.0}]
    }
    set x_end [expr {$x - 1.0}]
    rect metal5 $x_dc $y_cv [expr {$x - 1.0}] [expr {$y_cv + $cd}]
    rect metal5 $xl [expr {$yh - 0.3}] $x_end [expr {$yh + 0.3}]
    if {$y_cv + $cd < $yh + 0.3} {
        rect metal5 $x_dc [expr {$y_cv + $cd - 0.5}] [expr {$x_dc + $cd}] [expr {$yh + 0.3}]
    }
    set rs_w [dict get $p snub_r_w]
    lassign [bar rsil $rs_w [dict get $p snub_r_l] [expr {$x_dc + 6.0}] [expr {$y_cs_top + 2.0 - $rs_w / 2.0}]] rs_snub rs_vss y_rs
    post $rs_snub $y_rs 2 5
    rect metal5 [expr {$rs_snub - 0.36}] [expr {$y_cs_top - 0.5}] [expr {$rs_snub + 0.36}] $y_rs
    post $rs_vss $y_rs 2 5
    rect metal5 [expr {$rs_vss - 0.36}] $y_rs [expr {$rs_vss + 0.36}] [expr {$y_cv + 0.5}]
    # vcc plates joined on TopMetal1, and fed from the divider and the de-Q resistor
    rect metal6 [expr {$x_dc + 1.0}] [expr {$y_cs_top - 1.5}] [expr {$x_dc + $cs - 1.0}] [expr {$y_cv + 1.5}]
    if {$ndecap > 1} {
        rect metal6 [expr {$x_dc + 1.0}] [expr {$y_cv + 1.0}] [expr {$x - 2.0}] [expr {$y_cv + 4.0}]
    }
    rect metal6 [expr {$xd - 0.85}] [expr {$top_vcc - 0.85}] [expr {$x_dc + 1.5}] [expr {$top_vcc + 0.85}]
    rect metal6 [expr {$x_vp - 0.85}] [expr {$y_vp - 0.85}] [expr {$x_dc + 1.5}] [expr {$y_vp + 0.85}]
    label_on vcc metal6 [expr {$x_dc + 2.0}] [expr {$y_cv + 2.0}] [expr {$x_dc + 5.0}] [expr {$y_cv + 5.0}]

    # bias: reference straps out to the left, CN (nb to the emitter) and CF (iref to vss)
    set ylo [expr {$ref0 * $dy}]
    set yhi [expr {($ref0 + $bias(QR) - 1) * $dy}]
    set y_nb [snap [expr {($ylo + $yhi) / 2.0}]]
    set y_iref [expr {$yhi + 1.25}]
    set xs [expr {-$dx - 2.85}]
    set x_cn [expr {$xl - 1.4}]
    set cn [expr {$bias(CN_w) + 1.2}]
    set cf [expr {$bias(CF_w) + 1.2}]
    set y_cn [expr {($ylo + $y_nb) / 2.0 - $cn / 2.0}]
    cmim $bias(CN_w) [expr {$x_cn - $cn}] $y_cn
    set y_cf [expr {$y_cn - 1.0 - $cf}]
    cmim $bias(CF_w) [expr {$x_cn - $cf}] $y_cf
    # emitter to CN's bottom plate on Metal5, straight from the first reference emitter
    rect metal5 [expr {$x_cn - 0.5}] [expr {$ylo - 0.6}] [expr {-$dx}] [expr {$ylo + 0.6}]
    # nb to CN's top plate
    set x_np [expr {$xl + 0.5}]
    rect metal2 [expr {$xs - 0.5}] [expr {$y_nb - 0.3}] [expr {$xs + 0.5}] [expr {$y_nb + 0.3}]
    post $x_np $y_nb
    rect metal6 [expr {$x_cn - 0.9}] [expr {$y_nb - 0.85}] [expr {$x_np + 0.85}] [expr {$y_nb + 0.85}]
    # iref down the left side to CF and to the resistors
    set x_iv [expr {$x_cn - $cf - 1.3}]
    set x_nv [expr {$x_iv - 1.5}]
    rect metal2 $x_nv [expr {$y_nb - 0.3}] [expr {$xs + 0.3}] [expr {$y_nb + 0.3}]
    rect metal3 [expr {$x_iv - 0.3}] [expr {$y_iref - 0.3}] [expr {-$dx - 1.4}] [expr {$y_iref + 0.3}]
    label_on [dict get $p reference] metal3 [expr {$x_iv + 1.0}] [expr {$y_iref - 0.3}] [expr {$x_iv + 3.0}] [expr {$y_iref + 0.3}]
    set y_cfc [snap [expr {$y_cf + $cf / 2.0}]]
    post $x_iv $y_cfc 3 6
    rect metal6 [expr {$x_iv - 0.85}] [expr {$y_cfc - 0.85}] [expr {$x_cn - $cf + 1.2}] [expr {$y_cfc + 0.85}]
    # CF's bottom plate down to the vss strip
    rect metal5 [expr {$x_cn - $cf}] [expr {$yl - 0.3}] $x_cn [expr {$y_cf + 0.5}]
    rect metal5 [expr {$x_cn - $cf}] [expr {$yl - 0.3}] $x_vss2 [expr {$yl + 0.3}]

    # Rb and Rr side by side along the bottom, both from iref on the left. Rb
    # ends under the lower base spine, and nb comes back from Rr's far end.
    set rb_l [dict get $p rb_l]
    set rr_l [dict get $p rr_l]
    set y_rb [expr {$y_cs - 2.0}]
    set y_rr [expr {$y_rb - 1.5}]
    set x_res [expr {$x_spine - 0.67 - $rb_l}]
    lassign [bar rppd $bias(RB_w) $rb_l $x_res $y_rb] rb_iref rb_base yb
    lassign [bar rppd $bias(RR_w) $rr_l $x_res $y_rr] rr_iref rr_nb yr
    # Rb's feed only carries the base current, so it is a thin Metal3 line
    # that adds little capacitance to the RF base.
    rect metal3 [expr {$x_spine - 0.15}] [expr {$yb - 0.25}] [expr {$x_spine + 0.15}] -1.1
    via 2 [expr {$x_spine - 0.2}] [expr {$yb - 0.2}] [expr {$x_spine + 0.2}] [expr {$yb + 0.2}]
    via 2 [expr {$x_spine - 0.2}] -1.6 [expr {$x_spine + 0.2}] -1.2
    rect metal2 [expr {$rb_iref - 0.25}] [expr {$yr - 0.25}] [expr {$rb_iref + 0.25}] [expr {$yb + 0.25}]
    rect metal3 [expr {$x_iv - 0.3}] [expr {$yb - 0.3}] [expr {$x_iv + 0.3}] [expr {$y_iref + 0.3}]
    rect metal3 [expr {$x_iv - 0.3}] [expr {$yb - 0.3}] [expr {$rb_iref + 0.3}] [expr {$yb + 0.3}]
    via 2 [expr {$rb_iref - 0.2}] [expr {$yb - 0.2}] [expr {$rb_iref + 0.2}] [expr {$yb + 0.2}]
    set y_nr [expr {$yr - 1.5}]
    rect metal2 [expr {$rr_nb - 0.25}] [expr {$y_nr - 0.3}] [expr {$rr_nb + 0.25}] [expr {$yr + 0.2}]
    rect metal2 [expr {$x_nv - 0.3}] [expr {$y_nr - 0.3}] [expr {$rr_nb + 0.25}] [expr {$y_nr + 0.3}]
    rect metal2 [expr {$x_nv - 0.3}] [expr {$y_nr - 0.3}] [expr {$x_nv + 0.3}] [expr {$y_nb + 0.3}]

    # lower base spine up to the top row's rail
    rect metal2 [expr {$x_spine - 0.5}] -1.1 [expr {$x_spine + 0.5}] [expr {($nrow - 1) * $dy - 1.1}]

    # stage 2: coupling cap from in2 to the lower bases, above CN
    if {[dict exists $p cc_w]} {
        set cc [expr {[dict get $p cc_w] + 1.2}]
        set y_cc [expr {$y_cn + $cn + 1.5}]
        cmim [dict get $p cc_w] [expr {$x_cn - $cc}] $y_cc
        set y [snap [expr {$y_cc + $cc / 2.0}]]
        rect metal2 [expr {$xl + 0.2}] [expr {$y - 0.3}] [expr {$x_spine + 0.5}] [expr {$y + 0.3}]
        post [expr {$xl + 0.5}] $y 2 5
        rect metal5 [expr {$x_cn - 1.0}] [expr {$y - 0.36}] [expr {$xl + 0.86}] [expr {$y + 0.36}]
        label_on in2 metal6 [expr {$x_cn - $cc + 2.0}] [expr {$y - 1.5}] [expr {$x_cn - 2.0}] [expr {$y + 1.5}]
    } else {
        label_on [dict get $p base] metal2 [expr {$x_spine - 0.5}] [expr {$y_nb - 1.0}] [expr {$x_spine + 0.5}] [expr {$y_nb + 1.0}]
    }

    # vss bar on TopMetal2 beside the frame, over the link
    # The bypass rows and the substrate frame are the cascodes' AC ground. A
    # 0.6 um line and the 2 um link alone put 17 to 25 pH between them and the
    # pin, which made stage 1 oscillate near 105 GHz, so both rows' lines and
    # the link reach the pin through this bar.
    set x_bar1 [expr {$xr + 1.0}]
    set x_bar2 [expr {$xr + 13.0}]
    rect metal7 $x_bar1 [expr {$yl - 1.2}] $x_bar2 [expr {$yh + 1.2}]
    set bar_taps {}
    foreach row $bypass_rows {
        lassign $row x_start x_end y
        set taps {}
        for {set x [snap [expr {max($x_end + 2.5, $x_bar1 + 1.2)}]]} {$x <= $x_bar2 - 1.2} {set x [expr {$x + 4.0}]} {
            lappend taps $x
        }
        if {![llength $taps]} {
            error "stage: no room for a vss tap between bypass row end $x_end and the bar"
        }
        foreach x $taps {
            bar_tap $x $y
        }
        lappend bar_taps [lindex $taps 0]
    }
    bar_tap [snap [expr {($x_vss1 + $x_vss2) / 2.0}]] $yc

    # ports on the plate, the collector spine, the cascode node and the vss strip
    label_on [dict get $p emitter] metal7 [expr {$xc - 1.0}] [expr {$yc - 1.0}] [expr {$xc + 1.0}] [expr {$yc + 1.0}]
    label_on [dict get $p collector] metal6 $xc1 [expr {($yc - 1.5)}] $xc2 [expr {$yc + 1.5}]
    set g0 [lindex $gaps 0]
    label_on [dict get $p node] metal3 [expr {$g0 - 0.3}] [expr {$yb1 + 2.0}] [expr {$g0 + 0.3}] [expr {$yb1 + 3.0}]
    label_on vss metal5 [expr {$x_vss1}] [expr {$yc - 1.0}] [expr {$x_vss2}] [expr {$yc + 1.0}]

    # The bypass rows sit on the substrate frame, which is the cell's local
    # ground. The frame reaches the vss pin from each row's end along its
    # Metal5 line to the first tap, then down the bar. The supply decoupling
    # meets the top row's line just past its tap.
    set ground_paths {}
    foreach row $bypass_rows tap $bar_taps {
        lassign $row x_start x_end y
        lappend ground_paths [list [expr {abs($tap - $x_end)}] [expr {abs($y - $yc)}] \
            [expr {$x_bar2 - $x_bar1}] [expr {$y > $yc}]]
    }

    # The plate is shared by every emitter: its run from the pin out to its
    # nearest edge, where the coil's lead lands, and its width there.
    lassign $plate px1 py1 px2 py2
    set across [expr {min($px2 - $px1, $py2 - $py1)}]
    set along [expr {max($px2 - $px1, $py2 - $py1)}]
    set plate_path [list [expr {$across / 2.0}] $along]

    return [dict create emitter_paths $emitter_paths ref_paths $ref_paths mid_paths $mid_paths \
        bypass_paths $bypass_paths ground_paths $ground_paths plate_path $plate_path]
}

# Path lengths, measured on the drawn coordinates: a summary line of each kind,
# then one line a path for the netlists with path inductance
proc report {path cellname paths} {
    set f [open $path a]
    foreach key {emitter_paths ref_paths mid_paths bypass_paths} {
        set values [dict get $paths $key]
        if {![llength $values]} { continue }
        puts $f [format "%s %s n=%d max=%.1f mean=%.1f min=%.1f" $cellname $key [llength $values] \
            [tcl::mathfunc::max {*}$values] [mean $values] [tcl::mathfunc::min {*}$values]]
    }
    foreach emitter [dict get $paths emitter_paths] collector [dict get $paths mid_paths] {
        puts $f [format "%s lower emitter=%.2f collector=%.2f" $cellname $emitter $collector]
    }
    foreach emitter [dict get $paths ref_paths] {
        puts $f [format "%s reference emitter=%.2f" $cellname $emitter]
    }
    puts $f [format "%s plate run=%.2f width=%.2f" $cellname {*}[dict get $paths plate_path]]
    foreach cap [dict get $paths bypass_paths] {
        puts $f [format "%s bypass cap=%.2f" $cellname $cap]
    }
    foreach ground [dict get $paths ground_paths] {
        puts $f [format "%s ground line=%.2f bar=%.2f width=%.2f decoupling=%d" $cellname {*}$ground]
    }
    close $f
}

# Cells
#
# Magic's own npn generator gives GDS that the kit's deck refuses, so every
# npn13G2 is the kit's cell, read with its layers kept.

proc build {} {
    global env out stage1 stage2
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    file mkdir $out
    set paths [file join $out paths.txt]
    file delete $paths

    report $paths lna_stage1 [stage lna_stage1 [dict create \
        lower $stage1(Q1) columns $stage1(Q1_columns) upper $stage1(Q2) \
        bypass $stage1(CB2) bypass_w $stage1(CB2_w) decap $stage1(CV) decap_w $stage1(CV_w) \
        snub_w $stage1(CS_w) snub_r_w $stage1(RS_w) snub_r_l $stage1(RS_l) \
        top_w $stage1(RT_w) top_l $stage1(RT_l) bottom_w $stage1(RB2_w) bottom_l $stage1(RB2_l) \
        deq_model $stage1(RDQ_model) deq_w $stage1(RDQ_w) deq_l $stage1(RDQ_l) rb_l $stage1(rb_l) rr_l $stage1(rr_l) \
        base b1 emitter e1 collector c1 reference ib1 node mid]]
    report $paths lna_stage2 [stage lna_stage2 [dict create cc_w $stage2(CC_w) \
        lower $stage2(Q3) columns $stage2(Q3_columns) upper $stage2(Q4) \
        bypass $stage2(CB) bypass_w $stage2(CB_w) decap $stage2(CD) decap_w $stage2(CD_w) \
        snub_w $stage2(CS_w) snub_r_w $stage2(RS_w) snub_r_l $stage2(RS_l) \
        top_w $stage2(RD1_w) top_l $stage2(RD1_l) bottom_w $stage2(RD2_w) bottom_l $stage2(RD2_l) \
        deq_model $stage2(RQ_model) deq_w $stage2(RQ_w) deq_l $stage2(RQ_l) rb_l $stage2(rb_l) rr_l $stage2(rr_l) \
        base "" emitter e2 collector c2 reference ib2 node e4]]

    # both stages side by side, for the picture only
    load lna_core
    place_corner lna_stage1 0 0
    set right [lindex [box values] 2]
    place_corner lna_stage2 [expr {$right + 20.0}] 0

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
