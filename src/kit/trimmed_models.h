// The FET model file cut to the devices a run uses. sky130's
// continuous/models_fet.spice holds one .subckt block a device family (22 of
// them, 2 MB); ngspice takes about 0.12 s of a deck's 0.15 s model load to
// read it. The cut keeps every line outside the blocks and the blocks of the
// devices the cells instantiate, and of any device those blocks call, and
// nothing else; the lines it keeps are the file's own, in order, so every kept
// model is the kit's. ReducedModels.GiveTheSameDelaysAsTheFullLibSection
// shows the same numbers as the kit's full .lib section.
#pragma once

#include <map>
#include <set>
#include <string>

#include "kit/inputs.h"

namespace tockchar::kit {

// The sky130_fd_pr device names a subcircuit instantiates (the token of each
// X line that starts with "sky130_fd_pr__").
std::set<std::string> devices_of(const Subckt& subckt);

// The cut text of `models_fet_text`. Throws InputError naming `path` when a
// device has no .subckt block there, or a block has no .ends.
std::string trimmed_fet_models(const std::string& models_fet_text, const std::string& path, const std::set<std::string>& devices);

// Writes the cut of the file at `path` into `folder`, named by the SHA-256 of
// its text (so equal cuts share one file, and a file of that name always
// holds that text), and returns its absolute path. Written to a temporary
// name and renamed into place.
std::string write_trimmed_fet_models(const std::string& path, const std::set<std::string>& devices, const std::string& folder);

// Replaces the models_fet.spice of `models`' reduced set by its cut to
// `devices`, written into `folder`. A device that another file of the set
// defines (sky130_fd_pr__special_nfet_01v8, from its .pm3.spice file) is not
// looked for in models_fet.spice, but the devices its block calls are; the
// files named after such a device (<device>__*.spice) leave the set when no
// cell uses it. `cut` (when given) remembers each file's cut, so corners that
// share a model file cut it once. Throws InputError when the set has no
// models_fet.spice.
struct KitModels;
void use_trimmed_fet_models(KitModels& models, const std::set<std::string>& devices, const std::string& folder,
                            std::map<std::string, std::string>* cut = nullptr);

}  // namespace tockchar::kit
