// read_leakage (src/arcs/leakage.h) on hand-written logs shaped like ngspice
// 45's output for templates/leakage.sp: the supplies' currents, each input
// source's current (i_in_<pin>) and each output's level, as `name = value`
// lines. The power is what every source at a non-zero voltage delivers: VPWR,
// VPB and each input held high.
#include "arcs/leakage.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <string>
#include <vector>

#include "measure/measure_parser.h"

using tockchar::arcs::LeakagePlan;
using tockchar::arcs::read_leakage;
using tockchar::arcs::State;
using tockchar::measure::MeasureError;

namespace {

constexpr double kVdd = 1.8;
constexpr double kUnit = 1e-9;  // leakage_power_unit: 1 nW

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9e", v);
  return b;
}

struct Currents {
  double vpwr, vpb, vgnd, vnb;
  double in_a, in_b;  // into each input source's + node
  double y;           // the output's level
};

std::string leakage_log(const Currents& c) {
  auto line = [](const std::string& name, double v) { return name + "  =  " + num(v) + " from=  5.000000e-09 to=  1.000000e-08\n"; };
  return "Note: No compatibility mode selected!\n\n"
         "Circuit: * tockchar deck template -- arc kind: leakage, one input state.\n\n"
         "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
         " Initial Transient Solution\n --------------------------\n\n"
         "No. of Data Rows : 108\n" +
         line("i_vpwr", c.vpwr) + line("i_vpb", c.vpb) + line("i_vgnd", c.vgnd) + line("i_vnb", c.vnb) + line("i_in_a", c.in_a) +
         line("i_in_b", c.in_b) + line("v_y", c.y) + "\n";
}

// A nand2's four states, as plan_leakage orders them (A the most significant).
LeakagePlan plan() {
  LeakagePlan p;
  p.states = {{{"A", false}, {"B", false}}, {{"A", false}, {"B", true}}, {{"A", true}, {"B", false}}, {{"A", true}, {"B", true}}};
  for (const char* t : {"A0B0", "A0B1", "A1B0", "A1B1"})
    p.jobs.push_back({std::string("nand2__tt_025C_1v80__leakage__") + t, "", {}, ""});
  return p;
}

tockchar::run::JobResult result(const std::string& log, int status = 0) {
  tockchar::run::JobResult r;
  r.log = log;
  r.status = status;
  return r;
}

}  // namespace

TEST(ReadLeakage, AddsTheInputCurrentTermForInputsHeldHighOnly) {
  const LeakagePlan p = plan();
  // Every state: the same supply currents, input currents on both inputs
  // (unequal), so each state's power tells which inputs were counted.
  const double i_vpwr = -2e-12, i_vpb = -0.5e-12, i_a = -3e-12, i_b = -7e-12;
  std::vector<tockchar::run::JobResult> results;
  const bool y[4] = {true, true, true, false};
  for (int k = 0; k < 4; ++k) results.push_back(result(leakage_log({i_vpwr, i_vpb, 2.5e-12, 0.0, i_a, i_b, y[k] ? kVdd : 0.0})));
  const auto r = read_leakage(p, results, {"Y"}, kVdd, kUnit);
  ASSERT_EQ(r.leakage.size(), 4u);
  const double supplies = -kVdd * (i_vpwr + i_vpb);
  const double want[4] = {supplies, supplies - kVdd * i_b, supplies - kVdd * i_a, supplies - kVdd * (i_a + i_b)};
  const char* when[4] = {"!A&!B", "!A&B", "A&!B", "A&B"};
  for (int k = 0; k < 4; ++k) {
    EXPECT_NEAR(r.leakage[k].value, want[k] / kUnit, 1e-9) << when[k];
    EXPECT_EQ(r.leakage[k].when, when[k]);
    EXPECT_EQ(r.table.at(p.states[k]).at("Y"), y[k]) << when[k];
  }
}

TEST(ReadLeakage, AnInputCurrentMissingIsAnErrorNeverZero) {
  const LeakagePlan p = plan();
  std::vector<tockchar::run::JobResult> results;
  for (int k = 0; k < 4; ++k) results.push_back(result(leakage_log({-2e-12, -0.5e-12, 2.5e-12, 0, -1e-12, -1e-12, k == 3 ? 0.0 : kVdd})));
  ASSERT_NO_THROW(read_leakage(p, results, {"Y"}, kVdd, kUnit));
  for (const std::string name : {"i_in_a", "i_in_b"}) {
    auto cut = results;
    std::string& log = cut[2].log;
    const size_t at = log.find(name + " ");
    ASSERT_NE(at, std::string::npos);
    log.erase(at, log.find('\n', at) - at + 1);
    try {
      read_leakage(p, cut, {"Y"}, kVdd, kUnit);
      ADD_FAILURE() << name << " missing was accepted";
    } catch (const MeasureError& e) {
      EXPECT_NE(std::string(e.what()).find(name), std::string::npos) << e.what();
      EXPECT_NE(std::string(e.what()).find(p.jobs[2].name), std::string::npos) << e.what();
    }
  }
}

TEST(ReadLeakage, AHighInputDeliveringMoreThanTheSuppliesCanMakeThePowerNegativeWhichIsAnError) {
  const LeakagePlan p = plan();
  std::vector<tockchar::run::JobResult> results;
  // State A&!B: input A takes in 3 pA while the supplies deliver 2.5 pA.
  for (int k = 0; k < 4; ++k)
    results.push_back(result(leakage_log({-2e-12, -0.5e-12, 2.5e-12, 0, k >= 2 ? 3e-12 : 0.0, 0.0, k == 3 ? 0.0 : kVdd})));
  EXPECT_THROW(read_leakage(p, results, {"Y"}, kVdd, kUnit), MeasureError);
  // The same current into a low input is not counted.
  for (int k = 0; k < 4; ++k)
    results[k] = result(leakage_log({-2e-12, -0.5e-12, 2.5e-12, 0, 0.0, k % 2 == 0 ? 3e-12 : 0.0, k == 3 ? 0.0 : kVdd}));
  EXPECT_NO_THROW(read_leakage(p, results, {"Y"}, kVdd, kUnit));
}
