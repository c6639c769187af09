"""Regenerate the stored runs of switches/ (README.md says what each one is).

    .venv/bin/python tests/cases/drc/make_switch_fixtures.py [WORK]

WORK (default /tmp/lode-drc-switches, the paths the stored logs show) is emptied and filled with
the probe at M1.b's limit (probe_gds.py 180 -> WORK/m1pair.gds) and one run of the kit's
run_drc.py per entry of RUNS: the DRC gate's own command line for the specification's run
(lodeslice.gates.drc.kit_command, two threads) with the entry's switches added at its end
("specified": none added). The gate is not run (it would refuse these command lines); nothing is
recorded. The runner's log and each deck's log of every run are copied here unchanged, under
switches/<entry>/ (run_drc.log.txt, <table>.log.txt); each run must have finished (its runner log
ends with "Total DRC Run time"), or nothing is copied.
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

from lodeslice.gates import drc  # noqa: E402

# entry -> switches added to the specification's command line
RUNS = {
    "specified": [],
    "no_offgrid": ["--no_offgrid"],
    "no_feol": ["--no_feol"],
    "no_beol": ["--no_beol"],
    "no_angle": ["--no_angle"],
    "no_recommended": ["--no_recommended"],
    "precheck_drc": ["--precheck_drc"],
    "disable_extra_rules": ["--disable_extra_rules"],
    "antenna": ["--antenna"],
    "run_mode_flat": ["--run_mode=flat"],
    "drc_json": ["--drc_json=DEFAULT_JSON"],     # the kit's rule_decks/sg13g2_tech_default.json
}
TOP = "m1pair"


def main() -> int:
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp/lode-drc-switches").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    gds = work / f"{TOP}.gds"
    subprocess.run([sys.executable, str(HERE / "probe_gds.py"), "180", str(gds)], check=True)
    tool = drc.kit_tool("drc")
    default_json = tool.resolve().parent / "rule_decks" / "sg13g2_tech_default.json"
    options = drc.drc_settings()["options"]
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(drc.config.pdk_root()))

    def one(name: str) -> tuple[str, Path]:
        kit = work / name
        kit.mkdir()
        extra = [a.replace("DEFAULT_JSON", str(default_json)) for a in RUNS[name]]
        cmd = drc.kit_command(tool, gds, TOP, kit, 2, options) + extra
        with open(work / f"{name}.out", "w") as f:
            subprocess.run(cmd, cwd=kit, stdout=f, stderr=subprocess.STDOUT, env=env)
        return name, kit

    with cf.ThreadPoolExecutor(3) as ex:
        runs = dict(ex.map(one, RUNS))
    stored: dict[str, list[tuple[Path, str]]] = {}
    for name, kit in runs.items():
        (log,) = kit.glob("drc_run_*.log")
        assert "Total DRC Run time" in log.read_text(), f"{name}: the run did not finish"
        files = [(log, "run_drc.log.txt")]
        for t in sorted(kit.glob(f"{gds.stem}_{TOP}_*.log")):
            files.append((t, t.name[len(f"{gds.stem}_{TOP}_"):-len(".log")] + ".log.txt"))
        stored[name] = files
    out = HERE / "switches"
    if out.exists():
        shutil.rmtree(out)
    for name, files in stored.items():
        (out / name).mkdir(parents=True)
        for src, dst in files:
            shutil.copy(src, out / name / dst)
    print(f"stored the runs of {work} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
