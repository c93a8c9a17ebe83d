// The test code's own SPICE reference (support/reference_spice.h): its input
// readers, its cache key, its refusal of every run it cannot trust, and its
// numbers for inv_1 at two corners.
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>

#include "support/built_set.h"
#include "support/gate_support.h"
#include "support/reference_spice.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
namespace ref = tockchar::testing_support::reference;

namespace {

// Runs `f`, which must throw std::runtime_error with every one of `parts` in
// its message.
template <class F>
void expect_throw_saying(F f, const std::vector<std::string>& parts) {
  try {
    f();
    ADD_FAILURE() << "no exception";
  } catch (const std::runtime_error& e) {
    for (const auto& p : parts) EXPECT_TRUE(ts::contains(e.what(), p)) << "'" << p << "' not in: " << e.what();
  }
}

const char* const kRcDeck =
    "* reference test deck: an RC low-pass, no kit\n"
    ".option num_threads=1\n.temp 25\n"
    "v1 in 0 PWL(0 0 1n 0 1.01n 1.8)\nr1 in out 1k\nc1 out 0 10f\n.tran 1p 4n\n"
    ".measure tran vmax MAX v(out)\n.end\n";

ref::Corner tt_corner() { return ref::find_corner(ref::read_corner_file(ts::repo_path("corners/corners.txt")), "tt_025C_1v80"); }
ref::Cell inv_1() { return ref::find_cell(ref::read_cell_list(ts::repo_path("cells/cells.txt")), "inv_1"); }

// A tiny model tree: top.lib has sections tt (reaching sub/a.spice, which
// reaches sub/b.spice) and ss (reaching sub/c.spice only).
void write_model_tree(const ts::TempDir& d) {
  fs::create_directories(d.path() / "sub");
  ts::write_text(d.file("top.lib"),
                 "* a tiny model library\n.lib tt\n.param corner_factor=1\n.include sub/a.spice\n.endl tt\n"
                 ".lib ss\n.include \"sub/c.spice\"\n.endl ss\n");
  ts::write_text(d.file("sub/a.spice"), "* reached from section tt\n.include \"b.spice\"\n");
  ts::write_text(d.file("sub/b.spice"), ".model dref D(IS=1e-14 N=1.0)\n");
  ts::write_text(d.file("sub/c.spice"), ".model dref D(IS=2e-14 N=1.0)\n");
}

std::string deck_using(const ts::TempDir& d, const std::string& section) {
  return "* cache key deck\n.option num_threads=1\n.temp 25\n.lib " + d.file("top.lib") + " " + section +
         "\nv1 a 0 1\nd1 a 0 dref\n.op\n.end\n";
}

}  // namespace

// ---- the readers ----

TEST(ReferenceInputs, CornerFileTakesFiveOrSixColumnsAndIgnoresTheSixth) {
  ts::TempDir d("ref_corners");
  ts::write_text(d.file("corners.txt"),
                 "# name kit process voltage temperature [header]\n"
                 "tt_025C_1v80  sky130A tt 1.80 25   # five columns\n"
                 "ss_n40C_1v60  sky130A ss 1.60 -40  sky130_fd_sc_hd__ss_n40C_1v60\n");
  auto c = ref::read_corner_file(d.file("corners.txt"));
  ASSERT_EQ(c.size(), 2u);
  EXPECT_EQ(c[0].name, "tt_025C_1v80");
  EXPECT_EQ(c[0].process, "tt");
  EXPECT_DOUBLE_EQ(c[0].voltage, 1.8);
  EXPECT_DOUBLE_EQ(c[0].temperature, 25);
  EXPECT_EQ(c[1].kit, "sky130A");
  EXPECT_EQ(c[1].process, "ss");
  EXPECT_DOUBLE_EQ(c[1].voltage, 1.6);
  EXPECT_DOUBLE_EQ(c[1].temperature, -40);
  EXPECT_NO_THROW(tt_corner());  // the repository's own corner file
}

