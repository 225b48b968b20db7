#include "error.hpp"
#include <fstream>
#include <sstream>

namespace bd {
void fail(const std::string& file, const std::string& what) {
  throw Error(file + ": " + what);
}
std::string readFile(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) fail(path, "cannot read file");
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}
}  // namespace bd
