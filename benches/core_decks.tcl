# Decks of the front end core for the command benches
#
# Sourced from the project's root by a bench that has set tag (the name that starts its messages)
# and is run by signoff: it sets root, directory (the run folder) and vdd, and exits with 2 when
# a name that signoff sets, or one in the bench's list extra_environment, is missing. trim runs a
# calibration transient of the bias and trim blocks with the search logic and returns the held
# code; core_deck writes a deck of afe_core held at that code, driven from a 75-ohm port.
#
# Expanding the kit's devices costs far more than the analyses (about 30 s for the core with its
# drawn blocks under mismatch), so each deck runs all its analyses, changing sources with alter,
# and never reparses with alterparam and reset.

# environment that signoff sets
foreach name [concat {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} \
                  [expr {[info exists extra_environment] ? $extra_environment : {}}]] {
    if {![info exists env($name)]} {
        puts stderr "$tag: $name is not set; run through signoff"
        exit 2
    }
}
set root [pwd]
set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

source [file join $root benches deck.tcl]

# Common deck text
proc preamble {title} {
    global env root
    return [join [list \
        "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/cells/afe_core.spice" \
        ".include $root/benches/slicer_load.spice" \
        "vsupply vdd 0 {vdd}" \
        "vref_source vref_bench 0 0.9" \
        "rref vref_bench vref 1k"] \n]
}

# Digital pin held through 1 kohm
proc pin {name level} {
    global vdd
    set volts [expr {$level ? $vdd : 0}]
    return "v${name}_source ${name}_source 0 $volts\nr${name} ${name}_source $name 1k"
}

proc code_pins {prefix value bits} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines [pin $prefix$bit [expr {($value >> $bit) & 1}]]
    }
    return [join $lines \n]
}

# Control lines that move a code's pins
proc code_alters {prefix value bits} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set volts [expr {(($value >> $bit) & 1) ? $vdd : 0}]
        lappend lines "alter v${prefix}${bit}_source dc = $volts"
    }
    return [join $lines \n]
}

# Every value printed under a name, in order
proc figures {output name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output] {
        if {![string is double -strict $value]} {
            puts stderr "$::tag: '$name = $value' is not a number"
            exit 1
        }
        lappend values $value
    }
    return $values
}

# Run one deck and return its log
proc simulate {name text} {
    global directory
    return [run_deck $directory $name $text $::tag]
}

# Read one printed value, failing when it is missing
proc figure {output name} {
    return [read_figure $output $name $::tag]
}

# Calibrate at this corner and sample
# The deck holds the core's bias and trim blocks alone, in the core's order and ahead of any other
# kit device, so they draw the mismatch that they have in the decks of the whole core.
proc trim {} {
    global root
    set text [preamble "calibration transient"]
    append text "\n" [join [list \
        ".model cal_sar_logic d_cosim(simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/cal_sar.vvp\"\] delay=200p)" \
        "xbias vbp vbu vdd 0 bias_ref" \
        "xdac code0 code1 code2 code3 code4 half vbp vbn replica vdd 0 idac" \
        "xcomparator replica vref cmp_clk cmp_out vdd 0 comparator" \
        "xvref_decap1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "xvref_decap2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "cw_vbn vbn 0 45f" \
        "cw_vbu vbu 0 45f" \
        "cw_vbp vbp 0 20f" \
        "cw_code0 code0 0 45f" \
        "cw_code1 code1 0 45f" \
        "cw_code2 code2 0 45f" \
        "cw_code3 code3 0 45f" \
        "cw_code4 code4 0 45f" \
        "cw_half half 0 45f" \
        "cw_cmp_clk cmp_clk 0 20f" \
        "cw_cmp_out cmp_out 0 20f" \
        "vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)" \
        "rclock clock_source clk_cal 100" \
        "* the asynchronous reset acts on an edge in simulation, so rst_n falls at 2 ns" \
        "vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})" \
        "rreset reset_source rst_n 100" \
        "xlogic clk_cal rst_n cmp_out code0 code1 code2 code3 code4 half cal_done cmp_clk cal_logic" \
        ".save v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(replica)" \
        ".control" \
        "option trtol=1" \
        "tran 100p 200n 0 500p" \
        "meas tran untrimmed_v avg v(replica) from=15n to=19n" \
        "meas tran done_volts find v(cal_done) at=199n" \
        "let code = 0" \
        "let weight = 1" \
        "foreach bit 0 1 2 3 4" \
        "  meas tran level find v(code\$bit) at=199n" \
        "  if level > [expr {$::vdd / 2}]" \
        "    let code = code + weight" \
        "  end" \
        "  let weight = weight * 2" \
        "end" \
        "echo \"untrimmed_replica_v = \$&untrimmed_v\"" \
        "echo \"cal_done_volts = \$&done_volts\"" \
        "echo \"held_code = \$&code\"" \
        ".endc" \
        ".end"] \n]
    set output [simulate trim $text]
    if {[figure $output cal_done_volts] < $::vdd / 2} {
        puts stderr "$::tag: calibration did not finish within 200 ns"
        exit 1
    }
    puts "untrimmed_replica_v = [figure $output untrimmed_replica_v]"
    return [expr {int([figure $output held_code])}]
}

# Held load drop of each calibrated stage, both loads together, against 0.40 V
proc stage_drops {} {
    return [join [list \
        "op" \
        "let replica_v = v(xcore.replica)" \
        "let splitter_ir_v = 2*$::vdd - v(xcore.split_p) - v(xcore.split_n)" \
        "let ctle_ir_v = 2*$::vdd - v(xcore.ctle_p) - v(xcore.ctle_n)" \
        "let vga_ir_v = 2*$::vdd - v(outp) - v(outn)" \
        "echo \"replica_v = \$&replica_v\"" \
        "echo \"splitter_ir_v = \$&splitter_ir_v\"" \
        "echo \"ctle_ir_v = \$&ctle_ir_v\"" \
        "echo \"vga_ir_v = \$&vga_ir_v\""] \n]
}

# afe_core at a held code, driven from a 75-ohm port, or from the source's own drive onto line
proc core_deck {title code eq gain source analysis {drive "rport port line 75"}} {
    set text [preamble $title]
    # a later .temp card overrides the corner's
    if {[info exists ::deck_temperature]} {
        append text "\n.temp $::deck_temperature"
    }
    append text "\n" [join [list \
        $source \
        $drive \
        "ccouple line in 10n" \
        "cpad in 0 150f" \
        [code_pins eq $eq 3] \
        [code_pins gain $gain 3] \
        [code_pins code $code 5] \
        [pin half 1] \
        [pin cmp_clk 0] \
        "xcore in outp outn vref eq0 eq1 eq2 gain0 gain1 gain2" \
        "+ code0 code1 code2 code3 code4 half cmp_clk cmp_out vdd 0 afe_core" \
        "xload outp outn slicer_load" \
        ".control" \
        $analysis \
        ".endc" \
        ".end"] \n]
    return $text
}

