# Datasheet plots
#
# Usage: tclsh scripts/plots.tcl [-corners tt,ss_hot,...] [-out doc] [-work build/plots] FOLDER...
#
# A FOLDER is what `signoff run signoff/agrim.toml` fills (build/signoff/agrim) or what
# `signoff sim ... --out FOLDER` fills. Both hold one folder a run, spec/BENCH/CORNER, with the
# bench's decks, logs and files; a mismatch sample's run is spec/BENCH/CORNER_sample_N and is not
# read. Each bench is read from the one FOLDER that holds it. The corners are the specification's
# (signoff/agrim.limits.toml) unless -corners names others, and every one must have its run.
#
# eye.png          the eye bench at tt: eye.txt folded on the UI around the post's best phase
# s11.png          |S11| over frequency at each corner, from the s11 bench's s11.txt
# gain.png         gain over gain codes at each corner (gain_codeN_db)
# boost.png        boost over eq codes at each corner (boost_eqN_db)
# compression.png  gain change over input amplitude at each corner (the p1db bench's steps)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts eye.tcl]

namespace eval plots {
    variable size {640 400}
    variable colours {tt #000000 ss_hot #c0392b ss_cold #2e6db4 ff_cold #2e8b57}
    variable spare_colours {#8e44ad #d68910 #17a589 #7f8c8d #a04000 #1f618d}
}

# Text of a file, failing with its name
proc plots::read_text {path} {
    if {![file isfile $path]} {
        error "plots: $path not found"
    }
    if {[catch {open $path r} handle]} {
        error "plots: cannot read $path: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# A finite number
proc plots::number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# One value printed as "name = number"
proc plots::figure {path name} {
    set text [read_text $path]
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "plots: $path prints '$name' [expr {[llength $found] / 2}] times, expected once"
    }
    set value [lindex $found 1]
    if {![number $value]} {
        error "plots: $path: '$name = $value' is not a number"
    }
    return $value
}

# Corners and limits of the specification
proc plots::specification {} {
    global root
    set path [file join $root signoff agrim.limits.toml]
    set corners {}
    set limits {}
    set table ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]\s*$} $line -> table]} {
            set name ""
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            set table ""
        }
        if {[regexp {^name = "(\w+)"} $line -> name] && $table eq "corner"} {
            lappend corners $name
        }
        if {$table eq "spec" && [regexp {^(min|max) = (\S+)\s*$} $line -> bound value]} {
            if {$name eq ""} {
                error "plots: $path: a \[\[spec\]\] gives $bound before its name"
            }
            dict set limits $name $bound $value
        }
    }
    if {![llength $corners]} {
        error "plots: no corners in $path"
    }
    return [list $corners $limits]
}

# One limit of the specification
proc plots::limit {limits row bound} {
    if {![dict exists $limits $row $bound]} {
        error "plots: the specification has no $bound for $row"
    }
    return [dict get $limits $row $bound]
}

# Run folder of a bench at a corner, from the one folder that holds the bench
proc plots::run_folder {folders bench corner} {
    set holders {}
    foreach folder $folders {
        if {[file isdirectory [file join $folder spec $bench]]} {
            lappend holders $folder
        }
    }
    if {![llength $holders]} {
        error "plots: no run of the $bench bench in [join $folders {, }]"
    }
    if {[llength $holders] > 1} {
        error "plots: the $bench bench has runs in both [join $holders { and }]; give one"
    }
    set run [file join [lindex $holders 0] spec $bench $corner]
    if {![file isdirectory $run]} {
        error "plots: no run of the $bench bench at $corner ($run)"
    }
    return $run
}

# Write rows of numbers, blocks apart where a row is empty
proc plots::write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Line colour of a corner
proc plots::colour {corner index} {
    variable colours
    variable spare_colours
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return [lindex $spare_colours [expr {$index % [llength $spare_colours]}]]
}

