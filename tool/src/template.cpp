#include "template.hpp"
#include "error.hpp"
#include <algorithm>
#include <cmath>

namespace bd {

int roundUp(int v, int g) { return (v + g - 1) / g * g; }

Template makeTemplate(const Rules& r) {
  Template t;
  t.site = r.m2_pitch;                  // our SITE: one Metal2 pitch
  t.H = 12 * r.m1_pitch;                // 12 Metal1 tracks
  t.yMid = t.H / 2;                     // NWell edge, also the gap track
  if (t.yMid % r.m1_pitch) throw Error(r.lefPath + ": cell mid-height is not on a Metal1 track");
  // rails: as wide as possible while staying below the wide-metal width and
  // keeping normal spacing to a minimum wire on the first track
  t.railHalf = std::min((r.m1_wide_w - r.grid) / 2 / r.grid * r.grid, r.m1_pitch - r.m1_w / 2 - r.m1_s);
  t.tapActHalf = r.cnt_w / 2 + r.cnt_act_encl;
  t.tapPsdHalf = t.tapActHalf + r.psd_encl_ptie;
  t.nActTop = t.yMid - r.nw_to_nact;
  t.nActBotMin = t.tapPsdHalf + r.psd_to_ngate;
  t.pActBot = t.yMid + r.nw_encl_pact;
  t.psdTop = t.H - t.tapActHalf - r.psd_to_nact_nw;
  t.pActTopMax = t.psdTop - r.psd_encl_pgate;
  t.nwTop = t.H + t.tapActHalf + r.nw_encl_ntie;
  t.nwExt = r.nw_encl_ntie;
  // bars carry a Via1 with endcap enclosure, and a Cont with M1 endcaps
  t.barHalf = std::max(r.v1_w / 2 + r.v1_encl, r.cnt_w / 2 + r.m1_endcap);
  t.barHalf = roundUp(t.barHalf, r.grid);
  t.strapHalf = r.v1_w / 2 + r.v1_encl;   // a strap takes a Via1 across its width
  t.railStrapHalf = r.cnt_w / 2;          // M1.c: zero side enclosure of Cont
  t.actExt = r.cnt_w / 2 + r.cnt_act_encl;
  t.edge = t.actExt + roundUp(r.act_s / 2, r.grid);
  t.breakGap = 2 * t.actExt + r.act_s;
  t.padBandHalf = r.cnt_w / 2 + r.cnt_gat_encl;
  t.minBar = roundUp((int)std::ceil((double)r.m1_area / (2 * t.barHalf)), r.grid);
  t.viaHalf = r.v1_w / 2 + r.v1_endcap;
  t.contactPitch = r.cnt_w + r.cnt_s;
  t.padOff = 0;  // per gate length, see Stack::padOff
  // bias line: the first Metal3 track above the gap whose Metal2 stub from the
  // gap bar meets the Metal2 minimum area
  int stubW = std::max(r.m2_w, r.v1_w + 2 * r.v2_encl);
  int viaExt = std::max(r.v1_w, r.v2_w) / 2 + r.v2_endcap;
  t.biasY = (t.yMid / r.m3_pitch + 1) * r.m3_pitch;
  while ((long)(t.biasY - t.yMid + 2 * viaExt) * stubW < r.m2_area) t.biasY += r.m3_pitch;
  // the low track: the first Metal1 track whose minimum-width bar clears the rail
  t.lowHalf = r.m1_w / 2;
  t.lowY = r.m1_pitch;
  while (t.lowY - t.lowHalf - t.railHalf < r.m1_s) t.lowY += r.m1_pitch;
  // straps not on the low track end an endcap below their first contact
  t.lowMaxNW = t.nActTop - (t.lowY + t.lowHalf + r.m1_s + r.m1_endcap + r.cnt_act_encl);
  // and its mirror over the P row, under the VDD rail
  t.highY = t.H - t.lowY;
  t.highMaxPW = (t.highY - t.lowHalf - r.m1_s - r.m1_endcap - r.cnt_act_encl) - t.pActBot;
  // Metal2 jumpers on the gap track, as wide as the bias stub
  t.m2Half = stubW / 2;
  t.m2ViaExt = r.v1_w / 2 + r.v2_endcap;
  t.m2MinLen = roundUp((int)std::ceil((double)r.m2_area / (2 * t.m2Half)), r.grid);
  t.m2Clear = t.m2ViaExt + r.m2_s + t.m2Half;
  // the N-row line: the highest Metal1 track whose Metal2 keeps the Metal2
  // space from the jumpers and bias stubs at the gap
  t.m2Y = (t.yMid - std::max(viaExt, t.m2Half) - r.m2_s - t.m2Half) / r.m1_pitch * r.m1_pitch;
  if (t.m2Y - t.viaHalf < t.nActBotMin) throw Error(r.jsonPath + ": no Metal1 track in the N row for the Metal2 line");
  t.m2YP = t.H - t.m2Y;
  t.padLo = t.yMid - t.padBandHalf;
  t.padHi = t.yMid + t.padBandHalf;
  // the bar in the gap must clear the row straps by the Metal1 space
  int nStrapTop = t.nActTop - r.cnt_act_encl + r.m1_endcap;
  if (t.yMid - t.barHalf - nStrapTop < r.m1_s)
    throw Error(r.jsonPath + ": the gap between the N and P rows is too small for a Metal1 bar");
  if (t.yMid - t.padBandHalf - t.nActTop < r.gat_to_act || t.yMid - r.cnt_w / 2 - t.nActTop < r.cnt_gat_to_act)
    throw Error(r.jsonPath + ": the gap between the N and P rows is too small for a gate contact");
  return t;
}

std::pair<int, int> fingerY(const Template& T, bool pmos, int w) {
  if (T.hug) return pmos ? std::make_pair(T.pActTopMax - w, T.pActTopMax) : std::make_pair(T.nActBotMin, T.nActBotMin + w);
  return pmos ? std::make_pair(T.pActBot, T.pActBot + w) : std::make_pair(T.nActTop - w, T.nActTop);
}

ContactColumn contactColumn(int y0, int y1, const Rules& r, const Template& T) {
  ContactColumn cc;
  cc.n = (y1 - y0 - 2 * r.cnt_act_encl - r.cnt_w) / T.contactPitch + 1;
  cc.span = (cc.n - 1) * T.contactPitch + r.cnt_w;
  cc.c0 = y0 + (y1 - y0 - cc.span) / 2 / r.grid * r.grid;
  return cc;
}
}  // namespace bd
