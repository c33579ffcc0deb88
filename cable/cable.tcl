# Coaxial cable model generator
#
# Usage: tclsh cable/cable.tcl PARAMFILE OUTFILE
#
# The target loss follows P. Park, "A 4PAM/2PAM coaxial cable receiver analog front-end
# targeting 40Gb/s in 90-nm CMOS", MASc thesis, University of Toronto, 2008, section 2.2.1
# (equations 2.8, 2.14 and 2.15). It is fitted by a cascade of constant-resistance
# bridged-T sections whose poles are log-spaced, so both ports stay at the line impedance
# and the network is minimum phase with no flat delay.

source [file join [file dirname [file normalize [info script]]] .. scripts linear.tcl]

namespace eval cable {
    variable required {
        impedance delay capacitance conductor_resistance shield_resistance
        skin_resistance skin_frequency loss_tangent length sections
        corner_low corner_high fit_low fit_high
    }
    variable integer_keys {sections}
    variable max_fit_error 0.3
    variable max_height 60.0
    variable pi [expr {acos(-1.0)}]
    variable db_per_neper [expr {20.0 / log(10.0)}]
}

# Read a key = value parameter file
proc cable::read_parameters {path} {
    variable required
    variable integer_keys
    if {![file isfile $path]} {
        error "cable: parameter file '$path' not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(\S+)$} $line -> key value]} {
            error "cable: $path line $number is not 'key = value': '$line'"
        }
        if {$key ni $required} {
            error "cable: $path line $number has unknown key '$key'"
        }
        if {[dict exists $parameters $key]} {
            error "cable: $path line $number repeats key '$key'"
        }
        set kind [expr {$key in $integer_keys ? "integer" : "double"}]
        if {![string is $kind -strict $value]} {
            error "cable: $path line $number: '$key' needs a number, got '$value'"
        }
        if {$value < 0 || ($value == 0 && $key ne "length")} {
            error "cable: $path line $number: '$key' must be positive, got '$value'"
        }
        dict set parameters $key $value
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "cable: $path has no '$key'"
        }
    }

    # check the line constants agree
    dict with parameters {
        set implied_delay [expr {$impedance * $capacitance}]
        if {abs($implied_delay / $delay - 1.0) > 0.02} {
            error "cable: $path: impedance times capacitance is $implied_delay s/m, not the delay $delay s/m"
        }
        if {$sections < 2 || $corner_high <= $corner_low || $fit_high <= $fit_low} {
            error "cable: $path: need two or more sections and rising corner and fit bands"
        }
    }
    return $parameters
}

# Target insertion loss in dB against matched loads
proc cable::target_loss {parameters frequency} {
    variable pi
    variable db_per_neper
    dict with parameters {
        # series resistance: DC and skin terms, equation 2.8 with R_AC = R0 (1 + j) sqrt(f / f0)
        set dc [expr {$conductor_resistance + $shield_resistance}]
        set dc_squared [expr {$dc * $dc}]
        set skin_squared [expr {2.0 * $skin_resistance ** 2 * $frequency / $skin_frequency}]
        set series [expr {sqrt((hypot($dc_squared, $skin_squared) + $dc_squared) / 2.0)}]

        # skin and dielectric loss, equations 2.14 and 2.15
        set skin [expr {$series / (2.0 * $impedance)}]
        set dielectric [expr {$pi * $frequency * $delay * $loss_tangent
                              * pow($frequency / $skin_frequency, -$loss_tangent / $pi)}]
        return [expr {$db_per_neper * $length * ($skin + $dielectric)}]
    }
}

# Loss of one bridged-T section in dB
#
# The section has a pole at `pole` and its zero `height` dB higher in frequency, so its
# loss rises from 0 dB to `height` dB.
proc cable::section_loss {frequency pole height} {
    set zero [expr {$pole * pow(10.0, $height / 20.0)}]
    return [expr {10.0 * log10((1.0 + ($frequency / $pole) ** 2) / (1.0 + ($frequency / $zero) ** 2))}]
}

proc cable::network_loss {frequency poles flat heights} {
    set loss $flat
    foreach pole $poles height $heights {
        set loss [expr {$loss + [section_loss $frequency $pole $height]}]
    }
    return $loss
}

proc cable::log_spaced {low high count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$low * pow($high / $low, $i / double($count - 1))}]
    }
    return $values
}

proc cable::solve_linear {matrix vector} {
    if {[catch {linear::solve $matrix $vector} solution]} {
        error "cable: $solution in the fit"
    }
    return $solution
}

