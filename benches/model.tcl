# Behavioural model bench
#
# Run by signoff once a corner: tclsh benches/model.tcl
# One calibration transient finds the held code. One deck of afe_core at that code then runs an
# AC sweep at every (eq, gain) pair that the model is used at, and a 752 MHz tone stepped in
# amplitude at gain 0, eq 0. A deck of the equalizer loaded by the VGA steps the same tone at
# each pair whose compression the model needs, and a deck of the VGA alone at their gain codes.
# The block deck then runs the THD row's tone, 100 mVpp at 100 MHz on the pin at gain 0, eq 0,
# whose harmonics give the preamplifier's and splitter's second-order terms and the transistors'
# THD. Each stage's response is fitted at each pair, each stage's limiter is fitted to its steps,
# the parameters are written to
# $SIGNOFF_DIR/model.par, and the real-number model runs in Icarus: agreement with the transistors
# at every swept pair, 1-dB input and THD at gain 0, eq 0, and the eye at the eye code through the
# bench cable. Figures are printed as "name = number".

set tag model
set extra_environment {SIGNOFF_CORNER}
source [file join [pwd] benches core_decks.tcl]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts eye.tcl]

set eye_eq 6
set eye_gain 4
# pairs swept: every eq code at the gain of the model's eye record, every gain code at the eye's
# eq code, and gain 0, eq 0 of the THD and compression rows
set pairs {}
foreach eq {0 1 2 3 4 5 6 7} {
    lappend pairs [list $eq $eye_gain]
}
foreach gain {0 1 2 3 5 6 7} {
    lappend pairs [list $eye_eq $gain]
}
lappend pairs {0 0}
# Compression steps of the whole core at gain 0, eq 0: EMF amplitudes of the tone, which bracket
# the chain's 1-dB input (139 to 170 mVpp at the pin over the corners, an EMF of about the same
# number of volts) for the transistor figure. The preamplifier and splitter compress the same at
# every pair (to 0.01 dB at all nine pairs of a tt run that stepped each), so their limiters are
# fitted here once.
set core_levels {0.12 0.15 0.18 0.24}
# pairs that the model runs with large signals: the THD and compression rows, and the eye record
set compression_pairs [list {0 0}]
foreach eq {0 1 2 3 4 5 6 7} {
    lappend compression_pairs [list $eq $eye_gain]
}
# The equalizer's compression follows the eq code and its load the gain code. Stepping the whole
# core at every pair costs an operating point and a transient of the whole core each, so the
# equalizer and the VGA it drives are stepped alone, driven differentially at the splitter's
# output level; the first step is the small-signal reference.
set ctle_levels {0.02 0.1 0.16 0.22}
# The equalizer saturates before the VGA compresses at gain 0, so the VGA is stepped alone too,
# at the equalizer's output level. At gain 0 it is driven past the equalizer's reach: at ff_cold
# its gain still rose by 0.13 dB at 0.65 V peak.
set vga_levels [dict create 0 {0.05 0.5 0.7 0.9} $eye_gain {0.05 0.1 0.15 0.2}]
# a stage whose largest step is compressed by less than this fails the bench
set compression_floor_db 0.1
# the compression tone sits on the AC grid, 6 dB of frequency below 1.5 GHz (751.8 MHz)
set tone_frequency [format %.10g [expr {1.5e9 * pow(10.0, -6.0 / 20.0)}]]
# 40 ps steps read the fundamentals' ratios within 0.03 % of 20 ps at tt
set tone_step 40p
# 20 points a decade from 9.46 MHz to 9.46 GHz land on 1.5 GHz (ngspice spreads the points
# evenly between the ends, so the ends must be exactly three decades apart)
set ac_start [format %.10g [expr {1.5e9 * pow(10.0, -44.0 / 20.0)}]]
set ac_stop [format %.10g [expr {1.5e9 * pow(10.0, 16.0 / 20.0)}]]
# The offset loop puts a high-pass corner on the data path (0.13 to 2.2 MHz at the codes that its
# bench reads), a zero at 0 Hz that no section of the model can hold. The model leaves the loop
# out, and the fits start at 30 MHz, over ten times the highest corner read.
set fit_low 30e6
set fit_high 6e9
set agreement_frequency 1.5e9
# 4 ps steps read 1.5 GHz and the 100 MHz harmonics as 2 ps do within 1e-4 of the fundamental
set time_step 4e-12
# THD row's tone on the transistors: 50 mV peak on the pin at 100 MHz, settled for 20 ns (as the
# distortion bench of the whole front end) and read through a Hann window over four cycles
set low_frequency 100e6
set low_amplitude 0.05
set low_settle 20e-9
set low_cycles 4
# harmonics read at each stage node, and at the output for the THD
set low_harmonics 3
set thd_harmonics 9
# fits worse than these anywhere in the fit band fail the bench
set fit_limit_db 1.0
set fit_limit_degrees 10.0

