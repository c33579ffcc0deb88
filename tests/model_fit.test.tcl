# Model fit tests
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]

set test_name model_fit
source [file join $here check.tcl]

set pi [expr {acos(-1.0)}]

# log grid from 10 MHz to 6 GHz
proc grid {} {
    set frequencies {}
    for {set k 0} {$k < 56} {incr k} {
        lappend frequencies [expr {1e7 * pow(600.0, $k / 55.0)}]
    }
    return $frequencies
}

# gain * prod(1 + s/wz) / prod(1 + s/wp), plus pole pairs {f0 q}, written out directly
proc known {frequencies gain zeros poles {pairs {}}} {
    global pi
    set values {}
    foreach frequency $frequencies {
        set re $gain
        set im 0.0
        foreach {kind list} [list zero $zeros pole $poles] {
            foreach corner $list {
                set x [expr {$frequency / $corner}]
                # multiply or divide by (1 + jx)
                if {$kind eq "zero"} {
                    lassign [list [expr {$re - $im * $x}] [expr {$im + $re * $x}]] re im
                } else {
                    set d [expr {1.0 + $x * $x}]
                    lassign [list [expr {($re + $im * $x) / $d}] [expr {($im - $re * $x) / $d}]] re im
                }
            }
        }
        foreach pair $pairs {
            lassign $pair f0 q
            set x [expr {$frequency / $f0}]
            set a [expr {1.0 - $x * $x}]
            set b [expr {$x / $q}]
            set d [expr {$a * $a + $b * $b}]
            lassign [list [expr {($re * $a + $im * $b) / $d}] [expr {($im * $a - $re * $b) / $d}]] re im
        }
        lappend values [list $re $im]
    }
    return $values
}

proc near {value target tolerance} {
    return [expr {abs($value / $target - 1.0) < $tolerance}]
}

set frequencies [grid]

# zero 0.5 GHz over poles 2 and 8 GHz, gain 2
set fit [model_fit::stage $frequencies [known $frequencies 2.0 {0.5e9} {2e9 8e9}] 1 2]
lassign [dict get $fit sections] first second
check "gain of 2 returned" {[near [dict get $fit gain] 2.0 1e-4]} [dict get $fit gain]
check "zero at 0.5 GHz with the lower pole" {[near [lindex $first 0] 0.5e9 1e-3] && [near [lindex $first 2] 2e9 1e-3]} $first
check "second pole at 8 GHz, no zero" {[lindex $second 0] == 0 && [near [lindex $second 2] 8e9 1e-3]} $second
check "residual under 0.001 dB" {abs([dict get $fit worst_db]) < 1e-3} [dict get $fit worst_db]

# a factor of 2 in the zero is seen as a miss of several dB
set doubled [known $frequencies 2.0 {1e9} {2e9 8e9}]
lassign [model_fit::errors $frequencies $doubled $fit] miss
check "zero off by 2 misses by over 3 dB" {abs($miss) > 3.0} $miss
set fit_doubled [model_fit::stage $frequencies $doubled 1 2]
check "zero at 1 GHz read as 1 GHz" {[near [lindex [dict get $fit_doubled sections] 0 0] 1e9 1e-3]}

# zero and pole swapped: a rising shelf and a falling one
set rising [model_fit::stage $frequencies [known $frequencies 1.0 {0.3e9} {1.2e9}] 1 1]
set falling [model_fit::stage $frequencies [known $frequencies 1.0 {1.2e9} {0.3e9}] 1 1]
lassign [lindex [dict get $rising sections] 0] zero - pole
check "rising shelf: zero 0.3 GHz below pole 1.2 GHz" {[near $zero 0.3e9 1e-3] && [near $pole 1.2e9 1e-3]} "$zero $pole"
lassign [lindex [dict get $falling sections] 0] zero - pole
check "falling shelf: zero 1.2 GHz above pole 0.3 GHz" {[near $zero 1.2e9 1e-3] && [near $pole 0.3e9 1e-3]} "$zero $pole"

