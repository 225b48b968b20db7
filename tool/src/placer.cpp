#include "placer.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "smt.hpp"
#include <algorithm>
#include <cmath>
#include <map>
#include <tuple>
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
  // the bar in the gap must clear the row straps by the Metal1 space
  int nStrapTop = t.nActTop - r.cnt_act_encl + r.m1_endcap;
  if (t.yMid - t.barHalf - nStrapTop < r.m1_s)
    throw Error(r.jsonPath + ": the gap between the N and P rows is too small for a Metal1 bar");
  if (t.yMid - t.padBandHalf - t.nActTop < r.gat_to_act || t.yMid - r.cnt_w / 2 - t.nActTop < r.cnt_gat_to_act)
    throw Error(r.jsonPath + ": the gap between the N and P rows is too small for a gate contact");
  return t;
}

namespace {

struct Finger { const Mos* m; int w, nf; };  // a device: width per finger, fingers
struct Stack {
  const Finger* N = nullptr;
  const Finger* P = nullptr;
  std::string gate;
  int L = 0, dGC = 0, padOff = 0, padOffLow = 0;
  int nf = 1, span = 0;  // fingers; first to last gate centre
  int reach(bool low) const { return std::max((low ? padOffLow : padOff) + cntHalf + cntEncl, L / 2); }
  int cntHalf = 0, cntEncl = 0;
  int tie = 0;  // +1: gate tied up to VDD, -1: down to VSS, 0: normal pad
};

// one thing on the gap track: a strap through it, or a gate contact
struct Elem {
  std::vector<std::pair<int, std::string>> cand;  // net id, condition
  std::string lo, hi, active, col;
  bool strap = false;
  std::string onGap = "true", onLow = "false";    // N straps and gate contacts choose their tracks
  std::string p1 = "false";                       // with Metal2 jumpers: on the net's second gap piece
  std::string onM2 = "false";                     // an N strap's Via1 to the N-row Metal2 line
  std::string loL, hiL;                           // extent on the outer track, if different
  int outer = 0;                                  // which outer track: 0 low, 1 high
  int cBot = 0, cTop = 0;                         // a strap's extent over its contacts
  const std::string& lowLo() const { return loL.empty() ? lo : loL; }
  const std::string& lowHi() const { return hiL.empty() ? hi : hiL; }
};

struct Ent0 { std::string lo, hi, on; };  // an interval on a track, when `on`

std::string gv(long nm, int grid) {
  if (nm % grid) throw Error("internal: " + std::to_string(nm) + " nm off grid");
  return num(nm / grid);
}
}  // namespace

CellLayout place(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st) {
  double before = 0;
  for (int level = c.routing;; ++level) {
    try {
      CellLayout L = placeModel(c, r, o, st, level);
      st.seconds += before;
      return L;
    } catch (const Unsat&) {
      // this model cannot route the cell: keep its file, try the next one
      std::string base = o.smtDir + "/" + c.name;
      before += st.seconds;
      std::rename((base + ".smt2").c_str(), (base + ".level" + std::to_string(level) + ".smt2").c_str());
    }
  }
}

