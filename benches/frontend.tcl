# Front end small-signal and compression benches
#
# Run by signoff once a corner and sample: tclsh benches/frontend.tcl BENCH
# A calibration transient of the bias and trim blocks with the search logic finds the held code
# first, then decks of afe_core hold the code lines at it. Figures are printed as
# "name = number". The mismatch bench runs one calibration and then the match and gain deck of
# one sample; mismatch_p1db its compression. The drift bench calibrates at the corner's
# temperature and compresses at the other end of 0 to 85 C. The noise bench runs .noise at the eye
# code and a short PRBS7 eye through the cable at the same code. The thd bench, run beside CI,
# reads the distortion of a 100 mVpp, 100 MHz tone at the pin at gain 0, eq 0.
#
# The calibration and core decks are in benches/core_decks.tcl.

set bench [lindex $argv 0]
if {$bench ni {s11 gain boost p1db mismatch mismatch_p1db drift noise thd}} {
    puts stderr "frontend: unknown bench '$bench' (s11, gain, boost, p1db, mismatch, mismatch_p1db, drift, noise or thd)"
    exit 2
}
set tag frontend
set extra_environment {SIGNOFF_TEMP}
source [file join [pwd] benches core_decks.tcl]

# Input match and stage drops at gain 0, eq 0, then the low-frequency gain at each {gain eq}
# setting, in one deck
# The |S11| curve goes to s11.txt in the run folder, frequency (Hz) and dB, for the datasheet.
proc match_and_gains {code settings} {
    global directory
    set curve [file join $directory s11.txt]
    file delete $curve
    set lines [list [stage_drops] [measure::match $curve]]
    foreach setting $settings {
        lassign $setting gain eq
        lappend lines [code_alters gain $gain 3] [code_alters eq $eq 3] [measure::gain in outp outn]
    }
    set text [core_deck "input match and gain" $code 0 0 "vport port 0 dc 0 ac 1" [join $lines \n]]
    set output [simulate s11 $text]
    foreach name {replica_v splitter_ir_v ctle_ir_v vga_ir_v s11_max_db s11_1g_max_db s11_1500_db} {
        puts "$name = [figure $output $name]"
    }
    if {![file isfile $curve] || [file size $curve] == 0} {
        puts stderr "frontend: the match deck did not write $curve"
        exit 1
    }
    set values [figures $output gain_db]
    if {[llength $values] != [llength $settings]} {
        puts stderr "frontend: the gain deck gave [llength $values] of [llength $settings] gains"
        exit 1
    }
    return $values
}

# Low-frequency gain at each {gain eq} setting, in one deck
proc gains {code settings} {
    set lines {}
    foreach setting $settings {
        lassign $setting gain eq
        lappend lines [code_alters gain $gain 3] [code_alters eq $eq 3] [measure::gain in outp outn]
    }
    set text [core_deck "low-frequency gain" $code 0 0 "vport port 0 dc 0 ac 1" [join $lines \n]]
    set values [figures [simulate gain $text] gain_db]
    if {[llength $values] != [llength $settings]} {
        puts stderr "frontend: the gain deck gave [llength $values] of [llength $settings] gains"
        exit 1
    }
    return $values
}

