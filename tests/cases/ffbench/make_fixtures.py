"""Write the fixtures of tests/test_ffbench.py (run once; the files it writes are committed).

    .venv/bin/python tests/cases/ffbench/make_fixtures.py REPORT INDEP_DIR

REPORT: the ffcompare.json of the sign-off (``python -m lodeslice.sim.ffbench compare --view pex``,
run by ``make ffcompare`` into ``$LODE_BUILD/ffcompare/``); INDEP_DIR: the folder where
tests/bench_independent/ff_bench.py wrote its ``ff_bench_<cell>_<view>.json`` for both cells
(``make ffcompare``: ``$LODE_BUILD/ffcompare/indep``). No path of either is written here. Written:

* ``char.json``, ``indep.json``: each cell's figures (clk->Q rise, fall and the worse of them,
  energy per cycle, setup and hold of D rising and falling and the worse of each), from the
  characterization and from the independent bench;
* ``indep_result_<cell>.json``: the independent bench's result of the cell without its paths, run
  and runs (the tests give it the netlist it read);
* ``cross_<case>.json``: an independent side with one planted difference: each figure moved just
  inside and just past the cross-check's tolerance (0.98 and 1.02 of it), on each side of the
  characterization's value (``in_below``, ``in_above``, ``past_below``, ``past_above``, per
  figure); a factor of 2 (``factor2_<figure>``, each figure that is no worse-of-two); rise and fall
  exchanged (``swapped``: clk->Q, ``swapped_setup``, ``swapped_hold``); setup and hold exchanged
  (``setup_hold``); least for worst (``minmax``: clk->Q, ``minmax_setup``, ``minmax_hold``);
* ``report_base.json``: the comparison report reduced to what the gate reads, with fixture area
  inputs (capture_ff's boundary 6.24 x 3.78 um and tap_row 1.44 um every 40 um: fixture values, not
  the layout's) and the reference's area without the kit path it was read from. ``input.txt``
  stands for its input file. test_ffbench.py derives the gate's cases (a ratio just inside and just
  past each limit, a figure missing, an undecided bisection, the schematic view) from it in memory.
"""
from __future__ import annotations

import copy
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))
from lodeslice.gates import ffcompare   # noqa: E402

KEYS = ffcompare.FIGURE_KEYS
WORSE = ("clk_to_q_ps", "setup_ps", "hold_ps")


def tol(k: str, v: float) -> float:
    return ffcompare.tolerance(k, v)


def write(name: str, data: dict) -> None:
    (HERE / name).write_text(json.dumps(data, indent=1) + "\n")


def swap(d: dict, a: str, b: str) -> None:
    d[a], d[b] = d[b], d[a]


def main(report: str, indep_dir: str) -> None:
    rep = json.loads(Path(report).read_text())
    view = rep["view"]
    for old in [*HERE.glob("cross_*.json"), *HERE.glob("indep_result_*.json")]:
        old.unlink()                    # every case is written again (a case dropped goes)
    char = {c: {k: ffcompare.cell_figures(rep, c)[k] for k in KEYS} for c in rep["cells"]}
    indep = {}
    for c in rep["cells"]:
        r = json.loads((Path(indep_dir) / f"ff_bench_{c}_{view}.json").read_text())
        indep[c] = {k: r[k] for k in KEYS}
        keep = {k: r[k] for k in ("cell", "view", "corner", "missing", "naming", "pushout",
                                  "settled_clk_to_q_ps", *KEYS)}
        keep["constraints"] = {kind: {tr: {k: v for k, v in b.items() if k != "runs"}
                                      for tr, b in r["constraints"][kind].items()}
                               for kind in ("setup", "hold")}
        keep["fixture"] = "the independent bench's result without its paths, run and runs (make_fixtures.py)"
        write(f"indep_result_{c}.json", keep)
    write("char.json", char)
    write("indep.json", indep)
    for c in indep:
        for k in KEYS:
            a = char[c][k]
            # the tolerance is taken of the independent value: solve |a - b| vs tol(b) for b
            for name, f in (("in_below", 0.98), ("in_above", -0.98), ("past_below", 1.02), ("past_above", -1.02)):
                x = copy.deepcopy(indep)
                b = indep[c][k]
                for _ in range(20):             # b = a - f * tol(b): tol depends on b only weakly
                    b = a - f * tol(k, b)
                x[c][k] = b
                write(f"cross_{c}_{k}_{name}.json", x)
            if k not in WORSE:
                x = copy.deepcopy(indep)
                x[c][k] *= 2
                write(f"cross_{c}_factor2_{k}.json", x)
        for case, pairs in (("swapped", [("clk_to_q_rise_ps", "clk_to_q_fall_ps")]),
                            ("swapped_setup", [("setup_rise_ps", "setup_fall_ps")]),
                            ("swapped_hold", [("hold_rise_ps", "hold_fall_ps")]),
                            ("setup_hold", [(f"setup_{s}", f"hold_{s}") for s in ("rise_ps", "fall_ps", "ps")])):
            x = copy.deepcopy(indep)
            for p, q in pairs:
                swap(x[c], p, q)
            write(f"cross_{c}_{case}.json", x)
        for case, w in (("minmax", "clk_to_q"), ("minmax_setup", "setup"), ("minmax_hold", "hold")):
            x = copy.deepcopy(indep)
            x[c][f"{w}_ps"] = min(x[c][f"{w}_rise_ps"], x[c][f"{w}_fall_ps"])
            write(f"cross_{c}_{case}.json", x)
    base = {k: rep[k] for k in ("kind", "cell", "reference", "view", "corner", "vdd", "sequence",
                                "clock_mhz", "edge_ps_0_100", "load", "ties", "energy_counts")}
    base["fixture"] = ("figures of the sign-off's extracted run; area inputs invented to exercise the "
                       "gate (make_fixtures.py)")
    base["cells"] = {}
    for c, v in rep["cells"].items():
        e = {k: v["energy"][k] for k in ("energy_per_cycle_j", "cycles")}
        base["cells"][c] = {"clk_to_q_ps": v["clk_to_q_ps"], "energy_per_cycle_fj": v["energy_per_cycle_fj"],
                            "energy": e, "timing": {k: v["timing"][k] for k in ("setup", "hold", "naming")}}
    w, h, tw, tp = 6.24, 3.78, 1.44, 40.0
    share = w * tw / (tp - tw) * h
    ref_area = {k: rep["area"]["ref"][k] for k in ("width_um", "height_um", "area_um2")}
    ref_area["from"] = "the kit's sg13g2_stdcell.gds, prBoundary (189, 4)"
    base["area"] = {"ref": ref_area,
                    "cell": {"width_um": w, "height_um": h, "area_um2": w * h, "tap_width_um": tw,
                             "tap_pitch_um": tp, "tap_share_um2": share, "area_with_taps_um2": w * h + share}}
    base["run"] = {"command": "fixture (tests/cases/ffbench/make_fixtures.py)"}
    base["inputs"] = {"{CASES}/input.txt": None}
    (HERE / "input.txt").write_text("stands for the comparison run's input files (a fixture)\n")
    write("report_base.json", base)


if __name__ == "__main__":
    main(*sys.argv[1:3])
