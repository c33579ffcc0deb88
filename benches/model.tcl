# Behavioural model bench
#
# Run by signoff once a corner: tclsh benches/model.tcl
# One calibration transient finds the held code, then one deck of afe_core at that code runs an AC
# sweep at every eq code (gain 4) and every gain code (eq 6), and one 752 MHz tone step at the eye
# code. Each stage's response is fitted, the parameters are written to $SIGNOFF_DIR/model.par,
# and the real-number model runs in Icarus. Figures are printed as "name = number".

set tag model
set extra_environment {SIGNOFF_CORNER}
source [file join [pwd] benches core_decks.tcl]
source [file join $root scripts model_fit.tcl]

set eye_eq 6
set eye_gain 4
# the compression tone sits on the AC grid, 6 dB of frequency below 1.5 GHz (751.8 MHz)
set tone_frequency [format %.10g [expr {1.5e9 * pow(10.0, -6.0 / 20.0)}]]
# EMF amplitude of the compression step, about 240 mVpp at the pin, where every stage is
# between 0.5 and 2.5 dB compressed at tt
set tone_levels {0.24}
# 20 points a decade from 9.46 MHz to 9.46 GHz land on 1.5 GHz (ngspice spreads the points
# evenly between the ends, so the ends must be exactly three decades apart)
set ac_start [format %.10g [expr {1.5e9 * pow(10.0, -44.0 / 20.0)}]]
set ac_stop [format %.10g [expr {1.5e9 * pow(10.0, 16.0 / 20.0)}]]
# The offset loop puts a high-pass corner of 0.13 to 2.1 MHz on the data path, a zero at 0 Hz
# that no section of the model can hold. The model leaves the loop out, and the fits start at
# 30 MHz, over ten times the highest corner.
set fit_low 30e6
set fit_high 6e9
set agreement_frequency 1.5e9
set time_step 2e-12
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

