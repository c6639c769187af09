"""DRC gate (lode-slice specification, section 6): the kit's run_drc.py, zero errors, and the
project's tie-contact check.

    python -m lodeslice.gates.drc --gds X.gds --top T --out DIR

runs ``run_drc.py`` with the specification's options (``signoff.drc.options``: --no_density) into
DIR/kit/, reads the verdict from the result database (every category, every item) AND from the
runner's log and each table's log, and writes DIR/verdict.json. It exits 0 only when all of them
were read, agree with each other, show the specification's run (below), the error count is within
``signoff.drc.errors_max`` and the tie-contact check below passes.

The specification's run (``command_problems``, ``run_problems``): its command line is exactly the
kit's runner, --path (the layout), --topcell, the specification's options, --run_dir and
--density_thr (threads), each once; any other argument (another switch of run_drc.py such as
--no_offgrid, --no_feol, --no_beol, --no_angle, --no_recommended, --precheck_drc,
--disable_extra_rules, --antenna, --table, --mp, --run_mode, --drc_json, or one it does not know)
fails the gate. And the kit's logs must show that run: the runner ran exactly the tables the
options imply (main and sg13g2_maximal) on that layout and top cell, with its own rule values (no
--drc_json); the main deck's switch section (every line of it is read; a line it does not
understand fails) logs the table 'main', mode deep, and each rule family enabled or disabled as
the options imply (``expected_switches``: every family on, PreCheck DRC off); a missing family
line, or a family the gate does not know, fails; every rule table of the kit's deck whose family is
on logged its "Starting" line (the tables and their guards are read from the kit's ihp-sg13g2.drc
and the files it includes, ``deck_tables``); and the sg13g2_maximal deck's log, every line read,
shows that layout in mode deep. Every line of the runner's log must be one run_drc.py writes.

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
line or with a line it does not understand, a report whose items name an unknown category,
reports that disagree with the log or the tool's exit code, a specification option the gate does
not know.

The verdict is recorded (lodeslice/verdict.py) with the SHA-256 of the GDS it checked. The gate
has one mode, the full run: there is no switch that judges stored reports from the command line.
The judging functions (``judge``, ``parse_lyrdb``, ``parse_runner_log``, ``check_table_log``,
``run_problems``, ``command_problems``) are plain functions; the tests call them on the stored
reports and logs of tests/cases/drc/ and record nothing.
"""
from __future__ import annotations

import argparse
import ast
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from lodeslice import config
from lodeslice.gates.common import (GateError, check_layout, command_text, deck_messages, fresh_dir,
                                    guarded, kit_tool, read_layout, read_text, runner_args_problems, run_tool,
                                    sha256, switch_section)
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
# runner lines that mean a table crashed or a report could not be merged
RUNNER_TROUBLE = re.compile(r"generated an exception|Traceback|Error parsing|"
                            r"did not generate any result database|CalledProcessError")


def drc_settings() -> dict:
    s = config.spec()["signoff"]["drc"]
    if "errors_max" not in s or "options" not in s:
        raise GateError("spec.yaml signoff.drc lacks errors_max or options")
    return {"errors_max": int(s["errors_max"]), "options": str(s["options"]).split()}


# ---- the run the specification asks for --------------------------------------------------------
#
# run_drc.py (the kit's runner, its parse_args) takes the switches below. The specification's run
# is: the runner, --path (the layout), --topcell, the specification's options (signoff.drc.options),
# --run_dir and --density_thr (the deck's thread count: speed only). Anything else on the command
# line is not the specification's run.
#
# The main deck (ihp-sg13g2.drc) logs, after "Evaluate switches.", the tables selected, its threads,
# its mode and one "<family> enabled: true|false" line per rule family; these are what the
# specification's options imply (``expected_switches``). Its rule tables are the files it includes
# from rule_decks/<folder>/, each guarded by "if TABLES.include?('<table>') || <FAMILY>" (or
# "|| (TABLES.include?('main') && <FAMILY>)") and opened by a "Starting ..." line in the log
# (``deck_tables``, read from the kit's deck itself).

