"""Toggle gate: a divider's maximum toggle rate after extraction (lode-slice specification,
section 8: ``cml_div2_max_toggle_ghz`` per corner, ``cml_div2_ghz_per_mw_min``; the figures the
cell's description names under ``figures:`` max_toggle and ghz_per_mw).

Judges the search report of ``python -m lodeslice.sim.toggle --cell C`` (method: that module's
docstring) at each corner of signoff.function (typ, slow), from the recorded numbers of each run,
never from the search's own verdicts:
* every run is decided again by ``toggle.divides`` (one output period per two input periods over
  the counted window, amplitude at or above the floor); a run whose recorded verdict differs, a
  grid point missing or run twice, more runs than ``max_runs``, an undecided search, or a report
  whose settings differ from the cell's are failures of the gate;
* the rate is recomputed: the highest run frequency below which every run divided; the first
  failing run above it must lie within ``resolution_ghz`` (or every grid point divided: the rate
  is then at least the grid's top, written so); a report whose rate differs fails;
* the band starts at the specification's lower end: section 8 states the figure as "divides
  correctly from 1 GHz up to this" (the comment of ``figures.cml_div2_max_toggle_ghz`` in
  spec.yaml, read by ``band_floor_ghz``); a corner whose lowest run lies above that lower end fails
  the gate, whatever the cell's grid says, for a rate measured from there up is not that figure;
* every failing run below a passing one is a gap in the band, named with its reason;
* power: the divider's own supply power at the rate's run; GHz per mW = rate / that power.
A figure of section 8 that the rate or GHz per mW does not reach is named as a miss in the
verdict and goes on the unmet list with its value and run (section 8: an unmet figure is a row of
that list); it does not fail the gate, which judges that the figure was measured. A gap is named
the same way.

    python -m lodeslice.gates.toggle --cell C
"""
from __future__ import annotations

import argparse
import re
import sys

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.sim import bench, runs, toggle
from lodeslice.sim.report import ReportError, load_cell_report, need, num

EPS_GHZ = 1e-6


def corners() -> list[str]:
    return list(config.spec()["signoff"]["function"]["corners"])


def targets(c: cellreg.Cell) -> dict:
    """{role: (figure key, {corner: value})} of the toggle figures the cell names."""
    out = {}
    for role in ("max_toggle", "ghz_per_mw"):
        key, v = c.figure(role)
        if not isinstance(v, dict):
            raise ReportError(f"figure {key} is not a table of corners")
        out[role] = (key, {k: num(x, f"{key}.{k}") for k, x in v.items()})
    return out


_FLOOR = re.compile(r"\bfrom ([0-9]+(?:\.[0-9]+)?) GHz up\b")


def band_floor_ghz(key: str, spec_text: str | None = None) -> float:
    """The lower end of the band in which a toggle figure must divide, from the specification's
    statement of the figure (section 8: "divides correctly from 1 GHz up to this", the comment on
    the figure's line of spec.yaml). A figure whose line states no lower end raises ReportError."""
    text = config.SPEC_FILE.read_text() if spec_text is None else spec_text
    line = next((ln for ln in text.splitlines() if re.match(rf"\s*{re.escape(key)}\s*:", ln)), None)
    if line is None:
        raise ReportError(f"the specification has no figure {key}")
    m = _FLOOR.search(line)
    if m is None:
        raise ReportError(f"the specification's figure {key} states no lower end ('from N GHz up')")
    return float(m.group(1))


