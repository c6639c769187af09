"""Function gate (lode-slice specification, section 6; spec signoff.function).

The extracted cml_latch (biased by the extracted bias_ref) runs, at each corner of
signoff.function (typ, slow), a 64-bit sequence from Python's ``random.Random(1).getrandbits(64)``
taken MSB first (seed and length: lodeslice/sim/bench.yaml, checked against the specification).
Clock: period T, high for the first half; bit k reaches D a quarter period before clock edge k,
so that D changes both while the latch is transparent and while it holds. Q - QB is sampled
just before every clock edge (before a falling edge: transparent, Q = D; before a rising edge:
holding, Q = the bit captured at the previous falling edge). Each sample is compared, bit by bit,
with the Verilog model cells/cml_latch/cml_latch.v run under iverilog on the same events.

A sample whose |Q - QB| is below ``function.decide_min_v`` is undecided and fails; a missing
corner, sample or report fails. The simulation is ``python -m lodeslice.sim.runs tran``; this
gate judges its report:

    python -m lodeslice.gates.function [--view pex|pre] [--report PATH]
"""
from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

from lodeslice import config, verdict
from lodeslice.sim import bench, runs, verilog
from lodeslice.sim.report import ReportError, load, need, num


def judge(rep: dict, model: Path | None = None) -> tuple[list[str], list[str]]:
    """Returns (failures, table lines). Any failure fails the gate."""
    fails, lines = [], []
    s = bench.settings()
    f = s["function"]
    sign = config.spec()["signoff"]["function"]
    if f["seed"] != sign["seed"] or f["bits"] != sign["sequence_bits"]:
        fails.append(f"bench seed/bits {f['seed']}/{f['bits']} differ from the specification's "
                     f"{sign['seed']}/{sign['sequence_bits']}")
        return fails, lines
    bits = bench.sequence(f["seed"], f["bits"])
    tm = bench.timing(s)
    seq = need(rep, "sequence", where="tran report")
    if need(seq, "value", where="tran report sequence") != "".join(map(str, bits)):
        fails.append("report's sequence differs from the bench's (stale report?)")
        return fails, lines
    rt = need(rep, "timing_s", where="tran report")
    for k, v in (("clock_period", tm.period), ("sample_before_edge", tm.sample_before)):
        if abs(num(need(rt, k, where="timing_s"), k) - v) > 1e-15:
            fails.append(f"report's {k} differs from the bench's (stale report?)")
            return fails, lines
    with tempfile.TemporaryDirectory(prefix="lode_vlog_") as tmp:
        exp = verilog.expected(bits, tm, Path(tmp), model)
    holds = sum(1 for k in range(1, len(bits), 2) if exp[k] != bits[k])
    passes = sum(1 for k in range(2, len(bits), 2) if exp[k] != exp[k - 1])
    if holds == 0 or passes == 0:
        fails.append(f"stimulus exercises hold {holds} times and transparent changes {passes} "
                     "times: both must be > 0")
    lines.append(f"sequence {seq['generator']}: {''.join(map(str, bits))}")
    lines.append(f"model Q at samples: {''.join(map(str, exp))} (hold with D != Q: {holds}, "
                 f"transparent changes: {passes})")
    thr = f["decide_min_v"]
    for c in sign["corners"]:
        try:
            samples = need(rep, "corners", c, "samples", where="tran report")
        except ReportError as exc:
            fails.append(str(exc))
            continue
        if len(samples) != len(bits):
            fails.append(f"{c}: {len(samples)} samples, expected {len(bits)}")
            continue
        got, bad = [], 0
        for k, smp in enumerate(samples):
            w = f"{c} sample {k}"
            if need(smp, "k", where=w) != k:
                fails.append(f"{w}: out of order")
                bad += 1
                continue
            vd = num(need(smp, "vq", where=w), w) - num(need(smp, "vqb", where=w), w)
            if abs(vd) < thr:
                fails.append(f"{w}: |Q-QB| = {abs(vd) * 1e3:.1f} mV < {thr * 1e3:.0f} mV: undecided")
                got.append("?")
                bad += 1
                continue
            b = 1 if vd > 0 else 0
            got.append(str(b))
            if b != exp[k]:
                fails.append(f"{w} ({smp.get('phase', '')}): Q={b}, model {exp[k]}")
                bad += 1
        lines.append(f"{c}: Q at samples {''.join(got)}: {len(bits) - bad}/{len(bits)} agree")
    return fails, lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.function")
    ap.add_argument("--view", choices=bench.VIEWS, default="pex")
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--model", type=Path, default=None)
    a = ap.parse_args(argv)
    path = a.report or runs.report_path("tran", a.view)
    try:
        fails, lines = judge(load(path, "tran"), a.model)
    except (ReportError, verilog.ModelError, OSError, TypeError, ValueError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    return verdict.report("function", "cml_latch", fails, lines, str(path), view=a.view, report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "function", ["cml_latch"]))
