"""Function gate (lode-slice specification, section 6; spec signoff.function).

A logic cell (biased by its bias cell), extracted, runs at each corner of signoff.function (typ,
slow) a 64-bit sequence from Python's ``random.Random(1).getrandbits(64)`` taken MSB first (seed
and length: lodeslice/sim/bench.yaml, checked against the specification) on the inputs its kind
drives (lodeslice/sim/kinds.py; a latch's clock toggles so that the data changes both while it is
transparent and while it holds). The output pair is sampled just before every clock edge of the
bench's grid, and each sample is compared, bit by bit, with the cell's Verilog model
(cells/<cell>/<cell>.v) run under iverilog on the same events. A divider (its clock only, through
its driver cell) starts in an unknown state: its samples are compared from the first output
change on, with the model started in the state that agrees with that first sample; a wrong ratio
or a change on the wrong clock edge still disagrees.

A sample whose |Q - QB| (a single-ended CMOS output: |Q - VDD/2|) is below
``function.decide_min_v`` is undecided and fails; a missing
corner, sample or report fails; an output change that the sequence must cause and that the run
does not show (``missing`` in the report) fails. A cell whose description has ``tests.sine``
(a buffer) also passes its sine test at each corner: a differential sine on its input comes out
with square edges, each output 20-80 % transition time at most ``edge_ratio_max`` of the input's.
The simulation is ``python -m lodeslice.sim.runs tran --cell C``; this gate judges its report:

    python -m lodeslice.gates.function --cell C
"""
from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.sim import bench, runs, verilog
from lodeslice.sim.report import ReportError, load_cell_report, need, num


def judge_row(rep: dict, c: cellreg.Cell) -> tuple[list[str], list[str]]:
    """A row flip-flop's function run (lodeslice/sim/ffbench.py, the CMOS bench): its samples,
    two per bit (before each active edge and before the inactive edge after it), against the
    cell's Verilog model run here on the same events; Q at or above ffbench.FULL of VDD is a 1, at
    or below (1 - FULL) a 0, anything between undecided (a failure)."""
    from lodeslice.sim import ffbench
    fails, lines = [], []
    f = bench.settings()["function"]
    sign = config.spec()["signoff"]["function"]
    if (f["seed"], f["bits"]) != (sign["seed"], sign["sequence_bits"]):
        return [f"bench seed/bits {f['seed']}/{f['bits']} differ from the specification's"], lines
    if rep.get("cell") != c.name:
        return [f"the report is of cell {rep.get('cell')!r}, not {c.name}"], lines
    bits = bench.sequence(f["seed"], f["bits"])
    if need(rep, "sequence", "value", where="tran report") != "".join(map(str, bits)):
        return ["report's sequence differs from the bench's (stale report?)"], lines
    tm = ffbench.fn_timing()
    rt = need(rep, "timing_s", where="tran report")
    for k, v in (("clock_period", tm.period), ("sample_before_edge", tm.sample_before),
                 ("edge_0_100", tm.edge)):
        if abs(num(need(rt, k, where="timing_s"), k) - v) > 1e-15:
            return [f"report's {k} differs from the bench's (stale report?)"], lines
    act = 0 if c.stated.get("edge", "falling") == "falling" else 1
    if need(rt, "active_edge", where="timing_s") != c.stated.get("edge", "falling"):
        return [f"report's active edge {rt.get('active_edge')} is not the cell's {c.stated.get('edge')}"], lines
    with tempfile.TemporaryDirectory(prefix="lode_vlog_") as tmp:
        exp = ffbench.model_expected(c, bits, tm, act, Path(tmp))
    if exp.count("1") == 0 or exp.count("0") == 0 or any(x not in "01" for x in exp):
        return [f"the model's output is not a clean, changing 0/1 sequence: {''.join(exp)}"], lines
    lines.append(f"model output at samples: {''.join(exp)}")
    for corner in sign["corners"]:
        try:
            cr = need(rep, "corners", corner, where="tran report")
            samples = need(cr, "samples", where=f"tran report {corner}")
            vdd = num(need(cr, "vdd_v", where=f"tran report {corner}"), f"{corner} vdd")
        except ReportError as exc:
            fails.append(str(exc))
            continue
        if len(samples) != len(exp):
            fails.append(f"{corner}: {len(samples)} samples, expected {len(exp)}")
            continue
        got, bad = [], 0
        for i, smp in enumerate(samples):
            w = f"{corner} sample {i}"
            if need(smp, "k", where=w) != i:
                raise ReportError(f"{w}: out of order")
            lv = ffbench.level_of(num(need(smp, "vq", where=w), w), vdd)
            got.append("?" if lv is None else str(lv))
            if lv is None:
                fails.append(f"{w}: Q = {smp['vq']:.3f} V, between {1 - ffbench.FULL:.1f} and {ffbench.FULL} VDD: undecided")
                bad += 1
            elif str(lv) != exp[i]:
                fails.append(f"{w}: output {lv}, model {exp[i]}")
                bad += 1
        lines.append(f"{corner} ({vdd} V): output at samples {''.join(got)}: {len(exp) - bad}/{len(exp)} agree")
    return fails, lines


