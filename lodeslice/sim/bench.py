"""The benches of lode-slice's gates: one logic cell biased by its bias cell, built from the cells'
descriptions (cells/<cell>/cell.yaml, lodeslice/cells.py); no cell is named here.

Views: ``pre`` runs the hand-written CDL (converted by ``lodeslice.sim.cdl``); ``pex`` runs the
klayout-pex netlists under ``$(BUILD)/pex/<cell>/`` (``lodeslice.gates.pex``). Cells are
connected by port NAME, read from the netlist's own ``.SUBCKT`` line.

Bench (bench-side, not part of the slices): the logic cell (``L``) and its bias cell (``B``, which
drives the logic cell's bias_in pin) on separate supplies VCCL and VCCB, the drivers on VCCD, all
at the corner's CML supply; their grounds return through 0 V sources (VGL, VGB) so that their
currents are read. Each differential input pair is driven by ideal sources between VCC (1) and
VCC - input_swing (0): a level-1 pair directly, a level-2 pair through the bench's emitter
followers (npn13G2 and an ideal sink), which shift it down one Vbe, and a pair that the cell's
description names under ``drivers:`` through that driver cell (a buffer on its own supply VCCX,
whose level-1 input takes the sources; cml_div2's clock comes through cml_buf). Each output pair is loaded by
``load_ff`` to the logic cell's ground. The tail current is the emitter current of the cell's
stated tail device, read through a 0 V source (``VTP``) that the bench puts in series with that
emitter inside the logic cell's netlist (the device found by its terminal nets, never by order).
Settings: ``lodeslice/sim/bench.yaml``.
"""
from __future__ import annotations

import random
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from lodeslice import cells as cellreg
from lodeslice import config
from lodeslice.sim import cdl, netlist, parse, runner
from lodeslice.sim.deck import Deck

BENCH_FILE = Path(__file__).resolve().parent / "bench.yaml"
VIEWS = ("pre", "pex")
TAIL_PROBE = "VTP"
NODESET_TIE_S = 0.01        # run_op: a held node's tie to its nodeset value at the start (100 ohm) ...
NODESET_STEPS = 20          # ... released to 0 in this many DC steps (lodeslice.sim.bench.run_op)


class BenchError(RuntimeError):
    pass


_REQUIRED = {
    "drivers": ("input_swing_v", "follower_sink_ua", "follower", "edge_ps"),
    "function": ("seed", "bits", "clock_period_ps", "sample_before_edge_ps", "decide_min_v", "max_step_ps"),
}


def settings(path: Path | None = None) -> dict:
    """The bench settings; a missing or cut-short file, or a missing field, raises BenchError."""
    path = Path(path) if path else BENCH_FILE
    if not path.is_file():
        raise BenchError(f"missing bench settings {path}")
    try:
        s = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise BenchError(f"{path}: not valid YAML: {exc}") from exc
    if not isinstance(s, dict):
        raise BenchError(f"{path}: expected a mapping")
    for sec, keys in _REQUIRED.items():
        if not isinstance(s.get(sec), dict):
            raise BenchError(f"{path}: missing section {sec}")
        missing = [k for k in keys if s[sec].get(k) is None]
        if missing:
            raise BenchError(f"{path}: {sec} lacks {missing}")
    for k in ("le", "we", "Nx"):
        if s["drivers"]["follower"].get(k) is None:
            raise BenchError(f"{path}: drivers.follower lacks {k}")
    if s.get("load_ff") is None:
        raise BenchError(f"{path}: missing load_ff")
    return s


def pex_netlist_path(cell: str, build: Path | None = None) -> Path:
    build = Path(build) if build else config.BUILD
    return build / "pex" / cell / f"{cell}.pex.spice"


def netlist_file(cell: str, view: str, build: Path | None = None) -> Path:
    """The file a view of a cell is read from (the verdicts bind to its hash)."""
    if view == "pre":
        return cellreg.get(cell).cdl
    if view == "pex":
        return pex_netlist_path(cell, build)
    raise BenchError(f"unknown view '{view}', expected one of {VIEWS}")


