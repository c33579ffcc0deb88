# Splitter layout
#
# Run by Magic from build/layout (see the Makefile); writes splitter.gds and splitter.fingers
# there. Lengths are in um from the block's centre.
#
# Rows from the top: tail strip, pair row ABBA, resistor row, pair row BAAB, tail strip. The
# upper half is drawn once and again turned by 180 degrees with the sides swapped (inp and inn,
# outp and outn, tail and tailr), so each output sees the same wiring and neighbours as the
# other by construction. The resistor row lies on the centre line and is itself symmetric in
# that sense: loads n p r r r p X n r r r n p between end dummies (X a dummy), so the loads of
# each side have their centroid at the block's centre and each degeneration group sits between
# the source columns of the pair units above and below it.
#
# Every matched finger sits in a continuous strip with a dummy at each end. A pair unit is one
# strip of ten fingers, its dummies tied to its own source; each tail strip holds both tails,
# whose drain columns run ABBA along it, with dummies on vss.
#
# Layers: first metal in the devices, second metal along the rows, third metal across them,
# fourth metal for the supply straps.

puts "splitter: drawing"
drc off
cellname create splitter
load splitter -silent
snap internal

# Geometry on the 5 nm grid, drawn through the current half's turn
# The script works about the centre; the cell's origin is the ring's lower left corner, so that
# Magic's names of unlabelled nets carry no negative coordinates.
set turn 1
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}
proc rect {layer x1 y1 x2 y2} {
    global turn origin
    if {$turn < 0} {
        lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    lassign $origin ox oy
    box [grid [expr {$x1 + $ox}]]um [grid [expr {$y1 + $oy}]]um [grid [expr {$x2 + $ox}]]um [grid [expr {$y2 + $oy}]]um
    paint $layer
}

# Net names of the current half: the turned copy swaps the sides
proc net {name} {
    global turn
    if {$turn > 0} {
        return $name
    }
    return [dict get {inp inn inn inp outp outn outn outp tail tailr tailr tail} $name]
}

# Place one generated device by its centre, named, in the current half's frame
proc place {cell name x y} {
    global turn origin
    lassign $origin ox oy
    set x [grid [expr {$turn * $x + $ox}]]
    set y [grid [expr {$turn * $y + $oy}]]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# Via arrays over a region, with the metals below and above grown to enclose them
proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    rect m2 [expr {$x1 - 0.055}] [expr {$y1 - 0.085}] [expr {$x2 + 0.055}] [expr {$y2 + 0.085}]
    rect via1 $x1 $y1 $x2 $y2
}
proc via2 {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}
proc via3 {x1 y1 x2 y2} {
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via3 $x1 $y1 $x2 $y2
}
# Second to fourth metal: via2 in the left half of the region, via3 in the right half
proc via23 {x1 y1 x2 y2} {
    set middle [expr {($x1 + $x2) / 2.0}]
    rect m3 $x1 $y1 $x2 $y2
    via2 $x1 $y1 [expr {$middle - 0.05}] $y2
    via3 [expr {$middle + 0.05}] $y1 $x2 $y2
}

# Finger file: one line a finger, channel and SA SB in top-cell um
set fingers [open splitter.fingers w]
puts $fingers "# splitter fingers: INSTANCE X0 Y0 X1 Y1 SA SB (um), written by layout/splitter.tcl"
proc write_fingers {name x y nf pitch l w} {
    global fingers turn origin
    lassign $origin ox oy
    set half_strip [expr {$nf * $pitch / 2.0 + 0.145}]
    set cx [expr {$turn * $x + $ox}]
    set cy [expr {$turn * $y + $oy}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set gx [expr {$cx + ($finger - ($nf - 1) / 2.0) * $pitch}]
        set x0 [expr {$gx - $l / 2.0}]
        set x1 [expr {$gx + $l / 2.0}]
        set sa [expr {$x0 - ($cx - $half_strip)}]
        set sb [expr {($cx + $half_strip) - $x1}]
        puts $fingers [format "%s %.3f %.3f %.3f %.3f %.3f %.3f" $name $x0 \
            [expr {$cy - $w / 2.0}] $x1 [expr {$cy + $w / 2.0}] $sa $sb]
    }
}

# Devices
# Pair strip: dummy, ten fingers, dummy. First metal of the source columns only in the top
# third and of the drain columns only in the bottom third, where their tracks cross: at full
# length the two ran side by side along every finger.
set pair_pitch 0.48
set pair_fingers 12
# the turned copy needs the coverage turned too
set pair_cell(1) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.15 nf $pair_fingers guard 0 viadrn +30 viasrc -30]
set pair_cell(-1) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.15 nf $pair_fingers guard 0 viadrn -30 viasrc +30]
set tail_pitch 0.79
set tail_fingers 74
set tail_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.5 nf $tail_fingers guard 0]
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 2.25 guard 0]

