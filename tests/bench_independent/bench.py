"""Independent bench of lode-slice's measured tables (lode-slice specification, section 5).

It shares no code with the characterization (lodeslice/sim, lodeslice/gates/measure.py): its own
netlist reading, net naming, device mapping, tail-current probe, deck writer, stimulus and
measurement. Every
figure is measured by ngspice ``.meas`` statements in the deck (worst and least values too, by
``max()``/``min()`` in ``.meas ... PARAM``); Python only reads the ``name = value`` lines back and
scales units. What it shares with the characterization is what defines the figures: the cells'
descriptions (lodeslice/cells.py: kind, pin roles and levels, bias cell, probe, tail device), the
specification's corners and supply and the template's stated static state of each logic cell
(lodeslice/config.py: ``headroom.<cell>.state``), and the bench conditions
(lodeslice/sim/bench.yaml: input swing, edge, load, follower size and current).

    python tests/bench_independent/bench.py --cell C --corner typ [--view pex|pre] [--pex-dir D] --out D [--dc-only]

Writes <out>/bench_<corner>.json: the figures of cell C (named as its measured table's columns),
the headroom (Vce, Vbc of every npn13G2 of the bench's cells), every raw measurement and the files
the bench read (``inputs``). A missing netlist, a cell it cannot bench or a failed ngspice run exits
1 (no result); a measurement that ngspice could not make exits 2, its figure None in the result and
its name under "missing".

Bench (one per cell, from its description; no cell is named in this file). The cell under test is
the bench's logic cell when it has logic (kind latch or buffer); a cell without logic (kind dc) is
benched as the bias cell of its probe (``tests.dc.probe``), the probe being the logic cell. The
logic cell's bias_in pin is driven by its bias cell's bias_out pin (``bias:``). Separate supplies VL
(logic cell), VB (bias cell) and VF (bench followers), each at the corner's CML supply; the two
cells' grounds return through 0 V sources VGL and VGB. Each differential input pair (roles data,
clock) swings between VCC (1) and VCC - input_swing (0): a level-1 pair from ideal sources at the
pins, a level-2 pair from ideal level-1 sources through the bench's own emitter followers
(npn13G2 of bench.yaml's size, an ideal sink of follower_sink_ua each). Each output pin (roles out,
out_b) is loaded by load_ff to the logic cell's ground. B sources form the differences of the data
pair (``ddf``), clock pair (``ckdf``) and output pair (``qdf``) at the logic cell's pins.

Net names: a slice labels its ports only, so the extractor names its inner nets by number
(klayout-pex writes ``\\$21``). In its own copy of each netlist this module names such a net
``pexn<number>`` (``\\$21`` -> ``pexn21``) and a net ``gnd`` ``cellgnd`` (ngspice's ground is
global, even inside a subcircuit); other nets keep their names, compared case-blind. Two nets that
would come out under one name (``\\$21`` beside a net already called ``pexn21``, ``gnd`` beside
``cellgnd``) are a clash, and a name ngspice cannot address is refused: the bench does not run
(exit 1). The names of inner nets are never compared with the CDL's.

Device mapping (``map_devices``): the CDL's devices (npn13G2 and rppd: the resistors fix the nets
that they share) are paired with the netlist's by topology, starting from the CDL's ports, which
are known by name on both sides. Repeatedly, in the order of the CDL's device names: a CDL device
whose known nets leave exactly one unpaired netlist device of the same model and size (le, we, Nx,
m; w, l, b, m; compared as numbers) that agrees with them (each known net on the same terminal,
no unknown net on a netlist net already taken; a resistor's two ends either way round) is paired
with it, and its other nets become known. A CDL device without a candidate, candidates that stay
equal, and a net paired two ways are errors, never guesses; the order of either netlist's lines
plays no part.

Tail current: the emitter current of the logic cell's stated tail device (``stated.tail_device``),
read through a 0 V source VXTAIL that this module inserts, in its own copy of the netlist, between
that device's emitter and the emitter's net (the device found by the mapping; where the full
mapping fails, by the same pairing that sets aside the devices without a candidate: the tail must
still be paired, and no net paired two ways);
``i(v.xlogic.vxtail)`` at the DC point. The logic cell's ground-pin current i(VGL) is measured
beside it (``ground_current_ua``; in a cell whose ground also returns other currents, followers'
pull-downs for instance, it is larger, so it is never the figure).

DC point: the template's stated static state of the logic cell (``headroom.<logic>.state``, the
level of the true pin of each input pair), from the bench's own drivers. There it measures the
tail current, each supply's current and, for every npn13G2 of both cells, Vce = V(c) - V(e) and
Vbc = V(b) - V(c), each a ``.meas dc ... PARAM`` of the terminal voltages, which are
``.meas dc FIND v(node) AT=0``. Devices are named by the hand-written CDL: each CDL npn13G2 is
the run netlist's device that the mapping above pairs with it, every device of the CDL paired one
to one (the same count of each model on both sides); a device left unpaired, equal candidates or
a net paired two ways is a mapping error: the headroom is then left out and listed under
"missing" (exit 2), the other figures still measured.

Transient stimulus, by the logic cell's kind (times in ps; 'T' transparent, 'H' hold):

latch (data pair, clock pair; clock 1 = transparent)::

  0      CK=1 (T), D=0                   sample Q=0 at 350
  400    D 0->1: D->Q rise #1            sample Q=1 at 750
  800    D 1->0: D->Q fall #1            sample Q=0 at 980
  1000   D 0->1: D->Q rise #2
  1200   CK falls (H, holds Q=1)
  1400   D 1->0 (held: Q stays 1)        sample Q=1 at 1950
  2000   CK rises (T): CK->Q fall        sample Q=0 at 2750
  2800   CK falls (H, holds Q=0)
  3000   D 0->1 (held: Q stays 0)        sample Q=0 at 3550
  3600   CK rises (T): CK->Q rise        sample Q=1 at 3880
  3900   D 1->0: D->Q fall #2            sample Q=0 at 4380 ... end 4400

buffer (data pair only; Q follows it), holds of 200 to 500 ps, three rises and three falls::

  0      A=0                             sample Q=0 at 270
  300    A 0->1: rise #1                 sample Q=1 at 670
  700    A 1->0: fall #1                 sample Q=0 at 870
  900    A 0->1: rise #2                 sample Q=1 at 1070
  1100   A 1->0: fall #2                 sample Q=0 at 1270
  1300   A 0->1: rise #3                 sample Q=1 at 1770
  1800   A 1->0: fall #3                 sample Q=0 at 2170 ... end 2200

Figures (of the cell under test):
* swing_se_mv: least of (lowest high sample minus highest low sample) of Q and of QB;
* swing_diff_mv: lowest Q-QB at a 1 sample minus highest Q-QB at a 0 sample (signed: the 1s and
  0s follow the stimulus, not Q-QB, so a cell or netlist whose outputs are exchanged reads a
  negative value);
* delay_ps: data input to output, worst (max) of the transparent transitions above, each from the
  0 crossing of the data pair's difference to the 0 crossing of Q-QB in the same direction;
  least beside it (delay_least_ps);
* ck_to_q_ps (cells with a clock pair): worst of the rising clock edges that move Q (one makes Q
  fall, one rise), from the 0 crossing of CK-CKB at the cell's pins; least beside it;
* power_mw: the logic cell's supply current averaged over the pattern (from its first edge to its
  end) times the supply; for a cell without logic: its own supply current at the DC point times
  the supply;
* tail_current_ua: the tail device's emitter current at the DC point (for a cell without logic,
  that of its probe, the tail it sets).
``--dc-only`` runs the DC deck alone (the gate uses it at the corners where only the tail current
and headroom are cross-checked); a cell without logic always runs the DC deck alone. Figures of a
deck not run are None and not listed as missing. One ngspice thread per run, no random numbers,
the transient bounded by its step count (1 ps steps). Each deck's ``.spiceinit`` is the kit's with
``set num_threads=1`` appended.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import yaml  # noqa: E402

from lodeslice import cells as cellreg  # noqa: E402
from lodeslice import config  # noqa: E402

SUBCKT_MODELS = {"npn13g2", "rppd"}      # the kit's models that are subcircuits in ngspice
CONDITIONS = REPO / "lodeslice" / "sim" / "bench.yaml"
PS = 1e-12
NPN = "npn13g2"
LOGIC_KINDS = ("latch", "buffer")        # kinds this bench can drive with a transient
DC_KINDS = ("dc",)                       # kinds benched as the bias cell of their probe
LOGIC_INST, BIAS_INST = "LOGIC", "BIAS"
TAIL_SOURCE = "VXTAIL"


class BenchError(RuntimeError):
    pass


class MappingError(BenchError):
    """The CDL's devices cannot be paired one to one with the run netlist's by topology."""


# ---- stimulus patterns ------------------------------------------------------------------------

@dataclass(frozen=True)
class Pattern:
    """One kind's transient stimulus. ``data``/``clock``: (time ps, level) changes, the data
    starting at 0, the clock (if any) at 1; ``ones``/``zeros``: sample times where the output must
    be 1 / 0; ``delays``: figure -> [(meas name, cause pair, output sense, TD ps)]."""
    data: tuple
    clock: tuple | None
    stop: int
    ones: tuple
    zeros: tuple
    delays: dict
    window: tuple

    def figure_names(self) -> list[str]:
        return list(self.delays)


PATTERNS = {
    "latch": Pattern(
        data=((400, 1), (800, 0), (1000, 1), (1400, 0), (3000, 1), (3900, 0)),
        clock=((1200, 0), (2000, 1), (2800, 0), (3600, 1)),
        stop=4400,
        ones=(750, 1950, 3880), zeros=(350, 980, 2750, 3550, 4380),
        delays={"delay_ps": [("dq_r1", "data", "RISE", 300), ("dq_f1", "data", "FALL", 700),
                             ("dq_r2", "data", "RISE", 900), ("dq_f2", "data", "FALL", 3800)],
                "ck_to_q_ps": [("cq_f", "clock", "FALL", 1900), ("cq_r", "clock", "RISE", 3500)]},
        window=(400, 4400)),
    "buffer": Pattern(
        data=((300, 1), (700, 0), (900, 1), (1100, 0), (1300, 1), (1800, 0)),
        clock=None,
        stop=2200,
        ones=(670, 1070, 1770), zeros=(270, 870, 1270, 2170),
        delays={"delay_ps": [("aq_r1", "data", "RISE", 200), ("aq_f1", "data", "FALL", 600),
                             ("aq_r2", "data", "RISE", 800), ("aq_f2", "data", "FALL", 1000),
                             ("aq_r3", "data", "RISE", 1200), ("aq_f3", "data", "FALL", 1700)]},
        window=(300, 2200)),
}
DIFF_NODE = {"data": "ddf", "clock": "ckdf", "out": "qdf"}


def pattern(kind: str) -> Pattern:
    if kind not in PATTERNS:
        raise BenchError(f"no transient stimulus for kind {kind!r} (this bench drives {sorted(PATTERNS)})")
    return PATTERNS[kind]


# ---- netlists ------------------------------------------------------------------------------

def _join(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckt(text: str, cell: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of ``.SUBCKT cell`` in a SPICE/CDL text; a missing .ENDS is an error."""
    ports = None
    body: list[str] = []
    for s in _join(text):
        f = s.split()
        if not f:
            continue
        if f[0].upper() == ".SUBCKT" and len(f) > 1 and f[1] == cell:
            ports = [p for p in f[2:] if "=" not in p]
            continue
        if ports is not None:
            if f[0].upper() == ".ENDS":
                return ports, body
            body.append(s)
    if ports is None:
        raise BenchError(f"no .SUBCKT {cell}")
    raise BenchError(f".SUBCKT {cell} has no .ENDS (truncated)")