def judge(rep: dict, c: cellreg.Cell) -> tuple[list[str], list[str]]:
    """Returns (failures, table lines). Any failure fails the gate."""
    if c.kind == "row_ff":
        return judge_row(rep, c)
    fails, lines = [], []
    s = bench.settings()
    f = s["function"]
    sign = config.spec()["signoff"]["function"]
    if f["seed"] != sign["seed"] or f["bits"] != sign["sequence_bits"]:
        fails.append(f"bench seed/bits {f['seed']}/{f['bits']} differ from the specification's "
                     f"{sign['seed']}/{sign['sequence_bits']}")
        return fails, lines
    if rep.get("cell") != c.name:
        fails.append(f"the report is of cell {rep.get('cell')!r}, not {c.name}")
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
    unknown_start = c.kind == "divider"
    single = c.pair("out").comp is None
    with tempfile.TemporaryDirectory(prefix="lode_vlog_") as tmp:
        if unknown_start:
            models = {i: verilog.expected(c, bits, tm, Path(tmp) / str(i), start=i) for i in (0, 1)}
        else:
            models = {None: verilog.expected(c, bits, tm, Path(tmp))}
    exp = next(iter(models.values()))
    changes = sum(1 for k in range(1, len(bits)) if exp[k] != exp[k - 1])
    if changes == 0:
        fails.append("the model's output never changes on the sequence: nothing is exercised")
    if c.kind in ("latch", "row_ff"):
        # D arriving while the cell must hold (before a rising edge, odd k) against another Q
        holds = sum(1 for k in range(1, len(bits), 2) if exp[k] != bits[k])
        if holds == 0:
            fails.append("the stimulus never holds a value against a different D")
        lines.append(f"hold with D != Q: {holds} samples")
    lines.append(f"sequence {seq['generator']}: {''.join(map(str, bits))}")
    lines.append(f"model output at samples: {''.join(map(str, exp))} ({changes} changes)")
    thr = f["decide_min_v"]
    for corner in sign["corners"]:
        try:
            cr = need(rep, "corners", corner, where="tran report")
            samples = need(cr, "samples", where=f"tran report {corner}")
            missing = need(cr, "missing", where=f"tran report {corner}")
        except ReportError as exc:
            fails.append(str(exc))
            continue
        for m in missing:
            fails.append(f"{corner}: expected output change at bit {m.get('k')} ({m.get('cause')}) "
                         f"not seen: {m.get('what')}")
        if len(samples) != len(bits):
            fails.append(f"{corner}: {len(samples)} samples, expected {len(bits)}")
            continue
        vals = []
        # a single-ended CMOS output (a row cell's Q) is read against half its supply
        mid = num(need(cr, "vdd_v", where=f"tran report {corner}"), f"{corner} vdd") / 2 if single else None
        for k, smp in enumerate(samples):
            w = f"{corner} sample {k}"
            if need(smp, "k", where=w) != k:
                raise ReportError(f"{w}: out of order")
            ref = mid if single else num(need(smp, "vqb", where=w), w)
            vals.append(num(need(smp, "vq", where=w), w) - ref)
        k0, exp_c = 0, exp
        if unknown_start:
            k0, exp_c, why = start_of(vals, thr, models)
            if exp_c is None:
                fails.append(f"{corner}: {why}")
                continue
            lines.append(f"{corner}: {why}")
        got, bad = [], 0
        for k, vd in enumerate(vals):
            w = f"{corner} sample {k}"
            if k < k0:
                got.append("-")
                continue
            if abs(vd) < thr:
                fails.append(f"{w}: |Q-QB| = {abs(vd) * 1e3:.1f} mV < {thr * 1e3:.0f} mV: undecided")
                got.append("?")
                bad += 1
                continue
            b = 1 if vd > 0 else 0
            got.append(str(b))
            if b != exp_c[k]:
                fails.append(f"{w}: output {b}, model {exp_c[k]}")
                bad += 1
        lines.append(f"{corner}: output at samples {''.join(got)}: {len(bits) - k0 - bad}/{len(bits) - k0} "
                     f"agree")
        sine = c.tests.get("sine")
        if sine:
            fails_s, lines_s = judge_sine(cr, sine, corner)
            fails += fails_s
            lines += lines_s
    return fails, lines


