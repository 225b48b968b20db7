// Unit tests of the pure parts; the GDS read-back lives in tests/test_tool.py
#include "celldesc.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "smt.hpp"
#include <cstdio>
#include <iostream>

static int failures = 0;
#define CHECK(c) do { if (!(c)) { ++failures; std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK(" #c ") failed\n"; } } while (0)

int main() {
  using namespace bd;
  // z3 output parsing, negative numbers included
  Model m = parseZ3Output("sat\n(\n  (define-fun x0 () Int\n    (- 12))\n  (define-fun b () Bool\n    true)\n  (define-fun ns () Int 4)\n)\n", "t");
  CHECK(m.sat && m.i("x0") == -12 && m.b("b") && m.i("ns") == 4);
  CHECK(!parseZ3Output("unsat\n", "t").sat);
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
  CHECK(bad("cell x\npins VDD:power VSS:ground\nnmos M d=VSS g=VDD s=VSS w=0.123 l=0.13\n", "grid"));
  CHECK(bad("cell x\npins A:sideways VDD:power VSS:ground\n", "unknown direction"));
  CHECK(bad("pins VDD:power VSS:ground\n", "no 'cell NAME'"));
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
  if (failures) { std::cerr << failures << " check(s) failed\n"; return 1; }
  std::cout << "unit: all checks passed\n";
  return 0;
}
