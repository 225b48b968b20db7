// z3's resource limits (solve.hpp): every width search and proof file carries its
// rlimit; a proof stopped by its limit leaves the width not proven minimal (the cell
// is drawn as before), a width search stopped by its limit is an Error naming the file
// and the limit (never Unsat, which would move on to the next routing model); the cell
// description's `rlimit search|proof N` takes the place of the tool's default. Each
// limit on both sides: the proof 10 % under and over the work z3 counts for it, the
// search at its recorded count and at a quarter of it (z3 reports about twice the count
// it bounds for a search: solve.hpp).
#include "placer.hpp"
#include "testkit.hpp"

using namespace bd;

static bool contains(const std::string& path, const std::string& s) {
  return readFile(path).find(s) != std::string::npos;
}

int main() {
  Rules r = kitRules();
  std::string dir = scratchDir("limits");
  PlaceOptions o = scratchOptions(dir);
  CellDesc inv = parseCellText(cells::kInv, "inv.cell");
  // the default limits, in the files z3 reads
  PlaceStats st;
  std::string gds = gdsBytes(placeModel(inv, r, o, st, 0));
  CHECK(st.provenMinimal && !st.proofStopped && st.searchRunMax > 0 && st.proofRunMax > 0);
  const std::string dflt = "(set-option :rlimit " + std::to_string(kWidthRlimit) + ")";
  CHECK(contains(dir + "/inv.smt2", dflt) && contains(dir + "/inv.minimal.smt2", dflt));
  const long long S = st.searchRunMax, P = st.proofRunMax;

  // the proof: z3 counts from the start of its check, so a limit of 1 stops it at
  // the count it had then (B + 1); the proof's work is P - B
  PlaceOptions p1 = o;
  p1.proofRlimit = 1;
  PlaceStats s1;
  CHECK(gdsBytes(placeModel(inv, r, p1, s1, 0)) == gds);  // drawn as before ...
  CHECK(!s1.provenMinimal && s1.proofStopped);             // ... but not proven
  CHECK(s1.sites == st.sites);
  const long long work = P - (s1.proofRunMax - 1);
  CHECK(work > 1000 && work < P);
  PlaceOptions under = o, over = o;
  under.proofRlimit = work * 9 / 10;
  over.proofRlimit = work * 11 / 10;
  PlaceStats su, so;
  placeModel(inv, r, under, su, 0);
  CHECK(!su.provenMinimal && su.proofStopped);
  placeModel(inv, r, over, so, 0);
  CHECK(so.provenMinimal && !so.proofStopped && so.proofRunMax == P);
  CHECK(contains(dir + "/inv.minimal.smt2", "(set-option :rlimit " + std::to_string(over.proofRlimit) + ")"));

  // the width search: at its recorded count it finds the same width; at a quarter of
  // it, an Error naming the file and the limit, at every level (no next model is tried)
  PlaceOptions sAt = o, sPast = o;
  sAt.searchRlimit = S;
  sPast.searchRlimit = S / 4;
  PlaceStats sa;
  CHECK(gdsBytes(placeModel(inv, r, sAt, sa, 0)) == gds && sa.provenMinimal);
  const std::string stopped = "inv.smt2: z3 reached the width search's resource limit (rlimit " +
                              std::to_string(S / 4) + ") without an answer";
  PlaceStats sp;
  CHECK(throwsError([&] { placeModel(inv, r, sPast, sp, 0); }, stopped));
  CHECK(throwsError([&] { place(inv, r, sPast, sp); }, stopped));

  // the description's limits take the place of the tool's
  CellDesc own = parseCellText(std::string(cells::kInv) + "rlimit proof 1\nrlimit search " + std::to_string(S) + "\n",
                               "inv.cell");
  CHECK(own.proofRlimit == 1 && own.searchRlimit == S);
  PlaceStats sk;
  placeModel(own, r, o, sk, 0);
  CHECK(!sk.provenMinimal && sk.proofStopped);
  CHECK(contains(dir + "/inv.smt2", "(set-option :rlimit " + std::to_string(S) + ")"));
  CHECK(contains(dir + "/inv.minimal.smt2", "(set-option :rlimit 1)"));
  CHECK(searchRlimit(own, o) == S && proofRlimit(own, o) == 1);
  CHECK(searchRlimit(inv, o) == kWidthRlimit && proofRlimit(inv, o) == kWidthRlimit);

  // z3's answer to a search stopped before its first model is an error line, not
  // "unknown": read as no verdict
  CellModel M(inv, r, 0);
  bd::writeFileAtomic(dir + "/q.smt2", M.smt.widthText("", {M.frame.ns}, false, 1));
  Model q = runZ3(o.z3, dir + "/q.smt2", 120);
  CHECK(q.unknown && !q.sat && q.rlimit > 0);
  std::filesystem::remove_all(dir);
  return finish("test_limits");
}
