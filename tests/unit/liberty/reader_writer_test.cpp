// Liberty reader and writer: a written group reads back as itself; the
// reader's syntax (comments, continuations, quoted strings, define lines);
// its errors name the line; number formatting and number lists; a made-up
// flip-flop written by build_library and read back by cell_data_of.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <random>
#include <regex>
#include <stdexcept>
#include <string>

#include "kit/kit_header.h"
#include "liberty/dff_cell.h"
#include "liberty/group.h"
#include "liberty/library_builder.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using namespace tockchar::liberty;

namespace {

// Same structure and text, line numbers aside.
void expect_same(const Group& a, const Group& b, const std::string& where) {
  EXPECT_EQ(a.type, b.type) << where;
  EXPECT_EQ(a.args, b.args) << where;
  ASSERT_EQ(a.attributes.size(), b.attributes.size()) << where;
  for (size_t i = 0; i < a.attributes.size(); ++i) {
    const auto& x = a.attributes[i];
    const auto& y = b.attributes[i];
    const std::string w = where + "/" + x.name;
    EXPECT_EQ(x.name, y.name) << w;
    EXPECT_EQ(x.complex, y.complex) << w;
    ASSERT_EQ(x.values.size(), y.values.size()) << w;
    for (size_t k = 0; k < x.values.size(); ++k) {
      EXPECT_EQ(x.values[k].text, y.values[k].text) << w << "[" << k << "]";
      EXPECT_EQ(x.values[k].quoted, y.values[k].quoted) << w << "[" << k << "]";
    }
  }
  ASSERT_EQ(a.children.size(), b.children.size()) << where;
  for (size_t i = 0; i < a.children.size(); ++i)
    expect_same(a.children[i], b.children[i], where + "/" + a.children[i].type);
}

Group sample_library() {
  std::mt19937 rng{42};
  std::uniform_real_distribution<double> val(-0.05, 1.5);
  Group lib;
  lib.type = "library";
  lib.args = {"tockchar__test"};
  lib.set_simple("delay_model", "table_lookup", true);
  lib.set_simple("time_unit", "1ns", true);
  lib.add_complex("capacitive_load_unit", {Value{"1.0000000000", false}, Value{"pf", true}});
  lib.set_number("nom_voltage", 1.8);
  lib.set_simple("default_wire_load_mode", "top", false);
  lib.add_complex("voltage_map", {Value{"VPWR", true}, Value{"1.8000000000", false}});
  lib.add_complex("define", {Value{"sim_opt", false}, Value{"timing", false}, Value{"string", false}});
  Group cell;
  cell.type = "cell";
  cell.args = {"inv_1"};
  cell.set_number("area", 3.7536);
  Group pin;
  pin.type = "pin";
  pin.args = {"Y"};
  pin.set_simple("direction", "output", false);
  pin.set_simple("function", "(!A)", true);
  Group timing;
  timing.type = "timing";  // a group without arguments
  timing.set_simple("related_pin", "A", true);
  Group table;
  table.type = "cell_rise";
  table.args = {"del_1_7_7"};
  table.add_complex("index_1", {Value{join_numbers({0.01, 0.1, 1.5}), true}});
  table.add_complex("index_2", {Value{join_numbers({0.0005, 0.01, 0.18}), true}});
  std::vector<Value> rows;
  for (int i = 0; i < 3; ++i) rows.push_back(Value{join_numbers({val(rng), val(rng), val(rng)}), true});
  table.add_complex("values", rows);
  timing.add_child(table);
  pin.add_child(timing);
  cell.add_child(pin);
  lib.add_child(cell);
  return lib;
}

// "file:N:" at the start of a LibertyError message: the line N, or -1.
int error_line(const std::string& what, const std::string& file) {
  std::smatch m;
  std::regex re("^" + std::regex_replace(file, std::regex(R"([.^$|()\[\]{}*+?\\])"), R"(\$&)") + R"(:(\d+):)");
  if (!std::regex_search(what, m, re)) return -1;
  return std::stoi(m[1]);
}

int thrown_line(const std::string& text, const std::string& file = "t.lib") {
  try {
    parse_liberty(text, file);
  } catch (const LibertyError& e) {
    return error_line(e.what(), file);
  }
  return -2;  // did not throw
}

}  // namespace

