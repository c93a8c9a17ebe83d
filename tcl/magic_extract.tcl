# Extracts one cell of the kit's layout into a SPICE netlist for LVS.
#
# Run by the twin gate (src/check/twin_gate.cpp) as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         <repo>/tcl/magic_extract.tcl
# with the working folder set to the caller's run folder and two variables in
# the environment:
#   TOCKCHAR_TWIN_LAYOUT  the kit's .mag file of the cell (read only)
#   TOCKCHAR_TWIN_SPICE   the netlist to write (inside the run folder)
#
# Algorithm: check both variables and that the layout exists (Magic's `load`
# of a missing file silently makes a new empty cell, so it is checked first);
# load the layout; extract it with the .ext files written into the working
# folder (`extract do local`, never next to the kit's layout); write the
# netlist with `ext2spice lvs` (devices and connectivity only, no parasitics)
# and the top cell as a .subckt with its ports.  Any failure prints a line
# starting "tockchar magic_extract: ERROR" and exits with status 1; success
# prints "tockchar magic_extract: wrote <file>" and exits with status 0.

proc tockchar_fail {what} {
    puts stdout "tockchar magic_extract: ERROR $what"
    exit 1
}

foreach var {TOCKCHAR_TWIN_LAYOUT TOCKCHAR_TWIN_SPICE} {
    if {![info exists ::env($var)] || $::env($var) == ""} {
        tockchar_fail "environment variable $var is not set"
    }
}
set layout $::env(TOCKCHAR_TWIN_LAYOUT)
set out_spice $::env(TOCKCHAR_TWIN_SPICE)
if {![file readable $layout]} {
    tockchar_fail "layout $layout is not a readable file"
}

if {[catch {
    load $layout
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice subcircuit top on
    ext2spice -o $out_spice
} msg]} {
    tockchar_fail "extracting $layout: $msg"
}
if {![file exists $out_spice]} {
    tockchar_fail "ext2spice did not write $out_spice"
}
puts stdout "tockchar magic_extract: wrote $out_spice"
exit 0
