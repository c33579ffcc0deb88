# PRBS7 eye measurement
#
# Usage: tclsh scripts/eye.tcl -file WRDATA (-rate BITS_PER_S | -ui SECONDS) -start SECONDS
#            (-bits N | -length SECONDS) [-first INDEX]
#
# WRDATA is what ngspice's wrdata writes for one vector: time and the differential value.
# Bit k of the window is PRBS7 bit (first + k), as scripts/prbs.tcl sends it, and a one
# must be positive. The bits are known, so an inverted or misaligned trace reads as closed.

source [file join [file dirname [file normalize [info script]]] prbs.tcl]

namespace eval eye {
    variable steps_per_ui 64
    variable min_points_per_ui 4
    # heights this close count as equal, so a flat-topped eye reads at its centre
    variable tie 1e-6
}

# Read a wrdata file of one vector
proc eye::read_trace {path} {
    if {![file isfile $path]} {
        error "eye: trace file '$path' not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        # wr_vecnames puts the vector names on the first line
        if {![llength $times] && $number == 1 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "eye: $path line $number has [llength $fields] columns, expected time and one value"
        }
        lassign $fields time value
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "eye: $path line $number: '$field' is not a number"
            }
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "eye: $path line $number: time runs backwards"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "eye: $path holds no trace"
    }
    return [list $times $values]
}

