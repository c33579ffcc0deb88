# Flow report readers for flow/cal_sar.tcl
#
# Each reader takes a report's text and returns its figure, or raises an error: a missing line,
# a garbled number or two reports that disagree is never read as a zero.

# worst setup and hold slack from a flow/timing.tcl log, as {setup hold} in ns
proc flow_slacks {text} {
    set slacks {}
    foreach kind {setup hold} {
        set found [regexp -all -inline "timing: worst $kind (\\S+)" $text]
        if {[llength $found] != 2} { error "no single worst $kind slack line" }
        set value [lindex $found 1]
        if {![string is double -strict $value]} { error "worst $kind slack \"$value\" is not a number" }
        # an unconstrained design reports an endless slack
        if {abs($value) > 1000.0} { error "worst $kind slack $value ns: nothing is constrained" }
        lappend slacks $value
    }
    return $slacks
}

# the least of a list of slacks
proc flow_worst {values} {
    if {[llength $values] == 0} { error "no slacks to compare" }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} { set worst $value }
    }
    return $worst
}

# detailed-route DRC violations: the router's last count, which its report must match
proc flow_route_drc {route_log drc_report} {
    set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
    if {[llength $counts] == 0} { error "no violation count in the router's log" }
    set logged [lindex $counts end]
    set reported [regexp -all -line {^\s*violation type:} $drc_report]
    if {$reported != $logged} {
        error "the router's log counts $logged violations and its report $reported"
    }
    return $logged
}

# antenna violations of the final check in the router's log, as {nets pins}; the check's report
# file lists violating nets only, and is empty when there are none
proc flow_antennas {route_log} {
    set nets [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $route_log]
    set pins [regexp -all -inline {ANT-0001\] Found (\d+) pin violations} $route_log]
    if {[llength $nets] == 0} { error "no antenna net violation count in the router's log" }
    if {[llength $pins] == 0} { error "no antenna pin violation count in the router's log" }
    return [list [lindex $nets end] [lindex $pins end]]
}
