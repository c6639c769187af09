"""The fixed fault list of the lode-slice specification, section 11, on every design.

tests/faults/table.yaml names, for every cell (a folder of cells/) and every fault id of the
specification, whether the fault applies and how it is made: a patch of tests/faults/<gate>/
applied to a copy of the project, or a damage rule of tests/faultlib.py applied by this code to a
copy of a built output; or why it does not apply. This file

* checks the table: exactly one row for each (design, fault), nothing else, each field known,
  each patch present with its banner, and each "does not apply" or "gate not built" claim true of
  the design (tests/faultlib.py, ``check_row``);
* runs every row that applies, one test per (fault, design), id ``<fault>:<design>``, each
  recording the pytest property ``fault`` = ``<fault>:<design>`` (the unmet list reads them from
  the JUnit XML of the run). A test passes only when the unmodified copy passes the gate and the
  gate fails on the damaged copy on a finding of its own (a mismatch, a DRC error of the expected
  rule, a pin off its shape, a limit missed, a tie without its contact), never on a missing input;
  both sides of each limit are run (just past fails, just within passes).

only_contact_removed on a tap (a design whose only nodes are its tie diffusions) is judged by the
DRC gate's tie-contact check (lodeslice/gates/drc.py) on every layout the DRC gate judges with the
tap in it: the tap alone, the case of each row flip-flop and the row cases of mk/drc.mk.

Inputs: the outputs of the project's sign-off run (``$LODE_BUILD``, build/ by default: the GDS
under gds/, the reports under sim/pex/<cell>/); a missing one fails the test. Everything this
file writes goes to pytest's temporary folders; every gate run gets its own folder and its own
LODE_BUILD and LODE_VERDICTS there.

Cost: the gate commands run in a pool of at most ``os.cpu_count()`` jobs (divided among pytest-xdist
workers when there are any); work that several tests share (an unmodified run, a built copy) runs
once per session, guarded by a file lock in a folder the workers share. The spacing_cut cases of
every design (its unmodified GDS, the box at the rule, the box 5 nm past it) lie side by side in
one layout and take one DRC run; each is judged by the report's items inside its own region.
"""
from __future__ import annotations

import concurrent.futures as cf
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import traceback
from pathlib import Path

import pytest
import yaml

sys.path.insert(0, str(Path(__file__).resolve().parent))
import faultkit  # noqa: E402
import faultlib  # noqa: E402

from lodeslice import cells as cellreg  # noqa: E402
from lodeslice import config  # noqa: E402
from lodeslice.gates.common import cdl_ports  # noqa: E402

REPO = faultkit.REPO
PY = sys.executable
TABLE = faultkit.FAULTS / "table.yaml"
HOWS = ("patch", "rule", "not_applicable", "gate_not_built", "per_gate")
RULES = ("spacing_cut", "only_contact_removed", "inner_node_cut", "w_or_l_past_tol",
         "subckt_ports_swapped", "asym_inputs_swapped", "lef_pin_moved", "vce_one_device",
         "swing_one_corner")
