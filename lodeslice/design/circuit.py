"""The pieces every cell's design equations are written with.

* ``Corner``: a corner of the specification (section 4): its CML supply (the template's
  ``cml_supply_v`` x the corner's ``cml_scale``), and the device inputs at that corner
  (``lodeslice.design.devices``: the npn13G2 table of a device's Nx, the rppd resistance of a
  resistor's w x l), both read from the device's line of the hand-written CDL.
* ``parts(cell)``: the devices of the cell's CDL (sub-cells flattened, ``<device>_<instance>``),
  by name; ``expect`` checks that the CDL still has the topology an equation describes (the sizes
  are read, the connections are checked: a CDL with another topology stops the equations).
* ``pair``: the common-emitter node of two npn13G2 (a differential pair, or a pair whose tail
  carries only an off device's current): the emitter voltage at which the two emitter currents
  add up to what the node's tail takes.
* ``follower``: an emitter follower's output on a load that takes a given current.

Voltages in V, currents in A, resistances in ohm. While the equations are being solved a guess
may put a device's Vce off its table (it is then read at the table's edge); the solution is
checked to lie inside the tables (``inside``). Every solve is a bisection on a quantity that
is monotonic in its unknown; none is tuned by a result of a cell's run.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from lodeslice import cells as cellreg
from lodeslice import config
from lodeslice.design import devices
from lodeslice.design.devices import DesignError
from lodeslice.sim import cdl, netlist

NPN = "npn13g2"


@dataclass
class Part:
    name: str
    model: str
    nets: dict
    params: dict


def parts(cell: str) -> dict[str, Part]:
    """Every device of the cell's hand-written CDL (flattened), by its CDL name without the X."""
    c = cellreg.get(cell)
    out = {}
    for d in netlist.devices(cdl.convert(c.cdl), cell):
        name = d.name[1:] if d.name[0] in "xX" else d.name
        out[name] = Part(name, d.model.lower(), dict(d.nets), {k.lower(): v for k, v in d.params.items()})
    return out


def expect(cell: str, ps: dict[str, Part], want: dict[str, tuple]) -> None:
    """Each named device has the model and terminal nets the equations assume: an npn13G2 as
    (c, b, e), an rppd as {net, net} (either order). Raises DesignError naming the first that differs."""
    for name, nets in want.items():
        p = ps.get(name)
        if p is None:
            raise DesignError(f"{cell}: the design equations need device {name}, which its CDL lacks")
        if len(nets) == 3:
            got = tuple(p.nets[t] for t in ("c", "b", "e")) if p.model == NPN else None
            if got is None or [g.upper() for g in got] != [n.upper() for n in nets]:
                raise DesignError(f"{cell}: {name} is {p.model} {p.nets}; the equations read it as an "
                                  f"npn13G2 with (c, b, e) = {nets}")
        else:
            got = {p.nets.get("1", "").upper(), p.nets.get("2", "").upper()} if p.model == "rppd" else None
            if got != {n.upper() for n in nets}:
                raise DesignError(f"{cell}: {name} is {p.model} {p.nets}; the equations read it as an "
                                  f"rppd between {nets}")


class Block:
    """One cell's equations inside a bench or another cell: the class's ``DEVICES`` (name ->
    terminal nets), ``PORTS`` and ``INNER`` nets; its devices are named <device><tag> (tag "" for
    the cell itself, "_M" for instance XM of a divider), its ports connected as ``ports`` says, and
    the CDL is checked to have that topology (``expect``)."""
    DEVICES: dict = {}
    PORTS: tuple = ()
    INNER: tuple = ()

    def __init__(self, cell: str, parts: dict, tag: str = "", ports: dict | None = None):
        self.cell, self.tag = cell, tag
        ports = ports or {p: p for p in self.PORTS}
        self.net = {**{p: ports[p] for p in self.PORTS}, **{n: f"{n}{tag}" for n in self.INNER}}
        self.name = {d: f"{d}{tag}" for d in self.DEVICES}
        expect(cell, parts, {self.name[d]: tuple(self.net[n] for n in nets)
                             for d, nets in self.DEVICES.items()})
        self.parts = parts

    def p(self, d: str):
        return self.parts[self.name[d]]


