"""The cell registry (lodeslice/cells.py): every folder of cells/ is a cell described by its
cell.yaml; a missing or malformed description fails loudly, naming the file and the field."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest
import yaml

from lodeslice import cells, config
from lodeslice.gates.common import cdl_ports


def test_every_folder_is_a_cell_and_central_cells_come_first():
    names = cells.names()
    assert set(names) == {p.name for p in config.CELLS_DIR.iterdir() if p.is_dir()}
    central = [c["name"] for c in config.spec()["cells"] if c.get("central")]
    built_central = [n for n in names if n in central]
    assert names[:len(built_central)] == built_central
    assert all(cells.get(a).kind == "array" for a in names[len(names) - len(cells.arrays()):])


@pytest.mark.parametrize("cell", [c for c in cells.names()])
def test_pins_are_the_cdl_ports(cell):
    c = cells.get(cell)
    ports = cdl_ports(c.cdl, cell)
    if c.kind == "array":
        assert set(c.pins) <= set(ports)
    else:
        assert set(c.pins) == set(ports), f"{cell}: cell.yaml pins {sorted(c.pins)} vs CDL {sorted(ports)}"


@pytest.mark.parametrize("cell", [c for c in cells.names() if cells.get(c).logic])
def test_logic_cells_have_an_input_pair_an_output_pair_a_bias_and_a_tail(cell):
    c = cells.get(cell)
    assert (c.pair("data") or c.pair("clock")) and c.pair("out")
    if c.is_row:             # a CMOS row cell: single-ended pins, no bias, no tail
        assert all(c.pins[p]["level"] == "cmos" for p in c.pins if c.pins[p]["role"] in ("data", "clock", "out"))
        return
    assert c.bias in cells.names() and cells.get(c.bias).kind == "dc"
    assert c.stated["tail_device"]


def _copy(tmp_path: Path, cell: str, change) -> Path:
    base = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR / cell, base / cell)
    f = base / cell / "cell.yaml"
    d = yaml.safe_load(f.read_text())
    change(d)
    f.write_text(yaml.safe_dump(d))
    return base


def test_divider_description_names_its_driver_and_height():
    c = cells.get("cml_div2")
    assert c.kind == "divider" and c.drivers == {"clock": "cml_buf"} and c.slices == 2
    assert cells.get(c.drivers["clock"]).kind == "buffer"


@pytest.mark.parametrize("change, match", [
    (lambda d: d.update(drivers={"clock": "nocell"}), "not a cell folder"),
    (lambda d: d.update(drivers={"data": "cml_buf"}), "no data pair"),
    (lambda d: d.update(slices=0), "slices"),
    (lambda d: d.update(slices="two"), "slices"),
])
def test_a_malformed_divider_description_fails(tmp_path, change, match):
    base = _copy(tmp_path, "cml_div2", change)
    shutil.copytree(config.CELLS_DIR / "cml_buf", base / "cml_buf")
    with pytest.raises(cells.CellError, match=match):
        cells.get("cml_div2", base)


@pytest.mark.parametrize("change, match", [
    (lambda d: d.update(kind="nokind"), "kind"),
    (lambda d: d["pins"]["D"].update(role="nothing"), "role"),
    (lambda d: d["pins"]["D"].pop("complement"), "complement"),
    (lambda d: d["pins"]["CK"].pop("level"), "level"),
    (lambda d: d.pop("bias"), "bias"),
    (lambda d: d.pop("pins"), "no pins"),
])
def test_a_malformed_description_fails(tmp_path, change, match):
    base = _copy(tmp_path, "cml_latch", change)
    with pytest.raises(cells.CellError, match=match):
        cells.all_cells(base)


def test_a_folder_without_description_fails(tmp_path):
    base = tmp_path / "cells"
    (base / "cml_latch").mkdir(parents=True)
    with pytest.raises(cells.CellError, match="missing cell description"):
        cells.all_cells(base)


def test_a_truncated_description_fails(tmp_path):
    base = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR / "cml_latch", base / "cml_latch")
    f = base / "cml_latch" / "cell.yaml"
    text = f.read_text()
    f.write_text(text[: text.index("complement: DB") + 5])
    with pytest.raises(cells.CellError):
        cells.all_cells(base)


def test_a_cell_outside_the_specification_fails(tmp_path):
    base = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR / "cml_latch", base / "nocell")
    with pytest.raises(cells.CellError, match="not a cell of the specification"):
        cells.all_cells(base)


def test_lef_table_follows_the_roles():
    t = cells.get("cml_latch").lef_table()
    assert t["D"] == ("INPUT", "SIGNAL") and t["Q"] == ("OUTPUT", "SIGNAL")
    assert t["VB"] == ("INPUT", "ANALOG") and t["VCC"] == ("INOUT", "POWER") and t["GND"] == ("INOUT", "GROUND")
    assert cells.get("bias_ref").lef_table()["VB"] == ("OUTPUT", "ANALOG")


def test_names_for_make(capsys):
    assert cells.main(["slices"]) == 0
    assert capsys.readouterr().out.split() == cells.slices()
    assert cells.main(["nothing"]) == 2
