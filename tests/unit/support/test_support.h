// Helpers shared by the unit tests: paths in the source tree, temporary
// folders, whole-file reads and writes, an environment variable set for one
// scope, the kit's hd Liberty, and a small inverter for build_library.
#pragma once

#include <filesystem>
#include <optional>
#include <string>

#include "fit/bilinear.h"
#include "liberty/group.h"
#include "liberty/library_builder.h"

namespace tockchar::kit {
class KitHeader;
}

namespace tockchar::testing_support {

// ---- files and folders ----

std::string repo_path(const std::string& rel);  // TOCKCHAR_SOURCE_DIR/rel
// A fresh folder tockchar_<tag>_XXXXXX under the system temporary folder
// (never the repo); the caller removes it.
std::string fresh_temp_dir(const std::string& tag);
std::string read_text(const std::string& path);  // throws when missing
void write_text(const std::string& path, const std::string& text);  // throws when it cannot
// `text` with the first `from` replaced by `to`; throws when `from` is absent.
std::string replace_once(std::string text, const std::string& from, const std::string& to);
bool contains(const std::string& text, const std::string& part);

// A fresh temporary folder for the life of the object, removed with all it holds.
class TempDir {
 public:
  explicit TempDir(const std::string& tag = "test");
  ~TempDir();
  TempDir(const TempDir&) = delete;
  TempDir& operator=(const TempDir&) = delete;
  const std::filesystem::path& path() const { return path_; }
  std::string file(const std::string& name) const { return (path_ / name).string(); }

 private:
  std::filesystem::path path_;
};

// Sets (or, given nullptr, unsets) an environment variable for one scope,
// then restores what it was.
class ScopedEnv {
 public:
  ScopedEnv(const char* name, const char* value);
  ScopedEnv(const char* name, const std::string& value) : ScopedEnv(name, value.c_str()) {}
  ~ScopedEnv();
  ScopedEnv(const ScopedEnv&) = delete;
  ScopedEnv& operator=(const ScopedEnv&) = delete;

 private:
  const char* name_;
  std::optional<std::string> old_;
};

// ---- the kit ----

std::string pdk_root();                // $PDK_ROOT; throws when it is not set
std::string kit_hd_liberty_path();     // the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty
std::string kit_full_spice_library();  // the kit's combined sky130.lib.spice; throws when missing
// The kit header of kit_hd_liberty_path(), read once; null when PDK_ROOT is
// not set (the tests then fail on REQUIRE_KIT).
const kit::KitHeader* kit_header();

#define REQUIRE_KIT()                                                   \
  ASSERT_NE(::tockchar::testing_support::kit_header(), nullptr)         \
      << "PDK_ROOT is not set: these tests read the sky130A kit's hd Liberty"

// ---- Liberty ----

// Writes `lib` to `path` with write_liberty, after `preamble` (a comment, say).
void write_liberty_file(const std::string& path, const liberty::Group& lib, const std::string& preamble = "");

// A 3x3 table on the axes {0.01, 0.1224745, 1.5} x {0.0005, 0.0095206,
// 0.1812843}, values base + 0.1 i + 0.01 j + ij i j.
fit::Table2 small_table(double base, double ij = 0.0);

// The numbers of an inverter for build_library.
struct InverterFigures {
  double area;
  double rise_capacitance, fall_capacitance;  // of pin A
  double max_capacitance;                     // of pin Y
  double leakage_a_low, leakage_a_high;       // when "!A", when "A"
  double table_scale;  // the tables are small_table(0.02, 0.015, 0.03, 0.025 times this, table_ij)
  double table_ij;
};

// Cell `name`: input A (max_transition 1.5), output Y = (!A) with one
// negative_unate arc from A on template del_1_7_7.
liberty::CellData inverter_cell(const std::string& name, const InverterFigures& f);

}  // namespace tockchar::testing_support
