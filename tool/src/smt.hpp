// SMT-LIB2 writer and z3 runner. The model is plain integer/boolean
// arithmetic (QF_LIA); z3 comes from the z3-solver wheel (its `z3` binary).
#pragma once
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace bd {

class Smt {
 public:
  std::string intVar(const std::string& name, long lo, long hi);
  std::string boolVar(const std::string& name);
  void assertThat(const std::string& expr);
  // The whole problem, ready for z3: `extra` assertions, then the objectives
  // (minimised in order), an optional deterministic resource limit.
  std::string text(const std::string& extra, const std::vector<std::string>& minimize, long rlimit = 0) const;
  int vars() const { return nInt_ + nBool_; }
  int asserts() const { return nAssert_; }

 private:
  std::ostringstream decl_, body_;
  int nInt_ = 0, nBool_ = 0, nAssert_ = 0;
};

// Helpers that build SMT-LIB terms.
std::string sx(const std::string& op, const std::string& a);
std::string sx(const std::string& op, const std::string& a, const std::string& b);
std::string sx(const std::string& op, const std::string& a, const std::string& b, const std::string& c);
std::string num(long v);
std::string andAll(const std::vector<std::string>& v);
std::string orAll(const std::vector<std::string>& v);
std::string sumAll(const std::vector<std::string>& v);

struct Model {
  bool sat = false;
  bool unknown = false;  // resource limit hit: the model is the best found, not proven optimal
  std::map<std::string, long> ints;
  std::map<std::string, bool> bools;
  double seconds = 0;
  long i(const std::string& n) const;
  bool b(const std::string& n) const;
};

// Runs `z3 -smt2 FILE`; throws Error naming the file if z3 fails to run.
Model runZ3(const std::string& z3, const std::string& smt2Path, int timeoutSec);
Model parseZ3Output(const std::string& out, const std::string& what);
}  // namespace bd
