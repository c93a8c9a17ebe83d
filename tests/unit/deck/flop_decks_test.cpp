// The flip-flop deck builder (deck/flop_decks.h): waves, the deck's text,
// the internal nodes a leakage operating point sets.
#include <gtest/gtest.h>

#include "deck/flop_decks.h"
#include "deck/template.h"
#include "kit/inputs.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::deck::DeckContext;
using tockchar::deck::DeckError;
using tockchar::deck::FlopPins;
using tockchar::deck::FlopPoint;
using tockchar::deck::Wave;

namespace {

DeckContext context(const std::string& subckt_text, const std::vector<std::string>& pins) {
  DeckContext c;
  c.corner.name = "tt_025C_1v80";
  c.corner.voltage = 1.8;
  c.corner.temperature = 25;
  c.subckt.name = "dff";
  c.subckt.pins = pins;
  c.subckt.text = subckt_text;
  c.thresholds.input_rise = c.thresholds.input_fall = 0.5;
  c.thresholds.output_rise = c.thresholds.output_fall = 0.5;
  c.thresholds.slew_lower_rise = c.thresholds.slew_lower_fall = 0.2;
  c.thresholds.slew_upper_rise = c.thresholds.slew_upper_fall = 0.8;
  c.thresholds.slew_derate = 1.0;
  c.units = {1e-9, 1e-12, 1.0, 1e-9, 1e-3};
  c.templates_dir = ts::repo_path("templates");
  return c;
}

const char* kFlop = R"(.subckt dff CLK D VGND VNB VPB VPWR Q
XMN18 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP19 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64
+ l=0.15
C1 a_891_413# VGND 0.5f
* a comment naming node zzz
R1 clkn clkp 10
.ends dff
)";

}  // namespace

TEST(FlopDecks, AWaveHoldsItsLevelUntilEachRampAndWritesSeventeenDigits) {
  Wave w(0);
  w.ramp(1e-9, 0.1e-9, 1.8);
  w.ramp(2.0000000000000001e-9 + 1e-22, 0.05e-9, 0);
  EXPECT_DOUBLE_EQ(w.level(), 0);
  EXPECT_DOUBLE_EQ(w.end(), 2.0000000000000001e-9 + 1e-22 + 0.05e-9);
  const std::string t = w.text();
  // Start, hold to the ramp, the ramp's end, hold, the second ramp.
  EXPECT_EQ(t.substr(0, 4), "0 0 ");
  using tockchar::deck::exact_number;
  EXPECT_NE(t.find(exact_number(1e-9) + " 0 " + exact_number(1e-9 + 0.1e-9) + " 1.8"), std::string::npos) << t;
  EXPECT_NE(t.find(exact_number(2.0000000000000001e-9 + 1e-22) + " 1.8"), std::string::npos) << t;
  // 17 significant digits give the double back exactly.
  EXPECT_EQ(std::stod(exact_number(1.2345678901234567e-9)), 1.2345678901234567e-9);  // round trip
  // A ramp that starts before the last one ends, or has no duration, is refused.
  EXPECT_THROW(w.ramp(1.5e-9, 0.1e-9, 1.8), DeckError);
  EXPECT_THROW(w.ramp(5e-9, 0, 1.8), DeckError);
}

TEST(FlopDecks, TheInternalNodesAreEveryDeviceNodeThatIsNotAPin) {
  const auto c = context(kFlop, {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"});
  const auto n = tockchar::deck::internal_nodes(c.subckt);
  // In the order of first appearance; the continuation line is joined; the
  // comment is not read; C and R lines count.
  const std::vector<std::string> want{"clkn", "a_891_413#", "clkp"};
  EXPECT_EQ(n, want);
  // A line of an unknown kind is an error, never skipped.
  auto bad = c;
  bad.subckt.text = ".subckt dff CLK D VGND VNB VPB VPWR Q\nL1 a b 1n\n.ends\n";
  EXPECT_THROW(tockchar::deck::internal_nodes(bad.subckt), DeckError);
}

TEST(FlopDecks, TheDeckMapsTheFlopsPinsAndRefusesAnyOtherLogicPin) {
  REQUIRE_KIT();
  const auto c = context(kFlop, {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"});
  FlopPoint p;
  p.tag = "t0";
  p.comment = "a point";
  p.load_farad = 1e-15;
  p.clk.ramp(1e-10, 1e-11, 1.8);
  p.d.ramp(2e-10, 1e-11, 1.8);
  p.stop = 1e-9;
  p.max_step = 1e-12;
  p.measures = "meas tran x_t0 FIND v(out) AT=0.9e-9\n";
  const auto job = tockchar::deck::flop_job(c, FlopPins{"CLK", "D", "Q"}, "flop_clock_to_q.sp", "flop_delay", "s0", {p});
  EXPECT_EQ(job.name, "dff__tt_025C_1v80__flop_delay__s0");
  EXPECT_NE(job.deck.find("XDUT clk d vgnd vnb vpb vpwr out dff"), std::string::npos) << job.deck;
  EXPECT_NE(job.deck.find(".option num_threads=1"), std::string::npos);
  using tockchar::deck::exact_number;
  EXPECT_NE(job.deck.find("alter @VCLK[pwl] = [ 0 0 " + exact_number(1e-10) + " 0 " + exact_number(1e-10 + 1e-11) + " 1.8 ]"),
            std::string::npos)
      << job.deck;
  EXPECT_NE(job.deck.find("tran " + exact_number(1e-12) + " " + exact_number(1e-9) + " 0 " + exact_number(1e-12)), std::string::npos)
      << job.deck;
  auto other = c;
  other.subckt.pins = {"CLK", "D", "EN", "VGND", "VNB", "VPB", "VPWR", "Q"};
  EXPECT_THROW(tockchar::deck::flop_job(other, FlopPins{"CLK", "D", "Q"}, "flop_clock_to_q.sp", "flop_delay", "s0", {p}), DeckError);
  // A run that ends before a ramp does is refused.
  auto short_run = p;
  short_run.stop = 1.5e-10;
  EXPECT_THROW(tockchar::deck::flop_job(c, FlopPins{"CLK", "D", "Q"}, "flop_clock_to_q.sp", "flop_delay", "s0", {short_run}), DeckError);
}

TEST(FlopDecks, TheOperatingPointDeckSetsEveryNodeAndHoldsTheState) {
  REQUIRE_KIT();
  const auto c = context(kFlop, {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"});
  const auto job = tockchar::deck::flop_op_job(c, FlopPins{"CLK", "D", "Q"}, "k3", "!CLK&D&Q", 0, 1.8, 5e-16,
                                               {{"clkn", 1.8}, {"a_891_413#", 0.25}}, "print x\n");
  EXPECT_NE(job.deck.find(".nodeset v(xdut.clkn)=1.8"), std::string::npos) << job.deck;
  EXPECT_NE(job.deck.find(".nodeset v(xdut.a_891_413#)=0.25"), std::string::npos) << job.deck;
  EXPECT_NE(job.deck.find("VCLK clk 0 0\n"), std::string::npos) << job.deck;
  EXPECT_NE(job.deck.find("VD d 0 1.8\n"), std::string::npos) << job.deck;
  EXPECT_NE(job.deck.find(".option gmin=1e-18"), std::string::npos);
  EXPECT_NE(job.deck.find("\nop\n"), std::string::npos);
}
