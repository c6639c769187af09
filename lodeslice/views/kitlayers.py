"""The kit's layer names and GDS numbers, read from the kit's own files, never retyped.

* Routing metals (their LEF names and order) come from the kit's tech LEF
  (``libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``, every ``LAYER`` of ``TYPE ROUTING``).
* Each metal's drawing layer and its label layer come from the kit's stream map
  (``libs.tech/klayout/tech/sg13g2.map``: the ``NET,...`` row and the ``NAME <metal>/PIN`` row).
* The kit-copy layers (Activ, GatPoly, Metal1 drawing) and the layers of the DRC gate's tie
  check come from the kit's KLayout layer properties (``libs.tech/klayout/tech/sg13g2.lyp``,
  entries such as ``<layer>.drawing`` or ``nSD.block``).

A missing file or a missing row raises ``KitLayerError``: nothing falls back to a default.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from lodeslice import config


class KitLayerError(RuntimeError):
    """A layer that the views need is not in the kit's files."""


@dataclass(frozen=True)
class Metal:
    name: str          # LEF / map name, e.g. Metal2
    drawing: tuple[int, int]
    label: tuple[int, int]
    order: int         # 0 for the lowest routing layer


def tech_lef(kit: Path | None = None) -> Path:
    kit = kit or config.kit_dir()
    p = kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not p.is_file():
        raise KitLayerError(f"kit tech LEF not found: {p}")
    return p


def stdcell_lef(kit: Path | None = None) -> Path:
    """The kit's standard-cell LEF (it defines the rows' site, CoreSite)."""
    p = tech_lef(kit).parent / "sg13g2_stdcell.lef"
    if not p.is_file():
        raise KitLayerError(f"kit standard-cell LEF not found: {p}")
    return p


def _routing_names(lef: Path) -> list[str]:
    names: list[str] = []
    cur = None
    for line in lef.read_text().splitlines():
        s = line.split("#", 1)[0].strip()
        m = re.match(r"^LAYER\s+(\S+)\s*$", s)
        if m:
            cur = m.group(1)
            continue
        if cur and re.match(r"^TYPE\s+ROUTING\s*;", s):
            names.append(cur)
        if cur and re.match(rf"^END\s+{re.escape(cur)}\s*$", s):
            cur = None
    if not names:
        raise KitLayerError(f"{lef}: no LAYER of TYPE ROUTING")
    return names


def metals(kit: Path | None = None) -> list[Metal]:
    """Routing metals bottom-up, each with its drawing and label GDS layer."""
    kit = kit or config.kit_dir()
    names = _routing_names(tech_lef(kit))
    mp = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    if not mp.is_file():
        raise KitLayerError(f"kit stream map not found: {mp}")
    drawing: dict[str, tuple[int, int]] = {}
    label: dict[str, tuple[int, int]] = {}
    for line in mp.read_text().splitlines():
        f = line.split()
        if len(f) != 4 or f[0].startswith("#"):
            continue
        name, kind, num, dt = f
        if not (num.isdigit() and dt.isdigit()):
            continue
        if name == "NAME" and kind.endswith("/PIN"):
            label[kind[:-4]] = (int(num), int(dt))
        elif kind.split(",")[0] == "NET":
            drawing[name] = (int(num), int(dt))
    out = []
    for i, n in enumerate(names):
        if n not in drawing or n not in label:
            raise KitLayerError(f"{mp}: no drawing or label row for routing layer {n}")
        out.append(Metal(n, drawing[n], label[n], i))
    return out


def metal_by_name(name: str, kit: Path | None = None) -> Metal:
    for m in metals(kit):
        if m.name == name:
            return m
    raise KitLayerError(f"'{name}' is not a routing layer of the kit")


def layer_properties(kit: Path | None = None) -> Path:
    """The kit's KLayout layer properties file (sg13g2.lyp)."""
    kit = kit or config.kit_dir()
    return kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def lyp_layers(entries: list[str], lyp: Path | None = None) -> dict[str, tuple[int, int]]:
    """GDS layer/datatype of each full entry name of the kit's .lyp (``Activ.drawing``,
    ``nSD.block``, ...); ``lyp`` defaults to the kit's file. A missing or unreadable file, or an
    entry that is missing or named twice with different numbers, raises KitLayerError."""
    lyp = Path(lyp) if lyp is not None else layer_properties()
    if not lyp.is_file():
        raise KitLayerError(f"kit layer properties not found: {lyp}")
    try:
        text = lyp.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise KitLayerError(f"kit layer properties unreadable: {lyp}: {exc}") from exc
    out = {}
    for n in entries:
        found = {(int(a), int(b)) for a, b in re.findall(
            rf"<name>{re.escape(n)}</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>", text)}
        if not found:
            raise KitLayerError(f"{lyp}: no entry {n}")
        if len(found) > 1:
            raise KitLayerError(f"{lyp}: entry {n} names several layers {sorted(found)}")
        out[n] = found.pop()
    return out


def drawing_layers(names: list[str], kit: Path | None = None) -> dict[str, tuple[int, int]]:
    """``<name>.drawing`` GDS layer/datatype of each name, from the kit's .lyp."""
    lds = lyp_layers([f"{n}.drawing" for n in names], layer_properties(kit))
    return {n: lds[f"{n}.drawing"] for n in names}
