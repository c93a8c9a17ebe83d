// The cell's logic as simulated: its states (all_states), the timing arcs
// and their sense read off a truth table (arcs_of), and the expected
// response between the probe's four grid corners (ResponseModel::at).
#include "arcs/truth_table.h"

#include <gtest/gtest.h>

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "arcs/combinational_delay.h"

using tockchar::arcs::all_states;
using tockchar::arcs::Arc;
using tockchar::arcs::arcs_of;
using tockchar::arcs::ResponseModel;
using tockchar::arcs::State;
using tockchar::arcs::TruthTable;
using tockchar::deck::Response;

namespace {

// The table of a one-output function over `inputs`.
TruthTable table_of(const std::vector<std::string>& inputs, const std::string& out,
                    const std::function<bool(const State&)>& f) {
  TruthTable t;
  for (const auto& s : all_states(inputs)) t[s] = {{out, f(s)}};
  return t;
}

}  // namespace

TEST(AllStates, EveryAssignmentWithTheFirstInputTheMostSignificantBit) {
  const auto s = all_states({"A", "B"});
  ASSERT_EQ(s.size(), 4u);
  EXPECT_EQ(s[0], (State{{"A", false}, {"B", false}}));
  EXPECT_EQ(s[1], (State{{"A", false}, {"B", true}}));
  EXPECT_EQ(s[2], (State{{"A", true}, {"B", false}}));
  EXPECT_EQ(s[3], (State{{"A", true}, {"B", true}}));
  // The first input is the most significant whatever its name sorts as.
  const auto r = all_states({"B", "A"});
  EXPECT_EQ(r[1], (State{{"A", true}, {"B", false}}));
  EXPECT_EQ(all_states({"A", "B", "C"}).size(), 8u);
  EXPECT_EQ(all_states({"A"}), (std::vector<State>{{{"A", false}}, {{"A", true}}}));
}

TEST(ArcsOf, AnInverterHasOneNegativeUnateArc) {
  const auto t = table_of({"A"}, "Y", [](const State& s) { return !s.at("A"); });
  const auto arcs = arcs_of(t, {"A"}, {"Y"});
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].pins.input, "A");
  EXPECT_EQ(arcs[0].pins.output, "Y");
  EXPECT_TRUE(arcs[0].pins.side.empty());
  EXPECT_TRUE(arcs[0].pins.negative);
  EXPECT_EQ(arcs[0].timing_sense, "negative_unate");
}

TEST(ArcsOf, ANand2HasTwoNegativeUnateArcsEachWithTheOtherInputHeldHigh) {
  const auto t = table_of({"A", "B"}, "Y", [](const State& s) { return !(s.at("A") && s.at("B")); });
  const auto arcs = arcs_of(t, {"A", "B"}, {"Y"});
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].pins.input, "A");
  EXPECT_EQ(arcs[1].pins.input, "B");
  for (const Arc& a : arcs) {
    const std::string other = a.pins.input == "A" ? "B" : "A";
    EXPECT_EQ(a.pins.output, "Y");
    EXPECT_EQ(a.pins.side, (std::map<std::string, bool>{{other, true}})) << a.pins.input;
    EXPECT_TRUE(a.pins.negative) << a.pins.input;
    EXPECT_EQ(a.timing_sense, "negative_unate") << a.pins.input;
  }
}

TEST(ArcsOf, ANor2HoldsTheOtherInputLowAndAnAnd2IsPositiveUnate) {
  const auto nor = arcs_of(table_of({"A", "B"}, "Y", [](const State& s) { return !(s.at("A") || s.at("B")); }), {"A", "B"},
                           {"Y"});
  ASSERT_EQ(nor.size(), 2u);
  EXPECT_EQ(nor[0].pins.side, (std::map<std::string, bool>{{"B", false}}));
  EXPECT_EQ(nor[1].pins.side, (std::map<std::string, bool>{{"A", false}}));
  const auto and2 = arcs_of(table_of({"A", "B"}, "X", [](const State& s) { return s.at("A") && s.at("B"); }), {"A", "B"},
                            {"X"});
  ASSERT_EQ(and2.size(), 2u);
  for (const Arc& a : and2) {
    EXPECT_FALSE(a.pins.negative) << a.pins.input;
    EXPECT_EQ(a.timing_sense, "positive_unate") << a.pins.input;
  }
}

