// The input files: the cell list, the corner file and the netlists. Every bad
// input is refused with an error naming its file and line, and
// cli::characterise given that input throws before it writes anything.
#include "kit/inputs.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "cli/characterise.h"
#include "cli/prepare.h"
#include "kit/kit.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;
using tockchar::kit::CellSpec;
using tockchar::kit::check_cell_against_netlist;
using tockchar::kit::Corner;
using tockchar::kit::InputError;
using tockchar::kit::parse_cell_list;
using tockchar::kit::parse_corner_file;
using tockchar::kit::read_subckts;
using tockchar::kit::resolve_models;
using tockchar::kit::twin_area_from_lef;

namespace {

// 1-based number of the first line that is neither blank nor a '#' comment.
int first_entry_line(const std::string& path) {
  std::ifstream in(path);
  std::string l;
  int n = 0;
  while (std::getline(in, l)) {
    ++n;
    auto b = l.find_first_not_of(" \t\r");
    if (b != std::string::npos && l[b] != '#') return n;
  }
  return 0;
}

// The InputError `f` throws, or nothing when it does not throw one.
std::optional<InputError> input_error(const std::function<void()>& f) {
  try {
    f();
  } catch (const InputError& e) {
    return e;
  }
  return std::nullopt;
}

std::string at(const std::string& file, int line) { return file + ":" + std::to_string(line); }

// The characteriser's options for these inputs, writing into `tmp`.
tockchar::cli::RunOptions run_options(const std::string& cells, const std::string& corners, const ts::TempDir& tmp) {
  tockchar::cli::RunOptions opt;
  opt.cells_file = cells;
  opt.corners_file = corners;
  opt.out_dir = tmp.file("out");
  opt.templates_dir = ts::repo_path("templates");
  opt.run_root = tmp.file("runs");
  opt.workers = 1;
  return opt;
}

// Runs the characteriser on the inputs; it must throw, and out_dir must not
// exist afterwards.
void expect_characterise_writes_nothing(const std::string& cells, const std::string& corners, const ts::TempDir& tmp) {
  const tockchar::cli::RunOptions opt = run_options(cells, corners, tmp);
  EXPECT_ANY_THROW(tockchar::cli::characterise(opt));
  EXPECT_FALSE(fs::exists(opt.out_dir)) << "characterise wrote " << opt.out_dir << " for a bad input";
}

const char* const kGoodCorners =
    "# name kit process voltage temperature\n"
    "tt_025C_1v80    sky130A  tt       1.80     25           sky130_fd_sc_hd__tt_025C_1v80\n";

const char* const kGoodCells =
    "# name netlist twin class output\n"
    "inv_1    inv_1.spice  sky130_fd_sc_hd__inv_1   plain  Y=(!A)\n";

// Copies the project's inv_1 netlist and writes the good cell list and
// corner file beside it.
void write_good_inputs(const ts::TempDir& tmp) {
  fs::copy_file(ts::repo_path("cells/inv_1.spice"), tmp.file("inv_1.spice"));
  ts::write_text(tmp.file("cells.txt"), kGoodCells);
  ts::write_text(tmp.file("corners.txt"), kGoodCorners);
}

// A corner file `name` holding `text`, beside the good inputs: parse_corner_file
// refuses it naming its line `line` and `word` (the `what` it is), and
// characterise writes nothing.
void expect_corner_file_refused(const std::string& name, const std::string& text, int line, const std::string& what,
                                const std::string& word) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  const std::string corners = tmp.file(name);
  ts::write_text(corners, text);
  auto e = input_error([&] { parse_corner_file(corners); });
  ASSERT_TRUE(e) << what << " " << word << " was accepted";
  EXPECT_NE(std::string(e->what()).find(at(corners, line)), std::string::npos) << e->what();
  EXPECT_NE(std::string(e->what()).find(word), std::string::npos) << e->what();
  expect_characterise_writes_nothing(tmp.file("cells.txt"), corners, tmp);
}

// Each of `bad` as the second line of `path`, after a comment: `parse` refuses
// it naming that line.
template <typename Parse>
void expect_second_lines_refused(const std::string& path, const std::vector<std::string>& bad, Parse parse) {
  for (const auto& line : bad) {
    ts::write_text(path, "# comment\n" + line);
    auto e = input_error([&] { parse(path); });
    ASSERT_TRUE(e) << "accepted: " << line;
    EXPECT_NE(std::string(e->what()).find(at(path, 2)), std::string::npos) << e->what();
  }
}

std::string kit_case(const std::string& name) { return ts::repo_path("tests/cases/kit/" + name); }

