#include "draw.hpp"
#include "bandties.hpp"
#include "error.hpp"
#include <algorithm>
#include <climits>

namespace bd {

namespace {
// a column's half (N or P): its net, its contacts' y-range and its strap's tracks
// (band: the band track its strap ends on, the highest of an N column's stacks, the lowest of a P column's)
struct ColHalf { int net = -1, y0 = 0, y1 = 0; bool gap = false, outer = false, via = false; int band = -1; };
using Columns = std::map<int, std::pair<ColHalf, ColHalf>>;  // x -> N half, P half
struct Act { int s, half, x, y0, y1; };                      // one finger's diffusion

struct Draw {
  const CellModel& M;
  const Model& m;
  CellLayout& L;
  const Rules& r;
  const Template& T;
  int g, W, H;
  int xs(const std::string& v) const { return (int)(m.i(v) * g); }
};
}  // namespace

// template background: rails, wells, implant, ties
static void drawBackground(const Draw& d) {
  const Rules& r = d.r;
  const Template& T = d.T;
  CellLayout& L = d.L;
  const int W = d.W, H = d.H;
  L.add(kMetal1, {0, -T.railHalf, W, T.railHalf}, "VSS");
  L.add(kMetal1, {0, H - T.railHalf, W, H + T.railHalf}, "VDD");
  L.add(kNWell, {-T.nwExt, T.yMid, W + T.nwExt, T.nwTop});
  L.add(kPSD, {T.edge - T.actExt - r.psd_encl_pact, T.yMid, W - T.edge + T.actExt + r.psd_encl_pact, T.psdTop});
  if (d.M.c.taps) {
    L.add(kActiv, {0, -T.tapActHalf, W, T.tapActHalf});
    L.add(kActiv, {0, H - T.tapActHalf, W, H + T.tapActHalf});
    L.add(kPSD, {-r.psd_encl_ptie, -T.tapPsdHalf, W + r.psd_encl_ptie, T.tapPsdHalf});
    for (int x = T.site / 2; x < W; x += T.site) {
      L.add(kCont, {x - r.cnt_w / 2, -r.cnt_w / 2, x + r.cnt_w / 2, r.cnt_w / 2});
      L.add(kCont, {x - r.cnt_w / 2, H - r.cnt_w / 2, x + r.cnt_w / 2, H + r.cnt_w / 2});
    }
  }
}

// column j of row `half` of stack s is a bare diffusion
static bool bare(const Draw& d, int s, int half, int j) {
  auto it = d.M.sv.bare.find({s, half, j});
  if (it == d.M.sv.bare.end()) return false;
  for (auto& mg : it->second)
    if (d.m.b(mg)) return true;
  return false;
}

// the band track the strap of column j of row `half` of stack s ends on (-1: a rail
// column; a column that may be either keeps its track variable, read only for a signal)
static int bandEnd(const Draw& d, int s, int half, int j) {
  for (auto& b : d.M.band.straps)
    if (b.s == s && b.half == half && b.j == j) return (int)d.m.i(b.bt);
  return -1;
}

// Stack s's fingers into acts and its columns into cols; returns the y-range
// of its gate lines (over its rows, with the gate endcap)
static std::pair<int, int> stackColumns(const Draw& d, int s, Columns& cols, std::vector<Act>& acts) {
  const CellModel& M = d.M;
  const Stack& k = M.fold.stacks[s];
  const Rules& r = d.r;
  const Template& T = d.T;
  int x = d.xs(M.sv.X[s]);
  int yLo = k.N ? 0 : T.pActBot - r.gat_endcap, yHi = k.P ? 0 : T.nActTop + r.gat_endcap;
  for (int half = 0; half < 2; ++half) {
    const Finger* f = half ? k.P : k.N;
    if (!f) continue;
    bool flip = d.m.b(half ? M.sv.FP[s] : M.sv.FN[s]);
    auto [y0, y1] = fingerY(T, half, f->w);
    acts.push_back({s, half, x, y0, y1});
    if (half) yHi = y1 + r.gat_endcap; else yLo = y0 - r.gat_endcap;
    for (int j = 0; j <= k.nf; ++j) {
      if (bare(d, s, half, j)) continue;  // a series net's bare diffusion: no contact
      int cxj = x - k.dGC + 2 * j * k.dGC;
      ColHalf& ch = half ? cols[cxj].second : cols[cxj].first;
      bool src = ((j % 2) == 1) == flip;  // column j: flip=false starts with the source
      int n = M.nets.of(src ? f->m->s : f->m->d);
      if (ch.net >= 0 && ch.net != n) throw Error(M.c.path + ": internal: two nets in one column");
      if (ch.net < 0) { ch.y0 = y0; ch.y1 = y1; }
      ch.net = n;
      // contacts of a shared column stay within both diffusions
      ch.y0 = std::max(ch.y0, y0);
      ch.y1 = std::min(ch.y1, y1);
      auto tr = M.tracks.strapTracks.find({s, half, j});
      if (tr == M.tracks.strapTracks.end()) ch.gap = true;
      else { ch.gap |= d.m.b(tr->second.first); ch.outer |= d.m.b(tr->second.second); }
      auto tv = M.tracks.strapVias.find({s, half, j});
      if (tv != M.tracks.strapVias.end()) ch.via |= d.m.b(tv->second);
      int be = bandEnd(d, s, half, j);
      if (be >= 0) ch.band = ch.band < 0 ? be : half ? std::min(ch.band, be) : std::max(ch.band, be);
    }
  }
  return {yLo, yHi};
}

// the gate contact of stack s (at its gate x, on the gap or outer track), with
// its pad poly, and for a tied gate the strap to the rail
// band model: the contact at CX on its band track, the pad poly from the gate lines to it
static void drawBandContact(const Draw& d, int s, int x) {
  const Stack& k = d.M.fold.stacks[s];
  const Rules& r = d.r;
  int cx = d.xs(d.M.sv.CX[s]), yc = d.T.bandY[d.m.i(d.M.band.contacts[s].gt)];
  int reach = k.cntHalf + k.cntEncl;
  int lo = std::min(cx - reach, x - k.L / 2), hi = std::max(cx + reach, x + k.span + k.L / 2);
  d.L.add(kGatPoly, {lo, yc - d.T.padBandHalf, hi, yc + d.T.padBandHalf});
  d.L.add(kCont, {cx - r.cnt_w / 2, yc - r.cnt_w / 2, cx + r.cnt_w / 2, yc + r.cnt_w / 2});
  if (k.tie) {  // its tie strap to the rail (bandties.hpp)
    auto [y0, y1] = tieStrapY(d.T, r, k.tie, d.m.i(d.M.band.contacts[s].gt));
    d.L.add(kMetal1, {cx - r.cnt_w / 2, y0, cx + r.cnt_w / 2, y1}, k.gate);
  }
}

static void drawGateContact(const Draw& d, int s, int x) {
  const CellModel& M = d.M;
  if (d.T.hug) return drawBandContact(d, s, x);
  const Stack& k = M.fold.stacks[s];
  const Rules& r = d.r;
  const Template& T = d.T;
  bool left = d.m.b(M.sv.PL[s]);
  bool pdown = d.m.b(M.sv.PD[s]);
  int off = pdown ? k.padOffLow : k.padOff;
  int xg = left ? x : x + k.span;  // the outer gate on the contact's side
  int cx = left ? xg - off : xg + off;
  int lo = left ? xg - k.reach(pdown) : xg - k.L / 2;
  int hi = left ? xg + k.L / 2 : xg + k.reach(pdown);
  int yOuter = outerOf(k) ? T.highY : T.lowY;
  int yc = pdown ? yOuter : T.yMid;
  d.L.add(kGatPoly, {lo, yc - T.padBandHalf, hi, yc + T.padBandHalf});
  d.L.add(kCont, {cx - r.cnt_w / 2, yc - r.cnt_w / 2, cx + r.cnt_w / 2, yc + r.cnt_w / 2});
  if (pdown)
    d.L.add(kMetal1, {cx - r.cnt_w / 2 - r.m1_endcap, yOuter - T.lowHalf, cx + r.cnt_w / 2 + r.m1_endcap, yOuter + T.lowHalf},
            k.gate);
  if (k.tie > 0) d.L.add(kMetal1, {cx - r.cnt_w / 2, T.yMid - T.barHalf, cx + r.cnt_w / 2, d.H}, "VDD");
  if (k.tie < 0) d.L.add(kMetal1, {cx - r.cnt_w / 2, 0, cx + r.cnt_w / 2, T.yMid + T.barHalf}, "VSS");
}

// band model: the y-range of stack s's pad (if it has one)
static std::pair<int, int> bandPadY(const Draw& d, int s) {
  if (!d.m.b(d.M.sv.HP[s])) return {INT_MAX, INT_MIN};
  int yc = d.T.bandY[d.m.i(d.M.band.contacts[s].gt)];
  return {yc - d.T.padBandHalf, yc + d.T.padBandHalf};
}

// band model: a gap bridge's y-range, stretched over the pads of its two
// stacks (a pad a track beside a bridge of its gate would leave a poly notch
// narrower than Gat.b; the model keeps other gates clear of the whole band)
static std::pair<int, int> bandBridgeY(const Draw& d, int l, int rr) {
  const auto& st = d.M.fold.stacks;
  auto [y0, y1] = polyYRange(gapBridgeY(st[l], st[rr]), d.T, d.r);
  for (int s : {l, rr}) {
    auto [p0, p1] = bandPadY(d, s);
    y0 = std::min(y0, p0);
    y1 = std::max(y1, p1);
  }
  return {y0, y1};
}

// band model: the y-range stack s's lines must reach (its pad, its bridges)
static std::pair<int, int> bandPolyY(const Draw& d, int s) {
  auto [y0, y1] = bandPadY(d, s);
  for (auto& [key, br] : d.M.poly.BR)
    if ((key.first == s || key.second == s) && d.m.b(br)) {
      auto [b0, b1] = bandBridgeY(d, key.first, key.second);
      y0 = std::min(y0, b0);
      y1 = std::max(y1, b1);
    }
  return {y0, y1};
}

// the gate lines of stack s, the poly joining its fingers, its gate contact
static void drawGate(const Draw& d, int s, int yLo, int yHi) {
  const CellModel& M = d.M;
  const Stack& k = M.fold.stacks[s];
  const Template& T = d.T;
  int x = d.xs(M.sv.X[s]);
  bool outer = d.m.b(M.sv.PD[s]);
  for (auto& [key, br] : M.poly.BRL)
    if ((key.first == s || key.second == s) && d.m.b(br)) outer = true;
  if (outer && outerOf(k) == 0) yLo = std::min(yLo, T.lowY - T.padBandHalf);  // to the contact or bridge beside the row
  if (outer && outerOf(k) == 1) yHi = std::max(yHi, T.highY + T.padBandHalf);
  if (T.hug) {  // band: the lines run on to the contact's track and the bridges
    auto [b0, b1] = bandPolyY(d, s);
    yLo = std::min(yLo, b0);
    yHi = std::max(yHi, b1);
  }
  for (int i = 0; i < k.nf; ++i) d.L.add(kGatPoly, {x + 2 * i * k.dGC - k.L / 2, yLo, x + 2 * i * k.dGC + k.L / 2, yHi});
  if (k.nf > 1 && !(T.hug && d.m.b(M.sv.HP[s]))) {  // (a band pad spans the fingers itself)  // the fingers of a device are joined by poly between the rows
    auto [y0, y1] = polyYRange(k.N && k.P ? kBridgeNP : k.N ? kBridgeN : kBridgeP, T, d.r);
    d.L.add(kGatPoly, {x - k.L / 2, y0, x + k.span + k.L / 2, y1});
  }
  if (d.m.b(M.sv.HP[s])) drawGateContact(d, s, x);
}

// Activ: where a neighbour sharing a column has a shorter diffusion, our
// diffusion beyond its end keeps the poly-to-Activ space from its gate
static void drawActiv(const Draw& d, const std::vector<Act>& acts) {
  const auto& stacks = d.M.fold.stacks;
  const Rules& r = d.r;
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
      int xl = a.x - k.dGC - d.T.actExt, xr = a.x + k.span + k.dGC + d.T.actExt;
      if (nb[0] && (ym < nb[0]->y0 || ym > nb[0]->y1))
        xl = nb[0]->x + stacks[nb[0]->s].span + stacks[nb[0]->s].L / 2 + r.gat_to_act;
      if (nb[1] && (ym < nb[1]->y0 || ym > nb[1]->y1)) xr = nb[1]->x - stacks[nb[1]->s].L / 2 - r.gat_to_act;
      for (auto& mg : d.M.sv.merges)  // a bare diffusion runs on to the neighbour's gate (as wide: one rectangle)
        if (mg.half == a.half && d.m.b(mg.on)) {
          if (mg.l == a.s) xr = std::max(xr, d.xs(d.M.sv.X[mg.r]));
          if (mg.r == a.s) xl = std::min(xl, d.xs(d.M.sv.X[mg.l]) + stacks[mg.l].span);
        }
      d.L.add(kActiv, {xl, ys[i], xr, ys[i + 1]});
    }
  }
}

