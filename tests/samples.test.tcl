# Sample selection tests
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts samples.tcl]

set test_name samples
source [file join $here check.tcl]
set folder [temporary_folder]

# largest magnitudes, either sign
set pairs {{1 -2.0} {2 9.5} {3 -12.25} {4 0.5} {5 7.0}}
check "three worst of five" {[worst_samples $pairs 3] eq {3 2 5}}
check "same pick in reverse order" {[worst_samples [lreverse $pairs] 3] eq {3 2 5}}
check "negative value ranks by magnitude" {[worst_samples {{1 4.0} {2 -4.5}} 1] eq {2}}
check "positive value ranks by magnitude" {[worst_samples {{1 -4.0} {2 4.5}} 1] eq {2}}
check "equal magnitudes by sample number" {[worst_samples {{7 3.0} {2 -3.0}} 2] eq {2 7}}

# bad counts and values fail
check "more than there are fails" {[catch {worst_samples $pairs 6}]}
check "zero fails" {[catch {worst_samples $pairs 0}]}
check "garbled value fails" {[catch {worst_samples {{1 2.0} {2 abc}} 1}]}

# a values file of two corners
set path [file join $folder values.csv]
set handle [open $path w]
puts $handle "row,where,value,unit,netlist"
puts $handle "output_offset,tt sample 1,-1.5,mV,schematic"
puts $handle "output_offset,tt sample 2,3.25,mV,schematic"
puts $handle "output_offset,ff_cold sample 1,8.0,mV,schematic"
puts $handle "eye_height,tt,100.0,mV,schematic"
close $handle
check "row read at one corner" {[read_row $path output_offset tt] eq {{1 -1.5} {2 3.25}}}
check "other corner kept apart" {[read_row $path output_offset ff_cold] eq {{1 8.0}}}
check "absent row fails" {[catch {read_row $path output_offset ss_hot}]}

# missing and garbled files fail
check "missing file fails" {[catch {read_row [file join $folder none.csv] output_offset tt}]}
set handle [open $path w]
puts $handle "row,where,value,unit,netlist"
puts $handle "output_offset,tt sample 1,not-a-number,mV,schematic"
close $handle
check "garbled value in file fails" {[catch {read_row $path output_offset tt}]}
set handle [open $path w]
puts $handle "output_offset,tt sample 1,1.0,mV,schematic"
close $handle
check "missing header fails" {[catch {read_row $path output_offset tt}]}

file delete -force $folder
finish