// 1-based number of the line of `text` holding `part` at or after byte `from`; 0 when none does.
int line_of(const std::string& text, const std::string& part, size_t from = 0) {
  const size_t at = text.find(part, from);
  if (at == std::string::npos) return 0;
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

// The project's corner file cut to its comments and its tt_025C_1v80 line,
// written into `tmp`: whatever columns the corner file has, one corner that
// matches the kit's tt_025C_1v80 header.
std::string one_corner_file(const ts::TempDir& tmp) {
  std::istringstream in(ts::read_text(ts::repo_path("corners/corners.txt")));
  std::string kept, line;
  int corners = 0;
  while (std::getline(in, line)) {
    std::istringstream w(line);
    std::string first;
    w >> first;
    if (first.empty() || first[0] == '#') kept += line + "\n";
    else if (first == "tt_025C_1v80") kept += line + "\n", ++corners;
  }
  if (corners != 1) throw std::runtime_error("corners/corners.txt has no single tt_025C_1v80 line");
  const std::string path = tmp.file("corners_tt_025C_1v80.txt");
  ts::write_text(path, kept);
  return path;
}

// A PDK_ROOT in `tmp` whose sky130A is the real kit's, every file and folder
// a link to the real one, except the file at `rel` (under sky130A): a copy
// with the first `from` after the first `after` replaced by `to`. Returns the
// root; *changed is the copy's path and *line the line of `to` in it.
std::string kit_with_one_change(const ts::TempDir& tmp, const std::string& rel, const std::string& after,
                                const std::string& from, const std::string& to, std::string* changed, int* line) {
  const fs::path real = fs::path(ts::pdk_root()) / "sky130A";
  const fs::path root = tmp.path() / "pdk";
  std::vector<std::string> parts;
  for (const auto& p : fs::path(rel)) parts.push_back(p.string());
  fs::path real_dir = real, fake_dir = root / "sky130A";
  for (size_t k = 0; k < parts.size(); ++k) {
    fs::create_directories(fake_dir);
    for (const auto& e : fs::directory_iterator(real_dir))
      if (e.path().filename() != parts[k]) fs::create_symlink(e.path(), fake_dir / e.path().filename());
    real_dir /= parts[k];
    fake_dir /= parts[k];
  }
  std::string text = ts::read_text(real_dir.string());
  const size_t a = text.find(after);
  if (a == std::string::npos) throw std::runtime_error("'" + after + "' not in " + real_dir.string());
  const size_t f = text.find(from, a);
  if (f == std::string::npos) throw std::runtime_error("'" + from + "' not after '" + after + "' in " + real_dir.string());
  text.replace(f, from.size(), to);
  ts::write_text(fake_dir.string(), text);
  *changed = fake_dir.string();
  *line = line_of(text, to, a);
  return root.string();
}

// characterise on the project's inv_1 and one corner, with PDK_ROOT set to a
// kit with one change: it throws naming `changed`:`line` and `says`, and
// writes nothing.
void expect_kit_change_stops_characterise(const std::string& rel, const std::string& after, const std::string& from,
                                          const std::string& to, const std::string& says) {
  ts::TempDir tmp("kit_change");
  std::string changed;
  int line = 0;
  const std::string root = kit_with_one_change(tmp, rel, after, from, to, &changed, &line);
  ASSERT_GT(line, 0);
  const tockchar::cli::RunOptions opt = run_options(ts::repo_path("cells/cells.txt"), one_corner_file(tmp), tmp);
  ts::ScopedEnv env("PDK_ROOT", root);
  std::string error;
  try {
    tockchar::cli::characterise(opt);
    ADD_FAILURE() << "characterise accepted a kit with '" << to << "' in " << changed;
  } catch (const std::exception& e) {
    error = e.what();
  }
  EXPECT_NE(error.find(at(changed, line) + ":"), std::string::npos) << error;
  EXPECT_NE(error.find(says), std::string::npos) << error;
  EXPECT_FALSE(fs::exists(opt.out_dir)) << "characterise wrote " << opt.out_dir;
  EXPECT_FALSE(fs::exists(opt.run_root)) << "characterise wrote " << opt.run_root;
}

}  // namespace

// ---- The good inputs ----

TEST(Inputs, CellListParsesToItsFields) {
  const std::string path = ts::repo_path("cells/cells.txt");
  auto cells = parse_cell_list(path);
  // The release's combinational set, each with its twin and function, in the
  // plain class; then the flip-flop, in the extracted class (README,
  // "Netlist classes and wider bounds").
  ASSERT_EQ(cells.size(), 7u);
  const CellSpec& d = cells[6];
  EXPECT_EQ(d.name, "dff");
  EXPECT_EQ(d.twin, "sky130_fd_sc_hd__dfxtp_1");
  EXPECT_EQ(d.netlist_class, "extracted");
  EXPECT_EQ(d.netlist, "-");
  ASSERT_TRUE(d.ff);
  EXPECT_EQ(d.ff->state, "IQ");
  EXPECT_EQ(d.ff->state_n, "IQ_N");
  EXPECT_EQ(d.ff->clocked_on, "CLK");
  EXPECT_EQ(d.ff->next_state, "D");
  ASSERT_EQ(d.outputs.size(), 1u);
  EXPECT_EQ(d.outputs[0].pin, "Q");
  EXPECT_EQ(d.outputs[0].function, "IQ");
  const std::vector<std::tuple<std::string, std::string, std::string, std::string>> want{
      {"inv_1", "sky130_fd_sc_hd__inv_1", "Y", "(!A)"},       {"inv_2", "sky130_fd_sc_hd__inv_2", "Y", "(!A)"},
      {"inv_4", "sky130_fd_sc_hd__inv_4", "Y", "(!A)"},       {"nand2", "sky130_fd_sc_hd__nand2_1", "Y", "(!A)|(!B)"},
      {"nor2", "sky130_fd_sc_hd__nor2_1", "Y", "(!A&!B)"},    {"mux2", "sky130_fd_sc_hd__mux2_1", "X", "(A0&!S)|(A1&S)"}};
  for (size_t k = 0; k < want.size(); ++k) {
    EXPECT_EQ(cells[k].name, std::get<0>(want[k]));
    EXPECT_EQ(cells[k].twin, std::get<1>(want[k]));
    ASSERT_EQ(cells[k].outputs.size(), 1u);
    EXPECT_EQ(cells[k].outputs[0].pin, std::get<2>(want[k]));
    EXPECT_EQ(cells[k].outputs[0].function, std::get<3>(want[k]));
    EXPECT_EQ(cells[k].netlist_class, "plain");
    EXPECT_FALSE(cells[k].ff);
    EXPECT_EQ(fs::path(cells[k].netlist),
              (fs::path(TOCKCHAR_SOURCE_DIR) / "cells" / (std::get<0>(want[k]) + ".spice")).lexically_normal());
  }
  const CellSpec& c = cells[0];
  EXPECT_EQ(c.name, "inv_1");
  EXPECT_EQ(fs::path(c.netlist), (fs::path(TOCKCHAR_SOURCE_DIR) / "cells" / "inv_1.spice").lexically_normal());
  EXPECT_EQ(c.twin, "sky130_fd_sc_hd__inv_1");
  ASSERT_EQ(c.outputs.size(), 1u);
  EXPECT_EQ(c.outputs[0].pin, "Y");
  EXPECT_EQ(c.outputs[0].function, "(!A)");
  EXPECT_EQ(c.file, path);
  EXPECT_EQ(c.line, first_entry_line(path));
}

