// The band model's tracks (bandtracks.hpp): which straps and gate contacts
// become elements, the bars over them, the Metal1 space on each band track
// (bars of two nets, a strap crossing another net's bar), an N strap and a P
// strap that meet in x, the minimum area of a lone bar, links, pin access.
#include "bandtracks.hpp"
#include "solve.hpp"
#include "testkit.hpp"
#include <cmath>

using namespace bd;

// two nets' bars on track t closer than `gap` (grid units), both present
static std::string barsGap(const CellModel& M, int a, int b, int t, long gap) {
  const BandRouting& B = M.band;
  return "(assert (and " + B.PRES.at({a, t}) + " " + B.PRES.at({b, t}) + " (= (- " + B.LO.at({b, t}) + " " +
         B.HI.at({a, t}) + ") " + num(gap) + ")))\n";
}

// the strap of row `half`, stack s, column j
static const BandStrap& strapOf(const CellModel& M, int s, int half, int j) {
  for (auto& b : M.band.straps)
    if (b.s == s && b.half == half && b.j == j) return b;
  throw Error("test: no strap " + std::to_string(s));
}

static void checkElements(const Rules& r) {
  CellModel M(parseCellText(cells::kInv, "inv.cell"), r, kBandLevel);
  const BandRouting& B = M.band;
  // the inverter: two N and two P columns (each a rail or Y by the flip), one gate contact
  CHECK(B.nb == 4 && B.straps.size() == 4 && B.contacts.size() == 1);
  CHECK(B.nets == std::set<int>({M.nets.of("A"), M.nets.of("Y")}));
  for (auto& b : B.straps)
    for (auto& [n, cond] : b.cand) CHECK(M.nets.name[n] == "Y");  // rails never reach the band
  CHECK(B.LO.size() == 2 * 4 && B.LINK.size() == 2 * 3);
  CHECK(satisfiable(M, ""));
  // a strap ending on a track lies inside its net's bar there
  int y = M.nets.of("Y"), a = M.nets.of("A");
  const BandStrap& s0 = strapOf(M, 0, 0, 0);
  CHECK(!satisfiable(M, "(assert (and fn0 " + endsOn(s0, 1) + " (< " + B.HI.at({y, 1}) + " (+ " + s0.col + " 1))))\n"));
  // ... and a gate contact inside its bar
  CHECK(!satisfiable(M, "(assert (and hp0 (= gt0 2) (< " + B.HI.at({a, 2}) + " (+ cx0 1))))\n"));
  // elements of a net on a track make its bar present
  CHECK(!satisfiable(M, "(assert (and hp0 (= gt0 2) (not " + B.PRES.at({a, 2}) + ")))\n"));
}

static void checkSpacing(const Rules& r) {
  CellModel M(parseCellText(cells::kInv, "inv.cell"), r, kBandLevel);
  int y = M.nets.of("Y"), a = M.nets.of("A");
  long s = r.m1_s / r.grid;
  // two nets' bars on one track keep the Metal1 space
  CHECK(!satisfiable(M, barsGap(M, a, y, 1, s - 1)));
  CHECK(satisfiable(M, barsGap(M, a, y, 1, s)));
  // a Y strap crossing track 1 (ending on 3) must clear A's bar on track 1
  const BandStrap& s0 = strapOf(M, 0, 0, 0);
  const BandRouting& B = M.band;
  std::string over = "(and " + B.PRES.at({a, 1}) + " (<= " + B.LO.at({a, 1}) + " " + s0.col + ") (>= " + B.HI.at({a, 1}) +
                     " " + s0.col + "))";
  CHECK(!satisfiable(M, "(assert (and fn0 " + endsOn(s0, 3) + " " + over + "))\n"));
  CHECK(satisfiable(M, "(assert (and fn0 " + endsOn(s0, 3) + "))\n"));
  // an N strap and a P strap of two nets at one x: the P strap ends higher
  CellModel U(parseCellText(cells::kNand2, "nand2.cell"), r, kBandLevel);
  // nand2 stack 0 (gate A): N columns Y / n1, P columns Y / VDD; stack 1 (gate B): N n1 / VSS,
  // P Y / VDD (by the flips). With n1 contacted between them, stack 1's N column 0 (n1) sits
  // under stack 0's P column 1 (Y): two nets at one x
  const BandStrap &n1 = strapOf(U, 1, 0, 0), &py = strapOf(U, 0, 1, 1);
  std::string meet = "(and fn0 fn1 (not fp0) fp1 (not mg0_1_0) (= " + n1.col + " " + py.col + ") ";
  CHECK(!satisfiable(U, "(assert " + meet + "(<= " + py.bt + " " + n1.bt + ")))\n"));
  CHECK(satisfiable(U, "(assert " + meet + "(> " + py.bt + " " + n1.bt + ")))\n"));
}

