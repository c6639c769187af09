"""Regenerate the stored LVS runs of this folder (README.md says what each one is).

    .venv/bin/python tests/cases/lvs/make_fixtures.py [WORK]

WORK (default /tmp/lode-lvs-fixtures, the paths the stored logs show) is emptied and filled with
the probe (probe_gds.py -> WORK/probe/npnt.gds, and the files of probe/) and one full run of the
LVS gate per schematic (python -m lodeslice.gates.lvs, its verdicts recorded under WORK, never
over the build's). The deck's .lvsdb and log of each run are copied here unchanged, under the
names of README.md; the runs' verdicts must be the ones README.md states, or nothing is copied.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]

# folder here -> (schematic of probe/, the kit run whose files are stored, stored stem)
RUNS = {
    "match": ("npnt.cdl", "kit", "npnt"),
    "mismatch": ("npnt_le905.cdl", "kit", "npnt"),
    "port_order_swapped": ("npnt_ports_swapped.cdl", "porder/kit", "porder_npnt"),
}


def main() -> int:
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp/lode-lvs-fixtures").resolve()
    if work.exists():
        shutil.rmtree(work)
    probe = work / "probe"
    probe.mkdir(parents=True)
    subprocess.run([sys.executable, str(HERE / "probe_gds.py"), str(probe / "npnt.gds")], check=True)
    for f in (HERE / "probe").iterdir():
        shutil.copy(f, probe / f.name)
    env = dict(os.environ, PYTHONPATH=str(REPO), LODE_BUILD=str(work / "build"),
               LODE_VERDICTS=str(work / "verdicts"))
    verdicts = {}
    for folder, (cdl, _, _) in RUNS.items():
        subprocess.run([sys.executable, "-m", "lodeslice.gates.lvs", "--gds", str(probe / "npnt.gds"),
                        "--cdl", str(probe / cdl), "--top", "npnt", "--out", str(work / folder)],
                       cwd=REPO, env=env)
        verdicts[folder] = json.loads((work / folder / "verdict.json").read_text())
    v = verdicts
    assert v["match"]["pass"] and v["match"]["log_says"] == "match", v["match"]
    assert not v["mismatch"]["pass"] and v["mismatch"]["log_says"] == "mismatch", v["mismatch"]
    po = v["port_order_swapped"]["port_order"]
    assert not v["port_order_swapped"]["pass"] and v["port_order_swapped"]["log_says"] == "match" \
        and po["wrapper"] == "no match" and po["wrapper_result"]["log_says"] == "mismatch", po
    for folder, (_, run, stem) in RUNS.items():
        dst = HERE / folder
        dst.mkdir(exist_ok=True)
        shutil.copy(work / folder / run / f"{stem}.lvsdb", dst / f"{stem}.lvsdb.txt")
        shutil.copy(work / folder / run / f"{stem}.log", dst / f"{stem}.log.txt")
    # the wrapper schematic the gate wrote (the log names it; it is not in probe/)
    shutil.copy(work / "port_order_swapped" / "porder" / "porder_npnt.cdl",
                HERE / "port_order_swapped" / "porder_npnt.cdl.txt")
    print(f"stored the runs of {work} in {HERE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
