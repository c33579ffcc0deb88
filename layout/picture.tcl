# Layout pictures for the datasheet
#
# tclsh layout/picture.tcl [CELL ...]
# Renders build/layout/CELL.gds to doc/CELL.png with KLayout's Python module. With no cell named,
# every drawn block whose GDS exists is rendered; a cell named on the command line must exist.

set root [file dirname [file dirname [file normalize [info script]]]]
set layers [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set limit 200000

# Pick the cells
if {[llength $argv] > 0} {
    set cells $argv
    foreach cell $cells {
        if {![file exists [file join $root build layout $cell.gds]]} {
            puts stderr "picture: build/layout/$cell.gds is missing; run make build/layout/$cell.gds"
            exit 1
        }
    }
} else {
    set cells {}
    foreach cell {preamp splitter} {
        if {[file exists [file join $root build layout $cell.gds]]} {
            lappend cells $cell
        } else {
            puts "picture: build/layout/$cell.gds not built, $cell skipped"
        }
    }
    if {$cells eq {}} {
        puts stderr "picture: no layout is built"
        exit 1
    }
}
if {![file exists $layers]} {
    puts stderr "picture: layer properties $layers are missing"
    exit 1
}

# KLayout program: whole hierarchy, white background, fitted to the picture
set program {
import sys
import klayout.lay as lay
gds, layers, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, layers, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 600)
}

# Render each cell
foreach cell $cells {
    set gds [file join $root build layout $cell.gds]
    set png [file join $root doc $cell.png]
    puts "picture: rendering $cell to doc/$cell.png"
    file delete $png
    if {[catch {exec $python -c $program $gds $layers $png 2>@1} message]} {
        puts stderr "picture: KLayout failed on $cell: $message"
        exit 1
    }
    if {![file exists $png]} {
        puts stderr "picture: KLayout wrote no doc/$cell.png"
        exit 1
    }
    set size [file size $png]
    if {$size > $limit} {
        puts stderr "picture: doc/$cell.png is $size bytes, over $limit"
        exit 1
    }
    puts "picture: doc/$cell.png, $size bytes"
}
