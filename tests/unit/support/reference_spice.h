// The test code's own SPICE reference: an independent path from the project's
// inputs to delays and slews, sharing nothing with the product but the
// netlist and the kit. It has its own readers of the corner file, the cell
// list and the netlist's .subckt line, its own decks (the kit's full .lib
// section, never tockchar's templates or reduced model set), its own ngspice
// launch, its own reading of ngspice's output and its own cache. It includes
// nothing from src/run, src/measure, src/deck, src/kit or src/fit.
//
// The thresholds are the specification's values, typed here on purpose (the
// reference does not read the kit header tockchar reads): delay at 50 % of the
// supply on both sides, output slew between 20 % and 80 %, slew_derate 1, so an
// input slew s is a full ramp of s / 0.6.
//
// Every failure throws std::runtime_error naming the file or the deck: a
// missing ngspice or sha256sum, a missing file, a garbled input line, a failed
// measure, non-convergence, an unsettled output, a non-zero exit. Nothing is
// ever defaulted.
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace tockchar::testing_support::reference {

// ---- the project's inputs (formats: README "Inputs") ----

struct Corner {
  std::string name;     // e.g. tt_025C_1v80
  std::string kit;      // e.g. sky130A, a folder under $PDK_ROOT
  std::string process;  // tt, ss or ff: the section of the kit's combined models
  double voltage = 0;   // V
  double temperature = 0;  // degrees C
};

struct Cell {
  std::string name;     // the subcircuit name
  std::string netlist;  // path of the netlist, resolved against the cell list's folder
  std::string twin;     // the kit cell with the same devices
  std::vector<std::pair<std::string, std::string>> outputs;  // (pin, Liberty function), in list order
};

// `name kit process voltage temperature [header]`: five or six columns, the
// sixth (the header Liberty's name) ignored. '#' starts a comment. Throws
// "file:line: what" on a garbled line, an unknown process or a non-numeric
// number, and when the file is missing or holds no corner.
std::vector<Corner> read_corner_file(const std::string& path);
const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name);  // throws when absent

// `name netlist twin OUT=function...`. Throws "file:line: what" as above.
std::vector<Cell> read_cell_list(const std::string& path);
const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name);  // throws when absent

// The pins of `.subckt <cell> ...` in `netlist`, in order, with '+'
// continuation lines joined; names compared without regard to case, pins
// returned as written. Throws when the file or the subcircuit is missing.
std::vector<std::string> subckt_pins(const std::string& netlist, const std::string& cell);

// ---- the kit ----

// $PDK_ROOT/<kit>/libs.tech/combined/sky130.lib.spice; throws when PDK_ROOT is
// unset or the file is missing.
std::string full_model_library(const Corner& corner);
// The .spiceinit written beside every deck: the kit's ngspice settings.
const std::string& spiceinit_text();

// ---- one cell arc at one corner ----

struct Arc {
  std::string input;   // the switching input pin
  std::string output;  // the measured output pin
  std::map<std::string, bool> side_inputs;  // every other input pin: true held at the supply, false at 0
};

struct Point {
  double slew;  // input slew, ns (20-80 %)
  double load;  // output load, pF
};

struct ArcPoint {
  double delay_in_rise, slew_in_rise;  // ns, for the input's rising edge
  double delay_in_fall, slew_in_fall;  // ns, for the input's falling edge
  bool output_falls_on_input_rise;
};

// One deck and one transient for all points, one circuit each (own input
// source, cell instance, side-input sources and load); the kit's full
// `.lib ... <process>` section, `.temp` and supply from the corner. Throws when
// a pin of the .subckt line is neither a supply pin (VPWR, VPB, VGND, VNB),
// the arc's input or output, a side input, nor another output of the cell;
// when a side input is missing; when the output has not settled within 1 % of
// a rail before each input edge, or does not switch.
std::vector<ArcPoint> simulate_arc(const Corner& corner, const Cell& cell, const Arc& arc, const std::vector<Point>& points);

// ---- decks, ngspice and its output ----

// Wraps `body` with `.option num_threads=1`, `.temp <corner>`, the full
// `.lib <library> <process>` and `.include <netlist>`, runs it and returns the
// named measures. `name` names the deck in messages.
std::map<std::string, double> run_measure_deck(const Corner& corner, const std::string& netlist, const std::string& body,
                                               const std::vector<std::string>& measures,
                                               const std::string& name = "measure deck");

// Runs `deck` (complete text; every .include/.lib path in it absolute; must
// set `.option num_threads=1` and `.temp`) with `ngspice -b deck.sp` in a fresh
// run folder under the system temporary folder, beside spiceinit_text(), or
// takes a cached successful output; returns the named measures. `name` names
// the deck in every message.
std::map<std::string, double> run_deck(const std::string& name, const std::string& deck,
                                       const std::vector<std::string>& measures);

// Reads ngspice's output: every measure present exactly once with a finite
// value; throws (naming `deck_name`) on a non-zero status, a failed measure
// ("failed", "out of interval", "Error: measure"), a non-convergence message,
// an "Error" line, or a measure line whose value does not parse.
std::map<std::string, double> read_measures(const std::string& output, int status, const std::string& deck_name,
                                            const std::vector<std::string>& measures);

// ---- the cache ----

// <TOCKCHAR_BINARY_DIR>/reference-cache
std::string cache_dir();
// The cache entry of a key: cache_dir()/<key>.reference.log, ngspice's whole
// output of a successful run (never of a failed one).
std::string cache_path(const std::string& key);

struct ReachedFile {
  std::string path;     // absolute, lexically normal
  std::string section;  // the .lib section followed, empty for a whole file (.include)
};

// Every file `deck` reaches through .include and .lib lines, recursively, each
// (file, section) once, in the order first reached. Throws when a reached file
// or section is missing, or a path in the deck itself is relative.
std::vector<ReachedFile> reached_files(const std::string& deck);

// SHA-256 (sha256sum) of the length-framed deck text, .spiceinit text, and the
// path, section and content digest of every reached file.
// `simulator` is the ngspice's version text (simulator_version): another
// build of ngspice misses the cache.
std::string cache_key(const std::string& deck, const std::string& spiceinit, const std::string& simulator = "");
// `ngspice -v`'s lines that name ngspice (a name without '/' is looked up on
// PATH); memoised a process. Throws when it cannot be run or names no version.
std::string simulator_version(const std::string& ngspice);

// The SHA-256 of one file's contents, by sha256sum; memoised within the
// process on (path, size, modification time).
std::string file_digest(const std::string& path);

}  // namespace tockchar::testing_support::reference
