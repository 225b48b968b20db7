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
};
Template makeTemplate(const Rules& r);

struct PlaceStats {
  int vars = 0, asserts = 0;
  double seconds = 0, proofSeconds = 0;
  int sites = 0;
  bool provenMinimal = false;
  bool wireOptimal = false;  // false: best wiring within the resource limit
  long wirelength = 0;
};

struct PlaceOptions {
  std::string z3;       // path of the z3 binary
  std::string smtDir;   // where the .smt2 files are kept
  int timeout = 600;  // a safety net only: the wiring search is bounded by rlimit
  bool prove = true;    // also show that one site less is unsatisfiable
  long rlimit = 20000000;  // z3 resource limit of the wiring optimisation
};

CellLayout place(const CellDesc& c, const Rules& r, const PlaceOptions& o, PlaceStats& st);
}  // namespace bd
