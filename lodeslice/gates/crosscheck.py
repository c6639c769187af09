"""Cross-check gate (lode-slice specification, section 5: "every reported figure is compared with an
independent simulation tightly enough to catch a factor of 2, a swapped edge or sense and min for
max"): one cell's measured table, transitions, operating point and DC test against the
independent bench, tests/bench_independent/bench.py (its own netlist reading, device mapping,
tail-current probe, deck writer, stimulus and ngspice .meas measurement; it shares no code with the
characterization). Everything about the cell comes from its description (cells/<cell>/cell.yaml,
lodeslice/cells.py): kind, pin roles and levels, bias cell, probe, tail device, stated values.

    python -m lodeslice.gates.crosscheck --cell C

One cell per run, so that cells run in parallel. Inputs, from the build's fixed places (no switch
chooses or skips any of them):
* the measured table ``$(BUILD)/measure/<C>.json`` (lodeslice/gates/measure.py);
* the characterization's transient ``$(BUILD)/sim/pex/<C>/tran.json`` (cells with logic: its
  ``delays`` per column, each event's ``delay_s`` (a divider's also ``t_in_s``, with the report's
  ``timing_s.clock_period``), and its ``missing`` changes) and operating point
  ``$(BUILD)/sim/pex/<C>/op.json`` (``states.<s>.corners.<c>.devices.<C>.<device>.v{c,b,e}``, the
  terminal voltages the headroom gate judges, at every static state it holds, each with its
  ``inputs`` and held (``stored``) levels; a report without ``states`` holds one, its ``state``, in
  ``corners``);
* for a cell without logic (kind dc) the dcbias gate's verdict ``<verdicts>/dcbias/<C>.json``
  (``deviation_pct`` per corner, ``spread_pct``);
* what the bench reads: the extracted netlists ``$(BUILD)/pex/<cell>/<cell>.pex.spice`` of the
  bench's cells, their hand-written CDL and cell.yaml, lodeslice/sim/bench.yaml, the
  specification and the slice template.
The bench runs the table's view at each corner of the table (typ, slow: transient and DC) and at
each further corner of the specification (fast: its DC decks alone); a cell without logic runs
the DC decks alone everywhere. It runs one DC deck per static state the slice template states for
the cell (``headroom.<C>.states``). A divider's bench also searches its own toggle rate at
RATE_CORNER (slow) and measures the divider's power in a sine run at the table's max_toggle_ghz of
each table corner (the frequency is the one thing it takes from the table). Output: ``$(BUILD)/crosscheck/<C>/crosscheck.json``, ``crosscheck.txt``
and the bench's decks and results under ``bench/``; the verdict ``crosscheck/<C>`` is bound to the
hashes of every input above (lodeslice/verdict.py).

Figures compared, by kind:
* latch (data pair, clock pair at the levels its pins state): swing_se_mv, swing_diff_mv,
  tail_current_ua, delay_ps (data->Q, worst), ck_to_q_ps (clock->Q, worst), power_mw;
* buffer (data pair, no clock): swing_se_mv, swing_diff_mv, tail_current_ua, delay_ps (data->Q,
  worst), power_mw;
* divider (clock pair only, driven through the cell its ``drivers:`` names, a buffer, whose data
  pair takes the bench's level-1 sources): swing_se_mv, swing_diff_mv, tail_current_ua (its stated
  tail device, QT_S of the flattened CDL), delay_ps (CK->Q, worst), power_mw (the divider's own
  supply; the driver and the bias cell have supplies of their own), and checks 7 to 9 below;
* dc (a cell without logic, benched as the bias cell of its probe ``tests.dc.probe``):
  tail_current_ua (the probe's tail, which it sets), power_mw (its own supply).
A delay column exists for each input pair the cell has (data: delay_ps, clock: ck_to_q_ps; a
divider, which has a clock pair only: delay_ps).

Checks, each corner of the specification's signoff.function.corners (typ, slow), each row:
1. value: each compared figure of the table against the bench's figure of the same name, within
   the specification's crosscheck tolerance: relative ``one_arc_rel_tol`` (5 %) of the bench's
   value; for times, or ``one_arc_abs_tol_ns`` (2 ps), whichever is larger. Section 5 also asks
   that every reported figure be compared tightly enough to catch a factor of 2: for a delay
   below 4 ps, 2 ps is half of it or more, so a halved delay would pass (the buffer's pre-layout
   D->Q is 3.99 ps at typ). A time's tolerance is therefore also kept below FACTOR2_CAP (a third)
   of the bench's value, which bites below 6 ps only and leaves a halved value (half the value
   away) and a doubled one outside; the benches' worst delays, from patterns of different
   history, agree within 0.55 ps on these cells (the latch's CK->Q 0.41 ps, its D->Q 0.1 ps, the
   buffer's 0.01 ps, the divider's CK->Q 0.37 ps at typ and 0.53 ps at slow, its clock through the
   driver on both sides; resized, 0.37 and 0.50 ps). Other figures: 5 %, far inside a factor of 2. The bench's differential
   swing is signed (Q-QB at a 1 of the stimulus minus at a 0), so an exchanged output polarity, in
   the netlist or in the table, gives opposite signs and fails. The tail current is the emitter
   current of the stated tail device on both sides, each bench inserting its own 0 V source.
2. extreme (cells with logic): each delay column is a worst (largest) value: it must equal (to
   the table's 0.01 ps rounding) the largest of the characterization's own transitions of that
   column in tran.json, never their least; a corner whose tran.json lists expected changes without
   a delay (``missing``) fails, since its largest is unknown. Where the bench's worst and least
   differ by more than the tolerance, a reported value within tolerance of the least is named as
   min for max in check 1 too.
3. completeness: every column of the specification's measured table, and every compared column,
   is in every row; a column may hold a string (no figure) only where ALLOWED_TEXT says so for the
   cell's kind (max_toggle_ghz of a latch or buffer: "n/a: a divider's figure", the rate is in
   the divider's table; the figures a cell without logic has not: "n/a"); a divider holds a number
   in every column, max_toggle_ghz and ghz_per_mw included ("at least ..." of an unbounded search
   is no number and fails); the corners are exactly typ and slow, once each; every input is of the
   same view and of this cell.
4. headroom, each corner of the specification (typ, slow, fast), each static state op.json holds
   (which must be the template's stated states, each with its input and held levels; the bench
   forces a held state by its own continuation, tests/bench_independent/README.md), each npn13G2
   of the cell's hand-written CDL, flattened (a cell of cells: the divider's .INCLUDEd latch,
   devices <device>_<M|S>; followers and tails included; counted here from the CDL text): Vce = V(c) -
   V(e) and Vbc = V(b) - V(c) from op.json's terminal voltages (as the headroom gate takes them)
   against the bench's own .meas of the same device (the bench finds each CDL device in the
   netlist by its terminal nets itself), within HEADROOM_TOL_V = 1 mV on either side. Why 1 mV:
   both benches solve the same circuit at the same operating point; on the extracted netlists
   they agree within a few uV (op.json's print resolution), so 1 mV leaves a margin of a hundred
   or more; and it is below the smallest difference a fault makes in these cells: Vce and Vbc
   exchanged on the latch's QX1 at slow (0.2609 vs 0.2648 V) differ by 4.0 mV; the smallest
   |Vbc| of a switching or tail device (the latch's QC1 at fast, 14.9 mV) moves by 14.9 or
   29.8 mV when doubled or its sign flipped. Below 1 mV lie only a diode-connected device's Vbc
   (0 V, which no sign or factor changes) and a follower's collector-base on the supply (the
   buffer's QF1, -0.06 to -0.9 mV: its base current through a load), where a factor of 2 moves less
   than the tolerance but stays 300 times below the 0.3 V limit it is judged against. A miss
   names what the reported value matches: the opposite sign, the other quantity, twice or half
   the bench's value, another device's value. op.json's static state and bench cells must be the
   bench's (the template's stated state). On the divider's extracted netlist the two agree within
   0.002 mV at every state and corner (a held state included).
5. tail deviation (kind dc), each corner of the specification: the dcbias gate's deviation_pct
   against (I_bench - I_stated) / I_stated * 100, I_bench the bench's tail current of the probe
   (the figure compared in 1 at typ and slow), I_stated the cell's ``stated.tail_current_ua``,
   within DEVIATION_TOL_PCT = 0.05 percentage points (0.25 uA at 500 uA): the benches agree within
   1e-4 points; the smallest deviation here (-0.25 % at typ) with its sign flipped moves by 0.5
   points, and a current doubled by 100.
6. tail spread (kind dc): the dcbias verdict's spread_pct (the largest |deviation| over the
   corners) against the largest |bench deviation| over the same corners, within
   DEVIATION_TOL_PCT; taken with min for max, or as the largest signed deviation, it names the
   corner it matches instead. A verdict without spread_pct (the dcbias gate writes none when it
   fails) fails this check.
7. clock edge (divider), each table corner: the output changes on the rising clock edge
   (OUTPUT_EDGE: Q changes at every rising edge of CK, as the divider's CDL says), seen twice:
   the bench's own transient samples Q-QB 15 ps before every rising and falling source edge and
   finds the output flipping across each rising edge and holding across each falling one (each
   sample 0.1 V or more from 0), and each of the characterization's CK->Q events in tran.json
   starts within a quarter period of a rising edge of its clock grid (phase 0, the clock high for
   the first half of each period), not of a falling one. A swapped clock sense fails here: in the
   cell or its description (the bench sees the output change on the falling edge), or in the
   characterization (events measured from the falling edge).
8. toggle rate (divider), at RATE_CORNER (slow) only: max_toggle_ghz against the bench's own
   search (its own grid 1, 2, 4 ... 128 GHz, bisection to 0.25 GHz, 12 settling and 20 counted
   input periods at 240 steps each, its own division rule: one output crossing per input period,
   regularly spaced, and the amplitude floor of the cell's tests.toggle; the characterization
   settles 8 and counts 16 input periods at 200 steps, on a grid of 1 ... 120 GHz to 0.5 GHz),
   within the larger of the specification's one_arc_rel_tol (5 %) of the bench's rate and
   RATE_RES_SUM_GHZ = 0.75 GHz (the two searches' resolutions together: each rate may lie its
   resolution below the true boundary), and below FACTOR2_CAP (a third) of the bench's rate. Why:
   on the divider at slow the two agree within 0.25 GHz (31.25 and 31.5 GHz, tolerance 1.58 GHz,
   with 500 uA tails; 50.625 and 50.75 GHz, tolerance 2.54 GHz, resized to 950 uA tails);
   a rate twice the true one is 100 % off, half of it 50 %, the least passing frequency instead of
   the greatest (the search's lowest point, 1 GHz) 97 %: every one far outside 5 % (or a third).
   A miss names twice, half or the bench's least passing frequency (min taken for max). The rate
   at typ is not re-measured (the issue asks for one corner).
9. power at the rate (divider), each table corner: the bench's divider power in a sine run at the
   table's max_toggle_ghz against the power the table's ghz_per_mw is derived from (max_toggle_ghz
   / ghz_per_mw), and ghz_per_mw against max_toggle_ghz / the bench's power, each within 5 % of
   the bench's figure. Why: the two agree within 0.03 % on the divider (2.4823 and 2.4824 mW at
   typ; resized, 4.7289 and 4.7295 mW);
   a ghz_per_mw from twice or half the power is 50 % or 100 % off. (The divider's power varies by
   less than 0.1 % from 1 GHz to past its rate, so the function run's power_mw and the power at
   the rate are close but are compared separately, each with its own run.)
Checks made = (table corners) x (compared figures + delay columns [+ 3 for a divider]) [+ 1 for a
divider] + (specification corners) x (2 x npn13G2 of the cell's flattened CDL x static states of
op.json [+ 1 for kind dc]) [+ 1 for kind dc]; any other count is an error.
Any miss, a missing or truncated input, a kind this gate has no figures for, or a bench run that
fails exits 1 and records a failed verdict; nothing is skipped.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict

GATE = "crosscheck"
BENCH = config.REPO / "tests" / "bench_independent" / "bench.py"
LOGIC_KINDS = ("latch", "buffer", "divider")
DC_KINDS = ("dc",)
DIVIDER = "divider"
DELAY_COLUMNS = {"data": "delay_ps", "clock": "ck_to_q_ps"}     # input pair role -> its delay column
DIVIDER_DELAY = {"clock": "delay_ps"}   # a divider has a clock pair only: its CK->Q is its delay_ps
TIME_FIGURES = set(DELAY_COLUMNS.values())
# columns that may hold a string instead of a number, by kind, and the start of that string (a
# divider holds a number in every column: its max_toggle_ghz is the toggle search's rate)
ALLOWED_TEXT = {
    "logic": {"max_toggle_ghz": "n/a: a divider's figure"},
    DIVIDER: {},
    "dc": {"swing_se_mv": "n/a", "swing_diff_mv": "n/a", "delay_ps": "n/a", "max_toggle_ghz": "n/a"},
}
DIVIDER_COLUMNS = ["ghz_per_mw"]        # a divider's table also holds these, as numbers
OUTPUT_EDGE = "rising"       # a divider's output changes on the rising clock edge (check 7)
RATE_CORNER = "slow"         # the corner whose rate the bench re-measures (check 8)
RATE_RES_SUM_GHZ = 0.75      # the characterization's resolution (0.5 GHz) + the bench's (0.25 GHz)
ROUNDING_PS = 0.006          # measure.py rounds delays to 0.01 ps
FACTOR2_CAP = 1 / 3          # a time's tolerance stays below a third of the bench's value (check 1)
HEADROOM_TOL_V = 0.001       # Vce, Vbc: op.json vs the bench (check 4; why in the module text)
DEVIATION_TOL_PCT = 0.05     # dcbias deviation_pct vs the bench (checks 5, 6), percentage points
HEADROOM_Q = ("vce", "vbc")


class CrossError(RuntimeError):
    pass


# ---- the specification and the cell's description ----------------------------------------------

def tolerances() -> tuple[float, float]:
    """(relative tolerance, absolute tolerance in ps) of the specification's crosscheck."""
    x = config.spec()["crosscheck"]
    return float(x["one_arc_rel_tol"]), float(x["one_arc_abs_tol_ns"]) * 1e3


