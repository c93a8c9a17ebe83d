// Merging per-cell Liberty files of one corner: the header is kept, the
// cells are gathered; differing headers and a duplicate cell are refused.
#include "cli/merge.h"

#include <gtest/gtest.h>
#include <stdlib.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <memory>
#include <string>
#include <vector>

#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;
using tockchar::cli::merge_libraries;
using namespace tockchar::liberty;

namespace {

class TempDir {
 public:
  TempDir() {
    std::string pattern = (fs::temp_directory_path() / "tockchar_merge_test_XXXXXX").string();
    if (!::mkdtemp(pattern.data())) throw std::runtime_error("mkdtemp failed for " + pattern);
    path_ = pattern;
  }
  ~TempDir() {
    std::error_code ec;
    fs::remove_all(path_, ec);
  }
  std::string file(const std::string& name) const { return (path_ / name).string(); }

 private:
  fs::path path_;
};

const tockchar::kit::KitHeader* header() {
  static std::unique_ptr<tockchar::kit::KitHeader> h = []() -> std::unique_ptr<tockchar::kit::KitHeader> {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) return nullptr;
    return std::make_unique<tockchar::kit::KitHeader>(tockchar::kit::KitHeader::read(
        std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
  }();
  return h.get();
}

#define REQUIRE_KIT() \
  ASSERT_NE(header(), nullptr) << "PDK_ROOT is not set: these tests read the sky130A kit's hd Liberty"

tockchar::fit::Table2 table(double base) {
  tockchar::fit::Table2 t;
  t.index_1 = {0.01, 0.1224745, 1.5};
  t.index_2 = {0.0005, 0.0095206, 0.1812843};
  for (int i = 0; i < 3; ++i) {
    t.values.emplace_back();
    for (int j = 0; j < 3; ++j) t.values.back().push_back(base + 0.1 * i + 0.01 * j);
  }
  return t;
}

CellData cell(const std::string& name, double scale) {
  CellData c;
  c.name = name;
  c.area = 3.7536 * scale;
  c.inputs.push_back({"A", 0.0023 * scale, 0.0022 * scale, 1.5});
  OutputPinData y;
  y.name = "Y";
  y.function = "(!A)";
  y.max_capacitance = 0.18;
  TimingArcData a;
  a.related_pin = "A";
  a.timing_sense = "negative_unate";
  a.template_name = "del_1_7_7";
  a.cell_rise = table(0.02 * scale);
  a.cell_fall = table(0.015 * scale);
  a.rise_transition = table(0.03 * scale);
  a.fall_transition = table(0.025 * scale);
  y.arcs.push_back(a);
  c.outputs.push_back(y);
  c.leakage = {{"!A", 0.01 * scale}, {"A", 0.02 * scale}};
  return c;
}

std::string write_lib(const TempDir& tmp, const std::string& file, const Group& kit, const CellData& c) {
  const std::string path = tmp.file(file);
  std::ofstream out(path);
  out << "/* per-cell library " << c.name << " */\n";
  write_liberty(out, build_library(kit, "tockchar__" + c.name, {c}));
  return path;
}

std::vector<std::string> cell_names(const Group& lib) {
  std::vector<std::string> out;
  for (const Group* c : lib.children_of("cell")) out.push_back(c->args.at(0));
  return out;
}

// Everything but the cells, as text, the library name aside.
std::string header_text(Group g) {
  g.args.clear();
  std::vector<Group> kept;
  for (auto& c : g.children)
    if (c.type != "cell") kept.push_back(c);
  g.children = kept;
  return to_liberty_text(g);
}

}  // namespace

TEST(Merge, TwoPerCellLibrariesKeepTheHeaderAndBothCells) {
  REQUIRE_KIT();
  TempDir tmp;
  const Group& kit = header()->library();
  const auto a = write_lib(tmp, "tc_inv_a.lib", kit, cell("tc_inv_a", 1.0));
  const auto b = write_lib(tmp, "tc_inv_b.lib", kit, cell("tc_inv_b", 2.0));
  Group merged = merge_libraries({a, b}, "tockchar_tt");
  EXPECT_EQ(merged.type, "library");
  EXPECT_EQ(merged.args, std::vector<std::string>{"tockchar_tt"});
  EXPECT_EQ(cell_names(merged), (std::vector<std::string>{"tc_inv_a", "tc_inv_b"}));
  const Group first = read_liberty_file(a);
  EXPECT_EQ(header_text(merged), header_text(first));
  for (const auto& n : header_attribute_names()) {
    ASSERT_NE(merged.attribute(n), nullptr) << n;
    EXPECT_EQ(merged.attribute(n)->values.at(0).text, kit.attribute(n)->values.at(0).text) << n;
  }
  // Each cell comes across whole: the second file's cell is the one built at scale 2.
  const Group* cb = merged.child("cell", "tc_inv_b");
  ASSERT_NE(cb, nullptr);
  EXPECT_NEAR(*cb->number("area"), 2 * 3.7536, 1e-9);
  EXPECT_NEAR(*cb->child("pin", "A")->number("rise_capacitance"), 0.0046, 1e-12);
  // The merged library is itself a valid Liberty and reads back the same.
  EXPECT_NO_THROW(validate_library(merged, "merged"));
  Group back = parse_liberty(to_liberty_text(merged), "merged.lib");
  EXPECT_EQ(cell_names(back), cell_names(merged));
}

TEST(Merge, CellsAreTakenInTheOrderGiven) {
  REQUIRE_KIT();
  TempDir tmp;
  const Group& kit = header()->library();
  const auto a = write_lib(tmp, "a.lib", kit, cell("tc_inv_a", 1.0));
  const auto b = write_lib(tmp, "b.lib", kit, cell("tc_inv_b", 1.0));
  const auto c = write_lib(tmp, "c.lib", kit, cell("tc_inv_c", 1.0));
  EXPECT_EQ(cell_names(merge_libraries({c, a, b}, "m")), (std::vector<std::string>{"tc_inv_c", "tc_inv_a", "tc_inv_b"}));
}

TEST(Merge, DifferingHeadersThrow) {
  REQUIRE_KIT();
  TempDir tmp;
  Group other_kit = header()->library();
  for (auto& at : other_kit.attributes)
    if (at.name == "nom_temperature") at.values = {Value{"85.000000000", false}};
  const auto a = write_lib(tmp, "a.lib", header()->library(), cell("tc_inv_a", 1.0));
  const auto b = write_lib(tmp, "b.lib", other_kit, cell("tc_inv_b", 1.0));
  try {
    merge_libraries({a, b}, "m");
    FAIL() << "libraries with different headers were merged";
  } catch (const LibertyError& e) {
    EXPECT_NE(std::string(e.what()).find(b), std::string::npos) << e.what();
  }
}

TEST(Merge, DuplicateCellThrows) {
  REQUIRE_KIT();
  TempDir tmp;
  const Group& kit = header()->library();
  const auto a = write_lib(tmp, "a.lib", kit, cell("tc_inv_a", 1.0));
  const auto a2 = write_lib(tmp, "a2.lib", kit, cell("tc_inv_a", 2.0));  // same name, other numbers
  try {
    merge_libraries({a, a2}, "m");
    FAIL() << "a cell was merged twice";
  } catch (const LibertyError& e) {
    EXPECT_NE(std::string(e.what()).find("tc_inv_a"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find(a2), std::string::npos) << e.what();
  }
  EXPECT_THROW(merge_libraries({a, a}, "m"), LibertyError);
}

TEST(Merge, NoFilesThrows) { EXPECT_THROW(merge_libraries({}, "m"), LibertyError); }
