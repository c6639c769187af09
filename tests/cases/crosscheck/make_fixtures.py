"""Write the cross-check fixtures of this folder (run by hand after the CDL or the bench changes;
the fixtures are committed):

    .venv/bin/python tests/cases/crosscheck/make_fixtures.py

1. Runs the characterization (python -m lodeslice.sim.runs tran/op, then
   python -m lodeslice.gates.measure) on the pre-layout view into a temporary build folder: the
   fixture's "reported" side is the characterization's own output, never the bench's.
2. good/: measure/cml_latch.json, measure/bias_ref.json as written, and sim/pre/tran.json cut
   down to what the gate reads (view; per corner the D->Q and CK->Q events' delay_s and sense).
3. Faulty copies of good/ (each must fail the gate):
   delay_halved/      typ delay_ps halved;
   polarity_swapped/  slow swing_diff_mv with its sign exchanged (Q-QB read as QB-Q);
   min_for_max/       typ delay_ps = the least D->Q transition instead of the largest;
   power_doubled/     bias_ref slow power_mw doubled;
   tail_halved/       cml_latch typ tail_current_ua halved.
"""
from __future__ import annotations

import copy
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]


def dump(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def write(name: str, latch: dict, bias: dict, tran: dict) -> None:
    d = HERE / name
    dump(d / "measure" / "cml_latch.json", latch)
    dump(d / "measure" / "bias_ref.json", bias)
    dump(d / "sim" / "pre" / "tran.json", tran)


def row(table: dict, corner: str) -> dict:
    return next(r for r in table["rows"] if r["corner"] == corner)


def main() -> int:
    with tempfile.TemporaryDirectory(prefix="lode_xc_") as b:
        env = dict(os.environ, LODE_BUILD=b, OMP_NUM_THREADS="1")
        for args in (["-m", "lodeslice.sim.runs", "tran", "--view", "pre"],
                     ["-m", "lodeslice.sim.runs", "op", "--view", "pre"],
                     ["-m", "lodeslice.gates.measure", "--view", "pre"]):
            subprocess.run([sys.executable, *args], cwd=REPO, env=env, check=True,
                           stdout=subprocess.DEVNULL)
        latch = json.loads((Path(b) / "measure" / "cml_latch.json").read_text())
        bias = json.loads((Path(b) / "measure" / "bias_ref.json").read_text())
        full = json.loads((Path(b) / "sim" / "pre" / "tran.json").read_text())
    tran = {"kind": "tran", "view": full["view"], "note": "cut down by make_fixtures.py", "corners": {
        c: {k: [{"delay_s": e["delay_s"], "sense": e["sense"]} for e in v[k]] for k in ("d_to_q", "ck_to_q")}
        for c, v in full["corners"].items()}}
    write("good", latch, bias, tran)

    bad = copy.deepcopy(latch)
    row(bad, "typ")["delay_ps"] = round(row(bad, "typ")["delay_ps"] / 2, 2)
    write("delay_halved", bad, bias, tran)

    bad = copy.deepcopy(latch)
    row(bad, "slow")["swing_diff_mv"] = -row(bad, "slow")["swing_diff_mv"]
    write("polarity_swapped", bad, bias, tran)

    bad = copy.deepcopy(latch)
    least = min(e["delay_s"] for e in tran["corners"]["typ"]["d_to_q"])
    row(bad, "typ")["delay_ps"] = round(least * 1e12, 2)
    write("min_for_max", bad, bias, tran)

    badb = copy.deepcopy(bias)
    row(badb, "slow")["power_mw"] = round(row(badb, "slow")["power_mw"] * 2, 4)
    write("power_doubled", latch, badb, tran)

    bad = copy.deepcopy(latch)
    row(bad, "typ")["tail_current_ua"] = round(row(bad, "typ")["tail_current_ua"] / 2, 2)
    write("tail_halved", bad, bias, tran)
    print(f"wrote fixtures under {HERE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