# Columns across the block (upper half's frame)
set resistor_pitch 3.45
set unit_x {-18.2 -4.6 4.6 18.2}
set unit_side {A B B A}
# the third-metal columns in the gaps: tail from the tail strip down to the resistor row, and
# tailr from the tail strip across the resistor row to its far side; the turned copy adds the
# middle column of each gap
set gap_tail {-14.8 -12.8}
set gap_tailr {-10.0 -8.0}
set gap_tail_right {12.8 14.8}
set gap_tailr_right {10.4 12.4}
# output columns: the end units drop to the resistor row, the middle units cross it and widen
# outwards where they land on the far collector
set drop_x {-20.9 -19.9 16.75 17.75}
set cross_x {-6.9 -6.3 1.65 2.25}
set landing_x {-7.3 -6.3 1.65 2.65}
set input_x {-23.4 -22.8}
set bias_x {-31.1 -30.5}
set vss_x {-1.25 1.25}
set ring_x 31.6
set ring_width 0.8

# Rows (upper half's frame)
set pair_y 7.9
set tail_y 16.3
set ring_y 20.4
set origin [list [expr {$ring_x + $ring_width}] [expr {$ring_y + $ring_width}]]
set collector {2.5 3.1}
set head_band {1.3 2.15}
# inn's track beside the load collector: outn beside inp's would add to inp's Miller load
set lower_gates {inp {4.25 4.65} inn {3.55 3.95}}
set upper_gates {inp {11.1 11.5} inn {11.8 12.2}}
set pair_drain {-2.3 -1.3}
set pair_source {1.3 2.3}
set tail_tracks {tail {-2.3 -1.4} tailr {-1.1 -0.2} vss {0.2 2.3}}
set tap_y {12.55 13.05}
set bias_track {19.5 20.0}

# Resistor row, shared by both halves: roles from left to right
set resistor_roles {D n p r r r p X n r r r n p D}
set roles_centre 7
proc resistor_x {index} {
    global resistor_pitch roles_centre
    return [expr {($index - $roles_centre) * $resistor_pitch}]
}
set index 0
foreach role $resistor_roles {
    set name [dict get {D resistor_dummy X resistor_dummy n load_n p load_p r degeneration} $role]
    place $resistor_cell ${name}_$index [resistor_x $index] 0
    incr index
}