TEST(LibertyRoundTrip, WrittenGroupReadsBackWithTheSameAttributesAndValues) {
  const Group lib = sample_library();
  const std::string text = to_liberty_text(lib);
  Group back = parse_liberty(text, "round_trip.lib");
  expect_same(lib, back, "library");
  // And the same text again when written a second time.
  EXPECT_EQ(to_liberty_text(back), text);
}

TEST(LibertyRoundTrip, WrittenFileReadsBackFromDisk) {
  ts::TempDir tmp;
  const Group lib = sample_library();
  const std::string path = tmp.file("lib.lib");
  tockchar::testing_support::write_liberty_file(path, lib);
  expect_same(lib, read_liberty_file(path), "library");
}

TEST(LibertyRoundTrip, TableRowsAreWrittenOneToALineWithContinuations) {
  const std::string text = to_liberty_text(sample_library());
  // Three rows: two ", \" continuations inside the values(...) attribute.
  auto v = text.find("values(");
  ASSERT_NE(v, std::string::npos);
  auto end = text.find(");", v);
  const std::string values = text.substr(v, end - v);
  size_t n = 0;
  for (size_t p = values.find(", \\\n"); p != std::string::npos; p = values.find(", \\\n", p + 1)) ++n;
  EXPECT_EQ(n, 2u) << values;
}

TEST(LibertyReader, NumbersAndLinesOfAttributesAndGroupsAreKept) {
  const std::string text =
      "library (\"L\") {\n"           // 1
      "    time_unit : \"1ns\";\n"    // 2
      "    nom_voltage : 1.80;\n"     // 3
      "    cell (\"c\") {\n"          // 4
      "        area : 3.75;\n"        // 5
      "    }\n"                       // 6
      "}\n";
  Group g = parse_liberty(text, "t.lib");
  EXPECT_EQ(g.type, "library");
  EXPECT_EQ(g.args, std::vector<std::string>{"L"});
  EXPECT_EQ(g.line, 1);
  EXPECT_EQ(g.attribute("time_unit")->line, 2);
  EXPECT_EQ(*g.simple("time_unit"), "1ns");
  EXPECT_TRUE(g.attribute("time_unit")->values[0].quoted);
  EXPECT_DOUBLE_EQ(*g.number("nom_voltage"), 1.8);
  EXPECT_FALSE(g.number("time_unit"));  // "1ns" is not a number
  EXPECT_FALSE(g.simple("no_such"));
  const Group* c = g.child("cell", "c");
  ASSERT_NE(c, nullptr);
  EXPECT_EQ(c->line, 4);
  EXPECT_EQ(c->attribute("area")->line, 5);
  EXPECT_EQ(g.child("cell", "d"), nullptr);
  EXPECT_EQ(g.child("cell"), c);
  EXPECT_EQ(g.children_of("cell").size(), 1u);
}

TEST(LibertyReader, CommentsAreDroppedAndCountedInLineNumbers) {
  const std::string text =
      "/* a header comment\n"          // 1
      "   over three lines */\n"        // 2
      "library (L) { // trailing\n"     // 3
      "    // a whole-line comment\n"   // 4
      "    a : 1; /* inline */ b : 2;\n"  // 5
      "    /* x */ c : \"3\";\n"        // 6
      "}\n";
  Group g = parse_liberty(text, "t.lib");
  EXPECT_EQ(g.line, 3);
  ASSERT_EQ(g.attributes.size(), 3u);
  EXPECT_EQ(g.attributes[0].name, "a");
  EXPECT_EQ(g.attributes[0].line, 5);
  EXPECT_EQ(g.attributes[1].name, "b");
  EXPECT_EQ(g.attributes[1].line, 5);
  EXPECT_EQ(g.attributes[2].name, "c");
  EXPECT_EQ(g.attributes[2].line, 6);
  EXPECT_EQ(*g.simple("c"), "3");
}

