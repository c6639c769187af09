"""DRC gate (lode-slice specification, section 6; planted faults, section 11).

* the judging function (``drc.judge``, called here in Python; it records nothing) on the committed
  reports of tests/cases/drc/ (clean, one violation, truncated) and on copies of them with a part
  removed, cut mid-line or contradicting another part; the command line has no parse-only mode;
* the specification's run (``drc.command_problems``, ``drc.run_problems``): the gate's command line
  passes, and with anything added (each switch of run_drc.py in turn, an abbreviation, a second
  --path or --no_density) or a part changed (an option removed, another runner, Python, top cell,
  no thread count) fails; the committed logs of real runs of the kit's run_drc.py on the probe
  (tests/cases/drc/switches/), the specification's command line with one switch added (--no_offgrid,
  --no_feol, --no_beol, --no_angle, --no_recommended, --precheck_drc, --disable_extra_rules,
  --antenna, --run_mode=flat, --drc_json) each fail, with the same run's logs judged against a
  specification that had that switch showing no other difference, while the specified run passes;
  the main deck's log with a family line removed (each in turn), garbled, doubled or unknown, its
  switch section cut, a table's "Starting" line removed or a line without the logger's prefix,
  and the runner's or the sg13g2_maximal deck's log with a line it does not write, without its
  rule-value or mode line, or removed, each fail; a specification option the gate does not know
  fails; a copy of the kit's deck whose table guard, "Starting" line or family the gate does not
  know fails;
* a fault that one rule family alone sees, drawn beside a built cell (the unit whose built GDS is
  the smallest file): a Metal2 square 1 nm off the grid (off-grid), a GatPoly bar 5 nm under
  Gat.a (FEOL), a Metal2 bar 5 nm under its minimum width (BEOL), a Metal2 square with a 60 degree
  edge (angle): the unmodified cell passes and each fault fails the gate on that family's rule
  alone; through a copy of the project whose command builder adds that family's switch (a
  deliberate test bug of tests/cases/drc/gate_bugs/), the kit's deck finds nothing on the fault
  and the gate fails on its command line and on the kit's log; so does a copy that adds
  --no_recommended, on the unmodified cell;
* the kit's deck on two probe layouts drawn here: two Metal1 squares 0.18 um apart (M1.b's limit:
  passes) and 0.175 um apart (one error, just past errors_max 0: fails), each verdict recorded as a
  full run bound to the GDS's hash; a removed or cut GDS and a top cell that is not in it fail;
* the project's `make drc` runs the gate on every cell and array. The planted faults of section 11
  on every design, with the unmodified copy passing, are in tests/test_faults.py.
* the gate's tie-contact check (``drc.tie_check``) on the row layouts drawn here by
  lodeslice.layout.rowcases (tap_row alone, the row case, the row array): every tie contacted
  passes; a p+ tie, an n+ tie, one tie of the row array (the middle tap of the lowest row, a tie
  a flipped row shares, the top row's) without its only contact fails and names that tie alone;
  a contact moved off its tie until it only abuts it fails, 5 nm back onto it passes; Metal1 cut
  away over the contact fails, 5 nm of it left passes; the kit's layer file removed or garbled,
  or the GDS removed or cut, fails. Through the whole gate: a damaged row case (as the DRC of
  capture_ff), a damaged row array and the probe with the kit's layer file removed or garbled
  each fail, the verdict naming the check and recorded failed.
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import faultkit  # noqa: E402

REPO = faultkit.REPO
sys.path.insert(0, str(REPO))
from lodeslice import cells as cellreg  # noqa: E402
from lodeslice import verdict as verdicts  # noqa: E402
from lodeslice.gates import drc as gate  # noqa: E402

import faultlib  # noqa: E402  (tests/faultlib.py: the tie damage rule of tests/test_faults.py)

PY = sys.executable
CASES = faultkit.CASES / "drc"
TABLES = ("main", "sg13g2_maximal")
WORKERS = 2          # heavy jobs at once


# ---- helpers ----------------------------------------------------------------------------------

def drc(args: list[str], root: Path = REPO, **env) -> subprocess.CompletedProcess:
    return subprocess.run([PY, "-m", "lodeslice.gates.drc", *args], cwd=root,
                          env=dict(faultkit.gate_env(root), **env), capture_output=True, text=True)


# the layout each stored run's logs name (tests/cases/drc/README.md)
LAYOUT = {"clean": "/tmp/h2/probe/m1_180.gds", "one_violation": "/tmp/h2/probe/m1_175.gds",
          "switches": "/tmp/lode-drc-switches/m1pair.gds"}


def judge_case(folder: Path, top: str = "m1pair", report: Path | None = None,
               log: Path | None = None, tables: dict | None = None, layout: str | None = None) -> dict:
    """The gate's judging function on stored reports (in Python: nothing is recorded). ``layout``:
    the layout run_drc.py was given (default: the one of the stored run of that folder's name,
    else of clean/)."""
    report = report or folder / "report.lyrdb.xml"
    log = log or folder / "run_drc.log.txt"
    tables = tables if tables is not None else {t: folder / f"{t}.log.txt" for t in TABLES}
    layout = layout or LAYOUT.get(folder.name, LAYOUT["clean"])
    return gate.judge(top, report, log, tables, None, gate.drc_settings()["errors_max"], layout)


def make_units() -> list[str]:
    """Every cell and array of the registry (cells/<cell>/cell.yaml) that DRC judges alone, as the
    Makefile takes them (a tapless row flip-flop is judged in its case between tap cells)."""
    return cellreg.slices() + cellreg.arrays() + [c for c in cellreg.rows() if cellreg.get(c).kind != "row_ff"]


def test_fixture_clean_passes():
    v = judge_case(CASES / "clean")
    assert v["pass"] is True and v["errors"] == 0 and v["rules"] == {}, v["reasons"]


def test_fixture_one_violation_is_past_the_limit():
    # errors_max is 0: one error is the case just past the limit
    assert gate.drc_settings()["errors_max"] == 0
    v = judge_case(CASES / "one_violation")
    assert v["pass"] is False and v["errors"] == 1 and v["rules"] == {"M1.b": 1}


def test_fixture_truncated_report_fails():
    v = judge_case(CASES / "clean", report=CASES / "truncated" / "report.lyrdb.xml")
    assert v["pass"] is False
    assert any("not complete XML" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part", ["report", "log", "main", "sg13g2_maximal"])
def test_removed_part_fails(tmp_path, part):
    case = tmp_path / "case"
    shutil.copytree(CASES / "clean", case)
    name = {"report": "report.lyrdb.xml", "log": "run_drc.log.txt"}.get(part, f"{part}.log.txt")
    (case / name).unlink()
    v = judge_case(case)
    assert v["pass"] is False
    assert any("missing" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part,marker", [
    ("report.lyrdb.xml", None),
    ("run_drc.log.txt", "Total DRC Run time"),
    ("main.log.txt", "KLayout DRC run for tables 'main' completed"),
    ("sg13g2_maximal.log.txt", "KLayout DRC run for maximum ruleSet completed"),
])
def test_truncated_part_fails(tmp_path, part, marker):
    case = tmp_path / "case"
    shutil.copytree(CASES / "clean", case)
    faultkit.cut_mid_line(CASES / "clean" / part, case / part, marker)
    v = judge_case(case)
    assert v["pass"] is False, v


def test_table_log_not_given_fails():
    v = judge_case(CASES / "clean", tables={"main": CASES / "clean" / "main.log.txt"})
    assert v["pass"] is False
    assert any("table logs given for" in x for x in v["reasons"]), v["reasons"]


def test_log_and_report_disagree_fails():
    # the clean run's logs with the one-violation report, and the other way round
    v = judge_case(CASES / "clean", report=CASES / "one_violation" / "report.lyrdb.xml")
    assert v["pass"] is False and any("says pass" in x for x in v["reasons"]), v["reasons"]
    v = judge_case(CASES / "one_violation", report=CASES / "clean" / "report.lyrdb.xml")
    assert v["pass"] is False and any("says fail" in x for x in v["reasons"]), v["reasons"]


def test_report_of_another_top_cell_fails():
    v = judge_case(CASES / "clean", top="not_this_cell")
    assert v["pass"] is False and any("top cell" in x for x in v["reasons"]), v["reasons"]


def test_item_of_undeclared_category_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASES / "one_violation", case)
    p = case / "report.lyrdb.xml"
    text = p.read_text()
    assert text.count("<category>'M1.b'</category>") == 1
    p.write_text(text.replace("<category>'M1.b'</category>", "<category>'M1.zz'</category>"))
    v = judge_case(case, layout=LAYOUT["one_violation"])
    assert v["pass"] is False and any("undeclared category" in x for x in v["reasons"]), v["reasons"]


def test_report_without_items_section_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASES / "clean", case)
    p = case / "report.lyrdb.xml"
    text = p.read_text()
    text = re.sub(r"<items>.*?</items>|<items\s*/>", "", text, flags=re.S)
    p.write_text(text)
    v = judge_case(case)
    assert v["pass"] is False and any("no <items>" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("args", [
    ["--report", "R", "--log", "L"],
    ["--report", "R", "--log", "L", "--table-log", "main=M", "--out", "OUT"],
])
def test_no_parse_only_mode(tmp_path, args):
    """The command line judges no stored report: the old parse-only switches are refused, and
    nothing is written or recorded."""
    c = CASES / "clean"
    args = [str(c / "report.lyrdb.xml") if a == "R" else str(c / "run_drc.log.txt") if a == "L"
            else f"main={c / 'main.log.txt'}" if a == "main=M" else str(tmp_path / "o") if a == "OUT"
            else a for a in args]
    r = drc(["--top", "m1pair", *args], LODE_VERDICTS=str(tmp_path / "v"))
    assert r.returncode == 2, r.stdout + r.stderr
    assert not (tmp_path / "o").exists() and not (tmp_path / "v").exists()


# ---- the specification's run: the command line and what the kit's logs say ran ---------------

SWITCHES = CASES / "switches"      # real runs with one switch added (tests/cases/drc/README.md)
SPEC_OPTIONS = gate.drc_settings()["options"]
# every stored run with a switch added: (its switches, a part of the reason it must fail with,
# whether the gate can model a specification with that switch, so that the run must then pass)
SWITCH_RUNS = {
    "no_offgrid": (["--no_offgrid"], "'OFFGRID enabled: false'", True),
    "no_feol": (["--no_feol"], "'FEOL enabled: false'", True),
    "no_beol": (["--no_beol"], "'BEOL enabled: false'", True),
    "no_angle": (["--no_angle"], "'ANGLE enabled: false'", True),
    "no_recommended": (["--no_recommended"], "'RECOMMENDED enabled: false'", True),
    "precheck_drc": (["--precheck_drc"], "'PreCheck DRC enabled: true'", True),
    "disable_extra_rules": (["--disable_extra_rules"], "run_drc.py ran ['main on", True),
    "antenna": (["--antenna"], "'antenna on /tmp/lode-drc-switches/m1pair.gds (m1pair)'", False),
    "run_mode_flat": (["--run_mode=flat"], "the main deck ran in flat mode", False),
    "drc_json": (["--drc_json=..."], "rule values given on its command line", False),
}
# the family lines of the main deck's switch section (each must be there)
FAMILY_LINES = ["FEOL", "BEOL", "OFFGRID", "ANGLE", "PIN", "FORBIDDEN", "RECOMMENDED", "PreCheck DRC",
                "CONNECTIVITY_RULES"]


def switch_case(name: str, options: list[str] | None = None) -> tuple[list[str], dict]:
    """(reasons, what the logs say) of ``run_problems`` on the stored run ``switches/<name>/``
    judged against ``options`` (default: the specification's)."""
    d = SWITCHES / name
    tables = {t: d / f"{t}.log.txt" for t in TABLES if (d / f"{t}.log.txt").is_file()}
    return gate.run_problems(gate.parse_runner_log(d / "run_drc.log.txt"), tables,
                             options or SPEC_OPTIONS, LAYOUT["switches"], "m1pair", gate.kit_tool("drc"))


def judge_switch_case(name: str, edit=None, tmp: Path | None = None) -> dict:
    """``judge`` on the stored run ``switches/<name>/`` (with clean/'s report, which a clean run of
    the same probe gives too), optionally on a copy whose files ``edit(folder)`` changes."""
    d = SWITCHES / name
    if edit is not None:
        shutil.copytree(d, tmp / name)
        d = tmp / name
        edit(d)
    tables = {t: d / f"{t}.log.txt" for t in TABLES if (d / f"{t}.log.txt").is_file()}
    return judge_case(d, report=CASES / "clean" / "report.lyrdb.xml", tables=tables,
                      layout=LAYOUT["switches"])


def test_every_stored_switch_run_is_tested():
    assert sorted(p.name for p in SWITCHES.iterdir() if p.is_dir()) == sorted([*SWITCH_RUNS, "specified"])


def test_specified_run_passes():
    """The control: the specification's command line, stored the same way, passes."""
    v = judge_switch_case("specified")
    assert v["pass"] is True, v["reasons"]
    assert v["kit_ran"]["switches"] == gate.expected_switches(SPEC_OPTIONS)
    assert all(v["kit_ran"]["switches"][f] for f in ("FEOL", "BEOL", "OFFGRID", "ANGLE", "RECOMMENDED"))
    # every rule table of the kit's deck ran
    assert v["kit_ran"]["tables_run"] == len(gate.deck_tables(gate.kit_tool("drc").resolve().parent
                                                               / "ihp-sg13g2.drc")) > 30


@pytest.mark.parametrize("name", sorted(SWITCH_RUNS))
def test_run_with_a_switch_added_fails(name):
    """A real run of the kit's run_drc.py with one switch added to the specification's command line
    (each switch in turn) fails the gate: the runner's and the decks' logs show it; the report is
    clean (errors 0), so nothing but the logs can fail it."""
    switches, why, modelled = SWITCH_RUNS[name]
    v = judge_switch_case(name)
    assert v["pass"] is False and v["errors"] == 0, v
    assert any(why in r for r in v["reasons"]), v["reasons"]
    if modelled:
        # the run is that switch and nothing else: judged against a specification that had it,
        # the logs show no other difference
        assert switch_case(name, SPEC_OPTIONS + switches)[0] == []


@pytest.mark.parametrize("family,table", [("OFFGRID", "3_1_offgrid"), ("ANGLE", "3_2_angle"),
                                          ("FEOL", "5_5_activ"), ("BEOL", "5_17_metaln")])
def test_family_off_names_its_tables(family, table):
    why, said = switch_case(f"no_{family.lower()}")
    assert said["switches"][family] is False
    assert any("did not run once" in r and f"{table}.drc" in r for r in why), why


@pytest.mark.parametrize("name", FAMILY_LINES)
def test_family_line_missing_fails(tmp_path, name):
    def edit(d):
        p = d / "main.log.txt"
        lines = p.read_text().splitlines(keepends=True)
        gone = [l for l in lines if re.search(rf": {re.escape(name)} enabled: (true|false)\.?$", l)]
        assert len(gone) == 1, gone
        p.write_text("".join(l for l in lines if l not in gone))
    v = judge_switch_case("specified", edit, tmp_path)
    assert v["pass"] is False
    assert any(f"no '{name} enabled' line" in r for r in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("how,why", [
    ("value", "not understood"),              # OFFGRID enabled: maybe
    ("unknown_family", "rule family 'NEWRULES'"),
    ("twice", "twice"),
    ("section_end", "no switch section"),     # 'Read in polygons from layers.' removed
    ("no_prefix", "not understood"),          # a line without the deck logger's prefix
    ("table_start", "5_16_metal1.drc"),       # one table's "Starting" line removed
    ("tables_selected", "does not log its tables"),  # the tables line removed
])
def test_garbled_main_log_fails(tmp_path, how, why):
    def edit(d):
        p = d / "main.log.txt"
        text = p.read_text()
        line = next(l for l in text.splitlines(keepends=True) if "OFFGRID enabled: true" in l)
        if how == "value":
            text = text.replace(line, line.replace("true", "maybe"))
        elif how == "unknown_family":
            text = text.replace(line, line + line.replace("OFFGRID", "NEWRULES"))
        elif how == "twice":
            text = text.replace(line, line + line)
        elif how == "section_end":
            text = re.sub(r".*: Read in polygons from layers\.\n", "", text)
        elif how == "no_prefix":
            text = text.replace(line, line + "OFFGRID enabled: true\n")
        elif how == "table_start":
            text = re.sub(r".*: Starting 5\.16\. Metal1 table\n", "", text)
        elif how == "tables_selected":
            text = re.sub(r".*: tables selected: main\n", "", text)
        assert text != p.read_text()
        p.write_text(text)
    v = judge_switch_case("specified", edit, tmp_path)
    assert v["pass"] is False
    assert any(why in r for r in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part,how", [("run_drc.log.txt", "unknown_line"), ("run_drc.log.txt", "no_json"),
                                      ("sg13g2_maximal.log.txt", "unknown_line"),
                                      ("sg13g2_maximal.log.txt", "no_mode"), ("main.log.txt", "removed"),
                                      ("run_drc.log.txt", "removed")])
def test_garbled_or_missing_runner_or_maximal_log_fails(tmp_path, part, how):
    def edit(d):
        p = d / part
        if how == "removed":
            p.unlink()
            return
        lines = p.read_text().splitlines(keepends=True)
        if how == "unknown_line":
            lines.insert(3, lines[2][:lines[2].rindex(" : " if part != "run_drc.log.txt" else "| ") + 2]
                         + " something else happened\n")
        else:
            key = "Using DRC JSON file" if how == "no_json" else "mode is enabled"
            lines = [l for l in lines if key not in l]
        p.write_text("".join(lines))
    v = judge_switch_case("specified", edit, tmp_path)
    assert v["pass"] is False, v


@pytest.mark.parametrize("extra,why", [
    (["--no_offgrid"], "off-grid rules off"), (["--no_feol"], "FEOL rules off"),
    (["--no_beol"], "BEOL rules off"), (["--no_angle"], "angle rules off"),
    (["--no_recommended"], "recommended rules off"), (["--precheck_drc"], "pre-check"),
    (["--disable_extra_rules"], "no sg13g2_maximal"), (["--density_sanity"], "density sanity"),
    (["--density_only"], "density rules only"), (["--antenna"], "antenna rules added"),
    (["--antenna_only"], "antenna rules only"), (["--table=main"], "with a value"),
    (["--mp=2"], "with a value"), (["--run_mode=flat"], "with a value"),
    (["--run_mode=deep"], "with a value"), (["--drc_json=x.json"], "with a value"),
    (["--no_off"], "not a switch"),            # an abbreviation run_drc.py's parser would take
    (["--path=/tmp/other.gds"], "with a value"), (["--no_density"], "2 time(s)"),
])
def test_command_line_with_anything_added_fails(tmp_path, extra, why):
    tool = gate.kit_tool("drc")
    gds, kit = tmp_path / "x.gds", tmp_path / "kit"
    cmd = gate.kit_command(tool, gds, "x", kit, 2, SPEC_OPTIONS)
    assert gate.command_problems(cmd, tool, gds, "x", kit, SPEC_OPTIONS) == []
    found = gate.command_problems(cmd + extra, tool, gds, "x", kit, SPEC_OPTIONS)
    assert found and any(why in f for f in found), found


@pytest.mark.parametrize("change", ["option_removed", "runner", "python", "threads_removed", "top"])
def test_command_line_with_a_part_changed_fails(tmp_path, change):
    tool = gate.kit_tool("drc")
    gds, kit = tmp_path / "x.gds", tmp_path / "kit"
    cmd = gate.kit_command(tool, gds, "x", kit, 2, SPEC_OPTIONS)
    if change == "option_removed":
        cmd = [a for a in cmd if a not in SPEC_OPTIONS]
    elif change == "runner":
        cmd[1] = str(tmp_path / "run_drc.py")
    elif change == "python":
        cmd[0] = "python3"
    elif change == "threads_removed":
        cmd = [a for a in cmd if not a.startswith("--density_thr")]
    else:
        cmd = [a.replace("--topcell=x", "--topcell=y") for a in cmd]
    assert gate.command_problems(cmd, tool, gds, "x", kit, SPEC_OPTIONS)


@pytest.mark.parametrize("options", [["--no_density", "--antenna"], ["--no_density", "--table=main"],
                                     ["--no_density", "--no_density"]])
def test_specification_option_the_gate_does_not_know_fails(options):
    with pytest.raises(gate.GateError):
        gate.expected_switches(options)
    with pytest.raises(gate.GateError):
        gate.tables_for(options)
    why, _ = switch_case("specified", options)
    assert why


def _kit_deck_copy(tmp_path: Path) -> Path:
    """A copy of the kit's DRC folder (runner, main deck, rule decks): its run_drc.py path."""
    src = gate.kit_tool("drc").resolve().parent
    dst = tmp_path / "drc"
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("images", "docs"))
    return dst / "run_drc.py"


