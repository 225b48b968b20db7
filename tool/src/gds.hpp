// A GDSII stream writer of our own: boundaries and texts, one structure.
#pragma once
#include "geom.hpp"
#include <string>

namespace bd {
// Bytes of a GDS library with one top cell; database unit 1 nm, user unit 1 µm.
// The timestamps are fixed so that the same layout gives the same bytes.
std::string gdsBytes(const CellLayout& c);
void writeFileAtomic(const std::string& path, const std::string& bytes);
}  // namespace bd
