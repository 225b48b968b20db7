// Rule values read from the kit's own files (none typed into the source).
// All lengths are integers in database units of 1 nm.
#pragma once
#include <map>
#include <string>

namespace bd {

struct Rules {
  int grid;                     // manufacturing grid
  // FEOL
  int act_w, act_s;             // Act.a, Act.b
  long act_area;                // Act.d (nm^2)
  int gat_w, gat_s, gat_endcap, gat_to_act;   // Gat.a, Gat.b, Gat.c, Gat.d
  long gat_area;                // Gat.e
  int cnt_w, cnt_s, cnt_act_encl, cnt_gat_encl, cnt_gat_to_act, cnt_to_gate; // Cnt.a,b,c,d,e,f
  int nw_encl_pact, nw_to_nact, nw_encl_ntie;  // NW.c, NW.d, NW.e
  int psd_encl_pact, psd_encl_ptie, psd_to_nact_nw, psd_encl_pgate, psd_to_ngate; // pSD.c, pSD.c1, pSD.d1, pSD.i, pSD.j
  // BEOL
  int m1_w, m1_s, m1_endcap, m1_wide_w, m1_wide_s;  // M1.a, M1.b, M1.c1, M1.e_w, M1.e
  long m1_area;                 // M1.d
  int v1_w, v1_s, v1_encl, v1_endcap; // V1.a, V1.b, V1.c, V1.c1
  int m2_w, m2_s;               // Mn.a, Mn.b (Metal2..Metal5)
  int v2_w, v2_encl, v2_endcap; // Vn.a, Vn.c, Vn.c1 (Via2..Via4)
  long m2_area;                 // Mn.d
  // tech LEF tracks
  int m1_pitch, m2_pitch, m3_pitch;
  int m3_w;
  std::map<std::string, double> raw;  // every drc_rules value as read (µm)
  std::map<std::string, long> used;   // the values the tool uses, by kit name (nm / nm^2)
  std::string jsonPath, lefPath;
};

// Reads rules from <pdkRoot>/ihp-sg13g2/... ; throws Error naming the file on
// a missing file or value.
Rules loadRules(const std::string& pdkRoot);
// Lower-level readers, exposed for the unit tests.
std::map<std::string, double> readDrcRulesJson(const std::string& path);
std::map<std::string, double> readTechLef(const std::string& path);  // "Metal1.PITCH" etc.
}  // namespace bd
