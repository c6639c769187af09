"""Headroom gate (lode-slice specification, section 2; spec headroom).

Reads Vce = V(c) - V(e) and Vbc = V(b) - V(c) of every npn13G2 of a slice from its extracted
operating-point report (``python -m lodeslice.sim.runs op --cell C``: the cell's stated static
state, slice template ``headroom.<C>.state``, inputs from the bench's drivers) at every corner of
the specification (typ, slow, fast, the fast corner's supply +10 % included). Devices are mapped
to their CDL names by their terminal nets (c, b, e), never by extraction order. Each value must
* match the template's stated value (``headroom.<C>.devices``) within headroom.readback_tol_v,
  on either side;
* stay at or below headroom.vce_max_v (Vce) and headroom.vbc_forward_max_v (Vbc);
and each stated value must itself lie within those limits. A device, corner or stated value that
is missing fails, and so does a stated device that the CDL lacks. The worst Vce, Vbc and
read-back difference are reported.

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
    """The npn13G2 of the cell's hand-written CDL, by name."""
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
    t = template if template is not None else config.template()
    return need(t, "headroom", cell, "devices", where="slice template")


def judge(rep: dict, cell: str, stated: dict, devices: list[str] | None = None) -> tuple[list[str], list[str], dict]:
    """Returns (failures, table lines, worst values) for the devices of ``cell``."""
    devices = devices if devices is not None else cdl_npns(cell)
    lim = limits()
    fails, lines = [], []
    worst = {"vce": None, "vbc": None, "readback": None}

    def keep(key, val, where):
        if worst[key] is None or val > worst[key][0]:
            worst[key] = (val, where)

    if not isinstance(stated, dict):
        return [f"template headroom.{cell}.devices is not a mapping"], lines, worst
    for d in stated:
        if d not in devices:
            fails.append(f"stated values for {cell}/{d}, which its CDL lacks")
    for c in runs.op_corners():
        try:
            repdevs = need(rep, "corners", c, "devices", cell, where="op report")
        except ReportError as exc:
            fails.append(str(exc))
            continue
        for d in repdevs:
            if d not in devices:
                fails.append(f"{c}: report has {cell}/{d}, which the CDL lacks")
        for d in devices:
            row = []
            for q in QUANTITIES:
                w = f"{c} {cell}/{d} {q}"
                try:
                    m = quantity(need(repdevs, d, where=f"op report {c} {cell}"), q, w)
                except ReportError as exc:
                    fails.append(str(exc))
                    row.append(f"{q} ?")
                    continue
                keep(q, m, w)
                if m > lim[q]:
                    fails.append(f"{w} = {m:.4f} V exceeds the limit {lim[q]} V")
                try:
                    s = num(need(stated, d, q, c, where=f"template headroom.{cell}.devices"), w)
                except ReportError as exc:
                    fails.append(f"{w}: no stated value ({exc})")
                    row.append(f"{q} {m:.3f} (stated ?)")
                    continue
                if s > lim[q]:
                    fails.append(f"{w}: stated {s:.4f} V exceeds the limit {lim[q]} V")
                diff = m - s
                keep("readback", abs(diff), w)
                if abs(diff) > lim["tol"]:
                    fails.append(f"{w} = {m:.4f} V differs from the stated {s:.4f} V by "
                                 f"{diff * 1e3:+.1f} mV (tolerance {lim['tol'] * 1e3:.0f} mV)")
                row.append(f"{q} {m:.3f} (stated {s:.3f})")
            lines.append(f"{c} {cell}/{d}: " + ", ".join(row))
    for k, lab in (("vce", f"Vce (limit {lim['vce']} V)"), ("vbc", f"Vbc (limit {lim['vbc']} V)"),
                   ("readback", f"|read-back - stated| (tolerance {lim['tol']} V)")):
        if worst[k] is not None:
            lines.append(f"worst {lab}: {worst[k][0]:.4f} V at {worst[k][1]}")
    return fails, lines, worst


def measured_table(rep: dict, cell: str, devices: list[str] | None = None) -> dict:
    """{device: {vce|vbc: {corner: value}}} read back from an op report (for the report's table)."""
    devices = devices if devices is not None else cdl_npns(cell)
    out: dict = {}
    for d in devices:
        for q in QUANTITIES:
            for c in runs.op_corners():
                v = quantity(need(rep, "corners", c, "devices", cell, d, where="op report"), q, f"{c} {d}")
                out.setdefault(d, {}).setdefault(q, {})[c] = v
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.headroom")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    path = runs.report_path("op", "pex", a.cell)
    inputs = [path, config.TEMPLATE_FILE]
    try:
        inputs.append(cellreg.get(a.cell).cdl)
        rep = load_cell_report(path, "op", a.cell, inputs)
        fails, lines, _ = judge(rep, a.cell, stated_of(a.cell))
    except (ReportError, config.ConfigError, cellreg.CellError, OSError, TypeError, ValueError,
            cdl.CdlError, netlist.NetlistError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    return verdict.report("headroom", a.cell, fails, lines, str(path), inputs=inputs, view="pex",
                          report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "headroom", verdict.argv_cells("--cell", [])))
