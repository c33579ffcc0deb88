# Stage fits for the behavioural model
#
# model_fit::read_ac reads an ngspice wrdata file of an AC sweep (frequency, then the real and
# imaginary part of each node). model_fit::stage fits the ratio of two nodes with a rational
# function of chosen orders, by Sanathanan-Koerner iteration on the relative error, and returns
# it as a gain and a cascade of sections, each a real zero (or none) over a real pole or a pole
# pair. model_fit::limiter_fit fits a limiter of chosen sharpness to steps at several levels.
# model_fit::crossing reads a chain's 1-dB input from stepped levels, model_fit::one_db_search
# finds it on the model, model_fit::worst picks the largest error of a set, and
# model_fit::cable_lines writes the cable stage of the model. Every proc raises an error on a
# missing, garbled or unfittable input.

source [file join [file dirname [file normalize [info script]]] linear.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] cable cable.tcl]

namespace eval model_fit {
    variable pi [expr {acos(-1.0)}]
    # frequency scale of the fit polynomials, for conditioning
    variable scale [expr {2.0 * acos(-1.0) * 1e9}]
    variable iterations 12
}

# Complex arithmetic on {re im} pairs
proc model_fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model_fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "model_fit: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model_fit::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# Polynomial with real coefficients (lowest power first) at a complex point
proc model_fit::polyval {coefficients point} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        set value [cmul $value $point]
        lset value 0 [expr {[lindex $value 0] + $coefficient}]
    }
    return $value
}

# Read an AC sweep written by wrdata with real and imaginary columns
# Returns a dict: frequency (list) and, for each node NAME of a column pair real(node_NAME)
# imag(node_NAME), NAME (list of {re im}).
proc model_fit::read_ac {path} {
    if {![file isfile $path]} {
        error "model_fit: AC file '$path' not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "frequency" || [llength $header] < 3 || [llength $header] % 2 != 1} {
        error "model_fit: $path has no 'frequency real(...) imag(...)' header"
    }
    set names {}
    foreach {real imaginary} [lrange $header 1 end] {
        if {![regexp {^real\(node_(\w+)\)$} $real -> name] || $imaginary ne "imag(node_$name)"} {
            error "model_fit: $path header has '$real $imaginary', not a real and imaginary pair"
        }
        lappend names $name
    }

    set frequencies {}
    set columns [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != [llength $header]} {
            error "model_fit: $path line $number has [llength $fields] columns, expected [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "model_fit: $path line $number: '$field' is not a number"
            }
        }
        set frequency [lindex $fields 0]
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "model_fit: $path line $number: frequency does not rise"
        }
        lappend frequencies $frequency
        foreach name $names {real imaginary} [lrange $fields 1 end] {
            dict lappend columns $name [list $real $imaginary]
        }
    }
    if {[llength $frequencies] < 8} {
        error "model_fit: $path holds [llength $frequencies] frequencies, too few to fit"
    }
    return [dict merge [dict create frequency $frequencies] $columns]
}

# Ratio of two node columns, point by point
proc model_fit::ratio {numerators denominators} {
    set values {}
    foreach a $numerators b $denominators {
        lappend values [cdiv $a $b]
    }
    return $values
}

# Solve a small dense system
proc model_fit::solve {matrix vector} {
    if {[catch {linear::solve $matrix $vector} solution]} {
        error "model_fit: $solution in the fit"
    }
    return $solution
}

