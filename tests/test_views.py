"""Views: the LEF writer (lodeslice/views/lef.py) and the views gate (lodeslice/gates/views.py).

Synthetic slices (tests/cases/views/synth.py, made at run time) test the writer and the gate by
themselves; the real slices come from the layout generator (python -m lodeslice.layout), built
into a temporary folder (the planted fault lef_pin_moved on every slice: tests/test_faults.py).
Each pin's DIRECTION and USE come from its role in the cell's cell.yaml (lodeslice/cells.py); a
label on an inner net is refused; the gate's verdict is recorded as a full run bound to the GDS,
committed LEF, CDL and cell.yaml, and ``--only-compare`` records none. The gate fails a LEF
whose PIN and OBS shapes leave any metal of a layer uncovered (one grid step short, each layer in
turn; a writer bug planted in a copy, on a built cml_div2).
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from faultkit import REPO, project_copy, run_in
from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.views import kitlayers, lef, lefread, orcheck

sys.path.insert(0, str(REPO / "tests" / "cases" / "views"))
import synth  # noqa: E402

PY = sys.executable
CELLS = ("bias_ref", "cml_latch")     # the synthetic slices are made under these cells' names


def table(cell: str) -> dict:
    """DIRECTION and USE of each pin, from the roles of the cell's cell.yaml."""
    return cellreg.get(cell).lef_table()


# ---- the kit's layers, read from the kit ----------------------------------------------------

def test_kit_layers_read_from_kit_files():
    m = {x.name: x for x in kitlayers.metals()}
    assert [x.name for x in kitlayers.metals()] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                                    "TopMetal1", "TopMetal2"]
    assert (m["Metal1"].drawing, m["Metal1"].label) == ((8, 0), (8, 25))
    assert (m["Metal2"].drawing, m["Metal2"].label) == ((10, 0), (10, 25))
    assert (m["Metal3"].drawing, m["Metal3"].label) == ((30, 0), (30, 25))
    assert (m["Metal4"].drawing, m["Metal4"].label) == ((50, 0), (50, 25))
    assert kitlayers.drawing_layers(["Activ", "GatPoly", "Metal1"]) == \
        {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}


def test_template_metals_are_kit_metals():
    t = config.template()
    names = {x.name for x in kitlayers.metals()}
    for key in ("supply_metal", "ground_metal", "bias_track_metal"):
        assert t[key] in names


def test_cell_pins_match_cdl_ports():
    """Every slice's cell.yaml names exactly its CDL's .SUBCKT ports, each with a LEF direction."""
    from lodeslice.views import cdl
    slices = cellreg.slices()
    assert set(CELLS) <= set(slices)
    for c in slices:
        assert set(table(c)) == set(cdl.subckt_ports(REPO / "cells" / c / f"{c}.cdl", c)), c


def test_lef_code_names_no_cell():
    """The pin directions come from the cells' folders: no cell name in the views code or gates."""
    names = [c.name for c in cellreg.all_cells()]
    assert not (REPO / "lodeslice" / "views" / "pins.py").exists()
    for f in list((REPO / "lodeslice" / "views").glob("*.py")) + \
            [REPO / "lodeslice" / "gates" / f"{g}.py" for g in ("common", "drc", "lvs", "pex", "views", "kitcopy")]:
        code = "\n".join(l.split("#")[0] for l in f.read_text().splitlines())
        for n in names:
            assert n not in code, f"{f.name} names cell {n}"


# ---- the LEF writer on a synthetic slice ------------------------------------------------------

@pytest.fixture
def syn(tmp_path):
    """A synthetic project folder: gds/<cell>.gds, cells/<cell>/<cell>.{cdl,lef}."""
    for c in CELLS:
        synth.make(tmp_path / "gds" / f"{c}.gds", c)
        (tmp_path / "cells" / c).mkdir(parents=True)
        shutil.copy(REPO / "cells" / c / f"{c}.cdl", tmp_path / "cells" / c)
        shutil.copy(REPO / "cells" / c / "cell.yaml", tmp_path / "cells" / c)
        lef.write_lef(tmp_path / "gds" / f"{c}.gds", c, tmp_path / "cells" / c / f"{c}.lef")
    return tmp_path


