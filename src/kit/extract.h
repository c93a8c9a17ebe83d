// The extracted-netlist class: a cell whose netlist is Magic's extraction of
// its twin's layout in the kit, devices with their source and drain areas and
// perimeters and every wiring capacitance, instead of a netlist file of the
// project's. The cell list marks it with class `extracted` and netlist '-'.
#pragma once

#include <string>

#include "kit/inputs.h"

namespace tockchar::kit {

// Runs Magic (batch, the kit's magicrc, tcl/magic_extract_rc.tcl: `extract
// all`, `ext2spice cthresh 0`, `ext2spice subcircuit top on`, no `ext2spice
// lvs`) on the kit's layout of `cell.twin`
// ($PDK_ROOT/<kit>/libs.ref/<library>/mag/<twin>.mag) in a fresh folder made
// under `run_folder`, and returns the extracted subcircuit renamed to
// `cell.name`, its ports in the order of the twin's .subckt line in the kit's
// spice netlist. The renamed netlist is written into that folder as
// <cell>.spice; the returned Subckt's file and line are there. Units are the
// kit magicrc's: w and l in um, ad and as in um^2, pd and ps in um, and
// capacitors in fF (`f`), as the models take them under .option scale=1.0u.
// Throws InputError naming the cell list's file and line when the corner's
// kit is unknown, PDK_ROOT is unset, Magic is not on PATH or fails, a kit
// file (layout, magicrc, spice netlist) or the script is missing, or the
// output has no .subckt of the twin, no device, or ports other than the
// twin's.
Subckt extract_twin_netlist(const CellSpec& cell, const Corner& corner, const std::string& run_folder);

}  // namespace tockchar::kit
