# Preamplifier layout
#
# One column of devices on the block's vertical axis, from the bottom: four strips of I3 sinks and
# the pFET gate line, one strip of M1 with its copy, the resistor row, then six strips of pFET loads
# in one well. The four MIM capacitors stand in two rows to the right.
#
# Each strip is one generator device of many fingers: one continuous diffusion with a dummy finger
# at each end, in which every finger is wired to its own device. Matched devices share the strips
# in a pattern chosen so that each group has the same mean 1/(SA + L/2) + 1/(SB + L/2): M1 against
# its copy, the pFET loads against their copy and the diode, the I3 sinks against their copy and
# the gate line. Sources sit between the drain pairs, so a device with an odd count of fingers ends
# its strip on its drain, beside a dummy shorted to that drain.
#
# Each strip carries its nets on metal2 rails across the fingers. Vertical metal3 spines on the
# column's axis join the rails: vss and vdd on wide straps whose ports sit at their middles, in and
# out short and central between the sinks, M1, Rf and the loads, labelled where they meet M1. In
# the sinks and loads, metal covers each source only over its rail and each drain only over the
# rail of in or out, with the other drains' metal reaching from there to theirs, so that source
# and signal metal never run side by side along a finger. M1's sources are covered whole.
#
# Current limits (kit technology LEF, Tj = 90 C): metal1 and metal2 2.8 mA/um, metal3 and metal4
# 6.8 mA/um; mcon 0.36 mA, via1 0.29 mA, via2 and via3 0.48 mA a cut. Currents below are the most
# at any corner, with 20 % margin on the schematic's figures.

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

# Via from a metal1 column to a metal2 rail: 0.26 um of metal1, cuts every 0.32 um of the rail
proc via1 {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.06}] [expr {$x + 0.13}] [expr {$y1 - 0.06}]
}

