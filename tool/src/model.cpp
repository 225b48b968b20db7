#include "model.hpp"

namespace bd {

CellModel::CellModel(const CellDesc& c_, const Rules& r_, int level_)
    : c(c_), r(r_), level(level_), T(makeTemplate(r_)), nets(netsOf(c_)), fold(foldDevices(c_, r_, T)),
      frame(declareFrame(smt, c_, T, fold.stacks, r_.grid)),
      x{smt, c_, r_, T, nets, fold.stacks, frame, outerTracksFree(fold.fingers, T), level_ >= 1, level_ >= 2, level_ >= 3} {
  // the emission order below is the order of the .smt2 text
  sv = declareStacks(x);
  // With Metal2 the symmetry breaks are part of the model (its text as it has
  // always been). At level 0 they go to the width search and its proof only,
  // and only for a cell with alike inputs, where they pay (si_nor3_f1, one core:
  // width search 11.8 -> 2.7 s, proof 15.1 -> 6.6 s); the mirror break alone
  // measured nothing (si_latch_rs's proof 11.4 vs 11.0 s), and a cell whose
  // wiring step finds no model within its limit is drawn from the width
  // search's model, so a break there would redraw the cell for nothing.
  if (x.metal2)
    for (auto& a : symmetryBreaks(x, sv)) smt.assertThat(a);
  else if (!alikeInputs(c).empty())
    for (auto& a : symmetryBreaks(x, sv)) smt.assertForWidth(a);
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
