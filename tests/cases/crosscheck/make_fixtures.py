"""Write the cross-check fixtures of this folder and of ../crosscheck_headroom/ (run by hand after the
extracted netlists, the CDL, the bench conditions or the characterization change; the fixtures are
committed):

    .venv/bin/python tests/cases/crosscheck/make_fixtures.py [--pex DIR] [--no-buffer]

1. Copies the extracted netlists of the fixture cells from DIR (default: the project's
   build/pex) into a temporary build folder and runs the characterization there, exactly as the
   sign-off does (LODE_BUILD and LODE_VERDICTS pointing into the temporary folder, nothing written
   into the project's build):
       python -m lodeslice.sim.runs tran --cell cml_latch
       python -m lodeslice.sim.runs op --cell cml_latch
       python -m lodeslice.sim.runs op --cell bias_ref
       python -m lodeslice.gates.measure --cell cml_latch
       python -m lodeslice.gates.measure --cell bias_ref
       python -m lodeslice.gates.dcbias --cell bias_ref
   The fixtures' "reported" side is the characterization's own output, never the bench's.
2. good/ is a build folder as the gate reads it: measure/<cell>.json, sim/pex/<cell>/tran.json
   (cml_latch), sim/pex/<cell>/op.json, verdicts/dcbias/bias_ref.json and the netlists the bench
   runs, pex/<cell>/<cell>.pex.spice. The temporary folder's path is replaced by "$(BUILD)" and
   "$(VERDICTS)" in the copied reports.
3. Each fault is an overlay: a folder holding the one file of good/ that it changes, at the same
   relative path (the tests copy good/ and lay the overlay over it). Table faults here:
     delay_halved/      cml_latch typ delay_ps halved;
     polarity_swapped/  cml_latch slow swing_diff_mv with its sign exchanged (Q-QB read as QB-Q);
     min_for_max/       cml_latch typ delay_ps = the least D->Q transition instead of the largest;
     power_doubled/     bias_ref slow power_mw doubled;
     tail_halved/       cml_latch typ tail_current_ua halved.
   Headroom and DC-test faults in ../crosscheck_headroom/:
     vce_doubled_one/   fast cml_latch QT: Vce doubled (its emitter moved), all else as measured;
     vce_vbc_exchanged/ slow cml_latch QX1: Vce and Vbc exchanged (the closest pair, ~4 mV apart);
     vbc_sign_flipped/  fast cml_latch QC1: Vbc with its sign flipped (the smallest non-zero Vbc);
     devices_swapped/   typ cml_latch QD1 and QD2: their terminal voltages exchanged;
     dc_vce_halved/     slow bias_ref QD: Vce halved (the cell without logic's own device);
     fast_tail_doubled/ the dcbias verdict's fast deviation_pct as if the tail current were doubled;
     dev_sign_flipped/  the dcbias verdict's typ deviation_pct with its sign flipped.
4. The buffer kind in ../crosscheck_buf/ (``buffer_fixtures``; pre-layout, see there; ``--no-buffer``
   leaves that folder as it is, for a run that remakes only the extracted cells' fixtures): good/ and
     delay_halved/, min_for_max/, polarity_swapped/, power_doubled/,
     tail_from_ground_pin/  typ tail_current_ua = the ground pin's current (tail and the followers'
                            pull-downs), not the tail device's emitter current;
     follower_vce_doubled/  fast QF1 (an emitter follower): Vce doubled.
"""
from __future__ import annotations

import argparse
import copy
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
HEADROOM = HERE.parent / "crosscheck_headroom"
LATCH, BIAS = "cml_latch", "bias_ref"
RUNS = [["lodeslice.sim.runs", "tran", "--cell", LATCH],
        ["lodeslice.sim.runs", "op", "--cell", LATCH],
        ["lodeslice.sim.runs", "op", "--cell", BIAS],
        ["lodeslice.gates.measure", "--cell", LATCH],
        ["lodeslice.gates.measure", "--cell", BIAS],
        ["lodeslice.gates.dcbias", "--cell", BIAS]]
FILES = {  # fixture path -> path under the temporary build ("V:" under its verdicts)
    f"measure/{LATCH}.json": f"measure/{LATCH}.json",
    f"measure/{BIAS}.json": f"measure/{BIAS}.json",
    f"sim/pex/{LATCH}/tran.json": f"sim/pex/{LATCH}/tran.json",
    f"sim/pex/{LATCH}/op.json": f"sim/pex/{LATCH}/op.json",
    f"sim/pex/{BIAS}/op.json": f"sim/pex/{BIAS}/op.json",
    f"verdicts/dcbias/{BIAS}.json": f"V:dcbias/{BIAS}.json",
}