def corners() -> list[str]:
    """The corners of the measured table (simulations after extraction, section 4)."""
    return list(config.spec()["signoff"]["function"]["corners"])


def op_corners() -> list[str]:
    """Every corner of the specification (section 4): headroom and the DC test run at each."""
    return [c["name"] for c in config.spec()["corners"]]


def all_corners() -> list[str]:
    return list(dict.fromkeys(corners() + op_corners()))


def group(cell: cellreg.Cell) -> str:
    """'logic' or 'dc': which figures the cell has; another kind is an error, never a skip."""
    if cell.kind in LOGIC_KINDS:
        return "logic"
    if cell.kind in DC_KINDS:
        return "dc"
    raise CrossError(f"{cell.name} is of kind {cell.kind}: the cross-check has figures for kinds "
                     f"{LOGIC_KINDS + DC_KINDS} only")


def delay_columns(cell: cellreg.Cell) -> dict[str, str]:
    """{delay column: input pair role} of a cell with logic: one per input pair it has."""
    if group(cell) != "logic":
        return {}
    cols = DIVIDER_DELAY if cell.kind == DIVIDER else DELAY_COLUMNS
    out = {col: role for role, col in cols.items() if cell.pair(role) is not None}
    if "delay_ps" not in out:
        raise CrossError(f"{cell.name}: a cell with logic and no " + ("clock" if cell.kind == DIVIDER else "data")
                         + " pair")
    return out


