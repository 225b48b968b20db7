# CI time: fresh clone, 2 cores

Each table is `build/ci/times.md`, written by `.ci/run` (`.ci/stage_times.py` from the
recipe times that `.ci/timed-shell` records) on a fresh clone of main run as
`taskset -c 0,1 bash .ci/run` (or cores 2,3) on the 8-core `chip` machine. Stages overlap (make runs
two jobs at a time); CPU-min is what the two cores actually spent.

## Session 6: fresh-clone runs of the merged work (band row cells, si_dco_stage, si_bbpd, pfd, batched kit checks)

`taskset -c 0,1 bash .ci/run` on a fresh clone of fc0a9b5, while a 6-core run of the same commit
(and later of b7b4259, a description-builder refactor whose descriptions are byte-identical) used
cores 2-7; no helper was running. **44.8 min, 857 passed, 0 failed, 0 skipped**, 87.9 CPU-min. The
6-core runs: 16.2 min (fc0a9b5) and 16.6 min (b7b4259), 857 passed each. The session's last code
commit, 51c6b69 (the release ships the assembled cells, one more test), on a fresh clone on 8 cores:
13.8 min, 858 passed, 0 skipped.

CI run of fc0a9b5: 44.8 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.2 | 0.2 | 0.2 | 0.2 |
| SI Liberty (ngspice) | 0.0 | 34.3 | 34.3 | 12.7 | 13.2 |
| tool (C++ build) | 0.2 | 0.6 | 0.4 | 0.4 | 0.8 |
| layouts (z3 solves) | 0.6 | 14.7 | 14.1 | 6.6 | 5.2 |
| Magic extraction | 1.4 | 15.2 | 13.8 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 1.6 | 34.0 | 32.4 | 11.8 | 13.0 |
| phase-detector use case | 1.6 | 41.4 | 39.8 | 2.2 | 3.9 |
| other | 1.6 | 34.3 | 32.7 | 9.5 | 8.6 |
| SI analog cells (ngspice) | 1.6 | 1.9 | 0.2 | 0.2 | 0.2 |
| TDC use case | 1.9 | 39.6 | 37.7 | 10.4 | 13.2 |
| DCO use case | 1.9 | 35.8 | 34.0 | 5.9 | 5.5 |
| kit cells on our benches (ngspice) | 2.9 | 6.6 | 3.8 | 3.8 | 5.0 |
| kit DRC/LVS, arrays, pin access | 6.6 | 15.1 | 8.5 | 1.5 | 1.1 |
| SI rings, DC, ripple (ngspice) | 8.5 | 15.1 | 6.6 | 6.2 | 6.1 |
| SI truth tables (ngspice) | 18.4 | 21.3 | 2.9 | 2.9 | 3.3 |
| datasheets | 34.0 | 36.8 | 2.8 | 0.4 | 0.4 |
| routed block | 34.3 | 36.8 | 2.5 | 1.5 | 0.8 |
| synthesized blocks | 35.8 | 36.8 | 1.0 | 0.8 | 0.7 |
| tests (ctest + pytest) | 41.4 | 44.8 | 3.4 | 3.4 | 6.3 |

CPU in all recipes: 87.9 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 103, test_pfd 41, test_verilog_si 35, test_tool 33, test_arc_check 22, test_tap_rows 21, test_si_logic 19, test_char_seq 16

Against 18372ab (84.1 CPU-min, 42.6 min): kit DRC/LVS 5.6 -> 1.1 CPU-min (batched kit LVS of the
cells, branch h-ci), the use cases' single kit runs batched (h-ci2: ~1.5 CPU-min, in "other" and the
use-case rows), tests 4.5 -> 6.3 (more tests: 804 -> 857; test_pfd, test_verify_runners' batch
negatives); new: the pfd's characterisation (8.6 CPU-min at three corners: build/char_pfd/lib.stamp; "other" in the table above, `.ci/stage_times.py` now counts it as CMOS Liberty) and
si_dco_stage/si_bbpd in the SI Liberty. Headroom to the 50-min goal: ~5 min of wall, ~10 CPU-min.

## Session 6, branch h-ci2: the use cases' kit checks batched, tests read make's sequence runs

Measured on the build of integ (1365810) copied with its timestamps, `taskset -c 2-7`, CPU =
user + system (`/usr/bin/time`, or pytest's durations of one-process ngspice tests); the
machine's other two cores were busy. No fresh-clone CI run here (the lead's).

