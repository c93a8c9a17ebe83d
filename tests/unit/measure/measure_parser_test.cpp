// Measure-stage tests on short log texts, written after what ngspice 45
// prints (see tests/cases/decks/ for the decks that produce such logs).
#include "measure/measure_parser.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::measure::MeasureError;
using tockchar::measure::Measurements;
using tockchar::measure::parse_measures;

namespace {

const char* kGoodLog =
    "Note: No compatibility mode selected!\n"
    "\n"
    "Circuit: * rc\n"
    "\n"
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "\n"
    "No. of Data Rows : 4014\n"
    "\n"
    "  Measurements for Transient Analysis\n"
    "\n"
    "cell_fall           =  1.027126e-11 targ=  1.018605e-09 trig=  1.008333e-09\n"
    "ok                  =  1.381420e+00\n"
    "\n"
    "Total analysis time (seconds) = 0.013411\n"
    "Stack = 0 bytes.\n";

// The error text parse_measures throws for `log`, or "" when it does not throw.
std::string rejection(const std::string& log, const std::vector<std::string>& expected, int status = 0) {
  try {
    parse_measures(log, "inv_1__tt_025C_1v80__delay__s3_l5", expected, status);
  } catch (const MeasureError& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(MeasureParser, ReadsEveryExpectedValue) {
  const Measurements m = parse_measures(kGoodLog, "rc", {"cell_fall", "ok"}, 0);
  ASSERT_EQ(m.values.size(), 2u);
  EXPECT_DOUBLE_EQ(m.values.at("cell_fall"), 1.027126e-11);
  EXPECT_DOUBLE_EQ(m.values.at("ok"), 1.381420);
}

TEST(MeasureParser, MatchesExpectedNamesCaseInsensitivelyAndKeysThemAsGiven) {
  std::string log = kGoodLog;
  log.replace(log.find("cell_fall"), 9, "cell_fall__a__y");
  const Measurements m = parse_measures(log, "rc", {"cell_fall__A__Y"}, 0);
  EXPECT_DOUBLE_EQ(m.values.at("cell_fall__A__Y"), 1.027126e-11);
}

TEST(MeasureParser, RejectsOutOfInterval) {
  const std::string log = std::string(kGoodLog) +
                          "Error: measure  cell_rise__a__y  trig(TRIG) : out of interval\n"
                          " .measure tran cell_rise__a__y trig v(a) val=0.9 rise=5 targ v(y) val=0.9 fall=5 failed!\n";
  // The failed measure need not be among the expected ones: any failure rejects the run.
  EXPECT_EQ(rejection(log, {"cell_fall"}),
            "deck inv_1__tt_025C_1v80__delay__s3_l5: line 16: measure 'cell_rise__a__y' failed: out of interval");
}

TEST(MeasureParser, RejectsAFailedMeasureEchoLine) {
  const std::string log = std::string(kGoodLog) + " .measure tran never when v(out)=5 failed!\n";
  const std::string what = rejection(log, {"cell_fall"});
  EXPECT_TRUE(ts::contains(what, "line 16: measure 'never' failed")) << what;
}

TEST(MeasureParser, RejectsAMeasureFailureGluedToAnotherLine) {
  // stderr and buffered stdout share the log, so a failure can land mid-line.
  const std::string log = std::string(kGoodLog) + "ok2    =  1.0e-09Error: measure  x  when(WHEN) : out of interval\n";
  EXPECT_TRUE(ts::contains(rejection(log, {"ok"}), "measure 'x' failed: out of interval"));
}

TEST(MeasureParser, RejectsTimestepTooSmallEvenWithExitStatusZero) {
  const std::string log =
      "doAnalyses: TRAN:  Timestep too small; time = 1.001e-09, timestep = 1.25e-24: trouble with node \"v1#branch\"\n"
      "run simulation(s) aborted\n" +
      std::string(kGoodLog);
  const std::string what = rejection(log, {"ok"}, 0);
  EXPECT_TRUE(ts::contains(what, "line 1: ngspice did not converge: 'doAnalyses: TRAN:  Timestep too small")) << what;
}

TEST(MeasureParser, RejectsEveryNonConvergenceMessageOfNgspice45) {
  const std::vector<std::string> messages = {
      "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-24: trouble with node \"x\"",
      "Error: Transient op failed, timestep too small",
      "run simulation(s) aborted",
      "Transient solution failed -",
      "DC solution failed -",
      "Error: The operating point could not be simulated successfully.",
      "Warning: Dynamic gmin stepping failed",
      "Warning: True gmin stepping failed",
      "Warning: source stepping failed",
      "Warning: singular matrix:  check node a",
      "TWObiasSolve: No Convergence",
      "iteration limit reached",
  };
  for (const auto& message : messages) {
    const std::string what = rejection(std::string(kGoodLog) + message + "\n", {"ok"});
    EXPECT_TRUE(ts::contains(what, "ngspice did not converge")) << message << " -> " << what;
  }
}

TEST(MeasureParser, AcceptsGminSteppingThatStartedWithoutFailing) {
  const std::string log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" +
                          std::string(kGoodLog);
  EXPECT_EQ(rejection(log, {"ok"}), "");
}

TEST(MeasureParser, RejectsANonZeroExitStatus) {
  const std::string log =
      "Circuit: * bad\n"
      "Error on line 8 or its substitute:\n"
      "  d1 a 0 no_such_model\n"
      "could not find a valid modelname\n";
  EXPECT_EQ(rejection(log, {"ok"}, 1),
            "deck inv_1__tt_025C_1v80__delay__s3_l5: ngspice exited with status 1; first error at log line 2: "
            "'Error on line 8 or its substitute:'");
  // Even a log that holds every value is rejected when ngspice crashed.
  EXPECT_TRUE(ts::contains(rejection(kGoodLog, {"ok"}, 139), "status 139"));
}

TEST(MeasureParser, RejectsAMissingExpectedValue) {
  EXPECT_EQ(rejection(kGoodLog, {"ok", "cell_rise"}),
            "deck inv_1__tt_025C_1v80__delay__s3_l5: expected measure 'cell_rise' is missing from the log");
}

TEST(MeasureParser, RejectsAValueThatIsNotANumber) {
  for (const std::string bad : {"nan", "-nan", "inf", "failed", "1.0e-9x", "1,5"}) {
    std::string log = kGoodLog;
    log.replace(log.find("1.381420e+00"), 12, bad);
    const std::string what = rejection(log, {"ok"});
    EXPECT_TRUE(ts::contains(what, "line 12: measure 'ok' value '" + bad + "' is not a number")) << what;
  }
}

TEST(MeasureParser, RejectsAValuePrintedTwice) {
  const std::string log = std::string(kGoodLog) + "ok                  =  2.0\n";
  EXPECT_TRUE(ts::contains(rejection(log, {"ok"}), "printed 2 times"));
}

TEST(MeasureParser, IgnoresStatisticsLinesThatLookLikeAssignments) {
  // "Stack = 0 bytes." is ngspice's memory report, not a measure.
  EXPECT_TRUE(ts::contains(rejection(kGoodLog, {"stacks"}), "'stacks' is missing"));
  EXPECT_EQ(parse_measures(kGoodLog, "rc", {}, 0).values.size(), 0u);
}
