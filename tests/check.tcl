# Shared test helpers
#
# A test file sets test_name, sources this file, calls check for each case and finish at
# the end, which exits 1 when any case failed.

set failures 0

# Report one case
proc check {name condition {detail ""}} {
    global failures test_name
    if {[uplevel 1 [list expr $condition]]} {
        puts "$test_name: $name ... pass $detail"
    } else {
        puts "$test_name: $name ... FAIL $detail"
        incr failures
    }
}

# Make a folder for this run's inputs
proc temporary_folder {} {
    global env test_name
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base $test_name-test-[pid]]
    file mkdir $folder
    return $folder
}

# Close the run
proc finish {} {
    global failures test_name
    if {$failures} {
        puts "$test_name: $failures failed"
        exit 1
    }
    puts "$test_name: all passed"
}
