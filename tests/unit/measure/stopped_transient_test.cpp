// A swept (.control) deck whose first transient ngspice stops early: ngspice
// 45 prints "Timestep too small" and "tran simulation(s) aborted", then makes
// that transient's measures anyway (each INTEG window running past the stop
// prints a finite value, cut at the stop or 0 with "from= nan", and no failure
// message), runs the next transient, and exits 0. The stop lines are then the
// only sign that the point is wrong, so the reader must reject that
// transient's part of the log on them and still read the completed part.
// Deck: tests/cases/decks/timestep_abort_control.sp (run through real
// ngspice); log: tests/cases/decks/timestep_abort_control_log.txt (written
// after what ngspice printed for that deck, so the reader is pinned without
// ngspice).
#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "arcs/combinational_delay.h"
#include "deck/decks.h"
#include "fit/table_fit.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::measure::analysis_seconds;
using tockchar::measure::MeasureError;
using tockchar::measure::parse_measures;
using tockchar::measure::split_transients;
using tockchar::measure::stopped_early;

namespace {

const std::string kDeck = "timestep_abort_control";

std::string case_file(const std::string& file) { return ts::read_text(ts::repo_path("tests/cases/decks/" + file)); }

std::string line_of(const std::string& text, int number) {
  std::istringstream in(text);
  std::string line;
  for (int n = 1; std::getline(in, line); ++n)
    if (n == number) return line;
  return "";
}

// `text` without its lines holding `part`.
std::string without_lines(const std::string& text, const std::string& part) {
  std::istringstream in(text);
  std::string line, out;
  while (std::getline(in, line))
    if (line.find(part) == std::string::npos) out += line + "\n";
  return out;
}

std::string without_stop_lines(const std::string& text) {
  return without_lines(without_lines(text, "Timestep too small"), "simulation(s) aborted");
}

// parse_measures' rejection of `part` (what read_points does with each
// transient's part: its point's names, exit status 0); a test failure when it reads.
MeasureError rejection(const std::string& part, const std::vector<std::string>& names) {
  try {
    parse_measures(part, kDeck, names, 0);
  } catch (const MeasureError& e) {
    return e;
  }
  ADD_FAILURE() << "the part was read; it should have been rejected:\n" << part;
  return MeasureError("", 0, "");
}

// What the stopped point's part must show: its rejection names the deck and
// falls on its stop line; and without the stop lines the same part reads,
// every charge a finite number: nothing else in it gives the stop away.
void expect_stopped_part_rejected(const std::string& part, int* stop_line) {
  const auto names = tockchar::deck::energy_measure_names("l0");
  const MeasureError e = rejection(part, names);
  const std::string what = e.what();
  EXPECT_EQ(e.deck_name(), kDeck) << what;
  EXPECT_NE(what.find("deck " + kDeck + ": line "), std::string::npos) << what;
  EXPECT_NE(what.find("did not converge"), std::string::npos) << what;
  EXPECT_NE(what.find("Timestep too small"), std::string::npos) << what;
  EXPECT_NE(line_of(part, e.line_number()).find("Timestep too small"), std::string::npos)
      << "line " << e.line_number() << ": " << line_of(part, e.line_number());
  *stop_line = e.line_number();

  // Each stop line alone rejects the part.
  EXPECT_NE(std::string(rejection(without_lines(part, "Timestep too small"), names).what()).find("simulation(s) aborted"),
            std::string::npos);
  EXPECT_NE(std::string(rejection(without_lines(part, "simulation(s) aborted"), names).what()).find("Timestep too small"),
            std::string::npos);

  // The charges were printed all the same, finite, with no failure message.
  const auto m = parse_measures(without_stop_lines(part), kDeck, names, 0);
  ASSERT_EQ(m.values.size(), names.size());
  for (const auto& n : names) EXPECT_TRUE(std::isfinite(m.values.at(n))) << n;
  EXPECT_GT(m.values.at("q_vpwr_in_rise_l0"), 0.0);
  // The rise window (0.5 ns to 2 ns) was cut at the stop...
  EXPECT_NE(part.find("to=  1.26"), std::string::npos) << part;
  // ... and the windows wholly past it read 0, from "nan".
  EXPECT_EQ(m.values.at("q_vpwr_in_fall_l0"), 0.0);
  EXPECT_NE(part.find("from=  nan"), std::string::npos) << part;
}

void expect_completed_part_read(const std::string& part) {
  EXPECT_FALSE(stopped_early(part)) << part;
  const auto names = tockchar::deck::energy_measure_names("l1");
  const auto m = parse_measures(part, kDeck, names, 0);
  ASSERT_EQ(m.values.size(), names.size());
  for (const auto& n : names) {
    EXPECT_TRUE(std::isfinite(m.values.at(n))) << n;
    EXPECT_GT(m.values.at(n), 0.0) << n;
  }
  // VPWR and VPB are in series in one loop: the same charge.
  EXPECT_NEAR(m.values.at("q_vpwr_in_rise_l1"), m.values.at("q_vpb_in_rise_l1"), 1e-18);
  EXPECT_NEAR(m.values.at("q_vpwr_in_fall_l1"), m.values.at("q_vpb_in_fall_l1"), 1e-18);
  // The rise window ran to its end, 2 ns.
  EXPECT_NE(part.find("to=  2.00000e-09"), std::string::npos) << part;
}

}  // namespace

