"""Regenerate the stored runs of switches/ (README.md says what each one is).

    .venv/bin/python tests/cases/lvs/make_switch_fixtures.py [WORK]

WORK (default /tmp/lode-lvs-switches, the paths the stored logs show) is emptied and filled with
the probe (probe_gds.py -> WORK/probe/npnt.gds, and the files of probe/) and one run of the kit's
run_lvs.py per entry of RUNS: the LVS gate's own command line for the specification's run
(lodeslice.gates.lvs.kit_command, schematic probe/npnt.cdl) with the entry's switches added at its
end ("specified": none added). "layout_netlist" hands the deck the extracted netlist of the
"specified" run as its layout side, so it runs after that one. The gate is not run (it would
refuse these command lines); nothing is recorded. The deck's log and .lvsdb of every run are
copied here unchanged, under switches/<entry>/ (npnt.log.txt, npnt.lvsdb.txt; a run that writes
no .lvsdb has none); each run must have finished (its log ends with "LVS Total Run time"), or
nothing is copied.
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(REPO))

from lodeslice.gates import lvs  # noqa: E402

# entry -> switches added to the specification's command line
RUNS = {
    "specified": [],
    "no_net_names": ["--no_net_names"],
    "spice_comments": ["--spice_comments"],
    "net_only": ["--net_only"],
    "no_simplify": ["--no_simplify"],
    "no_series_res": ["--no_series_res"],
    "no_parallel_res": ["--no_parallel_res"],
    "combine_devices": ["--combine_devices"],
    "top_lvl_pins": ["--top_lvl_pins"],
    "purge": ["--purge"],
    "purge_nets": ["--purge_nets"],
    "ignore_top_ports_mismatch": ["--ignore_top_ports_mismatch"],
    "implicit_nets": ["--implicit_nets=*"],
    "run_mode_flat": ["--run_mode=flat"],
    "layout_netlist": ["--layout_netlist=EXTRACTED"],   # the "specified" run's npnt_extracted.cir
}
TOP = "npnt"


def main() -> int:
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp/lode-lvs-switches").resolve()
    if work.exists():
        shutil.rmtree(work)
    probe = work / "probe"
    probe.mkdir(parents=True)
    subprocess.run([sys.executable, str(HERE / "probe_gds.py"), str(probe / "npnt.gds")], check=True)
    for f in (HERE / "probe").iterdir():
        shutil.copy(f, probe / f.name)
    tool = lvs.kit_tool("lvs")
    mode = lvs.lvs_settings()["run_mode"]
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(lvs.config.pdk_root()))
    extracted = work / "specified" / f"{TOP}_extracted.cir"

    def one(name: str) -> tuple[str, Path]:
        kit = work / name
        kit.mkdir()
        extra = [a.replace("EXTRACTED", str(extracted)) for a in RUNS[name]]
        cmd = lvs.kit_command(tool, probe / "npnt.gds", probe / "npnt.cdl", TOP, mode, kit) + extra
        with open(work / f"{name}.out", "w") as f:
            subprocess.run(cmd, cwd=kit, stdout=f, stderr=subprocess.STDOUT, env=env)
        return name, kit

    runs = dict([one("specified")])
    with cf.ThreadPoolExecutor(3) as ex:
        runs.update(ex.map(one, [n for n in RUNS if n != "specified"]))
    for name, kit in runs.items():
        log = kit / f"{TOP}.log"
        assert log.is_file() and "LVS Total Run time" in log.read_text(), f"{name}: the run did not finish"
    out = HERE / "switches"
    if out.exists():
        shutil.rmtree(out)
    for name, kit in runs.items():
        (out / name).mkdir(parents=True)
        shutil.copy(kit / f"{TOP}.log", out / name / f"{TOP}.log.txt")
        if (kit / f"{TOP}.lvsdb").is_file():
            shutil.copy(kit / f"{TOP}.lvsdb", out / name / f"{TOP}.lvsdb.txt")
    print(f"stored the runs of {work} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
