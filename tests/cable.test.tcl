# Cable model tests
#
# Runs ngspice -b on the generated subcircuit loaded by 75 ohm. The expected loss is
# typed in from P. Park, "A 4PAM/2PAM coaxial cable receiver analog front-end targeting
# 40Gb/s in 90-nm CMOS", MASc thesis, University of Toronto, 2008, section 2.2.1
# (equations 2.14 and 2.15) with the fit of section 2.2.4.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set generator [file join $root cable cable.tcl]
set shipped [file join $root cable belden1694a.par]
set tclsh [info nameofexecutable]
source $generator

set test_name cable
source [file join $here check.tcl]

set temporary [temporary_folder]

# skin loss of 10.5 ohm/m at 10 GHz, loss tangent 0.00017, 4.07 ns/m, 75 ohm
proc expected_loss {length frequency} {
    set skin [expr {10.5 / 75.0 * sqrt($frequency / 10e9)}]
    set dielectric [expr {0.00017 * 2 * acos(-1) * $frequency * 4.07e-9}]
    return [expr {4.343 * $length * ($skin + $dielectric)}]
}

# Write a parameter file with one line changed
proc variant {name key value} {
    global shipped temporary
    set handle [open $shipped r]
    set text [read $handle]
    close $handle
    regsub -line "^$key = .*\$" $text "$key = $value" text
    set path [file join $temporary $name.par]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc generate {parameter_path name} {
    global tclsh generator temporary
    set model [file join $temporary $name.spice]
    exec $tclsh $generator $parameter_path $model
    return $model
}

# AC loss and input resistance of a model, from ngspice
proc ac_run {model name} {
    global temporary
    set deck [file join $temporary $name.sp]
    set handle [open $deck w]
    puts $handle "cable test $name
.include [file tail $model]
Vemf emf 0 dc 0 ac 1
Xcable emf out 0 cable
Rload out 0 75
.control
set num_threads=1
ac dec 20 10e6 3e9
let loss = -db(2 * v(out))
let resistance = mag(v(emf) / (-i(Vemf)))
wrdata $name.band.txt loss resistance
ac lin 1 1.5e9 1.5e9
let loss = -db(2 * v(out))
wrdata $name.mid.txt loss
.endc
.end"
    close $handle
    set log [file join $temporary $name.log]
    if {[catch {exec sh -c "cd '$temporary' && ngspice -b '[file tail $deck]' > '$log' 2>&1"} message]} {
        error "ngspice failed on $name: $message"
    }
    set band {}
    set handle [open [file join $temporary $name.band.txt] r]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 4} {
            lassign $line frequency loss - resistance
            lappend band [list $frequency $loss $resistance]
        }
    }
    close $handle
    set handle [open [file join $temporary $name.mid.txt] r]
    set mid [lindex [read $handle] 1]
    close $handle
    if {[llength $band] < 40 || ![string is double -strict $mid]} {
        error "ngspice gave no usable AC data for $name"
    }
    return [list $band $mid]
}

proc run_all {} {
    global shipped temporary

    set length [dict get [cable::read_parameters $shipped] length]
    puts "cable: shipped length $length m"

    # shipped model
    puts "cable: generating and running the shipped model"
    lassign [ac_run [generate $shipped full] full] band mid
    check "9.0 dB at 1.5 GHz" {abs($mid - 9.0) <= 0.1} [format "(%.3f dB)" $mid]

    set worst 0.0
    set worst_frequency 0
    set resistance_error 0.0
    foreach point $band {
        lassign $point frequency loss resistance
        set error [expr {$loss - [expected_loss $length $frequency]}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_frequency $frequency
        }
        set resistance_error [expr {max($resistance_error, abs($resistance / 150.0 - 1.0))}]
    }
    check "target loss within 0.3 dB, 10 MHz to 3 GHz" {abs($worst) <= 0.3} \
        [format "(worst %+.3f dB at %.3g Hz)" $worst $worst_frequency]
    check "input stays 75 ohm behind the 75 ohm source" {$resistance_error < 0.001} \
        [format "(%.2g relative)" $resistance_error]

    # root-f slope where skin loss dominates
    set xs {}
    set ys {}
    foreach point $band {
        lassign $point frequency loss
        if {$frequency >= 10e6 && $frequency <= 100e6} {
            lappend xs [expr {log10($frequency)}]
            lappend ys [expr {log10($loss)}]
        }
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    check "loss grows as root-f, 10 to 100 MHz" {$count >= 15 && abs($slope - 0.5) <= 0.05} \
        [format "(log-log slope %.3f over %d points)" $slope $count]

    # double length doubles the loss
    puts "cable: generating and running half the length"
    set half_length [expr {$length / 2.0}]
    lassign [ac_run [generate [variant half length $half_length] half] half] half_band half_mid
    set worst 0.0
    set worst_frequency 0
    foreach point $band half_point $half_band {
        set error [expr {[lindex $point 1] - 2.0 * [lindex $half_point 1]}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_frequency [lindex $point 0]
        }
    }
    check "double length doubles the dB loss" {abs($worst) <= 0.15} \
        [format "(%.3f m to %.3f m: worst %+.3f dB at %.3g Hz; %.3f and %.3f dB at 1.5 GHz)" \
             $half_length $length $worst $worst_frequency $half_mid $mid]

    # no cable: out is half the EMF
    puts "cable: generating and running zero length"
    lassign [ac_run [generate [variant zero length 0] zero] zero] zero_band zero_mid
    set largest 0.0
    foreach point $zero_band {
        set largest [expr {max($largest, abs([lindex $point 1]))}]
    }
    check "zero length gives half the EMF" {$largest < 0.001 && abs($zero_mid) < 0.001} \
        [format "(largest %.4f dB)" $largest]
}

# A bad parameter file must fail with its message
proc check_rejected {name path pattern} {
    global tclsh generator temporary
    set status [catch {exec $tclsh $generator $path [file join $temporary rejected.spice]} output]
    check "$name fails" {$status != 0 && [string match $pattern $output]} "([lindex [split $output \n] end])"
}

if {[catch run_all message]} {
    puts "cable: run ... FAIL ($message)"
    incr failures
}

check_rejected "missing parameter file" [file join $temporary absent.par] "*not found*"
check_rejected "garbled value" [variant garbled skin_resistance ten] "*'skin_resistance' needs a number*"
set handle [open [file join $temporary noequals.par] w]
puts $handle "impedance 75"
close $handle
check_rejected "line without key and value" [file join $temporary noequals.par] "*is not 'key = value'*"
set handle [open $shipped r]
set text [read $handle]
close $handle
regsub -line {^loss_tangent = .*$} $text "" text
set handle [open [file join $temporary nokey.par] w]
puts $handle $text
close $handle
check_rejected "missing key" [file join $temporary nokey.par] "*has no 'loss_tangent'*"

file delete -force $temporary
finish