@pytest.mark.parametrize("how,why", [("guard", "guard"), ("start", "no 'Starting"),
                                     ("family", "family the gate does not know")])
def test_kit_deck_the_gate_does_not_understand_fails(tmp_path, how, why):
    """The rule tables are read from the kit's deck: a table whose guard is of another form, a
    table without its "Starting" line, or a table guarded by an unknown family fails."""
    tool = _kit_deck_copy(tmp_path)
    f = tool.parent / "rule_decks" / "geometry" / "3_1_offgrid.drc"
    text = f.read_text()
    if how == "guard":
        text = text.replace("if TABLES.include?('offgrid') || (TABLES.include?('main') && OFFGRID)",
                            "if TABLES.include?('offgrid') || OFFGRID_NOW && true")
    elif how == "start":
        text = text.replace("logger.info('Starting 3.1. offgrid table')", "logger.info('3.1')")
    else:
        text = text.replace("&& OFFGRID)", "&& GRIDLESS)")
    f.write_text(text)
    d = SWITCHES / "specified"
    found, _ = gate.run_problems(gate.parse_runner_log(d / "run_drc.log.txt"),
                                 {t: d / f"{t}.log.txt" for t in TABLES}, SPEC_OPTIONS,
                                 LAYOUT["switches"], "m1pair", tool)
    assert any(why in r for r in found), found


