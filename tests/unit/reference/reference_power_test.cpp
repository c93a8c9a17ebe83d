// The reference's power figures (support/reference_spice.h): its function
// evaluator and side states, its charge meter against a hand check, inv_1's
// arc energies and leakage against physics, a NAND's input-pin energy, and
// its refusal of an unsettled window, a toggle that moves the output and a
// garbled output.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>

#include "support/reference_spice.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;

namespace {

template <class F>
void expect_throw_saying(F f, const std::vector<std::string>& parts) {
  try {
    f();
    ADD_FAILURE() << "no exception";
  } catch (const std::runtime_error& e) {
    for (const auto& p : parts) EXPECT_TRUE(ts::contains(e.what(), p)) << "'" << p << "' not in: " << e.what();
  }
}

constexpr double kV = 1.8;

ref::Corner tt_corner() { return ref::find_corner(ref::read_corner_file(ts::repo_path("corners/corners.txt")), "tt_025C_1v80"); }
ref::Cell inv_1() { return ref::find_cell(ref::read_cell_list(ts::repo_path("cells/cells.txt")), "inv_1"); }

// The fixtures sit at fixed paths, so their decks hit the cache on a rerun.
std::string fixture(const std::string& name) { return ts::repo_path("tests/cases/reference/" + name); }
ref::Cell switch_inverter() { return {"swinv", fixture("switch_inverter.spice"), "", {{"Y", "!A"}}}; }
ref::Cell unsettled_inverter() { return {"slowinv", fixture("unsettled_inverter.spice"), "", {{"Y", "!A"}}}; }
ref::Cell nand2() { return {"nand2_ref", fixture("nand2_ref.spice"), "sky130_fd_sc_hd__nand2_1", {{"Y", "!(A&B)"}}}; }

// A cell for the side-state tests: only its .subckt line is read.
ref::Cell pins_only(const ts::TempDir& d, const std::string& name, const std::string& pins,
                    std::vector<std::pair<std::string, std::string>> outputs) {
  ts::write_text(d.file(name + ".spice"), ".subckt " + name + " " + pins + "\n.ends\n");
  return {name, d.file(name + ".spice"), "", std::move(outputs)};
}

}  // namespace

// ---- the function evaluator and the side states (no simulation) ----

TEST(ReferencePowerFunctions, TheEvaluatorReadsNotAndOrParenthesesAndPins) {
  const ref::SideState a1b0{{"A", true}, {"B", false}};
  EXPECT_FALSE(ref::evaluate_function("!A", a1b0));
  EXPECT_TRUE(ref::evaluate_function("(!B)", a1b0));
  EXPECT_TRUE(ref::evaluate_function("!(A&B)", a1b0));
  EXPECT_FALSE(ref::evaluate_function("!(A|B)", a1b0));
  EXPECT_TRUE(ref::evaluate_function("!A&B|A", a1b0));    // (!A&B)|A: & binds tighter than |
  EXPECT_FALSE(ref::evaluate_function("!A&(B|A)", a1b0));
  EXPECT_TRUE(ref::evaluate_function(" ! ( A & ! B ) | A ", a1b0));
  EXPECT_TRUE(ref::evaluate_function("!!A", a1b0));
  const ref::SideState mux{{"A0", false}, {"A1", true}, {"S", true}};
  EXPECT_TRUE(ref::evaluate_function("(A0&!S)|(A1&S)", mux));
  for (const char* bad : {"", "A&", "(A", "A)", "A B", "A^B", "A+B", "C", "1", "A&&B", "A'"})
    EXPECT_THROW(ref::evaluate_function(bad, a1b0), std::runtime_error) << bad;
}

