// The kit-median gate's power classes (rise_power, fall_power,
// input_pin_power), the timing key's timing_sense (two groups of one pin
// pair, as mux2's S has), the agreement of the values read off characterised
// data and off the same data written and read back, and the report sections
// every class needs.
#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check/check_error.h"
#include "check/kit_median.h"
#include "kit/kit_header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::check::CheckError;
using tockchar::check::ClassValue;
using tockchar::check::class_values_of_cell;
using tockchar::check::class_values_of_data;
using tockchar::check::kit_median;
using tockchar::check::kit_median_classes;
using tockchar::liberty::Group;

namespace {

constexpr double kLimit = 0.25;

// cls|key -> value; fails the test on a key given twice.
std::map<std::string, double> by_key(const std::vector<ClassValue>& values, const std::string& what) {
  std::map<std::string, double> m;
  for (const auto& v : values) EXPECT_TRUE(m.emplace(v.cls + "|" + v.key, v.value).second) << what << ": " << v.key << " twice";
  return m;
}

std::string n(double v) {
  std::ostringstream o;
  o.precision(12);
  o << v;
  return o.str();
}

// A 2x2 table group with values a..d scaled by `k`.
std::string table(const std::string& type, const std::string& tmpl, double a, double b, double c, double d, double k = 1) {
  return "      " + type + " (\"" + tmpl + "\") { index_1(\"0.01, 1.5\"); index_2(\"0.0005, 0.18\"); values(\"" + n(a * k) +
         ", " + n(b * k) + "\", \"" + n(c * k) + ", " + n(d * k) + "\"); }\n";
}

// A select-like cell: output X has a positive and a negative timing group
// for S (their values differ), an internal_power group for S, and input S
// has its one-axis power; each class scaled by (1 + e[class]).
std::string cell_text(const std::map<std::string, double>& e, bool swap_senses = false) {
  auto k = [&](const std::string& cls) {
    auto it = e.find(cls);
    return 1 + (it == e.end() ? 0.0 : it->second);
  };
  auto timing = [&](const std::string& sense, double base) {
    return "    timing () { related_pin : \"S\"; timing_sense : " + sense + ";\n" +
           table("cell_rise", "del", base, base + 0.01, base + 0.02, base + 0.04, k("cell_rise")) +
           table("cell_fall", "del", base + 0.001, base + 0.011, base + 0.021, base + 0.041, k("cell_fall")) +
           table("rise_transition", "del", base + 0.002, base + 0.012, base + 0.022, base + 0.042, k("rise_transition")) +
           table("fall_transition", "del", base + 0.003, base + 0.013, base + 0.023, base + 0.043, k("fall_transition")) +
           "    }\n";
  };
  const std::string pos = swap_senses ? "negative_unate" : "positive_unate";
  const std::string neg = swap_senses ? "positive_unate" : "negative_unate";
  return "cell (\"c\") {\n"
         "  pin (\"S\") { direction : input; capacitance : 0.002;\n"
         "    internal_power () {\n"
         "      rise_power (\"power_inputs_1\") { index_1(\"0.01, 1.5\"); values(\"" +
         n(-0.0039 * k("input_pin_power")) + ", " + n(-0.0037 * k("input_pin_power")) +
         "\"); }\n"
         "      fall_power (\"power_inputs_1\") { index_1(\"0.01, 1.5\"); values(\"" +
         n(0.0048 * k("input_pin_power")) + ", " + n(0.0049 * k("input_pin_power")) +
         "\"); }\n"
         "    }\n  }\n"
         "  pin (\"X\") { direction : output;\n"
         "    internal_power () { related_pin : \"S\";\n" +
         table("rise_power", "power_outputs_1", 0.0077, 0.29, 0.011, 0.30, k("rise_power")) +
         table("fall_power", "power_outputs_1", -0.002, -0.29, 0.0018, -0.28, k("fall_power")) + "    }\n" +
         timing(pos, 0.02) + timing(neg, 0.05) + "  }\n}\n";
}

Group cell(const std::map<std::string, double>& e, bool swap_senses = false) {
  return tockchar::liberty::parse_liberty(cell_text(e, swap_senses), "planted");
}

}  // namespace

