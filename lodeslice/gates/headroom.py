"""Headroom gate (lode-slice specification, section 2; spec headroom).

Reads Vce = V(c) - V(e) and Vbc = V(b) - V(c) of every npn13G2 of a slice from its extracted
operating-point report (``python -m lodeslice.sim.runs op --cell C``: every static input state
that the slice template states for C, ``headroom.<C>.states``, a held state forced by
``.nodeset``) at every corner of the specification (typ, slow, fast, the fast corner's supply
+10 % included). Devices are mapped to their CDL names by their terminal nets (c, b, e), never by
extraction order. Each value must
* match the template's stated value (``headroom.<C>.devices.<device>.<state>``, stated from the
  cell's design equations, lodeslice/design/) within headroom.readback_tol_v, on either side;
* stay at or below headroom.vce_max_v (Vce) and headroom.vbc_forward_max_v (Vbc);
and each stated value must itself lie within those limits. A state, device, corner or stated
value that is missing fails, and so does a stated device that the CDL lacks, a state of the
report that the template does not state, or a report state whose levels differ from the stated
ones. The worst Vce, Vbc and read-back difference (device, state, corner) are reported, overall
and per corner.

Transient peaks (section 2: "reported beside the static figures"): the largest Vce and Vbc of
each device over the function transient (``tran.json``'s ``peaks``, lodeslice/sim/runs.py
``transient_peaks``; for a cell without logic, its probe's transient, where it biases the probe)
are shown beside the static figures. They are reported, not judged: section 2 binds the limits
"at every static state of the cell's inputs" and asks the transient peaks "reported beside the
static figures". A peak past a limit is printed as such, recorded in the verdict
(``transient_past_limit``) and listed on the unmet list (lodeslice/unmet.py), without failing the
gate. A transient report that is missing, or lacks a device's peaks, fails the gate: it cannot
report what section 2 asks it to report.

    python -m lodeslice.gates.headroom --cell C
"""
from __future__ import annotations

import argparse
import sys

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.sim import cdl, netlist, runs
from lodeslice.sim.report import ReportError, load_cell_report, need, num

QUANTITIES = ("vce", "vbc")


def cdl_npns(cell: str) -> list[str]:
    """The npn13G2 of the cell's hand-written CDL (sub-cells flattened), by name."""
    c = cellreg.get(cell)
    devs = netlist.devices(cdl.convert(c.cdl), cell)
    out = [d.name[1:] for d in devs if d.model.lower() == "npn13g2"]
    if not out:
        raise ReportError(f"{cell}: no npn13G2 in its CDL")
    return out


def quantity(dev: dict, q: str, where: str) -> float:
    """Vce = V(c) - V(e) or Vbc = V(b) - V(c) of one device record {v: {c, b, e}}."""
    v = need(dev, "v", where=where)
    c, b, e = (num(need(v, t, where=where), f"{where} V({t})") for t in ("c", "b", "e"))
    if q == "vce":
        return c - e
    if q == "vbc":
        return b - c
    raise ReportError(f"unknown quantity {q}")


def limits() -> dict:
    h = config.spec()["headroom"]
    return {"vce": num(h["vce_max_v"], "vce_max_v"), "vbc": num(h["vbc_forward_max_v"], "vbc_forward_max_v"),
            "tol": num(h["readback_tol_v"], "readback_tol_v")}


def stated_of(cell: str, template: dict | None = None) -> dict:
    """The template's headroom entry of ``cell`` (its ``states`` and ``devices``)."""
    t = template if template is not None else config.template()
    e = need(t, "headroom", cell, where="slice template")
    need(e, "states", where=f"slice template headroom.{cell}")
    need(e, "devices", where=f"slice template headroom.{cell}")
    return e


def _worst() -> dict:
    return {"vce": None, "vbc": None, "readback": None}


