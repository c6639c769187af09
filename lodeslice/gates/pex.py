"""Extraction gate (lode-slice specification, sections 1 and 6: klayout-pex, 2.5D, CC).

    python -m lodeslice.gates.pex --cells A,B --arrays C

Each name is a folder of cells/ (slices in ``--cells``, arrays in ``--arrays``; either list may be
empty, not both; the code names no cell). For each one it runs

    kpex extract --pdk ihp-sg13g2 --gds $(BUILD)/gds/<cell>.gds --schematic cells/<cell>/<cell>.cdl
                 --cell <cell> --2.5D --mode CC --threads 1
                 --out-dir $(BUILD)/pex/<cell>/kpex -o $(BUILD)/pex/<cell>/<cell>.pex.spice

and fails on a missing input, a kpex error, kpex's own LVS not saying match, a missing or
truncated netlist, a netlist whose .SUBCKT ports are not the CDL's ports (a labelled inner net
would be one more port), or whose devices differ from the expected ones: the multiset of devices
(model, emitter le/we/Nx; resistor w/l) of the cell's CDL, where an instance of another
``.SUBCKT`` (an array's slices, read from the files its CDL includes) counts with that
sub-circuit's devices. The expectation comes from the CDLs alone, so an array is judged without
its slices being extracted in the same run and each cell can run on its own (``make -j``).
An extracted netlist that lacks coupling capacitors is not a 2.5D CC extraction and fails too.

Each verdict is recorded with the SHA-256 of its inputs: the GDS, the CDL and every file it
includes, and the extracted netlist written. Beside the netlist, ``<cell>.nets.json`` maps each
extracted net to the CDL net that kpex's LVS paired it with (inner nets carry no label, so the
netlist names them ``$<n>``, written ``\\$<n>``).
"""
from __future__ import annotations

import argparse
import collections
import gzip
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lodeslice import config, verdict
from lodeslice.gates.common import cdl_files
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


def unit(cell: str, build: Path | None = None) -> tuple[Path, Path, str]:
    """(GDS, CDL, top cell) that the extraction of ``cell`` reads: the cell itself, or for a row
    cell that names a ``case`` in its cell.yaml (a tapless flip-flop between tap cells, whose
    wells only the taps tie) that case: $(BUILD)/gds/rows/<case>.gds against the hand-written
    cells/<cell>/<case>.cdl."""
    from lodeslice import cells as cellreg
    c = cellreg.get(cell)
    case = c.tests.get("case") if isinstance(c.tests, dict) else None
    if case:
        return ((Path(build) if build else config.BUILD) / "gds" / "rows" / f"{case}.gds",
                c.folder / f"{case}.cdl", str(case))
    return gds_path(cell, build), config.CELLS_DIR / cell / f"{cell}.cdl", cell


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


def _statements(path: Path) -> list[str]:
    if not Path(path).is_file():
        raise PexError(f"missing CDL {path}")
    try:
        return [t for _, t in cdl.logical_lines(Path(path).read_text())]
    except (OSError, UnicodeDecodeError) as exc:
        raise PexError(f"unreadable CDL {path}: {exc}") from exc


def definitions(path: Path) -> dict[str, Path]:
    """{.SUBCKT name (lower case): the file defining it} over a CDL and every file it includes.
    A sub-circuit defined twice, or an included file that is missing, raises PexError."""
    out: dict[str, Path] = {}
    for f in cdl_files(Path(path)):
        for st in _statements(f):
            tok = st.split()
            if tok[0].lower() == ".subckt" and len(tok) > 1:
                if tok[1].lower() in out and out[tok[1].lower()] != f:
                    raise PexError(f".SUBCKT {tok[1]} is defined in {out[tok[1].lower()]} and {f}")
                out[tok[1].lower()] = f
    return out


def instances(path: Path, cell: str) -> collections.Counter:
    """The sub-circuit instances (X lines whose model is not a kit device) of ``.SUBCKT cell``
    in one CDL file: {sub-circuit name (lower case): count}."""
    out: collections.Counter = collections.Counter()
    inside = found = False
    for st in _statements(path):
        tok = st.split()
        h = tok[0].lower()
        if h == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
            found = found or inside
            continue
        if h == ".ends":
            inside = False
            continue
        if inside and h.startswith("x"):
            pos = [t for t in tok[1:] if "=" not in t and t != "/"]
            if not pos:
                raise PexError(f"{path}: sub-circuit call without a model: {st}")
            if pos[-1].lower() not in netlist.TERMINALS:
                out[pos[-1].lower()] += 1
    if not found:
        raise PexError(f"{path}: no .SUBCKT {cell}")
    return out