def allowed_text(cell: cellreg.Cell) -> dict[str, str]:
    return ALLOWED_TEXT[DIVIDER if cell.kind == DIVIDER else group(cell)]


def divider_checks(cell: cellreg.Cell) -> list[tuple[str, str]]:
    """(corner, figure) of a divider's own checks (7 to 9): each table corner's output edge and
    power at its rate (two), the rate at RATE_CORNER."""
    if cell.kind != DIVIDER:
        return []
    out = []
    for c in corners():
        out += [(c, "delay_ps clock edge"), (c, "power_mw at max_toggle_ghz"), (c, "ghz_per_mw")]
    return out + [(RATE_CORNER, "max_toggle_ghz")]


def compared(cell: cellreg.Cell) -> list[str]:
    """The table's figures the bench measures under the same names, by kind."""
    if group(cell) == "dc":
        return ["tail_current_ua", "power_mw"]
    return ["swing_se_mv", "swing_diff_mv", "tail_current_ua", *delay_columns(cell), "power_mw"]


def stated_tail_ua(cell: cellreg.Cell) -> float:
    v = cell.stated.get("tail_current_ua") if isinstance(cell.stated, dict) else None
    if not _is_num(v) or v <= 0:
        raise CrossError(f"{cell.folder / 'cell.yaml'}: stated tail_current_ua is {v!r}, not a positive number")
    return float(v)


def bench_cells(cell: cellreg.Cell) -> list[str]:
    """The cells of the cell's bench (the characterization's and the independent one's): a cell
    with logic and the bias cell it names; a cell without logic and its probe."""
    if group(cell) == "logic":
        return [cell.name] + ([cell.bias] if cell.pins_of("bias_in") and cell.bias else [])
    probe = (cell.tests.get("dc") or {}).get("probe") if isinstance(cell.tests, dict) else None
    if not probe:
        raise CrossError(f"{cell.folder / 'cell.yaml'}: a cell without logic names its probe (tests.dc.probe)")
    return [probe, cell.name]


def _cdl_lines(path: Path, seen: tuple = ()) -> list[str]:
    """The logical lines of a CDL file, each ``.INCLUDE`` (relative to the file) read in its
    place, once."""
    if not path.is_file():
        raise CrossError(f"missing CDL {path}")
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        f = raw.split()
        if f and f[0].lower() == ".include" and len(f) == 2:
            inc = (path.parent / f[1].strip("'\"")).resolve()
            if inc not in seen:
                seen = seen + (inc,)
                lines += _cdl_lines(inc, seen)
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def cdl_npns(cell: cellreg.Cell) -> list[str]:
    """Names of the npn13G2 of a cell's hand-written CDL, flattened (a reader of this gate's own:
    the model is the token before the first name=value; a line X<inst> <nets> <subckt> without
    one calls a .SUBCKT of the file or of a file it .INCLUDEs, whose npn13G2 count as
    <device>_<inst>: QT of XS is QT_S)."""
    path = cell.cdl
    subs: dict[str, list[list[str]]] = {}
    cur = None
    for ln in _cdl_lines(path, (path.resolve(),)):
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT" and len(f) > 1:
            cur = f[1]
            subs[cur] = []
        elif f[0].upper() == ".ENDS":
            if cur is not None:
                subs[cur].append(["<ends>"])
            cur = None
        elif cur is not None:
            subs[cur].append(f)

    def npns(name: str, depth: int) -> list[str]:
        if depth > 8:
            raise CrossError(f"{path}: subcircuits nested deeper than 8 at {name}")
        out = []
        for f in subs[name]:
            eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
            if eq >= 2 and f[eq - 1].lower() == "npn13g2":
                out.append(f[0])
            elif f[0][:1].upper() == "X" and eq == len(f) and len(f) > 2 and f[-1] in subs:
                out += [f"{d}_{f[0][1:]}" for d in npns(f[-1], depth + 1)]
        return out
    if cell.name not in subs or not subs[cell.name] or subs[cell.name][-1] != ["<ends>"]:
        raise CrossError(f"{path}: no complete .SUBCKT {cell.name}")
    out = npns(cell.name, 0)
    if not out:
        raise CrossError(f"{path}: no npn13G2")
    return out


# ---- inputs --------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Inputs:
    """The files the gate reads for one cell (``fixed_inputs``: the build's fixed places)."""
    table: Path
    op: Path
    tran: Path | None          # cells with logic
    dcbias: Path | None        # cells without logic
    pex_dir: Path              # the extracted netlists the bench runs (view pex)

    def files(self) -> list[Path]:
        return [p for p in (self.table, self.tran, self.op, self.dcbias) if p is not None]


def fixed_inputs(cell: cellreg.Cell, build: Path | None = None, verdicts: Path | None = None) -> Inputs:
    """The inputs of ``cell`` at the fixed places of a build folder (default: the project's build)
    and of a verdicts folder (default: where lodeslice/verdict.py records them)."""
    build = Path(build) if build else config.BUILD
    verdicts = Path(verdicts) if verdicts else verdict.folder()
    g = group(cell)
    sim = build / "sim" / "pex" / cell.name
    return Inputs(table=build / "measure" / f"{cell.name}.json", op=sim / "op.json",
                  tran=sim / "tran.json" if g == "logic" else None,
                  dcbias=verdicts / "dcbias" / f"{cell.name}.json" if g == "dc" else None,
                  pex_dir=build / "pex")


def _load(path: Path, what: str) -> dict:
    if not Path(path).is_file():
        raise CrossError(f"missing {what}: {path}")
    try:
        d = json.loads(Path(path).read_text())
    except json.JSONDecodeError as exc:
        raise CrossError(f"{what} {path} is not complete JSON (truncated?): {exc}") from exc
    if not isinstance(d, dict):
        raise CrossError(f"{what} {path}: not a JSON object")
    return d