# Run gnuplot on a script into work/NAME.png; a warning fails too
proc plots::draw {work name commands} {
    variable size
    set script [file join $work $name.gp]
    set png [file join $work $name.png]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size [join $size ,] font \"DejaVu Sans,9\" noenhanced"
    puts $handle "set output \"$png.part\""
    puts $handle $commands
    puts $handle "unset output"
    close $handle
    file delete $png.part
    if {[catch {exec gnuplot $script 2>@1} message]} {
        file delete $png.part
        error "plots: gnuplot failed on $script: $message"
    }
    if {[string trim $message] ne ""} {
        file delete $png.part
        error "plots: gnuplot warned on $script: $message"
    }
    if {![file isfile $png.part] || [file size $png.part] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    file rename -force $png.part $png
    puts "plots: drew $png"
}

# Trace value at an instant between points index and index + 1
proc plots::between {times values index instant} {
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
}

# Eye at tt, folded around the post's best phase
proc plots::eye {folders work} {
    set run [run_folder $folders eye tt]
    set command [read_text [file join $run post.log.cmd]]
    foreach option {-rate -start -bits} {
        if {![regexp -- "$option (\\S+)" $command -> value] || ![number $value]} {
            error "plots: the eye post's command in $run gives no $option: $command"
        }
        set options($option) $value
    }
    set interval [expr {1.0 / $options(-rate)}]
    set start $options(-start)
    set bits $options(-bits)
    set post [file join $run post.log]
    foreach name {height_mv width_ui upper_mv lower_mv best_delay_ps} {
        set eye($name) [figure $post $name]
    }
    set deck [read_text [file join $run run.sp]]
    if {![regexp -line {^\.param eq_code=(\d+) gain_code=(\d+)} $deck -> eq gain]} {
        error "plots: the eye deck in $run gives no eq_code and gain_code"
    }

    # fold two UI around each sampling instant
    if {[catch {eye::read_trace [file join $run eye.txt]} trace]} {
        error "plots: $trace"
    }
    lassign $trace times values
    set phase [expr {fmod($eye(best_delay_ps) * 1e-12, $interval)}]
    set window_end [expr {$start + $bits * $interval}]
    if {[lindex $times 0] > $start || [lindex $times end] < $window_end} {
        error "plots: [file join $run eye.txt] does not cover the window $start to $window_end s"
    }
    set ui_ps [expr {1e12 * $interval}]
    set rows {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set bit 1} {$bit <= $bits - 2} {incr bit} {
        set centre [expr {$start + $bit * $interval + $phase}]
        set from [expr {$centre - $interval}]
        set to [expr {$centre + $interval}]
        while {$index < $last && [lindex $times [expr {$index + 1}]] <= $from} {
            incr index
        }
        lappend rows [list [expr {-$ui_ps}] [expr {1e3 * [between $times $values $index $from]}]]
        for {set inner $index} {$inner < $last && [lindex $times $inner] < $to} {incr inner} {
            if {[lindex $times $inner] > $from} {
                lappend rows [list [expr {1e12 * ([lindex $times $inner] - $centre)}] \
                                   [expr {1e3 * [lindex $values $inner]}]]
            }
        }
        lappend rows [list $ui_ps [expr {1e3 * [between $times $values [expr {$inner - 1}] $to]}]] {}
    }
    set data [file join $work eye.dat]
    write_data $data $rows

    set label [format "height %.1f mV, width %.3f UI" $eye(height_mv) $eye(width_ui)]
    set commands [join [list \
        "set title \"Eye at tt: [format %g [expr {$options(-rate) / 1e9}]] Gb/s PRBS7 through the cable, eq $eq, gain $gain\"" \
        "set xlabel \"time from the sampling instant (ps)\"" \
        "set ylabel \"outp - outn (mV)\"" \
        "set xrange \[[expr {-$ui_ps}]:$ui_ps\]" \
        "set grid" \
        "set offsets 0, 0, graph 0.3, graph 0.08" \
        "set key top right box opaque" \
        "set arrow 1 from 0,$eye(lower_mv) to 0,$eye(upper_mv) heads size screen 0.008,90 lw 2 lc rgb \"#c0392b\" front" \
        "plot \"$data\" using 1:2 with lines lw 0.5 lc rgb \"#a02e6db4\" notitle, \\" \
        "     NaN with lines lw 1.5 lc rgb \"#2e6db4\" title \"[expr {$bits - 2}] bits folded\", \\" \
        "     NaN with lines lw 2 lc rgb \"#c0392b\" title \"$label\""] \n]
    draw $work eye $commands
}

# |S11| over frequency at each corner
proc plots::s11 {folders work corners limits} {
    set series {}
    foreach corner $corners {
        set run [run_folder $folders s11 $corner]
        set path [file join $run s11.txt]
        set rows {}
        set worst -Inf
        foreach line [split [read_text $path] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {![llength $fields]} continue
            lassign $fields frequency decibels
            if {[llength $fields] != 2 || ![number $frequency] || ![number $decibels]} {
                error "plots: $path: unreadable line '$line'"
            }
            lappend rows [list [expr {$frequency / 1e9}] $decibels]
            set worst [expr {max($worst, $decibels)}]
        }
        if {[llength $rows] < 2} {
            error "plots: $path holds no curve"
        }
        # the curve must be the run's own
        set printed [figure [file join $run command.log] s11_max_db]
        if {abs($printed - $worst) > 0.01} {
            error "plots: $path peaks at $worst dB, its run printed $printed dB"
        }
        set data [file join $work s11_$corner.dat]
        write_data $data $rows
        lappend series $corner $data
    }
    set limit [limit $limits s11 max]
    set stretch [limit $limits s11_1ghz max]
    set plots {}
    set index 0
    foreach {corner data} $series {
        lappend plots "\"$data\" using 1:2 with lines lw 1.5 lc rgb \"[colour $corner $index]\" title \"$corner\""
        incr index
    }
    lappend plots "\"+\" using (\$1):($limit) with lines dt 2 lw 1.5 lc rgb \"#555555\" title \"limit\""
    set commands [join [list \
        "set title \"Input match |S11|, gain 0, eq 0\"" \
        "set xlabel \"frequency (GHz)\"" \
        "set ylabel \"|S11| (dB)\"" \
        "set yrange \[*:-5\]" \
        "set samples 2" \
        "set grid" \
        "set key outside right top" \
        "set arrow 1 from 0.01,$stretch to 1.0,$stretch nohead dt 3 lw 1.5 lc rgb \"#555555\"" \
        "set label 1 \"stretch limit, to 1 GHz\" at 0.03,[expr {$stretch + 1.0}] tc rgb \"#555555\"" \
        "plot \[0.01:1.5\] [join $plots {, }]"] \n]
    draw $work s11 $commands
}

# A figure over codes 0 to 7 at each corner
proc plots::codes {folders work corners bench pattern title xlabel ylabel limit limit_label} {
    set plots {}
    set index 0
    foreach corner $corners {
        set log [file join [run_folder $folders $bench $corner] command.log]
        set rows {}
        for {set code 0} {$code <= 7} {incr code} {
            lappend rows [list $code [figure $log [format $pattern $code]]]
        }
        set data [file join $work ${bench}_$corner.dat]
        write_data $data $rows
        lappend plots "\"$data\" using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb \"[colour $corner $index]\" title \"$corner\""
        incr index
    }
    lappend plots "\"+\" using (\$1):($limit) with lines dt 2 lw 1.5 lc rgb \"#555555\" title \"$limit_label\""
    set commands [join [list \
        "set title \"$title\"" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"$ylabel\"" \
        "set xtics 1" \
        "set samples 2" \
        "set grid" \
        "set key bottom right box opaque" \
        "plot \[-0.2:7.2\] [join $plots {, }]"] \n]
    draw $work $bench $commands
}

# Compression steps at each corner, gain against the smallest step
proc plots::compression {folders work corners limits} {
    set plots {}
    set points {}
    set index 0
    foreach corner $corners {
        set run [run_folder $folders p1db $corner]
        set log [file join $run p1db.log]
        set steps {}
        foreach {- input output} [regexp -all -inline -line {^step = (\S+) (\S+)\s*$} [read_text $log]] {
            if {![number $input] || ![number $output] || $input <= 0 || $output <= 0} {
                error "plots: $log: unreadable step '$input $output'"
            }
            lappend steps [list $input $output]
        }
        if {[llength $steps] < 3} {
            error "plots: $log holds [llength $steps] compression steps, expected three or more"
        }
        set printed [figure [file join $run command.log] compression_steps]
        if {$printed != [llength $steps]} {
            error "plots: $log holds [llength $steps] steps, its run printed $printed"
        }
        set steps [lsort -real -index 0 $steps]
        lassign [lindex $steps 0] first_input first_output
        set reference [expr {$first_output / $first_input}]
        set rows {}
        foreach step $steps {
            lassign $step input output
            lappend rows [list [expr {2000.0 * $input}] [expr {20.0 * log10(($output / $input) / $reference)}]]
        }
        set data [file join $work compression_$corner.dat]
        write_data $data $rows
        set colour [colour $corner $index]
        set point [figure [file join $run command.log] p1db_mvpp]
        lappend plots "\"$data\" using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb \"$colour\" title \"$corner, [format %.1f $point] mVpp\""
        lappend points [list $point $colour]
        incr index
    }
    set limit [limit $limits p1db min]
    set commands [list \
        "set title \"Compression at 750 MHz, gain 0, eq 0\"" \
        "set xlabel \"input at the pin (mVpp)\"" \
        "set ylabel \"gain change from the smallest step (dB)\"" \
        "set yrange \[*:0.5\]" \
        "set grid" \
        "set key bottom left box opaque title \"corner, 1-dB input\"" \
        "set arrow 1 from graph 0,first -1 to graph 1,first -1 nohead dt 3 lw 1 lc rgb \"#555555\"" \
        "set arrow 2 from $limit,graph 0 to $limit,graph 1 nohead dt 2 lw 1.5 lc rgb \"#555555\"" \
        "set label 1 \"limit\" at $limit,graph 0.95 offset 0.5,0 tc rgb \"#555555\""]
    set number 3
    foreach entry $points {
        lassign $entry point colour
        lappend commands "set object $number circle at $point,-1 size screen 0.006 fc rgb \"$colour\" fs solid front"
        incr number
    }
    lappend commands "plot [join $plots {, }]"
    draw $work compression [join $commands \n]
}

proc plots::main {arguments} {
    global root
    set corners ""
    set out [file join $root doc]
    set work [file join $root build plots]
    set folders {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -corners { set arguments [lassign $arguments corners] }
            -out { set arguments [lassign $arguments out]; set out [file normalize $out] }
            -work { set arguments [lassign $arguments work]; set work [file normalize $work] }
            default {
                if {[string match -* $word]} {
                    error "plots: unknown option $word (-corners, -out, -work)"
                }
                lappend folders [file normalize $word]
            }
        }
    }
    if {![llength $folders]} {
        error "plots: name the folder of a sign-off run (build/signoff/agrim) or of signoff sim --out"
    }
    foreach folder $folders {
        if {![file isdirectory [file join $folder spec]]} {
            error "plots: $folder holds no spec folder of runs"
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot not found (Debian's gnuplot-nox)"
    }
    lassign [specification] spec_corners limits
    if {$corners eq ""} {
        set corners $spec_corners
    } else {
        set corners [split $corners ,]
    }
    file mkdir $work $out
    foreach name {eye s11 gain boost compression} {
        file delete [file join $work $name.png]
    }
    puts "plots: corners [join $corners {, }] from [join $folders {, }]"

    # every plot is drawn before any is copied, so a failure leaves the old set whole
    eye $folders $work
    s11 $folders $work $corners $limits
    codes $folders $work $corners gain gain_code%d_db \
        "Low-frequency gain at 10 MHz, eq 0" "gain code" "gain (dB)" \
        [limit $limits lf_gain min] "limit at code 7"
    codes $folders $work $corners boost boost_eq%d_db \
        "Boost at 1.5 GHz over 10 MHz, gain 7" "eq code" "boost (dB)" \
        [limit $limits boost min] "limit at code 7"
    compression $folders $work $corners $limits
    foreach name {eye s11 gain boost compression} {
        file copy -force [file join $work $name.png] [file join $out $name.png]
        puts "plots: wrote [file join $out $name.png]"
    }
}

if {[catch {plots::main $argv} message]} {
    puts stderr $message
    exit 1
}
