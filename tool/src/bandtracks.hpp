// The band model's Metal1 tracks (routing `band`). The rows sit against the
// rails (band.hpp), so the template's tracks between them, T.bandY (band
// tracks 0..nb-1, bottom up), are free. On them:
//   straps    every non-rail contact column runs a strap from its row to a
//             band track of its choice (bt{s}_{half}_{j}); an N strap crosses
//             the band tracks below its end, a P strap those above it
//   contacts  every gate contact sits on a band track (gt{s}) at CX
//   bars      one bar a net a band track (blo/bhi/bp{n}_{t}) spans the straps
//             ending and the gate contacts on it; a strap crossing a track
//             lies inside its net's bar there or keeps the Metal1 space
//   links     a net's bars on tracks t and t+1 may be joined by a vertical
//             piece (lk{n}_{t} at lx{n}_{t}, a Via1 landing wide): on a
//             Metal2 track it is a pin stub with two access points
// Rail columns run to their rail, away from the band.
#pragma once
#include "poly.hpp"
#include <map>
#include <set>
#include <tuple>

namespace bd {

struct BandStrap {
  int s, half, j;
  Cands cand;
  std::string active, col, bt;  // bt: the band track it ends on (int term)
  int cBot, cTop;               // its extent over the contacts
};
// a gate contact; tie: +1 / -1 for a gate tied to VDD / VSS (its tie strap,
// bandties.hpp, is its only Metal1: no bar, its net not among `nets`)
struct BandContact { int s, net; std::string on, cx, gt; int tie = 0; };

struct BandRouting {
  int nb = 0;  // band tracks
  std::vector<BandStrap> straps;
  std::vector<BandContact> contacts;
  std::set<int> nets;  // nets with a strap or a gate contact (not a tied one)
  // (net, track) -> bar lo, hi, present; link t..t+1 present, its x
  std::map<std::pair<int, int>, std::string> LO, HI, PRES, LINK, LX;
};

// Stage: the straps and gate contacts with their band-track choices.
BandRouting declareBandElements(const Ctx& x, const StackVars& v);
// The conditions that strap b ends on / crosses / reaches band track t
std::string endsOn(const BandStrap& b, int t);
std::string crosses(const BandStrap& b, int t, int nb);
// Stage: one bar a net a band track over what ends on it, the links, the
// bars' edge margin and minimum area; appends bar lengths to `wire`.
void declareBandBars(const Ctx& x, BandRouting& B, std::vector<std::string>& wire);
// Stage: the Metal1 space on every band track: bars of different nets, and
// straps crossing bars. (An N strap and a P strap of two nets that meet in x
// need no rule of their own: where both reach a track, one crosses the
// other's bar or both end on it, and the bars keep them apart.)
void bandSpacing(const Ctx& x, const BandRouting& B);
// Stage: every signal pin offers two on-grid Metal2 access points (kb{n}):
// a bar over two Metal2 tracks, a link on a Metal2 track, or a strap on a
// Metal2 track whose extent holds two Via1 landings.
void bandPinAccess(const Ctx& x, const BandRouting& B);
// x-extent half widths: a strap, a gate contact's Metal1, a link
int linkHalf(const Rules& r);
}  // namespace bd