// The release's corner file against the specification: tt, ss and ff at
// 1.8 V and -40, 25 and 125 C, and at -55 C; named in the kit's style
// (process_temperature_voltage, n for minus); every corner's header Liberty
// the kit's sky130_fd_sc_hd tt_025C_1v80.
TEST(Inputs, CornerFileHoldsTheReleasesTwelveCorners) {
  const std::string path = ts::repo_path("corners/corners.txt");
  auto corners = parse_corner_file(path);
  ASSERT_EQ(corners.size(), 12u);
  std::set<std::string> seen;
  for (const char* process : {"tt", "ss", "ff"})
    for (int t : {-40, 25, 125, -55}) {
      char temp[8];
      std::snprintf(temp, sizeof temp, t < 0 ? "n%d" : "%03d", t < 0 ? -t : t);
      const std::string n = std::string(process) + "_" + temp + "C_1v80";
      const Corner* c = nullptr;
      for (const auto& x : corners)
        if (x.name == n) c = &x;
      ASSERT_TRUE(c) << n;
      EXPECT_EQ(c->kit, "sky130A") << n;
      EXPECT_EQ(c->process, process) << n;
      EXPECT_DOUBLE_EQ(c->voltage, 1.80) << n;
      EXPECT_DOUBLE_EQ(c->temperature, t) << n;
      EXPECT_EQ(c->header, "sky130_fd_sc_hd__tt_025C_1v80") << n;
      EXPECT_EQ(c->file, path);
      seen.insert(n);
    }
  EXPECT_EQ(seen.size(), 12u);
  EXPECT_EQ(corners[0].line, first_entry_line(path));
}

