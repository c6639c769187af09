"""The cells of lode-slice, read from their folders: ``cells/<cell>/cell.yaml`` says what the gates,
benches, report and unmet list need to know of one cell, so that none of them names a cell.

A cell's folder holds its hand-written CDL (``<cell>.cdl``), Verilog model (``<cell>.v``), LEF
(slices), notes and ``cell.yaml``:

    kind: latch | buffer | dc | array        # (divider and row_ff come with their cells)
    pins:                                    # every .SUBCKT port, with its role
      D:   {role: data,  level: 1, complement: DB}
      DB:  {role: data_b, level: 1}
      ...
    bias: bias_ref                           # the cell that drives the bias_in pin in every bench
    drivers: {clock: cml_buf}                # an input pair that every bench drives through a cell
    slices: 2                                # height in slices of the template (default 1)
    stated: {...}                            # the cell's stated figures (swing, tail current)
    tests: {...}                             # kind-specific test settings

Roles: ``data``/``data_b`` and ``clock``/``clock_b`` (differential inputs; ``level`` 1 is the CML
supply's level, level 2 one Vbe below it), ``out``/``out_b`` (differential outputs), ``bias_in``
(a tail's base line), ``bias_out`` (the line a reference drives), ``supply``, ``ground``.
Headroom is stated in the slice template, not here (lode-slice specification, section 2).

A missing or malformed description raises ``CellError`` naming the file and the field.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

from lodeslice import config

KINDS = ("latch", "buffer", "divider", "dc", "array", "row_ff", "tap")
LOGIC_KINDS = ("latch", "buffer", "divider", "row_ff")
ROLES = ("data", "data_b", "clock", "clock_b", "out", "out_b", "bias_in", "bias_out", "supply", "ground")
# LEF DIRECTION and USE of each role (lode-slice specification, section 5: the slice's LEF block)
LEF_OF_ROLE = {
    "data": ("INPUT", "SIGNAL"), "data_b": ("INPUT", "SIGNAL"),
    "clock": ("INPUT", "SIGNAL"), "clock_b": ("INPUT", "SIGNAL"),
    "out": ("OUTPUT", "SIGNAL"), "out_b": ("OUTPUT", "SIGNAL"),
    "bias_in": ("INPUT", "ANALOG"), "bias_out": ("OUTPUT", "ANALOG"),
    "supply": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"),
}
PAIRED = {"data": "data_b", "clock": "clock_b", "out": "out_b"}
ROW_KINDS = ("row_ff", "tap")     # cells of the kit's rows (single-ended 1.2 V CMOS pins, level cmos)


class CellError(RuntimeError):
    """A cell folder or description that the gates cannot use."""


@dataclass(frozen=True)
class Pair:
    true: str
    comp: str
    level: int | None


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    pins: dict            # pin -> {role, level?, complement?}
    bias: str | None
    stated: dict
    tests: dict
    folder: Path
    figures: dict = field(default_factory=dict)  # role of a figure -> its key in the specification's figures
    drivers: dict = field(default_factory=dict)  # input role -> the cell that drives that pair in every bench
    slices: int = 1                              # its height in slices of the template (cml_div2: 2)
    spec: dict = field(default_factory=dict)    # the cell's row in the specification (section 3)

    # ---- files ----
    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    @property
    def lef(self) -> Path:
        return self.folder / f"{self.name}.lef"

    @property
    def logic(self) -> bool:
        return self.kind in LOGIC_KINDS

    @property
    def is_slice(self) -> bool:
        return self.kind != "array" and self.spec.get("kind", "slice") == "slice"

    @property
    def is_row(self) -> bool:
        return self.kind in ROW_KINDS

    # ---- pins ----
    def pins_of(self, role: str) -> list[str]:
        return [p for p, d in self.pins.items() if d["role"] == role]

    def pin_of(self, role: str) -> str:
        ps = self.pins_of(role)
        if len(ps) != 1:
            raise CellError(f"{self.name}: {len(ps)} pins of role {role}, expected one")
        return ps[0]

    def pair(self, role: str) -> Pair | None:
        """The differential pair of a role (data, clock, out), None where the cell has none."""
        ps = self.pins_of(role)
        if not ps:
            return None
        if len(ps) != 1:
            raise CellError(f"{self.name}: {len(ps)} pins of role {role}; one pair is read")
        d = self.pins[ps[0]]
        return Pair(ps[0], d.get("complement"), d.get("level"))   # complement None: a single-ended CMOS pin

    def lef_table(self) -> dict[str, tuple[str, str]]:
        """LEF DIRECTION and USE of every pin, from its role."""
        return {p: LEF_OF_ROLE[d["role"]] for p, d in self.pins.items()}

    def figure(self, role: str):
        """(key, value) of the specification's figure that plays ``role`` for this cell."""
        key = self.figures.get(role)
        if key is None:
            raise CellError(f"{self.folder / 'cell.yaml'}: no figure for {role} (figures:)")
        return key, config.spec()["figures"][key]

    def bench_cell(self) -> str:
        """The logic cell of the benches in which this cell is read: itself, or for a cell without
        logic its probe (``tests.dc.probe``), which it must bias."""
        if self.logic:
            return self.name
        probe = (self.tests.get("dc") or {}).get("probe")
        if not probe:
            raise CellError(f"{self.folder / 'cell.yaml'}: a {self.kind} cell names its probe (tests.dc.probe)")
        bias = get(probe, self.folder.parent).bias
        if bias != self.name:
            raise CellError(f"{self.name}'s probe {probe} is biased by {bias}, not by {self.name}")
        return probe

    def stated_value(self, *keys: str):
        d = self.stated
        for k in keys:
            if not isinstance(d, dict) or k not in d:
                raise CellError(f"{self.folder / 'cell.yaml'}: no stated {'.'.join(keys)}")
            d = d[k]
        return d


