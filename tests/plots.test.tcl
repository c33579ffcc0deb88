# Datasheet plot tests
#
# A made-up sign-off folder at tt: a PRBS7 trace of +-100 mV with 30 ps edges whose bits start
# 100 ps late, an |S11| curve, gain and boost codes and four compression steps of known gain loss.
# The plots must come out with the known values in their data; a missing run, a missing corner, a
# garbled or foreign file, and a bench in two folders must fail.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts plots.tcl]
set tclsh [info nameofexecutable]
source [file join $root scripts eye.tcl]

set test_name plots
source [file join $here check.tcl]
set temporary [temporary_folder]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_rows {path} {
    if {![file isfile $path]} {
        return {}
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 2} {
            lappend rows $line
        }
    }
    close $handle
    return $rows
}

# Run the script; returns its status and its last line
proc plots {args} {
    global tclsh script
    set status [catch {exec $tclsh $script {*}$args 2>@1} output]
    set lines [split [string trim [string map {"child process exited abnormally" ""} $output]] \n]
    return [list $status [lindex $lines end]]
}

# No plot at all in a folder
proc none_in {folder} {
    return [expr {![llength [glob -nocomplain -directory $folder *.png]]}]
}

# Made-up runs at tt
set interval [expr {1.0 / 3e9}]
set start 20e-9
set bits 30
set first 60
proc make_runs {folder} {
    global interval start bits first
    set spec [file join $folder spec]

    # eye: bit n of PRBS7 from t = 100 ps, linear 30 ps edges
    set run [file join $spec eye tt]
    set pattern [prbs7 [expr {$first + $bits + 40}]]
    set lines {}
    for {set step 0} {$step <= 7200} {incr step} {
        set time [expr {$step * 5e-12}]
        set shifted [expr {$time - 100e-12}]
        set bit [expr {max(0, int(floor($shifted / $interval)))}]
        set level [expr {[lindex $pattern $bit] ? 0.1 : -0.1}]
        set into [expr {$shifted - $bit * $interval}]
        if {$bit > 0 && $into < 30e-12} {
            set before [expr {[lindex $pattern [expr {$bit - 1}]] ? 0.1 : -0.1}]
            set level [expr {$before + ($level - $before) * $into / 30e-12}]
        }
        lappend lines [format "%.6e %.6e" $time $level]
    }
    write_file [file join $run eye.txt] "[join $lines \n]\n"
    set result [eye::measure [file join $run eye.txt] $interval $start $bits $first]
    set post ""
    dict for {name value} $result {
        append post [format "%s = %.3f\n" $name $value]
    }
    write_file [file join $run post.log] $post
    write_file [file join $run post.log.cmd] "cd /x && tclsh scripts/eye.tcl -file eye.txt -rate 3e9 -start $start -bits $bits -first $first\n"
    write_file [file join $run run.sp] "* eye\n.param eq_code=6 gain_code=4\n"

    # s11: 10 MHz to 1.5 GHz, worst -20 dB at the top
    set lines {}
    for {set point 1} {$point <= 150} {incr point} {
        lappend lines [format "%.6e %.6e" [expr {$point * 1e7}] [expr {-40.0 + 20.0 * $point / 150}]]
    }
    write_file [file join $spec s11 tt s11.txt] "[join $lines \n]\n"
    write_file [file join $spec s11 tt command.log] "held_code = 17\ns11_max_db = -20.0\n"

    # gain and boost codes
    set text ""
    for {set code 0} {$code <= 7} {incr code} {
        append text "gain_code${code}_db = [expr {10 + $code}]\n"
    }
    write_file [file join $spec gain tt command.log] $text
    set text ""
    for {set code 0} {$code <= 7} {incr code} {
        append text "boost_eq${code}_db = [expr {$code - 2}]\n"
    }
    write_file [file join $spec boost tt command.log] $text

    # compression: gain 3, then 0.5 dB and 1.5 dB down; given largest first
    set down_half [expr {3.0 * pow(10, -0.5 / 20)}]
    set down_more [expr {3.0 * pow(10, -1.5 / 20)}]
    write_file [file join $spec p1db tt p1db.log] [join [list \
        "step = 0.12 [expr {0.12 * $down_more}]" \
        "step = 0.01 0.03" \
        "step = 0.05 [expr {0.05 * $down_half}]" \
        "step = 0.08 [expr {0.08 * $down_half}]" ""] \n]
    write_file [file join $spec p1db tt command.log] "compression_steps = 4\np1db_mvpp = 190.0\n"
}

set good [file join $temporary good]
make_runs $good
set out [file join $temporary out]
set work [file join $temporary work]

# whole set at tt
lassign [plots -corners tt -out $out -work $work $good] status output
check "plots from a complete folder" {$status == 0} $output
foreach name {eye s11 gain boost compression} {
    set png [file join $out $name.png]
    check "$name.png written" {[file isfile $png] && [file size $png] > 1000} ""
}

