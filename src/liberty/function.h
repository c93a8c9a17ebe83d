// Liberty's function syntax: ! and ' (not), & * and juxtaposition (and),
// | and + (or), ^ (xor), parentheses, 0 and 1. Used to check a cell's
// declared function against its simulated truth table.
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace tockchar::liberty {

class BoolExpr {
 public:
  // Throws std::invalid_argument on a syntax error.
  static BoolExpr parse(const std::string& text);
  bool eval(const std::map<std::string, bool>& values) const;  // throws on an unbound pin
  const std::vector<std::string>& inputs() const { return inputs_; }  // sorted, unique

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::vector<std::string> inputs_;
};

}  // namespace tockchar::liberty
