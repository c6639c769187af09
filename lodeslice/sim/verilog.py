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

from lodeslice.sim.bench import Timing


class ModelError(RuntimeError):
    pass


def _ps(t: float) -> int:
    v = t * 1e12
    if abs(v - round(v)) > 1e-6:
        raise ModelError(f"time {t} s is not a whole number of ps")
    return int(round(v))


def testbench(c, bits: list[int], tm: Timing, start: int | None = None) -> str:
    """A testbench of cell ``c`` (lodeslice.cells.Cell): its input pairs take the kind's events
    (lodeslice/sim/kinds.py) at the same times as the analog bench (each at the midpoint of its
    ramp), and the output pair is printed at every sample time. ``start`` (0 or 1) sets the
    model's stored bit (the models' reg ``state``) at 1 ps, for a cell whose start state is
    unknown (a divider)."""
    from lodeslice.sim import kinds
    ev: list[tuple[int, int, str]] = []      # (time ps, order, statement)
    init = []
    for role, (first, events) in kinds.stimulus(c.kind, bits, tm).items():
        p = c.pair(role)
        init += [f"{p.true} = 1'b{first}"] + ([f"{p.comp} = 1'b{1 - first}"] if p.comp else [])
        for t, b in events:
            ev.append((_ps(t), 1, f"{p.true} = 1'b{b};" + (f" {p.comp} = 1'b{1 - b};" if p.comp else "")))
    out = c.pair("out")
    # a single-ended output (a row cell's Q) is printed with its complement computed here
    outb = out.comp or f"~{out.true}"
    for k in range(len(bits)):
        ev.append((_ps(tm.sample_time(k)), 0, f'$display("S %0d %b %b", {k}, {out.true}, {outb});'))
    if start is not None:
        if start not in (0, 1):
            raise ModelError(f"start state {start!r} is not 0 or 1")
        ev.append((1, 2, f"dut.state = 1'b{start};"))
    ev.sort()
    body, now = [], 0
    for t, _, st in ev:
        body.append(f"    #{t - now} {st}")
        now = t
    inputs = [p for role in ("data", "clock") if (pp := c.pair(role)) for p in (pp.true, pp.comp) if p]
    outs = [p for p in (out.true, out.comp) if p]
    conns = ", ".join(f".{pin}({pin if pin in inputs or pin in outs else ''})" for pin in c.pins)
    return "\n".join([
        "`timescale 1ps/1ps",
        "module tb;",
        f"  reg {', '.join(init)};",
        f"  wire {', '.join(outs)};",
        f"  {c.name} dut ({conns});",
        "  initial begin",
        *body,
        '    $display("END");',
        "    $finish;",
        "  end",
        "endmodule", ""])


def expected(c, bits: list[int], tm: Timing, folder: Path, start: int | None = None) -> list[int]:
    """The output (true pin of the out pair) of cell ``c``'s Verilog model at each sample time
    (``start``: the stored bit set at 1 ps, see ``testbench``)."""
    model = c.verilog
    if not model.is_file():
        raise ModelError(f"missing Verilog model {model}")
    for exe in ("iverilog", "vvp"):
        if not shutil.which(exe):
            raise ModelError(f"{exe} not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tb = folder / "tb.v"
    tb.write_text(testbench(c, bits, tm, start))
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
            raise ModelError(f"model sample {k}: outputs {q} {qb} are not a clean 0/1 pair")
        got[k] = int(q)
    missing = [k for k in range(len(bits)) if k not in got]
    if missing:
        raise ModelError(f"model printed no sample {missing[:5]}...")
    return [got[k] for k in range(len(bits))]
