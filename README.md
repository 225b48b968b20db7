# Budrift

A quiet timing-cell library for IHP SG13G2 (1.2 V `sg13_lv` devices), in
switched-current (SI) logic with CMOS row cells around it, laid out by our own
C++17 placer that solves each cell as an SMT problem with z3. What the library
must prove is the specification (Budrift — what the library is and what it must prove); the cell table is `reports/cells.md`.

## Two commands

```sh
make          # installs (venv, z3-solver), builds the tool, every layout, the kit's DRC/LVS, views, reports
make test     # builds what is missing, then runs the tool's unit tests and the pytest suites
```

`PDK_ROOT` must point at the folder holding `ihp-sg13g2` (the Makefile sets
`PDK=ihp-sg13g2` itself and does not read the shell's `PDK`, which an image may set to
another kit; `make PDK=...` with any other kit is refused). Other targets: `make bench`
(each cell's z3 resource count, with its CPU and wall seconds on the terminal), `make release` (the first release,
`build/release/budrift-0.1/`; it refuses while `OPEN.md` holds a row), `make clean`.

## Set-up

`preflight.sh` checks everything below before anything is built: `make` runs it first,
`.ci/run` after its install, the test suite at its start. It names each missing thing on one
line and exits 2; no test is ever skipped for a missing tool (a skipped test fails the run).

- **Debian packages**, which `.ci/run` installs (`apt-get update`, then `apt-get install -y
  --no-install-recommends`; as root, or with sudo): `make cmake g++ git python3
  python3-venv`. `make` then makes `.venv` with the Python packages of `requirements.txt`
  (z3-solver, which gives the tool its z3, pytest, pytest-xdist, klayout, matplotlib).
- **Expected on the machine** (the `chip` image has them; Debian's versions differ or are
  absent): `ngspice`, `magic`, `klayout`, `openroad`, `sta`, `yosys`, `iverilog` and `vvp`
  on PATH; `$PYTHON_EXE`, a Python with the `klayout` module, for the kit's `run_drc.py` and
  `run_lvs.py`; the flow's RC rules `$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules`
  (`FLOW_HOME` defaults to `/opt/orfs/flow`); the kit under `$PDK_ROOT/ihp-sg13g2`.
- Nothing reads the home folder: `.ci/run` passes with an empty `HOME`.

CI (`.ci/run`) installs the packages, runs the preflight, then `make test` on a fresh clone
within the specification's 60 minutes (section "The CI contract") for the whole run (a run past it is stopped with one
line), writes where the time went to `build/ci/times.md` (the 2-core run is in
`reports/ci_time.md`) and prints the open list, `OPEN.md`, at the end of every run.
`OPEN.md` is the one list of what is not yet done: the figures not yet met and the cells, views,
corners, use cases and damage cases of the specification not yet built (`tests/test_open_list.py`:
every cell of its section "Cells" is built or has a `cell NAME` row).

A test that fails stays in the suite when the listed misses of `OPEN.md` (its second table)
name it by its pytest id, under its open figure: `make test` prints it as MISS with its row and
the run does not fail on it; a listed test that passes, a failing test not listed and a row
whose test is gone fail the run (`tests/conftest.py`). Nothing is skipped or marked xfail.

## Layout of the repository

| folder | what |
|---|---|
| `tool/` | C++17 generator: rule reader (kit JSON + tech LEF), template, SMT writer, z3 runner, placer, GDS and LEF writers, unit tests |
| `cells/NAME/` | `NAME.cell` (the description the tool reads) and `NAME.cdl`, the CDL written as source |
| `verify/` | kit DRC/LVS runners, the tap-row array builder, Magic extraction, the check driver and the cell report |
| `char/` | ngspice benches and characterisation: `cmos/` (row-cell Liberty, flip-flops and latches: `sequential.py`), `si/` (the one SI characteriser: its cell table `cells.py`, bench library, measurements, reports; `char/si/README.md`), `dc/` (cells with no logic), `arc_check/` (the independent arc re-simulation) |
| `tests/` | pytest suites (`tests/cases` for stimulus data, `tests/patches` for the planted bugs: below) |
| `lib/` | shipped views: `lef/budrift.lef` (SITE + macros), `cdl/budrift.cdl` |
| `reports/` | generated Markdown reports |

Build outputs (GDS, SMT files, check results) go to `build/` and are never committed.

## The template

