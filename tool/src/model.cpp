#include "model.hpp"
#include "band.hpp"
#include "bandties.hpp"
#include "error.hpp"

namespace bd {

CellModel::CellModel(const CellDesc& c_, const Rules& r_, int level_)
    : c(c_), r(r_), level(level_), T(rowTemplate(c_, r_, level_)), nets(netsOf(c_)), fold(foldDevices(c_, r_, T)),
      frame(declareFrame(smt, c_, T, fold.stacks, r_.grid)),
      x{smt, c_, r_, T, nets, fold.stacks, frame,
        T.hug ? std::array<bool, 2>{false, false} : outerTracksFree(fold.fingers, T),
        level_ >= 1 && !T.hug, level_ >= 2 && !T.hug, level_ >= 3 && !T.hug} {
  // the emission order below is the order of the .smt2 text
  sv = declareStacks(x);
  // With Metal2 (and in the band model) the symmetry breaks are part of the
  // model (its text as it has always been). At level 0 they go to the width
  // search and its proof only, and only for a cell with alike inputs, where
  // they pay (si_nor3_f1, one core: width search 11.8 -> 2.7 s, proof 15.1 ->
  // 6.6 s); the mirror break alone measured nothing (si_latch_rs's proof 11.4
  // vs 11.0 s), and a cell whose wiring step finds no model within its limit
  // is drawn from the width search's model, so a break there would redraw the
  // cell for nothing.
  if (x.metal2 || T.hug)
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
  if (T.hug) {
    buildBand();
    return;
  }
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

// the band model's routing stages (bandtracks.hpp, bandconnect.hpp)
void CellModel::buildBand() {
  if (!c.biases.empty()) throw Error(c.path + ": the band model has no bias lines (SI slices use the gap model)");
  band = declareBandElements(x, sv);
  trackNets = band.nets;
  declareBandBars(x, band, wire);
  bandPinAccess(x, band);
  connectBand(x, sv, poly, band);
  bandSpacing(x, band);
  bandTieSpace(x, sv, band);
}
}  // namespace bd