| change (commit) | what | before CPU-s | after CPU-s | saved CPU-s |
|---|---|---|---|---|
| 5af4297 | the use cases' kit DRC/LVS (tdc.mk, dco.mk, pd.mk): 9 DRC + 13 LVS single runs -> one `drc_batch.py` and one `lvs_batch.py` run per use case (the cascoded ring in the DCO's) | 135.6 (22 runs, `-P6`) | 48.2 (6 runs, `make -j6`) | 87 |
| 5af4297 | two new tests (`--rename` DRC and LVS batches with their negatives) | | +~18 | -18 |
| 63f20a9 | test_pfd: the extracted pfd's tt sequence check read from the characteriser's run; the A/B-swapped negative simulated once instead of twice | 89.3 | 30.0 | 59 |
| c84c100 | test_char_seq: the kit flip-flop's and latch's tt sequence runs read from the characteriser's; the D/CLK-swapped negative once; the flip-flop's ss run shared by two tests | ~34 | 15.8 | ~18 |
| **total** | | | | **~146 (2.4 CPU-min)** |

Same results: the 22 verdicts of the use cases' checks and their device counts are those of
the single runs on the same layouts (the A/B-swapped pfd still a mismatch by its pin labels,
the si_iv-swapped si_bbpd and the M2/no-bias lines still matches, as the reports state). The
batch runners' new `--rename` reads each layout's cells (and its CDL's .SUBCKTs and their
calls) as NAME__bK, so the three si_tdc_line, the two si_dco_ring and the two pfd/si_bbpd go in
one gallery each judged alone; every json and log names the layout's own cells. `--logs` writes
OUT.log per layout (the single runner's last line; on a failed batch the error line in every
log). A test reading make's sequence run (`sequential.sequence_run_made`) first requires the
deck in make's work folder to be byte for byte the deck the check writes now, and judges make's
log with the same code (`sequence_wrong`); its negative (test_pfd): the swapped netlist is
refused as not make's deck, and a made log with flipped outputs fails. The characteriser's
decks are unchanged (the refactor only splits deck building from running), so the Liberty is too;
but `char/cmos/sequential.py` and `characterize.py` are prerequisites of the CMOS Liberty rules:
an incremental `make` after this merge re-characterises (a fresh clone does anyway).

Not done, measured:
- the PFD's characterisation per corner (tt, ngspice alone on one core): sequence check 29.6,
  delay deck (9 points, 683 ns simulated at <= 50 ps steps on the 96-device extraction) 116.1,
  leakage 14.1 CPU-s: ~160 a corner, ~480 for three. Fewer points or longer steps change the
  Liberty's bytes: a quality comparison and regenerated views, not a run-mechanics change.
- the TDC ramp's shared start: ngspice-45 in batch does continue after `stop when time > t`
  once the stop is removed (`delete all`, then `resume`: the earlier blocker was the condition
  firing again at once); `snsave` works, `snload` needs `remcirc` first. On a toy RC the
  continued run, with a source altered before `resume`, gave 0.6128518 V where a plain run gives
  0.6130627 (0.03 %): the restart moves floats, so it needs the TDC's own equivalence run (codes,
  brackets, DNL/INL) before it can replace the plain runs (~7 CPU-min at stake).

## Session 6, branch h-ci: where the CPU goes, measured; the kit checks of the cells batched

A fresh-clone 2-core run of c17510d (the code of this section) at the end, `taskset -c 0,1`,
while the machine's load average fell from ~30 to ~8 (it was 45-65 during the measurements
below, so every figure is CPU, user + system, which load inflates far less than wall time;
before and after were run side by side). 806 passed, 1 failed: test_library's
`test_width_is_proven_minimal_and_fast[nand3_x1]`, z3's wall time of nand3_x1's solve 4.47 +
0.67 s against its 5 s bound on the loaded cores (the layouts are untouched here).

CI run: 47.9 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.7 | 0.7 | 0.7 | 0.3 |
| SI Liberty (ngspice) | 0.0 | 39.8 | 39.8 | 13.5 | 11.7 |
| tool (C++ build) | 0.7 | 2.0 | 1.2 | 1.2 | 0.8 |
| layouts (z3 solves) | 2.0 | 20.2 | 18.3 | 7.1 | 4.7 |
| Magic extraction | 3.9 | 22.3 | 18.4 | 0.5 | 0.3 |
| CMOS Liberty (ngspice) | 4.4 | 39.6 | 35.3 | 15.7 | 13.9 |
| other | 4.4 | 12.5 | 8.2 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 4.4 | 4.6 | 0.2 | 0.2 | 0.3 |
| TDC use case | 4.6 | 43.9 | 39.3 | 13.7 | 13.7 |
| DCO use case | 4.7 | 41.0 | 36.3 | 8.4 | 6.2 |
| phase-detector use case | 5.7 | 45.5 | 39.8 | 2.5 | 3.8 |
| kit cells on our benches (ngspice) | 6.6 | 12.2 | 5.5 | 5.5 | 5.7 |
| kit DRC/LVS, arrays, pin access | 7.9 | 22.3 | 14.3 | 2.9 | 1.8 |
| SI rings, DC, ripple (ngspice) | 12.5 | 22.3 | 9.7 | 7.7 | 6.8 |
| SI truth tables (ngspice) | 25.8 | 29.1 | 3.3 | 3.3 | 2.8 |
| datasheets | 39.6 | 42.1 | 2.4 | 0.4 | 0.3 |
| routed block | 39.8 | 42.1 | 2.2 | 1.1 | 0.7 |
| synthesized blocks | 41.0 | 42.1 | 1.1 | 0.9 | 0.8 |
| tests (ctest + pytest) | 45.5 | 47.8 | 2.3 | 2.3 | 4.3 |

