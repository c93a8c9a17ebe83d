// The kit's sky130_fd_sc_hd Liberty for a corner, read at run time: its
// header (units, thresholds, slew derate, operating conditions, templates,
// voltage_map) is what tockchar writes; its twin cells give the delay grid
// and serve as the reference the kit-median gate compares with.
#pragma once

#include <string>
#include <vector>

#include "liberty/group.h"

namespace tockchar::kit {

struct Thresholds {  // fractions of the supply, from the *_pct_* attributes
  double input_rise, input_fall, output_rise, output_fall;
  double slew_lower_rise, slew_upper_rise, slew_lower_fall, slew_upper_fall;
  double slew_derate;  // slew_derate_from_library
};

struct Units {  // SI value of one library unit
  double time, capacitance, voltage, leakage_power, current;
  // Liberty's internal_power unit: capacitive_load_unit x voltage_unit^2
  // (1 pF x 1 V^2 = 1 pJ in the sky130_fd_sc_hd header).
  double energy() const { return capacitance * voltage * voltage; }
};

struct DelayGrid {
  std::string template_name;  // lu_table_template of the twin's timing tables
  std::vector<double> index_1;  // input_net_transition
  std::vector<double> index_2;  // total_output_net_capacitance
};

class KitHeader {
 public:
  static KitHeader read(const std::string& hd_liberty_path);
  const liberty::Group& library() const { return lib_; }
  const std::string& file() const { return file_; }
  const Thresholds& thresholds() const { return th_; }
  const Units& units() const { return units_; }
  // Twin cell group; throws liberty::LibertyError when the kit has no such cell.
  const liberty::Group& twin(const std::string& name) const;
  // The twin's combinational timing grid (its first timing table's indexes).
  DelayGrid delay_grid(const std::string& twin_name) const;
  // The twin's output internal-power grid: the template and indexes of the
  // first rise_power table of its output pins' internal_power groups.
  DelayGrid power_grid(const std::string& twin_name) const;
  // The twin's input-pin power axis: the template and index_1 of the
  // rise_power table in `pin`'s internal_power group (index_2 empty).
  // Throws LibertyError when the twin's pin has none.
  DelayGrid input_power_axis(const std::string& twin_name, const std::string& pin) const;
  // The voltage of voltage_map(name, v). Throws LibertyError at the
  // attribute's line when v is not one whole finite number ("1.8x"), and at
  // the library's line when there is no voltage_map for `name`.
  double voltage_map(const std::string& name) const;

 private:
  liberty::Group lib_;
  std::string file_;
  Thresholds th_{};
  Units units_{};
};

// A unit with its number, as the header's *_unit attributes write it:
// "1ns" -> 1e-9, "1nW" -> 1e-9, "1V" -> 1, "1mA" -> 1e-3, "10ps" -> 1e-11.
// Throws std::invalid_argument on anything else: no number ("ns"), a number
// that is not one finite positive number ("1.0xns", "0ns", "nanns"), another
// base or an unknown prefix.
double parse_unit(const std::string& text, const std::string& base);

// A unit name without a number, as capacitive_load_unit's second value:
// "pf" -> 1e-12, "ff" -> 1e-15, "f" -> 1. Throws std::invalid_argument on a
// number ("1pf"), another base or an unknown prefix.
double unit_scale(const std::string& text, const std::string& base);

}  // namespace tockchar::kit