# Rational fit N(s)/D(s), N of order zeros, D of order poles with D(0) = 1
# Coefficients are in powers of s/scale. Each point is weighted by 1/|H|, so the fit follows
# the relative error, close to an error in dB and degrees.
proc model_fit::rational {frequencies values zeros poles} {
    variable pi
    variable scale
    variable iterations
    if {$zeros < 0 || $poles < 1 || $zeros > $poles} {
        error "model_fit: orders $zeros over $poles are not a proper rational function"
    }
    set unknowns [expr {$zeros + 1 + $poles}]
    if {2 * [llength $frequencies] < 2 * $unknowns} {
        error "model_fit: [llength $frequencies] points are too few for $unknowns coefficients"
    }
    set points {}
    foreach frequency $frequencies value $values {
        set magnitude [cabs $value]
        if {$magnitude == 0.0} {
            error "model_fit: zero response at $frequency Hz"
        }
        lappend points [list [list 0.0 [expr {2.0 * $pi * $frequency / $scale}]] $value $magnitude]
    }

    set denominator [concat 1.0 [lrepeat $poles 0.0]]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # rows of N(s) - H (D(s) - 1) = H, weighted by 1/|H D_previous|
        set rows {}
        set targets {}
        foreach point $points {
            lassign $point s value magnitude
            set weight [expr {1.0 / ($magnitude * [cabs [polyval $denominator $s]])}]
            set real_row {}
            set imaginary_row {}
            set power {1.0 0.0}
            for {set k 0} {$k <= $zeros} {incr k} {
                lappend real_row [expr {$weight * [lindex $power 0]}]
                lappend imaginary_row [expr {$weight * [lindex $power 1]}]
                set power [cmul $power $s]
            }
            set power $s
            for {set k 1} {$k <= $poles} {incr k} {
                set term [cmul $value $power]
                lappend real_row [expr {-$weight * [lindex $term 0]}]
                lappend imaginary_row [expr {-$weight * [lindex $term 1]}]
                set power [cmul $power $s]
            }
            lappend rows $real_row $imaginary_row
            lappend targets [expr {$weight * [lindex $value 0]}] [expr {$weight * [lindex $value 1]}]
        }

        # normal equations, columns scaled to unit norm
        set norms {}
        for {set a 0} {$a < $unknowns} {incr a} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $a] ** 2}]
            }
            lappend norms [expr {$sum > 0 ? sqrt($sum) : 1.0}]
        }
        set normal {}
        set right {}
        for {set a 0} {$a < $unknowns} {incr a} {
            set line {}
            for {set b 0} {$b < $unknowns} {incr b} {
                set sum 0.0
                foreach row $rows {
                    set sum [expr {$sum + [lindex $row $a] * [lindex $row $b]}]
                }
                lappend line [expr {$sum / ([lindex $norms $a] * [lindex $norms $b])}]
            }
            lappend normal $line
            set sum 0.0
            foreach row $rows target $targets {
                set sum [expr {$sum + [lindex $row $a] * $target}]
            }
            lappend right [expr {$sum / [lindex $norms $a]}]
        }
        set solution {}
        foreach value [solve $normal $right] norm $norms {
            lappend solution [expr {$value / $norm}]
        }
        set numerator [lrange $solution 0 $zeros]
        set denominator [concat 1.0 [lrange $solution [expr {$zeros + 1}] end]]
    }
    return [list $numerator $denominator]
}

# Roots of a real polynomial (lowest power first), as {re im} pairs, by Durand-Kerner
# A root whose imaginary part is below 1e-7 of its size is returned as real.
proc model_fit::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0.0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set order [expr {[llength $coefficients] - 1}]
    if {$order < 1} {
        return {}
    }
    set leading [lindex $coefficients end]
    set monic {}
    foreach coefficient $coefficients {
        lappend monic [expr {$coefficient / $leading}]
    }
    if {$order == 1} {
        return [list [list [expr {-[lindex $monic 0]}] 0.0]]
    }

    # start on a circle of the Cauchy bound, off the real axis
    set radius 1.0
    foreach coefficient [lrange $monic 0 end-1] {
        set radius [expr {max($radius, 1.0 + abs($coefficient))}]
    }
    set estimates {}
    for {set k 0} {$k < $order} {incr k} {
        set angle [expr {2.0 * acos(-1.0) * $k / $order + 0.4}]
        lappend estimates [list [expr {0.5 * $radius * cos($angle)}] [expr {0.5 * $radius * sin($angle)}]]
    }
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set largest 0.0
        for {set k 0} {$k < $order} {incr k} {
            set point [lindex $estimates $k]
            set divisor {1.0 0.0}
            for {set j 0} {$j < $order} {incr j} {
                if {$j == $k} continue
                set other [lindex $estimates $j]
                set divisor [cmul $divisor [list [expr {[lindex $point 0] - [lindex $other 0]}] \
                                                 [expr {[lindex $point 1] - [lindex $other 1]}]]]
            }
            set step [cdiv [polyval $monic $point] $divisor]
            lset estimates $k [list [expr {[lindex $point 0] - [lindex $step 0]}] \
                                    [expr {[lindex $point 1] - [lindex $step 1]}]]
            set largest [expr {max($largest, [cabs $step] / max(1e-30, [cabs $point]))}]
        }
        if {$largest < 1e-14} break
    }
    set result {}
    foreach root $estimates {
        lassign $root re im
        if {abs($im) < 1e-7 * hypot($re, $im)} {
            set im 0.0
        }
        lappend result [list $re $im]
    }
    return $result
}