def _read(folder: Path) -> Cell:
    name = folder.name
    f = folder / "cell.yaml"
    if not f.is_file():
        raise CellError(f"missing cell description {f}")
    try:
        d = config.load_yaml(f)
    except config.ConfigError as exc:
        raise CellError(str(exc)) from exc
    kind = d.get("kind")
    if kind not in KINDS:
        raise CellError(f"{f}: kind {kind!r} is not one of {KINDS}")
    pins = d.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise CellError(f"{f}: no pins")
    for p, pd in pins.items():
        if not isinstance(pd, dict) or pd.get("role") not in ROLES:
            raise CellError(f"{f}: pin {p}: role {pd.get('role') if isinstance(pd, dict) else pd!r} "
                            f"is not one of {ROLES}")
        role = pd["role"]
        if pd.get("level") == "cmos":
            if kind not in ROW_KINDS or role not in ("data", "clock", "out"):
                raise CellError(f"{f}: pin {p}: level cmos is for the data, clock and out pins of row cells")
            continue
        if role in PAIRED:
            comp = pd.get("complement")
            if comp not in pins or pins[comp].get("role") != PAIRED[role]:
                raise CellError(f"{f}: pin {p} ({role}) needs a complement pin of role {PAIRED[role]}")
        if role in ("data", "data_b", "clock", "clock_b") and pd.get("level") not in (1, 2):
            raise CellError(f"{f}: input pin {p} needs level 1 or 2")
    spec_row = next((c for c in config.spec()["cells"] if c["name"] == name), None)
    if kind != "array" and spec_row is None:
        raise CellError(f"{f}: {name} is not a cell of the specification (section 3)")
    bias = d.get("bias")
    if any(pd["role"] == "bias_in" for pd in pins.values()) and kind != "array" and not bias:
        raise CellError(f"{f}: a cell with a bias_in pin names the cell that drives it (bias:)")
    figs = d.get("figures") or {}
    unknown = [v for v in figs.values() if v not in config.spec()["figures"]]
    if unknown:
        raise CellError(f"{f}: figures {unknown} are not figures of the specification (section 8)")
    drivers = d.get("drivers") or {}
    if not isinstance(drivers, dict):
        raise CellError(f"{f}: drivers must map an input role to a cell")
    for role, dc in drivers.items():
        if role not in ("data", "clock") or not any(pd["role"] == role for pd in pins.values()):
            raise CellError(f"{f}: drivers.{role}: the cell has no {role} pair")
        if not isinstance(dc, str) or not (folder.parent / dc / "cell.yaml").is_file():
            raise CellError(f"{f}: drivers.{role}: {dc!r} is not a cell folder beside this one")
    slices = d.get("slices", 1)
    if not isinstance(slices, int) or isinstance(slices, bool) or slices < 1:
        raise CellError(f"{f}: slices must be a positive whole number, not {slices!r}")
    return Cell(name=name, kind=kind, pins=dict(pins), bias=bias, stated=d.get("stated") or {},
                tests=d.get("tests") or {}, folder=folder, spec=spec_row or {}, figures=dict(figs),
                drivers=dict(drivers), slices=slices)


@functools.cache
def _all(cells_dir: str) -> tuple[Cell, ...]:
    base = Path(cells_dir)
    folders = sorted(p for p in base.iterdir() if p.is_dir() and not p.name.startswith("."))
    cells = [_read(p) for p in folders]
    order = [c["name"] for c in config.spec()["cells"]]

    def key(c: Cell):
        # central cells first (lode-slice specification, section 6), then the specification's
        # order, then arrays
        return (c.kind == "array", not c.spec.get("central", False),
                order.index(c.name) if c.name in order else len(order), c.name)
    return tuple(sorted(cells, key=key))


def all_cells(cells_dir: Path | None = None) -> list[Cell]:
    """Every cell with a folder, central cells first, arrays last."""
    return list(_all(str(Path(cells_dir) if cells_dir else config.CELLS_DIR)))


def get(name: str, cells_dir: Path | None = None) -> Cell:
    for c in all_cells(cells_dir):
        if c.name == name:
            return c
    raise CellError(f"no cell '{name}' under {cells_dir or config.CELLS_DIR}")


def names(kinds: tuple[str, ...] | None = None, cells_dir: Path | None = None) -> list[str]:
    return [c.name for c in all_cells(cells_dir) if kinds is None or c.kind in kinds]


def slices(cells_dir: Path | None = None) -> list[str]:
    """The column's slices (every cell but arrays and row cells)."""
    return [c.name for c in all_cells(cells_dir) if c.kind != "array" and not c.is_row]


def rows(cells_dir: Path | None = None) -> list[str]:
    """The row cells (the kit's CoreSite rows: flip-flops and tap_row)."""
    return [c.name for c in all_cells(cells_dir) if c.is_row]


def arrays(cells_dir: Path | None = None) -> list[str]:
    return [c.name for c in all_cells(cells_dir) if c.kind == "array"]


def main(argv: list[str] | None = None) -> int:
    """``python -m lodeslice.cells [slices|rows|arrays|logic|all|KIND]``: the names, one line, for make."""
    import sys
    what = (argv if argv is not None else sys.argv[1:]) or ["all"]
    w = what[0]
    try:
        if w == "slices":
            out = slices()
        elif w == "rows":
            out = rows()
        elif w == "arrays":
            out = arrays()
        elif w == "logic":
            out = [c.name for c in all_cells() if c.logic]
        elif w == "all":
            out = names()
        elif w in KINDS:
            out = names((w,))
        else:
            print(f"error: unknown selection {w!r}", file=sys.stderr)
            return 2
    except (CellError, config.ConfigError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(" ".join(out))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