def _is_num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def load_table(path: Path, cell: cellreg.Cell) -> tuple[str, dict[str, dict]]:
    """(view, {corner: row}) of the cell's measured table, checked for completeness (check 3)."""
    d = _load(path, f"measured table of {cell.name}")
    if d.get("cell") != cell.name:
        raise CrossError(f"{path}: cell {d.get('cell')!r}, expected {cell.name}")
    view = d.get("view")
    if view not in ("pex", "pre"):
        raise CrossError(f"{path}: view {view!r} is neither pex nor pre")
    rows = d.get("rows")
    if not isinstance(rows, list) or not rows:
        raise CrossError(f"{path}: no rows")
    cols = list(dict.fromkeys(config.spec()["views"]["measured_table_columns"] + compared(cell)
                              + (DIVIDER_COLUMNS if cell.kind == DIVIDER else [])))
    allowed = allowed_text(cell)
    out: dict[str, dict] = {}
    for i, r in enumerate(rows):
        if not isinstance(r, dict):
            raise CrossError(f"{path}: row {i} is not an object")
        missing = [c for c in cols if c not in r]
        if missing:
            raise CrossError(f"{path}: row {i} lacks columns {missing}")
        c = r["corner"]
        if c in out:
            raise CrossError(f"{path}: corner {c} twice")
        for k in cols:
            if k in ("corner", "run"):
                continue
            v = r[k]
            if isinstance(v, str) and k not in compared(cell):
                if k not in allowed or not v.startswith(allowed[k]):
                    raise CrossError(f"{path}: {c} {k} is {v!r}, not a number")
            elif not _is_num(v):
                raise CrossError(f"{path}: {c} {k} is {v!r}, not a number")
        out[c] = r
    if sorted(out) != sorted(corners()):
        raise CrossError(f"{path}: corners {sorted(out)}, expected {sorted(corners())}")
    return view, out


def _load_report(path: Path, kind: str, what: str, cell: cellreg.Cell, view: str) -> dict:
    """A characterization report of ``kind`` that must be of ``cell`` and of the table's view."""
    d = _load(path, what)
    if d.get("kind") != kind:
        raise CrossError(f"{path}: kind {d.get('kind')!r}, expected {kind}")
    if d.get("cell") != cell.name:
        raise CrossError(f"{path}: a report of {d.get('cell')!r}, expected {cell.name}")
    if d.get("view") != view:
        raise CrossError(f"{path}: view {d.get('view')!r}, table view {view}")
    return d


def load_tran(path: Path, cell: cellreg.Cell, view: str) -> dict:
    d = _load_report(path, "tran", "characterization transient report", cell, view)
    if not isinstance(d.get("corners"), dict):
        raise CrossError(f"{path}: no corners")
    return d


def headroom_of(v: dict, where: str) -> dict[str, float]:
    """{vce: V(c) - V(e), vbc: V(b) - V(c)} of one device's terminal voltages {c, b, e}."""
    if not isinstance(v, dict):
        raise CrossError(f"{where}: no terminal voltages")
    t = {}
    for k in ("c", "b", "e"):
        if not _is_num(v.get(k)):
            raise CrossError(f"{where}: V({k}) is {v.get(k)!r}, not a number")
        t[k] = float(v[k])
    return {"vce": t["c"] - t["e"], "vbc": t["b"] - t["c"]}


def template_states(cell: cellreg.Cell) -> dict | None:
    """The slice template's stated static states of the cell ({name: {inputs, stored}}), None
    where it states one ``state`` only."""
    h = config.template().get("headroom")
    e = h.get(cell.name) if isinstance(h, dict) else None
    st = e.get("states") if isinstance(e, dict) else None
    if st is None:
        return None
    if not isinstance(st, dict) or not st:
        raise CrossError(f"the slice template's headroom.{cell.name}.states is empty or not a mapping")
    return {str(k): {"inputs": dict((v or {}).get("inputs") or {}), "stored": dict((v or {}).get("stored") or {})}
            for k, v in st.items()}


def op_states(d: dict, path: Path, cell: cellreg.Cell) -> dict[str, dict]:
    """{state name: {"inputs", "stored", "corners"}} of an op report: its ``states`` (which must be
    the template's stated states, each with its inputs and held levels), or, in a report without
    them, its one ``state`` (figure names then carry no state)."""
    st = d.get("states")
    if st is None:
        return {"": {"inputs": d.get("state"), "stored": {}, "corners": d.get("corners")}}
    if not isinstance(st, dict) or not st:
        raise CrossError(f"{path}: states is {st!r}, not a mapping of states")
    want = template_states(cell)
    got = {k: {"inputs": (v or {}).get("inputs"), "stored": (v or {}).get("stored") or {}}
           for k, v in st.items() if isinstance(v, dict)}
    if want is not None and got != want:
        raise CrossError(f"{path}: states {sorted(got)} (with their levels) are not the template's stated "
                         f"states {sorted(want)}")
    return {k: {**got[k], "corners": st[k].get("corners")} for k in got}


def load_op(path: Path, cell: cellreg.Cell, view: str) -> tuple[dict[str, dict], dict]:
    """({state: {corner: {device: {vce, vbc}}}} of the cell's own npn13G2, the report) from the
    characterization's op.json, every state it has (``op_states``; "" for a report of one state):
    every corner of the specification once, every CDL npn13G2 of the cell, nothing else of it;
    other cells only of the cell's bench."""
    d = _load_report(path, "op", "characterization operating point", cell, view)
    out = {}
    for name, st in op_states(d, path, cell).items():
        out[name] = _op_corners(st["corners"], path if not name else f"{path} state {name}", cell)
    return out, d


def _op_corners(cs, path, cell: cellreg.Cell) -> dict:
    if not isinstance(cs, dict) or sorted(cs) != sorted(op_corners()):
        raise CrossError(f"{path}: corners {sorted(cs) if isinstance(cs, dict) else cs!r}, "
                         f"expected {sorted(op_corners())}")
    want = cdl_npns(cell)
    others = set(bench_cells(cell)) - {cell.name}
    out: dict = {}
    for c in op_corners():
        devs = cs[c].get("devices") if isinstance(cs[c], dict) else None
        if not isinstance(devs, dict):
            raise CrossError(f"{path}: {c} has no devices")
        got = devs.get(cell.name)
        if not isinstance(got, dict) or sorted(got) != sorted(want):
            raise CrossError(f"{path}: {c} {cell.name} devices "
                             f"{sorted(got) if isinstance(got, dict) else got!r}, CDL has {sorted(want)}")
        for dev in want:
            rec = got[dev]
            out.setdefault(c, {})[dev] = headroom_of(rec.get("v") if isinstance(rec, dict) else None,
                                                     f"{path}: {c} {cell.name}/{dev}")
        extra = sorted(set(devs) - {cell.name} - others)
        if extra:
            raise CrossError(f"{path}: {c} has cells {extra} that are not of {cell.name}'s bench")
    return out


def load_dcbias(path: Path, cell: cellreg.Cell, view: str) -> dict[str, float]:
    """{corner: deviation_pct} of the dcbias gate's verdict on the cell, every corner of the
    specification; its spread_pct (None if it wrote none) under the key "_spread"."""
    d = _load(path, "dcbias verdict")
    if d.get("gate") != "dcbias" or d.get("cell") != cell.name:
        raise CrossError(f"{path}: gate/cell {d.get('gate')!r}/{d.get('cell')!r}, expected dcbias/{cell.name}")
    if d.get("view") != view:
        raise CrossError(f"{path}: view {d.get('view')!r}, table view {view}")
    dev = d.get("deviation_pct")
    if not isinstance(dev, dict) or sorted(dev) != sorted(op_corners()):
        raise CrossError(f"{path}: deviation_pct corners {sorted(dev) if isinstance(dev, dict) else dev!r}, "
                         f"expected {sorted(op_corners())}")
    for c, v in dev.items():
        if not _is_num(v):
            raise CrossError(f"{path}: {c} deviation_pct is {v!r}, not a number")
    sp = d.get("spread_pct")
    if sp is not None and not _is_num(sp):
        raise CrossError(f"{path}: spread_pct is {sp!r}, not a number")
    return {**{c: float(v) for c, v in dev.items()}, "_spread": sp}


# ---- worst, least, largest -----------------------------------------------------------------------

