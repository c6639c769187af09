"""Write the fixtures of tests/test_ffbench.py (run once; the files it writes are committed).

    .venv/bin/python tests/cases/ffbench/make_fixtures.py REPORT INDEP_DIR

REPORT: an ffcompare.json written by ``python -m lodeslice.sim.ffbench compare --view pre`` (the
schematic run); INDEP_DIR: the folder where tests/bench_independent/ff_bench.py wrote its
``ff_bench_<cell>_pre.json`` for both cells. Written here:

* ``char.json``, ``indep.json``: each cell's figures (clk->Q rise, fall and worst, energy per cycle),
  from the characterization and from the independent bench;
* ``cross_<case>.json``: an independent side with one planted difference: each figure moved just
  inside and just past the cross-check's tolerance (0.98 and 1.02 of it), on each side of the
  characterization's value (``in_below``, ``in_above``, ``past_below``, ``past_above``, per figure), a factor of 2, rise and fall exchanged, least for worst;
* ``report_base.json``: the comparison report reduced to what the gate reads, with fixture area
  inputs (capture_ff's boundary 6.24 x 3.78 um and tap_row 1.44 um every 40 um: fixture values, not
  the layout's) and ``view`` set to pex so that the gate's judgment of the figures is exercised;
  its figures are those of the schematic run. ``input.txt`` stands for its input file.
  test_ffbench.py derives the gate's cases (a ratio just inside and just past each limit, a figure
  missing, an undecided bisection, the schematic view) from it in memory.
"""
from __future__ import annotations

import copy
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))
from lodeslice.gates import ffcompare   # noqa: E402

KEYS = ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "clk_to_q_ps", "energy_per_cycle_fj")


def tol(k: str, v: float) -> float:
    floor = ffcompare.CROSS_ABS_FJ if k.endswith("_fj") else ffcompare.CROSS_ABS_PS
    return max(ffcompare.CROSS_REL * abs(v), floor)


def main(report: str, indep_dir: str) -> None:
    rep = json.loads(Path(report).read_text())
    char = {c: {k: ffcompare.cell_figures(rep, c)[k] for k in KEYS} for c in rep["cells"]}
    indep = {}
    for c in rep["cells"]:
        r = json.loads((Path(indep_dir) / f"ff_bench_{c}_pre.json").read_text())
        indep[c] = {k: r[k] for k in KEYS}
    (HERE / "char.json").write_text(json.dumps(char, indent=1) + "\n")
    (HERE / "indep.json").write_text(json.dumps(indep, indent=1) + "\n")
    for c in indep:
        for k in KEYS:
            v = indep[c][k]
            # the tolerance is taken of the independent value: solve |a - b| vs tol(b) for b
            for name, f in (("in_below", 0.98), ("in_above", -0.98), ("past_below", 1.02), ("past_above", -1.02)):
                x = copy.deepcopy(indep)
                a = char[c][k]
                # b = a - f * tol(b): iterate (tol depends on b only weakly)
                b = v
                for _ in range(20):
                    b = a - f * tol(k, b)
                x[c][k] = b
                (HERE / f"cross_{c}_{k}_{name}.json").write_text(json.dumps(x, indent=1) + "\n")
        x = copy.deepcopy(indep)
        x[c]["clk_to_q_rise_ps"] *= 2
        (HERE / f"cross_{c}_factor2.json").write_text(json.dumps(x, indent=1) + "\n")
        x = copy.deepcopy(indep)
        x[c]["clk_to_q_rise_ps"], x[c]["clk_to_q_fall_ps"] = x[c]["clk_to_q_fall_ps"], x[c]["clk_to_q_rise_ps"]
        (HERE / f"cross_{c}_swapped.json").write_text(json.dumps(x, indent=1) + "\n")
        x = copy.deepcopy(indep)
        x[c]["clk_to_q_ps"] = min(x[c]["clk_to_q_rise_ps"], x[c]["clk_to_q_fall_ps"])
        (HERE / f"cross_{c}_minmax.json").write_text(json.dumps(x, indent=1) + "\n")
    base = {k: rep[k] for k in ("kind", "cell", "reference", "corner", "vdd", "sequence", "clock_mhz",
                                "edge_ps_0_100", "load", "ties", "energy_counts")}
    base["view"] = "pex"
    base["fixture"] = "figures of a schematic run; view set to pex and area inputs invented to exercise the gate"
    base["cells"] = {}
    for c, v in rep["cells"].items():
        e = {k: v["energy"][k] for k in ("energy_per_cycle_j", "cycles")}
        base["cells"][c] = {"clk_to_q_ps": v["clk_to_q_ps"], "energy_per_cycle_fj": v["energy_per_cycle_fj"],
                            "energy": e, "timing": {k: v["timing"][k] for k in ("setup", "hold")}}
    w, h, tw, tp = 6.24, 3.78, 1.44, 40.0
    share = w * tw / (tp - tw) * h
    base["area"] = {"ref": rep["area"]["ref"],
                    "cell": {"width_um": w, "height_um": h, "area_um2": w * h, "tap_width_um": tw,
                             "tap_pitch_um": tp, "tap_share_um2": share, "area_with_taps_um2": w * h + share}}
    base["run"] = {"command": "fixture (tests/cases/ffbench/make_fixtures.py)"}
    base["inputs"] = {"{CASES}/input.txt": None}
    (HERE / "input.txt").write_text("stands for the comparison run's input files (a fixture)\n")
    (HERE / "report_base.json").write_text(json.dumps(base, indent=1) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