CPU in all recipes: 78.7 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 57, test_char_seq 52, test_tool 23, test_tap_rows 17, test_arc_check 17, test_si_logic 16, test_verilog_si 13, test_block 11

Against the 18372ab run below (84.1 CPU-min, quiet): kit DRC/LVS 5.6 -> 1.8 CPU-min, tests 4.5 ->
4.3; the other stages move by load only (TDC 14.1 -> 13.7, CMOS Liberty 14.6 -> 13.9, SI
Liberty 12.3 -> 11.7, kit cells on our benches 4.6 -> 5.7).

**ngspice start-up is not where the time goes.** An ngspice with the kit's `.spiceinit` (the
four OSDI models) reading `cornerMOSlv.lib mos_tt` with an empty circuit: 0.097 CPU-s (median of
5; ngspice alone 0.005). A small SI bench (the latch setup/hold run: si_latch_rs, si_bias and
two si_inv_f1 loads, 9.5 ns): 0.65 CPU-s a run, 0.20 of it start-up (the same deck with its
analysis removed). A CMOS arc deck (nand2_x1 A->Y, tt, its 49 slew/load points in one process):
6.3 CPU-s, ~0.1 of it start-up; saving only the five measured vectors instead of all: 6.44 vs
6.34 CPU-s (no gain). ngspice's own account of that deck: 116k accepted and 11k rejected time
points, 300k Newton iterations, half of the analysis in the device (PSP) loads. Processes per
recipe in a full build: CMOS Liberty 135 (one per arc and corner with all its points, and one
per cell and corner for leakage: not one per point), kit cells on our
benches 196 (the kit flip-flop's and latch's bisection steps: 156), SI rings 70 (5.7 CPU-s
each), SI truth tables 64, SI Liberty 501 (264 latch setup/hold bisection steps at 0.65 CPU-s,
162 arc, 42 DC, 33 TDC-slice setup/hold), SI analog 79, TDC ~21 (each pays 4.66 CPU-s, median of
3, to expand the 2432-device line, all of it ngspice's "subckt and param expansion" of the kit's
MOS subcircuits, then runs up to 8 common-stop transients). Start-up over the whole build: ~3
CPU-min of small benches (the SI Liberty's 501 runs ~1.7 of it, 264 of them bisection steps that
depend on each other) and ~1.6 CPU-min of the TDC line's expansion. The ngspice recipes are
simulation-bound at the accuracy settings they state.

**KLayout start-up is.** The kit DRC of one small cell (inv_x1): 16.2 CPU-s; of its array: 20.3;
the kit LVS of inv_x1: 3.9 CPU-s, of a gallery of six cells: 4.6 CPU-s. `make` ran 76 small LVS
runs (36 cells with devices, 40 arrays) and 4-6 DRC galleries in `verify`.

Changes: 207e146 `verify/lvs_batch.py` (the 76 kit LVS runs of the cells and their arrays as
a few gallery runs, each layout judged on its own circuit pairs and the deck's pin-label check,
as `drc_batch.py` does for DRC); 42852d7 (the cells alone and their arrays in the same DRC and
LVS galleries, one of each per two workers: 1 + 1 at `--jobs 2`); 5ebe0ae (test_damaged_copies
through `lvs_batch.py`, the check make runs); new negative tests (in a batch of six, an
inverter with a wrong width in its CDL, one whose A label says B and one with A and Y
exchanged are each a mismatch of their own, the label damages also through lvs.py alone; the
tapless inv_x1 copy batched beside inv_x1).

| what | before | after |
|---|---|---|
| `verify` recipe (`check_cells.py --jobs 2`, 40 cells, the same built cells, the versions run side by side) | 552 CPU-s (42814e8) | 215 (207e146), **105** (42852d7); the final c17510d later, at a lower load: 95 |
| test_damaged_copies | 25.9 CPU-s | 6.8 CPU-s |
| the new negative tests (three kit LVS runs) | | +~14 CPU-s |

All 156 results of `verify` (80 drc.json, 76 lvs.json: match, status, device counts, number of
mismatches, DRC totals and categories) are identical between 42814e8, 42852d7 and c17510d. A full
`make all` of the branch (`NPROC=3`, loaded machine, verify still as in 207e146): 80.0 CPU-min
without the tests (TDC 14.9, CMOS Liberty 13.9, SI Liberty 12.6, SI rings 6.7, DCO 6.7, kit cells
on our benches 5.3, layouts 4.8, verify 4.4, PD 4.3, SI truth tables 2.9); after it
test_views_committed and test_views_current pass (82): the views are byte-identical, and the
regenerated reports differ from the committed ones in run times only. In the fresh-clone run
above the stage took 1.8 CPU-min (`verify` itself 105 CPU-s) against 5.6 in the 18372ab run:
**~3.8 CPU-min saved** (before on a quiet machine, after on a loaded one), the tests ~0.2.

