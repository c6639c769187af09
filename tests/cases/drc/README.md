# DRC gate fixtures (tests/test_drc.py)

Real runs of the kit's `run_drc.py --no_density` (through `python -m lodeslice.gates.drc`, KLayout
0.30.8, ihp-sg13g2 as installed under /opt/pdk) on a probe cell `m1pair`: two 1 x 1 um Metal1
squares side by side, drawn by the `PROBE` script in tests/test_drc.py.

| folder          | gap      | what                                                            |
|-----------------|----------|-----------------------------------------------------------------|
| `clean/`        | 0.180 um | M1.b's limit: no error; the runner log says passed              |
| `one_violation/`| 0.175 um | one M1.b item: the case just past `signoff.drc.errors_max` = 0  |
| `truncated/`    | -        | `clean/report.lyrdb.xml` cut inside a line (its first 66700 bytes) |

Each run folder holds the merged report (`report.lyrdb.xml`, the kit's `<layout>_<top>_full.lyrdb`),
the runner's log (`run_drc.log.txt`, the kit's `drc_run_<time>.log`) and the two table logs
(`main.log.txt`, `sg13g2_maximal.log.txt`), unchanged. They are stored under these names because
the project's .gitignore drops `*.lyrdb` and `*.log`. Parse one by hand:

    python -m lodeslice.gates.drc --top m1pair --report tests/cases/drc/clean/report.lyrdb.xml \
      --log tests/cases/drc/clean/run_drc.log.txt \
      --table-log main=tests/cases/drc/clean/main.log.txt \
      --table-log sg13g2_maximal=tests/cases/drc/clean/sg13g2_maximal.log.txt