TEST(LibertyReader, BackslashContinuationsJoinLinesAndKeepTheCount) {
  const std::string text =
      "library (L) {\n"                     // 1
      "    values(\"1, 2\", \\\n"            // 2
      "           \"3, 4\", \\\r\n"          // 3  (CRLF after the backslash)
      "           \"5, 6\");\n"              // 4
      "    after : 1;\n"                     // 5
      "}\n";
  Group g = parse_liberty(text, "t.lib");
  const Attribute* v = g.attribute("values");
  ASSERT_NE(v, nullptr);
  EXPECT_TRUE(v->complex);
  ASSERT_EQ(v->values.size(), 3u);
  EXPECT_EQ(v->values[0].text, "1, 2");
  EXPECT_EQ(v->values[2].text, "5, 6");
  EXPECT_EQ(parse_number_list(v->values[1].text), (std::vector<double>{3, 4}));
  EXPECT_EQ(g.attribute("after")->line, 5);
}

TEST(LibertyReader, QuotedStringsKeepDelimitersAndSpaces) {
  const std::string text =
      "library (\"a b\") {\n"
      "    bus_naming_style : \"%s[%d]\";\n"
      "    odd : \"x, y; z: (w) {v}\";\n"
      "    function : \"(A&B) | !C\";\n"
      "    empty : \"\";\n"
      "}\n";
  Group g = parse_liberty(text, "t.lib");
  EXPECT_EQ(g.args, std::vector<std::string>{"a b"});
  EXPECT_EQ(*g.simple("bus_naming_style"), "%s[%d]");
  EXPECT_EQ(*g.simple("odd"), "x, y; z: (w) {v}");
  EXPECT_EQ(*g.simple("function"), "(A&B) | !C");
  EXPECT_EQ(*g.simple("empty"), "");
  EXPECT_TRUE(g.attribute("empty")->values[0].quoted);
}

TEST(LibertyReader, DefineLinesAreComplexAttributesOfThreeWords) {
  const std::string text =
      "library (L) {\n"
      "    define(def_sim_opt,library,string);\n"
      "    define (violation_delay_degrade_pct, timing, string);\n"
      "    technology(\"cmos\");\n"
      "}\n";
  Group g = parse_liberty(text, "t.lib");
  ASSERT_EQ(g.attributes.size(), 3u);
  for (int i = 0; i < 2; ++i) {
    EXPECT_EQ(g.attributes[i].name, "define");
    EXPECT_TRUE(g.attributes[i].complex);
    ASSERT_EQ(g.attributes[i].values.size(), 3u);
    EXPECT_FALSE(g.attributes[i].values[0].quoted);
  }
  EXPECT_EQ(g.attributes[0].values[0].text, "def_sim_opt");
  EXPECT_EQ(g.attributes[1].values[1].text, "timing");
  EXPECT_EQ(g.attributes[1].values[2].text, "string");
  EXPECT_TRUE(g.attribute("technology")->values[0].quoted);
}

