"""Reading SPICE netlists (converted CDL or klayout-pex output) by name, never by order.

* ``subckt_ports``: the ports of a cell's ``.SUBCKT`` line, so that a bench connects by name
  (klayout-pex may reorder ports).
* ``isolate_ground``: ngspice takes a node called ``gnd`` for its global ground (node 0), which
  would hide a cell's ground current; nets so named inside the subcircuits are renamed.
* ``devices``: every instance of the kit's subcircuit devices in one cell, with its terminal
  nets by the model's own terminal names.
"""
from __future__ import annotations

import re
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


def devices(text: str, cell: str, _depth: int = 0) -> list[Device]:
    """The kit devices of ``cell`` (subcircuit calls ``X... nodes model params``). A call of
    another .SUBCKT defined in ``text`` is flattened: its devices are named ``<device>_<instance>``
    (the instance's name without its leading X; QT of XM is QT_M), its inner nets
    ``<net>_<instance>``, its ports take the caller's nets."""
    if _depth > 8:
        raise NetlistError(f".SUBCKT {cell}: sub-circuits nested deeper than 8 (a cycle?)")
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
        nodes = pos[:-1]
        if term is None:
            if _defines(text, model):
                found += _flattened(text, model, tok[0], nodes, _depth)
            continue
        if len(nodes) != len(term):
            raise NetlistError(f"line {no}: {model} with {len(nodes)} nodes, expected {len(term)}: {s}")
        found.append(Device(tok[0], model, dict(zip(term, nodes)), params))
    return found


def flat_subckt(text: str, cell: str) -> str:
    """``.SUBCKT cell`` of ``text`` as one flat subcircuit of kit devices (``devices``): a cell built
    of other cells reads as one netlist, as an extractor writes it. A cell whose body holds
    anything but kit devices and calls of subcircuits defined in ``text`` is refused."""
    for no, s in subckt_body(text, cell):
        tok = s.split()
        pos = [t for t in tok[1:] if "=" not in t]
        if tok[0][0].lower() != "x" or not pos or (
                pos[-1].lower() not in TERMINALS and not _defines(text, pos[-1])):
            raise NetlistError(f"line {no}: cannot flatten {s}")
    lines = [" ".join([".SUBCKT", cell, *subckt_ports(text, cell)])]
    for d in devices(text, cell):
        lines.append(" ".join([d.name, *(d.nets[t] for t in TERMINALS[d.model.lower()]), d.model,
                               *(f"{k}={v}" for k, v in d.params.items())]))
    lines.append(f".ENDS {cell}")
    return "\n".join(lines) + "\n"


def _defines(text: str, cell: str) -> bool:
    return any(t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == cell.lower()
               for t in (s.split() for _, s in logical_lines(text)))


def _flattened(text: str, cell: str, inst: str, nodes: list[str], depth: int) -> list[Device]:
    ports = subckt_ports(text, cell)
    if len(ports) != len(nodes):
        raise NetlistError(f"{inst}: {len(nodes)} nodes for {cell}'s {len(ports)} ports")
    tag = inst[1:] if inst[0] in "xX" else inst
    conn = {p.lower(): n for p, n in zip(ports, nodes)}
    out = []
    for d in devices(text, cell, depth + 1):
        nets = {t: conn.get(n.lower(), f"{n}_{tag}") for t, n in d.nets.items()}
        out.append(Device(f"{d.name}_{tag}", d.model, nets, d.params))
    return out


def cdl_devices(path: Path, cell: str) -> list[Device]:
    """The devices of the hand-written CDL, converted (names keep their CDL name after the X)."""
    from lodeslice.sim.cdl import convert
    return devices(convert(Path(path)), cell)


def _key_terms(model: str) -> tuple[str, ...]:
    m = model.lower()
    if m.startswith("npn"):
        return ("c", "b", "e")
    if m in ("rppd", "rsil", "rhigh"):
        return ("1", "2")
    return tuple(t for t in TERMINALS[m] if t != "b")


def _size(d: Device) -> tuple:
    from lodeslice.sim.report import ReportError, spice_number
    out = []
    for k, v in sorted(d.params.items()):
        if k in ("nx", "w", "l", "le", "we"):
            try:
                out.append((k, round(spice_number(v) * (1 if k == "nx" else 1e9), 3)))
            except ReportError as exc:
                raise NetlistError(f"{d.name}: parameter {k}={v}: {exc}") from exc
    return tuple(out)


