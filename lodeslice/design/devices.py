"""The device inputs of the design equations, each from the kit's own models by a run of ONE
device (never from a cell's run): ngspice 45 with the kit's ``.spiceinit``, the corner's model
sections and temperature written by ``lodeslice.sim.deck`` exactly as the benches write them.

* ``Npn`` (npn13G2 of a given Nx at a corner): one DC sweep over the base voltage (0.25 V up to
  ``vbe_top``, in 2 mV steps) at each collector-emitter voltage from 0.10 to 1.80 V (50 mV
  steps), emitter and
  substrate at 0 V. Its table gives the collector, base and emitter current at each (Vbe, Vce)
  (the emitter's read by a 0 V source, so that what the parasitic substrate transistor takes at
  a forward-biased base-collector junction is not counted as emitter current), so that
  ``vbe(ic, vce)`` is the base-emitter voltage that carries ``ic`` at ``vce``: the Early effect
  and the model's self-heating at that power are inside it (the kit's npn13G2 has ``selft=1``).
  Interpolation: log(Ic) linear in Vbe, linear in Vce.
* ``rppd(w, l, corner)``: the resistance of one rppd of that size: 0.25 V across it, its current
  read back (the kit's r3_cmc model; its voltage and body-bias dependence are below 0.01 % over
  the cells' range, checked when this was written).

Sizes come from the cells' CDL (``lodeslice.design.cdlsizes``), never from here. A run that fails
or an output that does not read raises (``lodeslice.sim.runner.SimError``, ``parse.ParseError``).
Each table is kept for the process, keyed by its deck text, and on disk under
``$LODE_BUILD/design/`` keyed by the SHA-256 of the deck text and of the kit's model files, so
that a change of either makes a new run.
"""
from __future__ import annotations

import bisect
import functools
import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from lodeslice import config
from lodeslice.sim import parse, runner
from lodeslice.sim.deck import Deck

VBE_GRID = (0.25, None, 0.002)     # V: bottom, top (``vbe_top``), step of the base sweep
VCE_GRID = (0.10, 1.80, 0.05)      # V: collector sweep
R_PROBE_V = 0.25                   # V across an rppd when its resistance is read


class DesignError(RuntimeError):
    """A design equation that cannot be evaluated (a device outside its table, a CDL that is not
    the topology the equations describe, a solve that does not converge)."""


def _model_files() -> list[Path]:
    m = config.kit_dir() / "libs.tech" / "ngspice" / "models"
    return [m / "cornerHBT.lib", m / "sg13g2_hbt_mod.lib", m / "cornerRES.lib", m / "resistors_mod.lib",
            m / "cornerMOSlv.lib"]


def _key(text: str) -> str:
    h = hashlib.sha256(text.encode())
    for f in _model_files():
        h.update(f.read_bytes() if f.is_file() else b"missing")
    return h.hexdigest()[:20]


def _run(name: str, corner: str, bench: list[str], control: list[str], outs: list[str]) -> Path:
    """Write and run one single-device deck under $LODE_BUILD/design/<name>_<key>/; its folder."""
    d = Deck(f"lode-slice design input: {name}", corner, [], bench, control)
    key = _key(d.text())
    folder = config.BUILD / "design" / f"{name}_{key}"
    if (folder / "done").is_file() and all((folder / o).is_file() for o in outs):
        return folder
    deck = d.write(folder)
    runner.run(deck, outputs=outs)
    (folder / "done").write_text(key + "\n")
    return folder


def _grid(a: float, b: float, s: float) -> list[float]:
    n = int(round((b - a) / s))
    return [round(a + i * s, 6) for i in range(n + 1)]


