// Solving and drawing: the three z3 files, the proof of minimality, Unsat
// below the last level and Error at it; the drawn shapes match the model
// (frame, rails, NWell edge, contacts inside diffusion or poly, pins, wire
// length, bare diffusions, the P-row line); a model without the values it
// needs is refused.
#include "draw.hpp"
#include "placer.hpp"
#include "testkit.hpp"
#include <algorithm>
#include <set>

using namespace bd;

static bool inside(const Box& a, const Box& b) { return a.x0 >= b.x0 && a.x1 <= b.x1 && a.y0 >= b.y0 && a.y1 <= b.y1; }

// the N row of a series pair drawn bare: two contact columns, Activ unbroken from
// one gate to the other, the gates at least the poly space apart
static void checkBareN(const CellLayout& S, const CellDesc& ser, const Template& T, const Rules& r) {
  std::set<int> nCols;
  std::vector<Box> nAct, nGates;
  const int w = ser.devices[0].w, l = ser.devices[0].l;
  for (auto& s : S.shapes) {
    bool nRow = s.b.y1 <= T.nActTop && s.b.y0 >= T.nActTop - w;
    if (s.l.layer == kCont.layer && nRow) nCols.insert((s.b.x0 + s.b.x1) / 2);
    if (s.l.layer == kActiv.layer && s.b.y1 == T.nActTop) nAct.push_back(s.b);
    if (s.l.layer == kGatPoly.layer && s.b.w() == l && s.b.y0 < T.nActTop - w && s.b.y1 > T.nActTop) nGates.push_back(s.b);
  }
  std::sort(nGates.begin(), nGates.end(), [](const Box& a, const Box& b) { return a.x0 < b.x0; });
  CHECK(nCols.size() == 2);
  CHECK(nGates.size() == 2);
  if (nGates.size() != 2) return;
  CHECK(nGates[1].x0 - nGates[0].x1 >= r.gat_s);
  std::sort(nAct.begin(), nAct.end(), [](const Box& a, const Box& b) { return a.x0 < b.x0; });
  int reach = nAct.empty() ? 0 : nAct[0].x0 < nGates[0].x0 ? nAct[0].x1 : 0;  // the union of the Activ pieces
  for (auto& a : nAct)
    if (a.x0 <= reach) reach = std::max(reach, a.x1);
  CHECK(reach > nGates[1].x1);
}

