# Open figures

The one list of figures not yet met: a goal, an acceptance number or a corner not yet
passing. One row each: what, the goal, what is measured now, and where it is measured.
`.ci/run` prints this file at the end of every run; `make release` refuses while a row
is here. A row leaves only when a test measures the figure met.

| figure | goal | measured now | where |
|---|---|---|---|
| row-cell area vs the kit | every row cell with a kit counterpart no wider in sites than the kit cell (area ≤ 1.33×, the height ratio) | met for the 14 cells on the band model (`routing band`, tool/README.md: inv_x1 3, inv_x2 4, inv_x4 6, inv_x8 10, buf_x1 4, buf_x2 5, buf_x4 8, buf_x8 13, nand2_x1/nor2_x1 4, nand3_x1/nor3_x1/aoi21_x1/oai21_x1 5 sites = the kit's; `tests/test_row_width.py`). Not met: decap_8 8 sites vs the kit's 7 (tied gates: the band model has no tie straps, so the decaps stay on the gap model), tbuf_c50f 13 vs sg13g2_buf_4's 8 (a three-stage tapered buffer on the gap model) | `reports/cells.md`, `tests/test_row_width.py`, issue 13 |
| si_nor3_f2 width proven minimal | width proven (one site less unsat) in < 10 s | 52 sites fixed by hand; the solve takes 118 s on one core (`make bench`), 99–153 s in `make` on 2 cores | `reports/cells.md`, `make bench`, issue 13 |
| solve time | every cell solved, width proven minimal, in < 10 s (`make bench`, one core) | si_latch_rs 10.9 s, si_nor3_f1 27.3 s, si_nor2_f2 32.9 s, si_nor3_f2 118 s (width fixed, not proven); si_inv_f1c 19 and si_inv_f2c 34 sites fixed by hand: at the tool's proven 18/33 the VBPC stub leaves OUT/OUT1 no on-grid Metal2 access (`verify/pin_access.py` fails), so the tool's pin-access model misses the bias stub | `make bench`, issue 13 |
| sequential row cells | a D latch and a D flip-flop with reset among the row cells | none in the library yet. Band model (tool/README.md): a 14-T latch (tool/tests/data/dlhq_x1.cell, hand CDL beside it) is unsatisfiable with its devices paired by gate (unsat core: the rank constraints of D and of M; dropping either makes it satisfiable: Metal1 routing in the band is planar, and the pairing puts the transmission gate's NMOS (D) under the keeper's PMOS, so D must cross M); with the transmission gate's and the keeper's halves unpaired (`alone=yes`, split gates one above the other, as the kit draws them) it routes at 24 sites (fixed; kit dlhq_1 17): kit DRC 0, LVS match, pin access D:19 GATE:2 Q:10, 187 s to solve at that width; the width minimisation did not end in 15 min on a loaded machine (z3 found 24 sites under a bound of 30). Not yet: arrays, Liberty (its CPU cost unmeasured), the 25-T reset flip-flop (dfrbpq_x1). The views, Verilog model, datasheet and tests for them are ready (`char/cmos/verilog.py`, `tests/test_char_seq.py`, `tests/test_verilog.py`) | issue 13 |
| synthesized block area vs the kit | therm2bin (tests/cases/synth) on our full library within 1.5× the cell area of the same block on the kit's, same flow and utilisation | 2.07× (958.0 vs 462.7 µm²: 57 cells on both; aoi21/oai21/nand2/nand3/nor2/nor3/inv on both; the ratio follows the cells' widths, row above; the kit library restricted to our cells' counterparts) | `reports/synth.md`, `tests/test_synth.py`, issue 13 |
| sequential synthesized block on our library | counter4 (tests/cases/synth) mapped, routed, DRC/LVS clean on our library | no flip-flop in the library | `reports/synth.md`, issue 13 |
| timing slices as library cells | DCO stage, TDC slice, bang-bang PD slice and static PFD each a cell with all five views | `si_tdc_slice` has them (hand CDL in `lib/cdl/budrift.cdl`, LEF, Liberty tt/ss/ff and Verilog from ngspice on its extraction, datasheet), its model matches the extraction at tt/ss/ss27 and it is in the every-cell block (DRC clean, LVS match); its one-arc re-simulation within 10 % (`char/arc_check`, the slice's own diode biased by I drawn out of VBP); left for it: setup/hold of IN falling (only IN rising, the start edge, is measured). DCO stage, PD slice, PFD: layouts inside the use cases only | `usecases/dco`, `usecases/tdc`, `usecases/pd`, `reports/si_datasheets.md`, issue 14 |
| TDC DNL at every corner | max \|DNL\| < 0.5 LSB at tt, ss and ff on the extracted 16-slice line | tt 0.14 ± 0.12 LSB in `make` (line of abutted `si_tdc_slice`, STOP from the layout); ss 0.29 ± 0.24 (not below 0.5 beyond its uncertainty: needs a 2nd refinement round), ff 0.23 ± 0.26 LSB from one run of `tdc_sim.py --ramp-corners tt,ss,ff` (57 transients, ~10 CPU-min per corner): not in `make` for CI time | `reports/tdc.md`, issue 14 |
| SI ring supply ripple | ≥ 100× below a ring of sg13g2_inv_1 at equal frequency (tt) | 87× | `reports/si_cells.md`, issue 16 |
| cascoded SI ring supply ripple | si_inv_f1c ring ≥ 150× below a ring of sg13g2_inv_1 at equal frequency (tt) | 77× (1.68 µA p-p at 196 MHz; si_inv_f1 87×). Hand experiments on the extracted cell, not in `make`: an ideal 1 pF from VBPC to the bias supply gives 1.09 µA, deleting every extracted cap to VDD 1.39 µA; M3's drain junction, a 2× longer cascode and a finer time step change nothing | `reports/si_cells.md`, `reports/si_cascode.md`, issue 16 |
| cascoded DCO frequency pushing | df/dVDD of the cascoded DCO ≥ 5× lower than the plain DCO's at tt (codes 0, 8, 15) | 1.85× at the worst code (plain 31.6/34.3/35.2 %/V; the si_inv_f1c ring on a cascoded bank 6.7/15.2/19.0 %/V at codes 0/8/15, i.e. 4.7×/2.3×/1.9×; cascodes shorted 15.5/16.6/16.3 %/V; ss: 9.3/28.4/36.4 %/V): the 2.0/0.13 cascode (sized for 20 µA) and the fixed VBPC leave M3 short of VSD at the upper codes' 28–51 µA | `reports/dco_cascode.md`, issue 16 |
| cascoded SI cells | si_inv_f3c, the DCO stage and the TDC slice in cascoded form, each with all five views | si_inv_f3c unsatisfiable in the tool (all three routing models); cascoded DCO stage/TDC slice not made | issue 16 |
| kpex vs Magic extraction | the two extractors agree within a few % on one cell | total C per net 19–25 % apart on si_inv_f1, and 14–29 % on the kit's own sg13g2_inv_1 (kpex lower on every net: the gap is between the extractors, not in our layout) | `make kpex-check` |