TEST(ArcsOf, AMux2SelectHasAPositiveAndANegativeArcEachWithOneSideState) {
  // X = (A0&!S) | (A1&S): S raises X when A0=0, A1=1 and lowers it when A0=1, A1=0.
  const auto t = table_of({"A0", "A1", "S"}, "X",
                          [](const State& s) { return (s.at("A0") && !s.at("S")) || (s.at("A1") && s.at("S")); });
  const auto arcs = arcs_of(t, {"A0", "A1", "S"}, {"X"});
  ASSERT_EQ(arcs.size(), 4u);
  EXPECT_EQ(arcs[0].pins.input, "A0");
  EXPECT_EQ(arcs[0].timing_sense, "positive_unate");
  EXPECT_EQ(arcs[0].pins.side, (std::map<std::string, bool>{{"A1", true}, {"S", false}}));  // last in all_states order
  EXPECT_EQ(arcs[1].pins.input, "A1");
  EXPECT_EQ(arcs[1].pins.side, (std::map<std::string, bool>{{"A0", true}, {"S", true}}));
  EXPECT_EQ(arcs[2].pins.input, "S");
  EXPECT_EQ(arcs[2].timing_sense, "positive_unate");
  EXPECT_FALSE(arcs[2].pins.negative);
  EXPECT_EQ(arcs[2].pins.side, (std::map<std::string, bool>{{"A0", false}, {"A1", true}}));
  EXPECT_EQ(arcs[3].pins.input, "S");
  EXPECT_EQ(arcs[3].timing_sense, "negative_unate");
  EXPECT_TRUE(arcs[3].pins.negative);
  EXPECT_EQ(arcs[3].pins.side, (std::map<std::string, bool>{{"A0", true}, {"A1", false}}));
}

TEST(ArcsOf, AnXorGivesEachInputTwoArcsNeverANonUnateOne) {
  const auto t = table_of({"A", "B"}, "X", [](const State& s) { return s.at("A") != s.at("B"); });
  const auto arcs = arcs_of(t, {"A", "B"}, {"X"});
  ASSERT_EQ(arcs.size(), 4u);
  EXPECT_EQ(arcs[0].pins.side, (std::map<std::string, bool>{{"B", false}}));
  EXPECT_EQ(arcs[0].timing_sense, "positive_unate");
  EXPECT_EQ(arcs[1].pins.side, (std::map<std::string, bool>{{"B", true}}));
  EXPECT_EQ(arcs[1].timing_sense, "negative_unate");
}

TEST(HoldingStates, AreTheSideStatesUnderWhichTheInputChangesNoOutput) {
  using tockchar::arcs::holding_states;
  const auto nand = table_of({"A", "B"}, "Y", [](const State& s) { return !(s.at("A") && s.at("B")); });
  EXPECT_EQ(holding_states(nand, {"A", "B"}, "A"), (std::vector<State>{{{"B", false}}}));
  EXPECT_EQ(holding_states(nand, {"A", "B"}, "B"), (std::vector<State>{{{"A", false}}}));
  const auto inv = table_of({"A"}, "Y", [](const State& s) { return !s.at("A"); });
  EXPECT_TRUE(holding_states(inv, {"A"}, "A").empty());
  const auto mux = table_of({"A0", "A1", "S"}, "X",
                            [](const State& s) { return (s.at("A0") && !s.at("S")) || (s.at("A1") && s.at("S")); });
  EXPECT_EQ(holding_states(mux, {"A0", "A1", "S"}, "S"),
            (std::vector<State>{{{"A0", false}, {"A1", false}}, {{"A0", true}, {"A1", true}}}));
  EXPECT_EQ(holding_states(mux, {"A0", "A1", "S"}, "A0"),
            (std::vector<State>{{{"A1", false}, {"S", true}}, {{"A1", true}, {"S", true}}}));
}

TEST(ArcsOf, AnInputThatNeverTogglesTheOutputHasNoArc) {
  // Y = !A, with B wired to nothing.
  const auto t = table_of({"A", "B"}, "Y", [](const State& s) { return !s.at("A"); });
  const auto arcs = arcs_of(t, {"A", "B"}, {"Y"});
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].pins.input, "A");
  EXPECT_EQ(arcs[0].pins.side, (std::map<std::string, bool>{{"B", true}}));  // the last state in all_states order
}

