# Splitter layout
#
# Run by Magic from build/layout (see the Makefile); writes splitter.gds there.
# Lengths are in um. Every transistor finger is 5 um wide, so the pair and the tails keep the
# schematic's finger and its model bin.

puts "splitter: drawing"
drc off
load splitter -silent
snap internal

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place one kit device with its lower left corner at x y; returns its width
proc device {name x y generator args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}$args
    set bounds [box values]
    return [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
}

# Via from first to second metal, widening the first
proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via from second to third metal
proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Horizontal track on second metal, 0.5 um wide, by its lower edge
proc track {x1 x2 y} {
    rect m2 $x1 $y $x2 [expr {$y + 0.5}]
}

# Geometry of a 5 um finger
set finger_height 5.88
set column_offset 0.145
set unit_fingers 10
set tail_fingers 36

# Columns left to right
set ring_left -2.5
set tail_left_x 0.0
set quad_x 34.0
set unit_gap 0.7
set vertical_x {tail 30.0 outn 31.2 inp 32.4 inn 61.2 outp 62.4 tailr 63.6}
set tail_right_x 65.0
set resistor_x 16.5
set resistor_pitch 4.5

# Rows bottom to top: resistors, gate tracks, pair row 2, gate tracks, pair row 1, gate tracks
set resistor_y 0.0
set gate_height 3.1
set gate_bottom [list [expr {$resistor_y + 6.91}]]
set row2_y [expr {[lindex $gate_bottom 0] + $gate_height}]
lappend gate_bottom [expr {$row2_y + $finger_height}]
set row1_y [expr {[lindex $gate_bottom 1] + $gate_height}]
lappend gate_bottom [expr {$row1_y + $finger_height}]
set top_y [expr {[lindex $gate_bottom 2] + $gate_height}]

# Track offsets inside a row and inside a gate channel
set row_track {vss 0.6 tail 1.55 outn 2.5 tailr 3.45 outp 4.4}
set gate_track {inp 0.4 inn 1.3 vbn 2.2}

# Connect chosen source and drain columns of a device to row tracks
proc strap_columns {x y pitch fingers source drain} {
    global column_offset row_track
    for {set column 0} {$column <= $fingers} {incr column} {
        set net [expr {$column % 2 == 0 ? $source : $drain}]
        set cx [expr {$x + $column_offset + $column * $pitch}]
        via1 $cx [expr {$y + [dict get $row_track $net] + 0.25}]
    }
}

# Tie the gates to gate tracks above and below the row
proc strap_gates {x y width net above below} {
    global finger_height gate_track
    rect m1 [expr {$x + 0.2}] [expr {$y + 5.6}] [expr {$x + $width - 0.2}] [expr {$y + 5.83}]
    rect m1 [expr {$x + 0.2}] [expr {$y + 0.05}] [expr {$x + $width - 0.2}] [expr {$y + 0.28}]
    set up [expr {$above + [dict get $gate_track $net] + 0.25}]
    rect m1 [expr {$x + 0.4}] [expr {$y + 5.6}] [expr {$x + 0.7}] [expr {$up + 0.25}]
    via1 [expr {$x + 0.55}] $up
    set down [expr {$below + [dict get $gate_track $net] + 0.25}]
    rect m1 [expr {$x + $width - 0.7}] [expr {$down - 0.25}] [expr {$x + $width - 0.4}] [expr {$y + 0.28}]
    via1 [expr {$x + $width - 0.55}] $down
}

# Dummy finger pair with every terminal on vss
proc dummy {name x y} {
    global row_track
    set width [device $name $x $y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 0]
    rect m1 $x [expr {$y + 0.05}] [expr {$x + $width}] [expr {$y + 5.83}]
    via1 [expr {$x + $width / 2.0}] [expr {$y + [dict get $row_track vss] + 0.25}]
    return $width
}

# Pair row: ABBA above BAAB, a dummy at each end
set pair {A {gate inp drain outn source tail} B {gate inn drain outp source tailr}}
set rows [list \
    [list $row1_y {A B B A} [lindex $gate_bottom 2] [lindex $gate_bottom 1]] \
    [list $row2_y {B A A B} [lindex $gate_bottom 1] [lindex $gate_bottom 0]]]
