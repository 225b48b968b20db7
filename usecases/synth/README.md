# usecases/synth — synthesized blocks on our library and on the kit's

    make synth            # -> build/synth/result.json, reports/synth.md (+ one PNG per routed block)
    make kit-lib          # only the kit's cells on our benches (char/cmos/kitlib.py)

- Designs: `tests/cases/synth/therm2bin.v` (combinational: 15-bit thermometer to 4-bit binary
  with bubble correction) and `counter4.v` (sequential: 4-bit counter + capture register,
  asynchronous active-low reset). `run.py`'s `DESIGNS` names them.
- Libraries: ours = `lib/lib/budrift_tt.lib` + `lib/lef/budrift.lef` (every row cell; what
  the Liberty marks dont_use and `si_*` excluded), kit = the kit's cells characterised by our
  benches (`build/synth/kitlib/kit_bench_tt.lib`) + the kit LEFs. The cell lists come from
  those files: a new row cell (and its kit counterpart, via its `.cell`'s `kit` line) joins
  by itself; tie and buffer cells are found by their Liberty function.
- Flow per (design, library): Yosys (`run.py`), OpenROAD `pnr.tcl` (same utilisation 0.5, the
  library's SITE, tracks from the tech LEF pitches), OpenRCX + OpenSTA at tt inside the same
  run. Ours: merge with our GDS, kit DRC (main + extra, density off) and LVS, with the block
  use case's `merge.py` / `netlist.py` and `verify/drc.py` / `verify/lvs.py`. The kit's block
  is merged with the kit cells' own GDS for its picture only.
- A sequential design on a library with no cell holding an `ff` group is not mapped: one line
  `synth: counter4 on ours: no flip-flop in the library (...)` and the status in the result.
