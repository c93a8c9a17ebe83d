// The extracted-netlist class's CI run (ci/sample_extracted.txt with
// cells/cells_extracted.txt, into out/extracted/lib, merged by make into
// out/tockchar_sky130A_extracted_tt_025C_1v80.lib): what it characterised is
// Magic's extraction of each twin's layout, wiring capacitance kept, and
// what it wrote OpenSTA reads. Its kit medians (10 % for this class) are
// judged by the run itself; their misses stand on the unmet list
// (unmet_list_test.cpp).
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>

#include "check/sta_gate.h"
#include "support/built_set.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;

namespace {

std::string extracted_sample() {
  const char* e = std::getenv("TOCKCHAR_EXTRACTED_SAMPLE");
  return e && *e ? e : ts::repo_path("ci/sample_extracted.txt");
}

std::vector<std::pair<std::string, std::string>> pairs() {
  std::vector<std::pair<std::string, std::string>> out;
  std::istringstream in(ts::read_text(extracted_sample()));
  std::string line;
  while (std::getline(in, line)) {
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ls(line);
    std::string cell, corner;
    if (ls >> cell >> corner) out.push_back({cell, corner});
  }
  if (out.empty()) throw std::runtime_error(extracted_sample() + " names no pair");
  return out;
}

}  // namespace

// Each cell of the extracted run was characterised from an extracted netlist:
// every device carries its drain and source areas (ad=, as=), and the wiring
// capacitances are there (C lines, some not zero).
TEST(ExtractedClass, EachNetlistIsMagicsExtractionWithItsWiringCapacitance) {
  for (const auto& [cell, corner] : pairs()) {
    const std::string path = ts::repo_path("out/extracted/lib/netlists/" + cell + ".spice");
    ASSERT_TRUE(fs::exists(path)) << path << " was not written";
    std::istringstream in(ts::read_text(path));
    std::string line;
    int devices = 0, with_areas = 0, caps = 0, nonzero_caps = 0;
    const std::regex cap(R"(^C\S*\s+\S+\s+\S+\s+(\S+))", std::regex::icase);
    while (std::getline(in, line)) {
      if (line.rfind("X", 0) == 0 && line.find("sky130_fd_pr__") != std::string::npos) {
        ++devices;
        with_areas += (line.find(" ad=") != std::string::npos && line.find(" as=") != std::string::npos) ? 1 : 0;
      }
      std::smatch m;
      if (std::regex_search(line, m, cap)) {
        ++caps;
        nonzero_caps += std::stod(m[1].str()) != 0 ? 1 : 0;
      }
    }
    EXPECT_GT(devices, 0) << path;
    EXPECT_EQ(with_areas, devices) << path << ": a device without ad/as is not an extraction";
    EXPECT_GT(nonzero_caps, 0) << path << ": no wiring capacitance (" << caps << " C lines)";
    EXPECT_NE(ts::read_text(path).find("class extracted"), std::string::npos) << path;
  }
}

// The extracted class's merged library: OpenSTA reads it with no warning.
// A corner of the run whose every cell was left out has no merged library:
// then every cell must stand as left out in the run's misses.
TEST(ExtractedClass, OpenStaReadsTheMergedExtractedLibraryWithoutAWarning) {
  std::set<std::string> corners;
  for (const auto& [cell, corner] : pairs()) corners.insert(corner);
  for (const auto& corner : corners) {
    const std::string merged = ts::repo_path("out/tockchar_sky130A_extracted_" + corner + ".lib");
    bool any_written = false;
    for (const auto& [cell, c] : pairs())
      any_written = any_written || (c == corner && fs::exists(ts::repo_path("out/extracted/lib/" + cell + "__" + c + ".lib")));
    if (!any_written) {
      EXPECT_FALSE(fs::exists(merged)) << merged << " exists with no library written";
      continue;
    }
    ASSERT_TRUE(fs::exists(merged)) << "make's merged library of the extracted class is missing: " << merged;
    ts::TempDir dir("extracted_sta_read");
    const auto r = tockchar::check::run_sta_read_gate(merged, dir.file("run"));
    EXPECT_TRUE(r.passed) << merged << "\n" << r.log;
  }
}
