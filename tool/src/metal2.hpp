// Stage 5, Metal2 (only where Metal1 alone is unsatisfiable) and the bias
// stubs to Metal3.
//   Jumpers (level >= 1): a net's gap bar may be two Metal1 pieces, the
//     second LO2..HI2 (present when PRES2), joined by a Metal2 bar JLO..JHI
//     at the gap height through a Via1 on each piece (at JX0 and JX1).
//   Line (level 2): one Metal2 bar a net at the template's m2Y track across
//     the N row, joined to the net's N straps by Via1s; at level 3 also one
//     at m2YP across the P row, joined to P straps.
//   Bias: an SI bias net climbs from its gap bar to its Metal3 track through
//     a Via1/Metal2/Via2 stub on a Metal2 track (kbias{i}).
#pragma once
#include "tracks.hpp"

namespace bd {

struct Jumpers {
  std::set<int> nets;
  std::map<int, std::string> LO2, HI2, PRES2, JLO, JHI, JX0, JX1;
};
// Sets each element's p1 (gp{i}: on the second piece) and declares the
// pieces and jumpers of every net; empty unless x.metal2.
Jumpers declareJumpers(const Ctx& x, std::vector<Elem>& el, const std::set<int>& nets);
// a Via1 landing at x (grid units) on a track near the gap keeps the Metal2
// space from every jumper
std::string clearOfJumpers(const Ctx& x, const Jumpers& J, const std::string& at);
// The second piece of net n beside its first one LO..HI (present PRES),
// the Via1s inside the pieces and the jumper over both; appends lengths to wire.
void secondPiece(const Ctx& x, const Jumpers& J, int n, const std::string& LO, const std::string& HI,
                 const std::string& PRES, const std::vector<std::string>& strap2, std::vector<std::string>& wire);

// MGAP / MLOW: the net's line is joined to its gap / outer bar by a strap
struct Line { std::map<int, std::string> MLO, MHI, MPRES, MGAP, MLOW; };
// Declares the line bars of row `half` (0: N, empty unless x.line; 1: P, empty
// unless x.lineP), their Metal2 space; appends lengths to wire.
Line declareLine(const Ctx& x, const std::vector<Elem>& el, const std::set<int>& nets, std::vector<std::string>& wire,
                 int half = 0);
// a Via1 landing at x on a track near the N-row line keeps the Metal2 space from its bars
std::string clearOfLine(const Ctx& x, const Line& ln, const std::string& at);

// The Metal2 track kbias{i} of each bias stub: on the net's gap bar, one stub
// a track. Throws Error if a bias net drives no gate.
std::vector<std::string> declareBiasStubs(const Ctx& x, const GapBars& gap, const std::set<int>& nets);
// The Metal2 space between jumpers and bias stubs at the gap height, and
// between the P-row line and the bias stubs that cross it.
void metal2Spacing(const Ctx& x, const Jumpers& J, const std::vector<std::string>& biasStubs, const Line& lnP);
// half width of a bias stub
int biasStubHalf(const Rules& r);
// the Metal2 track variable of bias stub i (declared by declareBiasStubs; named
// earlier by pin access, whose refinement keeps its landings clear of it)
std::string biasStubVar(size_t i);
// the y-extent (nm) of bias stub i's Metal2: from its Via1 on the gap bar to its Via2
std::pair<int, int> biasStubY(const Ctx& x, size_t i);
// a Via1 landing at y (a Metal1 track) comes within the Metal2 space of stub i's y-extent
bool landingNearStub(const Ctx& x, size_t i, int y);
// a Via1 landing at x (grid units) keeps the Metal2 space from stub i in x
std::string clearOfStub(const Ctx& x, size_t i, const std::string& at);
}  // namespace bd
