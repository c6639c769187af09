"""The design equations of a whole operating-point bench: the logic cell at one static input
state, its bias cell, and what drives its inputs, exactly as ``lodeslice.sim.bench`` builds the
bench (so that the equations and the extracted run describe the same circuit):

* supplies: every cell at the corner's CML supply VCC = cml_supply_v x cml_scale (section 4);
* a level-1 input pin: an ideal source at VCC (1) or VCC - input_swing_v (0) (lodeslice/sim/bench.yaml);
* a level-2 input pin: the same source through the bench's emitter follower (npn13G2 of the
  bench's size, collector on VCC, an ideal sink of follower_sink_ua):
  V(pin) solves  Ie(follower at V(source) - V(pin)) = sink + the base current the cell draws;
* an input pair with a driver cell (cells/<cell>/cell.yaml ``drivers``): that cell's equations
  (``buffer``), its data pair on the sources, its outputs on the pins;
* the bias cell's equations (``bias``) on the VB line, loaded by every tail's base current.

The logic cell's own equations are its kind's (``latch``, ``buffer``, ``divider``). Everything
is solved together by substitution (``circuit.converge``) from the stated levels, so that a
holding latch stays in the state it stores.
"""
from __future__ import annotations

import functools

from lodeslice import cells as cellreg
from lodeslice.design import bias, buffer, circuit, latch
from lodeslice.design.circuit import Corner, DesignError, Part
from lodeslice.sim import bench as simbench


def renamed(ps: dict, tag: str, ports: dict, port_names) -> dict:
    """A sub-cell's devices as one instance of it: names <device><tag>, port nets connected as
    ``ports`` says, inner nets <net><tag>."""
    pn = {p.upper() for p in port_names}
    out = {}
    for name, p in ps.items():
        nets = {t: (ports[n] if n.upper() in pn else f"{n}{tag}") for t, n in p.nets.items()}
        out[f"{name}{tag}"] = Part(f"{name}{tag}", p.model, nets, p.params)
    return out


