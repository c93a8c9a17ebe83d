#include "check/twin_gate.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <system_error>
#include <vector>

#include "run/process.h"

namespace tockchar::check {

namespace fs = std::filesystem;

namespace {

// The verdicts netgen's `lvs` writes after "Final result: " (netgen 1.5,
// tcl/netgen.tcl and netcmp.c). Only the first one can pass.
const char* const kUniqueMatch = "Circuits match uniquely.";
const char* const kFailingVerdicts[] = {
    "Netlists do not match.",
    "Circuits match uniquely with port errors.",
    "Circuits match with ",  // "... N symmetries.": equivalent, not unique
    "Subcell(s) failed matching.",
    "Top level cell failed pin matching.",
};
// Any of these anywhere in the report means device properties differ.
const char* const kPropertyErrorMarks[] = {
    "Property errors were found.",
    "with property errors.",
    "had property errors",
};

bool contains(const std::string& text, const std::string& what) {
  return text.find(what) != std::string::npos;
}

// The last `max_chars` of a program's output, for error messages.
std::string tail(const std::string& text, size_t max_chars = 1500) {
  if (text.size() <= max_chars) return text;
  return "..." + text.substr(text.size() - max_chars);
}

std::string read_file(const fs::path& path, const std::string& where) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw CheckError(where, "cannot read " + path.string());
  std::ostringstream ss;
  ss << in.rdbuf();
  if (in.bad()) throw CheckError(where, "error reading " + path.string());
  return ss.str();
}

// A cell name goes into file names and into netgen's Tcl command line.
void require_cell_name(const std::string& name, const std::string& what,
                       const std::string& where) {
  if (name.empty()) throw CheckError(where, what + " is empty");
  for (char c : name) {
    bool ok = (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') ||
              c == '_';
    if (!ok) throw CheckError(where, what + " '" + name + "' has a character other than [A-Za-z0-9_]");
  }
}

// netgen re-evaluates its command line as Tcl, so a path passed to it must not
// contain white space or Tcl's special characters.
void require_tcl_plain_path(const std::string& path, const std::string& where) {
  for (char c : path) {
    if (c == ' ' || c == '\t' || c == '\n' || c == '{' || c == '}' || c == '[' || c == ']' ||
        c == '$' || c == '"' || c == ';' || c == '\\')
      throw CheckError(where, "path '" + path +
                                  "' has white space or a Tcl special character; netgen cannot take it");
  }
}

bool is_inside(const fs::path& child, const fs::path& parent) {
  std::error_code ec;
  fs::path c = fs::weakly_canonical(child, ec);
  if (ec) return false;
  fs::path p = fs::weakly_canonical(parent, ec);
  if (ec) return false;
  auto [pe, ce] = std::mismatch(p.begin(), p.end(), c.begin(), c.end());
  (void)ce;
  return pe == p.end();
}

void require_file(const fs::path& path, const std::string& what, const std::string& where) {
  std::error_code ec;
  if (!fs::is_regular_file(path, ec))
    throw CheckError(where, what + " " + path.string() + " is missing");
}

void remove_stale(const fs::path& path, const std::string& where) {
  std::error_code ec;
  fs::remove(path, ec);
  if (ec) throw CheckError(where, "cannot remove stale " + path.string() + ": " + ec.message());
}

run::ProcessResult run_tool(const run::ProcessSpec& spec, const std::string& where) {
  try {
    return run::run_process(spec);
  } catch (const run::ProcessError& e) {
    throw CheckError(where, std::string("cannot run ") + spec.argv.at(0) + ": " + e.what());
  }
}

// True when the SPICE text has at least one device line (X... or M...).
bool has_device_line(const std::string& spice) {
  std::istringstream in(spice);
  std::string line;
  while (std::getline(in, line)) {
    size_t i = line.find_first_not_of(" \t");
    if (i == std::string::npos) continue;
    char c = line[i];
    if (c == 'X' || c == 'x' || c == 'M' || c == 'm') return true;
  }
  return false;
}

}  // namespace

// Algorithm: an empty report cannot decide -> CheckError. Take the text after
// the last "Final result:" (netgen writes it once, at the end of the top
// cell's comparison); none -> CheckError (truncated or not an LVS report).
// In that verdict block, a failing verdict or a unique match must be found,
// else CheckError (garbled or cut off mid-verdict). circuits_match_uniquely
// holds when the block says "Circuits match uniquely." and no failing
// verdict. property_errors holds when any property-error mark appears
// anywhere in the report (so a report cut after the verdict line still shows
// the per-subcircuit "... with property errors."). passed = unique match and
// no property errors.
TwinResult judge_netgen_report(const std::string& report_text, const std::string& where) {
  if (report_text.find_first_not_of(" \t\r\n") == std::string::npos)
    throw CheckError(where, "netgen report is empty; no verdict");
  const std::string final_mark = "Final result:";
  size_t at = report_text.rfind(final_mark);
  if (at == std::string::npos)
    throw CheckError(where, "netgen report has no 'Final result:' line; truncated or not an LVS report");
  const std::string verdict = report_text.substr(at + final_mark.size());

  bool failing = false;
  for (const char* v : kFailingVerdicts) failing = failing || contains(verdict, v);
  const bool unique = contains(verdict, kUniqueMatch);
  if (!failing && !unique)
    throw CheckError(where, "netgen report's final result is not a verdict netgen writes: '" +
                                tail(verdict, 200) + "'");

  TwinResult result{};
  result.circuits_match_uniquely = unique && !failing;
  result.property_errors = false;
  for (const char* m : kPropertyErrorMarks)
    result.property_errors = result.property_errors || contains(report_text, m);
  result.passed = result.circuits_match_uniquely && !result.property_errors;
  result.report = report_text;
  return result;
}

// Algorithm:
//  1. Check the names, read PDK_ROOT, and find the kit's files: the twin's
//     layout $PDK_ROOT/sky130A/libs.ref/<library>/mag/<twin>.mag (<library> is
//     the twin's name before "__"), Magic's sky130A.magicrc and netgen's
//     sky130A_setup.tcl; find tcl/magic_extract.tcl in the source tree and
//     the project netlist. Any missing -> CheckError.
//  2. Create the run folder, refusing one inside the source tree or the kit;
//     remove outputs of an earlier run so that none is judged by mistake;
//     copy the project netlist in, so the folder records what was compared.
//  3. Magic, batch, working folder = run folder: magic_extract.tcl writes
//     twin_layout.spice (ext2spice lvs, subcircuit top on). A start failure,
//     a crash, a non-zero exit, a missing netlist, or a netlist without the
//     twin's .subckt or without devices -> CheckError.
//  4. netgen -batch lvs on the two netlists with the kit's setup, writing
//     lvs_report.txt. netgen exits 0 whether or not the netlists match, so its
//     exit status is not a verdict; a start failure, a crash, a run that did
//     not reach "LVS Done." or a missing report -> CheckError.
//  5. Judge the report text (judge_netgen_report).
TwinResult run_twin_gate(const std::string& twin_cell, const std::string& netlist_path,
                         const std::string& cell, const std::string& run_dir) {
  const std::string where = "twin_gate(" + cell + " vs " + twin_cell + ")";

  // 1. names and inputs
  require_cell_name(twin_cell, "twin cell name", where);
  require_cell_name(cell, "cell name", where);
  size_t sep = twin_cell.find("__");
  if (sep == std::string::npos || sep == 0)
    throw CheckError(where, "twin cell '" + twin_cell + "' is not <library>__<cell>");
  const std::string library = twin_cell.substr(0, sep);

  const char* pdk_env = std::getenv("PDK_ROOT");
  if (pdk_env == nullptr || std::string(pdk_env).empty())
    throw CheckError(where, "environment variable PDK_ROOT is not set");
  const fs::path pdk_root(pdk_env);
  const fs::path kit = pdk_root / "sky130A";
  const fs::path layout = kit / "libs.ref" / library / "mag" / (twin_cell + ".mag");
  const fs::path magicrc = kit / "libs.tech" / "magic" / "sky130A.magicrc";
  const fs::path netgen_setup = kit / "libs.tech" / "netgen" / "sky130A_setup.tcl";
  const fs::path script = fs::path(TOCKCHAR_SOURCE_DIR) / "tcl" / "magic_extract.tcl";
  require_file(layout, "kit layout of the twin cell", where);
  require_file(magicrc, "kit Magic set-up", where);
  require_file(netgen_setup, "kit netgen set-up", where);
  require_file(script, "extraction script", where);
  require_file(netlist_path, "project netlist", where);
  require_tcl_plain_path(netgen_setup.string(), where);

  // 2. run folder
  if (run_dir.empty()) throw CheckError(where, "run folder is empty");
  if (is_inside(run_dir, TOCKCHAR_SOURCE_DIR))
    throw CheckError(where, "run folder " + run_dir + " is inside the source tree; use one outside it");
  if (is_inside(run_dir, pdk_root))
    throw CheckError(where, "run folder " + run_dir + " is inside PDK_ROOT; never write into the kit");
  std::error_code ec;
  fs::create_directories(run_dir, ec);
  if (ec) throw CheckError(where, "cannot create run folder " + run_dir + ": " + ec.message());
  const fs::path dir = fs::absolute(run_dir);
  const fs::path layout_spice = dir / "twin_layout.spice";
  const fs::path project_spice = dir / "project_netlist.spice";
  const fs::path report_path = dir / "lvs_report.txt";
  for (const fs::path& p : {layout_spice, project_spice, report_path, dir / (twin_cell + ".ext"),
                            dir / "magic.out", dir / "netgen.out"})
    remove_stale(p, where);
  fs::copy_file(netlist_path, project_spice, ec);
  if (ec)
    throw CheckError(where, "cannot copy " + netlist_path + " into " + dir.string() + ": " + ec.message());

  // 3. Magic extraction of the twin's layout
  run::ProcessSpec magic;
  magic.argv = {"magic", "-dnull", "-noconsole", "-rcfile", magicrc.string(), script.string()};
  magic.cwd = dir.string();
  magic.env = {{"TOCKCHAR_TWIN_LAYOUT", layout.string()},
               {"TOCKCHAR_TWIN_SPICE", layout_spice.string()}};
  const run::ProcessResult mres = run_tool(magic, where);
  { std::ofstream(dir / "magic.out", std::ios::binary) << mres.output; }
  if (mres.status() != 0)
    throw CheckError(where, "magic ended with status " + std::to_string(mres.status()) +
                                "; its output ends:\n" + tail(mres.output));
  if (!fs::is_regular_file(layout_spice))
    throw CheckError(where, "magic did not write the extracted netlist " + layout_spice.string() +
                                "; its output ends:\n" + tail(mres.output));
  const std::string extracted = read_file(layout_spice, where);
  if (!contains(extracted, ".subckt " + twin_cell + " "))
    throw CheckError(where, "extracted netlist " + layout_spice.string() + " has no .subckt " + twin_cell);
  if (!has_device_line(extracted))
    throw CheckError(where, "extracted netlist " + layout_spice.string() + " has no devices");

  // 4. netgen LVS
  run::ProcessSpec netgen;
  netgen.argv = {"netgen",
                 "-batch",
                 "lvs",
                 layout_spice.filename().string() + " " + twin_cell,
                 project_spice.filename().string() + " " + cell,
                 netgen_setup.string(),
                 report_path.filename().string()};
  netgen.cwd = dir.string();
  const run::ProcessResult nres = run_tool(netgen, where);
  { std::ofstream(dir / "netgen.out", std::ios::binary) << nres.output; }
  if (nres.signalled)
    throw CheckError(where, "netgen crashed (signal " + std::to_string(nres.signal) +
                                "); its output ends:\n" + tail(nres.output));
  if (!contains(nres.output, "LVS Done."))
    throw CheckError(where, "netgen did not finish its LVS run (no 'LVS Done.'); its output ends:\n" +
                                tail(nres.output));
  if (!fs::is_regular_file(report_path))
    throw CheckError(where, "netgen wrote no report " + report_path.string() + "; its output ends:\n" +
                                tail(nres.output));

  // 5. verdict
  return judge_netgen_report(read_file(report_path, where), report_path.string());
}

}  // namespace tockchar::check
