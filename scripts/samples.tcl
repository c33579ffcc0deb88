# Mismatch sample selection
#
# read_row reads the values of one row from a values.csv that signoff writes (columns row,
# where, value, unit, netlist) and returns {sample value} pairs for the "CORNER sample N" entries
# of one corner. worst_samples returns the samples of the largest magnitude, largest first.

# Values of one row at one corner, by sample
proc read_row {path row corner} {
    if {![file isfile $path]} {
        error "samples: values file '$path' not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "samples: '$path' does not start with the values header"
    }
    set pairs {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "samples: unreadable line '$line' in '$path'"
        }
        lassign $fields name where value
        if {$name ne $row || ![regexp "^$corner sample (\\d+)\$" $where -> sample]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "samples: value '$value' of $where is not a number"
        }
        lappend pairs [list $sample $value]
    }
    if {![llength $pairs]} {
        error "samples: no samples of row $row at $corner in '$path'"
    }
    return $pairs
}

# The count samples of largest magnitude; equal magnitudes go by sample number
proc worst_samples {pairs count} {
    if {![string is integer -strict $count] || $count < 1 || $count > [llength $pairs]} {
        error "samples: cannot pick $count of [llength $pairs] samples"
    }
    set ranked {}
    foreach pair $pairs {
        lassign $pair sample value
        if {![string is integer -strict $sample] || ![string is double -strict $value]} {
            error "samples: '$pair' is not a sample number and a value"
        }
        lappend ranked [list $sample [expr {abs($value)}]]
    }
    # lsort is stable, so sorting by sample first breaks ties by sample number
    set ranked [lsort -integer -index 0 $ranked]
    set ranked [lsort -real -decreasing -index 1 $ranked]
    set worst {}
    foreach pair [lrange $ranked 0 [expr {$count - 1}]] {
        lappend worst [lindex $pair 0]
    }
    return $worst
}