# Fit one stage: gain and sections
# Returns a dict: gain (at 0 Hz), sections (list of {zero_hz zero_q pole_hz pole_q}), worst_db
# and worst_degrees (fit error over the points). A section's numerator is 1 for zero_hz = 0,
# 1 + s/wz for zero_q = 0, or 1 + s/(zero_q wz) + (s/wz)^2, with wz = 2 pi zero_hz; a negative
# zero_hz or zero_q puts the zeros in the right half plane. Its denominator is 1 + s/wp for
# pole_q = 0, or 1 + s/(pole_q wp) + (s/wp)^2.
proc model_fit::stage {frequencies values zeros poles} {
    variable scale
    variable pi
    lassign [rational $frequencies $values $zeros $poles] numerator denominator
    set gain [lindex $numerator 0]
    if {$gain == 0.0} {
        error "model_fit: the fit has no gain at 0 Hz"
    }
    set hertz [expr {$scale / (2.0 * $pi)}]

    # zeros: real, or pairs with a signed Q
    set real_zeros {}
    set zero_pairs {}
    foreach root [roots $numerator] {
        lassign $root re im
        if {$im == 0.0} {
            lappend real_zeros [expr {-$re * $hertz}]
        } elseif {$im > 0} {
            set w0 [expr {hypot($re, $im)}]
            lappend zero_pairs [list [expr {$w0 * $hertz}] [expr {$w0 / (-2.0 * $re)}]]
        }
    }

    # poles: left half plane only
    set real_poles {}
    set pole_pairs {}
    foreach root [roots $denominator] {
        lassign $root re im
        if {$re >= 0} {
            error [format "model_fit: the fit put a pole in the right half plane (%.3g%+.3gj GHz)" \
                       [expr {$re * $hertz / 1e9}] [expr {$im * $hertz / 1e9}]]
        }
        if {$im == 0.0} {
            lappend real_poles [expr {-$re * $hertz}]
        } elseif {$im > 0} {
            set w0 [expr {hypot($re, $im)}]
            lappend pole_pairs [list [expr {$w0 * $hertz}] [expr {$w0 / (-2.0 * $re)}]]
        }
    }
    set real_poles [lsort -real $real_poles]
    set real_zeros [lsort -real -command [list apply {{a b} {
        expr {abs($a) < abs($b) ? -1 : (abs($a) > abs($b) ? 1 : 0)}}}] $real_zeros]

    # a zero pair needs a pole pair; two real poles stand in as one with Q under 0.5
    while {[llength $zero_pairs] > [llength $pole_pairs]} {
        if {[llength $real_poles] < 2} {
            error "model_fit: a zero pair is left without two poles"
        }
        lassign [lrange $real_poles end-1 end] p1 p2
        set real_poles [lrange $real_poles 0 end-2]
        lappend pole_pairs [list [expr {sqrt($p1 * $p2)}] [expr {sqrt($p1 * $p2) / ($p1 + $p2)}]]
    }

    # sections: each pole pair takes a zero pair, else a real zero; each real pole a real zero
    set sections {}
    foreach pair [lsort -real -index 0 $pole_pairs] {
        set zero {0.0 0.0}
        if {[llength $zero_pairs]} {
            set zero [lindex $zero_pairs 0]
            set zero_pairs [lrange $zero_pairs 1 end]
        } elseif {[llength $real_zeros]} {
            set zero [list [lindex $real_zeros 0] 0.0]
            set real_zeros [lrange $real_zeros 1 end]
        }
        lappend sections [concat $zero $pair]
    }
    foreach pole $real_poles {
        set zero {0.0 0.0}
        if {[llength $real_zeros]} {
            set zero [list [lindex $real_zeros 0] 0.0]
            set real_zeros [lrange $real_zeros 1 end]
        }
        lappend sections [concat $zero $pole 0.0]
    }
    if {[llength $real_zeros]} {
        error "model_fit: [llength $real_zeros] real zeros are left without a pole"
    }

    set result [dict create gain $gain sections $sections]
    lassign [errors $frequencies $values $result] worst_db worst_degrees
    dict set result worst_db $worst_db
    dict set result worst_degrees $worst_degrees
    return $result
}

