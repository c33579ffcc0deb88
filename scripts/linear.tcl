# Small dense linear systems
#
# linear::solve solves matrix * x = vector by Gauss-Jordan elimination with partial pivoting and
# returns x. The matrix is a list of rows. It raises an error on a singular matrix.

namespace eval linear {}

proc linear::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set diagonal [lindex $matrix $column $column]
        if {abs($diagonal) < 1e-300} {
            error "singular matrix"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            if {$factor == 0.0} continue
            set reduced {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] {
                lappend reduced [expr {$a - $factor * $b}]
            }
            lset matrix $row $reduced
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $solution
}
