#include "bandtracks.hpp"
#include "error.hpp"
#include <cmath>

namespace bd {

int linkHalf(const Rules& r) { return r.v1_w / 2 + r.v1_endcap; }
static int contactHalf(const Rules& r) { return r.cnt_w / 2 + r.m1_endcap; }  // M1.c1 endcaps along the bar

std::string endsOn(const BandStrap& b, int t) { return sx("=", b.bt, num(t)); }
std::string crosses(const BandStrap& b, int t, int nb) {
  if (b.half ? t == 0 : t == nb - 1) return "false";  // nothing beyond the band's outer tracks
  return sx(b.half ? "<" : ">", b.bt, num(t));
}

// the strap of column j of row `half` of stack s, if it is not a rail column
static void bandStrap(const Ctx& x, const StackVars& v, int s, int half, int j, BandRouting& B) {
  const Stack& k = x.stacks[s];
  const Finger* f = half ? k.P : k.N;
  BandStrap b{s, half, j, {}, "", colX(x, v, s, j), "", 0, 0};
  std::vector<std::string> a;
  for (auto& cn : colNet(x.nets, f, half ? v.FP[s] : v.FN[s], j))
    if (!x.c.isRail(x.nets.name[cn.first])) { b.cand.push_back(cn); a.push_back(cn.second); }
  if (b.cand.empty()) return;
  std::string bare = bareColumn(v, s, half, j);  // a bare diffusion has no strap
  b.active = bare == "false" ? orAll(a) : andAll({orAll(a), sx("not", bare)});
  std::string id = std::to_string(s) + "_" + std::to_string(half) + "_" + std::to_string(j);
  b.bt = x.smt.intVar("bt" + id, 0, B.nb - 1);
  auto [y0, y1] = fingerY(x.T, half, f->w);
  ContactColumn cc = contactColumn(y0, y1, x.r, x.T);
  b.cBot = cc.c0 - x.r.m1_endcap;
  b.cTop = cc.c0 + cc.span + x.r.m1_endcap;
  B.straps.push_back(b);
}

BandRouting declareBandElements(const Ctx& x, const StackVars& v) {
  BandRouting B;
  B.nb = (int)x.T.bandY.size();
  for (int s = 0; s < x.S(); ++s) {
    const Stack& k = x.stacks[s];
    for (int half = 0; half < 2; ++half)
      if (half ? k.P : k.N)
        for (int j = 0; j <= k.nf; ++j) bandStrap(x, v, s, half, j, B);
    B.contacts.push_back({s, x.nets.of(k.gate), v.HP[s], v.CX[s], x.smt.intVar(gateTrack(s), 0, B.nb - 1), k.tie});
  }
  for (auto& b : B.straps)
    for (auto& cn : b.cand) B.nets.insert(cn.first);
  for (auto& c : B.contacts)
    if (!c.tie) B.nets.insert(c.net);
  return B;
}

// net n's bar on track t: spans the straps ending and the contacts on it
static void bandBar(const Ctx& x, BandRouting& B, int n, int t, std::vector<std::string>& wire) {
  const int sh = x.T.strapHalf, ch = contactHalf(x.r), e1 = roundUp(x.r.m1_s / 2, x.g());
  std::string id = std::to_string(n) + "_" + std::to_string(t);
  std::string lo = B.LO[{n, t}] = x.xVar("blo" + id), hi = B.HI[{n, t}] = x.xVar("bhi" + id);
  std::string pres = B.PRES[{n, t}] = x.smt.boolVar("bp" + id);
  auto covers = [&](const std::string& c, int half) {
    return andAll({pres, sx("<=", lo, sx("-", c, x.G(half))), sx(">=", hi, sx("+", c, x.G(half)))});
  };
  for (auto& b : B.straps)
    for (auto& [id2, cond] : b.cand)
      if (id2 == n) x.smt.assertThat(sx("=>", andAll({b.active, cond, endsOn(b, t)}), covers(b.col, sh)));
  for (auto& c : B.contacts)
    if (c.net == n) x.smt.assertThat(sx("=>", andAll({c.on, sx("=", c.gt, num(t))}), covers(c.cx, ch)));
  x.smt.assertThat(sx("=>", sx("not", pres), andAll({sx("=", lo, "0"), sx("=", hi, "0")})));
  x.smt.assertThat(sx("=>", pres, andAll({sx(">=", lo, x.G(e1)), sx("<=", sx("+", hi, x.G(e1)), x.f.Wg)})));
  wire.push_back(sx("-", hi, lo));
}

// link t..t+1 of net n: a vertical piece inside both bars
static void bandLink(const Ctx& x, BandRouting& B, int n, int t) {
  std::string id = std::to_string(n) + "_" + std::to_string(t);
  std::string lk = B.LINK[{n, t}] = x.smt.boolVar("lk" + id), lx = B.LX[{n, t}] = x.xVar("lx" + id);
  const int lh = linkHalf(x.r);
  std::vector<std::string> in;
  for (int u : {t, t + 1})
    in.push_back(andAll({B.PRES.at({n, u}), sx("<=", B.LO.at({n, u}), sx("-", lx, x.G(lh))),
                         sx(">=", B.HI.at({n, u}), sx("+", lx, x.G(lh)))}));
  x.smt.assertThat(sx("=>", lk, andAll(in)));
  x.smt.assertThat(sx("=>", sx("not", lk), sx("=", lx, "0")));
}

// a bar that neither a strap nor a link joins has the Metal1 minimum area alone
static void bandMinArea(const Ctx& x, const BandRouting& B, int n, int t) {
  const Template& T = x.T;
  int minLen = roundUp((int)std::ceil((double)x.r.m1_area / (2 * T.bandHalf)), x.g());
  std::vector<std::string> joined;
  for (auto& b : B.straps)
    for (auto& [id, cond] : b.cand)
      if (id == n) joined.push_back(andAll({b.active, cond, endsOn(b, t)}));
  if (t > 0) joined.push_back(B.LINK.at({n, t - 1}));
  if (t + 1 < B.nb) joined.push_back(B.LINK.at({n, t}));
  const std::string &lo = B.LO.at({n, t}), &hi = B.HI.at({n, t});
  x.smt.assertThat(sx("=>", andAll({B.PRES.at({n, t}), sx("not", orAll(joined))}), sx(">=", sx("-", hi, lo), x.G(minLen))));
}

void declareBandBars(const Ctx& x, BandRouting& B, std::vector<std::string>& wire) {
  for (int n : B.nets)
    for (int t = 0; t < B.nb; ++t) bandBar(x, B, n, t, wire);
  for (int n : B.nets)
    for (int t = 0; t + 1 < B.nb; ++t) bandLink(x, B, n, t);
  for (int n : B.nets)
    for (int t = 0; t < B.nb; ++t) bandMinArea(x, B, n, t);
}

// strap b of net n (condition cond) crosses track t: inside n's bar there or
// clear of it, and clear of every other net's bar
static void crossingSpace(const Ctx& x, const BandRouting& B, const BandStrap& b, int n, const std::string& cond, int t) {
  const int sh = x.T.strapHalf, s = x.r.m1_s;
  std::string c = crosses(b, t, B.nb);
  if (c == "false") return;
  std::string cross = andAll({b.active, cond, c});
  Interval st{sx("-", b.col, x.G(sh)), sx("+", b.col, x.G(sh)), cross};
  for (int m : B.nets) {
    Interval bar{B.LO.at({m, t}), B.HI.at({m, t}), B.PRES.at({m, t})};
    if (m != n) { assertApart(x, bar, st, s); continue; }
    std::string inside = andAll({sx("<=", bar.lo, st.lo), sx(">=", bar.hi, st.hi)});
    std::string apart = sx("or", sx(">=", sx("-", st.lo, bar.hi), x.G(s)), sx(">=", sx("-", bar.lo, st.hi), x.G(s)));
    x.smt.assertThat(sx("=>", andAll({cross, bar.on}), sx("or", inside, apart)));
  }
}

void bandSpacing(const Ctx& x, const BandRouting& B) {
  for (int t = 0; t < B.nb; ++t) {
    std::vector<int> nets(B.nets.begin(), B.nets.end());
    for (size_t i = 0; i < nets.size(); ++i)
      for (size_t j = i + 1; j < nets.size(); ++j)
        assertApart(x, {B.LO.at({nets[i], t}), B.HI.at({nets[i], t}), B.PRES.at({nets[i], t})},
                    {B.LO.at({nets[j], t}), B.HI.at({nets[j], t}), B.PRES.at({nets[j], t})}, x.r.m1_s);
    for (auto& b : B.straps)
      for (auto& [n, cond] : b.cand) crossingSpace(x, B, b, n, cond, t);
  }
}

// the band tracks a strap may end on and still hold two Via1 landings (with
// their endcaps along it) on Metal1 track heights
static std::string strapLandings(const Ctx& x, const BandStrap& b) {
  const Template& T = x.T;
  std::vector<std::string> ok;
  for (int t = 0; t < (int)T.bandY.size(); ++t) {
    int lo = b.half ? T.bandY[t] - T.bandHalf : b.cBot, hi = b.half ? b.cTop : T.bandY[t] + T.bandHalf;
    int n = 0;
    for (int y = 0; y <= T.H; y += x.r.m1_pitch) n += y - T.viaHalf >= lo && y + T.viaHalf <= hi;
    if (n >= 2) ok.push_back(endsOn(b, t));
  }
  return orAll(ok);
}

void bandPinAccess(const Ctx& x, const BandRouting& B) {
  const int lh = linkHalf(x.r);
  for (int n : B.nets) {
    const std::string& name = x.nets.name[n];
    std::string dir = x.c.pinDir(name);
    if (!(dir == "input" || dir == "output" || dir == "inout") || x.c.isBias(name)) continue;
    std::string k = x.smt.intVar("kb" + std::to_string(n), 0, x.f.maxSites);
    std::string x0 = x.siteX(k), x1 = x.siteX(sx("+", k, "1"));
    std::vector<std::string> ok;
    for (int t = 0; t < B.nb; ++t)  // a bar over two Metal2 tracks
      ok.push_back(andAll({B.PRES.at({n, t}), sx("<=", B.LO.at({n, t}), sx("-", x0, x.G(lh))),
                           sx(">=", B.HI.at({n, t}), sx("+", x1, x.G(lh)))}));
    for (int t = 0; t + 1 < B.nb; ++t)  // a pin stub: a link on a Metal2 track
      ok.push_back(andAll({B.LINK.at({n, t}), sx("=", B.LX.at({n, t}), x0)}));
    for (auto& b : B.straps)  // a strap on a Metal2 track
      for (auto& [id, cond] : b.cand)
        if (id == n)
          ok.push_back(andAll({b.active, cond, sx("=", sx("mod", b.col, num(x.T.site / x.g())), "0"), strapLandings(x, b)}));
    x.smt.assertThat(orAll(ok));
  }
}
}  // namespace bd
