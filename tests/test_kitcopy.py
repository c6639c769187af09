"""Kit-copy gate (lodeslice/gates/kitcopy.py): no slice equals a kit cell.

The copy cases are tiny GDS files made here at run time from a kit cell's three layers
(tests/cases/kitcopy/README.md); none is committed.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from faultkit import REPO
from lodeslice import config
from lodeslice.gates import kitcopy

sys.path.insert(0, str(REPO / "tests" / "cases" / "views"))
PY = sys.executable
KIT = config.kit_dir()
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
KIT_CELL = "sg13g2_dfrbp_1"       # a kit cell with all three layers
LDS = [(1, 0), (5, 0), (8, 0)]    # Activ, GatPoly, Metal1 (test_layers checks these against the kit)


@pytest.fixture(scope="session")
def real_gds():
    import realgds
    return realgds.built(("bias_ref", "cml_latch", "column"))


def copy_case(path: Path, top: str, *, trans=kdb.Trans(7000, 3000), notch: bool = False,
              rail: bool = True, layers=LDS, src_cell: str = KIT_CELL) -> Path:
    """A slice-named GDS holding a kit cell's three layers, moved (and turned) by ``trans``,
    with a Metal3 rail besides (a layer the comparison ignores); ``notch`` cuts a 10 nm square
    out of one Metal1 shape without changing any bounding box."""
    src = kdb.Layout()
    src.read(str(STDCELL))
    c = src.cell(src_cell)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top_c = ly.create_cell(top)
    for ld in layers:
        r = kdb.Region(c.begin_shapes_rec(src.find_layer(*ld))).merged().transformed(trans)
        if notch and ld == (8, 0):
            p = next(q for q in sorted(r.each(), key=lambda q: (q.bbox().left, q.bbox().bottom))
                     if q.is_box() and q.bbox().width() > 40 and q.bbox().height() > 40)
            b = p.bbox()
            cx, cy = b.center().x, b.center().y
            hole = kdb.Region(kdb.Box(cx - 5, cy - 5, cx + 5, cy + 5)) & kdb.Region(p)
            assert hole.area() == 100
            r = r - hole
        top_c.shapes(ly.layer(*ld)).insert(r)
    if rail:
        top_c.shapes(ly.layer(30, 0)).insert(kdb.Box(0, 0, 2000, 20000))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def gate(gds_dir: Path, cells, *extra, env=None):
    return subprocess.run([PY, "-m", "lodeslice.gates.kitcopy", "--cells", *cells,
                           "--gds-dir", str(gds_dir), "--out", str(gds_dir / "out"), *extra],
                          cwd=REPO, capture_output=True, text=True, env=env)


def test_layers():
    from lodeslice.views import kitlayers
    assert [kitlayers.drawing_layers(list(kitcopy.LAYERS))[n] for n in kitcopy.LAYERS] == LDS


def test_slices_pass(real_gds):
    r = gate(real_gds, ["bias_ref", "cml_latch", "column"])
    assert r.returncode == 0, r.stdout + r.stderr
    rep = json.loads((real_gds / "out" / "kitcopy.json").read_text())
    assert rep["pass"] is True
    assert rep["kit_cells_compared"] > 1000           # every cell of every kit GDS
    assert {Path(x["file"]).parts[2] for x in rep["libraries"]} >= set(kitcopy.KIT_LIBRARIES)
    assert set(rep["slices"]) == {"bias_ref", "cml_latch", "column"}
    print(r.stdout)


def test_copy_fails(tmp_path):
    """Just past the limit (equal_allowed: 0): one slice equal to one kit cell."""
    copy_case(tmp_path / "cml_latch.gds", "cml_latch")
    r = gate(tmp_path, ["cml_latch"])
    assert r.returncode == 1
    assert f"FAIL cml_latch: equals kit cell {KIT_CELL}" in r.stdout and "r0)" in r.stdout


@pytest.mark.parametrize("rot,mirror", [(1, False), (2, False), (0, True), (3, True)])
def test_turned_or_mirrored_copy_fails(tmp_path, rot, mirror):
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", trans=kdb.Trans(rot, mirror, 9000, 4000))
    r = gate(tmp_path, ["cml_latch"])
    assert r.returncode == 1 and f"equals kit cell {KIT_CELL}" in r.stdout


def test_notched_copy_is_not_equal(tmp_path):
    """Just inside: a 10 nm notch in one Metal1 shape, bounding boxes unchanged, is not equal;
    the verdict comes from an XOR that ran (not from the bounding-box pre-filter)."""
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", notch=True)
    r = gate(tmp_path, ["cml_latch"])
    assert r.returncode == 0, r.stdout
    rep = json.loads((tmp_path / "out" / "kitcopy.json").read_text())
    assert rep["slices"]["cml_latch"]["xor_runs"] >= 1


def test_one_layer_missing_is_not_equal(tmp_path):
    """The kit cell's Activ and Metal1 without its GatPoly: not equal (every layer must match)."""
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", layers=[(1, 0), (8, 0)])
    r = gate(tmp_path, ["cml_latch"])
    assert r.returncode == 0, r.stdout


