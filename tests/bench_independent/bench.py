"""Independent bench of lode-slice's measured table (lode-slice specification, section 5).

It shares no code with the characterization (lodeslice/sim, lodeslice/gates/measure.py): its
own netlist preparation, deck writer, stimulus and measurement. Every figure is measured by
ngspice ``.meas`` statements in the deck (worst and least values too, by ``max()``/``min()``
in ``.meas ... PARAM``); Python only reads the ``name = value`` lines back and scales units.
What it shares with the characterization is the specification's corners and supply
(lodeslice/config.py) and the bench conditions that define the figures (lodeslice/sim/bench.yaml:
input swing, edge, load, follower size and current).

    python tests/bench_independent/bench.py --corner typ --view pex [--pex-dir D] --out D [--dc-only]

Writes <out>/bench_<corner>.json with the figures of cml_latch and bias_ref, the headroom
(Vce, Vbc of every npn13G2) and every raw measurement. A missing netlist or a failed ngspice run exits 1 (no result); a measurement that
ngspice could not make exits 2, its figure None in the result and its name under "missing".

Bench: cml_latch biased by bias_ref (separate supplies VL, VB, VF at the corner's CML supply;
ground returns through 0 V sources VGL and VGB); D/DB from ideal level-1 sources; CK/CKB from
ideal level-1 sources through bench emitter followers (npn13G2 + ideal sink) to level 2; the
load capacitance on Q and QB to the latch's ground.

Stimulus (times in ps, clock CK-CKB, 'T' transparent, 'H' hold):
  0      CK=1 (T), D=0                   sample Q=0 at 350
  400    D 0->1: D->Q rise #1            sample Q=1 at 750
  800    D 1->0: D->Q fall #1            sample Q=0 at 980
  1000   D 0->1: D->Q rise #2
  1200   CK falls (H, holds Q=1)
  1400   D 1->0 (held: Q stays 1)        sample Q=1 at 1950
  2000   CK rises (T): CK->Q fall        sample Q=0 at 2750
  2800   CK falls (H, holds Q=0)
  3000   D 0->1 (held: Q stays 0)        sample Q=0 at 3550
  3600   CK rises (T): CK->Q rise        sample Q=1 at 3880
  3900   D 1->0: D->Q fall #2            sample Q=0 at 4380 ... end 4400
Figures:
* swing_se_mv: least of (lowest high sample minus highest low sample) of Q and of QB;
* swing_diff_mv: lowest Q-QB at a 1 sample minus highest Q-QB at a 0 sample (signed: a bench
  whose Q and QB are exchanged reads a negative value, since 1 and 0 follow D, not Q-QB);
* delay_ps: D->Q, worst (max) of the four transparent transitions (two rises, two falls), each
  from the 0 crossing of D-DB to the 0 crossing of Q-QB in the same direction; least beside it;
* ck_to_q_ps: CK->Q, worst of the two rising clock edges (one makes Q fall, one rise);
* power_mw: latch supply current averaged over 400..4400 ps times the supply;
* tail_current_ua: the latch's ground-pin current at DC with D=1, CK=1 (a .dc of a dummy source);
  bias_power_mw: bias_ref's supply current at that point times the supply.
* headroom: at that same DC point (the stated operating point, D=1, CK=1, inputs from the bench's
  drivers), Vce = V(c) - V(e) and Vbc = V(b) - V(c) of every npn13G2 of cml_latch and bias_ref,
  each a ``.meas dc ... PARAM`` of the terminal voltages, which are ``.meas dc FIND v(node) AT=0``.
  Devices are named by the hand-written CDL: each CDL npn13G2 is found in the run netlist by its
  terminal nets (collector, base, emitter), read by this module from both texts, one to one,
  never by order; a CDL device with no match, or two with the same nets, is an error.

A device mapping that fails (no one-to-one match) leaves the headroom out, listed under
"missing" with the reason (exit 2), the other figures still measured.
``--dc-only`` runs the DC deck alone (the fast corner, where only the tail current and headroom
are cross-checked): the transient figures are then absent (None) and not listed as missing.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import yaml  # noqa: E402

from lodeslice import config  # noqa: E402
from lodeslice.views import cdl as cdlports  # noqa: E402

LATCH, BIAS = "cml_latch", "bias_ref"
SUBCKT_MODELS = {"npn13g2", "rppd"}      # the kit's models that are subcircuits in ngspice
CONDITIONS = REPO / "lodeslice" / "sim" / "bench.yaml"
PS = 1e-12

# stimulus: (time ps, D level, CK level) changes; see the module docstring
D_EDGES = [(400, 1), (800, 0), (1000, 1), (1400, 0), (3000, 1), (3900, 0)]
CK_EDGES = [(1200, 0), (2000, 1), (2800, 0), (3600, 1)]
STOP_PS = 4400
ONES_PS = [750, 1950, 3880]                # Q = 1 expected
ZEROS_PS = [350, 980, 2750, 3550, 4380]    # Q = 0 expected
D2Q = [("dq_r1", "RISE", 300), ("dq_f1", "FALL", 700), ("dq_r2", "RISE", 900), ("dq_f2", "FALL", 3800)]
C2Q = [("cq_f", "FALL", 1900), ("cq_r", "RISE", 3500)]
AVG_WINDOW_PS = (400, 4400)


class BenchError(RuntimeError):
    pass


class MappingError(BenchError):
    """The CDL's npn13G2 cannot be found one to one in the run netlist by terminal nets."""