# Via arrays over the crossing of a rail and a spine, 0.05 um inside both
proc via2 {x0 y0 x1 y1} {
    rect via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

proc via3 {x0 y0 x1 y1} {
    rect via3 [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

# Finger file: each finger's channel and its SA and SB, in the folder of the GDS
set fingers [open preamp.fingers w]
puts $fingers "# preamp fingers: INSTANCE X0 Y0 X1 Y1 SA SB (um, top cell)"
puts $fingers "# INSTANCE is the strip's generator device; the line above each strip names its fingers' devices"

# Block axis and spines
# Spines are vertical metal3 on the column's axis, x relative to it. Widths and the via2 arrays
# where they land on rails are sized in the strips below.
set axis 19.0
array set spine {
    vbu  {-6.8 -6.2}
    pu   {-5.8 -5.2}
    out  {-4.4 -3.2}
    in   {-2.8 -1.6}
    vss  {-1.2 1.2}
    vdd  {-1.2 1.2}
    rg   {1.6 2.4}
    ref  {2.8 3.6}
}
foreach net [array names spine] {
    set spine_low($net) 1e9
    set spine_high($net) -1e9
}

# Rail on metal2, with a via2 array where it crosses its net's spine
proc rail {net x0 y0 x1 y1} {
    global spine axis spine_low spine_high
    lassign $spine($net) s0 s1
    set s0 [expr {$axis + $s0}]
    set s1 [expr {$axis + $s1}]
    rect metal2 [expr {min($x0, $s0)}] $y0 [expr {max($x1, $s1)}] $y1
    via2 $s0 $y0 $s1 $y1
    set spine_low($net) [expr {min($spine_low($net), $y0)}]
    set spine_high($net) [expr {max($spine_high($net), $y1)}]
}

# Device styles, read from the kit generator's own output for these sizes: finger pitch, end
# diffusion beyond the outer gate, gate pad band above the diffusion edge, pad half width, and
# how far the cell's origin sits above the channel's centre where the pads are on top only. Check
# them against a generated cell after a kit update, because the wiring lands on them.
array set style {
    n18 {pitch 0.48 end 0.295 pad_low 0.16 pad_high 0.39 pad 0.145 device nfet both 1 shift 0}
    n50 {pitch 0.79 end 0.29 pad_low 0.16 pad_high 0.39 pad 0.23 device nfet both 0 shift 0.155}
    p40 {pitch 0.69 end 0.29 pad_low 0.205 pad_high 0.435 pad 0.18 device pfet both 0 shift 0.18}
}

# Metal1 coverage of a source or drain column, as the generator's via percentage (a leading -
# holds it to the top of the finger, + to the bottom, none centres it). Even columns take viadrn
# and odd ones viasrc; here the odd columns are the sources.
proc coverage {w span} {
    lassign $span r0 r1
    set half [expr {$w / 2.0}]
    if {$r0 < 0 && $r1 > 0} {
        return [expr {min(100, int(ceil(200.0 * max(-$r0, $r1) / $w)) + 4)}]
    } elseif {$r0 + $r1 < 0} {
        return +[expr {min(100, int(ceil(100.0 * ($r1 + $half) / $w)) + 4)}]
    }
    return -[expr {min(100, int(ceil(100.0 * ($half - $r0) / $w)) + 4)}]
}

# Span that a coverage figure gives, relative to the finger's centre
proc covered {w figure} {
    set half [expr {$w / 2.0}]
    set length [expr {abs($figure) * $w / 100.0}]
    if {[string index $figure 0] eq "+"} {
        return [list [expr {-$half}] [expr {$length - $half}]]
    } elseif {[string index $figure 0] eq "-"} {
        return [list [expr {$half - $length}] $half]
    }
    return [list [expr {-$length / 2.0}] [expr {$length / 2.0}]]
}

# Fingers of a strip from its pattern of drain pairs
# Each letter of pattern is a pair of fingers of one device sharing a drain, a lower-case letter
# one finger ending the strip on its drain. devices maps a letter to {device drain gate}. Returns
# the gate list ({device gate} a finger) and the column nets.
proc fingers_of {pattern devices source} {
    set gates [list [list dummy $source]]
    set columns [list $source $source]
    set end $source
    foreach letter [split $pattern ""] {
        if {[string is lower $letter]} {
            lassign [dict get $devices [string toupper $letter]] device drain gate
            lappend gates [list $device $gate]
            lappend columns $drain
            set end $drain
        } else {
            lassign [dict get $devices $letter] device drain gate
            lappend gates [list $device $gate] [list $device $gate]
            lappend columns $drain $source
        }
    }
    lappend gates [list dummy $end]
    lappend columns $end
    return [list $gates $columns]
}

# One strip, centred on x at height y
# rails: net -> {y0 y1} over the diffusion, relative to y; the first entry is the source rail and
# the second the signal drain, the only drain that the generator's metal covers: the other drains
# reach their rails on metal1 from that band, away from the signal's columns.
# gate_rails: net -> {y0 y1} above the pads (and mirrored below for pads on both sides).
# full covers every source with metal: local interconnect is about 75 ohm/um along a column, and
# M1's sources with metal over their rail's band only gave 4.3 ohm of degeneration, 2.8 covered.
proc strip {name kind w l x y pattern devices rails gate_rails {full 0}} {
    global style fingers
    set pitch [dict get $style($kind) pitch]
    set end [dict get $style($kind) end]
    set pad [dict get $style($kind) pad]
    set both [dict get $style($kind) both]
    set source [lindex $rails 0]
    lassign [fingers_of $pattern $devices $source] gates columns
    set nf [llength $gates]
    set half [expr {[grid [expr {$w / 2.0}]]}]

    # generator coverage: sources over their rail, drains over the signal's rail
    set signal [lindex $rails 2]
    set source_coverage [coverage $w [dict get $rails $source]]
    set drain_coverage [coverage $w [dict get $rails $signal]]
    if {$full} {
        set source_coverage 100
    }
    set drain_band [covered $w $drain_coverage]
    set device sky130::sky130_fd_pr__[dict get $style($kind) device]_01v8
    set cell [magic::gencell_makecell $device w $w l $l nf $nf guard 0 \
        topc 1 botc $both viadrn $drain_coverage viasrc $source_coverage]
    place $cell $name $x [expr {$y + [dict get $style($kind) shift]}]

    # finger file: channels, SA and SB from the strip's ends
    puts $fingers "# $name: [join [lmap gate $gates {lindex $gate 0}]]"
    set x_first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    for {set index 0} {$index < $nf} {incr index} {
        set gate_x [expr {$x_first + $index * $pitch}]
        puts $fingers [format "%s %.3f %.3f %.3f %.3f %.3f %.3f" $name \
            [expr {$gate_x - $l / 2.0}] [expr {$y - $half}] [expr {$gate_x + $l / 2.0}] [expr {$y + $half}] \
            [expr {$end + $index * $pitch}] [expr {$end + ($nf - 1 - $index) * $pitch}]]
    }

    # columns to their rails; the outer columns get full-length metal1, since the generator
    # covers them as drains or sources by their place, not by their net
    set reach {}
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$x + ($column - $nf / 2.0) * $pitch}]
        set net [lindex $columns $column]
        if {$column == 0 || $column == $nf} {
            rect metal1 [expr {$cx - 0.115}] [expr {$y - $half}] [expr {$cx + 0.115}] [expr {$y + $half}]
        }
        lassign [dict get $rails $net] r0 r1
        via1 $cx [expr {$y + $r0}] [expr {$y + $r1}]
        if {$net ne $source && $net ne $signal} {
            lassign $drain_band c0 c1
            rect metal1 [expr {$cx - 0.115}] [expr {$y + min($r0, $c0)}] [expr {$cx + 0.115}] [expr {$y + max($r1, $c1)}]
        }
        dict lappend reach $net $cx
    }

    # gate pads: odd fingers (from 1) have them below when the style alternates, else above
    set pad_low [expr {$y + $half + [dict get $style($kind) pad_low]}]
    set pad_high [expr {$y + $half + [dict get $style($kind) pad_high]}]
    set runs {}
    for {set index 0} {$index < $nf} {incr index} {
        set gate_x [expr {$x_first + $index * $pitch}]
        set side [expr {($both && $index % 2 == 0) ? -1 : 1}]
        lassign [lindex $gates $index] device net
        if {$device eq "dummy"} {
            # dummy gate to its outer column
            set cx [expr {$gate_x + ($index == 0 ? -0.5 : 0.5) * $pitch}]
            if {$side > 0} {
                rect metal1 [expr {$cx - 0.115}] [expr {$y + $half - 0.1}] [expr {$cx + 0.115}] $pad_high
                rect metal1 [expr {min($cx, $gate_x) - 0.115}] $pad_low [expr {max($cx, $gate_x) + 0.115}] $pad_high
            } else {
                rect metal1 [expr {$cx - 0.115}] [expr {2 * $y - $pad_high}] [expr {$cx + 0.115}] [expr {$y - $half + 0.1}]
                rect metal1 [expr {min($cx, $gate_x) - 0.115}] [expr {2 * $y - $pad_high}] [expr {max($cx, $gate_x) + 0.115}] [expr {2 * $y - $pad_low}]
            }
            continue
        }
        # runs of neighbouring pads of one net on one side share a metal1 strip
        set last [lindex $runs end]
        if {[llength $runs] && [lindex $last 0] eq $net && [lindex $last 1] == $side
                && abs([lindex $last 3] + ($both ? 2 : 1) * $pitch - $gate_x) < 0.01} {
            lset runs end 3 $gate_x
        } else {
            lappend runs [list $net $side $gate_x $gate_x]
        }
        # stub and via to the gate rail
        lassign [dict get $gate_rails $net] g0 g1
        if {$side > 0} {
            rect metal1 [expr {$gate_x - 0.13}] $pad_low [expr {$gate_x + 0.13}] [expr {$y + $g1}]
            via1 $gate_x [expr {$y + $g0}] [expr {$y + $g1}]
        } else {
            rect metal1 [expr {$gate_x - 0.13}] [expr {$y - $g1}] [expr {$gate_x + 0.13}] [expr {2 * $y - $pad_low}]
            via1 $gate_x [expr {$y - $g1}] [expr {$y - $g0}]
        }
        dict lappend reach [expr {$side > 0 ? "top" : "bottom"}]:$net $gate_x
    }
    foreach run $runs {
        lassign $run net side x0 x1
        if {$side > 0} {
            rect metal1 [expr {$x0 - $pad}] $pad_low [expr {$x1 + $pad}] $pad_high
        } else {
            rect metal1 [expr {$x0 - $pad}] [expr {2 * $y - $pad_high}] [expr {$x1 + $pad}] [expr {2 * $y - $pad_low}]
        }
    }

    # rails across the columns of their net, to the spine
    dict for {net span} $rails {
        if {![dict exists $reach $net]} continue
        set xs [dict get $reach $net]
        lassign $span r0 r1
        rail $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y + $r0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $r1}]
    }
    dict for {net span} $gate_rails {
        lassign $span g0 g1
        foreach side {top bottom} sign {1 -1} {
            if {![dict exists $reach $side:$net]} continue
            set xs [dict get $reach $side:$net]
            set y0 [expr {$sign > 0 ? $y + $g0 : $y - $g1}]
            set y1 [expr {$sign > 0 ? $y + $g1 : $y - $g0}]
            rail $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y1
        }
    }
    set left [expr {$x - $nf / 2.0 * $pitch - $end}]
    return [list $left [expr {2 * $x - $left}]]
}

