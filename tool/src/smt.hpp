// SMT-LIB2 writer and z3 runner. The model is plain integer/boolean
// arithmetic (QF_LIA); z3 comes from the z3-solver wheel (its `z3` binary).
#pragma once
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace bd {

class Smt {
 public:
  std::string intVar(const std::string& name, long lo, long hi);
  std::string boolVar(const std::string& name);
  void assertThat(const std::string& expr);
  // Assertions that keep at least one solution of every width (symmetry
  // breaking, symmetry.hpp): only in the width search and its proof, never in
  // the wiring problem, whose text (and so the drawn cell) they leave as it was.
  void assertForWidth(const std::string& expr);
  // Assertions every answer must meet that join the problem only when an answer
  // without them fails them (solve.hpp): the bias stubs' Metal2 against pin
  // access, which leaves most cells' answers (and drawn layouts) as they were.
  void assertRefinement(const std::string& expr);
  bool hasRefinements() const { return !refine_.str().empty(); }
  // The whole problem, ready for z3: `extra` assertions, then the objectives
  // (minimised in order), an optional deterministic resource limit; `refined`:
  // with the refinements.
  std::string text(const std::string& extra, const std::vector<std::string>& minimize, long long rlimit = 0,
                   bool refined = false) const;
  // The width search: the problem with the width-only assertions.
  std::string widthText(const std::string& extra, const std::vector<std::string>& minimize, bool refined,
                        long long rlimit) const;
  // A width proof (`extra` bounds the width): the problem with the width-only
  // assertions, checked by z3's SMT core alone with its second arithmetic
  // solver. Measured on the slices' proofs (one core, loaded machine): 7-10x
  // faster than z3's default QF_LIA strategy (si_latch_rs 11.4 -> 1.4 s,
  // si_nor2_f2 16.6 -> 4.5 s), and faster than the core with the default
  // arithmetic solver (3.2, 7.1 s).
  std::string proofText(const std::string& extra, bool refined, long long rlimit) const;
  // Whether answer m meets the refinements: the problem with them, every value
  // of m fixed (a satisfiable file: it does).
  std::string checkText(const std::map<std::string, long>& ints, const std::map<std::string, bool>& bools,
                        long long rlimit) const;
  int vars() const { return nInt_ + nBool_; }
  int asserts() const { return nAssert_; }

 private:
  std::string compose(const std::string& extra, const std::vector<std::string>& minimize, long long rlimit, bool forWidth,
                      bool refined, const std::string& check) const;
  std::ostringstream decl_, body_, width_, refine_;
  std::set<std::string> names_;  // declared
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
  // z3 answered unknown or stopped at the resource limit ("max. resource limit
  // exceeded"): no verdict; a model, if any, is the best found, not proven optimal
  bool unknown = false;
  std::map<std::string, long> ints;
  std::map<std::string, bool> bools;
  double seconds = 0;   // z3 CPU seconds (user + system), for people: no verdict reads them
  long long rlimit = 0; // z3's resource count (:rlimit-count of -st): the same on every machine and load
  long i(const std::string& n) const;
  bool b(const std::string& n) const;
};

// Runs `z3 -smt2 FILE`; throws Error naming the file if z3 fails to run or
// reaches timeoutSec (a hang guard: the run's bound is the file's rlimit).
Model runZ3(const std::string& z3, const std::string& smt2Path, int timeoutSec);
Model parseZ3Output(const std::string& out, const std::string& what);
}  // namespace bd
