# Open figures

The one list of figures not yet met (the specification (Budrift — what the library is and what it must prove), section "The open list"): a goal, an
acceptance number or a corner not yet passing. One row each: what, the goal, what is measured now, and where it is measured.
`.ci/run` prints this file at the end of every run; `make release` refuses while a row
is here. A row leaves only when a test measures the figure met.

| figure | goal | measured now | where |
|---|---|---|---|
| row-cell area vs the kit | every row cell with a kit counterpart no wider in sites than the kit cell (area ≤ 1.33×, the height ratio: the template's 5.04 µm rows over the kit's 3.78 µm, section "The template"; Budrift's goal for the area comparison of section "Comparisons we publish", which sets no bound) | met for 15 of the 16 cells on the band model (`routing band`, tool/README.md: inv_x1 3, inv_x2 4, inv_x4 6, inv_x8 10, buf_x1 4, buf_x2 5, buf_x4 8, buf_x8 13, nand2_x1/nor2_x1 4, nand3_x1/nor3_x1/aoi21_x1/oai21_x1 5 sites = the kit's; decap_8 5 sites, the kit's 7: its tied gates' contacts in the band with tie straps to the rails, its devices as before, 0.95× the kit's area; `tests/test_row_width.py`). Not met: tbuf_c50f 12 vs sg13g2_buf_4's 8 (band model, 11 proven unsat; was 13 on the gap model). Its description cannot fit 8 sites: a row of 3.84 µm holds at most 6 gates of L = 0.13 (0.51 µm a contacted gate, 0.255 µm from the end columns to the edges) and an N finger is at most 1.73 µm, so its NMOS (0.74, 2.0, 5.4 µm) take 1 + 2 + 4 = 7 gates; the tool at `sites 8` is unsatisfiable (`test_tbuf_does_not_fit_the_kit_width`; z3's minimised unsat core, 8 of its 453 assertions: the width, the cell-edge bounds of MP0's and MP2's stacks, their order and the mirror break: MP0 beside MP2's 6 fingers is 7 P gates); a refold cannot help: with at most 6 N gates MN2 gets at most 4 fingers and MN1 one, 2.0 µm, over the 1.73 µm row. Its output stage (5.4/8.1 µm) is 0.91× the kit's buf_8 (13 sites) and 1.8× buf_4's: closing the row needs a smaller last stage (a design change, its 50 fF taper) or buf_8 as its kit counterpart | `reports/cells.md`, `tests/test_row_width.py` |
| si_nor3_f2 width proven minimal | width proven (one site less unsat) in < 10 s: a z3 count of 170 M (z3's `:rlimit-count`, the same on every machine and load; 10 s at 17 M units per CPU-s, the rate `verify/bench.py` names: the median of the row cells' runs, one cell at a time on an idle core, b773eba's tool) | 52 sites, width fixed in the description; not searched: the description without `sites 52` stops at the tool's width-search limit (1 G units) with no width; the fixed-width solve counts 6514 M (two width searches, the larger 3474 M, under the description's `rlimit search 4294967295`, z3's largest: its first answer fails the pin-access refinement and is solved again). z3's counts of every cell rebuilt with 178dbda's tool, one cell at a time on two cores (GDS/LEF and counts equal to 358c29b's build) | `reports/cells.md`, `make bench` |
| solve time | every cell solved, width proven minimal, in < 10 s (`make bench`, one core): a z3 count of 170 M (the rate of the row above; `make bench` prints each cell's count / CPU-s to repeat it: 14-32 M units/s in this row's rebuild, two cells at a time on the shared machine, where CPU seconds vary with the load and the count does not) | over 170 M: si_nor2_f2 471 M (width search 272 M, proof 148 M), si_inv_f2c 412 M (its first answer fails the bias-stub pin-access refinement and is solved again), si_latch_rs 205 M, si_nor3_f2 (row above); si_nor2_f1c 128 M, si_nor3_f1 110 M, every row cell at most 68 M (aoi21_x1; their 5 s goal, 85 M, `tests/test_library.py`). si_inv_f1c 19 sites, width fixed in the description: the tool's 18 is proven and pin-access clean (it now knows the bias stubs), but leaves OUT and IN no common on-grid Via1 row below the gap, where the cascoded DCO ring chains its stages (`usecases/dco/assemble.py` fails on it); si_inv_f2c's 33 is the tool's. z3's counts of the rebuild of the row above (`reports/cells.md`) | `make bench` |
| sequential row cells | a D latch and a D flip-flop with reset among the row cells: Budrift's goal beyond section "Cells", which lists none, so that a block with state maps on the library (`reports/synth.md`'s counter4) | none in the library yet. Band model (tool/README.md): a 14-T latch (tool/tests/data/dlhq_x1.cell, its CDL written as source beside it) is unsatisfiable with its devices paired by gate (unsat core: the rank constraints of D and of M; dropping either makes it satisfiable: Metal1 routing in the band is planar, and the pairing puts the transmission gate's NMOS (D) under the keeper's PMOS, so D must cross M); with the transmission gate's and the keeper's halves unpaired (`alone=yes`, split gates one above the other, as the kit draws them) it routes at 24 sites (fixed; kit dlhq_1 17): kit DRC 0, LVS match, pin access D:19 GATE:2 Q:10, 187 s to solve at that width; the width minimisation did not end in 15 min on a loaded machine (z3 found 24 sites under a bound of 30). Not yet: arrays, Liberty (its CPU cost unmeasured), the 25-T reset flip-flop (dfrbpq_x1). The views, Verilog model, datasheet and tests for them are ready (`char/cmos/verilog.py`, `tests/test_char_seq.py`, `tests/test_verilog.py`) | `reports/cells.md`, `reports/synth.md` |
| sequential synthesized block on our library | counter4 (tests/cases/synth) mapped, routed, DRC/LVS clean on our library: Budrift's goal, the comparison of section "Comparisons we publish" carried to a synthesized block with state | no flip-flop in the library | `reports/synth.md`, `tests/test_synth.py` |
| timing slices as library cells | DCO stage, TDC slice, bang-bang PD slice and static PFD each a cell with all five views | `si_tdc_slice`, `si_dco_stage` and `si_bbpd` have them (CDL written as source in `lib/cdl/budrift.cdl`, LEF CLASS BLOCK, Liberty tt/ss/ff and Verilog from ngspice on their extraction, datasheets with the measured slice table), their models match the extraction at tt/ss/ss27, each arc re-simulates within 10 % (`char/arc_check`), all three are in the every-cell block (DRT 0, DRC clean, LVS match); the DCO ring is 10 abutted `si_dco_stage` + the `si_inv_f2` tap stage + `si_iv` + the bank (monotonic at tt/ss/ss27), the PD use case's SI detector is `si_bbpd` (right sign at ±1 LSB at tt/ss/ff). `pfd` is a cell too: 19 nand2_x1 + 10 inv_x1 from the tool's current GDS (outputs buffered, the reset delayed by two inverters, the DN half the UP half's mirror order), Metal3 channel above the row (pins whose only Metal2 column is taken reach it by a Metal3 dogleg inside the row), LEF CLASS BLOCK 50.88 × 10.08 µm (two rows), CDL `usecases/pd/pfd.cdl` written as source, kit DRC clean, LVS match (96 devices; the A/B-swapped copy a mismatch), Liberty `lib/lib/budrift_pfd_{tt,ss,ff}.lib` (a statetable; 3×3 tables from char/cmos on the Magic extraction; OpenSTA reads it), Verilog `lib/verilog/budrift_pfd.v` (Icarus = statetable on the sequence check; the swapped-input extraction fails it), datasheet `reports/datasheet_pfd.md`, in the every-cell block (rows 6-7; DRT 0, DRC clean, LVS match), the PD use case's PFD (right sign at ±1 LSB at tt/ss/ff). Left: setup/hold of `si_tdc_slice`'s IN falling (only IN rising, the start edge, is measured) | `usecases/dco`, `usecases/tdc`, `usecases/pd`, `tests/test_pfd.py`, `reports/si_datasheets.md`; the specification, section Cells |
| TDC DNL at every corner | max \|DNL\| < 0.5 LSB at tt, ss and ff on the extracted 16-slice line: use case 2's bound, which it asks at tt; at ss and ff Budrift's goal, the corners every cell is signed off at (section "Corners") | tt 0.14 ± 0.12 LSB in `make` (line of abutted `si_tdc_slice`, STOP from the layout); ss 0.29 ± 0.24 (not below 0.5 beyond its uncertainty: needs a 2nd refinement round), ff 0.23 ± 0.26 LSB from one run of `tdc_sim.py --ramp-corners tt,ss,ff` (57 transients, ~10 CPU-min per corner): not in `make` for CI time | `reports/tdc.md` |
| SI ring supply ripple | ≥ 100× below a ring of sg13g2_inv_1 at equal frequency (tt): Budrift's goal, twice the 50× that use case 1 asks of the DCO's quiet supply, so that half of the spike is left to its bias bank | 87× (1.53 µA p-p at 107 MHz). Not split yet; in the cascoded ring (row below, `reports/si_ripple_budget.md`) the ripple is the ring nodes' displacement current into VDD and the NWell, and si_inv_f1's output carries M3's drain diffusions (8.4/0.5, nf = 6) in the NWell | `reports/si_cells.md` |
| cascoded SI ring supply ripple | si_inv_f1c ring ≥ 150× below a ring of sg13g2_inv_1 at equal frequency (tt): Budrift's goal for the phase 2 cascode current sources (section "Releases and phases", no figure), a third less ripple than the plain ring's 100× | 96× (1.34 µA p-p at 196 MHz; 77×, 1.68 µA, before MCD, the NMOS gate 4.8/3.0 from VBPC to VSS now in si_cascode_bias's empty N row; si_inv_f1 87×). Where it comes from (`reports/si_ripple_budget.md`, `make si-ripple-budget`): the ring nodes' displacement current into VDD and the NWell, not the sources (PMOS off and an ideal 20 µA into each output, junctions kept: 1.65 µA); the NWell junctions on a supply of their own 0.79, the extracted caps to VDD deleted 1.04, both 0.48. The earlier hand experiment (1 pF from VBPC to the bias supply, 1.09 µA) only moves ripple to the bias cell's supply meter (0.10 -> 0.68 µA). Left for 150× (<= 0.86 µA): less capacitance from the outputs to VDD/NWell (the cascode's drain as the shared inner diffusion, which the tool picks; wiring off the VDD rail) | `reports/si_cells.md`, `reports/si_ripple_budget.md` |
| cascoded DCO frequency pushing | df/dVDD of the cascoded DCO ≥ 5× lower than the plain DCO's at tt (codes 0, 8, 15): Budrift's goal for the specification's phase 2 cascode current sources (section "Releases and phases", no figure), which are there to keep the stage current, and so f, from following VDD | 1.85× at the worst code (plain 31.6/34.3/35.2 %/V; the si_inv_f1c ring on the cascoded bank 6.7/15.1/19.0 %/V at codes 0/8/15; a copy with its cascodes shorted 15.5/16.6/16.3 in `make` at 7b78aff, no longer run; ss 9.3/28.4/36.5). Where it comes from (`reports/dco_push_budget.md`, `make dco-push-budget`, extracted si_inv_f1c ring at tt): the output node's VDD-biased junctions alone 2.4/2.5/2.5 %/V; M3 + cascode on ideal VDD-referenced bias at the best fixed VBPC 4.7/8.6/11.9, so this stage at 6–51 µA reaches 3.0× at most (at 51 µA the 2.0/0.13 cascode's VSG ≈ 0.7 V and the 0.70 V top of the output leave M3 under 0.2 V; a 2× or 4× wider M3 or cascode puts more drain junction on the output and does no better); the DCO's bias cells add 1.7–7 %/V (bank current +2.0/+5.0/+5.4 %/V: the switches in the subthreshold mirrors' sources take their gate drive from VDD, L = 0.5 cascodes; VBPC diode current +3.6 %/V). At Iu = 1 µA (stages 2–17 µA, 32–166 MHz beside the plain ring's 38–179) ideal bias gives 3.9/5.3/6.2 %/V (5.7×), today's bias cells 6.6/18.2/24.7: 5× needs that design point and a bias network adding < 1 %/V (switches out of the mirror sources, L ≥ 2 cascodes and mirrors: about 1 %/V at DC, a VBPC diode sized for 4 µA) | `reports/dco_cascode.md`, `reports/dco_push_budget.md` |
| cascoded SI cells | si_inv_f3c, the DCO stage and the TDC slice in cascoded form, each with all five views: the phase 2 cascode current sources (section "Releases and phases") in the cells of section "Cells", each a library cell (section "Deliverables for every cell") | si_inv_f3c now solves: si_inv_f2c's description with a third output (MN3 1.35/0.13, MP2 8.4/0.5 nf=6, MPC2 2.0/0.13 nf=2) gives 45 sites, proven minimal in 396 s (level 3, both Metal2 lines); with `sites 45` and `routing lines` 46 s; kit DRC 0/0, LVS match (11 devices), pin access IN 3, OUT1 3, OUT2 2, OUT3 2 (`verify/` run on the cell outside make). Not in the library: every library cell must be in the block, whose cascoded row (PD, si_cascode_bias domain) holds 224 of 263 sites, and si_inv_f3c's two spare outputs need SI loads there. Cascoded DCO stage and TDC slice not made | `reports/si_cascode.md`, `reports/cells.md` |
| kpex vs Magic extraction | the two extractors agree within a few % on one cell | total C per net 19–25 % apart on si_inv_f1, and 14–29 % on the kit's own sg13g2_inv_1 (kpex lower on every net: the gap is between the extractors, not in our layout) | `make kpex-check` |

## Listed misses

The test cases that fail and stay in the suite, each under the open figure it belongs to: the
test's pytest id from the repository root, the figure (its row above) and why it fails. In
`make test` a failing test listed here is printed as MISS with its row and does not fail the
run; a listed test that passes fails the run until its row leaves; a failing test not listed
here fails the run, and so does a row whose test is gone (`tests/conftest.py`). Nothing is
skipped or marked xfail.

| test | figure | reason |
|---|---|---|
| `tests/test_row_width.py::test_band_cell_no_wider_than_the_kit[tbuf_c50f]` | row-cell area vs the kit | 12 sites in `lib/lef/budrift.lef`, sg13g2_buf_4 8: its NMOS (0.74, 2.0, 5.4 µm) take 7 gates where 8 sites hold 6; the tool finds the description unsatisfiable at `sites 8` (`tests/test_row_width.py::test_tbuf_does_not_fit_the_kit_width`) |
| `tests/test_synth.py::test_counter4_on_our_library` | sequential synthesized block on our library | no flip-flop in the library: `make`'s synthesis flow maps no counter4 on it (`build/synth/result.json`: "no flip-flop in the library") |
