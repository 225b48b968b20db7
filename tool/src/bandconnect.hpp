// The band model's connectivity: every net is one piece. Its lowest bar is
// the root; every other bar of the net joins a bar of lower rank (rb{n}_{t})
// through a strap that reaches both tracks (ending on one, inside the bar on
// the other) or a link between neighbouring tracks. Straps and gate contacts
// always end on a bar of their net (bandtracks.hpp); every gate has a contact
// or a poly bridge to a stack of lower rank d{s}.
#pragma once
#include "bandtracks.hpp"

namespace bd {

void connectBand(const Ctx& x, const StackVars& v, const Poly& p, const BandRouting& B);
}  // namespace bd
