"""End-to-end runs of the benches under ngspice (one thread): pre-layout on the hand-written CDL,
and the pex view on the committed klayout-pex netlists (tests/cases/sim/*.pex.spice); the gates
pass on both, the pex run reproduces the committed report fixture, and a missing or cut-short
netlist stops the run."""
from __future__ import annotations

import json
from pathlib import Path

import pytest
import yaml

from lodeslice.gates import dcbias, function, headroom, swing
from lodeslice.sim import bench, runs
from lodeslice.sim.report import load

CASES = Path(__file__).parent / "cases"


def _pex_build(tmp_path: Path, cut: str | None = None) -> Path:
    b = tmp_path / "build"
    for cell in ("cml_latch", "bias_ref"):
        d = b / "pex" / cell
        d.mkdir(parents=True)
        text = (CASES / "sim" / f"{cell}.pex.spice").read_text()
        if cut == cell:
            text = text[: text.index("Cext_3") + 9]
        (d / f"{cell}.pex.spice").write_text(text)
    return b


@pytest.fixture(scope="module")
def pre_reports(tmp_path_factory):
    b = tmp_path_factory.mktemp("pre")
    return (load(runs.run_tran("pre", ["typ", "slow"], build=b), "tran"),
            load(runs.run_op("pre", runs.op_corners(), build=b), "op"))


@pytest.fixture(scope="module")
def pex_reports(tmp_path_factory):
    b = _pex_build(tmp_path_factory.mktemp("pex"))
    return (load(runs.run_tran("pex", ["typ", "slow"], build=b), "tran"),
            load(runs.run_op("pex", runs.op_corners(), build=b), "op"))


def _stated():
    return yaml.safe_load((CASES / "headroom" / "stated.yaml").read_text())["devices"]


@pytest.mark.parametrize("which", ["pre_reports", "pex_reports"])
def test_gates_pass(request, which):
    tran, op = request.getfixturevalue(which)
    assert function.judge(tran)[0] == []
    assert swing.judge(tran, swing.stated())[0] == []
    assert dcbias.judge(op, dcbias.stated_ua())[0] == []


def test_headroom_passes_on_the_committed_extraction(pex_reports):
    _, op = pex_reports
    assert headroom.judge(op, _stated())[0] == []


def test_pex_run_reproduces_the_committed_fixture(pex_reports):
    tran, op = pex_reports
    ref = json.loads((CASES / "sim" / "tran_pass.json").read_text())
    for c in ("typ", "slow"):
        for a, b in zip(tran["corners"][c]["samples"], ref["corners"][c]["samples"]):
            assert a["vq"] == pytest.approx(b["vq"], abs=1e-4) and a["vqb"] == pytest.approx(b["vqb"], abs=1e-4)
    ref_op = json.loads((CASES / "headroom" / "op_pass.json").read_text())
    for c in runs.op_corners():
        assert op["corners"][c]["tail_current_a"] == pytest.approx(ref_op["corners"][c]["tail_current_a"], rel=1e-4)


def test_op_report_maps_devices_by_nets(pex_reports):
    _, op = pex_reports
    d = op["corners"]["typ"]["devices"]["cml_latch"]
    assert d["QT"]["nets"] == {"c": "NT", "b": "VB", "e": "NTE"}
    assert d["QX1"]["nets"] == {"c": "QB", "b": "Q", "e": "NB"}


def test_missing_netlist_stops_the_run(tmp_path):
    b = _pex_build(tmp_path)
    (b / "pex" / "bias_ref" / "bias_ref.pex.spice").unlink()
    with pytest.raises(bench.BenchError, match="missing extracted netlist"):
        runs.run_op("pex", ["typ"], build=b)
    assert not runs.report_path("op", "pex", b).exists()


@pytest.mark.parametrize("cell", ["cml_latch", "bias_ref"])
def test_truncated_netlist_stops_the_run(tmp_path, cell):
    b = _pex_build(tmp_path, cut=cell)
    with pytest.raises(Exception, match="ENDS"):
        runs.run_op("pex", ["typ"], build=b)
