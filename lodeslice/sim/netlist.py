"""Reading SPICE netlists (converted CDL or klayout-pex output) by name, never by order.

* ``subckt_ports``: the ports of a cell's ``.SUBCKT`` line, so that a bench connects by name
  (klayout-pex may reorder ports).
* ``isolate_ground``: ngspice takes a node called ``gnd`` for its global ground (node 0), which
  would hide a cell's ground current; nets so named inside the subcircuits are renamed.
* ``devices``: every instance of the kit's subcircuit devices in one cell, with its terminal
  nets by the model's own terminal names.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from lodeslice.sim.cdl import CdlError, logical_lines

GROUND_ALIAS = "LS_GND"
# terminal names of the kit's subcircuits, in the models' order
TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"), "npn13g2l": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
    "rppd": ("1", "2", "bn"), "rsil": ("1", "2", "bn"), "rhigh": ("1", "2", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
}


class NetlistError(ValueError):
    """A netlist lacks what a bench or gate needs, or has a line that cannot be read."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: dict           # terminal name -> net
    params: dict         # parameter name (lower case) -> text


def subckt_ports(text: str, cell: str) -> list[str]:
    try:
        from lodeslice.sim.cdl import subckt_ports as _p
        return _p(text, cell)
    except CdlError as exc:
        raise NetlistError(str(exc)) from exc


def subckt_body(text: str, cell: str) -> list[tuple[int, str]]:
    inside = False
    body: list[tuple[int, str]] = []
    for no, s in logical_lines(text):
        tok = s.split()
        h = tok[0].lower()
        if h == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
            continue
        if h == ".ends":
            if inside:
                return body
            continue
        if inside:
            body.append((no, s))
    if inside:
        raise NetlistError(f".SUBCKT {cell} has no .ENDS (netlist truncated?)")
    raise NetlistError(f"no .SUBCKT {cell} in the netlist")


def isolate_ground(text: str) -> str:
    """Rename nets called 'gnd' (any case) to GROUND_ALIAS in every .SUBCKT line and element."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*") or (s.startswith(".") and not s.lower().startswith(".subckt")):
            out.append(raw)
            continue
        toks = raw.split()
        new = [GROUND_ALIAS if (t.lower() == "gnd" and "=" not in t and i > 0) else t
               for i, t in enumerate(toks)]
        if s.lower().startswith(".subckt"):
            new = [toks[0], toks[1]] + new[2:]     # the cell's own name is never renamed
        out.append(" ".join(new) if new != toks else raw)
    return "\n".join(out) + "\n"


def devices(text: str, cell: str) -> list[Device]:
    """The kit devices instantiated in ``cell`` (subcircuit calls ``X... nodes model params``)."""
    found: list[Device] = []
    for no, s in subckt_body(text, cell):
        tok = s.split()
        if tok[0][0].lower() != "x":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        params = {}
        for t in tok[1:]:
            if "=" in t:
                k, _, v = t.partition("=")
                params[k.lower()] = v
        if not pos:
            raise NetlistError(f"line {no}: subcircuit call without model: {s}")
        model = pos[-1]
        term = TERMINALS.get(model.lower())
        if term is None:
            continue
        nodes = pos[:-1]
        if len(nodes) != len(term):
            raise NetlistError(f"line {no}: {model} with {len(nodes)} nodes, expected {len(term)}: {s}")
        found.append(Device(tok[0], model, dict(zip(term, nodes)), params))
    return found


def cdl_devices(path: Path, cell: str) -> list[Device]:
    """The devices of the hand-written CDL, converted (names keep their CDL name after the X)."""
    from lodeslice.sim.cdl import convert
    return devices(convert(Path(path)), cell)


def match_devices(reference: list[Device], extracted: list[Device], model: str) -> dict:
    """Map each reference device of ``model`` to the one extracted device with the same c/b/e
    (or 1/2) nets. Raises if a reference device has no match, or more than one."""
    def key(d: Device):
        m = d.model.lower()
        if m.startswith("npn"):
            return tuple(d.nets[t].lower() for t in ("c", "b", "e"))
        if m in ("rppd", "rsil", "rhigh"):
            return frozenset(d.nets[t].lower() for t in ("1", "2"))
        return tuple(d.nets[t].lower() for t in TERMINALS[m] if t != "b")
    ref = [d for d in reference if d.model.lower() == model.lower()]
    ext = [d for d in extracted if d.model.lower() == model.lower()]
    out = {}
    for r in ref:
        hits = [e for e in ext if key(e) == key(r)]
        if len(hits) != 1:
            raise NetlistError(f"{r.name.lstrip('Xx')} ({model}, nets {r.nets}): {len(hits)} extracted "
                               f"devices with the same terminal nets, expected exactly 1")
        out[r.name[1:] if r.name[0] in "xX" else r.name] = hits[0]
    return out