@dataclass
class Corner:
    name: str
    vcc: float = field(init=False)

    def __post_init__(self):
        config.corner(self.name)
        self.vcc = config.cml_supply(self.name)

    def npn(self, p: Part) -> devices.Npn:
        if p.model != NPN:
            raise DesignError(f"{p.name} is a {p.model}, not an npn13G2")
        if p.params.get("m", "1") not in ("1", "1.0"):
            raise DesignError(f"{p.name}: m={p.params['m']}: the equations take m=1")
        return devices.npn(int(p.params.get("nx", "1")), self.name, p.params.get("le", "900n"),
                           p.params.get("we", "70n"))

    def r(self, p: Part) -> float:
        if p.model != "rppd":
            raise DesignError(f"{p.name} is a {p.model}, not an rppd")
        if p.params.get("b", "0") != "0" or p.params.get("m", "1") != "1":
            raise DesignError(f"{p.name}: b={p.params.get('b')} m={p.params.get('m')}: the equations take b=0, m=1")
        return devices.rppd(p.params["w"], p.params["l"], self.name)


@dataclass
class Dev:
    """One npn13G2's terminal voltages and currents as the equations give them."""
    vc: float
    vb: float
    ve: float
    ic: float = 0.0
    ib: float = 0.0
    ie: float = 0.0

    @property
    def vce(self) -> float:
        return self.vc - self.ve

    @property
    def vbc(self) -> float:
        return self.vb - self.vc


def inside(q: devices.Npn, d: Dev, what: str) -> None:
    """The solved device lies inside its table (Vce; Vbe at most the table's top; below its bottom
    an off device's current is the exponential extrapolation, ``devices``): else raises."""
    if not q.vce[0] - 1e-9 <= d.vce <= q.vce[-1] + 1e-9:
        raise DesignError(f"{what}: Vce {d.vce:.3f} V outside the device table {q.vce[0]}..{q.vce[-1]} V")
    if d.vb - d.ve > q.vbe[-1] + 1e-9:
        raise DesignError(f"{what}: Vbe {d.vb - d.ve:.3f} V outside the device table")


def _bisect(fn: Callable[[float], float], lo: float, hi: float, what: str, n: int = 80) -> float:
    """The root of ``fn`` (increasing) in [lo, hi]."""
    flo, fhi = fn(lo), fn(hi)
    if not (flo <= 0 <= fhi):
        raise DesignError(f"{what}: no solution between {lo:.4f} and {hi:.4f} ({flo:.3e}, {fhi:.3e})")
    for _ in range(n):
        mid = (lo + hi) / 2
        if fn(mid) < 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def pair(q1: devices.Npn, q2: devices.Npn, vb1: float, vb2: float, vc1: float, vc2: float,
         tail: Callable[[float], float], what: str) -> tuple[float, Dev, Dev]:
    """Common emitter node E of two npn13G2 (bases vb1, vb2; collectors vc1, vc2) whose tail takes
    ``tail(vE)``: vE solves  Ie1(vb1 - vE, vc1 - vE) + Ie2(vb2 - vE, vc2 - vE) = tail(vE).
    With the tail an off device's current this is the floating node's voltage: the higher base
    one Vbe (at that small current) below its base. Returns (vE, device 1, device 2)."""
    top = max(vb1, vb2)

    def ies(ve):
        out = []
        for q, vb, vc in ((q1, vb1, vc1), (q2, vb2, vc2)):
            vce = min(max(vc - ve, q.vce[0]), q.vce[-1])     # the search may try a Vce off the table
            out.append((q.ie_at(vb - ve, vce), q.ic_at(vb - ve, vce), q.ib_at(vb - ve, vce)))
        return out

    def f(ve):      # decreasing in ve: minus the surplus of the emitters over the tail
        a, b = ies(ve)
        return -(a[0] + b[0] - tail(ve))

    ve = _bisect(f, top - q1.vbe[-1] + 1e-6, top - 0.05, what)
    (ie1, ic1, ib1), (ie2, ic2, ib2) = ies(ve)
    return ve, Dev(vc1, vb1, ve, ic1, ib1, ie1), Dev(vc2, vb2, ve, ic2, ib2, ie2)


