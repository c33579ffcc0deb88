# Model sweeps beside CI
#
# Usage: tclsh scripts/model_sweeps.tcl (compression | eye) PARAMETERS FOLDER
#
# PARAMETERS is the model.par of a model bench run. compression runs the model at the eye code
# and at gain 0, eq 0 (the setting of the compression and THD rows) over input amplitude: gain at
# 752 MHz (the bench's compression tone) and THD at 100 MHz.
# eye runs 3 Gb/s PRBS7 launched at 100 mVpp through the cable at every eq code (gain 4), for
# cable losses of 0 to 18 dB at 1.5 GHz. The cable's bridged-T sections, fitted by cable/cable.tcl
# for each length, run in the model's time domain as a stage of their own. Each writes a
# Markdown table into FOLDER and prints it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts eye.tcl]
source [file join $root scripts model_fit.tcl]

set eye_eq 6
set eye_gain 4

# Run the model once and return its log
proc run_model {folder name arguments} {
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n [file join $folder model.vvp] {*}$arguments > $log 2>@1} message]} {
        error "model_sweeps: Icarus failed on $name: $message"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(FATAL|ERROR).*$} $output line]} {
        error "model_sweeps: $name: $line"
    }
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
        error "model_sweeps: '$name' missing from the model's log"
    }
    return $value
}

proc write_table {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    puts "model_sweeps: table in $path"
}

# Gain and THD over amplitude at one setting, as table rows and the 1-dB input
proc compression_rows {parameters folder eq gain} {
    set tone [format %.10g [expr {1.5e9 * pow(10.0, -6.0 / 20.0)}]]
    set rows {}
    set reference {}
    set one_db {}
    set previous {}
    foreach vpp {10 25 50 75 100 125 150 175 200 250 300 350 400} {
        set amplitude [expr {$vpp / 2000.0}]
        puts "model_sweeps: eq $eq, gain $gain, $vpp mVpp"
        set output [run_model $folder compression_${eq}_${gain}_$vpp [list +parameters=$parameters +eq=$eq +gain=$gain \
            +drive=pin +tone_hz=$tone +tone_amplitude=$amplitude +settle=10e-9 +cycles=20 +harmonics=1]]
        set gain_db [expr {20.0 * log10([figure $output harmonic1_amplitude] / [figure $output source_amplitude])}]
        if {$reference eq ""} {
            set reference $gain_db
        }
        set change [expr {$gain_db - $reference}]
        if {$one_db eq "" && $previous ne "" && $change <= -1.0} {
            lassign $previous previous_vpp previous_change
            set one_db [expr {$previous_vpp + ($vpp - $previous_vpp) * (-1.0 - $previous_change) / ($change - $previous_change)}]
        }
        set previous [list $vpp $change]

        # 160 ns lets the high-pass of the model's second-order terms settle
        set output [run_model $folder thd_${eq}_${gain}_$vpp [list +parameters=$parameters +eq=$eq +gain=$gain \
            +drive=pin +tone_hz=100e6 +tone_amplitude=$amplitude +settle=160e-9 +cycles=4 +harmonics=9]]
        set power 0.0
        for {set k 2} {$k <= 9} {incr k} {
            set power [expr {$power + [figure $output harmonic${k}_amplitude] ** 2}]
        }
        set thd [expr {100.0 * sqrt($power) / [figure $output harmonic1_amplitude]}]
        lappend rows [format "| %d | %.2f | %+.2f | %.2f |" $vpp $gain_db $change $thd]
    }
    return [list $rows $one_db]
}

# Gain and THD over amplitude at the eye code and at gain 0, eq 0
proc compression {parameters folder} {
    global eye_eq eye_gain
    set lines {}
    foreach {eq gain name} [list $eye_eq $eye_gain "the eye code" 0 0 "gain 0, eq 0"] {
        lassign [compression_rows $parameters $folder $eq $gain] rows one_db
        lappend lines "At $name (eq $eq, gain $gain):" "" \
            "| input (mVpp) | gain at 751.8 MHz (dB) | change from 10 mVpp (dB) | THD at 100 MHz (%) |" \
            "| ---: | ---: | ---: | ---: |" {*}$rows "" \
            [expr {$one_db eq "" ? "The gain did not fall by 1 dB up to 400 mVpp." \
                       : [format "1-dB input at %s: %.1f mVpp." $name $one_db]}] ""
    }
    write_table [file join $folder compression.md] [lrange $lines 0 end-1]
}

