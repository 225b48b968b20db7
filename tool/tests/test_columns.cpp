// Column placement: the frame, the per-stack variables, symmetry classes and
// the diffusion rule between neighbours in a row (shared column only for a
// common net, else a diffusion break).
#include "columns.hpp"
#include "testkit.hpp"

using namespace bd;

// the column distance of stacks 0 and 1 when they share a column, in grid units
static long sharedDx(const CellModel& M) {
  const Stack &a = M.fold.stacks[0], &b = M.fold.stacks[1];
  return (a.span + a.dGC + b.dGC) / M.r.grid;
}

// the frame and the stack variables, then the order of stacks 0 and 1 alone or
// of every pair with the bare-run rule; is the query satisfiable?
static bool columnsModel(const CellDesc& c, const Rules& r, const std::string& query, bool allPairs) {
  Template T = makeTemplate(r);
  Nets nets = netsOf(c);
  Folding f = foldDevices(c, r, T);
  Smt smt;
  Frame fr = declareFrame(smt, c, T, f.stacks, r.grid);
  Ctx x{smt, c, r, T, nets, f.stacks, fr, outerTracksFree(f.fingers, T), false, false, false};
  StackVars v = declareStacks(x);
  for (int s = 0; s < (allPairs ? x.S() : 1); ++s)
    for (int t = s + 1; t < (allPairs ? x.S() : 2); ++t) orderPair(x, v, s, t);
  if (allPairs) bareRunsAlone(x, v);
  return satisfiable(smt, "(assert " + query + ")\n");
}

static bool columnsAlone(const CellDesc& c, const Rules& r, const std::string& query) {
  return columnsModel(c, r, query, false);
}

static bool columnsAll(const CellDesc& c, const Rules& r, const std::string& query) {
  return columnsModel(c, r, query, true);
}