# Net names in the bench's copy of a netlist (this module's own rule; ngspice compares node names
# case-blind, so they are compared lower-cased):
# * 'gnd' (any case) -> GROUND_NET: ngspice takes 'gnd' as its ground node everywhere, even inside
#   a subcircuit, which would hide the cell's ground current;
# * a net that the extractor names by a number, '\$21' as klayout-pex writes it for a net without a
#   label, -> NUMBERED_PREFIX + the number ('pexn21'): '\' and '$' are no plain name characters
#   for ngspice ('$' can open an in-line comment), and '.meas' must address the node;
# * every other net keeps its name (lower-cased: 'NA' and 'na' are one net, as in SPICE).
# Two different nets of one netlist that come out under one name (say '\$21' beside a net already
# called 'pexn21', or 'gnd' beside 'cellgnd') are a clash, refused; so is a resulting name that
# is not a plain name (_SAFE_NET).
GROUND_NET = "cellgnd"
NUMBERED_PREFIX = "pexn"
_NUMBERED = re.compile(r"^\\\$(\d+)$")
_SAFE_NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def bench_net(net: str) -> str:
    """The name of one net in the bench's copy (rule above), lower-cased."""
    if net.lower() == "gnd":
        return GROUND_NET
    m = _NUMBERED.match(net)
    if m:
        return f"{NUMBERED_PREFIX}{int(m.group(1))}"
    return net.lower()


