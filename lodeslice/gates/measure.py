"""Measured table of each slice (lode-slice specification, section 5; spec
views.measured_table_columns), at every corner where simulations run after extraction (typ and
slow, section 4).

Inputs: the function transient (``$(BUILD)/sim/<view>/tran.json``) and the operating point
(``$(BUILD)/sim/<view>/op.json``) of ``python -m lodeslice.sim.runs``. Output, per slice:
``$(BUILD)/measure/<cell>.json`` (one row per corner, keyed by the specification's column names)
and ``$(BUILD)/measure/<cell>.md``.

Columns (values are numbers, or a string saying why there is none):
* swing_se_mv, swing_diff_mv: as the swing gate measures them (lodeslice/gates/swing.py).
* tail_current_ua: cml_latch's tail (its ground-pin current) at the stated operating point,
  biased from bias_ref; for bias_ref, the same current (the tail it sets).
* delay_ps: D->Q while transparent: from the 50 % crossing of D-DB at the latch's pins to the
  crossing of Q-QB, the LARGEST over all such transitions of the sequence, both senses; beside it
  ck_to_q_ps: CK->Q, from the crossing of CK-CKB at the latch's pins (level 2) to Q-QB, largest.
* max_toggle_ghz: 'not built': it needs cml_div2, which is not built yet.
* power_mw: cml_latch: its own supply current (VCCL) averaged over the sequence, times the
  corner's CML supply; bias_ref: its supply current at the operating point times the supply.
* corner, run: the corner and the runs (command, git commit, date) that made the row.

    python -m lodeslice.gates.measure [--view pex|pre] [--tran PATH] [--op PATH]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lodeslice import config, verdict
from lodeslice.gates.swing import swing_of
from lodeslice.sim import bench, runs
from lodeslice.sim.report import ReportError, load, need, num

NOT_BUILT = "not built: needs cml_div2"
DEFINITIONS = {
    "swing_se_mv": "lowest Q (QB) high sample minus highest low sample, the smaller of Q and QB; samples 10 ps "
                   "before every clock edge of the function sequence (lodeslice/sim/bench.yaml)",
    "swing_diff_mv": "lowest Q-QB at a 1 minus highest Q-QB at a 0 (peak to peak)",
    "tail_current_ua": "cml_latch ground-pin current at D=1, CK=1 (op), biased from bias_ref",
    "delay_ps": "D->Q: 50 % crossing of D-DB at the latch pins to the crossing of Q-QB while transparent; "
                "largest over the sequence, both senses",
    "ck_to_q_ps": "CK->Q: crossing of CK-CKB at the latch pins (level 2, after the bench's followers) to Q-QB; largest",
    "power_mw": "cml_latch: VCCL current averaged over the sequence times the supply; bias_ref: its supply "
                "current at the operating point times the supply",
    "loads": "each of Q and QB loaded by load_ff to the latch's ground; inputs driven by the bench (bench.yaml)",
}


def columns() -> list[str]:
    return list(config.spec()["views"]["measured_table_columns"])


def corners() -> list[str]:
    return list(config.spec()["signoff"]["function"]["corners"])


def worst_delay(events: list[dict], where: str) -> float:
    """The largest delay (s) of a list of events; none is an error, never a zero."""
    if not events:
        raise ReportError(f"{where}: no transitions to measure a delay on")
    return max(num(need(e, "delay_s", where=where), where) for e in events)


def _run(rep: dict) -> dict:
    r = need(rep, "run", where=f"{rep.get('kind')} report")
    return {k: need(r, k, where="run") for k in ("command", "git_commit", "date")}


def rows(tran: dict, op: dict) -> dict[str, list[dict]]:
    out = {bench.LATCH: [], bench.BIAS: []}
    if tran.get("view") != op.get("view"):
        raise ReportError(f"tran report of view {tran.get('view')} and op report of view {op.get('view')}")
    for c in corners():
        tc = need(tran, "corners", c, where="tran report")
        oc = need(op, "corners", c, where="op report")
        sw = swing_of(need(tc, "samples", where=f"tran {c}"), c)
        tail = num(need(oc, "tail_current_a", where=f"op {c}"), f"{c} tail") * 1e6
        vcc = num(need(oc, "vcc_v", where=f"op {c}"), f"{c} vcc")
        latch = {
            "swing_se_mv": round(sw["se"] * 1e3, 2),
            "swing_diff_mv": round(sw["diff"] * 1e3, 2),
            "tail_current_ua": round(tail, 2),
            "delay_ps": round(worst_delay(need(tc, "d_to_q", where=f"tran {c}"), f"{c} D->Q") * 1e12, 2),
            "ck_to_q_ps": round(worst_delay(need(tc, "ck_to_q", where=f"tran {c}"), f"{c} CK->Q") * 1e12, 2),
            "max_toggle_ghz": NOT_BUILT,
            "power_mw": round(num(need(tc, "latch_power_w", where=f"tran {c}"), f"{c} power") * 1e3, 4),
            "corner": c,
            "run": {"tran": _run(tran), "op": _run(op)},
        }
        bias = {
            "swing_se_mv": "n/a: no logic", "swing_diff_mv": "n/a: no logic",
            "tail_current_ua": round(tail, 2),
            "delay_ps": "n/a: no logic", "max_toggle_ghz": "n/a: no logic",
            "power_mw": round(num(need(oc, "bias_supply_current_a", where=f"op {c}"), f"{c} bias I") * vcc * 1e3, 4),
            "corner": c,
            "run": {"op": _run(op)},
        }
        out[bench.LATCH].append(latch)
        out[bench.BIAS].append(bias)
    for cell, rs in out.items():
        for r in rs:
            missing = [k for k in columns() if k not in r]
            if missing:
                raise ReportError(f"{cell}: row lacks columns {missing}")
    return out


def markdown(cell: str, rs: list[dict], view: str) -> str:
    cols = columns()
    extra = [k for k in rs[0] if k not in cols]
    head = [c for c in cols if c != "run"] + extra + ["run"]
    lines = [f"# {cell}: measured table ({view} view)", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rs:
        cells = []
        for h in head:
            v = r[h]
            if h == "run":
                v = "; ".join(f"{k}: `{x['command']}` at {x['git_commit'][:12]} {x['date']}" for k, x in v.items())
            cells.append(str(v))
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "delay_ps: D->Q, largest over the sequence's transparent transitions; ck_to_q_ps: "
              "CK->Q, largest; max_toggle_ghz needs cml_div2 (not built)."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.measure")
    ap.add_argument("--view", choices=bench.VIEWS, default="pex")
    ap.add_argument("--tran", type=Path, default=None)
    ap.add_argument("--op", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=None, help="folder (default $(BUILD)/measure)")
    a = ap.parse_args(argv)
    out = a.out or config.BUILD / "measure"
    for cell in ("bias_ref", "cml_latch"):            # a failed run never leaves old tables behind
        for ext in ("json", "md"):
            (out / f"{cell}.{ext}").unlink(missing_ok=True)
    try:
        table = rows(load(a.tran or runs.report_path("tran", a.view), "tran"),
                     load(a.op or runs.report_path("op", a.view), "op"))
    except (ReportError, OSError, TypeError, ValueError) as exc:
        print(f"FAIL measure: {type(exc).__name__}: {exc}")
        for cell in ("bias_ref", "cml_latch"):
            verdict.record("measure", cell, False, f"{type(exc).__name__}: {exc}", view=a.view)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    tran = load(a.tran or runs.report_path("tran", a.view), "tran")
    conditions = {"bench": tran.get("bench"), "timing_s": tran.get("timing_s"),
                  "definitions": DEFINITIONS}
    for cell, rs in table.items():
        (out / f"{cell}.json").write_text(json.dumps({"cell": cell, "view": a.view, "rows": rs,
                                                      "conditions": conditions}, indent=1) + "\n")
        md = markdown(cell, rs, a.view)
        (out / f"{cell}.md").write_text(md)
        print(md)
        verdict.record("measure", cell, True, f"measured table written to {out / (cell + '.json')}", view=a.view)
    print(f"measure: wrote {out}/<cell>.json and .md")
    return 0


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "measure", ["bias_ref", "cml_latch"]))
