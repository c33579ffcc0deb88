# Eye measurement tests
#
# Synthetic PRBS7 traces with linear edges: levels of +-150 mV, 60 ps ramps centred on
# the crossings, the first crossing 120 ps after the window start. Every 9th rising edge
# crosses 40 ps late and every 7th falling edge 10 ps early, so 0 V stays open from
# 160 ps to 443.3 ps (0.85 UI). A lower one or a higher zero steps on its bit boundaries,
# so with one at 80 mV and one at -50 mV the height is 130 mV from 176 ps to 426.7 ps.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts eye.tcl]
set tclsh [info nameofexecutable]
source [file join $root scripts prbs.tcl]

set test_name eye
source [file join $here check.tcl]

set temporary [temporary_folder]

set interval [expr {1.0 / 3e9}]
set start 10e-9
set bits 254

# Write a trace in wrdata format
#
# levels: bit index -> level in V for bits off +-150 mV. The trace is sampled every
# 2 ps from 0 to the end of the window plus 3 UI.
proc write_trace {name {delay 120e-12} {levels {}} {sign 1.0}} {
    global interval start bits temporary
    set ramp 60e-12
    set count [expr {$bits + 4}]
    set pattern [prbs7 254]
    set previous -0.15

    # corner points, one ramp per change of level
    set corners [list 0.0 $previous]
    for {set k 0} {$k < $count} {incr k} {
        set bit [lindex $pattern [expr {$k % 127}]]
        set level [expr {$bit ? 0.15 : -0.15}]
        if {[dict exists $levels $k]} {
            set level [dict get $levels $k]
        }
        if {$level != $previous} {
            set crossing [expr {$start + $k * $interval + $delay}]
            if {$previous < 0 && $level > 0 && $k % 9 == 0} {
                set crossing [expr {$crossing + 40e-12}]
            }
            if {$previous > 0 && $level < 0 && $k % 7 == 0} {
                set crossing [expr {$crossing - 10e-12}]
            }
            # a change of level within ones or within zeros is a step on the boundary
            set width [expr {$previous * $level > 0 ? 1e-15 : $ramp}]
            lappend corners [expr {$crossing - $width / 2}] $previous [expr {$crossing + $width / 2}] $level
            set previous $level
        }
    }
    set end [expr {$start + $count * $interval}]
    lappend corners $end $previous

    # sample the corners on a fine grid
    set path [file join $temporary $name.txt]
    set handle [open $path w]
    set i 0
    for {set n 0} {$n * 2e-12 <= $end} {incr n} {
        set time [expr {$n * 2e-12}]
        while {[lindex $corners [expr {2 * $i + 2}]] < $time} {
            incr i
        }
        lassign [lrange $corners [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
        puts $handle [format " %.8e  %.8e " $time [expr {$sign * $value}]]
    }
    close $handle
    return $path
}

# Run the script and read its figures
proc measure {path args} {
    global tclsh script interval start bits
    set arguments [list -file $path -rate 3e9 -start $start -bits $bits {*}$args]
    set status [catch {exec $tclsh $script {*}$arguments 2>@1} output]
    set figures [dict create status $status output $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return 0
    }
    return [expr {abs([dict get $figures $name] - $expected) <= $tolerance}]
}

proc show {figures} {
    set shown {}
    foreach name {height_mv width_ui upper_mv lower_mv best_delay_ps} {
        if {[dict exists $figures $name]} {
            lappend shown "$name [dict get $figures $name]"
        }
    }
    return "([join $shown {, }])"
}

# low one and high zero inside runs of their own sign
set pattern [prbs7 127]
proc inside_run {pattern bit from} {
    for {set k $from} {$k < 125} {incr k} {
        if {[lindex $pattern [expr {$k - 1}]] == $bit && [lindex $pattern $k] == $bit
                && [lindex $pattern [expr {$k + 1}]] == $bit} {
            return $k
        }
    }
    error "no run of $bit after $from"
}
set early_one [inside_run $pattern 1 10]
set late_one [expr {[inside_run $pattern 1 70] + 127}]
set early_zero [inside_run $pattern 0 10]
set late_zero [expr {[inside_run $pattern 0 70] + 127}]
puts "eye: low ones at bits $early_one and $late_one, high zeros at $early_zero and $late_zero"

# known eye
set levels [dict create $early_one 0.08 $early_zero -0.05]
set figures [measure [write_trace known 120e-12 $levels]]
set detail [show $figures]
check "height 130 mV" {[near $figures height_mv 130.0 2.0]} $detail
check "width 0.85 UI" {[near $figures width_ui 0.85 0.015]} $detail
check "upper 80 mV and lower -50 mV" {[near $figures upper_mv 80.0 0.5] && [near $figures lower_mv -50.0 0.5]} $detail
check "best delay in the middle of the widest opening" {[near $figures best_delay_ps 301.3 6.0]} $detail

# later edges move the best delay later
set figures [measure [write_trace later 220e-12 $levels]]
set detail [show $figures]
check "100 ps later trace reads 100 ps later" {[near $figures best_delay_ps 401.3 6.0]
    && [near $figures width_ui 0.85 0.015] && [near $figures height_mv 130.0 2.0]} $detail

# inverted trace is closed
set figures [measure [write_trace inverted 120e-12 $levels -1.0]]
check "inverted trace reads closed" {[near $figures height_mv 0.0 0.0] && [near $figures width_ui 0.0 0.0]} [show $figures]

# trace two bits late is misaligned
set figures [measure [write_trace misaligned [expr {120e-12 + 2 * $interval}] $levels]]
check "trace two bits late reads closed" {[near $figures height_mv 0.0 0.0]} [show $figures]

# same worst in both orders
set first [measure [write_trace order_a 120e-12 [dict create $early_one 0.08 $late_one 0.11 $early_zero -0.05 $late_zero -0.09]]]
set second [measure [write_trace order_b 120e-12 [dict create $early_one 0.11 $late_one 0.08 $early_zero -0.09 $late_zero -0.05]]]
check "worst one and zero found early and late" {[near $first upper_mv 80.0 0.5] && [near $second upper_mv 80.0 0.5]
    && [near $first lower_mv -50.0 0.5] && [near $second lower_mv -50.0 0.5]
    && [near $first height_mv [dict get $second height_mv] 0.01]} "[show $first] [show $second]"

# mean of a straight line is its value at the window centre
set path [file join $temporary line.txt]
set handle [open $path w]
for {set n 0} {$n <= 50000} {incr n} {
    set time [expr {$n * 2e-12}]
    puts $handle [format " %.8e  %.8e " $time [expr {-0.01 + 0.5e6 * $time}]]
}
close $handle
set figures [measure $path]
set centre [expr {-0.01 + 0.5e6 * ($start + $bits * $interval / 2)}]
check "mean of a line" {[near $figures mean_mv [expr {1e3 * $centre}] 0.01]} \
    "(mean_mv [dict get $figures mean_mv], expected [format %.3f [expr {1e3 * $centre}]])"

# bad files fail with a message
proc check_rejected {name path pattern} {
    set figures [measure $path]
    set output [dict get $figures output]
    check "$name fails" {[dict get $figures status] != 0 && [string match $pattern $output]
        && ![dict exists $figures height_mv]} "([lindex [split $output \n] end-1])"
}
check_rejected "missing file" [file join $temporary absent.txt] "*not found*"
close [open [file join $temporary empty.txt] w]
check_rejected "empty file" [file join $temporary empty.txt] "*holds no trace*"

set handle [open [file join $temporary known.txt] r]
set lines [split [read $handle] \n]
close $handle
set handle [open [file join $temporary garbled.txt] w]
puts $handle [join [lreplace $lines 3000 3000 " 6.0e-09  0.1O"] \n]
close $handle
check_rejected "garbled file" [file join $temporary garbled.txt] "*line 3001*not a number*"

set handle [open [file join $temporary short.txt] w]
puts $handle [join [lrange $lines 0 30000] \n]
close $handle
check_rejected "trace short of the window" [file join $temporary short.txt] "*the window needs*"

set handle [open [file join $temporary sparse.txt] w]
foreach line [lrange $lines 0 end-1] {
    if {[incr counter] % 200 == 1} {
        puts $handle $line
    }
}
puts $handle [lindex $lines end-1]
close $handle
check_rejected "trace with too few points" [file join $temporary sparse.txt] "*too few points*"

file delete -force $temporary
finish