# ---- the kit's deck on probe layouts ----------------------------------------------------------

PROBE = CASES / "probe_gds.py"     # draws the probe (tests/cases/drc/README.md)


@pytest.fixture(scope="module")
def probe_runs(tmp_path_factory):
    """Two Metal1 squares at M1.b's limit (180 nm) and 5 nm under it, through the whole gate."""
    d = tmp_path_factory.mktemp("drc_probe")
    for gap in (180, 175):
        subprocess.run([PY, str(PROBE), str(gap), str(d / f"m1_{gap}.gds")], check=True)

    def one(gap):
        r = drc(["--gds", str(d / f"m1_{gap}.gds"), "--top", "m1pair", "--out", str(d / f"out{gap}")],
                LODE_VERDICTS=str(d / f"verdicts{gap}"))
        return gap, r, faultkit.read_verdict(d / f"out{gap}")

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        res = {g: (r, v) for g, r, v in ex.map(one, (180, 175))}
    return d, res


def test_probe_at_the_limit_passes(probe_runs):
    _, res = probe_runs
    r, v = res[180]
    assert r.returncode == 0, v["reasons"]
    assert v["pass"] is True and v["errors"] == 0
    assert v["tool"]["exit_code"] == 0 and "--no_density" in v["tool"]["command"]