def worst_of(events, where: str) -> tuple[float, float]:
    """(largest, least) delay in ps of a list of transition events; none is an error."""
    if not isinstance(events, list) or not events:
        raise CrossError(f"{where}: no transitions")
    ds = []
    for i, e in enumerate(events):
        v = e.get("delay_s") if isinstance(e, dict) else None
        if not _is_num(v):
            raise CrossError(f"{where}: event {i} has no numeric delay_s")
        ds.append(v * 1e12)
    return max(ds), min(ds)


def spread(dev: dict[str, float]) -> tuple[float, str]:
    """(largest |deviation|, its corner) over the corners; an empty dict is an error."""
    if not dev:
        raise CrossError("no deviations: no spread")
    c = max(dev, key=lambda k: abs(dev[k]))
    return abs(dev[c]), c


def largest_miss(items: list[dict]) -> dict | None:
    """The check with the largest |reported - bench| (None if none has both)."""
    best = None
    for it in items:
        if _is_num(it.get("reported")) and _is_num(it.get("bench")):
            d = abs(it["reported"] - it["bench"])
            if best is None or d > best[0]:
                best = (d, it)
    return None if best is None else {**best[1], "difference": best[0]}


def within(reported: float, bench: float, figure: str) -> tuple[bool, float]:
    """Whether a reported figure lies within the crosscheck tolerance of the bench's: relative
    to the bench's value; for times, or the absolute tolerance, whichever is larger, but never
    FACTOR2_CAP of the bench's value or more (so that a delay below 6 ps, where 2 ps is a third
    of it or more, still fails when halved: module text, check 1)."""
    rel, abs_ps = tolerances()
    tol = abs(bench) * rel
    if figure in TIME_FIGURES:
        tol = min(max(tol, abs_ps), abs(bench) * FACTOR2_CAP)
    return abs(reported - bench) <= tol, tol


# ---- the independent bench -----------------------------------------------------------------------

def run_bench(cell: str, corner: str, view: str, pex_dir: Path, out: Path, dc_only: bool,
              rate: bool = False, power_ghz: float | None = None, cells_dir: Path | None = None) -> dict:
    """Run the independent bench (a separate process, one ngspice thread) for one corner; its
    JSON result. A divider's ``rate`` (its own toggle-rate search) and ``power_ghz`` (its power in
    a sine run at the table's rate); ``cells_dir``: the folder of the cell's description, where it
    is not the project's cells/ (a test's copy)."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    out.mkdir(parents=True, exist_ok=True)
    (out / f"bench_{corner}.json").unlink(missing_ok=True)      # never an earlier run's result
    extra = (["--dc-only"] if dc_only else []) + (["--rate"] if rate else []) + (
        ["--power-at-ghz", repr(float(power_ghz))] if power_ghz else []) + (
        ["--cells-dir", str(cells_dir)] if cells_dir else [])
    r = subprocess.run([sys.executable, str(BENCH), "--cell", cell, "--corner", corner, "--view", view,
                        "--pex-dir", str(pex_dir), "--out", str(out)] + extra,
                       cwd=config.REPO, env=env, capture_output=True, text=True)
    (out / f"bench_{corner}.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    if r.returncode not in (0, 2):        # 2: ran, some measurements missing (their figures None)
        raise CrossError(f"independent bench failed at {corner}: {r.stderr.strip()[-2000:]}")
    res = load_bench(out / f"bench_{corner}.json", cell, corner, view)
    if r.returncode == 2 and not res.get("missing"):
        raise CrossError(f"independent bench at {corner} exited 2 but lists nothing missing")
    return res


def load_bench(path: Path, cell: str, corner: str, view: str) -> dict:
    res = _load(path, f"bench result {corner}")
    if (res.get("cell"), res.get("corner"), res.get("view")) != (cell, corner, view):
        raise CrossError(f"{path}: a bench result of {res.get('cell')}/{res.get('corner')}/{res.get('view')}, "
                         f"expected {cell}/{corner}/{view}")
    return res


def bench_plan(cell: cellreg.Cell) -> list[tuple[str, bool]]:
    """(corner, dc_only) of each bench run the cell needs."""
    logic = group(cell) == "logic"
    return [(c, not (logic and c in corners())) for c in all_corners()]


def run_benches(cell: cellreg.Cell, view: str, pex_dir: Path, out: Path,
                table: dict[str, dict] | None = None) -> dict[str, dict | CrossError]:
    """{corner: bench result, or the error that stopped it} for every run of ``bench_plan``; a
    divider's runs also search the rate at RATE_CORNER and measure the power at the table's rate
    of each table corner (``table``: {corner: row}; a rate that is no number gives no power run)."""
    res: dict = {}
    for corner, dc_only in bench_plan(cell):
        rate, power = False, None
        if cell.kind == DIVIDER and not dc_only:
            rate = corner == RATE_CORNER
            v = ((table or {}).get(corner) or {}).get("max_toggle_ghz")
            power = float(v) if _is_num(v) and v > 0 else None
        own = cell.folder.parent
        cells_dir = None if own.resolve() == Path(config.CELLS_DIR).resolve() else own
        try:
            res[corner] = run_bench(cell.name, corner, view, pex_dir, out, dc_only, rate, power, cells_dir)
        except CrossError as exc:
            res[corner] = exc
    return res


# ---- the checks ----------------------------------------------------------------------------------

def check(cell: cellreg.Cell, inp: Inputs, benches: dict[str, dict | Exception] | None = None,
          bench_out: Path | None = None) -> dict:
    """Every check of the module text on one cell. ``benches``: {corner: bench result} of runs
    already made (tests pass one run's results to many cases); None runs the bench here (into
    ``bench_out``), as the gate's command always does."""
    rep: dict = {"cell": cell.name, "kind": cell.kind, "checks": [], "errors": [],
                 "tolerance": dict(zip(("rel", "abs_ps"), tolerances()))}
    rep["tolerance"].update(headroom_v=HEADROOM_TOL_V, deviation_pct=DEVIATION_TOL_PCT,
                            rate_res_sum_ghz=RATE_RES_SUM_GHZ, factor2_cap=FACTOR2_CAP)
    rep["inputs"] = [str(p) for p in inp.files()] + [str(cell.folder / "cell.yaml"), str(cell.cdl), str(BENCH)]
    try:
        g = group(cell)
        view, table = load_table(inp.table, cell)
    except CrossError as exc:
        rep["errors"].append(str(exc))
        return rep
    rep["view"] = view
    tran = op = opdoc = dev_pct = stated = None
    if g == "logic":
        try:
            tran = load_tran(inp.tran, cell, view)
        except (CrossError, TypeError) as exc:
            rep["errors"].append(str(exc))
    try:
        op, opdoc = load_op(inp.op, cell, view)
        rep["states"] = list(op)
    except CrossError as exc:
        rep["errors"].append(str(exc))
    if g == "dc":
        try:
            dev_pct = load_dcbias(inp.dcbias, cell, view)
        except (CrossError, TypeError) as exc:
            rep["errors"].append(str(exc))
        try:
            stated = stated_tail_ua(cell)
        except CrossError as exc:
            rep["errors"].append(str(exc))
    if benches is None:
        if bench_out is None:
            raise CrossError("check: neither bench results nor a folder to run the bench in")
        benches = run_benches(cell, view, inp.pex_dir, bench_out, table)
    bench_dev: dict[str, float] = {}
    for corner, dc_only in bench_plan(cell):
        b = benches.get(corner)
        try:
            if b is None:
                raise CrossError(f"no bench result at {corner}")
            if isinstance(b, Exception):
                raise CrossError(str(b))
            if (b.get("cell"), b.get("corner"), b.get("view")) != (cell.name, corner, view):
                raise CrossError(f"bench result is of {b.get('cell')}/{b.get('corner')}/{b.get('view')}, "
                                 f"expected {cell.name}/{corner}/{view}")
            if not dc_only and "tran" not in (b.get("decks") or []):
                raise CrossError(f"bench result {corner} has no transient deck")
        except CrossError as exc:
            rep["errors"].append(str(exc))
            continue
        for f in b.get("inputs") or []:
            if f not in rep["inputs"]:
                rep["inputs"].append(f)
        if opdoc is not None:
            state_check(rep, corner, b, opdoc)
        if corner in corners():
            table_checks(rep, cell, corner, b, table[corner], tran)
            if cell.kind == DIVIDER:
                divider_table_checks(rep, cell, corner, b, table[corner], tran)
        if op is not None:
            for sname, op_s in op.items():
                headroom_checks(rep, cell, corner, b, op_s[corner], sname)
        if g == "dc" and dev_pct is not None and stated is not None:
            bd = deviation_check(rep, cell, corner, b, dev_pct, stated)
            if bd is not None:
                bench_dev[corner] = bd
    if g == "dc" and dev_pct is not None and stated is not None:
        spread_check(rep, cell, dev_pct, bench_dev)
    return rep