# Response of a fitted stage at one frequency, {re im}
proc model_fit::response {fit frequency} {
    variable pi
    set w [expr {2.0 * $pi * $frequency}]
    set value [list [dict get $fit gain] 0.0]
    foreach section [dict get $fit sections] {
        lassign $section zero_hz zero_q pole_hz pole_q
        set top [factor $w $zero_hz $zero_q]
        set bottom [factor $w $pole_hz $pole_q]
        set value [cmul $value [cdiv $top $bottom]]
    }
    return $value
}

# One factor at s = jw: 1, 1 + s/w0, or 1 + s/(q w0) + (s/w0)^2
proc model_fit::factor {w hertz q} {
    variable pi
    if {$hertz == 0.0} {
        return {1.0 0.0}
    }
    set x [expr {$w / (2.0 * $pi * $hertz)}]
    if {$q == 0.0} {
        return [list 1.0 $x]
    }
    return [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]
}

# Worst error of a fit in dB and degrees
proc model_fit::errors {frequencies values fit} {
    set worst_db 0.0
    set worst_degrees 0.0
    foreach frequency $frequencies value $values {
        set ratio [cdiv [response $fit $frequency] $value]
        set db [expr {20.0 * log10([cabs $ratio])}]
        set degrees [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180.0 / acos(-1.0)}]
        if {abs($db) > abs($worst_db)} {
            set worst_db $db
        }
        if {abs($degrees) > abs($worst_degrees)} {
            set worst_degrees $degrees
        }
    }
    return [list $worst_db $worst_degrees]
}

# Peak gain over 0 Hz gain and its frequency, on a log grid from 1 MHz to 20 GHz
proc model_fit::peaking {fit} {
    set reference [cabs [response $fit 0.0]]
    set best 0.0
    set where 0.0
    for {set k 0} {$k <= 430} {incr k} {
        set frequency [expr {1e6 * pow(10.0, $k / 100.0)}]
        set magnitude [cabs [response $fit $frequency]]
        if {$magnitude > $best} {
            set best $magnitude
            set where $frequency
        }
    }
    return [list [expr {20.0 * log10($best / $reference)}] $where]
}

# Check that every value of a list is a number
proc model_fit::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "model_fit: $what '$value' is not a number"
        }
    }
}

# Fundamental gain of the limiter x -> x / (1 + |x|^order)^(1/order) for a sine of amplitude u
# (in units of the limiter's scale), over its small-signal gain
# The order sets how sharply it compresses: its gain falls as u^order while small.
proc model_fit::limiter_gain {u order} {
    variable pi
    if {$u <= 0} {
        return 1.0
    }
    set steps 200
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set x [expr {$u * sin($pi * ($k + 0.5) / $steps)}]
        set sum [expr {$sum + $x / pow(1.0 + pow($x, $order), 1.0 / $order) * sin($pi * ($k + 0.5) / $steps)}]
    }
    return [expr {2.0 * $sum / $steps / $u}]
}