TEST(Inputs, NetlistGivesTheSubcircuitPinsInOrder) {
  const std::string path = ts::repo_path("cells/inv_1.spice");
  auto subckts = read_subckts(path);
  ASSERT_EQ(subckts.count("inv_1"), 1u);
  const auto& s = subckts.at("inv_1");
  EXPECT_EQ(s.pins, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(s.file, path);
  // The .subckt line, found independently.
  std::ifstream in(path);
  std::string l;
  int n = 0, subckt_line = 0;
  while (std::getline(in, l)) {
    ++n;
    if (l.rfind(".subckt", 0) == 0) subckt_line = n;
  }
  EXPECT_EQ(s.line, subckt_line);
  EXPECT_EQ(s.text.rfind(".subckt inv_1", 0), 0u);
  EXPECT_NE(s.text.find(".ends"), std::string::npos);
  // And the project's cell agrees with it; without input A it would not.
  auto cells = parse_cell_list(ts::repo_path("cells/cells.txt"));
  EXPECT_NO_THROW(check_cell_against_netlist(cells[0], subckts, {"A"}));
  EXPECT_THROW(check_cell_against_netlist(cells[0], subckts, {}), InputError);
}

TEST(Inputs, ContinuationLinesAddSubcircuitPinsAndParametersEndThem) {
  ts::TempDir tmp;
  const std::string path = tmp.file("cont.spice");
  ts::write_text(path,
                 "* header\n"
                 ".SUBCKT nand2 A B\n"
                 "+ VGND VNB VPB VPWR Y w=1\n"
                 "X1 a b c d\n"
                 ".ends\n");
  auto s = read_subckts(path).at("nand2");
  EXPECT_EQ(s.pins, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(s.line, 2);
}

TEST(Inputs, GoodCornerResolvesTheReducedFetModelSet) {
  auto corners = parse_corner_file(ts::repo_path("corners/corners.txt"));
  auto m = resolve_models(corners[0]);
  std::vector<std::string> bases;
  for (const auto& f : m.files) {
    EXPECT_TRUE(fs::is_regular_file(f)) << f;
    EXPECT_TRUE(fs::path(f).is_absolute()) << f;
    bases.push_back(fs::path(f).filename().string());
  }
  // continuous/parameters_*.spice of the section, then models_global and
  // models_fet; no BJT, diode, resistor or capacitor models.
  // Then, from corners/tt.spice, the special_nfet_01v8 model and its
  // mismatch file (libs.ref/sky130_fd_pr/spice).
  ASSERT_GE(bases.size(), 5u);
  EXPECT_EQ(bases[0], "parameters_fet_tt.spice");
  EXPECT_EQ(bases[bases.size() - 4], "models_global.spice");
  EXPECT_EQ(bases[bases.size() - 3], "models_fet.spice");
  EXPECT_EQ(bases[bases.size() - 2], "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice");
  EXPECT_EQ(bases.back(), "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice");
  for (size_t k = 0; k + 4 < bases.size(); ++k) EXPECT_EQ(bases[k].rfind("parameters_", 0), 0u) << bases[k];
  for (size_t k = 0; k + 2 < m.files.size(); ++k) EXPECT_EQ(fs::path(m.files[k]).parent_path().filename(), "continuous") << m.files[k];
  for (size_t k = m.files.size() - 2; k < m.files.size(); ++k)
    EXPECT_EQ(fs::path(m.files[k]).parent_path(), fs::path(ts::pdk_root()) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice") << m.files[k];
  EXPECT_FALSE(m.params.empty());
  for (const auto& p : m.params) EXPECT_EQ(p.rfind(".param", 0), 0u) << p;
  EXPECT_EQ(m.full_lib_section, "tt");
  EXPECT_EQ(fs::path(m.full_lib_file).filename(), "sky130.lib.spice");
  EXPECT_FALSE(m.spiceinit.empty());
}

// ---- Bad inputs: each names file:line, and characterise writes nothing ----

TEST(Inputs, UnknownCellIsNamedAtItsCellListLine) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  const std::string cells = tmp.file("cells_unknown.txt");
  ts::write_text(cells,
                 "# a cell the netlist has no subcircuit for\n"
                 "nand_x   inv_1.spice  sky130_fd_sc_hd__inv_1   plain  Y=(!A)\n");
  auto list = parse_cell_list(cells);
  auto subckts = read_subckts(list[0].netlist);
  auto e = input_error([&] { check_cell_against_netlist(list[0], subckts, {"A"}); });
  ASSERT_TRUE(e) << "an unknown cell was accepted";
  EXPECT_NE(std::string(e->what()).find(at(cells, 2)), std::string::npos) << e->what();
  EXPECT_NE(std::string(e->what()).find("nand_x"), std::string::npos) << e->what();
  EXPECT_EQ(e->file(), cells);
  EXPECT_EQ(e->line(), 2);
  expect_characterise_writes_nothing(cells, tmp.file("corners.txt"), tmp);
}

TEST(Inputs, PinMissingFromSubcircuitIsNamedAtTheSubcktLine) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  const std::string netlist = tmp.file("inv_1_no_vpb.spice");
  ts::write_text(netlist,
                 "* inv_1 without its VPB pin\n"
                 "* (the pfet body tied to VPWR)\n"
                 ".subckt inv_1 A VGND VNB VPWR Y\n"
                 "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                 ".ends inv_1\n");
  const std::string cells = tmp.file("cells_no_vpb.txt");
  ts::write_text(cells, "inv_1    inv_1_no_vpb.spice  sky130_fd_sc_hd__inv_1   plain  Y=(!A)\n");
  auto list = parse_cell_list(cells);
  ASSERT_EQ(list[0].netlist, netlist);
  auto subckts = read_subckts(netlist);
  auto e = input_error([&] { check_cell_against_netlist(list[0], subckts, {"A"}); });
  ASSERT_TRUE(e) << "a subcircuit without VPB was accepted";
  EXPECT_NE(std::string(e->what()).find(at(netlist, 3)), std::string::npos) << e->what();
  EXPECT_NE(std::string(e->what()).find("'VPB'"), std::string::npos) << e->what();
  expect_characterise_writes_nothing(cells, tmp.file("corners.txt"), tmp);
}

TEST(Inputs, UnknownProcessCornerIsNamedAtItsCornerLine) {
  expect_corner_file_refused("corners_xx.txt",
                             "# name kit process voltage temperature\n"
                             "\n"
                             "tt_025C_1v80    sky130A  xx       1.80     25 sky130_fd_sc_hd__tt_025C_1v80\n",
                             3, "process", "'xx'");
}

TEST(Inputs, NonNumericTemperatureIsNamedAtItsCornerLine) {
  expect_corner_file_refused("corners_warm.txt",
                             "# name kit process voltage temperature\n"
                             "ss_100C_1v60    sky130A  ss       1.60     100  sky130_fd_sc_hd__tt_025C_1v80\n"
                             "tt_025C_1v80    sky130A  tt       1.80     warm sky130_fd_sc_hd__tt_025C_1v80\n",
                             3, "temperature", "'warm'");
}

// strtod reads "nan", "inf" and an overflowing "1e999" as numbers; none is a
// temperature or a voltage. A NaN temperature even passes characterise's
// comparison with the kit's nom_temperature (every comparison with NaN is
// false) and is only stopped later, by the deck builder, with an error that
// names no input file.
TEST(Inputs, NonFiniteTemperatureOrVoltageIsNamedAtItsCornerLine) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  for (const std::string t : {"nan", "inf", "-inf", "1e999"}) {
    for (const bool temp : {true, false}) {
      const std::string corners = tmp.file(std::string("corners_") + (temp ? "temp_" : "volt_") + t + ".txt");
      ts::write_text(corners, "# name kit process voltage temperature\ntt_025C_1v80    sky130A  tt       " +
                                  (temp ? "1.80     " + t : t + "     25") + " sky130_fd_sc_hd__tt_025C_1v80\n");
      const std::string what = std::string(temp ? "temperature '" : "voltage '") + t + "'";
      auto e = input_error([&] { parse_corner_file(corners); });
      EXPECT_TRUE(e) << what << " was accepted";
      if (e) {
        EXPECT_NE(std::string(e->what()).find(at(corners, 2)), std::string::npos) << e->what();
      }
    }
  }
  // Through the characteriser: the error must still name the corner line.
  const std::string corners = tmp.file("corners_temp_nan.txt");
  const tockchar::cli::RunOptions opt = run_options(tmp.file("cells.txt"), corners, tmp);
  std::string error;
  try {
    tockchar::cli::characterise(opt);
  } catch (const std::exception& x) {
    error = x.what();
  }
  EXPECT_NE(error.find(at(corners, 2)), std::string::npos) << "characterise said: " << error;
  EXPECT_FALSE(fs::exists(opt.out_dir));
}

TEST(Inputs, UnknownKitIsNamedAtItsCornerLine) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  const std::string corners = tmp.file("corners_nokit.txt");
  ts::write_text(corners,
                 "# name kit process voltage temperature\n"
                 "tt_025C_1v80    nokit    tt       1.80     25 sky130_fd_sc_hd__tt_025C_1v80\n");
  auto parsed = parse_corner_file(corners);  // the kit is checked where it is used
  ASSERT_EQ(parsed.size(), 1u);
  for (const auto& f : std::vector<std::function<void()>>{[&] { resolve_models(parsed[0]); },
                                                           [&] { tockchar::kit::hd_liberty_path(parsed[0]); },
                                                           [&] { tockchar::kit::hd_lef_path(parsed[0]); }}) {
    auto e = input_error(f);
    ASSERT_TRUE(e) << "kit 'nokit' was accepted";
    EXPECT_NE(std::string(e->what()).find(at(corners, 2)), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find("'nokit'"), std::string::npos) << e->what();
  }
  expect_characterise_writes_nothing(tmp.file("cells.txt"), corners, tmp);
}

