// The placer: turns a cell description into an SMT problem (placement of
// gate stacks, diffusion sharing, gate pads and the Metal1 track in the
// gap between the N and P rows), solves it with z3 and draws the result.
#pragma once
#include "celldesc.hpp"
#include "geom.hpp"
#include "rules.hpp"
#include <string>

namespace bd {

// The template, derived from the rules and the tech LEF tracks.
struct Template {
  int H, site, yMid, railHalf;
  int tapActHalf, tapPsdHalf;
  int nActTop, nActBotMin, pActBot, pActTopMax;
  int psdTop, psdPactExt, nwTop, nwExt;
  int barHalf, strapHalf, railStrapHalf;
  int actExt;        // Activ beyond a contact column centre
  int edge;          // contact column centre to cell edge
  int breakGap;      // extra column distance for a diffusion break
  int padOff;        // gate centre to gate-contact centre
  int padBandHalf;   // half height of the gate-pad poly band
  int minBar;        // shortest Metal1 bar (min area)
  int viaHalf;       // Via1 access: half extent incl. endcap
  int contactPitch;
  int biasY;         // Metal3 track of the SI bias line
  int lowY, lowHalf; // the low track under the N row and its bar half height
  int lowMaxNW;      // widest N finger that leaves the low track free
  int highY, highMaxPW;  // the mirror track over the P row
  // Metal2 jumpers over the gap track (used only where Metal1 alone cannot
  // route a cell): a net's gap bar may be split in two pieces joined by a
  // Metal2 bar at the gap height, with a Via1 on each piece
  int m2Half;        // half height of a jumper (Metal2 width, Via1 with side enclosure)
  int m2ViaExt;      // Via1 centre to the jumper end (Metal2 endcap)
  int m2MinLen;      // shortest jumper (Metal2 min area)
  int m2Clear;       // a Via1 landing on a Metal1 track this close to the gap is blocked by a jumper
  // and, where jumpers are not enough, a Metal2 line across the N row: one
  // Metal2 bar a net at m2Y (a Metal1 track), joined by Via1s to its column straps
  int m2Y;
};
Template makeTemplate(const Rules& r);

struct PlaceStats {
  int vars = 0, asserts = 0;
  double seconds = 0, proofSeconds = 0;
  int sites = 0;
  bool provenMinimal = false;
  bool wireOptimal = false;  // false: best wiring within the resource limit
  long wirelength = 0;
  int metal2 = 0;  // 0: Metal1 alone; 1: Metal2 jumpers (Metal1 alone unsatisfiable); 2: and the N-row Metal2 line
};

struct PlaceOptions {
  std::string z3;       // path of the z3 binary
  std::string smtDir;   // where the .smt2 files are kept
  int timeout = 600;  // a safety net only: the wiring search is bounded by rlimit
  bool prove = true;    // also show that one site less is unsatisfiable
  long rlimit = 20000000;  // z3 resource limit of the wiring optimisation
};

// Tries the Metal1-only model first; only if z3 proves it unsatisfiable,
// solves again with Metal2 jumpers, and if that is unsatisfiable too, with the
// N-row Metal2 line as well (width proven minimal within the model used).
CellLayout place(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st);
// One model; level 0 is the Metal1-only model, unchanged byte for byte.
CellLayout placeModel(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st, int level);
}  // namespace bd