def test_lef_block_content(syn):
    text = (syn / "cells" / "cml_latch" / "cml_latch.lef").read_text()
    t = config.template()
    assert "  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n" in text
    w = lef.fmt(round(t["slice_pitch_um"] * 1000))
    h = lef.fmt(round(config.slice_height_um() * 1000))
    assert f"  SIZE {w} BY {h} ;\n" in text
    m = lefread.read(syn / "cells" / "cml_latch" / "cml_latch.lef")["cml_latch"]
    assert set(m.pins) == set(table("cml_latch"))
    for n, p in m.pins.items():
        assert (p.direction, p.use) == table("cml_latch")[n]
    assert m.pins["VCC"].ports[0].layer == t["supply_metal"]
    assert m.pins["VB"].ports[0].layer == t["bias_track_metal"]
    # the L-shaped pin: two rectangles that together cover the merged shape, nothing else
    q = m.pins["Q"].ports[0].rects
    assert len(q) == 2 and sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in q) == 400 * 1500 + 1600 * 400
    # unlabelled metal is OBS, on its own layer
    obs = {p.layer: p.rects for p in m.obs}
    assert set(obs) == {"Metal1", "Metal2"}
    assert (18000, 1000, 23000, 1160) in obs["Metal1"]
    assert obs["Metal2"] == [(22000, 8000, 22400, 12000)]
    assert text.endswith("END LIBRARY\n")


def test_lef_is_deterministic(tmp_path):
    """Same GDS twice, and the same shapes written in another order: the same bytes."""
    g = synth.make(tmp_path / "a" / "cml_latch.gds")
    a = lef.render(lef.extract(g, "cml_latch"), "cml_latch.gds")
    b = lef.render(lef.extract(g, "cml_latch"), "cml_latch.gds")
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(g))
    ly2 = kdb.Layout()
    ly2.dbu = ly.dbu
    c2 = ly2.create_cell("cml_latch")
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        shapes = list(ly.cell("cml_latch").shapes(li).each())
        for sh in reversed(shapes):
            c2.shapes(ly2.layer(info)).insert(sh)
    (tmp_path / "b").mkdir()
    ly2.write(str(tmp_path / "b" / "cml_latch.gds"))
    c = lef.render(lef.extract(tmp_path / "b" / "cml_latch.gds", "cml_latch"), "cml_latch.gds")
    assert a == b == c


def test_fmt_exact():
    assert lef.fmt(0) == "0.000" and lef.fmt(20160) == "20.160" and lef.fmt(-5) == "-0.005"
    assert lefread._nm("20.160", "x") == 20160 and lefread._nm("-0.005", "x") == -5


