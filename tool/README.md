# budrift, the cell generator

`budrift --cell cells/NAME/NAME.cell --out DIR --z3 Z3` reads a cell
description, builds one SMT problem (integer arithmetic, QF_LIA) for the
placement and routing of the whole cell, lets z3 find the narrowest width
(and prove it minimal), then the shortest wiring at that width, and draws the
result as GDS and LEF. Every length comes from the kit's rule and LEF files
(`rules.cpp`); no rule value is typed into the source.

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
  CDL written as source. A bare run is drawn from one gate to the next, so no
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
  level 3 existed. `routing band`
  (`kBandLevel`, the band model below) is tried alone: unsat there is an error.

  Every run is bounded by a count, never by time. Each width search,
  refinement check and width proof carries z3's resource limit
  (`(set-option :rlimit N)`, counted from the start of its check):
  `kWidthRlimit` (1 G units, `solve.hpp`, with the counts of the library it
  covers), or the cell description's own, `rlimit search N` / `rlimit proof N`
  (1 to 4294967295, z3's largest: si_nor3_f2's fixed-width searches count
  3.47 G and carry `rlimit search 4294967295`). A search or check that reaches
  its limit (z3 prints "unknown", or "max. resource limit exceeded" before a
  first model) is an error naming the file and the limit, never unsat (which
  would try the next level); a proof that reaches its limit leaves the width
  not proven minimal: the cell is drawn, `proof_stopped` is true in
  `NAME.stats.json`, `reports/cells.md` says "NOT proven (limit)" and
  `tests/test_library.py` fails the cell. The wiring keeps the best bars z3
  finds within its limit (20 M). z3's wall-clock timeout (`-T`, 3000 s) is a
  hang guard only, far above the largest normal run: a hit is an error (one
  line, exit 1). `NAME.stats.json` keeps the counts (`solve_rlimit`: the
  searches, checks and wiring; `proof_rlimit`; the largest single runs,
  `search_run_rlimit` and `proof_run_rlimit`, beside the limits that applied)
  and z3's CPU seconds (`solve_s`, `proof_s`) for people: no test and no
  committed report reads a time.
- **Drawing** (`draw.cpp`). Reads the model back into shapes: rails, wells,
  implant and ties, diffusion (trimmed where a neighbour's diffusion is
  shorter, run on to the neighbour's gate over a bare series net), contacts
  and straps per column (none in a bare one), gate poly, pads and bridges, the
  bars, jumpers, line and bias stubs, pin shapes and labels. `gds.cpp` and
  `lef.cpp` write them out.

## The band model (`routing band`: the row cells)

The gap template above has one track between the rows, so an input pin
reached Metal2 only on a gap bar over two Metal2 tracks (at least 0.77 um)
and every N-to-P connection shared that track: inv_x1 needed 4 sites, nand2_x1
6. The band model places the rows the other way (`band.cpp`, `hugRows`):
every finger sits against its rail, so the Metal1 tracks between the
tallest N finger and the tallest P finger are free. For the kit's inv_1
sizes (N 0.74 um, P 1.12 um):

```
 y (um)  Metal1 track
 5.04  12 ============ VDD rail ============
 4.56     +------+  +------+  P fingers: top at the row limit (pActTopMax)
          | P    |  | P    |  VDD columns run up to the rail
 3.44     +--||--+  +--||--+  the tallest P finger's bottom (T.pActBot)
                ||       ||    P straps run down to a band track of their choice
 2.94   7 - - - - - - - - - - -  band track 3  \
 2.52   6 - - - - - - - - - - -  band track 2   |  one bar a net a track (bars
 2.10   5 - - - - - - - - - - -  band track 1   |  0.21 um high: a Via1 fits),
 1.68   4 - - - - - - - - - - -  band track 0  /   gate contacts, links
                ||       ||    N straps run up to a band track of their choice
 1.22     +--||--+  +--||--+  the tallest N finger's top (T.nActTop)
          | N    |  | N    |  VSS columns run down to the rail
 0.48     +------+  +------+  N fingers: bottom at the row limit (nActBotMin)
 0.00   0 ============ VSS rail ============
```

A band track is a Metal1 track whose 0.21 um bar keeps the Metal1 space to
every row strap's end over its contacts and whose gate pad keeps Gat.d and
Cnt.e from the diffusion (`T.bandY`, bottom up; two at least, or the cell is
refused). Adjacent band tracks hold bars 0.21 um apart (> M1.b). The NWell
edge stays at mid-height. The stages (after folding, columns and poly, which
are shared with the gap model):

- **Row placement** (`band.cpp`). Decides the finger heights (`fingerY`:
  against the rail), the band tracks and the pads' y-range (`padLo..padHi`,
  the whole band: the poly stage keeps other gates clear of a pad on any
  band track). Pure, no SMT.
