# Results tables from a sign-off run
#
# Usage: tclsh scripts/results.tcl -rst FILE -markdown FILE -run NAME CONFIG FOLDER ...
#
# Reads the [[spec]] rows of each CONFIG (and the files it includes) and the values that a whole
# `signoff run` of it wrote to FOLDER/spec/values.csv, and writes the worst figure of every row
# at every corner: the least for a row with a lower limit, the greatest for an upper limit, and
# least to greatest for a range or a row with no limit. CONFIG and FOLDER come in pairs. The
# reStructuredText table goes to the datasheet's results and the Markdown table to the README,
# each headed by a line that names this script and RUN. A row with no value at a corner it
# should hold, a value that is not a number, or a corner that no row names fails the script. In a
# Markdown file that exists, only the table that this script wrote there before is replaced.

namespace eval results {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable end_marker "<!-- end of generated results -->"

    # row (or CONFIG:row where two configurations share a name), label, decimals, source
    variable labels {
        function_typical "eye height at typical (mV)" 1 extracted
        eye_height "eye height, PRBS7 through the cable, calibrated (mV)" 1 extracted
        eye_width "eye width (UI)" 3 extracted
        power "power (mW)" 1 extracted
        s11 "worst \\|S11\\|, 10 MHz to 1.5 GHz (dB)" 2 extracted
        s11_1ghz "worst \\|S11\\|, 10 MHz to 1 GHz (dB), stretch" 2 extracted
        lf_gain "low-frequency gain, gain 7, eq 0 (dB)" 2 extracted
        boost "boost at 1.5 GHz, eq 7 (dB)" 2 extracted
        p1db "input 1-dB compression at 750 MHz, gain 0, eq 0 (mVpp)" 1 extracted
        ir_error "replica I·R error after trim, 30 samples (%)" 2 schematic
        cal_time "reset release to cal_done (ns)" 1 schematic
        untrimmed_spread "untrimmed I·R at code 16 (%), printed" 1 schematic
        preamp_stability "preamplifier loop phase margin (deg)" 1 extracted
        reference_stability "reference loop gain, largest (dB)" 2 schematic
        bias_loop_stability "reference Vgs/R loop phase margin (deg)" 1 schematic
        reference_startup "reference settling after the 1 us and 10 us ramps (us)" 2 schematic
        reference_startup_slow "reference settling after a 1 ms ramp (us), own row" 2 schematic
        model_agreement "\\|model - transistors\\| at 1.5 GHz, worst of every swept (eq, gain) pair (dB)" 3 model
        model_compression "\\|model - transistors\\| of the 1-dB input at 752 MHz, gain 0, eq 0 (dB), own row" 3 model
        thd "THD, 100 mVpp at 100 MHz, gain 0, eq 0 (%), stretch" 2 model
        logic_bench "logic bench, failed checks" 0 logic
        logic_reset "reset test, unknown outputs" 0 logic
        flow_setup "setup slack, routed, slow and fast corners (ns)" 3 routed
        flow_hold "hold slack, routed, slow and fast corners (ns)" 3 routed
        flow_violations "detailed-route and antenna violations" 0 routed
        kickback_trip "comparator trip point with kickback (mV), own row" 2 schematic
        startup_calibration "I·R error, reset released 1 us after the ramp (%), own row" 2 schematic
        output_offset "output offset at the eye code, 30 samples (mV), own row" 1 extracted
        offset_loop_stability "offset loop phase margin, three codes (deg), own row" 1 extracted
        copy_stability "preamplifier copy loop phase margin (deg), own row" 1 extracted
        s11_mismatch "worst \\|S11\\|, 30 samples (dB), own row" 2 extracted
        lf_gain_mismatch "low-frequency gain, 30 samples (dB), own row" 2 extracted
        p1db_mismatch "1-dB compression, gain 0, eq 0, 30 samples (mVpp), own row" 1 extracted
        preamp_stability_mismatch "preamplifier loop phase margin, 30 samples (deg), own row" 1 extracted
        copy_stability_mismatch "copy loop phase margin, 30 samples (deg), own row" 1 extracted
        drift_p1db "1-dB compression, gain 0, eq 0, trim held from the other temperature end (mVpp), own row" 1 extracted
        noise_margin "half the eye height over the rms output noise, estimate from .noise, own row" 1 extracted
        splitter_gain "splitter gain at 1.5 GHz, own row (dB)" 2 drawn
        agrim_layout:s11 "worst \\|S11\\| of the preamplifier loaded by the splitter (dB)" 2 drawn
        agrim_layout:s11_1ghz "worst \\|S11\\| to 1 GHz, the same, stretch (dB)" 2 drawn
    }

    variable sources {
        extracted "extracted preamplifier and splitter, other blocks schematic"
        drawn "extracted block in its own bench"
        schematic "schematic"
        model "model, fitted to this corner's transistor runs"
        logic "RTL in Icarus"
        routed "routed netlist from the stock flow"
    }
}

