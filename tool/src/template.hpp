// The cell template: 12 Metal1 tracks high, one Metal2 pitch a site, the
// NWell edge and the gap track at mid-height, the low and high tracks beside
// the rows, the Metal2 jumper and N-row line heights and the bias Metal3
// tracks. Every number comes from the kit's rules (see tool/README.md).
#pragma once
#include "rules.hpp"
#include <utility>
#include <vector>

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
  // at level 3 its mirror across the P row (the same Metal2 space from the gap)
  int m2YP;
  // The y-range of the gate-contact pads (poly): the gap track's, or the band's
  int padLo, padHi;
  // Row placement. false: the rows hang from the gap (N fingers up to nActTop,
  // P fingers from pActBot). true (the band model, band.hpp): every finger
  // sits against its rail, nActTop / pActBot are the tallest fingers' inner
  // edges and the Metal1 tracks between them (bandY, bottom up) form the band
  bool hug = false;
  std::vector<int> bandY;
  int bandHalf = 0;  // half height of a band bar (a Via1 with its side enclosure)
};
Template makeTemplate(const Rules& r);
// The y-range (y0, y1) of a finger of width w in its row
std::pair<int, int> fingerY(const Template& T, bool pmos, int w);

// The contacts of a diffusion column from y0 to y1: how many, where the first
// one starts (c0) and the length of the row of contacts (span)
struct ContactColumn { int n, c0, span; };
ContactColumn contactColumn(int y0, int y1, const Rules& r, const Template& T);
int roundUp(int v, int g);
}  // namespace bd
