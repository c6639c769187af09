# CI time

Each figure is the time `.ci/run` printed of its own run (`ci: finished in N s`), in a fresh
`git clone` beside a copy of shared/, with `HOME=$(mktemp -d) CI=true bash .ci/run`, on this
8-core kind of machine (the Python 3.12 environment installed from PyPI inside the run). The
specification's bound is 60 minutes (section 1, `tools.ci_minutes_max`).

| cores | time | run |
|---|---|---|
| 8 | 365 s (`make test` 360 s: the environment, the sign-off, and 780 tests in 280 s) | `HOME=$(mktemp -d) CI=true bash .ci/run` at f619cfe, 2026-12-17, status 0 |
| 2 (`taskset -c 0,1`, so `nproc` and the jobs are 2) | 700 s (`make test` 695 s: the environment, the sign-off, and 780 tests in 507 s) | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` at cf6ca73, 2026-12-17, status 0 |

Both stay well inside the 60 minutes; the 2-core time is one measurement, taken once, with other
work of the session on the machine's other cores.
