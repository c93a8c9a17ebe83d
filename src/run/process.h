// Runs one external program (ngspice, sta, yosys, magic, netgen) and collects
// what it printed. Thin by design: no shell, no time-out by seconds; a program
// that cannot be started is an error, never an empty success.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace tockchar::run {

class ProcessError : public std::runtime_error {
 public:
  explicit ProcessError(const std::string& what) : std::runtime_error(what) {}
};

struct ProcessResult {
  int exit_code = -1;       // the program's exit status when it exited
  bool signalled = false;   // true when a signal ended it (a crash)
  int signal = 0;           // that signal
  std::string output;       // stdout and stderr, interleaved as printed
  // Shell-style status: exit_code, or 128 + signal for a crash (139 = SIGSEGV).
  int status() const { return signalled ? 128 + signal : exit_code; }
};

struct ProcessSpec {
  std::vector<std::string> argv;             // argv[0] is looked up on PATH
  std::string cwd;                           // empty: the current folder
  std::map<std::string, std::string> env;    // set (or replaced) for the child
  std::string stdin_text;                    // fed to the child's stdin
};

// Throws ProcessError when the program cannot be found or started.
ProcessResult run_process(const ProcessSpec& spec);

// True when `name` is an executable on PATH (or a path to one).
bool find_on_path(const std::string& name, std::string* full_path = nullptr);

}  // namespace tockchar::run
