// The band model's connectivity (bandconnect.hpp): a net's bars on several
// band tracks are joined by straps that reach both or by links; a gate
// without its own contact needs a bridge.
#include "bandconnect.hpp"
#include "solve.hpp"
#include "testkit.hpp"

using namespace bd;

int main() {
  Rules r = kitRules();
  CellModel M(parseCellText(cells::kInv, "inv.cell"), r, kBandLevel);
  const BandRouting& B = M.band;
  int y = M.nets.of("Y");
  // the N straps of Y end on track 0, the P straps on track 3, nothing else of Y
  // on the tracks between and no link: two pieces, refused
  std::vector<std::string> split;
  for (auto& b : B.straps) split.push_back(endsOn(b, b.half ? 3 : 0));
  for (int t = 0; t + 1 < B.nb; ++t) split.push_back("(not " + B.LINK.at({y, t}) + ")");
  CHECK(!satisfiable(M, "(assert " + andAll(split) + ")\n"));
  // with the links between them allowed, the pieces join
  split.resize(B.straps.size());
  CHECK(satisfiable(M, "(assert " + andAll(split) + ")\n"));
  // a link chain: Y's bars on 0 and 3 need links 0, 1 and 2 (with bars on 1 and 2)
  CHECK(!satisfiable(M, "(assert (and " + andAll(split) + " (not " + B.PRES.at({y, 1}) + ")))\n"));
  // a gate needs its contact or a bridge: the inverter's single stack has no bridge
  CHECK(!satisfiable(M, "(assert (not hp0))\n"));
  // two stacks of one gate: one contact and a bridge suffice
  CellModel P(parseCellText("cell two\npins A:input Y:output VDD:power VSS:ground\n"
                            "nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\nnmos MN1 d=Y g=A s=VSS w=0.74 l=0.13\n"
                            "pmos MP0 d=Y g=A s=VDD w=1.12 l=0.13\npmos MP1 d=Y g=A s=VDD w=1.12 l=0.13\n",
                            "two.cell"),
              r, kBandLevel);
  CHECK(satisfiable(P, "(assert (and hp0 (not hp1)))\n"));
  CHECK(!satisfiable(P, "(assert (and hp0 (not hp1) (not br0_1) (not br1_0)))\n"));
  return finish("test_bandconnect");
}
