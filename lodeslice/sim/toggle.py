"""Maximum toggle rate of a divider after extraction (lode-slice specification, section 8:
``cml_div2_max_toggle_ghz``, ``cml_div2_ghz_per_mw_min``).

Bench: the divider's usual bench (``lodeslice.sim.bench``: biased by its bias cell, its clock pair
driven through its driver cell, cml_buf), the driver's data pair taking a differential sine of
the bench's input swing (``drivers.input_swing_v``: high VCC, low VCC - swing, so an amplitude
of half the swing per side) at frequency f. The settings are the cell's ``tests.toggle``
(cells/<cell>/cell.yaml).

One run at f: a transient of 2 * (settle_out_periods + count_out_periods) input periods and a
half, the step at most one input period over ``steps_per_input_period`` (a count). In the window
of 2 * count_out_periods input periods after the 2 * settle_out_periods first ones, the run
records the crossings of the output pair (Q - QB) and of the divider's clock pins, the smallest
excursion of Q - QB from zero between two of its crossings (the amplitude), and the divider's own
supply power (its VCC only: bias and driver have supplies of their own). ``divides`` decides a
run from those numbers alone: exactly one output period per two input periods (2 * count output
crossings in the window, nothing more or less) and an amplitude at or above the floor.

The search, per corner: every frequency of the fixed grid (``grid_ghz``, 1 GHz first) is run
(in parallel, one run folder and one ngspice thread each). The rate is then bounded by the
highest grid point below which every grid point divides and the first grid point that does not;
bisection between those two runs until they are ``resolution_ghz`` apart. The whole search is
bounded by ``max_runs`` runs (a count, never a time): a search that would need more is recorded
as undecided, which the gate fails. The rate is the highest frequency below which every run (grid
and bisection) divided. A grid point above the first failure that divides again is recorded
(a band above a gap), never skipped; the gate names every failing point below a passing one.

Report: ``$(BUILD)/sim/pex/<cell>/toggle.json``; ``lodeslice.gates.toggle`` judges it.

    python -m lodeslice.sim.toggle --cell C [--corners typ,slow] [--jobs N]
"""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config
from lodeslice.sim import bench, parse, runs


class ToggleError(RuntimeError):
    pass


SETTINGS = ("grid_ghz", "resolution_ghz", "max_runs", "settle_out_periods", "count_out_periods",
            "amplitude_floor_mv", "steps_per_input_period")


def settings(c: cellreg.Cell) -> dict:
    """The cell's ``tests.toggle``, every field present and of its kind, the grid rising."""
    where = f"{c.folder / 'cell.yaml'}: tests.toggle"
    t = c.tests.get("toggle")
    if not isinstance(t, dict):
        raise ToggleError(f"{where} missing")
    missing = [k for k in SETTINGS if t.get(k) is None]
    if missing:
        raise ToggleError(f"{where} lacks {missing}")
    g = t["grid_ghz"]
    if not isinstance(g, list) or len(g) < 2 or not all(isinstance(x, (int, float)) and x > 0 for x in g):
        raise ToggleError(f"{where}: grid_ghz must be a list of positive frequencies")
    if any(b <= a for a, b in zip(g, g[1:])):
        raise ToggleError(f"{where}: grid_ghz must rise")
    for k in ("max_runs", "settle_out_periods", "count_out_periods", "steps_per_input_period"):
        if not isinstance(t[k], int) or t[k] < 1:
            raise ToggleError(f"{where}: {k} must be a positive whole number")
    for k in ("resolution_ghz", "amplitude_floor_mv"):
        if not isinstance(t[k], (int, float)) or t[k] <= 0:
            raise ToggleError(f"{where}: {k} must be positive")
    if t["max_runs"] < len(g):
        raise ToggleError(f"{where}: max_runs {t['max_runs']} is below the grid's {len(g)} points")
    return dict(t)


