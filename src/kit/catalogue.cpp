#include "kit/catalogue.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>

#include "kit/number.h"

namespace tockchar::kit {
namespace fs = std::filesystem;

// Reads lines until the first `cell (`: the header never holds one, and the
// kit's files are 13 MB or more, so the cells are never read.
KitLiberty read_kit_liberty_header(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open kit Liberty");
  static const std::regex simple(R"re(^\s*(nom_voltage|nom_temperature|default_operating_conditions)\s*:\s*"?([^";]*)"?\s*;)re");
  static const std::regex cell(R"(^\s*cell\s*\()");
  KitLiberty k;
  k.path = path;
  bool have_v = false, have_t = false, have_oc = false;
  std::string line;
  int ln = 0;
  while (std::getline(in, line)) {
    ++ln;
    if (std::regex_search(line, cell)) break;
    std::smatch m;
    if (!std::regex_search(line, m, simple)) continue;
    const std::string name = m[1], value = m[2];
    if (name == "default_operating_conditions") {
      k.process = value.substr(0, value.find('_'));
      have_oc = !k.process.empty();
      continue;
    }
    double v = 0;
    if (!parse_finite_number(value, &v)) throw InputError(path, ln, name + " '" + value + "' is not a number");
    (name == "nom_voltage" ? k.voltage : k.temperature) = v;
    (name == "nom_voltage" ? have_v : have_t) = true;
  }
  if (!have_v || !have_t || !have_oc)
    throw InputError(path, ln, "kit Liberty header lacks nom_voltage, nom_temperature or default_operating_conditions");
  return k;
}

KitCatalogue KitCatalogue::read(const std::string& dir) {
  KitCatalogue c;
  std::vector<std::string> paths;
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(dir, ec))
    if (e.is_regular_file() && e.path().extension() == ".lib") paths.push_back(e.path().string());
  if (ec) throw InputError(dir, 0, "cannot list the kit's Liberty folder: " + ec.message());
  std::sort(paths.begin(), paths.end());
  for (const auto& p : paths) c.files_.push_back(read_kit_liberty_header(p));
  if (c.files_.empty()) throw InputError(dir, 0, "the kit's Liberty folder holds no .lib file");
  return c;
}

std::optional<KitLiberty> KitCatalogue::at(const std::string& process, double voltage, double temperature) const {
  for (const auto& f : files_)
    if (f.process == process && std::fabs(f.voltage - voltage) < 1e-6 && std::fabs(f.temperature - temperature) < 1e-6)
      return f;
  return std::nullopt;
}

double KitCatalogue::lowest_temperature() const {
  return std::min_element(files_.begin(), files_.end(), [](const auto& a, const auto& b) { return a.temperature < b.temperature; })
      ->temperature;
}

double KitCatalogue::highest_temperature() const {
  return std::max_element(files_.begin(), files_.end(), [](const auto& a, const auto& b) { return a.temperature < b.temperature; })
      ->temperature;
}

}  // namespace tockchar::kit
