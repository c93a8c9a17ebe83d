// The three input files: the cell list, the corner file and the netlists.
// Formats are documented in the README; every error names file and line.
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace tockchar::kit {

class InputError : public std::runtime_error {
 public:
  InputError(const std::string& file, int line, const std::string& what)
      : std::runtime_error(file + ":" + std::to_string(line) + ": " + what), file_(file), line_(line) {}
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  std::string file_;
  int line_;
};

struct OutputSpec {
  std::string pin;       // Y
  std::string function;  // (!A), Liberty syntax
};

// A sequential cell's state, the cell list's token IQ=ff(CLK,D): Liberty's
// ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }.
struct FlipFlopSpec {
  std::string state, state_n;  // IQ, IQ_N (the state's name with _N)
  std::string clocked_on;      // CLK, an input pin
  std::string next_state;      // D, an input pin
};

struct CellSpec {
  std::string name;          // subcircuit and Liberty cell name
  std::string netlist;       // path, resolved against the cell list's folder; "-" for class extracted
  std::string twin;          // sky130_fd_sc_hd__inv_1
  // "plain": the netlist file as written; "extracted": Magic's extraction of
  // the twin's layout with its wiring capacitance (src/kit/extract.h).
  std::string netlist_class = "plain";
  std::vector<OutputSpec> outputs;
  std::optional<FlipFlopSpec> ff;
  std::string file;          // where it was declared
  int line = 0;
};

struct Corner {
  std::string name;     // tt_025C_1v80
  std::string kit;      // sky130A
  std::string process;  // tt, ss, ff
  double voltage = 0;   // V
  double temperature = 0;  // C
  std::string header;   // the kit Liberty whose header and grid are written: sky130_fd_sc_hd__tt_025C_1v80
  std::string file;
  int line = 0;
};

struct Subckt {
  std::string name;
  std::vector<std::string> pins;
  std::string text;  // .subckt ... .ends, as written
  std::string file;
  int line = 0;
};

// The pins every cell must have besides its logic pins.
const std::vector<std::string>& pg_pin_names();  // VPWR VGND VPB VNB

// One cell a line: name netlist twin class OUT=function... [STATE=ff(CLOCK,NEXT)].
// Refuses, naming file and line: a class other than plain or extracted, a
// netlist '-' with class plain, a plain netlist that is not a file, an
// extracted cell whose netlist is not '-', a malformed ff token, an ff token
// anywhere but last or twice, and one whose pins are not inputs (an output,
// a power pin, the state itself, or one pin for both).
std::vector<CellSpec> parse_cell_list(const std::string& path);
std::vector<Corner> parse_corner_file(const std::string& path);
std::map<std::string, Subckt> read_subckts(const std::string& path);

// Checks a cell against its subcircuit: it exists, and has the pg pins, the
// output pins and every input named in the functions (for a sequential cell,
// `inputs` holds the ff's clocked_on and next_state, and no state name).
// An ff pin that is not among `inputs` is an InputError at the cell list's
// line. Throws InputError.
void check_cell_against_netlist(const CellSpec& cell, const std::map<std::string, Subckt>& subckts,
                                const std::vector<std::string>& inputs);

}  // namespace tockchar::kit
