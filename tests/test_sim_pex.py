"""Extraction gate (lodeslice/gates/pex.py): the netlist checks on committed klayout-pex netlists
(tests/cases/sim/<cell>.pex.spice, judged against the CDL they were extracted from, committed beside
them, so that a retuned resistor in cells/ does not stale them); the port check (a labelled inner
net is one port more than the CDL's); a missing or cut-short layout fails; the expected devices of
an array come from its CDL and the slices' CDLs it includes, never from an extraction; the command
line names no default cell and has no mode that skips the extraction; real extractions of the
generated bias_ref and column, each run alone, record a full verdict bound to their inputs."""
from __future__ import annotations

import collections
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lodeslice import config, verdict
from lodeslice.gates import pex
from lodeslice.gates.common import cdl_files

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
    (lambda t: t.replace("Nx=6", "Nx=4", 1), "differ"),              # the tail: one emitter pair short
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X$9 ")), "differ"),
    (lambda t: t.replace("l=7e-07", "l=7.1e-07", 1), "differ"),      # a load 0.1 um longer
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Cext")), "capacitors"),
    (lambda t: t.replace(".SUBCKT cml_latch", ".SUBCKT other"), "no .SUBCKT"),
])
def test_one_device_off_fails(tmp_path, edit, msg):
    p = tmp_path / "x.spice"
    text = (CASES / "cml_latch.pex.spice").read_text()
    assert edit(text) != text, "the edit found nothing to change"
    p.write_text(edit(text))
    with pytest.raises(pex.PexError, match=msg):
        pex.check_netlist(p, "cml_latch", pex.expected_slice("cml_latch", CASES / "cml_latch.cdl"))


def test_missing_layout_fails(tmp_path, record_property):
    record_property("fault", "input_garbled:pex:removed")
    with pytest.raises(pex.PexError, match="missing layout"):
        pex.extract("cml_latch", None, build=tmp_path)


# ---- the port check ------------------------------------------------------------------------------

def _with_ports(text: str, cell: str, ports: list[str]) -> str:
    return re.sub(rf"^\.SUBCKT {cell} .*$", f".SUBCKT {cell} " + " ".join(ports), text, count=1,
                  flags=re.M | re.I)


@pytest.mark.parametrize("cell", ["cml_latch", "bias_ref"])
def test_ports_equal_to_the_cdl_pass(tmp_path, cell):
    ports = pex.cdl_port_list(CASES / f"{cell}.cdl", cell)
    p = tmp_path / "x.spice"
    p.write_text(_with_ports((CASES / f"{cell}.pex.spice").read_text(), cell, list(reversed(ports))))
    s = pex.check_netlist(p, cell, pex.expected_slice(cell, CASES / f"{cell}.cdl"), ports)
    assert {x.upper() for x in s["ports"]} == {x.upper() for x in ports}


@pytest.mark.parametrize("change", ["inner net NT as a port", "NA NB NT NTE as ports", "a port missing"])
def test_ports_other_than_the_cdl_fail(tmp_path, change):
    """kpex makes every labelled net a port: a netlist with an inner net among its ports (or a
    port short) is refused, although its devices are right."""
    cell = "cml_latch"
    ports = pex.cdl_port_list(CASES / f"{cell}.cdl", cell)
    new = {"inner net NT as a port": ports + ["NT"], "NA NB NT NTE as ports": ports + ["NA", "NB", "NT", "NTE"],
           "a port missing": [x for x in ports if x != "CKB"]}[change]
    p = tmp_path / "x.spice"
    p.write_text(_with_ports((CASES / f"{cell}.pex.spice").read_text(), cell, new))
    exp = pex.expected_slice(cell, CASES / f"{cell}.cdl")
    pex.check_netlist(p, cell, exp)                       # the devices alone pass
    with pytest.raises(pex.PexError, match="are not the CDL's ports"):
        pex.check_netlist(p, cell, exp, ports)


# ---- an array's expected devices: from the CDLs alone -------------------------------------------

