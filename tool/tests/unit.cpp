// Unit tests of the pure parts; the GDS read-back lives in tests/test_tool.py
#include "celldesc.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "placer.hpp"
#include "rules.hpp"
#include "smt.hpp"
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <unistd.h>

static int failures = 0;
#define CHECK(c) do { if (!(c)) { ++failures; std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK(" #c ") failed\n"; } } while (0)

// The text of PIN `pin`'s PORT in a LEF macro
static std::string portOf(const std::string& lef, const std::string& pin) {
  size_t a = lef.find("  PIN " + pin + "\n"), b = lef.find("  END " + pin + "\n", a);
  return a == std::string::npos || b == std::string::npos ? "" : lef.substr(a, b - a);
}

// LEF ports: one Metal1 piece per pin (pieces joined by a net-less Metal2 jumper would be
// a PORT of several polygons, DRT-6000), chosen by FREE on-grid landings (a landing next
// to the cell's own Metal2 is no access point)
static void checkLefPorts(const bd::Rules& r) {
  using namespace bd;
  CellLayout L;
  L.name = "lefport";
  L.cls = "block";
  L.width = 10 * r.m2_pitch;
  L.height = 12 * r.m1_pitch;
  L.pins = {{"A", "input"}, {"B", "input"}};
  const int y = 6 * r.m1_pitch, h = r.v1_w / 2 + r.v1_encl;
  // A: a long piece with three landings (x = 1, 2, 3 pitches), a short one with one
  // (x = 6 pitches), joined by a net-less Metal2 jumper over Via1s at 3 and 6 pitches
  L.add(kMetal1, {r.m2_pitch - 200, y - h, 3 * r.m2_pitch + 200, y + h}, "A");
  L.add(kMetal1, {6 * r.m2_pitch - 200, y - h, 6 * r.m2_pitch + 200, y + h}, "A");
  L.add(kMetal2, {3 * r.m2_pitch - 200, y - 100, 6 * r.m2_pitch + 200, y + 100});
  for (int k : {3, 6})
    L.add(kVia1, {k * r.m2_pitch - r.v1_w / 2, y - r.v1_w / 2, k * r.m2_pitch + r.v1_w / 2, y + r.v1_w / 2});
  std::string lef = lefMacro(L, r), a = portOf(lef, "A");
  CHECK(a.find("RECT " + um(r.m2_pitch - 200)) != std::string::npos);       // the long piece is the port
  CHECK(a.find("RECT " + um(6 * r.m2_pitch - 200)) == std::string::npos);   // the short one is OBS
  CHECK(lef.find("OBS") != std::string::npos && lef.find("RECT " + um(6 * r.m2_pitch - 200)) != std::string::npos);
  // B: two separate pieces; the one with more landings has them all under another
  // net's Metal2, so the one with a single free landing is the port
  CellLayout M = L;
  M.shapes.clear();
  M.pins = {{"B", "input"}};
  const int y2 = 2 * r.m1_pitch;
  M.add(kMetal1, {r.m2_pitch - 200, y2 - h, 3 * r.m2_pitch + 200, y2 + h}, "B");
  M.add(kMetal2, {r.m2_pitch - 200, y2 - 100, 3 * r.m2_pitch + 200, y2 + 100}, "X");
  M.add(kMetal1, {7 * r.m2_pitch - 200, y2 - h, 7 * r.m2_pitch + 200, y2 + h}, "B");
  std::string b = portOf(lefMacro(M, r), "B");
  CHECK(b.find("RECT " + um(7 * r.m2_pitch - 200)) != std::string::npos);
  CHECK(b.find("RECT " + um(r.m2_pitch - 200)) == std::string::npos);
}