- **Band elements** (`bandtracks.cpp`, `declareBandElements`). Decides which
  band track each non-rail strap ends on (`bt{s}_{half}_{j}`: an N strap
  crosses the tracks below its end, a P strap those above) and each gate
  contact's track and x (`gt{s}`, `cx{s}`: anywhere from a site left of its
  gates to a site right of them; the pad poly runs from the gate lines to it).
- **Band bars and links** (`declareBandBars`). One bar a net a band track
  (`blo`, `bhi`, `bp{n}_{t}`) spans what ends on it; a link (`lk{n}_{t}` at
  `lx{n}_{t}`, 0.29 um wide: a Via1 with its endcaps) joins a net's bars on
  tracks t and t+1; a bar that no strap ends on and no link touches keeps the
  Metal1 minimum area alone.
- **Band space** (`bandSpacing`). On every band track: bars of different nets
  keep M1.b; a strap crossing a track lies inside its net's bar there or keeps
  M1.b from it, and keeps M1.b from every other net's bar.
- **Band pin access** (`bandPinAccess`). Every signal pin offers two Via1
  landings on Metal2 tracks: a bar over two Metal2 tracks, a *pin stub* (a
  link on a Metal2 track: landings on both its tracks, the kit's way of a
  gate contact with Metal1 over two tracks), or a strap on a Metal2 track
  whose extent holds two landings.
- **Band ties** (`bandties.cpp`, `bandTieSpace`). A gate tied to a rail (a
  decap's) has its contact on a band track and a tie strap, as wide as the
  contact, from it straight to that rail: a VDD tie up across the band and
  the P row, a VSS tie down across the N row (the kit's decaps run theirs
  over a rail column of the far row). The rails have no bars in the band, so
  a tie strap only keeps the Metal1 space: from every bar it comes near, from
  every non-rail strap, from a rail column or tie strap of the other rail; a
  rail column or tie strap of its own net it overlaps or keeps the space from.
- **Band connectivity** (`bandconnect.cpp`). A net's lowest bar is its root;
  every other bar joins one of lower rank (`rb{n}_{t}`) through a strap that
  reaches both tracks (ending on one, inside the bar on the other) or a link.
  Every gate has its contact or a bridge from a stack of lower rank.
- **Drawing** (`draw.cpp`, `T.hug`). Straps end on their band track's bar
  edge, the gate pad spans its lines and contact, lines of one-row stacks run
  on to their pad and bridges, a bridge stretches over the pads of its two
  stacks (a pad one track from a bridge of its gate would leave a poly notch
  narrower than Gat.b), and a pad replaces the join of a multi-finger gate.

A device marked `alone=yes` in the cell file is never paired with one of the
other row (folding). The band model lets an N-only and a P-only stack of two
gates stand one above the other (a *split gate*, as the kit draws a
transmission gate) when both have their contact, the P pad at least two band
tracks above the N pad (two pad halves and Gat.b) and neither is bridged
(`splitGate` in `poly.cpp`): their lines end at their pads. Metal1 routing in
the band is planar, so a latch whose transmission gate is paired with its
keeper by gate needs a crossing it cannot have (`tool/tests/data/dlhq_x1.cell`
with the pairing: unsatisfiable); split, it routes (24 sites, see OPEN.md).

The band model uses Metal1 only and no bias lines (SI slices and the tie
cells stay on the gap model; their layouts are unchanged). Measured
(`make`, `reports/cells.md`): the 14 row cells on it (inv_x1/x2/x4/x8,
buf_x1/x2/x4/x8, nand2/nor2/nand3/nor3/aoi21/oai21_x1) are as wide in sites
as their kit cells, each kit DRC clean alone and in its array, LVS match, two
or more access points a pin. decap_8 (tied gates) is 5 sites on it (8 on the
gap model, the kit's 7); tbuf_c50f 12 (13 on the gap model; the kit's buf_4 8,
which its devices cannot fit: see its .cell and OPEN.md). decap_4 stays on the
gap model (4 sites, the kit's).