XDIST = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT") or 1)
POOL = max(1, (os.cpu_count() or 1) // XDIST)


# ==== the table =================================================================================

# the one fact that makes each fault inapplicable to a design (tests/faultlib.py, check_row)
NOT_APPLICABLE_CHECK = {
    "tail_nx_layout": "no_tail_device",
    "latch_pairs_swapped": "no_clock_pair",
    "xc_base_cut": "no_cross_coupled_pair",
    "asym_inputs_swapped": "no_two_input_kinds",
    "inner_node_cut": "no_inner_net",
    "lef_pin_moved": "no_lef",
    "vce_one_device": "not_a_slice",
    "swing_one_corner": "no_stated_swing",
    "w_or_l_past_tol": "no_devices",
    "subckt_ports_swapped": "no_devices",
    # only_contact_removed has none: a design without devices still has nodes (a tap's tie
    # diffusions), each joined to its rail by a contact, so the fault applies to every design
}


def spec_faults() -> dict[str, str]:
    return {f["id"]: f["gate"] for f in config.spec()["faults"]}


def table_rows() -> list[dict]:
    d = yaml.safe_load(TABLE.read_text())
    rows = d.get("rows") if isinstance(d, dict) else None
    if not isinstance(rows, list):
        raise ValueError(f"{TABLE}: no list of rows")
    return rows


def designs() -> list[str]:
    return cellreg.names()


def runnable() -> list[tuple[str, str]]:
    """(fault, design) of every row that applies and is made here, for designs with a folder."""
    built = set(designs())
    return [(r["fault"], r["cell"]) for r in table_rows()
            if isinstance(r, dict) and r.get("how") in ("patch", "rule") and r.get("cell") in built]


def row_of(fault: str, cell: str) -> dict:
    return next(r for r in table_rows() if r["fault"] == fault and r["cell"] == cell)


def test_table_has_one_row_per_design_and_fault():
    rows = table_rows()
    faults = spec_faults()
    spec_cells = {c["name"] for c in config.spec()["cells"]}
    problems = []
    seen: dict[tuple[str, str], int] = {}
    for r in rows:
        if not isinstance(r, dict) or not {"cell", "fault", "applies", "how", "why"} <= set(r):
            problems.append(f"row without cell, fault, applies, how and why: {r}")
            continue
        key = (r["cell"], r["fault"])
        seen[key] = seen.get(key, 0) + 1
        if r["fault"] not in faults:
            problems.append(f"{key}: not a fault of the specification, section 11")
        if r["cell"] not in spec_cells and r["cell"] not in designs():
            problems.append(f"{key}: neither a cell of the specification nor a folder of cells/")
        if r["how"] not in HOWS:
            problems.append(f"{key}: how {r['how']!r} is not one of {HOWS}")
        if (r["how"] == "not_applicable") != (r["applies"] is False) or r["applies"] not in (True, False):
            problems.append(f"{key}: applies {r['applies']!r} with how {r['how']}")
        if r["how"] == "patch" and not r.get("patch"):
            problems.append(f"{key}: a patch row names no patch")
        if r["how"] == "rule" and r.get("rule") not in RULES:
            problems.append(f"{key}: rule {r.get('rule')!r} is not one of {RULES}")
        if r["how"] == "rule" and r.get("rule") != r["fault"]:
            problems.append(f"{key}: rule {r.get('rule')} made for fault {r['fault']}")
        if r["how"] in ("not_applicable", "gate_not_built") and not r.get("check"):
            problems.append(f"{key}: names no check of its claim")
        elif r["how"] == "not_applicable" and r.get("check") != NOT_APPLICABLE_CHECK.get(r["fault"]):
            problems.append(f"{key}: check {r.get('check')!r} is not the fact that makes "
                            f"{r['fault']} inapplicable ({NOT_APPLICABLE_CHECK.get(r['fault'])!r})")
        elif r["how"] == "gate_not_built" and r.get("check") not in ("gate_module_missing", "no_liberty_view"):
            problems.append(f"{key}: check {r.get('check')!r} does not say the gate is not built")
        if r["how"] == "per_gate" and r["fault"] != "input_garbled":
            problems.append(f"{key}: only input_garbled is made per gate")
    for c in designs():
        for f in faults:
            n = seen.get((c, f), 0)
            if n != 1:
                problems.append(f"({c}, {f}): {n} rows, expected exactly one")
    for (c, f), n in seen.items():
        if n > 1 and c not in designs():
            problems.append(f"({c}, {f}): {n} rows")
    assert not problems, "\n".join(problems)


def test_table_claims_hold_for_every_design():
    """Each row that does not apply (or waits for its gate) says why; the fact it names is
    checked on the design. Each patch row's patch exists and says it is a deliberate test bug."""
    faults = spec_faults()
    problems = []
    for r in table_rows():
        if r.get("cell") not in designs():
            continue                      # a cell still to come: checked when its folder exists
        key = f"{r['fault']}:{r['cell']}"
        if r["how"] in ("not_applicable", "gate_not_built"):
            try:
                ok, detail = faultlib.check_row(r["check"], r["cell"], faults[r["fault"]])
            except Exception as exc:  # noqa: BLE001 - a check that cannot run fails
                ok, detail = False, f"the check could not run: {type(exc).__name__}: {exc}"
            if not ok:
                problems.append(f"{key}: claim '{r['check']}' does not hold ({detail})")
        if r["how"] == "patch":
            try:
                patch_file(r)
            except (FileNotFoundError, ValueError) as exc:
                problems.append(f"{key}: {exc}")
    assert not problems, "\n".join(problems)


def test_rules_pick_a_place_exactly_where_they_apply():
    """asym_inputs_swapped and inner_node_cut find a place on a design exactly where the table
    says the fault applies (the same rule, run on the CDL: an input pair of two kinds, an inner
    net)."""
    problems = []
    for r in table_rows():
        if r.get("cell") not in designs():
            continue
        if r["fault"] == "asym_inputs_swapped":
            has = faultlib.asym_pair(r["cell"]) is not None
        elif r["fault"] == "inner_node_cut":
            has = faultlib.has_inner_net(r["cell"])
        else:
            continue
        if has != (r["how"] == "rule"):
            problems.append(f"{r['fault']}:{r['cell']}: the rule finds a place: {has}; the table says {r['how']}")
    assert not problems, "\n".join(problems)


def patched_files(patch: Path) -> list[str]:
    return [l[4:].split("\t")[0].strip()[2:] for l in Path(patch).read_text().splitlines()
            if l.startswith("+++ ")]


def rebuilds(files: list[str]) -> bool:
    """A patch of anything but cells/ (the hand-written CDL, models, LEF) may change the layout:
    its copy is built again."""
    return any(not f.startswith("cells/") for f in files)


def patch_file(row: dict) -> Path:
    p = faultkit.FAULTS / row["patch"]
    if not p.is_file():
        raise FileNotFoundError(f"no patch {p}")
    head = "\n".join(p.read_text().splitlines()[:3]).lower()
    if faultkit.BANNER not in head:
        raise ValueError(f"{p}: its first lines must say it is a {faultkit.BANNER}")
    return p


# ==== shared work: run once per session, across pytest-xdist workers =============================

class Shared:
    """Work several tests need, done once: ``once(key, fn)`` runs ``fn(folder)`` in a folder of
    its own and keeps its JSON result; another process or thread asking for the same key waits
    on a file lock and reads the result."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self.root.mkdir(parents=True, exist_ok=True)

    def folder(self, key: str) -> Path:
        slug = re.sub(r"[^A-Za-z0-9_-]+", "_", key)[:80]
        return self.root / f"{slug}-{hashlib.sha1(key.encode()).hexdigest()[:12]}"

    def once(self, key: str, fn) -> dict:
        d = self.folder(key)
        res = d.parent / f"{d.name}.json"
        with open(d.parent / f"{d.name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                if res.is_file():
                    return json.loads(res.read_text())
                if d.exists():
                    shutil.rmtree(d)
                d.mkdir(parents=True)
                try:
                    out = fn(d)
                except Exception as exc:  # noqa: BLE001 - recorded; the tests that need it fail
                    out = {"error": f"{type(exc).__name__}: {exc}",
                           "traceback": traceback.format_exc(limit=6)}
                res.write_text(json.dumps(out, default=str))
                return out
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)


def gate_env(folder: Path, root: Path = REPO) -> dict:
    env = dict(os.environ, PYTHONPATH=str(root), LODE_BUILD=str(Path(folder) / "build"),
               LODE_VERDICTS=str(Path(folder) / "verdicts"))
    return env


def run(args: list[str], folder: Path, root: Path = REPO) -> subprocess.CompletedProcess:
    Path(folder).mkdir(parents=True, exist_ok=True)
    return subprocess.run(args, cwd=root, env=gate_env(folder, root), capture_output=True, text=True)


def unit(cell: str) -> tuple[str, str, str]:
    """(GDS of the build, relative; CDL under cells/, relative; top) that DRC and LVS judge for a
    design: the design itself, or for a tapless row flip-flop the case that places it between two
    tap_row (tests.case of its cell.yaml), whose wells only the taps tie."""
    c = cellreg.get(cell)
    case = c.tests.get("case") if isinstance(c.tests, dict) else None
    if case:
        return f"gds/rows/{case}.gds", f"{cell}/{case}.cdl", str(case)
    return f"gds/{cell}.gds", f"{cell}/{cell}.cdl", cell


def built(rel: str) -> Path:
    """A file of the sign-off build; its absence fails the test that needs it."""
    p = config.BUILD / rel
    if not p.is_file():
        raise FileNotFoundError(f"the sign-off build lacks {p}: run `make signoff` first")
    return p


def row_cases() -> list[str]:
    """The row cases of mk/drc.mk (ROW_CASES): the DRC cases of lode-slice specification,
    section 6, that place the row cells between taps."""
    text = (REPO / "mk" / "drc.mk").read_text()
    m = re.search(r"^ROW_CASES\s*:?=\s*(.*)$", text, re.M)
    if not m or not m.group(1).split("#")[0].split():
        raise ValueError("mk/drc.mk defines no ROW_CASES")
    return m.group(1).split("#")[0].split()


def tap_layouts(cell: str) -> list[tuple[str, str, str]]:
    """(name, GDS of the build, relative; top) of every layout the DRC gate judges that holds the
    tap ``cell``: the tap alone, the case of each row flip-flop (tests.case of its cell.yaml) and
    the row cases of mk/drc.mk, each once."""
    out = [("alone", f"gds/{cell}.gds", cell)]
    cases = [cellreg.get(c).tests.get("case") for c in cellreg.rows() if cellreg.get(c).kind == "row_ff"]
    for case in [c for c in cases if c] + row_cases():
        if case not in [t for _, _, t in out]:
            out.append((case, f"gds/rows/{case}.gds", case))
    return out


def is_tap(cell: str) -> bool:
    return cellreg.get(cell).kind == "tap"


def copy_cells(dest: Path, root: Path = REPO) -> Path:
    """A copy of the cells/ tree (CDL, Verilog models, LEF, cell.yaml) at dest/cells."""
    return Path(shutil.copytree(Path(root) / "cells", Path(dest) / "cells"))


# ---- gate runs ---------------------------------------------------------------------------------

def lvs_run(gds: Path, cdl: Path, top: str, folder: Path, root: Path = REPO) -> dict:
    out = Path(folder) / "lvs"
    r = run([PY, "-m", "lodeslice.gates.lvs", "--gds", str(gds), "--cdl", str(cdl), "--top", top,
             "--out", str(out)], folder, root)
    p = out / "verdict.json"
    v = json.loads(p.read_text()) if p.is_file() else {"pass": False, "reasons": ["no verdict written"]}
    v["_exit"] = r.returncode
    v["_stderr"] = r.stderr[-1500:]
    return v


def drc_run(gds: Path, top: str, folder: Path) -> dict:
    out = Path(folder) / "drc"
    r = run([PY, "-m", "lodeslice.gates.drc", "--gds", str(gds), "--top", top, "--out", str(out)], folder)
    p = out / "verdict.json"
    v = json.loads(p.read_text()) if p.is_file() else {"pass": False, "reasons": ["no verdict written"]}
    v["_exit"] = r.returncode
    v["_stderr"] = r.stderr[-1500:]
    return v


def views_run(cell: str, gds_dir: Path, cells_dir: Path, folder: Path) -> dict:
    r = run([PY, "-m", "lodeslice.gates.views", "--cells", cell, "--gds-dir", str(gds_dir),
             "--cells-dir", str(cells_dir), "--out", str(Path(folder) / "views"),
             "--lef-out", str(Path(folder) / "lef")], folder)
    return {"exit": r.returncode, "stdout": r.stdout[-4000:], "stderr": r.stderr[-1500:]}


def sim_gate_run(gate: str, cell: str, folder: Path, root: Path = REPO) -> dict:
    r = run([PY, "-m", f"lodeslice.gates.{gate}", "--cell", cell], folder, root)
    fails = [l[5:] for l in r.stdout.splitlines() if l.startswith("FAIL ")]
    return {"exit": r.returncode, "fails": fails, "stdout": r.stdout[-4000:], "stderr": r.stderr[-1500:]}


# ---- verdict readings ----------------------------------------------------------------------------

def lvs_passes(v: dict) -> bool:
    return v.get("pass") is True and v.get("_exit") == 0


def lvs_mismatch(v: dict) -> bool:
    """The gate failed on what the deck's comparison found (not on an input it could not read)."""
    return (v.get("pass") is False and v.get("_exit") != 0
            and (v.get("log_says") == "mismatch" or v.get("lvsdb_says") == "mismatch"))


def drc_passes(v: dict) -> bool:
    return v.get("pass") is True and v.get("_exit") == 0


def tie_caught(v: dict, place: dict) -> bool:
    """The DRC gate failed on its tie-contact check, which names the damaged tie alone (its kind,
    its box overlapping the tie the rule took the contact from)."""
    tc = v.get("tie_contact") if isinstance(v.get("tie_contact"), dict) else {}
    bad = tc.get("uncontacted")
    if v.get("pass") is not False or v.get("_exit") in (0, None) or not isinstance(bad, list) or len(bad) != 1:
        return False
    x0, y0, x1, y1 = (c / 1000 for c in place["tie_nm"])
    b = bad[0].get("box_um") or [0, 0, 0, 0]
    return (bad[0].get("kind") == f"{place['kind']}+" and b[0] < x1 and x0 < b[2] and b[1] < y1 and y0 < b[3]
            and any(r.startswith("tie_contact:") for r in v.get("reasons", [])))


def lvs_port_order(v: dict) -> bool:
    po = v.get("port_order") if isinstance(v.get("port_order"), dict) else {}
    return (v.get("pass") is False and v.get("_exit") != 0
            and (str(po.get("direct", "")).startswith("differ") or po.get("wrapper") == "no match"))


def brief(v: dict) -> dict:
    keys = ("pass", "_exit", "errors", "rules", "log_says", "lvsdb_says", "reasons", "error",
            "exit", "fails", "place", "run", "unassigned", "same_as_signoff_build", "tie_contact")
    out = {k: v[k] for k in keys if k in v}
    if isinstance(v.get("port_order"), dict):
        out["port_order"] = {k: v["port_order"].get(k) for k in ("direct", "wrapper")}
    if isinstance(out.get("reasons"), list):
        out["reasons"] = out["reasons"][:3]
    return out


class Case:
    """One run of a fault test: what was run, what was expected, whether it held."""

    def __init__(self, name: str, expect: str, ok: bool, got: dict):
        self.d = {"case": name, "expect": expect, "ok": bool(ok), "got": brief(got)}


# ==== the plans: one per fault kind =============================================================

class Plans:
    def __init__(self, shared: Shared):
        self.s = shared

    # ---- shared runs ----
    def lvs_control(self, cell: str) -> dict:
        def fn(d):
            g, c, top = unit(cell)
            return lvs_run(built(g), REPO / "cells" / c, top, d)
        return self.s.once(f"lvs-control-{cell}", fn)

    def views_control(self, cell: str) -> dict:
        def fn(d):
            built(f"gds/{cell}.gds")
            return views_run(cell, config.BUILD / "gds", REPO / "cells", d)
        return self.s.once(f"views-control-{cell}", fn)

    def copy(self, patch: str | None) -> dict:
        """A project copy with ``patch`` applied (None: unmodified), its GDS built there when the
        patch changes anything but cells/ (the unmodified copy is always built)."""
        def fn(d):
            proj = faultkit.project_copy(d / "proj")
            files: list[str] = []
            if patch is not None:
                p = faultkit.FAULTS / patch
                files = patched_files(p)
                r = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(p)],
                                   cwd=proj, capture_output=True, text=True)
                if r.returncode != 0:
                    return {"error": f"patch {patch} does not apply cleanly:\n{r.stdout}\n{r.stderr}"}
            rebuild = patch is None or rebuilds(files)
            out = {"proj": str(proj), "files": files, "gds_dir": None}
            if rebuild:
                b = faultkit.build_gds(proj)
                if b.returncode != 0:
                    return {"error": f"the copy did not build: {b.stderr[-2000:]}"}
                out["gds_dir"] = str(proj / "build" / "gds")
            return out
        return self.s.once(f"copy-{patch}", fn)

    def lvs_on_copy(self, patch: str | None, cell: str) -> dict:
        def fn(d):
            c = self.copy(patch)
            if "error" in c:
                return {"pass": False, "error": c["error"]}
            proj = Path(c["proj"])
            g, cdl_rel, top = unit(cell)
            gds = Path(c["gds_dir"]).parent / g if c["gds_dir"] else built(g)
            return lvs_run(gds, proj / "cells" / cdl_rel, top, d, root=proj)
        return self.s.once(f"lvs-{patch}-{cell}", fn)

    def lvs_copy_control(self, cell: str) -> dict:
        """LVS of the unmodified copy, built there. Where its GDS equals the sign-off build's byte
        for byte (the generator writes no time stamp), the sign-off build's run is that run."""
        def fn(d):
            c = self.copy(None)
            if "error" in c:
                return {"pass": False, "error": c["error"]}
            mine = Path(c["gds_dir"]).parent / unit(cell)[0]
            if mine.is_file() and mine.read_bytes() == built(unit(cell)[0]).read_bytes():
                return dict(self.lvs_control(cell), same_as_signoff_build=True)
            return dict(self.lvs_on_copy(None, cell), same_as_signoff_build=False)
        return self.s.once(f"lvs-copycontrol-{cell}", fn)

    # ---- LVS faults ----
    def patch_lvs(self, fault: str, cell: str) -> list[dict]:
        row = row_of(fault, cell)
        patch_file(row)
        bad = self.lvs_on_copy(row["patch"], cell)
        c = self.copy(row["patch"])
        control = self.lvs_copy_control(cell) if c.get("gds_dir") else self.lvs_control(cell)
        return [Case("unmodified", "pass", lvs_passes(control), control).d,
                Case(f"patch {row['patch']}", "LVS mismatch", lvs_mismatch(bad), bad).d]

    def rule_lvs(self, fault: str, cell: str, folder: Path) -> list[dict]:
        control = self.lvs_control(cell)
        cases = [Case("unmodified", "pass", lvs_passes(control), control).d]
        g_rel, cdl_rel, top = unit(cell)
        gds = built(g_rel)
        cased = top != cell           # a row flip-flop in its case: a port swap shows as a mismatch
        damaged: list[tuple[str, Path, Path, dict, str]] = []      # (name, gds, cdl, place, expect)
        if fault in ("only_contact_removed", "inner_node_cut"):
            d = folder / fault
            fn = getattr(faultlib, fault)
            place = fn(gds, top, d / f"{top}.gds")
            damaged.append((fault, d / f"{top}.gds", REPO / "cells" / cdl_rel, place, "mismatch"))
        elif fault == "w_or_l_past_tol":
            for side in ("wider", "shorter"):
                d = folder / side
                cells_dir = copy_cells(d)
                place = faultlib.w_or_l_past_tol(cells_dir / cell / f"{cell}.cdl", side)
                damaged.append((f"{fault} {side}", gds, cells_dir / cdl_rel, place, "mismatch"))
        elif fault == "subckt_ports_swapped":
            d = folder / fault
            cells_dir = copy_cells(d)
            place = faultlib.subckt_ports_swapped(cells_dir / cell / f"{cell}.cdl", cell)
            damaged.append((fault, gds, cells_dir / cdl_rel, place, "mismatch" if cased else "port order"))
        elif fault == "asym_inputs_swapped":
            pair = faultlib.asym_pair(cell)
            if pair is None:
                raise faultlib.RuleError(f"{cell}: no two inputs of different kinds")
            d = folder / fault
            cells_dir = copy_cells(d)
            place = faultlib.asym_inputs_swapped(cells_dir / cell / f"{cell}.cdl", cell, pair)
            damaged.append((fault, gds, cells_dir / cdl_rel, place, "mismatch"))
        else:
            raise ValueError(f"no LVS rule {fault}")
        for name, g, cdl, place, expect in damaged:
            v = lvs_run(g, cdl, top, folder / f"run-{name.replace(' ', '-')}")
            v["place"] = place
            ok = lvs_mismatch(v) if expect == "mismatch" else lvs_port_order(v)
            cases.append(Case(name, f"LVS {expect}", ok, v).d)
        return cases

    # ---- a tap's tie without its only contact: the DRC gate's tie-contact check ----
    def drc_control(self, rel: str, top: str) -> dict:
        """The DRC gate on a file of the sign-off build, unmodified, once."""
        def fn(d):
            return drc_run(built(rel), top, d)
        return self.s.once(f"drc-control-{rel}", fn)

    def tie_contact_removed(self, cell: str, folder: Path) -> list[dict]:
        """In each layout of ``tap_layouts``: the unmodified copy passes DRC; a copy without the
        only contact of its first p+ tie, and another without that of its first n+ tie
        (tests/faultlib.py, ``tie_contact_removed``), each fail on that tie."""
        cases = []
        for name, rel, top in tap_layouts(cell):
            control = self.drc_control(rel, top)
            cases.append(Case(f"{name}: unmodified", "DRC passes", drc_passes(control), control).d)
            for kind in ("p", "n"):
                d = folder / f"{name}-{kind}"
                place = faultlib.tie_contact_removed(built(rel), top, d / f"{top}.gds", kind)
                v = drc_run(d / f"{top}.gds", top, d)
                v["place"] = place
                cases.append(Case(f"{name}: first {kind}+ tie without its only contact",
                                  "DRC fails: tie_contact names that tie alone", tie_caught(v, place), v).d)
        return cases

    # ---- DRC: every design's unmodified copy and both spacing_cut cases, side by side in one run --
    def drc_matrix(self) -> dict:
        """One DRC run of one layout holding, for every design of the spacing_cut rows, its
        unmodified GDS, the box at exactly the rule and the box at the rule - 5 nm, side by side
        (tests/faultlib.py, ``compose``); each is judged by the report's items inside its region."""
        def fn(d):
            cells = sorted(c for f, c in runnable() if f == "spacing_cut")
            variants, places, errors = [], {}, {}
            for cell in cells:
                try:
                    g_rel, _, top = unit(cell)
                    gds = built(g_rel)
                    ports = cdl_ports(REPO / "cells" / cell / f"{cell}.cdl", cell)
                    places[cell] = {}
                    vs = [("unmodified", gds)]
                    for name, past in (("within", 0), ("past", faultlib.GRID_NM)):
                        out = d / f"{cell}.{name}.gds"
                        places[cell][name] = faultlib.spacing_cut(gds, top, ports, out, past_nm=past)
                        vs.append((name, out))
                    variants += [(f"{cell}/{name}", g, top) for name, g in vs]
                except Exception as exc:  # noqa: BLE001 - this design's test fails with it
                    errors[cell] = f"{type(exc).__name__}: {exc}"
            top = "faults_drc"
            regions = faultlib.compose(variants, d / f"{top}.gds", top)
            v = drc_run(d / f"{top}.gds", top, d)
            items = faultlib.drc_items(Path(v["report"])) if v.get("report") and Path(v["report"]).is_file() else None
            per, lost = faultlib.assign(items, regions, top) if items is not None else ({}, [])
            return {"verdict": brief(v), "errors_counted": v.get("errors"), "rules": v.get("rules"),
                    "items": None if items is None else len(items), "regions": regions, "per_region": per,
                    "unassigned": lost, "places": places, "cell_errors": errors}
        return self.s.once("drc-matrix", fn)

    def spacing_cut(self, cell: str, folder: Path) -> list[dict]:
        m = self.drc_matrix()
        if "error" in m:
            raise RuntimeError(f"the DRC run of the side-by-side layout failed: {m['error']}")
        if cell in m["cell_errors"]:
            raise RuntimeError(m["cell_errors"][cell])
        v = m["verdict"]
        ran = (m["items"] is not None and isinstance(m["errors_counted"], int)
               and m["items"] == m["errors_counted"] and not m["unassigned"])
        base = {"run": v, "unassigned": m["unassigned"][:5]}
        if not ran:
            return [Case("one DRC run of the side-by-side layout", "a complete report, every item in a region",
                         False, dict(base, error="the report was not read whole or has items outside every region")).d]
        rule = m["places"][cell]["past"]["rule_name"]
        per = {k.split("/", 1)[1]: n for k, n in m["per_region"].items() if k.split("/", 1)[0] == cell}
        cases = [
            Case("unmodified", "no DRC item in its region", per.get("unmodified") == {},
                 dict(base, fails=per.get("unmodified"))).d,
            Case("at the rule (within)", "no DRC item in its region", per.get("within") == {},
                 dict(base, fails=per.get("within"), place=m["places"][cell]["within"])).d,
            Case("rule - 5 nm (past)", f"DRC fails: {rule} alone in its region",
                 v.get("pass") is False and v.get("_exit") != 0 and set(per.get("past") or {}) == {rule},
                 dict(base, fails=per.get("past"), place=m["places"][cell]["past"])).d,
        ]
        return cases

    # ---- views ----
    def lef_pin_moved(self, cell: str, folder: Path) -> list[dict]:
        control = self.views_control(cell)
        cases = [Case("unmodified", "pass", control.get("exit") == 0 and f"PASS {cell}:" in control.get("stdout", ""),
                      control).d]
        built(f"gds/{cell}.gds")
        cells_dir = copy_cells(folder)
        lef = cells_dir / cell / f"{cell}.lef"
        if not lef.is_file():
            raise FileNotFoundError(f"{cell} has no committed LEF (cells/{cell}/{cell}.lef) to damage")
        place = faultlib.lef_pin_moved(lef)
        v = views_run(cell, config.BUILD / "gds", cells_dir, folder / "run")
        v["place"] = place
        off = [l for l in v["stdout"].splitlines() if l.startswith(f"FAIL {cell}: PIN {place['pin']} ")
               and "not on the" in l and "shape labelled" in l]
        cases.append(Case("pin moved", "views gate fails: the pin is off its labelled shape",
                          v["exit"] == 1 and bool(off), v).d)
        return cases

    # ---- headroom ----
    def report_control(self, gate: str, kind: str, cell: str) -> dict:
        """The gate on an unmodified copy of the cell's built report ``kind`` (tran, op), once."""
        def fn(d):
            dst = d / "build" / "sim" / "pex" / cell / f"{kind}.json"
            dst.parent.mkdir(parents=True)
            shutil.copy(built(f"sim/pex/{cell}/{kind}.json"), dst)
            return sim_gate_run(gate, cell, d)
        return self.s.once(f"{gate}-control-{cell}", fn)

    def headroom_control(self, cell: str) -> dict:
        """The headroom gate on copies of the cell's op report and of the transient report whose
        peaks it shows (its own, or its probe's for a cell without logic)."""
        from lodeslice.gates import headroom
        tc = headroom.tran_cell(cell)

        def fn(d):
            for c, kind in ((cell, "op"), (tc, "tran")):
                dst = d / "build" / "sim" / "pex" / c / f"{kind}.json"
                dst.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(built(f"sim/pex/{c}/{kind}.json"), dst)
            return sim_gate_run("headroom", cell, d)
        return self.s.once(f"headroom-control-{cell}", fn)

    def vce_one_device(self, cell: str, folder: Path) -> list[dict]:
        from lodeslice.gates import headroom
        control = self.headroom_control(cell)
        cases = [Case("unmodified", "pass", control.get("exit") == 0 and not control.get("fails"), control).d]
        op = json.loads(built(f"sim/pex/{cell}/op.json").read_text())
        template = yaml.safe_load(config.TEMPLATE_FILE.read_text())
        device = headroom.cdl_npns(cell)[0]
        jobs = []
        for corner in [c["name"] for c in config.spec()["corners"]]:
            for q in ("vce", "vbc"):
                for past in (True, False):
                    jobs.append((corner, q, past))

        def one(job):
            corner, q, past = job
            d = folder / f"{corner}-{q}-{'past' if past else 'within'}"
            rep, tpl, value = faultlib.headroom_case(op, template, cell, device, corner, q, past)
            proj = faultkit.project_copy(d / "proj")
            (proj / "template" / "slice.yaml").write_text(yaml.safe_dump(tpl, sort_keys=False))
            dst = d / "build" / "sim" / "pex" / cell / "op.json"
            dst.parent.mkdir(parents=True)
            dst.write_text(json.dumps(rep, indent=1))
            tc = headroom.tran_cell(cell)           # the transient whose peaks the gate shows, unchanged
            (d / "build" / "sim" / "pex" / tc).mkdir(parents=True, exist_ok=True)
            shutil.copy(built(f"sim/pex/{tc}/tran.json"), d / "build" / "sim" / "pex" / tc / "tran.json")
            v = sim_gate_run("headroom", cell, d, root=proj)
            v["place"] = {"device": device, "corner": corner, "quantity": q, "value_v": value}
            name = f"{corner} {device} {q} {'just past' if past else 'just within'}"
            if past:
                ok = (v["exit"] == 1 and len(v["fails"]) == 1
                      and v["fails"][0].startswith(f"{corner} {cell}/{device} {q} =")
                      and "exceeds the limit" in v["fails"][0])
                return Case(name, "fails on this device's limit alone", ok, v).d
            return Case(name, "pass", v["exit"] == 0 and not v["fails"], v).d
        return cases + list(inner_map(one, jobs))

    # ---- swing ----
    def swing_control(self, cell: str) -> dict:
        return self.report_control("swing", "tran", cell)

    def swing_one_corner(self, cell: str, folder: Path) -> list[dict]:
        from lodeslice.gates import swing
        control = self.swing_control(cell)
        cases = [Case("unmodified", "pass", control.get("exit") == 0 and not control.get("fails"), control).d]
        tran = json.loads(built(f"sim/pex/{cell}/tran.json").read_text())
        stated = swing.stated(cellreg.get(cell))
        corners = list(config.spec()["signoff"]["swing"]["corners"])
        jobs = [(c, side, past) for c in corners for side in ("se", "diff") for past in (True, False)]

        def one(job):
            corner, side, past = job
            d = folder / f"{corner}-{side}-{'past' if past else 'within'}"
            rep, info = faultlib.swing_case(tran, corner, side, past, stated)
            dst = d / "build" / "sim" / "pex" / cell / "tran.json"
            dst.parent.mkdir(parents=True)
            dst.write_text(json.dumps(rep, indent=1))
            v = sim_gate_run("swing", cell, d)
            v["place"] = dict(info, corner=corner)
            what = "single-ended" if side == "se" else "differential"
            name = f"{corner} {what} {'just below' if past else 'just above'}"
            mine = [f for f in v["fails"] if f.startswith(f"{corner}: {what} swing") and "below the stated" in f]
            if side == "se":
                if past:
                    ok = v["exit"] == 1 and len(v["fails"]) == 1 and len(mine) == 1
                    return Case(name, "fails on this corner's single-ended swing alone", ok, v).d
                return Case(name, "pass", v["exit"] == 0 and not v["fails"], v).d
            # differential: below 2 x the single-ended minimum the single-ended swing of Q or QB
            # falls too (diff >= se_q + se_qb), so only the differential line is judged, and that
            # no other corner fails
            if past:
                ok = (v["exit"] == 1 and len(mine) == 1
                      and all(f.startswith(f"{corner}:") for f in v["fails"]))
                return Case(name, "fails on this corner's differential swing, the other corner within", ok, v).d
            other = [f for f in v["fails"] if "differential" in f or not f.startswith(f"{corner}:")]
            return Case(name, "no differential failure, the other corner within", not other, v).d
        return cases + list(inner_map(one, jobs))


