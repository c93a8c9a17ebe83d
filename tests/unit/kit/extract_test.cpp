// The extracted-netlist class: Magic's extraction of the twin's layout, with
// its devices' areas and perimeters and every wiring capacitance, renamed to
// the cell, simulatable with the project's model set; and every way it can
// fail names the cell list's line.
#include "kit/extract.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>

#include "cli/prepare.h"
#include "kit/kit.h"
#include "kit/trimmed_models.h"
#include "measure/measure_parser.h"
#include "run/job_pool.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::kit::CellSpec;
using tockchar::kit::Corner;
using tockchar::kit::extract_twin_netlist;
using tockchar::kit::InputError;
using tockchar::kit::Subckt;

namespace {

// The project's tt_025C_1v80 corner.
Corner tt_corner() {
  for (const auto& c : tockchar::kit::parse_corner_file(ts::repo_path("corners/corners.txt")))
    if (c.name == "tt_025C_1v80") return c;
  throw std::runtime_error("corners/corners.txt has no tt_025C_1v80");
}

// The line of cells/cells_extracted.txt that names `name`.
CellSpec extracted_cell(const std::string& name) {
  for (const auto& c : tockchar::kit::parse_cell_list(ts::repo_path("cells/cells_extracted.txt")))
    if (c.name == name) return c;
  throw std::runtime_error("cells/cells_extracted.txt has no " + name);
}

struct Census {
  std::map<std::string, int> fets;  // device -> instances
  int fet_count = 0;
  int with_geometry = 0;            // instances with ad, as, pd and ps
  int capacitors = 0;
  int zero_capacitors = 0;          // of them, written as 0
  double capacitance_ff = 0;        // their sum
};

// Counts the X lines and the C lines of an extracted subcircuit; a C value
// must be a number with the suffix f (fF), as the kit's magicrc writes it, or
// a bare 0 (ext2spice cthresh 0 writes a coupling that rounds to nothing).
void count(const Subckt& s, Census& c) {
  std::istringstream in(s.text);
  for (std::string line; std::getline(in, line);) {
    std::istringstream w(line);
    std::vector<std::string> t;
    for (std::string x; w >> x;) t.push_back(x);
    if (t.empty()) continue;
    if (t[0][0] == 'X' || t[0][0] == 'x') {
      ++c.fet_count;
      ++c.fets[t.at(5)];
      int geo = 0;
      for (const auto& x : t)
        for (const char* p : {"ad=", "as=", "pd=", "ps="}) geo += x.rfind(p, 0) == 0;
      c.with_geometry += geo == 4;
    } else if (t[0][0] == 'C' || t[0][0] == 'c') {
      EXPECT_EQ(t.size(), 4u) << line;
      const std::string v = t.at(3);
      ++c.capacitors;
      if (v == "0") {
        ++c.zero_capacitors;
        continue;
      }
      ASSERT_EQ(v.back(), 'f') << line;
      size_t used = 0;
      const double x = std::stod(v.substr(0, v.size() - 1), &used);
      EXPECT_EQ(used, v.size() - 1) << line;
      EXPECT_GT(x, 0.0) << line;
      c.capacitance_ff += x;
    }
  }
}

Census census(const Subckt& s) {
  Census c;
  count(s, c);
  return c;
}

std::optional<InputError> input_error(const std::function<void()>& f) {
  try {
    f();
  } catch (const InputError& e) {
    return e;
  }
  return std::nullopt;
}

std::string at(const CellSpec& c) { return c.file + ":" + std::to_string(c.line) + ":"; }

}  // namespace

