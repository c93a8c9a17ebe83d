// Liberty reader and writer: a written group reads back as itself; the
// reader's syntax (comments, continuations, quoted strings, define lines);
// its errors name the line; number formatting and number lists.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <random>
#include <regex>
#include <stdexcept>
#include <string>

#include "liberty/group.h"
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
