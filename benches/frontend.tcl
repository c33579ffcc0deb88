# Front end small-signal and compression benches
#
# Run by signoff once a corner and sample: tclsh benches/frontend.tcl s11|gain|boost|p1db
# A calibration transient of agrim_afe finds the held code first, then a deck of afe_core
# holds the code lines at it. Figures are printed as "name = number".

set bench [lindex $argv 0]
if {$bench ni {s11 gain boost p1db}} {
    puts stderr "frontend: unknown bench '$bench' (s11, gain, boost or p1db)"
    exit 2
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "frontend: $name is not set; run through signoff"
        exit 2
    }
}
set root [pwd]
set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Common deck text
proc preamble {title} {
    global env root
    return [join [list \
        "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/benches/fixtures/slicer_load.spice" \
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

# Run one deck and return its log
proc simulate {name text} {
    global directory
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    puts "frontend: running $name"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "frontend: ngspice failed on $name: $message"
        exit 1
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|simulation interrupted|no such vector|doAnalyses: } $line]} {
            puts stderr "frontend: $name: $line"
            exit 1
        }
    }
    return $output
}

# Read one printed value, failing when it is missing
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
        puts stderr "frontend: '$name' missing from the simulation log"
        exit 1
    }
    return $value
}

# Calibrate at this corner and sample
proc trim {} {
    global root
    set text [preamble "trim transient"]
    append text "\n" [join [list \
        ".model cal_sar_logic d_cosim(simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/cal_sar.vvp\"\] delay=200p)" \
        "vport port 0 0" \
        "rport port line 75" \
        "ccouple line in 10n" \
        "cpad in 0 150f" \
        "vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)" \
        "rclock clock_source clk_cal 100" \
        "* the asynchronous reset acts on an edge in simulation, so rst_n falls at 2 ns" \
        "vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})" \
        "rreset reset_source rst_n 100" \
        [code_pins eq 0 3] \
        [code_pins gain 7 3] \
        "xdut in outp outn vref clk_cal rst_n eq0 eq1 eq2 gain0 gain1 gain2" \
        "+ cal_done cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 vdd 0 agrim_afe" \
        "xload outp outn slicer_load" \
        ".control" \
        "tran 0.1n 300n" \
        "meas tran done_volts find v(cal_done) at=300n" \
        "let code = 0" \
        "let weight = 1" \
        "foreach bit 0 1 2 3 4" \
        "  meas tran level find v(cal_code\$bit) at=300n" \
        "  if level > [expr {$::vdd / 2}]" \
        "    let code = code + weight" \
        "  end" \
        "  let weight = weight * 2" \
        "end" \
        "echo \"cal_done_volts = \$&done_volts\"" \
        "echo \"held_code = \$&code\"" \
        ".endc" \
        ".end"] \n]
    set output [simulate trim $text]
    if {[figure $output cal_done_volts] < $::vdd / 2} {
        puts stderr "frontend: calibration did not finish within 300 ns"
        exit 1
    }
    return [expr {int([figure $output held_code])}]
}

