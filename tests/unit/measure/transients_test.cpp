// A delay sweep deck runs several transients in one .control block: its log
// is split into one part a transient (split_transients), and ngspice's own
// analysis time is read off its last running total (analysis_seconds). The
// logs here are written after what ngspice 45 prints for
// templates/combinational_delay.sp.
#include "measure/measure_parser.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using tockchar::measure::analysis_seconds;
using tockchar::measure::MeasureError;
using tockchar::measure::parse_measures;
using tockchar::measure::split_transients;

namespace {

const std::string kDeck = "inv_1__tt_025C_1v80__delay__A__Y__s3";

const char* kPreamble =
    "Note: No compatibility mode selected!\n"
    "\n"
    "Circuit: * tockchar deck template -- arc kind: combinational delay\n"
    "\n";

// One transient's share of the log: its header, its measures (named with
// the point's tag), and nothing of the other points.
std::string transient(const std::string& tag, const std::string& delay) {
  return " Initial Transient Solution\n"
         " --------------------------\n"
         "\n"
         "Node                                   Voltage\n"
         "in                                           0\n"
         "\n"
         "delay_in_rise_" + tag + "    =  " + delay + " targ=  2.186027e-10 trig=  2.083333e-10\n"
         "level_at_end_" + tag + "     =  1.800000e+00\n"
         "\n";
}

std::string three_point_log() {
  return kPreamble + transient("l0", "1.026936e-11") + transient("l1", "5.918568e-10") + transient("l2", "9.1e-10") +
         "Total analysis time (seconds) = 1.3818\n";
}

std::string rejection_of_split(const std::string& log, size_t expected) {
  try {
    split_transients(log, kDeck, expected);
  } catch (const MeasureError& e) {
    return e.what();
  }
  return "";
}

std::string rejection_of_seconds(const std::string& log) {
  try {
    analysis_seconds(log, kDeck);
  } catch (const MeasureError& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(SplitTransients, ALogOfThreeTransientsSplitsIntoThreePartsWithThePreambleInPartZero) {
  const auto parts = split_transients(three_point_log(), kDeck, 3);
  ASSERT_EQ(parts.size(), 3u);
  EXPECT_EQ(parts[0].rfind(kPreamble, 0), 0u) << parts[0];
  EXPECT_EQ(parts[1].find("Circuit:"), std::string::npos) << parts[1];
  EXPECT_EQ(parts[2].find("Circuit:"), std::string::npos) << parts[2];
  // Part k holds point k's measures and no other point's.
  const std::vector<std::string> tags{"l0", "l1", "l2"};
  for (size_t k = 0; k < parts.size(); ++k) {
    EXPECT_NE(parts[k].find("Initial Transient Solution"), std::string::npos) << k;
    for (size_t j = 0; j < tags.size(); ++j)
      EXPECT_EQ(parts[k].find("delay_in_rise_" + tags[j]) != std::string::npos, j == k) << "part " << k << ", tag " << tags[j];
  }
  // Each part reads on its own, as read_points reads it.
  const auto m = parse_measures(parts[1], kDeck, {"delay_in_rise_l1", "level_at_end_l1"}, 0);
  EXPECT_DOUBLE_EQ(m.values.at("delay_in_rise_l1"), 5.918568e-10);
  // Nothing is lost: the parts put together are the log.
  EXPECT_EQ(parts[0] + parts[1] + parts[2], three_point_log());
}

TEST(SplitTransients, AWrongCountThrowsNamingTheDeck) {
  const std::string log = three_point_log();
  EXPECT_EQ(rejection_of_split(log, 3), "");
  for (size_t wrong : {size_t{2}, size_t{4}}) {  // one fewer, one more
    const std::string msg = rejection_of_split(log, wrong);
    EXPECT_NE(msg.find("deck " + kDeck), std::string::npos) << msg;
    EXPECT_NE(msg.find("holds 3 transients"), std::string::npos) << msg;
    EXPECT_NE(msg.find("runs " + std::to_string(wrong)), std::string::npos) << msg;
  }
}

TEST(SplitTransients, ALogWithoutATransientThrowsWhenOneIsExpected) {
  const std::string msg = rejection_of_split(std::string(kPreamble) + "Error: no such vector in\n", 1);
  EXPECT_NE(msg.find("deck " + kDeck), std::string::npos) << msg;
  EXPECT_NE(msg.find("holds 0 transients"), std::string::npos) << msg;
}

TEST(AnalysisSeconds, TakesTheLastTotalAnalysisTimeLineInEitherOrder) {
  // Unequal totals in both orders: a first-line reader fails one order, and
  // a min or max reader fails the other.
  const std::string small_then_large = three_point_log() + "Total analysis time (seconds) = 2.25\n";
  const std::string large_then_small = kPreamble + transient("l0", "1e-11") + "Total analysis time (seconds) = 2.25\n" +
                                       transient("l1", "2e-11") + "Total analysis time (seconds) = 0.5\n" + "Stack = 0 bytes.\n";
  EXPECT_DOUBLE_EQ(analysis_seconds(small_then_large, kDeck), 2.25);
  EXPECT_DOUBLE_EQ(analysis_seconds(large_then_small, kDeck), 0.5);
  EXPECT_DOUBLE_EQ(analysis_seconds(three_point_log(), kDeck), 1.3818);
}

TEST(AnalysisSeconds, ALogWithoutTheLineThrowsNamingTheDeck) {
  const std::string msg = rejection_of_seconds(std::string(kPreamble) + transient("l0", "1e-11"));
  EXPECT_NE(msg.find("deck " + kDeck), std::string::npos) << msg;
  EXPECT_NE(msg.find("Total analysis time"), std::string::npos) << msg;
}

TEST(AnalysisSeconds, AGarbledNumberOnTheLastLineThrowsNamingTheDeckAndLine) {
  for (const std::string bad : {"1.38x", "", "seconds", "nan", "-0.5"}) {
    // A good total before the garbled one: the last line counts, never a fallback.
    const std::string log = three_point_log() + "Total analysis time (seconds) = " + bad + "\n";
    const std::string msg = rejection_of_seconds(log);
    EXPECT_NE(msg.find("deck " + kDeck), std::string::npos) << "'" << bad << "': " << msg;
    // The garbled line is the log's last line.
    int lines = 0;
    for (char c : log) lines += c == '\n';
    EXPECT_NE(msg.find("line " + std::to_string(lines)), std::string::npos) << "'" << bad << "': " << msg;
  }
}