def inner_map(fn, jobs):
    """The runs of one test, one after another in its own thread: the parallelism is across
    tests (the runner's pool), never nested inside it, so no pool work waits on itself."""
    return [fn(j) for j in jobs]


def plan(plans: Plans, fault: str, cell: str, folder: Path) -> dict:
    t0 = time.time()
    res = _plan(plans, fault, cell, folder)
    res["seconds"] = round(time.time() - t0, 1)
    (folder / "result.json").write_text(json.dumps(dict(res, start=t0), indent=1, default=str))
    return res


def _plan(plans: Plans, fault: str, cell: str, folder: Path) -> dict:
    row = row_of(fault, cell)
    try:
        if row["how"] == "patch":
            if faultkit.FAULTS.joinpath(row["patch"]).parts[-2] != spec_faults()[fault]:
                raise ValueError(f"patch {row['patch']} is not under tests/faults/{spec_faults()[fault]}/")
            if spec_faults()[fault] != "lvs":
                raise ValueError(f"no runner for a patch of gate {spec_faults()[fault]}")
            cases = plans.patch_lvs(fault, cell)
        elif fault == "only_contact_removed" and is_tap(cell):
            cases = plans.tie_contact_removed(cell, folder)
        elif fault in ("only_contact_removed", "inner_node_cut", "w_or_l_past_tol",
                       "subckt_ports_swapped", "asym_inputs_swapped"):
            cases = plans.rule_lvs(fault, cell, folder)
        elif fault == "spacing_cut":
            cases = plans.spacing_cut(cell, folder)
        elif fault == "lef_pin_moved":
            cases = plans.lef_pin_moved(cell, folder)
        elif fault == "vce_one_device":
            cases = plans.vce_one_device(cell, folder)
        elif fault == "swing_one_corner":
            cases = plans.swing_one_corner(cell, folder)
        else:
            raise ValueError(f"no runner for rule {fault}")
        return {"cases": cases}
    except Exception as exc:  # noqa: BLE001 - a fault that cannot be made fails its test
        return {"error": f"{type(exc).__name__}: {exc}", "traceback": traceback.format_exc(limit=8)}


