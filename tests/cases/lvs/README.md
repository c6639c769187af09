# LVS gate fixtures (tests/test_lvs.py)

Real runs of the kit's `run_lvs.py --run_mode=deep` (through `python -m lodeslice.gates.lvs`,
KLayout 0.30.8, ihp-sg13g2 as installed under /opt/pdk) on a probe cell `npnt`: the kit's own
npn13G2 PCell (SG13_dev, defaults we=0.07u le=0.9u Nx=1), flattened, with labels C and B on
Metal1 text (8/25) and E on Metal2 text (10/25); the `PROBE` script in tests/test_lvs.py draws it.

| folder                | schematic                         | what                                     |
|-----------------------|-----------------------------------|------------------------------------------|
| `match/`              | `probe/npnt.cdl`                  | "Congratulations! Netlists match."       |
| `mismatch/`           | `probe/npnt_le905.cdl` (le=905n)  | emitter 5 nm past the drawn one: mismatch |
| `port_order_swapped/` | wrapper of `probe/npnt_ports_swapped.cdl` | the gate's port-order wrapper run (`porder_npnt`) with the .SUBCKT ports B C E against the model's C B E: the deck pairs P1 with P2 by topology, its log says mismatch, and the lvsdb's pairs carry different names |

`probe/npnt.v` is the probe's Verilog model (the port-order reference). Each run folder holds the
deck's `.lvsdb` and its log (`<name>.lvsdb.txt`, `<name>.log.txt`), unchanged; they are stored
under these names because the project's .gitignore drops `*.lvsdb` and `*.log`. Parse one by hand:

    python -m lodeslice.gates.lvs --top npnt --lvsdb tests/cases/lvs/match/npnt.lvsdb.txt \
      --log tests/cases/lvs/match/npnt.log.txt
