"""DRC gate (lode-slice specification, section 6): the kit's run_drc.py, zero errors, and the
project's tie-contact check.

    python -m lodeslice.gates.drc --gds X.gds --top T --out DIR

runs ``run_drc.py`` with the specification's options (``signoff.drc.options``: --no_density) into
DIR/kit/, reads the verdict from the result database (every category, every item) AND from the
runner's log and each table's log, and writes DIR/verdict.json. It exits 0 only when all of them
were read, agree with each other, the error count is within ``signoff.drc.errors_max`` and the
tie-contact check below passes.

Tie-contact check (``tie_check``; the verdict's ``tie_contact`` and its reasons): the kit's main
deck finds the p+ ties (pSD Activ in the p-well) and the n+ ties (Activ without pSD in an NWell)
from the diffusion alone. It does not ask whether a tie has a contact, so its latch-up rule LU.b
counts a p+ tie whose only Cont was removed as a tie. The maximal deck's LU.a counts an n+ tie only
where it covers a Cont, and fails only when no other tie is near. LVS cannot see the loss when
the same well is tied elsewhere (README.md, on the row cells). So the gate derives the ties as the
kit's main deck does (ihp-sg13g2.drc: pwell = extent minus PWell.block, NWell and the DigiSub rim;
ptap = Activ and pSD in the pwell; ntap = Activ minus pSD and nSD.block, in NWell), with the layer
numbers read from the kit's sg13g2.lyp. It fails the layout when a merged tie polygon has no
overlap with any Cont where Metal1 covers that Cont. Each such tie is listed with its kind and
its box in um. The check runs on every layout the gate judges. A layout without ties passes it
(it has nothing to contact). If the check cannot run (no layer file, an entry missing from it, an
unreadable GDS), the gate fails.

Anything it cannot read fails the gate: a missing or unreadable GDS, a top cell that is not in it
or has no shapes, a missing, truncated or garbled .lyrdb, a log without the deck's completion
line, a report whose items name an unknown category, reports that disagree with the log or the
tool's exit code.

The verdict is recorded (lodeslice/verdict.py) with the SHA-256 of the GDS it checked. The gate
has one mode, the full run: there is no switch that judges stored reports from the command line.
The judging functions (``judge``, ``parse_lyrdb``, ``parse_runner_log``, ``check_table_log``) are
plain functions; the tests call them on the stored reports of tests/cases/drc/ and record nothing.
"""
from __future__ import annotations

import argparse
import ast
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from lodeslice import config
from lodeslice.gates.common import (GateError, check_layout, command_text, fresh_dir,
                                    guarded, kit_tool, read_layout, read_text, run_tool, sha256)
from lodeslice.views import kitlayers

SPEC_REF = "lode-slice specification, section 6"

# the completion line each deck writes at its very end (kit's ihp-sg13g2.drc and
# rule_decks/sg13g2_maximal.drc), and the runner's own last line (run_drc.py)
TABLE_DONE = {
    "main": re.compile(r"KLayout DRC run for tables 'main' completed in [0-9.]+ seconds"),
    "sg13g2_maximal": re.compile(r"KLayout DRC run for maximum ruleSet completed in [0-9.]+ seconds"),
}
RUNNER_DONE = re.compile(r"\| INFO +\| Total DRC Run time: [0-9.]+ seconds")
RUNNER_PASSED = "KLayout DRC Check Passed: No DRC violations detected in the layout."
RUNNER_FAILED = "KLayout DRC Check Failed: Violations were detected in the layout."
RUNNER_RULES = re.compile(r"\| ERROR +\| Violated rules are : (\{.*\}|set\(\))\s*$")
# runner lines that mean a table crashed or a report could not be merged
RUNNER_TROUBLE = re.compile(r"generated an exception|Traceback|Error parsing|"
                            r"did not generate any result database|CalledProcessError")


def drc_settings() -> dict:
    s = config.spec()["signoff"]["drc"]
    if "errors_max" not in s or "options" not in s:
        raise GateError("spec.yaml signoff.drc lacks errors_max or options")
    return {"errors_max": int(s["errors_max"]), "options": str(s["options"]).split()}


