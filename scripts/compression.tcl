# Compression point from a stepped-amplitude sweep
#
# one_db_point takes input and output amplitudes of the fundamental, in any order of
# input, and returns the input amplitude at which the gain has fallen 1 dB below the
# gain of the smallest input, interpolated linearly in input between the two steps
# around it. It fails when fewer than three steps are given, when a value is not a
# positive number, or when the gain never falls by 1 dB (the range was too small).

proc one_db_point {inputs outputs} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "compression: need three or more input and output amplitudes in pairs"
    }
    set points {}
    foreach input $inputs output $outputs {
        if {![string is double -strict $input] || ![string is double -strict $output]
                || $input <= 0 || $output <= 0} {
            error "compression: amplitude '$input' or '$output' is not a positive number"
        }
        lappend points [list $input $output]
    }
    set points [lsort -real -index 0 $points]

    # gain loss against the smallest step
    lassign [lindex $points 0] first_input first_output
    set reference [expr {$first_output / $first_input}]
    set previous_input $first_input
    set previous_loss 0.0
    foreach point [lrange $points 1 end] {
        lassign $point input output
        set loss [expr {-20.0 * log10(($output / $input) / $reference)}]
        if {$loss >= 1.0} {
            set share [expr {(1.0 - $previous_loss) / ($loss - $previous_loss)}]
            return [expr {$previous_input + $share * ($input - $previous_input)}]
        }
        set previous_input $input
        set previous_loss $loss
    }
    error "compression: gain fell only [format %.2f $previous_loss] dB up to an input of $previous_input"
}