static void drawBridges(const Draw& d) {
  const CellModel& M = d.M;
  for (auto* brs : {&M.poly.BR, &M.poly.BRL})
    for (auto& [key, br] : *brs)
      if (d.m.b(br)) {
        const Stack &a = M.fold.stacks[key.first], &b = M.fold.stacks[key.second];
        PolyY by = brs == &M.poly.BRL ? (outerOf(a) ? kBridgeHigh : kBridgeLow) : gapBridgeY(a, b);
        auto [y0, y1] = d.T.hug ? bandBridgeY(d, key.first, key.second) : polyYRange(by, d.T, d.r);
        // from the outer gate edges: no inner corner narrower than the poly width
        d.L.add(kGatPoly, {d.xs(M.sv.X[key.first]) - a.L / 2, y0, d.xs(M.sv.X[key.second]) + b.span + b.L / 2, y1});
      }
}

// a column half's Metal1 strap: to its rail, or over the tracks it reaches
static void drawStrap(const Draw& d, int x, int half, const ColHalf& ch, int bot, int top) {
  const Template& T = d.T;
  const Rules& r = d.r;
  const std::string& nn = d.M.nets.name[ch.net];
  if (d.M.c.isRail(nn)) {
    if (half) d.L.add(kMetal1, {x - T.railStrapHalf, bot, x + T.railStrapHalf, d.H}, nn);
    else d.L.add(kMetal1, {x - T.railStrapHalf, 0, x + T.railStrapHalf, top}, nn);
  } else {
    int y0 = half ? (ch.gap ? T.yMid - T.barHalf : bot) : (ch.outer ? T.lowY - T.lowHalf : bot);
    int y1 = half ? (ch.outer ? T.highY + T.lowHalf : top) : (ch.gap ? T.yMid + T.barHalf : top);
    if (T.hug) {  // band: from the contacts to the band track the strap ends on
      if (ch.band < 0) throw Error(d.M.c.path + ": internal: a band strap without a track");
      if (half) y0 = T.bandY[ch.band] - T.bandHalf;
      else y1 = T.bandY[ch.band] + T.bandHalf;
    }
    int yl = half ? T.m2YP : T.m2Y;
    if (ch.via) {  // the strap carries the Via1 to its row's Metal2 line
      y0 = std::min(y0, yl - T.viaHalf);
      y1 = std::max(y1, yl + T.viaHalf);
    }
    d.L.add(kMetal1, {x - T.strapHalf, y0, x + T.strapHalf, y1}, nn);
    if (ch.via) d.L.add(kVia1, {x - r.v1_w / 2, yl - r.v1_w / 2, x + r.v1_w / 2, yl + r.v1_w / 2});
  }
}