TEST(LibertyReader, TruncatedFileThrowsWithALineNumber) {
  const std::string whole =
      "library (L) {\n"     // 1
      "    a : 1;\n"        // 2
      "    cell (c) {\n"    // 3
      "        b : 2;\n"    // 4
      "    }\n"             // 5
      "}\n";
  EXPECT_NO_THROW(parse_liberty(whole, "t.lib"));
  // Cut after line 4: the cell group and the library are open.
  const std::string cut = whole.substr(0, whole.find("    }\n"));
  try {
    parse_liberty(cut, "t.lib");
    FAIL() << "a truncated file was read";
  } catch (const LibertyError& e) {
    EXPECT_GT(error_line(e.what(), "t.lib"), 0) << e.what();
    EXPECT_NE(std::string(e.what()).find("line 3"), std::string::npos) << e.what();
  }
  // Cut inside a string and inside a comment: the line the string or comment opens.
  EXPECT_EQ(thrown_line("library (L) {\n  a : 1;\n  b : \"open\n"), 3);
  EXPECT_EQ(thrown_line("library (L) {\n  a : 1;\n  /* open\n\n"), 3);
  // Cut inside an attribute's arguments.
  EXPECT_GT(thrown_line("library (L) {\n  index_1(\"1, 2\""), 0);
  EXPECT_GT(thrown_line(""), 0);
}

TEST(LibertyReader, StrayCharacterThrowsWithItsLine) {
  EXPECT_EQ(thrown_line("library (L) {\n  a : 1;\n  ) b : 2;\n}\n"), 3);
  EXPECT_EQ(thrown_line("library (L) {\n  a : 1;\n}\n}\n"), 4);
  EXPECT_EQ(thrown_line("library (L) {\n  a : 1;\n  b : ;\n}\n"), 3);
  EXPECT_EQ(thrown_line("library (L) {\n\n  index_1(\"1\" ; \"2\");\n}\n"), 3);
  EXPECT_EQ(thrown_line("library (L) {\n  a : 1;\n  , \n}\n"), 3);
  EXPECT_EQ(thrown_line("library (L) {\n  a b c\n}\n"), 2);
  EXPECT_EQ(thrown_line("library (L) {\n}\nlibrary (M) {\n}\n"), 3);
}

TEST(LibertyReader, MissingFileThrows) { EXPECT_THROW(read_liberty_file("/nonexistent/tockchar.lib"), LibertyError); }

TEST(FormatNumber, FixedNotationWithTenDigits) {
  EXPECT_EQ(format_number(0.0143656), "0.0143656000");
  EXPECT_EQ(format_number(0.0), "0.0000000000");
  EXPECT_EQ(format_number(-0.0), "0.0000000000");
  EXPECT_EQ(format_number(-1e-12), "0.0000000000");  // no "-0.000..."
  EXPECT_EQ(format_number(1.5), "1.500000000");
  EXPECT_EQ(format_number(-2.5), "-2.500000000");
  EXPECT_EQ(format_number(25.0), "25.00000000");
  EXPECT_EQ(format_number(1.8), "1.800000000");
  EXPECT_EQ(format_number(123456.7), "123456.7000");
  EXPECT_EQ(format_number(50.0, 4), "50.00");
  EXPECT_EQ(format_number(0.2, 4), "0.2000");
}