**Not reached: the 25 CPU-min.** What run mechanics could still give, measured:
- the use cases' own kit checks are single runs, mostly start-up: 7 DRC (tdc slice/line, dco
  bank/ring/cascoded ring, pd si_pd/pfd: 100.6 CPU-s) and 10 LVS (46.4 CPU-s); one DRC and one
  LVS gallery would be ~35 CPU-s: **~1.9 CPU-min**. Their top cells share names (three
  si_tdc_line, two si_pd, two si_dco_ring of different content), so the batch runners need a
  rename-on-load option first, and the rules live in dco.mk/pd.mk/tdc.mk (other owners).
- the TDC: 68 % of the ramp's and the refinement's simulated time is the part before the stop,
  the same in every run of a line (over the 40 ramp offsets 566 of 826 ns); continuing every run
  from one saved state at its stop time would save **up to ~7 CPU-min**. ngspice-45 has `snsave` /
  `snload`, but in a batch `.control` block `resume` after `stop when` did not continue (a
  quick probe on the latch bench), so it needs ngspice driven interactively; and it changes
  the method (a restart from a saved state), so it needs its own equivalence run.
- a persistent ngspice per bisection chain (the SI latch and TDC-slice setup/hold, ~300 runs):
  ~1-1.3 CPU-min. Of a run's 0.2 CPU-s start-up, loading the four OSDI models is 0.007 (a bare
  circuit with the kit's `.spiceinit`) and reading `cornerMOSlv.lib` 0.095; the rest is the
  circuit's expansion. So the process would have to keep its circuit and `alter` the sources
  between runs, driven step by step (`ngspice -p`), as the CMOS arc decks do in one batch.

Coming costs to plan for: our own latch and flip-flop in the CMOS Liberty bring the
sequential bisections the kit's two cells take on our benches (156 decks, most of the
kit-cells stage's 4.6 CPU-min at one corner and one constraint slew) at three corners and the
kit's four constraint slews.

## Run of 18372ab (session 5: aoi21_x1/oai21_x1, the TDC slice's views, the h-ci savings), quiet machine

`taskset -c 0,1` on a fresh clone, nothing else running on the machine. 803 passed, 1 failed, 0
skipped: `test_views_committed` found the committed `lib/cdl/budrift.cdl` still holding the four
row cells removed in that commit (make did not remake the concatenated CDL when a cell went away;
fixed in 5144deb by a cell-list prerequisite, which adds no CPU). 5144deb was then run on a fresh
clone on 8 cores (below) to see it green end to end; there was no time left for a second 2-core run.

CI run of 18372ab: 42.6 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.3 | 0.3 | 0.3 | 0.2 |
| SI Liberty (ngspice) | 0.0 | 36.1 | 36.1 | 12.4 | 12.3 |
| tool (C++ build) | 0.3 | 0.6 | 0.3 | 0.3 | 0.6 |
| layouts (z3 solves) | 0.6 | 18.2 | 17.7 | 3.8 | 3.6 |
| Magic extraction | 1.4 | 20.0 | 18.6 | 0.3 | 0.2 |
| CMOS Liberty (ngspice) | 1.7 | 20.9 | 19.2 | 13.9 | 14.6 |
| other | 1.7 | 10.5 | 8.9 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 1.7 | 1.8 | 0.1 | 0.1 | 0.2 |
| TDC use case | 1.8 | 38.4 | 36.6 | 13.3 | 14.1 |
| DCO use case | 1.8 | 37.9 | 36.0 | 6.8 | 6.6 |
| phase-detector use case | 2.5 | 40.2 | 37.7 | 2.3 | 3.9 |
| kit cells on our benches (ngspice) | 3.1 | 7.1 | 4.0 | 4.0 | 4.6 |
| kit DRC/LVS, arrays, pin access | 4.1 | 20.0 | 15.8 | 6.0 | 5.6 |
| SI rings, DC, ripple (ngspice) | 10.5 | 20.0 | 9.4 | 7.7 | 7.7 |
| datasheets | 20.9 | 38.0 | 17.2 | 0.4 | 0.3 |
| SI truth tables (ngspice) | 21.2 | 24.1 | 3.0 | 3.0 | 3.1 |
| synthesized blocks | 34.9 | 37.9 | 2.9 | 1.2 | 0.8 |
| routed block | 36.1 | 38.0 | 1.9 | 1.7 | 1.0 |
| tests (ctest + pytest) | 40.2 | 42.6 | 2.5 | 2.5 | 4.5 |

CPU in all recipes: 84.1 min (user + system of every process make started).

pytest, slowest files (s): test_char_seq 61, test_verify_runners 50, test_tool 30, test_verilog_si 19, test_si_logic 18, test_arc_check 17, test_damaged_copies 13, test_tap_rows 13

