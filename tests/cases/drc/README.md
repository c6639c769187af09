# DRC gate fixtures (tests/test_drc.py)

Real runs of the kit's `run_drc.py --no_density` (through `python -m lodeslice.gates.drc`, KLayout
0.30.8, ihp-sg13g2 as installed under /opt/pdk) on a probe cell `m1pair`: two 1 x 1 um Metal1
squares side by side, drawn by `probe_gds.py` (tests/test_drc.py draws its probes with it too).
The layout column is the path the runs' logs name (the tests give it to the judging function).

| folder          | gap      | layout (log)                 | what                                                            |
|-----------------|----------|------------------------------|-----------------------------------------------------------------|
| `clean/`        | 0.180 um | /tmp/h2/probe/m1_180.gds     | M1.b's limit: no error; the runner log says passed              |
| `one_violation/`| 0.175 um | /tmp/h2/probe/m1_175.gds     | one M1.b item: the case just past `signoff.drc.errors_max` = 0  |
| `truncated/`    | -        | -                            | `clean/report.lyrdb.xml` cut inside a line (its first 66700 bytes) |

Each run folder holds the merged report (`report.lyrdb.xml`, the kit's `<layout>_<top>_full.lyrdb`),
the runner's log (`run_drc.log.txt`, the kit's `drc_run_<time>.log`) and the two table logs
(`main.log.txt`, `sg13g2_maximal.log.txt`), unchanged. They are stored under these names because
the project's .gitignore drops `*.lyrdb` and `*.log`.

The gate has no mode that judges stored reports from the command line (a verdict is recorded only
by a full run). The tests read these files through the gate's judging function, which records
nothing:

    .venv/bin/python -c "from pathlib import Path; from lodeslice.gates import drc; d = Path('tests/cases/drc/clean'); \
      print(drc.judge('m1pair', d / 'report.lyrdb.xml', d / 'run_drc.log.txt', \
            {t: d / f'{t}.log.txt' for t in ('main', 'sg13g2_maximal')}, None, 0, \
            '/tmp/h2/probe/m1_180.gds'))"

## switches/: the specification's command line with one switch added

Real runs of the kit's `run_drc.py` (KLayout 0.30.8, ihp-sg13g2 as installed under /opt/pdk) on the
probe at M1.b's limit (gap 0.180 um, `/tmp/lode-drc-switches/m1pair.gds`), made by
`make_switch_fixtures.py`, which regenerates every file there:

    .venv/bin/python tests/cases/drc/make_switch_fixtures.py     # work folder /tmp/lode-drc-switches

Each run's command line is the DRC gate's own for the specification's run
(`lodeslice.gates.drc.kit_command`: the runner, `--path`, `--topcell`, `--no_density`, `--run_dir`,
`--density_thr=2`) with the switches below added at its end; the gate itself is not run. Each
folder holds the runner's log (`run_drc.log.txt`) and each deck's log (`main.log.txt`,
`sg13g2_maximal.log.txt`, `antenna.log.txt`, as the run wrote them), unchanged. The reports are not
stored: every run finds the probe clean, and the tests judge the logs with `clean/`'s report.

| entry                 | switches added                                            |
|-----------------------|-----------------------------------------------------------|
| `specified`           | none: the specification's run, the control that must pass |
| `no_offgrid`          | `--no_offgrid`                                            |
| `no_feol`             | `--no_feol`                                               |
| `no_beol`             | `--no_beol`                                               |
| `no_angle`            | `--no_angle`                                              |
| `no_recommended`      | `--no_recommended`                                        |
| `precheck_drc`        | `--precheck_drc`                                          |
| `disable_extra_rules` | `--disable_extra_rules` (no sg13g2_maximal table)         |
| `antenna`             | `--antenna` (an antenna table besides)                    |
| `run_mode_flat`       | `--run_mode=flat`                                         |
| `drc_json`            | `--drc_json=` the kit's `rule_decks/sg13g2_tech_default.json` |

## gate_bugs/: deliberate test bugs

Patches that tests/test_drc.py applies to a copy of the project, never to the project: each makes
the gate's command builder (`kit_command` in lodeslice/gates/drc.py) append one switch of
run_drc.py (`--no_offgrid`, `--no_feol`, `--no_beol`, `--no_angle`, `--no_recommended`); the first
lines of each say so.
