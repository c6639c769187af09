"""ngspice deck writer (lode-slice specification, sections 1 and 4).

A deck is written into its own run folder together with a copy of the kit's ``.spiceinit``
(which loads the OSDI models and sets the model search path). The corner's model sections
come from the specification's ``corners`` (``lodeslice.config.corner``), its temperature too,
and the CML supply is the template's ``cml_supply_v`` times the corner's ``cml_scale``.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

from lodeslice import config


class DeckError(RuntimeError):
    """A deck cannot be written (missing kit file, unknown corner, ...)."""


def spiceinit_path() -> Path:
    p = config.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not p.is_file():
        raise DeckError(f"the kit's .spiceinit is missing: {p}")
    return p


def corner_lines(corner_name: str) -> list[str]:
    """The .lib lines and temperature of a corner, from the specification."""
    c = config.corner(corner_name)
    kit = config.spec()["kit"]["models"]
    for key in ("hbt", "res", "mos"):
        f = config.kit_dir() / kit[key]
        if not f.is_file():
            raise DeckError(f"corner {corner_name}: model file missing: {f}")
    return [
        f"* corner {corner_name}: {c['hbt']} {c['res']} {c['mos']}, {c['temp_c']} C, "
        f"CML supply x{c['cml_scale']}",
        f".lib cornerHBT.lib {c['hbt']}",
        f".lib cornerRES.lib {c['res']}",
        f".lib cornerMOSlv.lib {c['mos']}",
        f".temp {c['temp_c']}",
        f".options tnom=27",
    ]


@dataclass
class Deck:
    """A complete ngspice deck: title, corner, netlists, bench lines and a .control block."""
    title: str
    corner: str
    netlists: list[str] = field(default_factory=list)     # SPICE text of the cells (subcircuits)
    bench: list[str] = field(default_factory=list)        # sources and instances
    control: list[str] = field(default_factory=list)      # lines inside .control ... .endc
    options: list[str] = field(default_factory=list)

    def text(self) -> str:
        lines = [f"* {self.title}", *corner_lines(self.corner)]
        lines += self.options
        for n in self.netlists:
            lines += ["", n.rstrip()]
        lines += ["", *self.bench, "", ".control", "set num_threads=1", *self.control,
                  "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def write(self, folder: Path, name: str = "deck.sp") -> Path:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy2(spiceinit_path(), folder / ".spiceinit")
        p = folder / name
        p.write_text(self.text())
        return p


def supply(corner_name: str) -> float:
    """The CML supply at a corner (template x cml_scale)."""
    return config.cml_supply(corner_name)