# Tap strip: diffusion, contacts, local interconnect and metal1
proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.315}] [expr {$y0 + 0.315}] [expr {$x1 - 0.315}] [expr {$y1 - 0.315}]
    rect locali [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect viali [expr {$x0 + 0.315}] [expr {$y0 + 0.315}] [expr {$x1 - 0.315}] [expr {$y1 - 0.315}]
    rect metal1 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}

# I3 sinks and the pFET gate line
# Units of 5/0.5: M is a pair of xm3 (drain in), C of xr3 (drain rg), B of xmb (drain pu); the
# nineteenth xr3 unit ends the last strip. Mean 1/(SA + L/2) + 1/(SB + L/2) over each group, from
# the finger file: xm3 0.305, xr3 0.304, xmb 0.298 per um. Each strip reads the same from both
# ends but for the last unit, so every group's centroid sits on the axis.
# Currents, a strip at most: vss 0.7 mA on 0.8 um of metal2 (2.2 mA) into 12 via2 cuts on the
# vss strap; in 0.6 mA on 0.6 um (1.7 mA) into 3 cuts on the in spine (1.4 mA); a column 0.05 mA
# into one via1 cut.
set sink_devices {M {xm3 in vbu} C {xr3 rg vbu} B {xmb pu vbu}}
set sink_rails {vss {-2.3 -1.5} in {-0.3 0.3} rg {0.9 1.3} pu {1.7 2.1}}
set sink_patterns {MMBMCMMMCMBMM MMMCMMCMMCMMM MMMMMCMCMMMMM CBMMMMMMMMBCc}
set y_sink 5.0
set index 0
foreach pattern $sink_patterns {
    set y [expr {$y_sink + 7.0 * $index}]
    lassign [strip sink_strip$index n50 5 0.5 $axis $y $pattern $sink_devices $sink_rails {vbu {3.2 3.7}}] left right
    set sink_edge($index) [list $left $right $y]
    incr index
}
set y_sink_top [expr {$y + 3.7}]