def _own_devices(path: Path, cell: str) -> collections.Counter:
    """The kit devices drawn directly in ``.SUBCKT cell`` of one CDL file (its .INCLUDE lines,
    read by ``definitions``, are left out of the conversion)."""
    text = "\n".join(l for l in Path(path).read_text().splitlines()
                     if not l.strip().lower().startswith(".include"))
    return device_counts(netlist.devices(cdl.convert_text(text, str(path)), cell))


def expected_devices(cdl_path: Path, cell: str, _seen: tuple = ()) -> collections.Counter:
    """The devices of ``cell`` from its CDL: its own kit devices, plus, for each instance of
    another .SUBCKT (defined in the CDL or a file it includes), that sub-circuit's devices."""
    if cell.lower() in _seen:
        raise PexError(f"{cdl_path}: .SUBCKT {cell} instantiates itself")
    defs = definitions(cdl_path)
    where = defs.get(cell.lower())
    if where is None:
        raise PexError(f"{cdl_path}: no .SUBCKT {cell} in it or in the files it includes")
    out = _own_devices(where, cell)
    for sub, n in instances(where, cell).items():
        if sub not in defs:
            raise PexError(f"{where}: .SUBCKT {cell} instantiates {sub}, defined in no file it reads")
        for sig, k in expected_devices(defs[sub], sub, _seen + (cell.lower(),)).items():
            out[sig] += k * n
    if not out and not _seen:          # (a sub-circuit without devices, such as a tap, may be empty)
        raise PexError(f"{cdl_path}: .SUBCKT {cell} holds no device: nothing to compare")
    return out


def expected_slice(cell: str, cdl_path: Path | None = None) -> collections.Counter:
    """The devices of a cell's CDL (default: cells/<cell>/<cell>.cdl)."""
    path = Path(cdl_path) if cdl_path else config.CELLS_DIR / cell / f"{cell}.cdl"
    return expected_devices(path, cell)


def cdl_port_list(cdl_path: Path, cell: str) -> list[str]:
    """The ports of ``.SUBCKT cell`` in its CDL file."""
    try:
        ports = cdl.subckt_ports(Path(cdl_path).read_text(), cell)
    except OSError as exc:
        raise PexError(f"unreadable CDL {cdl_path}: {exc}") from exc
    if not ports:
        raise PexError(f"{cdl_path}: .SUBCKT {cell} has no ports")
    return ports


def check_netlist(path: Path, cell: str, expected: collections.Counter,
                  ports: list[str] | None = None) -> dict:
    """Check one extracted netlist against the expected devices and, where given, the CDL's
    ports (as a set: kpex orders them its own way); returns a summary, raises PexError on a
    miss."""
    if not path.is_file():
        raise PexError(f"missing extracted netlist {path}")
    text = path.read_text()
    try:
        ports_ = netlist.subckt_ports(text, cell)
        body = netlist.subckt_body(text, cell)           # raises on a missing .ENDS (cut short)
        devs = netlist.devices(text, cell)
    except (netlist.NetlistError, cdl.CdlError) as exc:
        raise PexError(f"{path}: {exc}") from exc
    if ports is not None:
        want = {p.upper() for p in ports}
        have = {p.upper() for p in ports_}
        if want != have:
            raise PexError(f"{path}: .SUBCKT {cell} ports {sorted(have)} are not the CDL's ports "
                           f"{sorted(want)}: extra {sorted(have - want)}, missing {sorted(want - have)}")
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
    return {"cell": cell, "ports": ports_, "devices": sum(got.values()), "capacitors": len(caps)}