def tables_for(options: list[str]) -> list[str]:
    """The rule tables run_drc.py runs (single process) for these options, hence the table logs
    the gate expects. Options the gate does not know are refused rather than guessed."""
    known = {"--no_density", "--disable_extra_rules"}
    unknown = [o for o in options if o not in known]
    if unknown:
        raise GateError(f"DRC options {unknown} are not known to the gate; its table list would be a guess")
    tables = ["main"]
    if "--disable_extra_rules" not in options:
        tables.append("sg13g2_maximal")
    if "--no_density" not in options:
        raise GateError("the specification's DRC runs with --no_density; the density table is not read")
    return tables


# ---- result database --------------------------------------------------------------------------

def _split_category(path: str) -> tuple[str, ...]:
    """'a'.'b.c' or a.b -> ('a', 'b.c') / ('a', 'b'): the category path of an item."""
    parts: list[str] = []
    i, n = 0, len(path)
    while i < n:
        if path[i] == "'":
            j = path.find("'", i + 1)
            if j < 0:
                raise GateError(f"unbalanced quote in category '{path}'")
            parts.append(path[i + 1:j])
            i = j + 1
        else:
            j = path.find(".", i)
            j = n if j < 0 else j
            parts.append(path[i:j])
            i = j
        if i < n:
            if path[i] != ".":
                raise GateError(f"category '{path}' not understood")
            i += 1
            if i == n:
                raise GateError(f"category '{path}' ends with a dot")
    if not parts or any(p == "" for p in parts):
        raise GateError(f"category '{path}' not understood")
    return tuple(parts)


def _category_paths(node: ET.Element, prefix: tuple[str, ...] = ()) -> set[tuple[str, ...]]:
    out: set[tuple[str, ...]] = set()
    for cat in node.findall("category"):
        name = cat.findtext("name")
        if name is None or not name.strip():
            raise GateError("a category without a name")
        path = prefix + (name.strip().strip("'"),)
        out.add(path)
        sub = cat.find("categories")
        if sub is not None:
            out |= _category_paths(sub, path)
    return out


def parse_lyrdb(report: Path, top: str) -> dict:
    """Count every item of every category of a KLayout report database.

    Returns {errors, rules: {rule: count}, categories, multiplicity}. A missing or truncated
    file, another top cell, a missing <categories>/<cells>/<items> section or an item whose
    category is not declared raises GateError."""
    text = read_text(report, "DRC report (.lyrdb)")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        raise GateError(f"DRC report {report} is not complete XML (truncated or garbled): {exc}") from exc
    if root.tag != "report-database":
        raise GateError(f"DRC report {report}: root element '{root.tag}', not report-database")
    gen = root.findtext("generator") or ""
    if "drc:" not in gen:
        raise GateError(f"DRC report {report}: generator '{gen}' is not a KLayout DRC deck")
    rtop = (root.findtext("top-cell") or "").strip()
    if rtop != top:
        raise GateError(f"DRC report {report} is for top cell '{rtop}', not '{top}'")
    for sec in ("categories", "cells", "items"):
        if root.find(sec) is None:
            raise GateError(f"DRC report {report} has no <{sec}> section")
    cats = _category_paths(root.find("categories"))
    if not cats:
        raise GateError(f"DRC report {report} declares no rule category: no rule was run")
    rules: dict[str, int] = {}
    errors = 0
    mult = 0
    for item in root.find("items"):
        if item.tag != "item":
            raise GateError(f"DRC report {report}: unexpected <{item.tag}> in <items>")
        cat = item.findtext("category")
        if cat is None or not cat.strip():
            raise GateError(f"DRC report {report}: an item without a category")
        path = _split_category(cat.strip())
        if path not in cats:
            raise GateError(f"DRC report {report}: item of undeclared category {cat.strip()}")
        m_txt = item.findtext("multiplicity")
        try:
            m = int(m_txt) if m_txt is not None else 1
        except ValueError as exc:
            raise GateError(f"DRC report {report}: multiplicity '{m_txt}' not understood") from exc
        if m < 1:
            raise GateError(f"DRC report {report}: multiplicity {m} of an item")
        name = ".".join(path)
        rules[name] = rules.get(name, 0) + 1
        errors += 1
        mult += m
    return {"errors": errors, "rules": dict(sorted(rules.items())), "categories": len(cats),
            "multiplicity": mult}


# ---- logs -------------------------------------------------------------------------------------

