#include "bandties.hpp"

namespace bd {

std::pair<int, int> tieStrapY(const Template& T, const Rules& r, int tie, int t) {
  int yc = T.bandY[t], e = r.cnt_w / 2 + r.m1_endcap;  // M1.c1: the endcap over the contact
  return tie > 0 ? std::make_pair(yc - e, T.H) : std::make_pair(0, yc + e);
}

// y-ranges closer than the Metal1 space
static bool nearY(std::pair<int, int> a, std::pair<int, int> b, int space) {
  return b.first - a.second < space && a.first - b.second < space;
}

// x-intervals centred on a and b (half widths ha, hb): apart by the Metal1
// space, or (same net) overlapping or touching
static std::string clearX(const Ctx& x, const std::string& a, int ha, const std::string& b, int hb, bool same) {
  std::string d = x.G(ha + hb + x.r.m1_s);
  std::string apart = sx("or", sx(">=", sx("-", a, b), d), sx(">=", sx("-", b, a), d));
  if (!same) return apart;
  std::string e = x.G(ha + hb);
  return sx("or", apart, andAll({sx("<=", sx("-", a, b), e), sx("<=", sx("-", b, a), e)}));
}

// the condition that contact c sits on band track t
static std::string onTrack(const BandContact& c, int t) { return andAll({c.on, sx("=", c.gt, num(t))}); }

// tie strap of c on track t and the bars it comes near
static void clearOfBars(const Ctx& x, const BandRouting& B, const BandContact& c, int t) {
  const int th = x.r.cnt_w / 2;
  auto ty = tieStrapY(x.T, x.r, c.tie, t);
  Interval st{sx("-", c.cx, x.G(th)), sx("+", c.cx, x.G(th)), onTrack(c, t)};
  for (int u = 0; u < B.nb; ++u) {
    if (!nearY(ty, {x.T.bandY[u] - x.T.bandHalf, x.T.bandY[u] + x.T.bandHalf}, x.r.m1_s)) continue;
    for (int m : B.nets) assertApart(x, {B.LO.at({m, u}), B.HI.at({m, u}), B.PRES.at({m, u})}, st, x.r.m1_s);
  }
}

// tie strap of c on track t and the rail columns it comes near
static void clearOfRailColumns(const Ctx& x, const StackVars& v, const BandContact& c, int t) {
  const int th = x.r.cnt_w / 2, rh = x.T.railStrapHalf;
  auto ty = tieStrapY(x.T, x.r, c.tie, t);
  for (int s = 0; s < x.S(); ++s)
    for (int half = 0; half < 2; ++half) {
      const Finger* f = half ? x.stacks[s].P : x.stacks[s].N;
      if (!f) continue;
      auto [y0, y1] = fingerY(x.T, half, f->w);
      ContactColumn cc = contactColumn(y0, y1, x.r, x.T);
      std::pair<int, int> colY = half ? std::make_pair(cc.c0 - x.r.m1_endcap, x.T.H)
                                      : std::make_pair(0, cc.c0 + cc.span + x.r.m1_endcap);
      if (!nearY(ty, colY, x.r.m1_s)) continue;
      for (int j = 0; j <= f->nf; ++j)
        for (auto& [n, cond] : colNet(x.nets, f, half ? v.FP[s] : v.FN[s], j))
          if (x.c.isRail(x.nets.name[n]))
            x.smt.assertThat(sx("=>", andAll({onTrack(c, t), cond}), clearX(x, c.cx, th, colX(x, v, s, j), rh, n == c.net)));
    }
}

// tie straps of contacts a and b on the tracks where they come near
static void clearOfTie(const Ctx& x, const BandContact& a, const BandContact& b, int nb) {
  const int th = x.r.cnt_w / 2;
  for (int t = 0; t < nb; ++t)
    for (int u = 0; u < nb; ++u)
      if (nearY(tieStrapY(x.T, x.r, a.tie, t), tieStrapY(x.T, x.r, b.tie, u), x.r.m1_s))
        x.smt.assertThat(sx("=>", andAll({onTrack(a, t), onTrack(b, u)}), clearX(x, a.cx, th, b.cx, th, a.net == b.net)));
}

void bandTieSpace(const Ctx& x, const StackVars& v, const BandRouting& B) {
  const int th = x.r.cnt_w / 2, sh = x.T.strapHalf;
  for (size_t i = 0; i < B.contacts.size(); ++i) {
    const BandContact& c = B.contacts[i];
    if (!c.tie) continue;
    for (int t = 0; t < B.nb; ++t) {
      clearOfBars(x, B, c, t);
      clearOfRailColumns(x, v, c, t);
    }
    for (auto& b : B.straps)  // a non-rail strap: kept clear at any height
      x.smt.assertThat(sx("=>", andAll({c.on, b.active}), clearX(x, c.cx, th, b.col, sh, false)));
    for (size_t k = i + 1; k < B.contacts.size(); ++k)
      if (B.contacts[k].tie) clearOfTie(x, c, B.contacts[k], B.nb);
  }
}
}  // namespace bd