def test_array_expectation_from_its_cdl_and_the_slices_cdls():
    """Each array of the registry: its CDL's sub-circuit instances, each counted with the devices
    of the slice CDL it includes (nothing is extracted or built for this)."""
    from lodeslice import cells as cellreg
    arrays = cellreg.arrays()
    assert arrays
    for a in arrays:
        path = config.CELLS_DIR / a / f"{a}.cdl"
        text = path.read_text()
        body = text[re.search(rf"^\.SUBCKT {a}\b", text, re.M | re.I).start():]
        subs = collections.Counter(l.split()[-1] for l in body.splitlines() if l[:1] in "xX")
        assert subs
        want = collections.Counter()
        for sub, n in subs.items():
            for sig, k in pex.expected_slice(sub).items():
                want[sig] += k * n
        assert pex.expected_devices(path, a) == want


def _array(tmp_path: Path, body: str) -> Path:
    """An array CDL in tmp_path/arr/ that includes copies of the two slices' CDLs."""
    for c in ("bias_ref", "cml_latch"):
        (tmp_path / c).mkdir(exist_ok=True)
        (tmp_path / c / f"{c}.cdl").write_text((config.CELLS_DIR / c / f"{c}.cdl").read_text())
    (tmp_path / "arr").mkdir(exist_ok=True)
    p = tmp_path / "arr" / "arr.cdl"
    p.write_text(".INCLUDE ../bias_ref/bias_ref.cdl\n.INCLUDE ../cml_latch/cml_latch.cdl\n" + body)
    return p


def test_array_expectation_counts_instances(tmp_path):
    p = _array(tmp_path, ".SUBCKT arr VCC VB GND\nX0 VCC VB GND bias_ref\n"
                         "X1 a b c d e f VB VCC GND cml_latch\nX2 g h i j k l VB VCC GND cml_latch\n"
                         "X3 m n o p q r VB VCC GND cml_latch\n.ENDS arr\n")
    got = pex.expected_devices(p, "arr")
    want = collections.Counter()
    for sub, n in (("bias_ref", 1), ("cml_latch", 3)):
        for sig, k in pex.expected_slice(sub).items():
            want[sig] += k * n
    assert got == want and sum(got.values()) == 2 + 3 * 10
    assert cdl_files(p) == [p.resolve(), (tmp_path / "bias_ref" / "bias_ref.cdl").resolve(),
                            (tmp_path / "cml_latch" / "cml_latch.cdl").resolve()]


@pytest.mark.parametrize("damage,msg", [
    ("include missing", "missing CDL"),
    ("instance of an undefined cell", "defined in no file"),
    ("array without .ENDS", "without .ENDS"),
    ("slice cut at a line end", "without .ENDS"),
    ("slice cut mid-line", "without nodes"),
    ("no such array", "no .SUBCKT"),
])
def test_array_expectation_refuses(tmp_path, damage, msg):
    body = ".SUBCKT arr VCC VB GND\nX0 VCC VB GND bias_ref\nX1 a b c d e f VB VCC GND cml_latch\n.ENDS arr\n"
    if damage == "instance of an undefined cell":
        body = body.replace("bias_ref\n", "bias_xx\n")
    if damage == "array without .ENDS":
        body = body.replace(".ENDS arr\n", "")
    p = _array(tmp_path, body)
    if damage == "include missing":
        (tmp_path / "bias_ref" / "bias_ref.cdl").unlink()
    if damage.startswith("slice cut"):
        q = tmp_path / "cml_latch" / "cml_latch.cdl"
        t = q.read_text()
        q.write_text(t[: t.index("\nQC1 ") + (6 if "mid-line" in damage else 1)])
    with pytest.raises((pex.PexError, pex.cdl.CdlError), match=msg):
        pex.expected_devices(p, "nope" if damage == "no such array" else "arr")


def test_missing_schematic_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "cml_latch.gds").write_bytes(b"")
    with pytest.raises(pex.PexError, match="schematic"):
        pex.extract("cml_latch", tmp_path / "none.cdl", build=tmp_path)


