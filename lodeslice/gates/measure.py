"""Measured table of a slice (lode-slice specification, section 5; spec
views.measured_table_columns), at every corner where simulations run after extraction (typ and
slow, section 4).

Inputs: the cell's function transient (``$(BUILD)/sim/pex/<cell>/tran.json``, logic cells) and its
operating point (``$(BUILD)/sim/pex/<cell>/op.json``) of ``python -m lodeslice.sim.runs``. Output:
``$(BUILD)/measure/<cell>.json`` (one row per corner, keyed by the specification's column names)
and ``$(BUILD)/measure/<cell>.md``.

Columns (values are numbers, or a string saying why there is none):
* swing_se_mv, swing_diff_mv: as the swing gate measures them (lodeslice/gates/swing.py).
* tail_current_ua: the emitter current of the logic cell's tail device at its stated static state,
  biased from its bias cell; for a cell without logic, the same current in its probe cell (the
  tail it sets).
* delay_ps: data input to output (D->Q of a transparent latch, A->Q of a buffer): from the 50 %
  crossing of the input pair's difference at the cell's pins to the crossing of Q-QB, the LARGEST
  over all such transitions of the sequence, both senses; a latch also has ck_to_q_ps beside it:
  CK->Q, from the crossing of CK-CKB at the cell's pins (level 2) to Q-QB, largest. An expected
  transition that the run lacks fails the table (its delay would be left out of the largest).
* max_toggle_ghz: a divider's (a cell with ``tests.toggle``): the rate of its toggle search
  (``$(BUILD)/sim/pex/<cell>/toggle.json``, judged by lodeslice.gates.toggle's rules), with
  ghz_per_mw (the rate over the divider's own power there) and the gaps of its band beside it; a
  cell whose rate shows in a divider's table (a latch) says so; a buffer's: not measured (its
  rate is the divider's input stage, in the divider's table).
* power_mw: a logic cell: its own supply current averaged over the sequence, times the corner's
  CML supply; a cell without logic: its supply current at the operating point times the supply.
* corner, run: the corner and the runs (command, git commit, date) that made the row.

    python -m lodeslice.gates.measure --cell C
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.gates.swing import swing_of
from lodeslice.sim import kinds, runs
from lodeslice.sim.report import ReportError, load, need, num, report_inputs

NOT_DIVIDER = "n/a: a divider's figure (cml_div2's table)"
NO_LOGIC = "n/a: no logic"
DEFINITIONS = {
    "swing_se_mv": "lowest Q (QB) high sample minus highest low sample, the smaller of Q and QB; samples 10 ps "
                   "before every clock edge of the function sequence (lodeslice/sim/bench.yaml)",
    "swing_diff_mv": "lowest Q-QB at a 1 minus highest Q-QB at a 0 (peak to peak)",
    "tail_current_ua": "emitter current of the tail device at the stated static state (op), biased from the bias cell",
    "delay_ps": "data input to output: 50 % crossing of the input pair at the cell's pins to the crossing of Q-QB; "
                "largest over the sequence, both senses",
    "ck_to_q_ps": "CK->Q: crossing of CK-CKB at the cell's pins (level 2, after the bench's followers) to Q-QB; largest",
    "power_mw": "logic cell: its supply current averaged over the sequence times the supply; cell without logic: "
                "its supply current at the operating point times the supply",
    "loads": "each of Q and QB loaded by load_ff to the cell's ground; inputs driven by the bench (bench.yaml)",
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


def rows(c: cellreg.Cell, op: dict, tran: dict | None, tog: dict | None = None) -> list[dict]:
    out = []
    figs: dict = {}
    if tog is not None:
        from lodeslice.gates import toggle as tgate
        fails, _, _, figs = tgate.judge(tog, c)
        if fails:
            raise ReportError(f"toggle report: {fails[0]}" + (f" (and {len(fails) - 1} more)" if len(fails) > 1 else ""))
    if tran is not None and tran.get("view") != op.get("view"):
        raise ReportError(f"tran report of view {tran.get('view')} and op report of view {op.get('view')}")
    for corner in corners():
        oc = need(op, "corners", corner, where="op report")
        vcc = num(need(oc, "vcc_v", where=f"op {corner}"), f"{corner} vcc")
        tail = num(need(oc, "tail_current_a", where=f"op {corner}"), f"{corner} tail") * 1e6
        if c.logic:
            tc = need(tran, "corners", corner, where="tran report")
            miss = need(tc, "missing", where=f"tran {corner}")
            if miss:
                raise ReportError(f"{corner}: {len(miss)} expected output change(s) missing, e.g. "
                                  f"bit {miss[0].get('k')}: {miss[0].get('what')}: no delay can be the largest")
            sw = swing_of(need(tc, "samples", where=f"tran {corner}"), corner)
            row = {"swing_se_mv": round(sw["se"] * 1e3, 2), "swing_diff_mv": round(sw["diff"] * 1e3, 2),
                   "tail_current_ua": round(tail, 2)}
            delays = need(tc, "delays", where=f"tran {corner}")
            for cause, col in kinds.delay_names(c.kind).items():
                row[col] = round(worst_delay(delays.get(col, []), f"{corner} {col}") * 1e12, 2)
            tg = figs.get(corner) if tog is not None else None
            if tog is not None and (tg is None or "rate_ghz" not in tg):
                raise ReportError(f"{corner}: no toggle rate in the toggle report")
            if tg is not None:
                row["ghz_per_mw"] = tg["ghz_per_mw"]
                row["band_gaps_ghz"] = ", ".join(f"{g:g}" for g in tg["gaps_ghz"]) or "none"
            row.update({"max_toggle_ghz": (tg["rate_ghz"] if tg["bounded"] else f"at least {tg['rate_ghz']:g}")
                        if tg is not None else NOT_DIVIDER,
                        "power_mw": round(num(need(tc, "power_w", where=f"tran {corner}"), f"{corner} power") * 1e3, 4),
                        "corner": corner, "run": {"tran": _run(tran), "op": _run(op),
                                                  **({"toggle": _run(tog)} if tog is not None else {})}})
        else:
            row = {"swing_se_mv": NO_LOGIC, "swing_diff_mv": NO_LOGIC, "tail_current_ua": round(tail, 2),
                   "delay_ps": NO_LOGIC, "max_toggle_ghz": NO_LOGIC,
                   "power_mw": round(num(need(oc, "bias_supply_current_a", where=f"op {corner}"),
                                         f"{corner} bias I") * vcc * 1e3, 4),
                   "corner": corner, "run": {"op": _run(op)}}
        missing = [k for k in columns() if k not in row]
        if missing:
            raise ReportError(f"{c.name}: row lacks columns {missing}")
        out.append(row)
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
    divider = "ghz_per_mw" in head
    notes = []
    if isinstance(rs[0].get("delay_ps"), (int, float)):
        notes.append("delay_ps: CK->Q (the clock pair's crossing to Q-QB's), largest over the run" if divider
                     else "delay_ps: data input to output, largest over the sequence's transitions")
    if "ck_to_q_ps" in head:
        notes.append("ck_to_q_ps: CK->Q, largest")
    if divider:
        notes.append("max_toggle_ghz: the highest sine clock rate below which every run divides by 2 (toggle "
                     "search), ghz_per_mw: that rate over the divider's own power there, band_gaps_ghz: failing "
                     "runs below a passing one")
    elif str(rs[0].get("max_toggle_ghz", "")).startswith(NOT_DIVIDER[:10]):
        notes.append("max_toggle_ghz: a divider's figure, in cml_div2's table")
    lines += ["", "; ".join(notes) + "." if notes else "No delay or toggle figure: a cell without logic."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.measure")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    out = config.BUILD / "measure"
    for ext in ("json", "md"):             # a failed run never leaves an old table behind
        (out / f"{a.cell}.{ext}").unlink(missing_ok=True)
    op_path = runs.report_path("op", "pex", a.cell)
    tran_path = runs.report_path("tran", "pex", a.cell)
    tog_path = runs.report_path("toggle", "pex", a.cell)
    inputs = [op_path]
    try:
        c = cellreg.get(a.cell)
        op = load(op_path, "op")
        tran = load(tran_path, "tran") if c.logic else None
        tog = load(tog_path, "toggle") if "toggle" in c.tests else None
        if tog is not None:
            inputs += [tog_path, c.folder / "cell.yaml"]
        for r in (op, tran, tog):
            if r is not None and r.get("cell") != a.cell:
                raise ReportError(f"a report of {r.get('cell')!r} given for {a.cell}")
        if tran is not None:
            inputs.append(tran_path)
        for r, rp in ((op, op_path), (tran, tran_path), (tog, tog_path)):
            if r is not None:
                inputs += report_inputs(r, rp)
        table = rows(c, op, tran, tog)
    except (ReportError, cellreg.CellError, OSError, TypeError, ValueError) as exc:
        print(f"FAIL measure {a.cell}: {type(exc).__name__}: {exc}")
        verdict.record("measure", a.cell, False, f"{type(exc).__name__}: {exc}", inputs=inputs, view="pex")
        return 1
    out.mkdir(parents=True, exist_ok=True)
    conditions = {"bench": (tran or op).get("bench"), "timing_s": (tran or {}).get("timing_s"),
                  "definitions": DEFINITIONS}
    (out / f"{a.cell}.json").write_text(json.dumps({"cell": a.cell, "view": "pex", "rows": table,
                                                    "conditions": conditions}, indent=1) + "\n")
    md = markdown(a.cell, table, "pex")
    (out / f"{a.cell}.md").write_text(md)
    print(md)
    verdict.record("measure", a.cell, True, f"measured table written to {out / (a.cell + '.json')}",
                   inputs=inputs, view="pex")
    print(f"measure gate on {a.cell}: PASS")      # run_gate says FAIL after it if the record failed
    return 0


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "measure", verdict.argv_cells("--cell", [])))