def ren(tok: str) -> str:
    """A pin or net name as the bench compares it (``bench_net``)."""
    return bench_net(tok)


def net_table(nets, where: str) -> dict[str, str]:
    """{net as written: its bench name} of every net of one netlist; a clash of two nets under one
    bench name, or a bench name that ngspice cannot address, is a BenchError."""
    out: dict[str, str] = {}
    by_new: dict[str, str] = {}
    for n in nets:
        if n in out:
            continue
        new = bench_net(n)
        if not _SAFE_NET.match(new):
            raise BenchError(f"{where}: net {n!r} has no name ngspice can address ({new!r})")
        old = by_new.get(new)
        if old is not None and old.lower() != n.lower():
            raise BenchError(f"{where}: nets {old!r} and {n!r} would both be named {new!r} in the bench: "
                             f"a clash of renamed names")
        by_new[new] = n
        out[n] = new
    return out


def element(s: str) -> tuple[str, list[str], list[str]] | None:
    """(name, nodes as written, rest) of one element line, the kit's subcircuit models called as
    X; None for a comment. R/C lines with a value: ``n1 n2 value``."""
    f = s.split()
    if not f or f[0].startswith("*"):
        return None
    eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
    model = f[eq - 1].lower() if eq >= 2 else ""
    name = f[0]
    if model in SUBCKT_MODELS:
        if not name.upper().startswith("X"):
            name = "X" + name
        return name, f[1:eq - 1], f[eq - 1:]
    if name[0].upper() in "RC":
        return name, f[1:3], f[3:]
    raise BenchError(f"an element this bench does not know: {s}")


def netlist_nets(ports: list[str], body: list[str]) -> list[str]:
    """Every net of a subcircuit as written: its ports, then the nodes of its elements."""
    nets = list(ports)
    for s in body:
        e = element(s)
        if e:
            nets += e[1]
    return nets


# ---- devices and their mapping by topology ----------------------------------------------------------
#
# The kit's devices that a mapping pairs, their terminals in the models' node order, the terminals
# that may be exchanged (a resistor's two ends), and the parameters that make their size (with the
# model's default where a netlist may leave one out). Parasitic R and C elements are not devices.
TERMS = {NPN: ("c", "b", "e", "s"), "rppd": ("1", "2", "s")}
SWAPPABLE = {"rppd": (0, 1)}
SIZE = {NPN: {"le": None, "we": None, "nx": 1.0, "m": 1.0},
        "rppd": {"w": None, "l": None, "b": 0.0, "m": 1.0}}
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_value(tok: str, where: str) -> float:
    """A SPICE number with its scale suffix (900n, 9e-07, 1.6u, 2meg)."""
    m = _NUMBER.match(tok.strip().lower())
    if not m:
        raise BenchError(f"{where}: {tok!r} is not a number")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


@dataclass(frozen=True)
class Device:
    name: str            # as written on its line (the line's first token)
    model: str           # lower case
    nets: tuple          # bench names (net_table), in TERMS order
    size: tuple          # ((parameter, value), ...) in SIZE order

    def terms(self) -> dict[str, str]:
        return dict(zip(TERMS[self.model], self.nets))

    def label(self) -> str:
        sz = " ".join(f"{k}={v:.4g}" for k, v in self.size)
        return f"{self.name} ({self.model} {sz}; " + ", ".join(f"{t}={n}" for t, n in self.terms().items()) + ")"


def devices(body: list[str], names: dict[str, str], where: str) -> list[Device]:
    """The kit devices (TERMS) of a subcircuit body, nets by their bench names."""
    out = []
    for s in body:
        f = s.split()
        if not f or f[0].startswith("*") or f[0].startswith("."):
            continue
        eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
        model = f[eq - 1].lower() if eq >= 2 else ""
        if model not in TERMS:
            continue
        nodes = f[1:eq - 1]
        if len(nodes) != len(TERMS[model]):
            raise BenchError(f"{where}: {f[0]} has {len(nodes)} nodes, {model} has {len(TERMS[model])} "
                             f"({' '.join(TERMS[model])})")
        params = {}
        for t in f[eq:]:
            k, _, v = t.partition("=")
            params[k.lower()] = v
        size = []
        for k, default in SIZE[model].items():
            if k in params:
                v = spice_value(params[k], f"{where}: {f[0]} {k}")
            elif default is not None:
                v = default
            else:
                raise BenchError(f"{where}: {f[0]} ({model}) has no {k}")
            size.append((k, float(f"{v:.6g}")))
        out.append(Device(f[0], model, tuple(names[n] for n in nodes), tuple(size)))
    return out


@dataclass
class Mapping:
    """The pairing of a reference's (the hand-written CDL's) devices and nets with a netlist's."""
    pairs: dict = field(default_factory=dict)     # CDL device name -> netlist Device
    nets: dict = field(default_factory=dict)      # CDL net -> netlist net (bench names)
    problems: list = field(default_factory=list)  # why devices stay unpaired, or a net paired two ways
    conflict: bool = False                        # a net was paired two ways: nothing here is trusted


def _orientations(r: Device, e: Device) -> list[list[int]]:
    """The ways of laying the netlist device's nodes on the CDL device's: one, or two for a
    resistor (its ends exchanged)."""
    idx = list(range(len(r.nets)))
    sw = SWAPPABLE.get(r.model)
    if not sw:
        return [idx]
    other = list(idx)
    other[sw[0]], other[sw[1]] = other[sw[1]], other[sw[0]]
    return [idx, other]


def _fits(r: Device, e: Device, o: list[int], m: Mapping, image: dict) -> bool:
    """Whether netlist device ``e`` laid on CDL device ``r`` by orientation ``o`` agrees with every
    net known so far: a known CDL net must meet its netlist net, an unknown one a netlist net that
    no CDL net holds yet."""
    for i, j in enumerate(o):
        a, b = r.nets[i], e.nets[j]
        if a in m.nets:
            if m.nets[a] != b:
                return False
        elif b in image:
            return False
    return True