5144deb (the cell-list fix) on a fresh clone, `taskset -c 0-7 bash .ci/run`, quiet machine: 12.8 min
wall on 8 cores, 804 passed, 0 skipped, views equal to the committed ones.

Against 34dc46c (86.7 CPU-min, loaded): kit cells on our benches 7.6 → 4.6 (4x4 grid), TDC 17.0 →
14.1 and DCO 8.2 → 6.6 (h-ci), CMOS Liberty 14.6 (two more cells), SI Liberty 12.3 (the slice's
Liberty and setup/hold: +~5 min of the recipe's wall time).

## Aborted run of 52986f8 (with and2_x1, or2_x1, nand2_x2, nor2_x2 as well), cores 2,3, other cores busy

Stopped by hand at 52 min with the TDC simulation not yet started (it would have passed the
60-minute limit): CMOS Liberty 23.3 CPU-min, kit cells on our benches 11.3, kit DRC/LVS 9.6, the SI
Liberty still running. Measured per arc deck (one ngspice run of 49 points, tt, one core): inv_x1
4.9 s, nand2_x1 10.9, or2_x1 10.3, and2_x1 11.5, nand2_x2 13.2, nor2_x2 13.1, aoi21_x1 14.3, buf_x8
40.4 s. The four cells went out again (f7a7ad7 has them, solved and DRC/LVS clean).

## The ngspice savings of branch h-ci (TDC, DCO, phase detectors), measured recipe by recipe

Each recipe run alone on `taskset -c 6,7` with the make rule's arguments (`--jobs 2`, as on 2
cores), CPU = user + system of `/usr/bin/time`, before and after on the same build inputs; the
machine's other 6 cores were busy with other sessions throughout (load average 4-13), so
single figures carry a few % of noise.

| change (commit on h-ci) | recipe | before CPU-s | after CPU-s | saved CPU-min | figures |
|---|---|---|---|---|---|
| TDC: KLU, the edge run's operating point as `.nodeset` of every later run of a line | `build/tdc/results.json` | 1114.6 | 873.9 | 4.0 | every code, bit and bracket identical; floats < 0.0004 ps apart |
| TDC: `noopiter` for the decks without a start guess | same | 873.9 | 859.2 | 0.2 | identical |
| DCO: first runs long enough for every code (no rerun from the start), the old step kept | the three `build/dco/*.json` | 528.6 | 418.2 | 1.8 | f <= 0.31 %, pushing <= 0.11 %/V; code-to-code rise >= 1.9 % |
| DCO: a corner's first runs in two decks (code bits altered) | same | 418.2 | 325.2 | 1.6 | <= 3.2e-8 relative |
| phase detectors: the sweep 14 edge pairs per deck | `build/pd/results.json` | 288.8 | 221.5 | 1.1 | identical (196 -> 37 decks) |
| **total** | | 1932.0 | 1405.9 | **8.8** | |

Where the TDC's time goes now (859 CPU-s alone): the 40-offset ramp ~340 s and the 2 x 16
refinement runs ~310 s (each a full common-stop transient of the 2112-device line, step-limited
by the 200 ps maximum step: 400 ps moves the taps by up to 160 ps, so it stays), the 6 edge runs
~105 s, the 50 ps check run ~46 s, the negative line's window ~72 s; every deck still pays ~5 s
to read the line (the kit's MOS subcircuits expanded 2432 times).

## Run of 3212c22 (h-ci: the changes above), machine loaded

`taskset -c 6,7` on a fresh clone of h-ci while other sessions kept the other six cores busy
(load average ~8 throughout): every stage no commit touched took more CPU than in the 34dc46c
run below (tests 5.6 vs 3.5 CPU-min, SI Liberty 12.3 vs 9.1, layouts 5.5 vs 4.1, synthesized
blocks 1.3 vs 0.8, SI rings 8.5 vs 7.9), and the three changed recipes took 962 (TDC), 438
(DCO) and 255 (PD) CPU-s here against 859, 325 and 221 alone. 761 passed, 0 skipped, views
equal to the committed ones. GNU make reached the TDC lines' extractions only at 26-31 min (their
layouts were ready at 3.9 min) and their simulation at 33.9 min: it (10 min wall, 2 workers)
and the phase detectors are the last 12 minutes. Not changed here (no second run to prove it):
a first `all:` prerequisite `$(BUILD)/tdc/results.json` in the top Makefile would make make -j
walk the TDC chain first.