# Input 1-dB compression at 750 MHz, gain 0, eq 0
# The fundamental is read over five cycles after four cycles of settling; an earlier window lets
# the settling of the pin's bias leak into the smallest step, and the Fourier window is a Hann
# window for the same reason. The steps rise until the gain has fallen by 1 dB from the first,
# 20 mV of EMF apart around the 1-dB inputs met so far (an EMF of about twice the input); the
# 1-dB input is interpolated linearly between two steps, which reads it low, never high, on a
# loss that grows with the square of the input. Each step also reads the stage swings and the
# headroom margins; they are printed for the first step at or past the 1-dB input, which has the
# most swing.
# A 20 ps step reads the same fundamentals as 10 ps within 0.03 %.
proc compression {code} {
    set fourier [measure::fundamental 750e6 5.3333e-9 in outp outn]
    set analysis [join [list \
        "set reference = 0" \
        "foreach level 0.02 0.1 0.12 0.14 0.16 0.18 0.2 0.23 0.27 0.32 0.4 0.5" \
        "  alter @vport\[sin\] = \[ 0 \$level 750meg \]" \
        "  tran 20p 12n 0 20p" \
        "  let preamp_diff = v(xcore.out) - v(xcore.ref)" \
        "  let splitter_diff = v(xcore.split_p) - v(xcore.split_n)" \
        "  let ctle_diff = v(xcore.ctle_p) - v(xcore.ctle_n)" \
        "  let vga_diff = v(outp) - v(outn)" \
        "  meas tran preamp_pp pp preamp_diff from=5.3333n to=12n" \
        "  meas tran splitter_pp pp splitter_diff from=5.3333n to=12n" \
        "  meas tran ctle_pp pp ctle_diff from=5.3333n to=12n" \
        "  meas tran vga_pp pp vga_diff from=5.3333n to=12n" \
        "  meas tran out_high max v(xcore.out) from=5.3333n to=12n" \
        "  meas tran tail_low min v(xcore.xsplitter.tail) from=5.3333n to=12n" \
        "  let preamp_ratio = preamp_pp/0.4" \
        "  let splitter_ratio = splitter_pp/0.8" \
        "  let ctle_ratio = ctle_pp/0.8" \
        "  let vga_ratio = vga_pp/0.8" \
        "  let pfet_vsd = $::vdd - out_high" \
        "  echo \"margins = \$&preamp_ratio \$&splitter_ratio \$&ctle_ratio \$&vga_ratio \$&pfet_vsd \$&tail_low\"" \
        "  linearize v(in) v(outp) v(outn)" \
        $fourier \
        "  echo \"step = \$&amplitude_in \$&amplitude_out\"" \
        "  let step_gain = amplitude_out/amplitude_in" \
        "  if \$reference = 0" \
        "    set reference = \"\$&step_gain\"" \
        "  end" \
        "  let past_point = db(step_gain/\$reference) le -1" \
        "  set stop = \"\$&past_point\"" \
        "  if \$stop" \
        "    break" \
        "  end" \
        "end"] \n]
    set output [simulate p1db [core_deck "compression sweep" $code 0 0 \
        "vport port 0 sin(0 0.02 750meg)" $analysis]]

    set inputs {}
    set outputs {}
    foreach {- input amplitude} [regexp -all -inline -line {^step = (\S+) (\S+)\s*$} $output] {
        lappend inputs $input
        lappend outputs $amplitude
    }
    set margins [regexp -all -inline -line {^margins = (.*\S)\s*$} $output]
    if {[llength $margins] != 2 * [llength $inputs]} {
        puts stderr "frontend: the compression deck gave [llength $inputs] steps and [expr {[llength $margins] / 2}] margin lines"
        exit 1
    }
    puts "compression_steps = [llength $inputs]"
    if {[catch {one_db_point $inputs $outputs} peak]} {
        puts stderr "frontend: $peak"
        exit 1
    }
    puts "p1db_mvpp = [format %.1f [expr {2000.0 * $peak}]]"

    # the last step is the first at or past 1 dB
    set names {preamp_swing_ratio splitter_swing_ratio ctle_swing_ratio vga_swing_ratio pfet_vsd_min splitter_tail_min}
    set values [lindex $margins end]
    if {[llength $values] != [llength $names]} {
        puts stderr "frontend: unreadable margins '$values'"
        exit 1
    }
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            puts stderr "frontend: $name '$value' is not a number"
            exit 1
        }
        puts "$name = $value"
    }
}

# Output noise at the eye code against the eye of a short PRBS7 run through the cable
# ngspice's devices are silent in a transient, so the eye is noiseless and the noise is an estimate
# from .noise: the output's noise integrated from 1 MHz to 3 GHz, in volts rms (onoise_total is
# rms, not squared), with the cable's resistance as the source. The code is held, so the offset
# loop starts settled for data of zero mean, and one PRBS7 period of settling comes before the
# two that are folded. Half the eye height over the rms noise is the margin, about 7 for a bit
# error rate of 1e-12 under Gaussian noise.
proc noise_and_eye {code eq gain} {
    global directory root
    set trace [file join $directory noise_eye.txt]
    file delete $trace
    set period [expr {127.0 / 3e9}]
    set analysis [join [list \
        "noise v(outp,outn) vinput dec 20 1meg 3g" \
        "setplot noise2" \
        "let output_noise_mv = onoise_total*1000" \
        "echo \"output_noise_mv = \$&output_noise_mv\"" \
        "save outp outn" \
        "tran 2p [format %.6g [expr {3 * $period + 2e-9}]] 0 20p" \
        "let differential = v(outp) - v(outn)" \
        "wrdata $trace differential"] \n]
    set source [join [list \
        ".include $root/build/prbs/prbs7.spice" \
        ".include $root/build/cable/cable.spice" \
        "* .noise needs a source with an AC value, so a 0 V one sits in series with the data" \
        "vinput emf cable_in dc 0 ac 1" \
        "xcable cable_in line 0 cable"] \n]
    set output [simulate noise [core_deck "output noise and short eye" $code $eq $gain $source $analysis ""]]
    set noise_mv [figure $output output_noise_mv]
    if {$noise_mv <= 0} {
        puts stderr "frontend: output noise of $noise_mv mV rms"
        exit 1
    }
    if {[catch {eye::measure $trace [expr {1.0 / 3e9}] $period 254 127} eye]} {
        puts stderr "frontend: $eye"
        exit 1
    }
    set height [dict get $eye height_mv]
    puts "output_noise_mv = $noise_mv"
    puts [format "short_eye_height_mv = %.2f" $height]
    puts [format "short_eye_width_ui = %.3f" [dict get $eye width_ui]]
    puts [format "noise_margin = %.2f" [expr {$height / 2.0 / $noise_mv}]]
}