def cell_spice(cell: str, view: str, build: Path | None = None) -> str:
    """SPICE text of a cell in a view, with its ground net isolated from ngspice's node 0."""
    p = netlist_file(cell, view, build)
    if view == "pre":
        text = netlist.flat_subckt(cdl.convert(p), cell)   # one flat .SUBCKT, as extracted
    else:
        if not p.is_file():
            raise BenchError(f"missing extracted netlist {p} (run `make pex`)")
        text = netlist.plain_names(p.read_text())
        netlist.subckt_body(text, cell)          # raises if the .SUBCKT is absent or cut short
    return netlist.isolate_ground(text)


def instance(name: str, cell: str, spice: str, conn: dict) -> str:
    """``X<name> <nets in the .SUBCKT's own port order> <cell>``: connected by port name."""
    ports = netlist.subckt_ports(spice, cell)
    lc = {k.lower(): v for k, v in conn.items()}
    missing = [p for p in ports if p.lower() not in lc and p.lower() != netlist.GROUND_ALIAS.lower()]
    extra = [k for k in lc if k not in [p.lower() for p in ports]
             and not (k == "gnd" and netlist.GROUND_ALIAS.lower() in [p.lower() for p in ports])]
    if missing:
        raise BenchError(f"{cell}: bench does not connect port(s) {missing}")
    if extra:
        raise BenchError(f"{cell}: bench connects port(s) {extra} that the netlist's .SUBCKT lacks")
    nets = []
    for p in ports:
        key = "gnd" if p.lower() == netlist.GROUND_ALIAS.lower() else p.lower()
        nets.append(lc[key])
    return " ".join([f"X{name}", *nets, cell])


def node_of(net: str, ports: list[str], conn: dict, inst: str) -> str:
    """The bench node (as ngspice names it) of a cell net: a port maps to the bench net it is
    connected to, an internal net to '<inst>.<net>'."""
    n = net.lower()
    lc = {k.lower(): v.lower() for k, v in conn.items()}
    if n == netlist.GROUND_ALIAS.lower():
        n = "gnd"
    if n in lc and (n in [p.lower() for p in ports] or n == "gnd"):
        return lc[n]
    return f"x{inst.lower()}.{net.lower()}"


def insert_tail_probe(spice: str, cell: str, device: str) -> str:
    """The netlist with a 0 V source ``VTP`` in series with the emitter of ``device`` (its CDL
    name; found in the netlist by its terminal nets): i(v.x<inst>.vtp) is its emitter current."""
    c = cellreg.get(cell)
    ref = netlist.devices(netlist.isolate_ground(cdl.convert(c.cdl)), cell)
    ext = netlist.devices(spice, cell)
    m = netlist.match_devices(ref, ext, "npn13G2", netlist.subckt_ports(spice, cell))
    if device not in m:
        raise BenchError(f"{cell}: tail device {device} is not an npn13G2 of its CDL")
    dev = m[device]
    e = dev.nets["e"]
    probe_net = f"{e}_tp"
    out, inside, done = [], False, False
    for raw in spice.splitlines():
        tok = raw.split()
        if tok and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
        elif tok and tok[0].lower() == ".ends":
            if inside and not done:
                raise BenchError(f"{cell}: tail device {dev.name} not found on one line")
            inside = False
        elif inside and tok and tok[0] == dev.name and not done:
            pos = [i for i, t in enumerate(tok) if "=" not in t]
            # X name c b e bn model ...: the emitter is the third node
            if len(pos) < 6 or tok[pos[3]] != e:
                raise BenchError(f"{cell}: cannot read the emitter of {dev.name}: {raw}")
            tok[pos[3]] = probe_net
            out.append(" ".join(tok))
            out.append(f"{TAIL_PROBE} {probe_net} {e} 0")
            done = True
            continue
        out.append(raw)
    if not done:
        raise BenchError(f"{cell}: tail device {dev.name} not found")
    return "\n".join(out) + "\n"