CellLayout placeModel(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st, int level) {
  st = PlaceStats();
  st.metal2 = level;
  const bool metal2 = level >= 1, line = level >= 2;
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
    fingers.push_back({&m, w, m.nf});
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
        if (!pUsed[j] && ps[j]->m->g == s.gate && ps[j]->m->l == s.L && ps[j]->nf == n->nf && !c.isRail(s.gate)) {
          pUsed[j] = true; s.P = ps[j]; break;
        }
      stacks.push_back(s);
    }
    for (size_t j = 0; j < ps.size(); ++j)
      if (!pUsed[j]) { Stack s; s.P = ps[j]; s.gate = ps[j]->m->g; s.L = ps[j]->m->l; stacks.push_back(s); }
  }
  for (auto& s : stacks) {
    s.dGC = s.L / 2 + r.cnt_to_gate + r.cnt_w / 2;
    s.nf = (s.N ? s.N : s.P)->nf;
    s.span = 2 * (s.nf - 1) * s.dGC;  // fingers share their inner contact columns
    // the gate contact sits off the gate centre, far enough that a strap in the
    // opposite column keeps the Metal1 space
    s.padOff = std::max(0, T.strapHalf + r.m1_s + r.cnt_w / 2 - s.dGC);
    // under the N row the contact's Metal1 takes its endcaps in x, and the
    // neighbour there is a rail strap
    s.padOffLow = std::max(0, T.railStrapHalf + r.m1_s + r.cnt_w / 2 + r.m1_endcap - s.dGC);
    s.cntHalf = r.cnt_w / 2;
    s.cntEncl = r.cnt_gat_encl;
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
  for (auto& s : stacks) maxWidth += s.span + 2 * s.dGC + T.breakGap + 2 * T.site;
  int maxSites = (int)(maxWidth / T.site) + 2;
  std::string ns = smt.intVar("ns", 1, maxSites);
  if (c.sites) smt.assertThat(sx("=", ns, num(c.sites)));
  std::string Wg = sx("*", num(T.site / g), ns);
  std::vector<std::string> X(S), FN(S), FP(S), PL(S), HP(S), PD(S), HG(S), HL(S), D(S);
  // the outer tracks (0: under the N row, 1: over the P row) are free when the
  // fingers of that row leave room beside them
  bool outerOk[2] = {true, true};
  for (auto& f : fingers)
    if (f.w > (f.m->pmos ? T.highMaxPW : T.lowMaxNW)) outerOk[f.m->pmos ? 1 : 0] = false;
  auto outerOf = [&](int s) { return stacks[s].N ? 0 : 1; };  // the outer track a stack's contact may use
  for (int s = 0; s < S; ++s) {
    std::string i = std::to_string(s);
    X[s] = smt.intVar("x" + i, 0, maxWidth / g);
    FN[s] = smt.boolVar("fn" + i);
    FP[s] = smt.boolVar("fp" + i);
    PL[s] = smt.boolVar("pl" + i);
    HP[s] = smt.boolVar("hp" + i);
    PD[s] = smt.boolVar("pd" + i);  // the gate contact sits on the outer track of its row
    HG[s] = andAll({HP[s], sx("not", PD[s])});
    HL[s] = andAll({HP[s], PD[s]});
    if (!outerOk[outerOf(s)] || stacks[s].tie) smt.assertThat(sx("not", PD[s]));
    D[s] = smt.intVar("d" + i, 1, 2 * S + 4);
    // columns stay inside the cell
    smt.assertThat(sx(">=", sx("-", X[s], G(stacks[s].dGC)), G(T.edge)));
    smt.assertThat(sx("<=", sx("+", X[s], G(stacks[s].span + stacks[s].dGC + T.edge)), Wg));
  }
  // The Metal2 models are mirror-symmetric (a solution flipped left to right
  // is one too, of the same width and wiring), so one pair of stacks in a row
  // may keep its order: z3 need not search both mirror images. Tied gates fix
  // their strap's side, which breaks that symmetry: not for those cells.
  //
  // Likewise input pins that the devices treat alike (swapping two of them
  // maps the device list onto itself, as A, B, C of a NOR) may be renamed at
  // will: the stacks that carry them keep the pins' order. The mirror pair is
  // then taken among stacks that touch none of those pins, so that both
  // orderings hold at once (mirror first, then sort the pins).
  if (metal2) {
    auto centre = [&](int s) { return sx("+", sx("*", "2", X[s]), G(stacks[s].span)); };
    auto swapped = [&](const std::string& n, const std::string& p, const std::string& q) {
      return n == p ? q : n == q ? p : n;
    };
    auto sameDevices = [&](const std::string& p, const std::string& q) {
      std::multiset<std::tuple<bool, std::string, std::string, std::string, int, int, int>> a, b;
      for (auto& d : c.devices) {
        a.insert({d.pmos, d.d, d.g, d.s, d.w, d.l, d.nf});
        b.insert({d.pmos, swapped(d.d, p, q), swapped(d.g, p, q), swapped(d.s, p, q), d.w, d.l, d.nf});
      }
      return a == b;
    };
    std::vector<std::string> ins;
    for (auto& p : c.pins)
      if (p.dir == "input" && !c.isBias(p.name)) ins.push_back(p.name);
    std::set<std::string> alike;
    std::vector<std::vector<std::string>> classes;
    for (size_t i = 0; i < ins.size(); ++i) {
      if (alike.count(ins[i])) continue;
      std::vector<std::string> cl{ins[i]};
      for (size_t j = i + 1; j < ins.size(); ++j)
        if (!alike.count(ins[j]) && sameDevices(ins[i], ins[j])) cl.push_back(ins[j]);
      if (cl.size() > 1) { classes.push_back(cl); alike.insert(cl.begin(), cl.end()); }
    }
    auto touches = [&](int s) {
      for (const Finger* f : {stacks[s].N, stacks[s].P})
        if (f && (alike.count(f->m->d) || alike.count(f->m->g) || alike.count(f->m->s))) return true;
      return false;
    };
    // a stack's image under the swap p <-> q
    auto image = [&](int s, const std::string& p, const std::string& q) {
      auto same = [&](const Finger* a, const Finger* b) {
        if (!a || !b) return a == b;
        return a->w == b->w && a->nf == b->nf && a->m->l == b->m->l && swapped(a->m->d, p, q) == b->m->d &&
               swapped(a->m->g, p, q) == b->m->g && swapped(a->m->s, p, q) == b->m->s;
      };
      for (int t = 0; t < S; ++t)
        if (t != s && same(stacks[s].N, stacks[t].N) && same(stacks[s].P, stacks[t].P)) return t;
      return -1;
    };
    bool ties = false;
    for (auto& k : stacks) ties |= k.tie != 0;
    for (int s = 0; s < S && !ties; ++s) {
      if (touches(s)) continue;
      int t = s + 1;
      while (t < S && (touches(t) || !((stacks[s].N && stacks[t].N) || (stacks[s].P && stacks[t].P)))) ++t;
      if (t < S) {
        smt.assertThat(sx("<", centre(s), centre(t)));
        break;
      }
    }
    for (auto& cl : classes) {
      int s0 = -1;  // the first stack gated by the class's first pin, and its images
      for (int s = 0; s < S && s0 < 0; ++s)
        if (stacks[s].gate == cl[0] && (stacks[s].N || stacks[s].P)) s0 = s;
      std::vector<int> chain{s0};
      for (size_t i = 1; i < cl.size() && s0 >= 0; ++i) chain.push_back(image(s0, cl[0], cl[i]));
      bool ok = s0 >= 0;
      for (int t : chain) ok &= t >= 0;
      for (size_t i = 0; ok && i + 1 < chain.size(); ++i) {
        bool row = (stacks[chain[i]].N && stacks[chain[i + 1]].N) || (stacks[chain[i]].P && stacks[chain[i + 1]].P);
        smt.assertThat(sx(row ? "<" : "<=", centre(chain[i]), centre(chain[i + 1])));
      }
    }
  }
  // nets at the left/right column of a stack half; flip=false: left = source
  // column j (0..nf) of a device alternates source and drain
  auto colNet = [&](const Finger* f, const std::string& flip, int j) {
    std::vector<std::pair<int, std::string>> v;
    int sN = netId.at(f->m->s), dN = netId.at(f->m->d);
    if (sN == dN) { v.push_back({sN, "true"}); return v; }
    bool odd = j % 2;
    v.push_back({odd ? dN : sN, sx("not", flip)});
    v.push_back({odd ? sN : dN, flip});
    return v;
  };
  auto sideNet = [&](const Finger* f, const std::string& flip, bool right) { return colNet(f, flip, right ? f->nf : 0); };
  auto colX = [&](int s, int j) {  // x of column j of stack s
    return sx("+", X[s], G(2L * j * stacks[s].dGC - stacks[s].dGC));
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
  // ---- gate poly in the gap: lines, contact pads and bridges -------------------
  // Each poly piece spans a y-range; two pieces of different gates need the
  // poly space in x only where their y-ranges come closer than the poly space.
  enum PolyY { kLineN, kLineP, kLineNP, kPad, kBridgeN, kBridgeP, kBridgeNP, kPadLow, kBridgeLow, kPadHigh, kBridgeHigh };
  const int bandLo = T.yMid - T.padBandHalf, bandHi = T.yMid + T.padBandHalf;
  auto yRange = [&](PolyY y) -> std::pair<int, int> {
    switch (y) {
      // a line includes the bridge that joins the fingers of its device
      case kLineN: return {0, std::max(T.nActTop + r.gat_endcap, T.nActTop + r.gat_to_act + r.gat_w)};
      case kLineP: return {std::min(T.pActBot - r.gat_endcap, T.pActBot - r.gat_to_act - r.gat_w), T.H};
      case kLineNP: return {0, T.H};
      case kBridgeN: return {T.nActTop + r.gat_to_act, T.nActTop + r.gat_to_act + r.gat_w};
      case kBridgeP: return {T.pActBot - r.gat_to_act - r.gat_w, T.pActBot - r.gat_to_act};
      case kPadLow: return {T.lowY - T.padBandHalf, T.lowY + T.padBandHalf};
      case kBridgeLow: return {T.lowY - r.gat_w / 2, T.lowY + r.gat_w / 2};
      case kPadHigh: return {T.highY - T.padBandHalf, T.highY + T.padBandHalf};
      case kBridgeHigh: return {T.highY - r.gat_w / 2, T.highY + r.gat_w / 2};
      default: return {bandLo, bandHi};
    }
  };
  auto yClash = [&](PolyY a, PolyY b) {
    auto [a0, a1] = yRange(a);
    auto [b0, b1] = yRange(b);
    return b0 - a1 < r.gat_s && a0 - b1 < r.gat_s;
  };
  auto padType = [&](int s, bool outer) { return !outer ? kPad : outerOf(s) ? kPadHigh : kPadLow; };
  auto lineType = [&](int s) { return stacks[s].N && stacks[s].P ? kLineNP : stacks[s].N ? kLineN : kLineP; };
  std::vector<std::string> lLo(S), lHi(S), pLo(S), pHi(S);
  for (int s = 0; s < S; ++s) {
    const Stack& k = stacks[s];
    // pad poly: from the far gate edge to the contact plus its poly enclosure
    std::string reach = sx("ite", PD[s], G(k.reach(true)), G(k.reach(false)));
    lLo[s] = sx("-", X[s], G(k.L / 2));
    lHi[s] = sx("+", X[s], G(k.span + k.L / 2));
    pLo[s] = sx("ite", PL[s], sx("-", X[s], reach), lLo[s]);
    pHi[s] = sx("ite", PL[s], lHi[s], sx("+", sx("+", X[s], G(k.span)), reach));
    int half = roundUp(r.gat_s / 2, g);
    smt.assertThat(sx(">=", lLo[s], G(half)));
    smt.assertThat(sx("<=", sx("+", lHi[s], G(half)), Wg));
    smt.assertThat(sx("=>", HP[s], andAll({sx(">=", pLo[s], G(half)), sx("<=", sx("+", pHi[s], G(half)), Wg)})));
  }
  auto sep = [&](const std::string& aLo, const std::string& aHi, const std::string& bLo, const std::string& bHi) {
    return sx("or", sx(">=", sx("-", bLo, aHi), G(r.gat_s)), sx(">=", sx("-", aLo, bHi), G(r.gat_s)));
  };
  // poly of stack u kept clear of an interval of type y (lo..hi), when `when`
  auto clearOf = [&](int u, PolyY y, const std::string& lo, const std::string& hi, const std::string& when) {
    if (yClash(lineType(u), y)) smt.assertThat(sx("=>", when, sep(lo, hi, lLo[u], lHi[u])));
    if (yClash(kPad, y)) smt.assertThat(sx("=>", andAll({when, HG[u]}), sep(lo, hi, pLo[u], pHi[u])));
    if (yClash(padType(u, true), y)) smt.assertThat(sx("=>", andAll({when, HL[u]}), sep(lo, hi, pLo[u], pHi[u])));
  };
  // Stacks that share a row keep their order in x: their columns coincide
  // (shared diffusion, same nets) or leave a diffusion break. An N-only and a
  // P-only stack may sit above one another; only their gate poly interacts.
  std::map<std::pair<int, int>, std::string> BR, BRL;  // (left, right) bridged gates: gap, low
  for (int s = 0; s < S; ++s)
    for (int t = s + 1; t < S; ++t) {
      const Stack &a = stacks[s], &b = stacks[t];
      bool cN = a.N && b.N, cP = a.P && b.P;
      if (cN || cP) {
        std::string before = smt.boolVar("o" + std::to_string(s) + "_" + std::to_string(t));
        for (int dir = 0; dir < 2; ++dir) {  // dir 0: s left of t
          int l = dir ? t : s, rr = dir ? s : t;
          std::string cond = dir ? sx("not", before) : before;
          std::string dx = sx("-", X[rr], X[l]);
          const Stack &kl = stacks[l], &kr = stacks[rr];
          long need = kl.span + kl.dGC + kr.dGC;
          std::vector<std::string> match;
          if (cN) match.push_back(sameNet(sideNet(kl.N, FN[l], true), sideNet(kr.N, FN[rr], false)));
          if (cP) match.push_back(sameNet(sideNet(kl.P, FP[l], true), sideNet(kr.P, FP[rr], false)));
          smt.assertThat(sx("=>", cond, sx(">=", dx, G(need))));
          smt.assertThat(sx("=>", andAll({cond, sx("=", dx, G(need))}), andAll(match)));
          smt.assertThat(sx("=>", andAll({cond, sx("not", sx("=", dx, G(need)))}), sx(">=", dx, G(need + T.breakGap))));
        }
      }
      // gate poly: different gates keep the poly space; the same gate may
      // instead be joined by a poly bridge
      std::vector<std::string> bridged;
      if (a.gate == b.gate) {
        for (int dir = 0; dir < 2; ++dir) {
          int l = dir ? t : s, rr = dir ? s : t;
          std::string br = smt.boolVar("br" + std::to_string(l) + "_" + std::to_string(rr));
          BR[{l, rr}] = br;
          bridged.push_back(br);
          smt.assertThat(sx("=>", br, sx("<", X[l], X[rr])));
          PolyY by = !a.P && !b.P ? kBridgeN : !a.N && !b.N ? kBridgeP : kBridgeNP;
          for (int u = 0; u < S; ++u)
            if (stacks[u].gate != a.gate) clearOf(u, by, lLo[l], lHi[rr], br);
          int o = outerOf(s);
          if (outerOk[o] && o == outerOf(t)) {  // or beside the row, on its outer track
            std::string bl = smt.boolVar("bl" + std::to_string(l) + "_" + std::to_string(rr));
            BRL[{l, rr}] = bl;
            bridged.push_back(bl);
            smt.assertThat(sx("=>", bl, sx("<", X[l], X[rr])));
            for (int u = 0; u < S; ++u)
              if (stacks[u].gate != a.gate) clearOf(u, o ? kBridgeHigh : kBridgeLow, lLo[l], lHi[rr], bl);
          }
        }
      }
      std::string apart = sx("not", orAll(bridged));
      if (yClash(lineType(s), lineType(t))) smt.assertThat(sx("=>", apart, sep(lLo[s], lHi[s], lLo[t], lHi[t])));
      for (bool os : {false, true}) {
        const std::string &hs = os ? HL[s] : HG[s], &ht = os ? HL[t] : HG[t];
        if (yClash(padType(s, os), lineType(t))) smt.assertThat(sx("=>", andAll({apart, hs}), sep(pLo[s], pHi[s], lLo[t], lHi[t])));
        if (yClash(padType(t, os), lineType(s))) smt.assertThat(sx("=>", andAll({apart, ht}), sep(pLo[t], pHi[t], lLo[s], lHi[s])));
        for (bool ot : {false, true})
          if (yClash(padType(s, os), padType(t, ot)))
            smt.assertThat(sx("=>", andAll({apart, hs, ot ? HL[t] : HG[t]}), sep(pLo[s], pHi[s], pLo[t], pHi[t])));
      }
    }
  for (int s = 0; s < S; ++s)
    if (stacks[s].tie) smt.assertThat(sx("=>", HP[s], sx("not", PL[s])));  // tie strap: fixed side
  // ---- the gap track: straps and gate contacts ----------------------------
  std::vector<Elem> el;
  std::vector<std::pair<std::string, std::string>> obstacles;  // rail ties: lo, hi (active = HP)
  std::vector<std::string> obstacleActive;
  struct Obst { std::string lo, hi, on; };
  std::vector<Obst> lowObst[2];  // the outer tracks: rail straps and tie straps cross them
  std::map<std::tuple<int, int, int>, std::pair<std::string, std::string>> strapTracks;  // (s,half,right) -> g,l
  std::map<std::tuple<int, int, int>, std::string> strapVias;  // (s,half,column) -> Via1 to the N-row line
  for (int s = 0; s < S; ++s) {
    const Stack& k = stacks[s];
    for (int half = 0; half < 2; ++half) {
      const Finger* f = half ? k.P : k.N;
      if (!f) continue;
      const std::string& flip = half ? FP[s] : FN[s];
      for (int j = 0; j <= k.nf; ++j) {
        Elem e;
        e.strap = true;
        std::string colx = colX(s, j);
        for (auto& cn : colNet(f, flip, j)) {
          if (!isRail(cn.first)) e.cand.push_back(cn);
          else if (netName[cn.first] == (half ? "VDD" : "VSS"))
            lowObst[half].push_back({sx("-", colx, G(T.railStrapHalf)), sx("+", colx, G(T.railStrapHalf)), cn.second});
        }
        if (e.cand.empty()) continue;
        e.col = colx;
        {  // the strap's y-extent for each choice of tracks, for pin access
          int y0 = half ? T.pActBot : T.nActTop - f->w, y1 = half ? T.pActBot + f->w : T.nActTop;
          int nc = (y1 - y0 - 2 * r.cnt_act_encl - r.cnt_w) / T.contactPitch + 1;
          int span = (nc - 1) * T.contactPitch + r.cnt_w;
          int c0 = y0 + (y1 - y0 - span) / 2 / g * g;
          e.cBot = c0 - r.m1_endcap;
          e.cTop = c0 + span + r.m1_endcap;
        }
        e.lo = sx("-", e.col, G(T.strapHalf));
        e.hi = sx("+", e.col, G(T.strapHalf));
        std::vector<std::string> a;
        for (auto& cn : e.cand) a.push_back(cn.second);
        e.active = orAll(a);
        {
          std::string id = std::to_string(s) + "_" + std::to_string(half) + "_" + std::to_string(j);
          e.outer = half;
          e.onGap = smt.boolVar("sg" + id);
          e.onLow = smt.boolVar("sl" + id);
          if (line && half == 0) {
            // a Via1 to the N-row line where the strap (over its contacts, or
            // stretched to a track) covers it with the Metal1 endcaps
            bool botC = e.cBot <= T.m2Y - T.viaHalf, botL = T.lowY - T.lowHalf <= T.m2Y - T.viaHalf;
            bool topC = e.cTop >= T.m2Y + T.viaHalf, topG = T.yMid + T.barHalf >= T.m2Y + T.viaHalf;
            std::string botOk = botC ? "true" : botL && outerOk[0] ? e.onLow : "false";
            std::string topOk = topC ? "true" : topG ? e.onGap : "false";
            std::vector<std::string> any{e.onGap, e.onLow};
            if (botOk != "false" && topOk != "false") {
              e.onM2 = smt.boolVar("sv" + id);
              smt.assertThat(sx("=>", e.onM2, andAll({e.active, botOk, topOk})));
              strapVias[{s, half, j}] = e.onM2;
              any.push_back(e.onM2);
            }
            smt.assertThat(sx("=>", e.active, orAll(any)));
          } else
          smt.assertThat(sx("=>", e.active, sx("or", e.onGap, e.onLow)));
          if (!outerOk[half]) smt.assertThat(sx("not", e.onLow));
          strapTracks[{s, half, j}] = {e.onGap, e.onLow};
        }
        el.push_back(e);
      }
    }
    std::string off = sx("ite", PD[s], G(k.padOffLow), G(k.padOff));
    std::string cx = sx("ite", PL[s], sx("-", X[s], off), sx("+", sx("+", X[s], G(k.span)), off));
    std::string lo = sx("-", cx, G(r.cnt_w / 2)), hi = sx("+", cx, G(r.cnt_w / 2));
    if (k.tie) {
      obstacles.push_back({lo, hi});
      obstacleActive.push_back(HP[s]);
      lowObst[k.tie > 0 ? 1 : 0].push_back({lo, hi, HP[s]});
      // the tie strap runs through the empty row: keep clear of that row's columns
      for (int t = 0; t < S; ++t) {
        if (t == s || !(k.tie > 0 ? stacks[t].P : stacks[t].N)) continue;
        for (int j = 0; j <= stacks[t].nf; ++j) {
          std::string col = colX(t, j);
          int clr = r.cnt_w / 2 + T.strapHalf + r.m1_s;
          smt.assertThat(sx("=>", HP[s], sx("or", sx(">=", sx("-", col, cx), G(clr)), sx(">=", sx("-", cx, col), G(clr)))));
        }
      }
    } else {
      Elem e;
      e.cand.push_back({netId.at(k.gate), "true"});
      e.lo = lo; e.hi = hi; e.active = HP[s];
      // under the N row the bar is only Metal1 wide: the contact takes endcaps in x
      e.loL = sx("-", cx, G(r.cnt_w / 2 + r.m1_endcap));
      e.hiL = sx("+", cx, G(r.cnt_w / 2 + r.m1_endcap));
      e.onGap = sx("not", PD[s]);
      e.outer = outerOf(s);
      e.onLow = outerOk[e.outer] ? PD[s] : "false";
      el.push_back(e);
    }
  }
  // bars: one per net on the gap track
  std::set<int> t6;
  for (auto& e : el) for (auto& cn : e.cand) t6.insert(cn.first);
  std::map<int, std::string> LO, HI, PRES;
  std::vector<std::string> wl;
  // Metal2 jumpers: a net's gap bar may be two Metal1 pieces (the second one
  // LO2..HI2, present when PRES2) joined by a Metal2 bar JLO..JHI at the gap
  // height through a Via1 on each piece (at JX0 on the first, JX1 on the second)
  std::map<int, std::string> LO2, HI2, PRES2, JLO, JHI, JX0, JX1;
  if (metal2) {
    for (size_t i = 0; i < el.size(); ++i) el[i].p1 = smt.boolVar("gp" + std::to_string(i));
    for (int n : t6) {
      std::string nm = std::to_string(n);
      std::vector<std::string> pres;
      for (auto& e : el)
        for (auto& [id, cond] : e.cand)
          if (id == n) pres.push_back(andAll({e.active, cond, e.onGap, e.p1}));
      PRES2[n] = orAll(pres);
      LO2[n] = smt.intVar("glo" + nm, 0, maxWidth / g);
      HI2[n] = smt.intVar("ghi" + nm, 0, maxWidth / g);
      JLO[n] = smt.intVar("jlo" + nm, 0, maxWidth / g);
      JHI[n] = smt.intVar("jhi" + nm, 0, maxWidth / g);
      JX0[n] = smt.intVar("jx" + nm + "_0", 0, maxWidth / g);
      JX1[n] = smt.intVar("jx" + nm + "_1", 0, maxWidth / g);
    }
  }
  // a Via1 landing at x (grid units) on a track near the gap keeps the Metal2
  // space from every jumper
  auto clearOfJumpers = [&](const std::string& x) {
    std::vector<std::string> v;
    int reach = r.m2_w / 2 + r.m2_s;
    for (int n2 : t6)
      v.push_back(sx("or", sx("not", PRES2[n2]),
                     sx("or", sx("<=", sx("+", JHI[n2], G(reach)), x), sx(">=", JLO[n2], sx("+", x, G(reach))))));
    return andAll(v);
  };
  // the N-row line: one Metal2 bar per net over the Via1s of its straps
  std::map<int, std::string> MLO, MHI, MPRES, MGAP, MLOW;
  if (line) {
    std::vector<Ent0> lineEnts;
    int edgeM2 = roundUp((r.m2_s + 1) / 2, g);
    for (int n : t6) {
      std::vector<std::string> on, gap, low;
      for (auto& e : el)
        for (auto& [id, cond] : e.cand)
          if (id == n && e.onM2 != "false") {
            on.push_back(andAll({e.active, cond, e.onM2}));
            gap.push_back(andAll({e.active, cond, e.onM2, e.onGap}));
            low.push_back(andAll({e.active, cond, e.onM2, e.onLow}));
          }
      if (on.empty()) continue;
      std::string nm = std::to_string(n);
      MLO[n] = smt.intVar("mlo" + nm, 0, maxWidth / g);
      MHI[n] = smt.intVar("mhi" + nm, 0, maxWidth / g);
      MPRES[n] = orAll(on);
      MGAP[n] = orAll(gap);
      MLOW[n] = outerOk[0] ? orAll(low) : "false";
      for (auto& e : el)
        for (auto& [id, cond] : e.cand)
          if (id == n && e.onM2 != "false")
            smt.assertThat(sx("=>", andAll({e.active, cond, e.onM2}),
                              andAll({sx("<=", MLO[n], sx("-", e.col, G(T.m2ViaExt))),
                                      sx(">=", MHI[n], sx("+", e.col, G(T.m2ViaExt)))})));
      smt.assertThat(sx("=>", sx("not", MPRES[n]), andAll({sx("=", MLO[n], "0"), sx("=", MHI[n], "0")})));
      smt.assertThat(sx("=>", MPRES[n], andAll({sx(">=", MLO[n], G(edgeM2)), sx("<=", sx("+", MHI[n], G(edgeM2)), Wg),
                                                sx(">=", sx("-", MHI[n], MLO[n]), G(T.m2MinLen))})));
      wl.push_back(sx("-", MHI[n], MLO[n]));
      lineEnts.push_back({MLO[n], MHI[n], MPRES[n]});
    }
    for (size_t i = 0; i < lineEnts.size(); ++i)
      for (size_t j = i + 1; j < lineEnts.size(); ++j) {
        const Ent0 &a = lineEnts[i], &b = lineEnts[j];
        smt.assertThat(sx("=>", andAll({a.on, b.on}), sx("or", sx(">=", sx("-", b.lo, a.hi), G(r.m2_s)),
                                                         sx(">=", sx("-", a.lo, b.hi), G(r.m2_s)))));
      }
  }
  // a Via1 landing at x on a track near the N-row line keeps the Metal2 space from its bars
  auto clearOfLine = [&](const std::string& x) {
    std::vector<std::string> v;
    int reach = r.m2_w / 2 + r.m2_s;
    for (auto& [n2, lo2] : MLO)
      v.push_back(sx("or", sx("not", MPRES[n2]),
                     sx("or", sx("<=", sx("+", MHI[n2], G(reach)), x), sx(">=", lo2, sx("+", x, G(reach))))));
    return andAll(v);
  };
  for (int n : t6) {
    std::string nm = std::to_string(n);
    LO[n] = smt.intVar("lo" + nm, 0, maxWidth / g);
    HI[n] = smt.intVar("hi" + nm, 0, maxWidth / g);
    std::vector<std::string> pres, strap, strap2;
    for (auto& e : el)
      for (auto& [id, cond] : e.cand)
        if (id == n) {
          std::string on = andAll({e.active, cond, e.onGap});
          if (metal2) {  // the element sits on the first or the second piece
            std::string on2 = andAll({on, e.p1});
            on = andAll({on, sx("not", e.p1)});
            if (e.strap) strap2.push_back(on2);
            smt.assertThat(sx("=>", on2, andAll({sx("<=", LO2[n], e.lo), sx(">=", HI2[n], e.hi)})));
          }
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
    if (metal2) {
      const std::string &p2 = PRES2[n], &l2 = LO2[n], &h2 = HI2[n];
      int e1 = roundUp(r.m1_s / 2, g), e2 = roundUp((r.m2_s + 1) / 2, g);
      smt.assertThat(sx("=>", p2, PRES[n]));  // the second piece only beside a first one
      smt.assertThat(sx("=>", sx("not", p2), andAll({sx("=", l2, "0"), sx("=", h2, "0"), sx("=", JLO[n], "0"),
                                                     sx("=", JHI[n], "0"), sx("=", JX0[n], "0"), sx("=", JX1[n], "0")})));
      smt.assertThat(sx("=>", p2, andAll({sx(">=", l2, G(e1)), sx("<=", sx("+", h2, G(e1)), Wg)})));
      smt.assertThat(sx("=>", andAll({p2, sx("not", orAll(strap2))}), sx(">=", sx("-", h2, l2), G(T.minBar))));
      // the Via1s inside their pieces (Metal1 endcaps along the bar), the
      // jumper over both (Metal2 endcaps), its min area, clear of the cell edge
      smt.assertThat(sx("=>", p2, andAll({sx("<=", LO[n], sx("-", JX0[n], G(T.viaHalf))),
                                          sx(">=", HI[n], sx("+", JX0[n], G(T.viaHalf))),
                                          sx("<=", l2, sx("-", JX1[n], G(T.viaHalf))),
                                          sx(">=", h2, sx("+", JX1[n], G(T.viaHalf))),
                                          sx("<=", JLO[n], sx("-", JX0[n], G(T.m2ViaExt))),
                                          sx("<=", JLO[n], sx("-", JX1[n], G(T.m2ViaExt))),
                                          sx(">=", JHI[n], sx("+", JX0[n], G(T.m2ViaExt))),
                                          sx(">=", JHI[n], sx("+", JX1[n], G(T.m2ViaExt))),
                                          sx(">=", sx("-", JHI[n], JLO[n]), G(T.m2MinLen)),
                                          sx(">=", JLO[n], G(e2)), sx("<=", sx("+", JHI[n], G(e2)), Wg)})));
      wl.push_back(sx("-", h2, l2));
      wl.push_back(sx("-", JHI[n], JLO[n]));
    }
    // a signal pin offers two Metal2 access points: a strap on a Metal2 track,
    // or a bar that covers two Metal2 tracks
    std::string dir = c.pinDir(netName[n]);
    if ((dir == "input" || dir == "output" || dir == "inout") && !c.isBias(netName[n])) {
      std::vector<std::string> ok;
      for (auto& e : el)
        if (e.strap)
          for (auto& [id, cond] : e.cand)
            if (id == n) {
              // a Via1 with its endcaps at two Metal1 track heights within the strap
              std::vector<std::string> spans;
              for (int gp = 0; gp < 2; ++gp)
                for (int ot = 0; ot < 2; ++ot) {
                  int lo = e.cBot, hi = e.cTop;
                  if (e.outer == 0) { if (ot) lo = T.lowY - T.lowHalf; if (gp) hi = T.yMid + T.barHalf; }
                  else { if (gp) lo = T.yMid - T.barHalf; if (ot) hi = T.highY + T.lowHalf; }
                  // tracks clear of all Metal2 whatever its x, near the gap (clear
                  // of the jumpers only where none runs), near the N-row line
                  int tracks = 0, nf = 0, ng = 0, nl = 0;
                  for (int y = 0; y <= T.H; y += r.m1_pitch)
                    if (y - T.viaHalf >= lo && y + T.viaHalf <= hi) {
                      ++tracks;
                      if (metal2 && std::abs(y - T.yMid) < T.m2Clear) ++ng;
                      else if (line && std::abs(y - T.m2Y) < T.m2Clear) ++nl;
                      else ++nf;
                    }
                  std::string sel = andAll({gp ? e.onGap : sx("not", e.onGap), ot ? e.onLow : sx("not", e.onLow)});
                  if (tracks >= 2 && (!metal2 || nf >= 2))
                    spans.push_back(sel);
                  else if (tracks >= 2) {
                    std::vector<std::string> alt;
                    if (nf + ng >= 2 && ng) alt.push_back(clearOfJumpers(e.col));
                    if (nf + nl >= 2 && nl) alt.push_back(clearOfLine(e.col));
                    if (nf + ng < 2 && nf + nl < 2) alt.push_back(andAll({clearOfJumpers(e.col), clearOfLine(e.col)}));
                    spans.push_back(andAll({sel, orAll(alt)}));
                  }
                }
              ok.push_back(andAll({e.active, cond, sx("=", sx("mod", e.col, num(T.site / g)), "0"), orAll(spans)}));
            }
      std::string k = smt.intVar("k" + nm, 0, maxSites);
      std::string x0 = sx("*", num(T.site / g), k), x1 = sx("*", num(T.site / g), sx("+", k, "1"));
      if (!metal2)
        ok.push_back(andAll({sx("<=", LO[n], sx("-", x0, G(T.viaHalf))), sx(">=", HI[n], sx("+", x1, G(T.viaHalf)))}));
      else  // on either piece, the landings clear of every jumper
        ok.push_back(andAll({sx("or", andAll({sx("<=", LO[n], sx("-", x0, G(T.viaHalf))), sx(">=", HI[n], sx("+", x1, G(T.viaHalf)))}),
                                    andAll({PRES2[n], sx("<=", LO2[n], sx("-", x0, G(T.viaHalf))),
                                            sx(">=", HI2[n], sx("+", x1, G(T.viaHalf)))})),
                             clearOfJumpers(x0), clearOfJumpers(x1)}));
      smt.assertThat(orAll(ok));
    }
  }
  // outer bars: nets whose straps meet beside their row (o = 0 under the N
  // row, 1 over the P row); a net on two tracks joins them through a strap
  // that reaches both, or through a gate it contacts
  std::map<int, std::string> LLO[2], LHI[2], LPRES[2], BOTH[2];
  std::vector<Ent0> lowEnts[2];
  for (int o = 0; o < 2; ++o) {
    if (!outerOk[o]) continue;
    for (int n : t6) {
      std::vector<std::string> on, both;
      for (auto& e : el)
        for (auto& [id, cond] : e.cand)
          if (id == n && e.outer == o && e.onLow != "false") {
            on.push_back(andAll({e.active, cond, e.onLow}));
            if (e.strap) both.push_back(andAll({e.active, cond, e.onLow, e.onGap}));
          }
      if (on.empty()) continue;
      std::string nm = std::to_string(o) + "_" + std::to_string(n);
      LLO[o][n] = smt.intVar("llo" + nm, 0, maxWidth / g);
      LHI[o][n] = smt.intVar("lhi" + nm, 0, maxWidth / g);
      LPRES[o][n] = orAll(on);
      for (auto& e : el)
        for (auto& [id, cond] : e.cand)
          if (id == n && e.outer == o && e.onLow != "false")
            smt.assertThat(sx("=>", andAll({e.active, cond, e.onLow}),
                              andAll({sx("<=", LLO[o][n], e.lowLo()), sx(">=", LHI[o][n], e.lowHi())})));
      smt.assertThat(sx("=>", sx("not", LPRES[o][n]), andAll({sx("=", LLO[o][n], "0"), sx("=", LHI[o][n], "0")})));
      BOTH[o][n] = orAll(both);
      smt.assertThat(sx("=>", LPRES[o][n], sx(">=", LLO[o][n], G(roundUp(r.m1_s / 2, g)))));
      smt.assertThat(sx("=>", LPRES[o][n], sx("<=", sx("+", LHI[o][n], G(roundUp(r.m1_s / 2, g))), Wg)));
      wl.push_back(sx("-", LHI[o][n], LLO[o][n]));
      lowEnts[o].push_back({LLO[o][n], LHI[o][n], LPRES[o][n]});
    }
    for (auto& o2 : lowObst[o]) lowEnts[o].push_back({o2.lo, o2.hi, o2.on});
  }
  // the bias net climbs from its gap bar to Metal3 through a via on a Metal2 track
  std::vector<std::string> kb;
  for (size_t i = 0; i < c.biases.size(); ++i) {
    int n = netId.at(c.biases[i]);
    if (!t6.count(n)) throw Error(c.path + ": bias net '" + c.biases[i] + "' drives no gate");
    kb.push_back(smt.intVar("kbias" + std::to_string(i), 0, maxSites));
    smt.assertThat(sx("<=", LO[n], sx("-", sx("*", num(T.site / g), kb[i]), G(T.viaHalf))));
    smt.assertThat(sx(">=", HI[n], sx("+", sx("*", num(T.site / g), kb[i]), G(T.viaHalf))));
    smt.assertThat(PRES[n]);
    for (size_t j = 0; j < i; ++j) smt.assertThat(sx("not", sx("=", kb[i], kb[j])));  // one Metal2 stub a track
  }
  // nets that need the gap track must be on it (a net whose pieces are all there)
  // Connectivity of every net: its gap bar is the root; the low bar joins it
  // through a strap on both tracks or through a gate it contacts; every gate
  // reaches a contact on a bar, directly or over poly bridges. Ranks that
  // decrease towards the root rule out cycles.
  // Roots: the gap bar if the net has one, else an outer bar (the low one first).
  // With the N-row line its bar is a node too: joined to the gap and low
  // bars through a strap that carries its Via1 and reaches that track; it is
  // the root only where the net has no Metal1 bar.
  std::map<int, std::string> RG, RL[2], RM;
  for (int n : t6)
    if (MPRES.count(n)) RM[n] = smt.intVar("rm" + std::to_string(n), 0, 2 * S + 4);
  for (int n : t6) {
    RG[n] = smt.intVar("rg" + std::to_string(n), 0, 2 * S + 4);
    smt.assertThat(sx("=>", PRES[n], sx("=", RG[n], "0")));
    for (int o = 0; o < 2; ++o) {
      if (!LPRES[o].count(n)) continue;
      RL[o][n] = smt.intVar("rl" + std::to_string(o) + "_" + std::to_string(n), 0, 2 * S + 4);
      std::vector<std::string> link{andAll({PRES[n], BOTH[o][n], sx(">", RL[o][n], RG[n])})};
      if (o == 0 && MPRES.count(n)) link.push_back(andAll({MLOW[n], sx("<", RM[n], RL[o][n])}));
      for (int s = 0; s < S; ++s)
        if (netId.at(stacks[s].gate) == n && outerOf(s) == o)
          link.push_back(andAll({HL[s], sx("<", D[s], RL[o][n])}));
      std::string otherRoot = o && LPRES[0].count(n) ? LPRES[0][n] : "false";
      std::string root = andAll({sx("not", PRES[n]), sx("not", otherRoot)});
      smt.assertThat(sx("=>", andAll({LPRES[o][n], root}), sx("=", RL[o][n], "0")));
      smt.assertThat(sx("=>", andAll({LPRES[o][n], sx("not", root)}), andAll({sx(">=", RL[o][n], "1"), orAll(link)})));
    }
    if (MPRES.count(n)) {
      std::vector<std::string> bars{PRES[n]}, link{andAll({MGAP[n], sx(">", RM[n], RG[n])})};
      for (int o = 0; o < 2; ++o)
        if (LPRES[o].count(n)) bars.push_back(LPRES[o][n]);
      if (RL[0].count(n)) link.push_back(andAll({MLOW[n], sx(">", RM[n], RL[0][n])}));
      std::string root = sx("not", orAll(bars));
      smt.assertThat(sx("=>", andAll({MPRES[n], root}), sx("=", RM[n], "0")));
      smt.assertThat(sx("=>", andAll({MPRES[n], sx("not", root)}), andAll({sx(">=", RM[n], "1"), orAll(link)})));
    }
  }
  for (int s = 0; s < S; ++s) {
    int n = netId.at(stacks[s].gate);
    std::vector<std::string> via;
    if (stacks[s].tie) via.push_back(HP[s]);
    else {
      via.push_back(andAll({HG[s], sx(">", D[s], RG[n])}));
      if (RL[outerOf(s)].count(n)) via.push_back(andAll({HL[s], sx(">", D[s], RL[outerOf(s)][n])}));
    }
    for (auto* brs : {&BR, &BRL})
      for (auto& [k, br] : *brs) {
        int o2 = k.first == s ? k.second : k.second == s ? k.first : -1;
        if (o2 >= 0) via.push_back(andAll({br, sx("<", D[o2], D[s])}));
      }
    smt.assertThat(orAll(via));
  }
  // separation on the gap track
  std::vector<Ent0> ents;
  for (int n : t6) ents.push_back({LO[n], HI[n], PRES[n]});
  if (metal2) {
    for (int n : t6) ents.push_back({LO2[n], HI2[n], PRES2[n]});
    std::vector<Ent0> m2;
    for (int n : t6) m2.push_back({JLO[n], JHI[n], PRES2[n]});
    int stubHalf = std::max(r.m2_w, r.v1_w + 2 * r.v2_encl) / 2;
    for (auto& k : kb)
      m2.push_back({sx("-", sx("*", num(T.site / g), k), G(stubHalf)), sx("+", sx("*", num(T.site / g), k), G(stubHalf)), "true"});
    for (size_t i = 0; i < m2.size(); ++i)
      for (size_t j = i + 1; j < m2.size(); ++j) {
        const Ent0 &a = m2[i], &b = m2[j];
        if (a.on == "true" && b.on == "true") continue;  // stubs: one a Metal2 track
        smt.assertThat(sx("=>", andAll({a.on, b.on}), sx("or", sx(">=", sx("-", b.lo, a.hi), G(r.m2_s)),
                                                         sx(">=", sx("-", a.lo, b.hi), G(r.m2_s)))));
      }
  }
  for (size_t i = 0; i < obstacles.size(); ++i) ents.push_back({obstacles[i].first, obstacles[i].second, obstacleActive[i]});
  for (auto* track : {&ents, &lowEnts[0], &lowEnts[1]})
    for (size_t i = 0; i < track->size(); ++i)
      for (size_t j = i + 1; j < track->size(); ++j) {
        const Ent0 &a = (*track)[i], &b = (*track)[j];
        smt.assertThat(sx("=>", andAll({a.on, b.on}), sx("or", sx(">=", sx("-", b.lo, a.hi), G(r.m1_s)),
                                                         sx(">=", sx("-", a.lo, b.hi), G(r.m1_s)))));
      }
  // ---- solve ----------------------------------------------------------------
  // 1. the narrowest width (z3 proves the optimum); 2. the same problem with
  // one site less, kept as a separate unsatisfiable file; 3. at that width the
  // shortest wiring z3 finds within a fixed resource limit (deterministic,
  // unlike a time limit), or the width solution if it finds none.
  st.vars = smt.vars();
  st.asserts = smt.asserts();
  std::string smtPath = o.smtDir + "/" + c.name + ".smt2";
  writeFileAtomic(smtPath, smt.text("", {ns}));
  Model m = runZ3(o.z3, smtPath, o.timeout);
  st.seconds = m.seconds;
  if (!m.sat && !m.unknown && level < 2) throw Unsat(c.path + ": unsatisfiable with Metal1 alone");
  if (!m.sat) throw Error(c.path + ": unsatisfiable: the cell does not fit the template (see " + smtPath + ")");
  st.sites = (int)m.i("ns");
  if (o.prove && !c.sites && st.sites > 1) {
    std::string proofPath = o.smtDir + "/" + c.name + ".minimal.smt2";
    writeFileAtomic(proofPath, smt.text("(assert (<= ns " + std::to_string(st.sites - 1) + "))\n", {}));
    Model pm = runZ3(o.z3, proofPath, o.timeout);
    st.proofSeconds = pm.seconds;
    st.provenMinimal = !pm.sat && !pm.unknown;
  }
  std::string wirePath = o.smtDir + "/" + c.name + ".wire.smt2";
  writeFileAtomic(wirePath, smt.text("(assert (= ns " + std::to_string(st.sites) + "))\n", {sumAll(wl)}, o.rlimit));
  Model wm = runZ3(o.z3, wirePath, o.timeout);
  st.seconds += wm.seconds;
  if (wm.ints.count("ns")) {
    m = wm;
    st.wireOptimal = wm.sat;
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
  struct ColHalf { int net = -1, y0 = 0, y1 = 0; bool gap = false, outer = false, via = false; };
  std::map<int, std::pair<ColHalf, ColHalf>> cols;
  auto net0 = [&](const Finger* f, bool flip, int j) {  // column j: flip=false starts with the source
    bool src = ((j % 2) == 1) == flip;
    return netId.at(src ? f->m->s : f->m->d);
  };
  struct Act { int s, half, x, y0, y1; };
  std::vector<Act> acts;
  for (int s = 0; s < S; ++s) {
    const Stack& k = stacks[s];
    int x = xs(X[s]);
    int yLo = k.N ? 0 : T.pActBot - r.gat_endcap, yHi = k.P ? 0 : T.nActTop + r.gat_endcap;
    for (int half = 0; half < 2; ++half) {
      const Finger* f = half ? k.P : k.N;
      if (!f) continue;
      bool flip = m.b(half ? FP[s] : FN[s]);
      int y0 = half ? T.pActBot : T.nActTop - f->w, y1 = half ? T.pActBot + f->w : T.nActTop;
      acts.push_back({s, half, x, y0, y1});
      if (half) yHi = y1 + r.gat_endcap; else yLo = y0 - r.gat_endcap;
      for (int j = 0; j <= k.nf; ++j) {
        int cxj = x - k.dGC + 2 * j * k.dGC;
        ColHalf& ch = half ? cols[cxj].second : cols[cxj].first;
        int n = net0(f, flip, j);
        if (ch.net >= 0 && ch.net != n) throw Error(c.path + ": internal: two nets in one column");
        if (ch.net < 0) { ch.y0 = y0; ch.y1 = y1; }
        ch.net = n;
        // contacts of a shared column stay within both diffusions
        ch.y0 = std::max(ch.y0, y0);
        ch.y1 = std::min(ch.y1, y1);
        auto tr = strapTracks.find({s, half, j});
        if (tr == strapTracks.end()) ch.gap = true;
        else { ch.gap |= m.b(tr->second.first); ch.outer |= m.b(tr->second.second); }
        auto tv = strapVias.find({s, half, j});
        if (tv != strapVias.end()) ch.via |= m.b(tv->second);
      }
    }
    bool outer = m.b(PD[s]);
    for (auto& [key, br] : BRL)
      if ((key.first == s || key.second == s) && m.b(br)) outer = true;
    if (outer && outerOf(s) == 0) yLo = std::min(yLo, T.lowY - T.padBandHalf);  // to the contact or bridge beside the row
    if (outer && outerOf(s) == 1) yHi = std::max(yHi, T.highY + T.padBandHalf);
    for (int i = 0; i < k.nf; ++i) L.add(kGatPoly, {x + 2 * i * k.dGC - k.L / 2, yLo, x + 2 * i * k.dGC + k.L / 2, yHi});
    if (k.nf > 1) {  // the fingers of a device are joined by poly between the rows
      auto [y0, y1] = yRange(k.N && k.P ? kBridgeNP : k.N ? kBridgeN : kBridgeP);
      L.add(kGatPoly, {x - k.L / 2, y0, x + k.span + k.L / 2, y1});
    }
    if (m.b(HP[s])) {
      bool left = m.b(PL[s]);
      bool pdown = m.b(PD[s]);
      int off = pdown ? k.padOffLow : k.padOff;
      int xg = left ? x : x + k.span;  // the outer gate on the contact's side
      int cx = left ? xg - off : xg + off;
      int lo = left ? xg - k.reach(pdown) : xg - k.L / 2;
      int hi = left ? xg + k.L / 2 : xg + k.reach(pdown);
      int yOuter = outerOf(s) ? T.highY : T.lowY;
      int yc = m.b(PD[s]) ? yOuter : T.yMid;
      L.add(kGatPoly, {lo, yc - T.padBandHalf, hi, yc + T.padBandHalf});
      L.add(kCont, {cx - r.cnt_w / 2, yc - r.cnt_w / 2, cx + r.cnt_w / 2, yc + r.cnt_w / 2});
      if (m.b(PD[s]))
        L.add(kMetal1, {cx - r.cnt_w / 2 - r.m1_endcap, yOuter - T.lowHalf, cx + r.cnt_w / 2 + r.m1_endcap, yOuter + T.lowHalf},
              k.gate);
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
      if (b.x + kb.span + kb.dGC == a.x - k.dGC) nb[0] = &b;
      if (b.x - kb.dGC == a.x + k.span + k.dGC) nb[1] = &b;
    }
    for (auto* b : nb)
      if (b) for (int y : {b->y0, b->y1}) if (y > a.y0 && y < a.y1) ys.push_back(y);
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    for (size_t i = 0; i + 1 < ys.size(); ++i) {
      int ym = (ys[i] + ys[i + 1]) / 2;
      int xl = a.x - k.dGC - T.actExt, xr = a.x + k.span + k.dGC + T.actExt;
      if (nb[0] && (ym < nb[0]->y0 || ym > nb[0]->y1))
        xl = nb[0]->x + stacks[nb[0]->s].span + stacks[nb[0]->s].L / 2 + r.gat_to_act;
      if (nb[1] && (ym < nb[1]->y0 || ym > nb[1]->y1)) xr = nb[1]->x - stacks[nb[1]->s].L / 2 - r.gat_to_act;
      L.add(kActiv, {xl, ys[i], xr, ys[i + 1]});
    }
  }
  for (auto* brs : {&BR, &BRL})
    for (auto& [key, br] : *brs)
      if (m.b(br)) {
        const Stack &a = stacks[key.first], &b = stacks[key.second];
        PolyY by = brs == &BRL ? (outerOf(key.first) ? kBridgeHigh : kBridgeLow)
                   : !a.P && !b.P ? kBridgeN : !a.N && !b.N ? kBridgeP : kBridgeNP;
        auto [y0, y1] = yRange(by);
        // from the outer gate edges: no inner corner narrower than the poly width
        L.add(kGatPoly, {xs(X[key.first]) - a.L / 2, y0, xs(X[key.second]) + b.span + b.L / 2, y1});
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
        if (half) L.add(kMetal1, {x - T.strapHalf, ch.gap ? T.yMid - T.barHalf : bot, x + T.strapHalf,
                                  ch.outer ? T.highY + T.lowHalf : top}, nn);
        else if (!ch.via) L.add(kMetal1, {x - T.strapHalf, ch.outer ? T.lowY - T.lowHalf : bot, x + T.strapHalf,
                             ch.gap ? T.yMid + T.barHalf : top}, nn);
        else {  // the strap carries the Via1 to the N-row line
          int y0 = std::min(ch.outer ? T.lowY - T.lowHalf : bot, T.m2Y - T.viaHalf);
          int y1 = std::max(ch.gap ? T.yMid + T.barHalf : top, T.m2Y + T.viaHalf);
          L.add(kMetal1, {x - T.strapHalf, y0, x + T.strapHalf, y1}, nn);
          L.add(kVia1, {x - r.v1_w / 2, T.m2Y - r.v1_w / 2, x + r.v1_w / 2, T.m2Y + r.v1_w / 2});
        }
      }
    }
  }
  for (int n : t6)
    if (m.i(HI[n]) > m.i(LO[n]))
      L.add(kMetal1, {xs(LO[n]), T.yMid - T.barHalf, xs(HI[n]), T.yMid + T.barHalf}, netName[n]);
  if (metal2)  // second pieces and their jumpers (Metal2 is a blockage in the LEF)
    for (int n : t6)
      if (m.i(HI2[n]) > m.i(LO2[n])) {
        L.add(kMetal1, {xs(LO2[n]), T.yMid - T.barHalf, xs(HI2[n]), T.yMid + T.barHalf}, netName[n]);
        for (auto* jx : {&JX0[n], &JX1[n]}) {
          int x = xs(*jx);
          L.add(kVia1, {x - r.v1_w / 2, T.yMid - r.v1_w / 2, x + r.v1_w / 2, T.yMid + r.v1_w / 2});
        }
        L.add(kMetal2, {xs(JLO[n]), T.yMid - T.m2Half, xs(JHI[n]), T.yMid + T.m2Half});
      }
  for (size_t i = 0; i < c.biases.size(); ++i) {
    const std::string& bias = c.biases[i];
    int y = T.biasY + c.biasTracks[i] * r.m3_pitch;  // one Metal3 track a bias line
    int xv = (int)m.i(kb[i]) * T.site;
    int stubHalf = std::max(r.m2_w, r.v1_w + 2 * r.v2_encl) / 2;
    int viaExt = std::max(r.v1_w, r.v2_w) / 2 + r.v2_endcap;
    L.add(kVia1, {xv - r.v1_w / 2, T.yMid - r.v1_w / 2, xv + r.v1_w / 2, T.yMid + r.v1_w / 2});
    L.add(kMetal2, {xv - stubHalf, T.yMid - viaExt, xv + stubHalf, y + viaExt}, bias);
    L.add(kVia2, {xv - r.v2_w / 2, y - r.v2_w / 2, xv + r.v2_w / 2, y + r.v2_w / 2});
    L.add(kMetal3, {0, y - r.m3_w / 2, W, y + r.m3_w / 2}, bias);
    L.biases.push_back(bias);
  }
  for (int o = 0; o < 2; ++o)
    for (auto& [n, lo] : LLO[o])
      if (m.i(LHI[o][n]) > m.i(lo)) {
        int y = o ? T.highY : T.lowY;
        L.add(kMetal1, {xs(lo), y - T.lowHalf, xs(LHI[o][n]), y + T.lowHalf}, netName[n]);
      }
  for (auto& [n, lo] : MLO)  // N-row line bars: blockage in the LEF (OBS)
    if (m.i(MHI[n]) > m.i(lo)) L.add(kMetal2, {xs(lo), T.m2Y - T.m2Half, xs(MHI[n]), T.m2Y + T.m2Half});
  st.wirelength = 0;
  for (auto& [n, lo] : MLO) st.wirelength += (m.i(MHI[n]) - m.i(lo)) * g;
  for (int n : t6) st.wirelength += (m.i(HI[n]) - m.i(LO[n])) * g;
  if (metal2)
    for (int n : t6) st.wirelength += (m.i(HI2[n]) - m.i(LO2[n]) + m.i(JHI[n]) - m.i(JLO[n])) * g;
  for (int o = 0; o < 2; ++o)
    for (auto& [n, lo] : LLO[o]) st.wirelength += (m.i(LHI[o][n]) - m.i(lo)) * g;
  // pins: Metal1 pin shapes and labels on every shape of a pin net
  // (the bias net is pinned on its Metal3 line only)
  std::vector<Shape> pinShapes;
  for (auto& sh : L.shapes) {
    if (sh.l.datatype != 0 || !c.isPin(sh.net)) continue;
    bool bias = c.isBias(sh.net);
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
