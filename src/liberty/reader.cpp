#include "liberty/reader.h"

#include <fstream>
#include <sstream>

namespace tockchar::liberty {
namespace {

enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semi, Comma, End };

struct Token {
  Tok kind;
  std::string text;
  int line;
};

// Tokeniser. Comments /* */ and // are dropped; a backslash before a line
// break joins lines. A word is any run of characters that are not white
// space and not one of ( ) { } : ; , "
class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : s_(text), file_(file) {}

  Token next() {
    skip();
    if (i_ >= s_.size()) return {Tok::End, "", line_};
    char c = s_[i_];
    int line = line_;
    auto single = [&](Tok k) {
      ++i_;
      return Token{k, std::string(1, c), line};
    };
    switch (c) {
      case '(': return single(Tok::LParen);
      case ')': return single(Tok::RParen);
      case '{': return single(Tok::LBrace);
      case '}': return single(Tok::RBrace);
      case ':': return single(Tok::Colon);
      case ';': return single(Tok::Semi);
      case ',': return single(Tok::Comma);
      case '"': {
        ++i_;
        std::string out;
        while (i_ < s_.size() && s_[i_] != '"') {
          if (s_[i_] == '\\' && i_ + 1 < s_.size() && (s_[i_ + 1] == '\n' || s_[i_ + 1] == '\r')) {
            ++i_;
            continue;
          }
          if (s_[i_] == '\n') ++line_;
          out += s_[i_++];
        }
        if (i_ >= s_.size()) throw LibertyError(file_, line, "unterminated string");
        ++i_;
        return {Tok::String, out, line};
      }
      default: break;
    }
    std::string w;
    while (i_ < s_.size()) {
      char d = s_[i_];
      if (d == ' ' || d == '\t' || d == '\n' || d == '\r' || d == '(' || d == ')' || d == '{' ||
          d == '}' || d == ':' || d == ';' || d == ',' || d == '"')
        break;
      if (d == '\\' && i_ + 1 < s_.size() && (s_[i_ + 1] == '\n' || s_[i_ + 1] == '\r')) break;
      if (d == '/' && i_ + 1 < s_.size() && (s_[i_ + 1] == '*' || s_[i_ + 1] == '/')) break;
      w += d;
      ++i_;
    }
    if (w.empty()) throw LibertyError(file_, line, std::string("unexpected character '") + c + "'");
    return {Tok::Word, w, line};
  }

  const std::string& file() const { return file_; }

 private:
  void skip() {
    while (i_ < s_.size()) {
      char c = s_[i_];
      if (c == '\n') {
        ++line_;
        ++i_;
      } else if (c == ' ' || c == '\t' || c == '\r') {
        ++i_;
      } else if (c == '\\' && i_ + 1 < s_.size() && (s_[i_ + 1] == '\n' || s_[i_ + 1] == '\r')) {
        ++i_;
      } else if (c == '/' && i_ + 1 < s_.size() && s_[i_ + 1] == '*') {
        size_t e = s_.find("*/", i_ + 2);
        if (e == std::string::npos) throw LibertyError(file_, line_, "unterminated comment");
        for (size_t k = i_; k < e; ++k)
          if (s_[k] == '\n') ++line_;
        i_ = e + 2;
      } else if (c == '/' && i_ + 1 < s_.size() && s_[i_ + 1] == '/') {
        while (i_ < s_.size() && s_[i_] != '\n') ++i_;
      } else {
        break;
      }
    }
  }

  const std::string& s_;
  std::string file_;
  size_t i_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : lex_(text, file) { advance(); }

  Group parse_top() {
    Group top;
    if (cur_.kind != Tok::Word) fail("expected a group name at the start");
    parse_statement(top);
    if (top.children.size() != 1) fail("expected one top-level group");
    if (cur_.kind == Tok::Semi) advance();
    if (cur_.kind != Tok::End) fail("text after the top-level group");
    return std::move(top.children.front());
  }

 private:
  [[noreturn]] void fail(const std::string& what) { throw LibertyError(lex_.file(), cur_.line, what); }
  void advance() { cur_ = lex_.next(); }
  void expect(Tok k, const char* what) {
    if (cur_.kind != k) fail(std::string("expected ") + what + ", found '" + cur_.text + "'");
    advance();
  }

