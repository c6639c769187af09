"""The benches of lode-slice's gates: one cml_latch biased by one bias_ref.

Views: ``pre`` runs the hand-written CDL (converted by ``lodeslice.sim.cdl``); ``pex`` runs the
klayout-pex netlists under ``$(BUILD)/pex/<cell>/`` (``lodeslice.gates.pex``). Cells are
connected by port NAME, read from the netlist's own ``.SUBCKT`` line.

Bench (bench-side, not part of the slices): separate supplies for the latch (VCCL), bias_ref
(VCCB) and the bench's drivers (VCCD), all at the corner's CML supply; the latch's and
bias_ref's grounds return through 0 V sources (VGL, VGB) so that their currents are read; ideal
level-1 differential sources drive D/DB; an ideal level-1 differential clock drives CK/CKB
through emitter followers (npn13G2 with an ideal current sink) that shift it to level 2.
Settings: ``lodeslice/sim/bench.yaml``.
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from pathlib import Path

import yaml

from lodeslice import config
from lodeslice.sim import cdl, netlist, parse, runner
from lodeslice.sim.deck import Deck

BENCH_FILE = Path(__file__).resolve().parent / "bench.yaml"
VIEWS = ("pre", "pex")
LATCH, BIAS = "cml_latch", "bias_ref"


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


def cell_spice(cell: str, view: str, build: Path | None = None) -> str:
    """SPICE text of a cell in a view, with its ground net isolated from ngspice's node 0."""
    if view == "pre":
        text = cdl.convert(config.CELLS_DIR / cell / f"{cell}.cdl")
    elif view == "pex":
        p = pex_netlist_path(cell, build)
        if not p.is_file():
            raise BenchError(f"missing extracted netlist {p} (run `make pex`)")
        text = p.read_text()
        netlist.subckt_body(text, cell)          # raises if the .SUBCKT is absent or cut short
    else:
        raise BenchError(f"unknown view '{view}', expected one of {VIEWS}")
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


# ---------------------------------------------------------------------------------------------
def sequence(seed: int, bits: int) -> list[int]:
    """The function test's sequence: random.Random(seed).getrandbits(bits), MSB first."""
    x = random.Random(seed).getrandbits(bits)
    return [(x >> (bits - 1 - i)) & 1 for i in range(bits)]


@dataclass
class Timing:
    """Times (s) of the function stimulus. Clock period T, high for the first half of each period
    from t=0. Lead-in of one period with D=0. Bit k is applied at T + T/4 + k*T/2, a quarter
    period before clock edge k (at T + (k+1)*T/2, falling for even k, rising for odd k); Q - QB is
    sampled ``sample_before_edge`` before that edge: even k samples a transparent latch (Q = bit k),
    odd k a holding one (Q = the bit captured at the previous falling edge)."""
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


def timing(s: dict | None = None) -> Timing:
    s = s or settings()
    f = s["function"]
    return Timing(f["clock_period_ps"] * 1e-12, s["drivers"]["edge_ps"] * 1e-12,
                  f["sample_before_edge_ps"] * 1e-12, f["bits"])


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def stimulus(bits: list[int], tm: Timing, vhi: float, vlo: float) -> dict[str, str]:
    """PWL sources of D, DB, CKI, CKBI (the ideal level-1 clock before the followers).
    Each transition is a ramp of ``tm.edge`` centred on its nominal time."""
    e = tm.edge
    def wave(levels: list[tuple[float, int]], first: int) -> list[tuple[float, float]]:
        pts = [(0.0, vhi if first else vlo)]
        cur = first
        for t, b in levels:
            if b == cur:
                continue
            pts.append((t - e / 2, vhi if cur else vlo))
            pts.append((t + e / 2, vhi if b else vlo))
            cur = b
        return pts
    d_ev = [(tm.bit_time(k), b) for k, b in enumerate(bits)]
    n_edges = int(round(tm.stop / tm.half)) + 1
    ck_ev = [(i * tm.half, 1 if i % 2 == 0 else 0) for i in range(1, n_edges)]
    ck_ev = [(t, b) for t, b in ck_ev if t < tm.stop]
    return {
        "D": _pwl(wave(d_ev, 0)),
        "DB": _pwl(wave([(t, 1 - b) for t, b in d_ev], 1)),
        "CKI": _pwl(wave(ck_ev, 1)),
        "CKBI": _pwl(wave([(t, 1 - b) for t, b in ck_ev], 0)),
    }


# ---------------------------------------------------------------------------------------------
@dataclass
class Bench:
    view: str
    corner: str
    latch_spice: str
    bias_spice: str
    latch_conn: dict
    bias_conn: dict

    @property
    def vcc(self) -> float:
        return config.cml_supply(self.corner)


def make_bench(view: str, corner: str, build: Path | None = None) -> Bench:
    config.corner(corner)
    latch = cell_spice(LATCH, view, build)
    bias = cell_spice(BIAS, view, build)
    lconn = {"D": "d", "DB": "db", "CK": "ck", "CKB": "ckb", "Q": "q", "QB": "qb", "VB": "vb",
             "VCC": "vccl", "GND": "gndl"}
    bconn = {"VCC": "vccb", "VB": "vb", "GND": "gndb"}
    lconn.update(internal_ports(LATCH, latch, "l"))
    bconn.update(internal_ports(BIAS, bias, "b"))
    return Bench(view, corner, latch, bias, lconn, bconn)


