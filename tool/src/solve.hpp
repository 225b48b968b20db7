// Stage 7, solving: the model's text goes to z3 three times. 1. the narrowest
// width (z3 proves the optimum); 2. the same problem with one site less, kept
// as a separate unsatisfiable file (the proof of minimality), checked by z3's
// SMT core alone (Smt::proofText); 3. at that width the shortest wiring z3
// finds within its resource limit, or the width solution if it finds none.
// Every run is bounded by a z3 resource limit (rlimit: counted work, the same
// on every machine and load, unlike a time limit): a width search that reaches
// its limit is an error, a proof that reaches its limit leaves the width not
// proven minimal; z3's "unknown" is never taken for an answer. The width
// search and its proof carry the width-only symmetry breaks
// (Smt::assertForWidth); the wiring does not.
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
  double seconds = 0, proofSeconds = 0;  // z3's CPU seconds, for people: no verdict reads them
  long long rlimit = 0, proofRlimit = 0;  // z3's resource counts of the same runs
  // the largest count of one width-search (or refinement-check) run and of one proof run:
  // what PlaceOptions' limits bound
  long long searchRunMax = 0, proofRunMax = 0;
  int sites = 0;
  bool provenMinimal = false;
  bool proofStopped = false;  // the proof reached its resource limit: the width is not proven minimal
  bool wireOptimal = false;  // false: best wiring within the resource limit
  bool refined = false;      // the first answer failed the refinements: solved again with them
  long wirelength = 0;
  int metal2 = 0;  // 0: Metal1 alone; 1: Metal2 jumpers (Metal1 alone unsatisfiable); 2: and the N-row Metal2 line;
                   // 3: and the P-row Metal2 line; 4: the band model (Metal1 alone)
};
constexpr int kLastLevel = 3;  // the richest routing model of the gap template
constexpr int kBandLevel = 4;  // the band model (band.hpp, bandtracks.hpp): tried alone, never after another
// z3's resource limit (rlimit) of each width search, refinement check and width proof,
// unless the cell description sets its own (`rlimit search|proof N`). The library's
// largest counts of one run (stats.json search_run_rlimit, proof_run_rlimit; every cell
// built with this tool, counts equal to those of 358c29b's build): search 272 M
// (si_nor2_f2; row cells 28 M, aoi21_x1), proof 148 M (si_nor2_f2; row cells 0.47 M,
// tbuf_c50f); z3 stops a search at about half the count it reports for it (nand2_x1,
// aoi21_x1, si_inv_f2: 0.50), so the margin is larger still. si_nor3_f2's fixed-width
// searches (3.47 G) carry their own limit.
constexpr long long kWidthRlimit = 1000000000;

struct PlaceOptions {
  std::string z3;       // path of the z3 binary
  std::string smtDir;   // where the .smt2 files are kept
  // z3's wall-clock timeout (-T, seconds a run): a hang guard only, far above any normal
  // run, whose bound is its rlimit (counted work; its wall time is that work times the
  // machine's load). The largest normal run, si_nor3_f2's first width search (3.47 G
  // units), took about 180 s of wall in this tool's build of the library (one cell on two
  // cores of the shared machine); all its runs together 337-380 s in `make` at load ~50.
  // A hit is an error (one line, exit 1), never an answer.
  int timeout = 3000;
  bool prove = true;    // also show that one site less is unsatisfiable
  // z3 resource limits (z3's :rlimit, counted from the start of the run's check):
  long long searchRlimit = kWidthRlimit;  // each width search and refinement check
  long long proofRlimit = kWidthRlimit;   // each width proof
  long rlimit = 20000000;                 // the wiring optimisation: its best answer within it is drawn
};
// the limits that bound cell c: its description's, else o's
long long searchRlimit(const CellDesc& c, const PlaceOptions& o);
long long proofRlimit(const CellDesc& c, const PlaceOptions& o);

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
