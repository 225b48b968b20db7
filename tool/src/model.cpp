#include "model.hpp"

namespace bd {

CellModel::CellModel(const CellDesc& c_, const Rules& r_, int level_)
    : c(c_), r(r_), level(level_), T(makeTemplate(r_)), nets(netsOf(c_)), fold(foldDevices(c_, r_, T)),
      frame(declareFrame(smt, c_, T, fold.stacks, r_.grid)),
      x{smt, c_, r_, T, nets, fold.stacks, frame, outerTracksFree(fold.fingers, T), level_ >= 1, level_ >= 2, level_ >= 3} {
  // the emission order below is the order of the .smt2 text
  sv = declareStacks(x);
  if (x.metal2) breakSymmetry(x, sv);
  poly = declarePoly(x, sv);
  for (int s = 0; s < x.S(); ++s)
    for (int t = s + 1; t < x.S(); ++t) {
      orderPair(x, sv, s, t);
      polyPair(x, sv, poly, s, t);
    }
  bareRunsAlone(x, sv);
  fixTieSides(x, sv);
  tracks = declareTrackElements(x, sv);
  trackNets = bd::trackNets(tracks.el);
  jumpers = declareJumpers(x, tracks.el, trackNets);
  line = declareLine(x, tracks.el, trackNets, wire);
  lineP = declareLine(x, tracks.el, trackNets, wire, 1);
  gap = declareGapBars(x, tracks.el, trackNets, jumpers, line, lineP, wire);
  outer = declareOuterBars(x, tracks, trackNets, wire);
  biasStubs = declareBiasStubs(x, gap, trackNets);
  connectNets(x, sv, poly, gap, outer, line, lineP, trackNets);
  if (x.metal2) metal2Spacing(x, jumpers, biasStubs, lineP);
  metal1Spacing(x, gap, jumpers, tracks, outer, trackNets);
}
}  // namespace bd