def judge(rep: dict, cell: str, stated: dict, devices: list[str] | None = None) -> tuple[list[str], list[str], dict]:
    """Returns (failures, table lines, worst values) of the static figures of ``cell``. Worst
    values: {vce|vbc|readback: (value, where)} overall and ``per_corner`` {corner: {...}}."""
    devices = devices if devices is not None else cdl_npns(cell)
    lim = limits()
    fails, lines = [], []
    worst = _worst()
    worst["per_corner"] = {c: _worst() for c in runs.op_corners()}

    def keep(key, val, where, corner):
        for w in (worst, worst["per_corner"][corner]):
            if w[key] is None or val > w[key][0]:
                w[key] = (val, where)

    if not isinstance(stated, dict) or not isinstance(stated.get("states"), dict) or not stated["states"] \
            or not isinstance(stated.get("devices"), dict):
        return [f"template headroom.{cell}: no states or devices mapping"], lines, worst
    states, sdev = stated["states"], stated["devices"]
    for d in sdev:
        if d not in devices:
            fails.append(f"stated values for {cell}/{d}, which its CDL lacks")
    rstates = rep.get("states") if isinstance(rep.get("states"), dict) else None
    if rstates is None:
        return fails + ["op report: missing states (a report of the one-state format?)"], lines, worst
    for s in rstates:
        if s not in states:
            fails.append(f"op report has state {s}, which the template does not state")
    for s, sd in states.items():
        try:
            rs = need(rstates, s, where="op report states")
        except ReportError as exc:
            fails.append(str(exc))
            continue
        want = {"inputs": (sd or {}).get("inputs"), "stored": (sd or {}).get("stored") or {}}
        got = {"inputs": rs.get("inputs"), "stored": rs.get("stored") or {}}
        if want != got:
            fails.append(f"op report state {s} is {got}, the template states {want}")
            continue
        for c in runs.op_corners():
            try:
                repdevs = need(rs, "corners", c, "devices", cell, where=f"op report state {s}")
            except ReportError as exc:
                fails.append(str(exc))
                continue
            for d in repdevs:
                if d not in devices:
                    fails.append(f"{c} {s}: report has {cell}/{d}, which the CDL lacks")
            for d in devices:
                row = []
                for q in QUANTITIES:
                    w = f"{c} {cell}/{d} {q}"
                    at = f"{w} at {s}"
                    try:
                        m = quantity(need(repdevs, d, where=f"op report {s} {c} {cell}"), q, at)
                    except ReportError as exc:
                        fails.append(str(exc))
                        row.append(f"{q} ?")
                        continue
                    keep(q, m, at, c)
                    if m > lim[q]:
                        fails.append(f"{w} = {m:.4f} V at {s} exceeds the limit {lim[q]} V")
                    try:
                        sv = num(need(sdev, d, s, q, c, where=f"template headroom.{cell}.devices"), at)
                    except ReportError as exc:
                        fails.append(f"{at}: no stated value ({exc})")
                        row.append(f"{q} {m:.3f} (stated ?)")
                        continue
                    if sv > lim[q]:
                        fails.append(f"{at}: stated {sv:.4f} V exceeds the limit {lim[q]} V")
                    diff = m - sv
                    keep("readback", abs(diff), at, c)
                    if abs(diff) > lim["tol"]:
                        fails.append(f"{at} = {m:.4f} V differs from the stated {sv:.4f} V by "
                                     f"{diff * 1e3:+.1f} mV (tolerance {lim['tol'] * 1e3:.0f} mV)")
                    row.append(f"{q} {m:.3f} (stated {sv:.3f})")
                lines.append(f"{c} {s} {cell}/{d}: " + ", ".join(row))
    labels = (("vce", f"Vce (limit {lim['vce']} V)"), ("vbc", f"Vbc (limit {lim['vbc']} V)"),
              ("readback", f"|read-back - stated| (tolerance {lim['tol']} V)"))
    for c in runs.op_corners():
        for k, lab in labels:
            w = worst["per_corner"][c][k]
            if w is not None:
                lines.append(f"worst at {c} {lab}: {w[0]:.4f} V at {w[1]}")
    for k, lab in labels:
        if worst[k] is not None:
            lines.append(f"worst {lab}: {worst[k][0]:.4f} V at {worst[k][1]}")
    return fails, lines, worst