int main() {
  Rules r = kitRules();
  Template T = makeTemplate(r);
  std::string dir = scratchDir("sd");
  PlaceOptions o = scratchOptions(dir);
  CellDesc inv = parseCellText(cells::kInv, "inv.cell");
  PlaceStats st;
  CellLayout L = placeModel(inv, r, o, st, 0);
  for (auto f : {"inv.smt2", "inv.minimal.smt2", "inv.wire.smt2"}) CHECK(std::filesystem::exists(dir + "/" + f));
  CHECK(st.sites >= 2 && st.provenMinimal && st.metal2 == 0 && st.vars > 0 && st.asserts > 0);
  // the frame, the rails and the NWell edge
  CHECK(L.width == st.sites * T.site && L.height == T.H);
  int rails = 0, nwell = 0, bound = 0, pins = 0;
  long bars = 0;
  for (auto& s : L.shapes) {
    if (s.l.layer == kMetal1.layer && s.l.datatype == 0 && s.b.x0 == 0 && s.b.x1 == L.width) {
      ++rails;
      CHECK((s.net == "VSS" && s.b.y0 == -T.railHalf) || (s.net == "VDD" && s.b.y1 == T.H + T.railHalf));
    }
    if (s.l.layer == kNWell.layer) { ++nwell; CHECK(s.b.y0 == T.yMid); }
    if (s.l.layer == kPrBoundary.layer) { ++bound; CHECK(s.b.x0 == 0 && s.b.y0 == 0 && s.b.x1 == L.width && s.b.y1 == T.H); }
    if (s.l.layer == kMetal1Pin.layer && s.l.datatype == kMetal1Pin.datatype) { ++pins; CHECK(inv.isPin(s.net)); }
    // every contact lands in diffusion or on poly
    if (s.l.layer == kCont.layer) {
      bool ok = false;
      for (auto& t : L.shapes)
        if ((t.l.layer == kActiv.layer || t.l.layer == kGatPoly.layer) && inside(s.b, t.b)) ok = true;
      CHECK(ok);
    }
    // the wire length counts the horizontal bars on the gap and outer tracks
    bool horiz = s.l.layer == kMetal1.layer && s.l.datatype == 0 && !s.net.empty() && !inv.isRail(s.net);
    int yc = (s.b.y0 + s.b.y1) / 2;
    if (horiz && s.b.h() == 2 * T.barHalf && yc == T.yMid) bars += s.b.w();
    if (horiz && s.b.h() == 2 * T.lowHalf && (yc == T.lowY || yc == T.highY)) bars += s.b.w();
  }
  CHECK(rails == 2 && nwell == 1 && bound == 1 && pins >= 4);
  CHECK(L.labels.size() == 4);  // A, Y, VDD, VSS
  CHECK(st.wirelength > 0 && st.wirelength <= bars);  // the outer gate pad is a short bar too
  // determinism: the same cell gives the same GDS
  PlaceStats st2;
  CHECK(gdsBytes(placeModel(inv, r, o, st2, 0)) == gdsBytes(L));
  // negatives: a fixed width too narrow is Unsat below the last level (try the
  // next model), an Error naming the file at the last level
  CellDesc narrow = parseCellText(std::string(cells::kInv) + "sites 1\n", "inv.cell");
  for (int level = 0; level < kLastLevel; ++level) {
    bool unsat = false;
    try { placeModel(narrow, r, o, st2, level); } catch (const Unsat&) { unsat = true; }
    CHECK(unsat);
  }
  CHECK(throwsError([&] { placeModel(narrow, r, o, st2, kLastLevel); }, "inv.cell: unsatisfiable: the cell does not fit"));
  // drawing a model that lacks the cell's variables is refused
  CellModel M(inv, r, 0);
  Model empty;
  empty.sat = true;
  CHECK(throwsError([&] { drawCell(M, empty, 4); }, "z3 model: no value for"));
  // a series net drawn as a bare diffusion: the N pair's n1 gets no contact, so the N row
  // has two contact columns (Y, VSS), Activ without a break from one gate to the other,
  // and the gates stand at least the poly space apart; as placed, and with the gates
  // forced as far apart as a bare diffusion goes (one grid short of a diffusion break)
  CellDesc ser = parseCellText(cells::kSeries, "ser.cell");
  PlaceStats ss;
  checkBareN(placeModel(ser, r, o, ss, 0), ser, T, r);
  CellModel SM(ser, r, 0);
  const Stack &k0 = SM.fold.stacks[0], &k1 = SM.fold.stacks[1];
  long far = (k0.span + k0.dGC + k1.dGC + T.breakGap) / r.grid - 1;
  bd::writeFileAtomic(dir + "/far.smt2", SM.smt.text("(assert (and mg0_1_0 (= (- x1 x0) " + num(far) + ")))\n", {"ns"}));
  Model fm = runZ3(z3Path(), dir + "/far.smt2", 120);
  CHECK(fm.sat);
  if (fm.sat) checkBareN(drawCell(SM, fm, (int)fm.i("ns")), ser, T, r);
  // level 3 draws the P-row line: a Metal2 bar at its height, Via1s on it from P straps
  CellDesc n3 = parseCellText(cells::kNand3, "nand3.cell");
  PlaceStats s3;
  CellLayout N3 = placeModel(n3, r, o, s3, 3);
  int m2p = 0, v1p = 0;
  for (auto& s : N3.shapes) {
    int yc = (s.b.y0 + s.b.y1) / 2;
    if (s.l.layer == kMetal2.layer && yc == T.m2YP && s.b.h() == 2 * T.m2Half) ++m2p;
    if (s.l.layer == kVia1.layer && yc == T.m2YP) ++v1p;
  }
  CHECK(s3.metal2 == 3 && m2p >= 1 && v1p >= 2);
  std::filesystem::remove_all(dir);
  return finish("test_solve_draw");
}
