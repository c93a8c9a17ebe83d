// One exception type for the gates: a gate that cannot decide (a tool missing,
// a report truncated, a line it cannot parse) throws; it never passes.
#pragma once

#include <stdexcept>
#include <string>

namespace tockchar::check {

class CheckError : public std::runtime_error {
 public:
  CheckError(const std::string& where, const std::string& what)
      : std::runtime_error(where + ": " + what), where_(where) {}
  const std::string& where() const { return where_; }

 private:
  std::string where_;
};

}  // namespace tockchar::check
