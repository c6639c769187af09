"""Design equations of the CML divide-by-2 (kind divider: cells/cml_div2/cml_div2.cdl): the
master-slave pair of the series-gated latch, each latch's equations those of
``lodeslice.design.latch`` on its instance's nets (devices <latch device>_<instance>, as
``lodeslice.sim.netlist.devices`` flattens them).

    XM (master): data pair on the slave's outputs, clock pair on (CKB, CK): transparent while CK low
    XS (slave):  data pair on the master's outputs crossed, clock pair on (CK, CKB): transparent
                 while CK high; its outputs are the cell's Q/QB

Each latch's loads also carry the base currents that the other latch's data pair draws from
them (equation 4 of ``latch``: "drawn from Q"), and the clock line's levels are those of the
bench's driver (``system``: cml_buf's equations). Static states: CK at 0 or 1 and the stored Q at
0 or 1; the master's output is then fixed by the loop: with CK high the slave is transparent and
Q = not QM (the master holds QM), with CK low the master is transparent and QM = Q.
"""
from __future__ import annotations

from lodeslice import cells as cellreg
from lodeslice.design import circuit, latch
from lodeslice.design.circuit import DesignError


def roles(cell: str) -> dict[str, tuple[str, dict]]:
    """{"master"|"slave": (instance tag, its port map)}: the slave is the latch whose outputs are
    the cell's output pair, the master the latch whose data input is the cell's output."""
    c = cellreg.get(cell)
    out = c.pair("out")
    inst = circuit.instances(cell)
    lat = {t: m for t, (sub, m) in inst.items() if cellreg.get(sub).kind == "latch"}
    slave = [t for t, m in lat.items() if m["Q"] == out.true and m["QB"] == out.comp]
    master = [t for t, m in lat.items() if m["D"] == out.true and m["DB"] == out.comp]
    if len(lat) != 2 or len(slave) != 1 or len(master) != 1 or slave == master:
        raise DesignError(f"{cell}: the equations read two latches, a slave driving {out.true}/{out.comp} "
                          f"and a master fed by them; the CDL has {sorted(lat)}")
    return {"master": (master[0], lat[master[0]]), "slave": (slave[0], lat[slave[0]])}


def latches(cell: str, parts: dict) -> list:
    return [(tag, latch.Latch(cell, parts, f"_{tag}", ports)) for tag, ports in
            (roles(cell)[r] for r in ("master", "slave"))]


def stored(cell: str, ck: int, q: int) -> dict:
    """The held nets of the state (CK, stored Q): the slave's outputs and the master's."""
    r = roles(cell)
    m = r["master"][1]
    out = cellreg.get(cell).pair("out")
    qm = (1 - q) if ck else q
    return {out.true: q, out.comp: 1 - q, m["Q"]: qm, m["QB"]: 1 - qm}
