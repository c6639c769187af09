"""CDL to ngspice SPICE for pre-layout runs (lode-slice specification, section 1).

The kit models npn13G2, rppd and the MOS devices as SUBCIRCUITS, so a CDL device line
``Q1 C B E SUB npn13G2 le=900n we=70n Nx=1 m=1`` becomes the subcircuit call
``XQ1 C B E SUB npn13G2 le=900n we=70n Nx=1 m=1``. Every element line must be understood:
an element whose model is not one of the kit's subcircuits, or a line this converter does not
know, raises ``CdlError`` (nothing is passed through unread). A ``.INCLUDE`` of another cell's CDL
(a cell built of other cells, such as cml_div2 of two cml_latch) is read in its place, relative to
the including file, each file once; a subcircuit call stays a call (``lodeslice.sim.netlist``
flattens it where devices are counted or paired).
"""
from __future__ import annotations

import re
from pathlib import Path

# the kit's devices that ngspice sees as subcircuits: model name -> number of nodes
KIT_SUBCKTS = {
    "npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4,
    "rppd": 3, "rsil": 3, "rhigh": 3,
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "ptap1": 2, "ntap1": 2,
}
_PARAM = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$")


class CdlError(ValueError):
    """A CDL line that the converter cannot read."""


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Join '+' continuation lines; drop comments and blank lines. Returns (line number, text)."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise CdlError(f"line {no}: continuation without a line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
            continue
        out.append((no, s))
    return out


def convert_text(text: str, name: str = "<cdl>") -> str:
    """Convert CDL text to SPICE that ngspice reads with the kit's models."""
    lines = logical_lines(text)
    out = [f"* converted from {name} by lodeslice.sim.cdl"]
    depth = 0
    n_subckt = 0
    for no, s in lines:
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt":
            if depth:
                raise CdlError(f"{name}:{no}: nested .SUBCKT")
            if len(tok) < 2:
                raise CdlError(f"{name}:{no}: .SUBCKT without a name")
            depth = 1
            n_subckt += 1
            out.append(s)
        elif head == ".ends":
            if not depth:
                raise CdlError(f"{name}:{no}: .ENDS without .SUBCKT")
            depth = 0
            out.append(s)
        elif head in (".global", ".param"):
            out.append(s)
        elif head[0] in "qrmx" and not head.startswith("."):
            params = [t for t in tok[1:] if "=" in t]
            pos = [t for t in tok[1:] if "=" not in t]
            for p in params:
                if not _PARAM.match(p):
                    raise CdlError(f"{name}:{no}: unreadable parameter '{p}'")
            if len(pos) < 2:
                raise CdlError(f"{name}:{no}: element without nodes and model: {s}")
            model = pos[-1]
            nodes = pos[:-1]
            want = KIT_SUBCKTS.get(model.lower())
            if head[0] == "x":
                out.append(s)  # a subcircuit call stays as it is
                continue
            if want is None:
                raise CdlError(f"{name}:{no}: model '{model}' is not one of the kit's devices "
                               f"{sorted(KIT_SUBCKTS)}")
            if len(nodes) != want:
                raise CdlError(f"{name}:{no}: {model} needs {want} nodes, found {len(nodes)}: {s}")
            out.append(" ".join(["X" + tok[0], *nodes, model, *params]))
        else:
            raise CdlError(f"{name}:{no}: line not understood: {s}")
    if depth:
        raise CdlError(f"{name}: .SUBCKT without .ENDS (file truncated?)")
    if not n_subckt:
        raise CdlError(f"{name}: no .SUBCKT found")
    return "\n".join(out) + "\n"


def inlined(path: Path, _seen: tuple = ()) -> str:
    """The CDL text of ``path`` with each ``.INCLUDE`` replaced by the included file's own text
    (relative to the including file; a file already read is left out, a cycle or a missing file
    raises CdlError)."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"missing CDL file: {path}")
    key = str(path.resolve())
    if key in _seen:
        return ""
    out = []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        tok = raw.split()
        if tok and tok[0].lower() == ".include":
            if len(tok) != 2:
                raise CdlError(f"{path}:{no}: .INCLUDE needs one file name: {raw.strip()}")
            inc = (path.parent / tok[1].strip("'\"")).resolve()
            out.append(f"* {raw.strip()}")
            out.append(inlined(inc, _seen + (key,)))
            _seen = _seen + (str(inc),)
            continue
        out.append(raw)
    return "\n".join(out) + "\n"


def convert(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"missing CDL file: {path}")
    return convert_text(inlined(path), str(path))


def subckt_ports(text: str, cell: str) -> list[str]:
    """The port list of ``.SUBCKT cell`` in SPICE/CDL text (case-insensitive cell name)."""
    for _, s in logical_lines(text):
        tok = s.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise CdlError(f"no .SUBCKT {cell} found")
