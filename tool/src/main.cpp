// budrift: cell description in, GDS + LEF (+ the .smt2 it solved) out.
#include "celldesc.hpp"
#include "error.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "placer.hpp"
#include "rules.hpp"
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <sstream>
#include <filesystem>

using namespace bd;

static void usage() {
  std::cerr << "usage: budrift --cell cells/NAME/NAME.cell --out DIR --z3 Z3 [--no-prove]\n"
               "       budrift --site-lef FILE\n"
               "PDK_ROOT must point at the folder that holds ihp-sg13g2.\n";
}

int main(int argc, char** argv) {
  std::string cellPath, outDir, z3 = "z3", siteLef;
  bool prove = true, printRules = false, dumpShapes = false;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto next = [&]() -> std::string {
      if (i + 1 >= argc) { usage(); std::exit(2); }
      return argv[++i];
    };
    if (a == "--cell") cellPath = next();
    else if (a == "--out") outDir = next();
    else if (a == "--z3") z3 = next();
    else if (a == "--site-lef") siteLef = next();
    else if (a == "--no-prove") prove = false;
    else if (a == "--print-rules") printRules = true;
    else if (a == "--dump-shapes") dumpShapes = true;
    else { usage(); return 2; }
  }
  try {
    const char* pdk = std::getenv("PDK_ROOT");
    Rules rules = loadRules(pdk ? pdk : "");
    Template t = makeTemplate(rules);
    if (printRules) {  // for the rule-reader test: every value the tool uses, in um
      std::cout << "{\"template_height\": " << um(t.H) << ", \"site\": " << um(t.site);
      for (auto& [k, v] : rules.used) {
        if (k.rfind("area:", 0) == 0) std::cout << ", \"" << k.substr(5) << "\": " << v / 1e6;
        else std::cout << ", \"" << k << "\": " << um(v);
      }
      std::cout << "}\n";
      return 0;
    }
    if (!siteLef.empty()) {
      writeFileAtomic(siteLef, lefSite(t.site, t.H));
      return 0;
    }
    if (cellPath.empty() || outDir.empty()) { usage(); return 2; }
    CellDesc c = parseCell(cellPath);
    std::string base = cellPath.substr(cellPath.find_last_of('/') + 1);
    if (base != c.name + ".cell") fail(cellPath, "cell name '" + c.name + "' does not match the file name");
    std::error_code ec;
    std::filesystem::create_directories(outDir, ec);
    if (ec) fail(outDir, "cannot create the output folder: " + ec.message());
    PlaceOptions o;
    o.z3 = z3;
    o.smtDir = outDir;
    o.prove = prove;
    PlaceStats st;
    CellLayout L = place(c, rules, o, st);
    std::ostringstream js;
    js << "{\"cell\": \"" << c.name << "\", \"class\": \"" << c.cls << "\", \"sites\": " << st.sites
       << ", \"width_um\": " << um(L.width) << ", \"height_um\": " << um(L.height)
       << ", \"smt_vars\": " << st.vars << ", \"smt_asserts\": " << st.asserts
       << ", \"solve_s\": " << st.seconds << ", \"proof_s\": " << st.proofSeconds
       << ", \"solve_rlimit\": " << st.rlimit << ", \"proof_rlimit\": " << st.proofRlimit
       << ", \"search_run_rlimit\": " << st.searchRunMax << ", \"proof_run_rlimit\": " << st.proofRunMax
       << ", \"search_rlimit_limit\": " << searchRlimit(c, o) << ", \"proof_rlimit_limit\": " << proofRlimit(c, o)
       << ", \"proof_stopped\": " << (st.proofStopped ? "true" : "false")
       << ", \"fixed_width\": " << (c.sites ? "true" : "false")
       << ", \"proven_minimal\": " << (st.provenMinimal ? "true" : "false")
       << ", \"metal2_level\": " << st.metal2 << ", \"wire_um\": " << um(st.wirelength) << ", \"wire_optimal\": " << (st.wireOptimal ? "true" : "false") << ", \"devices\": " << c.devices.size()
       << ", \"kit\": \"" << c.kit << "\"}\n";
    // shapes as drawn, one per line, for the GDS read-back test
    std::ostringstream sh;
    for (auto& s : L.shapes)
      sh << s.l.layer << "/" << s.l.datatype << " " << s.b.x0 << " " << s.b.y0 << " " << s.b.x1 << " " << s.b.y1 << "\n";
    // outputs appear together, or not at all
    writeFileAtomic(outDir + "/" + c.name + ".lef", lefMacro(L, rules));
    writeFileAtomic(outDir + "/" + c.name + ".stats.json", js.str());
    if (dumpShapes) writeFileAtomic(outDir + "/" + c.name + ".shapes", sh.str());
    writeFileAtomic(outDir + "/" + c.name + ".gds", gdsBytes(L));
    std::cerr << "budrift: " << c.name << ": " << st.sites << " sites, z3 count " << st.rlimit + st.proofRlimit
              << " (" << st.seconds + st.proofSeconds << " CPU-s)"
              << (c.sites ? " (fixed width)" : st.provenMinimal ? " (width proven minimal)"
                  : st.proofStopped ? " (width NOT proven minimal: the proof reached its resource limit)" : "")
              << (st.metal2 == 1 ? ", Metal2 jumpers" : st.metal2 == 2 ? ", Metal2 jumpers and N-row line"
                  : st.metal2 == 3 ? ", Metal2 jumpers and N-row and P-row lines" : "") << "\n";
  } catch (const Error& e) {
    std::string what = e.what();
    for (char& ch : what)
      if (ch == '\n') ch = ' ';        // one line, also when it quotes z3's output
    std::cerr << "budrift: error: " << what << "\n";
    return 1;
  } catch (const std::exception& e) {  // not a bd::Error: a fault of the tool, no input at fault
    std::string what = e.what();
    for (char& ch : what)
      if (ch == '\n') ch = ' ';        // one line
    std::cerr << "budrift: internal error: " << what << "\n";
    return 2;
  } catch (...) {
    std::cerr << "budrift: internal error: unknown exception\n";
    return 2;
  }
  return 0;
}
