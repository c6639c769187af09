"""Toggle gate and search (lodeslice/gates/toggle.py, lodeslice/sim/toggle.py).

* The search on synthetic pass/fail functions whose edge is known: the rate lies within the
  resolution below the edge wherever the edge falls between grid points (bisection moving up and
  down), a function that fails below and divides above has no band from the lowest point, a gap
  is never skipped, and the run count bounds the search.
* The verdict on reports just past each side of its limits: a committed run of the extracted
  divider (tests/cases/toggle/run.json) and reports that this module synthesizes from its
  settings with a known band (one grid point inside the band failing while the rest divide, one
  extra output edge at one frequency, an amplitude just below the floor at one frequency, the rate
  just below the target at one corner while the other is above it, each side of each limit).
* The gate's report removed or cut mid-line fails.
"""
from __future__ import annotations

import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import cells, config
from lodeslice.gates import toggle as gate
from lodeslice.sim import toggle

RUN = Path(__file__).parent / "cases" / "toggle" / "run.json"
DIV = cells.get("cml_div2")
ST = toggle.settings(DIV)
N = ST["count_out_periods"]
FLOOR_V = ST["amplitude_floor_mv"] / 1e3
TARGET = config.spec()["figures"]["cml_div2_max_toggle_ghz"]
EFF = config.spec()["figures"]["cml_div2_ghz_per_mw_min"]


def record(f_ghz: float, ok: bool, amp_v: float = 0.2, power_w: float = 2.0e-3) -> dict:
    """The recorded numbers of one run that divides (or not: two output crossings too few)."""
    return {"f_hz": f_ghz * 1e9, "out_crossings": 2 * N if ok else 2 * N - 2, "out_rising": N,
            "clock_crossings": 4 * N, "amplitude_v": amp_v, "power_w": power_w}


def searched(edge_ghz: float, *, inverted: bool = False, gap: float | None = None,
             max_runs: int | None = None) -> dict:
    """``toggle.search`` on a synthetic divider that divides below ``edge_ghz`` (above it, if
    ``inverted``), except at ``gap``."""
    calls = []

    def run(freqs):
        calls.append(list(freqs))
        out = []
        for g in freqs:
            ok = (g >= edge_ghz) if inverted else (g < edge_ghz)
            if gap is not None and abs(g - gap) < 1e-9:
                ok = False
            out.append((ok, record(g, ok)))
        return out

    res = toggle.search(run, ST["grid_ghz"], ST["resolution_ghz"], max_runs or ST["max_runs"])
    res["calls"] = calls
    return res


# ---- the search on a known edge -------------------------------------------------------------
GRID = ST["grid_ghz"]
EDGES = [GRID[i] + d for i in range(1, len(GRID) - 1) for d in (0.01, (GRID[i + 1] - GRID[i]) / 2,
                                                                  GRID[i + 1] - GRID[i] - 0.01)]


@pytest.mark.parametrize("edge", EDGES)
def test_search_finds_a_known_edge_within_the_resolution(edge):
    r = searched(edge)
    assert r["undecided"] is None and r["bounded"]
    assert edge - ST["resolution_ghz"] <= r["rate_ghz"] < edge
    assert r["first_fail_ghz"] >= edge and r["first_fail_ghz"] - r["rate_ghz"] <= ST["resolution_ghz"]
    assert r["calls"][0] == GRID, "the whole grid runs first, in one call"
    assert all(len(c) == 1 for c in r["calls"][1:]), "then one bisection point per call"
    assert r["runs"] <= ST["max_runs"]


def test_search_moves_both_ways():
    """An edge just above a grid point makes bisection move the failing end down each time, one
    just below the next grid point the passing end up."""
    low = searched(GRID[5] + 0.01)
    high = searched(GRID[6] - 0.01)
    lows = [p for p in low["points"] if p["phase"] == "bisect"]
    highs = [p for p in high["points"] if p["phase"] == "bisect"]
    assert lows and not any(p["divides"] for p in lows[:-1])
    assert highs and all(p["divides"] for p in highs)


def test_search_on_an_inverted_function_has_no_band():
    r = searched(30.0, inverted=True)
    assert r["rate_ghz"] is None


def test_search_rate_stops_below_a_gap_and_keeps_every_grid_point():
    r = searched(60.0, gap=20.0)
    assert r["rate_ghz"] < 20.0
    assert [p["ghz"] for p in r["points"] if p["phase"] == "grid"] == GRID


