# Preamplifier input match bench
#
# Run by signoff once a corner: tclsh benches/preamp_s11.tcl
# The preamplifier drives its splitter (schematic), which drives the equalizer at eq 0. vbu comes from
# bias_ref and vbn from the DAC, as benches/block_bias.spice holds them.

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "preamp_s11: $name is not set; run through signoff"
        exit 2
    }
}
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root benches deck.tcl]

# Write and run the deck
set text [join [list \
    "* preamplifier input match" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include $root/cells/splitter.spice" \
    ".include $root/cells/coil.spice" \
    ".include $root/cells/ctle.spice" \
    ".include $root/cells/bias_ref.spice" \
    ".include $root/cells/idac.spice" \
    "vsupply vdd 0 {vdd}" \
    "" \
    ".include $root/benches/block_bias.spice" \
    "" \
    "* 75-ohm port, board capacitor and pad" \
    "vport port 0 dc 0 ac 1" \
    "rport port line 75" \
    "ccouple line in 10n" \
    "cpad in 0 150f" \
    "" \
    "xdut in out ref vbu vdd 0 preamp" \
    "xsplitter out ref split_p split_n vbn vdd 0 splitter" \
    "xctle split_p split_n ctle_p ctle_n eq0 eq1 eq2 vbn vdd 0 ctle" \
    "veq0 eq0 0 0" \
    "veq1 eq1 0 0" \
    "veq2 eq2 0 0" \
    "" \
    "* estimated wire between blocks, 0.15 fF/um" \
    "cw_out out 0 8f" \
    "cw_ref ref 0 8f" \
    "cw_split_p split_p 0 8f" \
    "cw_split_n split_n 0 8f" \
    "cw_ctle_p ctle_p 0 8f" \
    "cw_ctle_n ctle_n 0 8f" \
    "cw_vbu vbu 0 45f" \
    "cw_vbn vbn 0 45f" \
    "" \
    ".control" \
    "op" \
    "let copy_offset_mv = 1000*(v(out) - v(ref))" \
    "let input_v = v(in)" \
    "echo \"copy_offset_mv = \$&copy_offset_mv\"" \
    "echo \"input_v = \$&input_v\"" \
    [measure::match] \
    ".endc" \
    ".end"] \n]
set output [run_deck $env(SIGNOFF_DIR) s11 $text preamp_s11]

# Report the figures, failing on a missing one
foreach name {s11_max_db s11_1g_max_db s11_1500_db copy_offset_mv input_v} {
    puts "$name = [read_figure $output $name preamp_s11]"
}