# Cable stage lines for a loss at 1.5 GHz, from the same fit as cable/cable.tcl
proc cable_lines {loss} {
    global root
    set parameters [cable::read_parameters [file join $root cable belden1694a.par]]
    set unit [cable::target_loss [dict replace $parameters length 1.0] 1.5e9]
    dict set parameters length [expr {$loss / $unit}]
    lassign [model_fit::cable_lines $parameters] lines fitted
    return [list $lines [dict get $parameters length] $fitted]
}

# Eye over eq code and cable loss
proc eye {parameters folder} {
    global eye_gain
    set rate 3e9
    set first 254
    set bits 254
    set data [file join $folder prbs7.txt]
    set handle [open $data w]
    puts $handle [join [prbs7 [expr {$first + $bits + 4}]] \n]
    close $handle
    set handle [open $parameters]
    set base [read $handle]
    close $handle

    set losses {0 3 6 9 12 15 18}
    set header "| eq code |"
    set rule "| ---: |"
    set cells [dict create]
    set best [dict create]
    foreach loss $losses {
        if {$loss == 0} {
            set cable {}
            set length 0.0
            set fitted 0.0
        } else {
            lassign [cable_lines $loss] cable length fitted
        }
        append header [format " %d dB (%.1f m) |" $loss $length]
        append rule " ---: |"
        set path [file join $folder model_cable_$loss.par]
        set handle [open $path w]
        puts $handle $base
        puts $handle [join $cable \n]
        close $handle
        foreach eq {0 1 2 3 4 5 6 7} {
            puts [format "model_sweeps: cable %d dB (network %.2f dB), eq %d" $loss $fitted $eq]
            set trace [file join $folder eye_${loss}_$eq.txt]
            run_model $folder eye_${loss}_$eq [list +parameters=$path +eq=$eq +gain=$eye_gain +drive=port \
                +data=$data +rate=$rate +amplitude=0.2 +edge=100e-12 +trace_start=[expr {($first - 1) / $rate}] +trace=$trace]
            set result [eye::measure $trace [expr {1.0 / $rate}] [expr {$first / $rate}] $bits $first]
            set height [dict get $result height_mv]
            set width [dict get $result width_ui]
            dict set cells $eq $loss [format "%.0f / %.2f" $height $width]
            if {![dict exists $best $loss] || $height > [lindex [dict get $best $loss] 1]} {
                dict set best $loss [list $eq $height $width]
            }
            file delete $trace
        }
    }
    set lines [list $header $rule]
    foreach eq {0 1 2 3 4 5 6 7} {
        set row "| $eq |"
        foreach loss $losses {
            append row " [dict get $cells $eq $loss] |"
        }
        lappend lines $row
    }
    set row "| best |"
    foreach loss $losses {
        lassign [dict get $best $loss] eq height width
        append row [format " eq %d |" $eq]
    }
    lappend lines $row "" "Each cell is eye height (mV, differential) / eye width (UI) at gain 4, PRBS7 launched at 100 mVpp."
    write_table [file join $folder eye.md] $lines
}

if {[llength $argv] != 3 || [lindex $argv 0] ni {compression eye}} {
    puts stderr "usage: tclsh scripts/model_sweeps.tcl (compression | eye) PARAMETERS FOLDER"
    exit 2
}
lassign $argv mode parameters folder
if {![file isfile $parameters]} {
    puts stderr "model_sweeps: parameter file '$parameters' not found; run the model bench at tt first"
    exit 1
}
file mkdir $folder
if {[catch {exec iverilog -g2012 -o [file join $folder model.vvp] \
                [file join $root model agrim_afe_model.sv] [file join $root model agrim_afe_model_tb.sv]} message]} {
    puts stderr "model_sweeps: Icarus could not compile the model: $message"
    exit 1
}
if {[catch {$mode $parameters $folder} message]} {
    puts stderr $message
    exit 1
}
