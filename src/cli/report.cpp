#include "cli/report.h"

#include <cstdio>
#include <filesystem>
#include <sstream>

#include "check/unseen_points.h"
#include "liberty/group.h"

namespace tockchar::cli {
namespace fs = std::filesystem;

std::string fixed(double v, int digits) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.*f", digits, v);
  return buf;
}

std::string report_text(const PreparedCell& cell, const PreparedCorner& corner,
                        const std::optional<check::KitMedianResult>& km, const std::vector<TableReport>& fits,
                        const std::vector<std::string>& arc_lines) {
  const auto& c = corner.corner;
  std::ostringstream o;
  o << "tockchar report: " << cell.spec.name << " at " << c.name << " (run: tockchar run, the README's main job)\n\n";
  o << "== corner ==\n";
  o << "process " << c.process << ": the '.lib " << c.process
    << "' section of the kit's combined models (its .param lines, parameter and FET model files)\n";
  o << "voltage " << fixed(c.voltage, 2) << " V, temperature " << fixed(c.temperature, 1) << " C\n";
  o << "header Liberty: " << c.header << " (units, thresholds, slew derate, templates, the twin's delay grid)\n";
  o << "kit Liberty temperatures: " << fixed(corner.kit_lowest, 1) << " to " << fixed(corner.kit_highest, 1)
    << " C (the nom_temperature of the kit's shipped sky130_fd_sc_hd Liberty files)\n";
  if (corner.extrapolated())
    o << "extrapolation: " << fixed(c.temperature, 1) << " C is below the lowest of them, " << fixed(corner.kit_lowest, 1)
      << " C: this corner extrapolates the models\n";
  else
    o << "extrapolation: none; " << fixed(c.temperature, 1) << " C is not below the kit's lowest temperature\n";
  o << "\n== arcs ==\n";
  o << "each timing group is one side state (the other inputs' levels), the last in the order of the input states under which "
       "the output follows the input with the group's sense\n";
  for (const auto& l : arc_lines) o << l << "\n";
  o << "\n== kit median ==\n";
  if (km) {
    o << "against " << cell.spec.twin << " in the kit's " << fs::path(corner.kit_table->path).filename().string() << "\n";
    o << check::kit_median_report(*km, "kit median of " + cell.spec.name + " at " + c.name);
  } else {
    o << "The kit ships no sky130_fd_sc_hd Liberty at process " << c.process << ", " << fixed(c.voltage, 2) << " V, "
      << fixed(c.temperature, 1) << " C, so the kit has no table at this corner and no kit median is judged here.\n";
  }
  o << "\n== fit ==\n";
  o << "each table: Lawson's minimax fit of the grid's nodes to the dense runs; its worst residual there as a fraction of the "
       "table type's unseen-point bound:\n";
  for (const auto& t : check::unseen_tables()) {
    const auto b = check::table_bound(t);
    o << "  " << t << ": max(" << fixed(100 * b.rel, 1) << " %, " << fixed(b.abs_seconds * 1e12, 1) << " ps)\n";
  }
  const auto pb = check::power_bound();
  o << "  rise_power, fall_power, input_pin_power: max(" << fixed(100 * pb.rel, 1) << " %, " << fixed(pb.abs_joules * 1e15, 1)
    << " fJ) (input_pin_power: the table's linear interpolation at the sweep's slews between its nodes)\n";
  o << "# arc samples iterations worst_of_bound max_abs_residual at_input_net_transition at_total_output_net_capacitance\n";
  for (const auto& f : fits)
    o << f.arc << " " << f.samples << " " << f.iterations << " " << liberty::format_number(f.max_bound_ratio, 4) << " "
      << liberty::format_number(f.max_abs_residual, 6) << " " << liberty::format_number(f.worst_x, 6) << " "
      << liberty::format_number(f.worst_y, 6) << "\n";
  return o.str();
}

std::string liberty_comment(const std::string& cell, const PreparedCorner& corner) {
  const auto& c = corner.corner;
  std::string comment = "/* tockchar: cell " + cell + " at corner " + c.name + " (process " + c.process + ", " + fixed(c.voltage, 2) +
                        " V, " + fixed(c.temperature, 1) + " C); header from the kit's " + c.header +
                        ", operating conditions from the corner, every table from tockchar's ngspice runs";
  if (corner.extrapolated())
    comment += ". " + fixed(c.temperature, 1) + " C is below the lowest nom_temperature of the kit's sky130_fd_sc_hd Liberty files (" +
               fixed(corner.kit_lowest, 1) + " C): this corner extrapolates the models";
  return comment + " */\n";
}

}  // namespace tockchar::cli
