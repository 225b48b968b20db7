#include "bandconnect.hpp"

namespace bd {

// strap b (of net n under cond) joins n's bar on track t: it ends there, or
// crosses it inside the bar
static std::string joins(const Ctx& x, const BandRouting& B, const BandStrap& b, int n, int t) {
  const int sh = x.T.strapHalf;
  std::string inside = andAll({sx("<=", B.LO.at({n, t}), sx("-", b.col, x.G(sh))), sx(">=", B.HI.at({n, t}), sx("+", b.col, x.G(sh)))});
  std::string c = crosses(b, t, B.nb);
  return c == "false" ? endsOn(b, t) : sx("or", endsOn(b, t), andAll({c, inside}));
}

// bar (n, t) other than the root: joined to a bar of lower rank
static void barLinks(const Ctx& x, const BandRouting& B, int n, int t, const std::vector<std::string>& R) {
  std::vector<std::string> below, via;
  for (int u = 0; u < t; ++u) below.push_back(B.PRES.at({n, u}));
  const std::string& pres = B.PRES.at({n, t});
  x.smt.assertThat(sx("=>", andAll({pres, sx("not", orAll(below))}), sx("=", R[t], "0")));
  for (int u = 0; u < B.nb; ++u) {
    if (u == t) continue;
    std::string lower = andAll({B.PRES.at({n, u}), sx("<", R[u], R[t])});
    if (u == t - 1 || u == t + 1) via.push_back(andAll({B.LINK.at({n, std::min(u, t)}), lower}));
    for (auto& b : B.straps)
      for (auto& [id, cond] : b.cand)
        if (id == n) via.push_back(andAll({b.active, cond, joins(x, B, b, n, t), joins(x, B, b, n, u), lower}));
  }
  x.smt.assertThat(sx("=>", andAll({pres, orAll(below)}), andAll({sx(">=", R[t], "1"), orAll(via)})));
}

// every gate has its contact, or a bridge from a stack of lower rank
static void bandGateLinks(const Ctx& x, const StackVars& v, const Poly& p) {
  for (int s = 0; s < x.S(); ++s) {
    std::vector<std::string> via{v.HP[s]};
    for (auto& [key, br] : p.BR) {
      int o2 = key.first == s ? key.second : key.second == s ? key.first : -1;
      if (o2 >= 0) via.push_back(andAll({br, sx("<", v.D[o2], v.D[s])}));
    }
    x.smt.assertThat(orAll(via));
  }
}

void connectBand(const Ctx& x, const StackVars& v, const Poly& p, const BandRouting& B) {
  for (int n : B.nets) {
    std::vector<std::string> R;
    for (int t = 0; t < B.nb; ++t)
      R.push_back(x.smt.intVar("rb" + std::to_string(n) + "_" + std::to_string(t), 0, B.nb));
    for (int t = 0; t < B.nb; ++t) barLinks(x, B, n, t, R);
  }
  bandGateLinks(x, v, p);
}
}  // namespace bd