TEST(FormatNumber, NonFiniteThrows) {
  EXPECT_THROW(format_number(std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
  EXPECT_THROW(format_number(std::numeric_limits<double>::infinity()), std::invalid_argument);
}

TEST(FormatNumber, ValuesReadBackWithinTheLastDigit) {
  std::mt19937 rng{42};
  std::uniform_real_distribution<double> mant(-1.0, 1.0);
  std::uniform_int_distribution<int> exp10(-4, 4);
  for (int k = 0; k < 500; ++k) {
    double v = mant(rng) * std::pow(10.0, exp10(rng));
    double back = std::stod(format_number(v));
    double a = std::fabs(v);
    double ulp = a >= 1 ? std::pow(10.0, -(10 - (std::floor(std::log10(a)) + 1))) : 1e-10;
    EXPECT_LE(std::fabs(back - v), 0.5 * ulp + 1e-15) << v << " -> " << format_number(v);
  }
}

TEST(NumberList, ParsesCommaSeparatedNumbers) {
  EXPECT_EQ(parse_number_list("0.01, 0.02,0.5 ,  1e-3"), (std::vector<double>{0.01, 0.02, 0.5, 1e-3}));
  EXPECT_EQ(parse_number_list("-1.5"), (std::vector<double>{-1.5}));
  EXPECT_EQ(join_numbers({0.01, 1.5}), "0.0100000000, 1.500000000");
  EXPECT_EQ(parse_number_list(join_numbers({0.0005, 0.18, 1.5})), (std::vector<double>{0.0005, 0.18, 1.5}));
}

TEST(NumberList, BadNumberThrows) {
  EXPECT_THROW(parse_number_list("1, x, 3"), std::invalid_argument);
  EXPECT_THROW(parse_number_list("1, , 3"), std::invalid_argument);
  EXPECT_THROW(parse_number_list("1 2, 3"), std::invalid_argument);
  EXPECT_THROW(parse_number_list("1ns, 2"), std::invalid_argument);
}

// ---- a flip-flop's CellData, written and read back by cell_data_of ----

namespace {

// Numbers are written with ten decimals: back within half the last digit.
constexpr double kWritten = 5.1e-11;

void expect_numbers(const std::vector<double>& got, const std::vector<double>& want, const std::string& what) {
  ASSERT_EQ(got.size(), want.size()) << what;
  for (size_t i = 0; i < want.size(); ++i) EXPECT_NEAR(got[i], want[i], kWritten) << what << "[" << i << "]";
}

void expect_table(const tockchar::fit::Table2& got, const tockchar::fit::Table2& want, const std::string& what) {
  expect_numbers(got.index_1, want.index_1, what + " index_1");
  expect_numbers(got.index_2, want.index_2, what + " index_2");
  ASSERT_EQ(got.values.size(), want.values.size()) << what;
  for (size_t i = 0; i < want.values.size(); ++i) expect_numbers(got.values[i], want.values[i], what + " row " + std::to_string(i));
}

// Every number of the made-up cell, to show that no two are equal (so that a
// value read into the wrong place cannot pass).
std::vector<double> every_number(const CellData& c) {
  std::vector<double> v{c.area};
  auto table = [&](const tockchar::fit::Table2& t) {
    for (const auto& r : t.values) v.insert(v.end(), r.begin(), r.end());
  };
  for (const auto& in : c.inputs) {
    v.insert(v.end(), {in.rise_capacitance, in.fall_capacitance, in.max_transition});
    if (in.power) {
      v.insert(v.end(), in.power->rise_power.begin(), in.power->rise_power.end());
      v.insert(v.end(), in.power->fall_power.begin(), in.power->fall_power.end());
    }
    for (const auto& k : in.constraints) {
      table(k.rise_constraint);
      table(k.fall_constraint);
    }
    if (in.min_pulse_width) {
      v.insert(v.end(), in.min_pulse_width->rise_constraint.begin(), in.min_pulse_width->rise_constraint.end());
      v.insert(v.end(), in.min_pulse_width->fall_constraint.begin(), in.min_pulse_width->fall_constraint.end());
    }
  }
  for (const auto& o : c.outputs) {
    v.push_back(o.max_capacitance);
    for (const auto& a : o.arcs)
      for (const auto* t : {&a.cell_rise, &a.cell_fall, &a.rise_transition, &a.fall_transition}) table(*t);
    for (const auto& p : o.power) {
      table(p.rise_power);
      table(p.fall_power);
    }
  }
  for (const auto& l : c.leakage) v.push_back(l.value);
  return v;
}

CellData read_back(const CellData& c, std::string* text = nullptr) {
  const Group lib = build_library(ts::kit_header()->library(), "tc_dff_lib", {c});
  const std::string written = to_liberty_text(lib);
  if (text) *text = written;
  const Group back = parse_liberty(written, "tc_dff.lib");
  const Group* cell = back.child("cell", c.name);
  if (!cell) throw std::runtime_error("no cell " + c.name + " in the written library");
  return cell_data_of(*cell, "tc_dff.lib");
}

}  // namespace

TEST(LibertyRoundTrip, TheMadeUpDffHoldsNoTwoEqualNumbersAndConstraintAxesOfUnequalLengths) {
  const CellData c = ts::made_up_dff("tc_dff");
  auto v = every_number(c);
  const size_t n = v.size();
  std::sort(v.begin(), v.end());
  EXPECT_EQ(std::unique(v.begin(), v.end()) - v.begin(), static_cast<std::ptrdiff_t>(n));
  for (const auto& k : c.inputs[1].constraints)
    for (const auto* t : {&k.rise_constraint, &k.fall_constraint}) EXPECT_NE(t->index_1.size(), t->index_2.size());
}

TEST(LibertyRoundTrip, ADffCellDataReadsBackAsItself) {
  REQUIRE_KIT();
  const CellData want = ts::made_up_dff("tc_dff");
  const CellData got = read_back(want);
  EXPECT_EQ(got.name, want.name);
  EXPECT_NEAR(got.area, want.area, kWritten);
  ASSERT_TRUE(got.ff);
  EXPECT_EQ(got.ff->state, "IQ");
  EXPECT_EQ(got.ff->state_n, "IQ_N");
  EXPECT_EQ(got.ff->clocked_on, "CLK");
  EXPECT_EQ(got.ff->next_state, "D");
  ASSERT_EQ(got.inputs.size(), want.inputs.size());
  for (size_t p = 0; p < want.inputs.size(); ++p) {
    const auto& g = got.inputs[p];
    const auto& w = want.inputs[p];
    EXPECT_EQ(g.name, w.name);
    EXPECT_EQ(g.clock, w.clock) << w.name;
    EXPECT_NEAR(g.rise_capacitance, w.rise_capacitance, kWritten) << w.name;
    EXPECT_NEAR(g.fall_capacitance, w.fall_capacitance, kWritten) << w.name;
    EXPECT_NEAR(g.max_transition, w.max_transition, kWritten) << w.name;
    ASSERT_EQ(g.power.has_value(), w.power.has_value()) << w.name;
    if (w.power) {
      EXPECT_EQ(g.power->template_name, w.power->template_name);
      expect_numbers(g.power->index_1, w.power->index_1, w.name + " power index_1");
      expect_numbers(g.power->rise_power, w.power->rise_power, w.name + " rise_power");
      expect_numbers(g.power->fall_power, w.power->fall_power, w.name + " fall_power");
    }
    ASSERT_EQ(g.min_pulse_width.has_value(), w.min_pulse_width.has_value()) << w.name;
    if (w.min_pulse_width) {
      const auto& gm = *g.min_pulse_width;
      const auto& wm = *w.min_pulse_width;
      EXPECT_EQ(gm.related_pin, wm.related_pin);
      EXPECT_EQ(gm.related_output_pin, wm.related_output_pin);
      EXPECT_EQ(gm.template_name, wm.template_name);
      EXPECT_NEAR(gm.violation_delay_degrade_pct, wm.violation_delay_degrade_pct, kWritten);
      expect_numbers(gm.index_1, wm.index_1, "min_pulse_width index_1");
      expect_numbers(gm.rise_constraint, wm.rise_constraint, "min_pulse_width rise_constraint");
      expect_numbers(gm.fall_constraint, wm.fall_constraint, "min_pulse_width fall_constraint");
    }
    ASSERT_EQ(g.constraints.size(), w.constraints.size()) << w.name;
    for (size_t k = 0; k < w.constraints.size(); ++k) {
      const auto& gk = g.constraints[k];
      const auto& wk = w.constraints[k];
      EXPECT_EQ(gk.related_pin, wk.related_pin);
      EXPECT_EQ(gk.timing_type, wk.timing_type);
      EXPECT_EQ(gk.template_name, wk.template_name);
      EXPECT_NEAR(gk.violation_delay_degrade_pct, wk.violation_delay_degrade_pct, kWritten);
      expect_table(gk.rise_constraint, wk.rise_constraint, wk.timing_type + " rise_constraint");
      expect_table(gk.fall_constraint, wk.fall_constraint, wk.timing_type + " fall_constraint");
    }
  }
  ASSERT_EQ(got.outputs.size(), 1u);
  const auto& q = got.outputs[0];
  const auto& wq = want.outputs[0];
  EXPECT_EQ(q.name, "Q");
  EXPECT_EQ(q.function, "IQ");
  EXPECT_NEAR(q.max_capacitance, wq.max_capacitance, kWritten);
  ASSERT_TRUE(q.max_transition);
  EXPECT_NEAR(*q.max_transition, *wq.max_transition, kWritten);
  ASSERT_EQ(q.arcs.size(), 1u);
  EXPECT_EQ(q.arcs[0].related_pin, "CLK");
  EXPECT_EQ(q.arcs[0].timing_type, "rising_edge");
  EXPECT_EQ(q.arcs[0].timing_sense, "non_unate");
  EXPECT_EQ(q.arcs[0].template_name, "del_1_7_7");
  expect_table(q.arcs[0].cell_rise, wq.arcs[0].cell_rise, "cell_rise");
  expect_table(q.arcs[0].cell_fall, wq.arcs[0].cell_fall, "cell_fall");
  expect_table(q.arcs[0].rise_transition, wq.arcs[0].rise_transition, "rise_transition");
  expect_table(q.arcs[0].fall_transition, wq.arcs[0].fall_transition, "fall_transition");
  ASSERT_EQ(q.power.size(), 1u);
  EXPECT_EQ(q.power[0].related_pin, "CLK");
  expect_table(q.power[0].rise_power, wq.power[0].rise_power, "rise_power");
  expect_table(q.power[0].fall_power, wq.power[0].fall_power, "fall_power");
  ASSERT_EQ(got.leakage.size(), want.leakage.size());
  for (size_t k = 0; k < want.leakage.size(); ++k) {
    EXPECT_EQ(got.leakage[k].when, want.leakage[k].when);
    EXPECT_NEAR(got.leakage[k].value, want.leakage[k].value, kWritten);
  }
}

// A constraint table without its index_2, or with a value too few, and an ff
// group without next_state: the reader throws naming the line, never guesses.
TEST(LibertyRoundTrip, AGarbledDffCellIsRejectedByTheReaderWithItsLine) {
  REQUIRE_KIT();
  std::string text;
  read_back(ts::made_up_dff("tc_dff"), &text);
  auto rejected = [&](const std::string& garbled, const std::string& says) {
    const Group back = parse_liberty(garbled, "garbled.lib");
    try {
      cell_data_of(*back.child("cell", "tc_dff"), "garbled.lib");
      ADD_FAILURE() << "cell_data_of accepted a cell that should say '" << says << "'";
    } catch (const LibertyError& e) {
      EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
      EXPECT_EQ(std::string(e.what()).rfind("garbled.lib:", 0), 0u) << e.what();
      EXPECT_EQ(std::string(e.what()).rfind("garbled.lib:0:", 0), std::string::npos) << e.what();
    }
  };
  const size_t setup = text.find("setup_rising");
  ASSERT_NE(setup, std::string::npos);
  const size_t index_2 = text.find("index_2(", setup);
  const size_t eol = text.find('\n', index_2);
  rejected(text.substr(0, index_2) + text.substr(eol + 1), "rise_constraint has no index_2");
  const size_t values = text.find("values(\"", setup);
  rejected(text.substr(0, values + 8) + text.substr(text.find(", ", values) + 2), "rise_constraint columns do not match index_2");
  rejected(ts::replace_once(text, "next_state : \"D\";", ""), "ff has no next_state");
  rejected(ts::replace_once(text, "clock : \"true\";", "clock : \"yes\";"), "clock is 'yes'");
}
