# budrift, the cell generator

`budrift --cell cells/NAME/NAME.cell --out DIR --z3 Z3` reads a cell
description, builds one SMT problem (integer arithmetic, QF_LIA) for the
placement and routing of the whole cell, lets z3 find the narrowest width
(and prove it minimal), then the shortest wiring at that width, and draws the
result as GDS and LEF. Every length comes from the kit's rule and LEF files
(`rules.cpp`); nothing is typed by hand.

## The template

One site is one Metal2 pitch (0.48 um); the cell is 12 Metal1 pitches high
(5.04 um). Numbers below are for IHP SG13G2, from `makeTemplate`
(`template.cpp`); the model uses only the tracks marked `<=`.

```
 y (um)  Metal1 track                          Metal3 (SI bias lines)
 5.04  12 ============ VDD rail ============
 4.62  11 - - - - - - high track  <= outer track of the P row: gate contacts,
                                     P straps, poly bridges of P-only stacks
 4.56     +----------------------+  P diffusion row (top limit)
 4.20  10 |                      |                     bias track 2 (IREF)
 3.78   9 |     P row  (pmos)    |                     bias track 1 (VBPC)
 3.36   8 |                      |  <= P-row Metal2 line (level 3)
          |                      |                     bias track 0 (VBP)
 2.94   7 |                      |
 2.83     +----------------------+  P diffusion row (bottom)
 2.52   6 - - - - - - gap track   <= NWell edge; gate contacts, one bar a net,
                                     Metal2 jumpers (level 1), bias Via1 stubs
 2.21     +----------------------+  N diffusion row (top)
 2.10   5 |                      |
 1.68   4 |     N row  (nmos)    |  <= N-row Metal2 line (level 2)
 1.26   3 |                      |
 0.84   2 |                      |
 0.48     +----------------------+  N diffusion row (bottom limit)
 0.42   1 - - - - - - low track   <= outer track of the N row
 0.00   0 ============ VSS rail ============
```

Vertical Metal1 straps run in the contact columns of the diffusion from the
row to the gap track and/or the row's outer track; straps of VDD/VSS columns
run to their rail. The outer tracks are usable only beside fingers no wider
than 1.41 um. Signal pins are reached on Metal2 tracks (every 0.48 um):
a strap on a Metal2 track or a bar covering two.

## Stages

`placer.cpp` runs them: `CellModel` (`model.cpp`) builds the model stage by
stage, `solveCell` solves it, `drawCell` draws it. The stages write their
declarations and assertions into one `Smt` in a fixed order, so a cell
always gives the same `.smt2` text. Each stage reads the common `Ctx`
(`ctx.hpp`: cell, rules, template, stacks, frame) plus the outputs of the
stages before it, and has its own test `tests/test_STAGE.cpp` (`ctest`).

- **Template** (`template.cpp`). Decides the track heights, row limits, bar,
  strap and jumper sizes and the bias Metal3 tracks from the rules. In: the
  rules. Out: `Template`. Refuses a rule set that leaves no room for a bar or
  gate contact between the rows.
- **Folding** (`folding.cpp`). Decides the fingers (width per finger from
  `nf`) and the gate stacks: each N device is paired with the first free P
  device of the same gate, length and finger count, one above the other;
  rail gates become ties. In: the cell, rules, template. Out: `Folding`
  (fingers, stacks with gate-to-contact distance, span, contact offsets),
  the net table `Nets`, and which outer tracks are free. Pure, no SMT.
- **Column placement** (`columns.cpp`). Decides where each stack sits (`x`),
  which way its fingers face (`fn`, `fp`), the order of stacks in a row
  (`o`): in each row they share, neighbours share a contacted diffusion
  column when both sides carry the same net, or run a *series net* bare from
  one gate to the next (`mg{l}_{r}_{row}`: no contact, no strap, the gates at
  least the GatPoly space `Gat.b` apart; only for fingers of equal width), or
  leave a diffusion break. A series net (`Nets::series`, from `folding.cpp`)
  is an internal net of a row cell that is only the drain/source of two
  single-finger devices of one row and no gate, as a nand2's `n1` (SI slices
  keep theirs contacted, so their characterised views stay as they are):
  KLayout's LVS sees one diffusion shared by the two gates, as in the
  hand-written CDL. A bare run is drawn from one gate to the next, so no
  other stack of that row may stand between the two (`bareRunsAlone`). Declares the width `ns` and each stack's gate-contact
  choices (`pl` side, `hp` present, `pd` outer track).
  With Metal2 it breaks the mirror and input-swap symmetries. Out:
  `Frame`, `StackVars`.
- **Gate poly** (`poly.cpp`). Decides the poly: each stack's lines and its
  contact pad, bridges joining stacks of one gate (in the gap, `br`, or on
  the outer track, `bl`), and the poly space between different gates wherever
  their y-ranges (`polyYRange`) come closer than the poly space. Out: `Poly`
  (extents, bridge variables).