# peaking: zero 0.8 GHz over a pole pair at 1.7 GHz, Q 1.8, as the equalizer
set fit [model_fit::stage $frequencies [known $frequencies 0.7 {0.8e9} {} {{1.7e9 1.8}}] 1 2]
lassign [lindex [dict get $fit sections] 0] zero zero_q pole pole_q
check "pole pair 1.7 GHz, Q 1.8" {[near $pole 1.7e9 1e-3] && [near $pole_q 1.8 1e-3]} "$pole $pole_q"
check "peaking zero 0.8 GHz" {[near $zero 0.8e9 1e-3] && $zero_q == 0} $zero
lassign [model_fit::peaking $fit] peaking where
check "peak near the pole pair" {$where > 1.4e9 && $where < 1.9e9 && $peaking > 6.0} "$peaking dB at $where Hz"

# zero in the right half plane keeps its sign
set fit [model_fit::stage $frequencies [known $frequencies -2.4 {-20e9} {4.4e9}] 1 1]
lassign [lindex [dict get $fit sections] 0] zero - pole
check "right half plane zero at -20 GHz" {[near $zero -20e9 1e-3] && [near $pole 4.4e9 1e-3]} "$zero $pole"
check "inverting gain kept" {[near [dict get $fit gain] -2.4 1e-4]}

# a pole in the right half plane fails
set unstable {}
foreach frequency $frequencies {
    set x [expr {$frequency / 2e9}]
    # 1 / (1 - jx)
    lappend unstable [list [expr {1.0 / (1.0 + $x * $x)}] [expr {$x / (1.0 + $x * $x)}]]
}
check "unstable response fails" {[catch {model_fit::stage $frequencies $unstable 0 1}]}
check "improper orders fail" {[catch {model_fit::stage $frequencies $unstable 2 1}]}

# roots of (x + 1)(x + 2)(x^2 + 2x + 5)
set roots [lsort -real -index 0 [model_fit::roots {10.0 19.0 13.0 5.0 1.0}]]
set reals {}
set imaginaries {}
foreach root $roots {
    lappend reals [format %.6f [lindex $root 0]]
    lappend imaginaries [format %.6f [expr {abs([lindex $root 1])}]]
}
check "quartic roots" {[lsort -real $reals] eq {-2.000000 -1.000000 -1.000000 -1.000000} && [lsort -real $imaginaries] eq {0.000000 0.000000 2.000000 2.000000}} "$reals $imaginaries"

