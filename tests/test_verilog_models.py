"""The cells' Verilog models load in Yosys and Icarus Verilog without a warning (a library's users
read them there), and each model's port list equals its CDL's .SUBCKT ports in order."""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from lodeslice import cells, config
from lodeslice.gates.common import cdl_ports

MODELS = cells.names()
FILES = [str(config.CELLS_DIR / c / f"{c}.v") for c in MODELS]


def _tool(name: str) -> str:
    exe = shutil.which(name)
    assert exe, f"{name} not on PATH: the check cannot run"
    return exe


def test_yosys_reads_every_model_without_warnings():
    r = subprocess.run([_tool("yosys"), "-p", f"read_verilog {' '.join(FILES)}; hierarchy -check -top {cells.arrays()[0]}"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    warnings = [l for l in (r.stdout + r.stderr).splitlines() if "warning" in l.lower()]
    assert warnings == []
    assert "End of script" in r.stdout


def test_icarus_compiles_every_model_without_warnings(tmp_path):
    r = subprocess.run([_tool("iverilog"), "-Wall", "-o", str(tmp_path / "m.vvp"), *FILES],
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout + r.stderr == "", r.stdout + r.stderr


def _subckt_ports(cell: str) -> list[str]:
    return cdl_ports(config.CELLS_DIR / cell / f"{cell}.cdl", cell)


def _module_ports(cell: str) -> list[str]:
    text = (config.CELLS_DIR / cell / f"{cell}.v").read_text()
    m = re.search(rf"^module\s+{cell}\s*\(([^)]*)\)\s*;", text, re.M | re.S)
    assert m, f"no module {cell} header"
    return [p.strip() for p in m.group(1).replace("\n", " ").split(",")]


@pytest.mark.parametrize("cell", MODELS)
def test_model_ports_follow_the_cdl_order(cell):
    assert _module_ports(cell) == _subckt_ports(cell)