def map_devices(ref: list[Device], run: list[Device], ports: list[str], where: str,
                partial: bool = False) -> Mapping:
    """Pair the CDL's devices with the netlist's by topology, starting from the ports (known by
    name on both sides; the names of inner nets are never compared). Repeatedly, in the CDL's
    device names' order: a CDL device whose known nets leave exactly one unpaired netlist device of
    the same model and size that agrees with them (``_fits``) is paired with it, and its other nets
    become known (a resistor's ends are exchangeable: it is paired once one orientation alone
    fits, or both give the same nets). Until nothing more is paired. A CDL device that no netlist
    device fits, candidates that stay equal (two or more), and a net paired two ways are problems,
    never guesses; the order of the netlist's lines plays no part (candidates are sets).

    ``partial`` (the tail looked for alone): devices without a candidate are set aside and the rest
    still paired; a net paired two ways stops the pairing (``conflict``). Otherwise the caller
    treats any problem as a failed mapping."""
    m = Mapping(nets={p: p for p in ports})
    image = {v: k for k, v in m.nets.items()}
    free = list(run)
    dead: set[str] = set()
    todo = sorted(ref, key=lambda d: d.name)
    progress = True
    while progress and not m.conflict:
        progress = False
        for r in todo:
            if r.name in m.pairs or r.name in dead:
                continue
            cands = []
            for e in free:
                if e.model != r.model or e.size != r.size:
                    continue
                fit = [o for o in _orientations(r, e) if _fits(r, e, o, m, image)]
                if fit:
                    cands.append((e, fit))
            if not cands:
                dead.add(r.name)
                m.problems.append(f"CDL device {r.label()} matches 0 devices of {where} of the same model "
                                  f"and size on its known nets")
                continue
            if len(cands) > 1:
                continue                                   # equal candidates so far: wait
            e, fit = cands[0]
            laid = {tuple((r.nets[i], e.nets[j]) for i, j in enumerate(o)) for o in fit}
            if len({frozenset(x) for x in laid}) > 1:
                continue                                   # a resistor between unknown nets: wait
            for a, b in sorted(laid)[0]:
                if a in m.nets and m.nets[a] != b:
                    m.problems.append(f"{where}: CDL net {a} paired with both {m.nets[a]} and {b} "
                                      f"(at {r.name} = {e.name})")
                    m.conflict = True
                elif a not in m.nets and b in image and image[b] != a:
                    m.problems.append(f"{where}: net {b} paired with both CDL nets {image[b]} and {a} "
                                      f"(at {r.name} = {e.name})")
                    m.conflict = True
                else:
                    m.nets[a], image[b] = b, a
                if m.conflict:
                    break
            if m.conflict:
                break
            m.pairs[r.name] = e
            free.remove(e)
            progress = True
    if not m.conflict:
        for r in todo:
            if r.name in m.pairs or r.name in dead:
                continue
            cands = [e.name for e in free if e.model == r.model and e.size == r.size
                     and any(_fits(r, e, o, m, image) for o in _orientations(r, e))]
            m.problems.append(f"CDL device {r.label()} matches {len(cands)} devices of {where} {cands}: "
                              f"equal candidates, not paired (never a guess)")
    return m


def _sides(ref_text: str, run_text: str, cell: str, view: str):
    """(CDL devices, netlist devices, the CDL's ports as bench names) of one cell; the netlist's
    ports must include the CDL's (by name)."""
    cdl_ports, cdl_body = subckt(ref_text, cell)
    run_ports, run_body = subckt(run_text, cell)
    cdl_names = net_table(netlist_nets(cdl_ports, cdl_body), f"{cell} CDL")
    run_names = net_table(netlist_nets(run_ports, run_body), f"{cell} {view} netlist")
    ports = [cdl_names[p] for p in cdl_ports]
    lacking = sorted(set(ports) - {run_names[p] for p in run_ports})
    if lacking:
        raise MappingError(f"{cell}: the {view} netlist lacks CDL ports {lacking}")
    ref = devices(cdl_body, cdl_names, f"{cell} CDL")
    run = devices(run_body, run_names, f"{cell} {view} netlist")
    return ref, run, ports


def device_map(ref_text: str, run_text: str, cell: str, view: str) -> dict[str, dict]:
    """{CDL npn13G2 name: {"instance": its name in the run netlist, "nets": {c, b, e} there (bench
    names), "cdl_nets": {c, b, e} in the CDL}}: every device of the CDL paired one to one with the
    view's netlist by topology (``map_devices``); any problem, or another count of devices of a
    model, is a MappingError."""
    ref, run, ports = _sides(ref_text, run_text, cell, view)
    if not any(d.model == NPN for d in ref):
        raise MappingError(f"{cell}: no npn13G2 in its CDL")
    for model in sorted(TERMS):
        nr, nn = sum(d.model == model for d in ref), sum(d.model == model for d in run)
        if nr != nn:
            label = "npn13G2" if model == NPN else model
            raise MappingError(f"{cell}: {nn} {label} in the {view} netlist, {nr} in the CDL")
    m = map_devices(ref, run, ports, f"the {view} netlist")
    if m.problems:
        raise MappingError(f"{cell}: " + "; ".join(m.problems))
    if len({e.name for e in m.pairs.values()}) != len(m.pairs) or len(m.pairs) != len(ref):
        raise MappingError(f"{cell}: the devices are not paired one to one")
    out = {}
    for r in ref:
        if r.model != NPN:
            continue
        e = m.pairs[r.name]
        out[r.name] = {"instance": e.name, "nets": dict(zip("cbe", e.nets[:3])),
                       "cdl_nets": dict(zip("cbe", r.nets[:3]))}
    return out


def find_device(ref_text: str, run_text: str, cell: str, view: str, name: str) -> str:
    """The run netlist's instance of one CDL npn13G2 (the tail), looked for alone: the pairing by
    topology (``map_devices``, partial), which sets aside devices that have no candidate; the tail
    unpaired, or a net paired two ways, is an error."""
    ref, run, ports = _sides(ref_text, run_text, cell, view)
    if not any(d.name == name and d.model == NPN for d in ref):
        raise BenchError(f"{cell}: stated tail device {name} is not an npn13G2 of its CDL")
    m = map_devices(ref, run, ports, f"the {view} netlist", partial=True)
    if m.conflict or name not in m.pairs:
        raise BenchError(f"{cell}: tail device {name} cannot be found in the {view} netlist by topology: "
                         + "; ".join(p for p in m.problems if not m.conflict or "paired with both" in p))
    return m.pairs[name].name