@dataclass
class Npn:
    """Collector and base current of one npn13G2 (Nx, corner) on a (Vbe, Vce) grid."""
    nx: int
    corner: str
    vbe: list[float]
    vce: list[float]
    ic: list[list[float]]     # ic[j][i] at vce[j], vbe[i] (A, into the collector)
    ib: list[list[float]]     # into the base (A)
    ie: list[list[float]]     # out of the emitter (A): Ic + Ib less what leaves by the substrate

    # ---- interpolation ----
    def _vce_at(self, vce: float) -> tuple[int, float]:
        if not self.vce[0] - 1e-9 <= vce <= self.vce[-1] + 1e-9:
            raise DesignError(f"npn13G2 Nx={self.nx} {self.corner}: Vce {vce:.3f} V outside the table "
                              f"{self.vce[0]}..{self.vce[-1]} V")
        j = min(max(bisect.bisect_right(self.vce, vce) - 1, 0), len(self.vce) - 2)
        return j, (vce - self.vce[j]) / (self.vce[j + 1] - self.vce[j])

    def _row(self, rows, j: int, f: float, vbe: float, log: bool) -> float:
        # below the table's first Vbe a current is extrapolated exponentially from its first two
        # points (an off device's leakage-free diode law); above its last Vbe nothing is assumed
        if vbe > self.vbe[-1] + 1e-9:
            raise DesignError(f"npn13G2 Nx={self.nx} {self.corner}: Vbe {vbe:.4f} V above the table")
        if vbe < self.vbe[0] and not log:
            vbe = self.vbe[0]
        i = min(max(bisect.bisect_right(self.vbe, vbe) - 1, 0), len(self.vbe) - 2)
        g = (vbe - self.vbe[i]) / (self.vbe[i + 1] - self.vbe[i])

        def at(r):
            a, b = r[i], r[i + 1]
            if log:
                return math.log(a) + g * (math.log(b) - math.log(a))
            return a + g * (b - a)
        v = at(rows[j]) + f * (at(rows[j + 1]) - at(rows[j]))
        return math.exp(v) if log else v

    def ic_at(self, vbe: float, vce: float) -> float:
        """Collector current (A) at (Vbe, Vce)."""
        j, f = self._vce_at(vce)
        return self._row(self.ic, j, f, vbe, True)

    def ib_at(self, vbe: float, vce: float) -> float:
        """Base current (A) at (Vbe, Vce)."""
        j, f = self._vce_at(vce)
        return self._row(self.ib, j, f, vbe, False)

    def ie_at(self, vbe: float, vce: float) -> float:
        """Emitter current (A) at (Vbe, Vce)."""
        j, f = self._vce_at(vce)
        return self._row(self.ie, j, f, vbe, True)

    def vbe_ic(self, ic: float, vce: float) -> float:
        """The Vbe (V) at which the collector carries ``ic`` (A) at ``vce``."""
        return self._solve(lambda v: self.ic_at(v, vce), ic, "Ic")

    def vbe_ie(self, ie: float, vce: float) -> float:
        """The Vbe (V) at which the emitter carries ``ie`` (A) at ``vce``."""
        return self._solve(lambda v: self.ie_at(v, vce), ie, "Ie")

    def _solve(self, fn, want: float, what: str) -> float:
        lo, hi = 0.0, self.vbe[-1]        # below the table: exponential extrapolation (_row)
        if not fn(lo) < want < fn(hi):
            raise DesignError(f"npn13G2 Nx={self.nx} {self.corner}: {what} {want:.3e} A outside the "
                              f"table ({fn(lo):.2e}..{fn(hi):.2e} A)")
        for _ in range(60):
            mid = (lo + hi) / 2
            if fn(mid) < want:
                lo = mid
            else:
                hi = mid
        return (lo + hi) / 2


def vbe_top(corner: str) -> float:
    """The top of the base sweep at a corner, by its temperature: 1.05 V at or below -20 C, 0.97 V
    up to 60 C, 0.90 V above: about 3 mA per Nx=1 at each (a follower or a tail of the cells runs
    up to ~2 mA), and below the bias where, at 125 C and Vce = 1.8 V, the model's self-heating
    runs past its temperature limit (ngspice reports a NaN)."""
    t = config.corner(corner)["temp_c"]
    return 1.05 if t <= -20 else 0.97 if t <= 60 else 0.90


