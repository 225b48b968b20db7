// Row placement for the band model (routing `band`): every finger sits
// against its rail, so the Metal1 tracks between the tallest N finger and the
// tallest P finger are free for routing (the band, bandtracks.hpp). Pure: no SMT.
#pragma once
#include "folding.hpp"

namespace bd {

// The template with the rows against the rails: nActTop / pActBot become the
// tallest fingers' inner edges, bandY the Metal1 tracks whose bar clears every
// row strap by the Metal1 space and whose gate pad clears the diffusion
// (Gat.d, Cnt.e). Throws Error (naming the cell) when fewer than two band
// tracks remain.
Template hugRows(const Template& T, const Rules& r, const std::vector<Finger>& fingers, const std::string& where);
// The template a cell is modelled in at `level` (kBandLevel: hugRows)
Template rowTemplate(const CellDesc& c, const Rules& r, int level);
}  // namespace bd
