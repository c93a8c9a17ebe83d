// tockchar: characterise cells into Liberty, and merge per-cell libraries.
//   tockchar run --cells FILE --corners FILE --out DIR [--sample FILE] [--jobs N] [--cache DIR] [--runs DIR]
//                [--templates DIR] [--points-per-deck N]
//   tockchar merge --out FILE --name NAME LIB...
#include <cerrno>
#include <charconv>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

#include "cli/characterise.h"
#include "cli/merge.h"
#include "liberty/writer.h"

namespace {

// A count flag's value (--jobs, --points-per-deck): one whole number, 1 or
// more, and nothing else ("abc", "4x", "-1", "2.5", " 4" are refused; leaving
// --jobs out gives the core count, --points-per-deck every load of a slew).
int parse_count(const std::string& flag, const std::string& text, const std::string& what) {
  int n = 0;
  const char* first = text.data();
  const char* last = text.data() + text.size();
  const auto [end, ec] = std::from_chars(first, last, n);
  if (ec == std::errc::result_out_of_range && end == last && !text.empty() && text.front() != '-')
    throw std::invalid_argument(flag + ": '" + text + "' is too large a number of " + what);
  if (ec != std::errc() || end != last || n < 0)
    throw std::invalid_argument(flag + ": '" + text + "' is not a whole number of " + what);
  if (n == 0) throw std::invalid_argument(flag + ": '0' " + what + " would run nothing; give 1 or more");
  return n;
}

// Writes `text` to `path`: open, write, close, then check. On failure the
// error names the path, and a partial regular file is removed (never a
// device or anything else that is not a plain file).
void write_file(const std::string& path, const std::string& text) {
  std::ofstream f(path, std::ios::binary | std::ios::trunc);
  if (!f.is_open()) throw std::runtime_error("cannot open " + path + " for writing: " + std::strerror(errno));
  f << text;
  f.close();
  if (!f) {
    const std::string why = std::strerror(errno);
    std::error_code ec;
    if (std::filesystem::is_regular_file(path, ec)) std::filesystem::remove(path, ec);
    throw std::runtime_error("cannot write " + path + ": " + why);
  }
}

int usage() {
  std::cerr << "usage:\n"
               "  tockchar run --cells FILE --corners FILE --out DIR [--sample FILE] [--jobs N] [--cache DIR] [--runs DIR]\n"
               "               [--templates DIR] [--points-per-deck N]\n"
               "  tockchar merge --out FILE --name NAME LIB...\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) return usage();
  const std::string cmd = argv[1];
  std::vector<std::string> args(argv + 2, argv + argc);
  try {
    if (cmd == "run") {
      tockchar::cli::RunOptions opt;
      opt.templates_dir = std::string(TOCKCHAR_SOURCE_DIR) + "/templates";
      for (size_t i = 0; i < args.size(); ++i) {
        auto need = [&](const char* flag) -> std::string {
          if (i + 1 >= args.size()) throw std::invalid_argument(std::string(flag) + " needs a value");
          return args[++i];
        };
        if (args[i] == "--cells") opt.cells_file = need("--cells");
        else if (args[i] == "--corners") opt.corners_file = need("--corners");
        else if (args[i] == "--out") opt.out_dir = need("--out");
        else if (args[i] == "--jobs") opt.workers = parse_count("--jobs", need("--jobs"), "workers");
        else if (args[i] == "--cache") opt.cache_dir = need("--cache");
        else if (args[i] == "--runs") opt.run_root = need("--runs");
        else if (args[i] == "--templates") opt.templates_dir = need("--templates");
        else if (args[i] == "--sample") opt.sample_file = need("--sample");
        else if (args[i] == "--points-per-deck") opt.points_per_deck = parse_count("--points-per-deck", need("--points-per-deck"), "loads a deck");
        else return usage();
      }
      if (opt.cells_file.empty() || opt.corners_file.empty() || opt.out_dir.empty()) return usage();
      if (opt.run_root.empty()) opt.run_root = opt.out_dir + ".runs";
      opt.progress = &std::cout;
      auto t0 = std::chrono::steady_clock::now();
      auto s = tockchar::cli::characterise(opt);
      double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      for (const auto& w : s.written) std::cout << "wrote " << w << "\n";
      // The analysis limit: ngspice's own analysis time of the runs made,
      // shared among the workers; wall / limit is what make bench reports.
      std::printf("tockchar: %d ngspice jobs, %d from the cache, %.1f s wall, %.1f s of ngspice analysis on %d workers"
                  " (the workers spent %.1f s on the runs)\n",
                  s.jobs, s.cache_hits, secs, s.analysis_seconds, s.workers, s.job_seconds);
      std::printf("tockchar: constraints: %d probes, %.1f s wall\n", s.constraint_probes, s.constraint_seconds);
      return 0;
    }
    if (cmd == "merge") {
      std::string out, name;
      std::vector<std::string> libs;
      for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--out" && i + 1 < args.size()) out = args[++i];
        else if (args[i] == "--name" && i + 1 < args.size()) name = args[++i];
        else libs.push_back(args[i]);
      }
      if (out.empty() || name.empty() || libs.empty()) return usage();
      auto g = tockchar::cli::merge_libraries(libs, name);
      write_file(out, "/* tockchar: merged from " + std::to_string(libs.size()) + " per-cell libraries */\n" +
                          tockchar::liberty::to_liberty_text(g));
      std::cout << "wrote " << out << "\n";
      return 0;
    }
    return usage();
  } catch (const std::exception& e) {
    std::cerr << "tockchar: error: " << e.what() << "\n";
    return 1;
  }
}
