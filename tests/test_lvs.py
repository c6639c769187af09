"""LVS gate (lode-slice specification, section 6; planted faults, section 11).

* the verdict parser on the committed runs of tests/cases/lvs/ (a match, a mismatch, and a
  port-order wrapper whose ports are out of order), on a log and an lvsdb that disagree, and on
  copies with a part removed or cut mid-line;
* the kit's deck on a probe drawn here from the kit's own npn13G2 PCell with labels C, B, E
  (tests/cases/lvs/probe/): it matches its CDL; an emitter 5 nm longer in the CDL (the deck's
  tolerance is exact: just past it) fails; ports out of order in the .SUBCKT line fail although
  the deck alone says match; the wrapper run alone catches an order it is given out of order;
  a removed or cut GDS, CDL or Verilog model and an unknown top cell fail;
* the project: an unmodified copy, its GDS rebuilt there, passes on every cell; every patch of
  tests/faults/lvs/ (and every LVS fault the specification lists) applied to a copy, rebuilt
  there, makes the gate fail on an LVS finding (not on a missing input).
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
PY = sys.executable
CASES = faultkit.CASES / "lvs"
PROBE_DIR = CASES / "probe"
WORKERS = 2          # heavy jobs at once


# ---- helpers ----------------------------------------------------------------------------------

def lvs(args: list[str], root: Path = REPO) -> subprocess.CompletedProcess:
    return subprocess.run([PY, "-m", "lodeslice.gates.lvs", *args], cwd=root, env=faultkit.gate_env(root),
                          capture_output=True, text=True)


def parse(lvsdb: Path, log: Path, out: Path, top: str = "npnt") -> tuple[subprocess.CompletedProcess, dict]:
    r = lvs(["--top", top, "--lvsdb", str(lvsdb), "--log", str(log), "--out", str(out)])
    return r, faultkit.read_verdict(out)


def make_cells() -> list[str]:
    """The LVS units of the Makefile: its CELLS, then its ARRAYS (mk/lvs.mk)."""
    v = faultkit.makefile_vars("CELLS", "ARRAYS")
    return v["CELLS"] + v["ARRAYS"]


def patched_files(patch: Path) -> list[str]:
    return [l[4:].split("\t")[0].strip()[2:] for l in patch.read_text().splitlines()
            if l.startswith("+++ ")]


def affected_cells(patch: Path, cells: list[str]) -> list[str]:
    """The cells a patch can change: cells/<c>/... and lodeslice/layout/<c>.py name one cell;
    any other file may change them all."""
    out: set[str] = set()
    for f in patched_files(patch):
        m = re.fullmatch(r"cells/([^/]+)/.*", f) or re.fullmatch(r"lodeslice/layout/([^/]+)\.py", f)
        if m and m.group(1) in cells:
            out.add(m.group(1))
        else:
            return list(cells)
    return sorted(out) or list(cells)


def run_cells(root: Path, cells: list[str]) -> dict[str, dict]:
    res = {}
    for c in cells:
        out = root / "build" / "lvs" / c
        r = faultkit.run_in(root, [PY, "-m", "lodeslice.gates.lvs",
                                   "--gds", str(root / "build" / "gds" / f"{c}.gds"),
                                   "--cdl", str(root / "cells" / c / f"{c}.cdl"), "--top", c,
                                   "--out", str(out)])
        v = json.loads((out / "verdict.json").read_text()) if (out / "verdict.json").is_file() \
            else {"pass": False, "reasons": [f"no verdict; exit {r.returncode}: {r.stderr[-500:]}"]}
        v["_exit"] = r.returncode
        res[c] = v
    return res


def lvs_finding(v: dict) -> bool:
    """The gate failed on what the comparison found, not on an input it could not read."""
    po = v.get("port_order") if isinstance(v.get("port_order"), dict) else {}
    return (not v["pass"]) and (
        v.get("log_says") == "mismatch" or v.get("lvsdb_says") == "mismatch"
        or str(po.get("direct", "")).startswith("differ") or po.get("wrapper") == "no match")


# ---- the parser on committed runs -------------------------------------------------------------

def test_fixture_match_passes(tmp_path):
    r, v = parse(CASES / "match" / "npnt.lvsdb.txt", CASES / "match" / "npnt.log.txt", tmp_path)
    assert r.returncode == 0, v["reasons"]
    assert v["pass"] is True and v["log_says"] == "match" and v["lvsdb_says"] == "match"
    assert v["devices_layout"] == 1 and v["devices_schematic"] == 1


def test_fixture_mismatch_fails(tmp_path):
    # the CDL's emitter is 905 nm against 900 nm drawn: just past the deck's exact tolerance
    r, v = parse(CASES / "mismatch" / "npnt.lvsdb.txt", CASES / "mismatch" / "npnt.log.txt", tmp_path)
    assert r.returncode != 0 and v["pass"] is False
    assert v["log_says"] == "mismatch" and v["lvsdb_says"] == "mismatch"


def test_fixture_ports_out_of_order_fails_in_both(tmp_path):
    # the deck paired P1 with P2 by topology; its log says mismatch (names), and the gate's
    # reading of the lvsdb finds the same pairs with different names
    d = CASES / "port_order_swapped"
    r, v = parse(d / "porder_npnt.lvsdb.txt", d / "porder_npnt.log.txt", tmp_path, top="porder_npnt")
    assert r.returncode != 0 and v["pass"] is False
    assert v["log_says"] == "mismatch" and v["lvsdb_says"] == "mismatch"
    assert any("names differ" in p for p in v["lvsdb_problems"]), v["lvsdb_problems"]


@pytest.mark.parametrize("log_from,db_from", [("match", "mismatch"), ("mismatch", "match")])
def test_log_and_lvsdb_disagree_fails(tmp_path, log_from, db_from):
    r, v = parse(CASES / db_from / "npnt.lvsdb.txt", CASES / log_from / "npnt.log.txt", tmp_path)
    assert r.returncode != 0 and v["pass"] is False
    assert any("disagree" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part", ["lvsdb", "log"])
def test_removed_report_fails(tmp_path, part):
    db, log = CASES / "match" / "npnt.lvsdb.txt", CASES / "match" / "npnt.log.txt"
    missing = tmp_path / "gone"
    r, v = parse(missing if part == "lvsdb" else db, missing if part == "log" else log, tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("missing" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part,marker", [("lvsdb", None), ("log", "LVS Total Run time"),
                                         ("log", "Congratulations! Netlists match.")])
def test_truncated_report_fails(tmp_path, part, marker):
    src = {"lvsdb": CASES / "match" / "npnt.lvsdb.txt", "log": CASES / "match" / "npnt.log.txt"}
    cut = tmp_path / f"cut.{part}.txt"
    faultkit.cut_mid_line(src[part], cut, marker)
    r, v = parse(cut if part == "lvsdb" else src["lvsdb"], cut if part == "log" else src["log"],
                 tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False, v


def test_lvsdb_of_another_top_cell_fails(tmp_path):
    r, v = parse(CASES / "match" / "npnt.lvsdb.txt", CASES / "match" / "npnt.log.txt", tmp_path,
                 top="other")
    assert r.returncode != 0 and any("no circuit pair" in x for x in v["reasons"]), v["reasons"]


# ---- the kit's deck on a probe ----------------------------------------------------------------

PROBE = r"""
import os, sys
P = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [P, P + "/pycell4klayout-api/source/python"]
import klayout.db as kdb
import sg13g2_pycell_lib  # registers the kit's SG13_dev library
ly = kdb.Layout(); ly.dbu = 0.001
top = ly.create_cell("npnt")
pc = ly.create_cell("npn13G2", "SG13_dev", {})   # the kit's defaults: we=0.07u le=0.9u Nx=1
assert pc is not None, "the kit's PCell npn13G2 did not load"
top.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans()))
top.flatten(True)
txt = ly.layer(63, 0)
where = {s.text.string: (s.text.x, s.text.y) for s in top.shapes(txt).each() if s.is_text()}
top.shapes(txt).clear()
for name, layer in (("C", (8, 25)), ("B", (8, 25)), ("E", (10, 25))):
    x, y = where[name]
    top.shapes(ly.layer(*layer)).insert(kdb.Text(name, kdb.Trans(x, y)))