# M1 and its copy: A is a pair of M1 fingers (drain out), R of its copy (drain ref)
# The copy's pairs stand second from each end; mean 1/(SA + L/2) + 1/(SB + L/2) is 0.571 per um
# for M1 and 0.605 for the copy.
# Currents: M1 2.2 mA and its copy 0.55 mA. vss 2.8 mA on 1.0 um of metal2 (2.8 mA), half each way
# from the strap, into 12 via2 cuts (5.8 mA); out 2.2 mA on 1.0 um into 6 cuts on the out spine
# (2.9 mA); a column 0.28 mA into two via1 cuts (0.58 mA) and at least three mcon cuts (1.1 mA).
set y_input [expr {$y_sink_top + 0.6 + 4.4}]
lassign [strip input_strip n18 4.375 0.18 $axis $y_input ARAAAAAARA \
    {A {xm1 out in} R {xr1 ref rg}} \
    {vss {-2.05 -1.05} out {-0.5 0.5} ref {1.05 1.75}} \
    {in {3.0 3.5} rg {3.9 4.4}} 1] input_left input_right

# Resistor row: Rf pair outside, the copy's pair inside, a shorted dummy at each end
# Rf carries 1.9 mA, 0.95 mA a unit: each head has 35 via1 cuts (10 mA) over its whole metal1
# onto a 1.6 um metal2 rail (4.5 mA), which meets its spine through 12 via2 cuts (5.8 mA). The
# rails lie over the resistor bodies to halve their resistance; the polysilicon contacts of the
# heads keep about 5 ohm a head in the extraction with wire resistance. The copy's string carries
# 0.5 mA through 4 via1 cuts (1.2 mA) at each end and 2 via2 cuts (1.0 mA).
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 2.25 guard 0]
set y_resistor [expr {$y_input + 4.4 + 0.6 + 3.3}]
set resistor_pitch 4.5
set resistor_bands {out {0.4 2.0} rg {2.3 3.0} ref {2.3 3.0} in {-2.0 -0.4}}
# Rf heads take via1 over their whole metal1
set resistor_heads {out {1.2 3.085} in {-3.085 -1.2}}
# the copy's ref pad lies under the ref spine, so its via and rail stay there
lassign $spine(ref) s0 s1
set resistor_via(ref) [list [expr {$axis + $s0}] [expr {$axis + $s1}]]
set index 0
foreach {name top bottom} {dummy_left vss vss feedback1 out in copy_feedback2 rg middle
        copy_feedback1 ref middle feedback2 out in dummy_right vss vss} {
    set x [expr {$axis + ($index - 2.5) * $resistor_pitch}]
    place $resistor $name $x $y_resistor
    set resistor_x($name) $x
    foreach net [list $top $bottom] sign {1 -1} {
        if {$net in {vss middle}} continue
        lassign [dict get $resistor_bands $net] b0 b1
        set v0 [expr {$x - 1.25}]
        set v1 [expr {$x + 1.25}]
        if {[info exists resistor_via($net)]} {
            lassign $resistor_via($net) v0 v1
        }
        if {[dict exists $resistor_heads $net]} {
            lassign [dict get $resistor_heads $net] b0 b1
            rect metal2 $v0 [expr {$y_resistor + $b0}] $v1 [expr {$y_resistor + $b1}]
        }
        rect via1 [expr {$v0 + 0.05}] [expr {$y_resistor + $b0 + 0.06}] [expr {$v1 - 0.05}] [expr {$y_resistor + $b1 - 0.06}]
        lappend resistor_reach($net) $v0 $v1
    }
    incr index
}
foreach net {out in rg ref} {
    lassign [dict get $resistor_bands $net] b0 b1
    set xs $resistor_reach($net)
    rail $net [expr {[tcl::mathfunc::min {*}$xs] - 0.05}] [expr {$y_resistor + $b0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.05}] [expr {$y_resistor + $b1}]
}
# copy string midpoint, and the dummies shorted and tied to the tap strips beside them
rect metal1 $resistor_x(copy_feedback2) [expr {$y_resistor - 3.145}] $resistor_x(copy_feedback1) [expr {$y_resistor - 2.6}]
set tap_left [expr {$axis - 14.4}]
set tap_right [expr {$axis + 13.6}]
foreach name {dummy_left dummy_right} {
    set x $resistor_x($name)
    rect metal1 [expr {$x - 1.405}] [expr {$y_resistor - 3.145}] [expr {$x + 1.405}] [expr {$y_resistor + 3.145}]
    set tap_x [expr {$name eq "dummy_left" ? $tap_left + 0.4 : $tap_right + 0.4}]
    rect metal1 [expr {min($x, $tap_x)}] [expr {$y_resistor - 0.5}] [expr {max($x, $tap_x)}] [expr {$y_resistor + 0.5}]
}
set y_resistor_top [expr {$y_resistor + 3.4}]