# Differential stage nodes, in chain order
set stage_nodes {
    port   {v(port)}
    in     {v(in)}
    preamp {v(xcore.out) - v(xcore.ref)}
    split  {v(xcore.split_p) - v(xcore.split_n)}
    ctle   {v(xcore.ctle_p) - v(xcore.ctle_n)}
    out    {v(outp) - v(outn)}
}
set saved "v(port) v(in) v(xcore.out) v(xcore.ref) v(xcore.split_p) v(xcore.split_n) v(xcore.ctle_p) v(xcore.ctle_n) v(outp) v(outn)"

# Model stages: input node, output node, orders tried (zeros poles), fitted once or at each pair
set stages {
    input    port   in     {{2 3} {1 2} {2 2}}           all
    preamp   in     preamp {{3 4} {1 3} {2 3}}           all
    splitter preamp split  {{3 3} {4 4} {2 3} {2 2}}     pair
    ctle     split  ctle   {{2 3} {3 4} {2 4} {1 2}}     pair
    vga      ctle   out    {{2 2} {1 2} {2 3}}           pair
}

# Setting name of a pair in the parameter file
proc setting {pair} {
    lassign $pair eq gain
    return "eq${eq}_gain$gain"
}

# Control lines that set both codes
proc pair_alters {pair} {
    lassign $pair eq gain
    return [join [list [code_alters eq $eq 3] [code_alters gain $gain 3]] \n]
}

# AC sweep of every stage node into one file
proc ac_lines {file} {
    global stage_nodes ac_start ac_stop
    set lines [list "ac dec 20 $ac_start $ac_stop"]
    set columns {}
    foreach {name expression} $stage_nodes {
        lappend lines "let node_$name = $expression"
        lappend columns "real(node_$name)" "imag(node_$name)"
    }
    lappend lines "wrdata $file [join $columns]" "destroy all"
    return $lines
}

# Tone stepped in amplitude within one transient, the fundamental of each node at each step
# The envelope source steps at whole periods, where the sine crosses zero. The first step settles
# for two periods and each later one for one; the fundamental is read through a Hann window over
# the next two, which keeps the slow settling of the pin's bias out of it. Prints
# "PREFIX = LABEL LEVEL amplitude..." for each step.
proc stepped_tone_lines {prefix label levels nodes saved} {
    global tone_frequency tone_step
    set period [expr {1.0 / $tone_frequency}]
    set points {}
    set windows {}
    set start 0.0
    foreach level $levels {
        set settle [expr {[llength $points] ? 1 : 2}]
        set stop [expr {$start + ($settle + 2) * $period}]
        lappend points [format "%.9e %g" [expr {[llength $points] ? $start + 1e-12 : 0.0}] $level] \
            [format "%.9e %g" $stop $level]
        lappend windows [list $level [expr {$start + $settle * $period}] $stop]
        set start $stop
    }
    set lines [list "alter @venvelope\[pwl\] = \[ [join $points] \]" \
                   "tran $tone_step [format %.9e $start] 0 $tone_step" "linearize $saved"]
    foreach window $windows {
        lassign $window level from to
        lappend lines [format "let window = (time ge %.9e)*(time le %.9e)*0.5*(1 - cos(2*pi*(time - %.9e)/%.9e))" \
                           $from $to $from [expr {$to - $from}]]
        set amplitudes {}
        foreach {name expression} $nodes {
            lappend lines \
                "let c_$name = ($expression)*cos(2*pi*$tone_frequency*time)*window" \
                "let s_$name = ($expression)*sin(2*pi*$tone_frequency*time)*window" \
                "let a_$name = 2*sqrt(mean(c_$name)^2 + mean(s_$name)^2)/mean(window)"
            lappend amplitudes "\$&a_$name"
        }
        lappend lines "echo \"$prefix = $label $level [join $amplitudes]\""
    }
    return $lines
}

# The THD row's tone at gain 0, eq 0 after the stepped tone
# A one-point AC run sets the EMF that puts the row's amplitude on the pin at small signal (the pin
# then reads 100.8 to 101.0 mVpp at tt and ss_hot). Prints
# "low = NODE HARMONIC RE IM" for the phasor of each harmonic at each stage node, and the pin's
# fundamental as the node in.
proc low_tone_lines {nodes saved} {
    global low_frequency low_amplitude low_settle low_cycles low_harmonics thd_harmonics tone_step
    set stop [expr {$low_settle + $low_cycles / $low_frequency}]
    set lines [list "ac lin 1 $low_frequency $low_frequency" \
                   "let emf = $low_amplitude/mag(v(in))" \
                   "set emf_value = \"\$&emf\"" \
                   "destroy all" \
                   "alter @venvelope\[pwl\] = \[ 0 0 1e-6 0 \]" \
                   "alter @vlow\[sin\] = \[ 0 \$emf_value $low_frequency \]" \
                   "tran $tone_step [format %.9e $stop] 0 $tone_step" "linearize $saved" \
                   [format "let window = (time ge %.9e)*0.5*(1 - cos(2*pi*(time - %.9e)/%.9e))" \
                        $low_settle $low_settle [expr {$stop - $low_settle}]]]
    foreach {name expression} $nodes {
        if {$name eq "port"} continue
        set count [expr {$name eq "out" ? $thd_harmonics : $low_harmonics}]
        for {set k 1} {$k <= $count} {incr k} {
            set hertz [expr {$k * $low_frequency}]
            lappend lines \
                "let c_$name = ($expression)*cos(2*pi*$hertz*time)*window" \
                "let s_$name = ($expression)*sin(2*pi*$hertz*time)*window" \
                "let re_$name = 2*mean(c_$name)/mean(window)" \
                "let im_$name = -2*mean(s_$name)/mean(window)" \
                "echo \"low = $name $k \$&re_$name \$&im_$name\""
        }
    }
    return $lines
}

