"""The simulation runs behind the gates; each writes one JSON report per cell that the gates judge.

* ``tran --cell C``: the function transient of logic cell C (biased by its bias cell) at each
  corner of signoff.function: the outputs sampled at the stated times, every output change the
  sequence must cause measured as a delay from its cause's crossing (lodeslice/sim/kinds.py) or
  listed as missing, the cell's supply and ground currents; for a cell whose description has a
  ``tests.sine`` section, also a sine transient (input and output 20-80 % transition times).
  Report: ``$(BUILD)/sim/<view>/<C>/tran.json``.
* ``op --cell C``: every stated static state (slice template, headroom.<C>.states: each input
  level and, where the cell holds, each stored level, forced by ``.nodeset``) at every corner of
  the specification: the terminal voltages of every npn13G2 of the bench's cells (mapped to the
  CDL's devices by their terminal nets, never by order) and the tail current. For a cell without
  logic (kind dc) the bench is its probe cell (``tests.dc.probe``) biased by it, at the states
  the template states for C (its probe's). Report: ``$(BUILD)/sim/<view>/<C>/op.json``.

Each report names the netlists it simulated with their SHA-256 (``inputs``).

    python -m lodeslice.sim.runs tran|op --cell C [--view pex|pre] [--corners typ,slow]
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.sim import bench, cdl, kinds, netlist, parse


def op_corners() -> list[str]:
    """Headroom and the DC test run at every corner of the specification (section 4)."""
    return [c["name"] for c in config.spec()["corners"]]


def run_info(argv: list[str] | None = None) -> dict:
    return verdict.run_info(argv)


def sim_dir(view: str, build: Path | None = None) -> Path:
    return (Path(build) if build else config.BUILD) / "sim" / view


def report_path(kind: str, view: str, cell: str, build: Path | None = None) -> Path:
    return sim_dir(view, build) / cell / f"{kind}.json"


def _drop(path: Path) -> None:
    """A run removes its old report first: a failed run never leaves a stale one behind."""
    if path.exists():
        path.unlink()


def write_json(path: Path, data: dict) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)
    return path


def inputs_of(b: bench.Bench, build: Path | None = None) -> dict[str, str | None]:
    """The netlist files (and hand-written CDL) the bench read, with their hashes."""
    files = []
    for c in (b.logic, b.bias, *(d[0] for d in (b.drivers or {}).values())):
        if c is not None:
            files += [bench.netlist_file(c.name, b.view, build), c.cdl]
    return verdict.hashes(files)


# ---------------------------------------------------------------------------------------------
def _avg(t: list[float], y: list[float], t0: float, t1: float) -> float:
    """Time average of y over [t0, t1] (trapezoids on the table's points)."""
    acc, span = 0.0, 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        ya = parse.interp(t, y, a)
        yb = parse.interp(t, y, b)
        acc += (ya + yb) / 2 * (b - a)
        span += b - a
    if span <= 0:
        raise parse.ParseError(f"no data between {t0} and {t1}")
    return acc / span


def _first_crossing(cr: list[tuple[float, int]], t0: float, t1: float,
                    sense: int | None = None) -> tuple[float, int] | None:
    hits = [c for c in cr if t0 <= c[0] <= t1 and (sense is None or c[1] == sense)]
    return hits[0] if hits else None


def diff(table: dict, pair: cellreg.Pair) -> list[float]:
    a, b = table[f"v({bench.net(pair.true)})"], table[f"v({bench.net(pair.comp)})"]
    return [x - y for x, y in zip(a, b)]


def analyse_tran(table: dict, bits: list[int], tm: bench.Timing, vcc: float, c: cellreg.Cell) -> dict:
    """Samples of the output pair, one delay per expected output change (kinds.expected_changes)
    and the cell's supply and ground currents. An expected change without its input crossing or
    without its output crossing in the window is listed under ``missing``, never left out."""
    t = table["time"]
    out = c.pair("out")
    q, qb = table[f"v({bench.net(out.true)})"], table[f"v({bench.net(out.comp)})"]
    vq = diff(table, out)
    samples = []
    for k in range(len(bits)):
        ts = tm.sample_time(k)
        samples.append({"k": k, "t_s": ts, "d": bits[k],
                        "vq": parse.interp(t, q, ts), "vqb": parse.interp(t, qb, ts)})
    cq = parse.crossings(t, vq)
    cross = {}
    for role in ("data", "clock"):
        p = c.pair(role)
        if p is not None:
            cross[role] = parse.crossings(t, diff(table, p))
    delays: dict[str, list[dict]] = {}
    missing: list[dict] = []
    last_sense = 0
    for ch in kinds.expected_changes(c.kind, bits, tm):
        name = kinds.delay_names(c.kind)[ch.cause]
        want_in = ch.sense if ch.cause == "data" else 1         # a clock change starts at a rising edge
        cin = _first_crossing(cross.get(ch.cause, []), ch.t_in - tm.edge, ch.t_in + tm.edge, want_in)
        if cin is None:
            missing.append({"k": ch.k, "cause": ch.cause, "what": f"no {ch.cause} crossing near "
                            f"{ch.t_in * 1e12:.1f} ps"})
            continue
        o = _first_crossing(cq, cin[0], ch.window_end)
        want = ch.sense or -last_sense                   # 0: either sense, then alternating
        if o is not None and not ch.sense:
            last_sense = o[1]
        if o is None or (want and o[1] != want):
            missing.append({"k": ch.k, "cause": ch.cause,
                            "what": f"no {'rising' if want > 0 else 'falling' if want else ''} output crossing between "
                                    f"{cin[0] * 1e12:.1f} and {ch.window_end * 1e12:.1f} ps"
                                    + (f" (first crossing has the other sense at {o[0] * 1e12:.1f} ps)" if o else "")})
            continue
        delays.setdefault(name, []).append({"k": ch.k, "t_in_s": cin[0], "t_out_s": o[0],
                                            "delay_s": o[0] - cin[0],
                                            "sense": "rise" if o[1] > 0 else "fall"})
    if c.kind == "divider":
        missing += extra_crossings(cq, [ch.t_in for ch in kinds.expected_changes(c.kind, bits, tm)], tm)
    t0, t1 = tm.period, tm.stop
    i_vcc = _avg(t, [-x for x in table["i(vccl)"]], t0, t1)
    i_gnd = _avg(t, table["i(vgl)"], t0, t1)
    return {"samples": samples, "delays": delays, "missing": missing,
            "supply_current_a": i_vcc, "ground_current_a": i_gnd,
            "power_w": i_vcc * vcc, "average_window_s": [t0, t1]}


def extra_crossings(cq: list[tuple[float, int]], rises: list[float], tm: bench.Timing) -> list[dict]:
    """A divider's output crosses exactly once between two rising clock edges of the grid (and
    once after the last one): every interval with another count is listed."""
    out = []
    bounds = [*rises, tm.stop]
    for i in range(len(rises)):
        n = sum(1 for t, _ in cq if bounds[i] - tm.edge <= t < bounds[i + 1] - tm.edge)
        if n != 1:
            out.append({"k": 2 * i + 1, "cause": "clock",
                        "what": f"{n} output crossings between the rising clock edges at "
                                f"{bounds[i] * 1e12:.1f} and {bounds[i + 1] * 1e12:.1f} ps, expected 1"})
    return out


def edge_time_2080(t: list[float], y: list[float], t0: float) -> dict:
    """The 20-80 % transition times of a periodic waveform after ``t0``, each edge's own 20 and
    80 % points of the range [min, max] over that span; the largest rise and fall are returned."""
    idx = [i for i, x in enumerate(t) if x >= t0]
    if len(idx) < 10:
        raise parse.ParseError(f"too few points after {t0} s")
    ts, ys = [t[i] for i in idx], [y[i] for i in idx]
    lo, hi = min(ys), max(ys)
    if not hi > lo:
        raise parse.ParseError("a flat waveform has no edges")
    v20, v80 = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    c20, c80 = parse.crossings(ts, ys, v20), parse.crossings(ts, ys, v80)
    rises, falls = [], []
    for tc, s in c20:
        if s > 0:
            nxt = [x for x, s2 in c80 if s2 > 0 and x > tc]
            if nxt:
                rises.append(nxt[0] - tc)
    for tc, s in c80:
        if s < 0:
            nxt = [x for x, s2 in c20 if s2 < 0 and x > tc]
            if nxt:
                falls.append(nxt[0] - tc)
    if not rises or not falls:
        raise parse.ParseError("no complete rising and falling edge after the settling time")
    return {"rise_s": max(rises), "fall_s": max(falls), "edges": len(rises) + len(falls),
            "range_v": [lo, hi]}


def run_tran(cell: str, view: str, corners: list[str], build: Path | None = None, argv=None) -> Path:
    path = report_path("tran", view, cell, build)
    _drop(path)
    c = cellreg.get(cell)
    s = bench.settings()
    f = s["function"]
    tm = bench.timing(s)
    bits = bench.sequence(f["seed"], f["bits"])
    rep = {"kind": "tran", "cell": cell, "cell_kind": c.kind, "view": view, "run": run_info(argv),
           "sequence": {"generator": f"random.Random({f['seed']}).getrandbits({f['bits']}), MSB first",
                        "seed": f["seed"], "bits": f["bits"], "value": "".join(map(str, bits))},
           "timing_s": {"clock_period": tm.period, "edge": tm.edge, "sample_before_edge": tm.sample_before,
                        "stop": tm.stop},
           "bench": s, "corners": {}, "inputs": {}}
    sw = s["drivers"]["input_swing_v"]
    for corner in corners:
        b = bench.make_bench(cell, view, corner, build)
        rep["inputs"].update(inputs_of(b, build))
        hi, lo = b.vcc, b.vcc - sw
        src = {}
        for role, (first, events) in kinds.stimulus(c.kind, bits, tm).items():
            p = c.pair(role)
            src[p.true] = bench.ramp_wave(events, first, hi, lo, tm.edge)
            src[p.comp] = bench.ramp_wave([(x, 1 - v) for x, v in events], 1 - first, hi, lo, tm.edge)
        folder = sim_dir(view, build) / cell / f"tran_{corner}"
        r = bench.run_tran(b, folder, src, tm.stop, f["max_step_ps"] * 1e-12)
        a = analyse_tran(r["table"], bits, tm, b.vcc, c)
        a["peaks"] = transient_peaks(b, r["table"])
        a.update({"vcc_v": b.vcc, "seconds": round(r["seconds"], 3),
                  "deck": str(Path(r["deck"]).relative_to(sim_dir(view, build))),
                  "points": len(r["table"]["time"])})
        sine = c.tests.get("sine")
        if sine:
            a["sine"] = run_sine(b, c, sine, sim_dir(view, build) / cell / f"sine_{corner}", f["max_step_ps"])
        rep["corners"][corner] = a
        print(f"tran {cell} {view} {corner}: {len(r['table']['time'])} points in {r['seconds']:.1f} s, "
              f"{len(a['missing'])} expected changes missing")
    return write_json(path, rep)


def run_sine(b: bench.Bench, c: cellreg.Cell, sine: dict, folder: Path, step_ps: float) -> dict:
    """The sine test: a differential sine on the data pair (any clock held at 1), run for
    ``periods`` periods; transition times measured over the periods after ``settle_periods``."""
    try:
        freq = float(sine["freq_ghz"]) * 1e9
        periods, settle = int(sine["periods"]), int(sine["settle_periods"])
    except (KeyError, TypeError, ValueError) as exc:
        raise bench.BenchError(f"{c.folder / 'cell.yaml'}: tests.sine needs freq_ghz, periods, "
                               f"settle_periods: {exc}") from exc
    if not 0 <= settle < periods:
        raise bench.BenchError(f"{c.folder / 'cell.yaml'}: tests.sine: settle_periods must be below periods")
    dp = c.pair("data")
    held = {}
    clk = c.pair("clock")
    if clk is not None:
        held = bench.dc_sources(b, {dp.true: 1, clk.true: 1})
        held.pop(dp.true), held.pop(dp.comp)
    src = bench.sine_sources(b, dp.true, dp.comp, freq, held)
    stop = periods / freq
    r = bench.run_tran(b, folder, src, stop, step_ps * 1e-12)
    t = r["table"]["time"]
    t0 = settle / freq
    ein = edge_time_2080(t, diff(r["table"], dp), t0)
    eout = edge_time_2080(t, diff(r["table"], c.pair("out")), t0)
    return {"freq_hz": freq, "periods": periods, "settle_periods": settle, "input": ein, "output": eout,
            "seconds": round(r["seconds"], 3)}


# ---------------------------------------------------------------------------------------------
NPN = "npn13G2"


def stated_states(cell: str) -> dict[str, dict]:
    """The static states of the template's stated headroom of ``cell`` (``headroom.<cell>.states``,
    written by ``python -m lodeslice.design.headroom --write``): {name: {"inputs": {true pin of an
    input pair: 0|1}, "stored": {held net: 0|1} (where the cell holds)}}, in the template's order."""
    h = config.template().get("headroom", {})
    e = h.get(cell) if isinstance(h, dict) else None
    st = e.get("states") if isinstance(e, dict) else None
    if not isinstance(st, dict) or not st:
        raise bench.BenchError(f"template headroom.{cell}.states missing or empty")
    out = {}
    for name, d in st.items():
        if not isinstance(d, dict) or not isinstance(d.get("inputs"), dict) or \
                not isinstance(d.get("stored", {}), dict):
            raise bench.BenchError(f"template headroom.{cell}.states.{name}: needs inputs (and stored) mappings")
        out[str(name)] = {"inputs": dict(d["inputs"]), "stored": dict(d.get("stored") or {})}
    return out


def stated_state(cell: str) -> dict:
    """The input levels of the first stated state of ``cell``: the state that the DC test, the
    measured table and the report read (``op.json``'s ``state`` and ``corners``)."""
    return dict(next(iter(stated_states(cell).values()))["inputs"])


def op_bench_cells(cell: str) -> tuple[str, dict]:
    """(logic cell of the op bench, the static states it is run at) for ``cell``: itself at its
    stated states, or, for a cell without logic, its probe (``tests.dc.probe``) at the states the
    template states for ``cell`` (its probe's states)."""
    try:
        logic = cellreg.get(cell).bench_cell()
    except cellreg.CellError as exc:
        raise bench.BenchError(str(exc)) from exc
    return logic, stated_states(cell)


def device_nodes(b: bench.Bench) -> dict:
    """For each CDL npn13G2 of the bench's cells: its bench nodes (c, b, e), found in the view's
    netlist by terminal nets, with its CDL nets (``cdl_nets``) and the view's (``nets``)."""
    out = {}
    parts = [(b.logic, b.logic_plain, b.logic_conn, "L")]
    if b.bias is not None:
        parts.append((b.bias, b.bias_spice, b.bias_conn, "B"))
    for c, spice, conn, inst in parts:
        ref_text = netlist.isolate_ground(cdl.convert(c.cdl))
        ref = netlist.devices(ref_text, c.name)
        ext = netlist.devices(spice, c.name)
        n_ref = len([d for d in ref if d.model.lower() == NPN.lower()])
        n_ext = len([d for d in ext if d.model.lower() == NPN.lower()])
        if n_ref != n_ext:
            raise netlist.NetlistError(f"{c.name}: {n_ext} {NPN} in the {b.view} netlist, {n_ref} in the CDL")
        ports = netlist.subckt_ports(spice, c.name)
        m = netlist.match_devices(ref, ext, NPN, ports)
        by_name = {(d.name[1:] if d.name[0] in "xX" else d.name): d for d in ref}
        for name, dev in m.items():
            nets = dict(dev.nets)
            out.setdefault(c.name, {})[name] = {
                t: bench.node_of(nets[t], ports, conn, inst) for t in ("c", "b", "e")}
            out[c.name][name]["nets"] = {t: nets[t] for t in ("c", "b", "e")}
            out[c.name][name]["cdl_nets"] = {t: by_name[name].nets[t] for t in ("c", "b", "e")}
            out[c.name][name]["instance"] = dev.name
    return out


def peak_vectors(b: bench.Bench) -> list[str]:
    """The terminal voltages of every npn13G2 of the bench's logic and bias cells (``device_nodes``)
    that ``bench.tran_vectors`` does not already save, saved by every transient of the bench so
    that ``transient_peaks`` can read them."""
    devs = device_nodes(b)
    have = {v.lower() for v in bench.tran_vectors(b)}       # a vector named twice would be read twice
    return [f"v({n})" for n in sorted({dn[t] for cd in devs.values() for dn in cd.values()
                                       for t in ("c", "b", "e")}) if f"v({n})".lower() not in have]


def transient_peaks(b: bench.Bench, table: dict) -> dict:
    """The largest Vce = V(c) - V(e) and Vbc = V(b) - V(c) of each npn13G2 of the bench's logic and
    bias cells over the whole transient, each with its time: {cell: {device: {vce_max_v, vce_at_s,
    vbc_max_v, vbc_at_s}}} (lode-slice specification, section 2: transient peaks reported beside
    the static figures; the headroom gate shows them)."""
    t = table["time"]
    out: dict = {}
    for cn, dd in device_nodes(b).items():
        for name, dn in dd.items():
            vc, vb, ve = (table[f"v({dn[x]})"] for x in ("c", "b", "e"))
            rec = {}
            for q, ys in (("vce", [c - e for c, e in zip(vc, ve)]), ("vbc", [x - c for x, c in zip(vb, vc)])):
                i = max(range(len(ys)), key=ys.__getitem__)
                rec[f"{q}_max_v"], rec[f"{q}_at_s"] = ys[i], t[i]
            out.setdefault(cn, {})[name] = rec
    return out


def resistor_probes(b: bench.Bench) -> dict:
    """Puts a 0 V source in series with every resistor of the bench's logic and bias cells
    (``bench.insert_resistor_probes``, into ``b``'s netlists) and returns {cell: {CDL name: {probe
    facts, "current": the ngspice vector of its current}}}."""
    out = {}
    b.logic_spice, res = bench.insert_resistor_probes(b.logic_spice, b.logic_plain, b.logic.name)
    out[b.logic.name] = {n: {**r, "current": f"i(v.xl.{r['probe'].lower()})"} for n, r in res.items()}
    if b.bias is not None:
        b.bias_spice, res = bench.insert_resistor_probes(b.bias_spice, b.bias_spice, b.bias.name)
        out[b.bias.name] = {n: {**r, "current": f"i(v.xb.{r['probe'].lower()})"} for n, r in res.items()}
    return out


def net_node(devs: dict, cell: str, net: str) -> str:
    """The bench node of CDL net ``net`` of the bench's logic cell ``cell``: the node of a
    terminal of an npn13G2 on that net (an extracted netlist numbers its inner nets)."""
    for dn in (devs.get(cell) or {}).values():
        for t in ("c", "b", "e"):
            if dn["cdl_nets"][t].lower() == net.lower():
                return dn[t]
    raise bench.BenchError(f"{cell}: no npn13G2 terminal on net {net} to read or force it by")


def state_nodeset(b: bench.Bench, devs: dict, stored: dict) -> dict[str, float]:
    """The ``.nodeset`` of a held state: each held net (a latch's output, level 1) at VCC (1) or
    VCC - input_swing_v (0) of the bench."""
    sw = bench.settings()["drivers"]["input_swing_v"]
    return {net_node(devs, b.logic.name, n): (b.vcc if int(x) else b.vcc - sw) for n, x in stored.items()}


def run_op(cell: str, view: str, corners: list[str], build: Path | None = None, argv=None) -> Path:
    """Every stated static state (``op_bench_cells``) at every corner, one ngspice operating point
    each; a held state is forced by ``.nodeset`` on its held nets (``state_nodeset``) and checked
    after the run: each held net on the side of its complement that the state names (else the run
    fails). Report: ``states`` {name: {inputs, stored, corners: {corner: {...}}}}; ``state`` and
    ``corners`` repeat the first state's (the DC test, the measured table and the report read them)."""
    path = report_path("op", view, cell, build)
    _drop(path)
    logic, states = op_bench_cells(cell)
    first = next(iter(states))
    rep = {"kind": "op", "cell": cell, "view": view, "run": run_info(argv), "bench_logic": logic,
           "state": dict(states[first]["inputs"]), "state_name": first, "corners": {}, "states": {},
           "inputs": {}}
    for name, st in states.items():
        rep["states"][name] = {"inputs": st["inputs"], "stored": st["stored"], "corners": {}}
    for corner in corners:
        b = bench.make_bench(logic, view, corner, build)
        rep["inputs"].update(inputs_of(b, build))
        devs = device_nodes(b)
        res = resistor_probes(b)
        nodes = sorted({dn[t] for cd in devs.values() for dn in cd.values() for t in ("c", "b", "e")})
        probes = [r["current"] for cr_ in res.values() for r in cr_.values()]
        for name, st in states.items():
            ns = state_nodeset(b, devs, st["stored"])
            vals = bench.run_op(b, st["inputs"], sim_dir(view, build) / cell / f"op_{name}_{corner}", nodes,
                                ["vgl", "vccl", "vgb", "vccb", b.tail_current, *probes], nodeset=ns)
            cr = {"vcc_v": b.vcc, "seconds": round(vals["_seconds"], 3), "devices": {},
                  "tail_current_a": vals[b.tail_current], "ground_current_a": vals["i(vgl)"],
                  "supply_current_a": -vals["i(vccl)"],
                  "bias_supply_current_a": -vals["i(vccb)"], "bias_ground_current_a": vals["i(vgb)"]}
            for cn, dd in devs.items():
                for dname, dn in dd.items():
                    vc, vb, ve = (vals[f"v({dn[t]})"] for t in ("c", "b", "e"))
                    # Vce and Vbc are derived from these by the headroom gate (one source of truth)
                    cr["devices"].setdefault(cn, {})[dname] = {
                        "v": {"c": vc, "b": vb, "e": ve}, "nets": dn["nets"], "instance": dn["instance"]}
            # the current of every resistor of the bench's logic and bias cells, into its terminal 1
            # (lode-slice specification, section 2; the current-density gate judges it)
            cr["resistors"] = {cn: {rn: {"i_a": vals[r["current"]], "instance": r["instance"], "nets": r["nets"],
                                         "w_um": r["w_um"], "l_um": r["l_um"]} for rn, r in rr.items()}
                               for cn, rr in res.items()}
            for k in ("tail_current_a",):
                if not math.isfinite(cr[k]):
                    raise parse.ParseError(f"{cell} {name} {corner}: {k} is not finite")
            held = _held(devs, logic, st["stored"], vals)
            if held:
                raise parse.ParseError(f"{cell} {name} {corner}: the operating point does not hold the "
                                       f"stated state: {held}")
            rep["states"][name]["corners"][corner] = cr
            if name == first:
                rep["corners"][corner] = cr
            print(f"op {cell} {view} {name} {corner}: tail {cr['tail_current_a'] * 1e6:.1f} uA "
                  f"in {vals['_seconds']:.2f} s")
    return write_json(path, rep)


def _held(devs: dict, logic: str, stored: dict, vals: dict) -> list[str]:
    """Held nets whose level is not the stated one: a net stated 1 must lie above each net stated 0
    (and the reverse), read from the run's node voltages."""
    v = {n: vals[f"v({net_node(devs, logic, n)})"] for n in stored}
    his = [n for n, x in stored.items() if int(x)]
    los = [n for n, x in stored.items() if not int(x)]
    return [f"{h} ({v[h]:.4f} V) not above {l} ({v[l]:.4f} V)" for h in his for l in los if not v[h] > v[l]]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.sim.runs")
    ap.add_argument("kind", choices=["tran", "op"])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--view", choices=bench.VIEWS, default="pex")
    ap.add_argument("--corners", default=None, help="comma-separated; default: the specification's")
    a = ap.parse_args(argv)
    full = ["python -m lodeslice.sim.runs", *(argv if argv is not None else sys.argv[1:])]
    if a.kind == "tran":
        corners = a.corners.split(",") if a.corners else config.spec()["signoff"]["function"]["corners"]
        p = run_tran(a.cell, a.view, corners, argv=full)
    else:
        corners = a.corners.split(",") if a.corners else op_corners()
        p = run_op(a.cell, a.view, corners, argv=full)
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