# the switches of run_drc.py that take no value, and what each does to the run
RUNNER_FLAGS = {
    "--no_density": "no density table",
    "--disable_extra_rules": "no sg13g2_maximal table",
    "--no_feol": "FEOL rules off",
    "--no_beol": "BEOL rules off",
    "--no_offgrid": "off-grid rules off",
    "--no_angle": "angle rules off",
    "--no_recommended": "recommended rules off",
    "--precheck_drc": "the foundry pre-check subset only",
    "--density_sanity": "density sanity markers",
    "--density_only": "density rules only",
    "--antenna": "antenna rules added",
    "--antenna_only": "antenna rules only",
}
# the switches of run_drc.py that take a value
RUNNER_VALUED = ("--path", "--topcell", "--run_dir", "--density_thr", "--table", "--mp", "--run_mode",
                 "--drc_json")
# the specification options the gate can model (the log it expects from each); any other option
# in signoff.drc.options is refused
SPEC_OPTIONS = {"--no_density", "--disable_extra_rules", "--no_feol", "--no_beol", "--no_offgrid",
                "--no_angle", "--no_recommended", "--precheck_drc"}
# the main deck's "<name> enabled: <value>" lines and the switch that turns each family off
FAMILY_OFF = {"FEOL": "--no_feol", "BEOL": "--no_beol", "OFFGRID": "--no_offgrid",
              "ANGLE": "--no_angle", "PIN": None, "FORBIDDEN": None, "RECOMMENDED": "--no_recommended"}
RUN_MODE = "deep"        # run_drc.py's default; the specification's options do not change it

RUNNER_LINE = re.compile(r"^\d{2}-[A-Z][a-z]{2}-\d{4} \d{2}:\d{2}:\d{2} \| ([A-Z]+) +\| (.*)$")
# the main deck's switch section: from "Evaluate switches." to "Read in polygons from layers."
SECTION_START, SECTION_END = "Evaluate switches.", "Read in polygons from layers."
SW_ENABLED = re.compile(r"^([A-Za-z][A-Za-z_ ]*?) enabled: (true|false)\.?$")
SW_TABLES = re.compile(r"^tables selected: (.+)$")
SW_THREADS = re.compile(r"^KLayout will use ([1-9][0-9]*) thread\(s\) in tiling mode\.$")
SW_MODE = re.compile(r"^(\w+) mode is enabled\.$")
DECK_START = re.compile(r"^Starting running IHP-SG13G2 KLayout DRC runset on (.+)$")
MAX_START = re.compile(r"^Starting running IHP-SG13G2 Klayout DRC maximum runset on (.+)$")
# the lines of the sg13g2_maximal deck's log, all of them (it logs no rule family)
MAX_LINES = {
    "start": MAX_START,
    "ruby": re.compile(r"^Ruby Version for klayout: \S+$"),
    "loaded": re.compile(r"^Loading database to memory is complete\.$"),
    "report": re.compile(r"^IHP-SG13G2 Klayout DRC maximum runset output at: .+$"),
    "switches": re.compile(r"^Evaluate switches\.$"),
    "threads": re.compile(r"^Klayout will use ([1-9][0-9]*) thread\(s\)$"),
    "mode": re.compile(r"^(\w+) mode is enabled for sg13g2_maximal runset\.$"),
    "done": re.compile(r"^KLayout DRC run for maximum ruleSet completed in [0-9.]+ seconds$"),
}
# the lines of run_drc.py's own log (single-process run), all of them
RUNNER_MSG = {
    "version": re.compile(r"^KLayout version detected: \S+$"),
    "user_json": re.compile(r"^User-provided DRC rules JSON: (.+)$"),
    "json": re.compile(r"^Using DRC JSON file: (.+)$"),
    "running": re.compile(r"^Running IHP-SG13G2 (\S+) checks on design (.+), topcell: (.+)$"),
    "completed": re.compile(r"^Completed running (\w+) checks\.$"),
    "rule": re.compile(r"^=+$"),
    "passed": re.compile(r"^\S* *--- " + re.escape(RUNNER_PASSED) + r" --- *\S*$"),
    "failed": re.compile(r"^\S* *--- " + re.escape(RUNNER_FAILED) + r" --- *\S*$"),
    "rules": re.compile(r"^Violated rules are : (\{.*\}|set\(\))\s*$"),
    "done": re.compile(r"^Total DRC Run time: [0-9.]+ seconds \(including execution, analysis, and reporting\)$"),
}
INCLUDE = re.compile(r"^#\s*%include\s+(\S+)\s*$", re.M)
GUARD = re.compile(r"^if TABLES\.include\?\('(\w+)'\) \|\| "
                   r"(?:\(TABLES\.include\?\('main'\) && ([A-Z_]+)\)|([A-Z_]+))\s*$")
