# Use case 2: TDC delay line — work in progress (not in `make`, no test yet)

Status (issue 7 stays open):
- `assemble.py` builds a 16-slice line as one layout (`build/tdc/layout/si_tdc_line.gds/.cdl`):
  each slice abuts si_inv_f3 (delay stage; OUT1 to the next slice, OUT2/OUT3 to the sampler),
  two si_nor2_f1 and one si_inv_f1 (the RS latch gated into a D latch: S = N·!STOP,
  R = !N·!STOP) and si_iv (CMOS bit D<k>). Pins are reached on their on-grid access points
  (found with verify/pin_access.py), Metal2 risers, Metal3 runs. Slice 79.68 um, line
  1274.88 x 5.04 um. Kit DRC (main + extra) clean, LVS match (688 devices), Magic extraction
  1920 devices — measured once by hand, not yet repeated by `make`.
- `run.py` has the edge run, the ramp (`tests/cases/tdc_ramp.txt`, 0..16 ns in 200 ps), the
  bisection of code transitions and the DNL/INL maths. Single extracted runs at tt gave codes
  0,0,1,3,4,7,11 at offsets 0,3,4,5,6,8,11 ns; mean slice delay ~700 ps; ~3.5 ns sampling delay.
- Open: the STOP distribution is 32 ideal current steps (no stop tree in the layout); a full
  ramp is ~160 transients of ~25 s (too slow for CI: needs a faster bench); no DNL/INL measured,
  no `tdc.mk`, no `tests/test_tdc.py`, no negative test, no report. Even/odd code widths looked
  unequal (1 -> 3 -> 4) — DNL may exceed 0.5 LSB with this slice.