def internal_ports(cell: str, spice: str, prefix: str) -> dict:
    """klayout-pex makes a labelled internal net (NA, NB, NT, ...) a port of the extracted
    .SUBCKT. Each such port must be an internal net of the CDL; the bench gives it a node of its
    own (``<prefix>_<net>``), so it stays internal. A port that is neither a CDL port nor a CDL
    net is an error."""
    ref = cdl.convert(config.CELLS_DIR / cell / f"{cell}.cdl")
    ref_ports = {p.lower() for p in netlist.subckt_ports(ref, cell)}
    ref_nets = {n.lower() for d in netlist.devices(ref, cell) for n in d.nets.values()}
    out = {}
    for p in netlist.subckt_ports(spice, cell):
        pl = p.lower()
        if pl in ref_ports or pl == netlist.GROUND_ALIAS.lower():
            continue
        if pl not in ref_nets:
            raise BenchError(f"{cell}: port {p} of the netlist is neither a port nor a net of its CDL")
        out[p] = f"{prefix}_{pl}"
    return out


def bench_lines(b: Bench, sources: dict[str, str]) -> list[str]:
    s = settings()
    dr = s["drivers"]
    f = dr["follower"]
    fol = f"npn13G2 le={f['le']} we={f['we']} Nx={f['Nx']}"
    v = b.vcc
    load = s["load_ff"]
    return [
        f"VCCL vccl 0 {v}", f"VCCB vccb 0 {v}", f"VCCD vccd 0 {v}",
        "VGL gndl 0 0", "VGB gndb 0 0",
        instance("B", BIAS, b.bias_spice, b.bias_conn),
        instance("L", LATCH, b.latch_spice, b.latch_conn),
        f"CLQ q gndl {load}f", f"CLQB qb gndl {load}f",
        f"XF1 vccd cki ck 0 {fol}", f"IF1 ck 0 dc {dr['follower_sink_ua']}u",
        f"XF2 vccd ckbi ckb 0 {fol}", f"IF2 ckb 0 dc {dr['follower_sink_ua']}u",
        f"VD d 0 {sources['D']}", f"VDB db 0 {sources['DB']}",
        f"VCKI cki 0 {sources['CKI']}", f"VCKBI ckbi 0 {sources['CKBI']}",
    ]


def op_sources(b: Bench, d: int = 1, ck: int = 1) -> dict[str, str]:
    """DC sources of the stated operating point (template headroom.operating_point: D=1, CK=1)."""
    sw = settings()["drivers"]["input_swing_v"]
    hi, lo = b.vcc, b.vcc - sw
    return {"D": f"dc {hi if d else lo}", "DB": f"dc {lo if d else hi}",
            "CKI": f"dc {hi if ck else lo}", "CKBI": f"dc {lo if ck else hi}"}


def run_op(b: Bench, folder: Path, nodes: list[str], currents: list[str]) -> dict[str, float]:
    """Operating point: node voltages v(<node>) and source currents i(<source>)."""
    names = [f"v({n})" for n in nodes] + [f"i({c})" for c in currents]
    ctl = ["op", f"echo {parse.BEGIN}"] + [f"print {n}" for n in names] + [f"echo {parse.END}"]
    d = Deck(f"lode-slice op, {b.view}, {b.corner}", b.corner, [b.bias_spice, b.latch_spice],
             bench_lines(b, op_sources(b)), ctl)
    deck = d.write(folder)
    res = runner.run(deck)
    vals = parse.op_block(res.stdout, names)
    vals["_seconds"] = res.seconds
    return vals


TRAN_VECTORS = ["v(d)", "v(db)", "v(ck)", "v(ckb)", "v(q)", "v(qb)", "i(vccl)", "i(vgl)"]


def run_function(b: Bench, folder: Path) -> dict:
    """The function transient: returns the table (by vector name), the bits and the timing."""
    folder = Path(folder)
    s = settings()
    f = s["function"]
    bits = sequence(f["seed"], f["bits"])
    tm = timing(s)
    sw = s["drivers"]["input_swing_v"]
    src = stimulus(bits, tm, b.vcc, b.vcc - sw)
    step = f["max_step_ps"] * 1e-12
    ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
           f"tran {step:.4e} {tm.stop:.6e} 0 {step:.4e}",
           "wrdata tran.txt " + " ".join(TRAN_VECTORS)]
    d = Deck(f"lode-slice function, {b.view}, {b.corner}", b.corner, [b.bias_spice, b.latch_spice],
             bench_lines(b, src), ctl)
    deck = d.write(folder)
    res = runner.run(deck, outputs=["tran.txt"])
    table = parse.wrdata(folder / "tran.txt", TRAN_VECTORS, t_end=tm.stop)
    return {"table": table, "bits": bits, "timing": tm, "seconds": res.seconds,
            "vcc": b.vcc, "deck": str(deck)}