def divides(point: dict, st: dict) -> tuple[bool, str]:
    """Whether one run divided by 2, from its recorded numbers alone (the search and the gate
    both call this). Returns (verdict, the reason in words)."""
    n = int(st["count_out_periods"])
    want = 2 * n
    got = point["out_crossings"]
    amp_mv = point["amplitude_v"] * 1e3
    floor = float(st["amplitude_floor_mv"])
    why = []
    if got != want:
        why.append(f"{got} output crossings in {2 * n} input periods, expected {want} "
                   f"(one output period per two input periods)")
    if not amp_mv >= floor:
        why.append(f"output amplitude {amp_mv:.1f} mV below the floor of {floor:g} mV")
    if why:
        return False, "; ".join(why)
    return True, f"{n} output periods in {2 * n} input periods, amplitude {amp_mv:.1f} mV"


def measure(t: list[float], vq: list[float], vck: list[float], i_vcc: list[float], vcc: float,
            f: float, st: dict) -> dict:
    """The numbers of one run (see the module's docstring) from its waveforms."""
    settle, n = int(st["settle_out_periods"]), int(st["count_out_periods"])
    t0 = 2 * settle / f
    t1 = t0 + 2 * n / f
    if t[-1] < t1:
        raise ToggleError(f"run ends at {t[-1]:.4e} s, before its window's end {t1:.4e} s")
    cq = [x for x in parse.crossings(t, vq) if t0 <= x[0] < t1]
    ck = [x for x in parse.crossings(t, vck) if t0 <= x[0] < t1]
    # the smallest excursion of Q - QB from zero between consecutive crossings in the window
    # (with no crossing at all: the largest |Q - QB| over the window, which counts as no division)
    bounds = [t0, *[x[0] for x in cq], t1]
    exc = []
    for a, b in zip(bounds, bounds[1:]):
        seg = [abs(v) for x, v in zip(t, vq) if a <= x <= b]
        if seg:
            exc.append(max(seg))
    inner = exc[1:-1] if len(exc) > 2 else exc
    amp = min(inner) if inner else 0.0
    return {"f_hz": f, "window_s": [t0, t1], "out_crossings": len(cq),
            "out_rising": sum(1 for x in cq if x[1] > 0), "clock_crossings": len(ck),
            "amplitude_v": amp, "power_w": runs._avg(t, [-x for x in i_vcc], t0, t1) * vcc}


def _one(args: tuple) -> dict:
    """One run (in a worker process): the bench at a corner with the sine at f."""
    cell, corner, f, folder, build = args
    c = cellreg.get(cell)
    st = settings(c)
    b = bench.make_bench(cell, "pex", corner, build)
    p = c.pair("clock")
    src = bench.sine_sources(b, p.true, p.comp, f, {})
    periods = 2 * (int(st["settle_out_periods"]) + int(st["count_out_periods"])) + 0.5
    stop = float(f"{periods / f:.6e}")          # as the deck writes it
    step = float(f"{1.0 / f / int(st['steps_per_input_period']):.4e}")
    r = bench.run_tran(b, Path(folder), src, stop, step)
    tb = r["table"]
    out = c.pair("out")
    m = measure(tb["time"], runs.diff(tb, out), runs.diff(tb, p), tb["i(vccl)"], b.vcc, f, st)
    m.update({"seconds": round(r["seconds"], 3), "points": len(tb["time"]), "step_s": step,
              "stop_s": stop, "deck": str(Path(r["deck"]).relative_to(runs.sim_dir("pex", build)))})
    ok, why = divides(m, st)
    m.update({"divides": ok, "why": why})
    return m


