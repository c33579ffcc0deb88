#!/usr/bin/env tclsh
# Flow report readers: known answers, worst picks in both orders, missing and garbled reports
#
# Runs flow/reports.tcl on the cases in tests/cases/flow and exits non-zero on any failed check.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow reports.tcl]
set cases [file join $root tests cases flow]

set checks 0
set failures 0

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# a reader's answer against the expected one
proc expect {what expected script} {
    incr ::checks
    if {[catch {uplevel 1 $script} result]} {
        incr ::failures
        puts "flow_reports: FAIL: $what: raised \"$result\""
    } elseif {$result ne $expected} {
        incr ::failures
        puts "flow_reports: FAIL: $what: $result, expected $expected"
    } else {
        puts "flow_reports: $what: $result"
    }
}

# a reader that must refuse its input
proc refuse {what script} {
    incr ::checks
    if {[catch {uplevel 1 $script} result]} {
        puts "flow_reports: $what refused: $result"
    } else {
        incr ::failures
        puts "flow_reports: FAIL: $what: read as $result"
    }
}

# timing logs
expect "slow corner slacks" {1.7895 0.6885} { flow_slacks [case_text timing_slow.log] }
expect "fast corner slacks" {3.2755 0.2112} { flow_slacks [case_text timing_fast.log] }
expect "negative setup slack" {-0.2105 0.2094} { flow_slacks [case_text timing_negative.log] }
refuse "unconstrained design" { flow_slacks [case_text timing_unconstrained.log] }
refuse "log without a hold line" { flow_slacks [case_text timing_no_hold.log] }
refuse "log with a garbled hold slack" { flow_slacks [case_text timing_garbled.log] }
refuse "empty log" { flow_slacks "" }

# worst of two corners, in both orders
expect "worst setup, slow first" 1.7895 { flow_worst {1.7895 3.2755} }
expect "worst setup, fast first" 1.7895 { flow_worst {3.2755 1.7895} }
expect "worst hold, slow first" 0.2112 { flow_worst {0.6885 0.2112} }
expect "worst hold, fast first" 0.2112 { flow_worst {0.2112 0.6885} }
expect "worst with a negative slack" -0.2105 { flow_worst {0.2094 -0.2105} }
refuse "worst of nothing" { flow_worst {} }

# detailed-route DRC: the last count, matched by the report
expect "clean route" 0 { flow_route_drc [case_text route_clean.log] [case_text drc_clean.rpt] }
expect "route with two violations" 2 { flow_route_drc [case_text route_dirty.log] [case_text drc_two.rpt] }
refuse "report with fewer violations than the log" { flow_route_drc [case_text route_dirty.log] [case_text drc_one.rpt] }
refuse "clean log with a violation in the report" { flow_route_drc [case_text route_clean.log] [case_text drc_one.rpt] }
refuse "router log without a count" { flow_route_drc [case_text route_no_count.log] [case_text drc_clean.rpt] }

# antenna check: the last of the router's counts
expect "clean antennas" {0 0} { flow_antennas [case_text route_clean.log] }
expect "antennas after repair" {1 2} { flow_antennas [case_text route_dirty.log] }
refuse "router log without an antenna check" { flow_antennas [case_text route_no_count.log] }

puts "flow_reports: $checks checks, $failures failures"
exit [expr {$failures > 0}]