Cell height 5.04 um (12 Metal1 tracks of 0.42), site `budrift_site` 0.48 um
(one Metal2 pitch), VDD/VSS rails on Metal1 centred on the top and bottom
edges, NWell edge at 2.52 um, substrate and NWell ties under the rails in
every cell with devices. Every number is derived from the kit's rule values
(`sg13g2_tech_mod.json`) and tech LEF pitches; `budrift --print-rules` lists
the ones used.

## The cell description

```
cell inv_x1
class core                 # core: row cell on our SITE; block: SI slice
kit sg13g2_inv_1           # the kit's nearest cell, for comparisons
pins A:input Y:output VDD:power VSS:ground
nets mid                   # internal nets (every net must be declared)
sites 4                    # optional: fixed width (fill, decap, tap)
taps yes|no                # ties under the rails (default yes)
nmos MN0 d=Y g=A s=VSS w=0.74 l=0.13 [nf=2]
```

The tool pairs N and P fingers with the same gate into stacks and asks z3 for
the stack order, orientation, diffusion sharing, gate-contact side, poly
bridges and the Metal1 bars on the track between the rows; it minimises the
width in sites, then the wire length, and proves the width minimal by
showing that one site less is unsatisfiable. The `.smt2` files stay in
`build/cells/NAME/`. Every signal pin offers two on-grid Metal2 access points
(a strap on a Metal2 track, or a bar across two of them).
Bad input gives one line `budrift: error: FILE: problem`, exit 1, and no GDS/LEF; an error
the tool does not expect (an exception that is not its own) one line `budrift: internal error: ...`,
exit 2.