RES_PROBE = "VRP_"          # 0 V sources in series with each rppd of an op bench (insert_resistor_probes)
RES_MODELS = ("rppd",)


def insert_resistor_probes(spice: str, plain: str, cell: str) -> tuple[str, dict]:
    """The netlist ``spice`` with a 0 V source ``VRP_<name>`` in series with terminal 1 of every
    resistor of the cell (``RES_MODELS``), each found by its terminal nets in ``plain`` (the same
    netlist before any probe was put in, paired with the cell's CDL by topology, never by order):
    i(v.x<inst>.vrp_<name>) is the current into the resistor at terminal 1. Returns (netlist,
    {CDL name: {"probe": source name, "instance": extracted instance, "nets": {1, 2}, "w_um",
    "l_um"}}). A resistor of the CDL that is not found on one line raises BenchError."""
    from lodeslice.sim.report import ReportError, spice_number
    c = cellreg.get(cell)
    ref = netlist.devices(netlist.isolate_ground(cdl.convert(c.cdl)), cell)
    ext = netlist.devices(plain, cell)
    ports = netlist.subckt_ports(plain, cell)
    pairs, _ = netlist.map_nets(ref, ext, ports)
    res = {}
    for rname, dev in pairs.items():
        if dev.model.lower() not in RES_MODELS:
            continue
        name = rname[1:] if rname[0] in "xX" else rname
        try:
            w, ln = (spice_number(dev.params[k]) * 1e6 for k in ("w", "l"))
        except (KeyError, ReportError) as exc:
            raise BenchError(f"{cell}: resistor {name} ({dev.name}) without a readable w and l: {exc}") from exc
        res[name] = {"probe": f"{RES_PROBE}{name}", "instance": dev.name,
                     "nets": {"1": dev.nets["1"], "2": dev.nets["2"]}, "w_um": w, "l_um": ln}
    by_inst = {r["instance"]: n for n, r in res.items()}
    out, inside, done = [], False, set()
    for raw in spice.splitlines():
        tok = raw.split()
        if tok and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and tok[0] in by_inst:
            name = by_inst[tok[0]]
            pos = [i for i, t in enumerate(tok) if "=" not in t]
            # X name n1 n2 bn model ...: terminal 1 is the first node
            if name in done or len(pos) < 5 or tok[pos[1]] != res[name]["nets"]["1"]:
                raise BenchError(f"{cell}: cannot read terminal 1 of {tok[0]}: {raw}")
            n1 = res[name]["nets"]["1"]
            tok[pos[1]] = f"{n1}_rp_{name}"
            out.append(" ".join(tok))
            out.append(f"{RES_PROBE}{name} {n1} {n1}_rp_{name} 0")
            done.add(name)
            continue
        out.append(raw)
    left = sorted(set(res) - done)
    if left:
        raise BenchError(f"{cell}: resistor(s) {left} not found on one line of the netlist")
    return "\n".join(out) + "\n", res


# ---------------------------------------------------------------------------------------------
def sequence(seed: int, bits: int) -> list[int]:
    """The function test's sequence: random.Random(seed).getrandbits(bits), MSB first."""
    x = random.Random(seed).getrandbits(bits)
    return [(x >> (bits - 1 - i)) & 1 for i in range(bits)]


