// build_library on the real kit header ($PDK_ROOT's sky130_fd_sc_hd tt
// Liberty) and validate_library's checks.
#include "liberty/library_builder.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit_header.h"
#include "liberty/dff_cell.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using namespace tockchar::liberty;
using tockchar::fit::Table2;

namespace {

CellData small_cell(const std::string& name) {
  // area, rise/fall capacitance, max_capacitance, leakage when !A / A, table scale and i*j term: the
  // tables' nine values all differ (base + 0.1 i + 0.01 j + 0.001 i j), and no two tables agree either.
  return ts::inverter_cell(name, {3.7536, 0.00232, 0.00221, 0.1812843, 0.0123, 0.0456, 1.0, 0.001});
}

// Mutable access to the first descendant group of `type` (with first argument `arg0`).
Group* find(Group& g, const std::string& type, const std::string& arg0 = {}) {
  for (auto& c : g.children) {
    if (c.type == type && (arg0.empty() || (!c.args.empty() && c.args[0] == arg0))) return &c;
    if (Group* d = find(c, type, arg0)) return d;
  }
  return nullptr;
}

Attribute* attr(Group& g, const std::string& name) {
  for (auto& a : g.attributes)
    if (a.name == name) return &a;
  return nullptr;
}

void expect_rejected(const Group& lib, const std::string& says) {
  try {
    validate_library(lib, "test_lib");
    ADD_FAILURE() << "validate_library accepted a library that should say '" << says << "'";
  } catch (const LibertyError& e) {
    EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
    EXPECT_EQ(std::string(e.what()).rfind("test_lib:", 0), 0u) << e.what();
  }
}

// 1-based number of the line of `text` holding `part` at or after the first
// `anchor`; 0 when there is none.
int line_after(const std::string& text, const std::string& anchor, const std::string& part) {
  const size_t a = text.find(anchor);
  if (a == std::string::npos) return 0;
  const size_t at = text.find(part, a);
  if (at == std::string::npos) return 0;
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

// `lib` written to a file in `tmp`, read back (so every attribute has its
// line) and validated: validate_library must throw a LibertyError naming the
// file, the line of `part` after `anchor` in the written text, and `says`.
void expect_written_library_rejected(const Group& lib, const std::string& anchor, const std::string& part,
                                     const std::string& says) {
  ts::TempDir tmp("validate");
  const std::string path = tmp.file("garbled.lib");
  const std::string text = to_liberty_text(lib);
  ts::write_text(path, text);
  const int line = line_after(text, anchor, part);
  ASSERT_GT(line, 0) << "'" << part << "' after '" << anchor << "' is not in the written text";
  const Group back = read_liberty_file(path);
  try {
    validate_library(back, path);
    ADD_FAILURE() << "validate_library accepted a library that should say '" << says << "'";
  } catch (const LibertyError& e) {
    EXPECT_EQ(std::string(e.what()).rfind(path + ":" + std::to_string(line) + ": ", 0), 0u) << e.what();
    EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
  }
}

}  // namespace

TEST(LibraryBuilder, HeaderAttributesEqualTheKitsForEveryCopiedName) {
  REQUIRE_KIT();
  const Group& kit = ts::kit_header()->library();
  Group built = build_library(kit, "tockchar__test", {small_cell("tc_inv")});
  // Through the writer and back, as a user of the file would see it.
  Group lib = parse_liberty(to_liberty_text(built), "built.lib");
  EXPECT_EQ(lib.args, std::vector<std::string>{"tockchar__test"});
  for (const auto& n : header_attribute_names()) {
    const Attribute* k = kit.attribute(n);
    const Attribute* w = lib.attribute(n);
    ASSERT_NE(k, nullptr) << n;
    ASSERT_NE(w, nullptr) << "written library has no " << n;
    EXPECT_EQ(w->complex, k->complex) << n;
    ASSERT_EQ(w->values.size(), k->values.size()) << n;
    for (size_t i = 0; i < k->values.size(); ++i) {
      EXPECT_EQ(w->values[i].text, k->values[i].text) << n;
      EXPECT_EQ(w->values[i].quoted, k->values[i].quoted) << n;
    }
  }
  // The default operating conditions and the arcs' template come along.
  ASSERT_NE(lib.child("operating_conditions", *kit.simple("default_operating_conditions")), nullptr);
  EXPECT_NE(lib.child("lu_table_template", "del_1_7_7"), nullptr);
  EXPECT_EQ(lib.children_of("lu_table_template").size(), 1u);
}

TEST(LibraryBuilder, CellHasTheFourPgPinsEachWithAVoltageMap) {
  REQUIRE_KIT();
  Group lib =
      parse_liberty(to_liberty_text(build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")})), "b.lib");
  const Group* cell = lib.child("cell", "tc_inv");
  ASSERT_NE(cell, nullptr);
  std::vector<std::string> names;
  for (const Group* pg : cell->children_of("pg_pin")) {
    ASSERT_FALSE(pg->args.empty());
    names.push_back(pg->args[0]);
    auto vn = pg->simple("voltage_name");
    ASSERT_TRUE(vn) << pg->args[0];
    EXPECT_EQ(*vn, pg->args[0]);
    // The written voltage_map for that name, equal to the kit's.
    const Attribute* vm = nullptr;
    for (const auto& a : lib.attributes)
      if (a.name == "voltage_map" && a.values.size() == 2 && a.values[0].text == *vn) vm = &a;
    ASSERT_NE(vm, nullptr) << "no voltage_map for " << *vn;
    EXPECT_DOUBLE_EQ(std::stod(vm->values[1].text), ts::kit_header()->voltage_map(*vn));
  }
  std::sort(names.begin(), names.end());
  EXPECT_EQ(names, (std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"}));
  EXPECT_EQ(*cell->child("pg_pin", "VPWR")->simple("pg_type"), "primary_power");
  EXPECT_EQ(*cell->child("pg_pin", "VGND")->simple("pg_type"), "primary_ground");
  EXPECT_EQ(*cell->child("pg_pin", "VPB")->simple("pg_type"), "nwell");
  EXPECT_EQ(*cell->child("pg_pin", "VNB")->simple("pg_type"), "pwell");
}

TEST(LibraryBuilder, TablesAreWrittenRowByIndex1) {
  REQUIRE_KIT();
  const CellData cd = small_cell("tc_inv");
  Group lib = parse_liberty(to_liberty_text(build_library(ts::kit_header()->library(), "t", {cd})), "b.lib");
  const Group* timing = lib.child("cell", "tc_inv")->child("pin", "Y")->child("timing");
  ASSERT_NE(timing, nullptr);
  EXPECT_EQ(*timing->simple("related_pin"), "A");
  EXPECT_EQ(*timing->simple("timing_sense"), "negative_unate");
  const auto& arc = cd.outputs[0].arcs[0];
  for (const auto& [name, t] : std::vector<std::pair<std::string, Table2>>{{"cell_rise", arc.cell_rise},
                                                                          {"cell_fall", arc.cell_fall},
                                                                          {"rise_transition", arc.rise_transition},
                                                                          {"fall_transition", arc.fall_transition}}) {
    const Group* g = timing->child(name);
    ASSERT_NE(g, nullptr) << name;
    EXPECT_EQ(g->args, std::vector<std::string>{"del_1_7_7"});
    EXPECT_EQ(parse_number_list(g->attribute("index_1")->values[0].text), t.index_1) << name;
    EXPECT_EQ(parse_number_list(g->attribute("index_2")->values[0].text), t.index_2) << name;
    const auto& rows = g->attribute("values")->values;
    ASSERT_EQ(rows.size(), 3u) << name;
    for (size_t i = 0; i < 3; ++i) {
      auto r = parse_number_list(rows[i].text);
      ASSERT_EQ(r.size(), 3u);
      for (size_t j = 0; j < 3; ++j) EXPECT_NEAR(r[j], t.values[i][j], 1e-10) << name << "[" << i << "][" << j << "]";
    }
  }
  const Group* a = lib.child("cell", "tc_inv")->child("pin", "A");
  EXPECT_DOUBLE_EQ(*a->number("rise_capacitance"), 0.00232);
  EXPECT_DOUBLE_EQ(*a->number("fall_capacitance"), 0.00221);
  EXPECT_NEAR(*a->number("capacitance"), (0.00232 + 0.00221) / 2, 1e-12);
  EXPECT_NEAR(*lib.child("cell", "tc_inv")->number("cell_leakage_power"), (0.0123 + 0.0456) / 2, 1e-12);
}

TEST(ValidateLibrary, MissingPgPinIsRejectedForEachOfTheFour) {
  REQUIRE_KIT();
  const Group good = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
  for (const std::string pg : {"VPWR", "VGND", "VPB", "VNB"}) {
    Group lib = good;
    Group* cell = find(lib, "cell", "tc_inv");
    ASSERT_NE(cell, nullptr);
    auto& ch = cell->children;
    size_t before = ch.size();
    ch.erase(std::remove_if(ch.begin(), ch.end(),
                            [&](const Group& g) { return g.type == "pg_pin" && !g.args.empty() && g.args[0] == pg; }),
             ch.end());
    ASSERT_EQ(ch.size(), before - 1) << pg;
    expect_rejected(lib, "has no pg_pin " + pg);
  }
}

TEST(ValidateLibrary, PgPinWhoseVoltageNameHasNoVoltageMapIsRejected) {
  REQUIRE_KIT();
  const Group good = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
  {
    Group lib = good;
    find(lib, "pg_pin", "VPB")->set_simple("voltage_name", "VPB_UNMAPPED", true);
    expect_rejected(lib, "VPB_UNMAPPED has no voltage_map");
  }
  {  // The same through the library: drop VNB's voltage_map.
    Group lib = good;
    auto& at = lib.attributes;
    at.erase(std::remove_if(at.begin(), at.end(),
                            [](const Attribute& a) {
                              return a.name == "voltage_map" && !a.values.empty() && a.values[0].text == "VNB";
                            }),
             at.end());
    expect_rejected(lib, "voltage_name VNB has no voltage_map");
  }
}

TEST(ValidateLibrary, NegativeCapacitanceIsRejected) {
  REQUIRE_KIT();
  const Group good = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
  for (const char* a : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
    Group lib = good;
    find(lib, "pin", "A")->set_number(a, -0.001);
    expect_rejected(lib, std::string(a) + " is negative");
  }
  // And build_library itself refuses such data.
  CellData cd = small_cell("tc_inv");
  cd.inputs[0].rise_capacitance = -0.002;
  EXPECT_THROW(build_library(ts::kit_header()->library(), "t", {cd}), LibertyError);
}

TEST(ValidateLibrary, NegativeTransitionValueIsRejected) {
  REQUIRE_KIT();
  for (const char* tt : {"rise_transition", "fall_transition"}) {
    Group lib = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
    Group* t = find(lib, tt);
    ASSERT_NE(t, nullptr);
    attr(*t, "values")->values[2].text = join_numbers({0.5, -0.0001, 0.7});
    expect_rejected(lib, std::string(tt) + " holds a negative value");
  }
  CellData cd = small_cell("tc_inv");
  cd.outputs[0].arcs[0].fall_transition.values[1][1] = -0.01;
  EXPECT_THROW(build_library(ts::kit_header()->library(), "t", {cd}), LibertyError);
}

TEST(ValidateLibrary, NegativeLeakageValueIsRejected) {
  REQUIRE_KIT();
  {
    Group lib = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
    find(lib, "leakage_power")->set_number("value", -0.001);
    expect_rejected(lib, "leakage_power: value is negative");
  }
  {
    Group lib = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
    find(lib, "cell", "tc_inv")->set_number("cell_leakage_power", -0.001);
    expect_rejected(lib, "cell_leakage_power is negative");
  }
  CellData cd = small_cell("tc_inv");
  cd.leakage[1].value = -1.0;
  cd.leakage[0].value = -1.0;
  EXPECT_THROW(build_library(ts::kit_header()->library(), "t", {cd}), LibertyError);
}

TEST(ValidateLibrary, NegativeCellFallIsAccepted) {
  REQUIRE_KIT();
  {
    Group lib = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
    attr(*find(lib, "cell_fall"), "values")->values[0].text = join_numbers({-0.0123, 0.01, 0.02});
    attr(*find(lib, "cell_rise"), "values")->values[0].text = join_numbers({-0.002, 0.01, 0.02});
    EXPECT_NO_THROW(validate_library(lib, "test_lib"));
  }
  CellData cd = small_cell("tc_inv");
  cd.outputs[0].arcs[0].cell_fall.values[2][0] = -0.0123;
  Group lib;
  ASSERT_NO_THROW(lib = build_library(ts::kit_header()->library(), "t", {cd}));
  const Group* cf = find(lib, "cell_fall");
  EXPECT_NEAR(parse_number_list(cf->attribute("values")->values[2].text)[0], -0.0123, 1e-12);
}

// The written-and-read library the cases below garble passes as it is.
TEST(ValidateLibrary, AWrittenLibraryReadBackPasses) {
  REQUIRE_KIT();
  ts::TempDir tmp("validate");
  const std::string path = tmp.file("good.lib");
  ts::write_text(path, to_liberty_text(build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")})));
  EXPECT_NO_THROW(validate_library(read_liberty_file(path), path));
}

TEST(ValidateLibrary, AnAttributeThatDoesNotParseIsAnErrorNamingCellAttributeAndLine) {
  REQUIRE_KIT();
  const Group good = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
  struct Case {
    std::string type, arg0, attr, text, anchor, says;
  };
  for (const Case& c : std::vector<Case>{
           {"pin", "A", "capacitance", "abc", "pin (\"A\")", "cell tc_inv pin A: capacitance 'abc' is not a finite number"},
           {"pin", "A", "rise_capacitance", "0.002x", "pin (\"A\")", "cell tc_inv pin A: rise_capacitance '0.002x'"},
           {"pin", "A", "max_transition", "nan", "pin (\"A\")", "cell tc_inv pin A: max_transition 'nan'"},
           {"pin", "Y", "max_capacitance", "inf", "pin (\"Y\")", "cell tc_inv pin Y: max_capacitance 'inf'"},
           {"cell", "tc_inv", "area", "1.2.3", "cell (\"tc_inv\")", "cell tc_inv: area '1.2.3' is not a finite number"},
           {"cell", "tc_inv", "cell_leakage_power", "0.03e", "cell (\"tc_inv\")", "cell tc_inv: cell_leakage_power '0.03e'"},
           {"leakage_power", "", "value", "0.01x", "leakage_power ()", "cell tc_inv leakage_power: value '0.01x'"}}) {
    Group lib = good;
    Group* g = find(lib, c.type, c.arg0);
    ASSERT_NE(g, nullptr) << c.type << " " << c.arg0;
    ASSERT_NE(attr(*g, c.attr), nullptr) << c.attr;
    g->set_simple(c.attr, c.text, false);
    expect_written_library_rejected(lib, c.anchor, c.attr + " : " + c.text, c.says);
  }
}

TEST(ValidateLibrary, ATableRowThatDoesNotParseIsAnErrorNamingCellTableAndLine) {
  REQUIRE_KIT();
  const Group good = build_library(ts::kit_header()->library(), "t", {small_cell("tc_inv")});
  for (const std::string tt : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    for (const std::string row : {"0.1, 0.2x, 0.3", "0.1, , 0.3", "0.1, nan, 0.3", "0.1 0.2 0.3"}) {
      Group lib = good;
      Group* t = find(lib, tt);
      ASSERT_NE(t, nullptr) << tt;
      attr(*t, "values")->values[1].text = row;
      expect_written_library_rejected(lib, tt + " (", "values(", "cell tc_inv pin Y " + tt + " values row 2");
    }
  }
}

// ---- internal power ----

namespace {

// Output pin Y's power for related pin A (rise positive, fall negative, as
// the kit's inverters have), on the kit's power_outputs_1.
InternalPowerData output_power() {
  InternalPowerData p;
  p.related_pin = "A";
  p.template_name = "power_outputs_1";
  p.rise_power = ts::small_table(0.0077, 0.002);
  p.fall_power = ts::small_table(-0.5, 0.003);
  return p;
}

// Input pin A's power on the kit's power_inputs_1: unequal, the rise
// negative, as the kit's nand2 has.
InputPowerData input_power() {
  InputPowerData p;
  p.template_name = "power_inputs_1";
  p.index_1 = {0.01, 0.1224745, 1.5};
  p.rise_power = {-0.0038955, -0.0038845, -0.0037588};
  p.fall_power = {0.0047914, 0.0048257, 0.0048409};
  return p;
}

CellData cell_with_power(const std::string& name, bool out, bool in) {
  CellData c = small_cell(name);
  if (out) c.outputs[0].power.push_back(output_power());
  if (in) c.inputs[0].power = input_power();
  return c;
}

Group written_and_read(const std::vector<CellData>& cells) {
  return parse_liberty(to_liberty_text(build_library(ts::kit_header()->library(), "t", cells)), "b.lib");
}

std::vector<double> numbers_of(const Group& g, const std::string& attr_name, size_t row = 0) {
  const Attribute* a = g.attribute(attr_name);
  if (!a || a->values.size() <= row) return {};
  return parse_number_list(a->values[row].text);
}

}  // namespace

TEST(LibraryBuilder, AnOutputPinsInternalPowerNamesItsRelatedPinAndHoldsBothTablesOnTheGivenTemplate) {
  REQUIRE_KIT();
  const Group lib = written_and_read({cell_with_power("tc_inv", true, false)});
  const Group* y = lib.child("cell", "tc_inv")->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  const auto groups = y->children_of("internal_power");
  ASSERT_EQ(groups.size(), 1u);
  const Group& ip = *groups[0];
  EXPECT_EQ(*ip.simple("related_pin"), "A");
  const InternalPowerData want = output_power();
  for (const auto& [name, t] : std::vector<std::pair<std::string, Table2>>{{"rise_power", want.rise_power},
                                                                          {"fall_power", want.fall_power}}) {
    const Group* g = ip.child(name);
    ASSERT_NE(g, nullptr) << name;
    EXPECT_EQ(g->args, std::vector<std::string>{"power_outputs_1"}) << name;
    EXPECT_EQ(numbers_of(*g, "index_1"), t.index_1) << name;
    EXPECT_EQ(numbers_of(*g, "index_2"), t.index_2) << name;
    ASSERT_EQ(g->attribute("values")->values.size(), t.values.size()) << name;
    for (size_t i = 0; i < t.values.size(); ++i) {
      const auto row = numbers_of(*g, "values", i);
      ASSERT_EQ(row.size(), t.values[i].size()) << name;
      for (size_t j = 0; j < row.size(); ++j) EXPECT_NEAR(row[j], t.values[i][j], 1e-10) << name << "[" << i << "][" << j << "]";
    }
  }
  // The fall table's negative values are written as they are.
  EXPECT_LT(numbers_of(*ip.child("fall_power"), "values", 0)[0], 0.0);
  // No input-pin power was given: pin A has none.
  EXPECT_TRUE(lib.child("cell", "tc_inv")->child("pin", "A")->children_of("internal_power").empty());
}

TEST(LibraryBuilder, AnInputPinsInternalPowerIsOneAxisWithoutRelatedPin) {
  REQUIRE_KIT();
  const Group lib = written_and_read({cell_with_power("tc_inv", false, true)});
  const Group* a = lib.child("cell", "tc_inv")->child("pin", "A");
  const auto groups = a->children_of("internal_power");
  ASSERT_EQ(groups.size(), 1u);
  const Group& ip = *groups[0];
  EXPECT_FALSE(ip.simple("related_pin"));
  EXPECT_EQ(ip.attribute("when"), nullptr);
  const InputPowerData want = input_power();
  for (const auto& [name, v] : std::vector<std::pair<std::string, std::vector<double>>>{{"rise_power", want.rise_power},
                                                                                      {"fall_power", want.fall_power}}) {
    const Group* g = ip.child(name);
    ASSERT_NE(g, nullptr) << name;
    EXPECT_EQ(g->args, std::vector<std::string>{"power_inputs_1"}) << name;
    EXPECT_EQ(numbers_of(*g, "index_1"), want.index_1) << name;
    EXPECT_EQ(g->attribute("index_2"), nullptr) << name;
    ASSERT_EQ(g->attribute("values")->values.size(), 1u) << name;
    const auto row = numbers_of(*g, "values");
    ASSERT_EQ(row.size(), v.size()) << name;
    for (size_t i = 0; i < v.size(); ++i) EXPECT_NEAR(row[i], v[i], 1e-10) << name << "[" << i << "]";
  }
  EXPECT_TRUE(lib.child("cell", "tc_inv")->child("pin", "Y")->children_of("internal_power").empty());
}

TEST(LibraryBuilder, APowerTemplateIsCopiedFromTheKitOnceForEachTemplateUsed) {
  REQUIRE_KIT();
  const Group& kit = ts::kit_header()->library();
  auto names_of = [](const Group& lib) {
    std::vector<std::string> n;
    for (const Group* t : lib.children_of("power_lut_template")) n.push_back(t->args.at(0));
    return n;
  };
  // Two cells using both templates: each copied once, equal to the kit's.
  const Group both = written_and_read({cell_with_power("tc_a", true, true), cell_with_power("tc_b", true, true)});
  EXPECT_EQ(names_of(both), (std::vector<std::string>{"power_outputs_1", "power_inputs_1"}));
  for (const std::string t : {"power_inputs_1", "power_outputs_1"}) {
    const Group* w = both.child("power_lut_template", t);
    const Group* k = kit.child("power_lut_template", t);
    ASSERT_NE(w, nullptr) << t;
    ASSERT_NE(k, nullptr) << t;
    ASSERT_EQ(w->attributes.size(), k->attributes.size()) << t;
    for (size_t i = 0; i < k->attributes.size(); ++i) {
      EXPECT_EQ(w->attributes[i].name, k->attributes[i].name) << t;
      ASSERT_EQ(w->attributes[i].values.size(), k->attributes[i].values.size()) << t;
      for (size_t v = 0; v < k->attributes[i].values.size(); ++v)
        EXPECT_EQ(w->attributes[i].values[v].text, k->attributes[i].values[v].text) << t << " " << k->attributes[i].name;
    }
  }
  // Only the templates used.
  EXPECT_EQ(names_of(written_and_read({cell_with_power("tc_a", true, false)})), std::vector<std::string>{"power_outputs_1"});
  EXPECT_EQ(names_of(written_and_read({cell_with_power("tc_a", false, true)})), std::vector<std::string>{"power_inputs_1"});
  EXPECT_TRUE(names_of(written_and_read({small_cell("tc_a")})).empty());
  // A template the kit lacks.
  CellData bad = cell_with_power("tc_a", true, false);
  bad.outputs[0].power[0].template_name = "power_outputs_9";
  EXPECT_THROW(build_library(kit, "t", {bad}), LibertyError);
  CellData bad_in = cell_with_power("tc_a", false, true);
  bad_in.inputs[0].power->template_name = "power_inputs_9";
  EXPECT_THROW(build_library(kit, "t", {bad_in}), LibertyError);
}

TEST(LibraryBuilder, AnInputPowerTableWithoutOneValueAnIndexPointThrows) {
  REQUIRE_KIT();
  for (bool rise : {true, false}) {
    CellData c = cell_with_power("tc_inv", false, true);
    (rise ? c.inputs[0].power->rise_power : c.inputs[0].power->fall_power).pop_back();
    EXPECT_THROW(build_library(ts::kit_header()->library(), "t", {c}), LibertyError) << rise;
  }
}

TEST(ValidateLibrary, NegativePowerValuesAreAccepted) {
  REQUIRE_KIT();
  CellData c = cell_with_power("tc_inv", true, true);
  for (auto& row : c.outputs[0].power[0].rise_power.values)
    for (auto& v : row) v = -v;
  Group lib;
  ASSERT_NO_THROW(lib = build_library(ts::kit_header()->library(), "t", {c}));
  ts::TempDir tmp("validate");
  const std::string path = tmp.file("negative_power.lib");
  ts::write_text(path, to_liberty_text(lib));
  EXPECT_NO_THROW(validate_library(read_liberty_file(path), path));
}

TEST(ValidateLibrary, AGarbledOrNonFinitePowerValueIsAnErrorNamingCellPinTableAndLine) {
  REQUIRE_KIT();
  // Output pin Y (two-axis, row 2 garbled) and input pin A (one row), each
  // library holding that pin's power only, so each table's name is unique
  // in the written text.
  struct Case {
    bool output;
    size_t row;
    std::string pin;
  };
  for (const Case& c : {Case{true, 1, "Y"}, Case{false, 0, "A"}}) {
    const Group good = build_library(ts::kit_header()->library(), "t", {cell_with_power("tc_inv", c.output, !c.output)});
    for (const std::string table : {"rise_power", "fall_power"})
      for (const std::string row : {"0.1, 0.2x, 0.3", "0.1, , 0.3", "0.1, nan, 0.3", "0.1, inf, 0.3", "0.1, -1e999, 0.3"}) {
        Group lib = good;
        Group* t = find(lib, table);
        ASSERT_NE(t, nullptr) << table;
        attr(*t, "values")->values[c.row].text = row;
        expect_written_library_rejected(lib, table + " (", "values(", "cell tc_inv pin " + c.pin + " " + table);
        // And on the group as built, before any file.
        expect_rejected(lib, "cell tc_inv pin " + c.pin + " " + table);
      }
  }
}

TEST(ValidateLibrary, AnInternalPowerGroupLackingATableOrItsValuesIsRejected) {
  REQUIRE_KIT();
  const Group good = build_library(ts::kit_header()->library(), "t", {cell_with_power("tc_inv", true, false)});
  for (const std::string table : {"rise_power", "fall_power"}) {
    Group lib = good;
    Group* ip = find(lib, "internal_power");
    ASSERT_NE(ip, nullptr);
    auto& ch = ip->children;
    ch.erase(std::remove_if(ch.begin(), ch.end(), [&](const Group& g) { return g.type == table; }), ch.end());
    expect_rejected(lib, "cell tc_inv pin Y internal_power has no " + table);
    Group no_values = good;
    Group* t = find(no_values, table);
    t->attributes.erase(std::remove_if(t->attributes.begin(), t->attributes.end(),
                                       [](const Attribute& a) { return a.name == "values"; }),
                        t->attributes.end());
    expect_rejected(no_values, "cell tc_inv pin Y " + table + " has no values");
  }
}

TEST(LibraryBuilder, ANonFinitePowerValueInTheDataThrows) {
  REQUIRE_KIT();
  const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
  for (double bad : {nan, inf}) {
    CellData out = cell_with_power("tc_inv", true, false);
    out.outputs[0].power[0].fall_power.values[2][1] = bad;
    EXPECT_ANY_THROW(build_library(ts::kit_header()->library(), "t", {out})) << bad;
    CellData in = cell_with_power("tc_inv", false, true);
    in.inputs[0].power->rise_power[1] = bad;
    EXPECT_ANY_THROW(build_library(ts::kit_header()->library(), "t", {in})) << bad;
  }
}

// ---- the flip-flop: ff group, clock pins, constraint timing groups ----

namespace {

CellData dff() { return ts::made_up_dff("tc_dff"); }

const Group& only_child(const Group& g, const std::string& type, const std::string& arg0 = {}) {
  const Group* c = g.child(type, arg0);
  if (!c) throw std::runtime_error(g.type + " has no " + type + " " + arg0);
  return *c;
}

// The timing groups of `pin` whose timing_type is `type`.
std::vector<const Group*> timing_of_type(const Group& pin, const std::string& type) {
  std::vector<const Group*> out;
  for (const Group* t : pin.children_of("timing"))
    if (t->simple("timing_type") == type) out.push_back(t);
  return out;
}

// A two-axis constraint table as written: its template, its own index_1 and
// index_2, one row a point of index_1.
void expect_table(const Group& t, const std::string& tmpl, const Table2& want, const std::string& what) {
  EXPECT_EQ(t.args, std::vector<std::string>{tmpl}) << what;
  EXPECT_EQ(numbers_of(t, "index_1"), want.index_1) << what;
  EXPECT_EQ(numbers_of(t, "index_2"), want.index_2) << what;
  const Attribute* v = t.attribute("values");
  ASSERT_NE(v, nullptr) << what;
  ASSERT_EQ(v->values.size(), want.index_1.size()) << what;
  for (size_t i = 0; i < want.index_1.size(); ++i) {
    const auto row = parse_number_list(v->values[i].text);
    ASSERT_EQ(row.size(), want.index_2.size()) << what << " row " << i;
    for (size_t j = 0; j < row.size(); ++j) EXPECT_NEAR(row[j], want.values[i][j], 5e-11) << what << " [" << i << "][" << j << "]";
  }
}

}  // namespace

TEST(LibraryBuilder, ADffIsWrittenInTheTwinsStructure) {
  REQUIRE_KIT();
  const CellData data = dff();
  const Group lib = written_and_read({data, small_cell("tc_inv")});
  const Group& cell = only_child(lib, "cell", "tc_dff");
  // ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
  const Group& ff = only_child(cell, "ff");
  EXPECT_EQ(ff.args, (std::vector<std::string>{"IQ", "IQ_N"}));
  EXPECT_EQ(ff.simple("clocked_on"), "CLK");
  EXPECT_EQ(ff.simple("next_state"), "D");
  EXPECT_TRUE(ff.attribute("clocked_on")->values[0].quoted);
  // clock : "true" on CLK, "false" on D; none on a combinational cell's pins.
  const Group& clk = only_child(cell, "pin", "CLK");
  const Group& d = only_child(cell, "pin", "D");
  EXPECT_EQ(clk.simple("clock"), "true");
  EXPECT_EQ(d.simple("clock"), "false");
  EXPECT_TRUE(clk.attribute("clock")->values[0].quoted);
  EXPECT_EQ(only_child(only_child(lib, "cell", "tc_inv"), "pin", "A").attribute("clock"), nullptr);
  // CLK: its internal power on power_inputs_1 and one min_pulse_width group.
  const Group& clk_power = only_child(clk, "internal_power");
  EXPECT_EQ(only_child(clk_power, "rise_power").args, std::vector<std::string>{"power_inputs_1"});
  EXPECT_EQ(numbers_of(only_child(clk_power, "fall_power"), "values"), data.inputs[0].power->fall_power);
  const auto mpw = timing_of_type(clk, "min_pulse_width");
  ASSERT_EQ(mpw.size(), 1u);
  EXPECT_EQ(clk.children_of("timing").size(), 1u);
  EXPECT_EQ(mpw[0]->simple("related_pin"), "CLK");
  EXPECT_EQ(mpw[0]->simple("related_output_pin"), "Q");
  EXPECT_EQ(mpw[0]->number("violation_delay_degrade_pct"), 10.5);
  const auto& m = *data.inputs[0].min_pulse_width;
  for (const auto& [tn, want] : {std::pair<std::string, std::vector<double>>{"rise_constraint", m.rise_constraint},
                                 {"fall_constraint", m.fall_constraint}}) {
    const Group& t = only_child(*mpw[0], tn);
    EXPECT_EQ(t.args, std::vector<std::string>{"constraint_3_0_1"}) << tn;
    EXPECT_EQ(numbers_of(t, "index_1"), m.index_1) << tn;
    EXPECT_EQ(t.attribute("index_2"), nullptr) << tn;
    EXPECT_EQ(numbers_of(t, "values"), want) << tn;
  }
  // D: setup_rising and hold_rising, each on vio_3_3_1 with its own axes.
  EXPECT_EQ(d.children_of("timing").size(), 2u);
  for (const auto& k : data.inputs[1].constraints) {
    const auto groups = timing_of_type(d, k.timing_type);
    ASSERT_EQ(groups.size(), 1u) << k.timing_type;
    EXPECT_EQ(groups[0]->simple("related_pin"), "CLK");
    EXPECT_EQ(groups[0]->number("violation_delay_degrade_pct"), 10.5);
    expect_table(only_child(*groups[0], "rise_constraint"), "vio_3_3_1", k.rise_constraint, k.timing_type + " rise");
    expect_table(only_child(*groups[0], "fall_constraint"), "vio_3_3_1", k.fall_constraint, k.timing_type + " fall");
  }
  // Q: the rising_edge, non_unate arc from CLK and its power for CLK.
  const Group& q = only_child(cell, "pin", "Q");
  EXPECT_EQ(q.simple("function"), "IQ");
  const auto edge = timing_of_type(q, "rising_edge");
  ASSERT_EQ(edge.size(), 1u);
  EXPECT_EQ(edge[0]->simple("related_pin"), "CLK");
  EXPECT_EQ(edge[0]->simple("timing_sense"), "non_unate");
  expect_table(only_child(*edge[0], "cell_rise"), "del_1_7_7", data.outputs[0].arcs[0].cell_rise, "Q cell_rise");
  EXPECT_EQ(only_child(q, "internal_power").simple("related_pin"), "CLK");
  // Every template used is defined once, copied from the kit.
  const Group& kit = ts::kit_header()->library();
  for (const char* t : {"del_1_7_7", "vio_3_3_1", "constraint_3_0_1"}) {
    size_t n = 0;
    for (const Group* g : lib.children_of("lu_table_template")) n += g->args == std::vector<std::string>{t};
    EXPECT_EQ(n, 1u) << t;
    ASSERT_NE(kit.child("lu_table_template", t), nullptr) << t;
    EXPECT_EQ(to_liberty_text(only_child(lib, "lu_table_template", t)), to_liberty_text(*kit.child("lu_table_template", t))) << t;
  }
  EXPECT_EQ(lib.children_of("lu_table_template").size(), 3u);
}

TEST(LibraryBuilder, AConstraintTemplateTheKitLacksThrows) {
  REQUIRE_KIT();
  CellData c = dff();
  c.inputs[1].constraints[1].template_name = "vio_9_9_9";
  EXPECT_THROW(build_library(ts::kit_header()->library(), "t", {c}), LibertyError);
  c = dff();
  c.inputs[0].min_pulse_width->template_name = "constraint_9_0_1";
  EXPECT_THROW(build_library(ts::kit_header()->library(), "t", {c}), LibertyError);
}

TEST(LibraryBuilder, AConstraintTableWhoseValuesDoNotFitItsOwnAxesThrows) {
  REQUIRE_KIT();
  const Group& kit = ts::kit_header()->library();
  auto garbled = [&](const std::function<void(CellData&)>& edit) {
    CellData c = dff();
    edit(c);
    return c;
  };
  EXPECT_NO_THROW(build_library(kit, "t", {dff()}));
  EXPECT_THROW(build_library(kit, "t", {garbled([](CellData& c) { c.inputs[1].constraints[0].rise_constraint.values.pop_back(); })}),
               LibertyError);
  EXPECT_THROW(build_library(kit, "t", {garbled([](CellData& c) { c.inputs[1].constraints[1].fall_constraint.values[3].pop_back(); })}),
               LibertyError);
  EXPECT_THROW(build_library(kit, "t", {garbled([](CellData& c) { c.inputs[1].constraints[0].fall_constraint.index_2.clear(); })}),
               LibertyError);
  EXPECT_THROW(build_library(kit, "t", {garbled([](CellData& c) { c.inputs[0].min_pulse_width->fall_constraint.pop_back(); })}),
               LibertyError);
  EXPECT_THROW(build_library(kit, "t", {garbled([](CellData& c) {
                 c.inputs[1].constraints[0].rise_constraint.values[2][4] = std::numeric_limits<double>::quiet_NaN();
               })}),
               std::exception);
}

// Setup and hold may be negative (the made-up hold tables are); a
// min_pulse_width may not: 0 passes, the least negative written number fails.
TEST(ValidateLibrary, NegativeSetupAndHoldAreAcceptedAndANegativeMinPulseWidthIsRejected) {
  REQUIRE_KIT();
  CellData c = dff();
  c.inputs[1].constraints[0].rise_constraint.values[0][0] = -0.0123;
  const Group lib = build_library(ts::kit_header()->library(), "t", {c});
  EXPECT_NO_THROW(validate_library(lib, "t"));
  for (const char* table : {"rise_constraint", "fall_constraint"}) {
    for (double v : {0.0, -1e-10}) {
      Group g = lib;
      Group* clk = find(g, "pin", "CLK");
      ASSERT_NE(clk, nullptr);
      Group* t = find(*clk, table);
      ASSERT_NE(t, nullptr);
      Attribute* vals = attr(*t, "values");
      auto row = parse_number_list(vals->values[0].text);
      row[2] = v;
      vals->values[0].text = join_numbers(row);
      if (v == 0.0) {
        EXPECT_NO_THROW(validate_library(g, "test_lib")) << table;
      } else {
        expect_written_library_rejected(g, std::string(table) + " (\"constraint_3_0_1\")", "values(",
                                        "min_pulse_width " + std::string(table) + " holds a negative value");
      }
    }
  }
}

TEST(ValidateLibrary, AGarbledConstraintTableIsRejectedNamingItsLine) {
  REQUIRE_KIT();
  const Group lib = build_library(ts::kit_header()->library(), "t", {dff()});
  auto hold_rise = [](Group& g) {
    Group* d = find(g, "pin", "D");
    for (auto& t : d->children)
      if (t.type == "timing" && t.simple("timing_type") == "hold_rising") return find(t, "rise_constraint");
    return static_cast<Group*>(nullptr);
  };
  {  // A value that does not parse.
    Group g = lib;
    Attribute* vals = attr(*hold_rise(g), "values");
    vals->values[1].text = ts::replace_once(vals->values[1].text, ",", "x,");
    expect_written_library_rejected(g, "hold_rising", "values(", "rise_constraint values row 2 does not parse");
  }
  {  // A row too few for index_1.
    Group g = lib;
    attr(*hold_rise(g), "values")->values.pop_back();
    expect_written_library_rejected(g, "hold_rising", "values(", "rise_constraint has 5 rows for 6 points of index_1");
  }
  {  // A value too few for index_2.
    Group g = lib;
    Attribute* vals = attr(*hold_rise(g), "values");
    auto row = parse_number_list(vals->values[0].text);
    row.pop_back();
    vals->values[0].text = join_numbers(row);
    expect_written_library_rejected(g, "hold_rising", "values(", "rise_constraint has a row of 7 values for 8 points of index_2");
  }
  {  // No fall_constraint in a setup group.
    Group g = lib;
    Group* d = find(g, "pin", "D");
    for (auto& t : d->children)
      if (t.type == "timing" && t.simple("timing_type") == "setup_rising")
        t.children.erase(std::remove_if(t.children.begin(), t.children.end(),
                                        [](const Group& c) { return c.type == "fall_constraint"; }),
                         t.children.end());
    expect_rejected(g, "setup_rising timing has no fall_constraint");
  }
  {  // An ff group without next_state.
    Group g = lib;
    Group* ff = find(g, "ff");
    ff->attributes.erase(std::remove_if(ff->attributes.begin(), ff->attributes.end(),
                                        [](const Attribute& a) { return a.name == "next_state"; }),
                         ff->attributes.end());
    expect_rejected(g, "ff group has no next_state");
  }
}
