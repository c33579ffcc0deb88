#!/usr/bin/env tclsh
# Calibration search test runner
#
# Builds the search test and the co-simulation image, runs the test and exits non-zero on any
# failure: a missing tool, a compile error, a failed check, or a run that never printed PASS.
# Usage (from anywhere): tclsh tests/run_cal_sar.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join build rtl]
file mkdir $build

proc fail {message} {
    puts "run_cal_sar: FAIL: $message"
    exit 1
}

# tools
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}

# compile
proc compile {output args} {
    puts "run_cal_sar: iverilog -g2012 -o $output $args"
    if {[catch {exec iverilog -g2012 -o $output {*}$args 2>@1} message]} {
        puts $message
        fail "compile of $output"
    }
}
compile [file join $build cal_sar_test.vvp] tests/cal_sar_test.sv rtl/cal_sar.sv
compile [file join $build cal_sar.vvp] rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# run, echoing the test's progress as it comes
puts "run_cal_sar: vvp -n [file join $build cal_sar_test.vvp]"
set channel [open "|vvp -n [file join $build cal_sar_test.vvp] 2>@1" r]
set passed 0
while {[gets $channel line] >= 0} {
    puts $line
    if {$line eq "PASS"} { set passed 1 }
}
if {[catch {close $channel} message]} {
    fail "the test exited with an error"
}
if {!$passed} { fail "the test did not report PASS" }
puts "run_cal_sar: PASS"
