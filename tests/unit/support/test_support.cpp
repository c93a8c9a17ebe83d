#include "support/test_support.h"

#include <stdlib.h>

#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>

#include "kit/kit_header.h"
#include "liberty/writer.h"

namespace tockchar::testing_support {
namespace fs = std::filesystem;

// ---- files and folders ----

std::string repo_path(const std::string& rel) { return std::string(TOCKCHAR_SOURCE_DIR) + "/" + rel; }

std::string fresh_temp_dir(const std::string& tag) {
  std::string tmpl = (fs::temp_directory_path() / ("tockchar_" + tag + "_XXXXXX")).string();
  if (!::mkdtemp(tmpl.data())) throw std::runtime_error("mkdtemp failed for " + tmpl);
  return tmpl;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

void write_text(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

std::string replace_once(std::string text, const std::string& from, const std::string& to) {
  const auto pos = text.find(from);
  if (pos == std::string::npos) throw std::runtime_error("'" + from + "' not in text");
  return text.replace(pos, from.size(), to);
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

TempDir::TempDir(const std::string& tag) : path_(fresh_temp_dir(tag)) {}

TempDir::~TempDir() {
  std::error_code ec;
  fs::remove_all(path_, ec);
}

ScopedEnv::ScopedEnv(const char* name, const char* value) : name_(name) {
  if (const char* old = std::getenv(name)) old_ = std::string(old);
  if (value) ::setenv(name, value, 1);
  else ::unsetenv(name);
}

ScopedEnv::~ScopedEnv() {
  if (old_) ::setenv(name_, old_->c_str(), 1);
  else ::unsetenv(name_);
}

// ---- the kit ----

std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw std::runtime_error("PDK_ROOT is not set");
  return r;
}

std::string kit_hd_liberty_path() {
  return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string kit_full_spice_library() {
  const std::string lib = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
  if (!fs::exists(lib)) throw std::runtime_error("missing " + lib);
  return lib;
}

const kit::KitHeader* kit_header() {
  static const std::unique_ptr<kit::KitHeader> h = []() -> std::unique_ptr<kit::KitHeader> {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) return nullptr;
    return std::make_unique<kit::KitHeader>(kit::KitHeader::read(kit_hd_liberty_path()));
  }();
  return h.get();
}

// ---- Liberty ----

void write_liberty_file(const std::string& path, const liberty::Group& lib, const std::string& preamble) {
  std::ofstream out(path);
  out << preamble;
  liberty::write_liberty(out, lib);
  if (!out) throw std::runtime_error("cannot write " + path);
}

fit::Table2 small_table(double base, double ij) {
  fit::Table2 t;
  t.index_1 = {0.01, 0.1224745, 1.5};
  t.index_2 = {0.0005, 0.0095206, 0.1812843};
  for (int i = 0; i < 3; ++i) {
    t.values.emplace_back();
    for (int j = 0; j < 3; ++j) t.values.back().push_back(base + 0.1 * i + 0.01 * j + ij * i * j);
  }
  return t;
}

liberty::CellData inverter_cell(const std::string& name, const InverterFigures& f) {
  liberty::CellData c;
  c.name = name;
  c.area = f.area;
  c.inputs.push_back({"A", f.rise_capacitance, f.fall_capacitance, 1.5});
  liberty::OutputPinData y;
  y.name = "Y";
  y.function = "(!A)";
  y.max_capacitance = f.max_capacitance;
  liberty::TimingArcData a;
  a.related_pin = "A";
  a.timing_sense = "negative_unate";
  a.template_name = "del_1_7_7";
  a.cell_rise = small_table(0.02 * f.table_scale, f.table_ij);
  a.cell_fall = small_table(0.015 * f.table_scale, f.table_ij);
  a.rise_transition = small_table(0.03 * f.table_scale, f.table_ij);
  a.fall_transition = small_table(0.025 * f.table_scale, f.table_ij);
  y.arcs.push_back(a);
  c.outputs.push_back(y);
  c.leakage = {{"!A", f.leakage_a_low}, {"A", f.leakage_a_high}};
  return c;
}

}  // namespace tockchar::testing_support
