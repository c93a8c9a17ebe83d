# Extracts one cell of the kit's layout into a simulatable SPICE netlist with
# its wiring capacitance: the extracted-netlist class's netlist.
#
# Run by src/kit/extract.cpp as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         <repo>/tcl/magic_extract_rc.tcl
# with the working folder set to a fresh folder of the caller's and two
# variables in the environment:
#   TOCKCHAR_TWIN_LAYOUT  the kit's .mag file of the cell (read only)
#   TOCKCHAR_TWIN_SPICE   the netlist to write (inside the working folder)
#
# Algorithm: as tcl/magic_extract.tcl (the twin gate's LVS extraction), but
# the netlist keeps what a simulation needs: check both variables and that the
# layout exists (Magic's `load` of a missing file silently makes a new empty
# cell); load the layout; extract it with the .ext files written into the
# working folder (`extract do local`, never next to the kit's layout); write
# the netlist without `ext2spice lvs`, so that each device keeps its source
# and drain areas and perimeters (ad, as, pd, ps) and every coupling and
# ground capacitance is written (`ext2spice cthresh 0`: no threshold drops a
# small one), with the top cell as a .subckt with its ports. The kit's
# magicrc sets the units: w and l in um, areas in um^2, as the models expect
# under their `.option scale=1.0u`. Any failure prints a line starting
# "tockchar magic_extract_rc: ERROR" and exits with status 1; success prints
# "tockchar magic_extract_rc: wrote <file>" and exits with status 0.

proc tockchar_fail {what} {
    puts stdout "tockchar magic_extract_rc: ERROR $what"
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
    extract do capacitance
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $out_spice
} msg]} {
    tockchar_fail "extracting $layout: $msg"
}
if {![file exists $out_spice]} {
    tockchar_fail "ext2spice did not write $out_spice"
}
puts stdout "tockchar magic_extract_rc: wrote $out_spice"
exit 0
