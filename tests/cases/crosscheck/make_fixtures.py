"""Write the cross-check fixtures of this folder (run by hand after the CDL or the bench changes;
the fixtures are committed):

    .venv/bin/python tests/cases/crosscheck/make_fixtures.py

1. Runs the characterization (python -m lodeslice.sim.runs tran/op, then
   python -m lodeslice.gates.measure and python -m lodeslice.gates.dcbias) on the pre-layout
   view into a temporary build folder: the fixture's "reported" side is the characterization's
   own output, never the bench's.
2. good/: measure/cml_latch.json, measure/bias_ref.json as written, sim/pre/tran.json cut
   down to what the gate reads (view; per corner the D->Q and CK->Q events' delay_s and sense),
   sim/pre/op.json (the operating point the headroom gate reads, typ, slow and fast) and
   verdicts/dcbias/bias_ref.json (the dcbias gate's verdict with deviation_pct per corner); each
   faulty folder holds all four.
3. Faulty copies of good/ (each must fail the gate):
   delay_halved/      typ delay_ps halved;
   polarity_swapped/  slow swing_diff_mv with its sign exchanged (Q-QB read as QB-Q);
   min_for_max/       typ delay_ps = the least D->Q transition instead of the largest;
   power_doubled/     bias_ref slow power_mw doubled;
   tail_halved/       cml_latch typ tail_current_ua halved.
4. Headroom and DC-test faults, copies of good/ in ../crosscheck_headroom/ (each must fail):
   vce_doubled_one/   fast cml_latch QT: Vce doubled (its emitter moved), every other device and
                      corner as measured;
   vce_vbc_exchanged/ slow cml_latch QX1: Vce and Vbc exchanged (the closest pair, ~4 mV apart);
   vbc_sign_flipped/  fast cml_latch QC1: Vbc with its sign flipped (the smallest non-zero Vbc);
   devices_swapped/   typ cml_latch QD1 and QD2: their terminal voltages exchanged;
   fast_tail_doubled/ the dcbias verdict's fast deviation_pct as if the tail current were doubled;
   dev_sign_flipped/  the dcbias verdict's typ deviation_pct with its sign flipped.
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
HEADROOM = HERE.parent / "crosscheck_headroom"


def dump(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


OP: dict = {}
DCB: dict = {}


def write(name: str, latch: dict, bias: dict, tran: dict, op: dict | None = None,
          dcb: dict | None = None, base: Path = HERE) -> None:
    d = base / name
    dump(d / "measure" / "cml_latch.json", latch)
    dump(d / "measure" / "bias_ref.json", bias)
    dump(d / "sim" / "pre" / "tran.json", tran)
    dump(d / "sim" / "pre" / "op.json", op if op is not None else OP)
    dump(d / "verdicts" / "dcbias" / "bias_ref.json", dcb if dcb is not None else DCB)


def volts(op: dict, corner: str, cell: str, dev: str) -> dict:
    return op["corners"][corner]["devices"][cell][dev]["v"]


def row(table: dict, corner: str) -> dict:
    return next(r for r in table["rows"] if r["corner"] == corner)


def main() -> int:
    with tempfile.TemporaryDirectory(prefix="lode_xc_") as b:
        env = dict(os.environ, LODE_BUILD=b, LODE_VERDICTS=str(Path(b) / "verdicts"), OMP_NUM_THREADS="1")
        for args in (["-m", "lodeslice.sim.runs", "tran", "--view", "pre"],
                     ["-m", "lodeslice.sim.runs", "op", "--view", "pre"],
                     ["-m", "lodeslice.gates.measure", "--view", "pre"],
                     ["-m", "lodeslice.gates.dcbias", "--view", "pre"]):
            subprocess.run([sys.executable, *args], cwd=REPO, env=env, check=True,
                           stdout=subprocess.DEVNULL)
        latch = json.loads((Path(b) / "measure" / "cml_latch.json").read_text())
        bias = json.loads((Path(b) / "measure" / "bias_ref.json").read_text())
        full = json.loads((Path(b) / "sim" / "pre" / "tran.json").read_text())
        OP.update(json.loads((Path(b) / "sim" / "pre" / "op.json").read_text()))
        DCB.update(json.loads((Path(b) / "verdicts" / "dcbias" / "bias_ref.json").read_text()))
    for k in ("seconds", "deck"):
        for c in OP["corners"].values():
            c.pop(k, None)
    DCB["report"] = "sim/pre/op.json (of this folder)"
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

    # ---- headroom (op.json) and DC test (dcbias verdict) faults ----------------------------
    op = copy.deepcopy(OP)
    v = volts(op, "fast", "cml_latch", "QT")
    v["e"] = v["c"] - 2 * (v["c"] - v["e"])                     # Vce doubled, Vbc unchanged
    write("vce_doubled_one", latch, bias, tran, op=op, base=HEADROOM)

    op = copy.deepcopy(OP)
    v = volts(op, "slow", "cml_latch", "QX1")
    vce, vbc = v["c"] - v["e"], v["b"] - v["c"]
    v["e"], v["b"] = v["c"] - vbc, v["c"] + vce                 # Vce <-> Vbc
    write("vce_vbc_exchanged", latch, bias, tran, op=op, base=HEADROOM)

    op = copy.deepcopy(OP)
    v = volts(op, "fast", "cml_latch", "QC1")
    v["b"] = 2 * v["c"] - v["b"]                                # Vbc -> -Vbc, Vce unchanged
    write("vbc_sign_flipped", latch, bias, tran, op=op, base=HEADROOM)

    op = copy.deepcopy(OP)
    d = op["corners"]["typ"]["devices"]["cml_latch"]
    d["QD1"]["v"], d["QD2"]["v"] = d["QD2"]["v"], d["QD1"]["v"]
    write("devices_swapped", latch, bias, tran, op=op, base=HEADROOM)

    dcb = copy.deepcopy(DCB)
    pct = dcb["deviation_pct"]["fast"]
    dcb["deviation_pct"]["fast"] = (2 * (1 + pct / 100) - 1) * 100     # current doubled
    write("fast_tail_doubled", latch, bias, tran, dcb=dcb, base=HEADROOM)

    dcb = copy.deepcopy(DCB)
    dcb["deviation_pct"]["typ"] = -dcb["deviation_pct"]["typ"]
    write("dev_sign_flipped", latch, bias, tran, dcb=dcb, base=HEADROOM)
    print(f"wrote fixtures under {HERE} and {HEADROOM}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
