"""Run a cell's Verilog model under iverilog on the function test's stimulus.

The testbench applies the same events as the analog bench (each at the midpoint of its analog
ramp) and prints Q and QB at the same sample times. Any compile or run error, a missing sample or
a sample that is not a clean 0/1 pair raises ``ModelError`` (an x is undecided, never a pass).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from lodeslice import config
from lodeslice.sim.bench import Timing


class ModelError(RuntimeError):
    pass


def _ps(t: float) -> int:
    v = t * 1e12
    if abs(v - round(v)) > 1e-6:
        raise ModelError(f"time {t} s is not a whole number of ps")
    return int(round(v))


def testbench(bits: list[int], tm: Timing) -> str:
    ev: list[tuple[int, int, str]] = []      # (time ps, order, statement)
    for k, b in enumerate(bits):
        ev.append((_ps(tm.bit_time(k)), 1, f"D = 1'b{b}; DB = 1'b{1 - b};"))
    i = 1
    while i * tm.half < tm.stop:
        hi = 1 if i % 2 == 0 else 0
        ev.append((_ps(i * tm.half), 1, f"CK = 1'b{hi}; CKB = 1'b{1 - hi};"))
        i += 1
    for k in range(len(bits)):
        ev.append((_ps(tm.sample_time(k)), 0, f'$display("S %0d %b %b", {k}, Q, QB);'))
    ev.sort()
    body, now = [], 0
    for t, _, st in ev:
        body.append(f"    #{t - now} {st}")
        now = t
    return "\n".join([
        "`timescale 1ps/1ps",
        "module tb;",
        "  reg D = 1'b0, DB = 1'b1, CK = 1'b1, CKB = 1'b0;",
        "  wire Q, QB;",
        "  cml_latch dut (.D(D), .DB(DB), .CK(CK), .CKB(CKB), .Q(Q), .QB(QB), .VB(), .VCC(), .GND());",
        "  initial begin",
        *body,
        '    $display("END");',
        "    $finish;",
        "  end",
        "endmodule", ""])


def expected(bits: list[int], tm: Timing, folder: Path, model: Path | None = None) -> list[int]:
    """Q of the Verilog model at each sample time."""
    model = Path(model) if model else config.CELLS_DIR / "cml_latch" / "cml_latch.v"
    if not model.is_file():
        raise ModelError(f"missing Verilog model {model}")
    for exe in ("iverilog", "vvp"):
        if not shutil.which(exe):
            raise ModelError(f"{exe} not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tb = folder / "tb.v"
    tb.write_text(testbench(bits, tm))
    out = folder / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(tb), str(model)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError(f"iverilog failed on {model}:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    (folder / "vvp.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise ModelError(f"vvp failed:\n{r.stdout}{r.stderr}")
    lines = r.stdout.splitlines()
    if "END" not in [l.strip() for l in lines]:
        raise ModelError("model run ended before its last sample")
    got: dict[int, int] = {}
    for l in lines:
        m = re.match(r"^S (\d+) (\S) (\S)$", l.strip())
        if not m:
            continue
        k, q, qb = int(m.group(1)), m.group(2), m.group(3)
        if q not in "01" or qb not in "01" or q == qb:
            raise ModelError(f"model sample {k}: Q={q} QB={qb} is not a clean 0/1 pair")
        got[k] = int(q)
    missing = [k for k in range(len(bits)) if k not in got]
    if missing:
        raise ModelError(f"model printed no sample {missing[:5]}...")
    return [got[k] for k in range(len(bits))]