TEST(Inputs, MissingModelFileIsNamedAtItsCornerLine) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set: this test needs the sky130A kit";
  const fs::path kit = fs::path(root) / "sky130A" / "libs.tech";
  ts::TempDir tmp;
  write_good_inputs(tmp);
  // A kit copy with the combined library, the ngspice settings and every
  // kept model file but continuous/models_fet.spice.
  const fs::path fake = tmp.path() / "pdk";
  const fs::path fake_kit = fake / "sky130A" / "libs.tech";
  fs::create_directories(fake_kit / "combined" / "continuous");
  fs::create_directories(fake_kit / "ngspice");
  fs::copy_file(kit / "combined" / "sky130.lib.spice", fake_kit / "combined" / "sky130.lib.spice");
  fs::copy_file(kit / "ngspice" / "spinit", fake_kit / "ngspice" / "spinit");
  const auto real = resolve_models(parse_corner_file(tmp.file("corners.txt")).at(0));
  for (const auto& f : real.files) {
    const fs::path base = fs::path(f).filename();
    if (base != "models_fet.spice") fs::copy_file(f, fake_kit / "combined" / "continuous" / base);
  }
  ASSERT_FALSE(fs::exists(fake_kit / "combined" / "continuous" / "models_fet.spice"));

  const std::string corners = tmp.file("corners.txt");
  {
    ts::ScopedEnv env("PDK_ROOT", fake.string());
    auto parsed = parse_corner_file(corners);
    auto e = input_error([&] { resolve_models(parsed[0]); });
    ASSERT_TRUE(e) << "a kit without models_fet.spice was accepted";
    EXPECT_NE(std::string(e->what()).find(at(corners, 2)), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find("models_fet.spice"), std::string::npos) << e->what();
    expect_characterise_writes_nothing(tmp.file("cells.txt"), corners, tmp);
  }
  const char* restored = std::getenv("PDK_ROOT");
  ASSERT_TRUE(restored);
  EXPECT_EQ(std::string(restored), std::string(root));
}

TEST(Inputs, UnsetPdkRootIsNamedAtTheCornerLine) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  const std::string corners = tmp.file("corners.txt");
  auto parsed = parse_corner_file(corners);
  ts::ScopedEnv env("PDK_ROOT", "");
  auto e = input_error([&] { resolve_models(parsed[0]); });
  ASSERT_TRUE(e);
  EXPECT_NE(std::string(e->what()).find(at(corners, 2)), std::string::npos) << e->what();
  EXPECT_NE(std::string(e->what()).find("PDK_ROOT"), std::string::npos) << e->what();
}

TEST(Inputs, MalformedCellListLinesAreNamed) {
  ts::TempDir tmp;
  const std::string cells = tmp.file("cells.txt");
  const std::vector<std::string> bad{
      "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain\n",         // no output
      "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain Y(!A)\n",   // no '='
      "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain =(!A)\n",   // no pin
      "inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 plain Y=\n",      // no function
  };
  fs::copy_file(ts::repo_path("cells/inv_1.spice"), tmp.file("inv_1.spice"));
  ASSERT_NO_FATAL_FAILURE(expect_second_lines_refused(cells, bad, parse_cell_list));
  ts::write_text(cells, kGoodCells + std::string(kGoodCells));
  auto twice = input_error([&] { parse_cell_list(cells); });
  ASSERT_TRUE(twice) << "a cell listed twice was accepted";
  EXPECT_NE(std::string(twice->what()).find(at(cells, 4)), std::string::npos) << twice->what();
  ts::write_text(cells, "# only comments\n\n");
  EXPECT_THROW(parse_cell_list(cells), InputError);
}