TEST(ReferenceInputs, GarbledCornerLinesThrowWithFileAndLine) {
  ts::TempDir d("ref_corners_bad");
  const std::string head = "# comment\n";
  for (const auto& bad : {"tt sky130A tt 1.8\n", "tt sky130A xx 1.8 25\n", "tt sky130A tt 1.8 warm\n",
                          "tt sky130A tt 1.8v 25\n", "tt sky130A tt 1.8 25 hdr extra\n"}) {
    ts::write_text(d.file("c.txt"), head + bad);
    expect_throw_saying([&] { ref::read_corner_file(d.file("c.txt")); }, {d.file("c.txt") + ":2:"});
  }
  ts::write_text(d.file("c.txt"), head + "a sky130A tt 1.8 25\na sky130A ss 1.8 25\n");
  expect_throw_saying([&] { ref::read_corner_file(d.file("c.txt")); }, {d.file("c.txt") + ":3:", "twice"});
  ts::write_text(d.file("empty.txt"), head);
  EXPECT_THROW(ref::read_corner_file(d.file("empty.txt")), std::runtime_error);
  EXPECT_THROW(ref::read_corner_file(d.file("missing.txt")), std::runtime_error);
}

TEST(ReferenceInputs, CellListNetlistIsRelativeToTheListsFolder) {
  ts::TempDir d("ref_cells");
  fs::create_directories(d.path() / "lists");
  ts::write_text(d.file("lists/cells.txt"),
                 "# name netlist twin class out\nnand2 ../n/nand2.spice sky130_fd_sc_hd__nand2_1 plain Y=!(A&B)\n"
                 "ha ha.spice sky130_fd_sc_hd__ha_1 plain COUT=(A&B) SUM=(A^B)\n");
  auto cells = ref::read_cell_list(d.file("lists/cells.txt"));
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0].netlist, (d.path() / "n/nand2.spice").lexically_normal().string());
  EXPECT_EQ(cells[0].outputs.at(0), (std::pair<std::string, std::string>{"Y", "!(A&B)"}));
  EXPECT_EQ(cells[1].netlist, d.file("lists/ha.spice"));
  ASSERT_EQ(cells[1].outputs.size(), 2u);
  EXPECT_EQ(cells[1].outputs[1].first, "SUM");
  EXPECT_EQ(cells[0].netlist_class, "plain");
  EXPECT_FALSE(cells[0].ff);
  ts::write_text(d.file("bad.txt"), "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain Y\n");
  expect_throw_saying([&] { ref::read_cell_list(d.file("bad.txt")); }, {d.file("bad.txt") + ":1:"});
  EXPECT_EQ(inv_1().netlist, ts::repo_path("cells/inv_1.spice"));
  EXPECT_EQ(inv_1().netlist_class, "plain");
}

// The class column: a plain cell keeps its listed file; an extracted one
// (netlist '-') is the netlist the product characterised,
// <out>/netlists/<cell>.spice. A wrong class word, '-' with plain, a file
// with extracted, or no class column at all (the old four-column line) throw
// with file and line.
TEST(ReferenceInputs, CellListClassColumnAndTheExtractedNetlist) {
  ts::TempDir d("ref_cells_class");
  ts::write_text(d.file("cells.txt"), "# name netlist twin class output\n"
                                      "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain Y=(!A)\n"
                                      "inv_x - sky130_fd_sc_hd__inv_1 extracted Y=(!A)\n");
  const auto cells = ref::read_cell_list(d.file("cells.txt"), d.file("out/lib"));
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0].netlist, d.file("inv_1.spice"));
  EXPECT_EQ(cells[0].netlist_class, "plain");
  EXPECT_EQ(cells[1].netlist, (d.path() / "out/lib/netlists/inv_x.spice").lexically_normal().string());
  EXPECT_EQ(cells[1].netlist_class, "extracted");
  // Without an out folder given: $TOCKCHAR_OUT_DIR (else out/lib).
  {
    ts::ScopedEnv out("TOCKCHAR_OUT_DIR", d.file("elsewhere"));
    EXPECT_EQ(ref::read_cell_list(d.file("cells.txt"))[1].netlist,
              (d.path() / "elsewhere/netlists/inv_x.spice").lexically_normal().string());
    EXPECT_EQ(ref::read_cell_list(d.file("cells.txt"))[0].netlist, d.file("inv_1.spice"));
  }
  const std::string head = "# name netlist twin class output\n";
  for (const std::string bad : {"inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 Y=(!A)\n",
                                "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 Plain Y=(!A)\n",
                                "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 layout Y=(!A)\n",
                                "inv_1 - sky130_fd_sc_hd__inv_1 plain Y=(!A)\n",
                                "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 extracted Y=(!A)\n",
                                "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain\n"}) {
    ts::write_text(d.file("bad.txt"), head + bad);
    expect_throw_saying([&] { ref::read_cell_list(d.file("bad.txt"), d.file("out")); }, {d.file("bad.txt") + ":2:"});
  }
}