static void drawColumns(const Draw& d, const Columns& cols) {
  const Rules& r = d.r;
  for (auto& [x, halves] : cols) {
    for (int half = 0; half < 2; ++half) {
      const ColHalf& ch = half ? halves.second : halves.first;
      if (ch.net < 0) continue;
      ContactColumn cc = contactColumn(ch.y0, ch.y1, r, d.T);
      for (int i = 0; i < cc.n; ++i) {
        int y = cc.c0 + i * d.T.contactPitch;
        d.L.add(kCont, {x - r.cnt_w / 2, y, x + r.cnt_w / 2, y + r.cnt_w});
      }
      drawStrap(d, x, half, ch, cc.c0 - r.m1_endcap, cc.c0 + cc.span + r.m1_endcap);
    }
  }
}

// band model: the bars on the band tracks and the links between them
static void drawBandBars(const Draw& d) {
  const BandRouting& B = d.M.band;
  const Template& T = d.T;
  for (auto& [key, lo] : B.LO) {
    auto [n, t] = key;
    int x0 = d.xs(lo), x1 = d.xs(B.HI.at(key));
    if (d.m.b(B.PRES.at(key)) && x1 > x0)
      d.L.add(kMetal1, {x0, T.bandY[t] - T.bandHalf, x1, T.bandY[t] + T.bandHalf}, d.M.nets.name[n]);
  }
  const int lh = linkHalf(d.r);
  for (auto& [key, lk] : B.LINK)
    if (d.m.b(lk)) {
      auto [n, t] = key;
      int lx = d.xs(B.LX.at(key));
      d.L.add(kMetal1, {lx - lh, T.bandY[t] - T.bandHalf, lx + lh, T.bandY[t + 1] + T.bandHalf}, d.M.nets.name[n]);
    }
}

