#!/usr/bin/env tclsh
# cal_sar through the stock OpenROAD flow
#
# Runs OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hd) on rtl/cal_sar.sv with flow/config.mk
# and flow/cal_sar.sdc, in a fresh work folder: $SIGNOFF_DIR/flow under signoff, else build/flow.
# Then times the routed design at the slow and the fast corner, one openroad session each
# (flow/timing.tcl, with the SDC's 5% derate), and reads the router's and antenna checker's reports.
# Prints:
#   setup_slack_ns    worst setup or recovery slack over both corners
#   hold_slack_ns     worst hold or removal slack over both corners
#   route_violations  detailed-route DRC violations plus antenna net violations
# A step that fails, a missing report or an unread line exits non-zero; nothing defaults to zero.
# Usage (from anywhere): tclsh flow/cal_sar.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts "flow: FAIL: $message"
    exit 1
}
source [file join $root flow reports.tcl]

# tools and kit
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { fail "$name is not set to a folder" }
}
set liberty_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [list slow [file join $liberty_dir sky130_fd_sc_hd__ss_100C_1v60.lib] \
                  fast [file join $liberty_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]
foreach {corner liberty} $corners {
    if {![file exists $liberty]} { fail "$corner Liberty $liberty not found" }
}

# fresh work folder, outside the project or in build/
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $::env(SIGNOFF_DIR) flow]]
} else {
    set work [file normalize [file join $root build flow]]
}
file delete -force $work
file mkdir $work
set results [file join $work results sky130hd cal_sar base]
set reports [file join $work reports sky130hd cal_sar base]
set logs [file join $work logs sky130hd cal_sar base]
puts "flow: work folder $work"

# stock flow, step by step
set make_args [list -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work AGRIM_ROOT=$root]
set started [clock seconds]
foreach step {synth floorplan place cts route finish} {
    set step_started [clock seconds]
    set log [file join $work make_$step.log]
    if {[catch {exec make {*}$make_args $step >& $log} message]} {
        if {[file exists $log]} {
            set handle [open $log]
            set lines [split [string trimright [read $handle]] \n]
            close $handle
            puts [join [lrange $lines end-30 end] \n]
        }
        fail "flow step $step, log in $log"
    }
    puts "flow: $step done in [expr {[clock seconds] - $step_started}] s"
}
set flow_seconds [expr {[clock seconds] - $started}]
puts "flow: stock flow finished in $flow_seconds s"

foreach file [list 6_final.odb 6_final.spef 6_final.gds] {
    if {![file exists [file join $results $file]]} { fail "the flow wrote no $file" }
}

# one file's text, or a failure
proc read_text {path} {
    if {![file exists $path]} { fail "report $path not found" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# routed timing at each corner
set setups {}
set holds {}
foreach {corner liberty} $corners {
    set log [file join $work timing_$corner.log]
    set ::env(FLOW_ODB) [file join $results 6_final.odb]
    set ::env(FLOW_SPEF) [file join $results 6_final.spef]
    set ::env(FLOW_SDC) [file join $root flow cal_sar.sdc]
    set ::env(FLOW_LIB) $liberty
    if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow timing.tcl] >& $log} message]} {
        puts [read_text $log]
        fail "timing at the $corner corner, log in $log"
    }
    if {[catch {flow_slacks [read_text $log]} slacks]} { fail "$slacks, in $log" }
    lassign $slacks setup hold
    puts [format "flow: %s corner (%s): worst setup %.3f ns, worst hold %.3f ns" \
        $corner [file tail $liberty] $setup $hold]
    lappend setups $setup
    lappend holds $hold
}

# detailed-route DRC and the antenna check after routing
set route_log [read_text [file join $logs 5_2_route.log]]
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
if {[catch {flow_route_drc $route_log $drc_report} drc]} { fail "$drc, in $logs" }
puts "flow: detailed route, $drc DRC violations"
if {[catch {flow_antennas $route_log} antennas]} { fail "$antennas, in $logs" }
lassign $antennas antenna_nets antenna_pins
puts "flow: antenna check, $antenna_nets nets ($antenna_pins pins) in violation"

puts [format "setup_slack_ns = %.4f" [flow_worst $setups]]
puts [format "hold_slack_ns = %.4f" [flow_worst $holds]]
puts "route_violations = [expr {$drc + $antenna_nets}]"
puts "flow: finished in [expr {[clock seconds] - $started}] s"
