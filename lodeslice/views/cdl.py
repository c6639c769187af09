"""The ports of a hand-written CDL's .SUBCKT, in order (a small reader of its own)."""
from __future__ import annotations

from pathlib import Path


class CdlError(RuntimeError):
    pass


def subckt_ports(path: Path, cell: str) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"missing CDL: {path}")
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        s = raw.rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    found = None
    ended = False
    for s in lines:
        f = s.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT" and len(f) >= 2 and f[1] == cell:
            if found is not None:
                raise CdlError(f"{path}: .SUBCKT {cell} appears twice")
            ports = [p for p in f[2:] if "=" not in p]
            if not ports:
                raise CdlError(f"{path}: .SUBCKT {cell} has no ports")
            found = ports
        elif f[0].upper() == ".ENDS" and found is not None and (len(f) == 1 or f[1] == cell):
            ended = True
    if found is None:
        raise CdlError(f"{path}: no .SUBCKT {cell}")
    if not ended:
        raise CdlError(f"{path}: .SUBCKT {cell} has no .ENDS (truncated?)")
    if len(set(found)) != len(found):
        raise CdlError(f"{path}: .SUBCKT {cell} repeats a port: {found}")
    return found


def subckt_nets(path: Path, cell: str) -> set[str]:
    """Every net of the .SUBCKT: its ports and the nodes of its device lines (the tokens between
    the device name and the model name, which stands just before the first name=value)."""
    ports = subckt_ports(path, cell)
    nets = set(ports)
    inside = False
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for s in lines:
        f = s.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            inside = len(f) > 1 and f[1] == cell
            continue
        if f[0].upper() == ".ENDS":
            inside = False
            continue
        if inside and not f[0].startswith("."):
            eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
            nets.update(f[1:eq - 1])
    return nets
