"""Design equations of the series-gated CML latch (kind latch: cells/cml_latch/cml_latch.cdl),
used alone (cml_latch) and twice in cml_div2 (``lodeslice.design.divider``).

The latch as the equations read it (names and nets of its CDL; checked against the CDL, sizes read
from it):

    RL1 VCC-QB, RL2 VCC-Q              rppd loads
    QD1 (QB, D, NA)  QD2 (Q, DB, NA)   data pair, level 1
    QX1 (QB, Q, NB)  QX2 (Q, QB, NB)   cross-coupled pair, level 1
    QC1 (NA, CK, NT) QC2 (NB, CKB, NT) clock pair, level 2
    QT  (NT, VB, NTE), RE NTE-GND      tail, base on bias_ref's VB

Given the input levels V(D), V(DB), V(CK), V(CKB), V(VB) and the currents other cells draw from
Q and QB, the equations are, in order (Vbe of each device from the kit's npn13G2 table of its Nx
at its own current and Vce, at the corner's temperature: ``lodeslice.design.devices``):

1. Tail (Widlar half): Ie(QT) * RE = V(VB) - Vbe(QT);  V(NTE) = Ie(QT) * RE.  With bias_ref's
   V(VB) = Vbe(QD) this is  I * RE = Vbe(QD) - Vbe(QT)  (``lodeslice.design.bias``).
2. Clock pair on the tail's collector current Ic(QT): V(NT) solves
   Ie(QC1) + Ie(QC2) = Ic(QT), each Ie at Vbe = V(base) - V(NT). The device whose base is high
   carries Ic(QT) (less exp(-dV/VT) of it, dV = V(CK) - V(CKB)); the other carries the rest.
3. Data pair on Ic(QC1): V(NA) solves Ie(QD1) + Ie(QD2) = Ic(QC1); cross-coupled pair on Ic(QC2):
   V(NB) solves Ie(QX1) + Ie(QX2) = Ic(QC2). Where the clock device under a pair is off, that
   pair's common emitter node FLOATS on the off device's small current (nA to uA): it sits one
   Vbe at that current below the higher of the pair's bases (the same equation, solved with the
   small current).
4. Loads: V(QB) = VCC - RL1 * (Ic(QD1) + Ic(QX1) + Ib(QX2) + drawn from QB),
          V(Q)  = VCC - RL2 * (Ic(QD2) + Ic(QX2) + Ib(QX1) + drawn from Q).
   The on device's collector sits one load drop (the swing) below VCC.

Vce = V(c) - V(e), Vbc = V(b) - V(c) of each device then follow. The loops (Vce sets Vbe, the
outputs are the cross-coupled pair's bases) close by substitution (``circuit.converge``), started
from the stated output levels, so that a holding latch stays in the state it stores.
"""
from __future__ import annotations

from lodeslice.design import circuit
from lodeslice.design.circuit import Corner, Dev

DEVICES = {
    "QD1": ("QB", "D", "NA"), "QD2": ("Q", "DB", "NA"),
    "QX1": ("QB", "Q", "NB"), "QX2": ("Q", "QB", "NB"),
    "QC1": ("NA", "CK", "NT"), "QC2": ("NB", "CKB", "NT"),
    "QT": ("NT", "VB", "NTE"),
    "RL1": ("VCC", "QB"), "RL2": ("VCC", "Q"), "RE": ("NTE", "GND"),
}
PORTS = ("D", "DB", "CK", "CKB", "Q", "QB", "VB", "VCC", "GND")
INNER = ("NA", "NB", "NT", "NTE")


class Latch(circuit.Block):
    """One latch inside ``cell``: its devices are named <latch device><tag> (tag "" for the cell
    itself, "_M" for instance XM of a divider), its ports connected as ``ports`` says."""

    DEVICES, PORTS, INNER = DEVICES, PORTS, INNER

    def start(self, vcc: float, q: int, swing: float) -> dict:
        """Starting node voltages: the outputs at the stored (or driven) level, the rest guessed."""
        n = self.net
        hi, lo = vcc, vcc - swing
        return {n["Q"]: hi if q else lo, n["QB"]: lo if q else hi, n["NA"]: vcc - 1.0,
                n["NB"]: vcc - 1.0, n["NT"]: vcc - 1.9, n["NTE"]: 0.05}

    def step(self, k: Corner, v: dict, drawn: dict) -> tuple[dict, dict, dict]:
        """One round of equations 1-4 on the guesses ``v``: (new node voltages, devices, base
        currents this latch draws from its input nets)."""
        n, p = self.net, self.p
        qt, qc1, qc2 = k.npn(p("QT")), k.npn(p("QC1")), k.npn(p("QC2"))
        qd1, qd2, qx1, qx2 = (k.npn(p(d)) for d in ("QD1", "QD2", "QX1", "QX2"))
        where = f"{self.cell}{self.tag} {k.name}"
        t = circuit.emitter_on_resistor(qt, v[n["VB"]], lambda ie: v[n["NT"]], k.r(p("RE")), f"{where} tail")
        nt, c1, c2 = circuit.pair(qc1, qc2, v[n["CK"]], v[n["CKB"]], v[n["NA"]], v[n["NB"]],
                                  lambda ve: t.ic, f"{where} clock pair")
        na, d1, d2 = circuit.pair(qd1, qd2, v[n["D"]], v[n["DB"]], v[n["QB"]], v[n["Q"]],
                                  lambda ve: c1.ic, f"{where} data pair")
        nb, x1, x2 = circuit.pair(qx1, qx2, v[n["Q"]], v[n["QB"]], v[n["QB"]], v[n["Q"]],
                                  lambda ve: c2.ic, f"{where} cross-coupled pair")
        qb = k.vcc - k.r(p("RL1")) * (d1.ic + x1.ic + x2.ib + drawn.get(n["QB"], 0.0))
        q = k.vcc - k.r(p("RL2")) * (d2.ic + x2.ic + x1.ib + drawn.get(n["Q"], 0.0))
        new = {n["NT"]: nt, n["NA"]: na, n["NB"]: nb, n["Q"]: q, n["QB"]: qb, n["NTE"]: t.ve}
        devs = {self.name["QT"]: t, self.name["QC1"]: c1, self.name["QC2"]: c2,
                self.name["QD1"]: d1, self.name["QD2"]: d2, self.name["QX1"]: x1, self.name["QX2"]: x2}
        draws = {}
        for net, cur in ((n["D"], d1.ib), (n["DB"], d2.ib), (n["CK"], c1.ib), (n["CKB"], c2.ib),
                         (n["VB"], t.ib)):
            draws[net] = draws.get(net, 0.0) + cur
        return new, devs, draws
