// LEF: our SITE and one MACRO per cell.
#pragma once
#include "geom.hpp"
#include <string>

namespace bd {
constexpr const char* kSiteName = "budrift_site";
std::string lefSite(int siteW, int height);
std::string lefMacro(const CellLayout& c);
std::string um(long nm);  // "1.23" style, no trailing zeros beyond 3 decimals
}  // namespace bd