TEST(Inputs, MalformedCornerLinesAreNamed) {
  ts::TempDir tmp;
  const std::string corners = tmp.file("corners.txt");
  const std::vector<std::string> bad{
      "tt_025C_1v80 sky130A tt 1.80\n",                                     // four columns
      "tt_025C_1v80 sky130A tt 1.80 25\n",                                  // five: no header Liberty
      "tt_025C_1v80 sky130A tt 1.80 25 sky130_fd_sc_hd__tt_025C_1v80 x\n",  // seven columns
      "tt_025C_1v80 sky130A tt 0 25 sky130_fd_sc_hd__tt_025C_1v80\n",       // zero voltage
      "tt_025C_1v80 sky130A tt -1.8 25 sky130_fd_sc_hd__tt_025C_1v80\n",    // negative voltage
      "tt_025C_1v80 sky130A tt 1.8V 25 sky130_fd_sc_hd__tt_025C_1v80\n",    // a unit on the number
      "tt_025C_1v80 sky130A tt 1.80 25C sky130_fd_sc_hd__tt_025C_1v80\n",
  };
  expect_second_lines_refused(corners, bad, parse_corner_file);
}

TEST(Inputs, SubcircuitWithoutEndsIsNamedAtItsSubcktLine) {
  ts::TempDir tmp;
  const std::string path = tmp.file("open.spice");
  ts::write_text(path, "* x\n\n.subckt inv_1 A VGND VNB VPB VPWR Y\nXMN0 Y A VGND VNB n w=1 l=1\n");
  auto e = input_error([&] { read_subckts(path); });
  ASSERT_TRUE(e);
  EXPECT_NE(std::string(e->what()).find(at(path, 3)), std::string::npos) << e->what();
}

TEST(Inputs, ExtraSubcircuitPinIsNamedAtTheSubcktLine) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  const std::string netlist = tmp.file("inv_1.spice");
  ts::write_text(netlist, "* extra pin\n.subckt inv_1 A B VGND VNB VPB VPWR Y\n.ends\n");
  auto list = parse_cell_list(tmp.file("cells.txt"));
  auto e = input_error([&] { check_cell_against_netlist(list[0], read_subckts(netlist), {"A"}); });
  ASSERT_TRUE(e);
  EXPECT_NE(std::string(e->what()).find(at(netlist, 2)), std::string::npos) << e->what();
  EXPECT_NE(std::string(e->what()).find("'B'"), std::string::npos) << e->what();
}

// ---- The class column and the ff token ----

TEST(CellListClass, PlainExtractedAndFlipFlopLinesParse) {
  ts::TempDir tmp;
  fs::copy_file(ts::repo_path("cells/dff.spice"), tmp.file("dff.spice"));
  const std::string cells = tmp.file("cells.txt");
  ts::write_text(cells,
                 "# name netlist twin class output\n"
                 "dff    dff.spice  sky130_fd_sc_hd__dfxtp_1  plain      Q=IQ  IQ=ff(CLK,D)\n"
                 "inv_x  -          sky130_fd_sc_hd__inv_1    extracted  Y=(!A)\n"
                 "dff_x  -          sky130_fd_sc_hd__dfxtp_1  extracted  Q=IQ QN=IQ_N IQ=ff(CLK,D)\n");
  const auto list = parse_cell_list(cells);
  ASSERT_EQ(list.size(), 3u);
  EXPECT_EQ(list[0].netlist_class, "plain");
  EXPECT_EQ(list[0].netlist, tmp.file("dff.spice"));
  ASSERT_EQ(list[0].outputs.size(), 1u);
  EXPECT_EQ(list[0].outputs[0].pin, "Q");
  EXPECT_EQ(list[0].outputs[0].function, "IQ");
  ASSERT_TRUE(list[0].ff);
  EXPECT_EQ(list[0].ff->state, "IQ");
  EXPECT_EQ(list[0].ff->state_n, "IQ_N");
  EXPECT_EQ(list[0].ff->clocked_on, "CLK");
  EXPECT_EQ(list[0].ff->next_state, "D");
  EXPECT_EQ(list[1].netlist_class, "extracted");
  EXPECT_EQ(list[1].netlist, "-");
  EXPECT_FALSE(list[1].ff);
  EXPECT_EQ(list[1].line, 3);
  ASSERT_EQ(list[2].outputs.size(), 2u);
  EXPECT_EQ(list[2].outputs[1].function, "IQ_N");
  ASSERT_TRUE(list[2].ff);
  // The flip-flop agrees with its netlist when its inputs are the ff's pins.
  EXPECT_NO_THROW(check_cell_against_netlist(list[0], read_subckts(tmp.file("dff.spice")), {"CLK", "D"}));
}

