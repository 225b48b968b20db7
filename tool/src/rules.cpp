#include "rules.hpp"
#include "error.hpp"
#include <cctype>
#include <cmath>
#include <sstream>

namespace bd {

// The kit's rule JSON holds a flat "drc_rules" object of name: number pairs.
// A small scanner is enough; values that are not numbers are skipped.
std::map<std::string, double> readDrcRulesJson(const std::string& path) {
  std::string s = readFile(path);
  size_t p = s.find("\"drc_rules\"");
  if (p == std::string::npos) fail(path, "no \"drc_rules\" object");
  p = s.find('{', p);
  if (p == std::string::npos) fail(path, "malformed \"drc_rules\" object");
  std::map<std::string, double> out;
  size_t i = p + 1;
  while (i < s.size()) {
    while (i < s.size() && (std::isspace((unsigned char)s[i]) || s[i] == ',')) ++i;
    if (i >= s.size()) break;
    if (s[i] == '}') return out;
    if (s[i] != '"') fail(path, "malformed \"drc_rules\" near offset " + std::to_string(i));
    size_t e = s.find('"', i + 1);
    std::string key = s.substr(i + 1, e - i - 1);
    i = s.find(':', e);
    if (i == std::string::npos) fail(path, "malformed entry " + key);
    ++i;
    while (std::isspace((unsigned char)s[i])) ++i;
    if (s[i] == '"') {  // a string value ("No value"): skip
      i = s.find('"', i + 1) + 1;
      continue;
    }
    size_t j = i;
    while (j < s.size() && s[j] != ',' && s[j] != '}' && !std::isspace((unsigned char)s[j])) ++j;
    try {
      out[key] = std::stod(s.substr(i, j - i));
    } catch (...) {
      fail(path, "value of " + key + " is not a number");
    }
    i = j;
  }
  fail(path, "unterminated \"drc_rules\" object");
}

// Reads "LAYER name ... KEY value ;" statements of the tech LEF into
// "name.KEY" -> value for the simple numeric keys (PITCH, WIDTH, OFFSET, AREA).
std::map<std::string, double> readTechLef(const std::string& path) {
  std::istringstream in(readFile(path));
  std::map<std::string, double> out;
  std::string line, layer;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string k;
    if (!(ls >> k)) continue;
    if (k == "LAYER") { ls >> layer; continue; }
    if (k == "END") { layer.clear(); continue; }
    if (layer.empty()) {
      if (k == "MANUFACTURINGGRID") { double v; if (ls >> v) out["MANUFACTURINGGRID"] = v; }
      continue;
    }
    if (k == "PITCH" || k == "WIDTH" || k == "OFFSET" || k == "AREA" || k == "SPACING") {
      double v;
      if (ls >> v) out.emplace(layer + "." + k, v);
    }
  }
  return out;
}

namespace {
struct Src {
  const std::map<std::string, double>& m;
  const std::string& file;
  std::map<std::string, long>& used;
  double um(const std::string& k) const {
    auto it = m.find(k);
    if (it == m.end()) fail(file, "rule value " + k + " is missing");
    return it->second;
  }
  int nm(const std::string& k) const { return (int)(used[k] = std::lround(um(k) * 1000.0)); }
  long nm2(const std::string& k) const { long v = std::lround(um(k) * 1e6); used["area:" + k] = v; return v; }
};
}  // namespace

Rules loadRules(const std::string& pdkRoot) {
  if (pdkRoot.empty()) throw Error("PDK_ROOT: not set (point it at the folder holding ihp-sg13g2)");
  Rules r;
  r.jsonPath = pdkRoot + "/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";
  r.lefPath = pdkRoot + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
  r.raw = readDrcRulesJson(r.jsonPath);
  auto lef = readTechLef(r.lefPath);
  Src d{r.raw, r.jsonPath, r.used}, l{lef, r.lefPath, r.used};
  r.grid = d.nm("grid");
  r.act_w = d.nm("Act_a"); r.act_s = d.nm("Act_b"); r.act_area = d.nm2("Act_d");
  r.gat_w = d.nm("Gat_a"); r.gat_s = d.nm("Gat_b"); r.gat_endcap = d.nm("Gat_c");
  r.gat_to_act = d.nm("Gat_d"); r.gat_area = d.nm2("Gat_e");
  r.cnt_w = d.nm("Cnt_a"); r.cnt_s = d.nm("Cnt_b"); r.cnt_act_encl = d.nm("Cnt_c");
  r.cnt_gat_encl = d.nm("Cnt_d"); r.cnt_gat_to_act = d.nm("Cnt_e"); r.cnt_to_gate = d.nm("Cnt_f");
  r.nw_encl_pact = d.nm("NW_c"); r.nw_to_nact = d.nm("NW_d"); r.nw_encl_ntie = d.nm("NW_e");
  r.psd_encl_pact = d.nm("pSD_c"); r.psd_encl_ptie = d.nm("pSD_c1"); r.psd_to_nact_nw = d.nm("pSD_d1");
  r.psd_encl_pgate = d.nm("pSD_i"); r.psd_to_ngate = d.nm("pSD_j");
  r.m1_w = d.nm("M1_a"); r.m1_s = d.nm("M1_b"); r.m1_endcap = d.nm("M1_c1");
  r.m1_wide_w = d.nm("M1_e_w"); r.m1_wide_s = d.nm("M1_e"); r.m1_area = d.nm2("M1_d");
  r.v1_w = d.nm("V1_a"); r.v1_s = d.nm("V1_b"); r.v1_encl = d.nm("V1_c"); r.v1_endcap = d.nm("V1_c1");
  r.v2_w = d.nm("Vn_a"); r.v2_encl = d.nm("Vn_c"); r.v2_endcap = d.nm("Vn_c1");
  r.m2_w = d.nm("Mn_a"); r.m2_s = d.nm("Mn_b"); r.m2_area = d.nm2("Mn_d");
  r.m1_pitch = l.nm("Metal1.PITCH"); r.m2_pitch = l.nm("Metal2.PITCH");
  r.m3_pitch = l.nm("Metal3.PITCH"); r.m3_w = l.nm("Metal3.WIDTH");
  return r;
}
}  // namespace bd