ly.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs_probe")
    subprocess.run([PY, "-c", PROBE, str(d / "npnt.gds")], check=True)
    for f in PROBE_DIR.iterdir():
        shutil.copy(f, d / f.name)
    shutil.copy(d / "npnt.v", d / "npnt_le905.v")
    shutil.copy(d / "npnt.v", d / "npnt_ports_swapped.v")

    def one(name):
        out = d / f"out_{name}"
        r = lvs(["--gds", str(d / "npnt.gds"), "--cdl", str(d / f"{name}.cdl"), "--top", "npnt",
                 "--out", str(out)])
        return name, (r, faultkit.read_verdict(out))

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        runs = dict(ex.map(one, ["npnt", "npnt_le905", "npnt_ports_swapped"]))
    return d, runs


def test_probe_matches(probe):
    _, runs = probe
    r, v = runs["npnt"]
    assert r.returncode == 0, v["reasons"]
    assert v["pass"] is True and v["log_says"] == "match" and v["lvsdb_says"] == "match"
    assert v["port_order"]["pass"] is True and v["port_order"]["wrapper"] == "match"
    assert "--run_mode=deep" in v["tool"]["command"]


def test_probe_emitter_just_past_tolerance_fails(probe):
    _, runs = probe
    r, v = runs["npnt_le905"]
    assert r.returncode != 0 and v["pass"] is False
    assert v["log_says"] == "mismatch" and v["lvsdb_says"] == "mismatch"
    assert v["tool"]["exit_code"] == 0   # the kit's runner exits 0 on a mismatch


