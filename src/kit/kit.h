// What a corner needs from its process kit: the model files a deck includes,
// the ngspice settings for .spiceinit, the hd Liberty whose header we follow,
// and the LEF that gives each twin's area. Everything is read from $PDK_ROOT.
#pragma once

#include <string>
#include <vector>

#include "kit/inputs.h"

namespace tockchar::kit {

struct KitModels {
  // The reduced set: the .param lines, the parameter files
  // (continuous/parameters_*.spice: FET, and the nominal resistor and
  // capacitor parameters that models_global.spice refers to) and the FET
  // model files of the corner's section of libs.tech/combined/sky130.lib.spice,
  // then the special_nfet_01v8 files (the pass-gate nfet of the kit's
  // flip-flops) that the section's corners/<process>.spice includes: its
  // libs.ref/sky130_fd_pr/spice/..._<process>.pm3.spice and mismatch file.
  std::vector<std::string> params;  // ".param MC_MM_SWITCH=0", ...
  std::vector<std::string> files;   // absolute paths, in include order
  // The full section, for the test that shows both give the same numbers.
  std::string full_lib_file;        // .../combined/sky130.lib.spice
  std::string full_lib_section;     // tt
  std::string spiceinit;            // the kit's ngspice settings (set lines)

  // Deck text: the .param lines and one .include per file.
  std::string include_text() const;
  std::string full_include_text() const;
};

// $PDK_ROOT, or an InputError naming `file:line` when it is not set.
std::string pdk_root(const std::string& file, int line);

// Throws InputError naming the corner's file and line for an unknown kit
// (anything but sky130A for now) or a model file that is not there.
KitModels resolve_models(const Corner& corner);

// The kit's sky130_fd_sc_hd Liberty folder, and the header Liberty the corner
// names (<folder>/<header>.lib); InputError at the corner's line when absent.
std::string hd_liberty_dir(const Corner& corner);
std::string hd_liberty_path(const Corner& corner);
std::string hd_lef_path(const Corner& corner);

// SIZE w BY h of MACRO `twin` in the LEF, in um^2. Throws InputError.
double twin_area_from_lef(const std::string& lef_path, const std::string& twin);

}  // namespace tockchar::kit
