# LVS gate fixtures (tests/test_lvs.py)

Real runs of the kit's `run_lvs.py --run_mode=deep` (KLayout 0.30.8, ihp-sg13g2 as installed under
/opt/pdk), each made by one full run of the LVS gate (`python -m lodeslice.gates.lvs`) in
`make_fixtures.py`, which regenerates every file here:

    .venv/bin/python tests/cases/lvs/make_fixtures.py      # work folder /tmp/lode-lvs-fixtures

The layout is the probe cell `npnt` drawn by `probe_gds.py`: the kit's own npn13G2 PCell (SG13_dev,
defaults we=0.07u le=0.9u Nx=1), flattened, with labels C and B on Metal1 text (8/25) and E on
Metal2 text (10/25). `make_fixtures.py` writes it to `/tmp/lode-lvs-fixtures/probe/npnt.gds` and
copies the files of `probe/` beside it; `tests/test_lvs.py` draws the same probe with the same script.

The layout and schematic columns are the files each log names, in its lines "Starting running
SG13G2 Klayout LVS runset on ..." and "Netlist file: ..." (`tests/test_lvs.py` checks that they
still do):

| folder                | layout (log)                                                        | schematic (log)                                                     | what |
|-----------------------|---------------------------------------------------------------------|---------------------------------------------------------------------|------|
| `match/`              | `/tmp/lode-lvs-fixtures/probe/npnt.gds`                             | `/tmp/lode-lvs-fixtures/probe/npnt.cdl`                             | a copy of `probe/npnt.cdl`: "Congratulations! Netlists match." |
| `mismatch/`           | `/tmp/lode-lvs-fixtures/probe/npnt.gds`                             | `/tmp/lode-lvs-fixtures/probe/npnt_le905.cdl`                       | a copy of `probe/npnt_le905.cdl` (le=905n): the emitter 5 nm past the drawn one, "Netlists don't match" |
| `port_order_swapped/` | `/tmp/lode-lvs-fixtures/port_order_swapped/porder/porder_npnt.gds`  | `/tmp/lode-lvs-fixtures/port_order_swapped/porder/porder_npnt.cdl`  | the port-order wrapper run of the gate's run on `probe/npnt_ports_swapped.cdl` (.SUBCKT ports B C E against the model's C B E): the wrapper layout places P1..P3 on the labels C B E, the wrapper schematic (stored as `porder_npnt.cdl.txt`, written by the gate) calls `npnt` by position with the CDL's order B C E; the deck pairs P1 with P2 by topology, its log says mismatch, and the lvsdb's pin pairs carry different names |

`probe/npnt.v` is the probe's Verilog model, the port-order reference of every run (the gate reads
`<top>.v` beside the CDL: `npnt.v`). Each run folder holds the
deck's `.lvsdb` and its log (`<name>.lvsdb.txt`, `<name>.log.txt`), unchanged; they are stored
under these names because the project's .gitignore drops `*.lvsdb` and `*.log`.

The gate has no mode that judges a stored run from the command line (a verdict is recorded only by
a full run). The tests read these files through the gate's judging function, which records nothing:

    .venv/bin/python -c "from pathlib import Path; from lodeslice.gates import lvs; \
      print(lvs.judge('npnt', Path('tests/cases/lvs/match/npnt.lvsdb.txt'), \
                      Path('tests/cases/lvs/match/npnt.log.txt'), None, \
                      layout='/tmp/lode-lvs-fixtures/probe/npnt.gds', \
                      schematic='/tmp/lode-lvs-fixtures/probe/npnt.cdl'))"

(`layout` and `schematic` are the files the run was given, as its log names them: the gate fails
a log that names others.)

## switches/: the specification's command line with one switch added

Real runs of the kit's `run_lvs.py` (KLayout 0.30.8, ihp-sg13g2 as installed under /opt/pdk) on the
probe (`/tmp/lode-lvs-switches/probe/npnt.gds`) against `probe/npnt.cdl`
(`/tmp/lode-lvs-switches/probe/npnt.cdl`), made by `make_switch_fixtures.py`, which regenerates
every file there:

    .venv/bin/python tests/cases/lvs/make_switch_fixtures.py     # work folder /tmp/lode-lvs-switches

Each run's command line is the LVS gate's own for the specification's run
(`lodeslice.gates.lvs.kit_command`: the runner, `--layout`, `--netlist`, `--topcell`,
`--run_mode=deep`, `--run_dir`) with the switches below added at its end; the gate itself is not
run. Each folder holds the deck's log and .lvsdb (`npnt.log.txt`, `npnt.lvsdb.txt`; the `net_only`
run writes no .lvsdb), unchanged.

| entry                       | switches added                                            |
|-----------------------------|-----------------------------------------------------------|
| `specified`                 | none: the specification's run, the control that must pass |
| `no_net_names`              | `--no_net_names`                                          |
| `spice_comments`            | `--spice_comments`                                        |
| `net_only`                  | `--net_only`                                              |
| `no_simplify`               | `--no_simplify`                                           |
| `no_series_res`             | `--no_series_res`                                         |
| `no_parallel_res`           | `--no_parallel_res`                                       |
| `combine_devices`           | `--combine_devices`                                       |
| `top_lvl_pins`              | `--top_lvl_pins`                                          |
| `purge`                     | `--purge`                                                 |
| `purge_nets`                | `--purge_nets`                                            |
| `ignore_top_ports_mismatch` | `--ignore_top_ports_mismatch`                             |
| `implicit_nets`             | `--implicit_nets=*`                                       |
| `run_mode_flat`             | `--run_mode=flat`                                         |
| `layout_netlist`            | `--layout_netlist=` the `specified` run's extracted netlist |

## gate_bugs/: a deliberate test bug

`ignore_top_ports_mismatch.patch`, which tests/test_lvs.py applies to a copy of the project, never
to the project: it makes the gate's command builder (`kit_command` in lodeslice/gates/lvs.py)
append `--ignore_top_ports_mismatch`; its first lines say so.