def test_probe_just_past_the_limit_fails(probe_runs):
    _, res = probe_runs
    r, v = res[175]
    assert r.returncode != 0
    assert v["pass"] is False and v["errors"] == 1 and v["rules"] == {"M1.b": 1}


@pytest.mark.parametrize("gap", [180, 175])
def test_probe_verdict_is_recorded_full_and_bound_to_the_gds(probe_runs, gap):
    d, res = probe_runs
    _, v = res[gap]
    rec = json.loads((d / f"verdicts{gap}" / "drc" / "m1pair.json").read_text())
    gds = str((d / f"m1_{gap}.gds").resolve())
    assert rec["pass"] is v["pass"] is (gap == 180)
    assert rec["mode"] == "full"
    assert rec["inputs"] == {gds: verdicts.sha256(Path(gds))}
    assert v["inputs"] == rec["inputs"]
    # bound to the GDS: the same verdict on a changed GDS is no sign-off
    head = rec["run"]["git_commit"].removesuffix("+dirty")
    assert verdicts.not_signoff(dict(rec, run=dict(rec["run"], git_commit=head)), head) is None
    changed = dict(rec, inputs={gds: "0" * 64}, run=dict(rec["run"], git_commit=head))
    assert "changed" in verdicts.not_signoff(changed, head)


