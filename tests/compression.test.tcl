# Compression point tests
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts compression.tcl]

set test_name compression
source [file join $here check.tcl]

# gain loss of 1 dB per volt of input; against the 0.1 V step the point is 1.1 V
proc curve {inputs} {
    set outputs {}
    foreach input $inputs {
        lappend outputs [expr {3.0 * $input * pow(10, -$input / 20.0)}]
    }
    return $outputs
}

set inputs {0.1 0.4 0.8 1.2 1.6}
set point [one_db_point $inputs [curve $inputs]]
check "known point of 1.1 V" {abs($point - 1.1) < 0.01}

# steps given in reverse order
set reversed [lreverse $inputs]
set point [one_db_point $reversed [curve $reversed]]
check "same point with steps reversed" {abs($point - 1.1) < 0.01}

# gain scale does not move the point
set scaled {}
foreach output [curve $inputs] { lappend scaled [expr {10.0 * $output}] }
set point [one_db_point $inputs $scaled]
check "gain scale ignored" {abs($point - 1.1) < 0.01}

# expansion is not compression
set expanding {}
foreach input $inputs { lappend expanding [expr {$input * (1.0 + $input)}] }
check "no point on an expanding curve" {[catch {one_db_point $inputs $expanding}]}

# bad inputs fail
check "too few steps fail" {[catch {one_db_point {0.1 0.2} {0.3 0.6}}]}
check "garbled value fails" {[catch {one_db_point {0.1 0.2 x} {0.3 0.6 0.9}}]}
check "unpaired lists fail" {[catch {one_db_point {0.1 0.2 0.3} {0.3 0.6}}]}
check "negative amplitude fails" {[catch {one_db_point {0.1 0.2 0.3} {0.3 -0.6 0.9}}]}

finish