TEST(CellListClass, EachBadFormIsNamedAtItsLine) {
  ts::TempDir tmp;
  fs::copy_file(ts::repo_path("cells/inv_1.spice"), tmp.file("inv_1.spice"));
  fs::copy_file(ts::repo_path("cells/dff.spice"), tmp.file("dff.spice"));
  const std::string cells = tmp.file("cells.txt");
  const std::vector<std::pair<std::string, std::string>> bad{
      {"inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 Y=(!A)\n", "unknown class 'Y=(!A)'"},  // the column left out
      {"inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 fancy Y=(!A)\n", "unknown class 'fancy'"},
      {"inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 Plain Y=(!A)\n", "unknown class 'Plain'"},
      {"inv_1 - sky130_fd_sc_hd__inv_1 plain Y=(!A)\n", "netlist '-' with class plain"},
      {"inv_1 no_such.spice sky130_fd_sc_hd__inv_1 plain Y=(!A)\n", "netlist not found"},
      {"inv_1 inv_1.spice sky130_fd_sc_hd__inv_1 extracted Y=(!A)\n", "with class extracted"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,Q)\n", "ff pin 'Q'"},        // an output
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(VPWR,D)\n", "ff pin 'VPWR'"},   // a power pin
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,IQ)\n", "ff pin 'IQ'"},     // the state
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,CLK)\n", "both clocked_on and next_state"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain IQ=IQ IQ=ff(CLK,D)\n", "also an output"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK)\n", "not of the form STATE=ff(CLOCK,NEXT)"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,D\n", "not of the form STATE=ff(CLOCK,NEXT)"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,D)x\n", "not of the form STATE=ff(CLOCK,NEXT)"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(,D)\n", "not of the form STATE=ff(CLOCK,NEXT)"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,D,E)\n", "not of the form STATE=ff(CLOCK,NEXT)"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ =ff(CLK,D)\n", "not of the form STATE=ff(CLOCK,NEXT)"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ I-Q=ff(CLK,D)\n", "not of the form STATE=ff(CLOCK,NEXT)"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain IQ=ff(CLK,D) Q=IQ\n", "after the ff token"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,D) JQ=ff(CLK,D)\n", "a second ff token"},
      {"dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain IQ=ff(CLK,D)\n", "has no output"},
  };
  for (const auto& [line, says] : bad) {
    ts::write_text(cells, "# comment\n" + line);
    auto e = input_error([&] { parse_cell_list(cells); });
    ASSERT_TRUE(e) << "accepted: " << line;
    EXPECT_NE(std::string(e->what()).find(at(cells, 2) + ":"), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find(says), std::string::npos) << e->what();
  }
}

// An ff pin that parses but is not an input pin of the subcircuit: named at
// the cell list's line by the check against the netlist, and characterise
// writes nothing.
TEST(CellListClass, AnFfPinMissingFromTheSubcircuitIsNamedAtTheCellListLine) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  fs::copy_file(ts::repo_path("cells/dff.spice"), tmp.file("dff.spice"));
  const std::string cells = tmp.file("cells_ff.txt");
  ts::write_text(cells, "# a flip-flop whose next_state is no pin\n\ndff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,E)\n");
  const auto list = parse_cell_list(cells);
  auto e = input_error([&] { check_cell_against_netlist(list[0], read_subckts(tmp.file("dff.spice")), {"CLK", "E"}); });
  ASSERT_TRUE(e) << "an ff pin missing from the subcircuit was accepted";
  EXPECT_NE(std::string(e->what()).find(at(cells, 3) + ":"), std::string::npos) << e->what();
  EXPECT_NE(std::string(e->what()).find("ff pin 'E'"), std::string::npos) << e->what();
  // Inputs that leave out an ff pin are refused too.
  auto left_out = input_error([&] { check_cell_against_netlist(list[0], read_subckts(tmp.file("dff.spice")), {"CLK"}); });
  ASSERT_TRUE(left_out);
  EXPECT_NE(std::string(left_out->what()).find(at(cells, 3) + ":"), std::string::npos) << left_out->what();
  expect_characterise_writes_nothing(cells, tmp.file("corners.txt"), tmp);
}

// prepare takes a function naming the ff's state (Q=IQ): the cell's inputs
// are the ff's pins, IQ is none of them.
TEST(CellListClass, PrepareTakesAFunctionOfTheFlipFlopsState) {
  ts::TempDir tmp;
  write_good_inputs(tmp);
  fs::copy_file(ts::repo_path("cells/dff.spice"), tmp.file("dff.spice"));
  const std::string cells = tmp.file("cells_dff.txt");
  ts::write_text(cells, "dff dff.spice sky130_fd_sc_hd__dfxtp_1 plain Q=IQ IQ=ff(CLK,D)\n");
  auto opt = run_options(cells, one_corner_file(tmp), tmp);
  const auto in = tockchar::cli::prepare_inputs(opt);
  ASSERT_EQ(in->cells.size(), 1u);
  EXPECT_EQ(in->cells[0].inputs, (std::vector<std::string>{"CLK", "D"}));
  EXPECT_EQ(in->cells[0].outputs, (std::vector<std::string>{"Q"}));
  EXPECT_EQ(in->cells[0].subckt.name, "dff");
  EXPECT_GT(in->cells[0].area, 0.0);
}

// ---- A pin listed twice ----

TEST(ReadSubckts, APinListedTwiceIsAnError) {
  const std::string netlist = kit_case("inv_1_pin_twice.spice");
  const int subckt_line = line_of(ts::read_text(netlist), ".subckt inv_1 A A ");
  ASSERT_GT(subckt_line, 0);
  auto e = input_error([&] { read_subckts(netlist); });
  ASSERT_TRUE(e) << "a subcircuit with pin A listed twice was accepted";
  EXPECT_NE(std::string(e->what()).find(at(netlist, subckt_line) + ":"), std::string::npos) << e->what();
  EXPECT_NE(std::string(e->what()).find("pin 'A' twice"), std::string::npos) << e->what();
  EXPECT_EQ(e->file(), netlist);
  EXPECT_EQ(e->line(), subckt_line);

  // Through the characteriser, from the case's own cell list: the same
  // error, and nothing written.
  ts::TempDir tmp;
  const tockchar::cli::RunOptions opt = run_options(kit_case("cells_pin_twice.txt"), one_corner_file(tmp), tmp);
  std::string error;
  try {
    tockchar::cli::characterise(opt);
    ADD_FAILURE() << "characterise accepted a subcircuit with pin A listed twice";
  } catch (const std::exception& x) {
    error = x.what();
  }
  EXPECT_NE(error.find(at(netlist, subckt_line) + ":"), std::string::npos) << "characterise said: " << error;
  EXPECT_FALSE(fs::exists(opt.out_dir)) << "characterise wrote " << opt.out_dir;
  EXPECT_FALSE(fs::exists(opt.run_root)) << "characterise wrote " << opt.run_root;
}

