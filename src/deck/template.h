// Fills a deck template: every {name} is replaced by its value. A name with
// no value, or text left with an unfilled brace, is an error: no deck is run
// with a hole in it.
#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace tockchar::deck {

class DeckError : public std::runtime_error {
 public:
  DeckError(const std::string& where, const std::string& what) : std::runtime_error(where + ": " + what) {}
};

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& template_name);
std::string read_template(const std::string& templates_dir, const std::string& name);

// SPICE number in SI seconds/farads/volts: "1.2345678e-10".
std::string spice_number(double v);

}  // namespace tockchar::deck