def test_search_out_of_runs_is_undecided():
    r = searched(57.3, max_runs=len(GRID) + 1)
    assert r["undecided"] and "run count" in r["undecided"]


def test_every_grid_divides_is_an_unbounded_rate():
    r = searched(1e6)
    assert r["rate_ghz"] == GRID[-1] and r["bounded"] is False


# ---- the verdict ----------------------------------------------------------------------------
def synthetic(rates: dict[str, float], power_mw: float = 4.0) -> dict:
    """A report of the search on synthetic dividers whose edges lie just above the given rates."""
    run = json.loads(RUN.read_text())
    rep = {k: v for k, v in run.items() if k != "corners"}
    rep["corners"] = {}
    for corner, rate in rates.items():
        res = searched(rate + ST["resolution_ghz"] / 4)
        for p in res["points"]:
            p["power_w"] = power_mw / 1e3
        res.pop("calls")
        rep["corners"][corner] = res
    return rep


GOOD_RATES = {c: TARGET[c] + 3 for c in gate.corners()}


def test_the_committed_run_is_judged_and_names_its_misses():
    fails, misses, lines, figs = gate.judge(json.loads(RUN.read_text()), DIV)
    assert fails == []
    for c in gate.corners():
        assert figs[c]["rate_ghz"] > 0 and figs[c]["bounded"]
        assert any(f"{c}: divides from 1 GHz" in l for l in lines)
    for c in gate.corners():
        if figs[c]["rate_ghz"] < TARGET[c]:
            assert any(m.startswith(f"{c}: cml_div2_max_toggle_ghz") for m in misses)


