// Merging per-cell Liberty files of one corner: the header is kept, the
// cells are gathered; differing headers and a duplicate cell are refused.
#include "cli/merge.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "kit/kit_header.h"
#include "liberty/library_builder.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::cli::merge_libraries;
using namespace tockchar::liberty;

namespace {

CellData cell(const std::string& name, double scale) {
  // area, rise/fall capacitance, max_capacitance, leakage when !A / A, table scale and i*j term
  return ts::inverter_cell(name, {3.7536 * scale, 0.0023 * scale, 0.0022 * scale, 0.18, 0.01 * scale, 0.02 * scale,
                                  scale, 0.0});
}

// A per-cell library of `c` on the header `kit` (the kit's own by default).
std::string write_lib(const ts::TempDir& tmp, const std::string& file, const CellData& c,
                      const Group& kit = ts::kit_header()->library()) {
  const std::string path = tmp.file(file);
  ts::write_liberty_file(path, build_library(kit, "tockchar__" + c.name, {c}),
                         "/* per-cell library " + c.name + " */\n");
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
  ts::TempDir tmp;
  const Group& kit = ts::kit_header()->library();
  const auto a = write_lib(tmp, "tc_inv_a.lib", cell("tc_inv_a", 1.0), kit);
  const auto b = write_lib(tmp, "tc_inv_b.lib", cell("tc_inv_b", 2.0), kit);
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
  ts::TempDir tmp;
  const auto a = write_lib(tmp, "a.lib", cell("tc_inv_a", 1.0));
  const auto b = write_lib(tmp, "b.lib", cell("tc_inv_b", 1.0));
  const auto c = write_lib(tmp, "c.lib", cell("tc_inv_c", 1.0));
  EXPECT_EQ(cell_names(merge_libraries({c, a, b}, "m")), (std::vector<std::string>{"tc_inv_c", "tc_inv_a", "tc_inv_b"}));
}

TEST(Merge, DifferingHeadersThrow) {
  REQUIRE_KIT();
  ts::TempDir tmp;
  Group other_kit = ts::kit_header()->library();
  for (auto& at : other_kit.attributes)
    if (at.name == "nom_temperature") at.values = {Value{"85.000000000", false}};
  const auto a = write_lib(tmp, "a.lib", cell("tc_inv_a", 1.0));
  const auto b = write_lib(tmp, "b.lib", cell("tc_inv_b", 1.0), other_kit);
  try {
    merge_libraries({a, b}, "m");
    FAIL() << "libraries with different headers were merged";
  } catch (const LibertyError& e) {
    EXPECT_NE(std::string(e.what()).find(b), std::string::npos) << e.what();
  }
}

TEST(Merge, DuplicateCellThrows) {
  REQUIRE_KIT();
  ts::TempDir tmp;
  const auto a = write_lib(tmp, "a.lib", cell("tc_inv_a", 1.0));
  const auto a2 = write_lib(tmp, "a2.lib", cell("tc_inv_a", 2.0));  // same name, other numbers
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

// A cell with input-pin power brings the power_inputs_1 template with it; one
// without does not. The merged library holds the union of the templates,
// each once, before the first cell; the headers otherwise agree.
TEST(Merge, TheTemplatesOfEveryFileAreTakenOnceEach) {
  REQUIRE_KIT();
  ts::TempDir tmp;
  const Group& kit = ts::kit_header()->library();
  CellData with_power = cell("tc_inv_p", 2.0);
  InputPowerData ip;
  ip.template_name = "power_inputs_1";
  ip.index_1 = {0.01, 0.1, 1.5};
  ip.rise_power = {0.001, 0.002, 0.003};
  ip.fall_power = {0.004, 0.005, 0.006};
  with_power.inputs.at(0).power = ip;
  for (int order = 0; order < 2; ++order) {
    const auto a = write_lib(tmp, "tc_a" + std::to_string(order) + ".lib", cell("tc_inv_a", 1.0), kit);
    const auto b = write_lib(tmp, "tc_b" + std::to_string(order) + ".lib", with_power, kit);
    const auto merged = order == 0 ? merge_libraries({a, b}, "tc_merged") : merge_libraries({b, a}, "tc_merged");
    EXPECT_EQ(merged.children_of("power_lut_template").size(), 1u) << "order " << order;
    EXPECT_EQ(merged.children_of("lu_table_template").size(), 1u) << "order " << order;
    EXPECT_TRUE(merged.child("power_lut_template", "power_inputs_1")) << "order " << order;
    bool cell_seen = false;
    for (const auto& c : merged.children) {
      if (c.type == "cell") cell_seen = true;
      if (c.type == "power_lut_template" || c.type == "lu_table_template") EXPECT_FALSE(cell_seen) << "a template after a cell";
    }
    EXPECT_EQ(cell_names(merged).size(), 2u);
  }
}

// A template of one name that differs between two files is refused.
TEST(Merge, ATemplateThatDiffersBetweenFilesIsRefused) {
  REQUIRE_KIT();
  ts::TempDir tmp;
  const Group& kit = ts::kit_header()->library();
  const auto a = write_lib(tmp, "tc_a.lib", cell("tc_inv_a", 1.0), kit);
  const auto b = write_lib(tmp, "tc_b.lib", cell("tc_inv_b", 2.0), kit);
  std::string text = ts::read_text(b);
  const auto at = text.find("variable_1");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, std::string("variable_1").size(), "variable_2");  // the same template, its axes swapped
  const auto v2 = text.find("variable_2", at + 11);
  ASSERT_NE(v2, std::string::npos);
  text.replace(v2, std::string("variable_2").size(), "variable_1");
  ts::write_text(b, text);
  EXPECT_THROW(merge_libraries({a, b}, "tc_merged"), LibertyError);
}