# ---- the bench's cells --------------------------------------------------------------------------

@dataclass
class Part:
    """One cell placed in the bench: its description, the files read, the prepared subcircuit,
    its ports and their bench nodes, its npn13G2 by CDL name."""
    cell: cellreg.Cell
    inst: str
    conn: dict                       # lower-case pin -> bench node
    prefix: str
    netlist: Path
    ports: list[str] = field(default_factory=list)
    nodes: list[str] = field(default_factory=list)
    text: str = ""
    devices: dict = field(default_factory=dict)
    mapping_error: str | None = None

    def node_of(self, net: str) -> str:
        """The bench node of one of the cell's nets (its bench name): a port's node, else
        ngspice's x<inst>.<net>."""
        n = net.lower()
        by_port = {p.lower(): nd for p, nd in zip(self.ports, self.nodes)}
        return by_port.get(n, f"x{self.inst.lower()}.{n}")


def signal_node(pin: str) -> str:
    return "s_" + pin.lower()


def netlist_path(c: cellreg.Cell, view: str, pex_dir: Path | None) -> Path:
    if view == "pre":
        return c.cdl
    if view == "pex":
        if pex_dir is None:
            raise BenchError("the pex view needs the extracted netlists' folder")
        return Path(pex_dir) / c.name / f"{c.name}.pex.spice"
    raise BenchError(f"unknown view {view}")


def read(p: Path, what: str) -> str:
    if not p.is_file():
        raise BenchError(f"missing {what} {p}")
    return p.read_text()


def place(c: cellreg.Cell, inst: str, conn: dict, prefix: str, view: str, pex_dir: Path | None,
          tail: str | None = None) -> Part:
    """Read the cell's netlist of the view, name its nets for the bench (``net_table``), connect
    its ports by name, map its npn13G2 to the CDL's by topology and (``tail``: a CDL device name)
    insert the tail-current source at that device's emitter."""
    part = Part(c, inst, conn, prefix, netlist_path(c, view, pex_dir))
    run_text = read(part.netlist, "netlist")
    ref_text = read(c.cdl, "CDL")
    ports, body = subckt(run_text, c.name)
    cdl_ports, cdl_body = subckt(ref_text, c.name)
    names = net_table(netlist_nets(ports, body), f"{c.name} {view} netlist")
    cdl_names = net_table(netlist_nets(cdl_ports, cdl_body), f"{c.name} CDL")
    cdl_ports_l = {cdl_names[p] for p in cdl_ports}
    cdl_nets = set(cdl_names.values())
    part.ports = [names[p] for p in ports]
    seen = set()
    for key in part.ports:
        if key in cdl_ports_l:
            pin = next((q for q in c.pins if ren(q) == key), None)
            if pin is None:
                raise BenchError(f"{c.name}: CDL port {key} has no pin in cell.yaml")
            part.nodes.append(conn[pin.lower()])
            seen.add(key)
        elif key in cdl_nets:
            # an extractor may make a labelled internal net a port: it keeps a node of its own
            part.nodes.append(f"{prefix}_{key}")
        else:
            raise BenchError(f"{c.name}: port {key} of the {view} netlist is neither a CDL port nor a CDL net")
    if cdl_ports_l - seen:
        raise BenchError(f"{c.name}: the {view} netlist lacks CDL ports {sorted(cdl_ports_l - seen)}")
    pins_l = {ren(q) for q in c.pins}
    if pins_l != cdl_ports_l:
        raise BenchError(f"{c.name}: cell.yaml pins {sorted(pins_l)} differ from the CDL ports {sorted(cdl_ports_l)}")
    try:
        part.devices = device_map(ref_text, run_text, c.name, view)
    except MappingError as exc:
        part.mapping_error = str(exc)       # no headroom figures; the tail is still looked for alone
    for d in part.devices.values():
        d["nodes"] = {t: part.node_of(n) for t, n in d["nets"].items()}
    tail_inst = find_device(ref_text, run_text, c.name, view, tail) if tail else None
    lines, done = [], False
    for s in body:
        e = element(s)
        if e is None:
            continue
        name, nodes, rest = e
        nodes = [names[n] for n in nodes]
        if tail_inst is not None and s.split()[0] == tail_inst:
            if done:
                raise BenchError(f"{c.name}: two lines of device {tail_inst}")
            emitter = nodes[TERMS[NPN].index("e")]
            probe = f"xtp_{emitter}"
            if probe in names.values():
                raise BenchError(f"{c.name}: the tail probe's node {probe} is a net of the {view} netlist")
            nodes[TERMS[NPN].index("e")] = probe
            lines.append(" ".join([name, *nodes, *rest]))
            lines.append(f"{TAIL_SOURCE} {probe} {emitter} DC 0")
            done = True
            continue
        lines.append(" ".join([name, *nodes, *rest]))
    if tail_inst is not None and not done:
        raise BenchError(f"{c.name}: tail device line {tail_inst} not found")
    part.text = "\n".join([f".SUBCKT {c.name} " + " ".join(part.ports), *lines, f".ENDS {c.name}"])
    return part


@dataclass
class Setup:
    cell: cellreg.Cell               # the cell under test
    logic: Part
    bias: Part | None
    state: dict
    view: str

    @property
    def parts(self) -> list[Part]:
        return [p for p in (self.logic, self.bias) if p is not None]

    def inputs(self) -> list[str]:
        files = [CONDITIONS, config.SPEC_FILE, config.TEMPLATE_FILE]
        for p in self.parts:
            files += [p.netlist, p.cell.cdl, p.cell.folder / "cell.yaml"]
        return sorted({str(Path(f).resolve()) for f in files})


def stated_state(logic: cellreg.Cell) -> dict:
    h = config.template().get("headroom")
    e = h.get(logic.name) if isinstance(h, dict) else None
    if not isinstance(e, dict) or not isinstance(e.get("state"), dict):
        raise BenchError(f"the slice template states no static state for {logic.name} (headroom.{logic.name}.state)")
    return dict(e["state"])