Routing resources inside a cell: Metal1 bars on three horizontal tracks (the
gap track between the rows at 2.52 um, a low track under the N row and a high
track over the P row, the last two only where the fingers leave room), gate
contacts on the gap or the outer track, poly bridges between gates of one net,
and Metal3 bias lines (with a Metal2 stub) for SI slices. When that Metal1-only
model is proven unsatisfiable, the tool tries three richer ones in turn (each kept as
`NAME.levelN.smt2`): Metal2 jumpers joining two Metal1 pieces of a gap-track bar,
then also one Metal2 line per net across the N row, then one across the P row too;
`routing metal1|jumpers|line|lines` in a `.cell` names the first model to try
(si_nor2_f2 needs jumpers, si_nor3_f2 the line), or `routing band`: the row cells'
model, tried alone (tool/README.md): narrow fingers against their rails free the Metal1
tracks between the rows, where straps, gate contacts (tied gates with a strap to their
rail), bars and links share the band, and a link on a Metal2 track is a pin stub with
two access points, as in the kit's cells; every row cell with a kit counterpart is on it,
at the kit's width in sites (tbuf_c50f aside: `OPEN.md`). `alone=yes` on a device keeps it
out of the N/P pairing (a transmission gate's halves). Metal2 inside a cell is an OBS in
its LEF. Multi-finger devices are one stack with shared inner
columns; an N-only and a P-only stack may sit above one another. In a row cell a
series net (only the junction of two single-finger devices of one row, as nand2's n1) may be
a bare diffusion between the two gates: no contact, the gates the GatPoly space
apart (tool/README.md). The width is minimised and proven; the wiring is minimised
within a fixed z3 resource limit (deterministic), and `reports/cells.md` says
where that limit was reached.

SI bias lines: `bias NET [TRACK]` puts NET on a Metal3 line across the slice
on bias track TRACK (Metal3 tracks from 3.36 um up). Abutting slices join the
lines on the same track, so a track is one net in the whole library: 0 is VBP
(the SI current-source bias), 1 is VBPC (the cascode bias), 2 is IREF (the DCO
bank's reference).

## Cells

| kind | cells |
|---|---|
| CMOS row cells (LEF CLASS CORE, SITE budrift_site) | inv_x1 inv_x2 inv_x4 inv_x8 buf_x1 buf_x2 buf_x4 buf_x8 nand2_x1 nor2_x1 nand3_x1 nor3_x1 aoi21_x1 oai21_x1 tiehi tielo tap fill_1 fill_2 fill_4 decap_4 decap_8 tbuf_c50f |
| SI slices (CLASS BLOCK, Metal3 bias lines) | si_inv_f1 si_inv_f2 si_inv_f3 si_nor2_f1 si_nor2_f2 si_nor3_f1 si_nor3_f2 si_latch_rs si_vi si_iv si_bias si_cascode_bias si_dco_bank_lo si_dco_bank_hi |
| cascoded SI slices (issue 16: M3 + a cascode on the VBPC line, track 1; biased by si_cascode_bias) | si_inv_f1c si_inv_f2c si_nor2_f1c |
| timing slices (assembled from the SI slices, CDL written as source; issue 14) | si_tdc_slice (TDC delay slice + sampling latch, own bias diode; `usecases/tdc`), si_dco_stage (the DCO ring's stage: si_inv_f1 with IN/OUT on Metal4 at the edges, abutted stages chain; `usecases/dco`), si_bbpd (bang-bang phase detector: si_vi x2, si_latch_rs, si_iv x2, own bias diode; `usecases/pd`) |
| CMOS block assembled from row cells (LEF CLASS BLOCK, two rows high; CDL written as source; issue 14) | pfd (static phase-frequency detector: two 6-NAND flip-flops of nand2_x1/inv_x1, a delayed reset, Metal3 channel above its row; `usecases/pd`; Liberty `lib/lib/budrift_pfd_*.lib` as a statetable, `lib/verilog/budrift_pfd.v`) |

Use cases: `usecases/dco` (quiet ring DCO of abutted `si_dco_stage` cells with its I-V tap, `reports/dco.md`; the cascoded ring of
si_inv_f1c on a cascoded bank and the frequency pushing of both rings, `reports/dco_cascode.md`; `make dco-mc`
runs its Monte Carlo with the kit's mismatch models, `reports/dco_mc.md`), `usecases/pd` (SI
bang-bang phase detector `si_bbpd` beside a static-CMOS PFD, `reports/phase_detect.md`), `usecases/block`
(a block that uses every cell of the library, placed and routed in OpenROAD and timed by OpenSTA
at every Liberty corner, `reports/block.md`), `usecases/synth` (two Yosys-synthesized blocks
on our library and on the kit's cells characterised by our benches, `make kit-lib`; area, wire
length and worst delay side by side, `reports/synth.md`), `usecases/tdc` (16-slice TDC delay line of
abutted `si_tdc_slice` cells, each with its own bias diode and a STOP line joined at the cell edges
(`lib/lef/si_tdc_slice.lef`, CDL `usecases/tdc/si_tdc_slice.cdl` written as source); DNL/INL from common-stop runs of the
extracted line, STOP skew from its R+C extraction, `reports/tdc.md`), noise margin in
`reports/si_cells.md`. Views: `lib/lef`, `lib/lib`
(Liberty at tt/ss/ff: `budrift_*.lib` row cells, `budrift_si_*.lib` SI slices and the analog cells, which have no function or timing), `lib/verilog`
(`budrift.v`, `budrift_si.v`, behavioural with specify delays from the tt Liberty), `lib/cdl`;
one-page datasheets are built into `build/` (index: `reports/datasheets.md`, `reports/si_datasheets.md`).

## What `make` checks and measures

| output | what |
|---|---|
| `build/verify/NAME/` | kit DRC (main + extra, density off) and LVS of each cell alone, and of a 2-row, row-mirrored array where it sits between tap cells beside two device cells (tap, CELL, n1, n2, tap); the XOR of Activ, GatPoly and Metal1 against every kit cell of its width (`verify/kit_xor.py`); pin access (`verify/pin_access.py`). The DRCs run batched: `verify/drc_batch.py` places several layouts 50 µm apart (beyond every rule's reach, LU's 20 µm included) in one gallery and runs the kit deck once, attributing each violation to its layout; the LVSs likewise (`verify/lvs_batch.py`: each layout a subcircuit of one gallery, its pins tapped at the top, its verdict from its own circuit pairs and the deck's pin-label check); the use cases' kit checks (`usecases/*/*.mk`) likewise, one DRC and one LVS gallery per use case, with `--rename` where two layouts share cell names (the plain and the cascoded DCO ring) |
| `build/extract/NAME/NAME.spice` | Magic parasitic (C) extraction, pins in CDL order (`build/extract_rc/` for R+C) |
| `reports/cells.md` | size, area beside the kit cell, DRC/LVS results, SMT size, z3's resource count (solve + proof), proven width |
| `reports/si_cells.md` | SI slices measured on the extracted netlists at tt/ss/ff/ss 27 C, noise margins, ring ripple beside the kit inverter |
| `reports/dc_cells.md` | the cells with no logic (tap, fill, decap, tie; si_bias's copy current) on their extracted netlists at tt and ss: each stated DC test, its bound and why (`char/dc/`) |
| `reports/si_cascode.md` | plain vs cascoded SI inverter at 10/20/40 µA and every corner (delay, ring ripple, noise margins, area) and Budrift's goals for the cascoded slice; `make si-cascode` (not in `make`: CI time) |
| `reports/dco_cascode.md` | the cascoded ring DCO (extracted layout, 16 codes at tt/ss/ss27) and the frequency pushing df/dVDD of the plain and the cascoded ring |
| `reports/dco_push_budget.md` | where the cascoded DCO's pushing comes from: the extracted si_inv_f1c ring at tt under ideal to real bias, and the bias cells' currents against VDD; `make dco-push-budget` (not in `make`) |
| `reports/si_ripple_budget.md` | where the cascoded SI ring's supply ripple comes from: the ripple bench's ring with one part taken out or moved at a time; `make si-ripple-budget` (not in `make`) |
| `reports/si_analog.md` | the analog cells (si_bias, si_cascode_bias, DCO bank halves) on their extracted netlists: bias lines vs reference, cascoded vs plain M3 output resistance, bank current for all 16 codes, code-bit capacitance |

A report carries nothing of the run that wrote it (no run time, worker count, date or path): a
fresh clone's `make` leaves `reports/` as committed (`reports/ci_time.md` aside: a CI run writes it),
and `tests/test_views_committed.py` compares every report with git's committed blob.
`tests/test_wording.py` holds every tracked file to the project's own words; the specification, the
SG13G2 kit notes and the reference documents are cited by title and section, never by file name; a
limit is the specification's (its section named) or Budrift's goal with its reason, never an issue's.

The kit's own checks are the judges: a result is never filtered, a rule never
waived. `make kpex-check` cross-checks Magic against klayout-pex on si_inv_f1 and on the kit's sg13g2_inv_1.

## The CI contract, item by item (`make test`)

| item | where it is checked |
|---|---|
| every cell rebuilt from source | `make` (the tool, every layout, every view) on a fresh clone |
| kit DRC (`--no_density`) zero on each cell, between tap cells, in an abutment array | `tests/test_library.py`, `tests/test_tap_rows.py` (a tapless row that breaks LU.a/LU.b is caught) |
| kit LVS against a CDL written as source | `tests/test_library.py` |
| extracted netlist = Verilog model at tt and ss (SI also ss 27 °C), SI swing | `tests/test_verilog.py`, `tests/test_verilog_si.py`, `tests/test_si_logic.py` (levels: `char/si/levels.py`) |
| stated DC test of the cells with no logic | `tests/test_dc_cells.py`, `tests/test_si_analog.py` |
| OpenSTA reads every Liberty; OpenROAD routes a block of every cell; merged GDS DRC/LVS | `tests/test_block.py`, `tests/test_char_cmos.py`, `tests/test_si_liberty.py` |
| committed LEF, Liberty, Verilog, CDL equal the regenerated ones | `tests/test_views_committed.py` (against git's committed blobs) |
| one arc a cell re-simulated within 10 % of the committed Liberty | `tests/test_arc_check.py` (`char/arc_check/`, a bench of its own) |
| no cell equal to a kit cell (XOR of Activ, GatPoly, Metal1) | `tests/test_kit_xor.py` |
| damaged copies caught: spacing cut, only contact removed, inputs swapped, inner node cut, LEF pin off its shape, Liberty delay halved | `tests/test_tool.py` (the spacing cut: `tests/patches/m1_space_cut.py`), `tests/test_verify_runners.py`, `tests/test_damaged_copies.py`, `tests/test_si_logic.py`, `tests/test_arc_check.py` |
| within 60 minutes; nothing skipped or marked xfail; a failing test only as a listed miss; the open list printed | `.ci/run`, `tests/conftest.py`, `tests/test_ci_rules.py` |

## Planted bugs

A bug planted for a negative test is a file under `tests/patches/` that the test applies to a
copy in its own temporary folder (`tests/planted.py`); the product has no option, flag or code
path for it, and `make` builds no damaged variant. A `NAME.diff` is a unified diff of files of
the tree (a `.cell`, a CDL, a script), applied with `git apply` to a copy of them; a `NAME.py`
is a short script that damages a copy of a built layout, LEF, Liberty or netlist. The first
lines of each say that it is a deliberate test bug, what it breaks and which check must fail.
Each test that applies one records its verdict and margin, and `make test` prints them at the
end of the run ("planted bugs: N verdicts"); the reports carry none. `tests/test_planted_bugs.py`
scans the product for the switches these files replaced and refuses a patch without its header.