CI run: 49.3 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.4 | 0.4 | 0.4 | 0.3 |
| tool (C++ build) | 0.4 | 0.8 | 0.5 | 0.5 | 0.8 |
| layouts (z3 solves) | 0.8 | 5.3 | 4.5 | 6.0 | 5.5 |
| Magic extraction | 2.3 | 10.2 | 7.9 | 0.4 | 0.4 |
| CMOS Liberty (ngspice) | 2.7 | 27.2 | 24.4 | 12.9 | 12.9 |
| other | 2.7 | 13.1 | 10.4 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 2.7 | 3.0 | 0.3 | 0.3 | 0.4 |
| SI Liberty (ngspice) | 3.0 | 35.9 | 32.9 | 11.1 | 12.3 |
| DCO use case | 3.1 | 37.5 | 34.5 | 9.2 | 8.6 |
| phase-detector use case | 3.9 | 46.1 | 42.2 | 2.8 | 4.8 |
| TDC use case | 3.9 | 43.9 | 40.0 | 12.0 | 17.2 |
| kit cells on our benches (ngspice) | 4.3 | 10.2 | 5.9 | 5.9 | 6.6 |
| kit DRC/LVS, arrays, pin access | 6.0 | 27.2 | 21.2 | 6.8 | 6.5 |
| SI rings, DC, ripple (ngspice) | 13.1 | 27.4 | 14.3 | 8.6 | 8.5 |
| SI truth tables (ngspice) | 21.7 | 24.4 | 2.7 | 2.7 | 2.9 |
| datasheets | 27.2 | 37.7 | 10.5 | 0.4 | 0.4 |
| synthesized blocks | 31.2 | 35.9 | 4.6 | 1.4 | 1.3 |
| routed block | 35.9 | 37.7 | 1.8 | 1.6 | 1.1 |
| tests (ctest + pytest) | 46.1 | 49.3 | 3.2 | 3.2 | 5.6 |

CPU in all recipes: 96.3 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 68, test_char_seq 56, test_tool 45, test_si_logic 26, test_tap_rows 25, test_arc_check 23, test_damaged_copies 20, test_char_cmos 13

## Run of 34dc46c (+ inv_x8, buf_x8), the last code change of the session

`taskset -c 0,1`; for its first 20 minutes another fresh-clone `.ci/run` of the same commit ran
on cores 2-7 (18.9 min, 761 passed): the CPU-min below are inflated by that (the CMOS Liberty
12.6 CPU-min here, 7.5 in the quieter run of cd59db2 with two cells fewer). 761 passed, 0 skipped,
views equal to the committed ones. Later commits change only this report.

CI run: 44.3 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.3 | 0.3 | 0.3 | 0.2 |
| tool (C++ build) | 0.3 | 0.6 | 0.3 | 0.3 | 0.5 |
| layouts (z3 solves) | 0.6 | 3.8 | 3.2 | 4.3 | 4.1 |
| Magic extraction | 1.6 | 10.2 | 8.6 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 1.8 | 24.4 | 22.5 | 12.4 | 12.6 |
| other | 1.8 | 12.8 | 11.0 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 1.8 | 2.0 | 0.2 | 0.2 | 0.2 |
| SI Liberty (ngspice) | 2.0 | 32.4 | 30.4 | 8.4 | 9.1 |
| DCO use case | 2.1 | 33.8 | 31.8 | 8.6 | 8.2 |
| phase-detector use case | 2.8 | 42.3 | 39.5 | 2.6 | 4.4 |
| TDC use case | 2.8 | 40.3 | 37.5 | 11.4 | 17.0 |
| kit cells on our benches (ngspice) | 3.3 | 10.2 | 6.9 | 6.9 | 7.6 |
| kit DRC/LVS, arrays, pin access | 4.5 | 24.4 | 19.8 | 7.9 | 7.2 |
| SI rings, DC, ripple (ngspice) | 12.8 | 24.5 | 11.7 | 7.9 | 7.9 |
| SI truth tables (ngspice) | 20.7 | 22.6 | 1.8 | 1.8 | 1.9 |
| datasheets | 24.4 | 34.1 | 9.7 | 0.4 | 0.3 |
| synthesized blocks | 28.6 | 32.4 | 3.8 | 0.8 | 0.8 |
| routed block | 32.4 | 34.1 | 1.6 | 1.4 | 0.8 |
| tests (ctest + pytest) | 42.3 | 44.3 | 2.0 | 2.0 | 3.5 |

CPU in all recipes: 86.7 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 45, test_char_seq 34, test_tool 28, test_si_logic 17, test_tap_rows 14, test_damaged_copies 14, test_arc_check 12, test_char_cmos 9

Where the time goes now (cd59db2, 75.4 CPU-min in all recipes): the TDC line 14.4 CPU-min, the SI
Liberty 10.3, the DCO (plain, cascoded, frequency pushing) 8.9, the CMOS Liberty 7.5 (a 3-input row
cell adds ~1.6: one ngspice run of 49 points per arc and corner), the kit's cells on our benches 6.4
(the kit flip-flop and latch are most of it), kit DRC/LVS 6.1, SI rings 5.9, z3 layouts 4.3, the
tests 2.9. That leaves ~11 minutes of the 50 on 2 cores. GNU make does not start the longest chain
first (it keeps to the goal order only on its first pass), so the TDC starts after ~3-20 minutes
depending on what else is ready; the phase detectors wait for its LSB.

