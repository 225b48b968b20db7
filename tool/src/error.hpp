// One error type for the whole tool: the message names the file and the problem.
#pragma once
#include <stdexcept>
#include <string>

namespace bd {
struct Error : std::runtime_error {
  explicit Error(const std::string& m) : std::runtime_error(m) {}
};
// the cell does not fit (z3 answered unsat for the width search)
struct Unsat : Error {
  explicit Unsat(const std::string& m) : Error(m) {}
};
[[noreturn]] void fail(const std::string& file, const std::string& what);
std::string readFile(const std::string& path);
}  // namespace bd
