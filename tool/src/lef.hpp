// LEF: our SITE and one MACRO per cell.
#pragma once
#include "geom.hpp"
#include "rules.hpp"
#include <string>

namespace bd {
constexpr const char* kSiteName = "budrift_site";
std::string lefSite(int siteW, int height);
// pins: the metal-connected part of each signal net that offers the most on-grid
// Via1 landings (Metal2 track x = k * m2_pitch, Metal1 track y = j * m1_pitch)
std::string lefMacro(const CellLayout& c, const Rules& r);
std::string um(long nm);  // "1.23" style, no trailing zeros beyond 3 decimals
}  // namespace bd
