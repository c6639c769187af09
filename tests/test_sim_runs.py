"""End-to-end runs of the benches under ngspice (one thread): pre-layout on the hand-written CDL,
and the pex view on the committed klayout-pex netlists (tests/cases/sim/*.pex.spice); the gates
pass on both, the pex run reproduces the committed report fixtures, and a missing or cut-short
netlist stops the run."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from lodeslice import cells
from lodeslice.gates import dcbias, function, headroom, swing
from lodeslice.sim import bench, runs
from lodeslice.sim.report import load

CASES = Path(__file__).parent / "cases"
LATCH, BIAS = cells.get("cml_latch"), cells.get("bias_ref")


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


def _reports(b: Path, view: str):
    return (load(runs.run_tran("cml_latch", view, ["typ", "slow"], build=b), "tran"),
            load(runs.run_op("cml_latch", view, runs.op_corners(), build=b), "op"),
            load(runs.run_op("bias_ref", view, runs.op_corners(), build=b), "op"))


@pytest.fixture(scope="module")
def pre_reports(tmp_path_factory):
    return _reports(tmp_path_factory.mktemp("pre"), "pre")


@pytest.fixture(scope="module")
def pex_reports(tmp_path_factory):
    return _reports(_pex_build(tmp_path_factory.mktemp("pex")), "pex")


@pytest.mark.parametrize("which", ["pre_reports", "pex_reports"])
def test_gates_pass(request, which):
    tran, op, op_bias = request.getfixturevalue(which)
    assert function.judge(tran, LATCH)[0] == []
    assert swing.judge(tran, swing.stated(LATCH))[0] == []
    assert dcbias.judge(op_bias, dcbias.stated_ua(BIAS), dcbias.spread_limit(BIAS))[0] == []
    assert tran["corners"]["typ"]["missing"] == [] and tran["corners"]["slow"]["missing"] == []


def test_headroom_passes_on_the_committed_extraction(pex_reports):
    _, op, op_bias = pex_reports
    assert headroom.judge(op, "cml_latch", headroom.stated_of("cml_latch"))[0] == []
    assert headroom.judge(op_bias, "bias_ref", headroom.stated_of("bias_ref"))[0] == []


def test_pex_run_reproduces_the_committed_fixtures(pex_reports):
    """The committed netlists (labelled inner nets) and the fixtures' run (an extraction of the
    layout without inner labels) are the same circuit."""
    tran, op, _ = pex_reports
    ref = json.loads((CASES / "sim" / "tran_pass.json").read_text())
    for c in ("typ", "slow"):
        for a, b in zip(tran["corners"][c]["samples"], ref["corners"][c]["samples"]):
            assert a["vq"] == pytest.approx(b["vq"], abs=1e-4) and a["vqb"] == pytest.approx(b["vqb"], abs=1e-4)
    ref_op = json.loads((CASES / "headroom" / "op_pass.json").read_text())
    for c in runs.op_corners():
        assert op["corners"][c]["tail_current_a"] == pytest.approx(ref_op["corners"][c]["tail_current_a"], rel=1e-4)


def test_op_report_maps_devices_by_topology(pex_reports):
    _, op, _ = pex_reports
    d = op["corners"]["typ"]["devices"]["cml_latch"]
    # ports by name; the extractor's numbered inner nets, each paired once
    assert d["QT"]["nets"]["b"] == "VB" and d["QT"]["nets"]["c"].startswith("ls_n")
    assert (d["QX1"]["nets"]["c"], d["QX1"]["nets"]["b"]) == ("QB", "Q")
    assert (d["QX2"]["nets"]["c"], d["QX2"]["nets"]["b"]) == ("Q", "QB")
    assert d["QX1"]["nets"]["e"] == d["QX2"]["nets"]["e"] != d["QD1"]["nets"]["e"]
    assert d["QT"]["nets"]["c"] == d["QC1"]["nets"]["e"] == d["QC2"]["nets"]["e"]


def test_tail_current_is_the_tail_emitter_current(pex_reports):
    """The tail probe reads QT's emitter current: in the latch, all of its ground-pin current but
    the substrate's, within 0.1 %."""
    _, op, _ = pex_reports
    for c in runs.op_corners():
        cr = op["corners"][c]
        assert cr["tail_current_a"] == pytest.approx(cr["ground_current_a"], rel=1e-3)


def test_missing_netlist_stops_the_run(tmp_path):
    b = _pex_build(tmp_path)
    (b / "pex" / "bias_ref" / "bias_ref.pex.spice").unlink()
    with pytest.raises(bench.BenchError, match="missing extracted netlist"):
        runs.run_op("cml_latch", "pex", ["typ"], build=b)
    assert not runs.report_path("op", "pex", "cml_latch", b).exists()


@pytest.mark.parametrize("cell", ["cml_latch", "bias_ref"])
def test_truncated_netlist_stops_the_run(tmp_path, cell):
    b = _pex_build(tmp_path, cut=cell)
    with pytest.raises(Exception, match="ENDS"):
        runs.run_op("cml_latch", "pex", ["typ"], build=b)


# ---- the analysis of a transient: a change without its crossing is missing, never left out ----
def _synthetic(bits, tm, skip: int | None, delay=10e-12, dt=1e-12):
    """A table of cml_buf's vectors: A-AB follows the bits (ramps of tm.edge), Q-QB follows A-AB
    ``delay`` later, except that the change of bit ``skip`` never reaches the output."""
    from lodeslice.sim import kinds
    first, events = kinds.stimulus("buffer", bits, tm)["data"]
    n = int(tm.stop / dt) + 1
    t = [i * dt for i in range(n)]

    def level(x, evs, start):
        v = start
        for te, b in evs:
            if x >= te:
                v = b
        return v
    out_events = [(te + delay, b) for k, (te, b) in enumerate(events) if k != skip]
    a = [0.25 if level(x, events, first) else -0.25 for x in t]
    q = [0.2 if level(x, out_events, first) else -0.2 for x in t]
    return {"time": t, "v(a)": [1.0 + x / 2 for x in a], "v(ab)": [1.0 - x / 2 for x in a],
            "v(q)": [1.0 + x / 2 for x in q], "v(qb)": [1.0 - x / 2 for x in q],
            "i(vccl)": [-1e-3] * n, "i(vgl)": [1e-3] * n}


@pytest.mark.parametrize("skip", [None, 2, 3])
def test_analyse_tran_lists_a_change_without_its_crossing(skip):
    buf = cells.get("cml_buf")
    tm = bench.Timing(period=400e-12, edge=20e-12, sample_before=10e-12, bits=6)
    bits = [1, 1, 0, 1, 0, 0]
    a = runs.analyse_tran(_synthetic(bits, tm, skip), bits, tm, 2.5, buf)
    changes = [k for k in range(len(bits)) if bits[k] != (bits[k - 1] if k else 0)]
    got = [e["k"] for e in a["delays"]["delay_ps"]]
    if skip is None or skip not in changes:
        assert a["missing"] == [] and got == changes
        assert all(abs(e["delay_s"] - 10e-12) < 2e-12 for e in a["delays"]["delay_ps"])
    else:
        # the skipped change is missing (and the next one too, when the output already sits at
        # its level); every expected change is either measured or listed
        missing = [m["k"] for m in a["missing"]]
        assert skip in missing and skip not in got
        assert sorted(got + missing) == changes
