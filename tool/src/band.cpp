#include "band.hpp"
#include "error.hpp"
#include "lef.hpp"
#include "solve.hpp"
#include <algorithm>
#include <climits>

namespace bd {

// the Metal1 strap over the contacts of a finger: (bottom, top)
static std::pair<int, int> strapOver(const Template& T, const Rules& r, bool pmos, int w) {
  auto [y0, y1] = fingerY(T, pmos, w);
  ContactColumn cc = contactColumn(y0, y1, r, T);
  return {cc.c0 - r.m1_endcap, cc.c0 + cc.span + r.m1_endcap};
}

Template hugRows(const Template& T0, const Rules& r, const std::vector<Finger>& fingers, const std::string& where) {
  Template T = T0;
  T.hug = true;
  int wN = 0, wP = 0;
  for (auto& f : fingers) (f.m->pmos ? wP : wN) = std::max(f.m->pmos ? wP : wN, f.w);
  // (folding bounds a finger by its row, so the NWell edge at yMid keeps NW.c / NW.d)
  T.nActTop = T0.nActBotMin + wN;
  T.pActBot = T0.pActTopMax - wP;
  int nStrapTop = INT_MIN, pStrapBot = INT_MAX;
  for (auto& f : fingers) {
    auto [bot, top] = strapOver(T, r, f.m->pmos, f.w);
    if (f.m->pmos) pStrapBot = std::min(pStrapBot, bot);
    else nStrapTop = std::max(nStrapTop, top);
  }
  T.bandHalf = roundUp(r.v1_w / 2 + r.v1_encl, r.grid);
  for (int y = r.m1_pitch; y < T.H; y += r.m1_pitch) {
    bool strapsClear = y - T.bandHalf - nStrapTop >= r.m1_s && pStrapBot - y - T.bandHalf >= r.m1_s;
    bool padClear = y - T.padBandHalf - T.nActTop >= r.gat_to_act && T.pActBot - y - T.padBandHalf >= r.gat_to_act &&
                    y - r.cnt_w / 2 - T.nActTop >= r.cnt_gat_to_act && T.pActBot - y - r.cnt_w / 2 >= r.cnt_gat_to_act;
    if (strapsClear && padClear) T.bandY.push_back(y);
  }
  if (T.bandY.size() < 2)
    throw Error(where + ": fewer than two Metal1 tracks between the rows for the band model (fingers too wide; use nf)");
  T.padLo = T.bandY.front() - T.padBandHalf;
  T.padHi = T.bandY.back() + T.padBandHalf;
  return T;
}

Template rowTemplate(const CellDesc& c, const Rules& r, int level) {
  Template T = makeTemplate(r);
  if (level != kBandLevel) return T;
  Folding f = foldDevices(c, r, T);
  return hugRows(T, r, f.fingers, c.path);
}
}  // namespace bd
