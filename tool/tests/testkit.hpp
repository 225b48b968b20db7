// Shared by the stage tests (one executable a stage, one ctest entry each):
// CHECK, the kit's rules, small cells, and z3 queries on a built model.
#pragma once
#include "celldesc.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "model.hpp"
#include "rules.hpp"
#include "smt.hpp"
#include "solve.hpp"
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <unistd.h>

static int failures = 0;
#define CHECK(c) do { if (!(c)) { ++failures; std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK(" #c ") failed\n"; } } while (0)

// The kit's rules (PDK_ROOT); a missing kit is an error, never a skip
inline bd::Rules kitRules() {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk || !*pdk) {
    std::cerr << "test: error: PDK_ROOT is not set (the stage tests need the kit)\n";
    std::exit(1);
  }
  return bd::loadRules(pdk);
}

inline std::string z3Path() {
  const char* z3 = std::getenv("BUDRIFT_Z3");
  if (!z3 || !std::filesystem::exists(z3)) {
    std::cerr << "test: error: BUDRIFT_Z3 does not name the z3 binary\n";
    std::exit(1);
  }
  return z3;
}

// A scratch folder, removed by the caller
inline std::string scratchDir(const std::string& tag) {
  auto d = std::filesystem::temp_directory_path() / ("budrift_" + tag + "_" + std::to_string(getpid()));
  std::filesystem::create_directories(d);
  return d.string();
}

// The tool's options for a solve into the scratch folder `dir`
inline bd::PlaceOptions scratchOptions(const std::string& dir) {
  bd::PlaceOptions o;
  o.z3 = z3Path();
  o.smtDir = dir;
  return o;
}

// Is the problem satisfiable with `extra` assertions added? (no objective)
inline bool satisfiable(const bd::Smt& smt, const std::string& extra) {
  std::string dir = scratchDir("q");
  std::string path = dir + "/q.smt2";
  bd::writeFileAtomic(path, smt.text(extra, {}));
  bd::Model m = bd::runZ3(z3Path(), path, 120);
  std::filesystem::remove_all(dir);
  if (m.unknown) { std::cerr << "test: z3 answered unknown\n"; ++failures; }
  return m.sat;
}
inline bool satisfiable(const bd::CellModel& M, const std::string& extra) { return satisfiable(M.smt, extra); }

// True if f() throws bd::Error whose message contains `needle`
template <class F>
bool throwsError(F f, const std::string& needle) {
  try { f(); } catch (const bd::Error& e) {
    if (std::string(e.what()).find(needle) != std::string::npos) return true;
    std::cerr << "test: other error: " << e.what() << "\n";
    return false;
  }
  return false;
}

inline int finish(const char* name) {
  if (failures) { std::cerr << name << ": " << failures << " check(s) failed\n"; return 1; }
  std::cout << name << ": all checks passed\n";
  return 0;
}

// Small cells used by several stages
namespace cells {
const char* const kInv =
    "cell inv\npins A:input Y:output VDD:power VSS:ground\n"
    "nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\npmos MP0 d=Y g=A s=VDD w=1.12 l=0.13\n";
const char* const kNand2 =
    "cell nand2\npins A:input B:input Y:output VDD:power VSS:ground\nnets n1\n"
    "nmos MN0 d=Y g=A s=n1 w=0.74 l=0.13\nnmos MN1 d=n1 g=B s=VSS w=0.74 l=0.13\n"
    "pmos MP0 d=Y g=A s=VDD w=1.12 l=0.13\npmos MP1 d=Y g=B s=VDD w=1.12 l=0.13\n";
// A and B in parallel in both rows: the devices treat them alike
const char* const kPar =
    "cell par\npins A:input B:input Y:output VDD:power VSS:ground\n"
    "nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\nnmos MN1 d=Y g=B s=VSS w=0.74 l=0.13\n"
    "pmos MP0 d=Y g=A s=VDD w=1.12 l=0.13\npmos MP1 d=Y g=B s=VDD w=1.12 l=0.13\n";
// the nand2's series NMOS pair, its PMOS of another length (so no stack pairs
// N with P): the N pair may sit at the poly space with n1 a bare diffusion
const char* const kSeries =
    "cell ser\npins A:input B:input Y:output VDD:power VSS:ground\nnets n1\n"
    "nmos MN0 d=Y g=A s=n1 w=0.74 l=0.13\nnmos MN1 d=n1 g=B s=VSS w=0.74 l=0.13\n"
    "pmos MP0 d=Y g=A s=VDD w=1.12 l=0.2\npmos MP1 d=Y g=B s=VDD w=1.12 l=0.2\n";
// three series NMOS, three parallel PMOS: Y's P columns stand apart with VDD
// straps and gate contacts between them (needs the P-row Metal2 line)
const char* const kNand3 =
    "cell nand3\npins A:input B:input C:input Y:output VDD:power VSS:ground\nnets n1 n2\n"
    "nmos MN0 d=Y g=A s=n1 w=0.74 l=0.13\nnmos MN1 d=n1 g=B s=n2 w=0.74 l=0.13\n"
    "nmos MN2 d=n2 g=C s=VSS w=0.74 l=0.13\npmos MP0 d=Y g=A s=VDD w=1.12 l=0.13\n"
    "pmos MP1 d=Y g=B s=VDD w=1.12 l=0.13\npmos MP2 d=Y g=C s=VDD w=1.12 l=0.13\n";
}  // namespace cells