def setup(cell: str, view: str, pex_dir: Path | None, cells_dir: Path | None = None,
          state: dict | None = None) -> Setup:
    c = cellreg.get(cell, cells_dir)
    if c.kind in LOGIC_KINDS:
        logic = c
    elif c.kind in DC_KINDS:
        probe = (c.tests.get("dc") or {}).get("probe")
        if not probe:
            raise BenchError(f"{c.folder / 'cell.yaml'}: a cell without logic names its probe (tests.dc.probe)")
        logic = cellreg.get(probe, cells_dir)
        if logic.bias != c.name:
            raise BenchError(f"{c.name}'s probe {probe} is biased by {logic.bias}, not by {c.name}")
        if logic.kind not in LOGIC_KINDS:
            raise BenchError(f"{c.name}'s probe {probe} is of kind {logic.kind}, not one of {LOGIC_KINDS}")
    else:
        raise BenchError(f"{cell} is of kind {c.kind}: this bench handles {LOGIC_KINDS + DC_KINDS}")
    tail = logic.stated.get("tail_device")
    if not tail:
        raise BenchError(f"{logic.folder / 'cell.yaml'}: no stated tail_device")
    lconn = {}
    for pin, d in logic.pins.items():
        role = d["role"]
        lconn[pin.lower()] = {"supply": "vccl", "ground": "gndl", "bias_in": "vbias"}.get(role) or signal_node(pin)
        if role in ("bias_out",):
            raise BenchError(f"{logic.name}: a logic cell with a bias_out pin ({pin}) is not benched here")
    lpart = place(logic, LOGIC_INST, lconn, "l", view, pex_dir, tail=tail)
    bpart = None
    if logic.pins_of("bias_in"):
        if not logic.bias:
            raise BenchError(f"{logic.name}: has a bias_in pin but names no bias cell")
        bc = cellreg.get(logic.bias, cells_dir)
        bconn = {}
        for pin, d in bc.pins.items():
            role = d["role"]
            if role not in ("supply", "ground", "bias_out"):
                raise BenchError(f"{bc.name}: pin {pin} of role {role}: a bias cell has supply, ground "
                                 f"and bias_out pins only")
            bconn[pin.lower()] = {"supply": "vccb", "ground": "gndb", "bias_out": "vbias"}[role]
        bpart = place(bc, BIAS_INST, bconn, "b", view, pex_dir)
    st = dict(state) if state is not None else stated_state(logic)
    pairs = input_pairs(logic)
    want = {p.true for _, p in pairs}
    if set(st) != want:
        raise BenchError(f"{logic.name}: the stated state {st} does not set exactly the input pairs' "
                         f"true pins {sorted(want)}")
    return Setup(c, lpart, bpart, st, view)


def input_pairs(c: cellreg.Cell) -> list[tuple[str, cellreg.Pair]]:
    return [(r, p) for r in ("data", "clock") if (p := c.pair(r)) is not None]


# ---- decks -----------------------------------------------------------------------------------

def conditions() -> dict:
    if not CONDITIONS.is_file():
        raise BenchError(f"missing bench conditions {CONDITIONS}")
    c = yaml.safe_load(CONDITIONS.read_text())
    d = c["drivers"]
    return {"swing": float(d["input_swing_v"]), "edge_ps": float(d["edge_ps"]),
            "sink_ua": float(d["follower_sink_ua"]), "follower": d["follower"],
            "load_ff": float(c["load_ff"])}


def header(corner: str) -> list[str]:
    c = config.corner(corner)
    return [f"* lode-slice independent bench, corner {corner}",
            f".lib cornerHBT.lib {c['hbt']}", f".lib cornerRES.lib {c['res']}",
            f".temp {c['temp_c']}", ".options savecurrents=0"]


def pwl(edges, first: int, hi: float, lo: float, edge_ps: float) -> str:
    lv = lambda b: hi if b else lo  # noqa: E731
    pts = [(0.0, lv(first))]
    cur = first
    for t, b in edges:
        if b == cur:
            raise BenchError(f"stimulus: edge at {t} ps does not change the level")
        pts += [(t - edge_ps / 2, lv(cur)), (t + edge_ps / 2, lv(b))]
        cur = b
    return "PWL(" + " ".join(f"{t:.3f}p {v:.6f}" for t, v in pts) + ")"


def fold(fn: str, names: list[str]) -> str:
    e = names[0]
    for n in names[1:]:
        e = f"{fn}({e},{n})"
    return e


def meas_block(p: Pattern) -> list[str]:
    """The .meas statements of a transient with pattern ``p``. Nodes: q, qb (the output pair at
    the pins) and the B-source differences qdf, ddf, ckdf."""
    m = []
    for i, t in enumerate(p.ones):
        m += [f".meas tran q1_{i} FIND v(q) AT={t}p", f".meas tran qb1_{i} FIND v(qb) AT={t}p",
              f".meas tran df1_{i} FIND v(qdf) AT={t}p"]
    for i, t in enumerate(p.zeros):
        m += [f".meas tran q0_{i} FIND v(q) AT={t}p", f".meas tran qb0_{i} FIND v(qb) AT={t}p",
              f".meas tran df0_{i} FIND v(qdf) AT={t}p"]
    n1, n0 = range(len(p.ones)), range(len(p.zeros))
    m += [
        f".meas tran q_hi_min PARAM='{fold('min', [f'q1_{i}' for i in n1])}'",
        f".meas tran q_lo_max PARAM='{fold('max', [f'q0_{i}' for i in n0])}'",
        f".meas tran qb_hi_min PARAM='{fold('min', [f'qb0_{i}' for i in n0])}'",
        f".meas tran qb_lo_max PARAM='{fold('max', [f'qb1_{i}' for i in n1])}'",
        ".meas tran se_q PARAM='q_hi_min-q_lo_max'",
        ".meas tran se_qb PARAM='qb_hi_min-qb_lo_max'",
        ".meas tran se_least PARAM='min(se_q,se_qb)'",
        f".meas tran diff_pp PARAM='{fold('min', [f'df1_{i}' for i in n1])}-{fold('max', [f'df0_{i}' for i in n0])}'",
    ]
    for fig, ms in p.delays.items():
        for name, cause, sense, td in ms:
            trig = sense if cause == "data" else "RISE"          # a clock change starts at a rising edge
            m.append(f".meas tran {name} TRIG v({DIFF_NODE[cause]}) VAL=0 {trig}=1 TD={td}p "
                     f"TARG v(qdf) VAL=0 {sense}=1 TD={td}p")
        m.append(f".meas tran {worst_name(fig)} PARAM='{fold('max', [n for n, *_ in ms])}'")
        m.append(f".meas tran {least_name(fig)} PARAM='{fold('min', [n for n, *_ in ms])}'")
    a, b = p.window
    m.append(f".meas tran i_vl_avg AVG i(vl) FROM={a}p TO={b}p")
    return m


