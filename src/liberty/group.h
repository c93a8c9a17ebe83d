// A Liberty group as data: {type, args, attributes, children}. The reader
// builds it from text (kit headers and twin cells); the writer prints it with
// fixed precision. One structure for both ways, no hand-indented strings.
#pragma once

#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace tockchar::liberty {

class LibertyError : public std::runtime_error {
 public:
  LibertyError(const std::string& file, int line, const std::string& what)
      : std::runtime_error(file + ":" + std::to_string(line) + ": " + what) {}
};

struct Value {
  std::string text;
  bool quoted = false;
};

// `name : value ;` is simple; `name (v1, v2, ...) ;` is complex.
struct Attribute {
  std::string name;
  bool complex = false;
  std::vector<Value> values;
  int line = 0;
};

struct Group {
  std::string type;               // library, cell, pin, timing, cell_rise, ...
  std::vector<std::string> args;  // group arguments, unquoted
  std::vector<Attribute> attributes;
  std::vector<Group> children;
  int line = 0;

  const Attribute* attribute(const std::string& name) const;
  std::optional<std::string> simple(const std::string& name) const;
  std::optional<double> number(const std::string& name) const;
  // First child of `type` whose first argument is `arg0` (any, when empty).
  const Group* child(const std::string& type, const std::string& arg0 = {}) const;
  std::vector<const Group*> children_of(const std::string& type) const;

  // Builders for the writer.
  Group& add_child(Group g);
  void set_simple(const std::string& name, const std::string& text, bool quoted);
  void set_number(const std::string& name, double v, int digits = 10);
  void add_complex(const std::string& name, std::vector<Value> values);
};

// Numbers are written with fixed precision, as the kit's own files are.
std::string format_number(double v, int digits = 10);
// "0.01, 0.02, ..." -> {0.01, 0.02, ...}; throws std::invalid_argument on a bad number.
std::vector<double> parse_number_list(const std::string& text);
std::string join_numbers(const std::vector<double>& v, int digits = 10);

}  // namespace tockchar::liberty