# Pair row of the current half
proc pair_row {} {
    global pair_cell pair_pitch pair_fingers unit_x unit_side pair_y pair_drain pair_source
    global lower_gates upper_gates gap_tail gap_tailr gap_tail_right gap_tailr_right drop_x cross_x
    global landing_x collector turn
    set nets {A {gate inp drain outn source tail} B {gate inn drain outp source tailr}}
    set row [expr {$turn > 0 ? "upper" : "lower"}]
    set unit 0
    foreach cx $unit_x side $unit_side {
        incr unit
        set name pair_${row}_$unit
        puts "splitter: placing $name ([net [dict get $nets $side gate]])"
        place $pair_cell($turn) $name $cx $pair_y
        write_fingers $name $cx $pair_y $pair_fingers $pair_pitch 0.15 5
        set gate [dict get $nets $side gate]
        set source [dict get $nets $side source]
        set column0 [expr {$cx - $pair_fingers / 2.0 * $pair_pitch}]
        set finger0 [expr {$cx - ($pair_fingers - 1) / 2.0 * $pair_pitch}]
        set bottom [expr {$pair_y - 2.5}]
        set top [expr {$pair_y + 2.5}]

        # source columns 1 to 11 at the source track, drain columns 2 to 10 at the drain track
        # one column carries two fingers, 75 uA: two via1 cuts
        lassign $pair_source s0 s1
        lassign $pair_drain d0 d1
        for {set column 1} {$column < $pair_fingers} {incr column} {
            set x [expr {$column0 + $column * $pair_pitch}]
            if {$column % 2} {
                via1 [expr {$x - 0.13}] [expr {$pair_y + $s0 + 0.15}] [expr {$x + 0.13}] [expr {$pair_y + $s1 - 0.15}]
            } else {
                via1 [expr {$x - 0.13}] [expr {$pair_y + $d0 + 0.15}] [expr {$x + 0.13}] [expr {$pair_y + $d1 - 0.15}]
            }
        }

        # dummies: gate, outer column and end source column joined on local interconnect; the
        # generator alternates the gate pads, so the left dummy's is at the bottom and the
        # right one's at the top
        set x [expr {$finger0}]
        rect li [expr {$x - 0.325}] [expr {$bottom - 0.36}] [expr {$x + 0.325}] [expr {$bottom + 0.15}]
        rect m1 [expr {$x - 0.145}] [expr {$bottom - 0.5}] [expr {$x + 0.145}] [expr {$bottom - 0.16}]
        set x [expr {$finger0 + ($pair_fingers - 1) * $pair_pitch}]
        rect li [expr {$x - 0.325}] [expr {$top - 0.15}] [expr {$x + 0.325}] [expr {$top + 0.36}]
        rect m1 [expr {$x - 0.145}] [expr {$top + 0.16}] [expr {$x + 0.145}] [expr {$top + 0.5}]

        # gate strips over the pads: odd fingers at the top, even ones at the bottom
        set top_left [expr {$finger0 + $pair_pitch - 0.145}]
        set top_right [expr {$finger0 + 9 * $pair_pitch + 0.145}]
        set bottom_left [expr {$finger0 + 2 * $pair_pitch - 0.145}]
        set bottom_right [expr {$finger0 + 10 * $pair_pitch + 0.145}]
        rect m1 $top_left [expr {$top + 0.16}] $top_right [expr {$top + 0.39}]
        rect m1 $bottom_left [expr {$bottom - 0.39}] $bottom_right [expr {$bottom - 0.16}]
        # each strip drops to its gate track in two places
        lassign [dict get $upper_gates $gate] g0 g1
        lassign [dict get $lower_gates $gate] h0 h1
        foreach x [list [expr {$cx - 1.2}] [expr {$cx + 1.2}]] {
            rect m1 [expr {$x - 0.16}] [expr {$top + 0.16}] [expr {$x + 0.16}] [expr {$g1 + 0.06}]
            via1 [expr {$x - 0.13}] [expr {$g0 + 0.07}] [expr {$x + 0.13}] [expr {$g1 - 0.07}]
            rect m1 [expr {$x - 0.16}] [expr {$h0 - 0.06}] [expr {$x + 0.16}] [expr {$bottom - 0.16}]
            via1 [expr {$x - 0.13}] [expr {$h0 + 0.07}] [expr {$x + 0.13}] [expr {$h1 - 0.07}]
        }

        # source track, run on to its third-metal column in the nearer gap
        set left [expr {$column0 + $pair_pitch - 0.2}]
        set right [expr {$column0 + 11 * $pair_pitch + 0.2}]
        switch $unit {
            1 {set column $gap_tail}
            2 {set column $gap_tailr}
            3 {set column $gap_tailr_right}
            4 {set column $gap_tail_right}
        }
        lassign $column c0 c1
        set left [expr {min($left, $c0)}]
        set right [expr {max($right, $c1)}]
        rect m2 $left [expr {$pair_y + $s0}] $right [expr {$pair_y + $s1}]
        # 0.375 mA a unit: eight via2 cuts
        via2 [expr {$c0 + 0.15}] [expr {$pair_y + $s0 + 0.15}] [expr {$c1 - 0.15}] [expr {$pair_y + $s1 - 0.15}]

        # drain track and its column to the collector on the resistor row
        set left [expr {$column0 + 2 * $pair_pitch - 0.2}]
        set right [expr {$column0 + 10 * $pair_pitch + 0.2}]
        switch $unit {
            1 {set column [lrange $drop_x 0 1]; set far 0}
            2 {set column [lrange $cross_x 0 1]; set landing [lrange $landing_x 0 1]; set far 1}
            3 {set column [lrange $cross_x 2 3]; set landing [lrange $landing_x 2 3]; set far 1}
            4 {set column [lrange $drop_x 2 3]; set far 0}
        }
        lassign $column c0 c1
        set left [expr {min($left, $c0 - 0.1)}]
        set right [expr {max($right, $c1 + 0.1)}]
        rect m2 $left [expr {$pair_y + $d0}] $right [expr {$pair_y + $d1}]
        # 0.375 mA: four via2 cuts onto a drop, two onto a crossing column
        via2 [expr {$c0 + 0.1}] [expr {$pair_y + $d0 + 0.15}] [expr {$c1 - 0.1}] [expr {$pair_y + $d1 - 0.15}]
        lassign $collector k0 k1
        if {$far} {
            # across the resistor row to the other half's collector, 1 um wide over it
            rect m3 $c0 [expr {-$k1}] $c1 [expr {$pair_y + $d1}]
            lassign $landing l0 l1
            rect m3 $l0 [expr {-$k1}] $l1 [expr {-$k0}]
        } else {
            rect m3 $c0 $k0 $c1 [expr {$pair_y + $d1}]
            # two via2 cuts onto the collector
            via2 [expr {$c0 + 0.1}] [expr {$k0 + 0.1}] [expr {$c1 - 0.1}] [expr {$k1 - 0.1}]
        }
    }
}

