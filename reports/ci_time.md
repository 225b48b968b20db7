# CI time: fresh clone, 2 cores

Each table is `build/ci/times.md`, written by `.ci/run` (`.ci/stage_times.py` from the
recipe times that `.ci/timed-shell` records) on a fresh clone of main run as
`taskset -c 0,1 bash .ci/run` (HOME empty, CI=true) on the 8-core `chip` machine. Stages
overlap (make runs two jobs at a time); CPU-min is what the two cores actually spent. The
specification's limit is 60 minutes; the goal is under 50. Earlier runs' tables are in this
file's git history.

## Reference: 7b78aff

A fresh clone of 7b78aff, `taskset -c 0,1 bash .ci/run` with an empty HOME: 52.6 min,
102.6 CPU-min, green, 858 passed (the figure the planted-bug work is held to: at most 5 %
more, 55.2 min). Where the CPU went (CPU-min): CMOS Liberty with the PFD 22.4, TDC 16.9, SI
Liberty 15.9, tests 7.7, layouts 7.0, DCO 6.0, SI rings/DC/ripple 6.0, PD 5.6, kit cells on
our benches 5.6, SI truth tables 3.1.
