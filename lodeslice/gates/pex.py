"""Extraction gate (lode-slice specification, sections 1 and 6: klayout-pex, 2.5D, CC).

For each slice in CELLS and for each column array, runs

    kpex extract --pdk ihp-sg13g2 --gds $(BUILD)/gds/<cell>.gds --schematic cells/<cell>/<cell>.cdl
                 --cell <cell> --2.5D --mode CC --threads 1
                 --out-dir $(BUILD)/pex/<cell>/kpex -o $(BUILD)/pex/<cell>/<cell>.pex.spice

and fails on a missing input, a kpex error, a missing or truncated netlist, or a netlist whose
devices differ from the expected ones:
* a slice: the same multiset of devices (model, emitter le/we/Nx; resistor w/l) as its CDL;
* a column: the sum over the slice instances found in its GDS (counted with klayout.db).
An extracted netlist that lacks coupling capacitors is not a 2.5D CC extraction and fails too.

    python -m lodeslice.gates.pex [--cells bias_ref,cml_latch] [--arrays column] [--check-only]
"""
from __future__ import annotations

import argparse
import collections
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lodeslice import config, verdict
from lodeslice.sim import cdl, netlist
from lodeslice.sim.report import ReportError, spice_number

NPN_KEYS = ("le", "we", "nx")
RES_KEYS = ("w", "l")


class PexError(RuntimeError):
    pass


def kpex_exe() -> str:
    cand = config.REPO / ".venv" / "bin" / "kpex"
    if cand.is_file():
        return str(cand)
    exe = shutil.which("kpex")
    if not exe:
        raise PexError("kpex (klayout-pex) not found: install the venv (make venv)")
    return exe


def gds_path(cell: str, build: Path | None = None) -> Path:
    return (Path(build) if build else config.BUILD) / "gds" / f"{cell}.gds"


def out_dir(cell: str, build: Path | None = None) -> Path:
    return (Path(build) if build else config.BUILD) / "pex" / cell


def netlist_path(cell: str, build: Path | None = None) -> Path:
    return out_dir(cell, build) / f"{cell}.pex.spice"


def signature(dev: netlist.Device) -> tuple:
    m = dev.model.lower()
    keys = NPN_KEYS if m.startswith("npn") else RES_KEYS if m in ("rppd", "rsil", "rhigh") else ("w", "l")
    vals = []
    for k in keys:
        if k not in dev.params:
            raise PexError(f"{dev.name} ({dev.model}) has no parameter {k}")
        try:
            v = spice_number(dev.params[k])
        except ReportError as exc:
            raise PexError(f"{dev.name}: {exc}") from exc
        vals.append(round(v * (1 if k == "nx" else 1e9), 3))   # lengths in nm
    mult = dev.params.get("m", "1")
    try:
        mv = spice_number(mult)
    except ReportError as exc:
        raise PexError(f"{dev.name}: {exc}") from exc
    return (m, *vals, mv)


def device_counts(devs: list[netlist.Device]) -> collections.Counter:
    return collections.Counter(signature(d) for d in devs)


def expected_slice(cell: str, cdl_path: Path | None = None) -> collections.Counter:
    """The devices of a slice's CDL (default: cells/<cell>/<cell>.cdl)."""
    path = Path(cdl_path) if cdl_path else config.CELLS_DIR / cell / f"{cell}.cdl"
    return device_counts(netlist.devices(cdl.convert(path), cell))


def slice_instances(gds: Path, top: str, slices: list[str]) -> collections.Counter:
    """How many times each slice cell is placed (flattened) under ``top`` in a GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    if tc is None:
        raise PexError(f"{gds}: no cell '{top}'")
    counts: collections.Counter = collections.Counter()

    def walk(cell, mult):
        for inst in cell.each_inst():
            child = ly.cell(inst.cell_index)
            n = mult * inst.size()
            if child.name in slices:
                counts[child.name] += n
            else:
                walk(child, n)
    walk(tc, 1)
    return counts


def array_slices(array: str, cells: list[str], build: Path | None = None) -> collections.Counter:
    """The slices an array holds: from its GDS hierarchy, or, when the generator writes it flat,
    from the generator's own list (``STACK`` of lodeslice.layout.<array>)."""
    gds = gds_path(array, build)
    if not gds.is_file():
        raise PexError(f"missing layout {gds} (run `make gds`)")
    inst = slice_instances(gds, array, cells)
    if inst:
        return inst
    import importlib
    try:
        mod = importlib.import_module(f"lodeslice.layout.{array}")
        stack = getattr(mod, "STACK")
    except (ImportError, AttributeError) as exc:
        raise PexError(f"{array}: flat layout and no STACK in lodeslice.layout.{array}: "
                       f"expected devices unknown") from exc
    inst = collections.Counter(name for name, *_ in stack)
    unknown = [n for n in inst if n not in cells]
    if unknown:
        raise PexError(f"{array}: slices {unknown} have no CDL among {cells}")
    return inst


