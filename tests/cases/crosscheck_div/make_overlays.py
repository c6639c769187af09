"""Write the divider's cross-check fault overlays beside good/ (run by hand after good/ changes):

    .venv/bin/python tests/cases/crosscheck_div/make_overlays.py

Each overlay is a folder holding the files of good/ it changes, at the same relative paths (the
tests copy good/ and lay the overlay over it); README.md beside this file lists what each plants.
"""
from __future__ import annotations

import copy
import json
import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent
GOOD = HERE / "good"
DIV = "cml_div2"
TABLE = f"measure/{DIV}.json"
TRAN = f"sim/pex/{DIV}/tran.json"
OP = f"sim/pex/{DIV}/op.json"


def load(rel: str) -> dict:
    return json.loads((GOOD / rel).read_text())


def write(name: str, rel: str, d: dict) -> None:
    p = HERE / name / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")


def row(d: dict, corner: str) -> dict:
    return next(r for r in d["rows"] if r["corner"] == corner)


def main() -> None:
    for p in HERE.iterdir():
        if p.is_dir() and p.name != "good":
            shutil.rmtree(p)
    t = load(TABLE)
    # typ delay_ps (CK->Q) halved
    d = copy.deepcopy(t)
    row(d, "typ")["delay_ps"] = round(row(d, "typ")["delay_ps"] / 2, 2)
    write("delay_halved", TABLE, d)
    # the characterization's slow CK->Q taken from the falling clock edge before each change
    # (half a period earlier): its events and the table's slow delay_ps, as such a run writes them
    tr = load(TRAN)
    half = tr["timing_s"]["clock_period"] / 2
    for e in tr["corners"]["slow"]["delays"]["delay_ps"]:
        e["t_in_s"] -= half
        e["delay_s"] += half
    write("clock_sense_swapped", TRAN, tr)
    d = copy.deepcopy(t)
    row(d, "slow")["delay_ps"] = round(max(e["delay_s"] for e in tr["corners"]["slow"]["delays"]["delay_ps"]) * 1e12, 2)
    write("clock_sense_swapped", TABLE, d)
    # slow max_toggle_ghz twice, half, and the least passing frequency of the search (its lowest
    # grid point, 1 GHz); ghz_per_mw moved with it (the same power), so that only the rate is off
    for name, f in (("rate_doubled", lambda r: 2 * r), ("rate_halved", lambda r: r / 2),
                    ("rate_min_for_max", lambda r: 1.0)):
        d = copy.deepcopy(t)
        r = row(d, "slow")
        power = r["max_toggle_ghz"] / r["ghz_per_mw"]
        r["max_toggle_ghz"] = f(r["max_toggle_ghz"])
        r["ghz_per_mw"] = round(r["max_toggle_ghz"] / power, 3)
        write(name, TABLE, d)
    # typ ghz_per_mw doubled (as if from half the power)
    d = copy.deepcopy(t)
    row(d, "typ")["ghz_per_mw"] = round(2 * row(d, "typ")["ghz_per_mw"], 3)
    write("ghz_per_mw_doubled", TABLE, d)
    op = load(OP)
    # fast, state CK0_Q1: the slave's tail QT_S with its Vce doubled (its emitter moved)
    d = copy.deepcopy(op)
    v = d["states"]["CK0_Q1"]["corners"]["fast"]["devices"][DIV]["QT_S"]["v"]
    v["e"] = v["c"] - 2 * (v["c"] - v["e"])
    write("vce_doubled_state", OP, d)
    # typ, state CK1_Q1: QD1_M and QD1_S (master and slave twins) with their voltages exchanged
    d = copy.deepcopy(op)
    devs = d["states"]["CK1_Q1"]["corners"]["typ"]["devices"][DIV]
    devs["QD1_M"]["v"], devs["QD1_S"]["v"] = devs["QD1_S"]["v"], devs["QD1_M"]["v"]
    write("master_slave_swapped", OP, d)


if __name__ == "__main__":
    main()