def test_gds_removed_fails(tmp_path, record_property):
    record_property("fault", "input_garbled:drc:removed")
    r = drc(["--gds", str(tmp_path / "nothing.gds"), "--top", "m1pair", "--out", str(tmp_path / "o")],
            LODE_VERDICTS=str(tmp_path / "v"))
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("missing GDS" in x for x in v["reasons"]), v["reasons"]
    rec = json.loads((tmp_path / "v" / "drc" / "m1pair.json").read_text())
    assert rec["pass"] is False and list(rec["inputs"].values()) == [None]


def test_stale_pass_verdict_is_replaced(tmp_path):
    """An earlier pass, in the run folder and in the verdict store, never outlives a run that
    fails (here on a GDS that is not there)."""
    (tmp_path / "o").mkdir()
    (tmp_path / "o" / "verdict.json").write_text(json.dumps({"gate": "drc", "pass": True}))
    store = tmp_path / "v" / "drc" / "m1pair.json"
    store.parent.mkdir(parents=True)
    store.write_text(json.dumps({"gate": "drc", "cell": "m1pair", "pass": True, "mode": "full"}))
    r = drc(["--gds", str(tmp_path / "nothing.gds"), "--top", "m1pair", "--out", str(tmp_path / "o")],
            LODE_VERDICTS=str(tmp_path / "v"))
    assert r.returncode != 0
    assert faultkit.read_verdict(tmp_path / "o")["pass"] is False
    assert json.loads(store.read_text())["pass"] is False