def map_nets(reference: list[Device], extracted: list[Device], ports: list[str]) -> tuple[dict, dict]:
    """Pair the devices and nets of a reference netlist (the hand-written CDL) with an extracted
    one by topology, never by order or by the names of inner nets (an extractor names an
    unlabelled net after a number). Ports are known by name. Repeatedly, a reference device whose
    known nets leave exactly one candidate among the unpaired extracted devices of the same model
    and size is paired, and its other nets are paired with the candidate's. Resistor terminals
    are taken as a set. Returns ({reference device: extracted device}, {reference net: extracted
    net}); a device left unpaired, two candidates that stay equal, or a net paired two ways
    raises NetlistError."""
    nets = {p.lower(): p.lower() for p in ports}
    ref = [d for d in reference if d.model.lower() in TERMINALS]
    ext = [d for d in extracted if d.model.lower() in TERMINALS]
    if len(ref) != len(ext):
        raise NetlistError(f"{len(ref)} devices in the reference, {len(ext)} extracted")
    pairs: dict[str, Device] = {}
    free = list(ext)

    def fits(r: Device, e: Device) -> bool:
        if r.model.lower() != e.model.lower() or _size(r) != _size(e):
            return False
        terms = _key_terms(r.model)
        rn = [r.nets[t].lower() for t in terms]
        en = [e.nets[t].lower() for t in terms]
        if r.model.lower() in ("rppd", "rsil", "rhigh"):
            known = [nets[n] for n in rn if n in nets]
            return all(k in en for k in known) and (len(known) < 2 or sorted(known) == sorted(en))
        return all(nets[a] == b for a, b in zip(rn, en) if a in nets) and \
            all(b not in nets.values() or a in nets for a, b in zip(rn, en))

    progress = True
    while progress and len(pairs) < len(ref):
        progress = False
        for r in ref:
            if r.name in pairs:
                continue
            cands = [e for e in free if fits(r, e)]
            if len(cands) == 0:
                raise NetlistError(f"{r.name.lstrip('Xx')} ({r.model}, nets {r.nets}): no extracted device "
                                   f"of the same model, size and known nets")
            if len(cands) > 1:
                continue
            e = cands[0]
            terms = _key_terms(r.model)
            rn = [r.nets[t].lower() for t in terms]
            en = [e.nets[t].lower() for t in terms]
            if r.model.lower() in ("rppd", "rsil", "rhigh"):
                unknown_r = [n for n in rn if n not in nets]
                unknown_e = [n for n in en if n not in nets.values()]
                if len(unknown_r) == 2:
                    continue                      # a resistor between two unknown nets: wait
                zipped = list(zip(unknown_r, unknown_e))
            else:
                zipped = list(zip(rn, en))
            for a, b in zipped:
                if a in nets and nets[a] != b:
                    raise NetlistError(f"net {a} paired with both {nets[a]} and {b}")
                if a not in nets:
                    if b in nets.values():
                        raise NetlistError(f"extracted net {b} paired with two reference nets")
                    nets[a] = b
            pairs[r.name] = e
            free.remove(e)
            progress = True
    left = [r.name for r in ref if r.name not in pairs]
    if left:
        raise NetlistError(f"devices {left} cannot be paired by topology: equal candidates remain")
    return pairs, nets


def match_devices(reference: list[Device], extracted: list[Device], model: str,
                  ports: list[str] | None = None) -> dict:
    """Map each reference device of ``model`` (its name without the leading X) to its extracted
    device, by topology (``map_nets``) from the cell's ports."""
    if ports is None:
        ports = sorted({n for d in reference for n in d.nets.values()}
                       & {n for d in extracted for n in d.nets.values()})
    pairs, _ = map_nets(reference, extracted, ports)
    return {(k[1:] if k[0] in "xX" else k): v for k, v in pairs.items()
            if v.model.lower() == model.lower()}


_NUMBERED = re.compile(r"\\\$(\d+)")


def plain_names(text: str) -> str:
    """An extractor's numbered net names (``\\$21``) as names ngspice and the benches can address
    (``ls_n21``); a netlist that already uses such a name is refused."""
    if re.search(r"\bls_n\d+\b", text):
        raise NetlistError("the netlist already has a net named ls_n<number>")
    return _NUMBERED.sub(lambda m: f"ls_n{m.group(1)}", text)
