"""Design equations of the two-stage CML buffer with emitter followers (kind buffer:
cells/cml_buf/cml_buf.cdl), used alone (cml_buf) and as the clock driver of cml_div2's bench.

The buffer as the equations read it (names and nets of its CDL; checked, sizes read from it):

    stage 1   Q1 (N1B, A, NS1)  Q2 (N1, AB, NS1)   loads RL1 VCC-N1B, RL2 VCC-N1, resistor tail RT1 NS1-GND
    stage 2   Q3 (NQB, N1, NS)  Q4 (NQ, N1B, NS)   loads RL3 VCC-NQB, RL4 VCC-NQ, RS NS-NT,
              QT (NT, VB, NTE), RE NTE-GND          tail, base on bias_ref's VB
    output    QF1 (VCC, NQ, Q)  QF2 (VCC, NQB, QB) followers, pull-downs RF1 Q-GND, RF2 QB-GND

Equations, in order (Vbe of each device from the kit's npn13G2 table of its Nx at its own current
and Vce, at the corner's temperature: ``lodeslice.design.devices``):

1. Stage 1: V(NS1) solves  Ie(Q1) + Ie(Q2) = V(NS1) / RT1  (each Ie at V(base) - V(NS1)): the
   resistor tail's current is the common emitter's voltage over RT1, I1 ~ (VCC - Vbe) / RT1.
2. Stage-1 loads: V(N1B) = VCC - RL1 * (Ic(Q1) + Ib(Q4)),  V(N1) = VCC - RL2 * (Ic(Q2) + Ib(Q3)).
3. Tail (Widlar half): Ie(QT) * RE = V(VB) - Vbe(QT); V(NTE) = Ie(QT) * RE.
4. Stage 2 on Ic(QT): V(NS) solves  Ie(Q3) + Ie(Q4) = Ic(QT)  (stage 1's swing, ~0.2 V, leaves the
   off device a share that the solve keeps); the series resistor drops  V(NT) = V(NS) - Ic(QT) * RS.
5. Stage-2 loads: V(NQB) = VCC - RL3 * (Ic(Q3) + Ib(QF2)),  V(NQ) = VCC - RL4 * (Ic(Q4) + Ib(QF1)).
6. Followers: V(Q) solves  Ie(QF1) = V(Q) / RF1 + drawn from Q  at Vbe = V(NQ) - V(Q),
   Vce = VCC - V(Q) (and QF2, QB alike): Q sits one Vbe below NQ (level 2).

Vce and Vbc of every device follow; the loops close by substitution (``circuit.converge``).
"""
from __future__ import annotations

from lodeslice.design import circuit
from lodeslice.design.circuit import Corner

DEVICES = {
    "Q1": ("N1B", "A", "NS1"), "Q2": ("N1", "AB", "NS1"),
    "Q3": ("NQB", "N1", "NS"), "Q4": ("NQ", "N1B", "NS"),
    "QT": ("NT", "VB", "NTE"),
    "QF1": ("VCC", "NQ", "Q"), "QF2": ("VCC", "NQB", "QB"),
    "RL1": ("VCC", "N1B"), "RL2": ("VCC", "N1"), "RT1": ("NS1", "GND"),
    "RL3": ("VCC", "NQB"), "RL4": ("VCC", "NQ"), "RS": ("NS", "NT"), "RE": ("NTE", "GND"),
    "RF1": ("Q", "GND"), "RF2": ("QB", "GND"),
}
PORTS = ("A", "AB", "Q", "QB", "VB", "VCC", "GND")
INNER = ("N1", "N1B", "NS1", "NS", "NT", "NTE", "NQ", "NQB")


class Buffer(circuit.Block):
    """One buffer inside a bench: devices named <device><tag>, ports connected as ``ports`` says
    (its own names where it is the cell)."""

    DEVICES, PORTS, INNER = DEVICES, PORTS, INNER

    def start(self, vcc: float, a: int) -> dict:
        n = self.net
        hi, lo = vcc, vcc - 0.2
        return {n["N1"]: lo if a else hi, n["N1B"]: hi if a else lo, n["NS1"]: vcc - 1.1,
                n["NQ"]: hi if a else lo, n["NQB"]: lo if a else hi, n["NS"]: vcc - 1.1,
                n["NT"]: vcc - 1.8, n["NTE"]: 0.05,
                n["Q"]: vcc - 0.85 if a else vcc - 1.05, n["QB"]: vcc - 1.05 if a else vcc - 0.85}

    def step(self, k: Corner, v: dict, drawn: dict) -> tuple[dict, dict, dict]:
        n, p = self.net, self.p
        q = {d: k.npn(p(d)) for d in ("Q1", "Q2", "Q3", "Q4", "QT", "QF1", "QF2")}
        r = {d: k.r(p(d)) for d in ("RL1", "RL2", "RT1", "RL3", "RL4", "RS", "RE", "RF1", "RF2")}
        where = f"{self.cell}{self.tag} {k.name}"
        ns1, d1, d2 = circuit.pair(q["Q1"], q["Q2"], v[n["A"]], v[n["AB"]], v[n["N1B"]], v[n["N1"]],
                                   lambda ve: ve / r["RT1"], f"{where} stage 1")
        t = circuit.emitter_on_resistor(q["QT"], v[n["VB"]], lambda ie: v[n["NT"]], r["RE"], f"{where} tail")
        ns, d3, d4 = circuit.pair(q["Q3"], q["Q4"], v[n["N1"]], v[n["N1B"]], v[n["NQB"]], v[n["NQ"]],
                                  lambda ve: t.ic, f"{where} stage 2")
        nt = ns - t.ic * r["RS"]
        f1 = circuit.follower(q["QF1"], v[n["NQ"]], k.vcc,
                              lambda ve: ve / r["RF1"] + drawn.get(n["Q"], 0.0), f"{where} follower QF1")
        f2 = circuit.follower(q["QF2"], v[n["NQB"]], k.vcc,
                              lambda ve: ve / r["RF2"] + drawn.get(n["QB"], 0.0), f"{where} follower QF2")
        new = {n["NS1"]: ns1, n["N1B"]: k.vcc - r["RL1"] * (d1.ic + d4.ib),
               n["N1"]: k.vcc - r["RL2"] * (d2.ic + d3.ib),
               n["NS"]: ns, n["NT"]: nt, n["NTE"]: t.ve,
               n["NQB"]: k.vcc - r["RL3"] * (d3.ic + f2.ib), n["NQ"]: k.vcc - r["RL4"] * (d4.ic + f1.ib),
               n["Q"]: f1.ve, n["QB"]: f2.ve}
        devs = {self.name["Q1"]: d1, self.name["Q2"]: d2, self.name["Q3"]: d3, self.name["Q4"]: d4,
                self.name["QT"]: t, self.name["QF1"]: f1, self.name["QF2"]: f2}
        draws = {n["A"]: d1.ib, n["AB"]: d2.ib, n["VB"]: t.ib}
        return new, devs, draws
