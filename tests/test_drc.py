"""DRC gate (lode-slice specification, section 6; planted faults, section 11).

* the verdict parser on the committed reports of tests/cases/drc/ (clean, one violation, truncated)
  and on copies of them with a part removed, cut mid-line or contradicting another part;
* the kit's deck on two probe layouts drawn here: two Metal1 squares 0.18 um apart (M1.b's limit:
  passes) and 0.175 um apart (one error, just past errors_max 0: fails); a removed or cut GDS and a
  top cell that is not in it fail;
* the project: an unmodified copy, its GDS rebuilt there, passes on every cell and the column
  array; every patch of tests/faults/drc/ (and every DRC fault the specification lists) applied to
  a copy, rebuilt there, makes the gate fail with at least one DRC error.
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
PY = sys.executable
CASES = faultkit.CASES / "drc"
TABLES = ("main", "sg13g2_maximal")
WORKERS = 2          # heavy jobs at once


# ---- helpers ----------------------------------------------------------------------------------

def drc(args: list[str], root: Path = REPO) -> subprocess.CompletedProcess:
    return subprocess.run([PY, "-m", "lodeslice.gates.drc", *args], cwd=root, env=faultkit.gate_env(root),
                          capture_output=True, text=True)


def parse_case(folder: Path, out: Path, top: str = "m1pair", report: Path | None = None,
               log: Path | None = None, tables: dict | None = None) -> tuple[subprocess.CompletedProcess, dict]:
    report = report or folder / "report.lyrdb.xml"
    log = log or folder / "run_drc.log.txt"
    tables = tables if tables is not None else {t: folder / f"{t}.log.txt" for t in TABLES}
    args = ["--top", top, "--report", str(report), "--log", str(log), "--out", str(out)]
    for t, p in tables.items():
        args += ["--table-log", f"{t}={p}"]
    r = drc(args)
    return r, faultkit.read_verdict(out)


def make_vars() -> dict[str, list[str]]:
    return faultkit.makefile_vars("CELLS", "ARRAYS")


def run_units(root: Path, units: list[str]) -> dict[str, dict]:
    res = {}
    for u in units:
        out = root / "build" / "drc" / u
        r = faultkit.run_in(root, [PY, "-m", "lodeslice.gates.drc", "--gds",
                                   str(root / "build" / "gds" / f"{u}.gds"), "--top", u,
                                   "--out", str(out)])
        v = json.loads((out / "verdict.json").read_text()) if (out / "verdict.json").is_file() \
            else {"pass": False, "reasons": [f"no verdict; exit {r.returncode}: {r.stderr[-500:]}"]}
        v["_exit"] = r.returncode
        res[u] = v
    return res


# ---- the parser on committed reports ----------------------------------------------------------

def test_fixture_clean_passes(tmp_path):
    r, v = parse_case(CASES / "clean", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert v["pass"] is True and v["errors"] == 0 and v["rules"] == {}


def test_fixture_one_violation_is_past_the_limit(tmp_path):
    # errors_max is 0: one error is the case just past the limit
    r, v = parse_case(CASES / "one_violation", tmp_path)
    assert r.returncode != 0
    assert v["pass"] is False and v["errors"] == 1 and v["rules"] == {"M1.b": 1}
    assert v["errors_max"] == 0


def test_fixture_truncated_report_fails(tmp_path):
    r, v = parse_case(CASES / "clean", tmp_path, report=CASES / "truncated" / "report.lyrdb.xml")
    assert r.returncode != 0 and v["pass"] is False
    assert any("not complete XML" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part", ["report", "log", "main", "sg13g2_maximal"])
def test_removed_part_fails(tmp_path, part):
    case = tmp_path / "case"
    shutil.copytree(CASES / "clean", case)
    name = {"report": "report.lyrdb.xml", "log": "run_drc.log.txt"}.get(part, f"{part}.log.txt")
    (case / name).unlink()
    r, v = parse_case(case, tmp_path / "out")
    assert r.returncode != 0 and v["pass"] is False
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
    r, v = parse_case(case, tmp_path / "out")
    assert r.returncode != 0 and v["pass"] is False, v


def test_stale_pass_verdict_is_replaced(tmp_path):
    (tmp_path / "verdict.json").write_text(json.dumps({"gate": "drc", "pass": True}))
    r, v = parse_case(CASES / "clean", tmp_path, report=CASES / "truncated" / "report.lyrdb.xml")
    assert r.returncode != 0 and v["pass"] is False


def test_table_log_not_given_fails(tmp_path):
    r, v = parse_case(CASES / "clean", tmp_path,
                      tables={"main": CASES / "clean" / "main.log.txt"})
    assert r.returncode != 0 and v["pass"] is False


def test_log_and_report_disagree_fails(tmp_path):
    # the clean run's logs with the one-violation report, and the other way round
    r, v = parse_case(CASES / "clean", tmp_path / "a", report=CASES / "one_violation" / "report.lyrdb.xml")
    assert r.returncode != 0 and any("says pass" in x for x in v["reasons"]), v["reasons"]
    r, v = parse_case(CASES / "one_violation", tmp_path / "b", report=CASES / "clean" / "report.lyrdb.xml")
    assert r.returncode != 0 and any("says fail" in x for x in v["reasons"]), v["reasons"]


def test_report_of_another_top_cell_fails(tmp_path):
    r, v = parse_case(CASES / "clean", tmp_path, top="not_this_cell")
    assert r.returncode != 0 and any("top cell" in x for x in v["reasons"]), v["reasons"]


def test_item_of_undeclared_category_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASES / "one_violation", case)
    p = case / "report.lyrdb.xml"
    text = p.read_text()
    assert text.count("<category>'M1.b'</category>") == 1
    p.write_text(text.replace("<category>'M1.b'</category>", "<category>'M1.zz'</category>"))
    r, v = parse_case(case, tmp_path / "out")
    assert r.returncode != 0 and any("undeclared category" in x for x in v["reasons"]), v["reasons"]


def test_report_without_items_section_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASES / "clean", case)
    p = case / "report.lyrdb.xml"
    text = p.read_text()
    text = re.sub(r"<items>.*?</items>|<items\s*/>", "", text, flags=re.S)
    p.write_text(text)
    r, v = parse_case(case, tmp_path / "out")
    assert r.returncode != 0 and any("no <items>" in x for x in v["reasons"]), v["reasons"]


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
        r = drc(["--gds", str(d / f"m1_{gap}.gds"), "--top", "m1pair", "--out", str(d / f"out{gap}")])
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


def test_gds_removed_fails(tmp_path):
    r = drc(["--gds", str(tmp_path / "nothing.gds"), "--top", "m1pair", "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("missing GDS" in x for x in v["reasons"]), v["reasons"]


def test_gds_truncated_fails(probe_runs, tmp_path):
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


# ---- the project: unmodified copy and planted faults ------------------------------------------

@pytest.fixture(scope="module")
def units():
    v = make_vars()
    return v["CELLS"] + v["ARRAYS"]


@pytest.fixture(scope="module")
def project_runs(tmp_path_factory, units):
    """The unmodified copy and every faulted copy, each built there and checked there, at most
    WORKERS at once."""
    def one(fid):
        try:
            if fid is None:
                copy = faultkit.project_copy(tmp_path_factory.mktemp("drc_base") / "proj")
            else:
                copy = faultkit.faulted_copy(tmp_path_factory.mktemp(f"drc_{fid}"), "drc", fid)
        except Exception as exc:  # no patch, no banner, or it does not apply
            return fid, {"error": f"{type(exc).__name__}: {exc}"}
        b = faultkit.build_gds(copy)
        return fid, {"build": b, "verdicts": run_units(copy, units) if b.returncode == 0 else {}}

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        return dict(ex.map(one, [None] + faultkit.fault_ids("drc")))


@pytest.fixture(scope="module")
def baseline(project_runs):
    return project_runs[None]


@pytest.fixture(scope="module")
def fault_runs(project_runs):
    return project_runs


def test_unmodified_copy_passes(baseline, units):
    assert "error" not in baseline, baseline.get("error")
    assert baseline["build"].returncode == 0, baseline["build"].stderr[-2000:]
    bad = {u: v["reasons"] for u, v in baseline["verdicts"].items() if not v["pass"]}
    assert set(baseline["verdicts"]) == set(units)
    assert not bad, f"DRC fails on the unmodified project: {bad}"


@pytest.mark.parametrize("fid", faultkit.fault_ids("drc"))
def test_planted_fault_fails(fid, fault_runs, baseline):
    run = fault_runs[fid]
    assert "error" not in run, run.get("error")
    assert "error" not in baseline, f"undecided: the unmodified copy was not made: {baseline.get('error')}"
    assert run["build"].returncode == 0, f"the faulted copy did not build: {run['build'].stderr[-2000:]}"
    base_bad = [u for u, v in baseline["verdicts"].items() if not v["pass"]]
    assert baseline["verdicts"] and not base_bad, \
        f"undecided: the unmodified copy does not pass DRC on {base_bad or 'anything'}"
    caught = {u: v["errors"] for u, v in run["verdicts"].items()
              if not v["pass"] and isinstance(v.get("errors"), int) and v["errors"] >= 1}
    assert caught, ("the DRC gate did not catch the planted fault: "
                    + json.dumps({u: v["reasons"] for u, v in run["verdicts"].items()}))
    assert all(run["verdicts"][u]["_exit"] != 0 for u in caught)


def test_make_drc_covers_every_cell_and_array(units, tmp_path):
    r = subprocess.run(["make", "-n", "drc", f"BUILD={tmp_path}"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "lodeslice.gates.drc" in r.stdout
    loop = re.search(r"for c in ([^;]*); do\s*\n[^\n]*lodeslice\.gates\.drc", r.stdout)
    assert loop and loop.group(1).split() == units, r.stdout