// gap bars, second pieces with their jumpers, bias stubs and lines, outer bars, the rows' Metal2 lines
static void drawBars(const Draw& d) {
  const CellModel& M = d.M;
  const Rules& r = d.r;
  const Template& T = d.T;
  if (T.hug) return drawBandBars(d);
  for (int n : M.trackNets)
    if (d.m.i(M.gap.HI.at(n)) > d.m.i(M.gap.LO.at(n)))
      d.L.add(kMetal1, {d.xs(M.gap.LO.at(n)), T.yMid - T.barHalf, d.xs(M.gap.HI.at(n)), T.yMid + T.barHalf}, M.nets.name[n]);
  const Jumpers& J = M.jumpers;
  for (int n : J.nets)  // second pieces and their jumpers (Metal2 is a blockage in the LEF)
    if (d.m.i(J.HI2.at(n)) > d.m.i(J.LO2.at(n))) {
      d.L.add(kMetal1, {d.xs(J.LO2.at(n)), T.yMid - T.barHalf, d.xs(J.HI2.at(n)), T.yMid + T.barHalf}, M.nets.name[n]);
      for (auto* jx : {&J.JX0.at(n), &J.JX1.at(n)}) {
        int x = d.xs(*jx);
        d.L.add(kVia1, {x - r.v1_w / 2, T.yMid - r.v1_w / 2, x + r.v1_w / 2, T.yMid + r.v1_w / 2});
      }
      d.L.add(kMetal2, {d.xs(J.JLO.at(n)), T.yMid - T.m2Half, d.xs(J.JHI.at(n)), T.yMid + T.m2Half});
    }
  for (size_t i = 0; i < M.c.biases.size(); ++i) {
    const std::string& bias = M.c.biases[i];
    int y = T.biasY + M.c.biasTracks[i] * r.m3_pitch;  // one Metal3 track a bias line
    int xv = (int)d.m.i(M.biasStubs[i]) * T.site;
    int stubHalf = biasStubHalf(r);
    int viaExt = std::max(r.v1_w, r.v2_w) / 2 + r.v2_endcap;
    d.L.add(kVia1, {xv - r.v1_w / 2, T.yMid - r.v1_w / 2, xv + r.v1_w / 2, T.yMid + r.v1_w / 2});
    d.L.add(kMetal2, {xv - stubHalf, T.yMid - viaExt, xv + stubHalf, y + viaExt}, bias);
    d.L.add(kVia2, {xv - r.v2_w / 2, y - r.v2_w / 2, xv + r.v2_w / 2, y + r.v2_w / 2});
    d.L.add(kMetal3, {0, y - r.m3_w / 2, d.W, y + r.m3_w / 2}, bias);
    d.L.biases.push_back(bias);
  }
  for (int o = 0; o < 2; ++o)
    for (auto& [n, lo] : M.outer.LLO[o])
      if (d.m.i(M.outer.LHI[o].at(n)) > d.m.i(lo)) {
        int y = o ? T.highY : T.lowY;
        d.L.add(kMetal1, {d.xs(lo), y - T.lowHalf, d.xs(M.outer.LHI[o].at(n)), y + T.lowHalf}, M.nets.name[n]);
      }
  for (int half = 0; half < 2; ++half) {  // the rows' line bars: blockage in the LEF (OBS)
    const Line& ln = half ? M.lineP : M.line;
    int y = half ? T.m2YP : T.m2Y;
    for (auto& [n, lo] : ln.MLO)
      if (d.m.i(ln.MHI.at(n)) > d.m.i(lo)) d.L.add(kMetal2, {d.xs(lo), y - T.m2Half, d.xs(ln.MHI.at(n)), y + T.m2Half});
  }
}