int main() {
  using namespace bd;
  // z3 output parsing, negative numbers included
  Model m = parseZ3Output("sat\n(\n  (define-fun x0 () Int\n    (- 12))\n  (define-fun b () Bool\n    true)\n  (define-fun ns () Int 4)\n)\n", "t");
  CHECK(m.sat && m.i("x0") == -12 && m.b("b") && m.i("ns") == 4);
  CHECK(!parseZ3Output("unsat\n", "t").sat);
  // "unknown" (a proof or search stopped by its rlimit) is neither sat nor unsat; a
  // garbled answer is an error
  Model u = parseZ3Output("unknown\n(error \"line 9 column 10: model is not available\")\n", "t");
  CHECK(u.unknown && !u.sat);
  CHECK(!parseZ3Output("sat\n", "t").unknown && !parseZ3Output("unsat\n", "t").unknown);
  bool garbled = false;
  try { parseZ3Output("unknwn\n", "t"); } catch (const Error& e) {
    garbled = std::string(e.what()).rfind("t: z3 answered 'unknwn'", 0) == 0;
  }
  CHECK(garbled);
  // cell parser: good and bad input
  CellDesc c = parseCellText("cell inv\npins A:input Y:output VDD:power VSS:ground\nnmos MN0 d=Y g=A s=VSS w=0.74 l=0.13\n", "inv.cell");
  CHECK(c.devices.size() == 1 && c.devices[0].w == 740 && c.devices[0].l == 130);
  auto bad = [](const std::string& text, const std::string& needle) {
    try { parseCellText(text, "x.cell"); } catch (const Error& e) {
      return std::string(e.what()).find(needle) != std::string::npos && std::string(e.what()).rfind("x.cell", 0) == 0;
    }
    return false;
  };
  CHECK(bad("cell x\npins VDD:power VSS:ground\nnmos M d=Q g=VDD s=VSS w=1 l=0.13\n", "unknown net 'Q'"));
  CHECK(bad("cell x\npins VDD:power VSS:ground\nfoo\n", "unknown statement"));
  // routing: the four models by name (lines: both rows' Metal2 lines), nothing else
  CHECK(parseCellText("cell x\npins VDD:power VSS:ground\nrouting lines\n", "x.cell").routing == 3);
  CHECK(parseCellText("cell x\npins VDD:power VSS:ground\nrouting line\n", "x.cell").routing == 2);
  CHECK(bad("cell x\npins VDD:power VSS:ground\nrouting wires\n", "routing must be metal1, jumpers, line, lines or band"));
  CHECK(bad("cell x\npins VDD:power VSS:ground\nnmos M d=VSS g=VDD s=VSS w=0.123 l=0.13\n", "grid"));
  CHECK(bad("cell x\npins A:sideways VDD:power VSS:ground\n", "unknown direction"));
  CHECK(bad("pins VDD:power VSS:ground\n", "no 'cell NAME'"));
  // rlimit search|proof N: 1 .. z3's largest (an unsigned int: z3 refuses a larger one and
  // then runs unbounded), nothing else
  const std::string hdr = "cell x\npins VDD:power VSS:ground\n";
  CellDesc lim = parseCellText(hdr + "rlimit search 4294967295\nrlimit proof 1\n", "x.cell");
  CHECK(lim.searchRlimit == 4294967295LL && lim.proofRlimit == 1);
  CellDesc none = parseCellText(hdr, "x.cell");
  CHECK(none.searchRlimit == 0 && none.proofRlimit == 0);
  const std::string range = "rlimit search must be an integer from 1 to 4294967295";
  CHECK(bad(hdr + "rlimit search 4294967296\n", range));
  CHECK(bad(hdr + "rlimit search 0\n", range));
  CHECK(bad(hdr + "rlimit search -5\n", range));
  CHECK(bad(hdr + "rlimit search 1e9\n", range));
  CHECK(bad(hdr + "rlimit search\n", "'rlimit' needs 2 argument(s)"));
  CHECK(bad(hdr + "rlimit wire 1000\n", "rlimit must name search or proof"));
  CHECK(bad(hdr + "rlimit proof x\n", "rlimit proof must be an integer"));
  // bias lines: a declared non-rail pin, each track once
  CHECK(bad("cell x\npins B:input C:input VDD:power VSS:ground\nbias B 1\nbias C 1\n", "used twice"));
  CHECK(bad("cell x\npins VDD:power VSS:ground\nbias VDD\n", "not a rail"));
  CellDesc bc = parseCellText("cell b\npins B:input C:input VDD:power VSS:ground\nbias B\nbias C 2\n", "b.cell");
  CHECK(bc.biasTracks.size() == 2 && bc.biasTracks[0] == 0 && bc.biasTracks[1] == 2);
  // GDS: deterministic and well-formed records
  CellLayout L;
  L.name = "t";
  L.add(kMetal1, {0, 0, 100, 200}, "A");
  L.labels.push_back({kMetal1Text, 50, 50, "A"});
  std::string a = gdsBytes(L), b = gdsBytes(L);
  CHECK(a == b);
  CHECK(a.size() % 2 == 0 && (unsigned char)a[2] == 0x00 && (unsigned char)a[3] == 0x02);
  // Metal2 jumpers: two inputs that each reach two outputs cross; Metal1
  // alone cannot route this, the jumper model can, with Via1s on both ends
  // of every jumper, deterministically. Needs the kit (PDK_ROOT) and z3.
  const char* pdk = std::getenv("PDK_ROOT");
  const char* z3 = std::getenv("BUDRIFT_Z3");
  if (!pdk || !*pdk) {
    std::cerr << "unit: error: PDK_ROOT is not set (the rule-based checks need the kit)\n";
    ++failures;
  } else {
    CHECK(z3 && std::filesystem::exists(z3));
    Rules r = loadRules(pdk);
    Template t = makeTemplate(r);
    // jumper and line sizes from the rules: min area, via endcaps, clear of the bias stub
    CHECK((long)t.m2MinLen * 2 * t.m2Half >= r.m2_area);
    CHECK(2 * t.m2Half >= r.m2_w && 2 * t.m2Half >= r.v1_w + 2 * r.v2_encl);
    CHECK(t.m2Y % r.m1_pitch == 0 && t.m2Y + t.m2Half + r.m2_s <= t.yMid - t.m2Half);
    CellDesc c = parseCellText(
        "cell xjump\nclass block\npins A:input B:input P:output Q:output VDD:power VSS:ground\n"
        "nmos MDA d=A g=A s=VSS w=1.0 l=0.13\nnmos MA1 d=P g=A s=VSS w=1.0 l=0.13 nf=2\n"
        "nmos MA2 d=Q g=A s=VSS w=1.0 l=0.13 nf=2\nnmos MDB d=B g=B s=VSS w=1.0 l=0.13\n"
        "nmos MB1 d=P g=B s=VSS w=1.0 l=0.13 nf=2\nnmos MB2 d=Q g=B s=VSS w=1.0 l=0.13 nf=2\n", "xjump.cell");
    std::string dir = (std::filesystem::temp_directory_path() / ("budrift_unit_" + std::to_string(getpid()))).string();
    std::filesystem::create_directories(dir);
    PlaceOptions o;
    o.z3 = z3 ? z3 : "z3";
    o.smtDir = dir;
    o.prove = false;
    o.rlimit = 200000;
    PlaceStats st0;
    bool m1unsat = false;
    try { placeModel(c, r, o, st0, 0); } catch (const Unsat&) { m1unsat = true; }
    CHECK(m1unsat);
    PlaceStats st1, st2;
    CellLayout a = place(c, r, o, st1), b = place(c, r, o, st2);
    CHECK(st1.metal2 == 1);
    CHECK(gdsBytes(a) == gdsBytes(b));
    int jumpers = 0;
    for (auto& sh : a.shapes)
      if (sh.l.layer == kMetal2.layer && sh.l.datatype == 0) {
        ++jumpers;
        CHECK(sh.b.y0 == t.yMid - t.m2Half && sh.b.y1 == t.yMid + t.m2Half);
        CHECK((long)sh.b.w() * sh.b.h() >= r.m2_area);
        CHECK(sh.net.empty());  // a blockage in the LEF
        int vias = 0;
        for (auto& v : a.shapes)
          if (v.l.layer == kVia1.layer && v.b.x0 - sh.b.x0 >= r.v2_endcap && sh.b.x1 - v.b.x1 >= r.v2_endcap &&
              v.b.y0 > sh.b.y0 && v.b.y1 < sh.b.y1)
            ++vias;
        CHECK(vias >= 2);
      }
    CHECK(jumpers >= 1);
    std::filesystem::remove_all(dir);
    checkLefPorts(r);
  }
  if (failures) { std::cerr << failures << " check(s) failed\n"; return 1; }
  std::cout << "unit: all checks passed\n";
  return 0;
}