set row_number 0
foreach row $rows {
    lassign $row y order above below
    incr row_number
    set x $quad_x
    set x [expr {$x + [dummy dummy_left$row_number $x $y] + $unit_gap}]
    set unit_number 0
    foreach side $order {
        incr unit_number
        set nets [dict get $pair $side]
        set name pair_${row_number}_$unit_number
        puts "splitter: placing $name ($side)"
        set width [device $name $x $y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $unit_fingers guard 0]
        set pitch [expr {($width - 0.29) / $unit_fingers}]
        strap_columns $x $y $pitch $unit_fingers [dict get $nets source] [dict get $nets drain]
        strap_gates $x $y $width [dict get $nets gate] $above $below
        set x [expr {$x + $width + $unit_gap}]
    }
    set quad_right [expr {$x + [dummy dummy_right$row_number $x $y]}]

    # each tail beside its own side of the pair
    foreach {name tail_x drain} [list tail_left$row_number $tail_left_x tail tail_right$row_number $tail_right_x tailr] {
        puts "splitter: placing $name"
        set width [device $name $tail_x $y sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf $tail_fingers guard 0]
        set pitch [expr {($width - 0.29) / $tail_fingers}]
        strap_columns $tail_x $y $pitch $tail_fingers vss $drain
        strap_gates $tail_x $y $width vbn $above $below
    }
    set tail_right_end [expr {$tail_right_x + $width}]
    set ring_right [expr {$tail_right_end + 2.5}]

    # row tracks, each only as long as its own net needs
    set track_span [dict create \
        vss [list $ring_left [expr {$ring_right + 0.6}]] \
        tail [list $tail_left_x $quad_right] \
        tailr [list $quad_x $tail_right_end] \
        outn [list [dict get $vertical_x outn] $quad_right] \
        outp [list $quad_x [expr {[dict get $vertical_x outp] + 0.6}]]]
    dict for {net offset} $row_track {
        lassign [dict get $track_span $net] x1 x2
        track $x1 $x2 [expr {$y + $offset}]
    }
}

# Gate channels, each with a substrate tap strip joined to the ring
# The tails are 29 um long, so the ring alone leaves their middle beyond the 15 um latch-up reach.
foreach bottom $gate_bottom {
    set x2 [expr {$ring_right + 0.6}]
    rect psd $ring_left [expr {$bottom + 0.95}] $x2 [expr {$bottom + 1.55}]
    rect li $ring_left [expr {$bottom + 0.95}] $x2 [expr {$bottom + 1.55}]
    rect psc [expr {$ring_left + 0.215}] [expr {$bottom + 1.165}] [expr {$x2 - 0.215}] [expr {$bottom + 1.335}]
    dict for {net offset} $gate_track {
        if {$net eq "vbn"} {
            track $tail_left_x $tail_right_end [expr {$bottom + $offset}]
        } else {
            track 29.5 64.5 [expr {$bottom + $offset}]
        }
    }
}

# Resistor row: loads, degeneration, an end dummy at each side
set resistor_order {dummy outn tail outp tail outn tail tail outp tail outn tail outp dummy}
set pad_track {outn 4.4 outp 5.05 tail 5.7 vdd 0.15 tailr 0.8 vss 1.45}
set x $resistor_x
set index 0
foreach role $resistor_order {
    incr index
    puts "splitter: placing resistor $index ($role)"
    device resistor_$index $x $resistor_y sky130_fd_pr__res_high_po_2p85 w 2.85 l 2.25 guard 0
    set cx [expr {$x + 1.425}]
    switch $role {
        dummy {
            rect m1 [expr {$x + 0.02}] 0.06 [expr {$x + 2.83}] 6.35
            via1 $cx [expr {$resistor_y + [dict get $pad_track vss] + 0.225}]
        }
        tail {
            via1 $cx [expr {$resistor_y + [dict get $pad_track tail] + 0.225}]
            via1 $cx [expr {$resistor_y + [dict get $pad_track tailr] + 0.225}]
        }
        default {
            via1 $cx [expr {$resistor_y + [dict get $pad_track $role] + 0.225}]
            via1 $cx [expr {$resistor_y + [dict get $pad_track vdd] + 0.225}]
        }
    }
    set x [expr {$x + $resistor_pitch}]
}
dict for {net offset} $pad_track {
    set y [expr {$resistor_y + $offset}]
    if {$net eq "vss"} {
        rect m2 $ring_left $y [expr {$ring_right + 0.6}] [expr {$y + 0.45}]
    } else {
        rect m2 [expr {$resistor_x - 0.5}] $y [expr {$x - $resistor_pitch + 3.35}] [expr {$y + 0.45}]
    }
}

