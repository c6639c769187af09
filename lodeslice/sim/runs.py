"""The simulation runs behind the gates; each writes one JSON report that the gates judge.

* ``tran``: the function transient of cml_latch (biased by bias_ref) at each corner of
  signoff.function; Q, QB, D, DB sampled at the stated times, D->Q and CK->Q events, the latch's
  supply and ground currents. Report: ``$(BUILD)/sim/<view>/tran.json``.
* ``op``: the stated operating point (template headroom.operating_point: D=1, CK=1) at typ, slow
  and fast; the terminal voltages of every npn13G2 of cml_latch and bias_ref (mapped to the CDL's
  devices by their terminal nets, never by order) and the latch's tail current.
  Report: ``$(BUILD)/sim/<view>/op.json``.

    python -m lodeslice.sim.runs tran|op [--view pex|pre] [--corners typ,slow]
"""
from __future__ import annotations

import argparse
import datetime as _dt
import json
import subprocess
import sys
from pathlib import Path

from lodeslice import config
from lodeslice.sim import bench, cdl, netlist, parse

def op_corners() -> list[str]:
    """Headroom and the DC test run at every corner of the specification (section 4)."""
    return [c["name"] for c in config.spec()["corners"]]


def run_info(argv: list[str] | None = None) -> dict:
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=config.REPO, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=config.REPO, capture_output=True,
                               text=True).stdout.strip() != ""
    except OSError:
        commit, dirty = "unknown", True
    return {"command": " ".join(argv if argv is not None else sys.argv),
            "git_commit": commit + ("+dirty" if dirty else ""),
            "date": _dt.datetime.now(_dt.timezone.utc).isoformat(timespec="seconds")}


def sim_dir(view: str, build: Path | None = None) -> Path:
    return (Path(build) if build else config.BUILD) / "sim" / view


def report_path(kind: str, view: str, build: Path | None = None) -> Path:
    return sim_dir(view, build) / f"{kind}.json"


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


def _first_crossing(cr: list[tuple[float, int]], t0: float, t1: float) -> tuple[float, int] | None:
    hits = [c for c in cr if t0 <= c[0] <= t1]
    return hits[0] if hits else None


def analyse_tran(table: dict, bits: list[int], tm: bench.Timing, vcc: float) -> dict:
    t = table["time"]
    q, qb = table["v(q)"], table["v(qb)"]
    d, db = table["v(d)"], table["v(db)"]
    ck, ckb = table["v(ck)"], table["v(ckb)"]
    vq = [a - b for a, b in zip(q, qb)]
    vd = [a - b for a, b in zip(d, db)]
    vck = [a - b for a, b in zip(ck, ckb)]
    samples = []
    for k in range(len(bits)):
        ts = tm.sample_time(k)
        samples.append({"k": k, "t_s": ts, "phase": "transparent" if k % 2 == 0 else "hold",
                        "d": bits[k], "vq": parse.interp(t, q, ts), "vqb": parse.interp(t, qb, ts)})
    cq, cd, cck = parse.crossings(t, vq), parse.crossings(t, vd), parse.crossings(t, vck)
    d2q, ck2q = [], []
    for k in range(len(bits)):
        if k % 2 == 0:
            # transparent: a D edge at bit_time(k) moves Q before the falling clock edge
            din = _first_crossing(cd, tm.bit_time(k) - tm.edge, tm.bit_time(k) + tm.edge)
            if din is None:
                continue
            out = _first_crossing(cq, din[0], tm.edge_time(k))
            if out is None or out[1] != din[1]:
                continue
            d2q.append({"k": k, "t_in_s": din[0], "t_out_s": out[0], "delay_s": out[0] - din[0],
                        "sense": "rise" if out[1] > 0 else "fall"})
        else:
            # rising clock edge k: Q moves to D if the held value differs
            cin = _first_crossing(cck, tm.edge_time(k) - tm.edge, tm.edge_time(k) + tm.edge)
            if cin is None or cin[1] < 0:
                continue
            out = _first_crossing(cq, cin[0], tm.bit_time(k + 1))
            if out is None:
                continue
            ck2q.append({"k": k, "t_in_s": cin[0], "t_out_s": out[0], "delay_s": out[0] - cin[0],
                         "sense": "rise" if out[1] > 0 else "fall"})
    t0, t1 = tm.period, tm.stop
    i_vcc = _avg(t, [-x for x in table["i(vccl)"]], t0, t1)
    i_gnd = _avg(t, table["i(vgl)"], t0, t1)
    return {"samples": samples, "d_to_q": d2q, "ck_to_q": ck2q,
            "latch_supply_current_a": i_vcc, "latch_ground_current_a": i_gnd,
            "latch_power_w": i_vcc * vcc, "average_window_s": [t0, t1]}


