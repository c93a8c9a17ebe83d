// cells/dff.spice against its twin: the twin gate (Magic's LVS extraction of
// the kit's layout of sky130_fd_sc_hd__dfxtp_1, then netgen) must find the
// same 24 devices, connected alike, with the same w and l; and a copy with
// one pass-gate nfet made an ordinary nfet_01v8 must not pass.
#include <gtest/gtest.h>

#include <filesystem>

#include "check/twin_gate.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;

TEST(FlipFlopNetlist, MatchesItsTwinsLayoutUniquely) {
  ts::TempDir tmp("dff_twin");
  const auto r = tockchar::check::run_twin_gate("sky130_fd_sc_hd__dfxtp_1", ts::repo_path("cells/dff.spice"), "dff",
                                                tmp.file("run"));
  EXPECT_TRUE(r.circuits_match_uniquely) << r.report;
  EXPECT_FALSE(r.property_errors) << r.report;
  EXPECT_TRUE(r.passed) << r.report;
  EXPECT_NE(r.report.find("Circuits match uniquely."), std::string::npos) << r.report;
}

TEST(FlipFlopNetlist, APassGateOfTheWrongDeviceFailsTheTwinGate) {
  ts::TempDir tmp("dff_twin_bad");
  const std::string bad = tmp.file("dff.spice");
  ts::write_text(bad, ts::replace_once(ts::read_text(ts::repo_path("cells/dff.spice")),
                                       "XMN17 db clkn m VNB sky130_fd_pr__special_nfet_01v8 w=0.36",
                                       "XMN17 db clkn m VNB sky130_fd_pr__nfet_01v8 w=0.36"));
  const auto r = tockchar::check::run_twin_gate("sky130_fd_sc_hd__dfxtp_1", bad, "dff", tmp.file("run"));
  EXPECT_FALSE(r.passed) << r.report;
}