# Phasors of the THD row's tone, a dict of node to the list of its harmonics' {re im}
proc read_low_tone {output nodes} {
    global low_harmonics thd_harmonics
    set phasors [dict create]
    foreach {- name k re im} [regexp -all -inline -line {^low = (\w+) (\d+) (\S+) (\S+)\s*$} $output] {
        foreach value [list $re $im] {
            if {![string is double -strict $value]} {
                puts stderr "model: THD tone value '$value' of $name is not a number"
                exit 1
            }
        }
        dict lappend phasors $name [list $k [list $re $im]]
    }
    set result [dict create]
    foreach {name -} $nodes {
        if {$name eq "port"} continue
        set count [expr {$name eq "out" ? $thd_harmonics : $low_harmonics}]
        set found [expr {[dict exists $phasors $name] ? [dict get $phasors $name] : {}}]
        if {[llength $found] != $count} {
            puts stderr "model: the THD tone gave [llength $found] of $count harmonics at $name"
            exit 1
        }
        set list {}
        for {set k 1} {$k <= $count} {incr k} {
            set index [lsearch -index 0 -integer $found $k]
            if {$index < 0} {
                puts stderr "model: the THD tone gave no harmonic $k at $name"
                exit 1
            }
            lappend list [lindex $found $index 1]
        }
        dict set result $name $list
    }
    return $result
}

# Steps printed under PREFIX with LABEL, as a list of {level amplitude...}
proc read_steps {output prefix label count width} {
    set steps {}
    foreach {- fields} [regexp -all -inline -line "^$prefix = $label (.*\\S)\\s*$" $output] {
        set values [regexp -all -inline {\S+} $fields]
        if {[llength $values] != $width + 1} {
            puts stderr "model: unreadable step '$prefix = $label $fields'"
            exit 1
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                puts stderr "model: step value '$value' at $label is not a positive number"
                exit 1
            }
        }
        lappend steps $values
    }
    if {[llength $steps] != $count} {
        puts stderr "model: $label gave [llength $steps] of $count steps"
        exit 1
    }
    return $steps
}

# Points of one node ratio inside the fit band
proc band_ratio {data from to} {
    global fit_low fit_high
    set values [model_fit::ratio [dict get $data $to] [dict get $data $from]]
    set frequencies {}
    set kept {}
    foreach frequency [dict get $data frequency] value $values {
        if {$frequency >= $fit_low && $frequency <= $fit_high} {
            lappend frequencies $frequency
            lappend kept $value
        }
    }
    return [list $frequencies $kept]
}

# Ratio of two nodes at one frequency of the AC grid
proc ratio_at {data from to frequency} {
    set index 0
    foreach point [dict get $data frequency] {
        if {abs($point / $frequency - 1.0) < 1e-6} {
            return [model_fit::cdiv [lindex [dict get $data $to] $index] [lindex [dict get $data $from] $index]]
        }
        incr index
    }
    puts stderr "model: $frequency Hz is not a point of the AC sweep"
    exit 1
}

# Best of the orders tried, by worst error in dB and degrees
proc best_fit {name frequencies values orders} {
    global fit_limit_db fit_limit_degrees
    set best {}
    set best_cost Inf
    set best_orders {}
    foreach order $orders {
        if {[catch {model_fit::stage $frequencies $values {*}$order} fit]} {
            continue
        }
        set cost [expr {abs([dict get $fit worst_db]) + 0.1 * abs([dict get $fit worst_degrees])}]
        if {$cost < $best_cost} {
            set best $fit
            set best_cost $cost
            set best_orders $order
        }
    }
    if {$best eq ""} {
        puts stderr "model: no fit of $name at orders $orders"
        exit 1
    }
    if {abs([dict get $best worst_db]) > $fit_limit_db || abs([dict get $best worst_degrees]) > $fit_limit_degrees} {
        puts stderr [format "model: fit of %s misses by %.3f dB and %.2f degrees" $name \
                         [dict get $best worst_db] [dict get $best worst_degrees]]
        exit 1
    }
    dict set best orders $best_orders
    return $best
}