def run_tran(view: str, corners: list[str], build: Path | None = None, argv=None) -> Path:
    _drop(report_path("tran", view, build))
    s = bench.settings()
    f = s["function"]
    tm = bench.timing(s)
    rep = {"kind": "tran", "cell": bench.LATCH, "view": view, "run": run_info(argv),
           "sequence": {"generator": f"random.Random({f['seed']}).getrandbits({f['bits']}), MSB first",
                        "seed": f["seed"], "bits": f["bits"],
                        "value": "".join(map(str, bench.sequence(f["seed"], f["bits"])))},
           "timing_s": {"clock_period": tm.period, "edge": tm.edge, "sample_before_edge": tm.sample_before,
                        "stop": tm.stop},
           "bench": s, "corners": {}}
    for c in corners:
        b = bench.make_bench(view, c, build)
        folder = sim_dir(view, build) / f"tran_{c}"
        r = bench.run_function(b, folder)
        a = analyse_tran(r["table"], r["bits"], r["timing"], r["vcc"])
        a.update({"vcc_v": r["vcc"], "seconds": round(r["seconds"], 3),
                  "deck": str(Path(r["deck"]).relative_to(sim_dir(view, build))),
                  "points": len(r["table"]["time"])})
        rep["corners"][c] = a
        print(f"tran {view} {c}: {len(r['table']['time'])} points in {r['seconds']:.1f} s")
    return write_json(report_path("tran", view, build), rep)


# ---------------------------------------------------------------------------------------------
NPN = "npn13G2"


def device_nodes(b: bench.Bench) -> dict:
    """For each CDL npn13G2 of cml_latch and bias_ref: its bench nodes (c, b, e), found in the
    view's netlist by terminal nets."""
    out = {}
    for cell, spice, conn, inst in ((bench.LATCH, b.latch_spice, b.latch_conn, "L"),
                                    (bench.BIAS, b.bias_spice, b.bias_conn, "B")):
        ref_text = netlist.isolate_ground(cdl.convert(config.CELLS_DIR / cell / f"{cell}.cdl"))
        ref = netlist.devices(ref_text, cell)
        ext = netlist.devices(spice, cell)
        n_ref = len([d for d in ref if d.model.lower() == NPN.lower()])
        n_ext = len([d for d in ext if d.model.lower() == NPN.lower()])
        if n_ref != n_ext:
            raise netlist.NetlistError(f"{cell}: {n_ext} {NPN} in the {b.view} netlist, "
                                       f"{n_ref} in the CDL")
        m = netlist.match_devices(ref, ext, NPN)
        ports = netlist.subckt_ports(spice, cell)
        for name, dev in m.items():
            out.setdefault(cell, {})[name] = {
                t: bench.node_of(dev.nets[t], ports, conn, inst) for t in ("c", "b", "e")}
            out[cell][name]["nets"] = {t: dev.nets[t] for t in ("c", "b", "e")}
            out[cell][name]["instance"] = dev.name
    return out


def run_op(view: str, corners: list[str], build: Path | None = None, argv=None) -> Path:
    _drop(report_path("op", view, build))
    rep = {"kind": "op", "view": view, "run": run_info(argv),
           "operating_point": config.template()["headroom"]["operating_point"], "corners": {}}
    for c in corners:
        b = bench.make_bench(view, c, build)
        devs = device_nodes(b)
        nodes = sorted({dn[t] for cell in devs.values() for dn in cell.values() for t in ("c", "b", "e")})
        currents = ["vgl", "vccl", "vgb", "vccb"]
        vals = bench.run_op(b, sim_dir(view, build) / f"op_{c}", nodes, currents)
        cr = {"vcc_v": b.vcc, "seconds": round(vals["_seconds"], 3), "devices": {},
              "tail_current_a": vals["i(vgl)"], "latch_supply_current_a": -vals["i(vccl)"],
              "bias_supply_current_a": -vals["i(vccb)"], "bias_ground_current_a": vals["i(vgb)"]}
        for cell, dd in devs.items():
            for name, dn in dd.items():
                vc, vb, ve = (vals[f"v({dn[t]})"] for t in ("c", "b", "e"))
                # Vce and Vbc are derived from these by the headroom gate (one source of truth)
                cr["devices"].setdefault(cell, {})[name] = {
                    "v": {"c": vc, "b": vb, "e": ve},
                    "nets": dn["nets"], "instance": dn["instance"]}
        rep["corners"][c] = cr
        print(f"op {view} {c}: tail {vals['i(vgl)'] * 1e6:.1f} uA in {vals['_seconds']:.2f} s")
    return write_json(report_path("op", view, build), rep)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.sim.runs")
    ap.add_argument("kind", choices=["tran", "op"])
    ap.add_argument("--view", choices=bench.VIEWS, default="pex")
    ap.add_argument("--corners", default=None, help="comma-separated; default: the specification's")
    a = ap.parse_args(argv)
    full = ["python -m lodeslice.sim.runs", *(argv if argv is not None else sys.argv[1:])]
    if a.kind == "tran":
        corners = a.corners.split(",") if a.corners else config.spec()["signoff"]["function"]["corners"]
        p = run_tran(a.view, corners, argv=full)
    else:
        corners = a.corners.split(",") if a.corners else op_corners()
        p = run_op(a.view, corners, argv=full)
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