def search(run, grid_ghz: list[float], resolution_ghz: float, max_runs: int) -> dict:
    """The search (module docstring) over ``run(list of GHz) -> list of (divides, record)``: the
    grid first (one call, so that its points may run in parallel), then one bisection point per
    call. Returns {points: [...in run order, each with phase], rate_ghz, bounded, undecided,
    runs}."""
    points = []
    res = run(list(grid_ghz))
    for g, (ok, rec) in zip(grid_ghz, res):
        points.append({**rec, "ghz": g, "phase": "grid", "divides": ok})
    fails = [p["ghz"] for p in points if not p["divides"]]
    out = {"points": points, "undecided": None}
    if not fails:
        out.update(rate_ghz=grid_ghz[-1], bounded=False, runs=len(points))
        return out
    first_fail = fails[0]
    passing_below = [p["ghz"] for p in points if p["divides"] and p["ghz"] < first_fail]
    if not passing_below:
        out.update(rate_ghz=None, bounded=True, runs=len(points))
        return out
    lo, hi = max(passing_below), first_fail
    while hi - lo > resolution_ghz + 1e-9:
        if len(points) >= max_runs:
            out["undecided"] = (f"the run count {max_runs} is spent with the rate between {lo:g} and "
                                f"{hi:g} GHz, wider than the resolution {resolution_ghz:g} GHz")
            break
        mid = round((lo + hi) / 2, 6)
        (ok, rec), = run([mid])
        points.append({**rec, "ghz": mid, "phase": "bisect", "divides": ok})
        if ok:
            lo = mid
        else:
            hi = mid
    out.update(rate_ghz=lo, bounded=True, runs=len(points), first_fail_ghz=hi)
    return out


def run_corner(cell: str, corner: str, st: dict, jobs: int, build: Path | None) -> dict:
    base = runs.sim_dir("pex", build) / cell / f"toggle_{corner}"
    counter = {"n": 0}

    def run(freqs: list[float]) -> list[tuple[bool, dict]]:
        args = []
        for g in freqs:
            counter["n"] += 1
            args.append((cell, corner, g * 1e9, base / f"run{counter['n']:02d}_{g:g}GHz", build))
        if len(args) > 1 and jobs > 1:
            with ProcessPoolExecutor(max_workers=min(jobs, len(args))) as ex:
                recs = list(ex.map(_one, args))
        else:
            recs = [_one(a) for a in args]
        for r in recs:
            print(f"toggle {cell} {corner} {r['f_hz'] / 1e9:g} GHz: {'divides' if r['divides'] else 'FAILS'} "
                  f"({r['why']}; {r['seconds']:.1f} s)", flush=True)
        return [(r["divides"], r) for r in recs]

    return search(run, st["grid_ghz"], float(st["resolution_ghz"]), int(st["max_runs"]))


def run_toggle(cell: str, corners: list[str], jobs: int, build: Path | None = None, argv=None) -> Path:
    path = runs.report_path("toggle", "pex", cell, build)
    runs._drop(path)
    c = cellreg.get(cell)
    if c.kind != "divider":
        raise ToggleError(f"{cell} is a {c.kind} cell: the toggle rate is a divider's")
    st = settings(c)
    s = bench.settings()
    rep = {"kind": "toggle", "cell": cell, "view": "pex", "run": runs.run_info(argv), "settings": st,
           "input": {"what": "differential sine on the driver's data pair", "swing_v": s["drivers"]["input_swing_v"],
                     "driver": c.drivers.get("clock")},
           "corners": {}, "inputs": {}}
    for corner in corners:
        b = bench.make_bench(cell, "pex", corner, build)
        rep["inputs"].update(runs.inputs_of(b, build))
        res = run_corner(cell, corner, st, jobs, build)
        res["vcc_v"] = b.vcc
        rep["corners"][corner] = res
        print(f"toggle {cell} {corner}: rate {res['rate_ghz']} GHz after {res['runs']} runs"
              + (f"; UNDECIDED: {res['undecided']}" if res["undecided"] else ""))
    return runs.write_json(path, rep)


def default_jobs() -> int:
    return max(1, int(os.environ.get("LODE_TOGGLE_JOBS", "0")) or (os.cpu_count() or 2) // 2)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.sim.toggle")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corners", default=None, help="comma-separated; default: signoff.function's")
    ap.add_argument("--jobs", type=int, default=None, help="parallel runs (default: half the cores)")
    a = ap.parse_args(argv)
    corners = a.corners.split(",") if a.corners else config.spec()["signoff"]["function"]["corners"]
    full = ["python -m lodeslice.sim.toggle", *(argv if argv is not None else sys.argv[1:])]
    try:
        p = run_toggle(a.cell, corners, a.jobs or default_jobs(), argv=full)
    except (ToggleError, bench.BenchError, cellreg.CellError, parse.ParseError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
