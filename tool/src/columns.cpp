#include "columns.hpp"
#include <algorithm>
#include <set>
#include <tuple>

namespace bd {

Frame declareFrame(Smt& smt, const CellDesc& c, const Template& T, const std::vector<Stack>& stacks, int grid) {
  Frame f;
  f.maxWidth = 2 * T.edge + 4L * T.site;
  for (auto& s : stacks) f.maxWidth += s.span + 2 * s.dGC + T.breakGap + 2 * T.site;
  f.maxSites = (int)(f.maxWidth / T.site) + 2;
  f.ns = smt.intVar("ns", 1, f.maxSites);
  if (c.sites) smt.assertThat(sx("=", f.ns, num(c.sites)));
  f.Wg = sx("*", num(T.site / grid), f.ns);
  return f;
}

StackVars declareStacks(const Ctx& x) {
  const int S = x.S();
  StackVars v;
  for (auto* a : {&v.X, &v.FN, &v.FP, &v.PL, &v.HP, &v.PD, &v.HG, &v.HL, &v.D}) a->resize(S);
  for (int s = 0; s < S; ++s) {
    const Stack& k = x.stacks[s];
    std::string i = std::to_string(s);
    v.X[s] = x.xVar("x" + i);
    v.FN[s] = x.smt.boolVar("fn" + i);
    v.FP[s] = x.smt.boolVar("fp" + i);
    v.PL[s] = x.smt.boolVar("pl" + i);
    v.HP[s] = x.smt.boolVar("hp" + i);
    v.PD[s] = x.smt.boolVar("pd" + i);  // the gate contact sits on the outer track of its row
    v.HG[s] = andAll({v.HP[s], sx("not", v.PD[s])});
    v.HL[s] = andAll({v.HP[s], v.PD[s]});
    if (!x.outerOk[outerOf(k)] || k.tie) x.smt.assertThat(sx("not", v.PD[s]));
    v.D[s] = x.smt.intVar("d" + i, 1, 2 * S + 4);
    // columns stay inside the cell
    x.smt.assertThat(sx(">=", sx("-", v.X[s], x.G(k.dGC)), x.G(x.T.edge)));
    x.smt.assertThat(sx("<=", sx("+", v.X[s], x.G(k.span + k.dGC + x.T.edge)), x.f.Wg));
    if (x.T.hug) {  // the band's gate contact: in the band, so anywhere near its gates
      v.CX.push_back(x.xVar("cx" + i));
      x.smt.assertThat(sx(">=", v.CX[s], sx("-", v.X[s], x.G(x.T.site))));
      x.smt.assertThat(sx("<=", v.CX[s], sx("+", v.X[s], x.G(k.span + x.T.site))));
    }
  }
  return v;
}

std::string gateTrack(int s) { return "gt" + std::to_string(s); }

static std::string swapped(const std::string& n, const std::string& p, const std::string& q) {
  return n == p ? q : n == q ? p : n;
}

// the device list is the same after swapping nets p and q
static bool sameDevices(const CellDesc& c, const std::string& p, const std::string& q) {
  std::multiset<std::tuple<bool, std::string, std::string, std::string, int, int, int>> a, b;
  for (auto& d : c.devices) {
    a.insert({d.pmos, d.d, d.g, d.s, d.w, d.l, d.nf});
    b.insert({d.pmos, swapped(d.d, p, q), swapped(d.g, p, q), swapped(d.s, p, q), d.w, d.l, d.nf});
  }
  return a == b;
}

std::vector<std::vector<std::string>> alikeInputs(const CellDesc& c) {
  std::vector<std::string> ins;
  for (auto& p : c.pins)
    if (p.dir == "input" && !c.isBias(p.name)) ins.push_back(p.name);
  std::set<std::string> alike;
  std::vector<std::vector<std::string>> classes;
  for (size_t i = 0; i < ins.size(); ++i) {
    if (alike.count(ins[i])) continue;
    std::vector<std::string> cl{ins[i]};
    for (size_t j = i + 1; j < ins.size(); ++j)
      if (!alike.count(ins[j]) && sameDevices(c, ins[i], ins[j])) cl.push_back(ins[j]);
    if (cl.size() > 1) { classes.push_back(cl); alike.insert(cl.begin(), cl.end()); }
  }
  return classes;
}

// the stack that is stack s's image under the swap p <-> q, or -1
static int imageOf(const std::vector<Stack>& stacks, int s, const std::string& p, const std::string& q) {
  auto same = [&](const Finger* a, const Finger* b) {
    if (!a || !b) return a == b;
    return a->w == b->w && a->nf == b->nf && a->m->l == b->m->l && swapped(a->m->d, p, q) == b->m->d &&
           swapped(a->m->g, p, q) == b->m->g && swapped(a->m->s, p, q) == b->m->s;
  };
  for (int t = 0; t < (int)stacks.size(); ++t)
    if (t != s && same(stacks[s].N, stacks[t].N) && same(stacks[s].P, stacks[t].P)) return t;
  return -1;
}

// The models are mirror-symmetric (a solution flipped left to right is one
// too, of the same width and wiring: every constraint is on distances between
// things or from the cell edges, and the Metal2 tracks are the site boundaries,
// which the flip maps onto themselves), so one pair of stacks in a row
// may keep its order: z3 need not search both mirror images. Tied gates fix
// their strap's side, which breaks that symmetry: not for those cells.
//
// Likewise input pins that the devices treat alike (swapping two of them
// maps the device list onto itself, as A, B, C of a NOR) may be renamed at
// will: the stacks that carry them keep the pins' order. The mirror pair is
// then taken among stacks that touch none of those pins, so that both
// orderings hold at once (mirror first, then sort the pins).
std::vector<std::string> symmetryBreaks(const Ctx& x, const StackVars& v) {
  std::vector<std::string> out;
  const auto& stacks = x.stacks;
  const int S = x.S();
  auto centre = [&](int s) { return sx("+", sx("*", "2", v.X[s]), x.G(stacks[s].span)); };
  std::vector<std::vector<std::string>> classes = alikeInputs(x.c);
  std::set<std::string> alike;
  for (auto& cl : classes) alike.insert(cl.begin(), cl.end());
  auto touches = [&](int s) {
    for (const Finger* f : {stacks[s].N, stacks[s].P})
      if (f && (alike.count(f->m->d) || alike.count(f->m->g) || alike.count(f->m->s))) return true;
    return false;
  };
  bool ties = false;
  for (auto& k : stacks) ties |= k.tie != 0;
  for (int s = 0; s < S && !ties; ++s) {
    if (touches(s)) continue;
    int t = s + 1;
    while (t < S && (touches(t) || !((stacks[s].N && stacks[t].N) || (stacks[s].P && stacks[t].P)))) ++t;
    if (t < S) {
      out.push_back(sx("<", centre(s), centre(t)));
      break;
    }
  }
  for (auto& cl : classes) {
    int s0 = -1;  // the first stack gated by the class's first pin, and its images
    for (int s = 0; s < S && s0 < 0; ++s)
      if (stacks[s].gate == cl[0] && (stacks[s].N || stacks[s].P)) s0 = s;
    std::vector<int> chain{s0};
    for (size_t i = 1; i < cl.size() && s0 >= 0; ++i) chain.push_back(imageOf(stacks, s0, cl[0], cl[i]));
    bool ok = s0 >= 0;
    for (int t : chain) ok &= t >= 0;
    for (size_t i = 0; ok && i + 1 < chain.size(); ++i) {
      bool row = (stacks[chain[i]].N && stacks[chain[i + 1]].N) || (stacks[chain[i]].P && stacks[chain[i + 1]].P);
      out.push_back(sx(row ? "<" : "<=", centre(chain[i]), centre(chain[i + 1])));
    }
  }
  return out;
}

// column j (0..nf) of a device alternates source and drain; flip=false: the
// left column is the source
Cands colNet(const Nets& nets, const Finger* f, const std::string& flip, int j) {
  Cands v;
  int sN = nets.of(f->m->s), dN = nets.of(f->m->d);
  if (sN == dN) { v.push_back({sN, "true"}); return v; }
  bool odd = j % 2;
  v.push_back({odd ? dN : sN, sx("not", flip)});
  v.push_back({odd ? sN : dN, flip});
  return v;
}

std::string colX(const Ctx& x, const StackVars& v, int s, int j) {
  return sx("+", v.X[s], x.G(2L * j * x.stacks[s].dGC - x.stacks[s].dGC));
}

std::string sameNet(const Cands& a, const Cands& b) {
  std::vector<std::string> o;
  for (auto& [n, ca] : a)
    for (auto& [m, cb] : b)
      if (n == m) o.push_back(andAll({ca, cb}));
  return orAll(o);
}

// A bare diffusion from l's last column to r's first in row `half`: both carry
// the same series net and the fingers are as wide (one rectangle of
// Activ); the gates then need only the poly space. Empty if it cannot be.
static std::string mergeVar(const Ctx& x, StackVars& v, int l, int rr, int half) {
  const Stack &kl = x.stacks[l], &kr = x.stacks[rr];
  const Finger *fl = half ? kl.P : kl.N, *fr = half ? kr.P : kr.N;
  if (fl->w != fr->w) return "";
  const std::string &flipL = half ? v.FP[l] : v.FN[l], &flipR = half ? v.FP[rr] : v.FN[rr];
  std::vector<std::string> same;
  for (auto& [n, ca] : colNet(x.nets, fl, flipL, kl.nf))
    for (auto& [m, cb] : colNet(x.nets, fr, flipR, 0))
      if (n == m && x.nets.series.count(n)) same.push_back(andAll({ca, cb}));
  if (same.empty()) return "";
  std::string mg = x.smt.boolVar("mg" + std::to_string(l) + "_" + std::to_string(rr) + "_" + std::to_string(half));
  x.smt.assertThat(sx("=>", mg, orAll(same)));
  v.merges.push_back({l, rr, half, mg});
  v.bare[{l, half, kl.nf}].push_back(mg);
  v.bare[{rr, half, 0}].push_back(mg);
  return mg;
}

// Stacks that share a row keep their order in x. In each row they share,
// their columns coincide (shared diffusion, same nets), or a series net runs
// bare from one gate to the next, or they leave a diffusion break. An N-only
// and a P-only stack may sit above one another; only their gate poly interacts.
void orderPair(const Ctx& x, StackVars& v, int s, int t) {
  const Stack &a = x.stacks[s], &b = x.stacks[t];
  bool cN = a.N && b.N, cP = a.P && b.P;
  if (!cN && !cP) return;
  std::string before = x.smt.boolVar("o" + std::to_string(s) + "_" + std::to_string(t));
  for (int dir = 0; dir < 2; ++dir) {  // dir 0: s left of t
    int l = dir ? t : s, rr = dir ? s : t;
    std::string cond = dir ? sx("not", before) : before;
    std::string dx = sx("-", v.X[rr], v.X[l]);
    const Stack &kl = x.stacks[l], &kr = x.stacks[rr];
    long need = kl.span + kl.dGC + kr.dGC;
    std::vector<std::string> match, rows;
    bool bareAny = false;
    for (int half = 0; half < 2; ++half) {
      if (!(half ? cP : cN)) continue;
      const Finger *fl = half ? kl.P : kl.N, *fr = half ? kr.P : kr.N;
      const std::string &flipL = half ? v.FP[l] : v.FN[l], &flipR = half ? v.FP[rr] : v.FN[rr];
      match.push_back(sameNet(colNet(x.nets, fl, flipL, kl.nf), colNet(x.nets, fr, flipR, 0)));
      std::vector<std::string> ways{andAll({sx("=", dx, x.G(need)), match.back()}), sx(">=", dx, x.G(need + x.T.breakGap))};
      std::string mg = mergeVar(x, v, l, rr, half);
      if (!mg.empty()) {
        x.smt.assertThat(sx("=>", mg, andAll({cond, sx(">=", dx, x.G(kl.span + (kl.L + kr.L) / 2 + x.r.gat_s))})));
        ways.push_back(mg);
        bareAny = true;
      }
      rows.push_back(orAll(ways));
    }
    if (bareAny) {  // per row: shared column, bare diffusion or break
      x.smt.assertThat(sx("=>", cond, andAll(rows)));
      continue;
    }
    // no series net between them: the same pitch in both rows (the text of the
    // model before bare diffusions, so such cells solve as they did)
    x.smt.assertThat(sx("=>", cond, sx(">=", dx, x.G(need))));
    x.smt.assertThat(sx("=>", andAll({cond, sx("=", dx, x.G(need))}), andAll(match)));
    x.smt.assertThat(sx("=>", andAll({cond, sx("not", sx("=", dx, x.G(need)))}), sx(">=", dx, x.G(need + x.T.breakGap))));
  }
}

// "a is left of b" for two stacks that share a row (orderPair's o{s}_{t}, s < t)
static std::string leftOf(int a, int b) {
  std::string o = "o" + std::to_string(std::min(a, b)) + "_" + std::to_string(std::max(a, b));
  return a < b ? o : sx("not", o);
}

void bareRunsAlone(const Ctx& x, const StackVars& v) {
  for (const Merge& m : v.merges)
    for (int s = 0; s < x.S(); ++s) {
      const Stack& k = x.stacks[s];
      if (s == m.l || s == m.r || !(m.half ? k.P : k.N)) continue;
      x.smt.assertThat(sx("=>", m.on, sx("not", andAll({leftOf(m.l, s), leftOf(s, m.r)}))));
    }
}

std::string bareColumn(const StackVars& v, int s, int half, int j) {
  auto it = v.bare.find({s, half, j});
  return it == v.bare.end() ? "false" : orAll(it->second);
}
}  // namespace bd