def test_a_synthetic_report_above_every_target_has_no_miss():
    rep = synthetic(GOOD_RATES, power_mw=(GOOD_RATES["slow"] / EFF["slow"]) * 0.9)
    fails, misses, _, figs = gate.judge(rep, DIV)
    assert fails == [] and misses == [], (fails, misses)
    assert abs(figs["slow"]["rate_ghz"] - GOOD_RATES["slow"]) <= ST["resolution_ghz"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("side", [-1, 1])
def test_rate_just_past_the_target_at_one_corner(corner, side):
    rates = dict(GOOD_RATES)
    # the synthetic edge at the target (every rate found lies below it) or one resolution above
    # it (the rate found is at or above the target)
    res = ST["resolution_ghz"]
    rates[corner] = TARGET[corner] + (res if side > 0 else 0) - res / 4
    rep = synthetic(rates, power_mw=1.0)
    fails, misses, _, figs = gate.judge(rep, DIV)
    assert fails == []
    named = [m for m in misses if "cml_div2_max_toggle_ghz" in m]
    if side < 0:
        assert TARGET[corner] - res <= figs[corner]["rate_ghz"] < TARGET[corner]
        assert len(named) == 1 and named[0].startswith(f"{corner}:")
    else:
        assert figs[corner]["rate_ghz"] >= TARGET[corner]
        assert named == []
    other = next(c for c in GOOD_RATES if c != corner)
    assert not any(m.startswith(f"{other}:") for m in named)


@pytest.mark.parametrize("side", [-1, 1])
def test_ghz_per_mw_just_past_its_target_at_slow(side):
    rep = synthetic(GOOD_RATES)
    rate = gate.judge(rep, DIV)[3]["slow"]["rate_ghz"]
    p_mw = rate / (EFF["slow"] * (1 + side * 0.001))
    for p in rep["corners"]["slow"]["points"]:
        p["power_w"] = p_mw / 1e3
    fails, misses, _, _ = gate.judge(rep, DIV)
    named = [m for m in misses if "ghz_per_mw" in m]
    assert fails == []
    assert (len(named) == 1 and named[0].startswith("slow:")) if side < 0 else named == []


def _grid_point(rep: dict, corner: str, ghz: float) -> dict:
    return next(p for p in rep["corners"][corner]["points"] if p["phase"] == "grid" and p["ghz"] == ghz)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_one_grid_point_inside_the_band_failing_is_a_gap(corner):
    rep = synthetic(GOOD_RATES)
    g = GRID[4]
    p = _grid_point(rep, corner, g)
    p["out_crossings"] -= 2
    p["divides"] = False
    fails, misses, _, figs = gate.judge(rep, DIV)
    assert any(f"{corner}: gap in the band at {g:g} GHz" in m for m in misses)
    assert figs[corner]["rate_ghz"] < g, "the rate stops below the gap"
    # the recorded rate still says the old one: the gate recomputes it and says so
    assert any("differs from its runs'" in f for f in fails)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("extra", [1, -1])
def test_one_extra_or_missing_output_edge_at_one_frequency_is_named(corner, extra):
    rep = synthetic(GOOD_RATES)
    p = _grid_point(rep, corner, GRID[3])
    p["out_crossings"] += extra
    fails, misses, _, _ = gate.judge(rep, DIV)
    assert any("recorded divides, but its numbers say fails" in f and f"{GRID[3]:g} GHz" in f for f in fails)
    p["divides"] = False
    fails, misses, _, _ = gate.judge(rep, DIV)
    assert any(f"gap in the band at {GRID[3]:g} GHz" in m and "output crossings" in m for m in misses)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("side", [-1, 1])
def test_amplitude_just_past_the_floor_at_one_frequency(corner, side):
    rep = synthetic(GOOD_RATES)
    p = _grid_point(rep, corner, GRID[2])
    p["amplitude_v"] = FLOOR_V + side * 1e-4
    ok = side > 0
    p["divides"] = ok
    fails, misses, _, _ = gate.judge(rep, DIV)
    named = [m for m in misses if f"gap in the band at {GRID[2]:g} GHz" in m]
    if ok:
        assert named == [] and not any(m.startswith(corner) for m in misses)
    else:
        assert len(named) == 1 and "amplitude" in named[0] and named[0].startswith(f"{corner}:")


def test_a_missing_grid_point_fails():
    rep = synthetic(GOOD_RATES)
    pts = rep["corners"]["slow"]["points"]
    pts.remove(_grid_point(rep, "slow", GRID[1]))
    fails = gate.judge(rep, DIV)[0]
    assert any(f"grid point {GRID[1]:g} GHz run 0 times" in f for f in fails)


def test_a_rate_not_within_the_resolution_fails():
    rep = synthetic(GOOD_RATES)
    cr = rep["corners"]["typ"]
    cr["points"] = [p for p in cr["points"] if p["phase"] == "grid"]
    fails = gate.judge(rep, DIV)[0]
    assert any("wider than the resolution" in f for f in fails)


def test_stale_settings_fail():
    rep = synthetic(GOOD_RATES)
    rep["settings"] = dict(rep["settings"], count_out_periods=N + 1)
    assert "stale" in gate.judge(rep, DIV)[0][0]


def test_a_missing_corner_fails():
    rep = synthetic(GOOD_RATES)
    del rep["corners"]["slow"]
    assert any("slow" in f for f in gate.judge(rep, DIV)[0])


@pytest.mark.parametrize("order", [0, 1])
def test_power_is_taken_at_the_rate_whatever_the_run_order(order):
    """ghz_per_mw uses the power of the run at the rate, not the least or greatest power: runs
    with unequal powers, in both orders."""
    rep = synthetic(GOOD_RATES)
    pts = rep["corners"]["slow"]["points"]
    rate = gate.judge(rep, DIV)[3]["slow"]["rate_ghz"]
    for i, p in enumerate(pts):
        p["power_w"] = (3.0 + (i if order else -i) * 0.01) / 1e3
    at = next(p for p in pts if p["ghz"] == rate)
    at["power_w"] = 4.321e-3
    figs = gate.judge(rep, DIV)[3]
    assert figs["slow"]["power_mw"] == pytest.approx(4.321)
    assert figs["slow"]["ghz_per_mw"] == pytest.approx(rate / 4.321, rel=1e-3)


# ---- the band's lower end (section 8: "divides correctly from 1 GHz up to this") --------------
FLOOR = gate.band_floor_ghz("cml_div2_max_toggle_ghz")


def test_the_lower_end_is_the_specifications():
    assert FLOOR == 1.0
    line = "  cml_div2_max_toggle_ghz: {slow: 50}   # sine input clock, divides correctly from 2.5 GHz up to this"
    assert gate.band_floor_ghz("cml_div2_max_toggle_ghz", line) == 2.5
    with pytest.raises(gate.ReportError, match="no lower end"):
        gate.band_floor_ghz("cml_div2_max_toggle_ghz", "  cml_div2_max_toggle_ghz: {slow: 50}  # up to this")
    with pytest.raises(gate.ReportError, match="no figure"):
        gate.band_floor_ghz("cml_div2_max_toggle_ghz", "  other: 1   # from 1 GHz up")


def _on_grid(first: float, extra_low: dict[str, float] | None = None):
    """(cell, report): the divider with its toggle grid starting at ``first`` (the committed grid
    above it), and a synthetic report of that grid at every corner, well above the targets; at the
    corners of ``extra_low`` one more run, dividing, at the frequency given there."""
    import dataclasses
    grid = [first] + [g for g in GRID if g > first + 1e-9]
    tests = copy.deepcopy(DIV.tests)
    tests["toggle"]["grid_ghz"] = grid
    cell = dataclasses.replace(DIV, tests=tests)
    st = toggle.settings(cell)
    run = json.loads(RUN.read_text())
    rep = {k: v for k, v in run.items() if k != "corners"}
    rep["settings"] = st
    rep["corners"] = {}
    for corner, rate in GOOD_RATES.items():
        edge = rate + st["resolution_ghz"] / 4

        def fn(freqs):
            return [(g < edge, record(g, g < edge)) for g in freqs]
        res = toggle.search(fn, st["grid_ghz"], st["resolution_ghz"], st["max_runs"])
        for p in res["points"]:
            p["power_w"] = 1.0e-3
        if extra_low and corner in extra_low:
            g = extra_low[corner]
            res["points"].insert(0, dict(record(g, True), ghz=g, divides=True, phase="bisect", power_w=1.0e-3))
        rep["corners"][corner] = res
    return cell, rep


@pytest.mark.parametrize("first, ok", [(FLOOR - 0.5, True), (FLOOR, True), (FLOOR + 0.01, False), (2.0, False)])
def test_a_search_whose_lowest_run_is_above_the_lower_end_fails(first, ok):
    """Whatever the cell's grid says: a grid that starts just above 1 GHz fails at both corners."""
    cell, rep = _on_grid(first)
    fails, _, _, figs = gate.judge(rep, cell)
    named = [f for f in fails if "above the lower end of the band" in f]
    if ok:
        assert fails == [], fails
    else:
        assert sorted(f.split(":")[0] for f in named) == sorted(gate.corners()), fails
        assert len(fails) == len(named), fails
    assert all(figs[c]["rate_ghz"] > 0 for c in gate.corners())


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_the_lower_end_is_judged_at_each_corner_alone(corner):
    """The grid starts just above 1 GHz; the other corner also ran 1 GHz (and divides there), this
    one did not: only this corner fails."""
    other = [c for c in gate.corners() if c != corner]
    cell, rep = _on_grid(FLOOR + 0.01, extra_low={c: FLOOR for c in other})
    fails = gate.judge(rep, cell)[0]
    assert len(fails) == 1 and fails[0].startswith(f"{corner}: the lowest run is at {FLOOR + 0.01:g} GHz"), fails


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_removed_or_truncated_report_fails(tmp_path, how, record_property):
    gatekit.garbled_report_fails(tmp_path, "toggle", "cml_div2", "toggle", RUN, how, record_property)


def test_divides_is_decided_from_numbers_alone():
    ok, _ = toggle.divides(record(10, True, amp_v=FLOOR_V), ST)
    assert ok
    assert not toggle.divides(record(10, True, amp_v=FLOOR_V - 1e-6), ST)[0]
    r = record(10, True)
    r["out_crossings"] = 2 * N + 1
    assert not toggle.divides(r, ST)[0]


def test_measure_counts_crossings_and_amplitude_on_a_known_wave():
    """measure() on an ideal divide-by-2 square-ish wave of known amplitude: exact counts."""
    import math
    f = 10e9
    stop = (2 * (ST["settle_out_periods"] + N) + 0.5) / f
    n = 20000
    t = [stop * i / n for i in range(n + 1)]
    vq = [0.25 * math.sin(2 * math.pi * f / 2 * x + 0.3) for x in t]
    vck = [0.3 * math.sin(2 * math.pi * f * x + 0.1) for x in t]
    m = toggle.measure(t, vq, vck, [-1e-3] * len(t), 2.5, f, ST)
    assert m["out_crossings"] == 2 * N and m["clock_crossings"] == 4 * N
    assert m["amplitude_v"] == pytest.approx(0.25, rel=1e-3)
    assert m["power_w"] == pytest.approx(2.5e-3)