# Vertical nets on third metal, joined to every track of their own net
set bottom_y [expr {$resistor_y + 0.1}]
dict for {net vx} $vertical_x {
    set cx [expr {$vx + 0.3}]
    set stops {}
    foreach row [list $row1_y $row2_y] {
        if {[dict exists $row_track $net]} {
            lappend stops [expr {$row + [dict get $row_track $net] + 0.25}]
        }
    }
    foreach bottom $gate_bottom {
        if {[dict exists $gate_track $net]} {
            lappend stops [expr {$bottom + [dict get $gate_track $net] + 0.25}]
        }
    }
    if {[dict exists $pad_track $net]} {
        lappend stops [expr {$resistor_y + [dict get $pad_track $net] + 0.225}]
    }
    set low [tcl::mathfunc::min {*}$stops]
    set high [tcl::mathfunc::max {*}$stops]
    rect m3 $vx [expr {$low - 0.3}] [expr {$vx + 0.6}] [expr {$high + 0.3}]
    foreach stop $stops {
        via2 $cx $stop
    }
}

# Substrate guard ring on vss
set ring_bottom [expr {$resistor_y - 2.0}]
set ring_top [expr {$top_y + 1.5}]
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom [expr {$ring_right + 0.6}] [expr {$ring_bottom + 0.6}] \
    $ring_left [expr {$ring_top - 0.6}] [expr {$ring_right + 0.6}] $ring_top \
    $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top \
    $ring_right $ring_bottom [expr {$ring_right + 0.6}] $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
    [expr {$ring_left + 0.215}] [expr {$ring_bottom + 0.215}] [expr {$ring_right + 0.385}] [expr {$ring_bottom + 0.385}] \
    [expr {$ring_left + 0.215}] [expr {$ring_top - 0.385}] [expr {$ring_right + 0.385}] [expr {$ring_top - 0.215}] \
    [expr {$ring_left + 0.215}] [expr {$ring_bottom + 0.215}] [expr {$ring_left + 0.385}] [expr {$ring_top - 0.215}] \
    [expr {$ring_right + 0.215}] [expr {$ring_bottom + 0.215}] [expr {$ring_right + 0.385}] [expr {$ring_top - 0.215}]] {
    rect psc $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}
foreach row [list $row1_y $row2_y] {
    set y [expr {$row + [dict get $row_track vss] + 0.25}]
    via1 [expr {$ring_left + 0.3}] $y
    via1 [expr {$ring_right + 0.3}] $y
}
set y [expr {$resistor_y + [dict get $pad_track vss] + 0.225}]
via1 [expr {$ring_left + 0.3}] $y
via1 [expr {$ring_right + 0.3}] $y

# Port labels on metal
proc port_label {name layer x1 y1 x2 y2 number} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $number
}
set number 0
foreach net {inp inn outp outn} {
    set vx [dict get $vertical_x $net]
    set vy [expr {$row1_y + 3.0}]
    port_label $net metal3 $vx $vy [expr {$vx + 0.6}] [expr {$vy + 0.6}] [incr number]
}
set y [expr {[lindex $gate_bottom 2] + [dict get $gate_track vbn]}]
port_label vbn metal2 1.0 $y 2.0 [expr {$y + 0.5}] [incr number]
set y [expr {$resistor_y + [dict get $pad_track vdd]}]
port_label vdd metal2 $resistor_x $y [expr {$resistor_x + 1.0}] [expr {$y + 0.45}] [incr number]
port_label vss metal1 $ring_left $ring_bottom [expr {$ring_left + 0.6}] [expr {$ring_bottom + 2.0}] [incr number]

# Check and write
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "splitter: Magic DRC errors $errors"
gds write splitter.gds
puts "splitter: wrote splitter.gds"
quit -noprompt