// The ff token: parsed into Cell::ff (state, its _N complement, clock and
// data pins); a combinational cell has none. A garbled token, one not last,
// two of them, or one whose pins repeat or name the state or an output,
// throw with file and line.
TEST(ReferenceInputs, CellListFlipFlopToken) {
  ts::TempDir d("ref_cells_ff");
  const std::string head = "# name netlist twin class output\n";
  ts::write_text(d.file("cells.txt"), head + "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain Y=(!A)\n"
                                             "dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,D)\n"
                                             "dffx - sky130_fd_sc_hd__dfxtp_1 extracted Q=IQ IQ=ff(CLK,D)\n");
  const auto cells = ref::read_cell_list(d.file("cells.txt"), d.file("out"));
  ASSERT_EQ(cells.size(), 3u);
  EXPECT_FALSE(cells[0].ff);
  for (size_t k : {1u, 2u}) {
    ASSERT_TRUE(cells[k].ff) << cells[k].name;
    EXPECT_EQ(cells[k].ff->state, "IQ");
    EXPECT_EQ(cells[k].ff->state_n, "IQ_N");
    EXPECT_EQ(cells[k].ff->clocked_on, "CLK");
    EXPECT_EQ(cells[k].ff->next_state, "D");
    ASSERT_EQ(cells[k].outputs.size(), 1u);  // the token is not an output
    EXPECT_EQ(cells[k].outputs[0], (std::pair<std::string, std::string>{"Q", "IQ"}));
  }
  EXPECT_EQ(cells[1].netlist, d.file("dff.spice"));
  EXPECT_EQ(cells[2].netlist, (d.path() / "out/netlists/dffx.spice").lexically_normal().string());
  for (const std::string token : {"IQ=ff(CLK)", "IQ=ff(CLK,D", "IQ=ff(CLK;D)", "=ff(CLK,D)", "IQ=ff(CLK,D) IQ=ff(CLK,D)",
                                  "IQ=ff(CLK,CLK)", "IQ=ff(IQ,D)", "IQ=ff(CLK,IQ)", "IQ=ff(Q,D)", "IQ=ff(CLK,Q)"}) {
    ts::write_text(d.file("bad.txt"), head + "dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ " + token + "\n");
    expect_throw_saying([&] { ref::read_cell_list(d.file("bad.txt"), d.file("out")); }, {d.file("bad.txt") + ":2:"});
  }
  ts::write_text(d.file("bad.txt"), head + "dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain IQ=ff(CLK,D) Q=IQ\n");
  expect_throw_saying([&] { ref::read_cell_list(d.file("bad.txt"), d.file("out")); }, {d.file("bad.txt") + ":2:", "not last"});
  ts::write_text(d.file("bad.txt"), head + "dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain IQ=ff(CLK,D)\n");
  expect_throw_saying([&] { ref::read_cell_list(d.file("bad.txt"), d.file("out")); }, {d.file("bad.txt") + ":2:"});
}

