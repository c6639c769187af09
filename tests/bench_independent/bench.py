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
the bench's logic cell when it has logic (kind latch, buffer or divider); a cell without logic (kind dc) is
benched as the bias cell of its probe (``tests.dc.probe``), the probe being the logic cell. The
logic cell's bias_in pin is driven by its bias cell's bias_out pin (``bias:``). Separate supplies VL
(logic cell), VB (bias cell) and VF (bench followers), each at the corner's CML supply; the two
cells' grounds return through 0 V sources VGL and VGB. Each differential input pair (roles data,
clock) swings between VCC (1) and VCC - input_swing (0): a level-1 pair from ideal sources at the
pins, a level-2 pair from ideal level-1 sources through the bench's own emitter followers
(npn13G2 of bench.yaml's size, an ideal sink of follower_sink_ua each). Each output pin (roles out,
out_b) is loaded by load_ff to the logic cell's ground. B sources form the differences of the data
pair (``ddf``), clock pair (``ckdf``) and output pair (``qdf``) at the logic cell's pins. An input
pair that the cell's description drives through a cell (``drivers:``, the divider's clock through
cml_buf) is driven so: the bench's level-1 sources on that buffer's data pair, its output pair on
the pins, biased from the same line, on a supply of its own (VX, VGX); ``ckdf`` is then read at
the driven cell's pins, after the buffer.

