#include "metal2.hpp"
#include "error.hpp"
#include <algorithm>

namespace bd {

Jumpers declareJumpers(const Ctx& x, std::vector<Elem>& el, const std::set<int>& nets) {
  Jumpers J;
  if (!x.metal2) return J;
  J.nets = nets;
  for (size_t i = 0; i < el.size(); ++i) el[i].p1 = x.smt.boolVar("gp" + std::to_string(i));
  for (int n : nets) {
    std::string nm = std::to_string(n);
    std::vector<std::string> pres;
    for (auto& e : el)
      for (auto& [id, cond] : e.cand)
        if (id == n) pres.push_back(andAll({e.active, cond, e.onGap, e.p1}));
    J.PRES2[n] = orAll(pres);
    J.LO2[n] = x.xVar("glo" + nm);
    J.HI2[n] = x.xVar("ghi" + nm);
    J.JLO[n] = x.xVar("jlo" + nm);
    J.JHI[n] = x.xVar("jhi" + nm);
    J.JX0[n] = x.xVar("jx" + nm + "_0");
    J.JX1[n] = x.xVar("jx" + nm + "_1");
  }
  return J;
}

std::string clearOfJumpers(const Ctx& x, const Jumpers& J, const std::string& at) {
  std::vector<std::string> v;
  int reach = x.r.m2_w / 2 + x.r.m2_s;
  for (int n2 : J.nets)
    v.push_back(sx("or", sx("not", J.PRES2.at(n2)),
                   sx("or", sx("<=", sx("+", J.JHI.at(n2), x.G(reach)), at), sx(">=", J.JLO.at(n2), sx("+", at, x.G(reach))))));
  return andAll(v);
}

void secondPiece(const Ctx& x, const Jumpers& J, int n, const std::string& LO, const std::string& HI,
                 const std::string& PRES, const std::vector<std::string>& strap2, std::vector<std::string>& wire) {
  const Template& T = x.T;
  const std::string &p2 = J.PRES2.at(n), &l2 = J.LO2.at(n), &h2 = J.HI2.at(n);
  const std::string &jlo = J.JLO.at(n), &jhi = J.JHI.at(n), &jx0 = J.JX0.at(n), &jx1 = J.JX1.at(n);
  int e1 = roundUp(x.r.m1_s / 2, x.g()), e2 = roundUp((x.r.m2_s + 1) / 2, x.g());
  x.smt.assertThat(sx("=>", p2, PRES));  // the second piece only beside a first one
  x.smt.assertThat(sx("=>", sx("not", p2), andAll({sx("=", l2, "0"), sx("=", h2, "0"), sx("=", jlo, "0"),
                                                   sx("=", jhi, "0"), sx("=", jx0, "0"), sx("=", jx1, "0")})));
  x.smt.assertThat(sx("=>", p2, andAll({sx(">=", l2, x.G(e1)), sx("<=", sx("+", h2, x.G(e1)), x.f.Wg)})));
  x.smt.assertThat(sx("=>", andAll({p2, sx("not", orAll(strap2))}), sx(">=", sx("-", h2, l2), x.G(T.minBar))));
  // the Via1s inside their pieces (Metal1 endcaps along the bar), the
  // jumper over both (Metal2 endcaps), its min area, clear of the cell edge
  x.smt.assertThat(sx("=>", p2, andAll({sx("<=", LO, sx("-", jx0, x.G(T.viaHalf))),
                                        sx(">=", HI, sx("+", jx0, x.G(T.viaHalf))),
                                        sx("<=", l2, sx("-", jx1, x.G(T.viaHalf))),
                                        sx(">=", h2, sx("+", jx1, x.G(T.viaHalf))),
                                        sx("<=", jlo, sx("-", jx0, x.G(T.m2ViaExt))),
                                        sx("<=", jlo, sx("-", jx1, x.G(T.m2ViaExt))),
                                        sx(">=", jhi, sx("+", jx0, x.G(T.m2ViaExt))),
                                        sx(">=", jhi, sx("+", jx1, x.G(T.m2ViaExt))),
                                        sx(">=", sx("-", jhi, jlo), x.G(T.m2MinLen)),
                                        sx(">=", jlo, x.G(e2)), sx("<=", sx("+", jhi, x.G(e2)), x.f.Wg)})));
  wire.push_back(sx("-", h2, l2));
  wire.push_back(sx("-", jhi, jlo));
}

// net n's line bar over the Via1s of its straps; false if no strap of n can carry one
static bool lineBar(const Ctx& x, const std::vector<Elem>& el, int n, int half, Line& ln, std::vector<std::string>& wire,
                    std::vector<Interval>& lineEnts) {
  int edgeM2 = roundUp((x.r.m2_s + 1) / 2, x.g());
  std::vector<std::string> on, gap, low;
  for (auto& e : el)
    for (auto& [id, cond] : e.cand)
      if (id == n && e.onM2 != "false" && e.outer == half) {
        on.push_back(andAll({e.active, cond, e.onM2}));
        gap.push_back(andAll({e.active, cond, e.onM2, e.onGap}));
        low.push_back(andAll({e.active, cond, e.onM2, e.onLow}));
      }
  if (on.empty()) return false;
  std::string nm = (half ? "p" : "") + std::to_string(n);
  std::string MLO = ln.MLO[n] = x.xVar("mlo" + nm), MHI = ln.MHI[n] = x.xVar("mhi" + nm);
  std::string MPRES = ln.MPRES[n] = orAll(on);
  ln.MGAP[n] = orAll(gap);
  ln.MLOW[n] = x.outerOk[half] ? orAll(low) : "false";
  for (auto& e : el)
    for (auto& [id, cond] : e.cand)
      if (id == n && e.onM2 != "false" && e.outer == half)
        x.smt.assertThat(sx("=>", andAll({e.active, cond, e.onM2}), andAll({sx("<=", MLO, sx("-", e.col, x.G(x.T.m2ViaExt))),
                                                                          sx(">=", MHI, sx("+", e.col, x.G(x.T.m2ViaExt)))})));
  x.smt.assertThat(sx("=>", sx("not", MPRES), andAll({sx("=", MLO, "0"), sx("=", MHI, "0")})));
  x.smt.assertThat(sx("=>", MPRES, andAll({sx(">=", MLO, x.G(edgeM2)), sx("<=", sx("+", MHI, x.G(edgeM2)), x.f.Wg),
                                           sx(">=", sx("-", MHI, MLO), x.G(x.T.m2MinLen))})));
  wire.push_back(sx("-", MHI, MLO));
  lineEnts.push_back({MLO, MHI, MPRES});
  return true;
}

Line declareLine(const Ctx& x, const std::vector<Elem>& el, const std::set<int>& nets, std::vector<std::string>& wire,
                 int half) {
  Line ln;
  if (!(half ? x.lineP : x.line)) return ln;
  std::vector<Interval> lineEnts;
  for (int n : nets) lineBar(x, el, n, half, ln, wire, lineEnts);
  for (size_t i = 0; i < lineEnts.size(); ++i)
    for (size_t j = i + 1; j < lineEnts.size(); ++j) assertApart(x, lineEnts[i], lineEnts[j], x.r.m2_s);
  return ln;
}

std::string clearOfLine(const Ctx& x, const Line& ln, const std::string& at) {
  std::vector<std::string> v;
  int reach = x.r.m2_w / 2 + x.r.m2_s;
  for (auto& [n2, lo2] : ln.MLO)
    v.push_back(sx("or", sx("not", ln.MPRES.at(n2)),
                   sx("or", sx("<=", sx("+", ln.MHI.at(n2), x.G(reach)), at), sx(">=", lo2, sx("+", at, x.G(reach))))));
  return andAll(v);
}

std::string biasStubVar(size_t i) { return "kbias" + std::to_string(i); }

std::pair<int, int> biasStubY(const Ctx& x, size_t i) {
  int viaExt = std::max(x.r.v1_w, x.r.v2_w) / 2 + x.r.v2_endcap;
  return {x.T.yMid - viaExt, x.T.biasY + x.c.biasTracks[i] * x.r.m3_pitch + viaExt};
}

std::string clearOfStub(const Ctx& x, size_t i, const std::string& at) {
  std::string kx = x.siteX(biasStubVar(i));
  int reach = biasStubHalf(x.r) + x.r.m2_w / 2 + x.r.m2_s;
  return sx("or", sx(">=", sx("-", at, kx), x.G(reach)), sx(">=", sx("-", kx, at), x.G(reach)));
}

bool landingNearStub(const Ctx& x, size_t i, int y) {
  auto [y0, y1] = biasStubY(x, i);
  int half = x.T.m2ViaExt + x.r.m2_s;  // the landing's Metal2 over its Via1, and the space
  return y - half < y1 && y + half > y0;
}

std::vector<std::string> declareBiasStubs(const Ctx& x, const GapBars& gap, const std::set<int>& nets) {
  std::vector<std::string> kb;
  for (size_t i = 0; i < x.c.biases.size(); ++i) {
    int n = x.nets.of(x.c.biases[i]);
    if (!nets.count(n)) throw Error(x.c.path + ": bias net '" + x.c.biases[i] + "' drives no gate");
    kb.push_back(x.smt.intVar(biasStubVar(i), 0, x.f.maxSites));
    x.smt.assertThat(sx("<=", gap.LO.at(n), sx("-", x.siteX(kb[i]), x.G(x.T.viaHalf))));
    x.smt.assertThat(sx(">=", gap.HI.at(n), sx("+", x.siteX(kb[i]), x.G(x.T.viaHalf))));
    x.smt.assertThat(gap.PRES.at(n));
    for (size_t j = 0; j < i; ++j) x.smt.assertThat(sx("not", sx("=", kb[i], kb[j])));  // one Metal2 stub a track
  }
  return kb;
}

int biasStubHalf(const Rules& r) { return std::max(r.m2_w, r.v1_w + 2 * r.v2_encl) / 2; }

void metal2Spacing(const Ctx& x, const Jumpers& J, const std::vector<std::string>& biasStubs, const Line& lnP) {
  int stubHalf = biasStubHalf(x.r);
  for (size_t i = 0; i < biasStubs.size(); ++i) {  // a stub runs from the gap up to its Metal3 track
    int stubTop = biasStubY(x, i).second;
    if (x.T.m2YP - x.T.m2Half - x.r.m2_s >= stubTop) continue;  // below the P-row line
    const std::string& k = biasStubs[i];
    for (auto& [n, lo] : lnP.MLO)
      assertApart(x, {lo, lnP.MHI.at(n), lnP.MPRES.at(n)},
                  {sx("-", x.siteX(k), x.G(stubHalf)), sx("+", x.siteX(k), x.G(stubHalf)), "true"}, x.r.m2_s);
  }
  std::vector<Interval> m2;
  for (int n : J.nets) m2.push_back({J.JLO.at(n), J.JHI.at(n), J.PRES2.at(n)});
  for (auto& k : biasStubs)
    m2.push_back({sx("-", x.siteX(k), x.G(stubHalf)), sx("+", x.siteX(k), x.G(stubHalf)), "true"});
  for (size_t i = 0; i < m2.size(); ++i)
    for (size_t j = i + 1; j < m2.size(); ++j) {
      if (m2[i].on == "true" && m2[j].on == "true") continue;  // stubs: one a Metal2 track
      assertApart(x, m2[i], m2[j], x.r.m2_s);
    }
}
}  // namespace bd