# Fit the flat loss and section heights
#
# Damped Gauss-Newton on the dB error, with heights held between 0 and max_height. The
# weights are then raised where the error is large (Lawson's method), which moves the
# least-squares fit towards the least worst-case error. A light pull towards the target's
# rise between neighbouring poles keeps the heights smooth; without it the fit tends to
# empty every other section.
proc cable::fit {parameters poles frequencies} {
    variable max_height
    set targets {}
    foreach frequency $frequencies {
        lappend targets [target_loss $parameters $frequency]
    }

    # start from the rise between poles
    set ratio [expr {[lindex $poles 1] / [lindex $poles 0]}]
    set prior [list [expr {[target_loss $parameters [lindex $poles 0]] / 2.0}]]
    foreach pole $poles {
        lappend prior [expr {[target_loss $parameters [expr {$pole * $ratio}]]
                             - [target_loss $parameters $pole]}]
    }
    set values $prior
    set count [llength $values]
    set points [llength $frequencies]
    set pull [expr {1e-4 * $points}]
    set weights [lrepeat $points 1.0]
    set damping 1e-3

    set errors [fit_errors $poles $values $frequencies $targets]
    set cost [fit_cost $errors $weights $values $prior $pull]
    for {set iteration 0} {$iteration < 150} {incr iteration} {
        # normal equations
        set rows [fit_jacobian $poles $values $frequencies]
        set normal {}
        set gradient {}
        for {set a 0} {$a < $count} {incr a} {
            set line {}
            for {set b 0} {$b < $count} {incr b} {
                set sum 0.0
                foreach row $rows weight $weights {
                    set sum [expr {$sum + $weight * [lindex $row $a] * [lindex $row $b]}]
                }
                if {$a == $b && $a > 0} {
                    set sum [expr {$sum + $pull}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach row $rows weight $weights error $errors {
                set sum [expr {$sum + $weight * [lindex $row $a] * $error}]
            }
            if {$a > 0} {
                set sum [expr {$sum + $pull * ([lindex $prior $a] - [lindex $values $a])}]
            }
            lappend gradient $sum
        }

        # damped step, kept only if it lowers the cost
        for {set attempt 0} {$attempt < 20 && $damping < 1e6} {incr attempt} {
            set damped $normal
            for {set a 0} {$a < $count} {incr a} {
                lset damped $a $a [expr {[lindex $normal $a $a] * (1.0 + $damping) + 1e-9}]
            }
            set trial {}
            foreach value $values step [solve_linear $damped $gradient] {
                lappend trial [expr {min($max_height, max(0.0, $value + $step))}]
            }
            set trial_errors [fit_errors $poles $trial $frequencies $targets]
            set trial_cost [fit_cost $trial_errors $weights $trial $prior $pull]
            if {$trial_cost < $cost} {
                set values $trial
                set errors $trial_errors
                set cost $trial_cost
                set damping [expr {max(1e-7, $damping / 4.0)}]
                break
            }
            set damping [expr {$damping * 4.0}]
        }
        if {$damping >= 1e6} {
            set damping 1e-3
        }

        # reweight towards the worst error
        if {$iteration >= 30 && $iteration % 6 == 5} {
            set total 0.0
            set raised {}
            foreach error $errors weight $weights {
                set value [expr {$weight * (abs($error) + 1e-4)}]
                lappend raised $value
                set total [expr {$total + $value}]
            }
            set weights {}
            foreach value $raised {
                lappend weights [expr {$value * $points / $total}]
            }
            set cost [fit_cost $errors $weights $values $prior $pull]
            set damping 1e-3
        }
    }
    return $values
}

proc cable::fit_errors {poles values frequencies targets} {
    set errors {}
    foreach frequency $frequencies target $targets {
        set model [network_loss $frequency $poles [lindex $values 0] [lrange $values 1 end]]
        lappend errors [expr {$target - $model}]
    }
    return $errors
}

proc cable::fit_cost {errors weights values prior pull} {
    set cost 0.0
    foreach error $errors weight $weights {
        set cost [expr {$cost + $weight * $error * $error}]
    }
    foreach value [lrange $values 1 end] start [lrange $prior 1 end] {
        set cost [expr {$cost + $pull * ($value - $start) ** 2}]
    }
    return $cost
}

# Derivatives of the loss: 1 for the flat loss, u / (1 + u) with u = (f / zero)^2 for a height
proc cable::fit_jacobian {poles values frequencies} {
    set rows {}
    foreach frequency $frequencies {
        set row 1.0
        foreach pole $poles height [lrange $values 1 end] {
            set u [expr {($frequency / ($pole * pow(10.0, $height / 20.0))) ** 2}]
            lappend row [expr {$u / (1.0 + $u)}]
        }
        lappend rows $row
    }
    return $rows
}

proc cable::engineering {value unit} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1.0 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $scale} {
            return "[format %.4g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.4g $value] $unit"
}

# Build the model and write the subcircuit
proc cable::generate {parameter_path output_path} {
    variable max_fit_error
    variable pi
    set parameters [read_parameters $parameter_path]
    dict with parameters {}
    set z0 $impedance

    # fit on a log grid, check on a finer one
    set poles [log_spaced $corner_low $corner_high $sections]
    set values [fit $parameters $poles [log_spaced $fit_low $fit_high 121]]
    set flat [lindex $values 0]
    set heights [lrange $values 1 end]
    set worst 0.0
    set worst_frequency $fit_low
    foreach frequency [log_spaced $fit_low $fit_high 601] {
        set error [expr {[network_loss $frequency $poles $flat $heights]
                         - [target_loss $parameters $frequency]}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_frequency $frequency
        }
    }
    if {abs($worst) > $max_fit_error} {
        error [format "cable: fit error %.3f dB at %s exceeds %.1f dB; change sections or corners in %s" \
                   $worst [engineering $worst_frequency Hz] $max_fit_error $parameter_path]
    }
    set loss_mid [network_loss 1.5e9 $poles $flat $heights]

    # netlist
    set lines {}
    lappend lines "* cable model generated by cable/cable.tcl from $parameter_path"
    lappend lines [format "* %.3f m, %.3f dB at 1.5 GHz, worst fit error %+.3f dB at %s" \
                       $length $loss_mid $worst [engineering $worst_frequency Hz]]
    lappend lines "* sections under 0.001 dB are left out; the flat delay of the line is not modelled"
    lappend lines ".subckt cable emf out ground"
    set stages {}
    if {$flat >= 0.001} {
        lappend stages [list flat 0 $flat]
    }
    set index 0
    foreach pole $poles height $heights {
        incr index
        if {$height >= 0.001} {
            lappend stages [list section $index $height $pole]
        }
    }
    # a line with no loss is the source alone
    set node [expr {[llength $stages] ? "n0" : "out"}]
    lappend lines [format "Rsource emf %s %g" $node $z0]
    set count 0
    foreach stage $stages {
        lassign $stage kind index height pole
        incr count
        set next [expr {$count == [llength $stages] ? "out" : "n$count"}]
        set bridge [expr {$z0 * (pow(10.0, $height / 20.0) - 1.0)}]
        if {$kind eq "flat"} {
            # flat loss: resistive bridged-T
            lappend lines [format "* flat loss %.4f dB" $height]
            lappend lines [format "Rflat_a %s mflat %g" $node $z0]
            lappend lines [format "Rflat_b mflat %s %g" $next $z0]
            lappend lines [format "Rflat_bridge %s %s %.6g" $node $next $bridge]
            lappend lines [format "Rflat_shunt mflat ground %.6g" [expr {$z0 * $z0 / $bridge}]]
        } else {
            # bridge R parallel L, shunt R series C, bridge times shunt = Z0^2
            set zero [expr {$pole * pow(10.0, $height / 20.0)}]
            set inductance [expr {$bridge / (2.0 * $pi * $zero)}]
            lappend lines [format "* section %d: pole %s, zero %s, %.4f dB" $index \
                               [engineering $pole Hz] [engineering $zero Hz] $height]
            lappend lines [format "R%d_a %s m%d %g" $index $node $index $z0]
            lappend lines [format "R%d_b m%d %s %g" $index $index $next $z0]
            lappend lines [format "R%d_bridge %s %s %.6g" $index $node $next $bridge]
            lappend lines [format "L%d_bridge %s %s %.6g" $index $node $next $inductance]
            lappend lines [format "R%d_shunt m%d s%d %.6g" $index $index $index [expr {$z0 * $z0 / $bridge}]]
            lappend lines [format "C%d_shunt s%d ground %.6g" $index $index [expr {$inductance / ($z0 * $z0)}]]
        }
        set node $next
    }
    lappend lines ".ends cable"

    set handle [open $output_path w]
    puts $handle [join $lines \n]
    close $handle
    return [dict create length $length loss_mid $loss_mid worst $worst \
                worst_frequency $worst_frequency sections [llength [lsearch -all -index 0 $stages section]] flat $flat]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh cable/cable.tcl PARAMFILE OUTFILE"
        exit 2
    }
    lassign $::argv parameter_path output_path
    puts "cable: fitting $parameter_path"
    if {[catch {cable::generate $parameter_path $output_path} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "cable: %d sections and %.3f dB flat, %.3f dB at 1.5 GHz, worst fit error %+.3f dB at %s" \
              [dict get $result sections] [dict get $result flat] [dict get $result loss_mid] [dict get $result worst] \
              [cable::engineering [dict get $result worst_frequency] Hz]]
    puts "cable: wrote $output_path"
}
