# ngspice runs for the command benches
#
# run_deck writes a deck to DIRECTORY/NAME.sp, stamped under its title line with the bench script
# that wrote it, runs ngspice in batch and returns its log. It exits with 1 when ngspice fails or
# the log holds an error line. read_figure returns one value printed
# as "name = number", and exits with 1 when it is missing or not a number. TAG starts every message.

proc run_deck {directory name text tag} {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set title_end [string first \n $text]
    if {$title_end < 0} {
        set title_end [string length $text]
    }
    set stamp "* written by [file tail [file dirname $::argv0]]/[file tail $::argv0]"
    set handle [open $deck w]
    puts $handle [string range $text 0 [expr {$title_end - 1}]]
    puts $handle $stamp
    puts $handle [string range $text [expr {$title_end + 1}] end]
    close $handle
    puts "$tag: running $name"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "$tag: ngspice failed on $name: $message"
        exit 1
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|simulation interrupted|no such vector|doAnalyses: } $line]} {
            puts stderr "$tag: $name: $line"
            exit 1
        }
    }
    return $output
}

proc read_figure {output name tag} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
        puts stderr "$tag: '$name' missing from the simulation log"
        exit 1
    }
    return $value
}
