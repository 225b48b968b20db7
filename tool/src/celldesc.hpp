// The cell description: cells/NAME/NAME.cell, one statement a line.
//   cell NAME                      the cell's name (must match the file name)
//   class core|block               LEF class (row cell or SI slice)
//   pins A:input Y:output VDD:power VSS:ground
//   nets mid                       internal nets (every net must be declared)
//   sites N                        fix the width to N sites (fill, decap, tap)
//   taps yes|no                    substrate/well ties under the rails (default yes)
//   bias NET [TRACK]               NET is an SI bias line: Metal3, edge to edge, on
//                                  bias track TRACK (default: its order). Abutting
//                                  slices join the lines on the same track, so a
//                                  track means one net library-wide (0 VBP, 1 VBPC, 2 IREF)
//   kit NAME                       the kit's nearest cell, for the published comparison
//   rlimit search|proof N          z3's resource limit of each width search (and
//                                  refinement check) or each width proof of this cell,
//                                  in place of the tool's default (solve.hpp); at most
//                                  z3's largest, 4294967295
//   routing metal1|jumpers|line|lines  the first routing model to try (default metal1):
//                                  the tool moves on to the next one only when z3 proves a
//                                  model unsatisfiable; naming a later one skips models
//                                  known to fail or known to give a wider cell where
//                                  Metal2 pays (jumpers: Metal2 jumpers over the gap
//                                  track; line: and a Metal2 line across the N row;
//                                  lines: and one across the P row). band: the band
//                                  model alone (rows against the rails, routing on the
//                                  Metal1 tracks between them; band.hpp)
//   nmos|pmos NAME d=N g=N s=N w=UM l=UM [nf=K] [alone=yes]
//                                  alone: never paired with a device of the other row
//                                  (a transmission gate's halves: each its own stack,
//                                  which the band model may stand one above the other)
#pragma once
#include <string>
#include <vector>

namespace bd {

constexpr long long kZ3MaxRlimit = 4294967295;  // z3's rlimit is an unsigned int
struct Pin { std::string name, dir; };  // dir: input output inout power ground
struct Mos {
  std::string name;
  bool pmos = false;
  std::string d, g, s;
  int w = 0, l = 0, nf = 1;  // nm; w is the total width of all fingers
  bool alone = false;        // never paired with a device of the other row
  int line = 0;
};
struct CellDesc {
  std::string path, name, cls = "core", kit;
  std::vector<std::string> biases;
  std::vector<int> biasTracks;
  bool isBias(const std::string& n) const {
    for (auto& b : biases) if (b == n) return true;
    return false;
  }
  std::vector<Pin> pins;
  std::vector<std::string> nets;  // internal nets
  std::vector<Mos> devices;
  int sites = 0;                  // 0: let the solver minimise
  bool taps = true;
  int routing = 0;                // first routing model: 0 Metal1, 1 jumpers, 2 and the N-row line, 3 and the P-row line, 4 band
  long long searchRlimit = 0, proofRlimit = 0;  // 0: the tool's default limits
  bool isPin(const std::string& n) const;
  bool isRail(const std::string& n) const { return n == "VDD" || n == "VSS"; }
  std::string pinDir(const std::string& n) const;
};

CellDesc parseCell(const std::string& path);
CellDesc parseCellText(const std::string& text, const std::string& path);
}  // namespace bd