# AC file: a good one, then garbled ones
set folder [temporary_folder]
proc write_file {folder name text} {
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set header " frequency real(node_in) imag(node_in) real(node_out) imag(node_out)\n"
set rows ""
foreach frequency [lrange $frequencies 0 9] {
    append rows [format " %.6e 1.0 0.0 %.6e -0.5\n" $frequency [expr {2.0 + $frequency * 1e-9}]]
}
set good [write_file $folder good.txt "$header$rows"]
set data [model_fit::read_ac $good]
check "AC file read" {[llength [dict get $data frequency]] == 10 && [lindex [dict get $data out] 0 1] == -0.5}
check "missing AC file fails" {[catch {model_fit::read_ac [file join $folder none.txt]}]}
check "file without header fails" {[catch {model_fit::read_ac [write_file $folder bare.txt $rows]}]}
check "nan fails" {[catch {model_fit::read_ac [write_file $folder nan.txt "$header[string map {-0.5 nan} $rows]"]}]}
check "short line fails" {[catch {model_fit::read_ac [write_file $folder short.txt "$header$rows 1e10 1.0 0.0 2.0\n"]}]}
check "word in a field fails" {[catch {model_fit::read_ac [write_file $folder word.txt "$header[string map {-0.5 x} $rows]"]}]}
check "falling frequency fails" {[catch {model_fit::read_ac [write_file $folder falling.txt "$header$rows 1e6 1.0 0.0 2.0 0.0\n"]}]}
check "too few points fail" {[catch {model_fit::read_ac [write_file $folder few.txt "$header[lindex [split $rows \n] 0]\n"]}]}
check "unpaired header fails" {[catch {model_fit::read_ac [write_file $folder pair.txt " frequency real(node_in) imag(node_out)\n"]}]}
file delete -force $folder

# limiter: gain falls as u^order while small, and its fit returns a known scale and order
set small [expr {20.0 * log10([model_fit::limiter_gain 0.05 2.0])}]
set double [expr {20.0 * log10([model_fit::limiter_gain 0.1 2.0])}]
check "limiter of order 2: loss grows 4 times at twice the input" {abs($double / $small - 4.0) < 0.05} "$small $double"
set small [expr {20.0 * log10([model_fit::limiter_gain 0.05 4.0])}]
set double [expr {20.0 * log10([model_fit::limiter_gain 0.1 4.0])}]
check "limiter of order 4: loss grows 16 times at twice the input" {abs($double / $small - 16.0) < 0.1} "$small $double"
check "limiter linear at 0" {[model_fit::limiter_gain 0.0 2.0] == 1.0}
proc limiter_steps {amplitudes scale order} {
    return [lmap amplitude $amplitudes {expr {20.0 * log10([model_fit::limiter_gain [expr {$amplitude / $scale}] $order])}}]
}
set amplitudes {0.08 0.12 0.16 0.22}
set fit [model_fit::limiter_fit $amplitudes [limiter_steps $amplitudes 0.2 3.0] 0.1]
check "limiter fit: scale 0.2 V" {[near [dict get $fit scale] 0.2 1e-3]} [dict get $fit scale]
check "limiter fit: order 3" {abs([dict get $fit order] - 3.0) < 0.01} [dict get $fit order]
set check_db [expr {20.0 * log10([model_fit::limiter_gain [expr {[dict get $fit one_db] / 0.2}] 3.0])}]
check "limiter fit: 1 dB down at its 1-dB input" {abs($check_db + 1.0) < 1e-3} $check_db
set fit [model_fit::limiter_fit [lreverse $amplitudes] [lreverse [limiter_steps $amplitudes 0.4 1.5]] 0.1]
check "limiter fit, steps in falling order: scale 0.4 V, order 1.5" \
    {[near [dict get $fit scale] 0.4 1e-3] && abs([dict get $fit order] - 1.5) < 0.01} $fit
set changes [limiter_steps $amplitudes 2.0 2.0]
check "compression too small to read fails" {[catch {model_fit::limiter_fit $amplitudes $changes 0.1}]} $changes
check "expansion fails" {[catch {model_fit::limiter_fit {0.1 0.2} {0.1 0.3} 0.1}]}
check "one step fails" {[catch {model_fit::limiter_fit {0.2} {-1.0} 0.1}]}
check "garbled step fails" {[catch {model_fit::limiter_fit {0.1 x} {-0.2 -1.0} 0.1}]}
check "unpaired steps fail" {[catch {model_fit::limiter_fit {0.1 0.2 0.3} {-0.2 -1.0} 0.1}]}

# crossing: a loss of 1 dB at 0.1 V that grows with the square of the input is read exactly
set amplitudes {0.05 0.08 0.12 0.2}
set losses [lmap amplitude $amplitudes {expr {100.0 * $amplitude * $amplitude}}]
set crossing [model_fit::crossing $amplitudes $losses]
check "crossing at 0.1 V" {[near $crossing 0.1 1e-9]} $crossing
check "crossing, steps in falling order" {[near [model_fit::crossing [lreverse $amplitudes] [lreverse $losses]] 0.1 1e-9]}
set losses [lmap amplitude $amplitudes {expr {25.0 * $amplitude * $amplitude}}]
check "a quarter of the loss puts the crossing at 0.2 V" {[near [model_fit::crossing $amplitudes $losses] 0.2 1e-9]}
check "no step past 1 dB fails" {[catch {model_fit::crossing {0.05 0.08} {0.25 0.64}}]}
check "no step below 1 dB fails" {[catch {model_fit::crossing {0.15 0.2} {2.25 4.0}}]}
check "garbled loss fails" {[catch {model_fit::crossing {0.05 0.15} {0.25 nan}}]}

# search: 1-dB input of a limiter of scale 0.1 V and order 2 on the model's side
set expected [expr {0.1 * [model_fit::limiter_amplitude [expr {pow(10.0, -1.0 / 20.0)}] 2.0]}]
proc limiter_change {scale amplitude} {
    return [expr {20.0 * log10([model_fit::limiter_gain [expr {$amplitude / $scale}] 2.0])}]
}
set found [model_fit::one_db_search {limiter_change 0.1} 0.001 1.0 1e-6]
check "search finds the 1-dB input" {[near $found $expected 1e-5]} "$found against $expected"
set found [model_fit::one_db_search {limiter_change 0.2} 0.001 1.0 1e-6]
check "search: twice the scale, twice the input" {[near $found [expr {2.0 * $expected}] 1e-5]} $found
check "search bounds that miss -1 dB fail" {[catch {model_fit::one_db_search {limiter_change 0.1} 0.001 0.01}]}
check "search with falling bounds fails" {[catch {model_fit::one_db_search {limiter_change 0.1} 1.0 0.1}]}
check "search on a garbled change fails" {[catch {model_fit::one_db_search {apply {{a} {return x}}} 0.001 1.0}]}

# worst: largest magnitude, in either order, and its name
check "worst of a, -0.9, b 0.3" {[model_fit::worst {a -0.9 b 0.3}] eq {a -0.9}}
check "worst of b 0.3, a -0.9" {[model_fit::worst {b 0.3 a -0.9}] eq {a -0.9}}
check "worst of c 0.2, d 0.7" {[model_fit::worst {c 0.2 d 0.7}] eq {d 0.7}}
check "worst of d 0.7, c 0.2" {[model_fit::worst {d 0.7 c 0.2}] eq {d 0.7}}
check "worst of an odd list fails" {[catch {model_fit::worst {a 0.1 b}}]}
check "worst of a garbled value fails" {[catch {model_fit::worst {a 0.1 b x}}]}
check "worst of nothing fails" {[catch {model_fit::worst {}}]}

# cable stage: the lines' network loses what cable.tcl's network loses at 1.5 GHz, about 9 dB
set cable [cable::read_parameters [file join $here .. cable belden1694a.par]]
lassign [model_fit::cable_lines $cable] lines loss
set network [dict create gain 1.0 sections {}]
foreach line $lines {
    if {[regexp {^cable all gain (\S+)$} $line -> value]} {
        dict set network gain $value
    } elseif {[regexp {^cable all section (\S+) 0 (\S+) 0$} $line -> zero pole]} {
        dict lappend network sections [list $zero 0.0 $pole 0.0]
    }
}
set model_loss [expr {-20.0 * log10([model_fit::cabs [model_fit::response $network 1.5e9]])}]
check "cable lines lose the network's loss at 1.5 GHz" {abs($model_loss - $loss) < 0.01 && $loss > 8.0 && $loss < 10.0} "$model_loss $loss"
dict set cable length [expr {2.0 * [dict get $cable length]}]
lassign [model_fit::cable_lines $cable] - doubled
check "twice the length, twice the loss within 0.3 dB" {abs($doubled - 2.0 * $loss) < 0.3} "$doubled $loss"
check "a garbled cable fails" {[catch {model_fit::cable_lines [dict remove $cable sections]}]}

# expansion: x (1 + K x^2) rises by 1 + 3/4 K A^2 at amplitude A
set amplitudes {0.1 0.2 0.3}
set changes [lmap amplitude $amplitudes {expr {20.0 * log10(1.0 + 0.75 * 2.0 * $amplitude * $amplitude)}}]
set expansion [model_fit::expansion_fit $amplitudes $changes]
check "expansion of 2 per V^2 read" {[near $expansion 2.0 1e-9]} $expansion
set changes [lmap amplitude $amplitudes {expr {20.0 * log10(1.0 + 0.75 * 4.0 * $amplitude * $amplitude)}}]
check "expansion of 4 per V^2 read as 4" {[near [model_fit::expansion_fit $amplitudes $changes] 4.0 1e-9]}
check "falling gain gives no expansion" {[model_fit::expansion_fit {0.1 0.2} {-0.1 -0.4}] == 0.0}
check "garbled change fails" {[catch {model_fit::expansion_fit {0.1 0.2} {0.1 x}}]}
check "one step fails" {[catch {model_fit::expansion_fit {0.1} {0.1}}]}


# second-order term: x + A2 (x^2 - a^2/2) gives A2 a / 2 without a limiter, with A2's sign
check "second ratio of 2.4 per V at 50 mV is 0.06" {abs([model_fit::second_ratio 0.05 2.4 0 2] - 0.06) < 1e-9}
check "second ratio of -2.4 per V at 50 mV is -0.06" {abs([model_fit::second_ratio 0.05 -2.4 0 2] + 0.06) < 1e-9}
check "a limiter takes some of the second harmonic" {[model_fit::second_ratio 0.05 2.4 0.1 2] < 0.06}
check "second ratio of a garbled amplitude fails" {[catch {model_fit::second_ratio x 2.4 0 2}]}
check "second ratio of no amplitude fails" {[catch {model_fit::second_ratio 0 2.4 0 2}]}

# Phasors of a tone on x + A2 x^2 followed by a limiter and a linear response, by the sum
# written out here: in1 = a at an angle, in2 the second harmonic that the input already carries,
# response1 and response2 the response at the tone and at twice it
proc second_stage {amplitude angle carried second scale order response1 response2} {
    set points 2000
    set out1 {0.0 0.0}
    set out2 {0.0 0.0}
    for {set n 0} {$n < $points} {incr n} {
        set theta [expr {2.0 * acos(-1.0) * ($n + 0.5) / $points}]
        # input a cos(theta + angle) + carried cos(2 theta + 2 angle)
        set x [expr {$amplitude * cos($theta + $angle) + $carried * cos(2.0 * ($theta + $angle))}]
        set u [expr {$x + $second * ($x * $x - 0.5 * $amplitude * $amplitude)}]
        if {$scale > 0} {
            set u [expr {$u / pow(1.0 + pow(abs($u) / $scale, $order), 1.0 / $order)}]
        }
        lset out1 0 [expr {[lindex $out1 0] + 2.0 * $u * cos($theta) / $points}]
        lset out1 1 [expr {[lindex $out1 1] - 2.0 * $u * sin($theta) / $points}]
        lset out2 0 [expr {[lindex $out2 0] + 2.0 * $u * cos(2.0 * $theta) / $points}]
        lset out2 1 [expr {[lindex $out2 1] - 2.0 * $u * sin(2.0 * $theta) / $points}]
    }
    set in1 [list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]]
    set in2 [list [expr {$carried * cos(2.0 * $angle)}] [expr {$carried * sin(2.0 * $angle)}]]
    return [list $in1 $in2 [model_fit::cmul $out1 $response1] [model_fit::cmul $out2 $response2] $response1 $response2]
}
# an inverting stage of gain 4 with a pole at 150 MHz, read at 100 and 200 MHz
set response1 [model_fit::cdiv {-4.0 0.0} [list 1.0 [expr {100.0 / 150.0}]]]
set response2 [model_fit::cdiv {-4.0 0.0} [list 1.0 [expr {200.0 / 150.0}]]]
set fit [model_fit::second_fit {*}[second_stage 0.05 0.7 0.0 2.4 0 2 $response1 $response2] 0 2]
check "A2 of 2.4 per V read without a limiter" {[near [dict get $fit second] 2.4 1e-3]} $fit
check "own share A2 a / 2 = 6 %" {[near [dict get $fit share] 0.06 1e-3] && abs([dict get $fit phase_degrees]) < 0.1} $fit
set fit [model_fit::second_fit {*}[second_stage 0.05 -1.9 0.0 -2.4 0 2 $response1 $response2] 0 2]
check "A2 of -2.4 per V read as -2.4" {[near [dict get $fit second] -2.4 1e-3]} $fit
set fit [model_fit::second_fit {*}[second_stage 0.08 0.3 0.0 1.5 0.1 2.2 $response1 $response2] 0.1 2.2]
check "A2 of 1.5 per V read through a limiter of 0.1 V at 80 mV" {[near [dict get $fit second] 1.5 0.02]} $fit
set fit [model_fit::second_fit {*}[second_stage 0.05 0.7 0.002 2.4 0 2 $response1 $response2] 0 2]
# the input's 2 mV carries through as 4 % (A2 near 4 if it were not taken off); the cross term of
# the two harmonics in x^2 moves the fundamental by A2 a c, 0.5 %
check "the input's own second harmonic is taken off" {[near [dict get $fit second] 2.4 0.02]} $fit
set share [model_fit::second_share {*}[second_stage 0.05 0.7 0.002 0.0 0 2 $response1 $response2]]
check "a linear stage has no own second harmonic" {[model_fit::cabs $share] < 1e-9} $share
# the responses swapped misread A2 by the square of their ratio
lassign [second_stage 0.05 0.7 0.0 2.4 0 2 $response1 $response2] in1 in2 out1 out2
set fit [model_fit::second_fit $in1 $in2 $out1 $out2 $response2 $response1 0 2]
# |r2/r1|^2 = (1 + 4/9)/(1 + 16/9) = 0.52, turned by twice the difference of their angles
set swapped [expr {2.4 * (1.0 + 4.0 / 9.0) / (1.0 + 16.0 / 9.0) * cos(2.0 * (atan(4.0 / 3.0) - atan(2.0 / 3.0)))}]
check "the responses swapped misread A2 as 0.40 of it" {[near [dict get $fit second] $swapped 1e-3]} $fit
# a second harmonic turned by 30 degrees keeps its real part, and one in quadrature has none
lassign [second_stage 0.05 0.0 0.0 2.4 0 2 $response1 $response2] in1 in2 out1 out2
set turned [model_fit::cmul $out2 [list [expr {cos(acos(-1.0) / 6.0)}] [expr {sin(acos(-1.0) / 6.0)}]]]
set fit [model_fit::second_fit $in1 $in2 $out1 $turned $response1 $response2 0 2]
check "turned by 30 degrees: A2 of 2.4 cos 30" {[near [dict get $fit second] [expr {2.4 * cos(acos(-1.0) / 6.0)}] 1e-3]
    && abs([dict get $fit phase_degrees] - 30.0) < 0.01} $fit