def tran_cell(cell: str) -> str:
    """The cell whose function transient holds ``cell``'s devices: itself, or a dc cell's probe."""
    try:
        return cellreg.get(cell).bench_cell()
    except cellreg.CellError as exc:
        raise ReportError(str(exc)) from exc


def peaks(tran: dict, cell: str, devices: list[str] | None = None) -> tuple[list[str], list[str], dict]:
    """(failures, lines, worst) of the transient peaks of ``cell``'s devices in a tran report (every
    corner of the report's run; at least one). Failures: peaks missing or unreadable. Worst:
    {vce|vbc: (value, where)} and ``past_limit``: the peaks past a limit (reported, not failed)."""
    devices = devices if devices is not None else cdl_npns(cell)
    lim = limits()
    fails, lines, worst = [], [], {"vce": None, "vbc": None, "past_limit": []}
    corners = need(tran, "corners", where="tran report")
    if not isinstance(corners, dict) or not corners:
        return ["tran report: no corners"], lines, worst
    for c, cr in corners.items():
        try:
            pk = need(cr, "peaks", cell, where=f"tran report {c}")
        except ReportError as exc:
            fails.append(f"transient peaks not reported: {exc}")
            continue
        for d in pk:
            if d not in devices:
                fails.append(f"transient {c}: peaks of {cell}/{d}, which the CDL lacks")
        for d in devices:
            row = []
            for q in QUANTITIES:
                w = f"transient {c} {cell}/{d} {q}"
                try:
                    v = num(need(pk, d, f"{q}_max_v", where=f"tran report {c} peaks {cell}"), w)
                    t = num(need(pk, d, f"{q}_at_s", where=f"tran report {c} peaks {cell}"), w)
                except ReportError as exc:
                    fails.append(f"transient peaks not reported: {exc}")
                    row.append(f"{q} ?")
                    continue
                if worst[q] is None or v > worst[q][0]:
                    worst[q] = (v, f"{w} at {t * 1e12:.1f} ps")
                past = v > lim[q]
                if past:
                    worst["past_limit"].append(f"{w} peaks at {v:.4f} V ({t * 1e12:.1f} ps), past the "
                                               f"limit {lim[q]} V")
                row.append(f"{q} peak {v:.3f} at {t * 1e12:.1f} ps" + (" PAST THE LIMIT" if past else ""))
            lines.append(f"transient {c} {cell}/{d}: " + ", ".join(row))
    for q in QUANTITIES:
        if worst[q] is not None:
            lines.append(f"largest transient {q.capitalize()} (reported; limit {lim[q]} V): "
                         f"{worst[q][0]:.4f} V, {worst[q][1]}")
    for x in worst["past_limit"]:
        lines.append(f"REPORTED, NOT JUDGED (section 2 binds the static states): {x}")
    return fails, lines, worst


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.headroom")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    path = runs.report_path("op", "pex", a.cell)
    inputs = [path, config.TEMPLATE_FILE]
    errors = (ReportError, config.ConfigError, cellreg.CellError, OSError, TypeError, ValueError,
              cdl.CdlError, netlist.NetlistError)
    fails, lines, past = [], [], None
    try:
        inputs.append(cellreg.get(a.cell).cdl)
        rep = load_cell_report(path, "op", a.cell, inputs)
        f1, l1, _ = judge(rep, a.cell, stated_of(a.cell))
        fails += f1
        lines += l1
    except errors as exc:
        fails.append(f"{type(exc).__name__}: {exc}")
    try:
        tc = tran_cell(a.cell)
        tpath = runs.report_path("tran", "pex", tc)
        inputs.append(tpath)
        tran = load_cell_report(tpath, "tran", tc, inputs)
        f2, l2, w2 = peaks(tran, a.cell)
        fails += f2
        lines += l2
        past = w2["past_limit"]
    except errors as exc:
        fails.append(f"transient peaks: {type(exc).__name__}: {exc}")
    return verdict.report("headroom", a.cell, fails, lines, str(path), inputs=inputs, view="pex",
                          report=str(path), transient_past_limit=past)


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "headroom", verdict.argv_cells("--cell", [])))