# afe_core at a held code, driven from a 75-ohm port
proc core_deck {title code eq gain source analysis} {
    set text [preamble $title]
    append text "\n" [join [list \
        $source \
        "rport port line 75" \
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

set code [trim]
puts "held_code = $code"

source [file join $root scripts measure.tcl]

switch $bench {
    s11 {
        # reflection at the port, board capacitor included
        set text [core_deck "input match" $code 0 0 "vport port 0 dc 0 ac 1" [measure::match]]
        set output [simulate s11 $text]
        foreach name {s11_max_db s11_1g_max_db s11_1500_db} {
            puts "$name = [figure $output $name]"
        }
    }
    gain {
        # every gain code, no equalization
        foreach gain {0 1 2 3 4 5 6 7} {
            set text [core_deck "low-frequency gain" $code 0 $gain "vport port 0 dc 0 ac 1" \
                [measure::gain in outp outn]]
            set value [figure [simulate gain$gain $text] gain_db]
            puts "gain_code${gain}_db = $value"
            if {$gain == 7} {
                puts "lf_gain_db = $value"
            }
        }
    }
    boost {
        # every equalizer code at maximum gain
        foreach eq {0 1 2 3 4 5 6 7} {
            set text [core_deck "equalizer boost" $code $eq 7 "vport port 0 dc 0 ac 1" \
                [measure::boost in outp outn xcore.split_p xcore.split_n]]
            set output [simulate boost$eq $text]
            puts "boost_eq${eq}_db = [figure $output boost_db]"
            if {$eq == 7} {
                puts "boost_db = [figure $output boost_db]"
                puts "splitter_pole_ghz = [figure $output inner_pole_ghz]"
            }
        }
    }
    p1db {
        # fundamental of a 750 MHz tone, last eight cycles of 16 ns
        source [file join $root scripts compression.tcl]
        set fourier [measure::fundamental 750e6 5.3333e-9 in outp outn]
        set analysis [join [list \
            "foreach level 0.02 0.06 0.1 0.14 0.18 0.22 0.26 0.3 0.36 0.44 0.52" \
            "  alterparam amplitude = \$level" \
            "  reset" \
            "  tran 5p 16n 0 5p" \
            "  linearize v(in) v(outp) v(outn)" \
            $fourier \
            "  echo \"step = \$&amplitude_in \$&amplitude_out\"" \
            "  setplot tran1" \
            "end"] \n]
        set source "vport port 0 sin(0 {amplitude} 750meg)\n.param amplitude=0.02"
        set output [simulate p1db_sweep [core_deck "compression sweep" $code 0 0 $source $analysis]]
        set inputs {}
        set outputs {}
        foreach {- input output} [regexp -all -inline -line {^step = (\S+) (\S+)\s*$} $output] {
            lappend inputs $input
            lappend outputs $output
        }
        if {[llength $inputs] != 11} {
            puts stderr "frontend: compression sweep gave [llength $inputs] of 11 steps"
            exit 1
        }
        if {[catch {one_db_point $inputs $outputs} peak]} {
            puts stderr "frontend: $peak"
            exit 1
        }
        puts "p1db_mvpp = [format %.1f [expr {2000.0 * $peak}]]"

        # stage swings and margins at the 1-dB input
        set ratio [expr {0.02 / [lindex [lsort -real $inputs] 0]}]
        set emf [expr {$peak * $ratio}]
        set analysis [join [list \
            "tran 5p 16n 0 5p" \
            "let preamp_diff = v(xcore.out) - v(xcore.ref)" \
            "let splitter_diff = v(xcore.split_p) - v(xcore.split_n)" \
            "let ctle_diff = v(xcore.ctle_p) - v(xcore.ctle_n)" \
            "let vga_diff = v(outp) - v(outn)" \
            "meas tran preamp_pp pp preamp_diff from=5.3333n to=16n" \
            "meas tran splitter_pp pp splitter_diff from=5.3333n to=16n" \
            "meas tran ctle_pp pp ctle_diff from=5.3333n to=16n" \
            "meas tran vga_pp pp vga_diff from=5.3333n to=16n" \
            "meas tran out_high max v(xcore.out) from=5.3333n to=16n" \
            "meas tran tail_low min v(xcore.xsplitter.tail) from=5.3333n to=16n" \
            "let preamp_ratio = preamp_pp/0.4" \
            "let splitter_ratio = splitter_pp/0.8" \
            "let ctle_ratio = ctle_pp/0.8" \
            "let vga_ratio = vga_pp/0.8" \
            "let pfet_vsd = $::vdd - out_high" \
            "echo \"preamp_swing_ratio = \$&preamp_ratio\"" \
            "echo \"splitter_swing_ratio = \$&splitter_ratio\"" \
            "echo \"ctle_swing_ratio = \$&ctle_ratio\"" \
            "echo \"vga_swing_ratio = \$&vga_ratio\"" \
            "echo \"pfet_vsd_min = \$&pfet_vsd\"" \
            "echo \"splitter_tail_min = \$&tail_low\""] \n]
        set output [simulate p1db_margins [core_deck "margins at the 1-dB input" $code 0 0 \
            "vport port 0 sin(0 $emf 750meg)" $analysis]]
        foreach name {preamp_swing_ratio splitter_swing_ratio ctle_swing_ratio vga_swing_ratio pfet_vsd_min splitter_tail_min} {
            puts "$name = [figure $output $name]"
        }
    }
}