TABLE_START = re.compile(r"^\s*logger\.info\('(Starting [^'#{}\\]+)'\)\s*$")


def _known_options(options: list[str]) -> None:
    unknown = [o for o in options if o not in SPEC_OPTIONS]
    if unknown:
        raise GateError(f"DRC options {unknown} are not known to the gate; what the kit's run should "
                        f"log with them would be a guess")
    if len(set(options)) != len(options):
        raise GateError(f"DRC options {options} name a switch twice")


def tables_for(options: list[str]) -> list[str]:
    """The rule tables run_drc.py runs (single process) for these options, hence the table logs
    the gate expects. Options the gate does not know are refused rather than guessed."""
    _known_options(options)
    tables = ["main"]
    if "--disable_extra_rules" not in options:
        tables.append("sg13g2_maximal")
    if "--no_density" not in options:
        raise GateError("the specification's DRC runs with --no_density; the density table is not read")
    return tables


def expected_switches(options: list[str]) -> dict[str, bool]:
    """The main deck's "<name> enabled" values in a run of run_drc.py with ``options`` (the runner
    runs the deck with the table 'main'): each family on unless its switch is among the options,
    "PreCheck DRC" on only with --precheck_drc, CONNECTIVITY_RULES on with FEOL."""
    _known_options(options)
    out = {name: off is None or off not in options for name, off in FAMILY_OFF.items()}
    out["PreCheck DRC"] = "--precheck_drc" in options
    out["CONNECTIVITY_RULES"] = out["FEOL"]
    return out


def kit_command(tool: Path, gds: Path, top: str, kit: Path, threads: int, options: list[str]) -> list[str]:
    """The command line of the specification's run of run_drc.py."""
    return [config.klayout_python(), str(tool), f"--path={gds}", f"--topcell={top}", *options,
            f"--run_dir={kit}", f"--density_thr={threads}"]


def command_problems(cmd: list[str], tool: Path, gds: Path, top: str, kit: Path,
                     options: list[str]) -> list[str]:
    """What in ``cmd`` differs from the specification's run: the kit's Python and runner, then
    exactly --path=<gds>, --topcell=<top>, each of ``options``, --run_dir=<kit> and one
    --density_thr=<n>, each once, nothing else (an abbreviated switch, which run_drc.py's parser
    would take, is not the specification's either). [] when it is the specification's run."""
    args = cmd[2:]
    want = [f"--path={gds}", f"--topcell={top}", *options, f"--run_dir={kit}"]
    threads = [a for a in args if a.split("=", 1)[0] == "--density_thr"]
    spec = f"{SPEC_REF}: {' '.join(['run_drc.py', *options])}"
    probs = runner_args_problems(cmd, tool, want, "run_drc.py", RUNNER_FLAGS, RUNNER_VALUED, spec, threads)
    if len(threads) != 1 or not re.fullmatch(r"--density_thr=[1-9][0-9]*", threads[0]):
        probs.append(f"the command line's thread count {threads} is not one '--density_thr=<n>'")
    return probs


def expected_json(tool: Path) -> Path:
    """The rule-value file run_drc.py uses when no --drc_json is given (its own choice: the kit's
    sg13g2_tech_mod.json, else its rule_decks/sg13g2_tech_default.json)."""
    here = Path(tool).resolve().parent
    tech = (here / "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json").resolve()
    return tech if tech.is_file() else (here / "rule_decks/sg13g2_tech_default.json").resolve()


