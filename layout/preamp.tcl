# Preamplifier layout
#
# Rows from the bottom: I3 sinks and the pFET gate line, M1 with its copy, the resistor row,
# two rows of pFET loads in one well, then the MIM capacitors. Each row carries its nets on
# rails that run left to one metal3 trunk a net: out on metal3, the others on metal2. Each
# rail ends at the last column of its net, and out and in keep a rail's width or more from
# the supply rails.

drc off
cellname create preamp
load preamp

# Geometry helpers, in microns on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc place {cell name x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify $name
}

# Via from metal1 to a metal2 rail at a column
proc via1 {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.06}] [expr {$x + 0.13}] [expr {$y1 - 0.06}]
}

# Nets whose rails run on metal3, away from the supply rails and the well
set upper {out}

# Via from metal1 to a metal3 rail, or to a metal2 rail for the other nets
proc via_net {net x y0 y1} {
    global upper
    via1 $x $y0 $y1
    if {$net in $upper} {
        set middle [expr {($y0 + $y1) / 2.0}]
        rect metal2 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
        rect via2 [expr {$x - 0.15}] [expr {$middle - 0.15}] [expr {$x + 0.15}] [expr {$middle + 0.15}]
    }
}

# Trunks: one metal3 column a net, at the left edge; the metal3 rails' net comes last
set trunk_order {vbu vdd pu rg in ref vss out}
set trunk_width 0.8
set index 0
foreach net $trunk_order {
    set trunk($net) [expr {1.5 + 1.6 * $index}]
    set reach_low($net) 1e9
    set reach_high($net) -1e9
    incr index
}
set device_left [expr {$trunk([lindex $trunk_order end]) + 2.0}]

# Rail from the device region to its trunk: metal3 for the upper nets, else metal2 with a via2
# on the trunk
proc rail {net y0 y1 x1} {
    global trunk reach_low reach_high upper
    set x0 [expr {$trunk($net) - 0.4}]
    if {$net in $upper} {
        rect metal3 $x0 $y0 $x1 $y1
    } else {
        rect metal2 $x0 $y0 $x1 $y1
        rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.05}] [expr {$x0 + 0.6}] [expr {$y1 - 0.05}]
    }
    set reach_low($net) [expr {min($reach_low($net), $y0)}]
    set reach_high($net) [expr {max($reach_high($net), $y1)}]
}

# Device styles: finger pitch, lone-finger column offset, gate pad row above the diffusion edge
# These figures are read from the kit generator's own output for these sizes. Check them against
# a generated cell after a kit update, because the wiring lands on them.
array set style {
    n18 {pitch 0.48 lone 0.235 pad_low 0.16 pad_high 0.39 device nfet}
    n50 {pitch 0.79 lone 0.395 pad_low 0.16 pad_high 0.39 device nfet}
    p40 {pitch 0.69 lone 0.345 pad_low 0.205 pad_high 0.435 device pfet}
}