// ngspice folds names to lower case, so "A" and "a" are one pin; and a pin
// on a '+' line counts as on the .subckt line, where the error points.
TEST(ReadSubckts, APinListedTwiceInAnotherCaseOrOnAContinuationLineIsAnError) {
  ts::TempDir tmp;
  const std::string good = ts::read_text(ts::repo_path("cells/inv_1.spice"));
  const std::string subckt = ".subckt inv_1 A VGND VNB VPB VPWR Y";
  const int subckt_line = line_of(good, subckt);
  ASSERT_GT(subckt_line, 0);
  for (const auto& [tag, to, says] : std::vector<std::tuple<std::string, std::string, std::string>>{
           {"case", ".subckt inv_1 A VGND VNB VPB VPWR Y a", "SPICE ignores case"},
           {"continued", ".subckt inv_1 A VGND VNB\n+ VPB VPWR Y VNB", "pin 'VNB' twice"}}) {
    const std::string path = tmp.file("inv_1_" + tag + ".spice");
    ts::write_text(path, ts::replace_once(good, subckt, to));
    auto e = input_error([&] { read_subckts(path); });
    ASSERT_TRUE(e) << tag << ": accepted";
    EXPECT_NE(std::string(e->what()).find(at(path, subckt_line) + ":"), std::string::npos) << e->what();
    EXPECT_NE(std::string(e->what()).find(says), std::string::npos) << e->what();
  }
}

// ---- The LEF's SIZE line ----

TEST(TwinAreaFromLef, SizeOfTheNamedMacroGivesItsArea) {
  EXPECT_DOUBLE_EQ(twin_area_from_lef(kit_case("two_macros.lef"), "sky130_fd_sc_hd__inv_1"), 1.38 * 2.72);
  EXPECT_DOUBLE_EQ(twin_area_from_lef(kit_case("two_macros.lef"), "tockchar_test_other"), 0.46 * 2.72);
}

TEST(TwinAreaFromLef, SizeWithTrailingTextIsAnErrorAtItsLine) {
  ts::TempDir tmp;
  const std::string good = ts::read_text(kit_case("two_macros.lef"));
  const std::string macro = "MACRO sky130_fd_sc_hd__inv_1\n";
  const std::string size = "SIZE 1.380 BY 2.720 ;";
  ASSERT_NE(good.find(size, good.find(macro)), std::string::npos);
  int k = 0;
  for (const auto& [to, says] : std::vector<std::pair<std::string, std::string>>{
           {"SIZE 1.38x BY 2.720 ;", "'1.38x'"},
           {"SIZE 1.380 BY 2.72x ;", "'2.72x'"},
           {"SIZE 1.2.3 BY 2.720 ;", "'1.2.3'"},
           {"SIZE nan BY 2.720 ;", "'nan'"},
           {"SIZE 1.380 BY 1e999 ;", "'1e999'"},
           {"SIZE -1.380 BY 2.720 ;", "'-1.380'"},
           {"SIZE 1.380 BY 0 ;", "'0'"},
           {"SIZE 1.380 BY 2.720", "not understood"},
           {"SIZE 1.380 BY 2.720 ; 4", "not understood"},
           {"SIZE 1.380 x 2.720 ;", "not understood"}}) {
    std::string text = good;
    const size_t at_size = text.find(size, text.find(macro));
    text.replace(at_size, size.size(), to);
    const std::string path = tmp.file("garbled_" + std::to_string(k++) + ".lef");
    ts::write_text(path, text);
    auto e = input_error([&] { twin_area_from_lef(path, "sky130_fd_sc_hd__inv_1"); });
    ASSERT_TRUE(e) << "accepted: " << to;
    EXPECT_NE(std::string(e->what()).find(at(path, line_of(text, to, text.find(macro))) + ":"), std::string::npos)
        << e->what();
    EXPECT_NE(std::string(e->what()).find(says), std::string::npos) << e->what();
  }
}

// ---- A garbled kit stops characterise before it writes anything ----

TEST(GarbledKit, LefSizeWithTrailingTextStopsCharacteriseBeforeItWrites) {
  expect_kit_change_stops_characterise("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
                                       "MACRO sky130_fd_sc_hd__inv_1\n", "SIZE 1.380 BY", "SIZE 1.38x BY", "'1.38x'");
}

TEST(GarbledKit, VoltageMapWithTrailingTextStopsCharacteriseBeforeItWrites) {
  expect_kit_change_stops_characterise("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "library (",
                                       "voltage_map(\"VPWR\", 1.8000000000);", "voltage_map(\"VPWR\", 1.8x);",
                                       "'1.8x'");
}

TEST(GarbledKit, CapacitiveLoadUnitWithTrailingTextStopsCharacteriseBeforeItWrites) {
  expect_kit_change_stops_characterise("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "library (",
                                       "capacitive_load_unit(1.0000000000, \"pf\");",
                                       "capacitive_load_unit(1.0abc, \"pf\");", "'1.0abc'");
}

TEST(GarbledKit, TimeUnitWithoutItsNumberStopsCharacteriseBeforeItWrites) {
  expect_kit_change_stops_characterise("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "library (",
                                       "time_unit : \"1ns\";", "time_unit : \"ns\";", "has no number");
}