def start_of(vals: list[float], thr: float, models: dict) -> tuple[int, list[int] | None, str]:
    """For a cell that starts in an unknown state: (index of the first sample after the first
    output change, the model run that agrees with that sample, what was found). The first
    change is the first decided sample whose sign differs from the decided sample before it;
    none, or one in the last quarter of the run, gives (0, None, why)."""
    prev, k0 = None, None
    for k, vd in enumerate(vals):
        if abs(vd) < thr:
            continue
        b = 1 if vd > 0 else 0
        if prev is not None and b != prev:
            k0 = k
            break
        prev = b
    if k0 is None or k0 > 3 * len(vals) // 4:
        return 0, None, (f"the output does not change in the first three quarters of the run "
                         f"(first change at sample {k0})" if k0 is not None else
                         "the output never changes")
    b = 1 if vals[k0] > 0 else 0
    for init, exp in models.items():
        if exp[k0] == b:
            return k0, exp, f"first output change before sample {k0}; model started at {init}"
    return 0, None, f"no model start state gives {b} at sample {k0}"


def judge_sine(cr: dict, sine: dict, corner: str) -> tuple[list[str], list[str]]:
    """The sine test at one corner: both output transition times (rise and fall) at most
    ``edge_ratio_max`` of the input's (each the largest over the settled periods)."""
    fails = []
    ratio = num(need(sine, "edge_ratio_max", where="tests.sine"), "edge_ratio_max")
    sr = need(cr, "sine", where=f"tran report {corner}")
    ins, outs = need(sr, "input", where="sine"), need(sr, "output", where="sine")
    lines = []
    for k in ("rise_s", "fall_s"):
        i = num(need(ins, k, where="sine input"), f"sine input {k}")
        o = num(need(outs, k, where="sine output"), f"sine output {k}")
        if not i > 0 or not o > 0:
            fails.append(f"{corner} sine: {k} input {i} s, output {o} s: not both positive")
            continue
        lines.append(f"{corner} sine {sr.get('freq_hz', 0) / 1e9:g} GHz: output {k[:-2]} 20-80 % "
                     f"{o * 1e12:.1f} ps, input {i * 1e12:.1f} ps (ratio {o / i:.3f}, at most {ratio})")
        if o > ratio * i:
            fails.append(f"{corner} sine: output {k[:-2]} time {o * 1e12:.1f} ps is more than {ratio} x "
                         f"the input's {i * 1e12:.1f} ps: not square")
    return fails, lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.function")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    path = runs.report_path("tran", "pex", a.cell)
    inputs = [path]
    try:
        c = cellreg.get(a.cell)
        inputs += [c.verilog, c.folder / "cell.yaml", bench.BENCH_FILE]
        rep = load_cell_report(path, "tran", a.cell, inputs)
        fails, lines = judge(rep, c)
    except (ReportError, verilog.ModelError, cellreg.CellError, bench.BenchError, OSError, TypeError,
            ValueError) as exc:
        fails, lines = [f"{type(exc).__name__}: {exc}"], []
    return verdict.report("function", a.cell, fails, lines, str(path), inputs=inputs, view="pex",
                          report=str(path))


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "function", verdict.argv_cells("--cell", [])))
