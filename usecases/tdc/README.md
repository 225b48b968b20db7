# Use case 2: TDC delay line (issues 7, 14)

`make` builds it (`usecases/tdc/tdc.mk`, hooked as `all: reports/tdc.md lib/lef/si_tdc_slice.lef`); `make test`
checks it (`tests/test_tdc.py`). Outputs under `build/tdc/`, the report in `reports/tdc.md` (+ `reports/tdc.png`).

| file | what |
|---|---|
| `assemble.py` | the slice cell `si_tdc_slice` (hierarchical: `si_inv_f1` + `si_inv_f3` delay stages, sampler `si_nor2_f1` x2 + `si_inv_f1` -> `si_latch_rs` -> `si_iv`, two `si_vi` for STOP, its own `si_bias` diode; routed on Metal2/Metal3) and the line `si_tdc_line` = 16 abutted slices and nothing else; the slice's LEF, the line's CDL, a flat copy of the line (for the R of STOPN) and a JSON summary. |
| `si_tdc_slice.cdl` | the slice's CDL, written as source |
| `tdc_sim.py` | ngspice benches on the Magic-extracted line (runner, corners and bias current imported from `char/si/benchlib.py` as `si_run`): edge run (LSB = mean slice delay, slice-delay spread), the common-stop ramp of `tests/cases/tdc_ramp.txt` with the one STOPN source, refinement of the 16 code transitions (each common-stop run starts from the edge run's state at its last time point before the stop edge), DNL/INL with their uncertainty, at tt/ss/ff (`--ramp-window`: a window of offsets around some codes, run as given); the STOP skew on the line extracted with STOPN's resistance; the slice table (the slice alone); a time-step check. |
| `report.py` | `reports/tdc.md` (with the slice datasheet) and the plot from `build/tdc/results.json` |
| `tdc.mk` | the make fragment: the line -> kit DRC + LVS (slice, line) -> Magic extraction (line, slice, flat line with STOPN's R) -> `results.json` -> report |

Slice edges (a line is N abutted slices): delay chain IN/OUT on Metal4 (y 4.05..4.35 um), STOPN a Metal4 line
(y 2.12..2.92 um, CMOS, active low), VBP the Metal3 bias track (y 3.36 um), VDD/VSS the Metal1 rails; D (Metal1)
is the thermometer bit. The line's bias reference is N x I0 (each slice's diode carries I0).

The slice is a library cell: Liberty tt/ss/ff, Verilog and datasheet from `char/si` (kind `tdc_slice`), in the every-cell block. Open: the ss/ff ramps are not in `make`; setup/hold of IN falling.
