#include "tracks.hpp"
#include "metal2.hpp"
#include <cstdlib>
#include <iterator>
#include <set>

namespace bd {

// A strap's track choice: sg (reaches the gap track), sl (reaches the outer
// track), and with its row's Metal2 line sv (carries a Via1 to it)
static void chooseStrapTracks(const Ctx& x, Elem& e, int s, int half, int j, TrackElems& te) {
  const Template& T = x.T;
  std::string id = std::to_string(s) + "_" + std::to_string(half) + "_" + std::to_string(j);
  e.outer = half;
  e.onGap = x.smt.boolVar("sg" + id);
  e.onLow = x.smt.boolVar("sl" + id);
  if (half ? x.lineP : x.line) {
    // a Via1 to the row's line where the strap (over its contacts, or
    // stretched to a track below or above them) covers it with the Metal1 endcaps
    int yl = half ? T.m2YP : T.m2Y, vh = T.viaHalf;
    int belowY = half ? T.yMid - T.barHalf : T.lowY - T.lowHalf, aboveY = half ? T.highY + T.lowHalf : T.yMid + T.barHalf;
    std::string below = half ? e.onGap : x.outerOk[0] ? e.onLow : "false";
    std::string above = half ? (x.outerOk[1] ? e.onLow : "false") : e.onGap;
    std::string botOk = e.cBot <= yl - vh ? "true" : belowY <= yl - vh ? below : "false";
    std::string topOk = e.cTop >= yl + vh ? "true" : aboveY >= yl + vh ? above : "false";
    std::vector<std::string> any{e.onGap, e.onLow};
    if (botOk != "false" && topOk != "false") {
      e.onM2 = x.smt.boolVar("sv" + id);
      x.smt.assertThat(sx("=>", e.onM2, andAll({e.active, botOk, topOk})));
      te.strapVias[{s, half, j}] = e.onM2;
      any.push_back(e.onM2);
    }
    x.smt.assertThat(sx("=>", e.active, orAll(any)));
  } else
    x.smt.assertThat(sx("=>", e.active, sx("or", e.onGap, e.onLow)));
  if (!x.outerOk[half]) x.smt.assertThat(sx("not", e.onLow));
  te.strapTracks[{s, half, j}] = {e.onGap, e.onLow};
}

// the column straps of stack s: rail columns are obstacles on their outer
// track, the others are elements
static void strapElements(const Ctx& x, const StackVars& v, int s, TrackElems& te) {
  const Stack& k = x.stacks[s];
  const Template& T = x.T;
  for (int half = 0; half < 2; ++half) {
    const Finger* f = half ? k.P : k.N;
    if (!f) continue;
    const std::string& flip = half ? v.FP[s] : v.FN[s];
    for (int j = 0; j <= k.nf; ++j) {
      Elem e;
      e.strap = true;
      std::string colx = colX(x, v, s, j);
      for (auto& cn : colNet(x.nets, f, flip, j)) {
        if (!x.c.isRail(x.nets.name[cn.first])) e.cand.push_back(cn);
        else if (x.nets.name[cn.first] == (half ? "VDD" : "VSS"))
          te.lowObst[half].push_back({sx("-", colx, x.G(T.railStrapHalf)), sx("+", colx, x.G(T.railStrapHalf)), cn.second});
      }
      if (e.cand.empty()) continue;
      e.col = colx;
      {  // the strap's y-extent for each choice of tracks, for pin access
        auto [y0, y1] = fingerY(T, half, f->w);
        ContactColumn cc = contactColumn(y0, y1, x.r, T);
        e.cBot = cc.c0 - x.r.m1_endcap;
        e.cTop = cc.c0 + cc.span + x.r.m1_endcap;
      }
      e.lo = sx("-", e.col, x.G(T.strapHalf));
      e.hi = sx("+", e.col, x.G(T.strapHalf));
      std::vector<std::string> a;
      for (auto& cn : e.cand) a.push_back(cn.second);
      std::string bare = bareColumn(v, s, half, j);  // a bare diffusion has no strap
      e.active = bare == "false" ? orAll(a) : andAll({orAll(a), sx("not", bare)});
      chooseStrapTracks(x, e, s, half, j, te);
      te.el.push_back(e);
    }
  }
}

// the gate contact of stack s: an element on the gap or outer track, or for
// a tied gate an obstacle (its strap runs to the rail through the empty row)
static void gateContactElement(const Ctx& x, const StackVars& v, int s, TrackElems& te) {
  const Stack& k = x.stacks[s];
  const Rules& r = x.r;
  std::string off = sx("ite", v.PD[s], x.G(k.padOffLow), x.G(k.padOff));
  std::string cx = sx("ite", v.PL[s], sx("-", v.X[s], off), sx("+", sx("+", v.X[s], x.G(k.span)), off));
  std::string lo = sx("-", cx, x.G(r.cnt_w / 2)), hi = sx("+", cx, x.G(r.cnt_w / 2));
  if (k.tie) {
    te.obstacles.push_back({lo, hi, v.HP[s]});
    te.lowObst[k.tie > 0 ? 1 : 0].push_back({lo, hi, v.HP[s]});
    // the tie strap runs through the empty row: keep clear of that row's columns
    for (int t = 0; t < x.S(); ++t) {
      if (t == s || !(k.tie > 0 ? x.stacks[t].P : x.stacks[t].N)) continue;
      for (int j = 0; j <= x.stacks[t].nf; ++j) {
        std::string col = colX(x, v, t, j);
        int clr = r.cnt_w / 2 + x.T.strapHalf + r.m1_s;
        x.smt.assertThat(sx("=>", v.HP[s], sx("or", sx(">=", sx("-", col, cx), x.G(clr)), sx(">=", sx("-", cx, col), x.G(clr)))));
      }
    }
    return;
  }
  Elem e;
  e.cand.push_back({x.nets.of(k.gate), "true"});
  e.lo = lo; e.hi = hi; e.active = v.HP[s];
  // under the N row the bar is only Metal1 wide: the contact takes endcaps in x
  e.loL = sx("-", cx, x.G(r.cnt_w / 2 + r.m1_endcap));
  e.hiL = sx("+", cx, x.G(r.cnt_w / 2 + r.m1_endcap));
  e.onGap = sx("not", v.PD[s]);
  e.outer = outerOf(k);
  e.onLow = x.outerOk[e.outer] ? v.PD[s] : "false";
  te.el.push_back(e);
}

TrackElems declareTrackElements(const Ctx& x, const StackVars& v) {
  TrackElems te;
  for (int s = 0; s < x.S(); ++s) {
    strapElements(x, v, s, te);
    gateContactElement(x, v, s, te);
  }
  return te;
}

std::set<int> trackNets(const std::vector<Elem>& el) {
  std::set<int> t6;
  for (auto& e : el) for (auto& cn : e.cand) t6.insert(cn.first);
  return t6;
}

// The Metal1 track heights where a Via1 with its endcaps fits in strap e, for
// a choice of its tracks (gp: it reaches the gap, ot: its outer track)
static std::vector<int> strapTrackYs(const Ctx& x, const Elem& e, int gp, int ot) {
  const Template& T = x.T;
  int lo = e.cBot, hi = e.cTop;
  if (e.outer == 0) { if (ot) lo = T.lowY - T.lowHalf; if (gp) hi = T.yMid + T.barHalf; }
  else { if (gp) lo = T.yMid - T.barHalf; if (ot) hi = T.highY + T.lowHalf; }
  std::vector<int> ys;
  for (int y = 0; y <= T.H; y += x.r.m1_pitch)
    if (y - T.viaHalf >= lo && y + T.viaHalf <= hi) ys.push_back(y);
  return ys;
}

// A strap offers a Metal2 access point where a Via1 with its endcaps fits at
// two Metal1 track heights within it, for each choice of tracks (gp: reaches
// the gap, ot: reaches the outer track); near Metal2 only clear of it.
static std::string strapLandings(const Ctx& x, const Elem& e, const Jumpers& J, const Line& lnN, const Line& lnP) {
  const Template& T = x.T;
  const Line& ln = e.outer ? lnP : lnN;  // the Metal2 line of the strap's row
  bool line = e.outer ? x.lineP : x.line;
  int lineY = e.outer ? T.m2YP : T.m2Y;
  std::vector<std::string> spans;
  for (int gp = 0; gp < 2; ++gp)
    for (int ot = 0; ot < 2; ++ot) {
      // tracks clear of all Metal2 whatever its x, near the gap (clear
      // of the jumpers only where none runs), near the row's line
      int tracks = 0, nf = 0, ng = 0, nl = 0;
      for (int y : strapTrackYs(x, e, gp, ot)) {
        ++tracks;
        if (x.metal2 && std::abs(y - T.yMid) < T.m2Clear) ++ng;
        else if (line && std::abs(y - lineY) < T.m2Clear) ++nl;
        else ++nf;
      }
      std::string sel = andAll({gp ? e.onGap : sx("not", e.onGap), ot ? e.onLow : sx("not", e.onLow)});
      if (tracks >= 2 && (!x.metal2 || nf >= 2))
        spans.push_back(sel);
      else if (tracks >= 2) {
        std::vector<std::string> alt;
        if (nf + ng >= 2 && ng) alt.push_back(clearOfJumpers(x, J, e.col));
        if (nf + nl >= 2 && nl) alt.push_back(clearOfLine(x, ln, e.col));
        if (nf + ng < 2 && nf + nl < 2) alt.push_back(andAll({clearOfJumpers(x, J, e.col), clearOfLine(x, ln, e.col)}));
        spans.push_back(andAll({sel, orAll(alt)}));
      }
    }
  return orAll(spans);
}

// At least two of the landings whose conditions are `conds` can be used
// (landings with the same condition counted together, so the term stays short).
static std::string twoOf(const std::vector<std::string>& conds) {
  std::map<std::string, int> count;
  for (auto& c : conds) ++count[c];
  if (count["true"] >= 2) return "true";
  std::vector<std::string> ways;
  for (auto& [c, k] : count)
    if (k >= 2) ways.push_back(c);  // two landings of the same condition
  for (auto a = count.begin(); a != count.end(); ++a)
    for (auto b = std::next(a); b != count.end(); ++b)
      if (a->second && b->second)
        ways.push_back(a->first == "true" ? b->first : b->first == "true" ? a->first : andAll({a->first, b->first}));
  return orAll(ways);
}

// strapLandings, with the bias stubs: each landing keeps clear of every Metal2
// that can come near its height (the jumpers, the row's line, the stubs); for
// the pin-access refinement of a cell with bias lines
static std::string strapLandingsByStubs(const Ctx& x, const Elem& e, const Jumpers& J, const Line& lnN, const Line& lnP) {
  const Template& T = x.T;
  const Line& ln = e.outer ? lnP : lnN;
  bool line = e.outer ? x.lineP : x.line;
  int lineY = e.outer ? T.m2YP : T.m2Y;
  std::vector<std::string> spans;
  for (int gp = 0; gp < 2; ++gp)
    for (int ot = 0; ot < 2; ++ot) {
      std::vector<std::string> conds;
      for (int y : strapTrackYs(x, e, gp, ot)) {
        std::vector<std::string> c;
        if (x.metal2 && std::abs(y - T.yMid) < T.m2Clear) c.push_back(clearOfJumpers(x, J, e.col));
        if (line && std::abs(y - lineY) < T.m2Clear) c.push_back(clearOfLine(x, ln, e.col));
        for (size_t i = 0; i < x.c.biases.size(); ++i)
          if (landingNearStub(x, i, y)) c.push_back(clearOfStub(x, i, e.col));
        conds.push_back(andAll(c));
      }
      if (conds.size() < 2) continue;
      std::string sel = andAll({gp ? e.onGap : sx("not", e.onGap), ot ? e.onLow : sx("not", e.onLow)});
      spans.push_back(andAll({sel, twoOf(conds)}));
    }
  return orAll(spans);
}

// a signal pin offers two Metal2 access points: a strap on a Metal2 track,
// or a bar that covers two Metal2 tracks. In a cell with bias lines, also
// the refinement that a strap's landings keep clear of the bias stubs (a
// bar's landings on the gap track are another net's bar away from them).
static void pinAccess(const Ctx& x, const std::vector<Elem>& el, int n, const GapBars& gb, const Jumpers& J,
                      const Line& ln, const Line& lnP) {
  const Template& T = x.T;
  const int g = x.g();
  std::vector<std::string> ok, okByStubs;
  for (auto& e : el)
    if (e.strap)
      for (auto& [id, cond] : e.cand)
        if (id == n) {
          std::string onTrack = sx("=", sx("mod", e.col, num(T.site / g)), "0");
          ok.push_back(andAll({e.active, cond, onTrack, strapLandings(x, e, J, ln, lnP)}));
          if (!x.c.biases.empty()) okByStubs.push_back(andAll({e.active, cond, onTrack, strapLandingsByStubs(x, e, J, ln, lnP)}));
        }
  std::string k = x.smt.intVar("k" + std::to_string(n), 0, x.f.maxSites);
  std::string x0 = x.siteX(k), x1 = x.siteX(sx("+", k, "1"));
  const std::string &LO = gb.LO.at(n), &HI = gb.HI.at(n);
  std::string bar;
  if (!x.metal2)
    bar = andAll({sx("<=", LO, sx("-", x0, x.G(T.viaHalf))), sx(">=", HI, sx("+", x1, x.G(T.viaHalf)))});
  else  // on either piece, the landings clear of every jumper
    bar = andAll({sx("or", andAll({sx("<=", LO, sx("-", x0, x.G(T.viaHalf))), sx(">=", HI, sx("+", x1, x.G(T.viaHalf)))}),
                         andAll({J.PRES2.at(n), sx("<=", J.LO2.at(n), sx("-", x0, x.G(T.viaHalf))),
                                 sx(">=", J.HI2.at(n), sx("+", x1, x.G(T.viaHalf)))})),
                  clearOfJumpers(x, J, x0), clearOfJumpers(x, J, x1)});
  ok.push_back(bar);
  x.smt.assertThat(orAll(ok));
  if (x.c.biases.empty()) return;
  okByStubs.push_back(bar);
  x.smt.assertRefinement(orAll(okByStubs));
}

// net n's gap bar spans its elements on the gap track (with jumpers: those
// on the first piece), keeps the half space from the cell edges and, without
// a strap, the Metal1 minimum area
static void gapBar(const Ctx& x, const std::vector<Elem>& el, int n, const Jumpers& J, GapBars& gb,
                   std::vector<std::string>& wire) {
  const int g = x.g();
  std::string nm = std::to_string(n);
  std::string LO = gb.LO[n] = x.xVar("lo" + nm), HI = gb.HI[n] = x.xVar("hi" + nm);
  std::vector<std::string> pres, strap, strap2;
  for (auto& e : el)
    for (auto& [id, cond] : e.cand)
      if (id == n) {
        std::string on = andAll({e.active, cond, e.onGap});
        if (x.metal2) {  // the element sits on the first or the second piece
          std::string on2 = andAll({on, e.p1});
          on = andAll({on, sx("not", e.p1)});
          if (e.strap) strap2.push_back(on2);
          x.smt.assertThat(sx("=>", on2, andAll({sx("<=", J.LO2.at(n), e.lo), sx(">=", J.HI2.at(n), e.hi)})));
        }
        pres.push_back(on);
        if (e.strap) strap.push_back(on);
        x.smt.assertThat(sx("=>", on, andAll({sx("<=", LO, e.lo), sx(">=", HI, e.hi)})));
      }
  std::string PRES = gb.PRES[n] = orAll(pres);
  x.smt.assertThat(sx("=>", sx("not", PRES), andAll({sx("=", LO, "0"), sx("=", HI, "0")})));
  x.smt.assertThat(sx("=>", PRES, andAll({sx(">=", LO, x.G(roundUp(x.r.m1_s / 2, g))),
                                          sx("<=", sx("+", HI, x.G(roundUp(x.r.m1_s / 2, g))), x.f.Wg)})));
  x.smt.assertThat(sx("=>", andAll({PRES, sx("not", orAll(strap))}), sx(">=", sx("-", HI, LO), x.G(x.T.minBar))));
  wire.push_back(sx("-", HI, LO));
  if (x.metal2) secondPiece(x, J, n, LO, HI, PRES, strap2, wire);
}

GapBars declareGapBars(const Ctx& x, const std::vector<Elem>& el, const std::set<int>& nets, const Jumpers& J,
                       const Line& ln, const Line& lnP, std::vector<std::string>& wire) {
  GapBars gb;
  for (int n : nets) {
    gapBar(x, el, n, J, gb, wire);
    std::string dir = x.c.pinDir(x.nets.name[n]);
    if ((dir == "input" || dir == "output" || dir == "inout") && !x.c.isBias(x.nets.name[n]))
      pinAccess(x, el, n, gb, J, ln, lnP);
  }
  return gb;
}

// outer bars: nets whose straps meet beside their row (o = 0 under the N
// row, 1 over the P row); a net on two tracks joins them through a strap
// that reaches both, or through a gate it contacts
static void outerBar(const Ctx& x, const std::vector<Elem>& el, int o, int n, OuterBars& ob,
                     std::vector<std::string>& wire) {
  const int g = x.g();
  std::vector<std::string> on, both;
  for (auto& e : el)
    for (auto& [id, cond] : e.cand)
      if (id == n && e.outer == o && e.onLow != "false") {
        on.push_back(andAll({e.active, cond, e.onLow}));
        if (e.strap) both.push_back(andAll({e.active, cond, e.onLow, e.onGap}));
      }
  if (on.empty()) return;
  std::string nm = std::to_string(o) + "_" + std::to_string(n);
  std::string LLO = ob.LLO[o][n] = x.xVar("llo" + nm), LHI = ob.LHI[o][n] = x.xVar("lhi" + nm);
  std::string LPRES = ob.LPRES[o][n] = orAll(on);
  for (auto& e : el)
    for (auto& [id, cond] : e.cand)
      if (id == n && e.outer == o && e.onLow != "false")
        x.smt.assertThat(sx("=>", andAll({e.active, cond, e.onLow}), andAll({sx("<=", LLO, e.lowLo()), sx(">=", LHI, e.lowHi())})));
  x.smt.assertThat(sx("=>", sx("not", LPRES), andAll({sx("=", LLO, "0"), sx("=", LHI, "0")})));
  ob.BOTH[o][n] = orAll(both);
  x.smt.assertThat(sx("=>", LPRES, sx(">=", LLO, x.G(roundUp(x.r.m1_s / 2, g)))));
  x.smt.assertThat(sx("=>", LPRES, sx("<=", sx("+", LHI, x.G(roundUp(x.r.m1_s / 2, g))), x.f.Wg)));
  wire.push_back(sx("-", LHI, LLO));
  ob.ents[o].push_back({LLO, LHI, LPRES});
}

OuterBars declareOuterBars(const Ctx& x, const TrackElems& te, const std::set<int>& nets, std::vector<std::string>& wire) {
  OuterBars ob;
  for (int o = 0; o < 2; ++o) {
    if (!x.outerOk[o]) continue;
    for (int n : nets) outerBar(x, te.el, o, n, ob, wire);
    for (auto& o2 : te.lowObst[o]) ob.ents[o].push_back(o2);
  }
  return ob;
}

void metal1Spacing(const Ctx& x, const GapBars& gap, const Jumpers& J, const TrackElems& te, const OuterBars& ob,
                   const std::set<int>& nets) {
  std::vector<Interval> ents;
  for (int n : nets) ents.push_back({gap.LO.at(n), gap.HI.at(n), gap.PRES.at(n)});
  if (x.metal2)
    for (int n : nets) ents.push_back({J.LO2.at(n), J.HI2.at(n), J.PRES2.at(n)});
  for (auto& ob2 : te.obstacles) ents.push_back(ob2);
  const std::vector<Interval>* tracks[] = {&ents, &ob.ents[0], &ob.ents[1]};
  for (auto* track : tracks)
    for (size_t i = 0; i < track->size(); ++i)
      for (size_t j = i + 1; j < track->size(); ++j) assertApart(x, (*track)[i], (*track)[j], x.r.m1_s);
}
}  // namespace bd