@pytest.mark.parametrize("kw,msg", [
    ({"extra_label": "XYZ"}, "is neither a pin of cml_latch"),
    ({"drop_label": "CKB"}, "have no label"),
    ({"label_off_metal": "D"}, "has no Metal2 shape under it"),
    ({"outside": True}, "outside the template"),
])
def test_lef_writer_refuses(tmp_path, kw, msg):
    g = synth.make(tmp_path / "cml_latch.gds", **kw)
    r = subprocess.run([PY, "-m", "lodeslice.views.lef", "--gds", str(g), "--top", "cml_latch",
                        "--out", str(tmp_path / "o.lef")], cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0 and msg in r.stderr
    assert not (tmp_path / "o.lef").exists()


@pytest.mark.parametrize("net", ["NA", "NTE"])
def test_internal_net_label_refused(tmp_path, net):
    """Only ports are labelled: a label of a CDL inner net (which the extractor would make a pin)
    is refused, by the writer and by its command line."""
    g = synth.make(tmp_path / "cml_latch.gds", extra_label=net)
    with pytest.raises(lef.LefError, match=f"label '{net}' .* names an inner net"):
        lef.extract(g, "cml_latch")
    r = subprocess.run([PY, "-m", "lodeslice.views.lef", "--gds", str(g), "--top", "cml_latch",
                        "--out", str(tmp_path / "o.lef")], cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "only ports are labelled" in r.stderr
    assert not (tmp_path / "o.lef").exists()


def test_lef_writer_missing_and_truncated_gds(tmp_path):
    out = tmp_path / "o.lef"
    r = subprocess.run([PY, "-m", "lodeslice.views.lef", "--gds", str(tmp_path / "none.gds"),
                        "--top", "cml_latch", "--out", str(out)], cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "missing GDS" in r.stderr
    g = synth.make(tmp_path / "cml_latch.gds")
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2 + 3])
    r = subprocess.run([PY, "-m", "lodeslice.views.lef", "--gds", str(g), "--top", "cml_latch",
                        "--out", str(out)], cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0 and not out.exists()


def test_label_on_shape_of_two_names_refused(tmp_path):
    """Two labels on one merged shape would make one LEF shape two pins."""
    g = synth.make(tmp_path / "cml_latch.gds")
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(g))
    m2 = kitlayers.metal_by_name("Metal2")
    ly.cell("cml_latch").shapes(ly.layer(*m2.label)).insert(kdb.Text("DB", kdb.Trans(14200, 1500)))
    ly.write(str(g))
    with pytest.raises(lef.LefError, match="carries labels"):
        lef.extract(g, "cml_latch")


# ---- OpenROAD reads the LEF without a warning -------------------------------------------------

def test_openroad_loads_synthetic_lef_cleanly(syn):
    r = orcheck.load([syn / "cells" / c / f"{c}.lef" for c in CELLS])
    assert r["problems"] == [], r["output"]
    assert "created 1 library cells" in r["output"]
    t = config.template()
    for c in CELLS:
        m = r["masters"][c]
        assert (m["type"], m["width"], m["height"]) == \
            ("BLOCK", round(t["slice_pitch_um"] * 1000), round(config.slice_height_um() * 1000))
        assert {n: (v["io"], v["sig"]) for n, v in m["pins"].items()} == table(c)


def test_openroad_check_sees_a_warning(syn, tmp_path):
    """Control: a LEF with a layer the tech LEF lacks must give a problem line."""
    bad = tmp_path / "bad.lef"
    bad.write_text((syn / "cells" / "bias_ref" / "bias_ref.lef").read_text().replace("Metal3", "Metal9"))
    r = orcheck.load([bad])
    assert r["problems"], r["output"]


# ---- the views gate on synthetic slices -------------------------------------------------------

def gate(root: Path, *extra, cells=CELLS):
    return subprocess.run([PY, "-m", "lodeslice.gates.views", "--cells", *cells,
                           "--gds-dir", str(root / "gds"), "--cells-dir", str(root / "cells"),
                           "--out", str(root / "build" / "views"), *extra],
                          cwd=REPO, capture_output=True, text=True)


def gate_v(root: Path, *extra, cells=CELLS):
    """The gate with its own verdict folder (root/verdicts)."""
    import os
    return subprocess.run([PY, "-m", "lodeslice.gates.views", "--cells", *cells,
                           "--gds-dir", str(root / "gds"), "--cells-dir", str(root / "cells"),
                           "--out", str(root / "build" / "views"), *extra],
                          cwd=REPO, capture_output=True, text=True,
                          env=dict(os.environ, LODE_VERDICTS=str(root / "verdicts")))


def test_gate_passes_synthetic(syn):
    r = gate(syn)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.startswith("PASS bias_ref:") and "\nPASS cml_latch:" in r.stdout
    assert (syn / "build" / "views" / "report.txt").read_text().endswith("views gate: PASS (2 cells)\n")


def test_gate_records_a_full_verdict_bound_to_its_inputs(syn):
    r = gate_v(syn)
    assert r.returncode == 0, r.stdout + r.stderr
    for c in CELLS:
        rec = json.loads((syn / "verdicts" / "views" / f"{c}.json").read_text())
        want = [syn / "gds" / f"{c}.gds", *(syn / "cells" / c / f for f in (f"{c}.lef", f"{c}.cdl", "cell.yaml"))]
        assert rec["pass"] is True and rec["mode"] == "full"
        assert rec["inputs"] == {str(p.resolve()): verdict.sha256(p) for p in want}
        head = rec["run"]["git_commit"].removesuffix("+dirty")
        assert verdict.not_signoff(dict(rec, run=dict(rec["run"], git_commit=head)), head) is None
    # a committed LEF edited after the run: the verdict no longer signs off
    p = syn / "cells" / "cml_latch" / "cml_latch.lef"
    p.write_text(p.read_text() + "\n")
    rec = json.loads((syn / "verdicts" / "views" / "cml_latch.json").read_text())
    head = rec["run"]["git_commit"].removesuffix("+dirty")
    assert "changed" in verdict.not_signoff(dict(rec, run=dict(rec["run"], git_commit=head)), head)


def test_only_compare_records_no_verdict(syn):
    r = gate_v(syn, "--only-compare")
    assert r.returncode == 0, r.stdout + r.stderr
    assert not (syn / "verdicts").exists()


def test_gate_missing_cell_description(syn):
    (syn / "cells" / "cml_latch" / "cell.yaml").unlink()
    r = gate_v(syn)
    assert r.returncode == 1 and "FAIL cml_latch" in r.stdout and "missing cell description" in r.stdout
    rec = json.loads((syn / "verdicts" / "views" / "cml_latch.json").read_text())
    assert rec["pass"] is False


def test_gate_truncated_cell_description(syn):
    p = syn / "cells" / "cml_latch" / "cell.yaml"
    text = p.read_text()
    p.write_text(text[: text.index("CKB:") + 6])       # mid-line, inside the pins
    r = gate(syn)
    assert r.returncode == 1 and "FAIL cml_latch" in r.stdout


def test_gate_role_changed_in_cell_description(syn):
    """VB's role bias_in (INPUT ANALOG) changed to bias_out (OUTPUT ANALOG) in cell.yaml only:
    the committed LEF now disagrees with the cell's description."""
    p = syn / "cells" / "cml_latch" / "cell.yaml"
    text = p.read_text()
    assert text.count("{role: bias_in}") == 1
    p.write_text(text.replace("{role: bias_in}", "{role: bias_out}"))
    r = gate(syn)
    assert r.returncode == 1
    assert "PIN VB: DIRECTION INPUT USE ANALOG, its role in cell.yaml says OUTPUT ANALOG" in r.stdout
    assert "differs from the regenerated" in r.stdout


def test_gate_cell_description_pins_differ_from_cdl(syn):
    """A pin in cell.yaml that the CDL lacks."""
    import yaml
    p = syn / "cells" / "bias_ref" / "cell.yaml"
    d = yaml.safe_load(p.read_text())
    d["pins"]["VX"] = {"role": "supply"}
    p.write_text(yaml.safe_dump(d))
    r = gate(syn)
    assert r.returncode == 1 and "cell.yaml ['GND', 'VB', 'VCC', 'VX'] are not the CDL ports" in r.stdout


def test_gate_pin_moved_off_shape(syn):
    p = syn / "cells" / "cml_latch" / "cml_latch.lef"
    m = lefread.read(p)["cml_latch"]
    x1, y1, x2, y2 = m.pins["D"].ports[0].rects[0]
    old = f"RECT {lef.fmt(x1)} {lef.fmt(y1)} {lef.fmt(x2)} {lef.fmt(y2)} ;"
    new = f"RECT {lef.fmt(x1 + 5)} {lef.fmt(y1)} {lef.fmt(x2 + 5)} {lef.fmt(y2)} ;"  # one grid step
    p.write_text(p.read_text().replace(old, new))
    r = gate(syn)
    assert r.returncode == 1
    assert "PIN D Metal2" in r.stdout and "not on the Metal2 shape labelled 'D'" in r.stdout
    assert "differs from the regenerated" in r.stdout


def test_gate_pin_on_shape_of_another_name(syn):
    """A pin's rectangle that lies on metal, but metal labelled with another name, fails."""
    p = syn / "cells" / "cml_latch" / "cml_latch.lef"
    m = lefread.read(p)["cml_latch"]
    d = m.pins["D"].ports[0].rects[0]
    db_ = m.pins["DB"].ports[0].rects[0]
    f = lambda r: f"RECT {' '.join(lef.fmt(v) for v in r)} ;"  # noqa: E731
    text = p.read_text()
    text = text.replace(f(d), "@@").replace(f(db_), f(d)).replace("@@", f(db_))
    p.write_text(text)
    r = gate(syn)
    assert r.returncode == 1 and "not on the Metal2 shape labelled 'D'" in r.stdout


def test_gate_missing_lef(syn):
    (syn / "cells" / "cml_latch" / "cml_latch.lef").unlink()
    r = gate(syn)
    assert r.returncode == 1 and "missing LEF" in r.stdout


def test_gate_truncated_lef(syn):
    p = syn / "cells" / "cml_latch" / "cml_latch.lef"
    text = p.read_text()
    cut = text.index("RECT", len(text) // 2) + 9        # mid-line, inside a RECT
    p.write_text(text[:cut])
    r = gate(syn)
    assert r.returncode == 1 and "truncated" in r.stdout


def test_gate_truncated_lef_at_line_end(syn):
    """Cut at a line end (no half line): still caught by the missing END LIBRARY."""
    p = syn / "cells" / "cml_latch" / "cml_latch.lef"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[: len(lines) // 2]))
    r = gate(syn)
    assert r.returncode == 1 and "truncated" in r.stdout


def test_gate_missing_gds(syn, record_property):
    record_property("fault", "input_garbled:views:removed")
    (syn / "gds" / "bias_ref.gds").unlink()
    r = gate(syn)
    assert r.returncode == 1 and "missing GDS" in r.stdout


def test_gate_truncated_gds(syn, record_property):
    record_property("fault", "input_garbled:views:truncated")
    g = syn / "gds" / "bias_ref.gds"
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2 + 1])
    r = gate(syn)
    assert r.returncode == 1 and "FAIL bias_ref" in r.stdout


def test_gate_missing_cdl(syn):
    (syn / "cells" / "bias_ref" / "bias_ref.cdl").unlink()
    r = gate(syn)
    assert r.returncode == 1 and "missing CDL" in r.stdout


def test_gate_truncated_cdl(syn):
    p = syn / "cells" / "cml_latch" / "cml_latch.cdl"
    text = p.read_text()
    p.write_text(text[: text.index("\nQX2 ") + 8])       # mid-line, before .ENDS
    r = gate(syn)
    assert r.returncode == 1 and "truncated" in r.stdout


def test_gate_pin_set_differs_from_cdl(syn):
    """A port in the CDL that the LEF lacks (and one the LEF has but the CDL lacks)."""
    p = syn / "cells" / "bias_ref" / "bias_ref.cdl"
    p.write_text(p.read_text().replace(".SUBCKT bias_ref VCC VB GND", ".SUBCKT bias_ref VCC VB GND VX"))
    r = gate(syn)
    assert r.returncode == 1 and "are not the CDL ports" in r.stdout
    p.write_text(p.read_text().replace(".SUBCKT bias_ref VCC VB GND VX", ".SUBCKT bias_ref VCC GND"))
    r = gate(syn)
    assert r.returncode == 1 and "are not the CDL ports" in r.stdout


def test_gate_size_one_grid_step_off(syn):
    """Just past the limit: SIZE one 5 nm grid step wider than the template's."""
    p = syn / "cells" / "bias_ref" / "bias_ref.lef"
    t = config.template()
    w = round(t["slice_pitch_um"] * 1000)
    text = p.read_text()
    p.write_text(text.replace(f"SIZE {lef.fmt(w)} BY", f"SIZE {lef.fmt(w + 5)} BY"))
    r = gate(syn)
    assert r.returncode == 1 and "SIZE" in r.stdout and "expected the template" in r.stdout


def test_gate_direction_off_table(syn):
    p = syn / "cells" / "cml_latch" / "cml_latch.lef"
    text = p.read_text()
    i = text.index("  PIN Q\n")
    p.write_text(text[:i] + text[i:].replace("DIRECTION OUTPUT", "DIRECTION INPUT", 1))
    r = gate(syn)
    assert r.returncode == 1 and "PIN Q: DIRECTION INPUT" in r.stdout


def test_gate_unparsed_line(syn):
    p = syn / "cells" / "bias_ref" / "bias_ref.lef"
    p.write_text(p.read_text().replace("  SYMMETRY X Y ;\n", "  SYMMETRY X Y ;\n  PROPERTY foo 1 ;\n"))
    r = gate(syn)
    assert r.returncode == 1 and "cannot parse" in r.stdout


def test_only_compare_mode(syn):
    """make lef: regenerate and compare alone; a moved pin shows as a byte difference."""
    r = gate(syn, "--only-compare")
    assert r.returncode == 0, r.stdout
    assert (syn / "build" / "lef" / "cml_latch.lef").read_text() == \
        (syn / "cells" / "cml_latch" / "cml_latch.lef").read_text()
    p = syn / "cells" / "cml_latch" / "cml_latch.lef"
    p.write_text(p.read_text().replace("RECT 14.000", "RECT 14.005", 1))
    r = gate(syn, "--only-compare")
    assert r.returncode == 1 and "differs from the regenerated" in r.stdout


def test_gate_no_cells(syn):
    r = gate(syn, cells=(" ",))
    assert r.returncode == 1


# ---- the real slices (layout generator) -------------------------------------------------------

@pytest.fixture(scope="session")
def real_gds():
    """The project's slices built by the layout generator into a temporary folder."""
    import realgds
    return realgds.built(("bias_ref", "cml_latch", "column"))


def real_gate(root: Path, gds_dir: Path, cells=CELLS):
    return run_in(root, [PY, "-m", "lodeslice.gates.views", "--cells", *cells, "--gds-dir", str(gds_dir),
                         "--out", str(root / "build" / "views")])


def test_real_committed_lef_passes(real_gds, tmp_path):
    copy = project_copy(tmp_path / "proj")
    r = real_gate(copy, real_gds)
    assert r.returncode == 0, r.stdout + r.stderr
    for c in CELLS:
        assert f"PASS {c}:" in r.stdout


def test_real_committed_lef_loads_in_openroad():
    r = orcheck.load([REPO / "cells" / c / f"{c}.lef" for c in CELLS])
    assert r["problems"] == [], r["output"]
    assert set(CELLS) <= set(r["masters"])


@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_real_lef_missing_or_truncated(real_gds, tmp_path, how):
    copy = project_copy(tmp_path / "proj")
    p = copy / "cells" / "cml_latch" / "cml_latch.lef"
    if how == "missing":
        p.unlink()
    else:
        text = p.read_text()
        p.write_text(text[: text.index("RECT", len(text) // 2) + 7])
    r = real_gate(copy, real_gds)
    assert r.returncode == 1 and "FAIL cml_latch" in r.stdout


# ---- every metal of the GDS covered by the LEF's PIN and OBS -------------------------------------
# A router sees of a block only its PIN and OBS shapes. The gate compares each routing metal of the
# GDS with the union of the LEF's PIN and OBS shapes on that layer, on the committed LEF and the
# GDS alone: a LEF whose writer left metal out equals the regenerated LEF byte for byte, so only
# this comparison sees it. Just past the limit is one grid step of one rectangle left uncovered.

from faultlib import GRID_NM  # noqa: E402
from lodeslice.gates import views as views_gate  # noqa: E402

UPTO_M5 = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def first_rect(lef_path: Path, cell: str, layer: str, wider_than: int):
    """The first rectangle on ``layer`` (PINs by name, then OBS) wider than ``wider_than`` nm."""
    m = lefread.read(lef_path)[cell]
    ports = [p for n in sorted(m.pins) for p in m.pins[n].ports] + m.obs
    for port in ports:
        for r in port.rects:
            if port.layer == layer and r[2] - r[0] > wider_than:
                return r
    raise AssertionError(f"{lef_path}: no rectangle on {layer} wider than {wider_than} nm")


def edit_rect(text: str, layer: str, rect, new_lines: list) -> str:
    """``text`` with the first RECT line ``rect`` under a ``LAYER layer`` statement replaced by
    ``new_lines`` (rectangles, each written at that line's indent)."""
    f = lambda r: f"RECT {' '.join(lef.fmt(v) for v in r)} ;"  # noqa: E731
    out, cur, done = [], None, False
    for line in text.splitlines(keepends=True):
        s = line.strip()
        if s.startswith("LAYER "):
            cur = s.split()[1]
        if not done and cur == layer and s == f(rect):
            ind = line[: len(line) - len(line.lstrip())]
            out += [f"{ind}{f(r)}\n" for r in new_lines]
            done = True
        else:
            out.append(line)
    assert done, f"no {f(rect)} under LAYER {layer}"
    return "".join(out)


def shrunk(text: str, layer: str, rect, step: int, fill: bool = False) -> str:
    """The rectangle's right edge moved in by ``step`` nm: a strip of metal left uncovered; with
    ``fill``, that strip written back as a rectangle of its own (covered exactly again)."""
    x1, y1, x2, y2 = rect
    new = [(x1, y1, x2 - step, y2)] + ([(x2 - step, y1, x2, y2)] if fill else [])
    return edit_rect(text, layer, rect, new)


def um2(nm2: int) -> str:
    return f"{nm2 // 1_000_000}.{nm2 % 1_000_000:06d}"


@pytest.fixture
def syn_all(tmp_path):
    """A synthetic cml_latch with metal on every routing metal of the kit, its LEF written."""
    c = "cml_latch"
    g = synth.make(tmp_path / "gds" / f"{c}.gds", c, every_metal=True)
    (tmp_path / "cells" / c).mkdir(parents=True)
    for f in (f"{c}.cdl", "cell.yaml"):
        shutil.copy(REPO / "cells" / c / f, tmp_path / "cells" / c)
    lef.write_lef(g, c, tmp_path / "cells" / c / f"{c}.lef")
    return tmp_path


def test_synthetic_cell_has_metal_on_every_layer(syn_all):
    m = lefread.read(syn_all / "cells" / "cml_latch" / "cml_latch.lef")["cml_latch"]
    assert [p.layer for p in m.obs] == [x.name for x in kitlayers.metals()]
    assert views_gate.check_geometry(m, syn_all / "gds" / "cml_latch.gds", "cml_latch") == []


@pytest.mark.parametrize("step", [1, GRID_NM])
@pytest.mark.parametrize("layer", [m.name for m in kitlayers.metals()])
def test_coverage_limit_each_layer(syn_all, tmp_path, layer, step):
    """One rectangle on one layer one step (1 nm database unit, 5 nm grid) short of its metal:
    exactly one failure, naming the cell, the layer and the strip's area and box; the strip
    written back as a rectangle of its own (the metal covered exactly, drawn differently): no
    failure."""
    p = syn_all / "cells" / "cml_latch" / "cml_latch.lef"
    g = syn_all / "gds" / "cml_latch.gds"
    r = first_rect(p, "cml_latch", layer, step)
    got = {}
    for fill in (False, True):
        q = tmp_path / f"fill{fill}.lef"
        q.write_text(shrunk(p.read_text(), layer, r, step, fill))
        got[fill] = views_gate.check_geometry(lefread.read(q)["cml_latch"], g, "cml_latch")
    assert got[True] == []
    assert len(got[False]) == 1, got[False]
    x1, y1, x2, y2 = r
    strip = f"({lef.fmt(x2 - step)} {lef.fmt(y1)} {lef.fmt(x2)} {lef.fmt(y2)}) um"
    assert got[False][0] == (
        f"cml_latch {layer}: {um2(step * (y2 - y1))} um2 of {layer} metal in the GDS (1 piece, "
        f"within {strip}; the largest {strip}) lies in no PIN or OBS shape of the LEF: a router "
        f"would take it for free space")


@pytest.mark.parametrize("layer", UPTO_M5)
def test_gate_fails_lef_short_of_metal(syn_all, layer):
    """The gate itself, on a committed LEF one 5 nm grid step short of one layer's metal: FAIL
    naming the layer and the area; the same LEF with the strip written back: no coverage failure
    (it still differs from the regenerated LEF, which the gate reports)."""
    p = syn_all / "cells" / "cml_latch" / "cml_latch.lef"
    text = p.read_text()
    r = first_rect(p, "cml_latch", layer, GRID_NM)
    area = um2(GRID_NM * (r[3] - r[1]))
    p.write_text(shrunk(text, layer, r, GRID_NM))
    out = gate(syn_all, cells=("cml_latch",))
    assert out.returncode == 1, out.stdout
    assert f"FAIL cml_latch: cml_latch {layer}: {area} um2 of {layer} metal in the GDS" in out.stdout
    assert out.stdout.count("lies in no PIN or OBS shape") == 1, out.stdout
    p.write_text(shrunk(text, layer, r, GRID_NM, fill=True))
    out = gate(syn_all, cells=("cml_latch",))
    assert out.returncode == 1 and "differs from the regenerated" in out.stdout
    assert "lies in no PIN or OBS shape" not in out.stdout, out.stdout
    p.write_text(text)
    out = gate(syn_all, cells=("cml_latch",))
    assert out.returncode == 0, out.stdout


def test_gate_fails_lef_without_a_layer(syn_all):
    """OBS of Metal4 left out of the LEF altogether: the whole box is uncovered metal."""
    p = syn_all / "cells" / "cml_latch" / "cml_latch.lef"
    lines = p.read_text().splitlines(keepends=True)
    i = lines.index("    LAYER Metal4 ;\n")
    j = next(k for k in range(i + 1, len(lines)) if not lines[k].startswith("      RECT"))
    p.write_text("".join(lines[:i] + lines[j:]))
    out = gate(syn_all, cells=("cml_latch",))
    assert out.returncode == 1
    assert "cml_latch Metal4: 0.800000 um2 of Metal4 metal in the GDS (1 piece" in out.stdout


def test_coverage_check_fails_on_unusable_gds(syn_all, tmp_path):
    """A missing, truncated or foreign-unit GDS, or one without the cell, fails the check."""
    import klayout.db as kdb
    m = lefread.read(syn_all / "cells" / "cml_latch" / "cml_latch.lef")["cml_latch"]
    g = syn_all / "gds" / "cml_latch.gds"
    assert views_gate.check_geometry(m, tmp_path / "none.gds", "cml_latch") == \
        [f"missing GDS: {tmp_path / 'none.gds'}"]
    cut = tmp_path / "cut.gds"
    cut.write_bytes(g.read_bytes()[: g.stat().st_size // 2 + 1])
    assert "cannot read GDS" in views_gate.check_geometry(m, cut, "cml_latch")[0]
    ly = kdb.Layout()
    ly.read(str(g))
    ly.dbu = 0.0005
    ly.write(str(tmp_path / "dbu.gds"))
    assert "database unit" in views_gate.check_geometry(m, tmp_path / "dbu.gds", "cml_latch")[0]
    assert "no cell 'cml_buf'" in views_gate.check_geometry(m, g, "cml_buf")[0]


def signoff_gds(cell: str) -> Path:
    """A GDS of the sign-off build (make test builds it first); its absence fails the test."""
    p = config.BUILD / "gds" / f"{cell}.gds"
    if not p.is_file():
        raise FileNotFoundError(f"the sign-off build lacks {p}: run `make gds` first")
    return p


@pytest.mark.parametrize("cell", cellreg.slices() + cellreg.rows())
def test_real_cell_coverage_limit(cell, tmp_path):
    """Every cell the views gate judges, as built: its LEF as the writer writes it is covered
    exactly; one rectangle of each metal layer it uses one grid step short fails, naming the layer."""
    g = signoff_gds(cell)
    p = tmp_path / f"{cell}.lef"
    lef.write_lef(g, cell, p)
    m = lefread.read(p)[cell]
    assert views_gate.check_geometry(m, g, cell) == []
    layers = sorted({pt.layer for pin in m.pins.values() for pt in pin.ports} | {pt.layer for pt in m.obs},
                    key=[x.name for x in kitlayers.metals()].index)
    assert layers, f"{p}: no PIN or OBS layer"
    for layer in layers:
        r = first_rect(p, cell, layer, GRID_NM)
        q = tmp_path / f"{layer}.lef"
        q.write_text(shrunk(p.read_text(), layer, r, GRID_NM))
        fails = views_gate.check_geometry(lefread.read(q)[cell], g, cell)
        assert len(fails) == 1 and fails[0].startswith(
            f"{cell} {layer}: {um2(GRID_NM * (r[3] - r[1]))} um2 of {layer} metal"), fails


def test_planted_writer_bug_upper_metal_left_out(tmp_path):
    """A copy whose LEF writer leaves the non-pin metal of Metal3 and above out of OBS (a
    deliberate-test-bug patch, tests/faults/views/), its cml_div2 LEF regenerated with that writer
    as make lef-write does: the LEF equals the regenerated one, and the gate fails it on each
    upper layer whose metal the writer left out. Control: the same copy before the patch, its
    LEF regenerated by the project's writer, passes."""
    cell = "cml_div2"
    g = signoff_gds(cell)
    copy = project_copy(tmp_path / "proj")
    lef_cmd = [PY, "-m", "lodeslice.views.lef", "--gds", str(g), "--top", cell,
               "--out", str(copy / "cells" / cell / f"{cell}.lef")]

    def gate_in_copy():
        return run_in(copy, [PY, "-m", "lodeslice.gates.views", "--cells", cell,
                             "--gds-dir", str(g.parent), "--out", str(copy / "build" / "views")])

    r = run_in(copy, lef_cmd)
    assert r.returncode == 0, r.stderr
    good = lefread.read(copy / "cells" / cell / f"{cell}.lef")[cell]
    upper = [p.layer for p in good.obs if p.layer not in ("Metal1", "Metal2")]
    assert "Metal3" in upper, f"{cell} has no non-pin Metal3: the planted bug would not show"
    out = gate_in_copy()
    assert out.returncode == 0, out.stdout + out.stderr

    from faultkit import apply_patch, fault_patch
    apply_patch(copy, fault_patch("views", "obs_upper_metal_left_out"))
    r = run_in(copy, lef_cmd)
    assert r.returncode == 0, r.stderr
    bad = lefread.read(copy / "cells" / cell / f"{cell}.lef")[cell]
    assert [p.layer for p in bad.obs] == [p.layer for p in good.obs if p.layer in ("Metal1", "Metal2")]
    out = gate_in_copy()
    assert out.returncode == 1, out.stdout
    assert "differs from the regenerated" not in out.stdout
    named = [l.split()[3].rstrip(":") for l in out.stdout.splitlines() if "lies in no PIN or OBS shape" in l]
    assert named == upper, out.stdout
    assert out.stdout.rstrip().endswith("views gate: FAIL (1 cells)")