# Parameter lines of one fitted stage at one setting
proc parameter_lines {stage setting fit} {
    set lines [list [format "%s %s gain %.9g" $stage $setting [dict get $fit gain]]]
    foreach section [dict get $fit sections] {
        lappend lines [format "%s %s section %.9g %.9g %.9g %.9g" $stage $setting {*}$section]
    }
    return $lines
}

# Print one fit
proc report_fit {label fit} {
    set sections {}
    foreach section [dict get $fit sections] {
        lassign $section zero_hz zero_q pole_hz pole_q
        set text ""
        if {$zero_hz != 0} {
            append text [format "zero %.3f GHz%s / " [expr {$zero_hz / 1e9}] \
                             [expr {$zero_q != 0 ? [format " Q %.2f" $zero_q] : ""}]]
        }
        append text [format "pole %.3f GHz%s" [expr {$pole_hz / 1e9}] \
                         [expr {$pole_q != 0 ? [format " Q %.2f" $pole_q] : ""}]]
        lappend sections "($text)"
    }
    puts [format "model: fit %-22s orders %s, gain %+.4f, %s, residual %.3f dB %.2f deg" $label \
              [join [dict get $fit orders] /] [dict get $fit gain] [join $sections " "] \
              [dict get $fit worst_db] [dict get $fit worst_degrees]]
}

# Run the model in Icarus and return its printed lines
proc run_model {name arguments} {
    global directory
    set log [file join $directory $name.log]
    if {[catch {exec vvp -n [file join $directory model.vvp] {*}$arguments > $log 2>@1} message]} {
        puts stderr "model: Icarus failed on $name: $message"
        exit 1
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(FATAL|ERROR).*$} $output line]} {
        puts stderr "model: $name: $line"
        exit 1
    }
    return $output
}

# Fundamental gain of the model at one pin amplitude, 752 MHz
proc model_tone_gain {eq gain amplitude} {
    global parameter_path tone_frequency
    set result [run_model tone_${eq}_${gain} [list +parameters=$parameter_path +eq=$eq +gain=$gain +drive=pin \
        +tone_hz=$tone_frequency +tone_amplitude=$amplitude +settle=10e-9 +cycles=10 +harmonics=1]]
    return [expr {[read_figure $result harmonic1_amplitude model] / [read_figure $result source_amplitude model]}]
}

# Gain change of the model from its 1 mV gain, in dB
proc model_tone_change {eq gain small amplitude} {
    return [expr {20.0 * log10([model_tone_gain $eq $gain $amplitude] / $small)}]
}

