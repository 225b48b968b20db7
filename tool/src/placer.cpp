#include "placer.hpp"
#include "draw.hpp"
#include "error.hpp"
#include "model.hpp"
#include <algorithm>
#include <cstdio>

namespace bd {

CellLayout place(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st) {
  double before = 0;
  long long beforeRlimit = 0, beforeRunMax = 0;
  for (int level = c.routing;; ++level) {
    try {
      CellLayout L = placeModel(c, r, o, st, level);
      st.seconds += before;
      st.rlimit += beforeRlimit;
      st.searchRunMax = std::max(st.searchRunMax, beforeRunMax);
      return L;
    } catch (const Unsat&) {
      // this model cannot route the cell: keep its file, try the next one
      std::string base = o.smtDir + "/" + c.name;
      before += st.seconds;
      beforeRlimit += st.rlimit;
      beforeRunMax = std::max(beforeRunMax, st.searchRunMax);
      std::rename((base + ".smt2").c_str(), (base + ".level" + std::to_string(level) + ".smt2").c_str());
    }
  }
}

CellLayout placeModel(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st, int level) {
  st = PlaceStats();
  st.metal2 = level;
  CellModel M(c, r, level);
  Model m = solveCell(M.smt, M.frame.ns, M.wire, c, o, level, st);
  CellLayout L = drawCell(M, m, st.sites);
  st.wirelength = wireLength(M, m);
  return L;
}
}  // namespace bd
