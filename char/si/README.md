# char/si — the SI characteriser

One pipeline for every SI cell, on the Magic-extracted netlists (`build/extract`), at the kit
corners. `make` runs it through `si.mk`.

| file | what it does |
|---|---|
| `cells.py` | **the cell table**: every SI cell with its kind, signal pins, the measurements that apply, its bias cell, a one-line description. Every module, make and the tests take their cells from it. |
| `benchlib.py` | the bench library: corners and I0, netlist reader and pin-name binding, deck header, bias block, current-mode loads, PWL sources, the ngspice runner (`deck.sp` → `data.txt`), the wrdata parser, waveform measurements, the job pool. The use cases (tdc, dco, pd) and `char/dc` import their runner and corners here. |
| `levels.py` | the SI logic levels: the one definition. |
| `rings.py` | "ring", "noise_margin", "ripple" cells: 11- and 5-stage rings, the noise margins of V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 3.2, and butterfly, supply ripple against the kit inverter (per ripple cell) → `build/char_si/ext/results.json`; `--pareto`: plain vs cascoded inverter at 10/20/40 µA × 4 corners (`make si-cascode`) → `build/char_si/pareto.json` |
| `logic.py` | "truth" cells: truth tables, delays, swing, supply current at tt/ss/ff/ss27 → `build/si_logic/char/results.json` |
| `libchar.py` | "liberty" and "setup_hold" cells: arcs vs input slew (logic.py's bench), DC transfer, latch setup/hold by bisection, the TDC slice's sampling window (IN vs STOPN falling) by bisection → `build/si_logic/lib/results.json` |
| `analog.py` | "bias" and "bank" cells: bias lines, M3-copy output resistance, DCO bank per code, code-bit capacitance → `build/si_analog/results.json` |
| `report.py` | the one report writer: `cells` → reports/si_cells.md, `logic` → si_logic.md, `liberty` → si_liberty.md, `analog` → si_analog.md (+ png), `pareto` → si_cascode.md (+ png) |
| `liberty.py`, `verilog_si.py`, `si_datasheet.py` | the views: lib/lib/budrift_si_{tt,ss,ff}.lib, lib/verilog/budrift_si.v, the SI datasheets (reports/si_datasheets.md) |
| `kpex_check.py` | `make kpex-check`: one extraction cross-checked with klayout-pex (not in `make`) |

`char/arc_check` re-simulates one arc per cell with a bench of its own: it shares no code with
this folder, on purpose.

## Adding a cell

One entry in `CELLS` of `cells.py`, e.g.

```python
"si_nor4_f1": cell("nor", ["A", "B", "C", "D"], ["OUT"], LOGIC, "SI NOR4"),
```

gives it a truth table and delays at four corners, Liberty arcs at tt/ss/ff, its Liberty
cell, Verilog module, datasheet and report rows, and make's dependencies on its extracted
netlist. The measurement names are `MEASUREMENTS` in `cells.py`. A cell of a new kind also
needs its `KINDS` entry (current or voltage pins, function) and, if its truth table is not
one of the existing shapes, its input sequence in `logic.sequence`. A cascoded slice (a VBPC
pin) names `bias="si_cascode_bias"`: the benches then draw 20 µA out of VBP and VBPC each, and
its Liberty cell gets the VBPC pin. `tests/test_si_cell_table.py`
fails while a library `si_*` cell has no entry or an entry's pins differ from its .cell file.

A kind may mix current and CMOS pins: `KINDS` names its CMOS pins (`voltage_pins`) and
`cells.is_current(cell, pin)` is the one per-pin answer the benches, the Liberty writer and the
tests use. The TDC slice `si_tdc_slice` (kind `tdc_slice`: IN/OUT current, STOPN/D CMOS) is
such a cell, and one assembled from library cells (`usecases/tdc/assemble.py`): it has no
.cell file; `ASSEMBLED_CDL` names its CDL (written as source), `usecases/tdc/tdc.mk` puts its GDS,
LEF and size in `build/cells/si_tdc_slice/` and its Magic extraction in `build/extract/`, as
every cell's. It carries its own bias diode (`bias=None`: the benches draw I0 out of its VBP),
is benched with 8 ns windows (`logic.WIN_KIND`), at two input slews of its own
(`libchar.SLEWS_KIND`, CI time), and its setup/hold is IN rising against STOPN falling
(`libchar.slice_setup_hold`, scalar at one STOPN slew). The other timing slices are assembled the
same way: `si_dco_stage` (kind `inv`, `usecases/dco/assemble.py`: one si_inv_f1 with its IN/OUT on
Metal4 at the slice's edges, benched as every inverter) and `si_bbpd` (kind `bbpd`,
`usecases/pd/assemble.py`: CMOS clocks A/B, CMOS UP/DN; a latch group whose state is "A rose
first", `liberty.bbpd_pins`; its own bias diode; two slews of its own and 8 ns windows). Their
datasheets carry the measured slice table (`si_datasheet.SLICE_TABLES`, by kind).