TEST(KitMedianPower, EveryPowerClassIsJudged) {
  const auto& c = kit_median_classes();
  for (const char* cls : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_capacitance", "rise_power",
                          "fall_power", "input_pin_power", "leakage", "setup_rising", "hold_rising", "min_pulse_width"})
    EXPECT_NE(std::find(c.begin(), c.end(), cls), c.end()) << cls;
  EXPECT_EQ(c.size(), 12u);
}

TEST(KitMedianPower, TwoTimingGroupsOfOnePinPairDoNotCollide) {
  const auto values = class_values_of_cell(cell({}), "planted");
  const auto m = by_key(values, "planted");
  // Four tables of four nodes for each of the two senses.
  for (const char* cls : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    const auto count = std::count_if(values.begin(), values.end(), [&](const ClassValue& v) { return v.cls == cls; });
    EXPECT_EQ(count, 8) << cls;
  }
  // Each group pairs with its own sense's group in the twin: ours equal to
  // the twin gives no error, ours with the senses swapped does.
  const auto same = kit_median(cell({}), cell({}), kLimit, "planted");
  for (const char* cls : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    ASSERT_TRUE(same.of(cls).present) << cls;
    EXPECT_EQ(*std::max_element(same.of(cls).errors.begin(), same.of(cls).errors.end()), 0.0) << cls;
  }
  const auto swapped = kit_median(cell({}, true), cell({}), kLimit, "planted");
  EXPECT_GT(swapped.of("cell_rise").median, 0.0);
}

TEST(KitMedianPower, PowerValuesAreJudgedInTheirOwnClassesEachAgainstItsKey) {
  // One class off at a time, above and below the twin: only that class moves.
  for (const char* bad : {"rise_power", "fall_power", "input_pin_power"})
    for (double err : {0.2, -0.3}) {
      const auto r = kit_median(cell({{bad, err}}), cell({}), kLimit, "planted");
      for (const char* cls : {"rise_power", "fall_power", "input_pin_power"}) {
        const auto& c = r.of(cls);
        ASSERT_TRUE(c.present) << cls;
        EXPECT_NEAR(c.median, std::string(cls) == bad ? std::abs(err) : 0.0, 1e-9) << bad << " " << cls;
      }
      EXPECT_EQ(r.of("rise_power").errors.size(), 4u);
      EXPECT_EQ(r.of("fall_power").errors.size(), 4u);
      EXPECT_EQ(r.of("input_pin_power").errors.size(), 4u);
      EXPECT_EQ(r.passed(), std::abs(err) <= kLimit) << bad << " " << err;
    }
}

TEST(KitMedianPower, AnInputPowerValueOnAnotherAxisOrGarbledIsUndecided) {
  std::string other = cell_text({});
  other = ts::replace_once(other, "rise_power (\"power_inputs_1\") { index_1(\"0.01, 1.5\")",
                           "rise_power (\"power_inputs_1\") { index_1(\"0.02, 1.5\")");
  EXPECT_THROW(kit_median(cell({}), tockchar::liberty::parse_liberty(other, "twin"), kLimit, "planted"), CheckError);
  std::string garbled = ts::replace_once(cell_text({}), "-0.0039", "-0.0039x");
  EXPECT_THROW(class_values_of_cell(tockchar::liberty::parse_liberty(garbled, "ours"), "ours"), CheckError);
  std::string two_rows = ts::replace_once(cell_text({}), "values(\"-0.0039, -0.0037\")", "values(\"-0.0039\", \"-0.0037\")");
  EXPECT_THROW(class_values_of_cell(tockchar::liberty::parse_liberty(two_rows, "ours"), "ours"), CheckError);
}

TEST(KitMedianPower, TheReportNeedsASectionForEveryClass) {
  const auto r = kit_median(cell({{"rise_power", 0.1}}), cell({}), kLimit, "planted");
  const std::string report = tockchar::check::kit_median_report(r, "kit median: planted");
  EXPECT_NO_THROW(tockchar::check::require_report_sections(report, "planted"));
  for (const auto& cls : kit_median_classes()) {
    const std::string head = "\n" + cls + ":";
    ASSERT_NE(report.find(head), std::string::npos) << cls << "\n" << report;
    const std::string cut = ts::replace_once(report, head, "\nX" + cls + ":");
    try {
      tockchar::check::require_report_sections(cut, "planted");
      ADD_FAILURE() << "a report without " << cls << " passed";
    } catch (const CheckError& e) {
      EXPECT_NE(std::string(e.what()).find(cls), std::string::npos) << e.what();
    }
  }
}

