#include "cli/merge.h"

#include "liberty/library_builder.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace tockchar::cli {
using liberty::Group;
using liberty::LibertyError;

namespace {

// Header = everything but the cells, written out; two headers agree when
// their text does (the library name aside).
std::string header_text(Group g) {
  g.args.clear();
  std::vector<Group> kept;
  for (auto& c : g.children)
    if (c.type != "cell") kept.push_back(c);
  g.children = kept;
  return liberty::to_liberty_text(g);
}

}  // namespace

Group merge_libraries(const std::vector<std::string>& files, const std::string& name) {
  if (files.empty()) throw LibertyError("merge", 0, "no Liberty files to merge");
  Group out = liberty::read_liberty_file(files.front());
  liberty::validate_library(out, files.front());
  out.args = {name};
  const std::string head = header_text(out);
  for (size_t k = 1; k < files.size(); ++k) {
    Group g = liberty::read_liberty_file(files[k]);
    liberty::validate_library(g, files[k]);
    if (header_text(g) != head) throw LibertyError(files[k], 0, "header differs from " + files.front() + "'s");
    for (auto& c : g.children) {
      if (c.type != "cell") continue;
      if (out.child("cell", c.args.empty() ? "" : c.args[0]))
        throw LibertyError(files[k], c.line, "cell '" + c.args[0] + "' is already in the merged library");
      out.children.push_back(c);
    }
  }
  liberty::validate_library(out, name);
  return out;
}

}  // namespace tockchar::cli
