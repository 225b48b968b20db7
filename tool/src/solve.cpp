#include "solve.hpp"
#include "error.hpp"
#include "gds.hpp"
#include <algorithm>

namespace bd {

long long searchRlimit(const CellDesc& c, const PlaceOptions& o) {
  return c.searchRlimit ? c.searchRlimit : o.searchRlimit;
}
long long proofRlimit(const CellDesc& c, const PlaceOptions& o) {
  return c.proofRlimit ? c.proofRlimit : o.proofRlimit;
}

// a width search or refinement check that stopped at its resource limit: no answer to draw
[[noreturn]] static void searchStopped(const std::string& path, const CellDesc& c, const PlaceOptions& o) {
  fail(path, "z3 reached the width search's resource limit (rlimit " + std::to_string(searchRlimit(c, o)) +
                 ") without an answer");
}

Model solvePass(const Smt& smt, const std::string& ns, const std::vector<std::string>& wire, const CellDesc& c,
                const PlaceOptions& o, int level, bool refined, int provenFrom, PlaceStats& st) {
  std::string smtPath = o.smtDir + "/" + c.name + ".smt2";
  writeFileAtomic(smtPath, smt.widthText("", {ns}, refined, searchRlimit(c, o)));
  Model m = runZ3(o.z3, smtPath, o.timeout);
  st.seconds += m.seconds;
  st.rlimit += m.rlimit;
  st.searchRunMax = std::max(st.searchRunMax, m.rlimit);
  if (m.unknown) searchStopped(smtPath, c, o);  // never an answer, and never unsat (no next level)
  if (!m.sat && level < kLastLevel) throw Unsat(c.path + ": unsatisfiable with Metal1 alone");
  if (!m.sat) throw Error(c.path + ": unsatisfiable: the cell does not fit the template (see " + smtPath + ")");
  st.sites = (int)m.i("ns");
  st.provenMinimal = st.proofStopped = false;
  if (o.prove && !c.sites && st.sites > 1 && st.sites <= provenFrom) {
    st.provenMinimal = true;  // one site less is unsat without the refinements: so with them
  } else if (o.prove && !c.sites && st.sites > 1) {
    std::string proofPath = o.smtDir + "/" + c.name + ".minimal.smt2";
    std::string below = "(assert (<= ns " + std::to_string(st.sites - 1) + "))\n";
    writeFileAtomic(proofPath, smt.proofText(below, refined, proofRlimit(c, o)));
    Model pm = runZ3(o.z3, proofPath, o.timeout);
    st.proofSeconds += pm.seconds;
    st.proofRlimit += pm.rlimit;
    st.proofRunMax = std::max(st.proofRunMax, pm.rlimit);
    st.proofStopped = pm.unknown;
    st.provenMinimal = !pm.sat && !pm.unknown;  // only unsat proves it
  }
  std::string wirePath = o.smtDir + "/" + c.name + ".wire.smt2";
  writeFileAtomic(wirePath, smt.text("(assert (= ns " + std::to_string(st.sites) + "))\n", {sumAll(wire)}, o.rlimit,
                                     refined));
  Model wm = runZ3(o.z3, wirePath, o.timeout);
  st.seconds += wm.seconds;
  st.rlimit += wm.rlimit;
  st.wireOptimal = false;
  if (wm.ints.count("ns")) {
    m = wm;
    st.wireOptimal = wm.sat;
  }
  return m;
}

// whether answer m meets the refinements: one z3 run with its values fixed
// (NAME.check.smt2, satisfiable if it does; unknown is no verdict: an error)
static bool meetsRefinements(const Smt& smt, const Model& m, const CellDesc& c, const PlaceOptions& o,
                             PlaceStats& st) {
  std::string path = o.smtDir + "/" + c.name + ".check.smt2";
  writeFileAtomic(path, smt.checkText(m.ints, m.bools, searchRlimit(c, o)));
  Model r = runZ3(o.z3, path, o.timeout);
  st.seconds += r.seconds;
  st.rlimit += r.rlimit;
  st.searchRunMax = std::max(st.searchRunMax, r.rlimit);
  if (r.unknown) searchStopped(path, c, o);
  return r.sat;
}

Model solveCell(const Smt& smt, const std::string& ns, const std::vector<std::string>& wire, const CellDesc& c,
                const PlaceOptions& o, int level, PlaceStats& st) {
  st.vars = smt.vars();
  st.asserts = smt.asserts();
  st.seconds = st.proofSeconds = 0;
  st.rlimit = st.proofRlimit = 0;
  Model m = solvePass(smt, ns, wire, c, o, level, false, 0, st);
  if (!smt.hasRefinements() || meetsRefinements(smt, m, c, o, st)) return m;
  st.refined = true;
  return solvePass(smt, ns, wire, c, o, level, true, st.provenMinimal ? st.sites : 0, st);
}
}  // namespace bd