def parse_runner_log(log: Path) -> dict:
    """run_drc.py's own log: completed, its pass/fail line and its list of violated rules."""
    text = read_text(log, "DRC runner log")
    lines = text.splitlines()
    if not any(RUNNER_DONE.search(l) for l in lines):
        raise GateError(f"DRC runner log {log} has no completion line 'Total DRC Run time' "
                        f"(the run did not finish, or the log is cut)")
    trouble = [l for l in lines if RUNNER_TROUBLE.search(l)]
    if trouble:
        raise GateError(f"DRC runner log {log} reports trouble: {trouble[0].strip()}")
    passed = sum(RUNNER_PASSED in l for l in lines)
    failed = sum(RUNNER_FAILED in l for l in lines)
    if passed + failed != 1:
        raise GateError(f"DRC runner log {log}: expected one pass or fail line, found "
                        f"{passed} pass and {failed} fail lines")
    rules: set[str] | None = None
    if failed:
        found = [RUNNER_RULES.search(l) for l in lines]
        found = [m for m in found if m]
        if len(found) != 1:
            raise GateError(f"DRC runner log {log}: fail line without one 'Violated rules are' line")
        lit = found[0].group(1)
        try:
            val = set() if lit == "set()" else ast.literal_eval(lit)
        except (ValueError, SyntaxError) as exc:
            raise GateError(f"DRC runner log {log}: rule list '{lit}' not understood") from exc
        if not isinstance(val, set) or not all(isinstance(r, str) for r in val):
            raise GateError(f"DRC runner log {log}: rule list '{lit}' not understood")
        rules = val
    return {"passed": bool(passed), "rules": rules}


def check_table_log(log: Path, table: str) -> None:
    text = read_text(log, f"DRC log of table {table}")
    if table not in TABLE_DONE:
        raise GateError(f"no completion line known for DRC table {table}")
    if not any(TABLE_DONE[table].search(l) for l in text.splitlines()):
        raise GateError(f"DRC log of table {table} ({log}) has no completion line "
                        f"(the deck did not finish, or the log is cut)")


# ---- tie contacts (the project's check beside the kit's deck) ---------------------------------

TIE_CHECK = "tie_contact"
# the kit's .lyp entries the check reads (libs.tech/klayout/tech/sg13g2.lyp)
TIE_LAYERS = {
    "activ": "Activ.drawing", "psd": "pSD.drawing", "nsd_block": "nSD.block",
    "nwell": "NWell.drawing", "pwell_block": "PWell.block", "digisub": "DigiSub.drawing",
    "cont": "Cont.drawing", "metal1": "Metal1.drawing",
}
TIE_KINDS = {"p+": "p+ tie (pSD Activ in the p-well)", "n+": "n+ tie (Activ without pSD in an NWell)"}
TIE_LISTED = 20     # uncontacted ties named one by one in the reason (all are in tie_contact)


def tie_check(gds: Path, top: str, lyp: Path | None = None) -> dict:
    """Every tie diffusion of ``top`` needs a Cont joining it to Metal1 (see the module text).

    Returns {check, pass, layers, ties: {"p+": n, "n+": n}, uncontacted: [{kind, box_um}]}, the
    uncontacted ties in (y, x) order of their lower-left corner. ``lyp``: the kit's layer
    properties (default: the kit's sg13g2.lyp). Raises GateError when it cannot run."""
    import klayout.db as kdb

    try:
        lds = kitlayers.lyp_layers(list(TIE_LAYERS.values()), lyp)
    except kitlayers.KitLayerError as exc:
        raise GateError(f"{TIE_CHECK}: the kit's layer numbers cannot be read: {exc}") from exc
    except config.ConfigError as exc:
        raise GateError(f"{TIE_CHECK}: {exc}") from exc
    try:
        ly, cell = read_layout(gds, top)
    except GateError as exc:
        raise GateError(f"{TIE_CHECK}: {exc}") from exc

    def region(key: str) -> kdb.Region:
        li = ly.find_layer(kdb.LayerInfo(*lds[TIE_LAYERS[key]]))
        return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()

    r = {k: region(k) for k in TIE_LAYERS}
    chip = kdb.Region(cell.bbox())
    digisub_edge = r["digisub"] - r["digisub"].sized(-max(1, round(0.001 / ly.dbu)))  # 1 nm rim
    pwell = chip - r["pwell_block"] - r["nwell"] - digisub_edge
    nactiv = r["activ"] - (r["psd"] + r["nsd_block"])
    pactiv = r["activ"] & r["psd"]
    ties = {"p+": (pactiv & pwell).merged(), "n+": (nactiv & r["nwell"]).merged()}
    joined = r["cont"] & r["metal1"]             # the part of each Cont that Metal1 covers
    um = ly.dbu
    bad = []
    for kind, reg in ties.items():
        for poly in reg.not_overlapping(joined).each():
            b = poly.bbox()
            bad.append({"kind": kind, "what": TIE_KINDS[kind],
                        "box_um": [round(b.left * um, 4), round(b.bottom * um, 4),
                                   round(b.right * um, 4), round(b.top * um, 4)]})
    bad.sort(key=lambda t: (t["box_um"][1], t["box_um"][0], t["kind"]))
    return {"check": TIE_CHECK, "pass": not bad,
            "layers": {k: f"{a}/{b}" for k, (a, b) in lds.items()},
            "ties": {k: v.count() for k, v in ties.items()},
            "contacted": {k: v.overlapping(joined).count() for k, v in ties.items()},
            "uncontacted": bad}


