#include "placer.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "smt.hpp"
#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace bd {

static int roundUp(int v, int g) { return (v + g - 1) / g * g; }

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
  // the bar in the gap must clear the row straps by the Metal1 space
  int nStrapTop = t.nActTop - r.cnt_act_encl + r.m1_endcap;
  if (t.yMid - t.barHalf - nStrapTop < r.m1_s)
    throw Error(r.jsonPath + ": the gap between the N and P rows is too small for a Metal1 bar");
  if (t.yMid - t.padBandHalf - t.nActTop < r.gat_to_act || t.yMid - r.cnt_w / 2 - t.nActTop < r.cnt_gat_to_act)
    throw Error(r.jsonPath + ": the gap between the N and P rows is too small for a gate contact");
  return t;
}

namespace {

struct Finger { const Mos* m; int w; };
struct Stack {
  const Finger* N = nullptr;
  const Finger* P = nullptr;
  std::string gate;
  int L = 0, dGC = 0, padOff = 0;
  int tie = 0;  // +1: gate tied up to VDD, -1: down to VSS, 0: normal pad
};

// one thing on the gap track: a strap through it, or a gate contact
struct Elem {
  std::vector<std::pair<int, std::string>> cand;  // net id, condition
  std::string lo, hi, active, col;
  bool strap = false;
};

std::string gv(long nm, int grid) {
  if (nm % grid) throw Error("internal: " + std::to_string(nm) + " nm off grid");
  return num(nm / grid);
}
}  // namespace

