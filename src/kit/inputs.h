// The three input files: the cell list, the corner file and the netlists.
// Formats are documented in the README; every error names file and line.
#pragma once

#include <map>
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

struct CellSpec {
  std::string name;          // subcircuit and Liberty cell name
  std::string netlist;       // path, resolved against the cell list's folder
  std::string twin;          // sky130_fd_sc_hd__inv_1
  std::vector<OutputSpec> outputs;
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

std::vector<CellSpec> parse_cell_list(const std::string& path);
std::vector<Corner> parse_corner_file(const std::string& path);
std::map<std::string, Subckt> read_subckts(const std::string& path);

// Checks a cell against its subcircuit: it exists, and has the pg pins, the
// output pins and every input named in the functions. Throws InputError.
void check_cell_against_netlist(const CellSpec& cell, const std::map<std::string, Subckt>& subckts,
                                const std::vector<std::string>& inputs);

}  // namespace tockchar::kit