def dump(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def overlay(base: Path, name: str, rel: str, data: dict) -> None:
    d = base / name
    if d.exists():
        shutil.rmtree(d)
    dump(d / rel, data)


def row(table: dict, corner: str) -> dict:
    return next(r for r in table["rows"] if r["corner"] == corner)


def volts(op: dict, corner: str, cell: str, dev: str) -> dict:
    return op["corners"][corner]["devices"][cell][dev]["v"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex", type=Path, default=REPO / "build" / "pex")
    ap.add_argument("--no-buffer", action="store_true",
                    help="leave ../crosscheck_buf/ as it is (the buffer kind's pre-layout fixtures)")
    a = ap.parse_args(argv)
    good = HERE / "good"
    with tempfile.TemporaryDirectory(prefix="lode_xc_") as t:
        build, verd = Path(t) / "build", Path(t) / "verdicts"
        for cell in (LATCH, BIAS):
            src = a.pex / cell / f"{cell}.pex.spice"
            if not src.is_file():
                raise SystemExit(f"missing extracted netlist {src} (run `make pex` first)")
            (build / "pex" / cell).mkdir(parents=True)
            shutil.copy2(src, build / "pex" / cell)
        env = dict(os.environ, LODE_BUILD=str(build), LODE_VERDICTS=str(verd), OMP_NUM_THREADS="1")
        for args in RUNS:
            subprocess.run([sys.executable, "-m", *args], cwd=REPO, env=env, check=True, stdout=subprocess.DEVNULL)
        if good.exists():
            shutil.rmtree(good)
        data = {}
        for rel, src in FILES.items():
            p = verd / src[2:] if src.startswith("V:") else build / src
            text = p.read_text().replace(str(verd), "$(VERDICTS)").replace(str(build), "$(BUILD)")
            data[rel] = json.loads(text)
            dump(good / rel, data[rel])
        for cell in (LATCH, BIAS):
            (good / "pex" / cell).mkdir(parents=True)
            shutil.copy2(build / "pex" / cell / f"{cell}.pex.spice", good / "pex" / cell)

    latch, bias = data[f"measure/{LATCH}.json"], data[f"measure/{BIAS}.json"]
    tran = data[f"sim/pex/{LATCH}/tran.json"]
    lop, bop = data[f"sim/pex/{LATCH}/op.json"], data[f"sim/pex/{BIAS}/op.json"]
    dcb = data[f"verdicts/dcbias/{BIAS}.json"]
    lt, bt = f"measure/{LATCH}.json", f"measure/{BIAS}.json"
    lo, bo, dv = f"sim/pex/{LATCH}/op.json", f"sim/pex/{BIAS}/op.json", f"verdicts/dcbias/{BIAS}.json"

    bad = copy.deepcopy(latch)
    row(bad, "typ")["delay_ps"] = round(row(bad, "typ")["delay_ps"] / 2, 2)
    overlay(HERE, "delay_halved", lt, bad)

    bad = copy.deepcopy(latch)
    row(bad, "slow")["swing_diff_mv"] = -row(bad, "slow")["swing_diff_mv"]
    overlay(HERE, "polarity_swapped", lt, bad)

    bad = copy.deepcopy(latch)
    least = min(e["delay_s"] for e in tran["corners"]["typ"]["delays"]["delay_ps"])
    row(bad, "typ")["delay_ps"] = round(least * 1e12, 2)
    overlay(HERE, "min_for_max", lt, bad)

    badb = copy.deepcopy(bias)
    row(badb, "slow")["power_mw"] = round(row(badb, "slow")["power_mw"] * 2, 4)
    overlay(HERE, "power_doubled", bt, badb)

    bad = copy.deepcopy(latch)
    row(bad, "typ")["tail_current_ua"] = round(row(bad, "typ")["tail_current_ua"] / 2, 2)
    overlay(HERE, "tail_halved", lt, bad)

    # ---- headroom (op.json) and DC test (dcbias verdict) faults --------------------------------
    op = copy.deepcopy(lop)
    v = volts(op, "fast", LATCH, "QT")
    v["e"] = v["c"] - 2 * (v["c"] - v["e"])                     # Vce doubled, Vbc unchanged
    overlay(HEADROOM, "vce_doubled_one", lo, op)

    op = copy.deepcopy(lop)
    v = volts(op, "slow", LATCH, "QX1")
    vce, vbc = v["c"] - v["e"], v["b"] - v["c"]
    v["e"], v["b"] = v["c"] - vbc, v["c"] + vce                 # Vce <-> Vbc
    overlay(HEADROOM, "vce_vbc_exchanged", lo, op)

    op = copy.deepcopy(lop)
    v = volts(op, "fast", LATCH, "QC1")
    v["b"] = 2 * v["c"] - v["b"]                                # Vbc -> -Vbc, Vce unchanged
    overlay(HEADROOM, "vbc_sign_flipped", lo, op)

    op = copy.deepcopy(lop)
    d = op["corners"]["typ"]["devices"][LATCH]
    d["QD1"]["v"], d["QD2"]["v"] = d["QD2"]["v"], d["QD1"]["v"]
    overlay(HEADROOM, "devices_swapped", lo, op)

    op = copy.deepcopy(bop)
    v = volts(op, "slow", BIAS, "QD")
    v["e"] = v["c"] - (v["c"] - v["e"]) / 2                     # Vce halved
    overlay(HEADROOM, "dc_vce_halved", bo, op)

    d = copy.deepcopy(dcb)
    pct = d["deviation_pct"]["fast"]
    d["deviation_pct"]["fast"] = (2 * (1 + pct / 100) - 1) * 100     # current doubled
    overlay(HEADROOM, "fast_tail_doubled", dv, d)

    d = copy.deepcopy(dcb)
    d["deviation_pct"]["typ"] = -d["deviation_pct"]["typ"]
    overlay(HEADROOM, "dev_sign_flipped", dv, d)
    if a.no_buffer:
        print(f"wrote fixtures under {HERE} and {HEADROOM}; {BUFFER} left as it is (--no-buffer)")
        return 0
    buffer_fixtures()
    print(f"wrote fixtures under {HERE}, {HEADROOM} and {BUFFER}")
    return 0


# ---- the buffer kind, pre-layout, on the test's own copy of its description ------------------------

BUFFER = HERE.parent / "crosscheck_buf"
BUF, BUF_STATE = "cml_buf", {"A": 1}


def buffer_fixtures() -> None:
    """../crosscheck_buf/: the buffer kind's fixtures. The buffer slice is still being drawn (no
    extracted netlist, no stated state in the slice template yet), so they are of the pre-layout
    view, on the test's own copy of its description and CDL and of its bias cell's
    (crosscheck_buf/cells/), at the stated state of state.yaml there (data high). The
    characterization runs in this process with the registry and the template's state pointed at
    them (nothing of the project changed), into a temporary build:
    lodeslice.sim.runs.run_tran / run_op (view pre), then lodeslice.gates.measure.rows."""
    import yaml
    cells = BUFFER / "cells"
    for c in (BUF, BIAS):
        (cells / c).mkdir(parents=True, exist_ok=True)
        for f in ("cell.yaml", f"{c}.cdl"):
            shutil.copy2(REPO / "cells" / c / f, cells / c / f)
    (BUFFER / "state.yaml").write_text(
        "# the buffer's stated static state for its fixtures (the slice template's headroom.<cell>.state)\n"
        + yaml.safe_dump({BUF: BUF_STATE}))
    sys.path.insert(0, str(REPO))
    from lodeslice import cells as cellreg, config
    config.CELLS_DIR = cells
    real = config.template

    def template():
        t = dict(real())
        t["headroom"] = {**t.get("headroom", {}), BUF: {"state": dict(BUF_STATE)}}
        return t
    config.template = template
    from lodeslice.gates import measure
    from lodeslice.sim import runs
    good = BUFFER / "good"
    with tempfile.TemporaryDirectory(prefix="lode_xcb_") as t:
        b = Path(t)
        runs.run_tran(BUF, "pre", measure.corners(), build=b, argv=["make_fixtures.py"])
        runs.run_op(BUF, "pre", runs.op_corners(), build=b, argv=["make_fixtures.py"])
        tran = json.loads((b / "sim" / "pre" / BUF / "tran.json").read_text().replace(str(b), "$(BUILD)"))
        op = json.loads((b / "sim" / "pre" / BUF / "op.json").read_text().replace(str(b), "$(BUILD)"))
    table = {"cell": BUF, "view": "pre", "rows": measure.rows(cellreg.get(BUF), op, tran)}
    if good.exists():
        shutil.rmtree(good)
    bt, bo, btr = f"measure/{BUF}.json", f"sim/pre/{BUF}/op.json", f"sim/pre/{BUF}/tran.json"
    dump(good / bt, table)
    dump(good / bo, op)
    dump(good / btr, tran)

    bad = copy.deepcopy(table)
    row(bad, "typ")["delay_ps"] = round(row(bad, "typ")["delay_ps"] / 2, 2)
    overlay(BUFFER, "delay_halved", bt, bad)

    bad = copy.deepcopy(table)
    least = min(e["delay_s"] for e in tran["corners"]["slow"]["delays"]["delay_ps"])
    row(bad, "slow")["delay_ps"] = round(least * 1e12, 2)
    overlay(BUFFER, "min_for_max", bt, bad)

    bad = copy.deepcopy(table)
    row(bad, "typ")["swing_diff_mv"] = -row(bad, "typ")["swing_diff_mv"]
    overlay(BUFFER, "polarity_swapped", bt, bad)

    bad = copy.deepcopy(table)
    row(bad, "slow")["power_mw"] = round(row(bad, "slow")["power_mw"] * 2, 4)
    overlay(BUFFER, "power_doubled", bt, bad)

    bad = copy.deepcopy(table)        # the ground pin's current (tail and followers) taken for the tail
    row(bad, "typ")["tail_current_ua"] = round(op["corners"]["typ"]["ground_current_a"] * 1e6, 2)
    overlay(BUFFER, "tail_from_ground_pin", bt, bad)

    o = copy.deepcopy(op)
    v = volts(o, "fast", BUF, "QF1")
    v["e"] = v["c"] - 2 * (v["c"] - v["e"])                     # a follower's Vce doubled
    overlay(BUFFER, "follower_vce_doubled", bo, o)


if __name__ == "__main__":
    sys.exit(main())