TEST(ExtractTwinNetlist, InverterGivesTwoFetsAndItsWiringCapacitance) {
  ts::TempDir tmp("extract_inv_1");
  const CellSpec cell = extracted_cell("inv_1");
  const Subckt s = extract_twin_netlist(cell, tt_corner(), tmp.path().string());
  EXPECT_EQ(s.name, "inv_1");
  // The twin's port order (the kit's spice netlist: A VGND VNB VPB VPWR Y).
  EXPECT_EQ(s.pins, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(s.text.rfind(".subckt inv_1 ", 0), 0u) << s.text;
  EXPECT_EQ(s.text.find("sky130_fd_sc_hd__inv_1 "), std::string::npos) << "the twin's name is left in:\n" << s.text;
  EXPECT_TRUE(fs::path(s.file).parent_path().parent_path() == tmp.path()) << s.file;
  const Census c = census(s);
  EXPECT_EQ(c.fet_count, 2);
  EXPECT_EQ(c.fets, (std::map<std::string, int>{{"sky130_fd_pr__nfet_01v8", 1}, {"sky130_fd_pr__pfet_01v8_hvt", 1}}));
  EXPECT_EQ(c.with_geometry, 2);
  // Widths and lengths in um, as cells/inv_1.spice writes them.
  EXPECT_NE(s.text.find("sky130_fd_pr__nfet_01v8 ad="), std::string::npos) << s.text;
  EXPECT_NE(s.text.find(" w=0.65 l=0.15"), std::string::npos) << s.text;
  EXPECT_NE(s.text.find(" w=1 l=0.15"), std::string::npos) << s.text;
  EXPECT_GT(c.capacitors, 0);
  EXPECT_GT(c.capacitance_ff, 0.0);
  std::cout << "extracted inv_1: " << c.fet_count << " FETs, " << c.capacitors << " capacitors (" << c.zero_capacitors << " of 0), total "
            << c.capacitance_ff << " fF\n";
}

// Runs one transient a subcircuit (each an inverter's pins A..Y or the
// flip-flop's CLK D .. Q) through ngspice with the project's reduced model set
// at `corner`, and returns `measure` of each.
static std::vector<double> simulate(const std::vector<const Subckt*>& cells, const Corner& corner, const std::string& stimulus,
                             const std::string& measure, const std::string& dir) {
  std::vector<tockchar::run::Job> jobs;
  for (const Subckt* s : cells) {
    auto models = tockchar::kit::resolve_models(corner);
    tockchar::kit::use_trimmed_fet_models(models, tockchar::kit::devices_of(*s), dir + "/models");
    tockchar::run::Job j;
    j.name = s->name + "_" + std::to_string(jobs.size());
    j.deck = "* " + j.name + "\n.option num_threads=1\n.temp 25\n" + models.include_text() + s->text + stimulus +
             ".measure tran " + measure + "\n.end\n";
    j.model_files = models.files;
    j.spiceinit = models.spiceinit;
    jobs.push_back(j);
  }
  tockchar::run::PoolConfig cfg;
  cfg.workers = 1;
  cfg.run_root = dir + "/runs";
  tockchar::run::JobPool pool(cfg);
  const auto res = pool.run_all(jobs);
  const std::string name = measure.substr(0, measure.find(' '));
  std::vector<double> out;
  for (size_t k = 0; k < jobs.size(); ++k)
    out.push_back(tockchar::measure::parse_measures(res[k].log, jobs[k].name, {name}, res[k].status).values.at(name));
  return out;
}

TEST(ExtractTwinNetlist, FlipFlopGivesTheTwinsTwentyFourFets) {
  ts::TempDir tmp("extract_dff");
  const CellSpec cell = extracted_cell("dff");
  ASSERT_TRUE(cell.ff);
  const Subckt s = extract_twin_netlist(cell, tt_corner(), tmp.path().string());
  EXPECT_EQ(s.name, "dff");
  EXPECT_EQ(s.pins, (std::vector<std::string>{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"}));
  const Census c = census(s);
  EXPECT_EQ(c.fet_count, 24);
  EXPECT_EQ(c.fets, (std::map<std::string, int>{{"sky130_fd_pr__nfet_01v8", 8},
                                                 {"sky130_fd_pr__special_nfet_01v8", 4},
                                                 {"sky130_fd_pr__pfet_01v8_hvt", 12}}));
  EXPECT_EQ(c.with_geometry, 24);
  EXPECT_GT(c.capacitors, 0);
  EXPECT_GT(c.capacitance_ff, 0.0);
  // It simulates, and its wiring capacitance shows: Q rises later after CLK
  // than the plain netlist's (D high before the second rising edge of CLK).
  const Subckt plain = tockchar::kit::read_subckts(ts::repo_path("cells/dff.spice")).at("dff");
  const auto t = simulate({&plain, &s}, tt_corner(),
                          "Xdut clk d 0 0 vdd vdd q dff\nVdd vdd 0 1.8\nCq q 0 2f\n"
                          "Vclk clk 0 PWL(0 0 0.5n 0 0.55n 1.8 1.5n 1.8 1.55n 0 3n 0 3.05n 1.8)\n"
                          "Vd d 0 PWL(0 0 2n 0 2.05n 1.8)\n.tran 1p 5n\n",
                          "clk_q trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=last", tmp.file("sim"));
  std::cout << "dff CLK->Q rise at 2 fF: plain " << t[0] * 1e12 << " ps, extracted " << t[1] * 1e12 << " ps\n";
  EXPECT_GT(t[0], 0.0);
  EXPECT_GT(t[1], t[0]);
  std::cout << "extracted dff (sky130_fd_sc_hd__dfxtp_1): " << c.fet_count << " FETs, " << c.capacitors
            << " capacitors (" << c.zero_capacitors << " of 0), total " << c.capacitance_ff << " fF\n";
}

// The extracted inverter runs in ngspice with the project's reduced model
// set, and its wiring capacitance shows: with A falling at the same slew into
// the same load, its Y rises later than the plain netlist's.
// Magic writes the capacitors in an order that changes from run to run; the
// netlist tockchar characterises does not change, so its decks (and their
// cache keys) are the same on every extraction.
TEST(ExtractTwinNetlist, TwoExtractionsGiveTheSameText) {
  ts::TempDir a("extract_dff_a"), b("extract_dff_b");
  const CellSpec cell = extracted_cell("dff");
  const Subckt s1 = extract_twin_netlist(cell, tt_corner(), a.path().string());
  const Subckt s2 = extract_twin_netlist(cell, tt_corner(), b.path().string());
  EXPECT_EQ(s1.text, s2.text);
  // The capacitors come sorted by their nodes, numbered in that order.
  std::istringstream in(s1.text);
  std::string line, last;
  int k = 0;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] != 'C') continue;
    std::istringstream ls(line);
    std::string name, n1, n2, value;
    ASSERT_TRUE(ls >> name >> n1 >> n2 >> value) << line;
    EXPECT_EQ(name, "C" + std::to_string(k++)) << line;
    EXPECT_LE(n1, n2) << line;
    EXPECT_LE(last, n1 + " " + n2 + " " + value) << line;
    last = n1 + " " + n2 + " " + value;
  }
  EXPECT_GT(k, 0);
}

TEST(ExtractTwinNetlist, ExtractedInverterSimulatesSlowerThanThePlainNetlist) {
  ts::TempDir tmp("extract_sim");
  const Corner corner = tt_corner();
  const Subckt extracted = extract_twin_netlist(extracted_cell("inv_1"), corner, tmp.path().string());
  const Subckt plain = tockchar::kit::read_subckts(ts::repo_path("cells/inv_1.spice")).at("inv_1");
  const auto t = simulate({&plain, &extracted}, corner,
                          "Xdut a 0 0 vdd vdd y inv_1\nVdd vdd 0 1.8\nVa a 0 PWL(0 1.8 1n 1.8 1.05n 0)\nCy y 0 2f\n.tran 1p 3n\n",
                          "tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1", tmp.path().string());
  const double t_plain = t[0], t_ext = t[1];
  std::cout << "inv_1 tplh at 2 fF: plain " << t_plain * 1e12 << " ps, extracted " << t_ext * 1e12 << " ps\n";
  EXPECT_GT(t_plain, 0.0);
  EXPECT_GT(t_ext, t_plain);
}

TEST(ExtractTwinNetlist, EveryFailureNamesTheCellListLine) {
  ts::TempDir tmp("extract_fail");
  const CellSpec good = extracted_cell("inv_1");
  const Corner corner = tt_corner();
  // A made-up kit.
  {
    Corner nokit = corner;
    nokit.kit = "nokit";
    auto e = input_error([&] { extract_twin_netlist(good, nokit, tmp.file("a")); });
    ASSERT_TRUE(e) << "kit 'nokit' was accepted";
    EXPECT_NE(std::string(e->what()).find(at(good)), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find("'nokit'"), std::string::npos) << e->what();
  }
  // A twin without a layout in the kit.
  {
    CellSpec missing = good;
    missing.twin = "sky130_fd_sc_hd__nosuch_1";
    auto e = input_error([&] { extract_twin_netlist(missing, corner, tmp.file("b")); });
    ASSERT_TRUE(e) << "a twin without a layout was accepted";
    EXPECT_NE(std::string(e->what()).find(at(good)), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find("sky130_fd_sc_hd__nosuch_1.mag"), std::string::npos) << e->what();
  }
  // PDK_ROOT unset.
  {
    ts::ScopedEnv env("PDK_ROOT", nullptr);
    auto e = input_error([&] { extract_twin_netlist(good, corner, tmp.file("c")); });
    ASSERT_TRUE(e);
    EXPECT_NE(std::string(e->what()).find(at(good)), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find("PDK_ROOT"), std::string::npos) << e->what();
  }
  // Magic missing from PATH.
  {
    ts::ScopedEnv env("PATH", tmp.file("empty_path"));
    auto e = input_error([&] { extract_twin_netlist(good, corner, tmp.file("d")); });
    ASSERT_TRUE(e) << "extraction without Magic was accepted";
    EXPECT_NE(std::string(e->what()).find(at(good)), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find("magic"), std::string::npos) << e->what();
  }
  // A layout with no device: a kit whose twin layout is an empty cell.
  {
    const fs::path real = fs::path(ts::pdk_root()) / "sky130A";
    const fs::path fake = tmp.path() / "pdk" / "sky130A";
    fs::create_directories(fake / "libs.ref" / "sky130_fd_sc_hd" / "mag");
    fs::create_directories(fake / "libs.ref" / "sky130_fd_sc_hd" / "spice");
    fs::create_symlink(real / "libs.tech", fake / "libs.tech");
    fs::copy_file(real / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
                  fake / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice");
    ts::write_text((fake / "libs.ref" / "sky130_fd_sc_hd" / "mag" / "sky130_fd_sc_hd__inv_1.mag").string(),
                   "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n");
    ts::ScopedEnv env("PDK_ROOT", (tmp.path() / "pdk").string());
    auto e = input_error([&] { extract_twin_netlist(good, corner, tmp.file("e")); });
    ASSERT_TRUE(e) << "a layout without devices was accepted";
    EXPECT_NE(std::string(e->what()).find(at(good)), std::string::npos) << e->what();

  }
}

// What Magic writes is judged: a stand-in `magic` first on PATH writes each
// bad netlist in turn (or none), and each is refused naming the line.
TEST(ExtractTwinNetlist, AnOutputWithoutTheTwinsSubcktDevicesOrPortsIsRefused) {
  ts::TempDir tmp("extract_fake_magic");
  const CellSpec good = extracted_cell("inv_1");
  const Corner corner = tt_corner();
  fs::create_directories(tmp.path() / "bin");
  const std::string fake = (tmp.path() / "bin" / "magic").string();
  const std::string path = (tmp.path() / "bin").string() + ":" + std::getenv("PATH");
  int k = 0;
  for (const auto& [netlist, says] : std::vector<std::pair<std::string, std::string>>{
           {"", "wrote no netlist"},
           {"* nothing\n", "has no .subckt sky130_fd_sc_hd__inv_1"},
           {".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nC0 A Y 1f\n.ends\n", "has no device"},
           {".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n",
            "has no .ends"},
           {".subckt sky130_fd_sc_hd__inv_1 A B VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n",
            "are not the twin's"}}) {
    ts::write_text(tmp.file("netlist_" + std::to_string(k)), netlist);
    ts::write_text(fake, "#!/bin/sh\n" + (netlist.empty() ? std::string() : "cp " + tmp.file("netlist_" + std::to_string(k)) +
                                                                                 " \"$TOCKCHAR_TWIN_SPICE\"\n") + "exit 0\n");
    fs::permissions(fake, fs::perms::owner_all);
    ts::ScopedEnv env("PATH", path);
    auto e = input_error([&] { extract_twin_netlist(good, corner, tmp.file("run_" + std::to_string(k))); });
    ++k;
    ASSERT_TRUE(e) << "accepted:\n" << netlist;
    EXPECT_NE(std::string(e->what()).find(at(good)), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find(says), std::string::npos) << e->what();
  }
}

// prepare takes an extracted cell's netlist from the extraction, in a fresh
// folder under the run folder, and the twin gate passes it by (there is
// nothing to compare: the netlist is the layout's).
TEST(ExtractTwinNetlist, PrepareUsesTheExtractionForAnExtractedCell) {
  ts::TempDir tmp("extract_prepare");
  ts::write_text(tmp.file("cells.txt"), "# name netlist twin class output\ninv_1 - sky130_fd_sc_hd__inv_1 extracted Y=(!A)\n");
  std::string corners;
  {
    std::istringstream in(ts::read_text(ts::repo_path("corners/corners.txt")));
    for (std::string line; std::getline(in, line);)
      if (line.rfind("tt_025C_1v80", 0) == 0) corners = line + "\n";
  }
  ASSERT_FALSE(corners.empty());
  ts::write_text(tmp.file("corners.txt"), corners);
  tockchar::cli::RunOptions opt;
  opt.cells_file = tmp.file("cells.txt");
  opt.corners_file = tmp.file("corners.txt");
  opt.out_dir = tmp.file("out");
  opt.templates_dir = ts::repo_path("templates");
  opt.run_root = tmp.file("runs");
  opt.workers = 1;
  const auto in = tockchar::cli::prepare_inputs(opt);
  ASSERT_EQ(in->cells.size(), 1u);
  const auto& c = in->cells[0];
  EXPECT_EQ(c.subckt.name, "inv_1");
  EXPECT_EQ(c.inputs, (std::vector<std::string>{"A"}));
  EXPECT_EQ(fs::path(c.subckt.file).parent_path().parent_path(), fs::path(opt.run_root) / "extracted") << c.subckt.file;
  const Census k = census(c.subckt);
  EXPECT_EQ(k.fet_count, 2);
  EXPECT_GT(k.capacitors, 0);
  EXPECT_NO_THROW(tockchar::cli::run_twin_gates(in->cells));
}

// The extracted class's cell list: every twin of cells/cells_plain.txt (the
// plain class of every twin, the flip-flop last) under its name and function,
// class extracted, netlist '-'.
TEST(ExtractedCellList, HoldsEveryTwinOfThePlainListAndTheFlipFlop) {
  const auto plain = tockchar::kit::parse_cell_list(ts::repo_path("cells/cells_plain.txt"));
  const auto ext = tockchar::kit::parse_cell_list(ts::repo_path("cells/cells_extracted.txt"));
  ASSERT_EQ(ext.size(), plain.size());
  for (const auto& p : plain) EXPECT_EQ(p.netlist_class, "plain") << p.name;
  for (size_t k = 0; k < plain.size(); ++k) {
    EXPECT_EQ(ext[k].name, plain[k].name);
    EXPECT_EQ(ext[k].twin, plain[k].twin);
    EXPECT_EQ(ext[k].netlist_class, "extracted");
    EXPECT_EQ(ext[k].netlist, "-");
    ASSERT_EQ(ext[k].outputs.size(), plain[k].outputs.size());
    EXPECT_EQ(ext[k].outputs[0].pin, plain[k].outputs[0].pin);
    EXPECT_EQ(ext[k].outputs[0].function, plain[k].outputs[0].function);
  }
  const auto& d = ext.back();
  EXPECT_EQ(d.name, "dff");
  EXPECT_EQ(d.twin, "sky130_fd_sc_hd__dfxtp_1");
  ASSERT_TRUE(d.ff);
  EXPECT_EQ(d.ff->clocked_on, "CLK");
  EXPECT_EQ(d.ff->next_state, "D");
  ASSERT_EQ(d.outputs.size(), 1u);
  EXPECT_EQ(d.outputs[0].function, "IQ");
}