namespace {

// A response whose four fields are bilinear in (slew, load) with unequal
// coefficients on each axis, so that at() must reproduce it exactly and a
// swap of the axes, or of two corners, shows.
Response bilinear_response(double s, double l) {
  Response r;
  r.cross_after_rise = 10e-12 + 300e-12 * s + 4000e-12 * l + 9000e-12 * s * l;
  r.edge_after_rise = 20e-12 + 100e-12 * s + 7000e-12 * l + 3000e-12 * s * l;
  r.cross_after_fall = 15e-12 + 500e-12 * s + 2000e-12 * l + 6000e-12 * s * l;
  r.edge_after_fall = 25e-12 + 50e-12 * s + 9000e-12 * l + 1000e-12 * s * l;
  return r;
}

ResponseModel model_of(double slew_lo, double slew_hi, double load_lo, double load_hi,
                       const std::function<Response(double, double)>& f) {
  ResponseModel m;
  m.slew_lo = slew_lo;
  m.slew_hi = slew_hi;
  m.load_lo = load_lo;
  m.load_hi = load_hi;
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) m.at_corner[i][j] = f(i ? slew_hi : slew_lo, j ? load_hi : load_lo);
  return m;
}

void expect_response_near(const Response& got, const Response& want, const std::string& where) {
  const double tol = 1e-24;
  EXPECT_NEAR(got.cross_after_rise, want.cross_after_rise, tol) << where;
  EXPECT_NEAR(got.edge_after_rise, want.edge_after_rise, tol) << where;
  EXPECT_NEAR(got.cross_after_fall, want.cross_after_fall, tol) << where;
  EXPECT_NEAR(got.edge_after_fall, want.edge_after_fall, tol) << where;
}

}  // namespace

TEST(ResponseModel, GivesEachCornerItsOwnResponse) {
  const ResponseModel m = model_of(0.01, 1.5, 0.0005, 0.1812843, bilinear_response);
  // The corners all differ in every field.
  const Response& a = m.at_corner[0][0];
  for (const Response* o : {&m.at_corner[0][1], &m.at_corner[1][0], &m.at_corner[1][1]}) {
    EXPECT_NE(o->cross_after_rise, a.cross_after_rise);
    EXPECT_NE(o->edge_after_fall, a.edge_after_fall);
  }
  EXPECT_NE(m.at_corner[0][1].cross_after_rise, m.at_corner[1][0].cross_after_rise);
  for (double s : {0.01, 1.5})
    for (double l : {0.0005, 0.1812843})
      expect_response_near(m.at(s, l), bilinear_response(s, l), "corner " + std::to_string(s) + ", " + std::to_string(l));
}

TEST(ResponseModel, InterpolatesBilinearlyOffTheGridInBothAxes) {
  const ResponseModel m = model_of(0.01, 1.5, 0.0005, 0.1812843, bilinear_response);
  // Off the corners in both axes, not at the middle of either, and on each edge.
  const std::pair<double, double> points[] = {{0.3, 0.02}, {1.2, 0.15}, {0.01, 0.07}, {1.5, 0.07}, {0.9, 0.0005}, {0.9, 0.1812843}};
  for (const auto& [s, l] : points)
    expect_response_near(m.at(s, l), bilinear_response(s, l), "point " + std::to_string(s) + ", " + std::to_string(l));
}

TEST(ResponseModel, WeighsEachCornerByItsBilinearWeight) {
  // Corner values that no single formula made: one field set at one corner
  // at a time; the value at (s, l) is that corner's weight.
  const double s = 0.4, l = 0.03, s0 = 0.01, s1 = 1.5, l0 = 0.0005, l1 = 0.1812843;
  const double tx = (s - s0) / (s1 - s0), ty = (l - l0) / (l1 - l0);
  const double weight[2][2] = {{(1 - tx) * (1 - ty), (1 - tx) * ty}, {tx * (1 - ty), tx * ty}};
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) {
      ResponseModel m = model_of(s0, s1, l0, l1, [](double, double) { return Response{}; });
      m.at_corner[i][j] = Response{1.0, 2.0, 3.0, 4.0};
      const Response r = m.at(s, l);
      const std::string where = "corner [" + std::to_string(i) + "][" + std::to_string(j) + "]";
      EXPECT_NEAR(r.cross_after_rise, weight[i][j], 1e-15) << where;
      EXPECT_NEAR(r.edge_after_rise, 2 * weight[i][j], 1e-15) << where;
      EXPECT_NEAR(r.cross_after_fall, 3 * weight[i][j], 1e-15) << where;
      EXPECT_NEAR(r.edge_after_fall, 4 * weight[i][j], 1e-15) << where;
    }
}
