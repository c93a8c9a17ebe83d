// The kit catalogue: the process, nom_voltage and nom_temperature of every
// sky130_fd_sc_hd Liberty the kit ships, read from each file's header; on the
// real kit and on tiny headers written here.
#include "kit/catalogue.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::kit::InputError;
using tockchar::kit::KitCatalogue;
using tockchar::kit::KitLiberty;

namespace {

std::string kit_lib_dir() { return ts::pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib"; }

// This test's own reading of a header's nom_temperature, as `grep -m1
// nom_temperature` and a look at the number would: the first line holding the
// word, the text between its ':' and ';'.
double grep_nom_temperature(const fs::path& lib) {
  std::ifstream in(lib);
  for (std::string line; std::getline(in, line);) {
    const auto at = line.find("nom_temperature");
    if (at == std::string::npos) continue;
    const auto colon = line.find(':', at), semi = line.find(';', at);
    return std::stod(line.substr(colon + 1, semi - colon - 1));
  }
  ADD_FAILURE() << lib << " has no nom_temperature line";
  return std::numeric_limits<double>::quiet_NaN();
}

// A tiny Liberty header, then one cell group (which ends the header).
std::string header(const std::string& oc, const std::string& voltage, const std::string& temperature) {
  std::string h = "library (\"tiny\") {\n";
  h += "    default_operating_conditions : \"" + oc + "\";\n";
  if (!voltage.empty()) h += "    nom_voltage : " + voltage + ";\n";
  if (!temperature.empty()) h += "    nom_temperature : " + temperature + ";\n";
  h += "    time_unit : \"1ns\";\n";
  h += "    cell (\"tiny_inv\") {\n        area : 1.0;\n    }\n}\n";
  return h;
}

// The InputError the catalogue throws for `dir`, or an empty one.
struct Caught {
  bool thrown = false;
  std::string file, what;
  int line = 0;
};
Caught read_error(const std::string& dir) {
  Caught c;
  try {
    KitCatalogue::read(dir);
  } catch (const InputError& e) {
    c = {true, e.file(), e.what(), e.line()};
  }
  return c;
}

}  // namespace

TEST(KitCatalogue, LowestAndHighestTemperatureOfTheKitAreTheLeastAndGreatestNomTemperature) {
  std::vector<double> temperatures;
  for (const auto& e : fs::directory_iterator(kit_lib_dir()))
    if (e.path().extension() == ".lib") temperatures.push_back(grep_nom_temperature(e.path()));
  ASSERT_GE(temperatures.size(), 2u);
  const double least = *std::min_element(temperatures.begin(), temperatures.end());
  const double greatest = *std::max_element(temperatures.begin(), temperatures.end());
  ASSERT_LT(least, greatest);
  const auto cat = KitCatalogue::read(kit_lib_dir());
  EXPECT_EQ(cat.files().size(), temperatures.size());
  EXPECT_DOUBLE_EQ(cat.lowest_temperature(), least);
  EXPECT_DOUBLE_EQ(cat.highest_temperature(), greatest);
}

TEST(KitCatalogue, FindsTheKitsTypicalTableAndNoneWhereTheKitShipsNone) {
  const auto cat = KitCatalogue::read(kit_lib_dir());
  const auto tt = cat.at("tt", 1.8, 25);
  ASSERT_TRUE(tt.has_value());
  EXPECT_EQ(fs::path(tt->path).filename().string(), "sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(tt->process, "tt");
  EXPECT_DOUBLE_EQ(tt->voltage, 1.8);
  EXPECT_DOUBLE_EQ(tt->temperature, 25.0);
  EXPECT_FALSE(cat.at("ss", 1.8, -40).has_value());
  EXPECT_FALSE(cat.at("tt", 1.8, 125).has_value());
  // Where two files share process, voltage and temperature, the first in
  // name order answers.
  const auto ss = cat.at("ss", 1.6, -40);
  ASSERT_TRUE(ss.has_value());
  EXPECT_EQ(fs::path(ss->path).filename().string(), "sky130_fd_sc_hd__ss_n40C_1v60.lib");
}

TEST(KitCatalogue, LowestAndHighestHoldForEveryOrderOfUnequalTemperatures) {
  std::array<double, 3> temps{-20, 10, 85};  // sorted: next_permutation runs through all six orders
  int orders = 0;
  do {
    ts::TempDir dir("catalogue");
    const char* names[3] = {"a.lib", "b.lib", "c.lib"};
    for (int k = 0; k < 3; ++k) ts::write_text(dir.file(names[k]), header("tt_x_1v80", "1.80", std::to_string(temps[k])));
    const auto cat = KitCatalogue::read(dir.path().string());
    const std::string order = std::to_string(temps[0]) + " " + std::to_string(temps[1]) + " " + std::to_string(temps[2]);
    EXPECT_DOUBLE_EQ(cat.lowest_temperature(), -20.0) << order;
    EXPECT_DOUBLE_EQ(cat.highest_temperature(), 85.0) << order;
    ++orders;
  } while (std::next_permutation(temps.begin(), temps.end()));
  EXPECT_EQ(orders, 6);
}

TEST(KitCatalogue, MatchesVoltageAndTemperatureToAMillionthOnly) {
  ts::TempDir dir("catalogue");
  ts::write_text(dir.file("ff.lib"), header("ff_100C_1v95", "1.95", "100.0"));
  const auto cat = KitCatalogue::read(dir.path().string());
  EXPECT_TRUE(cat.at("ff", 1.95, 100).has_value());
  EXPECT_TRUE(cat.at("ff", 1.95 + 0.9e-6, 100 - 0.9e-6).has_value());  // just inside
  EXPECT_FALSE(cat.at("ff", 1.95 + 1.1e-6, 100).has_value());          // just past, voltage
  EXPECT_FALSE(cat.at("ff", 1.95, 100 - 1.1e-6).has_value());          // just past, temperature
  EXPECT_FALSE(cat.at("tt", 1.95, 100).has_value());                   // another process
}

TEST(KitCatalogue, AHeaderWithoutNomTemperatureIsAnErrorNamingTheFile) {
  ts::TempDir dir("catalogue");
  ts::write_text(dir.file("good.lib"), header("tt_025C_1v80", "1.8", "25"));
  const std::string bad = dir.file("no_temperature.lib");
  ts::write_text(bad, header("tt_025C_1v80", "1.8", ""));
  const Caught c = read_error(dir.path().string());
  ASSERT_TRUE(c.thrown);
  EXPECT_EQ(c.file, bad);
  EXPECT_GT(c.line, 0);
  EXPECT_EQ(c.what.rfind(bad + ":" + std::to_string(c.line) + ": ", 0), 0u) << c.what;
  EXPECT_NE(c.what.find("nom_temperature"), std::string::npos) << c.what;
}

TEST(KitCatalogue, ANomVoltageWithTrailingTextIsAnErrorAtItsLine) {
  ts::TempDir dir("catalogue");
  const std::string bad = dir.file("garbled.lib");
  ts::write_text(bad, header("tt_025C_1v80", "1.8x", "25"));
  const Caught c = read_error(dir.path().string());
  ASSERT_TRUE(c.thrown);
  EXPECT_EQ(c.file, bad);
  EXPECT_EQ(c.line, 3);  // library, default_operating_conditions, nom_voltage
  EXPECT_EQ(c.what.rfind(bad + ":3: ", 0), 0u) << c.what;
  EXPECT_NE(c.what.find("1.8x"), std::string::npos) << c.what;
  // The same header with the number alone reads.
  ts::write_text(bad, header("tt_025C_1v80", "1.8", "25"));
  EXPECT_FALSE(read_error(dir.path().string()).thrown);
}

TEST(KitCatalogue, AFolderWithoutALibertyFileIsAnError) {
  ts::TempDir dir("catalogue");
  Caught c = read_error(dir.path().string());
  EXPECT_TRUE(c.thrown);
  EXPECT_EQ(c.file, dir.path().string());
  // A file of another kind does not count.
  ts::write_text(dir.file("notes.txt"), header("tt_025C_1v80", "1.8", "25"));
  c = read_error(dir.path().string());
  EXPECT_TRUE(c.thrown);
  EXPECT_NE(c.what.find("no .lib file"), std::string::npos) << c.what;
}