# Source and drain column positions of an nf-finger device centred at x
proc columns {kind nf x} {
    global style
    set pitch [dict get $style($kind) pitch]
    if {$nf == 1} {
        set lone [dict get $style($kind) lone]
        return [list [expr {$x - $lone}] [expr {$x + $lone}]]
    }
    set result {}
    for {set column 0} {$column <= $nf} {incr column} {
        lappend result [expr {$x + ($column - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc half_width {kind nf} {
    set positions [columns $kind $nf 0]
    return [expr {[lindex $positions end] + 0.145}]
}

# Metal1 coverage of a source or drain column, as the generator's via percentage
# (a leading - holds it to the top of the finger, + to the bottom). The generator's viadrn
# sets the outer columns, which the rails call the source, so the two cross over below.
# Each column keeps first metal only where its rail crosses, so that source and drain metal
# never run side by side along a finger: at full length that sidewall was about half of the
# wiring on out and a third of that on in.
proc coverage {w span} {
    lassign $span r0 r1
    set half [expr {$w / 2.0}]
    set middle [expr {($r0 + $r1) / 2.0}]
    if {$middle < -$half / 3.0} {
        return +[expr {min(100, int(ceil(100.0 * ($r1 + $half) / $w)) + 4)}]
    } elseif {$middle > $half / 3.0} {
        return -[expr {min(100, int(ceil(100.0 * ($half - $r0) / $w)) + 4)}]
    }
    return [expr {min(100, int(ceil(200.0 * max(abs($r0), abs($r1)) / $w)) + 4)}]
}

# One row of devices: each entry is {name nf drain gate bottom_gate}; sources on one rail
# Rails over the diffusion come from the map rails (net -> y0 y1, relative to the row centre).
# Each rail ends at the last column of its net.
set cells {}
proc row {kind w l y entries rails gate_rails} {
    global style cells device_left
    set x $device_left
    set half [expr {[grid $w] / 2.0}]
    set pad_low [expr {$y + $half + [dict get $style($kind) pad_low]}]
    set pad_high [expr {$y + $half + [dict get $style($kind) pad_high]}]
    set right $x
    set reach {}
    set source_coverage [coverage $w [dict get $rails [dict get $rails source]]]
    foreach entry $entries {
        lassign $entry name nf drain gate bottom_gate
        if {$drain eq "gate"} {
            set drain_coverage -10
        } else {
            set drain_coverage [coverage $w [dict get $rails $drain]]
        }
        set device sky130::sky130_fd_pr__[dict get $style($kind) device]_01v8
        set key $device/$w/$l/$nf/$source_coverage/$drain_coverage
        if {![dict exists $cells $key]} {
            dict set cells $key [magic::gencell_makecell $device \
                w $w l $l nf $nf guard 0 viadrn $source_coverage viasrc $drain_coverage]
        }
        set width [half_width $kind $nf]
        set centre [expr {$x + $width}]
        place [dict get $cells $key] $name $centre $y

        # sources and drains to their rails
        set column 0
        foreach cx [columns $kind $nf $centre] {
            if {$column % 2 == 0} {
                set net [dict get $rails source]
            } else {
                set net $drain
            }
            if {$net eq "gate"} {
                # diode: drain column up to the gate strip
                rect metal1 [expr {$cx - 0.115}] [expr {$y + $half - 0.1}] [expr {$cx + 0.115}] $pad_high
            } else {
                lassign [dict get $rails $net] r0 r1
                via_net $net $cx [expr {$y + $r0}] [expr {$y + $r1}]
                dict set reach $net [expr {$cx + 0.3}]
            }
            incr column
        }

        # gate strip over the pads, jog up to the gate rail
        set positions [columns $kind $nf $centre]
        set strip_left [expr {min([lindex $positions 0] + 0.05, $centre - 0.13)}]
        set strip_right [expr {max([lindex $positions end] - 0.05, $centre + 0.13)}]
        rect metal1 $strip_left $pad_low $strip_right $pad_high
        lassign [dict get $gate_rails $gate] g0 g1
        rect metal1 [expr {$centre - 0.13}] $pad_low [expr {$centre + 0.13}] [expr {$y + $g1}]
        via1 $centre [expr {$y + $g0}] [expr {$y + $g1}]
        dict set reach gate:$gate [expr {$centre + 0.3}]

        # bottom pads joined too, to the rails where fingers alternate their gate contacts
        rect metal1 $strip_left [expr {2 * $y - $pad_high}] $strip_right [expr {2 * $y - $pad_low}]
        if {$bottom_gate ne ""} {
            lassign [dict get $gate_rails $bottom_gate] g0 g1
            rect metal1 [expr {$centre - 0.13}] [expr {$y - $g1}] [expr {$centre + 0.13}] [expr {2 * $y - $pad_low}]
            via1 $centre [expr {$y - $g1}] [expr {$y - $g0}]
            dict set reach bottom:$bottom_gate [expr {$centre + 0.3}]
        }

        set x [expr {$centre + $width + 0.5}]
        set right [expr {$x - 0.5}]
    }

    # rails to the trunks, gate rails mirrored below where the pads alternate
    dict for {net span} $rails {
        if {$net eq "source" || ![dict exists $reach $net]} continue
        lassign $span r0 r1
        rail $net [expr {$y + $r0}] [expr {$y + $r1}] [dict get $reach $net]
    }
    dict for {net span} $gate_rails {
        lassign $span g0 g1
        if {[dict exists $reach gate:$net]} {
            rail $net [expr {$y + $g0}] [expr {$y + $g1}] [dict get $reach gate:$net]
        }
        if {[dict exists $reach bottom:$net]} {
            rail $net [expr {$y - $g1}] [expr {$y - $g0}] [dict get $reach bottom:$net]
        }
    }
    return $right
}

# Row of I3 sinks: gate line units first, then four M1 sink fingers to one copy sink finger
set entries [list [list sink_gate_line 8 pu vbu {}]]
for {set group 0} {$group < 19} {incr group} {
    lappend entries [list sink$group 4 in vbu {}] [list copy_sink$group 1 rg vbu {}]
}
set y_sink 4.0
set right_sink [row n50 5 0.5 $y_sink $entries \
    {source vss vss {-2.3 -1.5} in {-0.3 0.3} pu {0.8 1.3} rg {1.7 2.2}} \
    {vbu {3.2 3.8}}]

# Row of M1 and its copy: four M1 fingers to one copy finger
set entries {}
for {set group 0} {$group < 4} {incr group} {
    lappend entries [list input$group 4 out in in] [list copy_input$group 1 ref rg rg]
}
set y_input [expr {$y_sink + 9.0}]
set right_input [row n18 4.375 0.18 $y_input $entries \
    {source vss vss {-1.95 -1.15} out {-0.3 0.3} ref {1.15 1.95}} \
    {in {3.0 3.5} rg {4.2 4.7}}]

# Resistor row: Rf pair outside, the copy's pair inside, a shorted dummy at each end
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 2.25 guard 0]
set y_resistor [expr {$y_input + 11.0}]
set resistor_rails {in {-4.0 -3.5} vss {-5.3 -4.8} ref {3.5 4.0} rg {4.3 4.8} out {5.5 6.0}}
set index 0
foreach {name top bottom} {dummy_left vss vss feedback1 out in copy_feedback1 ref middle
        copy_feedback2 rg middle feedback2 out in dummy_right vss vss} {
    set x [expr {$device_left + 1.6 + 4.5 * $index}]
    place $resistor $name $x $y_resistor
    set top_pad [expr {$y_resistor + 3.145}]
    set bottom_pad [expr {$y_resistor - 3.145}]
    if {$name in {dummy_left dummy_right}} {
        rect metal1 [expr {$x - 1.405}] $bottom_pad [expr {$x + 1.405}] $top_pad
    }
    foreach {net pad direction} [list $top $top_pad 1 $bottom $bottom_pad -1] {
        if {$net eq "middle" || ($net eq "vss" && $direction == 1)} continue
        lassign [dict get $resistor_rails $net] r0 r1
        set far [expr {$direction > 0 ? $y_resistor + $r1 : $y_resistor + $r0}]
        rect metal1 [expr {$x - 0.13}] [expr {min($pad, $far)}] [expr {$x + 0.13}] [expr {max($pad, $far)}]
        via_net $net $x [expr {$y_resistor + $r0}] [expr {$y_resistor + $r1}]
        set resistor_reach($net) [expr {$x + 0.3}]
    }
    set right_resistor [expr {$x + 1.6}]
    incr index
}

# copy string midpoint
set x [expr {$device_left + 1.6 + 4.5 * 2}]
rect metal1 $x [expr {$y_resistor - 3.145}] [expr {$x + 4.5}] [expr {$y_resistor - 2.6}]
dict for {net span} $resistor_rails {
    lassign $span r0 r1
    rail $net [expr {$y_resistor + $r0}] [expr {$y_resistor + $r1}] $resistor_reach($net)
}

# pFET loads: gate line diode first, then four M1 load fingers to one copy load finger
set entries [list [list load_diode 8 gate pu {}]]
for {set group 0} {$group < 20} {incr group} {
    lappend entries [list load$group 4 out pu {}] [list copy_load$group 1 ref pu {}]
}
set pfet_rails {source vdd vdd {-1.8 -1.1} out {-0.25 0.25} ref {1.1 1.8}}
set y_load_low [expr {$y_resistor + 9.5}]
set right_load_low [row p40 4 0.4 $y_load_low $entries $pfet_rails {pu {2.9 3.5}}]
set entries {}
for {set group 20} {$group < 41} {incr group} {
    lappend entries [list load$group 4 out pu {}] [list copy_load$group 1 ref pu {}]
}
set y_load_high [expr {$y_load_low + 6.5}]
set right_load_high [row p40 4 0.4 $y_load_high $entries $pfet_rails {pu {2.9 3.5}}]
set right_devices [expr {max($right_sink, $right_input, $right_resistor, $right_load_low, $right_load_high)}]

# One well for both load rows, tied to vdd along its top
set well_top [expr {$y_load_high + 5.4}]
rect nwell [expr {$device_left - 0.6}] [expr {$y_load_low - 3.0}] [expr {$right_devices + 0.8}] $well_top
set tap [expr {$y_load_high + 4.2}]
rect nsubdiff $device_left $tap $right_devices [expr {$tap + 0.6}]
rect nsubdiffcont [expr {$device_left + 0.2}] [expr {$tap + 0.215}] [expr {$right_devices - 0.2}] [expr {$tap + 0.385}]
rect locali [expr {$device_left + 0.1}] [expr {$tap + 0.05}] [expr {$right_devices - 0.1}] [expr {$tap + 0.55}]
rect viali [expr {$device_left + 0.2}] [expr {$tap + 0.215}] [expr {$right_devices - 0.2}] [expr {$tap + 0.385}]
rect metal1 [expr {$trunk(vdd) + 0.5}] [expr {$tap + 0.05}] [expr {$right_devices - 0.1}] [expr {$tap + 0.55}]
rail vdd [expr {$tap + 0.05}] [expr {$tap + 0.55}] [expr {$trunk(vdd) + 1.3}]
via1 [expr {$trunk(vdd) + 0.9}] [expr {$tap + 0.05}] [expr {$tap + 0.55}]

# MIM capacitors: two on rg, two on ref, bottom plates joined to vss on metal3
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set y_capacitor [expr {$well_top + 17.5}]
set strap {rg {16.5 17.5} ref {18.5 19.5}}
set index 0
foreach {name net} {gate_capacitor1 rg gate_capacitor2 rg output_capacitor1 ref output_capacitor2 ref} {
    set x [expr {$device_left + 16.0 + 33.5 * $index}]
    place $capacitor $name $x $y_capacitor
    lassign [dict get $strap $net] s0 s1
    rect metal4 [expr {$x - 1.73}] [expr {$y_capacitor + 14.0}] [expr {$x + 0.27}] [expr {$y_capacitor + $s1}]
    set strap_right($net) [expr {$x + 0.27}]
    set right_capacitor [expr {$x + 16.0}]
    incr index
}
rect metal3 [expr {$trunk(vss) - 0.4}] [expr {$y_capacitor - 15.6}] [expr {$right_capacitor - 0.07}] [expr {$y_capacitor - 14.6}]
set reach_high(vss) [expr {$y_capacitor - 14.6}]
dict for {net span} $strap {
    lassign $span s0 s1
    rect metal4 [expr {$trunk($net) - 0.4}] [expr {$y_capacitor + $s0}] $strap_right($net) [expr {$y_capacitor + $s1}]
    rect via3 [expr {$trunk($net) - 0.25}] [expr {$y_capacitor + $s0 + 0.1}] [expr {$trunk($net) + 0.25}] [expr {$y_capacitor + $s1 - 0.1}]
    set reach_high($net) [expr {$y_capacitor + $s1}]
}

# Substrate ring, tied to the vss trunk at the bottom
set ring_right [expr {max($right_devices, $right_capacitor) + 1.5}]
set ring_top [expr {$y_capacitor + 21.0}]
foreach {x0 y0 x1 y1} [list 0 0 $ring_right 0.8  0 [expr {$ring_top - 0.8}] $ring_right $ring_top \
        0 0 0.8 $ring_top  [expr {$ring_right - 0.8}] 0 $ring_right $ring_top] {
    rect psubdiff $x0 $y0 $x1 $y1
    rect psubdiffcont [expr {$x0 + 0.315}] [expr {$y0 + 0.315}] [expr {$x1 - 0.315}] [expr {$y1 - 0.315}]
    rect locali [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect viali [expr {$x0 + 0.315}] [expr {$y0 + 0.315}] [expr {$x1 - 0.315}] [expr {$y1 - 0.315}]
    rect metal1 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}
rail vss 0.15 0.65 [expr {$trunk(vss) + 1.4}]
via1 [expr {$trunk(vss) + 1.0}] 0.15 0.65

# Trunks and port labels
foreach net $trunk_order {
    rect metal3 [expr {$trunk($net) - 0.4}] $reach_low($net) [expr {$trunk($net) + 0.4}] $reach_high($net)
}
foreach net {in out ref vbu vdd vss} {
    set middle [expr {($reach_low($net) + $reach_high($net)) / 2.0}]
    box [grid [expr {$trunk($net) - 0.3}]]um [grid $middle]um [grid [expr {$trunk($net) + 0.3}]]um [grid [expr {$middle + 0.6}]]um
    label $net c metal3
    port make
}

# GDS in the current folder
select top cell
gds write preamp.gds
quit -noprompt