@dataclass
class Timing:
    """Times (s) of the function stimulus. Clock period T, high for the first half of each period
    from t=0 (a clocked cell's clock; a cell without clock sees the same grid). Lead-in of one
    period with the data input at 0. Bit k is applied at T + T/4 + k*T/2, a quarter period before
    clock edge k (at T + (k+1)*T/2, falling for even k, rising for odd k); the outputs are sampled
    ``sample_before_edge`` before that edge."""
    period: float
    edge: float
    sample_before: float
    bits: int

    @property
    def half(self) -> float:
        return self.period / 2

    def bit_time(self, k: int) -> float:
        return self.period + self.period / 4 + k * self.half

    def edge_time(self, j: int) -> float:       # clock edge j >= 0 (j even: falling at T+H, ...)
        return self.period + (j + 1) * self.half

    def sample_time(self, k: int) -> float:
        return self.edge_time(k) - self.sample_before

    @property
    def stop(self) -> float:
        return self.bit_time(self.bits) + self.half / 2

    def clock_high(self, t: float) -> bool:
        return (t % self.period) < self.half

    def clock_events(self) -> list[tuple[float, int]]:
        """(time, level) of every clock edge after t=0 up to the stop time."""
        n = int(round(self.stop / self.half)) + 1
        return [(i * self.half, 1 if i % 2 == 0 else 0) for i in range(1, n) if i * self.half < self.stop]


def timing(s: dict | None = None) -> Timing:
    s = s or settings()
    f = s["function"]
    return Timing(f["clock_period_ps"] * 1e-12, s["drivers"]["edge_ps"] * 1e-12,
                  f["sample_before_edge_ps"] * 1e-12, f["bits"])


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def ramp_wave(events: list[tuple[float, int]], first: int, vhi: float, vlo: float, edge: float) -> str:
    """PWL of a logic level that starts at ``first`` and changes at each event, each transition a
    ramp of ``edge`` centred on its nominal time."""
    pts = [(0.0, vhi if first else vlo)]
    cur = first
    for t, b in events:
        if b == cur:
            continue
        pts.append((t - edge / 2, vhi if cur else vlo))
        pts.append((t + edge / 2, vhi if b else vlo))
        cur = b
    return _pwl(pts)


# ---------------------------------------------------------------------------------------------
@dataclass
class Bench:
    """A logic cell (``logic``) biased by its bias cell (``bias``) in one view at one corner."""
    view: str
    corner: str
    logic: cellreg.Cell
    bias: cellreg.Cell | None
    logic_spice: str
    bias_spice: str | None
    logic_conn: dict
    bias_conn: dict
    logic_plain: str = ""      # the logic cell's netlist without the tail probe (for device lookup)
    drivers: dict = None       # input role -> (driver cell, its netlist, its connections)

    @property
    def vcc(self) -> float:
        return config.cml_supply(self.corner)

    @property
    def netlists(self) -> list[str]:
        return [s for s in (self.bias_spice, *(d[1] for d in (self.drivers or {}).values()),
                            self.logic_spice) if s]

    @property
    def tail_current(self) -> str:
        return f"i(v.xl.{TAIL_PROBE.lower()})"


def net(pin: str) -> str:
    """The bench net of a logic cell's signal pin (ngspice reads 'gnd' as node 0: never a pin net)."""
    n = pin.lower()
    if n in ("gnd", "0"):
        raise BenchError(f"pin {pin} cannot be a bench signal net")
    return n


def make_bench(logic: str, view: str, corner: str, build: Path | None = None) -> Bench:
    """The bench of logic cell ``logic`` with the bias cell its description names."""
    config.corner(corner)
    lc = cellreg.get(logic)
    if not lc.logic:
        raise BenchError(f"{logic} is a {lc.kind} cell: a bench's logic cell has logic")
    plain = cell_spice(logic, view, build)
    tail = lc.stated.get("tail_device")
    if not tail:
        raise BenchError(f"{lc.folder / 'cell.yaml'}: no stated tail_device")
    lspice = insert_tail_probe(plain, logic, tail)
    lconn = {}
    for pin, d in lc.pins.items():
        role = d["role"]
        lconn[pin] = {"supply": "vccl", "ground": "gndl", "bias_in": "vb"}.get(role, None) or net(pin)
    bc = bspice = None
    bconn: dict = {}
    if any(d["role"] == "bias_in" for d in lc.pins.values()):
        bc = cellreg.get(lc.bias)
        bspice = cell_spice(bc.name, view, build)
        for pin, d in bc.pins.items():
            role = d["role"]
            if role not in ("supply", "ground", "bias_out"):
                raise BenchError(f"{bc.name}: pin {pin} of role {role}: a bias cell has supply, ground "
                                 f"and bias_out pins only")
            bconn[pin] = {"supply": "vccb", "ground": "gndb", "bias_out": "vb"}[role]
    lconn.update(internal_ports(lc, lspice, "l"))
    if bc is not None:
        bconn.update(internal_ports(bc, bspice, "b"))
    drivers = {role: driver(lc, role, view, build) for role in lc.drivers}
    return Bench(view, corner, lc, bc, lspice, bspice, lconn, bconn, plain, drivers)