def deck_tables(deck: Path) -> list[dict]:
    """The rule tables of the kit's main deck: each file it includes from rule_decks/<folder>/,
    with its table name, the family whose switch guards it, whether the guard also asks for the
    table 'main', and the "Starting ..." line it logs first. A table file without exactly one
    guard of the two known forms, or without a "Starting" line after it, raises GateError (the
    gate would not know whether it ran)."""
    text = read_text(deck, "the kit's main DRC deck")
    out = []
    for inc in INCLUDE.findall(text):
        rel = Path(inc)
        if len(rel.parts) < 3:          # rule_decks/<file>: definitions, not a table
            continue
        src = read_text(Path(deck).parent / rel, f"the kit's DRC table {inc}").splitlines()
        guards = [(i, GUARD.match(l)) for i, l in enumerate(src) if l.startswith("if TABLES")]
        if len(guards) != 1 or guards[0][1] is None:
            raise GateError(f"the kit's DRC table {inc}: its guard 'if TABLES...' is not one the gate "
                            f"understands: {[src[i] for i, _ in guards]}")
        i, g = guards[0]
        start = next((m.group(1) for m in map(TABLE_START.match, src[i + 1:]) if m), None)
        if start is None:
            raise GateError(f"the kit's DRC table {inc} logs no 'Starting ...' line after its guard")
        out.append({"file": inc, "table": g.group(1), "family": g.group(2) or g.group(3),
                    "needs_main": g.group(2) is not None, "start": start})
    if not out:
        raise GateError(f"the kit's main DRC deck {deck} includes no rule table")
    return out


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
    """run_drc.py's own log: completed, its pass/fail line and its list of violated rules, the
    tables it ran (its "Running IHP-SG13G2 <table> checks on design <layout>, topcell: <top>"
    lines) and the rule-value file it used. Every line must be one of the lines run_drc.py writes
    in a single-process run; any other line raises GateError."""
    text = read_text(log, "DRC runner log")
    lines = text.splitlines()
    if not any(RUNNER_DONE.search(l) for l in lines):
        raise GateError(f"DRC runner log {log} has no completion line 'Total DRC Run time' "
                        f"(the run did not finish, or the log is cut)")
    trouble = [l for l in lines if RUNNER_TROUBLE.search(l)]
    if trouble:
        raise GateError(f"DRC runner log {log} reports trouble: {trouble[0].strip()}")
    msgs: list[tuple[str, re.Match]] = []
    for n, l in enumerate(lines, 1):
        if not l.strip():
            continue
        m = RUNNER_LINE.match(l.rstrip())
        kind = None
        if m:
            kind = next((k for k, rx in RUNNER_MSG.items() if rx.match(m.group(2).strip())), None)
        if kind is None:
            raise GateError(f"DRC runner log {log}, line {n} not understood: '{l.strip()[:200]}'")
        msgs.append((kind, RUNNER_MSG[kind].match(m.group(2).strip())))
    kinds = [k for k, _ in msgs]
    passed, failed = kinds.count("passed"), kinds.count("failed")
    if passed + failed != 1:
        raise GateError(f"DRC runner log {log}: expected one pass or fail line, found "
                        f"{passed} pass and {failed} fail lines")
    rules: set[str] | None = None
    found = [m for k, m in msgs if k == "rules"]
    if failed:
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
    elif found:
        raise GateError(f"DRC runner log {log}: a 'Violated rules are' line beside the pass line")
    return {"passed": bool(passed), "rules": rules,
            "running": [(m.group(1), m.group(2).strip(), m.group(3).strip()) for k, m in msgs if k == "running"],
            "json": [m.group(1).strip() for k, m in msgs if k == "json"],
            "user_json": [m.group(1).strip() for k, m in msgs if k == "user_json"]}


def check_table_log(log: Path, table: str) -> None:
    text = read_text(log, f"DRC log of table {table}")
    if table not in TABLE_DONE:
        raise GateError(f"no completion line known for DRC table {table}")
    if not any(TABLE_DONE[table].search(l) for l in text.splitlines()):
        raise GateError(f"DRC log of table {table} ({log}) has no completion line "
                        f"(the deck did not finish, or the log is cut)")