## Run of cd59db2 (the TDC slice line, nand3_x1/nor3_x1, the cascoded slices, the synthesized blocks, pytest on 2 workers)

`taskset -c 0,1`. For its first 20 minutes another 2-core rehearsal (8b79431, below) ran on
cores 2,3 and a full build on cores 4-7; the last 18 minutes the machine was otherwise quiet.
739 passed, 0 skipped.

CI run: 38.4 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.3 | 0.3 | 0.3 | 0.2 |
| tool (C++ build) | 0.3 | 0.6 | 0.3 | 0.3 | 0.6 |
| layouts (z3 solves) | 0.6 | 4.1 | 3.5 | 4.5 | 4.3 |
| Magic extraction | 1.6 | 9.1 | 7.5 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 1.9 | 20.0 | 18.1 | 7.4 | 7.5 |
| other | 1.9 | 11.7 | 9.8 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 1.9 | 2.0 | 0.2 | 0.2 | 0.2 |
| SI Liberty (ngspice) | 2.0 | 28.8 | 26.8 | 9.6 | 10.3 |
| DCO use case | 2.0 | 29.7 | 27.6 | 9.2 | 8.9 |
| phase-detector use case | 2.8 | 36.7 | 34.0 | 2.4 | 3.9 |
| TDC use case | 2.8 | 35.1 | 32.3 | 9.8 | 14.4 |
| kit cells on our benches (ngspice) | 3.3 | 9.1 | 5.8 | 5.8 | 6.4 |
| kit DRC/LVS, arrays, pin access | 4.8 | 20.0 | 15.2 | 6.7 | 6.1 |
| SI rings, DC, ripple (ngspice) | 11.7 | 20.1 | 8.5 | 5.7 | 5.9 |
| SI truth tables (ngspice) | 16.3 | 18.1 | 1.8 | 1.8 | 1.8 |
| datasheets | 20.0 | 29.8 | 9.8 | 0.3 | 0.2 |
| synthesized blocks | 25.1 | 28.8 | 3.7 | 1.0 | 0.9 |
| routed block | 28.8 | 29.8 | 1.0 | 0.8 | 0.5 |
| tests (ctest + pytest) | 36.7 | 38.4 | 1.6 | 1.6 | 2.9 |

CPU in all recipes: 75.4 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 37, test_char_seq 24, test_tool 17, test_char_cmos 14, test_si_logic 14, test_tap_rows 11, test_damaged_copies 11, test_arc_check 10

## Run of 8b79431 (before the synthesized blocks and pytest-xdist)

`taskset -c 2,3`, beside the run above and a full build on cores 4-7. 713 passed, 0 skipped.

CI run: 39.5 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.3 | 0.3 | 0.3 | 0.3 |
| tool (C++ build) | 0.3 | 0.7 | 0.4 | 0.4 | 0.7 |
| layouts (z3 solves) | 0.7 | 5.3 | 4.6 | 5.9 | 5.6 |
| TDC use case | 0.8 | 35.5 | 34.7 | 15.1 | 18.7 |
| Magic extraction | 0.8 | 10.6 | 9.8 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 2.4 | 26.3 | 23.9 | 8.6 | 8.8 |
| other | 2.4 | 10.6 | 8.2 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 2.4 | 2.6 | 0.2 | 0.2 | 0.3 |
| SI Liberty (ngspice) | 2.6 | 26.4 | 23.8 | 8.4 | 8.6 |
| DCO use case | 2.6 | 31.1 | 28.4 | 8.9 | 8.4 |
| phase-detector use case | 3.6 | 37.3 | 33.7 | 2.6 | 4.2 |
| SI rings, DC, ripple (ngspice) | 4.3 | 15.9 | 11.6 | 6.3 | 7.9 |
| kit DRC/LVS, arrays, pin access | 8.8 | 26.3 | 17.4 | 6.8 | 6.4 |
| SI truth tables (ngspice) | 15.9 | 17.9 | 2.0 | 2.0 | 2.0 |
| datasheets | 26.3 | 31.0 | 4.7 | 0.3 | 0.3 |
| routed block | 26.4 | 31.0 | 4.6 | 1.4 | 0.8 |
| tests (ctest + pytest) | 37.3 | 39.5 | 2.3 | 2.3 | 2.9 |

CPU in all recipes: 76.2 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 34, test_tap_rows 15, test_si_logic 15, test_tool 13, test_damaged_copies 10, test_arc_check 8, test_char_cmos 7, test_si_cascode 6

## Run of c28cfc3 (the previous session's last commit), cores shared

`taskset -c 0,1` while a helper session ran ngspice unpinned on the same two cores (about
half of each core for the run): 55.8 min, 1 failed (the committed CMOS Liberty was not the
one the committed characteriser gives: fixed in ffd93d1; the 5th-6th digit differences
between full builds came from Magic writing its parasitics in another order each run: the
extraction now writes them in one canonical order, bbaea5e).