TEST(ReferencePowerFunctions, SideStatesRunLowestFirstAndHoldingStatesFollowTheFunction) {
  ts::TempDir d("ref_power_states");
  const auto mux2 = pins_only(d, "mux2", "A0 A1 S VGND VNB VPB VPWR X", {{"X", "(A0&!S)|(A1&S)"}});
  const auto nand = pins_only(d, "nand2", "B A VGND VNB VPB VPWR Y", {{"Y", "!(A&B)"}});
  const auto nor = pins_only(d, "nor2", "A B VGND VNB VPB VPWR Y", {{"Y", "!(A|B)"}});
  const auto inv = pins_only(d, "inv", "A VGND VNB VPB VPWR Y", {{"Y", "(!A)"}});

  EXPECT_EQ(ref::input_pins(mux2), (std::vector<std::string>{"A0", "A1", "S"}));
  EXPECT_EQ(ref::input_pins(nand), (std::vector<std::string>{"A", "B"}));  // sorted, not .subckt order
  const auto s = ref::side_states(mux2, "A0");
  ASSERT_EQ(s.size(), 4u);
  EXPECT_EQ(s[0], (ref::SideState{{"A1", false}, {"S", false}}));
  EXPECT_EQ(s[1], (ref::SideState{{"A1", false}, {"S", true}}));
  EXPECT_EQ(s[2], (ref::SideState{{"A1", true}, {"S", false}}));
  EXPECT_EQ(s[3], (ref::SideState{{"A1", true}, {"S", true}}));

  // The specification's examples: mux2 A0 in A1=0 S=1, S in A0=A1=0.
  EXPECT_EQ(ref::input_pin_side_state(mux2, "A0"), (ref::SideState{{"A1", false}, {"S", true}}));
  EXPECT_EQ(ref::input_pin_side_state(mux2, "A1"), (ref::SideState{{"A0", false}, {"S", false}}));
  EXPECT_EQ(ref::input_pin_side_state(mux2, "S"), (ref::SideState{{"A0", false}, {"A1", false}}));
  EXPECT_EQ(ref::holding_side_states(mux2, "X", "S"),
            (std::vector<ref::SideState>{{{"A0", false}, {"A1", false}}, {{"A0", true}, {"A1", true}}}));
  EXPECT_EQ(ref::holding_side_states(mux2, "X", "A0"),
            (std::vector<ref::SideState>{{{"A1", false}, {"S", true}}, {{"A1", true}, {"S", true}}}));
  EXPECT_EQ(ref::holding_side_states(nand, "Y", "A"), (std::vector<ref::SideState>{{{"B", false}}}));
  EXPECT_EQ(ref::holding_side_states(nor, "Y", "B"), (std::vector<ref::SideState>{{{"A", true}}}));
  EXPECT_EQ(ref::input_pin_side_state(nor, "A"), (ref::SideState{{"B", true}}));
  EXPECT_TRUE(ref::holding_side_states(inv, "Y", "A").empty());
  EXPECT_FALSE(ref::input_pin_side_state(inv, "A").has_value());
  EXPECT_THROW(ref::side_states(inv, "B"), std::runtime_error);
  EXPECT_THROW(ref::holding_side_states(inv, "Z", "A"), std::runtime_error);
  expect_throw_saying([&] { ref::input_pin_power(ref::Corner{"tt", "sky130A", "tt", kV, 25}, inv, "A", {0.1}); },
                      {"inv", "no side state"});
}

TEST(ReferencePowerFunctions, EveryFunctionOfTheRepositorysCellListEvaluates) {
  // The cell list's own syntax must stay within the evaluator's; and a cell
  // whose every input toggle holds no output has no input-pin power.
  int judged = 0;
  for (const auto& c : ref::read_cell_list(ts::repo_path("cells/cells.txt"))) {
    // A flop's function names its state, not its inputs: the combinational
    // evaluator does not take it (its own reference is reference_sequential).
    if (c.ff) continue;
    ++judged;
    const auto inputs = ref::input_pins(c);
    for (const auto& in : inputs) {
      const auto sides = ref::side_states(c, in);
      EXPECT_EQ(sides.size(), size_t{1} << (inputs.size() - 1)) << c.name;
      for (const auto& o : c.outputs) {
        const auto holding = ref::holding_side_states(c, o.first, in);
        EXPECT_LT(holding.size(), sides.size()) << c.name << " " << o.first << " does not depend on " << in;
      }
      if (inputs.size() == 1) {
        EXPECT_FALSE(ref::input_pin_side_state(c, in).has_value()) << c.name;
      }
    }
  }
  EXPECT_GT(judged, 0) << "the cell list holds no combinational cell";
}

// ---- the charge meter against a hand check ----