// pins: Metal1 pin shapes and labels on every shape of a pin net
// (the bias net is pinned on its Metal3 line only)
static void drawPins(CellLayout& L, const CellDesc& c, int g) {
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
}

CellLayout drawCell(const CellModel& M, const Model& m, int sites) {
  CellLayout L;
  L.name = M.c.name;
  L.cls = M.c.cls;
  L.width = sites * M.T.site;
  L.height = M.T.H;
  for (auto& p : M.c.pins) L.pins.push_back({p.name, p.dir});
  const Draw d{M, m, L, M.r, M.T, M.r.grid, L.width, M.T.H};
  drawBackground(d);
  Columns cols;
  std::vector<Act> acts;
  for (int s = 0; s < (int)M.fold.stacks.size(); ++s) {
    auto [yLo, yHi] = stackColumns(d, s, cols, acts);
    drawGate(d, s, yLo, yHi);
  }
  drawActiv(d, acts);
  drawBridges(d);
  drawColumns(d, cols);
  drawBars(d);
  drawPins(L, M.c, d.g);
  L.add(kPrBoundary, {0, 0, d.W, d.H});
  return L;
}

long wireLength(const CellModel& M, const Model& m) {
  const int g = M.r.grid;
  long w = 0;
  for (auto& [key, lo] : M.band.LO) w += (m.i(M.band.HI.at(key)) - m.i(lo)) * g;
  for (auto* ln : {&M.line, &M.lineP})
    for (auto& [n, lo] : ln->MLO) w += (m.i(ln->MHI.at(n)) - m.i(lo)) * g;
  if (!M.T.hug)
    for (int n : M.trackNets) w += (m.i(M.gap.HI.at(n)) - m.i(M.gap.LO.at(n))) * g;
  for (int n : M.jumpers.nets)
    w += (m.i(M.jumpers.HI2.at(n)) - m.i(M.jumpers.LO2.at(n)) + m.i(M.jumpers.JHI.at(n)) - m.i(M.jumpers.JLO.at(n))) * g;
  for (int o = 0; o < 2; ++o)
    for (auto& [n, lo] : M.outer.LLO[o]) w += (m.i(M.outer.LHI[o].at(n)) - m.i(lo)) * g;
  return w;
}
}  // namespace bd