def driver(lc: cellreg.Cell, role: str, view: str, build: Path | None = None) -> tuple:
    """(cell, netlist, connections) of the cell that drives ``lc``'s ``role`` pair in every bench
    (``drivers:`` of its description): a buffer biased from the same line, its data pair at
    level 1 on the bench's sources (nets <pin>_d of the driven pins), its output pair on the
    driven pins, on a supply of its own (VCCX, VGX), so that the driven cell's power is its own."""
    dc = cellreg.get(lc.drivers[role])
    p, dp, op = lc.pair(role), dc.pair("data"), dc.pair("out")
    if dc.kind != "buffer" or dp is None or op is None or dc.pair("clock") is not None:
        raise BenchError(f"{lc.name}: driver {dc.name} is not a buffer with one data and one output pair")
    if dp.level != 1 or op.level != p.level:
        raise BenchError(f"{lc.name}: driver {dc.name} takes level {dp.level} and gives level {op.level}; "
                         f"the bench drives level 1 and {lc.name}'s {role} pair is at level {p.level}")
    if any(d["role"] == "bias_in" for d in dc.pins.values()) and dc.bias != lc.bias:
        raise BenchError(f"{lc.name}: driver {dc.name} is biased by {dc.bias}, not by {lc.bias}")
    spice = cell_spice(dc.name, view, build)
    conn = {dp.true: f"{net(p.true)}_d", dp.comp: f"{net(p.comp)}_d", op.true: net(p.true),
            op.comp: net(p.comp)}
    for pin, d in dc.pins.items():
        if pin not in conn:
            r = d["role"]
            if r not in ("supply", "ground", "bias_in"):
                raise BenchError(f"{dc.name}: pin {pin} of role {r} cannot be connected as a driver")
            conn[pin] = {"supply": "vccx", "ground": "gndx", "bias_in": "vb"}[r]
    conn.update(internal_ports(dc, spice, "d"))
    return dc, spice, conn


def internal_ports(c: cellreg.Cell, spice: str, prefix: str) -> dict:
    """A port of the netlist that is not a CDL port must be an internal net of the CDL (an
    extractor may make a labelled net a port); the bench gives it a node of its own, so it stays
    internal. A port that is neither a CDL port nor a CDL net is an error."""
    ref = cdl.convert(c.cdl)
    ref_ports = {p.lower() for p in netlist.subckt_ports(ref, c.name)}
    ref_nets = {n.lower() for d in netlist.devices(ref, c.name) for n in d.nets.values()}
    out = {}
    for p in netlist.subckt_ports(spice, c.name):
        pl = p.lower()
        if pl in ref_ports or pl == netlist.GROUND_ALIAS.lower():
            continue
        if pl not in ref_nets:
            raise BenchError(f"{c.name}: port {p} of the netlist is neither a port nor a net of its CDL")
        out[p] = f"{prefix}_{pl}"
    return out


def input_pairs(c: cellreg.Cell) -> list[tuple[str, cellreg.Pair]]:
    """(role, pair) of each differential input of the cell: data first, then clock."""
    return [(r, p) for r in ("data", "clock") if (p := c.pair(r)) is not None]


