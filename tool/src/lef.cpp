#include "lef.hpp"
#include <cstdio>
#include <map>
#include <sstream>

namespace bd {

std::string um(long nm) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", nm / 1000.0);
  std::string s = b;
  while (s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  return s;
}

static bool isBias(const CellLayout& c, const std::string& n) {
  for (auto& b : c.biases) if (b == n) return true;
  return false;
}

static std::string rect(const Box& b) {
  return "RECT " + um(b.x0) + " " + um(b.y0) + " " + um(b.x1) + " " + um(b.y1) + " ;";
}

std::string lefSite(int siteW, int height) {
  std::ostringstream o;
  o << "SITE " << kSiteName << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(siteW) << " BY " << um(height)
    << " ;\nEND " << kSiteName << "\n";
  return o.str();
}

std::string lefMacro(const CellLayout& c) {
  std::ostringstream o;
  bool core = c.cls == "core";
  o << "MACRO " << c.name << "\n  CLASS " << (core ? "CORE" : "BLOCK") << " ;\n  ORIGIN 0 0 ;\n  FOREIGN " << c.name
    << " 0 0 ;\n  SIZE " << um(c.width) << " BY " << um(c.height) << " ;\n  SYMMETRY X Y ;\n";
  if (core) o << "  SITE " << kSiteName << " ;\n";
  std::map<std::string, bool> isPin;
  for (auto& [name, dir] : c.pins) {
    isPin[name] = true;
    static const std::map<std::string, std::string> ldir{
        {"input", "INPUT"}, {"output", "OUTPUT"}, {"inout", "INOUT"}, {"power", "INOUT"}, {"ground", "INOUT"}};
    o << "  PIN " << name << "\n    DIRECTION " << ldir.at(dir) << " ;\n    USE "
      << (dir == "power" ? "POWER" : dir == "ground" ? "GROUND" : isBias(c, name) ? "ANALOG" : "SIGNAL") << " ;\n";
    if (dir == "power" || dir == "ground") o << "    SHAPE ABUTMENT ;\n";
    o << "    PORT\n";
    std::string lastLayer;
    for (const Shape& s : c.shapes) {
      if (s.net != name || !s.l.lefName[0] || s.l.datatype != 0) continue;
      if (lastLayer != s.l.lefName) o << "      LAYER " << (lastLayer = s.l.lefName) << " ;\n";
      o << "        " << rect(s.b) << "\n";
    }
    o << "    END\n  END " << name << "\n";
  }
  std::ostringstream obs;
  std::string lastLayer;
  for (const Shape& s : c.shapes) {
    if (!s.l.lefName[0] || s.l.datatype != 0 || isPin.count(s.net)) continue;
    if (lastLayer != s.l.lefName) obs << "    LAYER " << (lastLayer = s.l.lefName) << " ;\n";
    obs << "      " << rect(s.b) << "\n";
  }
  if (!obs.str().empty()) o << "  OBS\n" << obs.str() << "  END\n";
  o << "END " << c.name << "\n";
  return o.str();
}
}  // namespace bd