# Distortion of a 100 mVpp, 100 MHz tone at the pin, gain 0, eq 0, harmonics 2 to 9
# A first run at 100 mV of EMF reads the pin's amplitude, and the second scales the EMF so that the
# pin carries 50 mV, the amplitude of the model's THD row. Each run settles for 20 ns and reads
# ten cycles through a Hann window.
proc distortion {code} {
    set measure [measure::distortion 100e6 20e-9 9 in outp outn]
    set analysis [join [list \
        "tran 20p 120n 0 20p" \
        "linearize v(in) v(outp) v(outn)" \
        $measure \
        "let emf = 0.1*0.05/pin_amplitude" \
        "set emf_value = \"\$&emf\"" \
        "destroy all" \
        "alter @vport\[sin\] = \[ 0 \$emf_value 100meg \]" \
        "tran 20p 120n 0 20p" \
        "linearize v(in) v(outp) v(outn)" \
        $measure] \n]
    set output [simulate thd [core_deck "distortion at 100 MHz" $code 0 0 "vport port 0 sin(0 0.1 100meg)" $analysis]]
    set pins [figures $output pin_amplitude]
    set values [figures $output thd_pct]
    if {[llength $pins] != 2 || [llength $values] != 2} {
        puts stderr "frontend: the distortion deck gave [llength $values] of 2 runs"
        exit 1
    }
    puts [format "pin_mvpp = %.2f" [expr {2000.0 * [lindex $pins end]}]]
    puts [format "transistor_thd_pct = %.3f" [lindex $values end]]
}

source [file join $root scripts measure.tcl]
source [file join $root scripts compression.tcl]
source [file join $root scripts eye.tcl]

set code [trim]
puts "held_code = $code"

switch $bench {
    s11 {
        match_and_gains $code {}
    }
    gain {
        # every gain code, no equalization
        set settings {{0 0} {1 0} {2 0} {3 0} {4 0} {5 0} {6 0} {7 0}}
        foreach setting $settings value [gains $code $settings] {
            puts "gain_code[lindex $setting 0]_db = $value"
        }
        puts "lf_gain_db = $value"
    }
    boost {
        # every equalizer code at maximum gain
        set lines {}
        foreach eq {0 1 2 3 4 5 6 7} {
            lappend lines [code_alters eq $eq 3] \
                [measure::boost in outp outn xcore.split_p xcore.split_n]
        }
        set text [core_deck "equalizer boost" $code 0 7 "vport port 0 dc 0 ac 1" [join $lines \n]]
        set output [simulate boost $text]
        set boosts [figures $output boost_db]
        set poles [figures $output inner_pole_ghz]
        if {[llength $boosts] != 8 || [llength $poles] != 8} {
            puts stderr "frontend: the boost deck gave [llength $boosts] of 8 codes"
            exit 1
        }
        foreach eq {0 1 2 3 4 5 6 7} value $boosts {
            puts "boost_eq${eq}_db = $value"
        }
        puts "boost_db = [lindex $boosts end]"
        puts "splitter_pole_ghz = [lindex $poles end]"
    }
    p1db {
        compression $code
    }
    mismatch {
        # one sample: match, then gain at the row's code and at the eye code, in one deck
        lassign [match_and_gains $code {{7 0} {4 6}}] row_gain eye_gain
        puts "lf_gain_db = $row_gain"
        puts "eye_code_gain_db = $eye_gain"
    }
    mismatch_p1db {
        compression $code
    }
    noise {
        # the eye bench's recorded code
        noise_and_eye $code 6 4
    }
    thd {
        distortion $code
    }
    drift {
        # code held from this temperature, compression at the other end of the range
        set ::deck_temperature [expr {$env(SIGNOFF_TEMP) < 42.5 ? 85 : 0}]
        puts "drift_temperature_c = $::deck_temperature"
        compression $code
    }
}
