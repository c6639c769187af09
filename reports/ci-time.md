# CI time

Each figure is the time `.ci/run` printed of its own run (`ci: finished in N s`), in a fresh
`git clone` beside a copy of shared/, with `HOME=$(mktemp -d) CI=true bash .ci/run`, on this
8-core kind of machine (the Python 3.12 environment installed from PyPI inside the run). The
specification's bound is 60 minutes (section 1, `tools.ci_minutes_max`).

| cores | time | run |
|---|---|---|
| 6 (`taskset -c 2-7`, so `nproc` and the jobs are 6) | 1007 s (`make test` 972 s: the environment, the sign-off with the current-density gate, and 1487 tests in 585 s; then the issues' three cases in 28 s) | `HOME=$(mktemp -d) CI=true taskset -c 2-7 bash .ci/run` at a5b5658, 2026-12-18, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 2058 s (`make test` 1982 s: the same, 1487 tests in 1171 s; the cases in 70 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at a5b5658, 2026-12-18, status 0 |
| 8 | 1002 s (`make test` 969 s: the environment, the sign-off with the row cells and both flip-flop benches, and 1260 tests in 605 s; then the issues' three cases in 26 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at 67468bf, 2026-12-18, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 1942 s (`make test` 1865 s: the same, 1260 tests in 1012 s; the cases in 72 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at 67468bf, 2026-12-18, status 0 |
| 8 | 481 s (`make test` 477 s: the environment, the sign-off with cml_div2 and its toggle search, and 1021 tests in 299 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at 867d134, 2026-12-17, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 1119 s (`make test` 1114 s: the same, 1021 tests in 751 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at 867d134, 2026-12-17, status 0 |
| 8 | 365 s (`make test` 360 s: the environment, the sign-off, and 780 tests in 280 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at f619cfe, 2026-12-17, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 700 s (`make test` 695 s: the environment, the sign-off, and 780 tests in 507 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at cf6ca73, 2026-12-17, status 0 |

The first two rows are of the commit that mended the current-density, DRC and LVS switch and LEF
coverage issues (two fresh clones, run on separate cores and overlapping for 7 minutes); the next
two of the commit that mended the fresh-machine, gate-exit, tap-contact, flip-flop cross-check,
toggle lower-end and hold-naming issues; the next two of the divider issue's last commit before
that; the last two of the issue before it (before cml_div2). All stay inside the 60 minutes; each
2-core time is one measurement, taken once (at a5b5658 with the 6-core run on the other cores for
its first 7 minutes; at 67468bf and at 867d134 with nothing else of the session running; at
cf6ca73 with other work of the session on the machine's other cores).
