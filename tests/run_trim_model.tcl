#!/usr/bin/env tclsh
# Trim model test runner
#
# Builds and runs tests/trim_model_test.sv against model/agrim_trim_model.sv, and exits non-zero
# on a missing tool, a compile error, a run that exits with an error, or a run without PASS.
# Usage (from anywhere): tclsh tests/run_trim_model.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join build model]
file mkdir $build

proc fail {message} {
    puts "run_trim_model: FAIL: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}

# compile
set image [file join $build trim_model_test.vvp]
file delete -force $image
puts "run_trim_model: iverilog -g2012 -o $image tests/trim_model_test.sv model/agrim_trim_model.sv"
if {[catch {exec iverilog -g2012 -o $image tests/trim_model_test.sv model/agrim_trim_model.sv 2>@1} message]} {
    puts $message
    fail "compile of $image"
}

# run, echoing the test's progress
set channel [open "|vvp -n $image 2>@1" r]
set passed 0
while {[gets $channel line] >= 0} {
    puts $line
    if {$line eq "PASS"} { set passed 1 }
}
if {[catch {close $channel} message]} { fail "the test exited with an error" }
if {!$passed} { fail "the test did not report PASS" }
puts "run_trim_model: PASS"
