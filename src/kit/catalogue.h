// What the kit ships of sky130_fd_sc_hd Liberty: for each file its process,
// nom_voltage and nom_temperature, read from the file's own header (the text
// before its first cell group). The catalogue answers two questions the
// corners ask:
//   - does the kit have a table at exactly this process, voltage and
//     temperature (where the kit median is judged)?
//   - what is the lowest nom_temperature the kit ships (below it a corner
//     extrapolates the models)?
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "kit/inputs.h"

namespace tockchar::kit {

struct KitLiberty {
  std::string path;
  std::string process;  // the first part of default_operating_conditions ("ss" of "ss_100C_1v60")
  double voltage = 0;      // nom_voltage
  double temperature = 0;  // nom_temperature
};

class KitCatalogue {
 public:
  // Reads the header of every *.lib in `dir`. Throws InputError(file, line)
  // for a header without nom_voltage, nom_temperature or
  // default_operating_conditions, a number that does not parse, or a folder
  // with no Liberty file.
  static KitCatalogue read(const std::string& dir);

  const std::vector<KitLiberty>& files() const { return files_; }
  // The shipped Liberty at exactly this process, voltage and temperature
  // (compared to 1e-6), if any; the first in name order when several are.
  std::optional<KitLiberty> at(const std::string& process, double voltage, double temperature) const;
  double lowest_temperature() const;
  double highest_temperature() const;

 private:
  std::vector<KitLiberty> files_;
};

// The header of one kit Liberty file (exposed for tests).
KitLiberty read_kit_liberty_header(const std::string& path);

}  // namespace tockchar::kit