static void checkAreaLinksAccess(const Rules& r) {
  CellModel M(parseCellText(cells::kInv, "inv.cell"), r, kBandLevel);
  const BandRouting& B = M.band;
  int a = M.nets.of("A");
  int minLen = roundUp((int)std::ceil((double)r.m1_area / (2 * M.T.bandHalf)), r.grid) / r.grid;
  // a buffer's internal net mid: its gate contact on track 1, no strap of mid ending
  // there and no link to it: the bar alone keeps the Metal1 minimum area
  CellModel U(parseCellText("cell buf\npins A:input X:output VDD:power VSS:ground\nnets mid\n"
                            "nmos MN0 d=mid g=A s=VSS w=0.74 l=0.13\npmos MP0 d=mid g=A s=VDD w=1.12 l=0.13\n"
                            "nmos MN1 d=X g=mid s=VSS w=0.74 l=0.13\npmos MP1 d=X g=mid s=VDD w=1.12 l=0.13\n",
                            "buf.cell"),
              r, kBandLevel);
  int mid = U.nets.of("mid");
  std::vector<std::string> lone{"hp1", "(= gt1 1)", "(not " + U.band.LINK.at({mid, 0}) + ")", "(not " + U.band.LINK.at({mid, 1}) + ")"};
  for (auto& b : U.band.straps)
    if (b.s == 0) lone.push_back("(not " + endsOn(b, 1) + ")");
  std::string len = "(- " + U.band.HI.at({mid, 1}) + " " + U.band.LO.at({mid, 1}) + ")";
  CHECK(!satisfiable(U, "(assert (and " + andAll(lone) + " (< " + len + " " + num(minLen) + ")))\n"));
  CHECK(satisfiable(U, "(assert (and " + andAll(lone) + " (>= " + len + " " + num(minLen) + ")))\n"));
  // a link needs both bars over it
  CHECK(!satisfiable(M, "(assert (and " + B.LINK.at({a, 1}) + " (> " + B.LO.at({a, 2}) + " (- " + B.LX.at({a, 1}) + " 1))))\n"));
  // pin access: without a link on a Metal2 track and with no bar over two Metal2 tracks, A has none
  std::vector<std::string> noLinks, shortBars;
  for (int t = 0; t + 1 < B.nb; ++t) noLinks.push_back("(not " + B.LINK.at({a, t}) + ")");
  for (int t = 0; t < B.nb; ++t)
    shortBars.push_back("(< (- " + B.HI.at({a, t}) + " " + B.LO.at({a, t}) + ") " + num((M.T.site + 2 * linkHalf(r)) / r.grid) + ")");
  CHECK(!satisfiable(M, "(assert (and " + andAll(noLinks) + " " + andAll(shortBars) + "))\n"));
  // with links allowed: a pin stub (a link on a Metal2 track) gives A its two points
  CHECK(satisfiable(M, "(assert " + andAll(shortBars) + ")\n"));
  // ... but not a link off the Metal2 tracks
  std::vector<std::string> offGrid;
  for (int t = 0; t + 1 < B.nb; ++t)
    offGrid.push_back("(not (= (mod " + B.LX.at({a, t}) + " " + num(M.T.site / r.grid) + ") 0))");
  CHECK(!satisfiable(M, "(assert (and " + andAll(shortBars) + " " + andAll(offGrid) + "))\n"));
}

int main() {
  Rules r = kitRules();
  checkElements(r);
  checkSpacing(r);
  checkAreaLinksAccess(r);
  return finish("test_bandtracks");
}
