#include "smt.hpp"
#include "error.hpp"
#include <array>
#include <sys/resource.h>
#include <cstdio>
#include <vector>

namespace bd {

std::string num(long v) { return v < 0 ? "(- " + std::to_string(-v) + ")" : std::to_string(v); }
std::string sx(const std::string& op, const std::string& a) { return "(" + op + " " + a + ")"; }
std::string sx(const std::string& op, const std::string& a, const std::string& b) {
  return "(" + op + " " + a + " " + b + ")";
}
std::string sx(const std::string& op, const std::string& a, const std::string& b, const std::string& c) {
  return "(" + op + " " + a + " " + b + " " + c + ")";
}
static std::string fold(const std::string& op, const std::vector<std::string>& v, const std::string& empty) {
  if (v.empty()) return empty;
  if (v.size() == 1) return v[0];
  std::string s = "(" + op;
  for (auto& x : v) s += " " + x;
  return s + ")";
}
std::string andAll(const std::vector<std::string>& v) { return fold("and", v, "true"); }
std::string orAll(const std::vector<std::string>& v) { return fold("or", v, "false"); }
std::string sumAll(const std::vector<std::string>& v) { return fold("+", v, "0"); }

std::string Smt::intVar(const std::string& n, long lo, long hi) {
  decl_ << "(declare-const " << n << " Int)\n";
  names_.insert(n);
  ++nInt_;
  assertThat(sx("<=", num(lo), n));
  assertThat(sx("<=", n, num(hi)));
  return n;
}
std::string Smt::boolVar(const std::string& n) {
  decl_ << "(declare-const " << n << " Bool)\n";
  names_.insert(n);
  ++nBool_;
  return n;
}
void Smt::assertThat(const std::string& e) {
  body_ << "(assert " << e << ")\n";
  ++nAssert_;
}
void Smt::assertForWidth(const std::string& e) { width_ << "(assert " << e << ")\n"; }
void Smt::assertRefinement(const std::string& e) { refine_ << "(assert " << e << ")\n"; }
std::string Smt::compose(const std::string& extra, const std::vector<std::string>& minimize, long long rlimit,
                         bool forWidth, bool refined, const std::string& check) const {
  std::string t = "(set-option :produce-models true)\n";
  if (rlimit) t += "(set-option :rlimit " + std::to_string(rlimit) + ")\n";
  t += "(set-logic QF_LIA)\n" + decl_.str() + body_.str() + (refined ? refine_.str() : "") +
       (forWidth ? width_.str() : "") + extra;
  for (auto& m : minimize) t += "(minimize " + m + ")\n";
  return t + check + "\n(get-model)\n";
}
std::string Smt::text(const std::string& extra, const std::vector<std::string>& minimize, long long rlimit,
                      bool refined) const {
  return compose(extra, minimize, rlimit, false, refined, "(check-sat)");
}
std::string Smt::widthText(const std::string& extra, const std::vector<std::string>& minimize, bool refined,
                           long long rlimit) const {
  return compose(extra, minimize, rlimit, true, refined, "(check-sat)");
}
std::string Smt::proofText(const std::string& extra, bool refined, long long rlimit) const {
  return compose(extra, {}, rlimit, true, refined, "(check-sat-using (using-params smt :arith.solver 2))");
}
std::string Smt::checkText(const std::map<std::string, long>& ints, const std::map<std::string, bool>& bools,
                           long long rlimit) const {
  std::string fix;
  for (auto& [n, v] : ints)
    if (names_.count(n)) fix += "(assert (= " + n + " " + num(v) + "))\n";
  for (auto& [n, v] : bools)
    if (names_.count(n)) fix += "(assert " + (v ? n : sx("not", n)) + ")\n";
  return compose(fix, {}, rlimit, false, true, "(check-sat)");
}

long Model::i(const std::string& n) const {
  auto it = ints.find(n);
  if (it == ints.end()) throw Error("z3 model: no value for " + n);
  return it->second;
}
bool Model::b(const std::string& n) const {
  auto it = bools.find(n);
  return it != bools.end() && it->second;  // unconstrained booleans may be absent
}

Model parseZ3Output(const std::string& out, const std::string& what) {
  Model m;
  std::vector<std::string> tok;
  for (size_t i = 0; i < out.size();) {
    char c = out[i];
    if (c == '(' || c == ')') { tok.emplace_back(1, c); ++i; continue; }
    if (std::isspace((unsigned char)c)) { ++i; continue; }
    size_t j = i;
    while (j < out.size() && out[j] != '(' && out[j] != ')' && !std::isspace((unsigned char)out[j])) ++j;
    tok.push_back(out.substr(i, j - i));
    i = j;
  }
  if (tok.empty()) throw Error(what + ": z3 printed nothing");
  if (tok[0] == "unsat") return m;
  if (tok[0] == "unknown") m.unknown = true;
  else if (tok[0] != "sat") throw Error(what + ": z3 answered '" + tok[0] + "' (" + out.substr(0, 200) + ")");
  else m.sat = true;
  for (size_t i = 0; i + 5 < tok.size(); ++i) {
    if (tok[i] != "define-fun") continue;
    const std::string& name = tok[i + 1];
    const std::string& type = tok[i + 4];
    size_t v = i + 5;
    if (type == "Bool") {
      m.bools[name] = tok[v] == "true";
    } else if (type == "Int") {
      if (tok[v] == "(" && tok[v + 1] == "-") m.ints[name] = -std::stol(tok[v + 2]);
      else m.ints[name] = std::stol(tok[v]);
    }
  }
  return m;
}

// user + system seconds of every child process that has been waited for
static double childCpuSeconds() {
  rusage ru{};
  getrusage(RUSAGE_CHILDREN, &ru);
  return ru.ru_utime.tv_sec + ru.ru_stime.tv_sec + 1e-6 * (ru.ru_utime.tv_usec + ru.ru_stime.tv_usec);
}

Model runZ3(const std::string& z3, const std::string& path, int timeoutSec) {
  std::string cmd = "'" + z3 + "' -smt2 -st -T:" + std::to_string(timeoutSec) + " '" + path + "' 2>&1";
  // z3's own CPU time (user + system of the finished child), for people reading the
  // stats; the bounds are z3's resource counts
  double cpu0 = childCpuSeconds();
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) fail(path, "cannot start z3 (" + z3 + ")");
  std::string out;
  std::array<char, 4096> buf;
  size_t n;
  while ((n = fread(buf.data(), 1, buf.size(), p)) > 0) out.append(buf.data(), n);
  int rc = pclose(p);
  double cpu1 = childCpuSeconds();
  if (out.find("timeout") == 0)
    fail(path, "z3 ran into the hang guard (-T:" + std::to_string(timeoutSec) + " s of wall time) before its resource limit");
  // an optimisation stopped by the rlimit before its first model says so as an error
  bool limitHit = out.rfind("(error", 0) == 0 && out.find("max. resource limit exceeded") != std::string::npos;
  if (rc != 0 && !limitHit && out.rfind("sat", 0) != 0 && out.rfind("unsat", 0) != 0 && out.rfind("unknown", 0) != 0)
    fail(path, "z3 failed (" + z3 + "): " + out.substr(0, 200));
  Model m;
  if (limitHit) m.unknown = true;
  else m = parseZ3Output(out, path);
  m.seconds = cpu1 - cpu0;
  // -st ends the output with z3's statistics; its resource count is what the tests bound
  auto at = out.find(":rlimit-count");
  if (at == std::string::npos) fail(path, "z3 printed no :rlimit-count (-st): " + out.substr(0, 200));
  m.rlimit = std::stoll(out.substr(at + 13));
  return m;
}
}  // namespace bd