- **Metal1 tracks** (`tracks.cpp`). Decides which track each strap and gate
  contact reaches (`sg`, `sl`; a bare column has no strap), one bar per net
  on the gap track (`lo`, `hi`)
  and on each outer track (`llo`, `lhi`), the Metal1 minimum area and space,
  and pin access (`k`: a strap on a Metal2 track or a bar over two; in a cell
  with bias lines also the refinement that a strap's landings keep clear of
  the bias stubs). In: the stack variables (and Metal2 for pin access near it). Out: `TrackElems`,
  `GapBars`, `OuterBars`.
- **Metal2** (`metal2.cpp`). Used only when z3 proves the Metal1 model
  unsatisfiable. Level 1: a net's gap bar may be two pieces (`glo`, `ghi`)
  joined by a Metal2 jumper (`jlo`, `jhi`, Via1s at `jx`). Level 2: a Metal2
  bar per net on the N-row line (`mlo`, `mhi`), joined by Via1s (`sv`) to
  N straps. Level 3: and its mirror across the P row (`mlop`, `mhip`, at the
  same Metal2 distance from the gap), joined to P straps: the P columns of a
  nand3's Y stand apart with VDD straps and gate contacts between them, which
  neither the gap nor the high track can cross. Also the bias stubs (`kbias`) from a bias net's gap bar up to its
  Metal3 track, and the Metal2 space (a stub that crosses the P-row line
  keeps it). Out: `Jumpers`, two `Line`s, stub variables.
- **Connectivity** (`connect.cpp`). Decides that every net is one piece: the
  gap bar is the root, outer bars and the lines join it through a strap on
  both tracks or a gate contact (a line alone is the root only without Metal1
  bars, the P-row one only without an N-row one), every gate reaches a
  contact directly or over bridges; ranks (`rg`, `rl`, `rm`, `rp`, `d`) that
  fall towards the root rule out cycles.
- **Solving** (`solve.cpp`). Writes `NAME.smt2` (minimise `ns`),
  `NAME.minimal.smt2` (one site less, must be unsat: the width proof, checked
  by z3's SMT core with its second arithmetic solver, 3-10x faster on the
  slices' proofs than z3's default QF_LIA strategy) and `NAME.wire.smt2` (at
  that width, minimise the bar lengths within a fixed z3 resource limit).
  The width search and its proof also hold the width-only assertions
  (`Smt::assertForWidth`): at level 0, for a cell with alike inputs, the
  symmetry breaks that the Metal2 levels have in the model itself (each keeps
  a solution of every width, `columns.hpp`), so the wiring problem and the
  drawn cell stay as they were. A cell with bias lines has refinements
  (`Smt::assertRefinement`): a signal strap's Via1 landings keep clear of the
  bias stubs' Metal2. They join the problem only when the first answer fails
  them (`NAME.check.smt2`, the answer's values fixed, is unsat); then all
  files are solved again with them, so the answer always meets them; at the
  first answer's width its proof stands (one site less is unsat even without
  the refinements), a wider answer gets its own. Unsat below the last level (3)
  makes `place` try the next level (the failed file is kept as
  `NAME.levelN.smt2`); the levels below give the same `.smt2` text as before
  level 3 existed.
- **Drawing** (`draw.cpp`). Reads the model back into shapes: rails, wells,
  implant and ties, diffusion (trimmed where a neighbour's diffusion is
  shorter, run on to the neighbour's gate over a bare series net), contacts
  and straps per column (none in a bare one), gate poly, pads and bridges, the
  bars, jumpers, line and bias stubs, pin shapes and labels. `gds.cpp` and
  `lef.cpp` write them out.

## Why row cells are still wider than the kit's

Measured with z3 on this model (unsat cores): an input pin reaches Metal2 only
on a gap-track bar over two Metal2 tracks (at least 0.77 um), and every N-to-P
connection also needs the gap track, the one track between the rows. inv_x1 at
3 sites (1.44 um) would need A's bar from 0.335 to 1.105 um, all of the gap
track inside the cell, so Y cannot cross; in nand2_x1 with Metal1 alone a
bare n1 is unsatisfiable at any width (the P row shares Y at the contacted
pitch, the two input bars and Y's link take the gap track), and with both
Metal2 lines it is possible but the cell stays 6 sites. The low and high tracks
cannot take a Via1: their bar is one Metal1 width (0.16 um) and a Via1 needs
V1.a + 2 V1.c = 0.21 um, which beside a rail leaves 0.17 um < M1.b.
The kit frees a band of tracks between the rows instead: its diffusions hug
the rails, so gate contacts, N-to-P links and vertical pin stubs (a gate
contact with Metal1 on a Metal2 track over two Metal1 tracks: two access
points) share four or five tracks. That is the next model: a row-placement
choice in the template (fingers against the rail when narrow) and the track
stage over a set of band tracks instead of the one gap track.