def worst_name(fig: str) -> str:
    return fig.removesuffix("_ps") + "_worst"


def least_name(fig: str) -> str:
    return fig.removesuffix("_ps") + "_least"


def tran_names(p: Pattern) -> list[str]:
    out = ["se_q", "se_qb", "se_least", "diff_pp", "q_hi_min", "q_lo_max", "qb_hi_min", "qb_lo_max"]
    for fig, ms in p.delays.items():
        out += [n for n, *_ in ms] + [worst_name(fig), least_name(fig)]
    return out + ["i_vl_avg"]


DC_NAMES = ["i_tail", "i_gl", "i_vl", "i_vb", "i_gb"]


def meas_name(q: str, cell: str, dev: str) -> str:
    return f"h{q}_{cell}_{dev}".lower()


def headroom_meas(hn: dict[str, dict]) -> tuple[list[str], list[str], list[str]]:
    """(.save vectors, .meas dc lines, measurement names) of every device's Vce and Vbc;
    ``hn``: {cell: {device: {"nodes": {c, b, e}}}}."""
    save, meas, names = set(), [], []
    for cell, devs in hn.items():
        for dev, d in devs.items():
            v = {}
            for t in ("c", "b", "e"):
                n = meas_name(f"v{t}", cell, dev)
                save.add(f"v({d['nodes'][t]})")
                meas.append(f".meas dc {n} FIND v({d['nodes'][t]}) AT=0")
                v[t] = n
                names.append(n)
            meas.append(f".meas dc {meas_name('vce', cell, dev)} PARAM='{v['c']}-{v['e']}'")
            meas.append(f".meas dc {meas_name('vbc', cell, dev)} PARAM='{v['b']}-{v['c']}'")
            names += [meas_name("vce", cell, dev), meas_name("vbc", cell, dev)]
    return sorted(save), meas, names


def headroom_nodes(s: Setup) -> dict[str, dict]:
    return {p.cell.name: p.devices for p in s.parts if p.devices}


def circuit(s: Setup, corner: str, dc: bool) -> list[str]:
    """Supplies, both cells, loads, the input drivers and the difference nodes."""
    vcc = config.cml_supply(corner)
    k = conditions()
    f = k["follower"]
    fol = f"npn13G2 le={f['le']} we={f['we']} Nx={f['Nx']}"
    hi, lo = vcc, vcc - k["swing"]
    lg = s.logic
    lines = [p.text for p in s.parts]
    lines += [f"VL vccl 0 DC {vcc}", f"VB vccb 0 DC {vcc}", f"VF vccf 0 DC {vcc}",
              "VGL gndl 0 DC 0", "VGB gndb 0 DC 0"]
    for p in s.parts:
        lines.append(f"X{p.inst} " + " ".join(p.nodes) + f" {p.cell.name}")
    out = lg.cell.pair("out")
    if out is None:
        raise BenchError(f"{lg.cell.name}: no output pair")
    lines += [f"CLQ {signal_node(out.true)} gndl {k['load_ff']}f",
              f"CLQB {signal_node(out.comp)} gndl {k['load_ff']}f",
              f"BQ q 0 V=v({signal_node(out.true)})", f"BQB qb 0 V=v({signal_node(out.comp)})",
              "BQDF qdf 0 V=v(q)-v(qb)"]
    pat = None if dc else pattern(lg.cell.kind)
    for role, pr in input_pairs(lg.cell):
        if dc:
            x = int(s.state[pr.true])
            wt, wc = f"DC {hi if x else lo}", f"DC {lo if x else hi}"
        else:
            ev = pat.data if role == "data" else pat.clock
            if ev is None:
                raise BenchError(f"{lg.cell.name}: a {role} pair, which the {lg.cell.kind} pattern does not drive")
            first = 0 if role == "data" else 1
            wt = pwl(ev, first, hi, lo, k["edge_ps"])
            wc = pwl([(t, 1 - b) for t, b in ev], 1 - first, hi, lo, k["edge_ps"])
        for pin, w in ((pr.true, wt), (pr.comp, wc)):
            n = signal_node(pin)
            if pr.level == 1:
                lines.append(f"VS{pin} {n} 0 {w}")
            elif pr.level == 2:
                lines += [f"VS{pin} {n}_i 0 {w}", f"XF{pin} vccf {n}_i {n} 0 {fol}",
                          f"IF{pin} {n} 0 DC {k['sink_ua']}u"]
            else:
                raise BenchError(f"{lg.cell.name}: input pin {pin} at level {pr.level}")
        lines.append(f"B{DIFF_NODE[role].upper()} {DIFF_NODE[role]} 0 "
                     f"V=v({signal_node(pr.true)})-v({signal_node(pr.comp)})")
    if not dc and pat.clock is not None and lg.cell.pair("clock") is None:
        raise BenchError(f"{lg.cell.name}: the {lg.cell.kind} pattern drives a clock the cell lacks")
    return lines


def tail_vector() -> str:
    return f"i(v.x{LOGIC_INST.lower()}.{TAIL_SOURCE.lower()})"


def tran_deck(s: Setup, corner: str) -> str:
    p = pattern(s.logic.cell.kind)
    nodes = ["q", "qb", "qdf"] + [DIFF_NODE[r] for r, _ in input_pairs(s.logic.cell)]
    return "\n".join(header(corner) + circuit(s, corner, dc=False) + [
        ".save " + " ".join(f"v({n})" for n in nodes) + " i(vl)",
        f".tran 1p {p.stop}p 0 1p", *meas_block(p), ".end", ""])


def dc_deck(s: Setup, corner: str) -> str:
    save, hmeas, _ = headroom_meas(headroom_nodes(s))
    return "\n".join(header(corner) + circuit(s, corner, dc=True) + [
        "VDUM ndum 0 DC 0", "RDUM ndum 0 1k",
        f".save i(vgl) i(vl) i(vb) i(vgb) {tail_vector()} " + " ".join(save),
        ".dc VDUM -1 1 1",
        f".meas dc i_tail FIND {tail_vector()} AT=0",
        ".meas dc i_gl FIND i(vgl) AT=0", ".meas dc i_vl FIND i(vl) AT=0",
        ".meas dc i_vb FIND i(vb) AT=0", ".meas dc i_gb FIND i(vgb) AT=0", *hmeas, ".end", ""])


