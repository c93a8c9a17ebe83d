#include "kit/trimmed_models.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

#include "kit/kit.h"
#include "run/sha256.h"

namespace tockchar::kit {
namespace fs = std::filesystem;
namespace {

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> w;
  for (std::string t; in >> t;) w.push_back(t);
  return w;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// The sky130_fd_pr__ name an instance line calls, if any.
std::string called_device(const std::string& line) {
  const auto w = words(line);
  if (w.empty() || (w[0][0] != 'X' && w[0][0] != 'x')) return "";
  for (const auto& t : w)
    if (t.rfind("sky130_fd_pr__", 0) == 0) return t;
  return "";
}

}  // namespace

std::set<std::string> devices_of(const Subckt& subckt) {
  std::set<std::string> out;
  std::istringstream in(subckt.text);
  for (std::string line; std::getline(in, line);)
    if (auto d = called_device(line); !d.empty()) out.insert(d);
  return out;
}

// One pass splits the file into the text outside the blocks and each block;
// then the wanted set grows by the devices each wanted block calls until it
// stops growing. Invariant: the output is the input with whole blocks left
// out, and no block a kept line calls is left out.
std::string trimmed_fet_models(const std::string& text, const std::string& path, const std::set<std::string>& devices) {
  struct Block {
    size_t first = 0, last = 0;  // line indices, .subckt to .ends
    std::set<std::string> calls;
  };
  std::vector<std::string> lines;
  {
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
  }
  std::map<std::string, Block> blocks;
  std::string open;
  for (size_t i = 0; i < lines.size(); ++i) {
    const auto w = words(lines[i]);
    const std::string head = w.empty() ? "" : lower(w[0]);
    if (head == ".subckt" && w.size() >= 2) {
      if (!open.empty()) throw InputError(path, static_cast<int>(i + 1), ".subckt inside the block of " + open);
      open = w[1];
      blocks[open].first = i;
    } else if (!open.empty()) {
      if (auto d = called_device(lines[i]); !d.empty()) blocks[open].calls.insert(d);
      if (head == ".ends") {
        blocks[open].last = i;
        open.clear();
      }
    }
  }
  if (!open.empty()) throw InputError(path, static_cast<int>(blocks[open].first + 1), "the block of " + open + " has no .ends");
  std::set<std::string> wanted;
  std::vector<std::string> todo(devices.begin(), devices.end());
  while (!todo.empty()) {
    const std::string d = todo.back();
    todo.pop_back();
    if (!wanted.insert(d).second) continue;
    auto it = blocks.find(d);
    if (it == blocks.end()) throw InputError(path, 0, "no .subckt block for device " + d);
    todo.insert(todo.end(), it->second.calls.begin(), it->second.calls.end());
  }
  std::vector<bool> keep(lines.size(), true);
  for (const auto& [name, b] : blocks)
    if (!wanted.count(name))
      for (size_t i = b.first; i <= b.last; ++i) keep[i] = false;
  std::string out;
  for (size_t i = 0; i < lines.size(); ++i)
    if (keep[i]) out += lines[i] + "\n";
  return out;
}

std::string write_trimmed_fet_models(const std::string& path, const std::set<std::string>& devices, const std::string& folder) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw InputError(path, 0, "model file missing");
  std::ostringstream ss;
  ss << in.rdbuf();
  const std::string text = trimmed_fet_models(ss.str(), path, devices);
  std::error_code ec;
  fs::create_directories(folder, ec);
  if (ec) throw InputError(folder, 0, "cannot create the folder for the cut model file: " + ec.message());
  const fs::path target = fs::absolute(fs::path(folder) / ("models_fet__" + run::sha256_hex(text) + ".spice")).lexically_normal();
  if (fs::is_regular_file(target)) return target.string();
  const fs::path tmp = target.string() + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) throw InputError(tmp.string(), 0, "cannot write the cut model file");
  }
  fs::rename(tmp, target, ec);
  if (ec) throw InputError(target.string(), 0, "cannot move the cut model file into place: " + ec.message());
  return target.string();
}

// The .subckt blocks of a model file other than models_fet.spice, each with
// the sky130_fd_pr__ devices it calls.
static std::map<std::string, std::set<std::string>> blocks_of(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw InputError(path, 0, "model file missing");
  std::map<std::string, std::set<std::string>> out;
  std::string open;
  for (std::string line; std::getline(in, line);) {
    const auto w = words(line);
    const std::string head = w.empty() ? "" : lower(w[0]);
    if (head == ".subckt" && w.size() >= 2) {
      open = w[1];
      out[open];
    } else if (!open.empty()) {
      if (auto d = called_device(line); !d.empty()) out[open].insert(d);
      if (head == ".ends") open.clear();
    }
  }
  return out;
}

// Algorithm: the devices wanted grow from `devices` by the calls of each
// wanted block that another file of the set defines (the special_nfet_01v8
// files); every other wanted device is cut from models_fet.spice, which adds
// the devices its own blocks call. A file named after a device of another
// file ("<device>__<corner>.pm3.spice", its mismatch file) is left out of the
// set when that device is not wanted, so that the decks of cells without it
// keep their text. Invariant: every device a kept block calls is kept.
void use_trimmed_fet_models(KitModels& models, const std::set<std::string>& devices, const std::string& folder,
                            std::map<std::string, std::string>* cut) {
  std::map<std::string, std::set<std::string>> other;  // device -> the devices it calls
  for (const auto& f : models.files)
    if (fs::path(f).filename() != "models_fet.spice")
      for (auto& [name, calls] : blocks_of(f)) other[name].insert(calls.begin(), calls.end());
  std::set<std::string> fet_devices, other_used;
  std::vector<std::string> todo(devices.begin(), devices.end());
  while (!todo.empty()) {
    const std::string d = todo.back();
    todo.pop_back();
    auto it = other.find(d);
    if (it == other.end()) {
      fet_devices.insert(d);
    } else if (other_used.insert(d).second) {
      todo.insert(todo.end(), it->second.begin(), it->second.end());
    }
  }
  std::vector<std::string> kept;
  for (const auto& f : models.files) {
    const std::string base = fs::path(f).filename().string();
    bool unused = false;
    for (const auto& [name, calls] : other) unused = unused || (base.rfind(name + "__", 0) == 0 && !other_used.count(name));
    if (!unused) kept.push_back(f);
  }
  models.files = kept;
  int found = 0;
  for (auto& f : models.files) {
    if (fs::path(f).filename() != "models_fet.spice") continue;
    ++found;
    if (cut && cut->count(f)) {
      f = cut->at(f);
      continue;
    }
    const std::string to = write_trimmed_fet_models(f, fet_devices, folder);
    if (cut) (*cut)[f] = to;
    f = to;
  }
  if (found != 1) throw InputError(models.full_lib_file, 0, "the reduced model set holds no single models_fet.spice");
}

}  // namespace tockchar::kit
