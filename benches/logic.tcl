#!/usr/bin/env tclsh
# Calibration logic bench: the self-checking bench and the reset test, in Icarus
#
# Compiles and runs, from the project's root:
#   benches/logic_bench.sv  cal_sar around the trim model, prints "failures = N"
#   benches/logic_reset.sv  cal_sar with unknown and toggling inputs, prints "reset_unknowns = N"
# Each program's output is echoed as it runs. A missing tool, a compile error, a run that exits
# with an error, or a summary line missing or printed twice exits non-zero.
# Work files go to $SIGNOFF_DIR under signoff, else build/logic.
# Usage (from anywhere): tclsh benches/logic.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts "logic: FAIL: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# programs: name, summary figure, sources
set programs {
    logic_bench failures       {benches/logic_bench.sv model/agrim_trim_model.sv rtl/cal_sar.sv}
    logic_reset reset_unknowns {benches/logic_reset.sv rtl/cal_sar.sv}
}

foreach {name figure sources} $programs {
    set image [file join $work $name.vvp]
    file delete -force $image
    puts "logic: iverilog -g2012 -o $image $sources"
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        puts $message
        fail "compile of $name"
    }

    # run, echoing each line, and keep the summary figure
    puts "logic: vvp -n $image"
    set channel [open "|vvp -n $image 2>@1" r]
    set values {}
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp "^$figure = (\\S+)\$" $line -> value]} { lappend values $value }
    }
    if {[catch {close $channel} message]} {
        puts $message
        fail "$name exited with an error"
    }
    if {[llength $values] != 1} {
        fail "$name printed [llength $values] lines of \"$figure = N\", not one"
    }
    if {![string is integer -strict [lindex $values 0]]} {
        fail "$name printed \"$figure = [lindex $values 0]\", not a count"
    }
    puts "logic: $name done"
}