# Amplitude, in units of the scale, at which the limiter's fundamental gain falls to a ratio
proc model_fit::limiter_amplitude {ratio order} {
    if {![string is double -strict $ratio] || $ratio <= 0.0 || $ratio >= 1.0} {
        error "model_fit: a gain ratio of '$ratio' is no compression"
    }
    set low 0.0
    set high 1e3
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[limiter_gain $middle $order] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Limiter of a stage from steps at several levels
# amplitudes are the stage's input amplitudes and changes its fundamental gain at each, in dB from
# small signal. For each order from 1 to 8 (golden section) the scale is set so that the largest
# compressed step is met exactly, and the order of least squared error in dB over the other steps
# is kept. The largest step must be at least `floor` dB compressed, or the stage's compression is
# too small to read and the fit fails. Returns a dict: scale (volts), order, one_db (peak volts)
# and residual_db (largest miss of a step).
proc model_fit::limiter_fit {amplitudes changes floor} {
    if {[llength $amplitudes] != [llength $changes] || [llength $amplitudes] < 2} {
        error "model_fit: need two or more amplitudes and gain changes in pairs"
    }
    numbers [concat $amplitudes $changes] "step value"
    numbers [list $floor] "floor"
    set steps [lsort -real -index 0 [lmap amplitude $amplitudes change $changes {list $amplitude $change}]]
    foreach step $steps {
        if {[lindex $step 0] <= 0} {
            error "model_fit: amplitude [lindex $step 0] is not positive"
        }
    }
    lassign [lindex $steps end] largest largest_change
    if {$largest_change > -$floor} {
        error [format "model_fit: %.3f dB at the largest step (%.4g V) is too small to read as compression (%.2f dB needed)" \
                   $largest_change $largest $floor]
    }
    set ratio [expr {pow(10.0, $largest_change / 20.0)}]
    set cost [list apply {{steps largest ratio order} {
        set scale [expr {$largest / [model_fit::limiter_amplitude $ratio $order]}]
        set sum 0.0
        foreach step $steps {
            lassign $step amplitude change
            set miss [expr {20.0 * log10([model_fit::limiter_gain [expr {$amplitude / $scale}] $order]) - $change}]
            set sum [expr {$sum + $miss * $miss}]
        }
        return $sum
    }} $steps $largest $ratio]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 1.0
    set high 8.0
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set cost_a [{*}$cost $a]
    set cost_b [{*}$cost $b]
    for {set i 0} {$i < 25} {incr i} {
        if {$cost_a < $cost_b} {
            set high $b
            set b $a
            set cost_b $cost_a
            set a [expr {$high - $golden * ($high - $low)}]
            set cost_a [{*}$cost $a]
        } else {
            set low $a
            set a $b
            set cost_a $cost_b
            set b [expr {$low + $golden * ($high - $low)}]
            set cost_b [{*}$cost $b]
        }
    }
    set order [expr {0.5 * ($low + $high)}]
    set scale [expr {$largest / [limiter_amplitude $ratio $order]}]
    set residual 0.0
    foreach step $steps {
        lassign $step amplitude change
        set miss [expr {20.0 * log10([limiter_gain [expr {$amplitude / $scale}] $order]) - $change}]
        if {abs($miss) > abs($residual)} {
            set residual $miss
        }
    }
    return [dict create scale $scale order $order residual_db $residual \
                one_db [expr {$scale * [limiter_amplitude [expr {pow(10.0, -1.0 / 20.0)}] $order]}]]
}

# Cubic expansion of a stage from steps at several levels
# A stage x (1 + K x^2) has a fundamental gain of 1 + 3/4 K A^2 at amplitude A. K is fitted to
# the steps' gain ratios by least squares; a stage whose steps fall rather than rise gets 0, its
# compression being the limiter's.
proc model_fit::expansion_fit {amplitudes changes} {
    if {[llength $amplitudes] != [llength $changes] || [llength $amplitudes] < 2} {
        error "model_fit: need two or more amplitudes and gain changes in pairs"
    }
    numbers [concat $amplitudes $changes] "step value"
    set top 0.0
    set bottom 0.0
    foreach amplitude $amplitudes change $changes {
        if {$amplitude <= 0} {
            error "model_fit: amplitude $amplitude is not positive"
        }
        set x [expr {0.75 * $amplitude * $amplitude}]
        set top [expr {$top + $x * (pow(10.0, $change / 20.0) - 1.0)}]
        set bottom [expr {$bottom + $x * $x}]
    }
    return [expr {max(0.0, $top / $bottom)}]
}

# Input at which a chain's gain has fallen 1 dB, from steps at several levels
# losses are in dB below small signal (positive for compression). The 1-dB input is interpolated
# between the two steps around it linearly in the square of the amplitude, which is exact for a
# loss that grows with the square of the input. It fails unless a step lies on each side.
proc model_fit::crossing {amplitudes losses} {
    if {[llength $amplitudes] != [llength $losses] || [llength $amplitudes] < 2} {
        error "model_fit: need two or more amplitudes and losses in pairs"
    }
    numbers [concat $amplitudes $losses] "step value"
    set steps [lsort -real -index 0 [lmap amplitude $amplitudes loss $losses {list $amplitude $loss}]]
    if {[lindex $steps 0 0] <= 0} {
        error "model_fit: amplitude [lindex $steps 0 0] is not positive"
    }
    if {[lindex $steps 0 1] >= 1.0} {
        error [format "model_fit: the smallest step (%.4g) is already %.2f dB down; no step lies below 1 dB" \
                   [lindex $steps 0 0] [lindex $steps 0 1]]
    }
    set previous [lindex $steps 0]
    foreach step [lrange $steps 1 end] {
        lassign $previous a0 l0
        lassign $step a1 l1
        if {$l1 >= 1.0} {
            set square [expr {$a0 * $a0 + ($a1 * $a1 - $a0 * $a0) * (1.0 - $l0) / ($l1 - $l0)}]
            return [expr {sqrt($square)}]
        }
        set previous $step
    }
    error [format "model_fit: the largest step (%.4g) is only %.2f dB down; no step lies past 1 dB" \
               [lindex $steps end 0] [lindex $steps end 1]]
}

# Amplitude at which a gain change reaches -1 dB, by bisection
# command is called with an amplitude appended and returns the gain change in dB from small
# signal; it must be above -1 dB at low and at or below it at high.
proc model_fit::one_db_search {command low high {tolerance 1e-4}} {
    numbers [list $low $high] "search bound"
    if {$low <= 0 || $high <= $low} {
        error "model_fit: search bounds $low and $high are not rising positive amplitudes"
    }
    set change_low [{*}$command $low]
    set change_high [{*}$command $high]
    numbers [list $change_low $change_high] "gain change"
    if {$change_low <= -1.0 || $change_high > -1.0} {
        error [format "model_fit: the gain changes by %.3f dB at %.4g and %.3f dB at %.4g, which do not bracket -1 dB" \
                   $change_low $low $change_high $high]
    }
    while {$high - $low > $tolerance * $high} {
        set middle [expr {0.5 * ($low + $high)}]
        set change [{*}$command $middle]
        numbers [list $change] "gain change"
        if {$change > -1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Name and value of the largest magnitude in a list of name value pairs
# A tie keeps the first.
proc model_fit::worst {pairs} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {
        error "model_fit: need name and value pairs to pick the worst"
    }
    set worst {}
    foreach {name value} $pairs {
        numbers [list $value] "value of $name"
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# Cable stage of the model for a cable parameter dict (cable/cable.tcl), length included
# Returns the parameter lines and the fitted network's loss at 1.5 GHz in dB.
proc model_fit::cable_lines {parameters} {
    dict with parameters {}
    set poles [cable::log_spaced $corner_low $corner_high $sections]
    set values [cable::fit $parameters $poles [cable::log_spaced $fit_low $fit_high 121]]
    set flat [lindex $values 0]
    set lines [list [format "cable all gain %.9g" [expr {pow(10.0, -$flat / 20.0)}]]]
    foreach pole $poles height [lrange $values 1 end] {
        if {$height < 0.001} continue
        # a matched section passes 1 at DC and 10^(-height/20) above its zero
        set zero [expr {$pole * pow(10.0, $height / 20.0)}]
        lappend lines [format "cable all section %.9g 0 %.9g 0" $zero $pole]
    }
    return [list $lines [cable::network_loss 1.5e9 $poles $flat [lrange $values 1 end]]]
}

# Second harmonic over fundamental of a stage x + A2 (x^2 - a^2/2) through its limiter, for
# x = a sin, with the phase of the input's fundamental taken out
# Without a limiter (scale 0) it is A2 a / 2. The limiter x / (1 + |x/scale|^order)^(1/order)
# follows the second-order term, as in the model; the sum runs over 512 points of one cycle.
proc model_fit::second_ratio {amplitude second scale order} {
    variable pi
    numbers [list $amplitude $second $scale $order] "second-order stage value"
    if {$amplitude <= 0 || $scale < 0 || ($scale > 0 && $order < 0.5)} {
        error "model_fit: amplitude $amplitude, scale $scale and order $order are no stage to read"
    }
    set points 512
    set first {0.0 0.0}
    set second_harmonic {0.0 0.0}
    for {set n 0} {$n < $points} {incr n} {
        set theta [expr {2.0 * $pi * ($n + 0.5) / $points}]
        set x [expr {$amplitude * sin($theta)}]
        set u [expr {$x + $second * ($x * $x - 0.5 * $amplitude * $amplitude)}]
        if {$scale > 0} {
            set u [expr {$u / pow(1.0 + pow(abs($u) / $scale, $order), 1.0 / $order)}]
        }
        lset first 0 [expr {[lindex $first 0] + $u * cos($theta)}]
        lset first 1 [expr {[lindex $first 1] - $u * sin($theta)}]
        lset second_harmonic 0 [expr {[lindex $second_harmonic 0] + $u * cos(2.0 * $theta)}]
        lset second_harmonic 1 [expr {[lindex $second_harmonic 1] - $u * sin(2.0 * $theta)}]
    }
    # the input's fundamental is -j a: divide by -j
    set ratio [cdiv $second_harmonic $first]
    return [expr {-[lindex $ratio 1]}]
}

# Own second harmonic of a stage from a tone's phasors, {re im}
# in1 and in2 are the stage input's fundamental and second harmonic, out1 and out2 its output's,
# and response1 and response2 its fitted linear response at the tone and at twice it, each {re im}.
# The output's harmonics are referred back through the response, the second harmonic that the
# input already carries is taken off, and the phase of the input's fundamental is taken out: a
# stage x + A2 x^2 gives A2 |in1| / 2 on the real axis.
proc model_fit::second_share {in1 in2 out1 out2 response1 response2} {
    foreach value [list $in1 $in2 $out1 $out2 $response1 $response2] {
        if {[llength $value] != 2} {
            error "model_fit: phasor '$value' is not a pair {re im}"
        }
        numbers $value "phasor part"
    }
    if {[cabs $in1] == 0.0} {
        error "model_fit: the stage input has no fundamental"
    }
    set ratio [cdiv [cdiv $out2 $response2] [cdiv $out1 $response1]]
    set through [cdiv $in2 $in1]
    set own [list [expr {[lindex $ratio 0] - [lindex $through 0]}] [expr {[lindex $ratio 1] - [lindex $through 1]}]]
    set unit [list [expr {[lindex $in1 0] / [cabs $in1]}] [expr {[lindex $in1 1] / [cabs $in1]}]]
    return [cdiv $own $unit]
}

# Second-order coefficient A2 of a stage (per volt of its input) from a tone's phasors
# Arguments as second_share, then the stage's limiter scale (0 for none) and order. The model's
# x + A2 x^2 can only put its second harmonic on the real axis, so A2 is the least-squares one:
# second_ratio at the input's amplitude meets the real part of the stage's own second harmonic.
# Returns a dict: second (A2), share (that real part, own second harmonic over fundamental) and
# phase_degrees (how far the own harmonic lies off the real axis, the part that A2 cannot hold).
proc model_fit::second_fit {in1 in2 out1 out2 response1 response2 scale order} {
    variable pi
    set own [second_share $in1 $in2 $out1 $out2 $response1 $response2]
    lassign $own re im
    set amplitude [cabs $in1]
    if {$re == 0.0} {
        return [dict create second 0.0 share 0.0 phase_degrees [expr {$im == 0.0 ? 0.0 : 90.0}]]
    }
    set phase [expr {atan2($im, abs($re)) * 180.0 / $pi}]
    set target $re
    # the ratio is nearly proportional to A2: scale A2 until it meets the target
    set second [expr {2.0 * $target / $amplitude}]
    # met to 1e-9 of the fundamental, far below any harmonic that a run reads
    set done 0
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set ratio [second_ratio $amplitude $second $scale $order]
        if {abs($ratio - $target) <= 1e-9} {
            set done 1
            break
        }
        if {$ratio == 0.0 || ($ratio < 0) != ($target < 0)} {
            error "model_fit: the stage's second harmonic does not follow A2 at $second per V"
        }
        set second [expr {$second * $target / $ratio}]
    }
    if {!$done} {
        error "model_fit: A2 did not settle within 30 steps"
    }
    return [dict create second $second share $target phase_degrees $phase]
}

# Total harmonic distortion from the amplitudes of harmonics 1, 2, ... in order
# Returns {total second third}, each in % of the fundamental.
proc model_fit::distortion {amplitudes} {
    if {[llength $amplitudes] < 3} {
        error "model_fit: need the fundamental and two or more harmonics"
    }
    numbers $amplitudes "harmonic amplitude"
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "model_fit: fundamental $fundamental is not positive"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        if {$amplitude < 0} {
            error "model_fit: harmonic amplitude $amplitude is negative"
        }
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [list [expr {100.0 * sqrt($power) / $fundamental}] [expr {100.0 * [lindex $amplitudes 1] / $fundamental}] \
                 [expr {100.0 * [lindex $amplitudes 2] / $fundamental}]]
}