# Values of the trace at rising sample times, by linear interpolation
proc eye::sample {times values instants} {
    set samples {}
    set i 0
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        while {$i < $last - 1 && [lindex $times [expr {$i + 1}]] <= $instant} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {$t1 == $t0} {
            lappend samples $v1
        } else {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

# Time average over [from, to], trapezoidal
proc eye::mean {times values from to} {
    set area 0.0
    lassign [sample $times $values [list $from]] previous_value
    set previous_time $from
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    lassign [sample $times $values [list $to]] end_value
    set area [expr {$area + ($to - $previous_time) * ($end_value + $previous_value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

proc eye::measure {path interval start bits first} {
    variable steps_per_ui
    variable min_points_per_ui
    variable tie
    lassign [read_trace $path] times values

    # window coverage
    set step [expr {$interval / $steps_per_ui}]
    set window_end [expr {$start + $bits * $interval}]
    set last_sample [expr {$start + ($bits - 1) * $interval + (2 * $steps_per_ui - 1) * $step}]
    set need_end [expr {max($window_end, $last_sample)}]
    if {[lindex $times 0] > $start || [lindex $times end] < $need_end} {
        error [format "eye: %s covers %.6g to %.6g s, the window needs %.6g to %.6g s" $path \
                   [lindex $times 0] [lindex $times end] $start $need_end]
    }
    set inside 0
    foreach time $times {
        if {$time >= $start && $time <= $window_end} {
            incr inside
        }
    }
    if {$inside < $min_points_per_ui * $bits} {
        error "eye: $path has too few points ($inside) for $bits bits"
    }
    set pattern [lrange [prbs7 [expr {$first + $bits}]] $first end]
    if {1 ni $pattern || 0 ni $pattern} {
        error "eye: the window holds only ones or only zeros"
    }

    # fold: worst one and worst zero at each delay
    set delays {}
    set uppers {}
    set lowers {}
    for {set index 0} {$index < 2 * $steps_per_ui} {incr index} {
        set delay [expr {$index * $step}]
        set instants {}
        for {set k 0} {$k < $bits} {incr k} {
            lappend instants [expr {$start + $k * $interval + $delay}]
        }
        set upper Inf
        set lower -Inf
        foreach bit $pattern value [sample $times $values $instants] {
            if {$bit} {
                set upper [expr {min($upper, $value)}]
            } else {
                set lower [expr {max($lower, $value)}]
            }
        }
        lappend delays $delay
        lappend uppers $upper
        lappend lowers $lower
    }

    # best delay: largest opening, middle of a tied run
    set open {}
    set heights {}
    foreach upper $uppers lower $lowers {
        lappend open [expr {$lower < 0.0 && $upper > 0.0}]
        lappend heights [expr {$upper - $lower}]
    }
    set any_open [expr {1 in $open}]
    set best_height -Inf
    for {set index 0} {$index < [llength $heights]} {incr index} {
        if {$any_open && ![lindex $open $index]} continue
        set best_height [expr {max($best_height, [lindex $heights $index])}]
    }
    set run_start -1
    for {set index 0} {$index < [llength $heights]} {incr index} {
        set eligible [expr {!$any_open || [lindex $open $index]}]
        if {$eligible && [lindex $heights $index] >= $best_height - $tie} {
            if {$run_start < 0} {
                set run_start $index
            }
            set run_end $index
        } elseif {$run_start >= 0} {
            break
        }
    }
    set best [expr {($run_start + $run_end) / 2}]

    # open span around the best delay, edges interpolated on the margin to 0 V
    set width 0.0
    if {$any_open} {
        set left $best
        while {$left > 0 && [lindex $open [expr {$left - 1}]]} {
            incr left -1
        }
        set right $best
        while {$right < [llength $open] - 1 && [lindex $open [expr {$right + 1}]]} {
            incr right
        }
        set from [lindex $delays $left]
        if {$left > 0} {
            set from [expr {[lindex $delays $left] - $step * [edge_share $uppers $lowers $left [expr {$left - 1}]]}]
        }
        set to [lindex $delays $right]
        if {$right < [llength $open] - 1} {
            set to [expr {[lindex $delays $right] + $step * [edge_share $uppers $lowers $right [expr {$right + 1}]]}]
        }
        set width [expr {min(1.0, ($to - $from) / $interval)}]
    }

    set upper [lindex $uppers $best]
    set lower [lindex $lowers $best]
    return [dict create \
                height_mv [expr {$any_open ? 1e3 * ($upper - $lower) : 0.0}] \
                width_ui $width \
                upper_mv [expr {1e3 * $upper}] \
                lower_mv [expr {1e3 * $lower}] \
                best_delay_ps [expr {1e12 * [lindex $delays $best]}] \
                mean_mv [expr {1e3 * [mean $times $values $start $window_end]}]]
}

# Share of a step from an open delay to where the margin to 0 V crosses zero
proc eye::edge_share {uppers lowers inner outer} {
    set inside [expr {min([lindex $uppers $inner], -[lindex $lowers $inner])}]
    set outside [expr {min([lindex $uppers $outer], -[lindex $lowers $outer])}]
    return [expr {$inside / ($inside - $outside)}]
}

proc eye::main {arguments} {
    if {[llength $arguments] % 2} {
        error "eye: options come in pairs: -file (-rate | -ui) -start (-bits | -length) \[-first\]"
    }
    set options [dict merge {-first 0} $arguments]
    dict for {key value} $options {
        if {$key ni {-file -rate -ui -start -bits -length -first}} {
            error "eye: unknown option $key"
        }
        if {$key ne "-file" && ![string is double -strict $value]} {
            error "eye: $key needs a number, got '$value'"
        }
    }
    if {![dict exists $options -file] || ![dict exists $options -start]} {
        error "eye: need -file and -start"
    }
    if {[dict exists $options -rate] == [dict exists $options -ui]} {
        error "eye: give exactly one of -rate and -ui"
    }
    if {[dict exists $options -bits] == [dict exists $options -length]} {
        error "eye: give exactly one of -bits and -length"
    }
    set interval [expr {[dict exists $options -ui] ? [dict get $options -ui] : 1.0 / [dict get $options -rate]}]
    if {$interval <= 0} {
        error "eye: the unit interval must be positive"
    }
    if {[dict exists $options -bits]} {
        set bits [dict get $options -bits]
    } else {
        set bits [expr {round([dict get $options -length] / $interval)}]
    }
    set first [dict get $options -first]
    if {![string is integer -strict $bits] || $bits < 2
            || ![string is integer -strict $first] || $first < 0} {
        error "eye: need two or more whole bits and a first index of zero or more"
    }

    set file [dict get $options -file]
    puts "eye: folding $bits bits of $file from [dict get $options -start] s"
    set result [measure $file $interval [dict get $options -start] $bits $first]
    dict for {name value} $result {
        puts [format "%s = %.3f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {eye::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
