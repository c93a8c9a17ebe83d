#include "kit/kit.h"

#include "kit/number.h"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace tockchar::kit {
namespace fs = std::filesystem;
namespace {

std::vector<std::string> split_ws(const std::string& s) {
  std::vector<std::string> out;
  std::stringstream ss(s);
  std::string w;
  while (ss >> w) out.push_back(w);
  return out;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

void require_kit(const Corner& c) {
  if (c.kit != "sky130A")
    throw InputError(c.file, c.line, "unknown kit '" + c.kit + "' (this release characterises sky130A)");
}

}  // namespace

std::string KitModels::include_text() const {
  std::string s;
  for (const auto& p : params) s += p + "\n";
  for (const auto& f : files) s += ".include " + f + "\n";
  return s;
}

std::string KitModels::full_include_text() const { return ".lib " + full_lib_file + " " + full_lib_section + "\n"; }

std::string pdk_root(const std::string& file, int line) {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw InputError(file, line, "PDK_ROOT is not set");
  return r;
}

namespace {

// The special_nfet_01v8 model files that a corner file of the combined
// library includes (corners/<process>.spice: the pass-gate nfet's
// libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__<process>.pm3.spice
// and its mismatch file), in its order, resolved against its folder; read
// off the file, never typed. InputError at the corner's line when the file
// is missing or includes none.
std::vector<std::string> special_nfet_files(const Corner& c, const fs::path& corner_file) {
  std::ifstream in(corner_file);
  if (!in) throw InputError(c.file, c.line, "model file missing: " + corner_file.string());
  std::vector<std::string> out;
  std::string line;
  while (std::getline(in, line)) {
    auto w = split_ws(line);
    if (w.size() < 2 || lower(w[0]) != ".include") continue;
    std::string f = w[1];
    if (f.size() > 1 && (f.front() == '"' || f.front() == '\'')) f = f.substr(1, f.size() - 2);
    if (fs::path(f).filename().string().rfind("sky130_fd_pr__special_nfet_01v8__", 0) == 0)
      out.push_back((corner_file.parent_path() / f).lexically_normal().string());
  }
  if (out.empty())
    throw InputError(c.file, c.line, corner_file.string() + " includes no sky130_fd_pr__special_nfet_01v8 model file");
  return out;
}

}  // namespace

// Reads `.lib <process>` ... `.endl` of the kit's combined library and keeps
// its .param lines and the includes that carry FET parameters and models:
// continuous/parameters_*.spice, continuous/models_global.spice and
// continuous/models_fet.spice, then, from the section's corners/<process>.spice,
// the special_nfet_01v8 files (special_nfet_files). Every kept file must exist.
KitModels resolve_models(const Corner& c) {
  require_kit(c);
  const std::string root = pdk_root(c.file, c.line);
  const fs::path combined = fs::path(root) / c.kit / "libs.tech" / "combined";
  const fs::path lib = combined / "sky130.lib.spice";
  std::ifstream in(lib);
  if (!in) throw InputError(c.file, c.line, "model file missing: " + lib.string());
  KitModels m;
  m.full_lib_file = lib.string();
  m.full_lib_section = c.process;
  std::string line;
  bool inside = false, found = false;
  fs::path corner_file;
  while (std::getline(in, line)) {
    auto w = split_ws(line);
    if (w.empty()) continue;
    std::string head = lower(w[0]);
    if (!inside) {
      if (head == ".lib" && w.size() == 2 && w[1] == c.process) inside = found = true;
      continue;
    }
    if (head == ".endl") break;
    if (head == ".param") {
      m.params.push_back(line);
    } else if (head == ".include" && w.size() >= 2) {
      std::string f = w[1];
      if (f.size() > 1 && (f.front() == '"' || f.front() == '\'')) f = f.substr(1, f.size() - 2);
      fs::path p(f);
      std::string base = p.filename().string();
      bool fet = p.parent_path().filename() == "continuous" &&
                 (base.rfind("parameters_", 0) == 0 || base == "models_global.spice" || base == "models_fet.spice");
      if (fet) m.files.push_back((combined / p).lexically_normal().string());
      if (p.parent_path() == "corners" && base == c.process + ".spice") corner_file = combined / p;
    }
  }
  if (!found) throw InputError(c.file, c.line, "model file " + lib.string() + " has no section '.lib " + c.process + "'");
  if (m.files.empty()) throw InputError(c.file, c.line, "section '.lib " + c.process + "' includes no FET model file");
  for (const auto& f : m.files)
    if (!fs::is_regular_file(f)) throw InputError(c.file, c.line, "model file missing: " + f);
  if (corner_file.empty())
    throw InputError(c.file, c.line, "section '.lib " + c.process + "' includes no corners/" + c.process + ".spice (the special_nfet_01v8 models)");
  const auto special = special_nfet_files(c, corner_file);
  for (const auto& f : special)
    if (!fs::is_regular_file(f)) throw InputError(c.file, c.line, "model file missing: " + f);
  m.files.insert(m.files.end(), special.begin(), special.end());
  const fs::path spinit = fs::path(root) / c.kit / "libs.tech" / "ngspice" / "spinit";
  std::ifstream si(spinit);
  if (!si) throw InputError(c.file, c.line, "model file missing: " + spinit.string());
  while (std::getline(si, line)) {
    auto w = split_ws(line);
    if (!w.empty() && w[0] == "set") m.spiceinit += line + "\n";
  }
  return m;
}

std::string hd_liberty_dir(const Corner& c) {
  require_kit(c);
  return (fs::path(pdk_root(c.file, c.line)) / c.kit / "libs.ref" / "sky130_fd_sc_hd" / "lib").string();
}

std::string hd_liberty_path(const Corner& c) {
  fs::path p = fs::path(hd_liberty_dir(c)) / (c.header + ".lib");
  if (!fs::is_regular_file(p))
    throw InputError(c.file, c.line, "the corner's header Liberty '" + c.header + "' is not in the kit: " + p.string());
  return p.string();
}

std::string hd_lef_path(const Corner& c) {
  require_kit(c);
  fs::path p = fs::path(pdk_root(c.file, c.line)) / c.kit / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef";
  if (!fs::is_regular_file(p)) throw InputError(c.file, c.line, "kit LEF missing: " + p.string());
  return p.string();
}

double twin_area_from_lef(const std::string& lef_path, const std::string& twin) {
  std::ifstream in(lef_path);
  if (!in) throw InputError(lef_path, 0, "cannot open LEF");
  std::string line;
  int ln = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++ln;
    auto w = split_ws(line);
    if (w.empty()) continue;
    if (w[0] == "MACRO" && w.size() >= 2) inside = w[1] == twin;
    if (inside && w[0] == "SIZE") {
      // Exactly "SIZE <width> BY <height> ;", each side one whole finite
      // positive number: "1.38x", "1.2.3" or a missing ';' is refused here.
      if (w.size() != 5 || w[2] != "BY" || w[4] != ";")
        throw InputError(lef_path, ln, "MACRO " + twin + ": SIZE line not understood (expected: SIZE <width> BY <height> ;)");
      double width = 0, height = 0;
      if (!parse_finite_number(w[1], &width) || !(width > 0))
        throw InputError(lef_path, ln, "MACRO " + twin + ": SIZE width '" + w[1] + "' is not a finite positive number");
      if (!parse_finite_number(w[3], &height) || !(height > 0))
        throw InputError(lef_path, ln, "MACRO " + twin + ": SIZE height '" + w[3] + "' is not a finite positive number");
      return width * height;
    }
    if (inside && w[0] == "END" && w.size() >= 2 && w[1] == twin) break;
  }
  throw InputError(lef_path, ln, "MACRO " + twin + " has no SIZE");
}

}  // namespace tockchar::kit
