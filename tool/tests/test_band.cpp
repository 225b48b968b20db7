// Row placement for the band model (band.hpp): the fingers sit against the
// rails, the band is the Metal1 tracks between the rows that clear every row
// strap and keep the gate pads off the diffusion; too-wide fingers are refused.
// And the band model end to end: the kit's widths for an inverter and a nand2,
// proven minimal, drawn with the rows against the rails and straps ending on
// band tracks.
#include "band.hpp"
#include "placer.hpp"
#include "testkit.hpp"

using namespace bd;

// the band of the inverter: against the rails, between the strap ends
static void checkRows(const Rules& r) {
  CellDesc inv = parseCellText(cells::kInv, "inv.cell");
  Template T0 = makeTemplate(r);
  Folding f = foldDevices(inv, r, T0);
  Template T = hugRows(T0, r, f.fingers, "inv.cell");
  CHECK(T.hug && !T0.hug);
  CHECK(fingerY(T, false, 740) == std::make_pair(T0.nActBotMin, T0.nActBotMin + 740));
  CHECK(fingerY(T, true, 1120) == std::make_pair(T0.pActTopMax - 1120, T0.pActTopMax));
  // a narrower finger sits against the rail too, not against the tallest finger's edge
  CHECK(fingerY(T, false, 500) == std::make_pair(T0.nActBotMin, T0.nActBotMin + 500));
  CHECK(fingerY(T, true, 800) == std::make_pair(T0.pActTopMax - 800, T0.pActTopMax));
  CHECK(T.nActTop == T0.nActBotMin + 740 && T.pActBot == T0.pActTopMax - 1120);
  // strap tops over the contacts, by the kit's rules
  ContactColumn cn = contactColumn(T.nActTop - 740, T.nActTop, r, T), cp = contactColumn(T.pActBot, T.pActBot + 1120, r, T);
  int nTop = cn.c0 + cn.span + r.m1_endcap, pBot = cp.c0 - r.m1_endcap;
  CHECK(T.bandY.size() == 4);  // 1.68 .. 2.94 um for the kit's inv_1 sizes
  for (int y : T.bandY) {
    CHECK(y % r.m1_pitch == 0);
    CHECK(y - T.bandHalf - nTop >= r.m1_s && pBot - y - T.bandHalf >= r.m1_s);
    CHECK(y - T.padBandHalf - T.nActTop >= r.gat_to_act && T.pActBot - y - T.padBandHalf >= r.gat_to_act);
  }
  // the tracks just outside the band would break the Metal1 space to a row strap
  int below = T.bandY.front() - r.m1_pitch, above = T.bandY.back() + r.m1_pitch;
  CHECK(below - T.bandHalf - nTop < r.m1_s);
  CHECK(pBot - above - T.bandHalf < r.m1_s);
  CHECK(T.padLo == T.bandY.front() - T.padBandHalf && T.padHi == T.bandY.back() + T.padBandHalf);
  // the gap template is untouched
  CHECK(T0.bandY.empty() && T0.padLo == T0.yMid - T0.padBandHalf);
}

static void checkRefusals(const Rules& r) {
  Template T0 = makeTemplate(r);
  // a P finger wider than its row is refused by folding, before the rows are placed
  std::string wide = "cell w\npins A:input Y:output VDD:power VSS:ground\n"
                     "nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\npmos MP0 d=Y g=A s=VDD w=" +
                     um(T0.pActTopMax - T0.pActBot + r.grid) + " l=0.13\n";
  CHECK(throwsError([&] { CellModel M(parseCellText(wide, "w.cell"), r, kBandLevel); }, "exceeds the row"));
  // fingers that leave one band track
  std::string tight = "cell t\npins A:input Y:output VDD:power VSS:ground\n"
                      "nmos MN0 d=Y g=A s=VSS w=1.4 l=0.13\npmos MP0 d=Y g=A s=VDD w=1.6 l=0.13\n";
  CHECK(throwsError([&] { CellModel M(parseCellText(tight, "t.cell"), r, kBandLevel); }, "fewer than two Metal1 tracks"));
  // routing band in a cell file selects the model
  CHECK(parseCellText(std::string(cells::kInv) + "routing band\n", "inv.cell").routing == kBandLevel);
}

static bool inside(const Box& a, const Box& b) { return a.x0 >= b.x0 && a.x1 <= b.x1 && a.y0 >= b.y0 && a.y1 <= b.y1; }

