# Eye at the worst output offsets
#
# Usage: tclsh benches/eye_samples.tcl CORNER [CORNER ...]    (make eye-samples)
# For each corner: the offset bench over its 30 samples, the eye bench at the corner, then the eye
# deck that signoff wrote rerun, with its .spiceinit, with the mismatch of the three samples of
# largest output offset.
# Both decks place the analog core first and the slicer load next, so sample N draws the same
# mismatch in both. The preamplifier's offset is printed from both as a check of that.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts samples.tcl]

if {![llength $argv]} {
    puts stderr "eye_samples: name one or more corners"
    exit 2
}

# Run a command, echoing its output, and fail with it
proc run {args} {
    puts "eye_samples: [join $args]"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} {
        puts stderr "eye_samples: failed: $message"
        exit 1
    }
}

# Read "name = number" figures from a log
proc figures {path names} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "eye_samples: '$name' missing from $path"
            exit 1
        }
        dict set result $name $value
    }
    return $result
}

set base [file join $root build eye_samples]
set corners $argv

# offsets of every sample, and the three worst at each corner
foreach corner $corners {
    set offsets [file join $base offset_$corner]
    run signoff sim signoff/agrim.toml offset --corner $corner -j 4 --out $offsets
    set pairs($corner) [read_row [file join $offsets spec values.csv] output_offset $corner]
    set worst($corner) [worst_samples $pairs($corner) 3]
    puts "eye_samples: $corner worst offsets at samples $worst($corner)"
}

# eye at each corner, which also writes the deck
set nominal [file join $base eye]
run signoff sim signoff/agrim.toml eye --corner [join $corners ,] -j [llength $corners] --out $nominal

# the same deck with each sample's mismatch, all at once
set jobs {}
foreach corner $corners {
    set folder [file join $nominal spec eye $corner]
    foreach sample $worst($corner) {
        set copy [file join $base eye_${corner}_sample_$sample]
        file delete -force $copy
        file copy $folder $copy
        set handle [open [file join $copy run.sp] r]
        set deck [read $handle]
        close $handle
        set deck [string map {"MC_MM_SWITCH=0" "MC_MM_SWITCH=1"} $deck]
        if {![regsub -line {^\.option seed=\d+\s*$} $deck ".option seed=$sample" deck]} {
            puts stderr "eye_samples: no seed line in the eye deck of $corner"
            exit 1
        }
        regsub {\n} $deck "\n* written by benches/eye_samples.tcl from the eye deck of $corner, sample $sample\n" deck
        set handle [open [file join $copy run.sp] w]
        puts -nonewline $handle $deck
        close $handle
        puts "eye_samples: starting $corner sample $sample"
        set command "cd $copy && SPICE_USERINIT_DIR=[file join $nominal spice] ngspice -b run.sp > run.log 2>&1"
        lappend jobs [list $corner $sample $copy [open "|sh -c [list $command] 2>@1" r]]
    }
}
set table {}
foreach corner $corners {
    # signoff runs the eye script after the deck and keeps its output in post.log
    set result [figures [file join $nominal spec eye $corner post.log] {height_mv width_ui}]
    lappend table [list $corner nominal - [dict get $result height_mv] [dict get $result width_ui]]
}
foreach job $jobs {
    lassign $job corner sample copy channel
    read $channel
    if {[catch {close $channel} message]} {
        puts stderr "eye_samples: ngspice failed on $corner sample $sample: $message"
        exit 1
    }
    run sh -c "tclsh scripts/eye.tcl -file $copy/eye.txt -rate 3e9 -start 200e-9 -bits 254 -first 600 >> $copy/run.log"
    set result [figures [file join $copy run.log] {height_mv width_ui preamp_offset_mv}]
    set offset [lindex [lsearch -inline -index 0 $pairs($corner) $sample] 1]
    lappend table [list $corner $sample $offset [dict get $result height_mv] [dict get $result width_ui]]
}

# results
puts [format "%-10s %-8s %12s %12s %10s" corner sample offset_mv height_mv width_ui]
foreach line $table {
    puts [format "%-10s %-8s %12s %12s %10s" {*}$line]
}
