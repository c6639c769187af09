"""Column DC test: an extracted array of slices works on its own bias (lode-slice specification,
sections 4 and 6).

The klayout-pex netlist of an array (kind ``array``: slices joined by abutment only; its
instances are the X lines of its hand-written CDL) is powered from one CML supply; nothing drives
VB, so every tail draws its current from the array's own bias cell through the abutted VB track.
Each logic instance named in ``tests.dc.drive`` of the array's cell.yaml gets that value on its
data pair, its clock pair (if any) held at 1 (a latch is transparent), each input pair that is a
pin of the array at its level (level 2 through the bench's emitter followers). At typ, slow and
fast each instance named in ``tests.dc.observe`` must show the sign given there on its Q-QB (1, 0,
or any: a divider clocked by a static buffer holds either state) with a magnitude of at least its
cell's stated single-ended swing minimum: an instance whose tail or bias connection were open in
the array would show no swing.

Then ``tests.divide``: at typ and slow, a differential sine of the bench's input swing at
``freq_ghz`` on the data pair of the ``input`` instance (the buffer that clocks the divider in the
array), for as many periods as the ``output`` instance's cell's toggle test runs
(lodeslice/sim/toggle.py); the output instance must divide by 2 as that test decides a run
(``toggle.divides``: its count of output periods and its amplitude floor).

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
SETTLE_PS, SETTLE_STEP_PS = 400, 1      # the DC test's settling run: its length and step (counts of ps)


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


def observe(array: cellreg.Cell) -> dict[str, str]:
    d = need(array.tests, "dc", "observe", where=str(array.folder / "cell.yaml"))
    if not isinstance(d, dict) or not d:
        raise ReportError(f"{array.folder / 'cell.yaml'}: tests.dc.observe names no instance")
    out = {}
    for k, v in d.items():
        if str(v) not in ("0", "1", "any"):
            raise ReportError(f"{array.folder / 'cell.yaml'}: tests.dc.observe.{k}: {v!r} is not 0, 1 or any")
        out[str(k)] = str(v)
    return out


def bench_lines(array: cellreg.Cell, spice: str, corner: str, sources: dict | None = None) -> list[str]:
    """The array on one supply, its driven instances' input pins on sources (DC from
    ``tests.dc.drive``; ``sources`` {pin net: value} replaces any of them), its observed outputs
    loaded."""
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
    port_nets = {p.lower() for p in ports}
    sources = {k.lower(): v for k, v in (sources or {}).items()}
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
                if n not in port_nets:
                    raise ReportError(f"{array.name}: driven pin {n} is not a pin of the array")
                val = sources.pop(n, f"dc {v if lvl else lo}")
                if p.level == 1:
                    lines.append(f"V{n} {n} 0 {val}")
                else:
                    lines += [f"V{n}i {n}_i 0 {val}", f"XF{n} vccd {n}_i {n} 0 {fol}",
                              f"IF{n} {n} 0 dc {dr['follower_sink_ua']}u"]
    if sources:
        raise ReportError(f"{array.name}: sources for pins no driven instance has: {sorted(sources)}")
    for name, want in observe(array).items():
        if name not in inst:
            raise ReportError(f"{array.name}: tests.dc.observe names {name}, which its CDL lacks")
        o = cellreg.get(inst[name]).pair("out")
        for pin in (o.true, o.comp):
            n = f"{name}_{pin}".lower()
            if n not in port_nets:
                raise ReportError(f"{array.name}: observed pin {n} is not a pin of the array")
            lines.append(f"CL{n} {n} gndc {s['load_ff']}f")
        if want == "any":
            # a stored state: the run starts from Q high, held for the initial operating point and
            # released at t=0 (a symmetric loop's own operating point is its balanced, metastable
            # solution); the state it settles in is judged
            q, qb = (f"{name}_{p}".lower() for p in (o.true, o.comp))
            lines.append(f".ic v({q})={v:.6g} v({qb})={lo:.6g}")
    return lines


def simulate(array: cellreg.Cell, build: Path | None = None) -> dict:
    """The settled DC state at every corner (constant sources, SETTLE_PS from the held start) and
    the divide runs; the report gives Q-QB (V) per observed instance and corner."""
    spice = bench.cell_spice(array.name, "pex", build)
    inst = instances(array)
    obs = observe(array)
    outs = {n: cellreg.get(inst[n]).pair("out") for n in obs}
    names = [f"v({n.lower()}_{o.true.lower()})" for n, o in outs.items()] + \
            [f"v({n.lower()}_{o.comp.lower()})" for n, o in outs.items()] + ["i(vcc)"]
    out = {"kind": "coldc", "cell": array.name, "d": drive(array), "observe": obs,
           "instances": {n: inst[n] for n in obs},
           "corners": {}, "run": runs.run_info(["python", "-m", "lodeslice.gates.coldc", "--cell", array.name]),
           "inputs": verdict.hashes([bench.pex_netlist_path(array.name, build), array.cdl])}
    for corner in CORNERS:
        # the settled state: a transient of SETTLE_PS with constant sources from the held start,
        # its last point printed (each vector's last value under a plain name)
        plain = {n: "ls_" + "".join(ch for ch in n if ch.isalnum()) for n in names}
        ctl = [f"tran {SETTLE_STEP_PS}p {SETTLE_PS}p"] + \
              [f"let {plain[n]} = {n}[length({n}) - 1]" for n in names] + \
              [f"echo {parse.BEGIN}"] + [f"print {plain[n]}" for n in names] + [f"echo {parse.END}"]
        deck = Deck(f"lode-slice array DC, {array.name}, pex, {corner}", corner, [spice],
                    bench_lines(array, spice, corner), ctl)
        folder = (Path(build) if build else config.BUILD) / "coldc" / array.name / corner
        res = runner.run(deck.write(folder))
        got = parse.op_block(res.stdout, list(plain.values()))
        vals = {n: got[plain[n]] for n in names}
        out["corners"][corner] = {
            "diff_v": {n: vals[f"v({n.lower()}_{o.true.lower()})"] - vals[f"v({n.lower()}_{o.comp.lower()})"]
                       for n, o in outs.items()},
            "supply_ma": -vals["i(vcc)"] * 1e3}
    out["divide"] = divide(array, spice, build)
    return out


def divide(array: cellreg.Cell, spice: str, build: Path | None = None) -> dict:
    """The divide test (module docstring) at typ and slow: the recorded numbers of each run."""
    from lodeslice.sim import toggle
    d = need(array.tests, "divide", where=str(array.folder / "cell.yaml"))
    inst = instances(array)
    src_name, out_name = str(need(d, "input", where="tests.divide")), str(need(d, "output", where="tests.divide"))
    f = num(need(d, "freq_ghz", where="tests.divide"), "tests.divide.freq_ghz") * 1e9
    for n in (src_name, out_name):
        if n not in inst:
            raise ReportError(f"{array.name}: tests.divide names {n}, which its CDL lacks")
    if src_name not in drive(array):
        raise ReportError(f"{array.name}: tests.divide's input {src_name} is not under tests.dc.drive")
    ic, oc = cellreg.get(inst[src_name]), cellreg.get(inst[out_name])
    st = toggle.settings(oc)
    dp, op = ic.pair("data"), oc.pair("out")
    sw = bench.settings()["drivers"]["input_swing_v"]
    periods = 2 * (int(st["settle_out_periods"]) + int(st["count_out_periods"])) + 0.5
    stop = float(f"{periods / f:.6e}")
    step = float(f"{1.0 / f / int(st['steps_per_input_period']):.4e}")
    qn, qbn = f"{out_name}_{op.true}".lower(), f"{out_name}_{op.comp}".lower()
    an, abn = f"{src_name}_{dp.true}".lower(), f"{src_name}_{dp.comp}".lower()
    vecs = [f"v({qn})", f"v({qbn})", f"v({an})", f"v({abn})", "i(vcc)"]
    out = {"input": src_name, "output": out_name, "freq_hz": f, "settings": st, "corners": {}}
    for corner in ("typ", "slow"):
        v = config.cml_supply(corner)
        mid, amp = v - sw / 2, sw / 2
        src = {an: f"sin({mid:.6g} {amp:.6g} {f:.6g} 0 0 0)", abn: f"sin({mid:.6g} {amp:.6g} {f:.6g} 0 0 180)"}
        ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "wrdata tran.txt " + " ".join(vecs)]
        deck = Deck(f"lode-slice array divide, {array.name}, pex, {corner}", corner, [spice],
                    bench_lines(array, spice, corner, src), ctl)
        folder = (Path(build) if build else config.BUILD) / "coldc" / array.name / f"divide_{corner}"
        res = runner.run(deck.write(folder), outputs=["tran.txt"])
        tb = parse.wrdata(folder / "tran.txt", vecs, t_end=stop)
        t = tb["time"]
        vq = [a - b for a, b in zip(tb[f"v({qn})"], tb[f"v({qbn})"])]
        va = [a - b for a, b in zip(tb[f"v({an})"], tb[f"v({abn})"])]
        m = toggle.measure(t, vq, va, tb["i(vcc)"], v, f, st)
        m["seconds"] = round(res.seconds, 3)
        out["corners"][corner] = m
    return out


def judge(rep: dict, se_min_mv: dict[str, float]) -> tuple[list[str], list[str]]:
    """(failures, lines). Every corner and driven instance must be present, of its value's sign
    and at least its cell's stated swing (``se_min_mv`` by instance) in magnitude."""
    fails, lines = [], []
    d = need(rep, "observe", where="array DC report")
    for corner in CORNERS:
        c = need(rep, "corners", corner, where="array DC report")
        for inst in d:
            want = str(need(d, inst, where="array DC report"))
            diff = num(need(c, "diff_v", inst, where=f"{corner}"), f"{corner} {inst} Q-QB") * 1e3
            lim = num(need(se_min_mv, inst, where="stated swings"), f"{inst} stated swing")
            sign_ok = {"1": diff > 0, "0": diff < 0, "any": diff != 0}.get(want)
            if sign_ok is None:
                raise ReportError(f"observe.{inst}: {want!r} is not 0, 1 or any")
            lines.append(f"{corner} {inst}: expected {want}, Q-QB = {diff:+.1f} mV")
            if not sign_ok:
                fails.append(f"{corner} {inst}: Q-QB = {diff:+.1f} mV, the wrong sign for {want}")
            elif abs(diff) < lim:
                fails.append(f"{corner} {inst}: |Q-QB| = {abs(diff):.1f} mV, below the stated {lim} mV")
    dv = need(rep, "divide", where="array DC report")
    st = need(dv, "settings", where="divide")
    from lodeslice.sim import toggle
    for corner in ("typ", "slow"):
        m = need(dv, "corners", corner, where="divide")
        ok, why = toggle.divides(m, st)
        lines.append(f"{corner}: {dv.get('input')} clocked at {num(need(dv, 'freq_hz', where='divide'), 'freq') / 1e9:g} GHz, "
                     f"{dv.get('output')}: {why}")
        if not ok:
            fails.append(f"{corner}: {dv.get('output')} does not divide by 2: {why}")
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
        inputs += [verdict.where(k) for k in rep["inputs"]] + [array.folder / "cell.yaml"]
        se = {n: stated(cellreg.get(c))["se_min_mv"] for n, c in rep["instances"].items()}
        inputs += [cellreg.get(c).folder / "cell.yaml" for c in set(rep["instances"].values())]
        fails, lines = judge(rep, se)
    except (ReportError, cellreg.CellError, bench.BenchError, runner.SimError, parse.ParseError,
            netlist.NetlistError, OSError, TypeError, ValueError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    return verdict.report("coldc", a.cell, fails, lines, str(path), inputs=inputs, report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "coldc", verdict.argv_cells("--cell", [])))