def _one(msgs: list[str], rx: re.Pattern, what: str, log: Path) -> re.Match:
    found = [m for m in map(rx.match, msgs) if m]
    if len(found) != 1:
        raise GateError(f"{what} ({log}): {len(found)} line(s) '{rx.pattern}', expected one")
    return found[0]


def read_main_log(log: Path) -> dict:
    """The main deck's log: the layout it read, its switch section (between "Evaluate switches."
    and "Read in polygons from layers."; every line of it must be understood: the tables
    selected, the threads, the mode, and one "<name> enabled: true|false" per family, each once)
    and all its messages (for the tables' "Starting" lines)."""
    what = "DRC log of table main"
    msgs = deck_messages(log, what)
    layout = _one(msgs, DECK_START, what, log).group(1).strip()
    i, j = switch_section(msgs, SECTION_START, SECTION_END, what, log)
    found: dict[str, object] = {}
    switches: dict[str, bool] = {}
    for msg in msgs[i + 1:j]:
        m = SW_ENABLED.match(msg)
        if m:
            if m.group(1) in switches:
                raise GateError(f"{what} ({log}) logs '{m.group(1)} enabled' twice")
            switches[m.group(1)] = m.group(2) == "true"
            continue
        for key, rx in (("tables", SW_TABLES), ("threads", SW_THREADS), ("mode", SW_MODE)):
            m = rx.match(msg)
            if m:
                if key in found:
                    raise GateError(f"{what} ({log}) logs its {key} twice")
                found[key] = m.group(1)
                break
        else:
            raise GateError(f"{what} ({log}): switch line '{msg}' not understood")
    for key in ("tables", "threads", "mode"):
        if key not in found:
            raise GateError(f"{what} ({log}) does not log its {key} among its switches")
    return {"layout": layout, "tables": str(found["tables"]).split(), "threads": int(found["threads"]),
            "mode": found["mode"], "switches": switches, "messages": msgs}


def read_maximal_log(log: Path) -> dict:
    """The sg13g2_maximal deck's log, every line of which must be one it writes: the layout it
    read and its mode."""
    what = "DRC log of table sg13g2_maximal"
    msgs = deck_messages(log, what)
    for msg in msgs:
        if not any(rx.match(msg) for rx in MAX_LINES.values()):
            raise GateError(f"{what} ({log}): line '{msg[:200]}' not understood")
    return {"layout": _one(msgs, MAX_LINES["start"], what, log).group(1).strip(),
            "mode": _one(msgs, MAX_LINES["mode"], what, log).group(1)}


