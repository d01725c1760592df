# etwave: extract one standard cell of the kit's GDS with Magic (batch).
#
# etwave.layout.extract writes a copy of this file into the output folder with
# these variables set above this text, then runs it with
#   magic -dnull -noconsole -rcfile <kit magicrc>
# from inside that folder:
#   etw_gds      the kit's standard-cell GDS file
#   etw_cell     the cell to extract
#   etw_style    "sim" or "lvs"
#   etw_netlist  the SPICE file Magic writes
#
# Magic in -noconsole mode ends with exit code 0 even after a Tcl error, and
# several of its commands only print a message when they fail.  So this script
# checks what it can itself and raises a Tcl error when a check fails; the
# caller sources it inside `catch`, prints any error on a line starting with
# ETWAVE-ERROR, and also reads the log and the output files.

proc etw_fail {msg} {
    error $msg
}

if {![file readable $etw_gds]} { etw_fail "GDS file not readable: $etw_gds" }

# Magic's gds command has no option to read a single cell: the whole library
# file is read (under a second for the kit's standard-cell GDS), and only
# etw_cell is loaded and extracted.
gds read $etw_gds

if {[lsearch -exact [cellname list allcells] $etw_cell] < 0} {
    etw_fail "cell $etw_cell is not in $etw_gds"
}
load $etw_cell
if {[cellname list self] ne $etw_cell} { etw_fail "could not load cell $etw_cell" }
select top cell

if {$etw_style eq "sim"} {
    # Devices as the kit's model subcircuits (X sg13_lv_nmos / sg13_lv_pmos),
    # with coupling and area/perimeter capacitances, no resistances.
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice format ngspice
    # With "hierarchy off" this Magic marks every node-to-substrate capacitor
    # "$ **FLOATING" although the node is a transistor terminal; with "on" (the
    # cell is flat either way) it does not.  etwave.layout checks floating
    # nodes itself and refuses a capacitor line it cannot read.
    ext2spice hierarchy on
    ext2spice subcircuits top on
    ext2spice cthresh 0
    ext2spice -o $etw_netlist
} elseif {$etw_style eq "lvs"} {
    # The LVS variant of the kit's extraction style: M devices, no parasitics.
    extract style ngspice(lvs)
    extract all
    ext2spice lvs
    ext2spice -o $etw_netlist
} else {
    etw_fail "unknown style $etw_style"
}

if {![file exists $etw_cell.ext]} { etw_fail "Magic wrote no $etw_cell.ext" }
if {![file exists $etw_netlist] || [file size $etw_netlist] == 0} {
    etw_fail "Magic wrote no netlist $etw_netlist"
}
puts "ETWAVE-DONE"