# Collector joins of the middle units of the other half: their columns end on this collector
proc collector_landings {} {
    global landing_x collector
    lassign $collector k0 k1
    foreach {c0 c1} $landing_x {
        # the turned copy's crossing column arrives at minus this x: 0.375 mA, 0.445 mA at
        # ff_cold with low poly, on two via2 cuts as at the drops
        via2 [expr {-$c1 + 0.1}] [expr {$k0 + 0.1}] [expr {-$c0 - 0.1}] [expr {$k1 - 0.1}]
    }
}

# Upper heads of the resistor row in the current half
proc resistor_heads {} {
    global resistor_roles head_band collector vss_x
    lassign $head_band b0 b1
    lassign $collector k0 k1
    set index 0
    set group {}
    foreach role $resistor_roles {
        # the turned copy sees the row from the other end with the sides swapped: same roles
        set x [resistor_x $index]
        switch $role {
            n {
                # 0.5 mA a load: seven via1 cuts to the collector
                via1 [expr {$x - 1.2}] [expr {$k0 + 0.17}] [expr {$x + 1.2}] [expr {$k1 - 0.17}]
            }
            p {
                # vdd, 0.5 mA: six via1, two via2 and two via3 cuts to the vdd strap
                via1 [expr {$x - 0.55}] [expr {$b0 + 0.09}] [expr {$x + 0.55}] [expr {$b1 - 0.09}]
                via23 [expr {$x - 0.85}] [expr {$b0 + 0.1}] [expr {$x + 0.85}] [expr {$b1 - 0.1}]
            }
            r {
                # degeneration carries signal current only: fourteen via1 cuts for resistance
                lappend group $x
                via1 [expr {$x - 1.2}] [expr {$b0 + 0.09}] [expr {$x + 1.2}] [expr {$b1 - 0.09}]
            }
            X {
                via1 [expr {$x - 1.0}] [expr {$b0 + 0.09}] [expr {$x + 1.0}] [expr {$b1 - 0.09}]
                lassign $vss_x v0 v1
                via2 [expr {$v0 + 0.15}] [expr {$b0 + 0.1}] [expr {$v1 - 0.15}] [expr {$b1 - 0.1}]
            }
            D {
                # end dummy: both heads to the ring on first metal
                global ring_x
                set outer [expr {$x < 0 ? -$ring_x : $ring_x}]
                rect m1 [expr {min($x, $outer)}] 1.1 [expr {max($x, $outer)}] 3.145
            }
        }
        incr index
    }
    # collector over the load heads and the units' drops
    rect m2 [expr {[resistor_x 1] - 1.425}] $k0 [expr {[resistor_x 12] + 1.425}] $k1
    # degeneration heads joined under the tail columns
    foreach {x0 x1} [list [lindex $group 0] [lindex $group 2] [lindex $group 3] [lindex $group 5]] {
        rect m2 [expr {$x0 - 1.35}] $b0 [expr {$x1 + 1.35}] $b1
    }
}