set started [clock milliseconds]
proc elapsed {} {
    global started
    return [format "%.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

set code [trim]
puts "held_code = $code"
puts "model: trim done at [elapsed]"

# one deck: AC at every pair, then the stepped tone at every compression pair
# The port source is an AC source in series with a sine whose amplitude follows the envelope.
set source [join [list \
    "vport port port_tone dc 0 ac 1" \
    "btone port_tone port_low v = v(envelope)*sin(2*pi*$tone_frequency*time)" \
    "vlow port_low 0 dc 0 sin(0 0 $low_frequency)" \
    "venvelope envelope 0 dc 0"] \n]
set lines [list "set wr_singlescale" "set wr_vecnames" "save $saved v(xcore.vbn)"]
foreach pair $pairs {
    lappend lines [pair_alters $pair] {*}[ac_lines [file join $directory ac_[setting $pair].txt]]
}
lappend lines [pair_alters {0 0}] {*}[stepped_tone_lines tone eq0_gain0 $core_levels $stage_nodes "$saved v(xcore.vbn)"] \
    "let bias_vbn = v(xcore.vbn)\[0\]" \
    "let bias_split = (v(xcore.split_p)\[0\] + v(xcore.split_n)\[0\])/2" \
    "let bias_ctle = (v(xcore.ctle_p)\[0\] + v(xcore.ctle_n)\[0\])/2" \
    "echo \"bias = \$&bias_vbn \$&bias_split \$&bias_ctle\"" "destroy all" \
    {*}[low_tone_lines $stage_nodes $saved] "destroy all"
set output [simulate model_blocks [core_deck "model block runs" $code $eye_eq $eye_gain $source [join $lines \n]]]
puts "model: block deck done at [elapsed]"

# the equalizer with its VGA, and the VGA alone, biased as in the core at the start of its tone
if {![regexp -line {^bias = (\S+) (\S+) (\S+)\s*$} $output -> vbn split_level ctle_level]
        || ![string is double -strict $vbn] || ![string is double -strict $split_level]
        || ![string is double -strict $ctle_level]} {
    puts stderr "model: the block deck printed no bias for the stage decks"
    exit 1
}
proc stage_deck {title input_p input_n level instances pins} {
    global vbn tone_frequency
    set text [preamble $title]
    append text "\n" [join [list \
        "vbias vbn 0 $vbn" \
        "venvelope envelope 0 dc 0" \
        "binput_p $input_p 0 v = $level + 0.5*v(envelope)*sin(2*pi*$tone_frequency*time)" \
        "binput_n $input_n 0 v = $level - 0.5*v(envelope)*sin(2*pi*$tone_frequency*time)" \
        {*}$pins {*}$instances \
        "xload outp outn slicer_load"] \n]
    return $text
}
set ctle_nodes {split {v(split_p) - v(split_n)} ctle {v(ctle_p) - v(ctle_n)}}
set text [stage_deck "equalizer and VGA, stepped tone" split_p split_n $split_level [list \
    "* as in afe_core: the VGA's outputs cross, with the wire of each net" \
    "xctle split_p split_n ctle_p ctle_n eq0 eq1 eq2 vbn vdd 0 ctle" \
    "xvga ctle_p ctle_n outn outp gain0 gain1 gain2 vbn vdd 0 vga" \
    "cw_split_p split_p 0 8f" "cw_split_n split_n 0 8f" "cw_ctle_p ctle_p 0 8f" "cw_ctle_n ctle_n 0 8f" \
    "cw_outp outp 0 8f" "cw_outn outn 0 8f"] [list [code_pins eq 0 3] [code_pins gain 0 3]]]
append text "\n.control\nsave v(split_p) v(split_n) v(ctle_p) v(ctle_n)"
foreach pair $compression_pairs {
    append text "\n" [join [list [pair_alters $pair] \
        {*}[stepped_tone_lines ctle [setting $pair] $ctle_levels $ctle_nodes "v(split_p) v(split_n) v(ctle_p) v(ctle_n)"] \
        "destroy all"] \n]
}
append text "\n.endc\n.end"
set ctle_output [simulate model_ctle $text]
puts "model: equalizer deck done at [elapsed]"

set text [stage_deck "VGA alone, stepped tone" ctle_p ctle_n $ctle_level [list \
    "* as in afe_core: the outputs cross, with their wire" \
    "xvga ctle_p ctle_n outn outp gain0 gain1 gain2 vbn vdd 0 vga" \
    "cw_outp outp 0 8f" "cw_outn outn 0 8f"] [list [code_pins gain 0 3]]]
append text "\n.control\nsave v(ctle_p) v(ctle_n) v(outp) v(outn)"
foreach gain [dict keys $vga_levels] {
    append text "\n" [join [list [code_alters gain $gain 3] \
        {*}[stepped_tone_lines vga $gain [dict get $vga_levels $gain] {ctle {v(ctle_p) - v(ctle_n)} out {v(outp) - v(outn)}} \
                "v(ctle_p) v(ctle_n) v(outp) v(outn)"] "destroy all"] \n]
}
append text "\n.endc\n.end"
set vga_output [simulate model_vga $text]
puts "model: VGA deck done at [elapsed]"

# read the sweeps
set sweeps [dict create]
foreach pair $pairs {
    if {[catch {model_fit::read_ac [file join $directory ac_[setting $pair].txt]} data]} {
        puts stderr "model: $data"
        exit 1
    }
    dict set sweeps $pair $data
}
set eye_pair [list $eye_eq $eye_gain]

# fit every stage at every pair it is fitted at
set parameters [list "# agrim front end model parameters, corner $env(SIGNOFF_CORNER), held code $code" \
    "# written by benches/model.tcl from this corner's AC sweeps and compression steps" \
    "time_step $time_step"]
set fits [dict create]
set residuals {}
foreach {stage from to orders form} $stages {
    foreach pair [expr {$form eq "all" ? [list $eye_pair] : $pairs}] {
        set name [expr {$form eq "all" ? "all" : [setting $pair]}]
        lassign [band_ratio [dict get $sweeps $pair] $from $to] frequencies values
        set fit [best_fit "$stage $name" $frequencies $values $orders]
        dict set fits $stage $pair $fit
        report_fit "$stage $name" $fit
        lappend parameters {*}[parameter_lines $stage $name $fit]
        set label [expr {$form eq "all" ? $stage : "${stage}_$name"}]
        puts [format "fit_%s_db = %.4f" $label [dict get $fit worst_db]]
        lappend residuals $label [dict get $fit worst_db]
    }
}
lassign [model_fit::worst $residuals] worst_label worst_residual
puts [format "fit_worst_db = %.4f" [expr {abs($worst_residual)}]]
puts "model: worst fit is $worst_label"

# equalizer peaking of each fitted code at the eye gain
foreach eq {0 1 2 3 4 5 6 7} {
    set fit [dict get $fits ctle [list $eq $eye_gain]]
    lassign [model_fit::peaking $fit] peaking where
    set boost [expr {20.0 * log10([model_fit::cabs [model_fit::response $fit 1.5e9]] / abs([dict get $fit gain]))}]
    puts [format "ctle_peaking_eq%d_db = %.3f" $eq [expr {max(0.0, $peaking)}]]
    # a code with no peak above its flat gain has no peak frequency
    if {$peaking > 0.1} {
        puts [format "ctle_peak_eq%d_ghz = %.3f" $eq [expr {$where / 1e9}]]
    }
    puts [format "ctle_boost_eq%d_db = %.3f" $eq $boost]
}

# Limiter of one stage from its steps, or the bench fails
proc limiter {label amplitudes changes} {
    global compression_floor_db
    if {[catch {model_fit::limiter_fit $amplitudes $changes $compression_floor_db} fit]} {
        puts stderr "model: $label: $fit"
        exit 1
    }
    puts [format "model: %s limiter order %.2f, misses its steps by %.3f dB at most" $label \
              [dict get $fit order] [dict get $fit residual_db]]
    return $fit
}

# Gain changes of one stage over steps of {level from_amplitude to_amplitude}, from a small gain
proc stage_changes {label steps small} {
    set amplitudes {}
    set changes {}
    foreach step $steps {
        lassign $step - amplitude output_amplitude
        set change [expr {20.0 * log10($output_amplitude / $amplitude / $small)}]
        lappend amplitudes $amplitude
        lappend changes $change
        puts [format "model: %s takes %.1f mV peak, gain %+.3f dB from small signal" $label \
                  [expr {1e3 * $amplitude}] $change]
    }
    return [list $amplitudes $changes]
}

# preamplifier and splitter in the core at gain 0, eq 0, against the AC gain at the tone
set limiters [dict create]
set node_names [dict keys $stage_nodes]
set steps [read_steps $output tone eq0_gain0 [llength $core_levels] [llength $node_names]]
set sweep [dict get $sweeps {0 0}]
foreach {stage from to} {preamp in preamp splitter preamp split} {
    set small [model_fit::cabs [ratio_at $sweep $from $to $tone_frequency]]
    set from_index [expr {[lsearch $node_names $from] + 1}]
    set to_index [expr {[lsearch $node_names $to] + 1}]
    set stage_steps [lmap step $steps {list [lindex $step 0] [lindex $step $from_index] [lindex $step $to_index]}]
    set fit [limiter $stage {*}[stage_changes $stage $stage_steps $small]]
    puts [format "%s_one_db_mv = %.1f" $stage [expr {1e3 * [dict get $fit one_db]}]]
    lappend parameters [format "%s all limit %.6g %.4f" $stage [dict get $fit scale] [dict get $fit order]]
    dict set limiters $stage $fit
}

# Second-order terms from the THD row's tone on the transistors
# The preamplifier is a single-ended common-source stage: its square law gives a second harmonic
# that the splitter passes on as a differential signal. Each stage's own second harmonic is its
# output's, referred back through its fitted response, less the one its input already carries; the
# preamplifier and splitter get A2 from it through their limiters, at every pair, as their
# limiters. The equalizer's and VGA's own are printed, not modelled.
# The pin's own second harmonic (about 3 % at tt) is the preamplifier's, fed back through its
# feedback resistor into the 75-ohm source, and the model's input stage is linear: the
# preamplifier's term is read against the pin's fundamental alone, so that it carries the pin's
# share too.
set low [read_low_tone $output $stage_nodes]
set low_pin [model_fit::cabs [lindex [dict get $low in] 0]]
puts [format "model: THD tone on the transistors, %.2f mVpp on the pin" [expr {2000.0 * $low_pin}]]
foreach {stage from to} {preamp in preamp splitter preamp split ctle split ctle vga ctle out} {
    set fit [dict get $fits $stage [expr {$stage eq "preamp" ? $eye_pair : {0 0}}]]
    set responses [list [model_fit::response $fit $low_frequency] [model_fit::response $fit [expr {2.0 * $low_frequency}]]]
    set phasors [concat [lrange [dict get $low $from] 0 1] [lrange [dict get $low $to] 0 1] $responses]
    if {$stage eq "preamp"} {
        lset phasors 1 {0.0 0.0}
    }
    if {$stage in {preamp splitter}} {
        set limit [dict get $limiters $stage]
        if {[catch {model_fit::second_fit {*}$phasors [dict get $limit scale] [dict get $limit order]} second]} {
            puts stderr "model: second-order term of the $stage: $second"
            exit 1
        }
        puts [format "model: %s takes %.1f mV peak, own second harmonic %+.3f %% on its axis, %+.1f degrees off it" $stage \
                  [expr {1e3 * [model_fit::cabs [lindex [dict get $low $from] 0]]}] \
                  [expr {100.0 * [dict get $second share]}] [dict get $second phase_degrees]]
        puts [format "%s_second_per_v = %.4f" $stage [dict get $second second]]
        puts [format "%s_second_phase_degrees = %.1f" $stage [dict get $second phase_degrees]]
        lappend parameters [format "%s all second %.6g" $stage [dict get $second second]]
    } else {
        if {[catch {model_fit::second_share {*}$phasors} own]} {
            puts stderr "model: second harmonic of the $stage: $own"
            exit 1
        }
        puts [format "model: %s at eq0_gain0 takes %.1f mV peak, own second harmonic %.3f %%, not modelled" $stage \
                  [expr {1e3 * [model_fit::cabs [lindex [dict get $low $from] 0]]}] [expr {100.0 * [model_fit::cabs $own]}]]
    }
}
if {[catch {model_fit::distortion [lmap phasor [dict get $low out] {model_fit::cabs $phasor}]} transistor_thd]} {
    puts stderr "model: transistor THD: $transistor_thd"
    exit 1
}

# the chain on transistors at gain 0, eq 0
set small [model_fit::cabs [ratio_at $sweep in out $tone_frequency]]
set in_index [expr {[lsearch $node_names in] + 1}]
set out_index [expr {[lsearch $node_names out] + 1}]
set pins {}
set losses {}
foreach step $steps {
    lappend pins [lindex $step $in_index]
    lappend losses [expr {-20.0 * log10([lindex $step $out_index] / [lindex $step $in_index] / $small)}]
}
puts "model: transistor chain at eq0_gain0, pin amplitudes $pins V, losses $losses dB"

# The VGA's triode degeneration raises its gain at gain 0 by 0.1 to 0.3 dB over the swings that the
# equalizer gives it in the core, which no limiter holds: a cubic expansion fitted to its steps in
# the core carries it, and its limiter comes from the VGA alone below.
set vga_steps [lmap step $steps {list [lindex $step 0] [lindex $step [expr {[lsearch $node_names ctle] + 1}]] \
                                      [lindex $step $out_index]}]
lassign [stage_changes "vga in the core at eq0_gain0" $vga_steps \
             [model_fit::cabs [ratio_at $sweep ctle out $tone_frequency]]] amplitudes changes
if {[catch {model_fit::expansion_fit $amplitudes $changes} expansion]} {
    puts stderr "model: VGA expansion: $expansion"
    exit 1
}
puts [format "vga_eq0_gain0_expansion_per_v2 = %.4f" $expansion]
lappend parameters [format "vga eq0_gain0 expand %.6g" $expansion]
if {[catch {model_fit::crossing $pins $losses} transistor_one_db]} {
    puts stderr "model: transistor 1-dB input: $transistor_one_db"
    exit 1
}
puts [format "transistor_one_db_mvpp = %.1f" [expr {2000.0 * $transistor_one_db}]]

# equalizer at each compression pair, against its first step
foreach pair $compression_pairs {
    set steps [read_steps $ctle_output ctle [setting $pair] [llength $ctle_levels] 2]
    lassign [lindex $steps 0] - small_in small_out
    set fit [limiter "ctle at [setting $pair]" {*}[stage_changes "ctle at [setting $pair]" [lrange $steps 1 end] \
                                                     [expr {$small_out / $small_in}]]]
    puts [format "ctle_%s_one_db_mv = %.1f" [setting $pair] [expr {1e3 * [dict get $fit one_db]}]]
    lappend parameters [format "ctle %s limit %.6g %.4f" [setting $pair] [dict get $fit scale] [dict get $fit order]]
}

# VGA alone at each gain code, against its first step
set vga_limits [dict create]
foreach gain [dict keys $vga_levels] {
    set steps [read_steps $vga_output vga $gain [llength [dict get $vga_levels $gain]] 2]
    lassign [lindex $steps 0] - small_in small_out
    set fit [limiter "vga at gain $gain" {*}[stage_changes "vga alone at gain $gain" [lrange $steps 1 end] \
                                               [expr {$small_out / $small_in}]]]
    puts [format "vga_gain%d_one_db_mv = %.1f" $gain [expr {1e3 * [dict get $fit one_db]}]]
    dict set vga_limits $gain [format "%.6g %.4f" [dict get $fit scale] [dict get $fit order]]
}
foreach pair $compression_pairs {
    lappend parameters "vga [setting $pair] limit [dict get $vga_limits [lindex $pair 1]]"
}

# parameter file and model
set parameter_path [file join $directory model.par]
set handle [open $parameter_path w]
puts $handle [join $parameters \n]
close $handle
puts "model: parameters in $parameter_path"
if {[catch {exec iverilog -g2012 -o [file join $directory model.vvp] \
                [file join $root model agrim_afe_model.sv] [file join $root model agrim_afe_model_tb.sv]} message]} {
    puts stderr "model: Icarus could not compile the model: $message"
    exit 1
}

# agreement at 1.5 GHz at every swept pair, small signal
set agreements {}
foreach pair $pairs {
    lassign $pair eq gain
    set transistor [ratio_at [dict get $sweeps $pair] in out $agreement_frequency]
    set result [run_model agreement_[setting $pair] [list +parameters=$parameter_path +eq=$eq +gain=$gain +drive=pin \
        +linear +tone_hz=$agreement_frequency +tone_amplitude=0.5e-3 +settle=8e-9 +cycles=6 +harmonics=1]]
    set gain_model [expr {[read_figure $result harmonic1_amplitude model] / [read_figure $result source_amplitude model]}]
    set difference [expr {20.0 * log10($gain_model / [model_fit::cabs $transistor])}]
    set phase [expr {[read_figure $result harmonic1_phase_degrees model]
                     - 180.0 / acos(-1.0) * atan2([lindex $transistor 1], [lindex $transistor 0])}]
    set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
    puts [format "model: %s at 1.5 GHz, transistors %.3f dB, model %.3f dB, phase %+.2f degrees" [setting $pair] \
              [expr {20.0 * log10([model_fit::cabs $transistor])}] [expr {20.0 * log10($gain_model)}] $phase]
    puts [format "agreement_%s_db = %.3f" [setting $pair] [expr {abs($difference)}]]
    lappend agreements [setting $pair] $difference
}
lassign [model_fit::worst $agreements] worst_setting worst_difference
puts [format "agreement_db = %.3f" [expr {abs($worst_difference)}]]
puts "model: worst agreement at $worst_setting"
puts "model: agreement done at [elapsed]"

# 1-dB input at gain 0, eq 0 on the model, against the transistor steps above
set small [model_tone_gain 0 0 1e-3]
if {[catch {model_fit::one_db_search [list model_tone_change 0 0 $small] 0.01 0.4 2e-3} model_one_db]} {
    puts stderr "model: 1-dB input on the model: $model_one_db"
    exit 1
}
puts [format "model_one_db_mvpp = %.1f" [expr {2000.0 * $model_one_db}]]
puts [format "one_db_difference_db = %.3f" [expr {abs(20.0 * log10($model_one_db / $transistor_one_db))}]]
puts "model: compression done at [elapsed]"

# THD of 100 mVpp at 100 MHz on the pin
# The row is read at minimum gain and no equalization, the setting of the compression row and of
# the plan's swing budget for a strong input; at the eye code the same tone drives the VGA past
# its 1-dB point, and that figure is printed beside it.
# The tone settles for 160 ns, ten time constants of the second-order terms' high-pass. Returns
# {total second third} in %.
proc total_distortion {name eq gain} {
    global parameter_path low_frequency low_amplitude thd_harmonics
    set result [run_model $name [list +parameters=$parameter_path +eq=$eq +gain=$gain +drive=pin \
        +tone_hz=$low_frequency +tone_amplitude=$low_amplitude +settle=160e-9 +cycles=3 +harmonics=$thd_harmonics]]
    set amplitudes {}
    for {set k 1} {$k <= $thd_harmonics} {incr k} {
        lappend amplitudes [read_figure $result harmonic${k}_amplitude model]
    }
    if {[catch {model_fit::distortion $amplitudes} figures]} {
        puts stderr "model: $name: $figures"
        exit 1
    }
    return $figures
}
puts [format "thd_eye_code_pct = %.3f" [lindex [total_distortion thd_eye_code $eye_eq $eye_gain] 0]]
lassign [total_distortion thd 0 0] thd second third
puts [format "thd_pct = %.3f" $thd]
puts [format "thd_second_pct = %.3f" $second]
puts [format "thd_third_pct = %.3f" $third]
lassign $transistor_thd thd second third
puts [format "transistor_thd_pct = %.3f" $thd]
puts [format "transistor_thd_second_pct = %.3f" $second]
puts [format "transistor_thd_third_pct = %.3f" $third]
puts [format "transistor_thd_pin_mvpp = %.2f" [expr {2000.0 * $low_pin}]]
puts "model: distortion done at [elapsed]"

# eye at the eye code: PRBS7 launched at 100 mVpp through the bench cable, as the eye bench
if {[catch {cable::read_parameters [file join $root cable belden1694a.par]} cable]
        || [catch {model_fit::cable_lines $cable} result]} {
    puts stderr "model: cable stage: [expr {[info exists result] ? $result : $cable}]"
    exit 1
}
lassign $result cable_lines cable_loss
set eye_parameters [file join $directory model_cable.par]
set handle [open $eye_parameters w]
puts $handle [join [concat $parameters $cable_lines] \n]
close $handle
set rate 3e9
set first 254
set bits 254
set data [file join $directory prbs7.txt]
set handle [open $data w]
puts $handle [join [prbs7 [expr {$first + $bits + 4}]] \n]
close $handle
set trace [file join $directory model_eye.txt]
run_model model_eye [list +parameters=$eye_parameters +eq=$eye_eq +gain=$eye_gain +drive=port +data=$data \
    +rate=$rate +amplitude=0.2 +edge=100e-12 +trace_start=[expr {($first - 1) / $rate}] +trace=$trace]
if {[catch {eye::measure $trace [expr {1.0 / $rate}] [expr {$first / $rate}] $bits $first} eye]} {
    puts stderr "model: eye: $eye"
    exit 1
}
file delete $trace
puts [format "model: eye at eq %d, gain %d through %.2f dB of cable at 1.5 GHz" $eye_eq $eye_gain $cable_loss]
puts [format "model_eye_height_mv = %.1f" [dict get $eye height_mv]]
puts [format "model_eye_width_ui = %.3f" [dict get $eye width_ui]]
puts "model: done at [elapsed]"