def bench_lines(b: Bench, sources: dict[str, str]) -> list[str]:
    """Supplies, the two cells, loads and the input drivers. ``sources`` maps each input pin to
    its source value (a PWL or a DC value), keyed by pin name."""
    s = settings()
    dr = s["drivers"]
    f = dr["follower"]
    fol = f"npn13G2 le={f['le']} we={f['we']} Nx={f['Nx']}"
    v = b.vcc
    load = s["load_ff"]
    lines = [f"VCCL vccl 0 {v}", f"VCCB vccb 0 {v}", f"VCCD vccd 0 {v}", "VGL gndl 0 0", "VGB gndb 0 0"]
    if b.bias is not None:
        lines.append(instance("B", b.bias.name, b.bias_spice, b.bias_conn))
    drivers = b.drivers or {}
    if drivers:
        lines += [f"VCCX vccx 0 {v}", "VGX gndx 0 0"]
    for role, (dc, spice, conn) in drivers.items():
        lines.append(instance(f"D{role[0].upper()}", dc.name, spice, conn))
    lines.append(instance("L", b.logic.name, b.logic_spice, b.logic_conn))
    outp = b.logic.pair("out")
    if outp is None:
        raise BenchError(f"{b.logic.name}: no output pair")
    lines += [f"CLQ {net(outp.true)} gndl {load}f", f"CLQB {net(outp.comp)} gndl {load}f"]
    for role, p in input_pairs(b.logic):
        for pin in (p.true, p.comp):
            if pin not in sources:
                raise BenchError(f"no source for input pin {pin}")
            n = net(pin)
            if role in drivers:                        # through the driver, whose input is level 1
                lines.append(f"V{pin} {n}_d 0 {sources[pin]}")
            elif p.level == 1:
                lines.append(f"V{pin} {n} 0 {sources[pin]}")
            elif p.level == 2:
                lines += [f"V{pin}I {n}_i 0 {sources[pin]}", f"XF{pin} vccd {n}_i {n} 0 {fol}",
                          f"IF{pin} {n} 0 dc {dr['follower_sink_ua']}u"]
            else:
                raise BenchError(f"{b.logic.name}: input pin {pin} at level {p.level}")
    return lines


def dc_sources(b: Bench, state: dict[str, int]) -> dict[str, str]:
    """DC sources of a static input state {true pin of a pair: 0 or 1} (every input pair given)."""
    sw = settings()["drivers"]["input_swing_v"]
    hi, lo = b.vcc, b.vcc - sw
    out = {}
    for _, p in input_pairs(b.logic):
        if p.true not in state:
            raise BenchError(f"{b.logic.name}: the static state {state} does not set {p.true}")
        x = int(state[p.true])
        out[p.true] = f"dc {hi if x else lo}"
        out[p.comp] = f"dc {lo if x else hi}"
    extra = sorted(set(state) - {p.true for _, p in input_pairs(b.logic)})
    if extra:
        raise BenchError(f"{b.logic.name}: the static state sets {extra}, which are no input pair")
    return out