# pFET loads, the copy's loads and the diode in one well
# Units of 4/0.4: M is a pair of xmp (drain out), C of xrp (drain ref), D of xmd (diode, drain
# pu); the forty-first xrp unit ends the last strip. The diode pairs stand third from the ends of
# the two middle strips, 6.9 um from the well's edge. Mean 1/(SA + L/2) + 1/(SB + L/2): xmp
# 0.276, xrp 0.276, xmd 0.280 per um. The strips read the same from both ends but for the last
# unit, so every group's centroid sits on the axis.
# Currents, a strip at most: vdd 0.9 mA on 0.8 um of metal2 (2.2 mA) into 12 via2 cuts on the vdd
# strap; out 0.8 mA on 0.4 um (1.1 mA) into 3 cuts on the out spine (1.4 mA); a column 0.05 mA.
set load_devices {M {xmp out pu} C {xrp ref pu} D {xmd pu pu}}
set load_rails {vdd {-1.85 -1.05} out {-0.2 0.2} ref {0.75 1.15} pu {1.5 1.9}}
set load_patterns {MMMMMCMMMMMMCMMMMM MMMMCMMMMMMMMCMMMM CCDCMMMMCCMMMMCDCC MMDCCMMMMMMMMCCDMM
    MMMMMMCMMMCMMMMMM MMMMMMMCMCMMMMMMMc}
