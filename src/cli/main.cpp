// tockchar: characterise cells into Liberty, and merge per-cell libraries.
//   tockchar run --cells FILE --corners FILE --out DIR [--jobs N] [--cache DIR] [--runs DIR] [--templates DIR]
//   tockchar merge --out FILE --name NAME LIB...
#include <chrono>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "cli/characterise.h"
#include "cli/merge.h"
#include "liberty/writer.h"

namespace {

int usage() {
  std::cerr << "usage:\n"
               "  tockchar run --cells FILE --corners FILE --out DIR [--jobs N] [--cache DIR] [--runs DIR] [--templates DIR]\n"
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
        else if (args[i] == "--jobs") opt.workers = std::stoi(need("--jobs"));
        else if (args[i] == "--cache") opt.cache_dir = need("--cache");
        else if (args[i] == "--runs") opt.run_root = need("--runs");
        else if (args[i] == "--templates") opt.templates_dir = need("--templates");
        else return usage();
      }
      if (opt.cells_file.empty() || opt.corners_file.empty() || opt.out_dir.empty()) return usage();
      if (opt.run_root.empty()) opt.run_root = opt.out_dir + ".runs";
      auto t0 = std::chrono::steady_clock::now();
      auto s = tockchar::cli::characterise(opt);
      double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      for (const auto& w : s.written) std::cout << "wrote " << w << "\n";
      std::printf("tockchar: %d ngspice jobs, %d from the cache, %.1f s wall\n", s.jobs, s.cache_hits, secs);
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
      std::ofstream f(out);
      f << "/* tockchar: merged from " << libs.size() << " per-cell libraries */\n" << tockchar::liberty::to_liberty_text(g);
      if (!f) throw std::runtime_error("cannot write " + out);
      std::cout << "wrote " << out << "\n";
      return 0;
    }
    return usage();
  } catch (const std::exception& e) {
    std::cerr << "tockchar: error: " << e.what() << "\n";
    return 1;
  }
}