def check_netlist(path: Path, cell: str, expected: collections.Counter) -> dict:
    """Check one extracted netlist; returns a summary, raises PexError on a miss."""
    if not path.is_file():
        raise PexError(f"missing extracted netlist {path}")
    text = path.read_text()
    try:
        ports = netlist.subckt_ports(text, cell)
        body = netlist.subckt_body(text, cell)           # raises on a missing .ENDS (cut short)
        devs = netlist.devices(text, cell)
    except (netlist.NetlistError, cdl.CdlError) as exc:
        raise PexError(f"{path}: {exc}") from exc
    got = device_counts(devs)
    if got != expected:
        missing = expected - got
        extra = got - expected
        raise PexError(f"{path}: devices differ from the expected ones; missing {dict(missing)}, "
                       f"extra {dict(extra)}")
    caps = [s for _, s in body if s[0] in "cC"]
    if not caps:
        raise PexError(f"{path}: no capacitors: not a 2.5D CC extraction")
    unknown = [s for _, s in body if s[0] not in "cCxX"]
    if unknown:
        raise PexError(f"{path}: unexpected element lines, e.g. '{unknown[0]}'")
    return {"cell": cell, "ports": ports, "devices": sum(got.values()), "capacitors": len(caps)}


def extract(cell: str, schematic: Path | None, build: Path | None = None) -> tuple[Path, float]:
    gds = gds_path(cell, build)
    if not gds.is_file():
        raise PexError(f"missing layout {gds} (run `make gds`)")
    od = out_dir(cell, build)
    run_dir = od / "kpex"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    od.mkdir(parents=True, exist_ok=True)
    out = netlist_path(cell, build)
    if out.exists():
        out.unlink()                      # a stale netlist never stands in for a fresh one
    cmd = [kpex_exe(), "extract", "--pdk", config.spec()["kit"]["name"], "--gds", str(gds),
           "--cell", cell, "--2.5D", "--mode", "CC", "--threads", "1",
           "--out-dir", str(run_dir), "-o", str(out)]
    if schematic is not None:
        if not schematic.is_file():
            raise PexError(f"missing schematic {schematic}")
        cmd[cmd.index("--cell"):cmd.index("--cell")] = ["--schematic", str(schematic)]
    env = dict(os.environ, PDK=config.spec()["kit"]["name"], PDK_ROOT=str(config.pdk_root()),
               OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    r = subprocess.run(cmd, cwd=od, env=env, capture_output=True, text=True)
    dt = time.monotonic() - t0
    (od / "kpex.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise PexError(f"kpex failed on {cell} (exit {r.returncode}); log {od / 'kpex.log'}")
    return out, dt


def lvs_note(cell: str, build: Path | None = None) -> str:
    """What kpex's own LVS pass said; the extraction gate requires a match (the LVS gate, with its
    port-order check, is separate)."""
    logs = list((out_dir(cell, build) / "kpex").glob("*/*_lvs.log"))
    if not logs:
        return "no LVS log"
    text = logs[0].read_text()
    if "Netlists don't match" in text:
        return "kpex LVS: netlists don't match"
    if "Congratulations! Netlists match" in text or "Netlists match" in text:
        return "kpex LVS: match"
    return "kpex LVS: no verdict found"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.pex")
    ap.add_argument("--cells", default="bias_ref,cml_latch")
    ap.add_argument("--arrays", default="column")
    ap.add_argument("--check-only", action="store_true", help="check existing netlists, do not extract")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    arrays = [c for c in a.arrays.split(",") if c]
    fails = []
    for cell in cells + arrays:
        try:
            if cell in cells:
                sch = config.CELLS_DIR / cell / f"{cell}.cdl"
                exp = expected_slice(cell)
            else:
                sch = config.CELLS_DIR / cell / f"{cell}.cdl"
                inst = array_slices(cell, cells)
                exp = collections.Counter()
                for sl, n in inst.items():
                    for sig, k in expected_slice(sl).items():
                        exp[sig] += k * n
            dt = 0.0
            if not a.check_only:
                _, dt = extract(cell, sch)
                # the extraction's device recognition must agree with the hand-written CDL
                if lvs_note(cell) != "kpex LVS: match":
                    raise PexError(f"{lvs_note(cell)} against {sch}")
            s = check_netlist(netlist_path(cell), cell, exp)
            print(f"PASS pex {cell}: {s['devices']} devices, {s['capacitors']} capacitors, "
                  f"ports {s['ports']} ({dt:.1f} s; {lvs_note(cell)})")
            verdict.record("pex", cell, True, f"{s['devices']} devices, {s['capacitors']} capacitors")
        except (PexError, cdl.CdlError, netlist.NetlistError, OSError) as exc:
            fails.append(f"{cell}: {exc}")
            print(f"FAIL pex {cell}: {exc}")
            verdict.record("pex", cell, False, str(exc))
    print("pex gate:", "FAIL" if fails else "PASS")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "pex", verdict.argv_cells("--cells", ["bias_ref", "cml_latch"])
                              + verdict.argv_cells("--arrays", ["column"])))
