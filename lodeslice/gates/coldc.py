"""Column DC test: the extracted column array works on its own bias (lode-slice specification,
sections 4 and 6).

The klayout-pex netlist of ``column`` (bias_ref under two cml_latch, joined by abutment only) is
powered from one CML supply; nothing drives VB, so both latches draw their tail current from the
array's own bias_ref through the abutted VB track. Both latches are transparent (clock high, through
the bench's emitter followers); X1 gets D=1 and X2 gets D=0. At typ, slow and fast each latch's
Q-QB must have the sign of its D and a magnitude of at least the cell's stated single-ended swing
minimum (cells/cml_latch/stated.yaml): a latch whose tail or bias connection were open in the
array would show no swing.

    python -m lodeslice.gates.coldc [--build DIR] [--report PATH]   (judge an existing report)
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lodeslice import config, verdict
from lodeslice.gates.swing import stated
from lodeslice.sim import bench, parse, runner, runs
from lodeslice.sim.deck import Deck
from lodeslice.sim.report import ReportError, load, need, num

CELL = "column"
LATCHES = {"X1": 1, "X2": 0}          # instance -> the D it is given
CORNERS = ("typ", "slow", "fast")


def _conn(spice: str) -> dict:
    conn = {"VCC": "vcc", "VB": "vb", "GND": "gndc"}   # not "gnd": ngspice reads that as node 0
    for inst in LATCHES:
        for pin in ("D", "DB", "CK", "CKB", "Q", "QB"):
            conn[f"{inst}_{pin}"] = f"{inst.lower()}_{pin.lower()}"
    return conn


def bench_lines(spice: str, corner: str) -> list[str]:
    s = bench.settings()
    dr = s["drivers"]
    f = dr["follower"]
    fol = f"npn13G2 le={f['le']} we={f['we']} Nx={f['Nx']}"
    v = config.cml_supply(corner)
    lo = v - dr["input_swing_v"]
    lines = [f"VCC vcc 0 {v}", "VGND gndc 0 0", f"VCCD vccd 0 {v}",
             bench.instance("C", CELL, spice, _conn(spice))]
    for inst, d in LATCHES.items():
        n = inst.lower()
        lines += [f"V{n}D {n}_d 0 dc {v if d else lo}", f"V{n}DB {n}_db 0 dc {lo if d else v}",
                  f"V{n}CKI {n}_cki 0 dc {v}", f"V{n}CKBI {n}_ckbi 0 dc {lo}",
                  f"XF{n}1 vccd {n}_cki {n}_ck 0 {fol}", f"IF{n}1 {n}_ck 0 dc {dr['follower_sink_ua']}u",
                  f"XF{n}2 vccd {n}_ckbi {n}_ckb 0 {fol}", f"IF{n}2 {n}_ckb 0 dc {dr['follower_sink_ua']}u",
                  f"CL{n}Q {n}_q gndc {s['load_ff']}f", f"CL{n}QB {n}_qb gndc {s['load_ff']}f"]
    return lines


def simulate(build: Path | None = None) -> dict:
    """Run the operating point at every corner; the report gives Q-QB (V) per latch and corner."""
    spice = bench.cell_spice(CELL, "pex", build)
    names = [f"v({i.lower()}_q)" for i in LATCHES] + [f"v({i.lower()}_qb)" for i in LATCHES] + ["i(vcc)"]
    out = {"kind": "coldc", "cell": CELL, "d": LATCHES, "corners": {},
           "run": runs.run_info(["python", "-m", "lodeslice.gates.coldc"])}
    for corner in CORNERS:
        ctl = ["op", f"echo {parse.BEGIN}"] + [f"print {n}" for n in names] + [f"echo {parse.END}"]
        deck = Deck(f"lode-slice column DC, pex, {corner}", corner, [spice], bench_lines(spice, corner), ctl)
        folder = (Path(build) if build else config.BUILD) / "coldc" / corner
        res = runner.run(deck.write(folder))
        vals = parse.op_block(res.stdout, names)
        out["corners"][corner] = {
            "diff_v": {i: vals[f"v({i.lower()}_q)"] - vals[f"v({i.lower()}_qb)"] for i in LATCHES},
            "supply_ma": -vals["i(vcc)"] * 1e3}
    return out


def judge(rep: dict, se_min_mv: float) -> tuple[list[str], list[str]]:
    """(failures, lines). Every corner and latch must be present, of D's sign and at least the
    stated swing in magnitude."""
    fails, lines = [], []
    d = need(rep, "d", where="column DC report")
    for corner in CORNERS:
        c = need(rep, "corners", corner, where="column DC report")
        for inst in LATCHES:
            want = num(need(d, inst, where="column DC report"), f"d of {inst}")
            diff = num(need(c, "diff_v", inst, where=f"{corner}"), f"{corner} {inst} Q-QB") * 1e3
            sign_ok = diff > 0 if want else diff < 0
            lines.append(f"{corner} {inst}: D={int(want)}, Q-QB = {diff:+.1f} mV")
            if not sign_ok:
                fails.append(f"{corner} {inst}: Q-QB = {diff:+.1f} mV, the wrong sign for D={int(want)}")
            elif abs(diff) < se_min_mv:
                fails.append(f"{corner} {inst}: |Q-QB| = {abs(diff):.1f} mV, below the stated {se_min_mv} mV")
    return fails, lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.coldc")
    ap.add_argument("--build", type=Path, default=None)
    ap.add_argument("--report", type=Path, default=None, help="judge this report instead of simulating")
    ap.add_argument("--stated", type=Path, default=None)
    a = ap.parse_args(argv)
    build = a.build or config.BUILD
    path = a.report or build / "coldc" / "coldc.json"
    try:
        if a.report is None:
            rep = simulate(build)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(rep, indent=1, sort_keys=True) + "\n")
        fails, lines = judge(load(path, "coldc"), stated(a.stated)["se_min_mv"])
    except (ReportError, bench.BenchError, runner.SimError, parse.ParseError, OSError, TypeError,
            ValueError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    return verdict.report("coldc", CELL, fails, lines, str(path), report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "coldc", [CELL]))