# ==== the runner ================================================================================

class Runner:
    def __init__(self, shared: Shared, work: Path):
        self.plans = Plans(shared)
        self.work = Path(work)
        self.pool = cf.ThreadPoolExecutor(max_workers=POOL)
        self.futures: dict[tuple[str, str], cf.Future] = {}
        self.lock = threading.Lock()

    def prefetch(self, pairs: list[tuple[str, str]]) -> None:
        """Start the shared work first (the copies to build, the unmodified runs), then the
        tests' own work, longest first, so that the pool stays busy to the end."""
        rows = {(f, c): row_of(f, c) for f, c in pairs}
        patches = sorted({r["patch"] for r in rows.values() if r["how"] == "patch"})
        shared = [lambda p=p: self.plans.copy(p) for p in patches]
        if patches:
            shared.append(lambda: self.plans.copy(None))
        for f, c in pairs:
            gate = spec_faults()[f]
            r = rows[(f, c)]
            if r["how"] == "patch" and (faultkit.FAULTS / r["patch"]).is_file() \
                    and rebuilds(patched_files(faultkit.FAULTS / r["patch"])):
                shared.append(lambda c=c: self.plans.lvs_copy_control(c))
            elif f == "only_contact_removed" and is_tap(c):
                shared += [lambda g=g, t=t: self.plans.drc_control(g, t) for _, g, t in tap_layouts(c)]
            elif gate == "lvs":
                shared.append(lambda c=c: self.plans.lvs_control(c))
        if any(f == "spacing_cut" for f, _ in pairs):
            shared.insert(0, self.plans.drc_matrix)
        for fn in shared:
            self.pool.submit(_quiet, fn)
        for f, c in sorted(pairs, key=lambda p: -cost(*p)):
            self.submit(f, c)

    def submit(self, fault: str, cell: str) -> cf.Future:
        with self.lock:
            if (fault, cell) not in self.futures:
                folder = self.work / f"{fault}-{cell}"
                folder.mkdir(parents=True, exist_ok=True)
                self.futures[(fault, cell)] = self.pool.submit(plan, self.plans, fault, cell, folder)
            return self.futures[(fault, cell)]

    def result(self, fault: str, cell: str) -> dict:
        return self.submit(fault, cell).result()