def test_empty_slice_is_undecided_not_equal(tmp_path):
    """A slice with none of the three layers fails as undecided, and is never reported equal to
    the kit cells that have none of them either."""
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", layers=[])
    r = gate(tmp_path, ["cml_latch"])
    assert r.returncode == 1
    assert "nothing to compare" in r.stdout and "equals kit cell" not in r.stdout
    rep = json.loads((tmp_path / "out" / "kitcopy.json").read_text())
    assert rep["kit_cells_without_the_three_layers"] > 0


def test_prefilter_agrees_with_full_xor():
    """On the stdcell library, the bounding-box pre-filter and a full XOR of every cell in every
    orientation find the same equal cells, for a copy and for the notched copy."""
    lds = LDS
    src = kdb.Layout()
    src.read(str(STDCELL))
    idx = kitcopy.layer_indices(src, lds)
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        for notch in (False, True):
            g = copy_case(Path(d) / f"c{int(notch)}.gds", "x", trans=kdb.Trans(1, True, 500, 700), notch=notch)
            s = kitcopy.read_slice(g, "x", lds)
            fast = {c.name for c in src.each_cell() if kitcopy.compare(s, c, idx, False)[0]}
            full = {c.name for c in src.each_cell() if kitcopy.compare(s, c, idx, True)[0]}
            assert fast == full == (set() if notch else {KIT_CELL})


