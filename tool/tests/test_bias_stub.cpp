// Pin access beside the SI bias stubs. A cascoded SI inverter (si_inv_f1c's
// devices: VBP on bias track 0, VBPC on track 1, whose Via1/Metal2/Via2 stub
// climbs from the gap past the P row's Metal1 tracks) solved by the tool
// offers every logic pin two on-grid Via1 landings clear of all the cell's
// Metal2 and Via1s, counted on the drawn shapes as verify/pin_access.py counts
// them. Its first answer, found without the pin-access refinement, leaves OUT
// one landing (the VBPC stub on OUT's strap's Metal2 track), and the check
// file says so: without the refinement the tool would ship that answer.
#include "draw.hpp"
#include "placer.hpp"
#include "solve.hpp"
#include "testkit.hpp"
#include <algorithm>

using namespace bd;

static const char* const kInvF1c =
    "cell f1c\nclass block\npins IN:input OUT:output VBP:input VBPC:input VDD:power VSS:ground\nnets NC\n"
    "bias VBP\nbias VBPC 1\n"
    "nmos MN0 d=IN g=IN s=VSS w=0.9 l=0.13\nnmos MN1 d=OUT g=IN s=VSS w=1.35 l=0.13\n"
    "nmos MNK d=IN g=OUT s=VSS w=0.3 l=0.13\npmos MP0 d=NC g=VBP s=VDD w=8.4 l=0.5 nf=6\n"
    "pmos MPC0 d=OUT g=VBPC s=NC w=2.0 l=0.13 nf=2\n";

// every point of b lies in one of the boxes (on the 5 nm grid)
static bool covered(const Box& b, const std::vector<Box>& boxes, int step) {
  for (int x = b.x0; x <= b.x1; x += step)
    for (int y = b.y0; y <= b.y1; y += step) {
      bool in = false;
      for (auto& c : boxes) in |= x >= c.x0 && x <= c.x1 && y >= c.y0 && y <= c.y1;
      if (!in) return false;
    }
  return true;
}

// two boxes closer than `space` (they overlap once each is grown by less than space)
static bool near(const Box& a, const Box& b, int space) {
  return a.x0 < b.x1 + space && b.x0 < a.x1 + space && a.y0 < b.y1 + space && b.y0 < a.y1 + space;
}

// verify/pin_access.py's access points of `pin`: a Via1 at (k * Metal2 pitch, j *
// Metal1 pitch) inside the pin's Metal1 (V1.c all round, V1.c1 on two opposite
// sides), its Metal2 landing Mn.b from the cell's Metal2, the Via1 V1.b from the others
static int landings(const CellLayout& L, const std::string& pin, const Rules& r, const Template& T) {
  std::vector<Box> m1, m2, v1;
  for (auto& s : L.shapes) {
    if (s.l.layer == kMetal1.layer && s.l.datatype == 0 && s.net == pin) m1.push_back(s.b);
    if (s.l.layer == kMetal2.layer && s.l.datatype == 0) m2.push_back(s.b);
    if (s.l.layer == kVia1.layer) v1.push_back(s.b);
  }
  int v = r.v1_w / 2, n = 0;
  for (int x = 0; x <= L.width; x += T.site)
    for (int y = 0; y <= L.height; y += r.m1_pitch) {
      bool enclosed = covered({x - v - r.v1_endcap, y - v - r.v1_encl, x + v + r.v1_endcap, y + v + r.v1_encl}, m1, r.grid) ||
                      covered({x - v - r.v1_encl, y - v - r.v1_endcap, x + v + r.v1_encl, y + v + r.v1_endcap}, m1, r.grid);
      if (!enclosed) continue;
      Box land{x - r.m2_w / 2, y - T.m2ViaExt, x + r.m2_w / 2, y + T.m2ViaExt}, via{x - v, y - v, x + v, y + v};
      bool clear = std::none_of(m2.begin(), m2.end(), [&](const Box& b) { return near(land, b, r.m2_s); }) &&
                   std::none_of(v1.begin(), v1.end(), [&](const Box& b) { return near(via, b, r.v1_s); });
      n += clear;
    }
  return n;
}

int main() {
  Rules r = kitRules();
  Template T = makeTemplate(r);
  std::string dir = scratchDir("stub");
  PlaceOptions o = scratchOptions(dir);
  CellDesc c = parseCellText(kInvF1c, "f1c.cell");
  // the tool's answer: every logic pin two landings, the width proven
  PlaceStats st;
  CellLayout L = place(c, r, o, st);
  CHECK(st.provenMinimal && st.refined);
  CHECK(landings(L, "IN", r, T) >= 2);
  CHECK(landings(L, "OUT", r, T) >= 2);
  // the first answer at that routing level, without the refinement, fails it:
  // OUT keeps fewer than two landings, and the check file is unsatisfiable
  CellModel M(c, r, st.metal2);
  PlaceStats fs;
  Model first = solvePass(M.smt, M.frame.ns, M.wire, c, o, st.metal2, false, 0, fs);
  CHECK(landings(drawCell(M, first, fs.sites), "OUT", r, T) < 2);
  bd::writeFileAtomic(dir + "/check.smt2", M.smt.checkText(first.ints, first.bools, o.searchRlimit));
  Model cm = runZ3(o.z3, dir + "/check.smt2", 300);
  CHECK(!cm.sat && !cm.unknown);  // unsat: "unknown" is no verdict
  CHECK(fs.sites <= st.sites && fs.provenMinimal);
  // a cell without bias lines has no refinement (its answers and text as before)
  CellModel I(parseCellText(cells::kInv, "inv.cell"), r, 0);
  CHECK(!I.smt.hasRefinements());
  CHECK(M.smt.hasRefinements());
  std::filesystem::remove_all(dir);
  return finish("test_bias_stub");
}