def run_op(b: Bench, state: dict[str, int], folder: Path, nodes: list[str],
           currents: list[str], nodeset: dict[str, float] | None = None) -> dict[str, float]:
    """Operating point: node voltages v(<node>) and currents i(<source>). ``state``: the static
    input state (``dc_sources``).

    ``nodeset``: {bench node: V} for a cell that holds a state (a latch with its clock low). It is
    written as a ``.nodeset`` line, but ngspice drops a nodeset where its first Newton solve fails
    and it steps gmin instead (at 125 C the HBT model's self-heating makes it do so), and a
    symmetric latch then lands on its metastable point. So the held state is reached by
    continuation: each nodeset node is tied to its value by a current source
    I = NODESET_TIE_S * k * (V - V(node)), k a swept source (``VNSK``) that goes from 1 (tied
    through 100 ohm) to 0 in ``NODESET_STEPS`` steps of a DC sweep, each step starting from the one
    before; the values returned are those of the last step, k = 0, where every tie carries
    exactly 0 A: the untied circuit, in the state it was led into. Where the first Newton solve
    of the sweep fails (the HBT model's self-heating), ngspice steps gmin; in some of these benches
    that reports a singular matrix (the run is refused, lodeslice/sim/runner.py), and in others
    source stepping fails instead. So a held state is run with ngspice's default stepping first
    and, only if that run is refused, once more with ``.options gminsteps=0`` (source stepping);
    each run is checked whole, the first that passes is used, and both failing raise. The caller
    checks the state."""
    names = [f"v({n})" for n in nodes] + [f"i({c})" if not c.startswith("i(") else c for c in currents]
    lines = bench_lines(b, dc_sources(b, state))
    if nodeset:
        for n in nodeset:
            if not _SAFE.match(n.replace(".", "_")):
                raise BenchError(f"nodeset node {n!r} is not a bench node name")
        lines.append(".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(nodeset.items())))
        lines.append("VNSK nsk 0 1")
        for i, (n, v) in enumerate(sorted(nodeset.items())):
            lines.append(f"BNSP{i} 0 {n} I = {NODESET_TIE_S:g}*V(nsk)*({v:.6g} - V({n}))")
        last = NODESET_STEPS
        ctl = [f"dc VNSK 1 0 {-1.0 / NODESET_STEPS:.6g}", f"echo {parse.BEGIN}"] + \
              [f"print {n}[{last}]" for n in names] + [f"echo {parse.END}"]
        at = [f"{n}[{last}]" for n in names]
        tries = [[], [".options gminsteps=0"]]
    else:
        ctl = ["op", f"echo {parse.BEGIN}"] + [f"print {n}" for n in names] + [f"echo {parse.END}"]
        at = names
        tries = [[]]
    refused = []
    for opts in tries:
        d = Deck(f"lode-slice op, {b.logic.name}, {b.view}, {b.corner}", b.corner, b.netlists, lines, ctl,
                 options=opts)
        deck = d.write(folder)
        try:
            res = runner.run(deck)
            break
        except runner.SimError as exc:
            refused.append(f"{opts or 'default stepping'}: {exc}")
    else:
        raise runner.SimError("; ".join(refused))
    got = parse.op_block(res.stdout, at)
    vals = {n: got[a] for n, a in zip(names, at)}
    vals["_seconds"] = res.seconds
    return vals


def tran_vectors(b: Bench) -> list[str]:
    vs = []
    for _, p in input_pairs(b.logic):
        vs += [f"v({net(p.true)})", f"v({net(p.comp)})"]
    o = b.logic.pair("out")
    return vs + [f"v({net(o.true)})", f"v({net(o.comp)})", "i(vccl)", "i(vgl)"]


def run_tran(b: Bench, folder: Path, sources: dict[str, str], stop: float, step: float) -> dict:
    """A transient of the bench with the given sources; returns the table and the run's time."""
    from lodeslice.sim import runs    # the npn13G2 terminals whose peaks the tran report keeps
    vecs = list(dict.fromkeys(tran_vectors(b) + runs.peak_vectors(b)))   # each vector once
    ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
           f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "wrdata tran.txt " + " ".join(vecs)]
    d = Deck(f"lode-slice transient, {b.logic.name}, {b.view}, {b.corner}", b.corner, b.netlists,
             bench_lines(b, sources), ctl)
    deck = d.write(folder)
    res = runner.run(deck, outputs=["tran.txt"])
    table = parse.wrdata(Path(folder) / "tran.txt", vecs, t_end=stop)
    return {"table": table, "seconds": res.seconds, "deck": str(deck)}


def sine_sources(b: Bench, pin_true: str, pin_comp: str, freq: float, others: dict[str, str]) -> dict[str, str]:
    """A differential sine between the input levels on one pair (the others held by ``others``)."""
    sw = settings()["drivers"]["input_swing_v"]
    mid, amp = b.vcc - sw / 2, sw / 2
    out = dict(others)
    out[pin_true] = f"sin({mid:.6g} {amp:.6g} {freq:.6g} 0 0 0)"
    out[pin_comp] = f"sin({mid:.6g} {amp:.6g} {freq:.6g} 0 0 180)"
    return out


_SAFE = re.compile(r"^[a-z_][a-z0-9_]*$")
