# Diffusion stress on an extracted netlist
#
# Usage: tclsh scripts/stress.tcl FINGERS EXT NETLIST OUT
#
# Magic writes no sa or sb, so the extracted netlist simulates every finger without the kit's
# length-of-diffusion effect. The layout scripts write each finger's channel and its drawn SA and SB
# (FINGERS: "instance x0 y0 x1 y1 sa sb" in um); Magic's flat extraction (EXT) gives each device's
# position and terminal nets. Each extracted MOS device takes the SA and SB of the finger that holds
# its position, and each MOS line of NETLIST (from signoff extract) takes those of an extracted device
# with the same model, size and nets. Parallel fingers on the same nets are interchangeable, so their
# order does not matter. A net that the layout leaves unlabelled (a_X_Y#) matches any net of the
# netlist that no label names. Every mismatch, leftover or garbled line is an error.

namespace eval stress {}

# Whitespace tokens, with quoted strings kept whole
proc stress::tokens {line} {
    set result {}
    foreach {whole quoted bare} [regexp -all -inline {"([^"]*)"|(\S+)} $line] {
        lappend result [expr {$quoted ne "" || [string index $whole 0] eq "\"" ? $quoted : $bare}]
    }
    return $result
}

# Finger rectangles: list of {instance x0 y0 x1 y1 sa sb}
proc stress::read_fingers {path} {
    set handle [open $path]
    set fingers {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 7} {
            close $handle
            error "$path:$number: expected 'instance x0 y0 x1 y1 sa sb': $line"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                close $handle
                error "$path:$number: not a number: $value"
            }
        }
        lassign $line name x0 y0 x1 y1 sa sb
        if {$x1 <= $x0 || $y1 <= $y0 || $sa < 0 || $sb < 0} {
            close $handle
            error "$path:$number: empty channel or negative SA or SB: $line"
        }
        lappend fingers [list $name $x0 $y0 $x1 $y1 $sa $sb]
    }
    close $handle
    if {[llength $fingers] == 0} {
        error "$path: no fingers"
    }
    return $fingers
}

# MOS devices of a flat Magic .ext: list of {model x y w l gate bulk {source drain}} in um
proc stress::read_ext {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)\s*$} $text -> lambda] || ![string is double -strict $lambda]} {
        error "$path: no scale line"
    }
    # Magic 8.3 writes the internal unit in centimicrons times 1e6 (500000 for 5 nm)
    set unit [expr {$lambda * 1e-8}]
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} continue
        set fields [stress::tokens $line]
        set model [lindex $fields 2]
        if {![regexp {_[np]fet_} $model]} continue
        lassign [lrange $fields 3 6] x0 y0
        set rest [lrange $fields 7 end]
        set parameters {}
        while {[llength $rest] > 0 && [regexp {^(\w+)=(\S+)$} [lindex $rest 0] -> key value]} {
            dict set parameters $key $value
            set rest [lrange $rest 1 end]
        }
        # substrate, then gate, source and drain each with a length and attributes
        if {[llength $rest] != 10 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "$path: unreadable device line: $line"
        }
        lassign $rest bulk gate - - source - - drain - -
        lappend devices [list $model [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
                             [expr {[dict get $parameters w] * $unit}] [expr {[dict get $parameters l] * $unit}] \
                             $gate $bulk [lsort [list $source $drain]]]
    }
    if {[llength $devices] == 0} {
        error "$path: no MOS devices"
    }
    return $devices
}

# Finger that holds a point, within 10 nm
proc stress::finger_at {fingers x y} {
    set found {}
    foreach finger $fingers {
        lassign $finger name x0 y0 x1 y1
        if {$x >= $x0 - 0.01 && $x <= $x1 + 0.01 && $y >= $y0 - 0.01 && $y <= $y1 + 0.01} {
            lappend found $finger
        }
    }
    if {[llength $found] != 1} {
        error [format "%d fingers hold the device at %.3f %.3f um" [llength $found] $x $y]
    }
    return [lindex $found 0]
}