def judge_corner(cr: dict, st: dict, corner: str, floor_ghz: float) -> tuple[list[str], list[str], list[str], dict]:
    """(failures, misses, lines, figures) of one corner's search; ``floor_ghz``: the lower end of
    the band (``band_floor_ghz``)."""
    fails, misses, lines = [], [], []
    pts = need(cr, "points", where=f"toggle {corner}")
    if not isinstance(pts, list) or not pts:
        return [f"{corner}: no runs"], [], [], {}
    grid = [float(g) for g in st["grid_ghz"]]
    seen = []
    for i, p in enumerate(pts):
        w = f"{corner} run {i + 1}"
        ghz = num(need(p, "ghz", where=w), f"{w} ghz")
        for k in ("out_crossings", "amplitude_v", "power_w"):
            need(p, k, where=w)
        num(p["amplitude_v"], f"{w} amplitude"), num(p["power_w"], f"{w} power")
        if not isinstance(p["out_crossings"], int):
            raise ReportError(f"{w}: out_crossings {p['out_crossings']!r} is not a count")
        ok, why = toggle.divides(p, st)
        if need(p, "divides", where=w) is not ok:
            fails.append(f"{w} at {ghz:g} GHz: recorded {'divides' if p['divides'] else 'fails'}, but its "
                         f"numbers say {'divides' if ok else 'fails'} ({why})")
        seen.append((ghz, ok, why, p))
    grid_runs = [g for g, _, _, p in seen if p.get("phase") == "grid"]
    for g in grid:
        n = sum(1 for x in grid_runs if abs(x - g) < EPS_GHZ)
        if n != 1:
            fails.append(f"{corner}: grid point {g:g} GHz run {n} times, expected once")
    if len(seen) > int(st["max_runs"]):
        fails.append(f"{corner}: {len(seen)} runs, more than max_runs {st['max_runs']}")
    if cr.get("undecided"):
        fails.append(f"{corner}: search undecided: {cr['undecided']}")
    order = sorted(seen, key=lambda x: x[0])
    if order[0][0] > floor_ghz + EPS_GHZ:
        fails.append(f"{corner}: the lowest run is at {order[0][0]:g} GHz, above the lower end of the "
                     f"band, {floor_ghz:g} GHz (lode-slice specification, section 8: divides correctly "
                     f"from {floor_ghz:g} GHz up)")
    rate, first_fail = None, None
    for g, ok, why, p in order:
        if not ok:
            first_fail = (g, why)
            break
        rate = (g, p)
    top_pass = max((g for g, ok, _, _ in seen if ok), default=None)
    gaps = [(g, why) for g, ok, why, _ in order if not ok and top_pass is not None and g < top_pass]
    for g, why in gaps:
        misses.append(f"{corner}: gap in the band at {g:g} GHz ({why}) below the passing "
                      f"{top_pass:g} GHz")
    figs: dict = {"gaps_ghz": [g for g, _ in gaps]}
    if rate is None:
        misses.append(f"{corner}: does not divide at the lowest run, {order[0][0]:g} GHz ({order[0][2]})")
        figs.update(rate_ghz=0.0, bounded=True)
    else:
        rg, rp = rate
        bounded = first_fail is not None
        if bounded and first_fail[0] - rg > float(st["resolution_ghz"]) + EPS_GHZ and not cr.get("undecided"):
            fails.append(f"{corner}: the rate lies between {rg:g} and {first_fail[0]:g} GHz, wider than "
                         f"the resolution {st['resolution_ghz']} GHz")
        stated = cr.get("rate_ghz")
        if stated is None or abs(num(stated, f"{corner} rate_ghz") - rg) > EPS_GHZ:
            fails.append(f"{corner}: the report's rate {stated} GHz differs from its runs' {rg:g} GHz")
        pw = num(rp["power_w"], f"{corner} power") * 1e3
        if not pw > 0:
            fails.append(f"{corner}: power {pw} mW at the rate is not positive")
            pw = float("nan")
        figs.update(rate_ghz=rg, bounded=bounded, power_mw=round(pw, 4),
                    ghz_per_mw=round(rg / pw, 3) if pw == pw else None,
                    first_fail_ghz=first_fail[0] if first_fail else None)
        lines.append(f"{corner}: divides from {order[0][0]:g} GHz up to {'at least ' if not bounded else ''}"
                     f"{rg:g} GHz" + (f" (fails at {first_fail[0]:g} GHz: {first_fail[1]})" if first_fail else "")
                     + f"; power {pw:.3f} mW there, {rg / pw:.2f} GHz/mW; {len(seen)} runs")
    return fails, misses, lines, figs


def judge(rep: dict, c: cellreg.Cell) -> tuple[list[str], list[str], list[str], dict]:
    """(failures, misses, lines, figures per corner) of a toggle report."""
    fails, misses, lines, figs = [], [], [], {}
    if rep.get("cell") != c.name:
        return [f"the report is of cell {rep.get('cell')!r}, not {c.name}"], [], [], {}
    st = toggle.settings(c)
    if need(rep, "settings", where="toggle report") != st:
        return ["the report's search settings differ from the cell's tests.toggle (stale report?)"], [], [], {}
    sw = bench.settings()["drivers"]["input_swing_v"]
    if num(need(rep, "input", "swing_v", where="toggle report"), "input swing") != sw:
        return ["the report's input swing differs from the bench's (stale report?)"], [], [], {}
    tg = targets(c)
    floor = band_floor_ghz(tg["max_toggle"][0])
    for corner in corners():
        try:
            cr = need(rep, "corners", corner, where="toggle report")
            f, m, l, fg = judge_corner(cr, st, corner, floor)
        except ReportError as exc:
            fails.append(str(exc))
            continue
        fails += f
        misses += m
        lines += l
        figs[corner] = fg
        if "rate_ghz" not in fg:
            continue
        key, tv = tg["max_toggle"]
        if corner in tv:
            fg["target_ghz"] = tv[corner]
            if fg["rate_ghz"] < tv[corner]:
                misses.append(f"{corner}: {key} {fg['rate_ghz']:g} GHz below the target {tv[corner]:g} GHz")
        key, tv = tg["ghz_per_mw"]
        if corner in tv:
            fg["target_ghz_per_mw"] = tv[corner]
            if fg.get("ghz_per_mw") is None or fg["ghz_per_mw"] < tv[corner]:
                misses.append(f"{corner}: {key} {fg.get('ghz_per_mw')} GHz/mW below the target {tv[corner]:g}")
    return fails, misses, lines, figs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.toggle")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    path = runs.report_path("toggle", "pex", a.cell)
    inputs = [path]
    misses, figs = [], {}
    try:
        c = cellreg.get(a.cell)
        inputs += [c.folder / "cell.yaml", bench.BENCH_FILE]
        rep = load_cell_report(path, "toggle", a.cell, inputs)
        fails, misses, lines, figs = judge(rep, c)
    except (ReportError, toggle.ToggleError, cellreg.CellError, bench.BenchError, OSError, TypeError,
            ValueError, KeyError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    for m in misses:
        lines.append(f"MISS {m}")
    return verdict.report("toggle", a.cell, fails, lines, str(path), inputs=inputs, view="pex",
                          report=str(path), misses=misses, figures=figs)


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "toggle", verdict.argv_cells("--cell", [])))