def state_check(rep: dict, corner: str, b: dict, opdoc: dict) -> None:
    """op.json must be taken in the bench the independent bench builds: the same cells at the
    same static state (the template's stated state); otherwise its figures are of another point."""
    bl = (b.get("bench_cells") or {}).get("logic")
    if opdoc.get("bench_logic") != bl:
        rep["errors"].append(f"op.json's bench logic cell {opdoc.get('bench_logic')!r}, the bench's {bl!r} ({corner})")
    if opdoc.get("state") != b.get("state"):
        rep["errors"].append(f"op.json taken at state {opdoc.get('state')!r}, the bench at {b.get('state')!r} "
                             f"(the template's stated state; {corner})")


def table_checks(rep: dict, cell: cellreg.Cell, corner: str, b: dict, row: dict, tran: dict | None) -> None:
    """Checks 1 and 2 at one corner of the measured table."""
    fig = b.get("figures") if isinstance(b.get("figures"), dict) else {}
    for k in compared(cell):
        item = {"cell": cell.name, "corner": corner, "figure": k, "reported": row[k]}
        if not _is_num(fig.get(k)):
            item.update(ok=False, why=f"the independent bench could not measure {k} "
                                      f"(missing: {b.get('missing')})")
            rep["checks"].append(item)
            continue
        ok, tol = within(row[k], fig[k], k)
        item.update(bench=round(fig[k], 4), tol=round(tol, 4), ok=ok)
        if not ok:
            why = f"{row[k]} vs independent {fig[k]:.4g} (tolerance {tol:.3g})"
            least = fig.get(k.removesuffix("_ps") + "_least_ps") if k in TIME_FIGURES else None
            if _is_num(least) and abs(fig[k] - least) > tol and abs(row[k] - least) <= tol:
                why += f"; it matches the bench's least {least:.4g}: min taken for max"
            if k == "swing_diff_mv" and row[k] * fig[k] < 0:
                why += "; opposite sign: output polarity exchanged"
            if fig[k] != 0 and abs(row[k] / fig[k] - 2) < 0.1:
                why += "; it is twice the bench's value"
            if fig[k] != 0 and abs(row[k] / fig[k] - 0.5) < 0.05:
                why += "; it is half the bench's value"
            item["why"] = why
        rep["checks"].append(item)
    # 2. each reported delay is the largest of the characterization's own transitions
    for k in delay_columns(cell):
        item = {"cell": cell.name, "corner": corner, "figure": f"{k} is the worst transition",
                "reported": row[k]}
        try:
            tc = (tran or {}).get("corners", {}).get(corner)
            if not isinstance(tc, dict):
                raise CrossError(f"tran.json has no corner {corner}")
            miss = tc.get("missing")
            if not isinstance(miss, list):
                raise CrossError(f"tran.json {corner} has no list of missing changes")
            if miss:
                raise CrossError(f"tran.json {corner} lists {len(miss)} expected change(s) without a delay "
                                 f"(e.g. {miss[0]}): the largest is unknown")
            hi, lo = worst_of((tc.get("delays") or {}).get(k), f"tran.json {corner} {k}")
            ok = abs(row[k] - hi) <= ROUNDING_PS
            item.update(largest=round(hi, 4), least=round(lo, 4), ok=ok)
            if not ok:
                item["why"] = (f"{row[k]} is not the largest of {k} ({hi:.4f} ps)"
                               + ("; it is the least: min taken for max" if abs(row[k] - lo) <= ROUNDING_PS else ""))
        except CrossError as exc:
            item.update(ok=False, why=str(exc))
        rep["checks"].append(item)


def clock_phase_events(tran: dict | None, corner: str) -> tuple[list[float], str | None]:
    """The phase (0 at a rising edge of the characterization's clock grid, 0.5 at a falling one)
    of each CK->Q event's start in tran.json at ``corner``; an error text where it cannot be read.
    The grid: the clock high for the first half of each ``timing_s.clock_period`` from t = 0."""
    try:
        period = float(tran["timing_s"]["clock_period"])
        evs = tran["corners"][corner]["delays"]["delay_ps"]
        if not period > 0 or not isinstance(evs, list) or not evs:
            raise ValueError("no period or no events")
        return [(float(e["t_in_s"]) / period) % 1.0 for e in evs], None
    except (KeyError, TypeError, ValueError) as exc:
        return [], f"tran.json {corner}: no clock period or no CK->Q events with t_in_s ({exc})"


def rate_tolerance(bench_ghz: float) -> float:
    """The rate's tolerance (check 8): the specification's relative tolerance of the bench's rate
    or the two searches' resolutions together, whichever is larger, below FACTOR2_CAP of it."""
    rel, _ = tolerances()
    return min(max(rel * bench_ghz, RATE_RES_SUM_GHZ), FACTOR2_CAP * bench_ghz)


