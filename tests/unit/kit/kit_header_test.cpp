// The kit header: the real sky130_fd_sc_hd tt Liberty under $PDK_ROOT, its
// thresholds, units and the twin's delay grid.
#include "kit/kit_header.h"

#include <gtest/gtest.h>

#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/group.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::kit::DelayGrid;
using tockchar::kit::KitHeader;
using tockchar::kit::parse_unit;
using tockchar::kit::unit_scale;
using tockchar::liberty::LibertyError;

namespace {

// ---- tests/cases/kit/header_only.lib, and copies of it with one line garbled ----

std::string header_case() { return ts::repo_path("tests/cases/kit/header_only.lib"); }

// 1-based number of the line of `text` that holds `part`; 0 when none does.
int line_holding(const std::string& text, const std::string& part) {
  int n = 1;
  for (size_t at = 0; at < text.size();) {
    const size_t nl = text.find('\n', at);
    const std::string line = text.substr(at, nl == std::string::npos ? std::string::npos : nl - at);
    if (line.find(part) != std::string::npos) return n;
    if (nl == std::string::npos) break;
    at = nl + 1;
    ++n;
  }
  return 0;
}

// Writes header_only.lib with `from` replaced by `to` into `tmp`, then
// KitHeader::read must throw a LibertyError naming that file, the line of
// `to` and `says`.
void expect_garbled_header_refused(const std::string& from, const std::string& to, const std::string& says) {
  ts::TempDir tmp("kit_header");
  const std::string text = ts::replace_once(ts::read_text(header_case()), from, to);
  const std::string path = tmp.file("header_garbled.lib");
  ts::write_text(path, text);
  const int line = line_holding(text, to);
  ASSERT_GT(line, 0) << to;
  try {
    KitHeader::read(path);
    ADD_FAILURE() << "KitHeader::read accepted '" << to << "'";
  } catch (const LibertyError& e) {
    const std::string what = e.what();
    EXPECT_NE(what.find(path + ":" + std::to_string(line) + ":"), std::string::npos) << what;
    EXPECT_NE(what.find(says), std::string::npos) << what;
  }
}

const char* const kTwin = "sky130_fd_sc_hd__inv_1";

// The numbers inside the first `name("...")` on or after line `from`.
std::vector<double> quoted_numbers_after(const std::vector<std::string>& lines, size_t from, const std::string& name,
                                         size_t* found_at) {
  for (size_t i = from; i < lines.size(); ++i) {
    auto p = lines[i].find(name + "(\"");
    if (p == std::string::npos) continue;
    auto b = p + name.size() + 2;
    auto e = lines[i].find('"', b);
    std::string list = lines[i].substr(b, e - b);
    std::vector<double> out;
    size_t k = 0;
    while (k < list.size()) {
      size_t c = list.find(',', k);
      if (c == std::string::npos) c = list.size();
      out.push_back(std::stod(list.substr(k, c - k)));
      k = c + 1;
    }
    *found_at = i;
    return out;
  }
  *found_at = lines.size();
  return {};
}

}  // namespace