# Magic names an unlabelled net by a corner, n standing for a minus sign (a_n5559_n3760#)
proc stress::unnamed {net} {
    return [regexp {^a_n?\d+_n?\d+#$|/} $net]
}

# Net of the layout against a net of the netlist
# An unlabelled net takes the first netlist net that it matches and keeps it, so two unlabelled
# nets can never stand for one netlist net, nor one for two.
proc stress::same_net {layout netlist named} {
    upvar 1 pairing pairing
    set netlist [string tolower $netlist]
    if {![stress::unnamed $layout]} {
        return [expr {[string tolower $layout] eq $netlist}]
    }
    if {[dict exists $pairing layout:$layout]} {
        return [expr {[dict get $pairing layout:$layout] eq $netlist}]
    }
    return [expr {$netlist ni $named && ![dict exists $pairing netlist:$netlist]}]
}

# Record the pairing of unlabelled nets that a match used
proc stress::pair_nets {layout_nets netlist_nets} {
    upvar 1 pairing pairing
    foreach layout $layout_nets netlist $netlist_nets {
        set netlist [string tolower $netlist]
        if {[stress::unnamed $layout] && ![dict exists $pairing layout:$layout]} {
            dict set pairing layout:$layout $netlist
            dict set pairing netlist:$netlist $layout
        }
    }
}

# Netlist text with sa and sb on every MOS line
proc stress::apply {fingers devices text} {
    # SA and SB of each extracted device
    set pool {}
    set named {}
    foreach device $devices {
        lassign $device model x y w l gate bulk terminals
        lassign [stress::finger_at $fingers $x $y] - - - - - sa sb
        lappend pool [list $model $w $l $gate $bulk $terminals $sa $sb]
        foreach net [concat $gate $bulk $terminals] {
            if {![stress::unnamed $net]} {
                lappend named [string tolower $net]
            }
        }
    }

    set output {}
    set pairing {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} $line \
                  -> drain gate source bulk model parameters]} {
            lappend output $line
            continue
        }
        if {[regexp -nocase {(^|\s)s[ab]=} $parameters]} {
            error "netlist line $number already has sa or sb: $line"
        }
        if {![regexp {(?:^|\s)w=(\S+)} $parameters -> w] || ![regexp {(?:^|\s)l=(\S+)} $parameters -> l]} {
            error "netlist line $number has no w or l: $line"
        }
        set terminals [lsort [list [string tolower $source] [string tolower $drain]]]
        set found -1
        set index 0
        foreach entry $pool {
            lassign $entry entry_model entry_w entry_l entry_gate entry_bulk entry_terminals
            if {$entry_model eq $model && abs($entry_w - $w) < 0.005 && abs($entry_l - $l) < 0.005
                && [stress::same_net $entry_gate $gate $named] && [stress::same_net $entry_bulk $bulk $named]} {
                lassign $entry_terminals first second
                lassign $terminals one two
                if {[stress::same_net $first $one $named] && [stress::same_net $second $two $named]} {
                    stress::pair_nets [list $entry_gate $entry_bulk $first $second] [list $gate $bulk $one $two]
                    set found $index
                    break
                }
                if {[stress::same_net $first $two $named] && [stress::same_net $second $one $named]} {
                    stress::pair_nets [list $entry_gate $entry_bulk $first $second] [list $gate $bulk $two $one]
                    set found $index
                    break
                }
            }
            incr index
        }
        if {$found < 0} {
            error "netlist line $number matches no extracted finger: $line"
        }
        lassign [lindex $pool $found] - - - - - - sa sb
        set pool [lreplace $pool $found $found]
        lappend output [format "%s sa=%.4g sb=%.4g" $line $sa $sb]
    }
    if {[llength $pool] > 0} {
        error "[llength $pool] extracted fingers match no netlist line, the first [lindex $pool 0]"
    }
    return [join $output \n]
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/stress.tcl FINGERS EXT NETLIST OUT"
        exit 2
    }
    lassign $argv fingers_path ext_path netlist_path out_path
    if {[catch {
        set fingers [stress::read_fingers $fingers_path]
        set devices [stress::read_ext $ext_path]
        set handle [open $netlist_path]
        set text [read $handle]
        close $handle
        set result [stress::apply $fingers $devices $text]
    } message]} {
        puts stderr "stress: $message"
        exit 1
    }
    set handle [open $out_path w]
    puts $handle "* written by scripts/stress.tcl: $netlist_path with the drawn SA and SB of $fingers_path"
    puts -nonewline $handle $result
    close $handle
    puts "stress: [llength $devices] fingers given SA and SB in $out_path"
}