set fit [model_fit::second_fit $in1 $in2 $out1 [model_fit::cmul $out2 {0.0 1.0}] $response1 $response2 0 2]
check "in quadrature: no A2, 90 degrees off" {abs([dict get $fit second]) < 1e-9 && abs(abs([dict get $fit phase_degrees]) - 90.0) < 1e-6} $fit
check "a garbled phasor fails" {[catch {model_fit::second_fit $in1 $in2 {x 0.0} $out2 $response1 $response2 0 2}]}
check "a missing part of a phasor fails" {[catch {model_fit::second_fit $in1 $in2 {0.1} $out2 $response1 $response2 0 2}]}
check "no input fundamental fails" {[catch {model_fit::second_fit {0.0 0.0} $in2 $out1 $out2 $response1 $response2 0 2}]}

# distortion: harmonics of 3 % and 4 % make 5 %
lassign [model_fit::distortion {0.1 0.003 0.004 0.0}] total second third
check "THD of 3 % and 4 % is 5 %" {abs($total - 5.0) < 1e-9 && abs($second - 3.0) < 1e-9 && abs($third - 4.0) < 1e-9} "$total $second $third"
lassign [model_fit::distortion {0.1 0.004 0.003}] total second third
check "second and third kept apart in either order" {abs($second - 4.0) < 1e-9 && abs($third - 3.0) < 1e-9} "$second $third"
check "distortion of a garbled harmonic fails" {[catch {model_fit::distortion {0.1 x 0.001}}]}
check "distortion without harmonics fails" {[catch {model_fit::distortion {0.1 0.01}}]}
check "distortion without a fundamental fails" {[catch {model_fit::distortion {0.0 0.01 0.01}}]}

finish