@functools.cache
def npn(nx: int, corner: str, le: str = "900n", we: str = "70n") -> Npn:
    """The table of one npn13G2 of ``nx`` (its CDL's le/we passed as drawn; the model ignores them).

    ONE sweep visits every (Vbe, Vce) point of the grid as a serpentine (Vbe up at the first Vce,
    down at the next, ...), so that each point starts from its converged neighbour and only the
    first (the device off) is solved from nothing: a swept index V(s) sets both voltages through
    behavioural sources, each terminal current read by a 0 V source. (Separate sweeps per Vce
    each start with an operating point from nothing, which at 125 C makes ngspice step gmin and
    report singular matrices.)"""
    config.corner(corner)
    a, _, s = VBE_GRID
    top = vbe_top(corner)
    ca, cb, cs = VCE_GRID
    vbe, vce = _grid(a, top, s), _grid(ca, cb, cs)
    n, m = len(vbe), len(vce)
    row = f"floor(V(s)/{n}+1e-6)"
    col = f"(V(s) - {n}*{row})"
    odd = f"({row} - 2*floor(V(s)/{2 * n}+1e-6))"
    bench = ["VS s 0 0",
             f"BVB b2 0 V = {a} + {s}*({odd} > 0.5 ? {n - 1} - {col} : {col})",
             f"BVC c2 0 V = {ca} + {cs}*{row}",
             "VBM b2 b 0", "VCM c2 c 0", "VE e 0 0",
             f"XQ c b e 0 npn13G2 le={le} we={we} Nx={nx} m=1"]
    ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
           f"dc VS 0 {n * m - 1} 1", "wrdata npn.txt v(b) v(c) i(VCM) i(VBM) i(VE)"]
    folder = _run(f"npn_nx{nx}_{corner}", corner, bench, ctl, ["npn.txt"])
    rows = _read(folder / "npn.txt", n * m)
    ic = [[0.0] * n for _ in range(m)]
    ib = [[0.0] * n for _ in range(m)]
    ie = [[0.0] * n for _ in range(m)]
    seen = [[False] * n for _ in range(m)]
    for r in rows:
        i, j = int(round((r[1] - a) / s)), int(round((r[2] - ca) / cs))
        if not (0 <= i < n and 0 <= j < m) or abs(r[1] - vbe[i]) > 1e-6 or abs(r[2] - vce[j]) > 1e-6 or seen[j][i]:
            raise parse.ParseError(f"{folder / 'npn.txt'}: point Vbe={r[1]}, Vce={r[2]} is not a new grid point")
        seen[j][i] = True
        ic[j][i], ib[j][i], ie[j][i] = max(r[3], 1e-30), r[4], max(r[5], 1e-30)
    return Npn(nx, corner, vbe, vce, ic, ib, ie)


def _read(path: Path, n: int) -> list[list[float]]:
    lines = [l for l in Path(path).read_text().splitlines() if l.strip()]
    rows = [[float(x) for x in l.split()] for l in lines[1:]]
    if len(rows) != n or any(len(r) != 6 for r in rows):
        raise parse.ParseError(f"{path}: {len(rows)} rows, expected {n} of 6 columns")
    return rows


@functools.cache
def rppd(w: str, l: str, corner: str) -> float:
    """Resistance (ohm) of one rppd of drawn ``w`` x ``l`` (CDL values) at ``corner``."""
    config.corner(corner)
    bench = [f"V1 a 0 {R_PROBE_V}", f"XR a 0 0 rppd w={w} l={l} b=0 m=1"]
    ctl = ["option numdgt=10", "op", f"echo {parse.BEGIN}", "print i(V1)", f"echo {parse.END}"]
    d = Deck(f"lode-slice design input: rppd {w} x {l}", corner, [], bench, ctl)
    key = _key(d.text())
    folder = config.BUILD / "design" / f"rppd_{corner}_{key}"
    got = folder / "r.json"
    if got.is_file():
        return float(json.loads(got.read_text())["ohm"])
    res = runner.run(d.write(folder))
    i = -parse.op_block(res.stdout, ["i(v1)"])["i(v1)"]
    if not i > 0:
        raise DesignError(f"rppd {w} x {l} {corner}: current {i} A at {R_PROBE_V} V")
    r = R_PROBE_V / i
    got.write_text(json.dumps({"w": w, "l": l, "corner": corner, "ohm": r}) + "\n")
    return r