# Third-metal columns of the tails and sources in the current half
proc source_columns {} {
    global gap_tail gap_tailr gap_tail_right gap_tailr_right head_band tail_y tail_tracks
    lassign $head_band b0 b1
    foreach {column net} [list $gap_tail tail $gap_tail_right tail $gap_tailr tailr $gap_tailr_right tailr] {
        lassign $column c0 c1
        lassign [dict get $tail_tracks $net] t0 t1
        if {$net eq "tail"} {
            set low $b0
        } else {
            set low [expr {-$b1}]
        }
        rect m3 $c0 $low $c1 [expr {$tail_y + $t1}]
        # 0.75 mA from the tail strip: eight via2 cuts there, four onto the degeneration heads
        via2 [expr {$c0 + 0.15}] [expr {$tail_y + $t0 + 0.1}] [expr {$c1 - 0.15}] [expr {$tail_y + $t1 - 0.1}]
        via2 [expr {$c0 + 0.15}] [expr {$low + 0.1}] [expr {$c0 + 0.15 + ($c1 - $c0 - 0.3)}] [expr {$low + $b1 - $b0 - 0.1}]
    }
}

# Tail strip of the current half: both tails, drain columns ABBA along it
proc tail_strip {} {
    global tail_cell tail_fingers tail_pitch tail_y tail_tracks bias_track bias_x ring_x vss_x turn
    set name [expr {$turn > 0 ? "tail_upper" : "tail_lower"}]
    puts "splitter: placing $name"
    place $tail_cell $name 0 $tail_y
    write_fingers $name 0 $tail_y $tail_fingers $tail_pitch 0.5 5
    set column0 [expr {-$tail_fingers / 2.0 * $tail_pitch}]
    set finger0 [expr {-($tail_fingers - 1) / 2.0 * $tail_pitch}]
    set top [expr {$tail_y + 2.5}]
    for {set column 0} {$column <= $tail_fingers} {incr column} {
        set x [expr {$column0 + $column * $tail_pitch}]
        if {$column % 2 || $column == 0 || $column == $tail_fingers} {
            set net vss
        } else {
            set net [lindex {tail tailr tailr tail} [expr {(($column - 2) / 2) % 4}]]
        }
        lassign [dict get $tail_tracks $net] t0 t1
        # 42 uA a column: two via1 cuts, five on vss
        via1 [expr {$x - 0.13}] [expr {$tail_y + $t0 + 0.15}] [expr {$x + 0.13}] [expr {$tail_y + $t1 - 0.15}]
    }
    # row tracks; vss runs on to the ring
    dict for {net span} $tail_tracks {
        lassign $span t0 t1
        if {$net eq "vss"} {
            rect m2 [expr {-$ring_x - 0.5}] [expr {$tail_y + $t0}] [expr {$ring_x + 0.5}] [expr {$tail_y + $t1}]
        } else {
            rect m2 [expr {$column0 + 2 * $tail_pitch - 0.2}] [expr {$tail_y + $t0}] \
                [expr {$column0 + 72 * $tail_pitch + 0.2}] [expr {$tail_y + $t1}]
        }
    }
    # vss track onto the ring at both ends, which carries only the taps: five via1 cuts
    lassign [dict get $tail_tracks vss] t0 t1
    foreach x [list [expr {-$ring_x - 0.4}] [expr {$ring_x + 0.4}]] {
        via1 [expr {$x - 0.13}] [expr {$tail_y + $t0 + 0.15}] [expr {$x + 0.13}] [expr {$tail_y + $t1 - 0.15}]
    }
    # vss track to the fourth-metal strap: stacks every 4 um, 0.1 mA each on four via2 and four
    # via3 cuts
    foreach x {-26 -22 -18 -14 -10 -6 6 10 14 18 22 26} {
        via23 [expr {$x - 0.6}] [expr {$tail_y + $t0 + 0.2}] [expr {$x + 0.6}] [expr {$tail_y + $t1 - 0.2}]
    }
    # 1.5 mA from the centre column into the track and the strap: eight via2 and eight via3 cuts
    lassign $vss_x v0 v1
    via23 [expr {$v0 + 0.15}] [expr {$tail_y + $t0 + 0.2}] [expr {$v1 - 0.15}] [expr {$tail_y + $t1 - 0.2}]
    # vss strap on fourth metal, 1.5 mA fed from the centre: 5 um wide
    rect m4 [expr {$column0}] [expr {$tail_y - 2.5}] [expr {-$column0}] [expr {$tail_y + 2.5}]

    # dummies: gate pad to the outer column on first metal
    set x $finger0
    rect m1 [expr {$x - 0.51}] [expr {$top - 0.1}] [expr {$x + 0.0}] [expr {$top + 0.39}]
    set x [expr {$finger0 + ($tail_fingers - 1) * $tail_pitch}]
    rect m1 [expr {$x - 0.0}] [expr {$top - 0.1}] [expr {$x + 0.51}] [expr {$top + 0.39}]
    # gate strip over the top pads of fingers 1 to 72, to the vbn track
    lassign $bias_track v0 v1
    set left [expr {$finger0 + $tail_pitch - 0.23}]
    set right [expr {$finger0 + 72 * $tail_pitch + 0.23}]
    rect m1 $left [expr {$top + 0.16}] $right [expr {$top + 0.39}]
    for {set x -24.0} {$x <= 24.0} {set x [expr {$x + 8.0}]} {
        rect m1 [expr {$x - 0.16}] [expr {$top + 0.16}] [expr {$x + 0.16}] [expr {$v1 - 0.05}]
        via1 [expr {$x - 0.13}] [expr {$v0 + 0.1}] [expr {$x + 0.13}] [expr {$v1 - 0.1}]
    }
    rect m2 [expr {-$ring_x + 0.3}] $v0 [expr {$ring_x - 0.3}] $v1
    # vbn columns at both edges, down to the centre line
    lassign $bias_x b0 b1
    foreach {c0 c1} [list $b0 $b1 [expr {-$b1}] [expr {-$b0}]] {
        rect m3 $c0 0 $c1 $v1
        via2 [expr {$c0 + 0.1}] [expr {$v0 + 0.05}] [expr {$c1 - 0.1}] [expr {$v1 - 0.05}]
    }
}

