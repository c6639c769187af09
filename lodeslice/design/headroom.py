"""The stated headroom of every slice (lode-slice specification, section 2: Vce and Vbc of every
npn13G2, at every static input state and every corner, stated from the cell's design equations),
and the command that writes it into the slice template's ``headroom`` section.

States (``states``), by kind:
* latch: each data level x each clock level; where the latch holds (clock low) each stored
  output level besides (D0/D1 x CK1, and D0/D1 x CK0 x Q0/Q1: six states);
* buffer: each data level (two states);
* divider: each clock level x each stored output level (four states; the master's output follows,
  ``divider.stored``);
* dc (a cell without inputs): the states of its probe cell (``tests.dc.probe``), in whose bench
  it is read.
A state names the level (1 or 0) of the true pin of each input pair (``inputs``) and, where the
cell holds, the level of each held net (``stored``; the bench forces it with ``.nodeset``). The
first state is the one that the DC test, the measured table, the report and the cross-check's
independent bench read; the entry repeats its input levels as ``state``.

Figures: ``lodeslice.design.system`` solves the bench's equations (``latch``, ``buffer``,
``divider``, ``bias``) with device inputs from single-device runs of the kit's models
(``devices``); Vce = V(c) - V(e), Vbc = V(b) - V(c), rounded to 1 mV.

    python -m lodeslice.design.headroom            # print the figures and any difference from the template
    python -m lodeslice.design.headroom --write    # write them into template/slice.yaml (headroom:)
"""
from __future__ import annotations

import argparse
import sys

import yaml

from lodeslice import cells as cellreg
from lodeslice import config
from lodeslice.design import divider, system
from lodeslice.design.circuit import DesignError
from lodeslice.sim import bench as simbench

QUANTITIES = ("vce", "vbc")
EQUATIONS = {"latch": "lodeslice/design/latch.py", "buffer": "lodeslice/design/buffer.py",
             "divider": "lodeslice/design/divider.py with lodeslice/design/latch.py",
             "dc": "lodeslice/design/bias.py"}


def corners() -> list[str]:
    return [c["name"] for c in config.spec()["corners"]]


def bench_cell(cell: str) -> str:
    """The logic cell of the bench in which ``cell`` is read: itself, or a dc cell's probe."""
    try:
        return cellreg.get(cell).bench_cell()
    except cellreg.CellError as exc:
        raise DesignError(str(exc)) from exc


def states(cell: str) -> dict[str, dict]:
    """{state name: {"inputs": {pin: 0|1}, "stored": {net: 0|1} (where held)}}, in order."""
    b = bench_cell(cell)
    if b != cell:
        return states(b)
    c = cellreg.get(cell)
    out: dict[str, dict] = {}
    if c.kind == "latch":
        d, k, o = c.pair("data"), c.pair("clock"), c.pair("out")
        for ck in (1, 0):
            for dv in (1, 0):
                if ck:
                    out[f"{d.true}{dv}_{k.true}1"] = {"inputs": {d.true: dv, k.true: 1}}
                else:
                    for q in (1, 0):
                        out[f"{d.true}{dv}_{k.true}0_{o.true}{q}"] = {
                            "inputs": {d.true: dv, k.true: 0}, "stored": {o.true: q, o.comp: 1 - q}}
    elif c.kind == "buffer":
        d = c.pair("data")
        for dv in (1, 0):
            out[f"{d.true}{dv}"] = {"inputs": {d.true: dv}}
    elif c.kind == "divider":
        k, o = c.pair("clock"), c.pair("out")
        for ck in (1, 0):
            for q in (1, 0):
                out[f"{k.true}{ck}_{o.true}{q}"] = {"inputs": {k.true: ck}, "stored": divider.stored(cell, ck, q)}
    else:
        raise DesignError(f"{cell}: no static states for kind {c.kind}")
    return out


def figures(cell: str) -> dict:
    """{device: {state: {vce|vbc: {corner: V}}}} of the cell's npn13G2, from the equations."""
    b = system.bench(bench_cell(cell))
    out: dict = {}
    for name, st in states(cell).items():
        for corner in corners():
            devs = b.solve(corner, st["inputs"], st.get("stored", {}))
            if cell not in devs:
                raise DesignError(f"{cell}: the bench's equations give no devices of it")
            for dev, d in devs[cell].items():
                e = out.setdefault(dev, {}).setdefault(name, {q: {} for q in QUANTITIES})
                e["vce"][corner] = round(d.vce + 0.0, 3)
                e["vbc"][corner] = round(d.vbc + 0.0, 3)
    return out


def entry(cell: str) -> dict:
    """The template's headroom entry of ``cell``."""
    c = cellreg.get(cell)
    st = states(cell)
    figs = figures(cell)
    return {"stated_from": "design_equations",
            "equations": EQUATIONS[c.kind],
            "bench": bench_cell(cell),
            "state": dict(next(iter(st.values()))["inputs"]),
            "states": st,
            "devices": {d: figs[d] for d in sorted(figs, key=_order(cell))}}


