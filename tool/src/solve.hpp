// Stage 7, solving: the model's text goes to z3 three times. 1. the narrowest
// width (z3 proves the optimum); 2. the same problem with one site less, kept
// as a separate unsatisfiable file (the proof of minimality), checked by z3's
// SMT core alone (Smt::proofText); 3. at that width the shortest wiring z3
// finds within a fixed resource limit (deterministic, unlike a time limit), or
// the width solution if it finds none. The width search and its proof carry
// the width-only symmetry breaks (Smt::assertForWidth); the wiring does not.
// Then, if the model has refinements (Smt::assertRefinement) and the answer
// fails them (NAME.check.smt2), all three again with them: the answer always
// meets them. At the first pass's width the first proof stands (without the
// refinements it is the proof for a weaker problem, so it holds for the
// refined one as well); a wider refined answer gets its own proof.
#pragma once
#include "celldesc.hpp"
#include "smt.hpp"
#include <string>
#include <vector>

namespace bd {

struct PlaceStats {
  int vars = 0, asserts = 0;
  double seconds = 0, proofSeconds = 0;
  long long rlimit = 0, proofRlimit = 0;  // z3's resource counts of the same runs
  int sites = 0;
  bool provenMinimal = false;
  bool wireOptimal = false;  // false: best wiring within the resource limit
  bool refined = false;      // the first answer failed the refinements: solved again with them
  long wirelength = 0;
  int metal2 = 0;  // 0: Metal1 alone; 1: Metal2 jumpers (Metal1 alone unsatisfiable); 2: and the N-row Metal2 line;
                   // 3: and the P-row Metal2 line; 4: the band model (Metal1 alone)
};
constexpr int kLastLevel = 3;  // the richest routing model of the gap template
constexpr int kBandLevel = 4;  // the band model (band.hpp, bandtracks.hpp): tried alone, never after another

struct PlaceOptions {
  std::string z3;       // path of the z3 binary
  std::string smtDir;   // where the .smt2 files are kept
  // a hang guard only: the search is bounded by rlimit (deterministic work), so the wall
  // time is that work times the machine's load; si_nor3_f2 (~200 s of CPU) passed 600 s
  // of wall on a loaded 8-core machine, a failure that says nothing about the cell
  int timeout = 3000;
  bool prove = true;    // also show that one site less is unsatisfiable
  long rlimit = 20000000;  // z3 resource limit of the wiring optimisation
};

// Writes NAME.smt2, NAME.minimal.smt2 (if proving) and NAME.wire.smt2 to
// o.smtDir and returns the model to draw. Throws Unsat when the width problem
// is unsatisfiable below kLastLevel (the caller tries the next model), Error at kLastLevel.
Model solveCell(const Smt& smt, const std::string& ns, const std::vector<std::string>& wire, const CellDesc& c,
                const PlaceOptions& o, int level, PlaceStats& st);
// One pass of solveCell: the width, its proof and the wiring (the answer to
// draw); `refined`: with the problem's refinements; a width up to `provenFrom`
// is minimal already (a pass without them proved one site less unsat, and
// wrote the proof file). Adds the times to st.
Model solvePass(const Smt& smt, const std::string& ns, const std::vector<std::string>& wire, const CellDesc& c,
                const PlaceOptions& o, int level, bool refined, int provenFrom, PlaceStats& st);
}  // namespace bd