@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_missing_or_truncated_gds(tmp_path, real_gds, how, record_property):
    record_property("fault", f"input_garbled:kitcopy:{'removed' if how == 'missing' else how}")
    import shutil
    for c in ("bias_ref", "cml_latch"):
        shutil.copy(real_gds / f"{c}.gds", tmp_path)
    g = tmp_path / "cml_latch.gds"
    if how == "missing":
        g.unlink()
    else:
        data = g.read_bytes()
        g.write_bytes(data[: len(data) // 2 + 1])
    r = gate(tmp_path, ["bias_ref", "cml_latch"])
    assert r.returncode == 1 and "ERROR" in r.stdout and "cml_latch" in r.stdout


def test_wrong_kit_name(tmp_path):
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", notch=True)
    r = gate(tmp_path, ["cml_latch"], "--kit", "nokit")
    assert r.returncode == 1 and "nokit" in r.stdout


def _fake_root(tmp_path: Path, drop: str | None) -> Path:
    """A PDK root whose kit folder links every library of the real kit but ``drop``."""
    root = tmp_path / "pdk"
    ref = root / KIT.name / "libs.ref"
    ref.mkdir(parents=True)
    for lib in sorted((KIT / "libs.ref").iterdir()):
        if lib.name != drop:
            os.symlink(lib, ref / lib.name)
    return root


@pytest.mark.parametrize("drop", kitcopy.KIT_LIBRARIES)
def test_missing_kit_library_folder(tmp_path, drop):
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", notch=True)
    r = gate(tmp_path, ["cml_latch"], "--pdk-root", str(_fake_root(tmp_path, drop)))
    assert r.returncode == 1 and drop in r.stdout


def test_fake_root_with_all_libraries_passes(tmp_path):
    """Control for the test above: the linked root with nothing dropped passes."""
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", notch=True)
    r = gate(tmp_path, ["cml_latch"], "--pdk-root", str(_fake_root(tmp_path, None)))
    assert r.returncode == 0, r.stdout


def test_missing_libs_ref(tmp_path):
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", notch=True)
    (tmp_path / "pdk" / KIT.name).mkdir(parents=True)
    r = gate(tmp_path, ["cml_latch"], "--pdk-root", str(tmp_path / "pdk"))
    assert r.returncode == 1 and "kit library folder not found" in r.stdout


def test_truncated_kit_gds(tmp_path):
    """A kit GDS that cannot be read fails the gate (it was not compared)."""
    root = _fake_root(tmp_path, "sg13g2_stdcell")
    lib = root / KIT.name / "libs.ref" / "sg13g2_stdcell" / "gds"
    lib.mkdir(parents=True)
    data = STDCELL.read_bytes()
    (lib / "sg13g2_stdcell.gds").write_bytes(data[: len(data) // 2 + 1])
    copy_case(tmp_path / "cml_latch.gds", "cml_latch", notch=True)
    r = gate(tmp_path, ["cml_latch"], "--pdk-root", str(root))
    assert r.returncode == 1 and "cannot read kit GDS" in r.stdout


def test_no_cells(tmp_path):
    r = gate(tmp_path, [" "])
    assert r.returncode == 1


@pytest.mark.parametrize("order", [("cml_latch", "bias_ref"), ("bias_ref", "cml_latch")])
def test_one_slice_a_copy_the_other_not(tmp_path, real_gds, order):
    """Over several cells, the one copy fails and the other passes, in either order; each verdict
    says so for its own cell."""
    import shutil
    shutil.copy(real_gds / "bias_ref.gds", tmp_path / "bias_ref.gds")
    copy_case(tmp_path / "cml_latch.gds", "cml_latch")
    v = tmp_path / "verdicts"
    env = dict(os.environ, LODE_VERDICTS=str(v))
    r = gate(tmp_path, list(order), env=env)
    assert r.returncode == 1
    assert f"FAIL cml_latch: equals kit cell {KIT_CELL}" in r.stdout and "PASS bias_ref" in r.stdout
    assert json.loads((v / "kitcopy" / "cml_latch.json").read_text())["pass"] is False
    assert json.loads((v / "kitcopy" / "bias_ref.json").read_text())["pass"] is True


def test_verdict_is_recorded_full_and_bound_to_the_gds_and_the_kit(tmp_path):
    """The recorded verdict carries the hashes of the slice's GDS and of every kit GDS compared;
    a changed slice GDS or kit GDS, or a removed one, takes its sign-off away."""
    from lodeslice import verdict
    g = copy_case(tmp_path / "cml_latch.gds", "cml_latch", notch=True)
    v = tmp_path / "verdicts"
    r = gate(tmp_path, ["cml_latch"], env=dict(os.environ, LODE_VERDICTS=str(v)))
    assert r.returncode == 0, r.stdout
    rec = json.loads((v / "kitcopy" / "cml_latch.json").read_text())
    kit = sorted(str(p.resolve()) for p in (KIT / "libs.ref").glob("*/gds/*.gds"))
    assert rec["pass"] is True and rec["mode"] == "full"
    assert set(rec["inputs"]) == {str(g.resolve()), *kit}
    assert rec["inputs"][str(g.resolve())] == verdict.sha256(g)
    assert rec["inputs"][str(STDCELL.resolve())] == verdict.sha256(STDCELL)
    head = rec["run"]["git_commit"].removesuffix("+dirty")
    ok = dict(rec, run=dict(rec["run"], git_commit=head))
    assert verdict.not_signoff(ok, head) is None
    for f in (str(g.resolve()), str(STDCELL.resolve())):
        assert "changed" in verdict.not_signoff(dict(ok, inputs=dict(ok["inputs"], **{f: "0" * 64})), head)
    g.unlink()
    assert "missing" in verdict.not_signoff(ok, head)
