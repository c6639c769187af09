"""Layout generators (lodeslice/layout): frame, grid, rails, labels, template errors.

Fast: no kit DRC or LVS here (those are the drc/lvs gates). The cells are generated once per
module, in this process, into a temporary folder; the CLI is run only on a bad template, which it
refuses before its heavy imports."""
from __future__ import annotations

import importlib
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from lodeslice import config

REPO = Path(__file__).resolve().parent.parent
CELLS = ("bias_ref", "cml_latch", "column")
SLICES = ("bias_ref", "cml_latch")
LABEL_LAYERS = {(8, 25), (10, 25), (30, 25), (50, 25)}   # Metal1..Metal4 label layers (LVS reads these)
METAL_LAYER = {"Metal3": (30, 0), "Metal4": (50, 0)}
GRID = 5


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> dict[str, Path]:
    from lodeslice.layout import CELLS as gens
    from lodeslice.layout.common import write_flat
    out = tmp_path_factory.mktemp("gds")
    return {c: write_flat(gens[c](), c, out / f"{c}.gds") for c in CELLS}


def load(path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    assert len(tops) == 1
    return ly, tops[0]


def expected_size(cell: str) -> tuple[int, int]:
    t = config.template()
    from lodeslice import cells
    from lodeslice.layout.column import STACK
    # the column: the sum of its slices' heights; a cell: its own height in slices (cell.yaml)
    n = sum(k for _, _, k in STACK) if cell == "column" else cells.get(cell).slices
    if cell == "column":
        assert [k for _, _, k in STACK] == [cells.get(name).slices for name, _, _ in STACK]
    return round(t["slice_pitch_um"] * 1000), n * round(config.slice_height_um(t) * 1000)


def cdl_ports(cell: str) -> list[str]:
    text = (config.CELLS_DIR / cell / f"{cell}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .SUBCKT {cell} line"
    return m.group(1).split()


def labels(ly: kdb.Layout, top: kdb.Cell) -> dict[str, list[tuple[tuple[int, int], kdb.Text]]]:
    out: dict = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each(kdb.Shapes.STexts):
            out.setdefault(s.text.string, []).append(((info.layer, info.datatype), s.text))
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_top_name_and_size(gds, cell):
    ly, top = load(gds[cell])
    assert top.name == cell
    w, h = expected_size(cell)
    assert ly.dbu == pytest.approx(0.001)
    assert top.bbox() == kdb.Box(0, 0, w, h), f"{cell}: bbox {top.bbox()} is not the template's {w} x {h} nm"


@pytest.mark.parametrize("cell", CELLS)
def test_every_vertex_on_grid(gds, cell):
    ly, top = load(gds[cell])
    assert top.child_cells() == 0, "the written cells are flat"
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text():
                assert s.text.x % GRID == 0 and s.text.y % GRID == 0, s.text
                continue
            poly = s.polygon
            for pt in poly.each_point_hull():
                assert pt.x % GRID == 0 and pt.y % GRID == 0, f"{cell} {ly.get_info(li)}: {pt}"
            for hole in range(poly.holes()):
                for pt in poly.each_point_hole(hole):
                    assert pt.x % GRID == 0 and pt.y % GRID == 0, f"{cell} {ly.get_info(li)}: {pt}"


@pytest.mark.parametrize("cell", CELLS)
def test_rails_edge_to_edge(gds, cell):
    """VCC, GND (supply/ground metals) and VB (bias metal) each run from y=0 to the top edge,
    under their own label, and the VB rail is on a metal above the supply metals."""
    t = config.template()
    ly, top = load(gds[cell])
    _, h = expected_size(cell)
    lab = labels(ly, top)
    for net, key in (("VCC", "supply_metal"), ("GND", "ground_metal"), ("VB", "bias_track_metal")):
        metal = METAL_LAYER[t[key]]
        region = kdb.Region(top.shapes(ly.layer(*metal))).merged()
        label_layer = (metal[0], 25)
        pts = [tx for lay, tx in lab.get(net, []) if lay == label_layer]
        assert pts, f"{cell}: no {net} label on {label_layer}"
        for tx in pts:
            rail = [p for p in region.each() if p.bbox().contains(tx.x, tx.y)]
            assert rail, f"{cell}: {net} label off its metal"
            bb = rail[0].bbox()
            assert bb.bottom == 0 and bb.top == h, \
                f"{cell}: {net} rail spans {bb.bottom}..{bb.top}, not 0..{h}"
    assert int(t["bias_track_metal"][-1]) > max(int(t["supply_metal"][-1]), int(t["ground_metal"][-1]))


@pytest.mark.parametrize("cell", SLICES)
def test_cdl_ports_labelled(gds, cell):
    """Every port of the hand-written CDL has a label on a metal label layer (datatype 25),
    sitting on that metal; signal pins also have a pin shape (datatype 2) under the label."""
    ly, top = load(gds[cell])
    lab = labels(ly, top)
    for port in cdl_ports(cell):
        hits = [(lay, tx) for lay, tx in lab.get(port, []) if lay in LABEL_LAYERS]
        assert hits, f"{cell}: port {port} has no label on a metal label layer"
        for (layer, dt), tx in hits:
            metal = kdb.Region(top.shapes(ly.layer(layer, 0)))
            assert metal.interacting(kdb.Region(kdb.Box(tx.x - 1, tx.y - 1, tx.x + 1, tx.y + 1))).count(), \
                f"{cell}: label {port} not on metal {layer}"
            pin = kdb.Region(top.shapes(ly.layer(layer, 2)))
            assert pin.interacting(kdb.Region(kdb.Box(tx.x - 1, tx.y - 1, tx.x + 1, tx.y + 1))).count(), \
                f"{cell}: label {port} has no pin shape under it"


@pytest.mark.parametrize("cell", ["cml_latch", "bias_ref"])
def test_only_ports_are_labelled(gds, cell):
    """A label on a label layer makes its net a pin: each slice labels exactly its CDL ports."""
    from lodeslice import cells
    from lodeslice.gates.common import cdl_ports
    ly, top = load(gds[cell])
    lab = labels(ly, top)
    on_label_layers = {n for n, ls in lab.items() if any(lay in LABEL_LAYERS for lay, _ in ls)}
    assert on_label_layers == set(cdl_ports(cells.get(cell).cdl, cell))


def test_ports_on_tracks():
    from lodeslice.layout import bias_ref, cml_latch
    track = round(config.spec()["template"]["track_um"] * 1000)
    for gen in (bias_ref, cml_latch):
        c = gen()
        for p in c.ports:
            if p.name in ("VCC", "GND", "VB"):
                continue
            y = round(p.center[1] * 1000)
            assert (y - track // 2) % track == 0, f"{p.name} at y={y} nm is not on a track centre"


# ---- template errors ---------------------------------------------------------------------
def bad_template(tmp_path: Path, **change) -> str:
    t = yaml.safe_load(config.TEMPLATE_FILE.read_text())
    for k, v in change.items():
        if v is None:
            t.pop(k)
        else:
            t[k] = v
    p = tmp_path / "slice.yaml"
    p.write_text(yaml.safe_dump(t))
    return str(p)


@pytest.mark.parametrize("change, words", [
    ({"slice_height_tracks": 47.5}, "slice_height_tracks"),
    ({"slice_height_tracks": None}, "slice_height_tracks"),
    ({"rail_width_um": None}, "rail_width_um"),
    ({"slice_pitch_um": 26.8013}, "grid"),
    ({"vb_rail_center_um": "middle"}, "vb_rail_center_um"),
    ({"bias_track_metal": "Metal2"}, "above the supply metals"),
])
def test_bad_template_is_a_clear_error(tmp_path, change, words):
    from lodeslice.layout.frame import frame
    with pytest.raises(config.ConfigError, match=words):
        frame(bad_template(tmp_path, **change))


def test_bad_template_on_the_cli(tmp_path):
    bad = bad_template(tmp_path, slice_height_tracks=47.5)
    r = subprocess.run([sys.executable, "-m", "lodeslice.layout", "--out", str(tmp_path / "o"),
                        "--cell", "cml_latch", "--template", bad], cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "slice_height_tracks" in r.stderr


def test_too_small_height_is_refused(tmp_path, gds):
    from lodeslice.layout import cml_latch
    with pytest.raises(ValueError, match="slice height"):
        cml_latch(template=bad_template(tmp_path, slice_height_tracks=40))


def test_generators_do_not_read_the_cdl():
    """The CDL is an independent hand-written netlist that LVS compares with the layout."""
    for p in (REPO / "lodeslice" / "layout").glob("*.py"):
        src = p.read_text()
        assert "CELLS_DIR" not in src and not re.search(r"\.cdl['\"]", src), f"{p.name} reads a CDL"