# Gate tracks, input columns and the tap strip of the current half
proc gate_tracks {} {
    global lower_gates upper_gates input_x unit_x ring_x tap_y ring_width
    lassign $input_x i0 i1
    foreach tracks [list $lower_gates $upper_gates] {
        # inp reaches the left column, inn the right one
        lassign [dict get $tracks inp] g0 g1
        rect m2 $i0 $g0 [expr {[lindex $unit_x 3] + 3.0}] $g1
        via2 [expr {$i0 + 0.1}] [expr {$g0 + 0.05}] [expr {$i1 - 0.1}] [expr {$g1 - 0.05}]
        lassign [dict get $tracks inn] g0 g1
        rect m2 [expr {[lindex $unit_x 1] - 3.0}] $g0 [expr {-$i0}] $g1
        via2 [expr {-$i1 + 0.1}] [expr {$g0 + 0.05}] [expr {-$i0 - 0.1}] [expr {$g1 - 0.05}]
    }
    lassign [dict get $upper_gates inp] g0 g1
    rect m3 $i0 0 $i1 $g1
    lassign [dict get $upper_gates inn] g0 g1
    rect m3 [expr {-$i1}] 0 [expr {-$i0}] $g1
    # substrate tap strip between the pair and the tail strip, joined to the ring
    # First metal and contacts along it, 0.29 um from the gate drops: on local interconnect
    # alone its middle would sit about 415 ohm from the ring, on first metal about 4 ohm.
    lassign $tap_y y0 y1
    set x0 [expr {-$ring_x - $ring_width}]
    set x1 [expr {$ring_x + $ring_width}]
    rect psd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y1 - 0.165}]
    rect viali [expr {$x0 + 0.2}] [expr {$y0 + 0.165}] [expr {$x1 - 0.2}] [expr {$y1 - 0.165}]
}