Hand-written CDL: read flat by this module's own reader (``cdl_flat``): a cell of cells
(cml_div2's ``.INCLUDE ../cml_latch/cml_latch.cdl`` and its calls XM, XS) becomes one subcircuit
whose devices are named <device>_<instance without X> (QT_S) and inner nets <net>_<instance>.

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

Static states: every state the slice template states for the cell under test
(``headroom.<cell>.states``: each input pair's true-pin level and, where the cell holds, each
held net's level, by CDL net name), else its one ``headroom.<logic>.state``; the first is the DC
point of the figures. A held state is led into by a DC sweep of the bench's own: a current sink of
KICK_UA x k on each net stated 0 (inside the bench's copy of the logic cell, the net found by the
device pairing below), k from 1 to 0 in KICK_STEPS steps; read at k = 0 (no sink current), and
checked: each net stated 1 above each net stated 0, else that state's headroom is left out
(listed as missing). DC point: the first state's input levels, from the bench's own drivers. There it measures the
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

divider (clock pair only, through its driver; clock period 500 ps, starting low; Q forced to 1 by a
START_KICK_UA sink on QB until 150 ps; every rising edge toggles Q)::

  0      CK=0: master transparent, slave holds Q=1     sample Q=1 at 385
  400+500k (k=0..5)  CK rises: CK->Q #k (k>=1 counted: Q falls for even k, rises for odd k)
  650+500k           CK falls (Q holds)                 samples 15 ps before every edge ... end 3400
  The edge sense (``edge_meas``): Q-QB 15 ps before each rising and falling source edge and at the
  end; ``output_edge`` 'rising' where it flips across every rising edge and holds across every
  falling one (each product of the two samples beyond 0.01 V^2), 'falling' the reverse.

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
* ck_to_q_ps (a latch): worst of the rising clock edges that move Q (one makes Q fall, one rise),
  from the 0 crossing of CK-CKB at the cell's pins; least beside it; a divider's CK->Q is its
  delay_ps, the worst of its counted rising edges, with output_edge beside it;
* max_toggle_ghz (divider, ``--rate``): its own search (``rate_search``); power_at_rate_mw
  (divider, ``--power-at-ghz F``): the divider's own supply power in one sine run at F;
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
LOGIC_KINDS = ("latch", "buffer", "divider")   # kinds this bench can drive with a transient
DC_KINDS = ("dc",)                       # kinds benched as the bias cell of their probe
LOGIC_INST, BIAS_INST, DRIVER_INST = "LOGIC", "BIAS", "DRV"
TAIL_SOURCE = "VXTAIL"


class BenchError(RuntimeError):
    pass


class MappingError(BenchError):
    """The CDL's devices cannot be paired one to one with the run netlist's by topology."""


# ---- stimulus patterns ------------------------------------------------------------------------

@dataclass(frozen=True)
class Pattern:
    """One kind's transient stimulus. ``data``/``clock``: (time ps, level) changes, the data
    starting at 0, the clock (if any) at ``clock_first``; ``ones``/``zeros``: sample times where
    the output must be 1 / 0; ``delays``: figure -> [(meas name, cause pair, output sense, TD ps)];
    ``start_out``: the output pair's level forced at the start (a current sink on the pin that is
    to be low, from 0 to ``kick_ps``; None: no force); ``edges``: (rising, falling) source times
    of each clock period whose output change the edge-sense check reads (divider)."""
    data: tuple
    clock: tuple | None
    stop: int
    ones: tuple
    zeros: tuple
    delays: dict
    window: tuple
    clock_first: int = 1
    start_out: int | None = None
    kick_ps: int = 0
    edges: tuple = ()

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
    # divider: its own clock of 500 ps (the characterization's is 400 ps), starting low (master
    # transparent, slave holding Q = 1, forced by a sink on QB until 150 ps); six rising edges,
    # each toggling Q; samples 15 ps before every source edge. CK->Q is measured at the last five
    # (three rises, two falls of Q): the first, from the DC start, is the start's history (1.1 ps
    # longer at typ than the others)
    "divider": Pattern(
        data=(),
        clock=tuple((t, b) for k in range(6) for t, b in ((400 + 500 * k, 1), (650 + 500 * k, 0))),
        stop=3400,
        ones=(385, 1135, 1385, 2135, 2385, 3135, 3385), zeros=(635, 885, 1635, 1885, 2635, 2885),
        delays={"delay_ps": [(f"cq{k}", "clock", "FALL" if k % 2 == 0 else "RISE", 300 + 500 * k)
                             for k in range(1, 6)]},
        window=(400, 3400), clock_first=0, start_out=1, kick_ps=150,
        edges=tuple((400 + 500 * k, 650 + 500 * k) for k in range(6))),
}
SAMPLE_BEFORE_PS = 15       # the edge-sense samples: this long before each source edge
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


# ---- the hand-written CDL, flattened (this module's own reader) ---------------------------------
#
# A cell built of other cells (cml_div2: two cml_latch) has a hierarchical CDL that .INCLUDEs the
# other cells' CDL (a path relative to the including file). The bench reads it flat: each call
# X<inst> <nets> <subckt> of a subcircuit defined in the text is replaced by that subcircuit's
# devices, each named <device>_<inst> (the instance's name without its X: QT of XS is QT_S), its
# inner nets <net>_<inst>, its ports the caller's nets. A cell without calls reads as written.

def cdl_sources(path: Path, seen: tuple = ()) -> tuple[str, list[Path]]:
    """(the CDL text with each .INCLUDE replaced by the included file's text, the files read)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing CDL {path}")
    if path.resolve() in seen:
        raise BenchError(f"{path}: .INCLUDE cycle")
    out, files = [], [path]
    for raw in path.read_text().splitlines():
        f = raw.split()
        if f and f[0].lower() == ".include":
            if len(f) != 2:
                raise BenchError(f"{path}: .INCLUDE takes one file: {raw.strip()}")
            inc = (path.parent / f[1].strip("'\"")).resolve()
            if inc in [x.resolve() for x in files]:
                continue
            text, more = cdl_sources(inc, seen + (path.resolve(),))
            out.append(text)
            files += [m for m in more if m.resolve() not in [x.resolve() for x in files]]
            continue
        out.append(raw)
    return "\n".join(out) + "\n", files


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """{name lower-cased: (ports, body lines)} of every complete .SUBCKT of a text."""
    out, cur = {}, None
    for s in _join(text):
        f = s.split()
        if not f:
            continue
        if f[0].upper() == ".SUBCKT" and len(f) > 1:
            cur = (f[1].lower(), [p for p in f[2:] if "=" not in p], [])
        elif f[0].upper() == ".ENDS" and cur is not None:
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(s)
    return out


def _flatten(defs: dict, cell: str, conn: dict[str, str], tag: str, depth: int) -> list[str]:
    """The device lines of ``cell`` with its ports on ``conn`` (lower-cased port -> net), names
    and inner nets suffixed by ``tag``."""
    if depth > 8:
        raise BenchError(f"CDL: subcircuits nested deeper than 8 at {cell} (a cycle?)")
    ports, body = defs[cell.lower()]
    out = []
    for s in body:
        f = s.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].startswith("."):
            raise BenchError(f"CDL {cell}: a line this reader does not know: {s}")
        eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
        net = lambda n: conn.get(n.lower(), f"{n}{tag}")  # noqa: E731
        if f[0][0].upper() == "X" and eq == len(f) and len(f) > 2 and f[-1].lower() in defs:
            sub_ports = defs[f[-1].lower()][0]
            nodes = f[1:-1]
            if len(nodes) != len(sub_ports):
                raise BenchError(f"CDL {cell}: {f[0]} gives {len(nodes)} nets to {f[-1]}'s {len(sub_ports)} ports")
            sub = {p.lower(): net(n) for p, n in zip(sub_ports, nodes)}
            out += _flatten(defs, f[-1], sub, f"_{f[0][1:]}{tag}", depth + 1)
            continue
        model = f[eq - 1].lower() if eq >= 2 else ""
        if model not in SUBCKT_MODELS and f[0][0].upper() not in "RC":
            raise BenchError(f"CDL {cell}: an element this reader does not know: {s}")
        k = eq - 1 if model in SUBCKT_MODELS else 3
        out.append(" ".join([f"{f[0]}{tag}", *(net(n) for n in f[1:k]), *f[k:]]))
    return out


def cdl_flat(c: cellreg.Cell) -> tuple[str, list[Path]]:
    """(one flat ``.SUBCKT <cell>`` of the cell's hand-written CDL, the CDL files read)."""
    text, files = cdl_sources(c.cdl)
    defs = _subckts(text)
    if c.name.lower() not in defs:
        subckt(text, c.name)                    # raises: no .SUBCKT, or no .ENDS
        raise BenchError(f"{c.cdl}: no .SUBCKT {c.name}")
    ports = defs[c.name.lower()][0]
    lines = _flatten(defs, c.name, {p.lower(): p for p in ports}, "", 0)
    return "\n".join([f".SUBCKT {c.name} " + " ".join(ports), *lines, f".ENDS {c.name}", ""]), files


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
    return device_pairing(ref_text, run_text, cell, view)[0]


def device_pairing(ref_text: str, run_text: str, cell: str, view: str) -> tuple[dict[str, dict], dict[str, str]]:
    """(``device_map``, {CDL net: run netlist net}, both by bench names) of one full pairing."""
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
    return out, dict(m.nets)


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
    nets: dict = field(default_factory=dict)            # CDL net -> run netlist net (bench names)
    cdl_files: list = field(default_factory=list)       # the CDL files read (with .INCLUDEs)

    def with_lines(self, extra: list[str]) -> str:
        """The prepared subcircuit with ``extra`` element lines inside it (before .ENDS)."""
        if not extra:
            return self.text
        head, _, end = self.text.rpartition("\n.ENDS ")
        return "\n".join([head, *extra, ".ENDS " + end])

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
    ref_text, part.cdl_files = cdl_flat(c)
    run_text = ref_text if view == "pre" else read(part.netlist, "netlist")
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
        part.devices, part.nets = device_pairing(ref_text, run_text, c.name, view)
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
    state: dict                      # the first state's input levels (the DC point of the figures)
    view: str
    states: dict = field(default_factory=dict)    # name -> {"inputs": {...}, "stored": {...}}
    drivers: dict = field(default_factory=dict)   # input role -> the Part that drives that pair

    @property
    def parts(self) -> list[Part]:
        return [p for p in (self.logic, self.bias, *self.drivers.values()) if p is not None]

    def inputs(self) -> list[str]:
        files = [CONDITIONS, config.SPEC_FILE, config.TEMPLATE_FILE]
        for p in self.parts:
            files += [p.netlist, *p.cdl_files, p.cell.folder / "cell.yaml"]
        return sorted({str(Path(f).resolve()) for f in files})


def stated_state(logic: cellreg.Cell) -> dict:
    h = config.template().get("headroom")
    e = h.get(logic.name) if isinstance(h, dict) else None
    if not isinstance(e, dict) or not isinstance(e.get("state"), dict):
        raise BenchError(f"the slice template states no static state for {logic.name} (headroom.{logic.name}.state)")
    return dict(e["state"])


def stated_states(c: cellreg.Cell, logic: cellreg.Cell) -> dict[str, dict]:
    """The static states the bench runs its DC decks at, the first being the DC point of the
    figures: the slice template's ``headroom.<cell under test>.states`` ({name: {inputs, stored}}:
    each input pair's true pin level and each held net's level, CDL net names), where it states
    them; else the one ``headroom.<logic>.state`` (named "state", nothing held)."""
    h = config.template().get("headroom")
    e = h.get(c.name) if isinstance(h, dict) else None
    st = e.get("states") if isinstance(e, dict) else None
    if st is None:
        return {"state": {"inputs": stated_state(logic), "stored": {}}}
    if not isinstance(st, dict) or not st:
        raise BenchError(f"the slice template's headroom.{c.name}.states is empty or not a mapping")
    out = {}
    for name, d in st.items():
        if not isinstance(d, dict) or not isinstance(d.get("inputs"), dict) or not isinstance(d.get("stored") or {}, dict):
            raise BenchError(f"the slice template's headroom.{c.name}.states.{name}: needs inputs (and stored) mappings")
        out[str(name)] = {"inputs": dict(d["inputs"]), "stored": dict(d.get("stored") or {})}
    first = next(iter(out.values()))["inputs"]
    if isinstance(e.get("state"), dict) and dict(e["state"]) != first:
        raise BenchError(f"the slice template's headroom.{c.name}.state {e['state']} is not its first state's "
                         f"inputs {first}")
    return out


def place_driver(logic: cellreg.Cell, role: str, view: str, pex_dir: Path | None,
                 cells_dir: Path | None) -> Part:
    """The cell that drives ``logic``'s ``role`` pair in every bench (``drivers:``): a buffer whose
    data pair (level 1) takes the bench's sources (nodes <pin>_d of the driven pins) and whose
    output pair drives the pins, biased from the same line as the logic cell, on a supply of its
    own (VX, VGX) so that the logic cell's supply current is its own."""
    dcell = cellreg.get(logic.drivers[role], cells_dir)
    p, dp, op = logic.pair(role), dcell.pair("data"), dcell.pair("out")
    if dcell.kind != "buffer" or dp is None or op is None or dcell.pair("clock") is not None:
        raise BenchError(f"{logic.name}: its {role} driver {dcell.name} is not a buffer with one data and one output pair")
    if dp.level != 1 or op.level != p.level:
        raise BenchError(f"{logic.name}: driver {dcell.name} takes level {dp.level} and gives level {op.level}; "
                         f"the bench's sources are level 1 and {logic.name}'s {role} pair is level {p.level}")
    if dcell.pins_of("bias_in") and dcell.bias != logic.bias:
        raise BenchError(f"{logic.name}: driver {dcell.name} is biased by {dcell.bias}, not by {logic.bias}")
    conn = {dp.true.lower(): signal_node(p.true) + "_d", dp.comp.lower(): signal_node(p.comp) + "_d",
            op.true.lower(): signal_node(p.true), op.comp.lower(): signal_node(p.comp)}
    for pin, d in dcell.pins.items():
        if pin.lower() in conn:
            continue
        r = d["role"]
        if r not in ("supply", "ground", "bias_in"):
            raise BenchError(f"{dcell.name}: pin {pin} of role {r} cannot be connected as a driver")
        conn[pin.lower()] = {"supply": "vccx", "ground": "gndx", "bias_in": "vbias"}[r]
    return place(dcell, DRIVER_INST + role[0].upper(), conn, "d", view, pex_dir)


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
    states = ({"state": {"inputs": dict(state), "stored": {}}} if state is not None
              else stated_states(c, logic))
    pairs = input_pairs(logic)
    want = {p.true for _, p in pairs}
    for name, st in states.items():
        if set(st["inputs"]) != want:
            raise BenchError(f"{logic.name}: the stated state {name} {st['inputs']} does not set exactly the "
                             f"input pairs' true pins {sorted(want)}")
    drivers = {role: place_driver(logic, role, view, pex_dir, cells_dir) for role in logic.drivers}
    first = dict(next(iter(states.values()))["inputs"])
    return Setup(c, lpart, bpart, first, view, states, drivers)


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
    return m + edge_meas(p)


EDGE_NAMES = ["edge_rise_flip", "edge_fall_hold", "edge_rise_hold", "edge_fall_flip"]


def edge_meas(p: Pattern) -> list[str]:
    """On which clock edge the output changes (patterns with ``edges``): Q-QB sampled
    SAMPLE_BEFORE_PS before each rising (sr<k>) and falling (sf<k>) source edge and before the
    pattern's end (the next rising edge's place). Across a rising edge k the output flips where
    sr<k> * sf<k> < 0 and holds where it is > 0; across a falling edge, sf<k> * sr<k+1>. Reported
    as the least of each product (V^2): edge_rise_flip = min(-sr*sf), edge_fall_hold = min(sf*sr'),
    edge_rise_hold = min(sr*sf), edge_fall_flip = min(-sf*sr')."""
    if not p.edges:
        return []
    m = []
    n = len(p.edges)
    rs = [r for r, _ in p.edges] + [p.stop]
    for k, t in enumerate(rs):
        m.append(f".meas tran sr{k} FIND v(qdf) AT={t - SAMPLE_BEFORE_PS}p")
    for k, (_, t) in enumerate(p.edges):
        m.append(f".meas tran sf{k} FIND v(qdf) AT={t - SAMPLE_BEFORE_PS}p")
    m += [f".meas tran edge_rise_flip PARAM='{fold('min', [f'-sr{k}*sf{k}' for k in range(n)])}'",
          f".meas tran edge_fall_hold PARAM='{fold('min', [f'sf{k}*sr{k + 1}' for k in range(n)])}'",
          f".meas tran edge_rise_hold PARAM='{fold('min', [f'sr{k}*sf{k}' for k in range(n)])}'",
          f".meas tran edge_fall_flip PARAM='{fold('min', [f'-sf{k}*sr{k + 1}' for k in range(n)])}'"]
    return m


EDGE_MIN_V2 = 0.01      # each product at least this (both samples 0.1 V or more from 0, same or opposite side)


def output_edge(tr: dict[str, float]) -> str | None:
    """'rising' (flips across every rising edge, holds across every falling one), 'falling' (the
    reverse), 'neither', or None where the measurements are missing."""
    if any(k not in tr for k in EDGE_NAMES):
        return None
    if tr["edge_rise_flip"] > EDGE_MIN_V2 and tr["edge_fall_hold"] > EDGE_MIN_V2:
        return "rising"
    if tr["edge_fall_flip"] > EDGE_MIN_V2 and tr["edge_rise_hold"] > EDGE_MIN_V2:
        return "falling"
    return "neither"


def worst_name(fig: str) -> str:
    return fig.removesuffix("_ps") + "_worst"


def least_name(fig: str) -> str:
    return fig.removesuffix("_ps") + "_least"


def tran_names(p: Pattern) -> list[str]:
    out = ["se_q", "se_qb", "se_least", "diff_pp", "q_hi_min", "q_lo_max", "qb_hi_min", "qb_lo_max"]
    for fig, ms in p.delays.items():
        out += [n for n, *_ in ms] + [worst_name(fig), least_name(fig)]
    return out + ["i_vl_avg"] + (EDGE_NAMES if p.edges else [])


DC_NAMES = ["i_tail", "i_gl", "i_vl", "i_vb", "i_gb"]


def meas_name(q: str, cell: str, dev: str) -> str:
    return f"h{q}_{cell}_{dev}".lower()


def headroom_meas(hn: dict[str, dict], an: str = "dc", at: str = "0") -> tuple[list[str], list[str], list[str]]:
    """(.save vectors, .meas lines, measurement names) of every device's Vce and Vbc;
    ``hn``: {cell: {device: {"nodes": {c, b, e}}}}; measured by analysis ``an`` at ``at``."""
    save, meas, names = set(), [], []
    for cell, devs in hn.items():
        for dev, d in devs.items():
            v = {}
            for t in ("c", "b", "e"):
                n = meas_name(f"v{t}", cell, dev)
                save.add(f"v({d['nodes'][t]})")
                meas.append(f".meas {an} {n} FIND v({d['nodes'][t]}) AT={at}")
                v[t] = n
                names.append(n)
            meas.append(f".meas {an} {meas_name('vce', cell, dev)} PARAM='{v['c']}-{v['e']}'")
            meas.append(f".meas {an} {meas_name('vbc', cell, dev)} PARAM='{v['b']}-{v['c']}'")
            names += [meas_name("vce", cell, dev), meas_name("vbc", cell, dev)]
    return sorted(save), meas, names


def headroom_nodes(s: Setup) -> dict[str, dict]:
    """The devices whose headroom the bench measures: the logic cell's and its bias cell's (not a
    driver's)."""
    return {p.cell.name: p.devices for p in (s.logic, s.bias) if p is not None and p.devices}


KICK_UA = 2000         # a held state is forced by sinking this from each net stated 0 (twice a tail or more)
START_KICK_UA = 400    # a transient's start: this sink on the output pin that is to be low


def kick(node: str, name: str, until_ps: float) -> str:
    """A current sink of START_KICK_UA that pulls ``node`` down from t = 0 to ``until_ps`` (then
    ramps off in 20 ps). (KICK_UA at t = 0 keeps the old divider's initial point from converging.)"""
    i = START_KICK_UA * 1e-6
    return f"IKICK_{name} {node} 0 PWL(0 {i:g} {until_ps:g}p {i:g} {until_ps + 20:g}p 0)"


def circuit(s: Setup, corner: str, dc: bool, state: dict | None = None, sine_hz: float | None = None,
            logic_extra: list[str] | None = None) -> list[str]:
    """Supplies, the cells, loads, the input drivers and the difference nodes. ``dc``: the input
    levels of ``state`` (default: the first state's); else the kind's pattern, or with
    ``sine_hz`` a differential sine of that frequency on the (driven) clock pair.
    ``logic_extra``: element lines added inside the logic cell's subcircuit."""
    vcc = config.cml_supply(corner)
    k = conditions()
    f = k["follower"]
    fol = f"npn13G2 le={f['le']} we={f['we']} Nx={f['Nx']}"
    hi, lo = vcc, vcc - k["swing"]
    lg = s.logic
    lines = [lg.with_lines(logic_extra or [])] + [p.text for p in s.parts if p is not lg]
    lines += [f"VL vccl 0 DC {vcc}", f"VB vccb 0 DC {vcc}", f"VF vccf 0 DC {vcc}",
              "VGL gndl 0 DC 0", "VGB gndb 0 DC 0"]
    if s.drivers:
        lines += [f"VX vccx 0 DC {vcc}", "VGX gndx 0 DC 0"]
    for p in s.parts:
        lines.append(f"X{p.inst} " + " ".join(p.nodes) + f" {p.cell.name}")
    out = lg.cell.pair("out")
    if out is None:
        raise BenchError(f"{lg.cell.name}: no output pair")
    lines += [f"CLQ {signal_node(out.true)} gndl {k['load_ff']}f",
              f"CLQB {signal_node(out.comp)} gndl {k['load_ff']}f",
              f"BQ q 0 V=v({signal_node(out.true)})", f"BQB qb 0 V=v({signal_node(out.comp)})",
              "BQDF qdf 0 V=v(q)-v(qb)"]
    pat = None if dc or sine_hz else pattern(lg.cell.kind)
    if pat is not None and pat.start_out is not None:
        low = out.comp if pat.start_out else out.true
        lines.append(kick(signal_node(low), "start", pat.kick_ps))
    st = s.state if state is None else state
    for role, pr in input_pairs(lg.cell):
        if dc:
            x = int(st[pr.true])
            wt, wc = f"DC {hi if x else lo}", f"DC {lo if x else hi}"
        elif sine_hz:
            if role != "clock":
                raise BenchError(f"{lg.cell.name}: the sine drives a clock pair; the cell also has a {role} pair")
            mid, amp = vcc - k["swing"] / 2, k["swing"] / 2
            wt, wc = f"SIN({mid:.6f} {amp:.6f} {sine_hz:.6g} 0 0)", f"SIN({mid:.6f} {-amp:.6f} {sine_hz:.6g} 0 0)"
        else:
            ev = pat.data if role == "data" else pat.clock
            if ev is None:
                raise BenchError(f"{lg.cell.name}: a {role} pair, which the {lg.cell.kind} pattern does not drive")
            first = 0 if role == "data" else pat.clock_first
            wt = pwl(ev, first, hi, lo, k["edge_ps"])
            wc = pwl([(t, 1 - b) for t, b in ev], 1 - first, hi, lo, k["edge_ps"])
        for pin, w in ((pr.true, wt), (pr.comp, wc)):
            n = signal_node(pin)
            if role in s.drivers:
                lines.append(f"VS{pin} {n}_d 0 {w}")           # level 1, into the driver cell
            elif pr.level == 1:
                lines.append(f"VS{pin} {n} 0 {w}")
            elif pr.level == 2:
                lines += [f"VS{pin} {n}_i 0 {w}", f"XF{pin} vccf {n}_i {n} 0 {fol}",
                          f"IF{pin} {n} 0 DC {k['sink_ua']}u"]
            else:
                raise BenchError(f"{lg.cell.name}: input pin {pin} at level {pr.level}")
        lines.append(f"B{DIFF_NODE[role].upper()} {DIFF_NODE[role]} 0 "
                     f"V=v({signal_node(pr.true)})-v({signal_node(pr.comp)})")
    if pat is not None and pat.clock is not None and lg.cell.pair("clock") is None:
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


def held_nodes(s: Setup, stored: dict) -> dict[str, tuple[str, str]]:
    """{CDL net: (its net in the logic cell's netlist, its bench node)} of each held net of a
    state, by the bench's own device pairing; a net it cannot place is a BenchError."""
    lg = s.logic
    out = {}
    for net in stored:
        key = bench_net(str(net))
        run = lg.nets.get(key)
        if run is None:
            raise BenchError(f"held net {net} of {lg.cell.name} is not placed in the {s.view} netlist"
                             + (f" ({lg.mapping_error})" if lg.mapping_error else ""))
        out[str(net)] = (run, lg.node_of(run))
    return out


def held_name(net: str) -> str:
    return f"held_{bench_net(net)}"


KICK_STEPS = 40       # the held state's DC sweep: the sinks' scale from 1 to 0 in this many steps


def state_deck(s: Setup, corner: str, st: dict) -> tuple[str, list[str]]:
    """(deck, measurement names) of one static state: the DC deck at its input levels. With held
    nets (``stored``): a DC sweep instead, in which a current sink of KICK_UA times k pulls each
    net stated 0 down (a B source inside the bench's copy of the logic cell, k the voltage of a
    global node swept from 1 to 0 in KICK_STEPS steps, each step starting from the one before);
    every figure and each held net is read at k = 0, where no sink carries any current: the
    untied circuit, led into the state (``held_problems`` checks that it is there). (A
    ``.nodeset`` alone lands the divider on its balanced point; a transient that pulls the 0 nets
    down and settles leaves a holding latch's leakage-set nodes, the emitters of its off data
    pair, 22 mV off at typ after 3 ns.)"""
    hn = headroom_nodes(s)
    stored = st.get("stored") or {}
    _, _, hnames = headroom_meas(hn)
    if not stored:
        return dc_deck(s, corner, st["inputs"]), DC_NAMES + hnames
    held = held_nodes(s, stored)
    sinks = [f"BKICK_{bench_net(n)} {held[n][0]} 0 I={KICK_UA * 1e-6:g}*V({KICK_NODE})"
             for n, x in stored.items() if not int(x)]
    deck = dc_deck(s, corner, st["inputs"], extra_save=[f"v({nd})" for _, nd in held.values()],
                   extra=[*(f".meas dc {held_name(n)} FIND v({nd}) AT=0" for n, (_, nd) in held.items())],
                   sweep=f"VKICK {KICK_NODE} 0 DC 1", logic_extra=sinks)
    return deck, DC_NAMES + hnames + [held_name(n) for n in held]


KICK_NODE = "kickscale"


def held_problems(stored: dict, m: dict[str, float]) -> list[str]:
    """Held nets not at their stated side: each net stated 1 must lie above each net stated 0."""
    his = [n for n, x in stored.items() if int(x)]
    los = [n for n, x in stored.items() if not int(x)]
    out = []
    for h in his:
        for lo in los:
            a, b = m.get(held_name(h)), m.get(held_name(lo))
            if a is None or b is None or not a > b:
                out.append(f"{h} ({a} V) not above {lo} ({b} V)")
    return out


def dc_deck(s: Setup, corner: str, inputs: dict | None = None, extra_save: list[str] | None = None,
            extra: list[str] | None = None, sweep: str | None = None, logic_extra: list[str] | None = None) -> str:
    """The DC deck at ``inputs``: a dummy sweep whose point 0 is the operating point, or with
    ``sweep`` (a source on KICK_NODE) that source from 1 down to 0 (a held state's continuation)."""
    save, hmeas, _ = headroom_meas(headroom_nodes(s))
    an = (f".dc VKICK 1 0 {-1.0 / KICK_STEPS:g}" if sweep else ".dc VDUM -1 1 1")
    return "\n".join(header(corner) + ([f".global {KICK_NODE}"] if sweep else [])
                      + circuit(s, corner, dc=True, state=inputs, logic_extra=logic_extra) + [
        "VDUM ndum 0 DC 0", "RDUM ndum 0 1k", *([sweep] if sweep else []), *(extra or []),
        f".save i(vgl) i(vl) i(vb) i(vgb) {tail_vector()} " + " ".join(save + (extra_save or [])),
        an,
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
    p = pattern(s.cell.kind)
    for fig in p.delays:
        out[fig] = g(tr, worst_name(fig), 1 / PS)
        out[fig.removesuffix("_ps") + "_least_ps"] = g(tr, least_name(fig), 1 / PS)
    if p.edges:
        out["output_edge"] = output_edge(tr) if tr else None
    return out


# ---- a divider's toggle rate and its power at a frequency (its own search) -------------------------
#
# A run at f: a differential sine of the bench's input swing (level 1: VCC - swing/2 +- swing/2, the
# complement by a negative amplitude) on the driver's data pair, for SINE_SETTLE_IN + SINE_COUNT_IN + 1
# input periods at SINE_STEPS steps per period (counts, never times); the output pair's low pin is
# pulled down for the first quarter period (a start away from the balanced point). In the window of
# SINE_COUNT_IN input periods after SINE_SETTLE_IN ones, ngspice measures the first SINE_COUNT_IN
# zero crossings of Q-QB (``WHEN ... CROSS=k``), Q-QB's largest and least value over each output
# period (two input periods) of the window, and the divider's own supply current (AVG). The run
# divides when all SINE_COUNT_IN crossings exist (one per input period: a divider by 2), the first
# within SPACING[1] input periods of the window's start and each next one SPACING input periods
# after the last, and the amplitude (the least of every period's largest and minus least) is at or
# above the cell's stated floor (``tests.toggle.amplitude_floor_mv``: part of the figure's
# definition). Settings of its own: the characterization settles 2 x 4 and counts 2 x 8 input
# periods at 200 steps, decides on its own count of crossings and excursions, and searches its own
# grid with a resolution of 0.5 GHz.
SINE_SETTLE_IN = 12
SINE_COUNT_IN = 20
SINE_STEPS = 240
SPACING = (0.6, 1.4)
RATE_GRID_GHZ = (1, 2, 4, 8, 16, 32, 64, 128)
RATE_RES_GHZ = 0.25


def sine_deck(s: Setup, corner: str, f_hz: float) -> tuple[str, list[str], dict]:
    """(deck, measurement names, window) of one sine run at ``f_hz``."""
    T = 1.0 / f_hz
    t0, t1 = SINE_SETTLE_IN * T, (SINE_SETTLE_IN + SINE_COUNT_IN) * T
    stop, step = t1 + T, T / SINE_STEPS
    out = s.logic.cell.pair("out")
    lines = header(corner) + circuit(s, corner, dc=False, sine_hz=f_hz) + [
        kick(signal_node(out.comp), "start", T / 4 / PS), ".save v(qdf) i(vl)",
        f".tran {step:.6e} {stop:.6e} 0 {step:.6e}"]
    names = []
    for k in range(1, SINE_COUNT_IN + 1):
        lines.append(f".meas tran x{k} WHEN v(qdf)=0 CROSS={k} TD={t0:.6e}")
        names.append(f"x{k}")
    ext = []
    for j in range(SINE_COUNT_IN // 2):
        a, b = t0 + 2 * j * T, t0 + 2 * (j + 1) * T
        lines += [f".meas tran mx{j} MAX v(qdf) FROM={a:.6e} TO={b:.6e}",
                  f".meas tran mn{j} MIN v(qdf) FROM={a:.6e} TO={b:.6e}"]
        names += [f"mx{j}", f"mn{j}"]
        ext += [f"mx{j}", f"-mn{j}"]
    lines += [f".meas tran amp PARAM='{fold('min', ext)}'",
              f".meas tran i_vl_sine AVG i(vl) FROM={t0:.6e} TO={t1:.6e}", ".end", ""]
    return "\n".join(lines), names + ["amp", "i_vl_sine"], {"t0_s": t0, "t1_s": t1, "stop_s": stop, "step_s": step}


def sine_divides(m: dict[str, float], f_hz: float, floor_mv: float) -> tuple[bool, str]:
    """Whether one sine run divided by 2 (rule above), from its measurements alone."""
    T = 1.0 / f_hz
    xs = [m.get(f"x{k}") for k in range(1, SINE_COUNT_IN + 1)]
    got = sum(x is not None for x in xs)
    if got < SINE_COUNT_IN:
        return False, f"{got} output crossings in {SINE_COUNT_IN} input periods, expected {SINE_COUNT_IN}"
    t0 = SINE_SETTLE_IN * T
    gaps = [(xs[0] - t0) / T] + [(b - a) / T for a, b in zip(xs, xs[1:])]
    if gaps[0] > SPACING[1] or any(not SPACING[0] <= g <= SPACING[1] for g in gaps[1:]):
        return False, (f"output crossings spaced {min(gaps[1:]):.2f} to {max(gaps[1:]):.2f} input periods "
                       f"(first {gaps[0]:.2f} after the window's start), not one per input period")
    amp = m.get("amp")
    if amp is None or not amp * 1e3 >= floor_mv:
        return False, f"output amplitude {amp if amp is None else round(amp * 1e3, 1)} mV below the floor of {floor_mv:g} mV"
    return True, f"{SINE_COUNT_IN} crossings one input period apart, amplitude {amp * 1e3:.1f} mV"


def amplitude_floor_mv(c: cellreg.Cell) -> float:
    t = c.tests.get("toggle") if isinstance(c.tests, dict) else None
    v = t.get("amplitude_floor_mv") if isinstance(t, dict) else None
    if not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0:
        raise BenchError(f"{c.folder / 'cell.yaml'}: tests.toggle.amplitude_floor_mv is {v!r}, not a positive number")
    return float(v)


def sine_run(s: Setup, corner: str, ghz: float, out: Path) -> dict:
    """One sine run at ``ghz``: its measurements, verdict and the divider's own power."""
    f = ghz * 1e9
    text, names, win = sine_deck(s, corner, f)
    try:
        m = run_deck(text, out / f"sine_{corner}_{ghz:g}GHz", names)
    except MissingMeasurements as exc:         # a crossing that never comes: no division
        m = exc.got
    ok, why = sine_divides(m, f, amplitude_floor_mv(s.logic.cell))
    vcc = config.cml_supply(corner)
    p = -m["i_vl_sine"] * vcc * 1e3 if "i_vl_sine" in m else None
    return {"ghz": ghz, "divides": ok, "why": why, "power_mw": p,
            "amplitude_mv": m["amp"] * 1e3 if "amp" in m else None, **win}


def rate_search(s: Setup, corner: str, out: Path) -> dict:
    """The bench's own search: RATE_GRID_GHZ upwards until the first failing point, then bisection
    between the highest passing point below it and it until they are RATE_RES_GHZ apart. The rate
    is the highest frequency below which every run divided (None if the lowest point fails, or,
    with every grid point passing, the top of the grid with ``bounded`` False)."""
    runs, fail = [], None
    for g in RATE_GRID_GHZ:
        r = sine_run(s, corner, g, out)
        runs.append({**r, "phase": "grid"})
        if not r["divides"]:
            fail = g
            break
    passing = [r["ghz"] for r in runs if r["divides"]]
    if fail is None:
        return {"rate_ghz": RATE_GRID_GHZ[-1], "bounded": False, "first_fail_ghz": None, "runs": runs}
    if not passing:
        return {"rate_ghz": None, "bounded": True, "first_fail_ghz": fail, "runs": runs}
    lo, hi = max(passing), fail
    while hi - lo > RATE_RES_GHZ + 1e-9:
        mid = round((lo + hi) / 2, 6)
        r = sine_run(s, corner, mid, out)
        runs.append({**r, "phase": "bisect"})
        if r["divides"]:
            lo = mid
        else:
            hi = mid
    return {"rate_ghz": lo, "bounded": True, "first_fail_ghz": hi, "runs": runs}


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
        cells_dir: Path | None = None, rate: bool = False, power_ghz: float | None = None) -> dict:
    """The decks of one corner (the DC decks alone with ``dc_only`` or for a cell without logic):
    the transient, then one DC deck per static state (``stated_states``; the first state's is the
    DC point of the figures); a divider also ``rate`` (its own toggle-rate search) and
    ``power_ghz`` (one sine run at that frequency: the divider's power there). Writes
    bench_<corner>.json even when some measurements are missing (their figures None, listed under
    "missing"): the gate fails those figures and still reads the others."""
    config.corner(corner)
    vcc = config.cml_supply(corner)
    s = setup(cell, view, pex_dir, cells_dir)
    if (rate or power_ghz) and s.logic.cell.kind != "divider":
        raise BenchError(f"{cell}: the toggle rate and the power at a frequency are a divider's")
    missing = [f"headroom of {p.cell.name}: {p.mapping_error}" for p in (s.logic, s.bias)
               if p is not None and p.mapping_error]
    meas: dict = {"tran": {}, "dc": {}}
    decks = []
    if not dc_only and s.cell.kind in LOGIC_KINDS:
        text = tran_deck(s, corner)
        decks.append("tran")
        try:
            meas["tran"] = run_deck(text, out / f"tran_{corner}", tran_names(pattern(s.cell.kind)))
        except MissingMeasurements as exc:
            meas["tran"] = exc.got
            missing += [f"tran:{n}" for n in exc.missing]
    states: dict = {}
    for i, (name, st) in enumerate(s.states.items()):
        rec = {"inputs": st["inputs"], "stored": st["stored"], "held": []}
        folder = out / (f"dc_{corner}" if i == 0 else f"dc_{corner}_{name}")
        try:
            text, names = state_deck(s, corner, st)
            m = run_deck(text, folder, names)
        except MissingMeasurements as exc:
            m = exc.got
            missing += [(f"dc:{n}" if i == 0 else f"dc {name}:{n}") for n in exc.missing]
        except BenchError as exc:
            if "is not placed" not in str(exc):
                raise
            m = {}
            missing.append(f"dc {name}: {exc}")
        if st["stored"]:
            rec["held"] = held_problems(st["stored"], m)
            if rec["held"]:
                missing.append(f"dc {name}: the state is not held: {rec['held']}")
                m = {k: v for k, v in m.items() if not k.startswith("h")}   # no headroom of another state
        rec["headroom"] = headroom_figures(m, headroom_nodes(s))
        rec["tail_current_ua"] = m["i_tail"] * 1e6 if "i_tail" in m else None
        states[name] = rec
        if i == 0:
            meas["dc"] = m
            decks.append("dc")
    res = {"cell": cell, "kind": s.cell.kind, "corner": corner, "view": view, "vcc_v": vcc,
           "bench_cells": {"logic": s.logic.cell.name, "bias": s.bias.cell.name if s.bias else None,
                           "drivers": {r: p.cell.name for r, p in s.drivers.items()}},
           "state": s.state, "state_name": next(iter(s.states)), "states": states,
           "missing": missing, "decks": decks,
           "figures": figures(s, meas["tran"], meas["dc"], vcc),
           "headroom": states[next(iter(s.states))]["headroom"], "meas": meas,
           "inputs": s.inputs()}
    if rate:
        res["rate"] = rate_search(s, corner, out)
        res["figures"]["max_toggle_ghz"] = res["rate"]["rate_ghz"]
        res["decks"].append("rate")
    if power_ghz:
        res["power_at"] = sine_run(s, corner, float(power_ghz), out)
        res["figures"]["power_at_rate_mw"] = res["power_at"]["power_mw"]
        res["decks"].append("power_at")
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
    ap.add_argument("--rate", action="store_true", help="a divider: its own toggle-rate search")
    ap.add_argument("--power-at-ghz", type=float, default=None,
                    help="a divider: its own power in a sine run at this frequency")
    ap.add_argument("--cells-dir", type=Path, default=None,
                    help="the folder of the cells' descriptions (default: the project's cells/)")
    a = ap.parse_args(argv)
    try:
        a.out.mkdir(parents=True, exist_ok=True)
        r = run(a.cell, a.corner, a.view, a.pex_dir, a.out, a.dc_only, cells_dir=a.cells_dir, rate=a.rate,
                power_ghz=a.power_at_ghz)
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
