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
                      Path('tests/cases/lvs/match/npnt.log.txt'), None))"