TEST(KitHeader, ThresholdsAreHalfSupplyAndTwentyEightyWithUnitDerate) {
  REQUIRE_KIT();
  const auto& t = ts::kit_header()->thresholds();
  EXPECT_DOUBLE_EQ(t.input_rise, 0.5);
  EXPECT_DOUBLE_EQ(t.input_fall, 0.5);
  EXPECT_DOUBLE_EQ(t.output_rise, 0.5);
  EXPECT_DOUBLE_EQ(t.output_fall, 0.5);
  EXPECT_DOUBLE_EQ(t.slew_lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(t.slew_lower_fall, 0.2);
  EXPECT_DOUBLE_EQ(t.slew_upper_rise, 0.8);
  EXPECT_DOUBLE_EQ(t.slew_upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(t.slew_derate, 1.0);
}

TEST(KitHeader, UnitsAreNanosecondPicofaradNanowatt) {
  REQUIRE_KIT();
  const auto& u = ts::kit_header()->units();
  EXPECT_DOUBLE_EQ(u.time, 1e-9);
  EXPECT_DOUBLE_EQ(u.capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(u.leakage_power, 1e-9);
  EXPECT_DOUBLE_EQ(u.voltage, 1.0);
  EXPECT_DOUBLE_EQ(u.current, 1e-3);
}

TEST(KitHeader, VoltageMapGivesTheSupplyAndRefusesAnUnknownName) {
  REQUIRE_KIT();
  EXPECT_DOUBLE_EQ(ts::kit_header()->voltage_map("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(ts::kit_header()->voltage_map("VPB"), 1.8);
  EXPECT_DOUBLE_EQ(ts::kit_header()->voltage_map("VGND"), 0.0);
  EXPECT_DOUBLE_EQ(ts::kit_header()->voltage_map("VNB"), 0.0);
  EXPECT_THROW(ts::kit_header()->voltage_map("NOSUCHRAIL"), LibertyError);
}

TEST(KitHeader, DelayGridIsTheTwinsCellRiseIndexesReadAsText) {
  REQUIRE_KIT();
  DelayGrid g = ts::kit_header()->delay_grid(kTwin);

  // Independently: the first cell_rise of the twin's block in the file.
  std::ifstream in(ts::kit_hd_liberty_path());
  ASSERT_TRUE(in);
  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  size_t cell_at = lines.size();
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find(std::string("cell (\"") + kTwin + "\")") != std::string::npos) {
      cell_at = i;
      break;
    }
  ASSERT_LT(cell_at, lines.size()) << "no cell block for " << kTwin;
  size_t rise_at = lines.size();
  for (size_t i = cell_at + 1; i < lines.size(); ++i)
    if (lines[i].find("cell_rise") != std::string::npos) {
      rise_at = i;
      break;
    }
  ASSERT_LT(rise_at, lines.size());
  const std::string& rise_line = lines[rise_at];
  auto q1 = rise_line.find('"');
  auto q2 = rise_line.find('"', q1 + 1);
  const std::string tmpl = rise_line.substr(q1 + 1, q2 - q1 - 1);
  size_t i1_at = 0, i2_at = 0;
  auto i1 = quoted_numbers_after(lines, rise_at, "index_1", &i1_at);
  auto i2 = quoted_numbers_after(lines, rise_at, "index_2", &i2_at);
  ASSERT_LT(i1_at, rise_at + 4);
  ASSERT_LT(i2_at, rise_at + 4);

  EXPECT_EQ(g.template_name, tmpl);
  EXPECT_EQ(g.template_name, "del_1_7_7");
  ASSERT_EQ(g.index_1.size(), 7u);
  ASSERT_EQ(g.index_2.size(), 7u);
  EXPECT_EQ(g.index_1, i1);
  EXPECT_EQ(g.index_2, i2);
  for (size_t k = 0; k + 1 < g.index_1.size(); ++k) EXPECT_LT(g.index_1[k], g.index_1[k + 1]);
  for (size_t k = 0; k + 1 < g.index_2.size(); ++k) EXPECT_LT(g.index_2[k], g.index_2[k + 1]);
}

TEST(KitHeader, TwinThatDoesNotExistThrows) {
  REQUIRE_KIT();
  EXPECT_NO_THROW(ts::kit_header()->twin(kTwin));
  EXPECT_THROW(ts::kit_header()->twin("sky130_fd_sc_hd__no_such_cell_1"), LibertyError);
  EXPECT_THROW(ts::kit_header()->delay_grid("sky130_fd_sc_hd__no_such_cell_1"), LibertyError);
}

TEST(KitHeader, FileThatDoesNotExistThrows) {
  EXPECT_THROW(KitHeader::read("/nonexistent/tockchar/kit.lib"), LibertyError);
}

TEST(ParseUnit, PrefixesScaleTheBaseUnit) {
  EXPECT_DOUBLE_EQ(parse_unit("1ns", "s"), 1e-9);
  EXPECT_DOUBLE_EQ(parse_unit("1ps", "s"), 1e-12);
  EXPECT_DOUBLE_EQ(parse_unit("10ps", "s"), 1e-11);
  EXPECT_DOUBLE_EQ(parse_unit("1s", "s"), 1.0);
  EXPECT_DOUBLE_EQ(parse_unit("1nW", "W"), 1e-9);
  EXPECT_DOUBLE_EQ(parse_unit("1uW", "W"), 1e-6);
  EXPECT_DOUBLE_EQ(parse_unit("1V", "V"), 1.0);
  EXPECT_DOUBLE_EQ(parse_unit("100mV", "V"), 0.1);
  EXPECT_DOUBLE_EQ(parse_unit("1mA", "A"), 1e-3);
  EXPECT_DOUBLE_EQ(parse_unit("1kohm", "ohm"), 1e3);
  EXPECT_DOUBLE_EQ(parse_unit("1pf", "f"), 1e-12);
  EXPECT_DOUBLE_EQ(parse_unit("1ff", "f"), 1e-15);
  EXPECT_DOUBLE_EQ(parse_unit("1 ns", "s"), 1e-9);
}

TEST(ParseUnit, WrongBaseOrUnknownPrefixThrows) {
  EXPECT_THROW(parse_unit("1ns", "V"), std::invalid_argument);
  EXPECT_THROW(parse_unit("1xs", "s"), std::invalid_argument);
  EXPECT_THROW(parse_unit("1", "s"), std::invalid_argument);
  EXPECT_THROW(parse_unit("", "s"), std::invalid_argument);
  EXPECT_THROW(parse_unit("1nsec", "s"), std::invalid_argument);
}

TEST(ParseUnit, AUnitWithoutItsNumberIsAnError) {
  for (const auto& [text, base] : std::vector<std::pair<std::string, std::string>>{
           {"ns", "s"}, {"s", "s"}, {"nW", "W"}, {"V", "V"}, {"mA", "A"}, {" ns", "s"}}) {
    try {
      parse_unit(text, base);
      ADD_FAILURE() << "parse_unit accepted '" << text << "' without a number";
    } catch (const std::invalid_argument& e) {
      EXPECT_NE(std::string(e.what()).find("has no number"), std::string::npos) << e.what();
    }
  }
}

TEST(ParseUnit, ANumberThatIsNotOneFinitePositiveNumberIsAnError) {
  for (const char* text : {"1.0.0ns", "1x0ns", "0ns", "-1ns", "nanns", "infs", "1e999ns", "1 2ns"})
    EXPECT_THROW(parse_unit(text, "s"), std::invalid_argument) << text;
}

TEST(UnitScale, AUnitNameGivesItsPrefixAndRefusesANumber) {
  EXPECT_DOUBLE_EQ(unit_scale("pf", "f"), 1e-12);
  EXPECT_DOUBLE_EQ(unit_scale("pF", "f"), 1e-12);
  EXPECT_DOUBLE_EQ(unit_scale("ff", "f"), 1e-15);
  EXPECT_DOUBLE_EQ(unit_scale("f", "f"), 1.0);
  for (const char* text : {"1pf", "1.0pf", "xpf", "pv", ""}) EXPECT_THROW(unit_scale(text, "f"), std::invalid_argument) << text;
}

// The case file itself reads, to the kit's own units and voltages: the
// garbled copies below differ from it by one line each.
TEST(KitHeader, HeaderOnlyCaseReadsToTheKitsUnitsAndVoltages) {
  const KitHeader h = KitHeader::read(header_case());
  EXPECT_DOUBLE_EQ(h.units().time, 1e-9);
  EXPECT_DOUBLE_EQ(h.units().capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(h.units().voltage, 1.0);
  EXPECT_DOUBLE_EQ(h.units().leakage_power, 1e-9);
  EXPECT_DOUBLE_EQ(h.units().current, 1e-3);
  EXPECT_DOUBLE_EQ(h.voltage_map("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(h.voltage_map("VGND"), 0.0);
  EXPECT_DOUBLE_EQ(h.thresholds().slew_upper_rise, 0.8);
}

TEST(KitHeader, VoltageMapWithTrailingTextIsAnErrorAtItsLine) {
  expect_garbled_header_refused("voltage_map(\"VPWR\", 1.8000000000);", "voltage_map(\"VPWR\", 1.8x);", "'1.8x'");
  expect_garbled_header_refused("voltage_map(\"VNB\", 0.0000000000);", "voltage_map(\"VNB\", 0.0.0);", "'0.0.0'");
  expect_garbled_header_refused("voltage_map(\"VPB\", 1.8000000000);", "voltage_map(\"VPB\", nan);", "'nan'");
}

TEST(KitHeader, CapacitiveLoadUnitWithTrailingTextIsAnErrorAtItsLine) {
  expect_garbled_header_refused("capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1.0abc, \"pf\");",
                                "'1.0abc'");
  expect_garbled_header_refused("capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(0, \"pf\");",
                                "capacitive_load_unit");
  expect_garbled_header_refused("capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1.0, \"1pf\");",
                                "capacitive_load_unit");
}

TEST(KitHeader, UnitWithoutItsNumberIsAnErrorAtItsLine) {
  expect_garbled_header_refused("time_unit : \"1ns\";", "time_unit : \"ns\";", "has no number");
  expect_garbled_header_refused("leakage_power_unit : \"1nW\";", "leakage_power_unit : \"nW\";", "has no number");
  expect_garbled_header_refused("time_unit : \"1ns\";", "time_unit : \"1.0xns\";", "time_unit");
}

TEST(KitHeader, ThresholdThatIsNotAFiniteNumberIsAnErrorAtItsLine) {
  expect_garbled_header_refused("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.0x;", "'1.0x'");
  expect_garbled_header_refused("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : nan;", "'nan'");
}

// ---- the energy unit and the power grids ----

namespace {

std::string power_case() { return ts::repo_path("tests/cases/kit/header_ff_power.lib"); }

// The lines of the kit Liberty and the index of the line that opens `cell`'s
// block (lines.size() when there is none).
std::vector<std::string> kit_lines(const std::string& cell, size_t* cell_at) {
  std::ifstream in(ts::kit_hd_liberty_path());
  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  *cell_at = lines.size();
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find("cell (\"" + cell + "\")") != std::string::npos) {
      *cell_at = i;
      break;
    }
  return lines;
}

// The first line at or after `from` holding `part`.
size_t line_with(const std::vector<std::string>& lines, size_t from, const std::string& part) {
  for (size_t i = from; i < lines.size(); ++i)
    if (lines[i].find(part) != std::string::npos) return i;
  return lines.size();
}

std::string quoted_arg(const std::string& line) {
  const auto q1 = line.find('"');
  const auto q2 = line.find('"', q1 + 1);
  return line.substr(q1 + 1, q2 - q1 - 1);
}

}  // namespace

TEST(KitHeader, EnergyUnitIsTheCapacitanceUnitTimesTheVoltageUnitSquared) {
  REQUIRE_KIT();
  EXPECT_DOUBLE_EQ(ts::kit_header()->units().energy(), 1e-12);  // 1 pF x (1 V)^2
  const KitHeader ff = KitHeader::read(power_case());
  EXPECT_DOUBLE_EQ(ff.units().capacitance, 1e-15);
  EXPECT_DOUBLE_EQ(ff.units().voltage, 1.0);
  EXPECT_DOUBLE_EQ(ff.units().energy(), 1e-15);  // 1 fF x (1 V)^2
  // A voltage unit other than the volt enters squared.
  tockchar::kit::Units u = ff.units();
  u.voltage = 0.1;
  EXPECT_NEAR(u.energy(), 1e-17, 1e-30);
}

TEST(KitHeader, PowerGridIsTheTwinsFirstOutputRisePowerIndexesReadAsText) {
  REQUIRE_KIT();
  const DelayGrid g = ts::kit_header()->power_grid(kTwin);
  // Independently: the first rise_power of the twin's block in the file.
  size_t cell_at = 0;
  const auto lines = kit_lines(kTwin, &cell_at);
  ASSERT_LT(cell_at, lines.size());
  const size_t rise_at = line_with(lines, cell_at + 1, "rise_power (");
  ASSERT_LT(rise_at, lines.size());
  size_t i1_at = 0, i2_at = 0;
  const auto i1 = quoted_numbers_after(lines, rise_at, "index_1", &i1_at);
  const auto i2 = quoted_numbers_after(lines, rise_at, "index_2", &i2_at);
  ASSERT_LT(i1_at, rise_at + 4);
  ASSERT_LT(i2_at, rise_at + 4);
  EXPECT_EQ(g.template_name, quoted_arg(lines[rise_at]));
  EXPECT_EQ(g.template_name, "power_outputs_1");
  ASSERT_EQ(g.index_1.size(), 7u);
  ASSERT_EQ(g.index_2.size(), 7u);
  EXPECT_EQ(g.index_1, i1);
  EXPECT_EQ(g.index_2, i2);
  EXPECT_THROW(ts::kit_header()->power_grid("sky130_fd_sc_hd__no_such_cell_1"), LibertyError);
}

TEST(KitHeader, InputPowerAxisIsThePinsRisePowerIndexAndAPinWithoutInternalPowerThrows) {
  REQUIRE_KIT();
  const std::string nand = "sky130_fd_sc_hd__nand2_1";
  for (const std::string pin : {"A", "B"}) {
    const DelayGrid g = ts::kit_header()->input_power_axis(nand, pin);
    size_t cell_at = 0;
    const auto lines = kit_lines(nand, &cell_at);
    ASSERT_LT(cell_at, lines.size());
    const size_t pin_at = line_with(lines, cell_at + 1, "pin (\"" + pin + "\")");
    const size_t rise_at = line_with(lines, pin_at + 1, "rise_power (");
    ASSERT_LT(rise_at, lines.size());
    size_t i1_at = 0;
    const auto i1 = quoted_numbers_after(lines, rise_at, "index_1", &i1_at);
    ASSERT_LT(i1_at, rise_at + 3);
    EXPECT_EQ(g.template_name, quoted_arg(lines[rise_at])) << pin;
    EXPECT_EQ(g.template_name, "power_inputs_1") << pin;
    EXPECT_EQ(g.index_1, i1) << pin;
    EXPECT_EQ(g.index_1.size(), 7u) << pin;
    EXPECT_TRUE(g.index_2.empty()) << pin;
  }
  // inv_1's input has no internal_power group in the kit.
  EXPECT_THROW(ts::kit_header()->input_power_axis(kTwin, "A"), LibertyError);
  EXPECT_THROW(ts::kit_header()->input_power_axis(nand, "Q"), LibertyError);
  EXPECT_THROW(ts::kit_header()->input_power_axis("sky130_fd_sc_hd__no_such_cell_1", "A"), LibertyError);
}

TEST(KitHeader, PowerGridAndInputAxisTakeTheRisePowerTableOnAHandWrittenLibrary) {
  const KitHeader h = KitHeader::read(power_case());
  // The fall_power written first is not taken.
  const DelayGrid g = h.power_grid("tc_power");
  EXPECT_EQ(g.template_name, "out_rise_tmpl");
  EXPECT_EQ(g.index_1, (std::vector<double>{0.01, 0.1, 1.5}));
  EXPECT_EQ(g.index_2, (std::vector<double>{0.5, 9.5, 181.0, 250.0}));
  const DelayGrid a = h.input_power_axis("tc_power", "A");
  EXPECT_EQ(a.template_name, "in_rise_tmpl");
  EXPECT_EQ(a.index_1, (std::vector<double>{0.01, 0.2, 1.2}));
  EXPECT_TRUE(a.index_2.empty());
  // A pin without internal power, an output pin without it, a table without
  // its second index.
  EXPECT_THROW(h.input_power_axis("tc_power", "B"), LibertyError);
  EXPECT_THROW(h.power_grid("tc_quiet"), LibertyError);
  EXPECT_THROW(h.power_grid("tc_no_i2"), LibertyError);
}