# Both halves
foreach turn {1 -1} {
    pair_row
    collector_landings
    resistor_heads
    source_columns
    tail_strip
    gate_tracks
}
set turn 1

# Shared: vss column down the centre, vdd strap over the resistor row, substrate ring
# vss: 1.5 mA each way from the centre, 2.5 um of third metal
lassign $vss_x v0 v1
lassign [dict get $tail_tracks vss] t0 t1
rect m3 $v0 [expr {-$tail_y - $t1}] $v1 [expr {$tail_y + $t1}]
# vdd: 3 mA, 1.5 mA each way from the centre, 5.8 um of fourth metal
rect m4 [expr {[resistor_x 0] - 1.0}] -2.9 [expr {[resistor_x 14] + 1.0}] 2.9

set ring_outer [expr {$ring_x + $ring_width}]
set ring_top [expr {$ring_y + $ring_width}]
foreach {x1 y1 x2 y2} [list \
    -$ring_outer -$ring_top $ring_outer -$ring_y \
    -$ring_outer $ring_y $ring_outer $ring_top \
    -$ring_outer -$ring_top -$ring_x $ring_top \
    $ring_x -$ring_top $ring_outer $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
    -$ring_outer -$ring_top $ring_outer -$ring_y \
    -$ring_outer $ring_y $ring_outer $ring_top \
    -$ring_outer -$ring_top -$ring_x $ring_top \
    $ring_x -$ring_top $ring_outer $ring_top] {
    rect psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect viali [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

# Port labels on metal
proc port_label {name layer x1 y1 x2 y2 number} {
    global origin
    lassign $origin ox oy
    box [grid [expr {$x1 + $ox}]]um [grid [expr {$y1 + $oy}]]um [grid [expr {$x2 + $ox}]]um [grid [expr {$y2 + $oy}]]um
    label $name c $layer
    port make $number
}
lassign $input_x i0 i1
port_label inp metal3 $i0 -0.3 $i1 0.3 1
port_label inn metal3 [expr {-$i1}] -0.3 [expr {-$i0}] 0.3 2
# outputs on the end units' drop columns, where no supply strap covers them
lassign $drop_x d0 d1
port_label outn metal3 $d0 4.0 $d1 4.6 3
port_label outp metal3 [expr {-$d1}] -4.6 [expr {-$d0}] -4.0 4
lassign $bias_x b0 b1
port_label vbn metal3 $b0 -0.3 $b1 0.3 5
port_label vdd metal4 -0.5 -0.5 0.5 0.5 6
port_label vss metal3 -0.5 8.0 0.5 8.6 7
# the sources' nets named too, so that a flat extraction tells the two sides apart
foreach {net column} [list tail $gap_tail tailr $gap_tailr] {
    lassign $column c0 c1
    box [grid [expr {$c0 + [lindex $origin 0]}]]um [grid [expr {8.0 + [lindex $origin 1]}]]um \
        [grid [expr {$c1 + [lindex $origin 0]}]]um [grid [expr {8.6 + [lindex $origin 1]}]]um
    label $net c metal3
}

close $fingers

# Check and write
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "splitter: Magic DRC errors $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "splitter: DRC $why at [lrange [lindex $boxes 0] 0 3]"
    }
}
gds write splitter.gds
puts "splitter: wrote splitter.gds"
quit -noprompt