def divider_table_checks(rep: dict, cell: cellreg.Cell, corner: str, b: dict, row: dict, tran: dict | None) -> None:
    """Checks 7 to 9 of a divider at one corner of the measured table."""
    fig = b.get("figures") if isinstance(b.get("figures"), dict) else {}
    base = {"cell": cell.name, "corner": corner}
    # 7. the clock edge the output changes on, in the bench and in the characterization's events
    item = {**base, "figure": "delay_ps clock edge", "reported": "rising edges (tran.json)"}
    phases, err = clock_phase_events(tran, corner)
    falling = [round(p, 3) for p in phases if 0.25 <= p < 0.75]
    edge = fig.get("output_edge")
    why = []
    if edge != OUTPUT_EDGE:
        why.append(f"the independent bench sees the output change on the {edge} clock edge, not the "
                   f"{OUTPUT_EDGE}: swapped clock sense" if edge in ("rising", "falling")
                   else f"the independent bench sees no clean change on either clock edge ({edge})")
    if err:
        why.append(err)
    elif falling:
        why.append(f"{len(falling)} of the characterization's {len(phases)} CK->Q events start at a falling "
                   f"clock edge (phases {falling[:4]}): swapped clock sense")
    item.update(bench=edge, tol="the same edge", ok=not why)
    if why:
        item["why"] = "; ".join(why)
    rep["checks"].append(item)
    # 8. the rate, at one corner: against the bench's own search
    rate, gpm = row.get("max_toggle_ghz"), row.get("ghz_per_mw")
    if corner == RATE_CORNER:
        item = {**base, "figure": "max_toggle_ghz", "reported": rate}
        rb = (b.get("rate") or {}) if isinstance(b.get("rate"), dict) else {}
        bg = fig.get("max_toggle_ghz")
        if not _is_num(bg) or not bg > 0 or rb.get("bounded") is False:
            item.update(ok=False, why=f"the independent bench found no bounded rate ({bg!r}, "
                                      f"bounded {rb.get('bounded')}): nothing to compare")
        else:
            tol = rate_tolerance(bg)
            ok = _is_num(rate) and abs(rate - bg) <= tol
            item.update(bench=bg, tol=round(tol, 4), ok=ok, bench_first_fail_ghz=rb.get("first_fail_ghz"))
            if not ok:
                why = f"{rate} GHz vs the independent bench's {bg:g} GHz (tolerance {tol:.3g} GHz)"
                passing = [r["ghz"] for r in rb.get("runs") or [] if isinstance(r, dict) and r.get("divides")]
                if _is_num(rate) and abs(rate / bg - 2) < 0.1:
                    why += "; it is twice the bench's rate"
                if _is_num(rate) and abs(rate / bg - 0.5) < 0.05:
                    why += "; it is half the bench's rate"
                if _is_num(rate) and passing and abs(rate - min(passing)) <= tol:
                    why += (f"; it is the least passing frequency ({min(passing):g} GHz), not the greatest: "
                            f"min taken for max")
                item["why"] = why
        rep["checks"].append(item)
    # 9. the power at the rate, from which ghz_per_mw is derived, and ghz_per_mw itself
    pa = b.get("power_at") if isinstance(b.get("power_at"), dict) else {}
    pb = fig.get("power_at_rate_mw")
    rel, _ = tolerances()
    for figure in ("power_mw at max_toggle_ghz", "ghz_per_mw"):
        item = {**base, "figure": figure}
        if not (_is_num(rate) and _is_num(gpm) and rate > 0 and gpm > 0):
            item.update(reported=gpm, ok=False, why=f"max_toggle_ghz {rate!r} and ghz_per_mw {gpm!r}: no rate and "
                                                    f"GHz per mW to derive the power from")
        elif not _is_num(pb) or not pb > 0 or not _is_num(pa.get("ghz")) or abs(pa["ghz"] - rate) > 1e-9:
            item.update(reported=gpm, ok=False, why=f"the independent bench has no power at {rate} GHz "
                                                    f"(it ran at {pa.get('ghz')!r} GHz: {pb!r} mW)")
        else:
            reported, bench = ((rate / gpm, pb) if figure.startswith("power") else (gpm, rate / pb))
            tol = rel * bench
            ok = abs(reported - bench) <= tol
            item.update(reported=round(reported, 4), bench=round(bench, 4), tol=round(tol, 4), ok=ok)
            if not ok:
                why = (f"{reported:.4g} vs independent {bench:.4g} (tolerance {tol:.3g}; the bench's power at "
                       f"{rate:g} GHz is {pb:.4f} mW, the table's max_toggle_ghz / ghz_per_mw {rate / gpm:.4f} mW)")
                if abs(reported / bench - 2) < 0.1:
                    why += "; it is twice the bench's value"
                if abs(reported / bench - 0.5) < 0.05:
                    why += "; it is half the bench's value"
                item["why"] = why
        rep["checks"].append(item)


def headroom_check(rep_q: dict[str, dict[str, float]], bench_q: dict[str, dict], dev: str, q: str) -> dict:
    """One device's Vce or Vbc at one corner: reported (op.json) against the bench. rep_q and
    bench_q hold every device of the cell at that corner, for naming what a miss matches."""
    r = rep_q[dev][q]
    b = bench_q[dev][q]
    ok = abs(r - b) <= HEADROOM_TOL_V
    item = {"reported": round(r, 6), "bench": round(b, 6), "tol": HEADROOM_TOL_V, "ok": ok, "headroom": True}
    if not ok:
        why = f"{r:.6f} V vs independent {b:.6f} V (tolerance {HEADROOM_TOL_V * 1e3:.0f} mV)"
        other = "vbc" if q == "vce" else "vce"
        if abs(r + b) <= HEADROOM_TOL_V:
            why += "; it is the bench's value with the sign flipped"
        if _is_num(bench_q[dev].get(other)) and abs(r - bench_q[dev][other]) <= HEADROOM_TOL_V:
            why += f"; it matches the bench's {other}: Vce and Vbc exchanged"
        if b != 0 and abs(r - 2 * b) <= HEADROOM_TOL_V:
            why += "; it is twice the bench's value"
        if r != 0 and abs(2 * r - b) <= HEADROOM_TOL_V:
            why += "; it is half the bench's value"
        like = sorted(d for d in bench_q if d != dev and _is_num(bench_q[d].get(q))
                      and abs(r - bench_q[d][q]) <= HEADROOM_TOL_V)
        if like:
            why += f"; it matches the bench's {q} of {', '.join(like)}: another device's value"
        item["why"] = why
    return item


def headroom_checks(rep: dict, cell: cellreg.Cell, corner: str, b: dict, op_c: dict, state: str = "") -> None:
    """Check 4 at one corner of the specification and one static state of op.json ("": a report
    of one state, checked against the bench's first state): every npn13G2 of the cell."""
    bh, why_none = b.get("headroom"), None
    if state:
        bs = (b.get("states") or {}).get(state)
        if not isinstance(bs, dict):
            bh, why_none = None, f"the independent bench has no state {state}"
        else:
            bh = bs.get("headroom")
            if bs.get("held"):
                why_none = f"the independent bench could not hold state {state}: {bs['held']}"
    bc = bh.get(cell.name) if isinstance(bh, dict) else None
    tag = f" {state}" if state else ""
    for dev in cdl_npns(cell):
        for q in HEADROOM_Q:
            item = {"cell": cell.name, "corner": corner, "figure": f"{dev} {q}{tag}",
                    "reported": round(op_c[dev][q], 6)}
            bd = bc.get(dev) if isinstance(bc, dict) else None
            if not isinstance(bd, dict) or not _is_num(bd.get(q)):
                item.update(ok=False, why=why_none or f"the independent bench did not measure {cell.name}/{dev} {q} "
                                                      f"(missing: {b.get('missing')})")
            else:
                bench_q = {d: v for d, v in bc.items() if isinstance(v, dict)}
                item.update(headroom_check(op_c, bench_q, dev, q))
            rep["checks"].append(item)
    if isinstance(bc, dict):
        extra = sorted(set(bc) - set(cdl_npns(cell)))
        if extra:
            rep["errors"].append(f"bench {corner}: {cell.name} devices {extra} that the CDL lacks")


