# Project test runner
#
# Runs every tests/*.test.tcl and tests/run_*.tcl with tclsh, one at a time. A test file
# named in tests/misses.txt is a listed miss: it still runs and prints, but its failure
# does not fail the run.

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# listed misses
set misses {}
set list [file join $here misses.txt]
if {[file exists $list]} {
    set handle [open $list]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set files [lsort [concat [glob -nocomplain -directory $here *.test.tcl] \
                         [glob -nocomplain -directory $here run_*.tcl]]]
if {[llength $files] == 0} {
    puts "tests: no test files found"
    exit 1
}

set passed 0
set failed 0
set missed 0
foreach file $files {
    set name [file tail $file]
    puts "tests: running $name"
    set status [catch {exec tclsh $file >@ stdout 2>@ stderr} message]
    if {$status == 0} {
        incr passed
    } elseif {$name in $misses} {
        puts "tests: $name failed, a listed miss"
        incr missed
    } else {
        puts "tests: $name FAILED"
        incr failed
    }
}

if {$missed} {
    puts "tests: $missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