def extract(cell: str, schematic: Path | None, build: Path | None = None, gds: Path | None = None,
            top: str | None = None) -> tuple[Path, float]:
    """kpex on ``top`` of ``gds`` (default: the cell's own layout), the netlist written as the
    cell's; where the top is a case that holds the cell, its .SUBCKT is renamed after the cell."""
    gds = Path(gds) if gds else gds_path(cell, build)
    top = top or cell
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
           "--cell", top, "--2.5D", "--mode", "CC", "--threads", "1",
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
    if top != cell and out.is_file():
        text = out.read_text()
        lines = text.splitlines()
        n = 0
        for i, ln in enumerate(lines):
            t = ln.split()
            if len(t) > 1 and t[0].lower() in (".subckt", ".ends") and t[1] == top:
                lines[i] = " ".join([t[0], cell, *t[2:]])
                n += 1
        if n != 2:
            raise PexError(f"{out}: .SUBCKT {top} not found once with its .ENDS")
        out.write_text(f"* {cell}: extracted in its case {top} (lodeslice/layout/rowcases.py), "
                       f".SUBCKT renamed {top} -> {cell}\n" + "\n".join(lines) + "\n")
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


def net_names(cell: str, build: Path | None = None, top: str | None = None) -> dict[str, str]:
    """{extracted net: CDL net} from kpex's own LVS cross-reference (its .lvsdb); raises PexError
    when there is none or a net is left unpaired."""
    import klayout.db as kdb
    dbs = sorted((out_dir(cell, build) / "kpex").glob("*/*.lvsdb.gz")) + \
        sorted((out_dir(cell, build) / "kpex").glob("*/*.lvsdb"))
    if len(dbs) != 1:
        raise PexError(f"{cell}: expected one kpex LVS database, found {[str(d) for d in dbs]}")
    tmp = out_dir(cell, build) / f"{cell}.kpex.lvsdb"
    data = gzip.decompress(dbs[0].read_bytes()) if dbs[0].suffix == ".gz" else dbs[0].read_bytes()
    tmp.write_bytes(data)
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(tmp))
    except Exception as exc:  # a cut or garbled database
        raise PexError(f"{cell}: kpex LVS database {dbs[0]} unreadable: {exc}") from exc
    xref = lvs.xref()
    out: dict[str, str] = {}
    for cp in xref.each_circuit_pair():
        a = cp.first()
        if a is None or a.name != (top or cell):
            continue
        for np_ in xref.each_net_pair(cp):
            f, s_ = np_.first(), np_.second()
            if f is None or s_ is None:
                raise PexError(f"{cell}: kpex LVS left a net unpaired: "
                               f"{f.expanded_name() if f else None} / {s_.expanded_name() if s_ else None}")
            out[f.expanded_name()] = s_.expanded_name()
    if not out:
        raise PexError(f"{cell}: no net pairs of {cell} in {dbs[0]}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.pex")
    ap.add_argument("--cells", default="", help="slices, comma-separated (may be empty)")
    ap.add_argument("--arrays", default="", help="arrays, comma-separated (may be empty)")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c.strip()]
    arrays = [c for c in a.arrays.split(",") if c.strip()]
    if not cells + arrays:
        ap.error("no cell given: name the cells with --cells and/or --arrays")
    fails = []
    for cell in cells + arrays:
        gds, sch, top = unit(cell)
        inputs = [gds, *cdl_files(sch)]
        try:
            exp = expected_devices(sch, top)
            ports = cdl_port_list(sch, top)
            out, dt = extract(cell, sch, gds=gds, top=top)
            inputs.append(out)
            # the extraction's device recognition must agree with the hand-written CDL
            note = lvs_note(cell)
            if note != "kpex LVS: match":
                raise PexError(f"{note} against {sch}")
            s = check_netlist(out, cell, exp, ports)
            nets = net_names(cell, top=top)
            if top != cell:
                # the case's schematic names the cell's inner nets after its instance (F.M of XF):
                # written as the cell's own CDL names them
                nets = {k: v.split(".", 1)[1] if "." in v else v for k, v in nets.items()}
            (out_dir(cell) / f"{cell}.nets.json").write_text(json.dumps(nets, indent=1, sort_keys=True) + "\n")
            print(f"PASS pex {cell}: {s['devices']} devices, {s['capacitors']} capacitors, "
                  f"ports {s['ports']} ({dt:.1f} s; {note})")
            verdict.record("pex", cell, True, f"{s['devices']} devices, {s['capacitors']} capacitors",
                           inputs=inputs)
        except (PexError, cdl.CdlError, netlist.NetlistError, OSError) as exc:
            fails.append(f"{cell}: {exc}")
            print(f"FAIL pex {cell}: {exc}")
            verdict.record("pex", cell, False, str(exc), inputs=inputs)
    print("pex gate:", "FAIL" if fails else "PASS")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "pex", verdict.argv_cells("--cells", []) + verdict.argv_cells("--arrays", [])))
