#include "liberty/function.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <stdexcept>

namespace tockchar::liberty {

struct BoolExpr::Node {
  char op;  // 'v' var, 'c' const, '!' not, '&' and, '|' or, '^' xor
  std::string name;
  bool value = false;
  std::shared_ptr<const Node> a, b;
};

namespace {

using NodeP = std::shared_ptr<const BoolExpr::Node>;

// Recursive descent; precedence from loose to tight: | +, ^, & * (and
// juxtaposition), prefix !, postfix '.
class P {
 public:
  explicit P(const std::string& s) : s_(s) {}
  NodeP parse() {
    NodeP n = parse_or();
    skip();
    if (i_ != s_.size()) fail("unexpected '" + std::string(1, s_[i_]) + "'");
    return n;
  }
  std::set<std::string> vars;

 private:
  [[noreturn]] void fail(const std::string& w) { throw std::invalid_argument("function '" + s_ + "': " + w); }
  void skip() {
    while (i_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
  }
  static NodeP bin(char op, NodeP a, NodeP b) {
    auto n = std::make_shared<BoolExpr::Node>();
    n->op = op;
    n->a = std::move(a);
    n->b = std::move(b);
    return n;
  }
  NodeP parse_or() {
    NodeP l = parse_xor();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '|' || s_[i_] == '+')) {
        ++i_;
        l = bin('|', l, parse_xor());
      } else {
        return l;
      }
    }
  }
  NodeP parse_xor() {
    NodeP l = parse_and();
    for (;;) {
      skip();
      if (i_ < s_.size() && s_[i_] == '^') {
        ++i_;
        l = bin('^', l, parse_and());
      } else {
        return l;
      }
    }
  }
  bool starts_operand() {
    skip();
    if (i_ >= s_.size()) return false;
    char c = s_[i_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  NodeP parse_and() {
    NodeP l = parse_unary();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '&' || s_[i_] == '*')) {
        ++i_;
        l = bin('&', l, parse_unary());
      } else if (starts_operand()) {
        l = bin('&', l, parse_unary());
      } else {
        return l;
      }
    }
  }
  NodeP parse_unary() {
    skip();
    if (i_ >= s_.size()) fail("missing operand");
    NodeP n;
    if (s_[i_] == '!') {
      ++i_;
      n = bin('!', parse_unary(), nullptr);
    } else if (s_[i_] == '(') {
      ++i_;
      n = parse_or();
      skip();
      if (i_ >= s_.size() || s_[i_] != ')') fail("missing ')'");
      ++i_;
    } else {
      size_t b = i_;
      while (i_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_' ||
                                s_[i_] == '[' || s_[i_] == ']'))
        ++i_;
      if (b == i_) fail("unexpected '" + std::string(1, s_[i_]) + "'");
      std::string name = s_.substr(b, i_ - b);
      auto leaf = std::make_shared<BoolExpr::Node>();
      if (name == "0" || name == "1") {
        leaf->op = 'c';
        leaf->value = name == "1";
      } else {
        leaf->op = 'v';
        leaf->name = name;
        vars.insert(name);
      }
      n = leaf;
    }
    for (;;) {
      skip();
      if (i_ < s_.size() && s_[i_] == '\'') {
        ++i_;
        n = bin('!', n, nullptr);
      } else {
        return n;
      }
    }
  }
  const std::string& s_;
  size_t i_ = 0;
};

bool eval_node(const BoolExpr::Node& n, const std::map<std::string, bool>& v) {
  switch (n.op) {
    case 'c': return n.value;
    case 'v': {
      auto it = v.find(n.name);
      if (it == v.end()) throw std::invalid_argument("function input '" + n.name + "' has no value");
      return it->second;
    }
    case '!': return !eval_node(*n.a, v);
    case '&': return eval_node(*n.a, v) && eval_node(*n.b, v);
    case '|': return eval_node(*n.a, v) || eval_node(*n.b, v);
    case '^': return eval_node(*n.a, v) != eval_node(*n.b, v);
  }
  throw std::logic_error("bad function node");
}

}  // namespace

BoolExpr BoolExpr::parse(const std::string& text) {
  P p(text);
  BoolExpr e;
  e.root_ = p.parse();
  e.inputs_.assign(p.vars.begin(), p.vars.end());
  return e;
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const { return eval_node(*root_, values); }

}  // namespace tockchar::liberty
