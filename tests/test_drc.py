"""DRC gate (lode-slice specification, section 6; planted faults, section 11).

* the judging function (``drc.judge``, called here in Python; it records nothing) on the committed
  reports of tests/cases/drc/ (clean, one violation, truncated) and on copies of them with a part
  removed, cut mid-line or contradicting another part; the command line has no parse-only mode;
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
    subprocess.run([PY, "-c", PROBE, "180", str(tmp_path / "m1.gds")], check=True)
    for how in ("removed", "cut"):
        root = _kit_without_lyp(tmp_path / f"pdk_{how}", how)
        r, v = _gate(f"lyp_{how}", ["--gds", str(tmp_path / "m1.gds"), "--top", "m1pair"], tmp_path,
                     PDK_ROOT=str(root))
        assert v.get("tool", {}).get("exit_code") == 0 and v["errors"] == 0, (how, v.get("reasons"))
        assert r.returncode == 1 and v["pass"] is False, (how, v.get("reasons"))
        assert v["tie_contact"]["pass"] is False and "error" in v["tie_contact"], (how, v["tie_contact"])
        assert any(x.startswith("tie_contact:") and "could not run" in x for x in v["reasons"]), v["reasons"]
