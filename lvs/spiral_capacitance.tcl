# Magic's capacitance of one spiral cell as a flat SPICE netlist (doc/extraction.md). Magic
# writes its .ext file into the folder that it is started in.

proc fail {message} {
    puts stderr "spiral_capacitance: error: $message"
    exit 1
}

foreach name {SPIRAL_GDS SPIRAL_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set layout $::env(SPIRAL_GDS)
set netlist $::env(SPIRAL_NETLIST)
set cell [file rootname [file tail $layout]]
file delete -force $netlist
if {![file readable $layout]} {
    fail "cannot read $layout"
}

if {[catch {
    # gds read reports a missing or broken file without raising an error, so the cell is
    # looked up before it is loaded
    gds read $layout
    if {[cellname list exists $cell] eq "0"} {
        error "$layout holds no cell $cell"
    }
    load $cell

    # capacitance only
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # flat netlist without resistors; the winding is one net, so no element joins LA and LB
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice extresist off
    ext2spice rthresh infinite
    ext2spice cthresh 0
    ext2spice short none
    ext2spice -o $netlist
} message]} {
    fail $message
}

if {![file exists $netlist]} {
    fail "Magic wrote no $netlist"
}
quit -noprompt