def _order(cell: str):
    from lodeslice.design import circuit
    names = [n for n, p in circuit.parts(cell).items() if p.model == circuit.NPN]
    return lambda d: names.index(d) if d in names else len(names)


def slices() -> list[str]:
    """The cells whose npn13G2 headroom the template states: the column's slices (row cells are
    1.2 V CMOS, without npn13G2)."""
    return cellreg.slices()


def section_text(entries: dict[str, dict]) -> str:
    """The ``headroom:`` section as YAML text: one line per device and state."""
    def flow(x) -> str:
        return yaml.safe_dump(x, default_flow_style=True, sort_keys=False, width=10000).strip()
    lines = ["headroom:"]
    for cell, e in entries.items():
        lines.append(f"  {cell}:")
        lines.append(f"    stated_from: {e['stated_from']}")
        lines.append(f"    equations: {e['equations']}")
        lines.append(f"    bench: {e['bench']}")
        lines.append(f"    state: {flow(e['state'])}")
        lines.append("    states:")
        for s, v in e["states"].items():
            lines.append(f"      {s}: {flow(v)}")
        lines.append("    devices:")
        for d, per in e["devices"].items():
            lines.append(f"      {d}:")
            for s, v in per.items():
                lines.append(f"        {s}: {flow(v)}")
    return "\n".join(lines) + "\n"


def write(entries: dict[str, dict], path=None) -> None:
    """Replace the template's ``headroom:`` section (from its line to the next top-level key or the
    end) with ``entries``; the rest of the file is left as it is."""
    path = path or config.TEMPLATE_FILE
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    starts = [i for i, l in enumerate(lines) if l.startswith("headroom:")]
    if len(starts) != 1:
        raise DesignError(f"{path}: {len(starts)} 'headroom:' lines, expected one")
    i = starts[0]
    j = i + 1
    while j < len(lines) and (not lines[j].strip() or lines[j][0] in " #"):
        j += 1
    new = "".join(lines[:i]) + section_text(entries) + "".join(lines[j:])
    if yaml.safe_load(new)["headroom"] != entries:
        raise DesignError("the written headroom section does not read back as computed")
    path.write_text(new)


def differences(cell: str, computed: dict, template: dict | None = None) -> list[str]:
    """Where the template's entry of ``cell`` differs from the equations' (empty: equal)."""
    t = template if template is not None else config.template()
    have = (t.get("headroom") or {}).get(cell)
    if have == computed:
        return []
    if not isinstance(have, dict):
        return [f"{cell}: no headroom entry in the template"]
    out = []
    for k in ("stated_from", "equations", "bench", "state", "states"):
        if have.get(k) != computed[k]:
            out.append(f"{cell}: {k} is {have.get(k)!r}, the equations give {computed[k]!r}")
    hd = have.get("devices") if isinstance(have.get("devices"), dict) else {}
    for d, per in computed["devices"].items():
        for s, qs in per.items():
            for q, cs in qs.items():
                for c, v in cs.items():
                    got = (((hd.get(d) or {}).get(s) or {}).get(q) or {}).get(c)
                    if got != v:
                        out.append(f"{cell}/{d} {s} {q} {c}: template {got}, equations {v}")
    for d in hd:
        if d not in computed["devices"]:
            out.append(f"{cell}/{d}: in the template, not given by the equations")
    return out or [f"{cell}: the entry differs from the equations' in its form"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.design.headroom")
    ap.add_argument("--write", action="store_true", help="write the figures into the template")
    ap.add_argument("--cell", action="append", help="only these cells (default: every slice)")
    a = ap.parse_args(argv)
    cells = a.cell or slices()
    try:
        entries = {c: entry(c) for c in cells}
    except (DesignError, cellreg.CellError, config.ConfigError, simbench.BenchError, OSError) as exc:
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2
    for cell, e in entries.items():
        for d, per in e["devices"].items():
            for s, qs in per.items():
                print(f"{cell} {d:6s} {s:12s} " + "  ".join(
                    f"{q} " + " ".join(f"{c}={qs[q][c]:+.3f}" for c in corners()) for q in QUANTITIES))
    if a.write:
        t = config.load_yaml(config.TEMPLATE_FILE)
        full = dict(t.get("headroom") or {})
        full.update(entries)
        ordered = {c: full[c] for c in slices() if c in full}
        ordered.update({c: v for c, v in full.items() if c not in ordered})
        write(ordered)
        print(f"wrote the headroom of {', '.join(cells)} into {config.TEMPLATE_FILE}")
        return 0
    diffs = [x for c, e in entries.items() for x in differences(c, e)]
    for x in diffs:
        print(f"differs: {x}")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