def test_gds_truncated_fails(probe_runs, tmp_path, record_property):
    record_property("fault", "input_garbled:drc:truncated")
    d, _ = probe_runs
    data = (d / "m1_180.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[: len(data) // 2 + 1])
    r = drc(["--gds", str(tmp_path / "cut.gds"), "--top", "m1pair", "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False, v


def test_unknown_top_cell_fails(probe_runs, tmp_path):
    d, _ = probe_runs
    r = drc(["--gds", str(d / "m1_180.gds"), "--top", "no_such_cell", "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("not in" in x for x in v["reasons"]), v["reasons"]


# ---- a planted fault that one rule family alone sees, and the gate built to switch it off -------

GATE_BUGS = CASES / "gate_bugs"     # deliberate test bugs: patches of a copy's command builder
# family -> (the patch that switches it off, the rule(s) the kit's deck reports on its fault)
FAMILY_FAULTS = {
    "offgrid": ("no_offgrid", {"metal2_drw_Offgrid"}),
    "feol": ("no_feol", {"Gat.a"}),
    "beol": ("no_beol", {"M2.a"}),
    "angle": ("no_angle", {"metal2_drw_Angle45"}),
}


def fault_cell() -> str:
    """The unit of the sign-off whose built GDS is the smallest file (the fault cases' base)."""
    from lodeslice import config
    sizes = {}
    for c in make_units():
        p = config.BUILD / "gds" / f"{c}.gds"
        if not p.is_file():
            pytest.fail(f"the sign-off build lacks {p}: run `make signoff` first")
        sizes[c] = p.stat().st_size
    return min(sorted(sizes), key=sizes.get)


def family_fault(src: Path, top: str, family: str, out: Path) -> Path:
    """A copy of a built layout with one shape added in free space beside it (its lower-left corner
    2 um right of the cell's bounding box, 1 um above its bottom edge), seen by ``family``'s rules
    alone: offgrid, a 1 x 1 um Metal2 square 1 nm off the 5 nm grid; feol, a 2 um GatPoly bar 5 nm
    narrower than GatPoly's minimum width (the kit's Gat.a); beol, a 2 um Metal2 bar 5 nm narrower
    than Metal2's minimum width (Mn.a, reported as M2.a); angle, a 1 x 1 um Metal2 square with one
    corner cut by an edge at about 60 degrees (its vertices on the grid, no angle under 90)."""
    import klayout.db as kdb
    from lodeslice.views import kitlayers
    rules = faultlib.drc_rules()
    m2 = next(m.drawing for m in faultlib.kit_metals() if m.name == "Metal2")
    poly = kitlayers.lyp_layers(["GatPoly.drawing"])["GatPoly.drawing"]
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    assert ly.dbu == 0.001
    bb = cell.bbox()
    x, y = bb.right + 2000, bb.bottom + 1000
    if family == "offgrid":
        shape, ld = kdb.Box(x + 1, y, x + 1001, y + 1000), m2
    elif family == "feol":
        shape, ld = kdb.Box(x, y, x + round(rules["Gat_a"] * 1000) - 5, y + 2000), poly
    elif family == "beol":
        shape, ld = kdb.Box(x, y, x + round(rules["Mn_a"] * 1000) - 5, y + 2000), m2
    else:
        pts = [(0, 0), (1000, 0), (1000, 480), (700, 1000), (0, 1000)]
        shape, ld = kdb.Polygon([kdb.Point(x + a, y + b) for a, b in pts]), m2
    cell.shapes(ly.layer(*ld)).insert(shape)
    ly.write(str(out))
    return out


def bugged_copy(folder: Path, bug: str) -> Path:
    """A copy of the project with the deliberate test bug ``gate_bugs/<bug>.patch`` applied."""
    patch = GATE_BUGS / f"{bug}.patch"
    assert faultkit.BANNER in patch.read_text().splitlines()[0].lower(), patch
    copy = faultkit.project_copy(folder)
    faultkit.apply_patch(copy, patch)
    return copy


@pytest.fixture(scope="module")
def family_runs(tmp_path_factory):
    """The whole gate on a built cell (its smallest layout): unmodified; with each family's fault
    (the project's gate); each fault through a copy whose command builder switches that family
    off; and the unmodified cell through a copy that switches the recommended rules off. Run once
    per test session (pytest-xdist workers share the runs, under a file lock): {name: (exit code,
    verdict)}."""
    import fcntl
    base = tmp_path_factory.getbasetemp()
    base = base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base
    d = base / "drc-families"
    with open(base / "drc-families.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            done = d / "runs.json"
            if not done.is_file():
                shutil.rmtree(d, ignore_errors=True)
                d.mkdir()
                res = _family_runs(d)
                done.write_text(json.dumps(res))
            res = json.loads(done.read_text())
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    return res["cell"], {k: tuple(v) for k, v in res["runs"].items()}


def _family_runs(d: Path) -> dict:
    from lodeslice import config
    cell = fault_cell()
    src = config.BUILD / "gds" / f"{cell}.gds"
    shutil.copy(src, d / f"{cell}.gds")
    jobs = [("unmodified", REPO, d / f"{cell}.gds")]
    for fam, (bug, _) in FAMILY_FAULTS.items():
        g = family_fault(src, cell, fam, d / f"{cell}_{fam}.gds")
        jobs.append((fam, REPO, g))
        jobs.append((f"{fam}-{bug}", bugged_copy(d / f"proj_{bug}", bug), g))
    jobs.append(("no_recommended", bugged_copy(d / "proj_no_recommended", "no_recommended"),
                 d / f"{cell}.gds"))

    def one(job):
        name, root, gds = job
        r = drc(["--gds", str(gds), "--top", cell, "--out", str(d / name), "--threads", "1"], root,
                LODE_VERDICTS=str(d / f"v_{name}"))
        return name, (r.returncode, faultkit.read_verdict(d / name))

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        return {"cell": cell, "runs": dict(ex.map(one, jobs))}


def test_unmodified_cell_passes(family_runs):
    cell, runs = family_runs
    code, v = runs["unmodified"]
    assert code == 0 and v["pass"] is True and v["errors"] == 0, (cell, v["reasons"])
    assert v["kit_ran"]["switches"] == gate.expected_switches(SPEC_OPTIONS)


@pytest.mark.parametrize("family", sorted(FAMILY_FAULTS))
def test_fault_of_one_family_fails(family_runs, family):
    """The fault only that family's rules see fails the gate, on those rules alone."""
    cell, runs = family_runs
    code, v = runs[family]
    assert code == 1 and v["pass"] is False, (cell, v["reasons"])
    assert set(v["rules"]) == FAMILY_FAULTS[family][1], v["rules"]


@pytest.mark.parametrize("family", sorted(FAMILY_FAULTS))
def test_gate_with_the_family_switched_off_fails(family_runs, family):
    """The copy whose command builder adds that family's switch: the kit's deck, run without the
    family, finds nothing on the fault (errors 0: the family alone sees it), and the gate fails on
    its command line and on the kit's log."""
    cell, runs = family_runs
    bug = FAMILY_FAULTS[family][0]
    code, v = runs[f"{family}-{bug}"]
    assert v["errors"] == 0 and v["tool"]["exit_code"] == 0, (cell, v.get("rules"), v["reasons"])
    assert f"--{bug}" in v["tool"]["command"]
    assert code == 1 and v["pass"] is False, v["reasons"]
    assert any(f"'--{bug}'" in x for x in v["reasons"]), v["reasons"]
    name = {"offgrid": "OFFGRID", "feol": "FEOL", "beol": "BEOL", "angle": "ANGLE"}[family]
    assert any(f"'{name} enabled: false'" in x for x in v["reasons"]), v["reasons"]


def test_gate_with_the_recommended_rules_switched_off_fails(family_runs):
    cell, runs = family_runs
    code, v = runs["no_recommended"]
    assert code == 1 and v["pass"] is False and v["errors"] == 0, v["reasons"]
    assert any("'--no_recommended'" in x for x in v["reasons"]), v["reasons"]
    assert any("'RECOMMENDED enabled: false'" in x for x in v["reasons"]), v["reasons"]


# ---- the project's make target (its planted faults on every design: tests/test_faults.py) ----

@pytest.fixture(scope="module")
def units():
    return make_units()


def test_make_drc_covers_every_cell_and_array(units, tmp_path):
    r = subprocess.run(["make", "-n", "drc", f"BUILD={tmp_path}"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    runs = re.findall(r"-m lodeslice\.gates\.drc --gds (\S+) --top (\S+)( --case-of \S+)? --out (\S+)", r.stdout)
    alone = [(g, t, o) for g, t, c, o in runs if not c and "/gds/rows/" not in g]
    assert sorted(t for _, t, _ in alone) == sorted(units), r.stdout
    for gds, top, out in alone:
        assert gds == f"{tmp_path}/gds/{top}.gds" and out == f"{tmp_path}/drc/{top}"
    # each tapless row flip-flop in its case between two tap_row, and the row array case
    ffs = [c for c in cellreg.rows() if cellreg.get(c).kind == "row_ff"]
    cased = {c.strip().split()[-1]: (g, t) for g, t, c, _ in runs if c}
    assert sorted(cased) == sorted(ffs), r.stdout
    for ff, (g, t) in cased.items():
        assert t == cellreg.get(ff).tests["case"] and g == f"{tmp_path}/gds/rows/{t}.gds"
    assert ("row_array" in [t for g, t, c, _ in runs if not c and "/gds/rows/" in g]) == bool(ffs), r.stdout


@pytest.fixture(scope="module")
def row_gds(tmp_path_factory):
    """The row layouts of lodeslice.layout.rowcases, drawn once per test session (pytest-xdist
    workers share one drawing, under a file lock): {case: GDS}."""
    import fcntl
    if not cellreg.rows():
        pytest.fail("no row cell: the row cases cannot be drawn")
    base = tmp_path_factory.getbasetemp()
    base = base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base
    out = base / "drc-rowcases"
    names = ("row_between_taps", "tap_alone", "row_array", "row_array_lub_fault")
    with open(base / "drc-rowcases.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if not (out / "done").is_file():
                shutil.rmtree(out, ignore_errors=True)
                r = subprocess.run([PY, "-m", "lodeslice.layout.rowcases", "--out", str(out),
                                    *[a for n in names for a in ("--case", n)]], cwd=REPO,
                                   env=faultkit.gate_env(REPO), capture_output=True, text=True)
                assert r.returncode == 0, r.stdout + r.stderr
                (out / "done").write_text("")
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    return {n: out / f"{n}.gds" for n in names}


def test_row_array_with_its_taps_one_step_too_far_apart_fails_lu_b(row_gds, tmp_path):
    """The row array of the sign-off (its taps at the largest spacing the kit's latch-up rule LU.b
    allows) passes; a copy with one capture_ff more between each pair of taps fails on LU.b."""
    out = row_gds["row_array"].parent
    res = {}
    for top in ("row_array", "row_array_lub_fault"):
        d = drc(["--gds", str(out / f"{top}.gds"), "--top", top, "--out", str(tmp_path / top)],
                LODE_VERDICTS=str(tmp_path / "verdicts"))
        res[top] = (d.returncode, json.loads((tmp_path / top / "verdict.json").read_text()))
    assert res["row_array"][0] == 0 and res["row_array"][1]["pass"] is True, res["row_array"][1].get("reasons")
    code, v = res["row_array_lub_fault"]
    assert code != 0 and v["pass"] is False and "LU.b" in (v.get("rules") or {}), v.get("rules")


# ---- the tie-contact check ---------------------------------------------------------------------

ROW_H_UM = 3.78
# (case, tie kind, y of the rail in um, which tie on it): the three (the left tap's p+ and
# n+ ties of the row case, the middle tap's p+ tie of the array's lowest row), the other tap of the
# row case, the ties the flipped middle row shares with the rows below and above it, the top row's
# n+ tie, and tap_row alone
TIE_DAMAGE = [
    ("row_between_taps", "p", 0.0, 0),
    ("row_between_taps", "n", ROW_H_UM, 0),
    ("row_between_taps", "p", 0.0, -1),
    ("row_between_taps", "n", ROW_H_UM, -1),
    ("row_array", "p", 0.0, "middle"),
    ("row_array", "n", ROW_H_UM, "middle"),
    ("row_array", "p", 2 * ROW_H_UM, 0),
    ("row_array", "p", 2 * ROW_H_UM, -1),
    ("row_array", "n", 3 * ROW_H_UM, "middle"),
    ("tap_alone", "p", 0.0, 0),
    ("tap_alone", "n", ROW_H_UM, 0),
]
TIES = {"row_between_taps": 2, "tap_alone": 1, "row_array": 6}     # merged ties of each kind


def _edit_flat(src: Path, top: str, out: Path, edit) -> Path:
    """A copy of a flat layout with ``edit(layout, cell)`` applied."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly, ly.cell(top))
    ly.write(str(out))
    return out


def _first_tie(gds: Path, top: str, kind: str) -> dict:
    return next(t for t in faultlib.tie_list(gds, top) if t["kind"] == kind)


def _moved_contact(gds: Path, top: str, out: Path, kind: str, overlap_nm: int) -> dict:
    """The first tie's contact moved right until it overlaps the tie by ``overlap_nm`` (0: it only
    abuts the tie's edge); it stays under the rail's Metal1 (the row continues to the right)."""
    import klayout.db as kdb
    tie = _first_tie(gds, top, kind)
    (c,) = tie["contacts_nm"]
    dx = tie["box_nm"][2] - overlap_nm - c[0]

    def edit(ly, cell):
        li = ly.find_layer(6, 0)
        box = kdb.Box(*c)
        for sh in [x for x in cell.shapes(li).each() if x.bbox() == box]:
            cell.shapes(li).erase(sh)
        cell.shapes(li).insert(box.moved(dx, 0))
    _edit_flat(gds, top, out, edit)
    return tie


def _metal_cut(gds: Path, top: str, out: Path, kind: str, left_nm: int) -> dict:
    """Metal1 cut away over the first tie's contact, leaving ``left_nm`` of the contact's width
    under Metal1 (0: none)."""
    import klayout.db as kdb
    tie = _first_tie(gds, top, kind)
    (c,) = tie["contacts_nm"]
    hole = kdb.Box(c[0] + left_nm, c[1] - 100, c[2] + 100, c[3] + 100)

    def edit(ly, cell):
        li = ly.find_layer(8, 0)
        m1 = kdb.Region(cell.shapes(li)) - kdb.Region(hole)
        cell.shapes(li).clear()
        cell.shapes(li).insert(m1)
    _edit_flat(gds, top, out, edit)
    return tie


def _overlaps(box_um: list, tie_nm: list) -> bool:
    x0, y0, x1, y1 = (v / 1000 for v in tie_nm)
    return box_um[0] < x1 and x0 < box_um[2] and box_um[1] < y1 and y0 < box_um[3]


@pytest.mark.parametrize("case", sorted(TIES))
def test_tie_check_passes_every_tie_contacted(row_gds, case):
    r = gate.tie_check(row_gds[case], case)
    assert r["pass"] is True and r["uncontacted"] == [], r
    assert r["ties"] == {"p+": TIES[case], "n+": TIES[case]} == r["contacted"], r
    assert gate.tie_reasons(r) == []


@pytest.mark.parametrize("case,kind,y_um,pick", TIE_DAMAGE,
                         ids=[f"{c}-{k}-y{y:.2f}-{p}" for c, k, y, p in TIE_DAMAGE])
def test_tie_without_its_only_contact_fails(row_gds, tmp_path, case, kind, y_um, pick):
    out = tmp_path / f"{case}.gds"
    place = faultlib.tie_contact_removed(row_gds[case], case, out, kind, pick, y_um=y_um)
    r = gate.tie_check(out, case)
    assert r["pass"] is False and len(r["uncontacted"]) == 1, r
    bad = r["uncontacted"][0]
    assert bad["kind"] == f"{kind}+" and _overlaps(bad["box_um"], place["tie_nm"]), (bad, place)
    # every other tie still contacted
    other = "n+" if kind == "p" else "p+"
    assert r["contacted"] == {f"{kind}+": TIES[case] - 1, other: TIES[case]}, r
    (reason,) = gate.tie_reasons(r)
    assert reason.startswith("tie_contact: 1 tie diffusion(s) without a Cont") and f"{kind}+ tie at x" in reason


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("damage", ["contact_moved", "metal1_cut"])
@pytest.mark.parametrize("nm,ok", [(0, False), (5, True)])
def test_contact_just_off_or_on_its_tie(row_gds, tmp_path, kind, damage, nm, ok):
    """Just past the limit (0 nm), then just within it (5 nm): the tie's contact moved so that it
    only abuts the tie (still on the rail), or overlaps it by 5 nm; Metal1 over the contact cut
    away entirely, or 5 nm of it left."""
    g = row_gds["row_between_taps"]
    out = tmp_path / f"{damage}.gds"
    draw = _moved_contact if damage == "contact_moved" else _metal_cut
    tie = draw(g, "row_between_taps", out, kind, nm)
    r = gate.tie_check(out, "row_between_taps")
    assert r["pass"] is ok, r
    if not ok:
        assert len(r["uncontacted"]) == 1 and _overlaps(r["uncontacted"][0]["box_um"], tie["box_nm"]), r


def _garbled_lyp(dst: Path, how: str) -> Path:
    from lodeslice.views import kitlayers
    text = kitlayers.layer_properties().read_text()
    if how == "cut":
        # cut mid-line before the Cont entry: the entries after it are lost
        text = text[: text.index("<name>Cont.drawing</name>") + 9]
    elif how == "entry_removed":
        text = text.replace("<name>nSD.block</name>", "<name>nSD.blockX</name>")
    elif how == "number_garbled":
        text = re.sub(r"(<name>Activ\.drawing</name>\s*<source>)1/0", r"\1one/zero", text)
    dst.write_text(text)
    return dst


@pytest.mark.parametrize("how", ["removed", "cut", "entry_removed", "number_garbled"])
def test_tie_check_layer_file_removed_or_garbled_fails(row_gds, tmp_path, how):
    lyp = tmp_path / "sg13g2.lyp"
    if how != "removed":
        _garbled_lyp(lyp, how)
    with pytest.raises(gate.GateError, match="tie_contact"):
        gate.tie_check(row_gds["row_between_taps"], "row_between_taps", lyp)


@pytest.mark.parametrize("how", ["removed", "cut"])
def test_tie_check_gds_removed_or_cut_fails(row_gds, tmp_path, how):
    g = tmp_path / "x.gds"
    if how == "cut":
        data = row_gds["row_between_taps"].read_bytes()
        g.write_bytes(data[: len(data) // 2 + 1])
    with pytest.raises(gate.GateError, match="tie_contact"):
        gate.tie_check(g, "row_between_taps")
    with pytest.raises(gate.GateError, match="not in"):
        gate.tie_check(row_gds["row_between_taps"], "no_such_cell")


def test_tie_reasons_refuse_a_result_they_do_not_understand():
    assert gate.tie_reasons({"pass": True, "uncontacted": [{"kind": "p+"}]})
    assert gate.tie_reasons({"pass": True})
    assert gate.tie_reasons({"pass": False, "uncontacted": []})


def _kit_without_lyp(root: Path, how: str) -> Path:
    """A PDK_ROOT whose kit is the installed one (symlinks) but for its sg13g2.lyp: removed, or
    cut mid-line. The kit's decks still run from it."""
    from lodeslice import config
    kit = config.kit_dir()
    fake = root / kit.name
    tech = Path("libs.tech") / "klayout" / "tech"
    real = [Path("libs.tech"), Path("libs.tech") / "klayout", tech]    # folders made here

    def mirror(rel: Path) -> None:
        (fake / rel).mkdir(parents=True, exist_ok=True)
        for e in (kit / rel).iterdir():
            r = rel / e.name
            if r in real:
                mirror(r)
            elif r != tech / "sg13g2.lyp":
                (fake / r).symlink_to(e)
    mirror(Path("."))
    if how == "cut":
        _garbled_lyp(fake / tech / "sg13g2.lyp", "cut")
    return root


def _gate(name: str, args: list[str], d: Path, **env) -> tuple[subprocess.CompletedProcess, dict]:
    r = drc([*args, "--out", str(d / name)], LODE_VERDICTS=str(d / f"v_{name}"), **env)
    p = d / name / "verdict.json"
    return r, (json.loads(p.read_text()) if p.is_file() else {"pass": None, "reasons": ["no verdict"]})


def test_gate_fails_a_tie_without_its_contact_and_records_it(row_gds, tmp_path):
    """The whole gate (one run after the other) on the row case without its left tap's p+ tie
    contact, as the DRC of capture_ff, and on the row array without the contact that the flipped
    middle row shares with the top row on their VSS rail (middle tap): each fails on the check
    alone (the kit's deck finds nothing), and the recorded verdict says so."""
    rbt, ra = tmp_path / "rbt_p.gds", tmp_path / "ra_flipped.gds"
    faultlib.tie_contact_removed(row_gds["row_between_taps"], "row_between_taps", rbt, "p", 0)
    faultlib.tie_contact_removed(row_gds["row_array"], "row_array", ra, "p", "middle", y_um=2 * ROW_H_UM)
    for name, args, cell in (
            ("rbt_p", ["--gds", str(rbt), "--top", "row_between_taps", "--case-of", "capture_ff"], "capture_ff"),
            ("ra_flipped", ["--gds", str(ra), "--top", "row_array"], "row_array")):
        r, v = _gate(name, args, tmp_path)
        assert r.returncode == 1 and v["pass"] is False, (name, r.stdout, r.stderr, v.get("reasons"))
        assert v["errors"] == 0 and v["tool"]["exit_code"] == 0, (name, v.get("rules"))
        bad = v["tie_contact"]["uncontacted"]
        assert len(bad) == 1 and bad[0]["kind"] == "p+", (name, bad)
        assert [x for x in v["reasons"] if x.startswith("tie_contact:")], (name, v["reasons"])
        rec = json.loads((tmp_path / f"v_{name}" / "drc" / f"{cell}.json").read_text())
        assert rec["pass"] is False and "tie_contact:" in rec["summary"] and rec["mode"] == "full", rec


def test_gate_fails_when_the_tie_check_cannot_run(tmp_path):
    """The whole gate on the probe at M1.b's limit with a kit whose sg13g2.lyp is removed, then
    cut mid-line: the kit's deck runs and finds it clean, the tie check cannot run, the gate fails."""
    subprocess.run([PY, str(PROBE), "180", str(tmp_path / "m1.gds")], check=True)
    for how in ("removed", "cut"):
        root = _kit_without_lyp(tmp_path / f"pdk_{how}", how)
        r, v = _gate(f"lyp_{how}", ["--gds", str(tmp_path / "m1.gds"), "--top", "m1pair"], tmp_path,
                     PDK_ROOT=str(root))
        assert v.get("tool", {}).get("exit_code") == 0 and v["errors"] == 0, (how, v.get("reasons"))
        assert r.returncode == 1 and v["pass"] is False, (how, v.get("reasons"))
        assert v["tie_contact"]["pass"] is False and "error" in v["tie_contact"], (how, v["tie_contact"])
        assert any(x.startswith("tie_contact:") and "could not run" in x for x in v["reasons"]), v["reasons"]