# Model stages: input node, output node, orders tried (zeros poles)
set stages {
    input    port   in     {{2 3} {1 2} {2 2}}
    preamp   in     preamp {{3 4} {1 3} {2 3}}
    splitter preamp split  {{3 3} {4 4} {2 3} {2 2}}
    ctle     split  ctle   {{2 3} {3 4} {2 4} {1 2}}
    vga      ctle   out    {{2 2} {1 2} {2 3}}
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

# Tone steps: fundamental of every stage node, Hann window over whole cycles after settling
# The window keeps the slow settling of the pin's bias out of the fundamental.
proc tone_lines {frequency levels} {
    global stage_nodes
    set period [expr {1.0 / $frequency}]
    set start [expr {2 * $period}]
    set stop [expr {5 * $period}]
    set lines {}
    foreach level $levels {
        lappend lines "alter @vport\[sin\] = \[ 0 $level $frequency \]" \
            "tran 20p $stop 0 20p" \
            "linearize v(port) v(in) v(xcore.out) v(xcore.ref) v(xcore.split_p) v(xcore.split_n) v(xcore.ctle_p) v(xcore.ctle_n) v(outp) v(outn)" \
            "let window = (time ge $start)*0.5*(1 - cos(2*pi*(time - $start)/([expr {$stop - $start}])))"
        set amplitudes {}
        foreach {name expression} $stage_nodes {
            lappend lines \
                "let c_$name = ($expression)*cos(2*pi*$frequency*time)*window" \
                "let s_$name = ($expression)*sin(2*pi*$frequency*time)*window" \
                "let a_$name = 2*sqrt(mean(c_$name)^2 + mean(s_$name)^2)/mean(window)"
            lappend amplitudes "\$&a_$name"
        }
        lappend lines "echo \"tone = $level [join $amplitudes]\"" "destroy all"
    }
    return $lines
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

# Parameter lines of one fitted stage at one code
proc parameter_lines {stage code fit} {
    set lines [list [format "%s %d gain %.9g" $stage $code [dict get $fit gain]]]
    foreach section [dict get $fit sections] {
        lappend lines [format "%s %d section %.9g %.9g %.9g %.9g" $stage $code {*}$section]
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
    puts [format "model: fit %-14s orders %s, gain %+.4f, %s, residual %.3f dB %.2f deg" $label \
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

set started [clock milliseconds]
proc elapsed {} {
    global started
    return [format "%.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

set code [trim]
puts "held_code = $code"
puts "model: trim done at [elapsed]"

# one deck: every eq code at gain 4, every gain code at eq 6, then the compression steps
set lines [list "set wr_singlescale" "set wr_vecnames" \
    "save v(port) v(in) v(xcore.out) v(xcore.ref) v(xcore.split_p) v(xcore.split_n) v(xcore.ctle_p) v(xcore.ctle_n) v(outp) v(outn)"]
foreach eq {0 1 2 3 4 5 6 7} {
    lappend lines [code_alters eq $eq 3] {*}[ac_lines [file join $directory ac_eq$eq.txt]]
}
lappend lines [code_alters eq $eye_eq 3]
foreach gain {0 1 2 3 5 6 7} {
    lappend lines [code_alters gain $gain 3] {*}[ac_lines [file join $directory ac_gain$gain.txt]]
}
lappend lines [code_alters gain $eye_gain 3] {*}[tone_lines $tone_frequency $tone_levels]
set output [simulate model_blocks [core_deck "model block runs" $code $eye_eq $eye_gain \
    "vport port 0 dc 0 ac 1 sin(0 0.01 750meg)" [join $lines \n]]]
puts "model: block deck done at [elapsed]"

# read the sweeps
set sweeps [dict create]
foreach eq {0 1 2 3 4 5 6 7} {
    if {[catch {model_fit::read_ac [file join $directory ac_eq$eq.txt]} data]} {
        puts stderr "model: $data"
        exit 1
    }
    dict set sweeps eq$eq $data
}
foreach gain {0 1 2 3 5 6 7} {
    if {[catch {model_fit::read_ac [file join $directory ac_gain$gain.txt]} data]} {
        puts stderr "model: $data"
        exit 1
    }
    dict set sweeps gain$gain $data
}
dict set sweeps gain$eye_gain [dict get $sweeps eq$eye_eq]

# fit every stage at every code it has
set parameters [list "# agrim front end model parameters, corner $env(SIGNOFF_CORNER), held code $code" \
    "# written by benches/model.tcl from this corner's AC sweeps and compression steps" \
    "time_step $time_step"]
set fits [dict create]
set worst 0.0
foreach {stage from to orders} $stages {
    switch $stage {
        splitter - ctle { set codes {0 1 2 3 4 5 6 7}; set sweep_of eq }
        vga             { set codes {0 1 2 3 4 5 6 7}; set sweep_of gain }
        default         { set codes 0; set sweep_of eye }
    }
    foreach stage_code $codes {
        set sweep [expr {$sweep_of eq "eye" ? "eq$eye_eq" : "$sweep_of$stage_code"}]
        lassign [band_ratio [dict get $sweeps $sweep] $from $to] frequencies values
        set fit [best_fit "$stage $sweep_of $stage_code" $frequencies $values $orders]
        dict set fits $stage $stage_code $fit
        report_fit "$stage $stage_code" $fit
        lappend parameters {*}[parameter_lines $stage $stage_code $fit]
        set label [expr {$sweep_of eq "eye" ? $stage : "${stage}_${sweep_of}$stage_code"}]
        puts [format "fit_%s_db = %.4f" $label [dict get $fit worst_db]]
        set worst [expr {max($worst, abs([dict get $fit worst_db]))}]
    }
}
puts [format "fit_worst_db = %.4f" $worst]

# equalizer peaking of each fitted code
foreach eq {0 1 2 3 4 5 6 7} {
    lassign [model_fit::peaking [dict get $fits ctle $eq]] peaking where
    set boost [expr {20.0 * log10([model_fit::cabs [model_fit::response [dict get $fits ctle $eq] 1.5e9]]
                                   / abs([dict get $fits ctle $eq gain]))}]
    puts [format "ctle_peaking_eq%d_db = %.3f" $eq [expr {max(0.0, $peaking)}]]
    # a code with no peak above its flat gain has no peak frequency
    if {$peaking > 0.1} {
        puts [format "ctle_peak_eq%d_ghz = %.3f" $eq [expr {$where / 1e9}]]
    }
    puts [format "ctle_boost_eq%d_db = %.3f" $eq $boost]
}

# compression: each stage's step nearest 1 dB, against the AC gain at the tone
set steps [regexp -all -inline -line {^tone = (.*\S)\s*$} $output]
if {[llength $steps] != 2 * [llength $tone_levels]} {
    puts stderr "model: the block deck gave [expr {[llength $steps] / 2}] of [llength $tone_levels] compression steps"
    exit 1
}
set eye_sweep [dict get $sweeps eq$eye_eq]
foreach {stage from to orders} $stages {
    if {$stage eq "input"} continue
    set small [model_fit::cabs [ratio_at $eye_sweep $from $to $tone_frequency]]
    set from_index [lsearch [dict keys $stage_nodes] $from]
    set to_index [lsearch [dict keys $stage_nodes] $to]
    set chosen {}
    foreach {- values} $steps {
        set values [lrange $values 1 end]
        if {[llength $values] != 6} {
            puts stderr "model: unreadable compression step '$values'"
            exit 1
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                puts stderr "model: compression amplitude '$value' is not a positive number"
                exit 1
            }
        }
        set amplitude [lindex $values $from_index]
        set change [expr {20.0 * log10([lindex $values $to_index] / $amplitude / $small)}]
        puts [format "model: %s takes %.1f mV peak, gain %+.3f dB from small signal" $stage \
                  [expr {1e3 * $amplitude}] $change]
        if {$change < -0.05 && ($chosen eq "" || abs($change + 1.0) < abs([lindex $chosen 1] + 1.0))} {
            set chosen [list $amplitude $change]
        }
    }
    if {$chosen eq ""} {
        puts "model: $stage is not compressed by the largest step; it stays linear in the model"
        lappend parameters "$stage 0 one_db 0"
        continue
    }
    set one_db [model_fit::one_db_input {*}$chosen]
    puts [format "%s_one_db_mv = %.1f" $stage [expr {1e3 * $one_db}]]
    lappend parameters [format "%s 0 one_db %.6g" $stage $one_db]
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

# agreement at 1.5 GHz, eye code and maximum eq
set agreements {}
foreach eq [list $eye_eq 7] {
    set transistor [model_fit::cabs [ratio_at [dict get $sweeps eq$eq] in out $agreement_frequency]]
    set result [run_model tone_eq$eq [list +parameters=$parameter_path +eq=$eq +gain=$eye_gain +drive=pin \
        +tone_hz=$agreement_frequency +tone_amplitude=0.5e-3 +settle=8e-9 +cycles=12 +harmonics=1]]
    set gain [expr {[read_figure $result harmonic1_amplitude model] / [read_figure $result source_amplitude model]}]
    set difference [expr {20.0 * log10($gain / $transistor)}]
    puts [format "chain_transistor_eq%d_db = %.3f" $eq [expr {20.0 * log10($transistor)}]]
    puts [format "chain_model_eq%d_db = %.3f" $eq [expr {20.0 * log10($gain)}]]
    puts [format "agreement_eq%d_db = %.3f" $eq [expr {abs($difference)}]]
    lappend agreements [expr {abs($difference)}]
}
puts [format "agreement_db = %.3f" [tcl::mathfunc::max {*}$agreements]]
puts "model: agreement done at [elapsed]"

# THD of 100 mVpp at 100 MHz on the pin
# The row is read at minimum gain and no equalization, the setting of the compression row and of
# the plan's swing budget for a strong input; at the eye code the same tone drives the VGA past
# its 1-dB point, and that figure is printed beside it.
proc total_distortion {name eq gain} {
    global parameter_path
    set result [run_model $name [list +parameters=$parameter_path +eq=$eq +gain=$gain +drive=pin \
        +tone_hz=100e6 +tone_amplitude=0.05 +settle=20e-9 +cycles=3 +harmonics=9]]
    set fundamental [read_figure $result harmonic1_amplitude model]
    set power 0.0
    for {set k 2} {$k <= 9} {incr k} {
        set power [expr {$power + [read_figure $result harmonic${k}_amplitude model] ** 2}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}
puts [format "thd_eye_code_pct = %.3f" [total_distortion thd_eye_code $eye_eq $eye_gain]]
puts [format "thd_pct = %.3f" [total_distortion thd 0 0]]
puts "model: done at [elapsed]"