def tie_reasons(result: dict) -> list[str]:
    """The gate's reason for the ties a ``tie_check`` result lists as uncontacted (none: [])."""
    bad = result.get("uncontacted")
    if not isinstance(bad, list) or result.get("pass") is not (not bad):
        return [f"{TIE_CHECK}: the check's result is not understood: {result!r}"[:500]]
    if not bad:
        return []
    where = "; ".join(f"{t['kind']} tie at x {t['box_um'][0]:.3f}..{t['box_um'][2]:.3f} um, "
                      f"y {t['box_um'][1]:.3f}..{t['box_um'][3]:.3f} um" for t in bad[:TIE_LISTED])
    more = f"; and {len(bad) - TIE_LISTED} more" if len(bad) > TIE_LISTED else ""
    counts = ", ".join(f"{sum(t['kind'] == k for t in bad)} of {result['ties'].get(k, '?')} {k} ties"
                       for k in TIE_KINDS)
    return [f"{TIE_CHECK}: {len(bad)} tie diffusion(s) without a Cont joining them to Metal1 "
            f"({counts}): {where}{more}"]


# ---- verdict ----------------------------------------------------------------------------------

def judge(top: str, report: Path, runner_log: Path, table_logs: dict[str, Path],
          exit_code: int | None, errors_max: int) -> dict:
    """Read the report and the logs and decide. Returns the verdict's fields (pass, errors,
    rules, reasons); every unreadable part is a reason and a fail."""
    reasons: list[str] = []
    res: dict = {"errors": None, "rules": None}
    db = log = None
    try:
        db = parse_lyrdb(report, top)
        res.update(errors=db["errors"], rules=db["rules"], categories=db["categories"],
                   multiplicity=db["multiplicity"])
    except GateError as exc:
        reasons.append(str(exc))
    try:
        log = parse_runner_log(runner_log)
        res["log_says"] = "pass" if log["passed"] else "fail"
        res["log_rules"] = sorted(log["rules"]) if log["rules"] is not None else []
    except GateError as exc:
        reasons.append(str(exc))
    if not table_logs:
        reasons.append("no table log given: the deck's completion cannot be checked")
    try:
        want = tables_for(drc_settings()["options"])
        if sorted(table_logs) != sorted(want):
            reasons.append(f"table logs given for {sorted(table_logs)}, the specification's run has {want}")
    except (GateError, config.ConfigError) as exc:
        reasons.append(str(exc))
    for table, p in table_logs.items():
        try:
            check_table_log(p, table)
        except GateError as exc:
            reasons.append(str(exc))
    if db is not None and log is not None:
        if log["passed"] != (db["errors"] == 0):
            reasons.append(f"the runner log says {'pass' if log['passed'] else 'fail'} but the "
                           f"report holds {db['errors']} error(s)")
        if log["rules"] is not None and log["rules"] != set(db["rules"]):
            reasons.append(f"the runner log's violated rules {sorted(log['rules'])} differ from "
                           f"the report's {sorted(db['rules'])}")
    if exit_code is not None and db is not None:
        if (exit_code == 0) != (db["errors"] == 0):
            reasons.append(f"run_drc.py exited {exit_code} but the report holds {db['errors']} error(s)")
        if exit_code not in (0, 1):
            reasons.append(f"run_drc.py exited {exit_code} (a crash, not a verdict)")
    if db is not None and db["errors"] > errors_max:
        listing = ", ".join(f"{k} x{v}" for k, v in db["rules"].items())
        reasons.append(f"{db['errors']} DRC error(s), more than errors_max {errors_max}: {listing}")
    res["pass"] = not reasons
    res["reasons"] = reasons
    return res