def _quiet(fn):
    try:
        fn()
    except Exception:  # noqa: BLE001 - the test that needs it runs it again and reports
        pass


def cost(fault: str, cell: str) -> float:
    """A rough order of the work of one test (seconds of one core), to start long ones first."""
    kit = 2.0 if cellreg.get(cell).kind == "array" else 1.0
    row = row_of(fault, cell)
    if row["how"] == "patch":
        return 100 * kit
    if fault == "only_contact_removed" and is_tap(cell):
        return 25 * 2 * len(tap_layouts(cell))        # two damaged DRC runs per layout
    return {"w_or_l_past_tol": 40 * kit, "spacing_cut": 60, "vce_one_device": 40,
            "swing_one_corner": 25, "lef_pin_moved": 5}.get(fault, 25 * kit)


@pytest.fixture(scope="session")
def runner(request, tmp_path_factory):
    base = tmp_path_factory.getbasetemp()
    shared_root = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "faults-shared"
    r = Runner(Shared(shared_root), tmp_path_factory.mktemp("faults"))
    if XDIST == 1:
        # one process runs every selected test: start them all now, at most POOL at once
        pairs = []
        for item in request.session.items:
            cs = getattr(item, "callspec", None)
            if cs is not None and item.module.__name__ == __name__ and item.originalname == "test_fault":
                pairs.append((cs.params["fault"], cs.params["cell"]))
        r.prefetch(pairs)
    yield r
    r.pool.shutdown(wait=True, cancel_futures=True)


# longest first, so that pytest-xdist workers start the long ones early
RUN = sorted(runnable(), key=lambda p: -cost(*p))


@pytest.mark.parametrize("fault,cell", RUN, ids=[f"{f}:{c}" for f, c in RUN])
def test_fault(fault, cell, runner, record_property):
    """The gate passes the unmodified copy and fails the damaged one on its own finding."""
    record_property("fault", f"{fault}:{cell}")
    res = runner.result(fault, cell)
    assert "error" not in res, f"{fault}:{cell} could not be made or judged: {res['error']}\n{res.get('traceback', '')}"
    cases = res["cases"]
    for c in cases:
        record_property(f"case:{c['case']}", json.dumps({"ok": c["ok"], "place": c["got"].get("place")},
                                                        default=str))
    bad = [c for c in cases if not c["ok"]]
    assert cases and not bad, json.dumps(bad, indent=1, default=str)
