"""Column DC test: an extracted array of slices works on its own bias (lode-slice specification,
sections 4 and 6).

The klayout-pex netlist of an array (kind ``array``: slices joined by abutment only; its
instances are the X lines of its hand-written CDL) is powered from one CML supply; nothing drives
VB, so every tail draws its current from the array's own bias cell through the abutted VB track.
Each logic instance named in ``tests.dc.drive`` of the array's cell.yaml gets that value on its
data pair, its clock pair (if any) held at 1 (a latch is transparent), each input pair at its level
(level 2 through the bench's emitter followers). At typ, slow and fast each such instance's Q-QB
must have the sign of its value and a magnitude of at least its cell's stated single-ended swing
minimum: an instance whose tail or bias connection were open in the array would show no swing.

    python -m lodeslice.gates.coldc --cell ARRAY [--build DIR]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.gates.swing import stated
from lodeslice.sim import bench, cdl, netlist, parse, runner, runs
from lodeslice.sim.deck import Deck
from lodeslice.sim.report import ReportError, need, num

CORNERS = ("typ", "slow", "fast")


def instances(array: cellreg.Cell) -> dict[str, str]:
    """{instance: cell} of the array's hand-written CDL (its own .SUBCKT's X lines)."""
    text = array.cdl.read_text() if array.cdl.is_file() else None
    if text is None:
        raise ReportError(f"missing CDL {array.cdl}")
    out, inside = {}, False
    for _, s in cdl.logical_lines(text):
        tok = s.split()
        h = tok[0].lower()
        if h == ".subckt":
            inside = len(tok) > 1 and tok[1] == array.name
        elif h == ".ends":
            inside = False
        elif inside and h.startswith("x"):
            out[tok[0]] = [t for t in tok[1:] if "=" not in t][-1]
    if not out:
        raise ReportError(f"{array.cdl}: no instances in .SUBCKT {array.name}")
    return out


def drive(array: cellreg.Cell) -> dict[str, int]:
    d = need(array.tests, "dc", "drive", where=str(array.folder / "cell.yaml"))
    if not isinstance(d, dict) or not d:
        raise ReportError(f"{array.folder / 'cell.yaml'}: tests.dc.drive names no instance")
    return {str(k): int(v) for k, v in d.items()}


def bench_lines(array: cellreg.Cell, spice: str, corner: str) -> list[str]:
    s = bench.settings()
    dr = s["drivers"]
    f = dr["follower"]
    fol = f"npn13G2 le={f['le']} we={f['we']} Nx={f['Nx']}"
    v = config.cml_supply(corner)
    lo = v - dr["input_swing_v"]
    ports = netlist.subckt_ports(spice, array.name)
    conn = {p: {"vcc": "vcc", "vb": "vb", "gnd": "gndc"}.get(p.lower(), p.lower()) for p in ports
            if p.lower() != netlist.GROUND_ALIAS.lower()}
    conn["GND"] = "gndc"                               # not "gnd": ngspice reads that as node 0
    lines = [f"VCC vcc 0 {v}", "VGND gndc 0 0", f"VCCD vccd 0 {v}", bench.instance("C", array.name, spice, conn)]
    inst = instances(array)
    for name, value in drive(array).items():
        if name not in inst:
            raise ReportError(f"{array.name}: tests.dc.drive names {name}, which its CDL lacks")
        c = cellreg.get(inst[name])
        if not c.logic:
            raise ReportError(f"{array.name}: {name} is a {c.kind} cell, without logic to drive")
        state = {"data": value, "clock": 1}
        for role, p in bench.input_pairs(c):
            x = state[role]
            for pin, lvl in ((p.true, x), (p.comp, 1 - x)):
                n = f"{name}_{pin}".lower()
                val = v if lvl else lo
                if p.level == 1:
                    lines.append(f"V{n} {n} 0 dc {val}")
                else:
                    lines += [f"V{n}i {n}_i 0 dc {val}", f"XF{n} vccd {n}_i {n} 0 {fol}",
                              f"IF{n} {n} 0 dc {dr['follower_sink_ua']}u"]
        o = c.pair("out")
        for pin in (o.true, o.comp):
            n = f"{name}_{pin}".lower()
            lines.append(f"CL{n} {n} gndc {s['load_ff']}f")
    return lines


def simulate(array: cellreg.Cell, build: Path | None = None) -> dict:
    """Run the operating point at every corner; the report gives Q-QB (V) per instance and corner."""
    spice = bench.cell_spice(array.name, "pex", build)
    inst = instances(array)
    drv = drive(array)
    outs = {n: cellreg.get(inst[n]).pair("out") for n in drv}
    names = [f"v({n.lower()}_{o.true.lower()})" for n, o in outs.items()] + \
            [f"v({n.lower()}_{o.comp.lower()})" for n, o in outs.items()] + ["i(vcc)"]
    out = {"kind": "coldc", "cell": array.name, "d": drv, "instances": {n: inst[n] for n in drv},
           "corners": {}, "run": runs.run_info(["python", "-m", "lodeslice.gates.coldc", "--cell", array.name]),
           "inputs": verdict.hashes([bench.pex_netlist_path(array.name, build), array.cdl])}
    for corner in CORNERS:
        ctl = ["op", f"echo {parse.BEGIN}"] + [f"print {n}" for n in names] + [f"echo {parse.END}"]
        deck = Deck(f"lode-slice array DC, {array.name}, pex, {corner}", corner, [spice],
                    bench_lines(array, spice, corner), ctl)
        folder = (Path(build) if build else config.BUILD) / "coldc" / array.name / corner
        res = runner.run(deck.write(folder))
        vals = parse.op_block(res.stdout, names)
        out["corners"][corner] = {
            "diff_v": {n: vals[f"v({n.lower()}_{o.true.lower()})"] - vals[f"v({n.lower()}_{o.comp.lower()})"]
                       for n, o in outs.items()},
            "supply_ma": -vals["i(vcc)"] * 1e3}
    return out


def judge(rep: dict, se_min_mv: dict[str, float]) -> tuple[list[str], list[str]]:
    """(failures, lines). Every corner and driven instance must be present, of its value's sign
    and at least its cell's stated swing (``se_min_mv`` by instance) in magnitude."""
    fails, lines = [], []
    d = need(rep, "d", where="array DC report")
    for corner in CORNERS:
        c = need(rep, "corners", corner, where="array DC report")
        for inst in d:
            want = num(need(d, inst, where="array DC report"), f"value of {inst}")
            diff = num(need(c, "diff_v", inst, where=f"{corner}"), f"{corner} {inst} Q-QB") * 1e3
            lim = num(need(se_min_mv, inst, where="stated swings"), f"{inst} stated swing")
            sign_ok = diff > 0 if want else diff < 0
            lines.append(f"{corner} {inst}: input {int(want)}, Q-QB = {diff:+.1f} mV")
            if not sign_ok:
                fails.append(f"{corner} {inst}: Q-QB = {diff:+.1f} mV, the wrong sign for {int(want)}")
            elif abs(diff) < lim:
                fails.append(f"{corner} {inst}: |Q-QB| = {abs(diff):.1f} mV, below the stated {lim} mV")
    return fails, lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.coldc")
    ap.add_argument("--cell", required=True, help="the array")
    ap.add_argument("--build", type=Path, default=None)
    a = ap.parse_args(argv)
    build = a.build or config.BUILD
    path = build / "coldc" / a.cell / "coldc.json"
    inputs = [path]
    try:
        array = cellreg.get(a.cell)
        if array.kind != "array":
            raise ReportError(f"{a.cell} is a {array.kind} cell, not an array")
        rep = simulate(array, build)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(rep, indent=1, sort_keys=True) + "\n")
        inputs += list(rep["inputs"]) + [array.folder / "cell.yaml"]
        se = {n: stated(cellreg.get(c))["se_min_mv"] for n, c in rep["instances"].items()}
        inputs += [cellreg.get(c).folder / "cell.yaml" for c in set(rep["instances"].values())]
        fails, lines = judge(rep, se)
    except (ReportError, cellreg.CellError, bench.BenchError, runner.SimError, parse.ParseError,
            netlist.NetlistError, OSError, TypeError, ValueError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    return verdict.report("coldc", a.cell, fails, lines, str(path), inputs=inputs, report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "coldc", verdict.argv_cells("--cell", [])))