def deviation_check(rep: dict, cell: cellreg.Cell, corner: str, b: dict, dev_pct: dict,
                    stated: float) -> float | None:
    """Check 5 at one corner; returns the bench's deviation (percent), None if it has none."""
    i = (b.get("figures") or {}).get("tail_current_ua")
    r = dev_pct[corner]
    item = {"cell": cell.name, "corner": corner, "figure": "tail deviation_pct (dcbias)", "reported": r}
    bd = None
    if not _is_num(i):
        item.update(ok=False, why=f"the independent bench could not measure the tail current "
                                  f"(missing: {b.get('missing')})")
    else:
        bd = (i - stated) / stated * 100
        ok = abs(r - bd) <= DEVIATION_TOL_PCT
        item.update(bench=round(bd, 5), tol=DEVIATION_TOL_PCT, ok=ok, bench_current_ua=round(i, 4),
                    stated_ua=stated)
        if not ok:
            why = (f"{r:+.4f} % vs independent {bd:+.4f} % ({i:.2f} uA against the stated {stated:g} uA; "
                   f"tolerance {DEVIATION_TOL_PCT} points); reported current "
                   f"{stated * (1 + r / 100):.2f} uA")
            if abs(r + bd) <= DEVIATION_TOL_PCT:
                why += "; opposite sign: deviation taken the wrong way round"
            ratio = (1 + r / 100) / (1 + bd / 100)
            if abs(ratio - 2) < 0.01 or abs(ratio - 0.5) < 0.005:
                why += f"; the reported current is {ratio:.3g} x the bench's"
            item["why"] = why
    rep["checks"].append(item)
    return bd


def spread_check(rep: dict, cell: cellreg.Cell, dev_pct: dict, bench_dev: dict[str, float]) -> None:
    """Check 6: the dcbias verdict's spread_pct against the bench's largest |deviation|."""
    r = dev_pct.get("_spread")
    item = {"cell": cell.name, "corner": "all", "figure": "tail spread_pct (dcbias)", "reported": r}
    if not _is_num(r):
        item.update(ok=False, why="the dcbias verdict has no spread_pct (it writes none when the DC test fails)")
    elif sorted(bench_dev) != sorted(op_corners()):
        item.update(ok=False, why=f"the bench measured the tail current at {sorted(bench_dev)} only, "
                                  f"not at every corner {sorted(op_corners())}")
    else:
        b, where = spread(bench_dev)
        ok = abs(r - b) <= DEVIATION_TOL_PCT
        item.update(bench=round(b, 5), tol=DEVIATION_TOL_PCT, ok=ok, corner_of_largest=where)
        if not ok:
            why = f"{r} % vs the bench's largest |deviation| {b:.4f} % at {where}"
            least = min(bench_dev, key=lambda k: abs(bench_dev[k]))
            if abs(r - abs(bench_dev[least])) <= DEVIATION_TOL_PCT:
                why += f"; it is the least |deviation| (at {least}): min taken for max"
            signed = max(bench_dev, key=lambda k: bench_dev[k])
            if abs(r - bench_dev[signed]) <= DEVIATION_TOL_PCT and signed != where:
                why += f"; it is the largest signed deviation (at {signed}), not the largest in magnitude"
            item["why"] = why
    rep["checks"].append(item)


def n_expected_checks(cell: cellreg.Cell, n_states: int = 1) -> int:
    """The count of checks on a cell whose op.json has ``n_states`` static states."""
    npn = len(cdl_npns(cell))
    if group(cell) == "dc":
        return (len(corners()) * len(compared(cell)) + len(op_corners()) * (len(HEADROOM_Q) * npn * n_states + 1)
                + 1)
    return (len(corners()) * (len(compared(cell)) + len(delay_columns(cell)))
            + len(op_corners()) * len(HEADROOM_Q) * npn * n_states + len(divider_checks(cell)))


# ---- the gate ------------------------------------------------------------------------------------

def finish(rep: dict, cell: cellreg.Cell | None) -> list[str]:
    """Count the checks against the expected number, decide ``pass`` and return the report lines."""
    try:
        n_expected = n_expected_checks(cell, len(rep.get("states") or [""])) if cell is not None else None
    except CrossError as exc:
        n_expected = None
        rep["errors"].append(str(exc))
    bad = [c for c in rep["checks"] if not c.get("ok")]
    if not rep["errors"] and len(rep["checks"]) != n_expected:
        rep["errors"].append(f"{len(rep['checks'])} checks made, {n_expected} expected")
    hm = largest_miss([c for c in rep["checks"] if c.get("headroom")])
    if hm:
        rep["largest_headroom_difference"] = hm
    rep["pass"] = not rep["errors"] and not bad and bool(rep["checks"])
    lines = [f"ERROR {e}" for e in rep["errors"]]
    for c in rep["checks"]:
        tag = "PASS" if c.get("ok") else "FAIL"
        extra = c.get("why") or (f"bench {c['bench']} tol {c['tol']}" if "bench" in c
                                 else f"largest {c.get('largest')}, least {c.get('least')}")
        lines.append(f"{tag} {c['cell']} {c['corner']} {c['figure']}: {c['reported']}; {extra}")
    if hm:
        lines.append(f"largest |op.json - bench| of Vce/Vbc: {hm['difference'] * 1e3:.4f} mV at "
                     f"{hm['corner']} {hm['cell']}/{hm['figure']} (tolerance {HEADROOM_TOL_V * 1e3:.0f} mV)")
    name = rep.get("cell", "?")
    lines.append(f"crosscheck gate on {name}: {'PASS' if rep['pass'] else 'FAIL'} "
                 f"({len(rep['checks'])} checks, {len(bad)} failed, {len(rep['errors'])} errors)")
    return lines


def evaluate(cell: cellreg.Cell, inp: Inputs, out: Path,
             benches: dict[str, dict | Exception] | None = None) -> tuple[dict, list[str]]:
    """Check one cell and write ``<out>/crosscheck.json`` and ``crosscheck.txt``; the bench runs
    into ``<out>/bench`` unless ``benches`` are given. Records nothing (``main`` records)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for f in ("crosscheck.json", "crosscheck.txt"):
        (out / f).unlink(missing_ok=True)
    try:
        rep = check(cell, inp, benches, out / "bench")
    except (config.ConfigError, cellreg.CellError, CrossError, KeyError, TypeError, AttributeError) as exc:
        rep = {"cell": cell.name, "checks": [], "errors": [f"{type(exc).__name__}: {exc}"],
               "inputs": [str(p) for p in inp.files()]}
    lines = finish(rep, cell)
    (out / "crosscheck.json").write_text(json.dumps(rep, indent=1, sort_keys=True, default=str) + "\n")
    (out / "crosscheck.txt").write_text("\n".join(lines) + "\n")
    return rep, lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.crosscheck")
    ap.add_argument("--cell", required=True, help="the cell to cross-check (one per run)")
    a = ap.parse_args(argv)
    out = config.BUILD / GATE / a.cell
    try:
        cell = cellreg.get(a.cell)
        inp = fixed_inputs(cell)
    except (config.ConfigError, cellreg.CellError, CrossError) as exc:
        msg = f"{type(exc).__name__}: {exc}"
        print(f"ERROR {msg}\ncrosscheck gate on {a.cell}: FAIL")
        verdict.record(GATE, a.cell, False, msg, inputs=[config.CELLS_DIR / a.cell / "cell.yaml"])
        return 1
    rep, lines = evaluate(cell, inp, out)
    print("\n".join(lines))
    mine = rep["checks"]
    summary = "; ".join(rep["errors"]) or (
        f"{sum(1 for c in mine if c.get('ok'))} of {len(mine)} figures agree with the independent bench")
    verdict.record(GATE, a.cell, rep["pass"], summary, inputs=rep.get("inputs") or inp.files(),
                   view=rep.get("view"), report=str(out / "crosscheck.json"))
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, GATE, verdict.argv_cells("--cell", [])))