  // statement := WORD ':' value [';']
  //            | WORD '(' [value {',' value}] ')' ( '{' {statement} '}' | [';'] )
  void parse_statement(Group& parent) {
    Token name = cur_;
    if (name.kind != Tok::Word) fail("expected an attribute or group name, found '" + cur_.text + "'");
    advance();
    if (cur_.kind == Tok::Colon) {
      advance();
      Attribute a{name.text, false, {}, name.line};
      if (cur_.kind != Tok::Word && cur_.kind != Tok::String)
        fail("attribute '" + name.text + "' has no value");
      // A simple value may run over several words (e.g. "1.0 * 2"): join them.
      std::string text;
      bool quoted = cur_.kind == Tok::String;
      text = cur_.text;
      advance();
      while (cur_.kind == Tok::Word && cur_.line == name.line) {
        text += " " + cur_.text;
        advance();
      }
      a.values.push_back(Value{text, quoted});
      parent.attributes.push_back(std::move(a));
      if (cur_.kind == Tok::Semi) advance();
      return;
    }
    if (cur_.kind != Tok::LParen) fail("expected ':' or '(' after '" + name.text + "'");
    advance();
    std::vector<Value> vals;
    while (cur_.kind != Tok::RParen) {
      if (cur_.kind == Tok::Word || cur_.kind == Tok::String) {
        vals.push_back(Value{cur_.text, cur_.kind == Tok::String});
        advance();
      } else if (cur_.kind == Tok::Comma) {
        advance();
      } else {
        fail("unexpected '" + cur_.text + "' in the arguments of '" + name.text + "'");
      }
    }
    advance();  // ')'
    if (cur_.kind == Tok::LBrace) {
      advance();
      Group g;
      g.type = name.text;
      g.line = name.line;
      for (auto& v : vals) g.args.push_back(v.text);
      while (cur_.kind != Tok::RBrace) {
        if (cur_.kind == Tok::End) fail("group '" + name.text + "' opened at line " + std::to_string(name.line) + " is not closed");
        if (cur_.kind == Tok::Semi) {
          advance();
          continue;
        }
        parse_statement(g);
      }
      advance();  // '}'
      parent.children.push_back(std::move(g));
      return;
    }
    parent.attributes.push_back(Attribute{name.text, true, std::move(vals), name.line});
    if (cur_.kind == Tok::Semi) advance();
  }

  Lexer lex_;
  Token cur_{Tok::End, "", 0};
};

}  // namespace

Group parse_liberty(const std::string& text, const std::string& file) {
  Parser p(text, file);
  return p.parse_top();
}

namespace {

// Readers of one cell group's parts; each error names the file and the line
// of the group or attribute at fault.
class CellReader {
 public:
  CellReader(const Group& cell, const std::string& file) : cell_(cell), file_(file) {}

  CellData read() {
    CellData c;
    c.name = cell_.args.empty() ? fail(cell_, "cell group has no name") : cell_.args[0];
    c.area = number(cell_, "area");
    for (const Group* lp : cell_.children_of("leakage_power"))
      c.leakage.push_back(LeakageData{text(*lp, "when"), number(*lp, "value")});
    if (const Group* ff = cell_.child("ff")) {
      if (ff->args.size() != 2) fail(*ff, "ff group needs two names");
      c.ff = FlipFlopData{ff->args[0], ff->args[1], text(*ff, "clocked_on"), text(*ff, "next_state")};
    }
    for (const Group* pin : cell_.children_of("pin")) {
      const std::string dir = text(*pin, "direction");
      if (pin->args.size() != 1) fail(*pin, "pin group needs one name");
      if (dir == "input") {
        c.inputs.push_back(input_pin(*pin));
      } else if (dir == "output") {
        c.outputs.push_back(output_pin(*pin));
      } else {
        fail(*pin, "pin " + pin->args[0] + " has direction '" + dir + "'");
      }
    }
    return c;
  }

 private:
  [[noreturn]] std::string fail(const Group& g, const std::string& what) const {
    throw LibertyError(file_, g.line, "cell " + (cell_.args.empty() ? std::string("?") : cell_.args[0]) + ": " + what);
  }

  std::string text(const Group& g, const std::string& name) const {
    auto v = g.simple(name);
    if (!v) fail(g, g.type + " has no " + name);
    return *v;
  }

  double number(const Group& g, const std::string& name) const {
    const std::string t = text(g, name);
    std::vector<double> v;
    try {
      v = parse_number_list(t);
    } catch (const std::invalid_argument& e) {
      fail(g, g.type + " " + name + " '" + t + "' does not parse: " + e.what());
    }
    if (v.size() != 1) fail(g, g.type + " " + name + " '" + t + "' is not one number");
    return v[0];
  }

  std::vector<double> list(const Group& table, const std::string& name) const {
    const Attribute* a = table.attribute(name);
    if (!a || a->values.size() != 1) fail(table, table.type + " has no " + name + " of one list");
    try {
      return parse_number_list(a->values[0].text);
    } catch (const std::invalid_argument& e) {
      fail(table, table.type + " " + name + " does not parse: " + e.what());
    }
  }

  std::vector<std::vector<double>> rows(const Group& table) const {
    const Attribute* a = table.attribute("values");
    if (!a || a->values.empty()) fail(table, table.type + " has no values");
    std::vector<std::vector<double>> out;
    try {
      for (const auto& r : a->values) out.push_back(parse_number_list(r.text));
    } catch (const std::invalid_argument& e) {
      fail(table, table.type + " values do not parse: " + e.what());
    }
    return out;
  }

  const Group& table(const Group& parent, const std::string& type) const {
    const Group* t = parent.child(type);
    if (!t) fail(parent, parent.type + " has no " + type);
    if (t->args.size() != 1) fail(*t, type + " names no template");
    return *t;
  }