TEST(StoppedTransient, AHandWrittenControlLogRejectsTheStoppedPointAndReadsTheCompletedOne) {
  const std::string log = case_file("timestep_abort_control_log.txt");
  EXPECT_TRUE(stopped_early(log));
  // The whole log (exit status 0, as ngspice gives it) is rejected at its stop line.
  const MeasureError whole = rejection(log, {});
  EXPECT_EQ(whole.line_number(), 21) << whole.what();

  const auto parts = split_transients(log, kDeck, 2);
  ASSERT_EQ(parts.size(), 2u);
  EXPECT_TRUE(stopped_early(parts[0]));
  int stop_line = 0;
  expect_stopped_part_rejected(parts[0], &stop_line);
  EXPECT_EQ(stop_line, 21);  // part 0 starts with the log's first line

  expect_completed_part_read(parts[1]);
  const auto m = parse_measures(parts[1], kDeck, tockchar::deck::energy_measure_names("l1"), 0);
  EXPECT_DOUBLE_EQ(m.values.at("q_vpwr_in_rise_l1"), 7.67639e-13);
  EXPECT_DOUBLE_EQ(m.values.at("qt_vpb_in_fall_l1"), 1.48142e-14);
  EXPECT_DOUBLE_EQ(analysis_seconds(log, kDeck), 0.0390358);
}

TEST(StoppedTransient, ARealControlDeckWhoseFirstTransientStopsExitsZeroAndOnlyItsStoppedPartIsRejected) {
  ts::TempDir tmp("stopped_transient");
  tockchar::run::PoolConfig cfg;
  cfg.workers = 1;
  cfg.run_root = (tmp.path() / "runs").string();
  cfg.cache_dir = "";  // no cache: the log is this run's
  cfg.max_attempts = 1;
  tockchar::run::JobPool pool(cfg);
  const auto results = pool.run_all({tockchar::run::Job{kDeck, case_file("timestep_abort_control.sp"), {}, ""}});
  ASSERT_EQ(results.size(), 1u);
  const auto& r = results[0];
  ASSERT_FALSE(r.from_cache);
  EXPECT_EQ(r.status, 0) << "ngspice 45 exits 0 when a later transient of a .control block completes:\n" << r.log;
  EXPECT_TRUE(stopped_early(r.log)) << r.log;
  EXPECT_NE(r.log.find("tran simulation(s) aborted"), std::string::npos) << r.log;
  EXPECT_EQ(r.log.find("Error"), std::string::npos) << r.log;
  EXPECT_THROW(parse_measures(r.log, kDeck, {}, r.status), MeasureError);

  const auto parts = split_transients(r.log, kDeck, 2);
  ASSERT_EQ(parts.size(), 2u);
  // The stop lines land in the stopped transient's part (stdout and stderr
  // share one pipe), not in the next one's.
  EXPECT_TRUE(stopped_early(parts[0])) << parts[0];
  int stop_line = 0;
  expect_stopped_part_rejected(parts[0], &stop_line);
  expect_completed_part_read(parts[1]);
  EXPECT_GT(analysis_seconds(r.log, kDeck), 0.0);
}

// The stopped point's windows past the stop read 0, so its tails read 0 and
// window_energies' tail check passes them: it is no second guard, and the
// stop-line rejection above is what keeps such a point out of the tables.
TEST(StoppedTransient, TheTailCheckDoesNotCatchAStoppedPointSoTheStopLineMust) {
  const std::string log = case_file("timestep_abort_control_log.txt");
  const auto parts = split_transients(log, kDeck, 2);
  const auto values =
      parse_measures(without_stop_lines(parts[0]), kDeck, tockchar::deck::energy_measure_names("l0"), 0).values;
  tockchar::deck::DeckContext ctx;
  ctx.corner.voltage = 1.8;
  ctx.units = {1e-9, 1e-12, 1.0, 1e-9, 1e-3};  // energy unit 1 pJ
  const tockchar::fit::FitSpec bound{0.05, 0.002, 200};
  const auto [e_rise, e_fall] =
      tockchar::arcs::window_energies(ctx, values, "l0", bound, kDeck, "point l0");
  EXPECT_NEAR(e_rise, -1.8 * 2 * 4.99875e-13 / 1e-12, 1e-9);  // cut at the stop
  EXPECT_EQ(e_fall, 0.0);                                     // wholly past it
  // And the reader does reject it.
  EXPECT_THROW(parse_measures(parts[0], kDeck, tockchar::deck::energy_measure_names("l0"), 0), MeasureError);
}