# eye folded on the best phase: the bits' flat tops at the centre, edges one half UI away
set rows [read_rows [file join $work eye.dat]]
set centre {}
set edges {}
foreach row $rows {
    lassign $row time value
    if {abs($time) < 20} {
        lappend centre [expr {abs($value)}]
    }
    if {abs(abs($time) - 1e12 * $interval / 2) < 10} {
        lappend edges [expr {abs($value)}]
    }
}
set least_centre [expr {[llength $centre] ? [tcl::mathfunc::min {*}$centre] : "none"}]
set least_edge [expr {[llength $edges] ? [tcl::mathfunc::min {*}$edges] : "none"}]
check "eye open at the centre" {[llength $centre] && abs($least_centre - 100) < 0.5} "least $least_centre mV"
check "eye crossing half a UI away" {[llength $edges] && $least_edge < 60} "least [format %.1f $least_edge] mV"
check "eye spans two UI" {[llength $rows] && abs([lindex $rows 0 0] + 1e12 * $interval) < 0.01} "[lindex $rows 0 0] ps"

# s11 in GHz and dB
set rows [read_rows [file join $work s11_tt.dat]]
check "s11 from 10 MHz, in GHz" {[llength $rows] && abs([lindex $rows 0 0] - 0.01) < 1e-9} "[lindex $rows 0 0]"
check "s11 at 1.5 GHz" {[llength $rows] && abs([lindex $rows end 0] - 1.5) < 1e-9 && abs([lindex $rows end 1] + 20.0) < 1e-9} "[lindex $rows end]"

# compression sorted by input, in mVpp, against the smallest step
set rows [read_rows [file join $work compression_tt.dat]]
set inputs [lmap row $rows {lindex $row 0}]
check "compression sorted, in mVpp" {[llength $inputs] == 4 && $inputs eq [lsort -real $inputs]
    && abs([lindex $inputs 0] - 20.0) < 1e-9} $inputs
check "compression 0.5 dB down" {[llength $rows] == 4 && abs([lindex $rows 1 1] + 0.5) < 1e-6} "[lindex $rows 1 1] dB"
check "compression 1.5 dB down, not up" {[llength $rows] == 4 && abs([lindex $rows end 1] + 1.5) < 1e-6} "[lindex $rows end 1] dB"

# a corner with no run fails
lassign [plots -corners tt,ss_hot -out [file join $temporary out_corner] -work $work $good] status output
check "missing corner fails" {$status != 0 && [string match "*ss_hot*" $output]} $output

# broken copies of the good folder
proc broken {name change} {
    global temporary good
    set folder [file join $temporary $name]
    file delete -force $folder
    file copy $good $folder
    uplevel 1 [list set folder $folder]
    uplevel 1 $change
    return $folder
}

set folder [broken no_post {file delete [file join $folder spec eye tt post.log]}]
lassign [plots -corners tt -out [file join $temporary out_post] -work $work $folder] status output
check "missing eye post log fails" {$status != 0 && [string match "*post.log*" $output]} $output
check "no plot written without the eye's post" {[none_in [file join $temporary out_post]]} ""

set folder [broken garbled {write_file [file join $folder spec s11 tt s11.txt] "1e7 -30\n2e7 minus\n"}]
lassign [plots -corners tt -out [file join $temporary out_garbled] -work $work $folder] status output
check "garbled s11 curve fails" {$status != 0 && [string match "*unreadable*" $output]} $output
check "no plot written from a garbled curve" {[none_in [file join $temporary out_garbled]]} ""

set folder [broken not_a_number {write_file [file join $folder spec s11 tt s11.txt] "1e7 -30\n2e7 nan\n"}]
lassign [plots -corners tt -out [file join $temporary out_nan] -work $work $folder] status output
check "s11 curve with nan fails" {$status != 0 && [string match "*unreadable*" $output]} $output

set folder [broken foreign {write_file [file join $folder spec s11 tt command.log] "s11_max_db = -25.0\n"}]
lassign [plots -corners tt -out [file join $temporary out_foreign] -work $work $folder] status output
check "s11 curve of another run fails" {$status != 0 && [string match "*printed*" $output]} $output

set folder [broken no_gain {file delete [file join $folder spec gain tt command.log]}]
lassign [plots -corners tt -out [file join $temporary out_gain] -work $work $folder] status output
check "missing gain log fails" {$status != 0 && [string match "*command.log*" $output]} $output

set folder [broken short_gain {write_file [file join $folder spec gain tt command.log] "gain_code0_db = 5\n"}]
lassign [plots -corners tt -out [file join $temporary out_short] -work $work $folder] status output
check "gain codes missing fails" {$status != 0 && [string match "*gain_code1_db*" $output]} $output

set folder [broken steps {write_file [file join $folder spec p1db tt command.log] "compression_steps = 5\np1db_mvpp = 190.0\n"}]
lassign [plots -corners tt -out [file join $temporary out_steps] -work $work $folder] status output
check "compression steps unlike the run's count fail" {$status != 0 && [string match "*steps*" $output]} $output
check "no plot written when the last one fails" {[none_in [file join $temporary out_steps]]} ""

# a bench in two folders fails
set second [file join $temporary second]
file mkdir [file join $second spec]
file copy [file join $good spec gain] [file join $second spec gain]
lassign [plots -corners tt -out [file join $temporary out_two] -work $work $good $second] status output
check "bench in two folders fails" {$status != 0 && [string match "*both*" $output]} $output

# a folder with no runs fails
lassign [plots -corners tt -out [file join $temporary out_empty] -work $work $temporary/nowhere] status output
check "folder without runs fails" {$status != 0} $output

file delete -force $temporary
finish