// The values read off characterised data and off the same data written by
// build_library and read back: the same keys, the same numbers.
TEST(KitMedianPower, ValuesOfTheDataAndOfTheWrittenCellAgreeOnEveryKey) {
  REQUIRE_KIT();
  tockchar::liberty::CellData c = ts::inverter_cell("tc_mux", {3.7536, 0.00232, 0.00221, 0.1812843, 0.0123, 0.0456, 1.0, 0.001});
  c.outputs[0].name = "X";
  c.outputs[0].function = "(A&!S)|(B&S)";
  c.inputs.push_back({"S", 0.0031, 0.0029, 1.5, std::nullopt});
  // S: a positive and a negative arc with their own tables.
  auto s_pos = c.outputs[0].arcs[0];
  s_pos.related_pin = "S";
  s_pos.timing_sense = "positive_unate";
  auto s_neg = s_pos;
  s_neg.timing_sense = "negative_unate";
  s_neg.cell_rise = ts::small_table(0.07, 0.004);
  s_neg.fall_transition = ts::small_table(0.09, 0.006);
  c.outputs[0].arcs.push_back(s_pos);
  c.outputs[0].arcs.push_back(s_neg);
  for (const char* rel : {"A", "S"}) {
    tockchar::liberty::InternalPowerData p;
    p.related_pin = rel;
    p.template_name = "power_outputs_1";
    p.rise_power = ts::small_table(rel[0] == 'A' ? 0.0077 : 0.0081, 0.002);
    p.fall_power = ts::small_table(rel[0] == 'A' ? -0.5 : -0.4, 0.003);
    c.outputs[0].power.push_back(p);
  }
  tockchar::liberty::InputPowerData ip;
  ip.template_name = "power_inputs_1";
  ip.index_1 = {0.01, 0.1224745, 1.5};
  ip.rise_power = {-0.0038955, -0.0038845, -0.0037588};
  ip.fall_power = {0.0047914, 0.0048257, 0.0048409};
  c.inputs[1].power = ip;

  ts::TempDir tmp("kit_median_power");
  const std::string path = tmp.file("written.lib");
  ts::write_liberty_file(path, tockchar::liberty::build_library(ts::kit_header()->library(), "t", {c}));
  const Group lib = tockchar::liberty::read_liberty_file(path);
  const Group* written = lib.child("cell", "tc_mux");
  ASSERT_NE(written, nullptr);

  const auto from_data = by_key(class_values_of_data(c), "data");
  const auto from_file = by_key(class_values_of_cell(*written, path), "file");
  ASSERT_EQ(from_data.size(), from_file.size());
  for (const auto& [key, v] : from_data) {
    auto it = from_file.find(key);
    ASSERT_NE(it, from_file.end()) << key << " is in the data's values but not the written cell's";
    EXPECT_NEAR(it->second, v, 1e-9 + 1e-9 * std::abs(v)) << key;
  }
  // Every class this cell holds is there: S's two timing groups, two
  // related pins' power, one input's power.
  std::map<std::string, int> per_class;
  for (const auto& [key, v] : from_data) ++per_class[key.substr(0, key.find('|'))];
  EXPECT_EQ(per_class["cell_rise"], 27);
  EXPECT_EQ(per_class["rise_power"], 18);
  EXPECT_EQ(per_class["fall_power"], 18);
  EXPECT_EQ(per_class["input_pin_power"], 6);
  EXPECT_EQ(per_class["pin_capacitance"], 6);
  EXPECT_EQ(per_class["leakage"], 3);
  // And the gate pairs the two with no error.
  EXPECT_NO_THROW({
    const auto r = kit_median(class_values_of_data(c), class_values_of_cell(*written, path), kLimit, "agree");
    EXPECT_TRUE(r.passed());
    EXPECT_NEAR(r.of("input_pin_power").median, 0.0, 1e-9);
  });
}
