// The band model's tied gates (bandties.hpp): a decap's gates tied to the
// opposite rail get their contact on a band track and a tie strap to the
// rail; the strap keeps the Metal1 space from other nets' bars and straps,
// from a column of the other rail and from a tie of the other rail, and may
// overlap a rail column of its own net. End to end: a decap drawn with its
// tie straps from contact to rail, at the kit's decap_8 width or less.
#include "bandties.hpp"
#include "placer.hpp"
#include "testkit.hpp"

using namespace bd;

// decap_8's devices (cells/decap_8): the N gate tied up, the P gate down
static const char* const kDecap =
    "cell decap\npins VDD:power VSS:ground\n"
    "nmos MN0 d=VSS g=VDD s=VSS w=1.68 l=0.40 nf=2\npmos MP0 d=VDD g=VSS s=VDD w=2.00 l=0.40 nf=2\n";
// an N device whose gate is tied up, beside a signal net Y on the band
static const char* const kTied =
    "cell tie\npins Y:output VDD:power VSS:ground\n"
    "nmos MN0 d=Y g=VDD s=VSS w=0.74 l=0.13\n";

static std::string gapIs(const std::string& a, const std::string& b, long g) {
  return "(= (- " + b + " " + a + ") " + num(g) + ")";
}

static void checkElements(const Rules& r) {
  CellModel M(parseCellText(kDecap, "decap.cell"), r, kBandLevel);
  const BandRouting& B = M.band;
  CHECK(B.contacts.size() == 2 && B.contacts[0].tie == 1 && B.contacts[1].tie == -1);
  CHECK(B.nets.empty() && B.straps.empty());  // rails only: no bar in the band
  CHECK(satisfiable(M, ""));
  // the strap's extent: from the contact's endcap to the rail
  auto up = tieStrapY(M.T, r, 1, 0), down = tieStrapY(M.T, r, -1, B.nb - 1);
  CHECK(up.second == M.T.H && up.first == M.T.bandY[0] - r.cnt_w / 2 - r.m1_endcap);
  CHECK(down.first == 0 && down.second == M.T.bandY[B.nb - 1] + r.cnt_w / 2 + r.m1_endcap);
}

static void checkSpace(const Rules& r) {
  CellModel M(parseCellText(kDecap, "decap.cell"), r, kBandLevel);
  const long s = r.m1_s / r.grid, w = r.cnt_w / r.grid, rh = M.T.railStrapHalf / r.grid;
  // the VDD tie (stack 0) on track 0 and the VSS tie (stack 1) on the top track overlap in
  // y: they keep the Metal1 space in x
  std::string both = "hp0 hp1 (= gt0 0) (= gt1 " + std::to_string(M.band.nb - 1) + ") ";
  CHECK(!satisfiable(M, "(assert (and " + both + gapIs("cx0", "cx1", w + s - 1) + "))\n"));
  CHECK(satisfiable(M, "(assert (and " + both + gapIs("cx0", "cx1", w + s) + "))\n"));
  // the VDD tie crosses the P row (all VDD columns): over a column, or the space from it
  std::string col = colX(M.x, M.sv, 1, 1);
  CHECK(satisfiable(M, "(assert (and hp0 (= cx0 " + col + ")))\n"));
  CHECK(!satisfiable(M, "(assert (and hp0 " + gapIs(col, "cx0", w / 2 + rh + 1) + "))\n"));
  CHECK(!satisfiable(M, "(assert (and hp0 " + gapIs(col, "cx0", w / 2 + rh + s - 1) + "))\n"));
  // a signal net's bar and strap: the VDD tie keeps clear of Y's bar on a track it crosses,
  // and of Y's strap
  CellModel U(parseCellText(kTied, "tie.cell"), r, kBandLevel);
  int y = U.nets.of("Y");
  const BandRouting& B = U.band;
  CHECK(B.nets == std::set<int>({y}) && B.contacts.size() == 1 && B.contacts[0].tie == 1);
  CHECK(satisfiable(U, ""));
  std::string over = "(and " + B.PRES.at({y, 2}) + " (<= " + B.LO.at({y, 2}) + " cx0) (>= " + B.HI.at({y, 2}) + " cx0))";
  CHECK(!satisfiable(U, "(assert (and hp0 (<= gt0 2) " + over + "))\n"));
  CHECK(!satisfiable(U, "(assert (and " + B.straps[0].active + " (= cx0 " + B.straps[0].col + ")))\n"));
}

static bool inside(const Box& a, const Box& b) { return a.x0 >= b.x0 && a.x1 <= b.x1 && a.y0 >= b.y0 && a.y1 <= b.y1; }

// solved and drawn: no wider than the kit's decap_8 (7 sites), each gate contact on poly
// under a tie strap of its gate's rail that runs to that rail
static void checkDrawn(const Rules& r) {
  std::string dir = scratchDir("ties");
  PlaceOptions o = scratchOptions(dir);
  CellDesc c = parseCellText(kDecap, "decap.cell");
  PlaceStats st;
  CellLayout L = placeModel(c, r, o, st, kBandLevel);
  CHECK(st.sites <= 7 && st.provenMinimal);
  Template T = makeTemplate(r);
  int ties = 0;
  for (auto& k : L.shapes) {
    if (k.l.layer != kCont.layer || k.b.y0 <= T.nActBotMin + 840 || k.b.y1 >= T.pActTopMax - 1000) continue;
    bool poly = false;
    for (auto& p : L.shapes) poly |= p.l.layer == kGatPoly.layer && inside(k.b, p.b);
    CHECK(poly);
    for (auto& m : L.shapes)
      if (m.l.layer == kMetal1.layer && m.l.datatype == 0 && inside(k.b, m.b) && m.b.w() == r.cnt_w) {
        ++ties;
        CHECK((m.net == "VDD" && m.b.y1 == T.H) || (m.net == "VSS" && m.b.y0 == 0));
      }
  }
  CHECK(ties == 2);
  std::filesystem::remove_all(dir);
}

int main() {
  Rules r = kitRules();
  checkElements(r);
  checkSpace(r);
  checkDrawn(r);
  return finish("test_bandties");
}