def test_probe_ports_out_of_order_fails(probe):
    _, runs = probe
    r, v = runs["npnt_ports_swapped"]
    assert r.returncode != 0 and v["pass"] is False
    # the deck alone pairs pins by name and says match: only the port-order check sees it
    assert v["log_says"] == "match" and v["lvsdb_says"] == "match"
    assert v["port_order"]["direct"].startswith("differ")
    assert v["port_order"]["wrapper"] == "no match"


@pytest.mark.parametrize("swap", [False, True])
def test_wrapper_alone_sees_the_order(probe, tmp_path, swap):
    from lodeslice.gates import lvs as gate
    d, _ = probe
    ports = ["C", "B", "E"]
    ref = ["B", "C", "E"] if swap else ports
    wgds, wcdl, wrap = gate.build_wrapper(d / "npnt.gds", d / "npnt.cdl", "npnt", ref, ports, tmp_path)
    _, db, log, code, _ = gate._kit_run(wgds, wcdl, wrap, "deep", tmp_path / "kit")
    res, why = gate.judge(wrap, db, log, code)
    if swap:
        assert why and res["log_says"] == "mismatch", res
    else:
        assert not why, why


@pytest.mark.parametrize("part", ["gds", "cdl", "v"])
def test_removed_input_fails(probe, tmp_path, part):
    d, _ = probe
    for f in ("npnt.gds", "npnt.cdl", "npnt.v"):
        if not f.endswith("." + part):
            shutil.copy(d / f, tmp_path / f)
    r = lvs(["--gds", str(tmp_path / "npnt.gds"), "--cdl", str(tmp_path / "npnt.cdl"), "--top", "npnt",
             "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("missing" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part", ["gds", "cdl", "v"])
def test_truncated_input_fails(probe, tmp_path, part):
    d, _ = probe
    for f in ("npnt.gds", "npnt.cdl", "npnt.v"):
        shutil.copy(d / f, tmp_path / f)
    if part == "gds":
        data = (d / "npnt.gds").read_bytes()
        (tmp_path / "npnt.gds").write_bytes(data[: len(data) // 2 + 1])
    elif part == "cdl":
        faultkit.cut_mid_line(d / "npnt.cdl", tmp_path / "npnt.cdl", "npn13G2 le=900n")
    else:
        faultkit.cut_mid_line(d / "npnt.v", tmp_path / "npnt.v", "inout")
    r = lvs(["--gds", str(tmp_path / "npnt.gds"), "--cdl", str(tmp_path / "npnt.cdl"), "--top", "npnt",
             "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False, v


def test_unknown_top_cell_fails(probe, tmp_path):
    d, _ = probe
    r = lvs(["--gds", str(d / "npnt.gds"), "--cdl", str(d / "npnt.cdl"), "--top", "no_such_cell",
             "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("not in" in x for x in v["reasons"]), v["reasons"]


# ---- the project: unmodified copy and planted faults ------------------------------------------

@pytest.fixture(scope="module")
def cells():
    return make_cells()


@pytest.fixture(scope="module")
def project_runs(tmp_path_factory, cells):
    """The unmodified copy (every cell) and every faulted copy (the cells its patch can change),
    each built there and checked there, at most WORKERS at once."""
    def one(fid):
        try:
            if fid is None:
                copy = faultkit.project_copy(tmp_path_factory.mktemp("lvs_base") / "proj")
                which = list(cells)
            else:
                copy = faultkit.faulted_copy(tmp_path_factory.mktemp(f"lvs_{fid}"), "lvs", fid)
                which = affected_cells(faultkit.fault_patch("lvs", fid), cells)
        except Exception as exc:  # no patch, no banner, or it does not apply
            return fid, {"error": f"{type(exc).__name__}: {exc}"}
        b = faultkit.build_gds(copy)
        return fid, {"build": b, "cells": which,
                     "verdicts": run_cells(copy, which) if b.returncode == 0 else {}}

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        return dict(ex.map(one, [None] + faultkit.fault_ids("lvs")))


@pytest.fixture(scope="module")
def baseline(project_runs):
    return project_runs[None]


@pytest.fixture(scope="module")
def fault_runs(project_runs):
    return project_runs


def test_unmodified_copy_passes(baseline, cells):
    assert "error" not in baseline, baseline.get("error")
    assert baseline["build"].returncode == 0, baseline["build"].stderr[-2000:]
    assert set(baseline["verdicts"]) == set(cells)
    bad = {c: v["reasons"] for c, v in baseline["verdicts"].items() if not v["pass"]}
    assert not bad, f"LVS fails on the unmodified project: {bad}"


@pytest.mark.parametrize("fid", faultkit.fault_ids("lvs"))
def test_planted_fault_fails(fid, fault_runs, baseline):
    run = fault_runs[fid]
    assert "error" not in run, run.get("error")
    assert "error" not in baseline, f"undecided: the unmodified copy was not made: {baseline.get('error')}"
    assert run["build"].returncode == 0, f"the faulted copy did not build: {run['build'].stderr[-2000:]}"
    base_bad = [c for c in run["cells"] if not baseline["verdicts"].get(c, {}).get("pass")]
    assert not base_bad, f"undecided: the unmodified copy does not pass LVS on {base_bad}"
    caught = [c for c, v in run["verdicts"].items() if lvs_finding(v)]
    assert caught, ("the LVS gate did not catch the planted fault: "
                    + json.dumps({c: v["reasons"] for c, v in run["verdicts"].items()}))
    assert all(run["verdicts"][c]["_exit"] != 0 for c in caught)


def test_make_lvs_covers_every_cell(cells, tmp_path):
    r = subprocess.run(["make", "-n", "lvs", f"BUILD={tmp_path}"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    loop = re.search(r"for c in ([^;]*); do\s*\n[^\n]*lodeslice\.gates\.lvs", r.stdout)
    assert loop and loop.group(1).split() == cells, r.stdout


# ---- the port-order wrapper of an array whose CDL includes its slices' CDLs ----------------------

def test_wrapper_keeps_relative_includes_readable(tmp_path):
    from lodeslice.gates.lvs import _absolute_includes
    cells = REPO / "cells" / "column"
    text = (cells / "column.cdl").read_text()
    fixed = _absolute_includes(text, cells)
    incs = re.findall(r'^\.INCLUDE\s+"([^"]+)"', fixed, re.M | re.I)
    assert len(incs) == 2 and all(Path(p).is_absolute() and Path(p).is_file() for p in incs)
    assert _absolute_includes(".include /a-b/x.cdl\n", cells) == '.include "/a-b/x.cdl"\n'