def run_gate(gds: Path, top: str, out: Path, threads: int) -> dict:
    gds = Path(gds).resolve() if Path(gds).exists() else Path(gds)
    out = Path(out)
    verdict: dict = {"gate": "drc", "cell": top, "pass": False, "errors": None, "rules": None,
                     "spec": SPEC_REF, "gds": str(gds), "reasons": []}
    tie_found: list[str] | None = None       # reasons of the tie-contact check, once it has run
    try:
        settings = drc_settings()
        verdict["errors_max"] = settings["errors_max"]
        tables = tables_for(settings["options"])
        layout = check_layout(gds, top)
        verdict["gds_sha256"] = sha256(gds)
        verdict["layout"] = layout
        try:
            verdict[TIE_CHECK] = tie_check(gds, top)
            tie_found = tie_reasons(verdict[TIE_CHECK])
        except GateError as exc:
            verdict[TIE_CHECK] = {"check": TIE_CHECK, "pass": False, "error": str(exc)}
            tie_found = [f"{exc} (the check could not run)"]
        tool = kit_tool("drc")
        kit = fresh_dir(out / "kit")
        cmd = [config.klayout_python(), str(tool), f"--path={gds}", f"--topcell={top}",
               *settings["options"], f"--run_dir={kit}", f"--density_thr={threads}"]
        verdict["tool"] = {"command": command_text(cmd), "runner": str(tool)}
        code = run_tool(cmd, kit, out / "run_drc.out")
        verdict["tool"]["exit_code"] = code
        stem = Path(gds).resolve().stem   # run_drc.py names its files after Path(path).stem
        runner_logs = sorted(kit.glob("drc_run_*.log"))
        if len(runner_logs) != 1:
            raise GateError(f"expected one runner log drc_run_*.log in {kit}, found {len(runner_logs)}")
        reports = sorted(kit.glob("*.lyrdb"))
        want = kit / (f"{stem}_{top}_full.lyrdb" if len(tables) > 1 else f"{stem}_{top}_{tables[0]}.lyrdb")
        if reports != [want]:
            raise GateError(f"expected exactly the report {want.name} in {kit}, found "
                            f"{[p.name for p in reports]} (a table crashed or the merge failed)")
        table_logs = {t: kit / f"{stem}_{top}_{t}.log" for t in tables}
        verdict["report"] = str(want)
        verdict["logs"] = [str(runner_logs[0])] + [str(p) for p in table_logs.values()]
        verdict.update(judge(top, want, runner_logs[0], table_logs, code, settings["errors_max"]))
    except (GateError, config.ConfigError) as exc:
        verdict["reasons"] = verdict.get("reasons", []) + [str(exc)]
        verdict["pass"] = False
    if tie_found is None:       # the layout was not read: the check never ran
        tie_found = [f"{TIE_CHECK}: not run (the layout was not read)"]
        verdict.setdefault(TIE_CHECK, {"check": TIE_CHECK, "pass": False, "error": "not run"})
    if tie_found:
        verdict["reasons"] = verdict.get("reasons", []) + tie_found
        verdict["pass"] = False
    return verdict


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.drc", description=__doc__.split("\n")[0])
    ap.add_argument("--top", required=True, help="top cell")
    ap.add_argument("--gds", required=True, help="layout to check (runs the kit's DRC)")
    ap.add_argument("--out", required=True, help="folder for verdict.json (and the kit's run, in OUT/kit)")
    ap.add_argument("--threads", type=int, default=2,
                    help="threads of each KLayout deck run (run_drc.py --density_thr); speed only")
    ap.add_argument("--case-of", default=None,
                    help="record the verdict as the DRC of this cell: the layout is a case that holds it "
                         "(a tapless row cell between tap cells, lode-slice specification, section 6)")
    a = ap.parse_args(argv)
    name = a.case_of or a.top

    def run():
        v = run_gate(Path(a.gds), a.top, Path(a.out), a.threads)
        if a.case_of:
            v["case"], v["cell"] = a.top, a.case_of
        return v
    return guarded("drc", name, Path(a.out), run, inputs=[a.gds])


if __name__ == "__main__":
    sys.exit(main())
