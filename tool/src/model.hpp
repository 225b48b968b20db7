// The whole SMT model of one cell at one routing level, built stage by stage
// in a fixed order (see tool/README.md). It holds every stage's output: the
// solver runs on `smt`, the drawing reads the variables back.
#pragma once
#include "bandconnect.hpp"
#include "connect.hpp"

namespace bd {

struct CellModel {
  // Builds the model; level 0: Metal1 only, 1: and Metal2 jumpers, 2: and the N-row line,
  // 3: and the P-row line; kBandLevel: the band model (rows against the rails).
  // Throws Error for a cell that cannot be modelled (bad finger, tie, bias net).
  CellModel(const CellDesc& c, const Rules& r, int level);
  CellModel(const CellModel&) = delete;  // x refers to the members
  CellModel& operator=(const CellModel&) = delete;

  const CellDesc& c;
  const Rules& r;
  const int level;
  const Template T;
  const Nets nets;
  const Folding fold;
  Smt smt;
  const Frame frame;
  const Ctx x;
  StackVars sv;
  Poly poly;
  TrackElems tracks;
  std::set<int> trackNets;  // nets with a strap or gate contact
  Jumpers jumpers;
  Line line, lineP;  // the N-row and P-row Metal2 lines
  GapBars gap;
  OuterBars outer;
  std::vector<std::string> biasStubs;
  BandRouting band;  // the band model's straps, contacts, bars and links (empty in the gap model)
  std::vector<std::string> wire;  // the wiring objective's terms

 private:
  void buildBand();
};
}  // namespace bd
