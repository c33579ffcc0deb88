# Flat device extraction
#
# Run by Magic from build/stress with the cell name in the environment (see the Makefile): reads
# build/layout/CELL.gds, flattens it and writes CELL.ext, whose device lines give each finger's
# position and terminal nets for scripts/stress.tcl. Capacitance is left out: the netlist that is
# simulated comes from signoff extract.

set cell $env(CELL)
puts "flat_extract: reading $cell"
drc off
gds read ../layout/$cell.gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "flat_extract: no cell $cell in the GDS"
    quit -noprompt
}
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat

# devices and connectivity only
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjustment
extract all
file rename -force ${cell}_flat.ext $cell.ext
puts "flat_extract: wrote $cell.ext"
quit -noprompt