def emitter_on_resistor(q: devices.Npn, vb: float, vc_of: Callable[[float], float], r: float,
                        what: str) -> Dev:
    """An npn13G2 whose emitter current flows through ``r`` to 0 V (a tail over its emitter
    resistor): Ie * r = vb - Vbe(Ie, Vce), with Vce = vc_of(Ie) - Ie * r."""
    def f(ie):
        ve = ie * r
        vce = vc_of(ie) - ve
        return ie - q.ie_at(vb - ve, min(max(vce, q.vce[0]), q.vce[-1]))
    ie = _bisect(f, 1e-12, vb / r, what)
    ve = ie * r
    vc = vc_of(ie)
    vbe = vb - ve
    vce = min(max(vc - ve, q.vce[0]), q.vce[-1])
    return Dev(vc, vb, ve, q.ic_at(vbe, vce), q.ib_at(vbe, vce), ie)


def follower(q: devices.Npn, vb: float, vc: float, load: Callable[[float], float], what: str) -> Dev:
    """An emitter follower (base vb, collector vc) whose emitter node sinks ``load(vE)``:
    Ie(vb - vE, vc - vE) = load(vE)."""
    def f(ve):
        return load(ve) - q.ie_at(vb - ve, min(max(vc - ve, q.vce[0]), q.vce[-1]))
    ve = _bisect(f, vb - q.vbe[-1] + 1e-6, vb - 0.05, what)
    vbe, vce = vb - ve, min(max(vc - ve, q.vce[0]), q.vce[-1])
    return Dev(vc, vb, ve, q.ic_at(vbe, vce), q.ib_at(vbe, vce), q.ie_at(vbe, vce))


def diode(q: devices.Npn, feed: Callable[[float], float], what: str) -> Dev:
    """A diode-connected npn13G2 (collector on base, emitter at 0 V) fed ``feed(V)`` at its
    anode V: Ie(V, V) = feed(V)."""
    def f(v):
        return q.ie_at(v, min(max(v, q.vce[0]), q.vce[-1])) - feed(v)
    v = _bisect(f, 0.3, q.vbe[-1], what)
    return Dev(v, v, 0.0, q.ic_at(v, v), q.ib_at(v, v), q.ie_at(v, v))


def converge(step: Callable[[dict], tuple[dict, object]], start: dict, what: str, tol: float = 1e-7,
             n: int = 400) -> object:
    """Repeat ``step`` (node voltages -> (node voltages, what the equations give)) from ``start``
    until no node moves more than ``tol``: the equations' loops (a Vce that sets a Vbe, a base
    current that loads a resistor, a tail's Vce that sets its current) close by substitution
    (each round moves a node 70 % of the way to its new value). Returns the last round's result."""
    cur = dict(start)
    for _ in range(n):
        nxt, out = step(cur)
        if all(abs(nxt[k] - cur[k]) < tol for k in nxt if k in cur) and set(nxt) <= set(cur):
            return out
        for k, v in nxt.items():
            cur[k] = cur[k] + 0.7 * (v - cur[k]) if k in cur else v
    raise DesignError(f"{what}: the equations did not settle in {n} rounds")


def instances(cell: str) -> dict[str, tuple[str, dict]]:
    """The sub-cell calls of the cell's CDL: {tag (instance name without X): (cell, {port: net})}."""
    c = cellreg.get(cell)
    text = cdl.convert(c.cdl)
    out = {}
    for _, s in netlist.subckt_body(text, cell):
        tok = s.split()
        pos = [t for t in tok[1:] if "=" not in t]
        if tok[0][0] in "xX" and pos and pos[-1].lower() not in cdl.KIT_SUBCKTS:
            sub = pos[-1]
            ports = netlist.subckt_ports(text, sub)
            if len(ports) != len(pos) - 1:
                raise DesignError(f"{cell}: {tok[0]} connects {len(pos) - 1} nets to {sub}'s {len(ports)} ports")
            out[tok[0][1:]] = (sub, dict(zip(ports, pos[:-1])))
    return out