CI run: 55.8 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.3 | 0.3 | 0.3 | 0.2 |
| tool (C++ build) | 0.3 | 0.6 | 0.3 | 0.3 | 0.6 |
| layouts (z3 solves) | 0.6 | 4.9 | 4.3 | 5.2 | 4.7 |
| Magic extraction | 1.6 | 10.7 | 9.2 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 1.8 | 28.3 | 26.4 | 10.6 | 5.3 |
| other | 1.8 | 10.7 | 8.8 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 1.8 | 2.0 | 0.2 | 0.2 | 0.3 |
| SI Liberty (ngspice) | 2.1 | 34.1 | 32.1 | 14.5 | 7.9 |
| DCO use case | 2.1 | 28.6 | 26.5 | 7.8 | 4.2 |
| phase-detector use case | 2.7 | 51.7 | 49.0 | 5.5 | 5.5 |
| TDC use case | 2.7 | 47.2 | 44.4 | 19.5 | 15.8 |
| SI rings, DC, ripple (ngspice) | 3.8 | 16.6 | 12.8 | 6.8 | 5.2 |
| kit DRC/LVS, arrays, pin access | 5.6 | 28.3 | 22.6 | 11.0 | 6.3 |
| SI truth tables (ngspice) | 16.6 | 19.7 | 3.1 | 3.1 | 1.5 |
| datasheets | 28.3 | 36.4 | 8.2 | 0.6 | 0.3 |
| routed block | 34.1 | 36.4 | 2.3 | 2.0 | 0.8 |
| tests (ctest + pytest) | 51.7 | 55.8 | 4.1 | 4.1 | 3.5 |

CPU in all recipes: 62.5 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 74, test_tap_rows 30, test_si_logic 24, test_damaged_copies 22, test_tool 22, test_arc_check 16, test_char_cmos 12, test_verilog 5

## Run of 18d6ceb (issue 12 complete), other cores busy

While it ran, four helper sessions kept cores 2-7 busy (z3, ngspice, KLayout): the same
work took ~10 % more CPU than on a quiet machine (the tests alone 5.3 vs 3.0 CPU-min).

CI run: 50.1 min wall on 2 cores (`.ci/run`, limit 60 min, goal < 50).

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.3 | 0.3 | 0.3 | 0.3 |
| tool (C++ build) | 0.3 | 0.6 | 0.3 | 0.3 | 0.4 |
| layouts (z3 solves) | 0.6 | 5.2 | 4.5 | 5.4 | 4.7 |
| Magic extraction | 1.5 | 9.0 | 7.4 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 1.8 | 26.7 | 25.0 | 15.3 | 15.5 |
| other | 1.8 | 8.9 | 7.2 | 0.0 | 0.0 |
| SI analog cells (ngspice) | 1.8 | 2.0 | 0.2 | 0.2 | 0.3 |
| SI Liberty (ngspice) | 2.0 | 27.2 | 25.2 | 11.8 | 11.7 |
| DCO use case | 2.0 | 31.7 | 29.7 | 6.7 | 6.8 |
| phase-detector use case | 2.6 | 46.1 | 43.5 | 4.7 | 7.3 |
| TDC use case | 2.6 | 42.3 | 39.7 | 14.5 | 22.9 |
| SI rings, DC, ripple (ngspice) | 3.6 | 8.9 | 5.4 | 5.4 | 5.9 |
| kit DRC/LVS, arrays, pin access | 5.9 | 26.7 | 20.8 | 8.0 | 7.9 |
| SI truth tables (ngspice) | 24.1 | 26.6 | 2.5 | 2.5 | 2.5 |
| datasheets | 26.7 | 27.2 | 0.4 | 0.4 | 0.4 |
| routed block | 27.2 | 31.7 | 4.5 | 1.5 | 1.1 |
| tests (ctest + pytest) | 46.1 | 50.1 | 4.0 | 4.0 | 5.3 |

CPU in all recipes: 93.2 min (user + system of every process make started).

pytest, slowest files (s): test_verify_runners 76, test_tap_rows 30, test_si_logic 29, test_tool 25, test_damaged_copies 24, test_arc_check 12, test_block 7, test_char_cmos 5

## Run of 70a71b0 (before the TDC negative-test window), quiet machine

CI run: 44.0 min wall on 2 cores; CPU in all recipes 85.3 min. The largest consumers:
CMOS Liberty 15.7 CPU-min (1695 ngspice runs), TDC 22.0 (the negative line's full ramp was
a third of it; 18d6ceb runs 13 of its 43 offsets: 1628 s of ngspice instead of 2041 s),
SI Liberty 12.1, kit DRC/LVS 7.0, layouts 6.2 (si_nor3_f2's fixed-width solve alone ~3.6),
DCO 5.2, SI rings 4.8, phase detectors 4.7, tests 3.0.

Where the time goes next: the CMOS characteriser starts one ngspice per table point (~60 %
of a point is start-up and model loading) and the TDC's common-stop transients of the
2112-device line are ~10-25 s each; both are being worked on (issues 13 and 14).
