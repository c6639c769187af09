"""Headroom gate (lode-slice specification, section 2; spec headroom).

Reads Vce = V(c) - V(e) and Vbc = V(b) - V(c) of every npn13G2 of cml_latch and bias_ref from
the extracted operating point (``python -m lodeslice.sim.runs op``: template
headroom.operating_point, D=1, CK=1, inputs from the bench's drivers) at every corner of the
specification (typ, slow, fast, the fast corner's supply +10 % included). Devices are mapped to
their CDL names by their terminal nets (c, b, e), never by extraction order. Each value must
* match the template's stated value (template headroom.devices) within headroom.readback_tol_v,
  on either side;
* stay at or below headroom.vce_max_v (Vce) and headroom.vbc_forward_max_v (Vbc);
and each stated value must itself lie within those limits. A device, corner or stated value that
is missing fails. The worst Vce, Vbc and read-back difference are reported.

    python -m lodeslice.gates.headroom [--view pex|pre] [--report PATH] [--template PATH | --stated PATH]
    python -m lodeslice.gates.headroom --write-stated [--view pex]   # print the measured table
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import yaml

from lodeslice import config, verdict
from lodeslice.sim import bench, cdl, netlist, runs
from lodeslice.sim.report import ReportError, load, need, num

CELLS = (bench.LATCH, bench.BIAS)
QUANTITIES = ("vce", "vbc")


def cdl_npns() -> dict[str, list[str]]:
    """The npn13G2 of each cell's hand-written CDL, by name."""
    out = {}
    for cell in CELLS:
        devs = netlist.devices(cdl.convert(config.CELLS_DIR / cell / f"{cell}.cdl"), cell)
        out[cell] = [d.name[1:] for d in devs if d.model.lower() == "npn13g2"]
        if not out[cell]:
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


def judge(rep: dict, stated: dict, devices: dict[str, list[str]] | None = None) -> tuple[list[str], list[str], dict]:
    """Returns (failures, table lines, worst values)."""
    devices = devices or cdl_npns()
    lim = limits()
    fails, lines = [], []
    worst = {"vce": None, "vbc": None, "readback": None}

    def keep(key, val, where):
        if worst[key] is None or val > worst[key][0]:
            worst[key] = (val, where)

    corners = runs.op_corners()
    if not isinstance(stated, dict):
        fails.append("template headroom.devices is not a mapping")
        return fails, lines, worst
    for cell in stated:
        if cell not in devices:
            fails.append(f"stated values for unknown cell {cell}")
            continue
        for d in stated[cell] or {}:
            if d not in devices[cell]:
                fails.append(f"stated values for {cell}/{d}, which its CDL lacks")
    for c in corners:
        try:
            repdevs = need(rep, "corners", c, "devices", where="op report")
        except ReportError as exc:
            fails.append(str(exc))
            continue
        for cell in repdevs:
            for d in repdevs[cell]:
                if cell not in devices or d not in devices[cell]:
                    fails.append(f"{c}: report has {cell}/{d}, which the CDL lacks")
        for cell in CELLS:
            for d in devices[cell]:
                row = []
                for q in QUANTITIES:
                    w = f"{c} {cell}/{d} {q}"
                    try:
                        m = quantity(need(repdevs, cell, d, where=f"op report {c}"), q, w)
                    except ReportError as exc:
                        fails.append(str(exc))
                        row.append(f"{q} ?")
                        continue
                    keep(q, m, w)
                    if m > lim[q]:
                        fails.append(f"{w} = {m:.4f} V exceeds the limit {lim[q]} V")
                    try:
                        s = num(need(stated, cell, d, q, c, where="template headroom.devices"), w)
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


def stated_table(rep: dict, devices: dict[str, list[str]] | None = None) -> dict:
    """The measured table in the template's format (headroom.devices), rounded to 1 mV."""
    devices = devices or cdl_npns()
    out: dict = {}
    for cell in CELLS:
        for d in devices[cell]:
            for q in QUANTITIES:
                for c in runs.op_corners():
                    v = quantity(need(rep, "corners", c, "devices", cell, d, where="op report"), q, f"{c} {d}")
                    out.setdefault(cell, {}).setdefault(d, {}).setdefault(q, {})[c] = round(v, 3)
    return out


def format_stated(table: dict) -> str:
    lines = ["  devices:"]
    for cell, devs in table.items():
        lines.append(f"    {cell}:")
        for d, qs in devs.items():
            parts = []
            for q, cs in qs.items():
                parts.append(f"{q}: {{" + ", ".join(f"{c}: {v:.3f}" for c, v in cs.items()) + "}")
            lines.append(f"      {d}: {{" + ", ".join(parts) + "}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.headroom")
    ap.add_argument("--view", choices=bench.VIEWS, default="pex")
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--template", type=Path, default=None, help="template with the stated values")
    ap.add_argument("--stated", type=Path, default=None,
                    help="YAML file whose 'devices' mapping holds the stated values (instead of the template's)")
    ap.add_argument("--write-stated", action="store_true",
                    help="print the measured Vce/Vbc table in the template's format and exit")
    a = ap.parse_args(argv)
    path = a.report or runs.report_path("op", a.view)
    if a.write_stated:
        try:
            rep = load(path, "op")
            print(f"# measured from {path} ({rep.get('view')} view, run {rep.get('run', {}).get('git_commit')}, "
                  f"{rep.get('run', {}).get('date')}); paste under headroom: in template/slice.yaml")
            print(format_stated(stated_table(rep)), end="")
            return 0
        except (ReportError, OSError) as exc:
            print("FAIL", exc)
            return 1
    try:
        if a.stated:
            if not a.stated.is_file():
                raise ReportError(f"missing stated values {a.stated}")
            try:
                stated = need(yaml.safe_load(a.stated.read_text()), "devices", where=str(a.stated))
            except yaml.YAMLError as exc:
                raise ReportError(f"{a.stated}: not valid YAML: {exc}") from exc
        else:
            t = config.load_template(a.template) if a.template else config.template()
            stated = need(t, "headroom", "devices", where="template")
        fails, lines, _ = judge(load(path, "op"), stated)
    except (ReportError, config.ConfigError, OSError, TypeError, ValueError, cdl.CdlError,
            netlist.NetlistError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    for l in lines:
        print(l)
    for x in fails:
        print("FAIL", x)
    print(f"headroom gate ({path}):", "FAIL" if fails else "PASS")
    for cell in ("cml_latch", "bias_ref"):
        mine = [x for x in fails if cell in x or not any(c in x for c in ("cml_latch", "bias_ref"))]
        verdict.record("headroom", cell, not mine, "; ".join(mine) or "every device within", view=a.view,
                       report=str(path))
    return 1 if fails else 0


if __name__ == "__main__" and "--write-stated" in sys.argv:
    sys.exit(main())                      # no verdict: prints the measured table
elif __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "headroom", ["cml_latch", "bias_ref"]))
