# Real-number model tests
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set test_name model
source [file join $here check.tcl]

set folder [temporary_folder]
set image [file join $folder model.vvp]
puts "model: compiling"
if {[catch {exec iverilog -g2012 -o $image [file join $root model agrim_afe_model.sv] \
                [file join $root model agrim_afe_model_tb.sv]} message]} {
    puts "model: compile failed: $message"
    exit 1
}

# Parameter file: the preamplifier carries the stage under test, every other stage passes 1
proc parameters {name preamp {extra {}}} {
    global folder
    set lines [list "time_step 4e-12" "input 0 gain 1"]
    lappend lines {*}$preamp
    foreach stage {splitter ctle vga} {
        for {set code 0} {$code < 8} {incr code} {
            lappend lines "$stage $code gain 1"
        }
    }
    lappend lines {*}$extra
    set path [file join $folder $name.par]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Gain of the fundamental, and the log
proc tone {path frequency amplitude {more {}}} {
    global image
    set status [catch {exec vvp -n $image +parameters=$path +tone_hz=$frequency +tone_amplitude=$amplitude \
                           +settle=10e-9 +cycles=20 +harmonics=3 {*}$more 2>@1} output]
    if {$status || [regexp -line {^(FATAL|ERROR)} $output]} {
        return [list {} $output]
    }
    regexp -line {^source_amplitude = (\S+)} $output -> source
    regexp -line {^harmonic1_amplitude = (\S+)} $output -> first
    regexp -line {^harmonic3_amplitude = (\S+)} $output -> third
    return [list [expr {$first / $source}] $output $third]
}

# one pole at 1 GHz, gain 2
set path [parameters pole {"preamp 0 gain 2" "preamp 0 section 0 0 1e9 0"}]
lassign [tone $path 1e9 1e-3] gain
check "pole at 1 GHz: 2/sqrt(2) at 1 GHz" {abs($gain - sqrt(2.0)) < 1e-3} $gain
lassign [tone $path 250e6 1e-3] gain
check "pole at 1 GHz: 2/sqrt(1.0625) at 250 MHz" {abs($gain - 2.0 / sqrt(1.0625)) < 1e-3} $gain

# zero 0.5 GHz over pole 2 GHz reads 2 at 1 GHz; swapped it would read 0.5
set path [parameters shelf {"preamp 0 gain 1" "preamp 0 section 0.5e9 0 2e9 0"}]
lassign [tone $path 1e9 1e-3] gain
check "zero 0.5 GHz, pole 2 GHz: gain 2 at 1 GHz" {abs($gain - sqrt(5.0) / sqrt(1.25)) < 2e-3} $gain

# pole pair at 1.7 GHz, Q 1.8: gain Q at the pole
set path [parameters pair {"preamp 0 gain 1" "preamp 0 section 0 0 1.7e9 1.8"}]
lassign [tone $path 1.7e9 1e-3] gain
check "pole pair gain 1.8 at 1.7 GHz" {abs($gain - 1.8) < 2e-3} $gain

# inverting stage with a zero in the right half plane keeps unit magnitude of the all-pass
set path [parameters allpass {"preamp 0 gain -1" "preamp 0 section -1e9 0 1e9 0"}]
lassign [tone $path 1e9 1e-3] gain
check "all-pass: gain 1 at 1 GHz" {abs($gain - 1.0) < 1e-3} $gain

# 1-dB input of 0.1 V peak
set path [parameters compression {"preamp 0 gain 1" "preamp 0 one_db 0.1"}]
lassign [tone $path 100e6 0.1] gain - third
set change [expr {20.0 * log10($gain)}]
check "1 dB down at the 1-dB input" {abs($change + 1.0) < 0.01} $change
# third harmonic of scale * tanh(u sin), u = 0.712697, by the same sum written out here
set u 0.712697
set sum 0.0
for {set k 0} {$k < 2000} {incr k} {
    set theta [expr {acos(-1.0) * ($k + 0.5) / 2000}]
    set sum [expr {$sum + tanh($u * sin($theta)) * sin(3.0 * $theta)}]
}
set expected [expr {0.1 / $u * 2.0 * $sum / 2000}]
check "third harmonic of tanh at the 1-dB input" {abs($third / $expected - 1.0) < 0.01} "$third against $expected"
lassign [tone $path 100e6 0.2] gain
set change [expr {20.0 * log10($gain)}]
check "more than 1 dB down at twice the input" {$change < -3.0} $change
lassign [tone $path 100e6 1e-3] gain - third
check "linear at 1 mV" {abs(20.0 * log10($gain)) < 1e-3 && $third < 1e-7} $gain

# codes pick their own sections: vga code 3 at gain 3 only
set path [parameters codes {"preamp 0 gain 1"} {"vga 3 gain 5"}]
lassign [tone $path 1e9 1e-3 {+gain=3}] gain
check "vga code 3 taken at gain 3" {abs($gain - 5.0) < 1e-3} $gain
lassign [tone $path 1e9 1e-3 {+gain=2}] gain
check "vga code 2 left at 1" {abs($gain - 1.0) < 1e-3} $gain

# garbled and missing parameters fail
lassign [tone [file join $folder none.par] 1e9 1e-3] gain
check "missing parameter file fails" {$gain eq ""}
lassign [tone [parameters unknown {"preamp 0 gain 1" "amplifier 0 gain 1"}] 1e9 1e-3] gain
check "unknown stage fails" {$gain eq ""}
lassign [tone [parameters word {"preamp 0 gain x"}] 1e9 1e-3] gain
check "word for a number fails" {$gain eq ""}
lassign [tone [parameters unstable {"preamp 0 gain 1" "preamp 0 section 0 0 -1e9 0"}] 1e9 1e-3] gain
check "pole at negative frequency fails" {$gain eq ""}
set handle [open [file join $folder short.par] w]
puts $handle "time_step 4e-12\ninput 0 gain 1\npreamp 0 gain 1\nsplitter 0 gain 1"
close $handle
lassign [tone [file join $folder short.par] 1e9 1e-3] gain
check "missing codes fail" {$gain eq ""}

# data mode: a bit file and a trace
set path [parameters data {"preamp 0 gain 1"}]
set bits [file join $folder bits.txt]
set handle [open $bits w]
puts $handle "0\n1\n1\n0"
close $handle
set trace [file join $folder trace.txt]
set status [catch {exec vvp -n $image +parameters=$path +data=$bits +rate=1e9 +amplitude=0.2 +edge=100e-12 \
                       +trace_start=0 +trace=$trace 2>@1} output]
set handle [open $trace]
set lines [split [string trim [read $handle]] \n]
close $handle
# values at 0.5 ns (bit 0) and 1.5 ns (bit 1), 4 ps steps
set at_500 [lindex [lindex $lines 125] 1]
set at_1500 [lindex [lindex $lines 375] 1]
check "data: a one is +0.1 V, a zero -0.1 V" {!$status && abs($at_1500 - 0.1) < 1e-9 && abs($at_500 + 0.1) < 1e-9} "$at_500 $at_1500"
set handle [open $bits w]
puts $handle "0\n2\n1"
close $handle
set status [catch {exec vvp -n $image +parameters=$path +data=$bits +rate=1e9 +amplitude=0.2 +edge=100e-12 \
                       +trace_start=0 +trace=$trace 2>@1} output]
check "data: a 2 in the bit file fails" {$status || [regexp -line {^FATAL} $output]}

file delete -force $folder
finish