int main() {
  Rules r = kitRules();
  // frame: a fixed width is asserted, the bounds hold every stack
  CellDesc fixed = parseCellText(std::string(cells::kInv) + "sites 4\n", "inv.cell");
  CellModel F(fixed, r, 0);
  CHECK(F.smt.text("", {}).find("(assert (= ns 4))") != std::string::npos);
  CHECK(F.frame.maxSites * F.T.site >= F.frame.maxWidth);
  // per-stack variables, one set per stack
  CellDesc nd = parseCellText(cells::kNand2, "nand2.cell");
  CellModel M(nd, r, 0);
  CHECK(M.sv.X.size() == 2 && M.sv.X[0] == "x0" && M.sv.FN[1] == "fn1" && M.sv.D[1] == "d1");
  // colNet: a column alternates source and drain with the flip; d == s gives one net
  const Finger* mn0 = M.fold.stacks[0].N;
  Cands c0 = colNet(M.nets, mn0, "f", 0), c1 = colNet(M.nets, mn0, "f", 1);
  CHECK(c0.size() == 2 && c0[0].first == M.nets.of("n1") && c0[0].second == "(not f)" && c0[1].first == M.nets.of("Y"));
  CHECK(c1[0].first == M.nets.of("Y") && c1[1].first == M.nets.of("n1"));
  CHECK(sameNet(c0, c1) == "(or (and (not f) f) (and f (not f)))");
  // alike inputs: A and B in parallel swap; a series pair (nand2) and an inverter have none;
  // different widths break it
  CellDesc par = parseCellText(cells::kPar, "par.cell");
  auto cl = alikeInputs(par);
  CHECK(cl.size() == 1 && cl[0] == std::vector<std::string>({"A", "B"}));
  CHECK(alikeInputs(nd).empty());
  CHECK(alikeInputs(parseCellText(cells::kInv, "inv.cell")).empty());
  std::string skew = cells::kPar;
  skew.replace(skew.find("w=0.74"), 6, "w=0.84");
  CHECK(alikeInputs(parseCellText(skew, "p.cell")).empty());
  // symmetry is broken in the model only with Metal2 (level 0 stays the plain
  // model): the stacks of A and B keep the pins' order; at level 0 the break is
  // in the width search and its proof only, and only for a cell with alike inputs
  CellModel P0(par, r, 0), P1(par, r, 1);
  const std::string order = "(< (+ (* 2 x0) 0) (+ (* 2 x1) 0))";
  CHECK(P0.smt.text("", {}).find(order) == std::string::npos && P1.smt.text("", {}).find(order) != std::string::npos);
  CHECK(P0.smt.widthText("", {}, false, 0).find(order) != std::string::npos);
  CHECK(P0.smt.proofText("(assert (<= ns 3))\n", false, 0).find(order) != std::string::npos);
  CellModel I0(parseCellText(cells::kInv, "inv.cell"), r, 0);
  CHECK(I0.smt.widthText("", {}, false, 0) == I0.smt.text("", {}));
  // no series net between two stacks: the pair keeps the former assertions (one pitch for
  // both rows), so such cells write the same model text and solve as before
  const std::string pitch = "(assert (=> o0_1 (>= (- x1 x0) " + num(sharedDx(P0)) + ")))";
  CHECK(P0.smt.text("", {}).find(pitch) != std::string::npos && P0.sv.merges.empty());
  // diffusion, on the column stage alone: the nand2's series pair may share its n1 column ...
  CHECK(columnsAlone(nd, r, "(= (- x1 x0) " + num(sharedDx(M)) + ")"));
  // ... two N devices with no common net cannot share one, only sit a diffusion break apart
  CellDesc apart = parseCellText("cell ap\npins A:input B:input Y:output Z:output VDD:power VSS:ground\nnets n2\n"
                                 "nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\nnmos MN1 d=Z g=B s=n2 w=0.74 l=0.13\n", "ap.cell");
  CellModel A(apart, r, 0);
  long adx = sharedDx(A), brk = A.T.breakGap / r.grid;
  CHECK(!columnsAlone(apart, r, "(= (- x1 x0) " + num(adx) + ")"));
  CHECK(!columnsAlone(apart, r, "(= (- x1 x0) " + num(adx + brk - 1) + ")"));
  CHECK(columnsAlone(apart, r, "(= (- x1 x0) " + num(adx + brk) + ")"));
  // the shared column needs the same net: VSS, so MN0 must face it with its source (fn0); unflipped, refused
  CellDesc share = parseCellText("cell sh\npins A:input B:input Y:output Z:output VDD:power VSS:ground\n"
                                 "nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\nnmos MN1 d=Z g=B s=VSS w=0.74 l=0.13\n", "sh.cell");
  CHECK(columnsAlone(share, r, "(= (- x1 x0) " + num(adx) + ")"));
  CHECK(!columnsAlone(share, r, "(and (= (- x1 x0) " + num(adx) + ") (not fn0))"));
  // a series net may instead run bare from one gate to the next: an NMOS pair's n1 (MN0 and
  // MN1 both flipped to face it), its gates the poly space apart, no closer
  CellDesc ser = parseCellText("cell ser\npins A:input B:input Y:output VDD:power VSS:ground\nnets n1\n"
                               "nmos MN0 d=Y g=A s=n1 w=0.74 l=0.13\nnmos MN1 d=n1 g=B s=VSS w=0.74 l=0.13\n", "ser.cell");
  long bareDx = (M.fold.stacks[0].span + M.fold.stacks[0].L / 2 + M.fold.stacks[1].L / 2 + r.gat_s) / r.grid;
  CHECK(bareDx < sharedDx(M));
  CHECK(columnsAlone(ser, r, "(and mg0_1_0 (= (- x1 x0) " + num(bareDx) + "))"));
  CHECK(!columnsAlone(ser, r, "(= (- x1 x0) " + num(bareDx - 1) + ")"));
  CHECK(!columnsAlone(ser, r, "(and mg0_1_0 (not fn1))"));
  // between shared (dx = sharedDx) and a break only a bare diffusion fits
  CHECK(!columnsAlone(ser, r, "(and (not mg0_1_0) (= (- x1 x0) " + num(sharedDx(M) + 1) + "))"));
  CHECK(columnsAlone(ser, r, "(= (- x1 x0) " + num(sharedDx(M) + 1) + ")"));
  // ... but never over a third stack of its row: the run is drawn gate to gate, so MN2
  // between them would sit on n1's diffusion (dlhq_x1 was drawn so before this rule)
  CellDesc ser3 = parseCellText("cell ser3\npins A:input B:input C:input Y:output Z:output VDD:power VSS:ground\n"
                                "nets n1\nnmos MN0 d=Y g=A s=n1 w=0.74 l=0.13\nnmos MN1 d=n1 g=B s=VSS w=0.74 l=0.13\n"
                                "nmos MN2 d=Z g=C s=VSS w=0.74 l=0.13\n", "ser3.cell");
  CHECK(columnsAll(ser3, r, "(and mg0_1_0 o0_2 o1_2)"));
  CHECK(!columnsAll(ser3, r, "(and mg0_1_0 o0_2 (not o1_2))"));
  CHECK(!columnsAll(ser3, r, "(and mg1_0_0 o1_2 (not o0_2))"));
  // the nand2's P row shares Y: there the N pair may run bare only at the shared pitch
  CHECK(columnsAlone(nd, r, "(and mg0_1_0 (= (- x1 x0) " + num(sharedDx(M)) + "))"));
  CHECK(!columnsAlone(nd, r, "(= (- x1 x0) " + num(bareDx) + ")"));
  CHECK(bareColumn(M.sv, 0, 0, 1) == "mg0_1_0");
  CHECK(bareColumn(M.sv, 0, 0, 0) == "mg1_0_0" && bareColumn(M.sv, 0, 1, 1) == "false");
  // not for a rail (VSS shared by two devices), nor for fingers of different widths
  CHECK(!columnsAlone(share, r, "(= (- x1 x0) " + num(bareDx) + ")"));
  std::string skew2 = "cell ser\npins A:input B:input Y:output VDD:power VSS:ground\nnets n1\n"
                      "nmos MN0 d=Y g=A s=n1 w=0.74 l=0.13\nnmos MN1 d=n1 g=B s=VSS w=0.84 l=0.13\n";
  CHECK(!columnsAlone(parseCellText(skew2, "s.cell"), r, "(= (- x1 x0) " + num(bareDx) + ")"));
  // and the fixed width bounds the columns: the inverter does not fit one site
  CellDesc inv1 = parseCellText(std::string(cells::kInv) + "sites 1\n", "inv.cell");
  CellModel one(inv1, r, 0);
  CHECK(!satisfiable(one, ""));
  return finish("test_columns");
}
