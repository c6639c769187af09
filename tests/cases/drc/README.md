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
the project's .gitignore drops `*.lyrdb` and `*.log`.

The gate has no mode that judges stored reports from the command line (a verdict is recorded only
by a full run). The tests read these files through the gate's judging function, which records
nothing:

    .venv/bin/python -c "from pathlib import Path; from lodeslice.gates import drc; d = Path('tests/cases/drc/clean'); \
      print(drc.judge('m1pair', d / 'report.lyrdb.xml', d / 'run_drc.log.txt', \
            {t: d / f'{t}.log.txt' for t in ('main', 'sg13g2_maximal')}, None, 0))"