// solve and draw: the width, the rows against the rails, every contact on diffusion or
// poly, every signal strap ending at a band track's bar edge
static void checkDrawn(const Rules& r, const char* text, const char* name, int sites) {
  std::string dir = scratchDir("band");
  PlaceOptions o;
  o.z3 = z3Path();
  o.smtDir = dir;
  CellDesc c = parseCellText(text, std::string(name) + ".cell");
  PlaceStats st;
  CellLayout L = placeModel(c, r, o, st, kBandLevel);
  CHECK(st.sites == sites && st.provenMinimal && st.metal2 == kBandLevel);
  CellModel M(c, r, kBandLevel);
  const Template& T = M.T;
  int nAct = 0, pAct = 0, straps = 0;
  for (auto& s : L.shapes) {
    if (s.l.layer == kActiv.layer && s.b.y1 <= T.yMid && s.b.y0 > T.railHalf) { ++nAct; CHECK(s.b.y0 == T.nActBotMin); }
    if (s.l.layer == kActiv.layer && s.b.y0 >= T.yMid && s.b.y1 < T.H - T.railHalf) { ++pAct; CHECK(s.b.y1 == T.pActTopMax); }
    if (s.l.layer == kCont.layer) {
      bool ok = false;
      for (auto& t : L.shapes)
        if ((t.l.layer == kActiv.layer || t.l.layer == kGatPoly.layer) && inside(s.b, t.b)) ok = true;
      CHECK(ok);
    }
    bool strap = s.l.layer == kMetal1.layer && s.l.datatype == 0 && s.b.w() == 2 * T.strapHalf && !c.isRail(s.net);
    if (strap) {
      ++straps;
      bool ends = false;
      for (int y : T.bandY) ends |= s.b.y1 == y + T.bandHalf || s.b.y0 == y - T.bandHalf;
      CHECK(ends);
    }
  }
  CHECK(nAct >= 1 && pAct >= 1 && straps >= 1);
  std::filesystem::remove_all(dir);
}

// alone=yes keeps a device out of the N/P pairing; the band model then lets an N-only
// and a P-only stack of two gates stand one above the other only with their pads two
// band tracks apart (a split gate, as a transmission gate's)
static void checkSplitGate(const Rules& r) {
  const std::string tg = "cell tg\npins A:input B:input Y:output VDD:power VSS:ground\n"
                         "nmos MN0 d=Y g=A s=VSS w=0.42 l=0.13\npmos MP0 d=Y g=B s=VDD w=0.64 l=0.13\n"
                         "nmos MN1 d=Y g=B s=VSS w=0.42 l=0.13 alone=yes\npmos MP1 d=Y g=B s=VDD w=0.64 l=0.13 alone=yes\n";
  CellDesc c = parseCellText(tg, "tg.cell");
  Folding f = foldDevices(c, r, makeTemplate(r));
  // MN0/MP0 have two gates (no pair); MN1/MP1 share B but stand alone: four stacks
  CHECK(f.stacks.size() == 4);
  for (auto& k : f.stacks) CHECK(!(k.N && k.P));
  std::string paired = tg;
  paired.erase(paired.find(" alone=yes"), 10);
  paired.erase(paired.find(" alone=yes"), 10);
  CHECK(foldDevices(parseCellText(paired, "tg.cell"), r, makeTemplate(r)).stacks.size() == 3);
  // stacks 0 (MN0, gate A) and 2 (MP0, gate B): one above the other
  CellModel M(c, r, kBandLevel);
  std::string over = "(= x0 x2) hp0 hp2 ";
  CHECK(satisfiable(M, "(assert (and " + over + "(= gt2 (+ gt0 2))))\n"));
  CHECK(!satisfiable(M, "(assert (and " + over + "(= gt2 (+ gt0 1))))\n"));
  CHECK(!satisfiable(M, "(assert (and " + over + "(< gt2 gt0)))\n"));
}

// the D latch (tests/data/dlhq_x1.cell): its transmission gate's halves and the keeper's
// stand alone, the rest pair by gate; its fingers leave five band tracks
static void checkLatch(const Rules& r) {
  CellDesc c = parseCell(std::string(BUDRIFT_TEST_DATA) + "/dlhq_x1.cell");
  Folding f = foldDevices(c, r, makeTemplate(r));
  int alone = 0;
  for (auto& k : f.stacks) alone += !(k.N && k.P);
  CHECK(f.stacks.size() == 9 && alone == 4);
  CHECK(hugRows(makeTemplate(r), r, f.fingers, c.path).bandY.size() == 5);
}

int main() {
  Rules r = kitRules();
  checkRows(r);
  checkRefusals(r);
  checkSplitGate(r);
  checkLatch(r);
  checkDrawn(r, cells::kInv, "inv", 3);      // the kit's inv_1: 3 sites
  checkDrawn(r, cells::kNand2, "nand2", 4);  // the kit's nand2_1: 4 sites
  return finish("test_band");
}