// The combinational gates' pairs leave a flop out by its ff token, whatever
// its name (here a flop named like an inverter and an inverter named like a
// flop), and refuse a sample of flops alone: a gate that would judge nothing
// fails. The combinational reference refuses a flop outright.
TEST(ReferenceInputs, CombinationalPairsSkipTheFlopByItsTokenAndNeverJudgeNothing) {
  ts::TempDir d("ref_pairs_ff");
  ts::write_text(d.file("cells.txt"), "# name netlist twin class output\n"
                                      "dff inv_1.spice sky130_fd_sc_hd__inv_1 plain Y=(!A)\n"
                                      "inv_1 dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,D)\n");
  ts::write_text(d.file("corners.txt"), "tt_025C_1v80 sky130A tt 1.8 25 sky130_fd_sc_hd__tt_025C_1v80\n");
  ts::write_text(d.file("sample.txt"), "dff tt_025C_1v80\ninv_1 tt_025C_1v80\n");
  ts::write_text(d.file("flops.txt"), "inv_1 tt_025C_1v80\n");
  ts::ScopedEnv cells("TOCKCHAR_CELLS", d.file("cells.txt"));
  ts::ScopedEnv corners("TOCKCHAR_CORNERS", d.file("corners.txt"));
  ts::ScopedEnv out("TOCKCHAR_OUT_DIR", d.file("out"));
  {
    ts::ScopedEnv sample("TOCKCHAR_SAMPLE", d.file("sample.txt"));
    ASSERT_EQ(ts::built_pairs().size(), 2u);  // the sample itself keeps both
    const auto pairs = ts::combinational_pairs("test");
    ASSERT_EQ(pairs.size(), 1u);
    EXPECT_EQ(pairs[0].cell.name, "dff");  // the combinational one, so named
    EXPECT_FALSE(ts::skipped_as_flop(pairs[0], "test"));
    const auto all = ts::built_pairs();
    EXPECT_TRUE(ts::skipped_as_flop(all[1], "test"));
    const ts::LibraryArc arc{"CLK", "Q", "non_unate", {}, {}};
    expect_throw_saying([&] { ts::side_inputs(all[1].cell, arc); }, {"ff token"});
    expect_throw_saying([&] { ts::unseen_points_of(all[1], d.file("none.lib"), arc, {{0.1, 0.01}}); }, {"ff token"});
  }
  {
    ts::ScopedEnv sample("TOCKCHAR_SAMPLE", d.file("flops.txt"));
    expect_throw_saying([&] { ts::combinational_pairs("test"); }, {"no combinational pair"});
  }
}

