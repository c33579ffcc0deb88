# Small-signal measurement tests
#
# Each case puts a network with a known answer in place of the front end and runs the same
# analysis text that benches/frontend.tcl uses.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

set test_name measure
source [file join $here check.tcl]
set directory [temporary_folder]

# Run a deck and return its log; an error line fails unless errors are expected
proc ngspice_log {name network analysis {errors_expected 0}} {
    global directory
    set deck [file join $directory $name.sp]
    set handle [open $deck w]
    puts $handle "* measure test $name"
    puts $handle "vport port 0 dc 0 ac 1"
    puts $handle "rport port line 75"
    puts $handle $network
    puts $handle ".control\nset num_threads=1\n$analysis\n.endc\n.end"
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "measure test $name: ngspice failed: $output"
    }
    if {!$errors_expected && [regexp -line -nocase {^\s*error.*$} $output line]} {
        error "measure test $name: $line"
    }
    return $output
}

# Run a deck and return the named figures
proc run {name network analysis names} {
    set output [ngspice_log $name $network $analysis]
    set values {}
    foreach figure $names {
        if {![regexp -line "^$figure = (\\S+)\\s*$" $output -> value]} {
            error "measure test $name: $figure missing"
        }
        lappend values $value
    }
    return $values
}

# match: a 75 ohm load reflects nothing
lassign [run matched "rload line 0 75" [measure::match] {s11_max_db}] worst
check "matched load" {$worst < -60} "$worst dB"

# match: 150 ohm gives |S11| of 1/3
lassign [run resistive "rload line 0 150" [measure::match] {s11_max_db s11_1500_db}] worst edge
check "150 ohm load at -9.54 dB" {abs($worst + 9.542) < 0.01} "$worst dB"

# match: 75 ohm with 1 pF rises with frequency, so the worst is the 1.5 GHz point itself
proc rc_gamma_db {frequency} {
    set x [expr {2 * acos(-1) * $frequency * 75e-12}]
    return [expr {20 * log10($x / sqrt(4 + $x * $x))}]
}
lassign [run rising "rload line 0 75\ncload line 0 1p" [measure::match] {s11_max_db s11_1g_max_db s11_1500_db}] worst worst_1g edge
check "rising match worst at 1.5 GHz" {abs($worst - [rc_gamma_db 1.5e9]) < 0.01} "$worst dB against [format %.3f [rc_gamma_db 1.5e9]]"
check "rising match worst to 1 GHz" {abs($worst_1g - [rc_gamma_db 1.0e9]) < 0.01} "$worst_1g dB against [format %.3f [rc_gamma_db 1.0e9]]"
check "band-edge figure" {abs($edge - $worst) < 1e-6} "$edge dB"

# match curve: the same network, written as frequency and dB, 150 points from 10 MHz to 1.5 GHz
set curve [file join $directory rising_curve.txt]
run rising_curve "rload line 0 75\ncload line 0 1p" [measure::match $curve] {s11_max_db}
set points {}
set handle [open $curve]
foreach line [split [read $handle] \n] {
    if {[llength $line] == 2} {
        lappend points $line
    }
}
close $handle
check "curve of 150 points" {[llength $points] == 150} "[llength $points] points"
lassign [lindex $points 0] first_frequency first_db
lassign [lindex $points 99] middle_frequency middle_db
lassign [lindex $points end] last_frequency last_db
check "curve from 10 MHz to 1.5 GHz" {abs($first_frequency - 1e7) < 1 && abs($last_frequency - 1.5e9) < 1} "$first_frequency to $last_frequency Hz"
check "curve at 1 GHz" {abs($middle_frequency - 1e9) < 1 && abs($middle_db - [rc_gamma_db 1.0e9]) < 0.01} "$middle_db dB at $middle_frequency Hz"
check "curve at 10 MHz, in frequency order" {abs($first_db - [rc_gamma_db 1e7]) < 0.01} "$first_db dB against [format %.3f [rc_gamma_db 1e7]]"
check "curve ends on the band-edge figure" {abs($last_db - $edge) < 0.001} "$last_db dB"
check "curve path with a space fails" {[catch {measure::match "/tmp/a b.txt"}]} "error raised"

# gain: outputs at +1.5 and -1.5 times the pin give 9.54 dB; crossed outputs give the same
# magnitude, so the sign of the chain is checked by the eye, not here
set network "rload line 0 75\neplus outp 0 line 0 1.5\neminus outn 0 line 0 -1.5"
lassign [run gain $network [measure::gain line outp outn] {gain_db}] gain
check "gain of 3" {abs($gain - 9.5424) < 0.01} "$gain dB"
set network "rload line 0 75\neplus outp 0 line 0 0.75\neminus outn 0 line 0 -0.75"
lassign [run half $network [measure::gain line outp outn] {gain_db}] gain
check "gain of 1.5, not 3" {abs($gain - 3.5218) < 0.01} "$gain dB"