def _generate(out: Path, cell: str) -> Path:
    r = subprocess.run([sys.executable, "-m", "lodeslice.layout", "--out", str(out), "--cell", cell],
                       cwd=config.REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out / f"{cell}.gds"


@pytest.fixture(scope="module")
def bias_gds(tmp_path_factory):
    """bias_ref's layout from the project's generator (the smallest slice)."""
    return _generate(tmp_path_factory.mktemp("gds"), "bias_ref")


@pytest.fixture(scope="module")
def column_gds(tmp_path_factory):
    """The column array's layout from the project's generator."""
    return _generate(tmp_path_factory.mktemp("gds"), "column")


def test_extraction_of_generated_layout_passes(tmp_path, bias_gds):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "bias_ref.gds").write_bytes(bias_gds.read_bytes())
    out, _ = pex.extract("bias_ref", config.CELLS_DIR / "bias_ref" / "bias_ref.cdl", build=tmp_path)
    s = pex.check_netlist(out, "bias_ref", pex.expected_slice("bias_ref"))
    assert s["devices"] == 2


def test_truncated_layout_fails(tmp_path, bias_gds, record_property):
    record_property("fault", "input_garbled:pex:truncated")
    (tmp_path / "gds").mkdir()
    data = bias_gds.read_bytes()
    (tmp_path / "gds" / "bias_ref.gds").write_bytes(data[: len(data) // 2])
    with pytest.raises(pex.PexError, match="kpex failed"):
        pex.extract("bias_ref", config.CELLS_DIR / "bias_ref" / "bias_ref.cdl", build=tmp_path)
    assert not pex.netlist_path("bias_ref", tmp_path).exists()


# ---- the command line ------------------------------------------------------------------------------

def _gate(build: Path, *args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(config.REPO), LODE_BUILD=str(build),
               LODE_VERDICTS=str(build / "verdicts"))
    return subprocess.run([sys.executable, "-m", "lodeslice.gates.pex", *args], cwd=config.REPO, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("args", [[], ["--cells", "", "--arrays", ""], ["--check-only"],
                                  ["--cells", "bias_ref", "--check-only"]])
def test_no_default_cells_and_no_check_only(tmp_path, args):
    """Without cells named, or with the old switch that skipped the extraction, the gate refuses
    to run and records nothing."""
    r = _gate(tmp_path, *args)
    assert r.returncode == 2, r.stdout + r.stderr
    assert not (tmp_path / "verdicts").exists() or not list((tmp_path / "verdicts").rglob("*.json"))


def test_one_slice_alone_records_a_full_verdict(tmp_path, bias_gds):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "bias_ref.gds").write_bytes(bias_gds.read_bytes())
    r = _gate(tmp_path, "--cells", "bias_ref", "--arrays", "")
    assert r.returncode == 0, r.stdout + r.stderr
    rec = json.loads((tmp_path / "verdicts" / "pex" / "bias_ref.json").read_text())
    want = [tmp_path / "gds" / "bias_ref.gds", config.CELLS_DIR / "bias_ref" / "bias_ref.cdl",
            pex.netlist_path("bias_ref", tmp_path)]
    assert rec["pass"] is True and rec["mode"] == "full"
    assert rec["inputs"] == {verdict.key(p): verdict.sha256(p) for p in want}
    nets = json.loads((pex.out_dir("bias_ref", tmp_path) / "bias_ref.nets.json").read_text())
    assert set(nets.values()) == {"VCC", "VB", "GND"}


def test_array_alone_without_its_slices_extracted(tmp_path, column_gds):
    """The column array run on its own: only its GDS in the build, no slice extracted."""
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "column.gds").write_bytes(column_gds.read_bytes())
    r = _gate(tmp_path, "--cells", "", "--arrays", "column")
    assert r.returncode == 0, r.stdout + r.stderr
    assert sorted(p.name for p in (tmp_path / "pex").iterdir()) == ["column"]
    rec = json.loads((tmp_path / "verdicts" / "pex" / "column.json").read_text())
    cdl = config.CELLS_DIR / "column" / "column.cdl"
    want = [tmp_path / "gds" / "column.gds", *cdl_files(cdl), pex.netlist_path("column", tmp_path)]
    assert len(cdl_files(cdl)) >= 3          # the array's CDL and the slices' it includes
    assert rec["pass"] is True and rec["mode"] == "full"
    assert rec["inputs"] == {verdict.key(p): verdict.sha256(Path(p)) for p in want}


def test_missing_layout_fails_and_is_recorded(tmp_path):
    r = _gate(tmp_path, "--cells", "bias_ref")
    assert r.returncode == 1 and "missing layout" in r.stdout
    rec = json.loads((tmp_path / "verdicts" / "pex" / "bias_ref.json").read_text())
    assert rec["pass"] is False