  fit::Table2 table2(const Group& parent, const std::string& type) const {
    const Group& t = table(parent, type);
    fit::Table2 out{list(t, "index_1"), list(t, "index_2"), rows(t)};
    if (out.values.size() != out.index_1.size()) fail(t, type + " rows do not match index_1");
    for (const auto& r : out.values)
      if (r.size() != out.index_2.size()) fail(t, type + " columns do not match index_2");
    return out;
  }

  // A one-axis table: its index_1 and one row of values.
  std::pair<std::vector<double>, std::vector<double>> table1(const Group& parent, const std::string& type) const {
    const Group& t = table(parent, type);
    auto i1 = list(t, "index_1");
    auto v = rows(t);
    if (v.size() != 1 || v[0].size() != i1.size()) fail(t, type + " values are not one row of index_1's length");
    return {i1, v[0]};
  }

  InputPinData input_pin(const Group& pin) const {
    InputPinData in;
    in.name = pin.args[0];
    in.rise_capacitance = number(pin, "rise_capacitance");
    in.fall_capacitance = number(pin, "fall_capacitance");
    in.max_transition = number(pin, "max_transition");
    if (auto clk = pin.simple("clock")) {
      if (*clk != "true" && *clk != "false") fail(pin, "pin " + in.name + " clock is '" + *clk + "'");
      in.clock = *clk == "true";
    }
    if (const Group* ip = pin.child("internal_power")) {
      InputPowerData p;
      p.template_name = table(*ip, "rise_power").args[0];
      auto rise = table1(*ip, "rise_power");
      auto fall = table1(*ip, "fall_power");
      if (rise.first != fall.first) fail(*ip, "pin " + in.name + " rise_power and fall_power have different index_1");
      p.index_1 = rise.first;
      p.rise_power = rise.second;
      p.fall_power = fall.second;
      in.power = p;
    }
    for (const Group* t : pin.children_of("timing")) {
      const std::string type = text(*t, "timing_type");
      if (type == "min_pulse_width") {
        if (in.min_pulse_width) fail(*t, "pin " + in.name + " has two min_pulse_width groups");
        PulseWidthData m;
        m.related_pin = text(*t, "related_pin");
        if (t->simple("related_output_pin")) m.related_output_pin = text(*t, "related_output_pin");
        m.template_name = table(*t, "rise_constraint").args[0];
        m.violation_delay_degrade_pct = number(*t, "violation_delay_degrade_pct");
        auto rise = table1(*t, "rise_constraint");
        auto fall = table1(*t, "fall_constraint");
        if (rise.first != fall.first) fail(*t, "pin " + in.name + " min_pulse_width tables have different index_1");
        m.index_1 = rise.first;
        m.rise_constraint = rise.second;
        m.fall_constraint = fall.second;
        in.min_pulse_width = m;
      } else if (type == "setup_rising" || type == "hold_rising") {
        ConstraintData k;
        k.related_pin = text(*t, "related_pin");
        k.timing_type = type;
        k.template_name = table(*t, "rise_constraint").args[0];
        k.violation_delay_degrade_pct = number(*t, "violation_delay_degrade_pct");
        k.rise_constraint = table2(*t, "rise_constraint");
        k.fall_constraint = table2(*t, "fall_constraint");
        in.constraints.push_back(k);
      } else {
        fail(*t, "input pin " + in.name + " has a timing group of type '" + type + "'");
      }
    }
    return in;
  }

  OutputPinData output_pin(const Group& pin) const {
    OutputPinData o;
    o.name = pin.args[0];
    o.function = text(pin, "function");
    o.max_capacitance = number(pin, "max_capacitance");
    if (pin.simple("max_transition")) o.max_transition = number(pin, "max_transition");
    for (const Group* ip : pin.children_of("internal_power")) {
      InternalPowerData p;
      p.related_pin = text(*ip, "related_pin");
      p.template_name = table(*ip, "rise_power").args[0];
      p.rise_power = table2(*ip, "rise_power");
      p.fall_power = table2(*ip, "fall_power");
      o.power.push_back(p);
    }
    for (const Group* t : pin.children_of("timing")) {
      TimingArcData a;
      a.related_pin = text(*t, "related_pin");
      a.timing_sense = text(*t, "timing_sense");
      a.timing_type = text(*t, "timing_type");
      a.template_name = table(*t, "cell_rise").args[0];
      a.cell_rise = table2(*t, "cell_rise");
      a.cell_fall = table2(*t, "cell_fall");
      a.rise_transition = table2(*t, "rise_transition");
      a.fall_transition = table2(*t, "fall_transition");
      o.arcs.push_back(a);
    }
    return o;
  }

  const Group& cell_;
  std::string file_;
};

}  // namespace

CellData cell_data_of(const Group& cell, const std::string& file) { return CellReader(cell, file).read(); }

Group read_liberty_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw LibertyError(path, 0, "cannot open Liberty file");
  std::stringstream ss;
  ss << in.rdbuf();
  return parse_liberty(ss.str(), path);
}

}  // namespace tockchar::liberty
