# Diffusion stress tests
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stress.tcl]

set test_name stress
source [file join $here check.tcl]
set cases [file join $here cases stress]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc sa_of {text device} {
    if {![regexp -line "^$device .* sa=(\\S+) sb=(\\S+)\$" $text -> sa sb]} {
        return {}
    }
    return [list $sa $sb]
}

# known pair: positions, scale and nets decide each finger's SA and SB
set fingers [stress::read_fingers [file join $cases pair.fingers]]
set devices [stress::read_ext [file join $cases pair.ext]]
set netlist [read_text [file join $cases pair.spice]]
check "four MOS devices read, the resistor left out" {[llength $devices] == 4}
check "scale of 5 nm read" {abs([lindex $devices 0 1] - 10.0) < 1e-9 && abs([lindex $devices 0 3] - 5.0) < 1e-9}
set result [stress::apply $fingers $devices $netlist]
check "unlabelled tailr matched to the right finger" {[sa_of $result X0] eq {0.29 0.29}}
check "dummy matched to the dummy finger" {[sa_of $result X1] eq {0.29 2}}
set left [lsort [list [sa_of $result X2] [sa_of $result X3]]]
check "both left fingers given, source and drain either way" {$left eq {{1.29 1} {1.79 0.5}}}
check "resistor line unchanged" {[regexp -line {^X4 tail tailr vss sky130_fd_pr__res_high_po w=2.85 l=2.25$} $result]}

# the same with the netlist's lines in the other order
set reversed [join [lreverse [split $netlist \n]] \n]
set result [stress::apply $fingers $devices $reversed]
check "right finger found with the lines reversed" {[sa_of $result X0] eq {0.29 0.29}}

# unlabelled nets, named by corners below the origin, each stand for one netlist net
set tails [stress::read_ext [file join $cases tails.ext]]
set tail_netlist [read_text [file join $cases tails.spice]]
check "unlabelled nets with negative corners matched" {![catch {stress::apply $fingers $tails $tail_netlist} result]}
check "the tail sink takes its own finger" {[sa_of $result X2] eq {0.29 0.29}}
check "an unlabelled net that stands for two netlist nets fails" \
    {[catch {stress::apply $fingers $tails [string map {"X2 tail vbn" "X2 tailr vbn"} $tail_netlist]}]}

# wrong and garbled inputs fail
check "a device outside every finger fails" {[catch {stress::apply [lrange $fingers 0 2] $devices $netlist}]}
check "a netlist device with no extracted finger fails" {[catch {stress::apply $fingers [lrange $devices 0 2] $netlist}]}
check "an extracted finger left over fails" \
    {[catch {stress::apply $fingers $devices [string map {"X1 vss vss vss vss sky130_fd_pr__nfet_01v8" "* X1"} $netlist]}]}
check "a gate on another net fails" {[catch {stress::apply $fingers $devices [string map {"outn inp tail" "outn inn tail"} $netlist]}]}
check "another width fails" {[catch {stress::apply $fingers $devices [string map {"X0 outp inn tailr vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5" "X0 outp inn tailr vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=2.5"} $netlist]}]}
check "a line with sa already fails" {[catch {stress::apply $fingers $devices [string map {"w=5 l=0.15\nX1" "w=5 l=0.15 sa=1\nX1"} $netlist]}]}
set folder [temporary_folder]
set garbled [file join $folder garbled.fingers]
set handle [open $garbled w]
puts $handle "left 1.0 0.0 1.15 five 1.29 1.0"
close $handle
check "a garbled finger line fails" {[catch {stress::read_fingers $garbled}]}
check "a missing finger file fails" {[catch {stress::read_fingers [file join $folder none.fingers]}]}
set noscale [file join $folder noscale.ext]
set handle [open $noscale w]
puts $handle [string map {"scale 1000 1 500000" ""} [read_text [file join $cases pair.ext]]]
close $handle
check "an ext file without its scale fails" {[catch {stress::read_ext $noscale}]}
file delete -force $folder

finish
