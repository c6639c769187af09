"""Extraction gate (lodeslice/gates/pex.py): the netlist checks on committed klayout-pex netlists
(tests/cases/sim/<cell>.pex.spice, judged against the CDL they were extracted from, committed beside
them, so that a retuned resistor in cells/ does not stale them), and a missing or cut-short layout
fails; one real extraction of the generated bias_ref."""
from __future__ import annotations

import collections
from pathlib import Path

import pytest

from lodeslice.gates import pex

CASES = Path(__file__).parent / "cases" / "sim"


@pytest.mark.parametrize("cell", ["cml_latch", "bias_ref"])
def test_committed_netlists_pass(cell):
    s = pex.check_netlist(CASES / f"{cell}.pex.spice", cell, pex.expected_slice(cell, CASES / f"{cell}.cdl"))
    assert s["devices"] == sum(pex.expected_slice(cell, CASES / f"{cell}.cdl").values()) and s["capacitors"] > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pex.PexError, match="missing"):
        pex.check_netlist(tmp_path / "none.spice", "cml_latch", pex.expected_slice("cml_latch", CASES / "cml_latch.cdl"))


def test_truncated_netlist_fails(tmp_path):
    text = (CASES / "cml_latch.pex.spice").read_text()
    p = tmp_path / "cut.spice"
    p.write_text(text[: text.index("X$5") + 12])
    with pytest.raises(pex.PexError, match="ENDS"):
        pex.check_netlist(p, "cml_latch", pex.expected_slice("cml_latch", CASES / "cml_latch.cdl"))


@pytest.mark.parametrize("edit,msg", [
    (lambda t: t.replace("X$1 NT VB NTE GND npn13G2 le=9e-07 we=7e-08 Nx=4", "X$1 NT VB NTE GND npn13G2 le=9e-07 we=7e-08 Nx=2"), "differ"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X$9 ")), "differ"),
    (lambda t: t.replace("l=1.6e-06", "l=1.61e-06", 1), "differ"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Cext")), "capacitors"),
    (lambda t: t.replace(".SUBCKT cml_latch", ".SUBCKT other"), "no .SUBCKT"),
])
def test_one_device_off_fails(tmp_path, edit, msg):
    p = tmp_path / "x.spice"
    p.write_text(edit((CASES / "cml_latch.pex.spice").read_text()))
    with pytest.raises(pex.PexError, match=msg):
        pex.check_netlist(p, "cml_latch", pex.expected_slice("cml_latch", CASES / "cml_latch.cdl"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(pex.PexError, match="missing layout"):
        pex.extract("cml_latch", None, build=tmp_path)


def _gds(path, top, children):
    import klayout.db as kdb
    ly = kdb.Layout()
    t = ly.create_cell(top)
    for name, n in children.items():
        c = ly.create_cell(name)
        c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
        for i in range(n):
            t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, i * 200)))
    ly.write(str(path))


def test_column_expectation_counts_slice_instances(tmp_path):
    (tmp_path / "gds").mkdir()
    _gds(tmp_path / "gds" / "column.gds", "column", {"bias_ref": 1, "cml_latch": 2})
    got = pex.array_slices("column", ["bias_ref", "cml_latch"], build=tmp_path)
    assert got == collections.Counter({"bias_ref": 1, "cml_latch": 2})


def test_flat_column_takes_the_generators_stack(tmp_path):
    (tmp_path / "gds").mkdir()
    _gds(tmp_path / "gds" / "column.gds", "column", {})
    from lodeslice.layout.column import STACK
    got = pex.array_slices("column", ["bias_ref", "cml_latch"], build=tmp_path)
    assert got == collections.Counter(n for n, *_ in STACK)
    with pytest.raises(pex.PexError, match="missing layout"):
        pex.array_slices("column", ["bias_ref"], build=tmp_path / "none")


def test_missing_schematic_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "cml_latch.gds").write_bytes(b"")
    with pytest.raises(pex.PexError, match="schematic"):
        pex.extract("cml_latch", tmp_path / "none.cdl", build=tmp_path)


@pytest.fixture(scope="module")
def bias_gds(tmp_path_factory):
    """bias_ref's layout from the project's generator (the smallest slice)."""
    import subprocess, sys
    from lodeslice import config
    out = tmp_path_factory.mktemp("gds")
    r = subprocess.run([sys.executable, "-m", "lodeslice.layout", "--out", str(out), "--cell", "bias_ref"],
                       cwd=config.REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out / "bias_ref.gds"


def test_extraction_of_generated_layout_passes(tmp_path, bias_gds):
    from lodeslice import config
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "bias_ref.gds").write_bytes(bias_gds.read_bytes())
    out, _ = pex.extract("bias_ref", config.CELLS_DIR / "bias_ref" / "bias_ref.cdl", build=tmp_path)
    s = pex.check_netlist(out, "bias_ref", pex.expected_slice("bias_ref"))
    assert s["devices"] == 2


def test_truncated_layout_fails(tmp_path, bias_gds):
    from lodeslice import config
    (tmp_path / "gds").mkdir()
    data = bias_gds.read_bytes()
    (tmp_path / "gds" / "bias_ref.gds").write_bytes(data[: len(data) // 2])
    with pytest.raises(pex.PexError, match="kpex failed"):
        pex.extract("bias_ref", config.CELLS_DIR / "bias_ref" / "bias_ref.cdl", build=tmp_path)
    assert not pex.netlist_path("bias_ref", tmp_path).exists()
