#include "cli/merge.h"

#include <algorithm>

#include "liberty/library_builder.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace tockchar::cli {
using liberty::Group;
using liberty::LibertyError;

namespace {

bool is_template(const Group& g) { return g.type == "lu_table_template" || g.type == "power_lut_template"; }

// Header = everything but the cells and the table templates, written out;
// two headers agree when their text does (the library name aside). Each
// file carries the templates its own cells use, so the merged library takes
// the union of them; a template of one name must be the same in every file.
std::string header_text(Group g) {
  g.args.clear();
  std::vector<Group> kept;
  for (auto& c : g.children)
    if (c.type != "cell" && !is_template(c)) kept.push_back(c);
  g.children = kept;
  return liberty::to_liberty_text(g);
}

std::string group_text(Group g) {
  g.line = 0;
  Group holder;
  holder.type = "library";
  holder.args = {"x"};
  holder.children = {g};
  return liberty::to_liberty_text(holder);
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
    for (auto& t : g.children) {
      if (!is_template(t)) continue;
      const std::string tn = t.args.empty() ? "" : t.args[0];
      if (const Group* have = out.child(t.type, tn)) {
        if (group_text(*have) != group_text(t))
          throw LibertyError(files[k], t.line, t.type + " '" + tn + "' differs from the one already in the merged library");
        continue;
      }
      // Before the first cell, after the other templates.
      auto at = std::find_if(out.children.begin(), out.children.end(), [](const Group& c) { return c.type == "cell"; });
      out.children.insert(at, t);
    }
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
