# CI time: fresh clone, 2 cores

How it is measured: a fresh clone, `taskset -c 0,1 bash .ci/run` with an empty HOME and
CI=true (`env -i` with PATH, PDK_ROOT, PYTHON_EXE and FLOW_HOME only), on the 8-core `chip` machine. Each table is that run's `build/ci/times.md`
(`.ci/stage_times.py` on the recipe times `.ci/timed-shell` records). Stages overlap (make
runs two jobs at a time); CPU-min is what the two cores spent. The limit is 60 minutes (the
specification (Budrift — what the library is and what it must prove), section "The CI contract");
the goal is under 50.

## 8d43b46 beside 7b78aff, the same machine at the same time

Both fresh clones ran at once on 2026-12-17, 7b78aff on cores 0-1 and 8d43b46 on cores
2-3, while a `make` ran on cores 4-7 (the same load for both). `BUDRIFT_CI_LIMIT_S=7200`
let either finish past 60 minutes (neither needed it).

| commit | wall (min) | CPU-min in make's recipes | verdict |
|---|---|---|---|
| 7b78aff (before the planted bugs moved into the tests) | 47.5 | 93.1 | green, 858 passed |
| 8d43b46 (planted bugs as patches) | 47.7 | 92.7 | green, 881 passed, 18 planted verdicts |

8d43b46 takes 0.4 % longer than 7b78aff on the same machine and day. The TDC and DCO
benches of the planted bugs moved from make into the tests (pytest 5.1 min wall against 3.3).

### 8d43b46

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.2 | 0.2 | 0.2 | 0.2 |
| SI Liberty (ngspice) | 0.0 | 41.8 | 41.8 | 9.9 | 12.7 |
| tool (C++ build) | 0.2 | 0.7 | 0.5 | 0.5 | 0.9 |
| layouts (z3 solves) | 0.7 | 15.7 | 15.0 | 6.2 | 5.5 |
| Magic extraction | 1.5 | 19.0 | 17.5 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 1.7 | 31.9 | 30.2 | 22.6 | 22.4 |
| phase-detector use case | 1.7 | 39.0 | 37.3 | 3.8 | 3.8 |
| other | 1.7 | 39.0 | 37.2 | 0.1 | 0.0 |
| SI analog cells (ngspice) | 1.7 | 1.9 | 0.2 | 0.2 | 0.2 |
| TDC use case | 1.9 | 38.9 | 37.0 | 12.6 | 13.8 |
| DCO use case | 1.9 | 39.0 | 37.0 | 5.9 | 5.2 |
| kit cells on our benches (ngspice) | 3.0 | 7.3 | 4.3 | 4.3 | 5.0 |
| kit DRC/LVS, arrays, pin access | 6.6 | 18.7 | 12.1 | 2.0 | 1.5 |
| SI rings, DC, ripple (ngspice) | 8.9 | 18.9 | 10.0 | 6.8 | 6.8 |
| datasheets | 18.7 | 42.0 | 23.3 | 0.4 | 0.3 |
| synthesized blocks | 19.9 | 38.9 | 19.0 | 1.2 | 0.9 |
| SI truth tables (ngspice) | 30.0 | 33.3 | 3.3 | 3.3 | 3.6 |
| routed block | 41.8 | 42.6 | 0.8 | 0.8 | 0.8 |
| tests (ctest + pytest) | 42.6 | 47.7 | 5.1 | 5.1 | 8.8 |

### 7b78aff

| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |
|---|---|---|---|---|---|
| install (venv, z3-solver) | 0.0 | 0.3 | 0.3 | 0.3 | 0.2 |
| SI Liberty (ngspice) | 0.0 | 37.1 | 37.1 | 13.1 | 13.9 |
| tool (C++ build) | 0.3 | 0.7 | 0.5 | 0.4 | 0.9 |
| layouts (z3 solves) | 0.7 | 15.9 | 15.2 | 6.3 | 5.5 |
| Magic extraction | 1.5 | 16.4 | 15.0 | 0.3 | 0.3 |
| CMOS Liberty (ngspice) | 1.7 | 30.5 | 28.8 | 23.1 | 22.7 |
| phase-detector use case | 1.7 | 44.2 | 42.5 | 2.1 | 3.7 |
| other | 1.7 | 37.0 | 35.3 | 0.1 | 0.0 |
| SI analog cells (ngspice) | 1.7 | 2.0 | 0.2 | 0.2 | 0.2 |
| TDC use case | 2.0 | 42.5 | 40.6 | 10.5 | 14.0 |
| DCO use case | 2.0 | 38.7 | 36.7 | 6.1 | 6.2 |
| kit cells on our benches (ngspice) | 3.0 | 7.1 | 4.1 | 4.1 | 5.0 |
| kit DRC/LVS, arrays, pin access | 6.7 | 16.4 | 9.7 | 2.2 | 1.5 |
| SI rings, DC, ripple (ngspice) | 9.2 | 16.4 | 7.2 | 6.7 | 6.7 |
| datasheets | 19.0 | 38.9 | 19.9 | 0.4 | 0.4 |
| SI truth tables (ngspice) | 19.2 | 23.0 | 3.9 | 3.9 | 4.2 |
| synthesized blocks | 36.0 | 38.7 | 2.7 | 1.0 | 0.8 |
| routed block | 37.1 | 38.9 | 1.8 | 1.6 | 0.9 |
| tests (ctest + pytest) | 44.2 | 47.5 | 3.3 | 3.3 | 6.0 |
