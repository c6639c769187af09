"""DRC gate (lode-slice specification, section 6; planted faults, section 11).

* the judging function (``drc.judge``, called here in Python; it records nothing) on the committed
  reports of tests/cases/drc/ (clean, one violation, truncated) and on copies of them with a part
  removed, cut mid-line or contradicting another part; the command line has no parse-only mode;
* the kit's deck on two probe layouts drawn here: two Metal1 squares 0.18 um apart (M1.b's limit:
  passes) and 0.175 um apart (one error, just past errors_max 0: fails), each verdict recorded as a
  full run bound to the GDS's hash; a removed or cut GDS and a top cell that is not in it fail;
* the project's `make drc` runs the gate on every cell and array. The planted faults of section 11
  on every design, with the unmodified copy passing, are in tests/test_faults.py.
"""
from __future__ import annotations

import concurrent.futures as cf
import json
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

PY = sys.executable
CASES = faultkit.CASES / "drc"
TABLES = ("main", "sg13g2_maximal")
WORKERS = 2          # heavy jobs at once


# ---- helpers ----------------------------------------------------------------------------------

def drc(args: list[str], root: Path = REPO, **env) -> subprocess.CompletedProcess:
    return subprocess.run([PY, "-m", "lodeslice.gates.drc", *args], cwd=root,
                          env=dict(faultkit.gate_env(root), **env), capture_output=True, text=True)


def judge_case(folder: Path, top: str = "m1pair", report: Path | None = None,
               log: Path | None = None, tables: dict | None = None) -> dict:
    """The gate's judging function on stored reports (in Python: nothing is recorded)."""
    report = report or folder / "report.lyrdb.xml"
    log = log or folder / "run_drc.log.txt"
    tables = tables if tables is not None else {t: folder / f"{t}.log.txt" for t in TABLES}
    return gate.judge(top, report, log, tables, None, gate.drc_settings()["errors_max"])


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
    v = judge_case(case)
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


# ---- the kit's deck on probe layouts ----------------------------------------------------------

PROBE = """
import sys, klayout.db as kdb
gap, out = int(sys.argv[1]), sys.argv[2]
ly = kdb.Layout(); ly.dbu = 0.001
t = ly.create_cell("m1pair"); m1 = ly.layer(8, 0)
t.shapes(m1).insert(kdb.Box(0, 0, 1000, 1000))
t.shapes(m1).insert(kdb.Box(1000 + gap, 0, 2000 + gap, 1000))
ly.write(out)
"""


@pytest.fixture(scope="module")
def probe_runs(tmp_path_factory):
    """Two Metal1 squares at M1.b's limit (180 nm) and 5 nm under it, through the whole gate."""
    d = tmp_path_factory.mktemp("drc_probe")
    for gap in (180, 175):
        subprocess.run([PY, "-c", PROBE, str(gap), str(d / f"m1_{gap}.gds")], check=True)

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


def test_row_array_with_its_taps_one_step_too_far_apart_fails_lu_b(tmp_path):
    """The row array of the sign-off (its taps at the largest spacing the kit's latch-up rule LU.b
    allows) passes; a copy with one capture_ff more between each pair of taps fails on LU.b."""
    if not cellreg.rows():
        pytest.fail("no row cell: the row array cannot be drawn")
    out = tmp_path / "gds"
    r = subprocess.run([PY, "-m", "lodeslice.layout.rowcases", "--out", str(out), "--case", "row_array",
                        "--case", "row_array_lub_fault"], cwd=REPO, env=faultkit.gate_env(REPO),
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    res = {}
    for top in ("row_array", "row_array_lub_fault"):
        d = drc(["--gds", str(out / f"{top}.gds"), "--top", top, "--out", str(tmp_path / top)],
                LODE_VERDICTS=str(tmp_path / "verdicts"))
        res[top] = (d.returncode, json.loads((tmp_path / top / "verdict.json").read_text()))
    assert res["row_array"][0] == 0 and res["row_array"][1]["pass"] is True, res["row_array"][1].get("reasons")
    code, v = res["row_array_lub_fault"]
    assert code != 0 and v["pass"] is False and "LU.b" in (v.get("rules") or {}), v.get("rules")