def run_problems(runner: dict, table_logs: dict[str, Path], options: list[str], layout: str,
                 top: str, tool: Path) -> tuple[list[str], dict]:
    """Whether the kit ran the specification's run, from its logs: run_drc.py ran exactly the
    tables the options imply on ``layout`` and ``top``, with its own rule-value file; the main
    deck logs the table 'main', mode deep and each family enabled or disabled as the options imply
    (``expected_switches``; a missing or unknown family line is a reason); every rule table of
    the kit's deck whose family is on logged its "Starting" line, none whose family is off did;
    the sg13g2_maximal deck (when it runs) read ``layout`` in mode deep. Returns (reasons, what
    the logs say); a log it cannot read is a reason."""
    reasons: list[str] = []
    said: dict = {}
    spec = f"the specification's run (run_drc.py {' '.join(options)})"
    try:
        tables = tables_for(options)
        want = expected_switches(options)
    except GateError as exc:
        return [str(exc)], said
    ran = [(t, lay, tc) for t, lay, tc in runner["running"]]
    if ran != [(t, layout, top) for t in tables]:
        reasons.append(f"run_drc.py ran {[f'{t} on {lay} ({tc})' for t, lay, tc in ran]}; {spec} runs "
                       f"{tables} on {layout} ({top})")
    if runner["user_json"]:
        reasons.append(f"run_drc.py read rule values given on its command line ({runner['user_json'][0]}); "
                       f"{spec} uses the kit's own")
    rules_file = str(expected_json(tool))
    if runner["json"] != [rules_file]:
        reasons.append(f"run_drc.py used the rule values {runner['json']}, {spec} the kit's {rules_file}")
    if "main" in table_logs:
        try:
            main = read_main_log(table_logs["main"])
            said = {"switches": main["switches"], "mode": main["mode"], "tables": main["tables"]}
            if main["layout"] != layout:
                reasons.append(f"the main deck read {main['layout']}, not {layout}")
            if main["tables"] != ["main"]:
                reasons.append(f"the main deck ran the tables {main['tables']}, {spec} the table 'main'")
            if main["mode"] != RUN_MODE:
                reasons.append(f"the main deck ran in {main['mode']} mode, {spec} in {RUN_MODE} mode")
            got = main["switches"]
            for name, value in want.items():
                if name not in got:
                    reasons.append(f"the main deck's log has no '{name} enabled' line: whether that rule "
                                   f"family ran is not known")
                elif got[name] != value:
                    reasons.append(f"the main deck's log says '{name} enabled: {str(got[name]).lower()}'; "
                                   f"{spec} has it {str(value).lower()}")
            for name in sorted(set(got) - set(want)):
                reasons.append(f"the main deck's log names a rule family '{name}' the gate does not know")
            n_run, missed, extra = 0, [], []
            for t in deck_tables(Path(tool).resolve().parent / "ihp-sg13g2.drc"):
                if t["family"] not in want:
                    raise GateError(f"the kit's DRC table {t['file']} is guarded by '{t['family']}', a "
                                    f"family the gate does not know")
                runs = t["table"] in main["tables"] or (
                    want[t["family"]] and (not t["needs_main"] or "main" in main["tables"]))
                n = main["messages"].count(t["start"])
                if runs and n != 1:
                    missed.append(f"{t['file']} ({t['family']}, '{t['start']}' {n} time(s))")
                elif not runs and n:
                    extra.append(f"{t['file']} ({t['family']})")
                n_run += runs
            if missed:
                reasons.append(f"{len(missed)} rule table(s) of the kit's deck that {spec} runs did not "
                               f"run once (their 'Starting' line in the main deck's log): {'; '.join(missed)}")
            if extra:
                reasons.append(f"rule table(s) ran whose family {spec} has off: {'; '.join(extra)}")
            said["tables_run"] = n_run
        except GateError as exc:
            reasons.append(str(exc))
    if "sg13g2_maximal" in table_logs:
        try:
            mx = read_maximal_log(table_logs["sg13g2_maximal"])
            if mx["layout"] != layout:
                reasons.append(f"the sg13g2_maximal deck read {mx['layout']}, not {layout}")
            if mx["mode"] != RUN_MODE:
                reasons.append(f"the sg13g2_maximal deck ran in {mx['mode']} mode, {spec} in {RUN_MODE} mode")
        except GateError as exc:
            reasons.append(str(exc))
    return reasons, said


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
          exit_code: int | None, errors_max: int, layout: str) -> dict:
    """Read the report and the logs and decide. ``layout``: the path run_drc.py was given (resolved,
    as it logs it). Returns the verdict's fields (pass, errors, rules, reasons, and what the logs
    say the kit ran); every unreadable part is a reason and a fail, and so is a run that the logs
    show was not the specification's (``run_problems``)."""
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
    if log is not None:
        try:
            why, said = run_problems(log, table_logs, drc_settings()["options"], str(layout), top,
                                     kit_tool("drc"))
            reasons.extend(why)
            if said:
                res["kit_ran"] = said
        except (GateError, config.ConfigError) as exc:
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
    cmd_found: list[str] = []                # how the kit's command line is not the specification's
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
        cmd = kit_command(tool, gds, top, kit, threads, settings["options"])
        cmd_found = command_problems(cmd, tool, gds, top, kit, settings["options"])
        verdict["tool"] = {"command": command_text(cmd), "runner": str(tool)}
        if cmd_found:
            verdict["tool"]["command_problems"] = cmd_found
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
        verdict.update(judge(top, want, runner_logs[0], table_logs, code, settings["errors_max"], str(gds)))
    except (GateError, config.ConfigError) as exc:
        verdict["reasons"] = verdict.get("reasons", []) + [str(exc)]
        verdict["pass"] = False
    if cmd_found:
        verdict["reasons"] = cmd_found + [r for r in verdict.get("reasons", []) if r not in cmd_found]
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