CellLayout place(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st) {
  Template T = makeTemplate(r);
  const int g = r.grid;
  auto G = [&](long nm) { return gv(nm, g); };
  // ---- nets ---------------------------------------------------------------
  std::vector<std::string> netName;
  std::map<std::string, int> netId;
  for (auto& p : c.pins) { netId[p.name] = (int)netName.size(); netName.push_back(p.name); }
  for (auto& n : c.nets) { netId[n] = (int)netName.size(); netName.push_back(n); }
  auto isRail = [&](int id) { return c.isRail(netName[id]); };

  // ---- fingers and stacks -------------------------------------------------
  std::vector<Finger> fingers;
  fingers.reserve(64);
  for (auto& m : c.devices) {
    std::string where = c.path + ":" + std::to_string(m.line) + ": ";
    int w = m.w / m.nf;
    if (w < r.act_w || w < 2 * r.cnt_act_encl + r.cnt_w)
      throw Error(where + m.name + ": finger width " + um(w) + " um is below one contact row");
    int maxW = m.pmos ? T.pActTopMax - T.pActBot : T.nActTop - T.nActBotMin;
    if (w > maxW) throw Error(where + m.name + ": finger width " + um(w) + " um exceeds the row (" + um(maxW) + " um); use nf");
    if (m.l < r.gat_w || (m.l / 2) % g || m.l % 2)
      throw Error(where + m.name + ": l must be >= " + um(r.gat_w) + " um and a multiple of " + um(2 * g) + " um");
    for (int k = 0; k < m.nf; ++k) fingers.push_back({&m, w});
  }
  std::vector<Stack> stacks;
  {
    std::vector<const Finger*> ns, ps;
    for (auto& f : fingers) (f.m->pmos ? ps : ns).push_back(&f);
    std::vector<bool> pUsed(ps.size());
    for (auto* n : ns) {
      Stack s;
      s.N = n; s.gate = n->m->g; s.L = n->m->l;
      for (size_t j = 0; j < ps.size(); ++j)
        if (!pUsed[j] && ps[j]->m->g == s.gate && ps[j]->m->l == s.L && !c.isRail(s.gate)) {
          pUsed[j] = true; s.P = ps[j]; break;
        }
      stacks.push_back(s);
    }
    for (size_t j = 0; j < ps.size(); ++j)
      if (!pUsed[j]) { Stack s; s.P = ps[j]; s.gate = ps[j]->m->g; s.L = ps[j]->m->l; stacks.push_back(s); }
  }
  for (auto& s : stacks) {
    s.dGC = s.L / 2 + r.cnt_to_gate + r.cnt_w / 2;
    // the gate contact sits off the gate centre, far enough that a strap in the
    // opposite column keeps the Metal1 space
    s.padOff = std::max(0, T.strapHalf + r.m1_s + r.cnt_w / 2 - s.dGC);
    if (s.gate == "VDD" || s.gate == "VSS") {
      s.tie = s.gate == "VDD" ? 1 : -1;
      if ((s.tie > 0 && s.P) || (s.tie < 0 && s.N))
        throw Error(c.path + ": gate tied to " + s.gate + " needs the opposite row free (device " +
                    (s.N ? s.N->m->name : s.P->m->name) + ")");
    }
  }
  const int S = (int)stacks.size();

  // ---- SMT ----------------------------------------------------------------
  Smt smt;
  long maxWidth = 2 * T.edge + 4L * T.site;
  for (auto& s : stacks) maxWidth += 2 * s.dGC + T.breakGap + 2 * T.site;
  int maxSites = (int)(maxWidth / T.site) + 2;
  std::string ns = smt.intVar("ns", 1, maxSites);
  if (c.sites) smt.assertThat(sx("=", ns, num(c.sites)));
  std::string Wg = sx("*", num(T.site / g), ns);
  std::vector<std::string> X(S), P(S), FN(S), FP(S), PL(S), HP(S), D(S);
  for (int s = 0; s < S; ++s) {
    std::string i = std::to_string(s);
    X[s] = smt.intVar("x" + i, 0, maxWidth / g);
    P[s] = smt.intVar("p" + i, 0, S - 1);
    FN[s] = smt.boolVar("fn" + i);
    FP[s] = smt.boolVar("fp" + i);
    PL[s] = smt.boolVar("pl" + i);
    HP[s] = smt.boolVar("hp" + i);
    D[s] = smt.intVar("d" + i, 0, S);
    smt.assertThat(sx("=>", HP[s], sx("=", D[s], "0")));
    // columns stay inside the cell
    smt.assertThat(sx(">=", sx("-", X[s], G(stacks[s].dGC)), G(T.edge)));
    smt.assertThat(sx("<=", sx("+", X[s], G(stacks[s].dGC + T.edge)), Wg));
  }
  // fingers of the same devices are interchangeable: fix their order
  for (int s = 0; s + 1 < S; ++s) {
    auto same = [&](const Finger* a, const Finger* b) { return (!a && !b) || (a && b && a->m == b->m); };
    if (same(stacks[s].N, stacks[s + 1].N) && same(stacks[s].P, stacks[s + 1].P))
      smt.assertThat(sx("<", P[s], P[s + 1]));
  }
  if (S > 1) {
    std::string d = "(distinct";
    for (auto& p : P) d += " " + p;
    smt.assertThat(d + ")");
  }
  // nets at the left/right column of a stack half; flip=false: left = source
  auto sideNet = [&](const Finger* f, const std::string& flip, bool right) {
    std::vector<std::pair<int, std::string>> v;
    int sN = netId.at(f->m->s), dN = netId.at(f->m->d);
    if (sN == dN) { v.push_back({sN, "true"}); return v; }
    v.push_back({right ? dN : sN, sx("not", flip)});
    v.push_back({right ? sN : dN, flip});
    return v;
  };
  auto sameNet = [&](const std::vector<std::pair<int, std::string>>& a,
                     const std::vector<std::pair<int, std::string>>& b) {
    std::vector<std::string> o;
    for (auto& [n, ca] : a)
      for (auto& [m, cb] : b)
        if (n == m) o.push_back(andAll({ca, cb}));
    return orAll(o);
  };
  // ---- order, diffusion sharing, poly spacing ------------------------------
  std::vector<std::string> pLo(S), pHi(S);
  for (int s = 0; s < S; ++s) {
    const Stack& k = stacks[s];
    // pad poly: from the far gate edge to the contact plus its poly enclosure
    int padReach = k.padOff + r.cnt_w / 2 + r.cnt_gat_encl;
    int lo = std::max(padReach, k.L / 2), hi = k.L / 2;
    pLo[s] = sx("ite", andAll({HP[s], PL[s]}), sx("-", X[s], G(lo)), sx("-", X[s], G(hi)));
    pHi[s] = sx("ite", andAll({HP[s], sx("not", PL[s])}), sx("+", X[s], G(lo)), sx("+", X[s], G(hi)));
    smt.assertThat(sx(">=", pLo[s], G(roundUp(r.gat_s / 2, g))));
    smt.assertThat(sx("<=", sx("+", pHi[s], G(roundUp(r.gat_s / 2, g))), Wg));
  }
  std::map<std::pair<int, int>, std::string> SH, BR;
  for (int s = 0; s < S; ++s)
    for (int t = 0; t < S; ++t) {
      if (s == t) continue;
      const Stack &a = stacks[s], &b = stacks[t];
      std::string adj = sx("=", P[t], sx("+", P[s], "1"));
      std::string before = sx("<", P[s], P[t]);
      std::string sh = smt.boolVar("sh" + std::to_string(s) + "_" + std::to_string(t));
      SH[{s, t}] = sh;
      std::string dx = sx("-", X[t], X[s]);
      long shared = a.dGC + b.dGC;
      smt.assertThat(sx("=>", before, sx(">=", dx, G(shared))));
      std::vector<std::string> match{adj};
      if (a.N && b.N) match.push_back(sameNet(sideNet(a.N, FN[s], true), sideNet(b.N, FN[t], false)));
      if (a.P && b.P) match.push_back(sameNet(sideNet(a.P, FP[s], true), sideNet(b.P, FP[t], false)));
      smt.assertThat(sx("=>", sh, andAll(match)));
      smt.assertThat(sx("=>", sh, sx("=", dx, G(shared))));
      // a diffusion break only where both stacks have diffusion in the same row
      if ((a.N && b.N) || (a.P && b.P))
        smt.assertThat(sx("=>", andAll({adj, sx("not", sh)}), sx(">=", dx, G(shared + T.breakGap))));
      // poly in the gate band: different gates keep the poly space, a gate of
      // the same net may instead be bridged to its neighbour
      bool same = a.gate == b.gate;
      std::string spaced = sx("=>", before, sx(">=", sx("-", pLo[t], pHi[s]), G(r.gat_s)));
      if (same && s < t) {
        std::string br = smt.boolVar("br" + std::to_string(s) + "_" + std::to_string(t));
        BR[{s, t}] = br;
        smt.assertThat(sx("=>", br, orAll({adj, sx("=", P[s], sx("+", P[t], "1"))})));
        smt.assertThat(sx("or", br, spaced));
      } else if (!same) {
        smt.assertThat(spaced);
      }
    }
  // ---- every gate reaches a contact: a pad, or a bridge towards one ----------
  for (int s = 0; s < S; ++s) {
    std::vector<std::string> via{HP[s]};
    for (auto& [k, br] : BR) {
      int o2 = k.first == s ? k.second : k.second == s ? k.first : -1;
      if (o2 >= 0) via.push_back(andAll({br, sx("<", D[o2], D[s])}));
    }
    smt.assertThat(orAll(via));
    if (stacks[s].tie) smt.assertThat(sx("=>", HP[s], sx("not", PL[s])));  // tie strap: fixed side
  }
  // ---- the gap track: straps and gate contacts ----------------------------
  std::vector<Elem> el;
  std::vector<std::pair<std::string, std::string>> obstacles;  // rail ties: lo, hi (active = HP)
  std::vector<std::string> obstacleActive;
  for (int s = 0; s < S; ++s) {
    const Stack& k = stacks[s];
    for (int half = 0; half < 2; ++half) {
      const Finger* f = half ? k.P : k.N;
      if (!f) continue;
      const std::string& flip = half ? FP[s] : FN[s];
      for (int right = 0; right < 2; ++right) {
        Elem e;
        e.strap = true;
        for (auto& cn : sideNet(f, flip, right))
          if (!isRail(cn.first)) e.cand.push_back(cn);
        if (e.cand.empty()) continue;
        e.col = right ? sx("+", X[s], G(k.dGC)) : sx("-", X[s], G(k.dGC));
        e.lo = sx("-", e.col, G(T.strapHalf));
        e.hi = sx("+", e.col, G(T.strapHalf));
        std::vector<std::string> a;
        for (auto& cn : e.cand) a.push_back(cn.second);
        e.active = orAll(a);
        el.push_back(e);
      }
    }
    std::string cx = sx("ite", PL[s], sx("-", X[s], G(k.padOff)), sx("+", X[s], G(k.padOff)));
    std::string lo = sx("-", cx, G(r.cnt_w / 2)), hi = sx("+", cx, G(r.cnt_w / 2));
    if (k.tie) {
      obstacles.push_back({lo, hi});
      obstacleActive.push_back(HP[s]);
      // the tie strap runs through the empty row: keep clear of that row's columns
      for (int t = 0; t < S; ++t) {
        if (t == s || !(k.tie > 0 ? stacks[t].P : stacks[t].N)) continue;
        for (int sgn : {-1, 1}) {
          std::string col = sx(sgn < 0 ? "-" : "+", X[t], G(stacks[t].dGC));
          int clr = r.cnt_w / 2 + T.strapHalf + r.m1_s;
          smt.assertThat(sx("=>", HP[s], sx("or", sx(">=", sx("-", col, cx), G(clr)), sx(">=", sx("-", cx, col), G(clr)))));
        }
      }
    } else {
      Elem e;
      e.cand.push_back({netId.at(k.gate), "true"});
      e.lo = lo; e.hi = hi; e.active = HP[s];
      el.push_back(e);
    }
  }
  // bars: one per net on the gap track
  std::set<int> t6;
  for (auto& e : el) for (auto& cn : e.cand) t6.insert(cn.first);
  std::map<int, std::string> LO, HI, PRES;
  std::vector<std::string> wl;
  for (int n : t6) {
    std::string nm = std::to_string(n);
    LO[n] = smt.intVar("lo" + nm, 0, maxWidth / g);
    HI[n] = smt.intVar("hi" + nm, 0, maxWidth / g);
    std::vector<std::string> pres, strap;
    for (auto& e : el)
      for (auto& [id, cond] : e.cand)
        if (id == n) {
          std::string on = andAll({e.active, cond});
          pres.push_back(on);
          if (e.strap) strap.push_back(on);
          smt.assertThat(sx("=>", on, andAll({sx("<=", LO[n], e.lo), sx(">=", HI[n], e.hi)})));
        }
    PRES[n] = orAll(pres);
    smt.assertThat(sx("=>", sx("not", PRES[n]), andAll({sx("=", LO[n], "0"), sx("=", HI[n], "0")})));
    smt.assertThat(sx("=>", PRES[n], andAll({sx(">=", LO[n], G(roundUp(r.m1_s / 2, g))),
                                              sx("<=", sx("+", HI[n], G(roundUp(r.m1_s / 2, g))), Wg)})));
    smt.assertThat(sx("=>", andAll({PRES[n], sx("not", orAll(strap))}), sx(">=", sx("-", HI[n], LO[n]), G(T.minBar))));
    wl.push_back(sx("-", HI[n], LO[n]));
    // a signal pin offers two Metal2 access points: a strap on a Metal2 track,
    // or a bar that covers two Metal2 tracks
    std::string dir = c.pinDir(netName[n]);
    if ((dir == "input" || dir == "output" || dir == "inout") && netName[n] != c.bias) {
      std::vector<std::string> ok;
      for (auto& e : el)
        if (e.strap)
          for (auto& [id, cond] : e.cand)
            if (id == n) ok.push_back(andAll({e.active, cond, sx("=", sx("mod", e.col, num(T.site / g)), "0")}));
      std::string k = smt.intVar("k" + nm, 0, maxSites);
      ok.push_back(andAll({sx("<=", LO[n], sx("-", sx("*", num(T.site / g), k), G(T.viaHalf))),
                           sx(">=", HI[n], sx("+", sx("*", num(T.site / g), sx("+", k, "1")), G(T.viaHalf)))}));
      smt.assertThat(orAll(ok));
    }
  }
  // the bias net climbs from its gap bar to Metal3 through a via on a Metal2 track
  std::string kb;
  if (!c.bias.empty()) {
    int n = netId.at(c.bias);
    if (!t6.count(n)) throw Error(c.path + ": bias net '" + c.bias + "' drives no gate");
    kb = smt.intVar("kbias", 0, maxSites);
    smt.assertThat(sx("<=", LO[n], sx("-", sx("*", num(T.site / g), kb), G(T.viaHalf))));
    smt.assertThat(sx(">=", HI[n], sx("+", sx("*", num(T.site / g), kb), G(T.viaHalf))));
  }
  // nets that need the gap track must be on it (a net whose pieces are all there)
  for (int n : t6) {
    bool gateNet = false;
    for (auto& s : stacks) if (netId.at(s.gate) == n) gateNet = true;
    if (gateNet) smt.assertThat(PRES[n]);
  }
  // separation on the gap track
  struct Ent { std::string lo, hi, on; };
  std::vector<Ent> ents;
  for (int n : t6) ents.push_back({LO[n], HI[n], PRES[n]});
  for (size_t i = 0; i < obstacles.size(); ++i) ents.push_back({obstacles[i].first, obstacles[i].second, obstacleActive[i]});
  for (size_t i = 0; i < ents.size(); ++i)
    for (size_t j = i + 1; j < ents.size(); ++j)
      smt.assertThat(sx("=>", andAll({ents[i].on, ents[j].on}),
                        sx("or", sx(">=", sx("-", ents[j].lo, ents[i].hi), G(r.m1_s)),
                           sx(">=", sx("-", ents[i].lo, ents[j].hi), G(r.m1_s)))));
  smt.minimize(ns);
  smt.minimize(sumAll(wl));

  // ---- solve ----------------------------------------------------------------
  std::string smtPath = o.smtDir + "/" + c.name + ".smt2";
  writeFileAtomic(smtPath, smt.text());
  st.vars = smt.vars();
  st.asserts = smt.asserts();
  Model m = runZ3(o.z3, smtPath, o.timeout);
  st.seconds = m.seconds;
  if (!m.sat) throw Error(c.path + ": unsatisfiable: the cell does not fit the template (see " + smtPath + ")");
  st.sites = (int)m.i("ns");
  if (o.prove && !c.sites && st.sites > 1) {
    // the same problem with one site less must be unsatisfiable
    std::string t = smt.text();
    t.replace(t.find("(minimize"), std::string::npos, "");
    t += "(assert (<= ns " + std::to_string(st.sites - 1) + "))\n(check-sat)\n";
    std::string proofPath = o.smtDir + "/" + c.name + ".minimal.smt2";
    writeFileAtomic(proofPath, t);
    Model pm = runZ3(o.z3, proofPath, o.timeout);
    st.proofSeconds = pm.seconds;
    st.provenMinimal = !pm.sat;
  }

  // ---- draw ---------------------------------------------------------------
  CellLayout L;
  L.name = c.name;
  L.cls = c.cls;
  L.width = st.sites * T.site;
  L.height = T.H;
  for (auto& p : c.pins) L.pins.push_back({p.name, p.dir});
  const int W = L.width, H = T.H;
  auto xs = [&](const std::string& v) { return (int)(m.i(v) * g); };
  // template background: rails, wells, implant, ties
  L.add(kMetal1, {0, -T.railHalf, W, T.railHalf}, "VSS");
  L.add(kMetal1, {0, H - T.railHalf, W, H + T.railHalf}, "VDD");
  L.add(kNWell, {-T.nwExt, T.yMid, W + T.nwExt, T.nwTop});
  L.add(kPSD, {T.edge - T.actExt - r.psd_encl_pact, T.yMid, W - T.edge + T.actExt + r.psd_encl_pact, T.psdTop});
  if (c.taps) {
    L.add(kActiv, {0, -T.tapActHalf, W, T.tapActHalf});
    L.add(kActiv, {0, H - T.tapActHalf, W, H + T.tapActHalf});
    L.add(kPSD, {-r.psd_encl_ptie, -T.tapPsdHalf, W + r.psd_encl_ptie, T.tapPsdHalf});
    for (int x = T.site / 2; x < W; x += T.site) {
      L.add(kCont, {x - r.cnt_w / 2, -r.cnt_w / 2, x + r.cnt_w / 2, r.cnt_w / 2});
      L.add(kCont, {x - r.cnt_w / 2, H - r.cnt_w / 2, x + r.cnt_w / 2, H + r.cnt_w / 2});
    }
  }
  // columns: x -> (N net, N y-range) and (P net, P y-range)
  struct ColHalf { int net = -1, y0 = 0, y1 = 0; };
  std::map<int, std::pair<ColHalf, ColHalf>> cols;
  auto net0 = [&](const Finger* f, bool flip, bool right) {
    bool src = (right == flip);  // flip=false: left = source
    return netId.at(src ? f->m->s : f->m->d);
  };
  int bandLo = T.yMid - T.padBandHalf, bandHi = T.yMid + T.padBandHalf;
  struct Act { int s, half, x, y0, y1; };
  std::vector<Act> acts;
  for (int s = 0; s < S; ++s) {
    const Stack& k = stacks[s];
    int x = xs(X[s]);
    int yLo = bandLo, yHi = bandHi;
    for (int half = 0; half < 2; ++half) {
      const Finger* f = half ? k.P : k.N;
      if (!f) continue;
      bool flip = m.b(half ? FP[s] : FN[s]);
      int y0 = half ? T.pActBot : T.nActTop - f->w, y1 = half ? T.pActBot + f->w : T.nActTop;
      acts.push_back({s, half, x, y0, y1});
      if (half) yHi = y1 + r.gat_endcap; else yLo = y0 - r.gat_endcap;
      for (int right = 0; right < 2; ++right) {
        ColHalf& ch = half ? cols[x + (right ? k.dGC : -k.dGC)].second : cols[x + (right ? k.dGC : -k.dGC)].first;
        int n = net0(f, flip, right);
        if (ch.net >= 0 && ch.net != n) throw Error(c.path + ": internal: two nets in one column");
        if (ch.net < 0) { ch.y0 = y0; ch.y1 = y1; }
        ch.net = n;
        // contacts of a shared column stay within both diffusions
        ch.y0 = std::max(ch.y0, y0);
        ch.y1 = std::min(ch.y1, y1);
      }
    }
    L.add(kGatPoly, {x - k.L / 2, yLo, x + k.L / 2, yHi});
    if (m.b(HP[s])) {
      bool left = m.b(PL[s]);
      int cx = left ? x - k.padOff : x + k.padOff;
      int reach = k.padOff + r.cnt_w / 2 + r.cnt_gat_encl;
      int lo = left ? x - std::max(reach, k.L / 2) : x - k.L / 2;
      int hi = left ? x + k.L / 2 : x + std::max(reach, k.L / 2);
      L.add(kGatPoly, {lo, bandLo, hi, bandHi});
      L.add(kCont, {cx - r.cnt_w / 2, T.yMid - r.cnt_w / 2, cx + r.cnt_w / 2, T.yMid + r.cnt_w / 2});
      if (k.tie > 0) L.add(kMetal1, {cx - r.cnt_w / 2, T.yMid - T.barHalf, cx + r.cnt_w / 2, H}, "VDD");
      if (k.tie < 0) L.add(kMetal1, {cx - r.cnt_w / 2, 0, cx + r.cnt_w / 2, T.yMid + T.barHalf}, "VSS");
    }
  }
  // Activ: where a neighbour sharing a column has a shorter diffusion, our
  // diffusion beyond its end keeps the poly-to-Activ space from its gate
  for (const Act& a : acts) {
    const Stack& k = stacks[a.s];
    std::vector<int> ys{a.y0, a.y1};
    const Act* nb[2] = {nullptr, nullptr};
    for (const Act& b : acts) {
      if (b.half != a.half || b.s == a.s) continue;
      const Stack& kb = stacks[b.s];
      if (b.x + kb.dGC == a.x - k.dGC) nb[0] = &b;
      if (b.x - kb.dGC == a.x + k.dGC) nb[1] = &b;
    }
    for (auto* b : nb)
      if (b) for (int y : {b->y0, b->y1}) if (y > a.y0 && y < a.y1) ys.push_back(y);
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    for (size_t i = 0; i + 1 < ys.size(); ++i) {
      int ym = (ys[i] + ys[i + 1]) / 2;
      int xl = a.x - k.dGC - T.actExt, xr = a.x + k.dGC + T.actExt;
      if (nb[0] && (ym < nb[0]->y0 || ym > nb[0]->y1)) xl = nb[0]->x + stacks[nb[0]->s].L / 2 + r.gat_to_act;
      if (nb[1] && (ym < nb[1]->y0 || ym > nb[1]->y1)) xr = nb[1]->x - stacks[nb[1]->s].L / 2 - r.gat_to_act;
      L.add(kActiv, {xl, ys[i], xr, ys[i + 1]});
    }
  }
  for (auto& [key, br] : BR)
    if (m.b(br)) {
      int a = xs(X[key.first]), b = xs(X[key.second]);
      L.add(kGatPoly, {std::min(a, b), bandLo, std::max(a, b), bandHi});
    }
  for (auto& [x, halves] : cols) {
    for (int half = 0; half < 2; ++half) {
      const ColHalf& ch = half ? halves.second : halves.first;
      if (ch.net < 0) continue;
      int n = (ch.y1 - ch.y0 - 2 * r.cnt_act_encl - r.cnt_w) / T.contactPitch + 1;
      int span = (n - 1) * T.contactPitch + r.cnt_w;
      int c0 = ch.y0 + (ch.y1 - ch.y0 - span) / 2 / g * g;
      for (int i = 0; i < n; ++i) {
        int y = c0 + i * T.contactPitch;
        L.add(kCont, {x - r.cnt_w / 2, y, x + r.cnt_w / 2, y + r.cnt_w});
      }
      int top = c0 + span + r.m1_endcap, bot = c0 - r.m1_endcap;
      const std::string& nn = netName[ch.net];
      if (isRail(ch.net)) {
        if (half) L.add(kMetal1, {x - T.railStrapHalf, bot, x + T.railStrapHalf, H}, nn);
        else L.add(kMetal1, {x - T.railStrapHalf, 0, x + T.railStrapHalf, top}, nn);
      } else {
        if (half) L.add(kMetal1, {x - T.strapHalf, T.yMid - T.barHalf, x + T.strapHalf, top}, nn);
        else L.add(kMetal1, {x - T.strapHalf, bot, x + T.strapHalf, T.yMid + T.barHalf}, nn);
      }
    }
  }
  for (int n : t6)
    if (m.i(HI[n]) > m.i(LO[n]))
      L.add(kMetal1, {xs(LO[n]), T.yMid - T.barHalf, xs(HI[n]), T.yMid + T.barHalf}, netName[n]);
  if (!c.bias.empty()) {
    int xv = (int)m.i(kb) * T.site;
    int stubHalf = std::max(r.m2_w, r.v1_w + 2 * r.v2_encl) / 2;
    int viaExt = std::max(r.v1_w, r.v2_w) / 2 + r.v2_endcap;
    L.add(kVia1, {xv - r.v1_w / 2, T.yMid - r.v1_w / 2, xv + r.v1_w / 2, T.yMid + r.v1_w / 2});
    L.add(kMetal2, {xv - stubHalf, T.yMid - viaExt, xv + stubHalf, T.biasY + viaExt}, c.bias);
    L.add(kVia2, {xv - r.v2_w / 2, T.biasY - r.v2_w / 2, xv + r.v2_w / 2, T.biasY + r.v2_w / 2});
    L.add(kMetal3, {0, T.biasY - r.m3_w / 2, W, T.biasY + r.m3_w / 2}, c.bias);
    L.bias = c.bias;
  }
  st.wirelength = 0;
  for (int n : t6) st.wirelength += (m.i(HI[n]) - m.i(LO[n])) * g;
  // pins: Metal1 pin shapes and labels on every shape of a pin net
  // (the bias net is pinned on its Metal3 line only)
  std::vector<Shape> pinShapes;
  for (auto& sh : L.shapes) {
    if (sh.l.datatype != 0 || !c.isPin(sh.net)) continue;
    bool bias = sh.net == c.bias;
    if (!bias && sh.l.layer == kMetal1.layer) pinShapes.push_back({kMetal1Pin, sh.b, sh.net});
    if (bias && sh.l.layer == kMetal3.layer) pinShapes.push_back({kMetal3Pin, sh.b, sh.net});
  }
  for (auto& p : c.pins) {
    for (auto& sh : pinShapes)
      if (sh.net == p.name) {
        Layer t = sh.l.layer == kMetal3.layer ? kMetal3Text : kMetal1Text;
        L.labels.push_back({t, (sh.b.x0 + sh.b.x1) / 2 / g * g, (sh.b.y0 + sh.b.y1) / 2 / g * g, p.name});
        break;
      }
  }
  for (auto& sh : pinShapes) L.shapes.push_back(sh);
  L.add(kPrBoundary, {0, 0, W, H});
  return L;
}
}  // namespace bd