TEST(ReferencePower, TheChargeMeterGivesCV2ForAnIdealSwitchInverter) {
  REQUIRE_KIT();
  // Ideal switches and no device capacitance: the supply delivers exactly
  // C_L V^2 on the output's rising edge (half into C_L, half into the 1 kOhm
  // switch) and nothing on its falling edge; E_pin = 0 (no side state), so
  // rise_power = +1/2 C_L V^2 and fall_power = -1/2 C_L V^2 exactly.
  const std::vector<ref::Point> pts{{0.1, 0.01}, {0.5, 0.1}, {1.0, 0.05}};
  const auto e = ref::simulate_arc_energy(tt_corner(), switch_inverter(), {"A", "Y", {}}, pts);
  const auto p = ref::arc_power(tt_corner(), switch_inverter(), {"A", "Y", {}}, pts);
  ASSERT_EQ(e.size(), pts.size());
  for (size_t k = 0; k < pts.size(); ++k) {
    const double cv2 = pts[k].load * kV * kV;
    std::printf("switch inverter, load %.3f pF: E in-rise %.6e, in-fall %.6e pJ (C V^2 %.6e); rise/fall power %.6e %.6e\n",
                pts[k].load, e[k].energy_in_rise, e[k].energy_in_fall, cv2, p[k].rise_power, p[k].fall_power);
    EXPECT_TRUE(e[k].output_falls_on_input_rise);
    EXPECT_NEAR(e[k].energy_in_fall, cv2, 2e-3 * cv2) << k;
    EXPECT_NEAR(e[k].vpwr_in_fall, cv2, 2e-3 * cv2) << k;
    EXPECT_NEAR(e[k].energy_in_rise, 0.0, 1e-6) << k;
    EXPECT_NEAR(e[k].vpb_in_rise, 0.0, 1e-9) << "VPB is unconnected in the fixture";
    EXPECT_NEAR(p[k].rise_power, 0.5 * cv2, 2e-3 * cv2) << k;
    EXPECT_NEAR(p[k].fall_power, -0.5 * cv2, 2e-3 * cv2) << k;
    EXPECT_DOUBLE_EQ(p[k].pin_out_rise, 0.0);
    EXPECT_DOUBLE_EQ(p[k].pin_out_fall, 0.0);
  }
}

// ---- inv_1 against physics ----

TEST(ReferencePower, Inv1ArcEnergyAtAHeavyLoadIsCV2OnTheRisingOutput) {
  REQUIRE_KIT();
  // Points 0 and 1 light, point 2 heavy (0.15 pF, the hd grid's top).
  const std::vector<ref::Point> pts{{0.015, 0.0008}, {0.21, 0.017}, {0.4, 0.15}};
  const auto p = ref::arc_power(tt_corner(), inv_1(), {"A", "Y", {}}, pts);
  ASSERT_EQ(p.size(), pts.size());
  for (size_t k = 0; k < pts.size(); ++k)
    std::printf("inv_1 tt_025C_1v80 slew %.3f ns load %.4f pF: E out-rise %.6f pJ, out-fall %.6f pJ; "
                "rise_power %.6f pJ, fall_power %.6f pJ (1/2 C V^2 %.6f)\n",
                pts[k].slew, pts[k].load, p[k].energy_out_rise, p[k].energy_out_fall, p[k].rise_power, p[k].fall_power,
                p[k].half_cv2);
  const auto& h = p[2];
  const double cv2 = 0.15 * kV * kV;
  EXPECT_TRUE(h.output_falls_on_input_rise);
  EXPECT_NEAR(h.energy_out_rise, cv2, 0.1 * cv2);
  EXPECT_LT(std::fabs(h.energy_out_fall), 0.05 * cv2);
  EXPECT_NEAR(h.half_cv2, 0.5 * cv2, 1e-12);
  EXPECT_NEAR(h.rise_power, 0.5 * cv2, 0.1 * 0.5 * cv2);
  EXPECT_NEAR(h.fall_power, -0.5 * cv2, 0.1 * 0.5 * cv2);
  // The internal part grows with the load; at every point the output's
  // rising edge takes at least the load's C V^2 from the supply.
  for (size_t k = 0; k < pts.size(); ++k) EXPECT_GT(p[k].energy_out_rise, pts[k].load * kV * kV) << k;
}

