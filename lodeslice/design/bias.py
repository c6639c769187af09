"""Design equations of the tail-current reference (kind dc: cells/bias_ref/bias_ref.cdl).

    R1 VCC-VB (rppd)    QD (VB, VB, GND): diode-connected npn13G2

R1 feeds the diode QD and the bases of every tail on the VB line (each slice's QT, whose emitter
resistor RE closes the Widlar relation  I_tail * RE = Vbe(QD) - Vbe(QT)):

    V(VB) solves  Ie(QD at Vbe = Vce = V(VB)) = (VCC - V(VB)) / R1 - sum of the tails' base currents

(Vbe of QD from the kit's npn13G2 table of its Nx, at the corner's temperature:
``lodeslice.design.devices``). QD's Vce is V(VB) and its Vbc is 0 by construction. The tails'
own equation is in the slice that holds them (``latch``, ``buffer``).
"""
from __future__ import annotations

from lodeslice.design import circuit
from lodeslice.design.circuit import Corner, Dev

DEVICES = {"QD": ("VB", "VB", "GND"), "R1": ("VCC", "VB")}


class Bias:
    def __init__(self, cell: str, parts: dict, ports: dict | None = None):
        self.cell = cell
        circuit.expect(cell, parts, DEVICES)
        self.parts = parts
        self.vb = (ports or {}).get("VB", "VB")

    def step(self, k: Corner, v: dict, drawn: dict) -> tuple[dict, dict]:
        qd, r1 = k.npn(self.parts["QD"]), k.r(self.parts["R1"])
        ib = drawn.get(self.vb, 0.0)
        d = circuit.diode(qd, lambda x: (k.vcc - x) / r1 - ib, f"{self.cell} {k.name} QD")
        return {self.vb: d.vb}, {"QD": d}
