// The band model's tied gates (routing `band`): a gate tied to a rail (a
// decap's) has its contact on a band track, and a Metal1 tie strap, as wide
// as the contact, runs from it straight to that rail: a VDD tie up across the
// band tracks above and the P row, a VSS tie down across those below and the
// N row (the kit's decaps run theirs over a rail column of the far row). The
// rail nets have no bars in the band, so the tie strap only keeps clear:
//   bars      the Metal1 space from every bar it comes near
//   straps    the Metal1 space from every non-rail strap, at any height
//   rails     a rail column of its own net it overlaps or keeps the Metal1
//             space from; a column of the other rail it keeps the space from
//   ties      likewise a tie strap of its own net / of the other rail
// Only cells with tied gates get these assertions: the other cells' .smt2
// text is unchanged.
#pragma once
#include "bandtracks.hpp"

namespace bd {

// The y-range (nm) of the tie strap of a gate tied up (tie > 0) or down
// from a contact on band track t
std::pair<int, int> tieStrapY(const Template& T, const Rules& r, int tie, int t);
// Stage: the Metal1 space of every tie strap (after declareBandBars)
void bandTieSpace(const Ctx& x, const StackVars& v, const BandRouting& B);
}  // namespace bd