TEST(ReferenceInputs, SubcktPinsFollowContinuationLines) {
  ts::TempDir d("ref_subckt");
  ts::write_text(d.file("n.spice"), "* two cells\n.subckt other X Y\n.ends\n.SUBCKT nand2 A B\n* a comment between\n"
                                    "+ VGND VNB\n+ VPB VPWR Y params: w=1\nXM0 Y A VGND VNB nfet w=1 l=1\n.ends\n");
  EXPECT_EQ(ref::subckt_pins(d.file("n.spice"), "nand2"),
            (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(ref::subckt_pins(ts::repo_path("cells/inv_1.spice"), "inv_1"),
            (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_THROW(ref::subckt_pins(d.file("n.spice"), "nor2"), std::runtime_error);
  EXPECT_THROW(ref::subckt_pins(d.file("missing.spice"), "nand2"), std::runtime_error);
}

// ---- the cache key ----

TEST(ReferenceCache, ANestedModelFileEditMissesTheCache) {
  ts::TempDir d("ref_tree");
  write_model_tree(d);
  const std::string deck = deck_using(d, "tt");
  auto reached = ref::reached_files(deck);
  ASSERT_EQ(reached.size(), 3u);
  EXPECT_EQ(reached[0].path, d.file("top.lib"));
  EXPECT_EQ(reached[0].section, "tt");
  EXPECT_EQ(reached[1].path, d.file("sub/a.spice"));
  EXPECT_EQ(reached[2].path, d.file("sub/b.spice"));  // relative to sub/a.spice, quotes stripped

  const std::string k0 = ref::cache_key(deck, ref::spiceinit_text());
  EXPECT_EQ(k0.size(), 64u);
  EXPECT_EQ(ref::cache_key(deck, ref::spiceinit_text()), k0);

  // sub/c.spice is reached only from section ss: editing it leaves the key.
  ts::write_text(d.file("sub/c.spice"), ".model dref D(IS=2.5e-14 N=1.0)\n");
  EXPECT_EQ(ref::cache_key(deck, ref::spiceinit_text()), k0);

  // sub/b.spice, two files deep in section tt: editing it changes the key.
  ts::write_text(d.file("sub/b.spice"), ".model dref D(IS=1.5e-14 N=1.0)\n");
  const std::string k1 = ref::cache_key(deck, ref::spiceinit_text());
  EXPECT_NE(k1, k0);

  // The deck's text and the .spiceinit are in the key too.
  EXPECT_NE(ref::cache_key(deck + "* another line\n", ref::spiceinit_text()), k1);
  EXPECT_NE(ref::cache_key(deck, "set ngbehavior=hsa\n"), k1);
  // The ss section reaches c but not a or b.
  auto ss = ref::reached_files(deck_using(d, "ss"));
  ASSERT_EQ(ss.size(), 2u);
  EXPECT_EQ(ss[1].path, d.file("sub/c.spice"));
}

TEST(ReferenceCache, AMissingReachedFileOrSectionThrows) {
  ts::TempDir d("ref_tree_missing");
  write_model_tree(d);
  fs::remove(d.path() / "sub/b.spice");
  expect_throw_saying([&] { ref::cache_key(deck_using(d, "tt"), ref::spiceinit_text()); }, {"sub/b.spice"});
  expect_throw_saying([&] { ref::cache_key(deck_using(d, "ff"), ref::spiceinit_text()); }, {"top.lib", "ff"});
  EXPECT_THROW(ref::reached_files("* deck\n.include relative/model.spice\n"), std::runtime_error);
}

TEST(ReferenceCache, TheKitsTtSectionReachesTheDeviceModelFiles) {
  REQUIRE_KIT();
  const std::string deck = "* deck\n.option num_threads=1\n.temp 25\n.lib " + ref::full_model_library(tt_corner()) + " tt\n.end\n";
  auto reached = ref::reached_files(deck);
  bool nested = false, other_section = false;
  for (const auto& f : reached) {
    nested = nested || ts::contains(f.path, "libs.ref/sky130_fd_pr/spice/");
    other_section = other_section || ts::contains(f.path, "parameters_fet_ss") || ts::contains(f.path, "corners/ss.spice");
  }
  std::cout << "the kit's tt section reaches " << reached.size() << " files\n";
  EXPECT_TRUE(nested) << "corners/tt.spice includes ../../../libs.ref/sky130_fd_pr/spice/*.spice";
  EXPECT_FALSE(other_section);
}

// ---- ngspice and its output ----

TEST(ReferenceOutput, EveryMeasureMustAppearExactlyOnceWithANumber) {
  const std::string ok = "vmax                =  1.800000e+00 at=  4.000000e-09\nd_r = 6.0e-11 targ= 1e-9 trig= 1e-9\n";
  auto v = ref::read_measures(ok, 0, "t", {"vmax", "d_r"});
  EXPECT_DOUBLE_EQ(v.at("vmax"), 1.8);
  EXPECT_DOUBLE_EQ(v.at("d_r"), 6.0e-11);
  expect_throw_saying([&] { ref::read_measures(ok, 0, "t", {"vmax", "d_f"}); }, {"'t'", "d_f"});
  EXPECT_THROW(ref::read_measures(ok + ok, 0, "t", {"vmax"}), std::runtime_error);
  EXPECT_THROW(ref::read_measures("vmax = nan\n", 0, "t", {"vmax"}), std::runtime_error);
  EXPECT_THROW(ref::read_measures("vmax = 1.8x\n", 0, "t", {"vmax"}), std::runtime_error);
  EXPECT_THROW(ref::read_measures("vmax =\n", 0, "t", {"vmax"}), std::runtime_error);
  expect_throw_saying([&] { ref::read_measures(ok, 1, "t", {"vmax"}); }, {"status 1"});
  for (const char* line : {"Error: measure  d_f  trig(TRIG) : out of interval", " .measure tran d_f ... failed!",
                           "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "run simulation(s) aborted",
                           "Warning: singular matrix:  check node a", "Transient solution failed",
                           "Note: gmin stepping failed", "Error: no such vector"})
    EXPECT_THROW(ref::read_measures(ok + line + "\n", 0, "t", {"vmax"}), std::runtime_error) << line;
}

TEST(ReferenceSpice, MissingNgspiceThrows) {
  ts::TempDir empty("ref_empty_path");
  ts::ScopedEnv path("PATH", empty.path().string());
  expect_throw_saying([] { ref::run_deck("rc", kRcDeck, {"vmax"}); }, {"ngspice", "PATH"});
}

TEST(ReferenceSpice, ADeckWithoutOneThreadOrTempIsRefused) {
  EXPECT_THROW(ref::run_deck("rc", ts::replace_once(kRcDeck, ".option num_threads=1\n", ""), {"vmax"}), std::runtime_error);
  EXPECT_THROW(ref::run_deck("rc", ts::replace_once(kRcDeck, ".temp 25\n", ""), {"vmax"}), std::runtime_error);
}

TEST(ReferenceSpice, ACleanDeckGivesItsMeasureAndIsCached) {
  auto v = ref::run_deck("rc", kRcDeck, {"vmax"});
  EXPECT_NEAR(v.at("vmax"), 1.8, 1e-3);
  EXPECT_TRUE(fs::is_regular_file(ref::cache_path(ref::cache_key(kRcDeck, ref::spiceinit_text(), ref::simulator_version("ngspice")))));
}

TEST(ReferenceSpice, AFailedMeasureThrows) {
  const std::string deck = ts::read_text(ts::repo_path("tests/cases/reference/measure_never_crosses.sp"));
  // ngspice exits 0 here; the failure line alone must throw, even when only
  // the measure that succeeded is asked for.
  expect_throw_saying([&] { ref::run_deck("measure_never_crosses", deck, {"vmax", "never_crosses"}); },
                      {"measure_never_crosses", "failed"});
  expect_throw_saying([&] { ref::run_deck("measure_never_crosses", deck, {"vmax"}); }, {"measure_never_crosses"});
  EXPECT_FALSE(fs::exists(ref::cache_path(ref::cache_key(deck, ref::spiceinit_text(), ref::simulator_version("ngspice")))))
      << "a failed run was cached";
}

TEST(ReferenceSpice, NonConvergenceThrows) {
  const std::string deck = ts::read_text(ts::repo_path("tests/cases/reference/never_converges.sp"));
  expect_throw_saying([&] { ref::run_deck("never_converges", deck, {"vmax"}); }, {"never_converges", "did not converge"});
  EXPECT_FALSE(fs::exists(ref::cache_path(ref::cache_key(deck, ref::spiceinit_text(), ref::simulator_version("ngspice")))))
      << "a failed run was cached";
}

TEST(ReferenceSpice, APinWithoutARoleThrowsBeforeAnyRun) {
  ts::TempDir d("ref_nand");
  ts::write_text(d.file("nand2.spice"), ".subckt nand2 A B VGND VNB VPB VPWR Y\n.ends\n");
  ref::Cell c{"nand2", d.file("nand2.spice"), "sky130_fd_sc_hd__nand2_1", {{"Y", "!(A&B)"}}};
  ref::Corner tt{"tt_025C_1v80", "sky130A", "tt", 1.8, 25};
  expect_throw_saying([&] { ref::simulate_arc(tt, c, {"A", "Y", {}}, {{0.1, 0.01}}); }, {"pin B"});
  expect_throw_saying([&] { ref::simulate_arc(tt, c, {"A", "Z", {{"B", true}}}, {{0.1, 0.01}}); }, {"no pin Z"});
  EXPECT_THROW(ref::simulate_arc(tt, c, {"A", "Y", {{"B", true}}}, {}), std::runtime_error);
  EXPECT_THROW(ref::simulate_arc(tt, c, {"A", "Y", {{"B", true}}}, {{-0.1, 0.01}}), std::runtime_error);
}

TEST(ReferenceSpice, InverterAtTwoCornersIsSlowerAtSs) {
  REQUIRE_KIT();
  const ref::Point p{0.21, 0.017};
  const ref::Corner tt = tt_corner();
  const ref::Corner ss{"ss_025C_1v80", "sky130A", "ss", 1.8, 25};
  const ref::Arc a_to_y{"A", "Y", {}};
  const auto t = ref::simulate_arc(tt, inv_1(), a_to_y, {p}).at(0);
  const auto s = ref::simulate_arc(ss, inv_1(), a_to_y, {p}).at(0);
  std::printf("tt: delay rise/fall %.5f %.5f slew %.5f %.5f ns\nss: delay rise/fall %.5f %.5f slew %.5f %.5f ns\n",
              t.delay_in_rise, t.delay_in_fall, t.slew_in_rise, t.slew_in_fall, s.delay_in_rise, s.delay_in_fall,
              s.slew_in_rise, s.slew_in_fall);
  EXPECT_TRUE(t.output_falls_on_input_rise);
  EXPECT_TRUE(s.output_falls_on_input_rise);
  EXPECT_GT(s.delay_in_rise, t.delay_in_rise);
  EXPECT_GT(s.delay_in_fall, t.delay_in_fall);
  EXPECT_GT(s.slew_in_rise, t.slew_in_rise);
  EXPECT_GT(s.slew_in_fall, t.slew_in_fall);

  // The gate's older per-point PULSE deck at the same point.
  const auto old = ts::spice_references({{p.slew, p.load}}, ts::repo_path("cells/inv_1.spice")).at(0);
  std::printf("old per-point deck: delay rise/fall %.5f %.5f slew %.5f %.5f ns\n", old.delay_in_rise, old.delay_in_fall,
              old.slew_in_rise, old.slew_in_fall);
  EXPECT_EQ(old.output_falls_on_input_rise, t.output_falls_on_input_rise);
  EXPECT_NEAR(t.delay_in_rise, old.delay_in_rise, 0.02 * std::fabs(old.delay_in_rise));
  EXPECT_NEAR(t.delay_in_fall, old.delay_in_fall, 0.02 * std::fabs(old.delay_in_fall));
  EXPECT_NEAR(t.slew_in_rise, old.slew_in_rise, 0.02 * old.slew_in_rise);
  EXPECT_NEAR(t.slew_in_fall, old.slew_in_fall, 0.02 * old.slew_in_fall);
}

TEST(ReferenceSpice, SixteenPointsInOneDeckAgreeWithEachPointAlone) {
  REQUIRE_KIT();
  // A 4 x 4 spread over the hd grid's range; points 0 and 15 are also run
  // alone: the circuits of one deck share only the time steps.
  std::vector<ref::Point> pts;
  for (double s : {0.015, 0.09, 0.4, 1.3})
    for (double l : {0.0008, 0.004, 0.03, 0.15}) pts.push_back({s, l});
  const auto t0 = std::chrono::steady_clock::now();
  const auto all = ref::simulate_arc(tt_corner(), inv_1(), {"A", "Y", {}}, pts);
  const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::cout << "simulate_arc, 16 points at tt_025C_1v80: " << secs << " s (a cache hit when the deck ran before)\n";
  ASSERT_EQ(all.size(), 16u);
  for (size_t k : {size_t{0}, size_t{15}}) {
    const auto alone = ref::simulate_arc(tt_corner(), inv_1(), {"A", "Y", {}}, {pts[k]}).at(0);
    EXPECT_NEAR(all[k].delay_in_rise, alone.delay_in_rise, 0.002 * std::fabs(alone.delay_in_rise) + 1e-4) << k;
    EXPECT_NEAR(all[k].delay_in_fall, alone.delay_in_fall, 0.002 * std::fabs(alone.delay_in_fall) + 1e-4) << k;
    EXPECT_NEAR(all[k].slew_in_rise, alone.slew_in_rise, 0.002 * alone.slew_in_rise + 1e-4) << k;
    EXPECT_NEAR(all[k].slew_in_fall, alone.slew_in_fall, 0.002 * alone.slew_in_fall + 1e-4) << k;
  }
  for (size_t k = 0; k < all.size(); ++k) {
    EXPECT_TRUE(all[k].output_falls_on_input_rise) << k;
    if (k % 4 != 0) {
      EXPECT_GT(all[k].delay_in_fall, all[k - 1].delay_in_fall) << "more load, more delay at point " << k;
    }
  }
}