set well_bottom [expr {$y_resistor_top + 1.2}]
set y_load [expr {$well_bottom + 4.0}]
set index 0
foreach pattern $load_patterns {
    set y [expr {$y_load + 6.5 * $index}]
    lassign [strip load_strip$index p40 4 0.4 $axis $y $pattern $load_devices $load_rails {pu {2.8 3.3}}] left right
    set load_edge($index) [list $left $right $y]
    incr index
}
set well_top [expr {$y + 3.3 + 2.0}]

# Well with a vdd tap strip down each side, tied to every strip's vdd rail
set well_left [expr {$axis - 16.6}]
set well_right [expr {$axis + 16.6}]
rect nwell $well_left $well_bottom $well_right $well_top
foreach x0 [list [expr {$axis - 14.8}] [expr {$axis + 14.0}]] {
    tap nsubdiff nsubdiffcont $x0 [expr {$well_bottom + 0.8}] [expr {$x0 + 0.8}] [expr {$well_top - 0.8}]
}
for {set index 0} {$index < 6} {incr index} {
    set y [lindex $load_edge($index) 2]
    rect metal2 [expr {$axis - 14.8}] [expr {$y - 1.85}] [expr {$axis + 14.8}] [expr {$y - 1.05}]
    foreach x [list [expr {$axis - 14.4}] [expr {$axis + 14.4}]] {
        via1 $x [expr {$y - 1.85}] [expr {$y - 1.05}]
    }
}

# Substrate tap strips beside the nMOS devices, and each sink strip's vss rail to them
foreach x0 [list $tap_left $tap_right] {
    tap psubdiff psubdiffcont $x0 0.15 [expr {$x0 + 0.8}] $y_resistor_top
}
for {set index 0} {$index < 4} {incr index} {
    set y [lindex $sink_edge($index) 2]
    rect metal2 [expr {$tap_left}] [expr {$y - 2.3}] [expr {$tap_right + 0.8}] [expr {$y - 1.5}]
    foreach x [list [expr {$tap_left + 0.4}] [expr {$tap_right + 0.4}]] {
        via1 $x [expr {$y - 2.3}] [expr {$y - 1.5}]
    }
}

# MIM capacitors: rg below, ref above; bottom plates joined on metal3 and tied to the ring
# Top plates meet metal4 straps to the rg and ref spines (no DC current).
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set x_capacitor [expr {$axis + 16.6 + 1.0 + 15.93}]
set y_capacitor_low [expr {$y_input + 7.0}]
set y_capacitor_high [expr {$y_capacitor_low + 33.5}]
set index 0
foreach {name net row column} {gate_capacitor1 rg low 0 gate_capacitor2 rg low 1
        output_capacitor1 ref high 0 output_capacitor2 ref high 1} {
    set x [expr {$x_capacitor + 33.5 * $column}]
    set y [set y_capacitor_$row]
    place $capacitor $name $x $y
    # top plate stub down to its strap below the cap
    rect metal4 [expr {$x - 1.73}] [expr {$y - 16.6}] [expr {$x + 0.27}] [expr {$y - 14.0}]
    set capacitor_right [expr {$x + 15.93}]
}
foreach net {rg ref} row {low high} {
    set y [set y_capacitor_$row]
    lassign $spine($net) s0 s1
    rect metal4 [expr {$axis + $s0}] [expr {$y - 16.6}] [expr {$x_capacitor + 33.5}] [expr {$y - 15.6}]
    via3 [expr {$axis + $s0}] [expr {$y - 16.6}] [expr {$axis + $s1}] [expr {$y - 15.6}]
    set spine_low($net) [expr {min($spine_low($net), $y - 16.6)}]
    set spine_high($net) [expr {max($spine_high($net), $y - 15.6)}]
}
set plate_left [expr {$x_capacitor - 15.93}]
rect metal3 $plate_left [expr {$y_capacitor_low - 15.2}] $capacitor_right [expr {$y_capacitor_high + 15.2}]