# boost: a zero at 300 MHz and a pole at 3 GHz; inner pair with one pole at 2 GHz
set network [join {
    "rload line 0 75"
    "eshelf drive 0 line 0 1"
    "rseries drive outp 1k"
    "rshunt outp 0 111.1111"
    "cseries drive outp 0.5305p"
    "enegative outn 0 outp 0 -1"
    "einner inner_drive 0 line 0 1"
    "rinner inner_drive inner_p 1k"
    "cinner inner_p 0 79.577f"
    "einner_n inner_n 0 inner_p 0 -1"
} \n]
set zero 3.0e8
set pole [expr {1.0 / (2 * acos(-1) * 0.5305e-12 * 100.0)}]
set expected [expr {10 * log10((1 + pow(1.5e9 / $zero, 2)) / (1 + pow(1.5e9 / $pole, 2)))
                  - 10 * log10((1 + pow(1e7 / $zero, 2)) / (1 + pow(1e7 / $pole, 2)))}]
lassign [run boost $network [measure::boost line outp outn inner_p inner_n] {boost_db inner_pole_ghz}] boost corner
check "boost of a known shelf" {abs($boost - $expected) < 0.05} "$boost dB against [format %.3f $expected]"
check "inner pole at 2 GHz" {abs($corner - 2.0) < 0.05} "$corner GHz"

# boost twice in one deck, the second with its inner pole beyond the sweep: the pole is not
# found, and the first analysis's figure must not be printed again in its place (each analysis
# makes a new plot, and a meas vector lives in its plot)
set analysis [join [list [measure::boost line outp outn inner_p inner_n] \
    "alter cinner = 1e-30" [measure::boost line outp outn inner_p inner_n]] \n]
set output [ngspice_log twice $network $analysis 1]
set corners [regexp -all -inline -line {^inner_pole_ghz = (\S+)\s*$} $output]
check "failed pole not printed from the analysis before" {[llength $corners] == 2} "[expr {[llength $corners] / 2}] of 2 analyses printed a pole"

# fundamental: 0.2 V at 750 MHz with a 0.05 V third harmonic, output three times the pin
set network [join {
    "rload line 0 75"
    "vtone tone 0 sin(0 0.2 750meg)"
    "vharmonic in tone sin(0 0.05 2250meg)"
    "eplus outp 0 in 0 1.5"
    "eminus outn 0 in 0 -1.5"
} \n]
set analysis [join [list "tran 5p 16n 0 5p" "linearize v(in) v(outp) v(outn)" \
    [measure::fundamental 750e6 5.3333e-9 in outp outn] \
    "echo \"amplitude_in = \$&amplitude_in\"" "echo \"amplitude_out = \$&amplitude_out\""] \n]
lassign [run fundamental $network $analysis {amplitude_in amplitude_out}] tone output
check "fundamental without its harmonic" {abs($tone - 0.2) < 0.002} "$tone V"
check "fundamental of the output" {abs($output - 0.6) < 0.006} "$output V"

# fundamental: a 20 mV tone on a bias that settles by 30 mV with a 4 ns time constant; the
# drift must not add to the tone
set network [join {
    "rload line 0 75"
    "vtone tone 0 sin(0 0.02 750meg)"
    "vdrift in tone exp(0 0.03 0 4n 100n 4n)"
    "eplus outp 0 in 0 1.5"
    "eminus outn 0 in 0 -1.5"
} \n]
set analysis [join [list "tran 5p 12n 0 5p" "linearize v(in) v(outp) v(outn)" \
    [measure::fundamental 750e6 5.3333e-9 in outp outn] \
    "echo \"amplitude_in = \$&amplitude_in\""] \n]
lassign [run drift $network $analysis {amplitude_in}] tone
check "fundamental on a settling bias" {abs($tone - 0.02) < 0.0001} "$tone V"

# distortion: output 3 times a 50 mV tone with 0.06 V of second and 0.08 V of third harmonic,
# so THD is 100 V/150 mV, 66.7 %; the harmonics are put on unequal sides of the pair
set network [join {
    "rload line 0 75"
    "vtone in 0 sin(0 0.05 100meg)"
    "eplus outp 0 in 0 1.5"
    "vsecond outn second sin(0 0.06 200meg)"
    "ethird second third in 0 -1.5"
    "vthird third 0 sin(0 -0.08 300meg)"
} \n]
set analysis [join [list "tran 20p 50n 0 20p" "linearize v(in) v(outp) v(outn)" \
    [measure::distortion 100e6 20e-9 5 in outp outn]] \n]
lassign [run distortion $network $analysis {pin_amplitude harmonic_1 harmonic_2 harmonic_3 harmonic_4 thd_pct}] \
    pin first second third fourth thd
check "distortion reads the pin's tone" {abs($pin - 0.05) < 0.0005} "$pin V"
check "distortion reads the output's fundamental" {abs($first - 0.15) < 0.0015} "$first V"
check "second and third harmonic in their own bins" {abs($second - 0.06) < 0.001 && abs($third - 0.08) < 0.001} "$second V, $third V"
check "no fourth harmonic" {$fourth < 0.001} "$fourth V"
check "THD of 0.1 V over 0.15 V" {abs($thd - 66.667) < 1.0} "$thd %"

# a deck whose output node is missing must fail
check "missing node fails" {[catch {run missing "rload line 0 75" [measure::gain line nowhere outn] {gain_db}}]} "error raised"

file delete -force $directory
finish