# ---- running ---------------------------------------------------------------------------------

_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)


class MissingMeasurements(BenchError):
    def __init__(self, msg: str, got: dict[str, float], missing: list[str]):
        super().__init__(msg)
        self.got, self.missing = got, missing


def run_deck(text: str, folder: Path, names: list[str]) -> dict[str, float]:
    """Run one deck in ngspice (batch, one thread) in ``folder`` beside a copy of the kit's
    .spiceinit; return the named measurements, each of which must be there (else
    MissingMeasurements, which carries the ones that were found)."""
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    kit = config.kit_dir()
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"missing the kit's .spiceinit {init}")
    # the kit's start-up script, then one thread for this run
    (folder / ".spiceinit").write_text(init.read_text().rstrip("\n") + "\nset num_threads=1\n")
    deck = folder / "deck.cir"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(config.pdk_root()), OMP_NUM_THREADS="1")
    r = subprocess.run([exe, "-b", "deck.cir"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    got = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(r.stdout)}
    missing = [n for n in names if n not in got]
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
        raise BenchError(f"ngspice in {folder}: exit {r.returncode}\n{tail}")
    if missing:
        raise MissingMeasurements(f"ngspice in {folder}: missing measurements {missing} (see ngspice.log)",
                                  {n: got[n] for n in names if n in got}, missing)
    return {n: got[n] for n in names}


def figures(s: Setup, tr: dict[str, float], dc: dict[str, float], vcc: float) -> dict:
    """The figures of the cell under test, named as its measured table's columns (and their least
    values beside the worst); a figure whose measurement is missing, or whose deck was not run,
    is None."""
    def g(d, k, scale):
        return d[k] * scale if k in d else None
    tail = g(dc, "i_tail", 1e6)
    if s.cell.kind in DC_KINDS:
        return {"tail_current_ua": tail, "power_mw": g(dc, "i_vb", -vcc * 1e3),
                "probe_ground_current_ua": g(dc, "i_gl", 1e6)}
    out = {
        "swing_se_mv": g(tr, "se_least", 1e3),
        "swing_diff_mv": g(tr, "diff_pp", 1e3),
        "swing_se_q_mv": g(tr, "se_q", 1e3), "swing_se_qb_mv": g(tr, "se_qb", 1e3),
        "tail_current_ua": tail,
        "ground_current_ua": g(dc, "i_gl", 1e6),
        "power_mw": g(tr, "i_vl_avg", -vcc * 1e3),
        "bias_power_mw": g(dc, "i_vb", -vcc * 1e3) if s.bias is not None else None,
    }
    for fig in pattern(s.cell.kind).delays:
        out[fig] = g(tr, worst_name(fig), 1 / PS)
        out[fig.removesuffix("_ps") + "_least_ps"] = g(tr, least_name(fig), 1 / PS)
    return out


def headroom_figures(dc: dict[str, float], hn: dict[str, dict]) -> dict:
    """{cell: {device: {vce, vbc (V; None if not measured), instance, nets, nodes}}}."""
    out: dict = {}
    for cell, devs in hn.items():
        for dev, d in devs.items():
            out.setdefault(cell, {})[dev] = {
                "vce": dc.get(meas_name("vce", cell, dev)), "vbc": dc.get(meas_name("vbc", cell, dev)),
                "instance": d["instance"], "nets": d["nets"], "nodes": d["nodes"]}
    return out


def run(cell: str, corner: str, view: str, pex_dir: Path | None, out: Path, dc_only: bool = False,
        cells_dir: Path | None = None) -> dict:
    """The decks of one corner (the DC deck alone with ``dc_only`` or for a cell without logic).
    Writes bench_<corner>.json even when some measurements are missing (their figures None,
    listed under "missing"): the gate fails those figures and still reads the others."""
    config.corner(corner)
    vcc = config.cml_supply(corner)
    s = setup(cell, view, pex_dir, cells_dir)
    missing = [f"headroom of {p.cell.name}: {p.mapping_error}" for p in s.parts if p.mapping_error]
    _, _, hnames = headroom_meas(headroom_nodes(s))
    meas: dict = {"tran": {}, "dc": {}}
    decks = []
    if not dc_only and s.cell.kind in LOGIC_KINDS:
        decks.append(("tran", tran_deck(s, corner), tran_names(pattern(s.cell.kind))))
    decks.append(("dc", dc_deck(s, corner), DC_NAMES + hnames))
    for kind, text, names in decks:
        try:
            meas[kind] = run_deck(text, out / f"{kind}_{corner}", names)
        except MissingMeasurements as exc:
            meas[kind] = exc.got
            missing += [f"{kind}:{n}" for n in exc.missing]
    res = {"cell": cell, "kind": s.cell.kind, "corner": corner, "view": view, "vcc_v": vcc,
           "bench_cells": {"logic": s.logic.cell.name, "bias": s.bias.cell.name if s.bias else None},
           "state": s.state, "missing": missing, "decks": [k for k, _, _ in decks],
           "figures": figures(s, meas["tran"], meas["dc"], vcc),
           "headroom": headroom_figures(meas["dc"], headroom_nodes(s)), "meas": meas,
           "inputs": s.inputs()}
    out.mkdir(parents=True, exist_ok=True)
    (out / f"bench_{corner}.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="tests/bench_independent/bench.py")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--view", choices=["pex", "pre"], default="pex")
    ap.add_argument("--pex-dir", type=Path, default=config.BUILD / "pex")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--dc-only", action="store_true",
                    help="run the DC deck alone (tail current, supply currents, headroom)")
    a = ap.parse_args(argv)
    try:
        a.out.mkdir(parents=True, exist_ok=True)
        r = run(a.cell, a.corner, a.view, a.pex_dir, a.out, a.dc_only)
    except (BenchError, config.ConfigError, cellreg.CellError, KeyError, OSError) as exc:
        print(f"bench_independent: error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(json.dumps(r["figures"], indent=1, sort_keys=True))
    if r["missing"]:
        print(f"bench_independent: missing measurements {r['missing']}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