TEST(ReferencePower, Inv1LeakageIsPfetGidlWhenTheOutputIsLow) {
  REQUIRE_KIT();
  const auto l = ref::simulate_leakage(tt_corner(), inv_1());
  ASSERT_EQ(l.states.size(), 2u);
  for (const auto& s : l.states)
    std::printf("inv_1 tt_025C_1v80 leakage %-3s %.6e nW (I_VPWR %.4e, I_VPB %.4e, I_VGND %.4e, I_VNB %.4e A)\n",
                s.when.c_str(), s.power, s.i_vpwr, s.i_vpb, s.i_vgnd, s.i_vnb);
  std::printf("inv_1 tt_025C_1v80 cell_leakage_power %.6e nW\n", l.mean);
  EXPECT_EQ(l.states[0].when, "!A");
  EXPECT_EQ(l.states[1].when, "A");
  // A high, output low: the off pfet's GIDL, about 1.5 pA from VPB, 2.7 pW.
  EXPECT_GT(l.states[1].power, 1.5e-3);
  EXPECT_LT(l.states[1].power, 5e-3);
  EXPECT_GT(l.states[1].i_vpb, 0.8 * l.states[1].i_vpwr + 1e-12);
  // A low, output high: the off nfet, about 0.2 pW.
  EXPECT_GT(l.states[0].power, 0.05e-3);
  EXPECT_LT(l.states[0].power, 0.6e-3);
  EXPECT_NEAR(l.mean, 0.5 * (l.states[0].power + l.states[1].power), 1e-12);
}

// ---- a NAND: holding toggles, E_pin, leakage states ----

TEST(ReferencePower, Nand2PinEnergyHoldsTheOutputAndEntersTheArcPower) {
  REQUIRE_KIT();
  const auto corner = tt_corner();
  // A toggles with B=0: Y held high; E is the gate and Miller charge only.
  const auto pin = ref::input_pin_power(corner, nand2(), "A", {0.05, 0.5});
  ASSERT_EQ(pin.size(), 2u);
  for (const auto& e : pin)
    std::printf("nand2_ref A (B=0) slew %.3f ns: E rise %.6e pJ, fall %.6e pJ\n", e.slew, e.energy_rise, e.energy_fall);
  for (const auto& e : pin) {
    EXPECT_LT(std::fabs(e.energy_rise), 5e-3);
    EXPECT_LT(std::fabs(e.energy_fall), 5e-3);
  }
  // A toggle with B=1 switches Y: refused as an input-pin toggle.
  expect_throw_saying([&] { ref::simulate_pin_energy(corner, nand2(), "A", {{"B", true}}, {0.05}); },
                      {"nand2_ref", "switches", "does not hold it"});

  const std::vector<ref::Point> pts{{0.05, 0.01}, {0.5, 0.01}};
  const auto p = ref::arc_power(corner, nand2(), {"A", "Y", {{"B", true}}}, pts);
  const auto e = ref::simulate_arc_energy(corner, nand2(), {"A", "Y", {{"B", true}}}, pts);
  for (size_t k = 0; k < pts.size(); ++k) {
    std::printf("nand2_ref A->Y slew %.3f load %.3f: rise_power %.6e fall_power %.6e pJ (E_pin %.6e %.6e)\n", pts[k].slew,
                pts[k].load, p[k].rise_power, p[k].fall_power, p[k].pin_out_rise, p[k].pin_out_fall);
    EXPECT_TRUE(p[k].output_falls_on_input_rise);
    // The output rises on A's falling edge: E_pin is A's falling toggle at the same slew.
    EXPECT_DOUBLE_EQ(p[k].pin_out_rise, pin[k].energy_fall);
    EXPECT_DOUBLE_EQ(p[k].pin_out_fall, pin[k].energy_rise);
    EXPECT_DOUBLE_EQ(p[k].rise_power, e[k].energy_in_fall - p[k].half_cv2 - pin[k].energy_fall);
    EXPECT_DOUBLE_EQ(p[k].fall_power, e[k].energy_in_rise - p[k].half_cv2 - pin[k].energy_rise);
  }
}