# Substrate ring
set ring_right [expr {$capacitor_right + 1.5}]
set ring_top [expr {max($well_top, $y_capacitor_high + 15.2) + 1.5}]
foreach {x0 y0 x1 y1} [list 0 0 $ring_right 0.8  0 [expr {$ring_top - 0.8}] $ring_right $ring_top \
        0 0 0.8 $ring_top  [expr {$ring_right - 0.8}] 0 $ring_right $ring_top] {
    tap psubdiff psubdiffcont $x0 $y0 $x1 $y1
}
# capacitor plates to the ring on its right side
rect metal3 [expr {$capacitor_right - 0.5}] [expr {$y_capacitor_low - 15.2}] [expr {$ring_right - 0.15}] [expr {$y_capacitor_low - 10.0}]
rect metal2 [expr {$ring_right - 0.8}] [expr {$y_capacitor_low - 15.2}] [expr {$ring_right - 0.15}] [expr {$y_capacitor_low - 10.0}]
via2 [expr {$ring_right - 0.8}] [expr {$y_capacitor_low - 15.2}] [expr {$ring_right - 0.15}] [expr {$y_capacitor_low - 10.0}]
rect via1 [expr {$ring_right - 0.7}] [expr {$y_capacitor_low - 15.1}] [expr {$ring_right - 0.25}] [expr {$y_capacitor_low - 10.1}]
# tap strips to the ring at the bottom, and the vss strap to the ring
foreach x0 [list $tap_left $tap_right] {
    rect metal1 [expr {$x0 + 0.15}] 0.15 [expr {$x0 + 0.65}] 1.0
}
lassign $spine(vss) s0 s1
rect metal2 [expr {$axis + $s0}] 0.15 [expr {$axis + $s1}] 0.65
via2 [expr {$axis + $s0}] 0.15 [expr {$axis + $s1}] 0.65
rect via1 [expr {$axis + $s0 + 0.05}] 0.21 [expr {$axis + $s1 - 0.05}] 0.59
set spine_low(vss) 0.15

# Spines and ports
# vss strap 2.4 um of metal3 (16 mA) carries 5.1 mA; vdd strap 2.4 um carries 5.1 mA; in and out
# spines 1.2 um (8 mA) carry 1.9 and 4.1 mA; the port of each supply sits at the middle of its
# strap, so that the current splits both ways from there.
foreach net [array names spine] {
    lassign $spine($net) s0 s1
    rect metal3 [expr {$axis + $s0}] $spine_low($net) [expr {$axis + $s1}] $spine_high($net)
}
# in and out are labelled where they meet M1, the others at the middles of their spines
set label_y(in) [expr {$y_input + 3.0}]
set label_y(out) [expr {$y_input - 0.3}]
foreach net {in out ref vbu vdd vss} {
    lassign $spine($net) s0 s1
    if {[info exists label_y($net)]} {
        set middle $label_y($net)
    } else {
        set middle [expr {($spine_low($net) + $spine_high($net)) / 2.0}]
    }
    box [grid [expr {$axis + $s0 + 0.05}]]um [grid $middle]um [grid [expr {$axis + $s1 - 0.05}]]um [grid [expr {$middle + 0.6}]]um
    label $net c metal3
    port make
}

close $fingers

# GDS in the current folder
select top cell
gds write preamp.gds
quit -noprompt