# The [[spec]] rows of a configuration and of the files that it includes, in order
proc results::spec_rows {path} {
    if {![file isfile $path]} {
        error "results: configuration $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set row {}
    set in_spec 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows $included]
            continue
        }
        if {[string match {\[*} $line]} {
            if {$in_spec} { lappend rows $row }
            set in_spec [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {$in_spec && [regexp {^(name|min|max|corners|samples)\s*=\s*(.+)$} $line -> key value]} {
            dict set row $key [string map {\" "" , " " \[ "" \] ""} $value]
        }
    }
    if {$in_spec} { lappend rows $row }
    foreach row $rows {
        if {![dict exists $row name]} {
            error "results: a \[\[spec\]\] of $path has no name"
        }
    }
    return $rows
}

# values.csv as a dictionary: row -> corner -> list of values
proc results::read_values {path} {
    variable corners
    if {![file isfile $path]} {
        error "results: $path not found; run signoff run first"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "results: $path does not begin with the values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        # where may hold commas inside quotes; the row is first and value, unit, netlist last
        set fields [split $line ,]
        if {[llength $fields] < 5} {
            error "results: unreadable line '$line' in $path"
        }
        set row [lindex $fields 0]
        set value [lindex $fields end-2]
        set where [string trim [join [lrange $fields 1 end-3] ,] "\" "]
        if {![regexp {^([a-z_]+)} $where -> corner] || $corner ni $corners} {
            error "results: line '$line' of $path names no corner of $corners"
        }
        if {![string is double -strict $value]} {
            error "results: value '$value' of row $row in $path is not a number"
        }
        set found {}
        if {[dict exists $values $row $corner]} {
            set found [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $found end $value]
    }
    return $values
}

# Worst figure of one row at one corner, as text
# ngspice prints a zero product of a negative number as -0, which is written as 0.
proc results::worst {row numbers decimals} {
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    if {$low == 0} { set low 0.0 }
    if {$high == 0} { set high 0.0 }
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && !$has_max} {
        return [format %.${decimals}f $low]
    }
    if {$has_max && !$has_min} {
        return [format %.${decimals}f $high]
    }
    if {[llength $numbers] == 1} {
        return [format %.${decimals}f $low]
    }
    return "[format %.${decimals}f $low] to [format %.${decimals}f $high]"
}

proc results::limit {row} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        return "[dict get $row min] to [dict get $row max]"
    } elseif {$has_min} {
        return ">= [dict get $row min]"
    } elseif {$has_max} {
        return "<= [dict get $row max]"
    }
    return "none"
}

# Table lines of one configuration: label, limit, one cell a corner, source
proc results::table {config folder} {
    variable labels
    variable corners
    variable sources
    set values [read_values [file join $folder spec values.csv]]
    set lines {}
    foreach row [spec_rows $config] {
        set name [dict get $row name]
        set key "[file rootname [file tail $config]]:$name"
        set known {}
        foreach {entry label decimals source} $labels {
            dict set known $entry [list $label $decimals $source]
        }
        if {![dict exists $known $key]} {
            set key $name
        }
        if {![dict exists $known $key]} {
            error "results: row $name of $config has no label in this script"
        }
        lassign [dict get $known $key] label decimals source
        set held $corners
        if {[dict exists $row corners]} {
            set held [dict get $row corners]
        }
        set cells {}
        foreach corner $corners {
            if {$corner ni $held} {
                lappend cells ""
                continue
            }
            if {![dict exists $values $name $corner]} {
                error "results: row $name has no value at $corner in $folder"
            }
            lappend cells [worst $row [dict get $values $name $corner] $decimals]
        }
        lappend lines [list $label [limit $row] {*}$cells [dict get $sources $source]]
    }
    return $lines
}

proc results::markdown {lines run} {
    variable corners
    set text "<!-- generated by scripts/results.tcl from $run -->\n"
    append text "| row | limit | [join $corners { | }] | source |\n"
    append text "|[string repeat ---| [expr {[llength $corners] + 3}]]\n"
    foreach line $lines {
        append text "| [join $line { | }] |\n"
    }
    return $text
}

proc results::restructured {lines run} {
    variable corners
    set text ".. generated by scripts/results.tcl from $run\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    set header [list row limit {*}$corners source]
    foreach line [list $header {*}$lines] {
        set first 1
        foreach cell $line {
            # \| is an escaped bar in both languages; a bare |S11| would be a substitution here
            if {$cell eq ""} { set cell "\\-" }
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return $text
}

# Put TABLE in a Markdown file in place of the table that this script wrote there before, from
# its generated line to the end marker, or write a new file that holds the table alone
proc results::splice {path table} {
    variable end_marker
    set text "$table$end_marker\n"
    if {[file exists $path]} {
        set handle [open $path]
        set old [read $handle]
        close $handle
        set first [string first "<!-- generated by scripts/results.tcl" $old]
        set last [string first $end_marker $old]
        if {$first < 0 || $last < $first} {
            error "results: $path holds no generated results table to replace"
        }
        set after [expr {$last + [string length $end_marker] + 1}]
        set text "[string range $old 0 $first-1]$text[string range $old $after end]"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc results::main {arguments} {
    set rst ""
    set markdown ""
    set run ""
    set pairs {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -rst { set arguments [lassign $arguments rst] }
            -markdown { set arguments [lassign $arguments markdown] }
            -run { set arguments [lassign $arguments run] }
            default { lappend pairs $word }
        }
    }
    if {$rst eq "" || $markdown eq "" || $run eq "" || [llength $pairs] == 0 || [llength $pairs] % 2} {
        error "usage: tclsh scripts/results.tcl -rst FILE -markdown FILE -run NAME CONFIG FOLDER ..."
    }
    set lines {}
    foreach {config folder} $pairs {
        puts "results: reading $config from $folder"
        lappend lines {*}[table $config $folder]
    }
    set handle [open $rst w]
    puts -nonewline $handle [restructured $lines $run]
    close $handle
    puts "results: wrote $rst"
    splice $markdown [markdown $lines $run]
    puts "results: wrote the table in $markdown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