TEST(ReferencePower, Nand2LeakageHasFourStatesWithTheirOutputLevels) {
  REQUIRE_KIT();
  const auto l = ref::simulate_leakage(tt_corner(), nand2());
  ASSERT_EQ(l.states.size(), 4u);
  const char* when[] = {"!A&!B", "!A&B", "A&!B", "A&B"};
  double sum = 0;
  for (size_t k = 0; k < 4; ++k) {
    std::printf("nand2_ref leakage %-6s %.6e nW\n", l.states[k].when.c_str(), l.states[k].power);
    EXPECT_EQ(l.states[k].when, when[k]);
    EXPECT_GT(l.states[k].power, 0.0);
    EXPECT_LT(l.states[k].power, 0.02);  // tens of pW at most
    sum += l.states[k].power;
  }
  EXPECT_NEAR(l.mean, sum / 4, 1e-12);
  // A&B: Y low, two off pfets in parallel leak more than one off nfet stack
  // (!A&!B: two off nfets in series, the stack effect).
  EXPECT_GT(l.states[3].power, l.states[0].power);
}

// ---- refusals ----

TEST(ReferencePower, AnUnsettledWindowThrows) {
  REQUIRE_KIT();
  // A real circuit whose supply current keeps growing through the window.
  expect_throw_saying([&] { ref::simulate_arc_energy(tt_corner(), unsettled_inverter(), {"A", "Y", {}}, {{0.1, 0.01}}); },
                      {"slowinv", "not settled", "last quarter"});
  // And the reading alone: the switch inverter's own values, with the
  // meter's value at the rising window's last quarter moved back.
  const auto deck = ref::arc_energy_deck(tt_corner(), switch_inverter(), {"A", "Y", {}}, {{0.1, 0.01}});
  auto v = ref::run_deck(deck.name, deck.text, deck.measures);
  EXPECT_NO_THROW(ref::arc_energies(deck, v));
  v.at("mq_0_vpwr_3") -= 0.1 * (v.at("mq_0_vpwr_4") - v.at("mq_0_vpwr_2"));  // 10 % of the falling window in its last quarter
  expect_throw_saying([&] { ref::arc_energies(deck, v); }, {"falling edge's window", "vpwr"});
}

TEST(ReferencePower, AGarbledOutputThrows) {
  REQUIRE_KIT();
  const auto deck = ref::arc_energy_deck(tt_corner(), switch_inverter(), {"A", "Y", {}}, {{0.1, 0.01}});
  ref::run_deck(deck.name, deck.text, deck.measures);  // fills the cache when it is cold
  const std::string output =
      ts::read_text(ref::cache_path(ref::cache_key(deck.text, ref::spiceinit_text(), ref::simulator_version("ngspice"))));
  ASSERT_TRUE(ts::contains(output, "mq_0_vpwr_2"));
  EXPECT_NO_THROW(ref::arc_energies(deck, ref::read_measures(output, 0, deck.name, deck.measures)));

  // The meter's line: its value garbled, the line gone, the line twice, a
  // failed measure beside it.
  std::string line;
  for (size_t b = output.find("mq_0_vpwr_2"); b < output.size() && output[b] != '\n'; ++b) line += output[b];
  const auto eq = line.find('=');
  ASSERT_NE(eq, std::string::npos);
  const std::string garbled = line.substr(0, eq + 1) + "  1.2.3e-0x";
  for (const auto& bad : {ts::replace_once(output, line, garbled), ts::replace_once(output, line + "\n", ""),
                          ts::replace_once(output, line, line + "\n" + line),
                          ts::replace_once(output, line, line + "\nmq_0_vpwr_3 failed")})
    expect_throw_saying([&] { ref::arc_energies(deck, ref::read_measures(bad, 0, deck.name, deck.measures)); },
                        {deck.name});
  // A value missing from the map, and a non-finite one.
  auto v = ref::read_measures(output, 0, deck.name, deck.measures);
  auto missing = v;
  missing.erase("mq_0_vpb_1");
  expect_throw_saying([&] { ref::arc_energies(deck, missing); }, {"mq_0_vpb_1"});
  v.at("mq_0_vpwr_0") = std::nan("");
  EXPECT_THROW(ref::arc_energies(deck, v), std::runtime_error);
  // The arc deck's reading refuses a pin deck's values, and the other way.
  EXPECT_THROW(ref::pin_energies(deck, v), std::runtime_error);
}
