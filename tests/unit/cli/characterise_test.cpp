// The main job's writes are checked: a file or folder it cannot write is an
// error naming it, never a silent loss. The run characterises the first cell
// of the cell list at the first corner of the corner file (through the shared
// ngspice cache of make's run, so a warm cache keeps it short), into an
// output folder that cannot take its files.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include "cli/characterise.h"
#include "support/test_support.h"

namespace fs = std::filesystem;
namespace ts = tockchar::testing_support;

namespace {

// A file cut to its comments and its first entry, written into `tmp` as `name`.
std::string first_entry_file(const ts::TempDir& tmp, const std::string& from, const std::string& name) {
  std::istringstream in(ts::read_text(from));
  std::string kept, line;
  bool taken = false;
  while (std::getline(in, line)) {
    std::istringstream w(line);
    std::string first;
    w >> first;
    if (first.empty() || first[0] == '#') kept += line + "\n";
    else if (!taken) kept += line + "\n", taken = true;
  }
  ts::write_text(tmp.file(name), kept);
  return tmp.file(name);
}

tockchar::cli::RunOptions options(const ts::TempDir& tmp, const std::string& out_dir) {
  tockchar::cli::RunOptions opt;
  // The cut cell list names its netlist by its absolute path (a netlist is
  // relative to its cell list's folder, and an absolute one stays itself).
  const std::string cells = first_entry_file(tmp, ts::repo_path("cells/cells.txt"), "cells_cut.txt");
  std::istringstream in(ts::read_text(cells));
  std::string text;
  for (std::string line; std::getline(in, line);) {
    std::istringstream w(line);
    std::string name, netlist, rest;
    if (!(w >> name) || name[0] == '#' || !(w >> netlist)) {
      text += line + "\n";
      continue;
    }
    std::getline(w, rest);
    text += name + " " + ts::repo_path("cells/" + netlist) + rest + "\n";
  }
  ts::write_text(tmp.file("cells.txt"), text);
  opt.cells_file = tmp.file("cells.txt");
  opt.corners_file = first_entry_file(tmp, ts::repo_path("corners/corners.txt"), "corners.txt");
  opt.out_dir = out_dir;
  opt.templates_dir = ts::repo_path("templates");
  opt.run_root = tmp.file("runs");
  opt.cache_dir = ts::repo_path("out/cache");
  opt.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  return opt;
}

std::string error_of(const tockchar::cli::RunOptions& opt) {
  try {
    tockchar::cli::characterise(opt);
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(Characterise, AnOutputFolderThatCannotBeMadeIsAnErrorNamingIt) {
  ts::TempDir tmp("char_out");
  ts::write_text(tmp.file("not_a_folder"), "a file where the output folder would go\n");
  const std::string out = tmp.file("not_a_folder") + "/lib";
  const std::string e = error_of(options(tmp, out));
  ASSERT_FALSE(e.empty()) << "characterise wrote into " << out;
  EXPECT_NE(e.find(out), std::string::npos) << e;
}

TEST(Characterise, AFileThatCannotBeWrittenIsAnErrorNamingIt) {
  ts::TempDir tmp("char_file");
  const std::string out = tmp.file("out");
  // misses.txt, which every run writes, is a folder here: it cannot be opened as a file.
  fs::create_directories(out + "/misses.txt");
  const std::string e = error_of(options(tmp, out));
  ASSERT_FALSE(e.empty()) << "characterise ran on though misses.txt could not be written";
  EXPECT_NE(e.find(out + "/misses.txt"), std::string::npos) << e;
}

// tockchar run runs the twin gate for every cell: a netlist unlike its twin's
// layout stops the run, naming the cell list's line, and nothing is written.
TEST(Characterise, ANetlistUnlikeItsTwinsLayoutStopsTheRunAndWritesNothing) {
  ts::TempDir tmp("char_twin");
  auto opt = options(tmp, tmp.file("out"));
  opt.cells_file = ts::repo_path("tests/cases/cli/cells_long_nfet.txt");
  const std::string e = error_of(opt);
  ASSERT_FALSE(e.empty()) << "a netlist unlike its twin was characterised";
  EXPECT_NE(e.find("twin gate"), std::string::npos) << e;
  EXPECT_NE(e.find(opt.cells_file + ":3:"), std::string::npos) << e;
  EXPECT_FALSE(fs::exists(opt.out_dir)) << "characterise wrote " << opt.out_dir;
}
