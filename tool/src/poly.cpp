#include "poly.hpp"
#include <algorithm>

namespace bd {

std::pair<int, int> polyYRange(PolyY y, const Template& T, const Rules& r) {
  switch (y) {
    // a line includes the bridge that joins the fingers of its device
    // (in the band model a line runs on to its contact, anywhere in the band)
    case kLineN: return {0, std::max({T.nActTop + r.gat_endcap, T.nActTop + r.gat_to_act + r.gat_w, T.hug ? T.padHi : 0})};
    case kLineP: return {std::min({T.pActBot - r.gat_endcap, T.pActBot - r.gat_to_act - r.gat_w, T.hug ? T.padLo : T.H}), T.H};
    case kLineNP: return {0, T.H};
    case kBridgeN: return {T.nActTop + r.gat_to_act, T.nActTop + r.gat_to_act + r.gat_w};
    case kBridgeP: return {T.pActBot - r.gat_to_act - r.gat_w, T.pActBot - r.gat_to_act};
    case kPadLow: return {T.lowY - T.padBandHalf, T.lowY + T.padBandHalf};
    case kBridgeLow: return {T.lowY - r.gat_w / 2, T.lowY + r.gat_w / 2};
    case kPadHigh: return {T.highY - T.padBandHalf, T.highY + T.padBandHalf};
    case kBridgeHigh: return {T.highY - r.gat_w / 2, T.highY + r.gat_w / 2};
    case kPad: return {T.padLo, T.padHi};
    default: return {T.yMid - T.padBandHalf, T.yMid + T.padBandHalf};
  }
}

bool polyYClash(PolyY a, PolyY b, const Template& T, const Rules& r) {
  auto [a0, a1] = polyYRange(a, T, r);
  auto [b0, b1] = polyYRange(b, T, r);
  return b0 - a1 < r.gat_s && a0 - b1 < r.gat_s;
}

PolyY gapBridgeY(const Stack& a, const Stack& b) {
  return !a.P && !b.P ? kBridgeN : !a.N && !b.N ? kBridgeP : kBridgeNP;
}

static PolyY padType(const Stack& k, bool outer) { return !outer ? kPad : outerOf(k) ? kPadHigh : kPadLow; }
static PolyY lineType(const Stack& k) { return k.N && k.P ? kLineNP : k.N ? kLineN : kLineP; }

Poly declarePoly(const Ctx& x, const StackVars& v) {
  const int S = x.S();
  Poly p;
  p.lLo.resize(S); p.lHi.resize(S); p.pLo.resize(S); p.pHi.resize(S);
  for (int s = 0; s < S; ++s) {
    const Stack& k = x.stacks[s];
    // pad poly: from the far gate edge to the contact plus its poly enclosure
    std::string reach = sx("ite", v.PD[s], x.G(k.reach(true)), x.G(k.reach(false)));
    p.lLo[s] = sx("-", v.X[s], x.G(k.L / 2));
    p.lHi[s] = sx("+", v.X[s], x.G(k.span + k.L / 2));
    p.pLo[s] = sx("ite", v.PL[s], sx("-", v.X[s], reach), p.lLo[s]);
    p.pHi[s] = sx("ite", v.PL[s], p.lHi[s], sx("+", sx("+", v.X[s], x.G(k.span)), reach));
    if (!v.CX.empty()) {  // band model: the pad reaches from the lines to the contact's poly enclosure
      std::string cLo = sx("-", v.CX[s], x.G(k.cntHalf + k.cntEncl)), cHi = sx("+", v.CX[s], x.G(k.cntHalf + k.cntEncl));
      p.pLo[s] = sx("ite", sx("<", cLo, p.lLo[s]), cLo, p.lLo[s]);
      p.pHi[s] = sx("ite", sx(">", cHi, p.lHi[s]), cHi, p.lHi[s]);
    }
    int half = roundUp(x.r.gat_s / 2, x.g());
    x.smt.assertThat(sx(">=", p.lLo[s], x.G(half)));
    x.smt.assertThat(sx("<=", sx("+", p.lHi[s], x.G(half)), x.f.Wg));
    x.smt.assertThat(sx("=>", v.HP[s], andAll({sx(">=", p.pLo[s], x.G(half)), sx("<=", sx("+", p.pHi[s], x.G(half)), x.f.Wg)})));
  }
  return p;
}

// aLo..aHi and bLo..bHi keep the poly space
static std::string sep(const Ctx& x, const std::string& aLo, const std::string& aHi, const std::string& bLo,
                       const std::string& bHi) {
  return sx("or", sx(">=", sx("-", bLo, aHi), x.G(x.r.gat_s)), sx(">=", sx("-", aLo, bHi), x.G(x.r.gat_s)));
}

// poly of stack u kept clear of an interval of type y (lo..hi), when `when`
static void clearOf(const Ctx& x, const StackVars& v, const Poly& p, int u, PolyY y, const std::string& lo,
                    const std::string& hi, const std::string& when) {
  const Stack& k = x.stacks[u];
  if (polyYClash(lineType(k), y, x.T, x.r)) x.smt.assertThat(sx("=>", when, sep(x, lo, hi, p.lLo[u], p.lHi[u])));
  if (polyYClash(kPad, y, x.T, x.r)) x.smt.assertThat(sx("=>", andAll({when, v.HG[u]}), sep(x, lo, hi, p.pLo[u], p.pHi[u])));
  if (polyYClash(padType(k, true), y, x.T, x.r))
    x.smt.assertThat(sx("=>", andAll({when, v.HL[u]}), sep(x, lo, hi, p.pLo[u], p.pHi[u])));
}

// same gate: a bridge l -> rr in the gap, and on the outer track where both
// stacks use the same free one; every other gate keeps clear of it
static std::vector<std::string> declareBridges(const Ctx& x, const StackVars& v, Poly& p, int s, int t) {
  const Stack &a = x.stacks[s], &b = x.stacks[t];
  std::vector<std::string> bridged;
  for (int dir = 0; dir < 2; ++dir) {
    int l = dir ? t : s, rr = dir ? s : t;
    std::string br = x.smt.boolVar("br" + std::to_string(l) + "_" + std::to_string(rr));
    p.BR[{l, rr}] = br;
    bridged.push_back(br);
    x.smt.assertThat(sx("=>", br, sx("<", v.X[l], v.X[rr])));
    PolyY by = gapBridgeY(a, b);
    for (int u = 0; u < x.S(); ++u)
      if (x.stacks[u].gate != a.gate) clearOf(x, v, p, u, by, p.lLo[l], p.lHi[rr], br);
    int o = outerOf(a);
    if (x.outerOk[o] && o == outerOf(b)) {  // or beside the row, on its outer track
      std::string bl = x.smt.boolVar("bl" + std::to_string(l) + "_" + std::to_string(rr));
      p.BRL[{l, rr}] = bl;
      bridged.push_back(bl);
      x.smt.assertThat(sx("=>", bl, sx("<", v.X[l], v.X[rr])));
      for (int u = 0; u < x.S(); ++u)
        if (x.stacks[u].gate != a.gate) clearOf(x, v, p, u, o ? kBridgeHigh : kBridgeLow, p.lLo[l], p.lHi[rr], bl);
    }
  }
  return bridged;
}

// the bridge variables of stack s (declareBridges names them br{l}_{r} for
// both directions of every pair of stacks of one gate)
static std::vector<std::string> bridgesOf(const Ctx& x, int s) {
  std::vector<std::string> br;
  for (int u = 0; u < x.S(); ++u)
    if (u != s && x.stacks[u].gate == x.stacks[s].gate)
      for (auto [l, r] : {std::make_pair(s, u), std::make_pair(u, s)})
        br.push_back("br" + std::to_string(l) + "_" + std::to_string(r));
  return br;
}

// Band model: an N-only stack and a P-only stack of two gates may stand one above the
// other (a split gate, as a transmission gate's): their lines end at their
// pads, so they need no space in x when both have their contact, the P pad
// enough band tracks above the N pad to keep the poly space, and neither is
// bridged (a bridge would run its lines on to the bridge). "false" otherwise.
static std::string splitGate(const Ctx& x, const StackVars& v, int s, int t) {
  const Stack &a = x.stacks[s], &b = x.stacks[t];
  bool aN = a.N && !a.P, aP = a.P && !a.N, bN = b.N && !b.P, bP = b.P && !b.N;
  if (!x.T.hug || a.gate == b.gate || !((aN && bP) || (aP && bN))) return "false";
  int n = aN ? s : t, pp = aN ? t : s;
  int k = 1;  // band tracks between the pads' centres: two pad halves and the poly space
  while (k * x.r.m1_pitch < 2 * x.T.padBandHalf + x.r.gat_s) ++k;
  std::vector<std::string> c{v.HP[n], v.HP[pp], sx(">=", gateTrack(pp), sx("+", gateTrack(n), num(k)))};
  for (int u : {n, pp})
    for (auto& br : bridgesOf(x, u)) c.push_back(sx("not", br));
  return andAll(c);
}

// gate poly: different gates keep the poly space; the same gate may
// instead be joined by a poly bridge
void polyPair(const Ctx& x, const StackVars& v, Poly& p, int s, int t) {
  const Stack &a = x.stacks[s], &b = x.stacks[t];
  std::vector<std::string> bridged;
  if (a.gate == b.gate) bridged = declareBridges(x, v, p, s, t);
  auto clash = [&](PolyY ya, PolyY yb) { return polyYClash(ya, yb, x.T, x.r); };
  std::string apart = sx("not", orAll(bridged));
  std::string split = splitGate(x, v, s, t);
  if (split != "false") apart = andAll({apart, sx("not", split)});
  if (clash(lineType(a), lineType(b))) x.smt.assertThat(sx("=>", apart, sep(x, p.lLo[s], p.lHi[s], p.lLo[t], p.lHi[t])));
  for (bool os : {false, true}) {
    const std::string &hs = os ? v.HL[s] : v.HG[s], &ht = os ? v.HL[t] : v.HG[t];
    if (clash(padType(a, os), lineType(b)))
      x.smt.assertThat(sx("=>", andAll({apart, hs}), sep(x, p.pLo[s], p.pHi[s], p.lLo[t], p.lHi[t])));
    if (clash(padType(b, os), lineType(a)))
      x.smt.assertThat(sx("=>", andAll({apart, ht}), sep(x, p.pLo[t], p.pHi[t], p.lLo[s], p.lHi[s])));
    for (bool ot : {false, true})
      if (clash(padType(a, os), padType(b, ot)))
        x.smt.assertThat(sx("=>", andAll({apart, hs, ot ? v.HL[t] : v.HG[t]}), sep(x, p.pLo[s], p.pHi[s], p.pLo[t], p.pHi[t])));
  }
}

void fixTieSides(const Ctx& x, const StackVars& v) {
  for (int s = 0; s < x.S(); ++s)
    if (x.stacks[s].tie) x.smt.assertThat(sx("=>", v.HP[s], sx("not", v.PL[s])));  // tie strap: fixed side
}
}  // namespace bd
