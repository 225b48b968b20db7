# Open figures

The one list of what is not yet done (the specification (Budrift — what the library is and what it must prove), section "The open list"): every
figure not yet met (a goal, an acceptance number or a corner not yet passing) and every cell, view, corner, use case or
damage case of the specification not yet built. One row each: what, the goal (the specification's value with its section,
or Budrift's goal with its reason), what is measured now (and the run that measured it), and where it is or will be measured.
A cell of the specification's section "Cells" not built has a row `cell NAME` of its own (`tests/test_open_list.py`).
`.ci/run` prints this file at the end of every run; `make release` refuses while a row
is here. A row leaves only when a test measures the figure met or the item built.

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
| cascoded DCO frequency pushing | df/dVDD of the cascoded DCO ≥ 5× lower than the plain DCO's at tt (codes 0, 8, 15): Budrift's goal for the specification's phase 2 cascode current sources (section "Releases and phases", no figure), which are there to keep the stage current, and so f, from following VDD | 1.85× at the worst code (`reports/dco_cascode.md` as of 1683835: plain 31.4/34.2/35.0 %/V; the si_inv_f1c ring on the cascoded bank 6.6/15.1/19.0 %/V at codes 0/8/15; a copy with its cascodes shorted 15.5/16.6/16.3 in `make` at 7b78aff, no longer run; ss 9.2/28.3/36.4). Where it comes from (`reports/dco_push_budget.md`, `make dco-push-budget`, extracted si_inv_f1c ring at tt): the output node's VDD-biased junctions alone 2.4/2.5/2.5 %/V; M3 + cascode on ideal VDD-referenced bias at the best fixed VBPC 4.7/8.6/11.9, so this stage at 6–51 µA reaches 3.0× at most (at 51 µA the 2.0/0.13 cascode's VSG ≈ 0.7 V and the 0.70 V top of the output leave M3 under 0.2 V; a 2× or 4× wider M3 or cascode puts more drain junction on the output and does no better); the DCO's bias cells add 1.7–7 %/V (bank current +2.0/+5.0/+5.4 %/V: the switches in the subthreshold mirrors' sources take their gate drive from VDD, L = 0.5 cascodes; VBPC diode current +3.6 %/V). At Iu = 1 µA (stages 2–17 µA, 32–166 MHz beside the plain ring's 38–179) ideal bias gives 3.9/5.3/6.2 %/V (5.7×), today's bias cells 6.6/18.2/24.7: 5× needs that design point and a bias network adding < 1 %/V (switches out of the mirror sources, L ≥ 2 cascodes and mirrors: about 1 %/V at DC, a VBPC diode sized for 4 µA) | `reports/dco_cascode.md`, `reports/dco_push_budget.md` |
| cascoded SI cells | si_inv_f3c, the DCO stage and the TDC slice in cascoded form, each with all five views: the phase 2 cascode current sources (section "Releases and phases") in the cells of section "Cells", each a library cell (section "Deliverables for every cell") | si_inv_f3c now solves: si_inv_f2c's description with a third output (MN3 1.35/0.13, MP2 8.4/0.5 nf=6, MPC2 2.0/0.13 nf=2) gives 45 sites, proven minimal in 396 s (level 3, both Metal2 lines); with `sites 45` and `routing lines` 46 s; kit DRC 0/0, LVS match (11 devices), pin access IN 3, OUT1 3, OUT2 2, OUT3 2 (`verify/` run on the cell outside make). Not in the library: every library cell must be in the block, whose cascoded row (PD, si_cascode_bias domain) holds 224 of 263 sites, and si_inv_f3c's two spare outputs need SI loads there. Cascoded DCO stage and TDC slice not made | `reports/si_cascode.md`, `reports/cells.md` |
| kpex vs Magic extraction | the two extractors agree within a few % on one cell | total C per net 19–25 % apart on si_inv_f1, and 14–29 % on the kit's own sg13g2_inv_1 (kpex lower on every net: the gap is between the extractors, not in our layout) | `make kpex-check` |
| Vernier TDC | a Vernier TDC built from two lines (the specification, section "Releases and phases": phase 2), with a DNL below 0.5 LSB at tt on the extracted lines as use case 2 asks of one line (Budrift's goal; its LSB the difference of the two lines' slice delays) | not built: one line of 16 abutted `si_tdc_slice`, its LSB the slice's own delay, 1419.7 ps at tt (`make` at 7688a0f, `reports/tdc.md`) | `reports/tdc.md`, `tests/test_tdc.py` |
| TDC front end block | the TDC line and its thermometer-to-binary encoder placed and routed as one block on the library, kit DRC clean, LVS match, timed by OpenSTA: Budrift's goal, the "timing front end of a mixed-signal test chip" of the specification's opening, a cell done when "placed and routed in a real block" (section What "done" means for a cell) | not built: the 16-slice line is assembled and simulated alone (`reports/tdc.md`), the encoder's kind of logic (therm2bin) is routed alone on the row cells (`reports/synth.md`), one `si_tdc_slice` is in the every-cell block (`reports/block.md`); `make` at 7688a0f | a block of `usecases/block` with its own report in `reports/` (not yet written) |
| flow platform and its demo design | an OpenROAD-flow-scripts platform for the library (Liberty per corner, LEF, GDS, CDL, SITE, tracks, PDN, taps, the flow's maps) running the flow's own `gcd` demo with its constraints: clock 2.8 ns, input and output delay 20 % of the period; before routing, the platform's `setRC.tcl` layer values (the specification, section "Sign-off setup": flow-platform demo, interconnect corner) | not built: the every-cell block and the synthesized blocks run Tcl flows of our own (`usecases/block/flow.tcl`, `usecases/synth/pnr.tcl`) with the kit platform's `IHP_rcx_patterns.rules` after routing and no layer RC before it; no platform folder, no `gcd` run (files at 7688a0f) | the platform's `gcd` run in `make`, its report in `reports/` (not yet written) |
| DCO quiet supply | the DCO's CMOS clock output (the I-V tap's rail-to-rail stage) on a supply of its own, the spike reported on each supply; the quiet supply's spike at least 50× below the `sg13g2_inv_1` ring of equal frequency at tt, ss and ss 27 °C (the specification, section "Use cases and their acceptance", use case 1) | 2.1× peak-to-peak (1.9× peak above average) at tt, code 5 (93.45 MHz), with `si_iv` on the DCO's own supply, where its rail-to-rail stage dominates the spike; ss and ss 27 °C not measured (`make` at 7688a0f, `reports/dco.md`) | `reports/dco.md`, `tests/test_dco.py` |
| `si_tdc_slice` setup/hold of IN falling | IN's setup and hold against STOPN falling for both edges of IN in the slice's Liberty at tt, ss and ff (Liberty from our own ngspice runs, section "Deliverables for every cell") | IN rising only (the start edge): setup/hold 3562/−3250 ps at tt, 3750/−3500 at ss, 3312/−2938 at ff (`make` at 7688a0f, `reports/si_datasheets.md`); IN falling, the line's reset, is not measured (`char/si/liberty.py`) | `lib/lib/budrift_si_tt.lib` (and ss, ff), `tests/test_si_liberty.py` |
| SI cells at ss 27 °C in the Liberty and the block's timing | a Liberty of every SI cell at ss27 (`mos_ss`, 1.08 V, 27 °C) and the block timed at (ss27, typical) (section "Sign-off setup": MOS corners, interconnect corner pairs; section "Corners") | the SI Liberty at tt, ss and ff only (`lib/lib/budrift_si_*.lib`), the block timed at tt, ss and ff (`usecases/block/sta.py`); ss27 is measured on the benches only (truth tables, rings, DCO: `reports/si_logic.md`, `reports/si_cells.md`, `reports/dco.md`; `make` at 7688a0f) | `lib/lib/`, `tests/test_si_liberty.py`, `reports/block.md` |
| sign-off setup compared with the files | a test compares the project's files with the table of section "Sign-off setup" (corners, Liberty thresholds, indices and limits, the SDCs: "the values that a test compares the project's files with"), and each SDC says that there are no derates and the clock uncertainty is 0 | no test reads the table's values from the files; `usecases/block/block.sdc` and the synthesized blocks' SDC (`usecases/synth/run.py`) say nothing of derates or clock uncertainty; `budrift_si_*.lib` has no `default_max_transition`, `default_max_capacitance` or `default_max_fanout` and no pin `max_transition` (files at 7688a0f) | a sign-off test in `tests/` (not yet written) |
| delay and power of every cell beside the kit's | area, delay and power of every cell beside the kit's nearest cell, from the same benches (section "Comparisons we publish") | delay and power beside the kit's for inv_x1–x8 and buf_x1–x8 only (`reports/compare_kit.md`); nand2_x1, nand3_x1, nor2_x1, nor3_x1, aoi21_x1, oai21_x1, tbuf_c50f and the SI slices beside their kit cell in area only (`reports/cells.md`; the SI rings' supply spike in `reports/si_cells.md`); `make` at 7688a0f | `reports/compare_kit.md` |
| SI slices' measured table | every SI slice's datasheet with a measured table of swing, bias current, delay and maximum rate (section "Deliverables for every cell") | the three timing slices (`si_dco_stage`, `si_tdc_slice`, `si_bbpd`) have it; the other SI logic slices' tables give delay, transition and I_DD without swing or maximum rate (their swing is in `reports/si_logic.md`, the inverters' toggle rate in `reports/si_cells.md`); `make` at 7688a0f, `reports/si_datasheets.md` | `reports/si_datasheets.md`, `tests/test_si_liberty.py` |
| assembled cells in an abutted, row-mirrored array | kit DRC clean and LVS match "alone and abutted/mirrored in an array" (section What "done" means for a cell), as the tool's cells are in the tap-row arrays of `reports/cells.md` | `si_dco_stage` abutted in the DCO ring, `si_tdc_slice` in the 16-slice line (`reports/dco.md`, `reports/tdc.md`), `si_bbpd` beside a copy mirrored about its vertical axis (`si_bbpd_pair`, `reports/phase_detect.md`), `pfd` alone; all four in the every-cell block, none in a row-mirrored array (`make` at 7688a0f) | `reports/cells.md` (`verify/check_cells.py`) |
| row-cell functions | and2, or2, xor2, xnor2, mux2, a21o, nand2b, nor2b, nand2_x2, nor2_x2 and buf_x16 among the row cells, each with all five views: Budrift's goal beyond section "Cells" (which asks a CMOS inverter and buffer), the functions the kit's library offers a synthesized design (section "Sign-off setup": synthesized blocks, the flow-platform demo) | none in the library; and2_x1, or2_x1, nand2_x2 and nor2_x2 were solved, kit DRC and LVS clean, at 8/10/10/9 sites on the gap model (kit 5/5/6/6) in f7a7ad7 and left out in 18372ab for CI time (their Liberty about 1.3 CPU-min each) | `reports/cells.md`, `reports/synth.md` |
| LVS damage: a device's W or L just past the deck's tolerance | a CDL or layout copy with one device's W or L one step past the kit LVS deck's tolerance is a mismatch in a test: a damage case of Budrift's for the LVS match of section "The CI contract", beside the contract's listed damages | not built: the damage tests change W by 0.10–0.14 µm (`tests/test_tool.py`, `tests/test_verify_runners.py`). Outside make at 7688a0f, `verify/lvs.py` on inv_x1 with MN0's W 0.74 → 0.745, 0.7401, 0.74001 and 0.740001 µm: a mismatch each (the deck compares MOS W to better than 1 ppm) | `tests/test_damaged_copies.py` |
| LVS damage: two ports swapped in a `.SUBCKT` line | a copy of a cell's CDL with two ports of its `.SUBCKT` line exchanged is caught (an instance by position connects them swapped): a damage case of Budrift's for the LVS match of section "The CI contract" | not caught: the kit LVS binds ports by name. Issue 25's random draws on copies of the views (24, then 40 with another seed): nand2_x1 B/VDD, tiehi VDD/VSS, tielo LO/VDD and 6 of the 40 (buf_x4 A/X and si_inv_f3 IN/OUT1 among them) passed; outside make at 7688a0f, `verify/lvs.py`: nand2_x1 as `A VDD Y B VSS` and buf_x4 as `X A VDD VSS` each `LVS MATCH` | a port-order check of each `.SUBCKT` line in `tests/test_views_current.py` (not yet written) |
| Liberty damage: timing_sense flipped | a Liberty written with one arc's `timing_sense` flipped (as a fault of its characteriser would write it, in the committed and the regenerated file alike) is caught: a damage case of Budrift's beside section "The CI contract"'s "a Liberty delay halved" | not caught: issue 25's draws on copies of `budrift_tt.lib`: inv_x1 A→Y, then buf_x2 and buf_x4 passed every check (`char/arc_check` re-simulates one table point a cell, its input edge from the pin's function; nothing reads `timing_sense`) | `char/arc_check`, `tests/test_arc_check.py` |
| Liberty damage: pin capacitance doubled | a Liberty written with one input pin's capacitance doubled is caught: a damage case of Budrift's beside section "The CI contract"'s "a Liberty delay halved" | not caught: issue 25's draws on copies of `budrift_tt.lib`: nor3_x1 A, nor2_x1 B, buf_x8 A, then buf_x2, buf_x4, inv_x2 and nand3_x1 passed every check (no check compares a pin's capacitance with a measurement) | `char/arc_check`, `tests/test_arc_check.py` |
| Liberty damage: cell_rise and cell_fall swapped | a Liberty written with an arc's `cell_rise` and `cell_fall` tables exchanged is caught: a damage case of Budrift's beside section "The CI contract"'s "a Liberty delay halved" | not caught: issue 25's draws on copies of `budrift_tt.lib`: inv_x8 and inv_x2 (rise and fall within the arc check's 10 %), nor3_x1 C→Y and nor2_x1 B→Y (not the one arc it reads), then inv_x8, buf_x1 and buf_x2 passed every check | `char/arc_check`, `tests/test_arc_check.py` |
| Liberty damage: a fall table doubled | a Liberty written with a `cell_fall`, `fall_transition` or `fall_power` table doubled is caught: a damage case of Budrift's beside section "The CI contract"'s "a Liberty delay halved" | not caught: issue 25's second draw on copies of `budrift_tt.lib`: buf_x1, aoi21_x1 B1, oai21_x1 A2 and nand2_x1 passed every check (the arc check reads `cell_rise` where an arc has one, and no power table) | `char/arc_check`, `tests/test_arc_check.py` |
| layout damage: one of several contacts of a node removed | a copy with one contact of a node that has several removed is caught (less contact: a resistance and reliability loss, not a connectivity fault): a damage case of Budrift's beside section "The CI contract"'s "the only contact of a node removed" | not caught: issue 25's draws: si_inv_f1c, si_inv_f2c, si_iv, tielo and si_dco_bank_lo, then 5 of the 40, passed kit DRC and LVS; outside make at 7688a0f, tielo with one of the three contacts of one Activ piece removed: `DRC CLEAN`, `LVS MATCH` | `tests/test_damaged_copies.py` (a check that sees it, not yet written) |
| 3.3 V `sg13_hv` si_inv_f1 | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_inv_f1 has `sg13_lv` devices at 1.2 V only (`cells/si_inv_f1/si_inv_f1.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_inv_f2 | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_inv_f2 has `sg13_lv` devices at 1.2 V only (`cells/si_inv_f2/si_inv_f2.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_inv_f3 | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_inv_f3 has `sg13_lv` devices at 1.2 V only (`cells/si_inv_f3/si_inv_f3.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_inv_f1c | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_inv_f1c has `sg13_lv` devices at 1.2 V only (`cells/si_inv_f1c/si_inv_f1c.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_inv_f2c | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_inv_f2c has `sg13_lv` devices at 1.2 V only (`cells/si_inv_f2c/si_inv_f2c.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_nor2_f1 | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_nor2_f1 has `sg13_lv` devices at 1.2 V only (`cells/si_nor2_f1/si_nor2_f1.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_nor2_f2 | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_nor2_f2 has `sg13_lv` devices at 1.2 V only (`cells/si_nor2_f2/si_nor2_f2.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_nor3_f1 | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_nor3_f1 has `sg13_lv` devices at 1.2 V only (`cells/si_nor3_f1/si_nor3_f1.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_nor3_f2 | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_nor3_f2 has `sg13_lv` devices at 1.2 V only (`cells/si_nor3_f2/si_nor3_f2.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_nor2_f1c | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_nor2_f1c has `sg13_lv` devices at 1.2 V only (`cells/si_nor2_f1c/si_nor2_f1c.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_latch_rs | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_latch_rs has `sg13_lv` devices at 1.2 V only (`cells/si_latch_rs/si_latch_rs.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_vi | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_vi has `sg13_lv` devices at 1.2 V only (`cells/si_vi/si_vi.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_iv | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_iv has `sg13_lv` devices at 1.2 V only (`cells/si_iv/si_iv.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_bias | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_bias has `sg13_lv` devices at 1.2 V only (`cells/si_bias/si_bias.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_cascode_bias | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_cascode_bias has `sg13_lv` devices at 1.2 V only (`cells/si_cascode_bias/si_cascode_bias.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_dco_bank_lo | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_dco_bank_lo has `sg13_lv` devices at 1.2 V only (`cells/si_dco_bank_lo/si_dco_bank_lo.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_dco_bank_hi | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_dco_bank_hi has `sg13_lv` devices at 1.2 V only (`cells/si_dco_bank_hi/si_dco_bank_hi.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_dco_stage | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_dco_stage has `sg13_lv` devices at 1.2 V only (`usecases/dco/si_dco_stage.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_tdc_slice | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_tdc_slice has `sg13_lv` devices at 1.2 V only (`usecases/tdc/si_tdc_slice.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |
| 3.3 V `sg13_hv` si_bbpd | a 3.3 V `sg13_hv` variant of the slice, with all five views, kit DRC clean and LVS match, characterised at the kit's 3.3 V corners (the specification, section "Releases and phases": phase 2; section "Deliverables for every cell") | not built: si_bbpd has `sg13_lv` devices at 1.2 V only (`usecases/pd/si_bbpd.cdl`) | `reports/cells.md`, `reports/si_datasheets.md` |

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