# ---- netlists ------------------------------------------------------------------------------

def _join(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckt(text: str, cell: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of ``.SUBCKT cell`` in a SPICE/CDL text; a missing .ENDS is an error."""
    lines = _join(text)
    ports = None
    body: list[str] = []
    for s in lines:
        f = s.split()
        if not f:
            continue
        if f[0].upper() == ".SUBCKT" and len(f) > 1 and f[1] == cell:
            ports = [p for p in f[2:] if "=" not in p]
            continue
        if ports is not None:
            if f[0].upper() == ".ENDS":
                return ports, body
            body.append(s)
    if ports is None:
        raise BenchError(f"no .SUBCKT {cell}")
    raise BenchError(f".SUBCKT {cell} has no .ENDS (truncated)")


def prepare(text: str, cell: str) -> tuple[list[str], str]:
    """The cell as a subcircuit ngspice can run: the kit's subcircuit models (npn13G2, rppd)
    called as X instances, and the net GND renamed (ngspice takes 'gnd' as its ground node
    everywhere, even inside a subcircuit). Returns (ports, text)."""
    ports, body = subckt(text, cell)
    ren = lambda tok: "cellgnd" if tok.lower() == "gnd" else tok  # noqa: E731
    out = []
    for s in body:
        f = s.split()
        if f[0].startswith("*"):
            continue
        eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
        model = f[eq - 1].lower() if eq >= 2 else ""
        name = f[0]
        if model in SUBCKT_MODELS and not name.upper().startswith("X"):
            name = "X" + name
        nodes = [ren(t) for t in f[1:eq - 1]] if eq >= 2 else [ren(t) for t in f[1:]]
        rest = f[eq - 1:] if eq >= 2 else []
        if name[0].upper() in "RC" and model not in SUBCKT_MODELS:   # R/C with value: n1 n2 value
            nodes = [ren(t) for t in f[1:3]]
            rest = f[3:]
        out.append(" ".join([name, *nodes, *rest]))
    rports = [ren(p) for p in ports]
    return rports, "\n".join([f".SUBCKT {cell} " + " ".join(rports), *out, f".ENDS {cell}"])


def cell_text(cell: str, view: str, pex_dir: Path | None) -> str:
    if view == "pre":
        p = REPO / "cells" / cell / f"{cell}.cdl"
    elif view == "pex":
        p = Path(pex_dir) / cell / f"{cell}.pex.spice"
    else:
        raise BenchError(f"unknown view {view}")
    if not p.is_file():
        raise BenchError(f"missing netlist {p}")
    return p.read_text()


def instance(inst: str, cell: str, ports: list[str], conn: dict[str, str], prefix: str) -> str:
    """X line connecting by port name; a port the CDL lacks must be a CDL internal net
    (klayout-pex makes labelled internal nets ports) and gets a node of its own."""
    return f"X{inst} " + " ".join(port_nodes(cell, ports, conn, prefix)) + f" {cell}"


def port_nodes(cell: str, ports: list[str], conn: dict[str, str], prefix: str) -> list[str]:
    """The bench node of each port of the prepared subcircuit, in port order."""
    cdl = REPO / "cells" / cell / f"{cell}.cdl"
    cdl_ports = {p.lower() for p in cdlports.subckt_ports(cdl, cell)}
    cdl_nets = {n.lower() for n in cdlports.subckt_nets(cdl, cell)}
    nodes = []
    seen = set()
    for p in ports:
        key = "gnd" if p.lower() == "cellgnd" else p.lower()
        if key in conn:
            nodes.append(conn[key])
            seen.add(key)
        elif key in cdl_nets and key not in cdl_ports:
            nodes.append(f"{prefix}_{key}")
        else:
            raise BenchError(f"{cell}: port {p} is neither a CDL port nor a CDL net")
    missing = sorted(set(conn) - seen)
    if missing:
        raise BenchError(f"{cell}: netlist lacks ports {missing}")
    if cdl_ports - seen:
        raise BenchError(f"{cell}: netlist lacks CDL ports {sorted(cdl_ports - seen)}")
    return nodes


# ---- npn13G2 devices, named by the CDL, found in the run netlist by terminal nets ------------

NPN = "npn13g2"
_SAFE_NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def npns(body: list[str], where: str) -> list[tuple[str, tuple[str, str, str]]]:
    """(name, (c, b, e)) of each npn13G2 line of a subcircuit body: nodes are the tokens between
    the device name and the model (the token before the first name=value); npn13G2's node order
    is c, b, e, substrate. Net names are compared case-blind, GND as 'gnd'."""
    out = []
    for s in body:
        f = s.split()
        if not f or f[0].startswith("*") or f[0].startswith("."):
            continue
        eq = next((i for i, t in enumerate(f) if "=" in t), len(f))
        if eq < 2 or f[eq - 1].lower() != NPN:
            continue
        nodes = f[1:eq - 1]
        if len(nodes) != 4:
            raise BenchError(f"{where}: {f[0]} has {len(nodes)} nodes, npn13G2 has 4 (c b e s)")
        out.append((f[0], (nodes[0].lower(), nodes[1].lower(), nodes[2].lower())))
    return out


def device_map(cell: str, view: str, pex_dir: Path | None) -> dict[str, dict]:
    """{CDL device name: {"instance": name in the run netlist, "nets": {c, b, e}}}: each npn13G2
    of the CDL found in the view's netlist by its (c, b, e) nets, one to one."""
    cdl_path = REPO / "cells" / cell / f"{cell}.cdl"
    if not cdl_path.is_file():
        raise BenchError(f"missing CDL {cdl_path}")
    ref = npns(subckt(cdl_path.read_text(), cell)[1], f"{cell} CDL")
    run = npns(subckt(cell_text(cell, view, pex_dir), cell)[1], f"{cell} {view} netlist")
    if not ref:
        raise MappingError(f"{cell}: no npn13G2 in its CDL")
    if len(ref) != len(run):
        raise MappingError(f"{cell}: {len(run)} npn13G2 in the {view} netlist, {len(ref)} in the CDL")
    by_nets: dict[tuple, list[str]] = {}
    for name, nets in run:
        by_nets.setdefault(nets, []).append(name)
    out = {}
    for name, nets in ref:
        hits = by_nets.get(nets, [])
        if len(hits) != 1:
            raise MappingError(f"{cell}: CDL device {name} (c, b, e = {nets}) matches {len(hits)} "
                             f"npn13G2 of the {view} netlist {hits}, expected exactly one")
        if any(not _SAFE_NET.match(n) for n in nets):
            raise MappingError(f"{cell}: device {name} has a net name ngspice cannot address: {nets}")
        out[name] = {"instance": hits[0], "nets": dict(zip(("c", "b", "e"), nets))}
    if len({v["instance"] for v in out.values()}) != len(out):
        raise MappingError(f"{cell}: two CDL devices map to one netlist device")
    return out


def node_of(net: str, ports: list[str], nodes: list[str], inst: str) -> str:
    """The bench node of a subcircuit net: a port's node, else ngspice's x<inst>.<net>."""
    net = "cellgnd" if net.lower() == "gnd" else net.lower()
    by_port = {p.lower(): n for p, n in zip(ports, nodes)}
    return by_port.get(net, f"x{inst.lower()}.{net}")


def meas_name(q: str, cell: str, dev: str) -> str:
    return f"h{q}_{cell}_{dev}".lower()


# ---- stimulus --------------------------------------------------------------------------------

def pwl(edges: list[tuple[int, int]], first: int, hi: float, lo: float, edge_ps: float) -> str:
    lv = lambda b: hi if b else lo  # noqa: E731
    pts = [(0.0, lv(first))]
    cur = first
    for t, b in edges:
        if b == cur:
            raise BenchError(f"stimulus: edge at {t} ps does not change the level")
        pts += [(t - edge_ps / 2, lv(cur)), (t + edge_ps / 2, lv(b))]
        cur = b
    return "PWL(" + " ".join(f"{t:.3f}p {v:.6f}" for t, v in pts) + ")"


def meas_block() -> list[str]:
    """The .meas statements (transient). Nodes: q, qb, and the B-source differences qdf = Q-QB,
    ddf = D-DB, ckdf = CK-CKB (CK, CKB at the latch's pins)."""
    m = []
    for i, t in enumerate(ONES_PS):
        m += [f".meas tran q1_{i} FIND v(q) AT={t}p", f".meas tran qb1_{i} FIND v(qb) AT={t}p",
              f".meas tran df1_{i} FIND v(qdf) AT={t}p"]
    for i, t in enumerate(ZEROS_PS):
        m += [f".meas tran q0_{i} FIND v(q) AT={t}p", f".meas tran qb0_{i} FIND v(qb) AT={t}p",
              f".meas tran df0_{i} FIND v(qdf) AT={t}p"]

    def fold(fn: str, names: list[str]) -> str:
        e = names[0]
        for n in names[1:]:
            e = f"{fn}({e},{n})"
        return e
    n1, n0 = range(len(ONES_PS)), range(len(ZEROS_PS))
    m += [
        f".meas tran q_hi_min PARAM='{fold('min', [f'q1_{i}' for i in n1])}'",
        f".meas tran q_lo_max PARAM='{fold('max', [f'q0_{i}' for i in n0])}'",
        f".meas tran qb_hi_min PARAM='{fold('min', [f'qb0_{i}' for i in n0])}'",
        f".meas tran qb_lo_max PARAM='{fold('max', [f'qb1_{i}' for i in n1])}'",
        ".meas tran se_q PARAM='q_hi_min-q_lo_max'",
        ".meas tran se_qb PARAM='qb_hi_min-qb_lo_max'",
        ".meas tran se_least PARAM='min(se_q,se_qb)'",
        f".meas tran diff_pp PARAM='{fold('min', [f'df1_{i}' for i in n1])}-{fold('max', [f'df0_{i}' for i in n0])}'",
    ]
    for name, sense, td in D2Q:
        m.append(f".meas tran {name} TRIG v(ddf) VAL=0 {sense}=1 TD={td}p TARG v(qdf) VAL=0 {sense}=1 TD={td}p")
    m.append(f".meas tran d2q_worst PARAM='{fold('max', [n for n, _, _ in D2Q])}'")
    m.append(f".meas tran d2q_least PARAM='{fold('min', [n for n, _, _ in D2Q])}'")
    for name, sense, td in C2Q:
        m.append(f".meas tran {name} TRIG v(ckdf) VAL=0 RISE=1 TD={td}p TARG v(qdf) VAL=0 {sense}=1 TD={td}p")
    m.append(f".meas tran c2q_worst PARAM='{fold('max', [n for n, _, _ in C2Q])}'")
    m.append(f".meas tran c2q_least PARAM='{fold('min', [n for n, _, _ in C2Q])}'")
    a, b = AVG_WINDOW_PS
    m.append(f".meas tran i_vl_avg AVG i(vl) FROM={a}p TO={b}p")
    return m


TRAN_NAMES = (["se_q", "se_qb", "se_least", "diff_pp", "q_hi_min", "q_lo_max", "qb_hi_min", "qb_lo_max"]
              + [n for n, _, _ in D2Q] + ["d2q_worst", "d2q_least"]
              + [n for n, _, _ in C2Q] + ["c2q_worst", "c2q_least", "i_vl_avg"])
DC_NAMES = ["i_gl", "i_vl", "i_vb", "i_gb"]


# ---- decks -----------------------------------------------------------------------------------

def conditions() -> dict:
    if not CONDITIONS.is_file():
        raise BenchError(f"missing bench conditions {CONDITIONS}")
    c = yaml.safe_load(CONDITIONS.read_text())
    d = c["drivers"]
    return {"swing": float(d["input_swing_v"]), "edge_ps": float(d["edge_ps"]),
            "sink_ua": float(d["follower_sink_ua"]), "follower": d["follower"],
            "load_ff": float(c["load_ff"])}


def header(corner: str) -> list[str]:
    c = config.corner(corner)
    return [f"* lode-slice independent bench, corner {corner}",
            f".lib cornerHBT.lib {c['hbt']}", f".lib cornerRES.lib {c['res']}",
            f".temp {c['temp_c']}", ".options savecurrents=0"]


LCONN = {"d": "d", "db": "db", "ck": "ck", "ckb": "ckb", "q": "q", "qb": "qb", "vb": "vbias",
         "vcc": "vccl", "gnd": "gndl"}
BCONN = {"vcc": "vccb", "vb": "vbias", "gnd": "gndb"}
INSTANCES = {LATCH: ("LATCH", LCONN, "l"), BIAS: ("BIAS", BCONN, "b")}


def headroom_nodes(view: str, pex_dir: Path | None) -> dict[str, dict]:
    """{cell: {CDL device: {"instance", "nets", "nodes": {c, b, e} bench nodes}}}."""
    out = {}
    for cell, (inst, conn, prefix) in INSTANCES.items():
        ports, _ = prepare(cell_text(cell, view, pex_dir), cell)
        nodes = port_nodes(cell, ports, conn, prefix)
        devs = device_map(cell, view, pex_dir)
        for d in devs.values():
            d["nodes"] = {t: node_of(n, ports, nodes, inst) for t, n in d["nets"].items()}
        out[cell] = devs
    return out


def headroom_meas(hn: dict[str, dict]) -> tuple[list[str], list[str], list[str]]:
    """(.save vectors, .meas dc lines, measurement names) of every device's Vce and Vbc."""
    save, meas, names = set(), [], []
    for cell, devs in hn.items():
        for dev, d in devs.items():
            v = {}
            for t in ("c", "b", "e"):
                n = meas_name(f"v{t}", cell, dev)
                save.add(f"v({d['nodes'][t]})")
                meas.append(f".meas dc {n} FIND v({d['nodes'][t]}) AT=0")
                v[t] = n
                names.append(n)
            meas.append(f".meas dc {meas_name('vce', cell, dev)} PARAM='{v['c']}-{v['e']}'")
            meas.append(f".meas dc {meas_name('vbc', cell, dev)} PARAM='{v['b']}-{v['c']}'")
            names += [meas_name("vce", cell, dev), meas_name("vbc", cell, dev)]
    return sorted(save), meas, names


def circuit(corner: str, view: str, pex_dir: Path | None, dc: bool) -> list[str]:
    vcc = config.cml_supply(corner)
    k = conditions()
    lports, ltext = prepare(cell_text(LATCH, view, pex_dir), LATCH)
    bports, btext = prepare(cell_text(BIAS, view, pex_dir), BIAS)
    f = k["follower"]
    fol = f"npn13G2 le={f['le']} we={f['we']} Nx={f['Nx']}"
    hi, lo = vcc, vcc - k["swing"]
    if dc:
        src = {"D": f"DC {hi}", "DB": f"DC {lo}", "CKI": f"DC {hi}", "CKBI": f"DC {lo}"}
    else:
        e = k["edge_ps"]
        src = {"D": pwl(D_EDGES, 0, hi, lo, e), "DB": pwl([(t, 1 - b) for t, b in D_EDGES], 1, hi, lo, e),
               "CKI": pwl(CK_EDGES, 1, hi, lo, e), "CKBI": pwl([(t, 1 - b) for t, b in CK_EDGES], 0, hi, lo, e)}
    lconn, bconn = LCONN, BCONN
    return [
        btext, ltext,
        f"VL vccl 0 DC {vcc}", f"VB vccb 0 DC {vcc}", f"VF vccf 0 DC {vcc}",
        "VGL gndl 0 DC 0", "VGB gndb 0 DC 0",
        instance("BIAS", BIAS, bports, bconn, "b"),
        instance("LATCH", LATCH, lports, lconn, "l"),
        f"CQ q gndl {k['load_ff']}f", f"CQB qb gndl {k['load_ff']}f",
        f"XFCK vccf cki ck 0 {fol}", f"IFCK ck 0 DC {k['sink_ua']}u",
        f"XFCKB vccf ckbi ckb 0 {fol}", f"IFCKB ckb 0 DC {k['sink_ua']}u",
        f"VDD d 0 {src['D']}", f"VDB db 0 {src['DB']}",
        f"VCKI cki 0 {src['CKI']}", f"VCKBI ckbi 0 {src['CKBI']}",
        "BQDF qdf 0 V=v(q)-v(qb)", "BDDF ddf 0 V=v(d)-v(db)", "BCKDF ckdf 0 V=v(ck)-v(ckb)",
    ]


def tran_deck(corner: str, view: str, pex_dir: Path | None) -> str:
    return "\n".join(header(corner) + circuit(corner, view, pex_dir, dc=False) + [
        ".save v(q) v(qb) v(qdf) v(ddf) v(ckdf) i(vl)",
        f".tran 1p {STOP_PS}p 0 1p", *meas_block(), ".end", ""])


def dc_deck(corner: str, view: str, pex_dir: Path | None, hn: dict | None = None) -> str:
    save, hmeas, _ = headroom_meas(hn if hn is not None else headroom_nodes(view, pex_dir))
    return "\n".join(header(corner) + circuit(corner, view, pex_dir, dc=True) + [
        "VDUM ndum 0 DC 0", "RDUM ndum 0 1k", ".save i(vgl) i(vl) i(vb) i(vgb) " + " ".join(save),
        ".dc VDUM -1 1 1",
        ".meas dc i_gl FIND i(vgl) AT=0", ".meas dc i_vl FIND i(vl) AT=0",
        ".meas dc i_vb FIND i(vb) AT=0", ".meas dc i_gb FIND i(vgb) AT=0", *hmeas, ".end", ""])


# ---- running ---------------------------------------------------------------------------------

_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)


class MissingMeasurements(BenchError):
    def __init__(self, msg: str, got: dict[str, float], missing: list[str]):
        super().__init__(msg)
        self.got, self.missing = got, missing


def run_deck(text: str, folder: Path, names: list[str]) -> dict[str, float]:
    """Run one deck in ngspice (batch, one thread) in ``folder`` beside a copy of the kit's
    .spiceinit; return the named measurements, each of which must be there (else
    MissingMeasurements, which carries the ones that were found)."""
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    kit = config.kit_dir()
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"missing the kit's .spiceinit {init}")
    # the kit's start-up script, then one thread for this run
    (folder / ".spiceinit").write_text(init.read_text().rstrip("\n") + "\nset num_threads=1\n")
    deck = folder / "deck.cir"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(config.pdk_root()), OMP_NUM_THREADS="1")
    r = subprocess.run([exe, "-b", "deck.cir"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    got = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(r.stdout)}
    missing = [n for n in names if n not in got]
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
        raise BenchError(f"ngspice in {folder}: exit {r.returncode}\n{tail}")
    if missing:
        raise MissingMeasurements(f"ngspice in {folder}: missing measurements {missing} (see ngspice.log)",
                                  {n: got[n] for n in names if n in got}, missing)
    return {n: got[n] for n in names}


def figures(tr: dict[str, float], dc: dict[str, float], vcc: float) -> dict:
    """Figures from the measurements; a figure whose measurement is missing is None."""
    def g(d, k, scale):
        return d[k] * scale if k in d else None
    pw = g(tr, "i_vl_avg", -vcc * 1e3)
    return {
        LATCH: {
            "swing_se_mv": g(tr, "se_least", 1e3),
            "swing_diff_mv": g(tr, "diff_pp", 1e3),
            "tail_current_ua": g(dc, "i_gl", 1e6),
            "delay_ps": g(tr, "d2q_worst", 1 / PS),
            "delay_least_ps": g(tr, "d2q_least", 1 / PS),
            "ck_to_q_ps": g(tr, "c2q_worst", 1 / PS),
            "ck_to_q_least_ps": g(tr, "c2q_least", 1 / PS),
            "power_mw": pw,
            "swing_se_q_mv": g(tr, "se_q", 1e3), "swing_se_qb_mv": g(tr, "se_qb", 1e3),
        },
        BIAS: {
            "tail_current_ua": g(dc, "i_gl", 1e6),
            "power_mw": g(dc, "i_vb", -vcc * 1e3),
        },
    }


def headroom_figures(dc: dict[str, float], hn: dict[str, dict]) -> dict:
    """{cell: {device: {vce, vbc (V; None if not measured), instance, nets}}}."""
    out: dict = {}
    for cell, devs in hn.items():
        for dev, d in devs.items():
            out.setdefault(cell, {})[dev] = {
                "vce": dc.get(meas_name("vce", cell, dev)), "vbc": dc.get(meas_name("vbc", cell, dev)),
                "instance": d["instance"], "nets": d["nets"], "nodes": d["nodes"]}
    return out


def run(corner: str, view: str, pex_dir: Path | None, out: Path, dc_only: bool = False) -> dict:
    """Both decks of one corner (the DC deck alone with ``dc_only``). Writes bench_<corner>.json
    even when some measurements are missing (their figures None, listed under "missing"): the
    gate fails those figures and still reads the others (a negative differential swing says why
    a D->Q crossing was not found, for instance)."""
    vcc = config.cml_supply(corner)
    missing: list[str] = []
    try:
        hn = headroom_nodes(view, pex_dir)
    except MappingError as exc:
        # the devices cannot be named (a CDL device has no one match in the netlist): no
        # headroom figures, listed as missing; the other figures are still measured
        hn = {}
        missing.append(f"headroom: {exc}")
    _, _, hnames = headroom_meas(hn)
    meas = {"tran": {}}
    decks = [] if dc_only else [("tran", tran_deck(corner, view, pex_dir), TRAN_NAMES)]
    decks.append(("dc", dc_deck(corner, view, pex_dir, hn), DC_NAMES + hnames))
    for kind, text, names in decks:
        try:
            meas[kind] = run_deck(text, out / f"{kind}_{corner}", names)
        except MissingMeasurements as exc:
            meas[kind] = exc.got
            missing += [f"{kind}:{n}" for n in exc.missing]
    res = {"corner": corner, "view": view, "vcc_v": vcc, "missing": missing,
           "decks": [k for k, _, _ in decks],
           "figures": figures(meas["tran"], meas["dc"], vcc),
           "headroom": headroom_figures(meas["dc"], hn), "meas": meas}
    (out / f"bench_{corner}.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="tests/bench_independent/bench.py")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--view", choices=["pex", "pre"], default="pex")
    ap.add_argument("--pex-dir", type=Path, default=config.BUILD / "pex")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--dc-only", action="store_true",
                    help="run the DC deck alone (tail current, bias power, headroom)")
    a = ap.parse_args(argv)
    try:
        a.out.mkdir(parents=True, exist_ok=True)
        r = run(a.corner, a.view, a.pex_dir, a.out, a.dc_only)
    except (BenchError, config.ConfigError, cdlports.CdlError, KeyError) as exc:
        print(f"bench_independent: error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(json.dumps(r["figures"], indent=1, sort_keys=True))
    if r["missing"]:
        print(f"bench_independent: missing measurements {r['missing']}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
