"""Strict reader of the LEF block subset that ``lodeslice.views.lef`` writes.

Every line must be understood: an unknown statement, a number off the 1 nm grid, a PIN or MACRO
without its END, or a file without ``END LIBRARY`` (a truncated file) raises ``LefReadError``.
Coordinates come back as integers in nm.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LefReadError(RuntimeError):
    pass


@dataclass
class LefPort:
    layer: str
    rects: list[tuple[int, int, int, int]] = field(default_factory=list)
    polygons: list[tuple[tuple[int, int], ...]] = field(default_factory=list)


@dataclass
class LefPin:
    name: str
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    ports: list[LefPort] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    cls: str | None = None
    origin: tuple[int, int] | None = None
    foreign: str | None = None
    size: tuple[int, int] | None = None
    symmetry: str | None = None
    site: str | None = None
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[LefPort] = field(default_factory=list)


_NUM = re.compile(r"^-?\d+(\.\d+)?$")


def _nm(tok: str, where: str) -> int:
    if not _NUM.match(tok):
        raise LefReadError(f"{where}: '{tok}' is not a number")
    neg = tok.startswith("-")
    t = tok.lstrip("-")
    ip, _, fp = t.partition(".")
    if len(fp) > 3 and set(fp[3:]) - {"0"}:
        raise LefReadError(f"{where}: '{tok}' is finer than 1 nm")
    v = int(ip) * 1000 + int((fp + "000")[:3])
    return -v if neg else v


def read(path: Path) -> dict[str, LefMacro]:
    path = Path(path)
    if not path.is_file():
        raise LefReadError(f"missing LEF: {path}")
    text = path.read_text()
    if not text.endswith("\n"):
        raise LefReadError(f"{path}: last line has no newline (truncated mid-line)")
    macros: dict[str, LefMacro] = {}
    mac: LefMacro | None = None
    pin: LefPin | None = None
    port: LefPort | None = None
    in_obs = False
    ended = False
    for no, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{no}"
        s = raw.split("#", 1)[0].strip()
        if not s:
            continue
        if ended:
            raise LefReadError(f"{where}: text after END LIBRARY")
        f = s.split()
        if mac is None:
            if f[0] == "VERSION" and len(f) == 3 and f[2] == ";":
                continue
            if f[0] in ("BUSBITCHARS", "DIVIDERCHAR") and len(f) == 3 and f[2] == ";":
                continue
            if f[0] == "MACRO" and len(f) == 2:
                if f[1] in macros:
                    raise LefReadError(f"{where}: MACRO {f[1]} twice")
                mac = LefMacro(f[1])
                continue
            if f == ["END", "LIBRARY"]:
                ended = True
                continue
            raise LefReadError(f"{where}: cannot parse '{s}'")
        # inside a MACRO
        if pin is None and not in_obs:
            if f[0] == "CLASS" and len(f) in (3, 4) and f[-1] == ";":
                mac.cls = " ".join(f[1:-1])
            elif f[0] == "SITE" and len(f) == 3 and f[2] == ";":
                mac.site = f[1]
            elif f[0] == "ORIGIN" and len(f) == 4 and f[3] == ";":
                mac.origin = (_nm(f[1], where), _nm(f[2], where))
            elif f[0] == "FOREIGN" and len(f) == 5 and f[4] == ";":
                mac.foreign = f[1]
                if (_nm(f[2], where), _nm(f[3], where)) != (0, 0):
                    raise LefReadError(f"{where}: FOREIGN offset is not 0 0")
            elif f[0] == "SIZE" and len(f) == 5 and f[2] == "BY" and f[4] == ";":
                mac.size = (_nm(f[1], where), _nm(f[3], where))
            elif f[0] == "SYMMETRY" and f[-1] == ";":
                mac.symmetry = " ".join(f[1:-1])
            elif f[0] == "PIN" and len(f) == 2:
                if f[1] in mac.pins:
                    raise LefReadError(f"{where}: PIN {f[1]} twice")
                pin = LefPin(f[1])
            elif f == ["OBS"]:
                in_obs = True
                port = None
            elif f[0] == "END" and len(f) == 2 and f[1] == mac.name:
                macros[mac.name] = mac
                mac = None
            else:
                raise LefReadError(f"{where}: cannot parse '{s}' in MACRO {mac.name}")
            continue
        if pin is not None:
            if port is None:
                if f[0] == "DIRECTION" and len(f) == 3 and f[2] == ";":
                    pin.direction = f[1]
                elif f[0] == "USE" and len(f) == 3 and f[2] == ";":
                    pin.use = f[1]
                elif f[0] == "SHAPE" and len(f) == 3 and f[2] == ";":
                    pin.shape = f[1]
                elif f == ["PORT"]:
                    port = LefPort(layer="")
                elif f[0] == "END" and len(f) == 2 and f[1] == pin.name:
                    if not pin.ports:
                        raise LefReadError(f"{where}: PIN {pin.name} has no PORT")
                    mac.pins[pin.name] = pin
                    pin = None
                else:
                    raise LefReadError(f"{where}: cannot parse '{s}' in PIN {pin.name}")
                continue
            if f == ["END"]:
                if not port.layer or not (port.rects or port.polygons):
                    raise LefReadError(f"{where}: empty PORT in PIN {pin.name}")
                pin.ports.append(port)
                port = None
                continue
            if f[0] == "LAYER" and len(f) == 3 and f[2] == ";":
                if port.layer:
                    raise LefReadError(f"{where}: two LAYERs in one PORT of PIN {pin.name} "
                                       "(the writer gives each PORT one layer)")
                port.layer = f[1]
                continue
            _geometry(f, port, where)
            continue
        # OBS
        if f == ["END"]:
            in_obs = False
            port = None
            continue
        if f[0] == "LAYER" and len(f) == 3 and f[2] == ";":
            port = LefPort(layer=f[1])
            mac.obs.append(port)
            continue
        if port is None:
            raise LefReadError(f"{where}: OBS geometry before its LAYER")
        _geometry(f, port, where)
    if mac is not None or pin is not None or in_obs:
        raise LefReadError(f"{path}: ends inside MACRO/PIN/OBS (truncated)")
    if not ended:
        raise LefReadError(f"{path}: no END LIBRARY (truncated)")
    if not macros:
        raise LefReadError(f"{path}: no MACRO")
    return macros


def _geometry(f: list[str], port: LefPort, where: str) -> None:
    if not port.layer:
        raise LefReadError(f"{where}: geometry before LAYER")
    if f[0] == "RECT" and len(f) == 6 and f[5] == ";":
        x1, y1, x2, y2 = (_nm(v, where) for v in f[1:5])
        if x2 <= x1 or y2 <= y1:
            raise LefReadError(f"{where}: degenerate or reversed RECT")
        port.rects.append((x1, y1, x2, y2))
    elif f[0] == "POLYGON" and f[-1] == ";" and len(f) >= 8 and len(f) % 2 == 0:
        v = [_nm(t, where) for t in f[1:-1]]
        port.polygons.append(tuple(zip(v[0::2], v[1::2])))
    else:
        raise LefReadError(f"{where}: cannot parse geometry '{' '.join(f)}'")
