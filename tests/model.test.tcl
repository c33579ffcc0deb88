# Real-number model tests
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_fit.tcl]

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

# Parameter file: the preamplifier carries the stage under test, every other stage passes 1 at
# every setting
proc parameters {name preamp {extra {}} {others {splitter ctle vga}}} {
    global folder
    set lines [list "time_step 4e-12" "input all gain 1"]
    lappend lines {*}$preamp
    foreach stage $others {
        lappend lines "$stage all gain 1"
    }
    lappend lines {*}$extra
    set path [file join $folder $name.par]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Gain of the fundamental, the log, the third harmonic and the phase; linear unless told otherwise
proc tone {path frequency amplitude {more {+linear}}} {
    global image
    set status [catch {exec vvp -n $image +parameters=$path +tone_hz=$frequency +tone_amplitude=$amplitude \
                           +settle=10e-9 +cycles=20 +harmonics=3 {*}$more 2>@1} output]
    if {$status || [regexp -line {^(FATAL|ERROR)} $output]} {
        return [list {} $output]
    }
    regexp -line {^source_amplitude = (\S+)} $output -> source
    regexp -line {^harmonic1_amplitude = (\S+)} $output -> first
    regexp -line {^harmonic3_amplitude = (\S+)} $output -> third
    regexp -line {^harmonic1_phase_degrees = (\S+)} $output -> phase
    return [list [expr {$first / $source}] $output $third $phase]
}

# one pole at 1 GHz, gain 2
set path [parameters pole {"preamp all gain 2" "preamp all section 0 0 1e9 0"}]
lassign [tone $path 1e9 1e-3] gain - - phase
check "pole at 1 GHz: 2/sqrt(2) at 1 GHz" {abs($gain - sqrt(2.0)) < 1e-3} $gain
check "pole at 1 GHz: 45 degrees of lag at 1 GHz" {abs($phase + 45.0) < 0.5} $phase
lassign [tone $path 250e6 1e-3] gain
check "pole at 1 GHz: 2/sqrt(1.0625) at 250 MHz" {abs($gain - 2.0 / sqrt(1.0625)) < 1e-3} $gain

# zero 0.5 GHz over pole 2 GHz reads 2 at 1 GHz; swapped it would read 0.5
set path [parameters shelf {"preamp all gain 1" "preamp all section 0.5e9 0 2e9 0"}]
lassign [tone $path 1e9 1e-3] gain
check "zero 0.5 GHz, pole 2 GHz: gain 2 at 1 GHz" {abs($gain - sqrt(5.0) / sqrt(1.25)) < 2e-3} $gain

# pole pair at 1.7 GHz, Q 1.8: gain Q at the pole
set path [parameters pair {"preamp all gain 1" "preamp all section 0 0 1.7e9 1.8"}]
lassign [tone $path 1.7e9 1e-3] gain
check "pole pair gain 1.8 at 1.7 GHz" {abs($gain - 1.8) < 2e-3} $gain

# inverting stage with a zero in the right half plane keeps unit magnitude of the all-pass
set path [parameters allpass {"preamp all gain -1" "preamp all section -1e9 0 1e9 0"}]
lassign [tone $path 1e9 1e-3] gain
check "all-pass: gain 1 at 1 GHz" {abs($gain - 1.0) < 1e-3} $gain

# limiter of scale 0.1 V and order 2, x / sqrt(1 + (x/0.1)^2): its 1-dB input from model_fit
set one_db [expr {0.1 * [model_fit::limiter_amplitude [expr {pow(10.0, -1.0 / 20.0)}] 2.0]}]
# the other stages limit at 100 V, which no test reaches
set loose {"splitter all limit 100 2" "ctle all limit 100 2" "vga all limit 100 2"}
set path [parameters compression {"preamp all gain 1" "preamp all limit 0.1 2"} $loose]
lassign [tone $path 100e6 $one_db {}] gain - third
set change [expr {20.0 * log10($gain)}]
check "1 dB down at the 1-dB input" {abs($change + 1.0) < 0.01} "$change at $one_db V"
# third harmonic of the limiter at that input, by the sum written out here
set sum 0.0
for {set k 0} {$k < 2000} {incr k} {
    set theta [expr {acos(-1.0) * ($k + 0.5) / 2000}]
    set x [expr {$one_db / 0.1 * sin($theta)}]
    set sum [expr {$sum + $x / sqrt(1.0 + $x * $x) * sin(3.0 * $theta)}]
}
set expected [expr {0.1 * 2.0 * $sum / 2000}]
check "third harmonic of the limiter at the 1-dB input" {abs($third / $expected - 1.0) < 0.01} "$third against $expected"
lassign [tone $path 100e6 0.2 {}] gain
set change [expr {20.0 * log10($gain)}]
check "more than 1 dB down at twice the input" {$change < -3.0} $change
lassign [tone $path 100e6 1e-3 {}] gain - third
check "linear at 1 mV" {abs(20.0 * log10($gain)) < 1e-3 && $third < 1e-7} $gain
lassign [tone $path 100e6 0.1] gain
check "+linear leaves compression out" {abs(20.0 * log10($gain)) < 1e-3} $gain

# cubic expansion at one pair: x (1 + 4 x^2) rises by 1 + 3/4 * 4 * 0.1^2 = 1.03 at 0.1 V
set path [parameters expansion {"preamp all gain 1" "preamp all limit 100 2"} \
              {"splitter all limit 100 2" "ctle all limit 100 2" "vga all limit 100 2" "vga eq0_gain0 expand 4"}]
lassign [tone $path 100e6 0.1 {+eq=0 +gain=0}] gain
check "expansion of 4 per V^2 at eq 0, gain 0" {abs($gain - 1.03) < 1e-3} $gain
lassign [tone $path 100e6 0.1 {+eq=6 +gain=4}] gain
check "no expansion at eq 6, gain 4" {abs($gain - 1.0) < 1e-4} $gain
lassign [tone [parameters shared_expansion {"preamp all gain 1" "preamp all expand 4"}] 1e9 1e-3] gain
check "a shared expansion fails" {$gain eq ""}
lassign [tone [parameters negative_expansion {"preamp all gain 1" "preamp eq0_gain0 expand -1"}] 1e9 1e-3] gain
check "a negative expansion fails" {$gain eq ""}

# compression taken at the pair in use: the VGA compresses at 0.1 V at eq 0, gain 0 only
set path [parameters pair_compression {"preamp all gain 1" "preamp all limit 100 2"} \
              {"splitter all limit 100 2" "ctle all limit 100 2" "vga eq0_gain0 limit 0.1 2" "vga eq6_gain4 limit 100 2"}]
lassign [tone $path 100e6 $one_db {+eq=0 +gain=0}] gain
check "compression of eq 0, gain 0 taken there" {abs(20.0 * log10($gain) + 1.0) < 0.01} $gain
lassign [tone $path 100e6 $one_db {+eq=6 +gain=4}] gain
check "compression of eq 6, gain 4 taken there" {abs(20.0 * log10($gain)) < 0.01} $gain
lassign [tone $path 100e6 0.1 {+eq=6 +gain=0}] gain
check "a pair without compression fails" {$gain eq ""}
lassign [tone $path 100e6 0.1 {+eq=6 +gain=0 +linear}] gain
check "a pair without compression runs with +linear" {abs(20.0 * log10($gain)) < 1e-3} $gain

# pairs pick their own sections: the VGA gives 5 at eq 6, gain 3 and 2 at eq 2, gain 3
set pairs {"splitter all gain 1" "ctle all gain 1" "vga eq6_gain3 gain 5" "vga eq2_gain3 gain 2"
    "vga eq6_gain3 section 0 0 1e9 0"}
set path [parameters codes {"preamp all gain 1"} $pairs {}]
lassign [tone $path 1e9 1e-3 {+eq=6 +gain=3 +linear}] gain
check "eq 6, gain 3 takes its own gain and pole" {abs($gain - 5.0 / sqrt(2.0)) < 2e-3} $gain
lassign [tone $path 1e9 1e-3 {+eq=2 +gain=3 +linear}] gain
check "eq 2, gain 3 takes its own gain" {abs($gain - 2.0) < 1e-3} $gain
lassign [tone $path 1e9 1e-3 {+eq=3 +gain=6 +linear}] gain
check "a pair that is not fitted fails" {$gain eq ""}

# second-order term x + A2 HP(x^2) ahead of the limiter: a 50 mV tone settled 160 ns
proc second_tone {path {more {}}} {
    global image
    set status [catch {exec vvp -n $image +parameters=$path +tone_hz=100e6 +tone_amplitude=0.05 \
                           +settle=160e-9 +cycles=10 +harmonics=3 {*}$more 2>@1} output]
    if {$status || [regexp -line {^(FATAL|ERROR)} $output]} {
        return [list {} $output]
    }
    foreach name {harmonic1_amplitude harmonic2_amplitude output_mean} {
        regexp -line "^$name = (\\S+)" $output -> value
        lappend values $value
    }
    return $values
}
set loose_all {"splitter all limit 100 2" "ctle all limit 100 2" "vga all limit 100 2"}
# A2 = 2 per V at 50 mV: a second harmonic of A2 a^2 / 2 = 2.5 mV, less 0.01 dB of the high-pass
set path [parameters second {"preamp all gain 1" "preamp all limit 100 2" "preamp all second 2"} $loose_all]
lassign [second_tone $path] first second mean
check "second-order term of 2 per V: 2.5 mV at 50 mV" {abs($second / 2.5e-3 - 1.0) < 0.005} $second
check "second-order term leaves the fundamental" {abs($first / 0.05 - 1.0) < 1e-3} $first
# without the high-pass the mean would be A2 a^2 / 2 = 2.5 mV
check "the square's DC is taken out" {abs($mean) < 2.5e-5} $mean
lassign [second_tone $path +linear] first second
check "+linear leaves the second-order term out" {$second < 1e-9} $second
# the splitter's term adds to the preamplifier's, or with its sign flipped cancels it
set path [parameters second_sum {"preamp all gain 1" "preamp all limit 100 2" "preamp all second 2"} \
              [concat $loose_all {"splitter all second 2"}]]
lassign [second_tone $path] - second
check "equal terms of two stages add" {abs($second / 5e-3 - 1.0) < 0.02} $second
set path [parameters second_cancel {"preamp all gain 1" "preamp all limit 100 2" "preamp all second 2"} \
              [concat $loose_all {"splitter all second -2"}]]
lassign [second_tone $path] - second
check "terms of opposite sign cancel" {$second < 0.05 * 2.5e-3} $second
# a per-pair term acts at its pair only
set path [parameters second_pair {"preamp all gain 1" "preamp all limit 100 2" "preamp eq0_gain0 second 2"} $loose_all]
lassign [second_tone $path {+eq=0 +gain=0}] - second
check "per-pair term at eq 0, gain 0" {abs($second / 2.5e-3 - 1.0) < 0.005} $second
lassign [second_tone $path {+eq=6 +gain=4}] - second
check "no term at eq 6, gain 4" {$second < 1e-9} $second
lassign [second_tone [parameters second_input {"preamp all gain 1" "input all second 2"} $loose_all]] first
check "a second-order term on the linear input stage fails" {$first eq ""}
lassign [second_tone [parameters second_twice {"preamp all gain 1" "preamp all second 2" "preamp all second 1"} $loose_all]] first
check "two second-order terms of one setting fail" {$first eq ""}
lassign [second_tone [parameters second_mixed {"preamp all gain 1" "preamp all second 2" "preamp eq0_gain0 second 1"} $loose_all]] first
check "shared and per-pair second-order terms fail" {$first eq ""}
lassign [second_tone [parameters second_word {"preamp all gain 1" "preamp all second x"} $loose_all]] first
check "a word for A2 fails" {$first eq ""}
lassign [second_tone [parameters second_none {"preamp all gain 1" "preamp all second"} $loose_all]] first
check "a second-order term without its value fails" {$first eq ""}

# garbled and missing parameters fail
lassign [tone [file join $folder none.par] 1e9 1e-3] gain
check "missing parameter file fails" {$gain eq ""}
lassign [tone [parameters unknown {"preamp all gain 1" "amplifier all gain 1"}] 1e9 1e-3] gain
check "unknown stage fails" {$gain eq ""}
lassign [tone [parameters word {"preamp all gain x"}] 1e9 1e-3] gain
check "word for a number fails" {$gain eq ""}
lassign [tone [parameters unstable {"preamp all gain 1" "preamp all section 0 0 -1e9 0"}] 1e9 1e-3] gain
check "pole at negative frequency fails" {$gain eq ""}
lassign [tone [parameters setting {"preamp eq8_gain0 gain 1"}] 1e9 1e-3] gain
check "setting eq8_gain0 fails" {$gain eq ""}
lassign [tone [parameters old {"preamp 0 gain 1"}] 1e9 1e-3] gain
check "old numeric code fails" {$gain eq ""}
lassign [tone [parameters mixed {"preamp all gain 1" "preamp eq6_gain4 section 0 0 1e9 0"}] 1e9 1e-3] gain
check "shared and per-pair lines of one stage fail" {$gain eq ""}
lassign [tone [parameters twice {"preamp all gain 1" "preamp all gain 2"}] 1e9 1e-3] gain
check "two gains of one setting fail" {$gain eq ""}
lassign [tone [parameters zero_limit {"preamp all gain 1" "preamp all limit 0 2"}] 1e9 1e-3] gain
check "a limit of 0 V fails" {$gain eq ""}
lassign [tone [parameters no_order {"preamp all gain 1" "preamp all limit 0.1"} $loose] 1e9 1e-3 {}] gain
check "a limit without its order fails" {$gain eq ""}
set handle [open [file join $folder short.par] w]
puts $handle "time_step 4e-12\ninput all gain 1\npreamp all gain 1\nsplitter all gain 1"
close $handle
lassign [tone [file join $folder short.par] 1e9 1e-3] gain
check "missing stages fail" {$gain eq ""}

# data mode: a bit file and a trace
set path [parameters data {"preamp all gain 1"}]
set bits [file join $folder bits.txt]
set handle [open $bits w]
puts $handle "0\n1\n1\n0"
close $handle
set trace [file join $folder trace.txt]
set status [catch {exec vvp -n $image +parameters=$path +linear +data=$bits +rate=1e9 +amplitude=0.2 +edge=100e-12 \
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
set status [catch {exec vvp -n $image +parameters=$path +linear +data=$bits +rate=1e9 +amplitude=0.2 +edge=100e-12 \
                       +trace_start=0 +trace=$trace 2>@1} output]
check "data: a 2 in the bit file fails" {$status || [regexp -line {^FATAL} $output]}

file delete -force $folder
finish
