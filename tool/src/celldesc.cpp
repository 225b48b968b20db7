#include "celldesc.hpp"
#include "error.hpp"
#include <cmath>
#include <map>
#include <set>
#include <sstream>

namespace bd {

bool CellDesc::isPin(const std::string& n) const {
  for (auto& p : pins) if (p.name == n) return true;
  return false;
}
std::string CellDesc::pinDir(const std::string& n) const {
  for (auto& p : pins) if (p.name == n) return p.dir;
  return "";
}

namespace {
int toNm(const std::string& v, const std::string& where) {
  double um;
  try {
    size_t used;
    um = std::stod(v, &used);
    if (used != v.size()) throw 1;
  } catch (...) {
    throw Error(where + "not a number: '" + v + "'");
  }
  double nm = um * 1000.0;
  if (nm <= 0 || std::fabs(nm - std::lround(nm / 5.0) * 5.0) > 1e-6)
    throw Error(where + "'" + v + "' is not a positive length on the 0.005 um grid");
  return (int)std::lround(nm);
}
}  // namespace

CellDesc parseCellText(const std::string& text, const std::string& path) {
  CellDesc c;
  c.path = path;
  std::istringstream in(text);
  std::string line;
  int ln = 0;
  std::set<std::string> names;
  while (std::getline(in, line)) {
    ++ln;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.resize(hash);
    std::istringstream ls(line);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    if (tok.empty()) continue;
    std::string where = path + ":" + std::to_string(ln) + ": ";
    const std::string& k = tok[0];
    auto need = [&](size_t n) {
      if (tok.size() < n) throw Error(where + "'" + k + "' needs " + std::to_string(n - 1) + " argument(s)");
    };
    if (k == "cell") {
      need(2); c.name = tok[1];
    } else if (k == "bias") {
      need(2);
      if (!names.count(tok[1]) || c.isRail(tok[1]) || c.isBias(tok[1]))
        throw Error(where + "bias net '" + tok[1] + "' must be a declared pin, not a rail, named once");
      c.biases.push_back(tok[1]);
      int track = (int)c.biasTracks.size();
      if (tok.size() > 2) {
        try { track = std::stoi(tok[2]); } catch (...) { track = -1; }
        if (track < 0 || track > 3) throw Error(where + "bias track must be 0..3");
      }
      for (int t : c.biasTracks)
        if (t == track) throw Error(where + "bias track " + std::to_string(track) + " used twice");
      c.biasTracks.push_back(track);
    } else if (k == "kit") {
      need(2); c.kit = tok[1];
    } else if (k == "class") {
      need(2); c.cls = tok[1];
      if (c.cls != "core" && c.cls != "block") throw Error(where + "class must be core or block");
    } else if (k == "pins") {
      for (size_t i = 1; i < tok.size(); ++i) {
        auto colon = tok[i].find(':');
        if (colon == std::string::npos) throw Error(where + "pin '" + tok[i] + "' needs NAME:DIRECTION");
        Pin p{tok[i].substr(0, colon), tok[i].substr(colon + 1)};
        static const std::set<std::string> dirs{"input", "output", "inout", "power", "ground"};
        if (!dirs.count(p.dir)) throw Error(where + "pin '" + p.name + "' has unknown direction '" + p.dir + "'");
        if (!names.insert(p.name).second) throw Error(where + "net '" + p.name + "' declared twice");
        c.pins.push_back(p);
      }
    } else if (k == "nets") {
      for (size_t i = 1; i < tok.size(); ++i) {
        if (!names.insert(tok[i]).second) throw Error(where + "net '" + tok[i] + "' declared twice");
        c.nets.push_back(tok[i]);
      }
    } else if (k == "sites") {
      need(2);
      try { c.sites = std::stoi(tok[1]); } catch (...) { c.sites = -1; }
      if (c.sites <= 0) throw Error(where + "sites must be a positive integer");
    } else if (k == "routing") {
      need(2);
      static const std::map<std::string, int> lv{{"metal1", 0}, {"jumpers", 1}, {"line", 2}, {"lines", 3}, {"band", 4}};
      auto it = lv.find(tok[1]);
      if (it == lv.end()) throw Error(where + "routing must be metal1, jumpers, line, lines or band");
      c.routing = it->second;
    } else if (k == "rlimit") {
      need(3);
      if (tok[1] != "search" && tok[1] != "proof") throw Error(where + "rlimit must name search or proof");
      long long v = -1;
      try {
        size_t used;
        v = std::stoll(tok[2], &used);
        if (used != tok[2].size()) v = -1;
      } catch (...) {}
      // z3 takes an unsigned 32-bit rlimit: a larger value it refuses, then runs unbounded
      if (v <= 0 || v > kZ3MaxRlimit)
        throw Error(where + "rlimit " + tok[1] + " must be an integer from 1 to " + std::to_string(kZ3MaxRlimit));
      (tok[1] == "search" ? c.searchRlimit : c.proofRlimit) = v;
    } else if (k == "taps") {
      need(2);
      if (tok[1] != "yes" && tok[1] != "no") throw Error(where + "taps must be yes or no");
      c.taps = tok[1] == "yes";
    } else if (k == "nmos" || k == "pmos") {
      need(2);
      Mos m;
      m.name = tok[1];
      m.pmos = k == "pmos";
      m.line = ln;
      for (size_t i = 2; i < tok.size(); ++i) {
        auto eq = tok[i].find('=');
        if (eq == std::string::npos) throw Error(where + "expected key=value, got '" + tok[i] + "'");
        std::string key = tok[i].substr(0, eq), val = tok[i].substr(eq + 1);
        if (key == "d") m.d = val;
        else if (key == "g") m.g = val;
        else if (key == "s") m.s = val;
        else if (key == "w") m.w = toNm(val, where);
        else if (key == "l") m.l = toNm(val, where);
        else if (key == "nf") {
          try { m.nf = std::stoi(val); } catch (...) { m.nf = 0; }
          if (m.nf < 1) throw Error(where + "nf must be a positive integer");
        } else if (key == "alone") {
          if (val != "yes" && val != "no") throw Error(where + "alone must be yes or no");
          m.alone = val == "yes";
        } else throw Error(where + "unknown device parameter '" + key + "'");
      }
      if (m.d.empty() || m.g.empty() || m.s.empty() || !m.w || !m.l)
        throw Error(where + "device " + m.name + " needs d= g= s= w= l=");
      for (auto* n : {&m.d, &m.g, &m.s})
        if (!names.count(*n)) throw Error(where + "unknown net '" + *n + "' (declare it in pins or nets)");
      if (m.w % m.nf || (m.w / m.nf) % 5) throw Error(where + "w/nf of " + m.name + " is off the 0.005 um grid");
      c.devices.push_back(m);
    } else {
      throw Error(where + "unknown statement '" + k + "'");
    }
  }
  if (c.name.empty()) throw Error(path + ": no 'cell NAME' statement");
  if (!c.isPin("VDD") || !c.isPin("VSS")) throw Error(path + ": pins VDD:power and VSS:ground are required");
  return c;
}

CellDesc parseCell(const std::string& path) { return parseCellText(readFile(path), path); }
}  // namespace bd