class Bench:
    """The op bench of logic cell ``cell`` as equations."""

    def __init__(self, cell: str):
        self.c = cellreg.get(cell)
        if not self.c.logic:
            raise DesignError(f"{cell}: a bench's logic cell has logic")
        self.parts = circuit.parts(cell)
        self.subs = self._subcells()
        self.bias = None
        if self.c.bias:
            self.bias = bias.Bias(self.c.bias, circuit.parts(self.c.bias))
        self.drivers = {}
        for role, dname in self.c.drivers.items():
            dc = cellreg.get(dname)
            if dc.kind != "buffer":
                raise DesignError(f"{cell}: driver {dname} is a {dc.kind}; the equations know a buffer driver")
            p, dp, op = self.c.pair(role), dc.pair("data"), dc.pair("out")
            ports = {dp.true: f"{p.true}_d", dp.comp: f"{p.comp}_d", op.true: p.true, op.comp: p.comp,
                     "VB": "VB", "VCC": "VCC", "GND": "GND"}
            dparts = renamed(circuit.parts(dname), "_drv", ports, buffer.PORTS)
            self.drivers[role] = buffer.Buffer(dname, dparts, "_drv", ports)
        s = simbench.settings()
        self.swing = float(s["drivers"]["input_swing_v"])
        self.sink = float(s["drivers"]["follower_sink_ua"]) * 1e-6
        f = s["drivers"]["follower"]
        self.follower = Part("follower", "npn13g2", {}, {"nx": str(f["Nx"]), "le": str(f["le"]),
                                                          "we": str(f["we"]), "m": "1"})

    def _subcells(self) -> list:
        kind = self.c.kind
        if kind == "latch":
            return [("latch", latch.Latch(self.c.name, self.parts))]
        if kind == "buffer":
            return [("buffer", buffer.Buffer(self.c.name, self.parts))]
        if kind == "divider":
            from lodeslice.design import divider
            return divider.latches(self.c.name, self.parts)
        raise DesignError(f"{self.c.name}: no design equations for kind {kind}")

    # ---- one state ----
    def solve(self, corner: str, inputs: dict, stored: dict) -> dict:
        """{cell: {device: Dev}} of the logic cell and its bias cell at ``corner`` and the state
        (``inputs``: the true pin of each input pair at 0/1; ``stored``: a held net at 0/1)."""
        k = Corner(corner)
        vcc, sw = k.vcc, self.swing
        pairs = simbench.input_pairs(self.c)
        src = {}
        for _, p in pairs:
            if p.true not in inputs:
                raise DesignError(f"{self.c.name}: the state {inputs} does not set {p.true}")
            x = int(inputs[p.true])
            src[p.true], src[p.comp] = (vcc, vcc - sw) if x else (vcc - sw, vcc)
        start = {"VB": 0.85, "VCC": vcc}
        if self.bias is not None:       # the bias line without its load: a start near the solution
            start.update(self.bias.step(k, {}, {})[0])
        levels = dict(stored)
        for _, p in pairs:
            levels.setdefault(p.true, int(inputs[p.true]))
        for tag, sub in self.subs:
            start.update(self._start(sub, vcc, levels, inputs))
        for role, drv in self.drivers.items():
            p = self.c.pair(role)
            start.update(drv.start(vcc, int(inputs[p.true])))
            start[f"{p.true}_d"], start[f"{p.comp}_d"] = src[p.true], src[p.comp]
        for role, p in pairs:
            if role in self.drivers:
                continue
            for pin in (p.true, p.comp):
                start[pin] = src[pin] - (0.85 if p.level == 2 else 0.0)
        fol = k.npn(self.follower)

        def step(cur, logic=True):
            drawn = {key[2:]: val for key, val in cur.items() if key.startswith("I:")}
            v = {key: val for key, val in cur.items() if not key.startswith("I:")}
            new, devs, draws = {"VCC": vcc}, {}, {}

            def add(d):
                for net, i in d.items():
                    draws[net] = draws.get(net, 0.0) + i
            if self.bias is not None:
                nb, bd = self.bias.step(k, v, drawn)
                new.update(nb)
                devs[self.bias.cell] = bd
            else:
                new["VB"] = v["VB"]
            for role, p in pairs:
                if role in self.drivers:
                    drv = self.drivers[role]
                    new[f"{p.true}_d"], new[f"{p.comp}_d"] = src[p.true], src[p.comp]
                    nn, dd, dr = drv.step(k, v, drawn)
                    new.update(nn)
                    add(dr)
                    continue
                for pin in (p.true, p.comp):
                    if p.level == 1:
                        new[pin] = src[pin]
                    elif p.level == 2:
                        f = circuit.follower(fol, src[pin], vcc, lambda ve, pin=pin: self.sink + drawn.get(pin, 0.0),
                                             f"bench follower {pin} {corner}")
                        new[pin] = f.ve
                    else:
                        raise DesignError(f"{self.c.name}: input pin {pin} at level {p.level}")
            for _, sub in (self.subs if logic else []):
                nn, dd, dr = sub.step(k, v, drawn)
                new.update(nn)
                devs.setdefault(self.c.name, {}).update(dd)
                add(dr)
            new.update({f"I:{net}": i for net, i in draws.items()})
            return new, (devs, dict(v))

        # first the input levels alone (bias line, drivers, bench followers: their loops settle
        # before the logic cell sees them, so that a holding latch is never shown a clock level
        # that the iteration has not settled), then everything together
        _, pre = circuit.converge(lambda cur: step(cur, logic=False), start,
                                  f"{self.c.name} {corner} {inputs}: input levels")
        start.update({key: val for key, val in pre.items() if key in start or key == "VB"})
        devs, nodes = circuit.converge(step, start, f"{self.c.name} {corner} {inputs} {stored}")
        self._check(nodes, levels)
        for cname, dd in devs.items():
            ps = self.parts if cname == self.c.name else self.bias.parts
            for name, d in dd.items():
                circuit.inside(k.npn(ps[name]), d, f"{cname}/{name} {corner} {inputs} {stored}")
        return devs

    def _start(self, sub, vcc: float, levels: dict, inputs: dict) -> dict:
        if isinstance(sub, latch.Latch):
            q = levels.get(sub.net["Q"])
            if q is None:       # transparent and not stated: the level its data input gives
                q = levels.get(sub.net["D"], 1)
            return sub.start(vcc, int(q), self.swing)
        if isinstance(sub, buffer.Buffer):
            return sub.start(vcc, int(inputs.get(sub.net["A"], 1)))
        raise DesignError(f"unknown sub-cell {sub!r}")

    def _check(self, nodes: dict, levels: dict) -> None:
        """The solution holds each stated net at its stated side of its complement."""
        out = self.c.pair("out")
        comp = {out.true: out.comp}
        for tag, sub in self.subs:
            if isinstance(sub, latch.Latch):
                comp[sub.net["Q"]] = sub.net["QB"]
        for net, lvl in levels.items():
            if net in comp and net in nodes and comp[net] in nodes:
                hi = nodes[net] > nodes[comp[net]]
                if hi != bool(lvl):
                    raise DesignError(f"{self.c.name}: the equations settle with {net} "
                                      f"{'high' if hi else 'low'}, the state says {lvl}")


@functools.cache
def bench(cell: str) -> Bench:
    return Bench(cell)
