"""The CMOS flip-flop bench: capture_ff and the kit's reference flip-flop (lode-slice specification,
sections 4, 5, 8 and 10).

Netlists (``ff``):

* a row flip-flop of the project (``cells/<cell>/cell.yaml`` of kind row_ff, through
  lodeslice/cells.py): view ``pre`` is its hand-written CDL converted by ``lodeslice.sim.cdl``;
  view ``pex`` is ``$LODE_BUILD/pex/<cell>/<cell>.pex.spice`` (any other path with ``--netlist``);
* the kit's reference flip-flop (``kit.reference_flops[0]`` of the specification,
  sg13g2_dfrbp_1): view ``pre`` is its ``.SUBCKT`` read from the kit's CDL where it lies
  (libs.ref/sg13g2_stdcell/cdl); view ``pex`` is its klayout-pex extraction from the kit's GDS where
  it lies (``extract``), written to ``$LODE_BUILD/pex/<cell>/``. Nothing of the kit cell is copied
  into the project. Its RESET_B is tied to its supply (section 8), Q_N is left open.

Every MOS of an extracted netlist gets ``pre_layout=0`` (section 5: the kit's sg13_lv_nmos/pmos
subcircuits take it as an instance parameter, default 1, which adds an estimate of the parasitics
that extraction gives); a hand-written or kit schematic keeps the model's default. Ports are
connected by name, read from each netlist's own ``.SUBCKT`` line.

Bench: the cell on its own supply VDDC (the corner's ``cmos_v``) and ground VSSC (a 0 V source), D
and CLK from ideal PWL sources (ramps 0-100 % of ``edge``, centred on their nominal times), Q
loaded by four sg13g2_inv_1 inputs (the kit's SPICE netlist of inv_1 where it lies, on their own
supply VDDL, so that their power is not the cell's). MOS models: cornerMOSlv.lib mos_tt, mos_ss or
mos_ff and the temperature of the corner (lodeslice.sim.deck). One ngspice thread per run, one run
folder per worker (at most ``WORKERS`` at once), transients bounded by their step count.

Commands (outputs under ``$LODE_BUILD``):

    python -m lodeslice.sim.ffbench extract --cell sg13g2_dfrbp_1
    python -m lodeslice.sim.ffbench tran --cell capture_ff [--view pre|pex] [--netlist P]
    python -m lodeslice.sim.ffbench limit --cell capture_ff --corner slow
    python -m lodeslice.sim.ffbench retention --cell capture_ff
    python -m lodeslice.sim.ffbench compare --view pre|pex --tap-width-um W --tap-pitch-um S
    python -m lodeslice.sim.ffbench sizing --cell capture_ff

``tran`` writes ``sim/<view>/<cell>/tran.json``: the seed-1 64-bit sequence of bench.yaml, one bit
per clock period (``FUNCTION_PERIOD_PS``, stated in the cell's notes with its margin at slow), D a
quarter period before each active edge, Q sampled ``sample_before_edge_ps`` before every edge
(active and inactive: 128 samples {k, t_s, edge, bit, d, vq}), with ``vdd_v`` per corner; the
Verilog model's agreement is printed as a self-check only (the function gate decides).
``compare`` writes ``ffcompare/ffcompare.json`` (judged by ``lodeslice.gates.ffcompare``);
``limit``, ``retention`` and ``sizing`` write ``limit_<corner>.json``, ``retention.json`` and
``sizing/sizing.json`` under ``sim/<view>/<cell>/``.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.sim import bench, cdl, netlist, parse, runner
from lodeslice.sim.deck import Deck

VIEWS = ("pre", "pex")
WORKERS = 3                       # ngspice runs at once (one thread each, one folder each)
LOAD_CELL = "sg13g2_inv_1"        # section 10: load, four sg13g2_inv_1 inputs
LOAD_COUNT = 4
FUNCTION_PERIOD_PS = 1000         # the function run's clock (stated in cells/capture_ff/notes.md)
FUNCTION_EDGE_PS = 100            # the function run's D and CLK ramps, 0-100 %
MAX_STEP_PS = 1                   # transient step limit of the timed runs (a count, never seconds)
BISECT_STEPS = 12                 # setup and hold: bisection steps (a count)
SETTLED_SETUP_PS = 1000           # D this long before the edge: the settled clk->Q
OPTIONS = ".options method=gear"   # trapezoidal integration rang on the supply current of a quiet cell
FULL = 0.8                        # Q decided 1 at or above FULL*VDD, 0 at or below (1-FULL)*VDD


class FFBenchError(RuntimeError):
    pass


# ---- the kit's files, where they lie -----------------------------------------------------------
def kit_std(kind: str) -> Path:
    """The kit's standard-cell library file of ``kind`` (cdl, spice, gds, lef)."""
    d = config.kit_dir() / "libs.ref" / "sg13g2_stdcell"
    p = d / kind / f"sg13g2_stdcell.{kind}"
    if not p.is_file():
        raise FFBenchError(f"the kit's {kind} of its standard cells is missing: {p}")
    return p


def subckt_block(text: str, cell: str) -> str:
    """The ``.SUBCKT cell`` ... ``.ENDS`` block of a library text (exactly once)."""
    pat = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", re.I | re.S | re.M)
    m = pat.findall(text)
    if len(m) != 1:
        raise FFBenchError(f".SUBCKT {cell}: found {len(m)} times, expected once")
    return m[0] + "\n"


def reference_cell() -> str:
    return config.spec()["kit"]["reference_flops"][0]


def load_spice() -> str:
    return subckt_block(kit_std("spice").read_text(), LOAD_CELL)


def with_pre_layout0(text: str) -> str:
    """Every sg13_lv_nmos/pmos call of an extracted netlist with ``pre_layout=0`` (continuation
    lines joined). A call that already sets pre_layout to anything else is refused."""
    out = []
    n = 0
    for _, s in cdl.logical_lines(text):
        tok = s.split()
        if tok[0][0] in "xX":
            pos = [t for t in tok[1:] if "=" not in t]
            if pos and pos[-1].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
                pl = [t for t in tok if t.lower().startswith("pre_layout=")]
                if pl and pl != ["pre_layout=0"]:
                    raise FFBenchError(f"extracted MOS already sets {pl}: {s}")
                if not pl:
                    s = s + " pre_layout=0"
                n += 1
        out.append(s)
    if not n:
        raise FFBenchError("no sg13_lv MOS call in the extracted netlist")
    return "\n".join(out) + "\n"


# ---- the flip-flops ----------------------------------------------------------------------------
@dataclass
class FF:
    name: str
    view: str
    edge: str                       # active clock edge: 'falling' or 'rising'
    spice: str                      # SPICE text (.SUBCKT name ...)
    files: list                     # the files the netlist was read from
    pins: dict                      # role -> port: d, clk, q, vdd, vss
    ties: dict = field(default_factory=dict)    # port -> 'vdd' | 'vss'
    open: list = field(default_factory=list)    # output ports left open
    internal: dict = field(default_factory=dict)  # CDL net (lower case) -> net in this netlist

    @property
    def ports(self) -> list[str]:
        return netlist.subckt_ports(self.spice, self.name)


def pex_path(cell: str, build: Path | None = None) -> Path:
    return (Path(build) if build else config.BUILD) / "pex" / cell / f"{cell}.pex.spice"


def _pex_text(path: Path, cell: str) -> str:
    if not path.is_file():
        raise FFBenchError(f"missing extracted netlist {path}")
    text = netlist.plain_names(path.read_text())
    netlist.subckt_body(text, cell)
    return netlist.isolate_ground(with_pre_layout0(text))


def _pex_internal(path: Path) -> dict:
    """{CDL net: extracted net} from the pex gate's nets.json beside the netlist (if present)."""
    j = path.with_name(path.name.replace(".pex.spice", ".nets.json"))
    if not j.is_file():
        return {}
    m = json.loads(j.read_text())
    out = {}
    for ext, ref in m.items():
        e = re.sub(r"^\$(\d+)$", r"ls_n\1", ext)
        out[ref.lower()] = e.lower()
    return out


def ff(cell: str, view: str, build: Path | None = None, netlist_path: Path | None = None,
       cdl_path: Path | None = None) -> FF:
    """The flip-flop ``cell`` in ``view`` (module text). ``cdl_path``: view pre from another CDL
    of the same cell (a sizing trial outside the project; the reports name the file read)."""
    if view not in VIEWS:
        raise FFBenchError(f"unknown view {view!r}, expected one of {VIEWS}")
    if cell == reference_cell():
        pins = {"d": "D", "clk": "CLK", "q": "Q", "vdd": "VDD", "vss": "VSS"}
        if view == "pre":
            src = kit_std("cdl")
            text = netlist.isolate_ground(cdl.convert_text(subckt_block(src.read_text(), cell), str(src)))
            files, internal = [src], {}
        else:
            p = Path(netlist_path) if netlist_path else pex_path(cell, build)
            text, files, internal = _pex_text(p, cell), [p], {}
        return FF(cell, view, "rising", text, files, pins, ties={"RESET_B": "vdd"}, open=["Q_N"],
                  internal=internal)
    c = cellreg.get(cell)
    if c.kind != "row_ff":
        raise FFBenchError(f"{cell} is a {c.kind} cell, not a row flip-flop")
    pins = {"d": c.pin_of("data"), "clk": c.pin_of("clock"), "q": c.pin_of("out"),
            "vdd": c.pin_of("supply"), "vss": c.pin_of("ground")}
    edge = c.stated.get("edge")
    if edge not in ("falling", "rising"):
        raise FFBenchError(f"{c.folder / 'cell.yaml'}: stated.edge {edge!r} is not falling or rising")
    if view == "pre":
        src = Path(cdl_path) if cdl_path else c.cdl
        text = netlist.isolate_ground(netlist.flat_subckt(cdl.convert(src), cell))
        return FF(cell, view, edge, text, [src], pins)
    p = Path(netlist_path) if netlist_path else pex_path(cell, build)
    return FF(cell, view, edge, _pex_text(p, cell), [p, c.cdl], pins, internal=_pex_internal(p))


def node(f: FF, net: str) -> str:
    """The bench node of an inner net of the flip-flop (its CDL name)."""
    n = net.lower()
    if f.view == "pex":
        if n not in f.internal:
            raise FFBenchError(f"{f.name} ({f.view}): no extracted net paired with CDL net {net} "
                               f"(nets.json of the pex gate)")
        n = f.internal[n]
    return f"xdut.{n}"


# ---- extraction of the kit's reference flip-flop ------------------------------------------------
def extract(cell: str, build: Path | None = None) -> dict:
    """klayout-pex (2.5D, CC, one thread) of a kit cell from the kit's GDS, against the kit's CDL,
    into ``$LODE_BUILD/pex/<cell>/``; checked as the pex gate checks a cell (kpex's LVS says
    match; the devices are the CDL's; coupling capacitors present)."""
    from lodeslice.gates import pex as pexgate
    gds, sch = kit_std("gds"), kit_std("cdl")
    od = (Path(build) if build else config.BUILD) / "pex" / cell
    try:        # the pex gate's own kpex run (2.5D, CC, one thread), on the kit's GDS and CDL
        out, dt = pexgate.extract(cell, sch, build, gds=gds, top=cell)
    except pexgate.PexError as exc:
        raise FFBenchError(str(exc)) from exc
    cmd = (od / "kpex.log").read_text().splitlines()[0].split()
    note = pexgate.lvs_note(cell, build)
    if note != "kpex LVS: match":
        raise FFBenchError(f"{cell}: {note}")
    # the expected devices: the kit CDL's .SUBCKT, in a file of its own in the run folder
    one = od / f"{cell}.kit.cdl"
    one.write_text(f"* {cell} as it lies in {sch} (read for the device check only)\n"
                   + subckt_block(sch.read_text(), cell))
    exp = pexgate.expected_devices(one, cell)
    ports = pexgate.cdl_port_list(one, cell)
    one.unlink()
    s = pexgate.check_netlist(out, cell, exp, ports)
    nets = pexgate.net_names(cell, build)
    (od / f"{cell}.nets.json").write_text(json.dumps(nets, indent=1, sort_keys=True) + "\n")
    info = {"cell": cell, "netlist": str(out), "gds": str(gds), "schematic": str(sch),
            "command": " ".join(cmd), "seconds": round(dt, 1), "lvs": note, **s,
            "inputs": verdict.hashes([gds, sch, out])}
    (od / "extract.json").write_text(json.dumps(info, indent=1) + "\n")
    return info


# ---- stimulus and runs ---------------------------------------------------------------------------
def vdd_of(corner: str) -> float:
    return float(config.corner(corner)["cmos_v"])


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def wave(first: int, events: list[tuple[float, int]], v: float, edge: float) -> str:
    """A logic level from ``first`` changing at each (time, level) event, each a 0-100 % ramp of
    ``edge`` centred on its time."""
    return bench.ramp_wave(sorted(events), first, v, 0.0, edge)


def deck_lines(f: FF, v: float, d_src: str, clk_src: str) -> list[str]:
    conn = {f.pins["vdd"]: "vddc", f.pins["vss"]: "vssc", f.pins["d"]: "d", f.pins["clk"]: "clk",
            f.pins["q"]: "q"}
    for p, to in f.ties.items():
        conn[p] = {"vdd": "vddc", "vss": "vssc"}[to]
    for p in f.open:
        conn[p] = f"open_{p.lower()}"
    ports = f.ports
    lc = {k.lower(): x for k, x in conn.items()}
    missing = [p for p in ports if p.lower() not in lc]
    if missing:
        raise FFBenchError(f"{f.name} ({f.view}): the bench does not connect port(s) {missing}")
    extra = sorted(set(lc) - {p.lower() for p in ports})
    if extra:
        raise FFBenchError(f"{f.name} ({f.view}): the netlist's .SUBCKT lacks port(s) {extra}")
    lines = [f"VDDC vddc 0 {v:.6g}", f"VDDL vddl 0 {v:.6g}", "VSSC vssc 0 0",
             f"VD d 0 {d_src}", f"VCLK clk 0 {clk_src}",
             " ".join(["XDUT", *(lc[p.lower()] for p in ports), f.name])]
    for i in range(LOAD_COUNT):
        lines.append(f"XLD{i} ld{i} q vddl 0 {LOAD_CELL}")     # inv_1: Y A VDD VSS
    return lines


@dataclass
class Run:
    table: dict
    seconds: float
    deck: str


def run_tran(f: FF, corner: str, folder: Path, d_src: str, clk_src: str, stop: float,
             step: float, extra: list[str] | None = None, probes: list[str] | None = None,
             uic: bool = False) -> Run:
    """One transient (its step bound ``step``, a count of steps); the table of the bench's
    vectors and ``probes`` (bench nodes)."""
    v = vdd_of(corner)
    vecs = ["v(clk)", "v(d)", "v(q)", "i(vddc)", "i(vssc)", "i(vd)", "i(vclk)"]
    vecs += [f"v({p})" for p in probes or []]
    # the run goes 0.37 steps past ``stop``: ngspice 45 stopped with "timestep too small" at a
    # stop time that is a whole number of step bounds (a 1e-24 s last step); the table is still
    # required to reach ``stop``
    ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
           f"tran {step:.4e} {stop + 0.37 * step:.6e} 0 {step:.4e}" + (" uic" if uic else ""),
           "wrdata tran.txt " + " ".join(vecs)]
    d = Deck(f"lode-slice ffbench, {f.name} ({f.view}), {corner}", corner,
             [f.spice, load_spice()], deck_lines(f, v, d_src, clk_src) + (extra or []), ctl,
             options=[OPTIONS])
    deck = d.write(folder)
    res = runner.run(deck, outputs=["tran.txt"])
    table = parse.wrdata(Path(folder) / "tran.txt", vecs, t_end=stop)
    return Run(table, res.seconds, str(deck))


def crossing_after(t: list[float], y: list[float], level: float, t0: float, sense: int,
                   t1: float | None = None) -> float | None:
    for tc, s in parse.crossings(t, y, level):
        if tc >= t0 and s == sense and (t1 is None or tc <= t1):
            return tc
    return None


def integral(t: list[float], y: list[float], t0: float, t1: float, positive_only=False) -> float:
    """Trapezoidal integral of y over [t0, t1] (the positive part only, where asked: each
    trapezoid's piece above zero)."""
    acc = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        ya, yb = parse.interp(t, y, a), parse.interp(t, y, b)
        if positive_only:
            if ya >= 0 and yb >= 0:
                acc += (ya + yb) / 2 * (b - a)
            elif ya > 0 or yb > 0:
                hi = max(ya, yb)
                acc += hi * (b - a) * hi / (abs(ya) + abs(yb)) / 2
        else:
            acc += (ya + yb) / 2 * (b - a)
    return acc


def level_of(vq: float, v: float) -> int | None:
    return 1 if vq >= FULL * v else 0 if vq <= (1 - FULL) * v else None


def parallel(jobs: list, fn) -> list:
    """``fn(job)`` for every job, at most WORKERS at once, results in the jobs' order."""
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        return list(ex.map(fn, jobs))


# ---- function run ---------------------------------------------------------------------------------
@dataclass
class FnTiming:
    """Clock period T, high for the first half of each period from t=0 for a falling-edge cell
    (low first for a rising-edge one), so that active edges fall at T/2 + j*T; j = 0 is the
    lead-in edge (D = 0). Bit k is applied a quarter period before active edge k+1; Q is sampled
    ``sample_before`` before every edge after the lead-in (sample 2k before active edge k+1, 2k+1
    before the inactive edge after it)."""
    period: float
    edge: float
    sample_before: float
    bits: int

    def active(self, j: int) -> float:
        return self.period / 2 + j * self.period

    def bit_time(self, k: int) -> float:
        return self.active(k + 1) - self.period / 4

    def sample(self, i: int) -> tuple[float, str]:
        k, r = divmod(i, 2)
        t = self.active(k + 1) + r * self.period / 2
        return t - self.sample_before, ("active" if r == 0 else "inactive")

    @property
    def stop(self) -> float:
        return self.active(self.bits + 1) + self.period / 4

    def clock_events(self, active_level: int) -> list[tuple[float, int]]:
        """Clock events of a cell whose active edge goes to ``active_level``."""
        out, i = [], 1
        while i * self.period / 2 < self.stop:
            out.append((i * self.period / 2, active_level if i % 2 else 1 - active_level))
            i += 1
        return out


def fn_timing(period_ps: float = FUNCTION_PERIOD_PS) -> FnTiming:
    s = bench.settings()["function"]
    return FnTiming(period_ps * 1e-12, FUNCTION_EDGE_PS * 1e-12, s["sample_before_edge_ps"] * 1e-12,
                    s["bits"])


def clock_src(f: FF, tm_events: list, v: float, edge: float) -> str:
    act = 0 if f.edge == "falling" else 1
    return wave(1 - act, tm_events, v, edge)


def function_run(f: FF, corner: str, folder: Path, tm: FnTiming, bits: list[int]) -> dict:
    v = vdd_of(corner)
    act = 0 if f.edge == "falling" else 1
    clk = clock_src(f, tm.clock_events(act), v, tm.edge)
    d = wave(0, [(tm.bit_time(k), b) for k, b in enumerate(bits)], v, tm.edge)
    r = run_tran(f, corner, folder, d, clk, tm.stop, MAX_STEP_PS * 1e-12)
    t, q, dv = r.table["time"], r.table["v(q)"], r.table["v(d)"]
    samples = []
    for i in range(2 * len(bits)):
        ts, kind = tm.sample(i)
        samples.append({"k": i, "t_s": ts, "edge": kind, "bit": i // 2,
                        "d": 1 if parse.interp(t, dv, ts) > v / 2 else 0,
                        "vq": parse.interp(t, q, ts)})
    e = integral(t, [-x * v for x in r.table["i(vddc)"]], tm.active(1), tm.stop)
    return {"vdd": v, "vdd_v": v, "samples": samples, "supply_energy_j": e,
            "seconds": round(r.seconds, 2), "deck": r.deck}


def model_expected(c: cellreg.Cell, bits: list[int], tm: FnTiming, act: int, folder: Path) -> list:
    """The cell's Verilog model on the same events (each at its ramp's midpoint), Q printed at
    every sample time: a self-check printed by ``tran``; the function gate runs its own."""
    ev = [(int(round(t * 1e12)), 1, f"CLK = 1'b{b};") for t, b in tm.clock_events(act)]
    ev += [(int(round(tm.bit_time(k) * 1e12)), 1, f"D = 1'b{b};") for k, b in enumerate(bits)]
    ev += [(int(round(tm.sample(i)[0] * 1e12)), 0, f'$display("S %0d %b", {i}, Q);')
           for i in range(2 * len(bits))]
    ev.sort()
    body, now = [], 0
    for t, _, s in ev:
        body.append(f"    #{t - now} {s}")
        now = t
    tb = "\n".join(["`timescale 1ps/1ps", "module tb;", f"  reg D = 1'b0, CLK = 1'b{1 - act};",
                    "  wire Q;", f"  {c.name} dut (.Q(Q), .D(D), .CLK(CLK), .VDD(), .VSS());",
                    "  initial begin", *body, '    $display("END");', "    $finish;", "  end",
                    "endmodule", ""])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(tb)
    r = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(folder / "tb.v"),
                        str(c.verilog)], capture_output=True, text=True)
    if r.returncode:
        raise FFBenchError(f"iverilog: {r.stderr}")
    r = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True)
    got = {int(m.group(1)): m.group(2) for m in re.finditer(r"^S (\d+) (\S)$", r.stdout, re.M)}
    if "END" not in r.stdout or len(got) != 2 * len(bits):
        raise FFBenchError("the Verilog model run ended early")
    return [got[i] for i in range(2 * len(bits))]


def run_function(cell: str, view: str, corners: list[str], period_ps: float, build=None,
                 netlist_path=None) -> Path:
    f = ff(cell, view, build, netlist_path)
    s = bench.settings()["function"]
    sign = config.spec()["signoff"]["function"]
    if (s["seed"], s["bits"]) != (sign["seed"], sign["sequence_bits"]):
        raise FFBenchError("bench.yaml's seed/bits differ from the specification's")
    bits = bench.sequence(s["seed"], s["bits"])
    tm = fn_timing(period_ps)
    base = (Path(build) if build else config.BUILD) / "sim" / view / cell
    path = base / "tran.json"
    path.unlink(missing_ok=True)
    res = parallel(corners, lambda cn: function_run(f, cn, base / f"tran_{cn}", tm, bits))
    rep = {"kind": "tran", "cell": cell, "view": view, "bench": "lodeslice.sim.ffbench",
           "sequence": {"generator": f"random.Random({s['seed']}).getrandbits({s['bits']}), MSB first",
                        "value": "".join(map(str, bits))},
           "timing_s": {"clock_period": tm.period, "edge_0_100": tm.edge,
                        "sample_before_edge": tm.sample_before, "first_active_edge": tm.active(1),
                        "active_edge": f.edge, "d_before_active_edge": tm.period / 4},
           "samples_note": "sample 2k: before active edge k+1 (Q = bit k-1, bit -1 = the lead-in 0); "
                           "sample 2k+1: before the inactive edge after it (Q = bit k, held)",
           "load": f"{LOAD_COUNT} x {LOAD_CELL} inputs (kit SPICE {kit_std('spice')})",
           "corners": {}, "inputs": verdict.hashes(f.files), "run": verdict.run_info()}
    c = cellreg.get(cell)
    exp = model_expected(c, bits, tm, 0 if f.edge == "falling" else 1, base / "model")
    for cn, r in zip(corners, res):
        got = "".join({1: "1", 0: "0", None: "?"}[level_of(x["vq"], r["vdd"])] for x in r["samples"])
        agree = sum(a == b for a, b in zip(got, exp))
        r["self_check"] = {"model": "".join(exp), "cell": got, "agree": agree, "of": len(exp),
                           "note": "printed by the bench; the function gate decides"}
        rep["corners"][cn] = r
        print(f"{cell} ({view}) {cn} {r['vdd']} V: {agree}/{len(exp)} samples agree with the model "
              f"(Q >= {FULL} VDD is 1, <= {1 - FULL:.1f} VDD is 0); run {r['seconds']} s")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rep, indent=1) + "\n")
    return path


# ---- capture limit ---------------------------------------------------------------------------------
def capture_ok(f: FF, corner: str, folder: Path, period_ps: float, bits: list[int],
               every_edge: bool = False) -> tuple[bool, str]:
    """The sequence ``bits`` at ``period_ps`` (edges 20 % of the period, D a quarter period before
    each active edge): Q at full level (``FULL``) and equal to the captured bit before every
    active edge (``every_edge``: before every inactive edge too, as the function run samples)."""
    tm = FnTiming(period_ps * 1e-12, 0.2 * period_ps * 1e-12, min(10e-12, 0.05 * period_ps * 1e-12),
                  len(bits))
    step = min(MAX_STEP_PS * 1e-12, period_ps * 1e-12 / 200)
    v = vdd_of(corner)
    act = 0 if f.edge == "falling" else 1
    r = run_tran(f, corner, folder, wave(0, [(tm.bit_time(k), b) for k, b in enumerate(bits)], v, tm.edge),
                 clock_src(f, tm.clock_events(act), v, tm.edge), tm.stop, step)
    t, q = r.table["time"], r.table["v(q)"]
    for i in range(2 * len(bits)):
        k = i // 2
        if i % 2 and not every_edge:
            continue
        want = (bits[k - 1] if k else 0) if i % 2 == 0 else bits[k]
        got = level_of(parse.interp(t, q, tm.sample(i)[0]), v)
        if got != want:
            return False, f"sample {i}: Q {got}, expected {want}"
    return True, "all samples at full level and correct"


def capture_limit(f: FF, corner: str, folder: Path, bits: list[int], every_edge: bool = False) -> dict:
    """Shortest period (ps) at which ``bits`` is captured (``capture_ok``): a grid from 2000 ps
    down by 2x to the first failure, then rounds of three periods in parallel (a bounded count)
    until the bracket is below 1 ps."""
    tried = []
    hi, lo = None, None
    p = 2000.0
    for _ in range(8):
        ok, why = capture_ok(f, corner, folder / f"p{p:.0f}", p, bits, every_edge)
        tried.append({"period_ps": p, "ok": ok, "why": why})
        if ok:
            hi = p
            p /= 2
        else:
            lo = p
            break
    if hi is None or lo is None:
        raise FFBenchError(f"{f.name} {corner}: no bracket of the capture limit: {tried}")
    for i in range(BISECT_STEPS // 2 + 2):
        # three periods per round, each in its own folder (WORKERS at once)
        pts = [lo + (hi - lo) * x for x in (0.25, 0.5, 0.75)]
        res = parallel(pts, lambda pp: capture_ok(f, corner, folder / f"b{pp:.2f}", pp, bits, every_edge))
        for pp, (ok, why) in zip(pts, res):
            tried.append({"period_ps": pp, "ok": ok, "why": why})
        oks = [pp for pp, (ok, _) in zip(pts, res) if ok]
        fails = [pp for pp, (ok, _) in zip(pts, res) if not ok]
        new_hi = min(oks) if oks else hi
        new_lo = max([x for x in fails if x < new_hi], default=lo)
        hi, lo = new_hi, new_lo
        if hi - lo < 1.0:
            break
    return {"period_ps": hi, "ghz": 1e3 / hi, "failed_at_ps": lo, "every_edge": every_edge,
            "criterion": "Q at full level and correct before every " + ("edge" if every_edge else "active edge"),
            "runs": tried}


# ---- clock-to-Q, setup and hold, energy ---------------------------------------------------------
def edge_run(f: FF, corner: str, folder: Path, q0: int, d_new: int, t_d: float,
             t_back: float | None, edge: float, probes=None) -> dict:
    """One active edge at t_e = 2 ns: Q starts at q0 (captured at an earlier active edge at 0.5 ns
    with D = q0), D goes to d_new at t_d (and back to q0 at t_back, if given). Returns clk->Q of
    the Q transition after t_e (50 % points) and Q's level at the end (1.2 ns after t_e)."""
    v = vdd_of(corner)
    act = 0 if f.edge == "falling" else 1
    t0, te = 0.5e-9, 2.0e-9
    stop = te + 1.2e-9
    clk = wave(1 - act, [(t0 - 0.25e-9, 1 - act), (t0, act), (1.2e-9, 1 - act), (te, act)], v, edge)
    ev = [(0.0 + 1e-12, q0), (t_d, d_new)]
    if t_back is not None:
        ev.append((t_back, q0))
    d = bench.ramp_wave(sorted(ev[1:]), q0, v, 0.0, edge)
    r = run_tran(f, corner, folder, d, clk, stop, MAX_STEP_PS * 1e-12, probes=probes)
    t, q = r.table["time"], r.table["v(q)"]
    ok_start = level_of(parse.interp(t, q, te - 0.2e-9), v) == q0
    sense = 1 if d_new > q0 else -1
    tq = crossing_after(t, q, v / 2, te - edge, sense) if d_new != q0 else None
    end = level_of(q[-1], v)
    return {"clk_to_q_s": (tq - te) if tq is not None else None, "q_end": end, "start_ok": ok_start,
            "t_edge_s": te}


def settled_clk_to_q(f: FF, corner: str, folder: Path, sense: int, edge: float) -> float:
    q0 = 0 if sense > 0 else 1
    r = edge_run(f, corner, folder, q0, 1 - q0, 2.0e-9 - SETTLED_SETUP_PS * 1e-12, None, edge)
    if not r["start_ok"] or r["clk_to_q_s"] is None or r["q_end"] != 1 - q0:
        raise FFBenchError(f"{f.name} {corner}: settled run does not capture ({r})")
    return r["clk_to_q_s"]


def _passes(r: dict, want: int, ref: float, push: float) -> bool:
    return (r["start_ok"] and r["q_end"] == want and r["clk_to_q_s"] is not None
            and r["clk_to_q_s"] <= (1 + push) * ref)


# setup and hold are named as Liberty names rise_constraint and fall_constraint: by the transition of
# D that the constraint bounds (setup: D's transition before the active edge; hold: D's transition
# after it, back to the value it had). The hold of D rising thus holds a captured 0, the hold of D
# falling a captured 1.
NAMING = "liberty: rise/fall is the constrained transition of D"


def constraint_case(kind: str, tr: str) -> tuple[int, int]:
    """(Q before the edge, the captured value) of the ``kind`` (setup, hold) of D's transition
    ``tr`` (rise, fall)."""
    if tr not in ("rise", "fall"):
        raise FFBenchError(f"unknown D transition {tr!r}")
    if kind == "setup":           # D goes to the captured value before the edge
        cap = 1 if tr == "rise" else 0
    elif kind == "hold":          # D leaves the captured value after the edge
        cap = 0 if tr == "rise" else 1
    else:
        raise FFBenchError(f"unknown constraint {kind!r}")
    return 1 - cap, cap


def bisect_constraint(f: FF, corner: str, folder: Path, kind: str, tr: str, edge: float,
                      ref: float, push: float) -> dict:
    """Setup or hold of D's transition ``tr`` (the constrained one, as in Liberty) by bisection
    (BISECT_STEPS runs) with the push-out criterion: clk->Q at most (1 + push) x its settled value
    ``ref`` (of the captured value's Q transition), Q correct. Setup: Q starts at the other value,
    D makes its transition ``tr`` at t_e - s (to the captured value); the least passing s. Hold: D
    at the captured value from 1 ns before the edge, its transition ``tr`` (back to the old value)
    at t_e + h; the least passing h."""
    q0, cap = constraint_case(kind, tr)
    te = 2.0e-9

    def trial(x: float, i: int) -> bool:
        fo = folder / f"{kind}_{tr}_{i}"
        if kind == "setup":
            r = edge_run(f, corner, fo, q0, cap, te - x, None, edge)
        else:
            r = edge_run(f, corner, fo, q0, cap, te - SETTLED_SETUP_PS * 1e-12, te + x, edge)
        return _passes(r, cap, ref, push)

    lo, hi = (-400e-12, 600e-12)          # lo fails, hi passes (checked)
    if not trial(hi, 98) or trial(lo, 99):
        raise FFBenchError(f"{f.name} {corner} {kind} of D {tr}: no bracket in [{lo}, {hi}] s")
    for i in range(BISECT_STEPS):
        mid = (lo + hi) / 2
        if trial(mid, i):
            hi = mid
        else:
            lo = mid
    return {"value_s": hi, "failing_s": lo, "steps": BISECT_STEPS, "resolution_s": hi - lo,
            "d_transition": tr, "captured": cap, "q_transition": "rise" if cap else "fall"}


def timing_figures(f: FF, corner: str, folder: Path, edge: float) -> dict:
    """Settled clk->Q of each Q transition; setup and hold of each D transition (``NAMING``)."""
    push = float(config.spec()["liberty"]["setup_hold_pushout"])
    refs = parallel([1, -1], lambda s: settled_clk_to_q(f, corner, folder / f"settled_{s}", s, edge))
    ref = {"rise": refs[0], "fall": refs[1]}              # by Q's transition
    jobs = [(k, tr) for k in ("setup", "hold") for tr in ("rise", "fall")]

    def one(j):
        k, tr = j
        cap = constraint_case(k, tr)[1]
        return bisect_constraint(f, corner, folder, k, tr, edge, ref["rise" if cap else "fall"], push)

    res = parallel(jobs, one)
    out = {"clk_to_q_settled_s": ref, "pushout": push, "naming": NAMING}
    for (k, tr), r in zip(jobs, res):
        out.setdefault(k, {})[tr] = r
    return out


def energy_run(f: FF, corner: str, folder: Path, seq: str, clock_mhz: float, edge: float) -> dict:
    """The sequence twice (bit b of the sequence a quarter period before active edge b), after a
    lead-in edge with D = the sequence's last bit; energy over the second pass (16 periods,
    from a quarter period after an active edge): the cell's supply, plus VDD times the positive
    charge drawn by its D and CLK pins. Also clk->Q of every Q change (50 % points)."""
    v = vdd_of(corner)
    T = 1e-6 / clock_mhz
    bits = [int(c) for c in seq] * 2
    tm = FnTiming(T, edge, 10e-12, len(bits))
    act = 0 if f.edge == "falling" else 1
    last = int(seq[-1])
    d = wave(last, [(tm.bit_time(k), b) for k, b in enumerate(bits)], v, edge)
    clk = clock_src(f, tm.clock_events(act), v, edge)
    r = run_tran(f, corner, folder, d, clk, tm.stop, MAX_STEP_PS * 1e-12)
    tb = r.table
    t = tb["time"]
    n = len(seq)
    w0 = tm.active(n) + T / 4            # after active edge n (the first pass's last bit captured)
    w1 = w0 + n * T
    e_sup = integral(t, [-x * v for x in tb["i(vddc)"]], w0, w1)
    q_d = integral(t, [-x for x in tb["i(vd)"]], w0, w1, positive_only=True)
    q_c = integral(t, [-x for x in tb["i(vclk)"]], w0, w1, positive_only=True)
    # clk->Q of each Q change in the second pass
    cq = {"rise": [], "fall": []}
    q, ck = tb["v(q)"], tb["v(clk)"]
    prev = bits[n - 1]
    for j in range(n, 2 * n):
        b = bits[j]
        te = tm.active(j + 1)
        if b != prev:
            sense = 1 if b else -1
            tc = crossing_after(t, ck, v / 2, te - edge, -1 if act == 0 else 1, te + edge)
            tq = crossing_after(t, q, v / 2, te - edge, sense, te + T / 2)
            if tc is None or tq is None:
                raise FFBenchError(f"{f.name}: no Q {'rise' if b else 'fall'} after active edge {j + 1}")
            cq["rise" if b else "fall"].append(tq - tc)
        else:
            lv = level_of(parse.interp(t, q, te + T / 2 - 10e-12), v)
            if lv != b:
                raise FFBenchError(f"{f.name}: Q {lv} after active edge {j + 1}, expected {b}")
        prev = b
    e_in = v * (q_d + q_c)
    return {"energy_per_cycle_j": (e_sup + e_in) / n, "supply_energy_j": e_sup,
            "d_charge_c": q_d, "clk_charge_c": q_c, "input_energy_j": e_in, "cycles": n,
            "window_s": [w0, w1], "clk_to_q_s": cq, "seconds": round(r.seconds, 2), "deck": r.deck}


# ---- area -----------------------------------------------------------------------------------------
BOUNDARY = (189, 4)               # the kit's prBoundary.boundary (drawn cell boundary)


def boundary_area(gds: Path, cell: str) -> dict:
    """Width, height and area (um) of the cell's prBoundary box, read from a GDS."""
    import klayout.db as kdb
    if not Path(gds).is_file():
        raise FFBenchError(f"missing GDS {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise FFBenchError(f"no cell {cell} in {gds}")
    li = ly.find_layer(*BOUNDARY)
    if li is None:
        raise FFBenchError(f"{gds}: no prBoundary layer {BOUNDARY}")
    b = c.dbbox_per_layer(li) if hasattr(c, "dbbox_per_layer") else c.bbox_per_layer(li).to_dtype(ly.dbu)
    if b.empty():
        raise FFBenchError(f"{cell}: no prBoundary shape")
    return {"width_um": round(b.width(), 4), "height_um": round(b.height(), 4),
            "area_um2": round(b.width() * b.height(), 4), "from": f"{gds} {BOUNDARY}"}


def areas(cell: str, ref: str, tap_width_um: float | None, tap_pitch_um: float | None,
          build=None) -> dict:
    """Boundary areas; capture_ff's share of tap_row: a tap of width w every S um of row (S the
    tap-to-tap pitch at the largest spacing LU.b allows) serves S - w um of cells, so a cell of
    width x carries x * w / (S - w) of tap width, times the row height."""
    b = Path(build) if build else config.BUILD
    out = {"ref": boundary_area(kit_std("gds"), ref)}
    try:
        a = boundary_area(b / "gds" / f"{cell}.gds", cell)
    except FFBenchError as exc:
        out["cell"] = None
        out["missing"] = str(exc)
        return out
    if tap_width_um is None or tap_pitch_um is None:
        tap_width_um, tap_pitch_um, how = tap_pitch_from_layout(cell, a, b)
        out["tap_from"] = how
    if not 0 < tap_width_um < tap_pitch_um:
        raise FFBenchError(f"tap width {tap_width_um} um and pitch {tap_pitch_um} um: need 0 < w < S")
    share = a["width_um"] * tap_width_um / (tap_pitch_um - tap_width_um) * a["height_um"]
    a.update({"tap_width_um": tap_width_um, "tap_pitch_um": tap_pitch_um, "tap_share_um2": share,
              "area_with_taps_um2": a["area_um2"] + share})
    out["cell"] = a
    return out


def tap_pitch_from_layout(cell: str, a: dict, build: Path) -> tuple[float, float, str]:
    """(tap width, tap-to-tap pitch) in um from the layout: the tap cell's boundary (its GDS in the
    build; the cell's description names it, ``tap:``) and the largest number of ``cell`` between
    two taps that the kit's latch-up rule LU.b allows (lodeslice/layout/rowcases.py,
    lu_b_spacing, the deck's own derivation)."""
    c = cellreg.get(cell)
    if not c.stated and not getattr(c, "tests", None):
        raise FFBenchError(f"{cell}: no description")
    import yaml
    tap = (yaml.safe_load((c.folder / "cell.yaml").read_text()) or {}).get("tap")
    if not tap:
        raise FFBenchError(f"{c.folder / 'cell.yaml'}: names no tap cell (tap:)")
    t = boundary_area(build / "gds" / f"{tap}.gds", tap)
    from lodeslice.layout import rowcases
    n = rowcases.lu_b_spacing()["ffs_max"]
    pitch = n * a["width_um"] + t["width_um"]
    return t["width_um"], round(pitch, 4), (f"{tap} width from its boundary; {n} {cell} between two taps "
                                            f"(the most LU.b allows, lodeslice/layout/rowcases.py)")


# ---- the comparison ---------------------------------------------------------------------------------
def compare(view: str, cell: str, tap_width_um, tap_pitch_um, build=None, netlist_path=None) -> Path:
    cmpspec = config.spec()["comparison"]
    ref = reference_cell()
    corner = cmpspec["corner"]
    seq = cmpspec["sequences"][2]
    edge = cmpspec["edge_ps"] * 1e-12
    b = Path(build) if build else config.BUILD
    out = b / "ffcompare" / "ffcompare.json"
    out.unlink(missing_ok=True)
    ffs = {cell: ff(cell, view, build, netlist_path), ref: ff(ref, view, build)}
    rep = {"kind": "ffcompare", "cell": cell, "reference": ref, "view": view, "corner": corner,
           "vdd": vdd_of(corner), "sequence": seq, "clock_mhz": cmpspec["clock_mhz"],
           "edge_ps_0_100": cmpspec["edge_ps"], "load": f"{LOAD_COUNT} x {LOAD_CELL} inputs",
           "ties": {ref: "RESET_B to its VDD; Q_N open"},
           "energy_counts": "the cell's supply + VDD x positive charge into D and CLK (section 8)",
           "cells": {}, "run": verdict.run_info(), "inputs": {}}
    for name, f in ffs.items():
        folder = b / "ffcompare" / view / name
        e = energy_run(f, corner, folder / "energy", seq, cmpspec["clock_mhz"], edge)
        tf = timing_figures(f, corner, folder, edge)
        # clk->Q: the worst (largest) of each sense over the sequence's Q changes, the least beside
        cq = {s: [x * 1e12 for x in e["clk_to_q_s"][s]] for s in ("rise", "fall")}
        if not cq["rise"] or not cq["fall"]:
            raise FFBenchError(f"{name}: the sequence gave no Q rise or no Q fall")
        rep["cells"][name] = {"edge": f.edge, "energy": e, "timing": tf,
                              "clk_to_q_ps": {s: max(cq[s]) for s in cq},
                              "clk_to_q_least_ps": {s: min(cq[s]) for s in cq},
                              "setup_ps": {k: tf["setup"][k]["value_s"] * 1e12 for k in ("rise", "fall")},
                              "hold_ps": {k: tf["hold"][k]["value_s"] * 1e12 for k in ("rise", "fall")},
                              "energy_per_cycle_fj": e["energy_per_cycle_j"] * 1e15,
                              "files": [str(x) for x in f.files]}
        rep["inputs"].update(verdict.hashes(f.files))
        print(f"{name} ({view}, {corner}): clk->Q rise {max(cq['rise']):.2f} ps, "
              f"fall {max(cq['fall']):.2f} ps; energy/cycle "
              f"{e['energy_per_cycle_j'] * 1e15:.3f} fJ; setup (D rise/fall before the edge) "
              f"{tf['setup']['rise']['value_s'] * 1e12:.1f}/{tf['setup']['fall']['value_s'] * 1e12:.1f} ps; "
              f"hold (D rise/fall after the edge) {tf['hold']['rise']['value_s'] * 1e12:.1f}/"
              f"{tf['hold']['fall']['value_s'] * 1e12:.1f} ps")
    rep["area"] = areas(cell, ref, tap_width_um, tap_pitch_um, build)
    rep["inputs"].update(verdict.hashes([kit_std("gds"), kit_std("spice")]))
    if rep["area"].get("cell"):
        rep["inputs"].update(verdict.hashes([b / "gds" / f"{cell}.gds"]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1) + "\n")
    return out


# ---- retention ------------------------------------------------------------------------------------
def retention_run(f: FF, corner: str, folder: Path, value: int, stop: float, step: float) -> dict:
    """Capture ``value`` at the active edge at 1 ns (D = value from 0.5 ns before), D goes to the
    opposite value 0.25 ns after the edge (the worst for the master's dynamic node: TG1's leakage
    pulls M towards D), and the clock stays at its post-edge level to ``stop``. Returns the times
    at which M, and Q, cross VDD/2 (None: not within the run)."""
    v = vdd_of(corner)
    act = 0 if f.edge == "falling" else 1
    te = 1.0e-9
    edge = FUNCTION_EDGE_PS * 1e-12
    clk = wave(1 - act, [(0.3e-9, act), (0.6e-9, 1 - act), (te, act)], v, edge)
    d = bench.ramp_wave([(te + 0.25e-9, 1 - value)], value, v, 0.0, edge)
    m = node(f, "M")
    r = run_tran(f, corner, folder, d, clk, stop, step, probes=[m])
    t, q, vm = r.table["time"], r.table["v(q)"], r.table[f"v({m})"]
    ok = level_of(parse.interp(t, q, te + 0.5e-9), v) == value
    sense = -1 if value else 1
    tm = crossing_after(t, vm, v / 2, te + 0.3e-9, sense)
    tq = crossing_after(t, q, v / 2, te + 0.3e-9, sense)
    return {"value": value, "captured": ok, "edge_s": te, "stop_s": stop, "max_step_s": step,
            "m_half_s": (tm - te) if tm is not None else None,
            "q_wrong_s": (tq - te) if tq is not None else None,
            "m_at_end_v": vm[-1], "q_at_end_v": q[-1], "seconds": round(r.seconds, 2)}


def retention(cell: str, corners: list[str], build=None, view: str = "pre", netlist_path=None) -> Path:
    f = ff(cell, view, build, netlist_path)
    base = (Path(build) if build else config.BUILD) / "sim" / view / cell
    out = base / "retention.json"
    jobs = [(cn, val) for cn in corners for val in (1, 0)]

    def one(j):
        cn, val = j
        stop, res = 1e-6, None
        for i in range(6):                      # 1 us, 10 us, ... until Q goes wrong (a count)
            step = stop / 20000
            res = retention_run(f, cn, base / f"ret_{cn}_{val}", val, stop, step)
            res["tries"] = i + 1
            if res["q_wrong_s"] is not None:
                break
            stop *= 10
        return res

    res = parallel(jobs, one)
    rep = {"kind": "retention", "cell": cell, "view": view, "results": [],
           "run": verdict.run_info(), "inputs": verdict.hashes(f.files)}
    for (cn, val), r in zip(jobs, res):
        r["corner"] = cn
        r["vdd"] = vdd_of(cn)
        r["temp_c"] = config.corner(cn)["temp_c"]
        rep["results"].append(r)
        print(f"retention {cell} {cn} value {val}: M crosses VDD/2 after "
              f"{r['m_half_s']}, Q wrong after {r['q_wrong_s']} s (run to {r['stop_s']} s, step {r['max_step_s']})")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1) + "\n")
    return out


# ---- sizing checks ----------------------------------------------------------------------------------
def sizing(cell: str, build=None, netlist_path=None, view: str = "pre", cdl_path=None,
           tag: str = "") -> Path:
    """Capture limit at slow and typ (the seed-1 64-bit sequence), setup/hold and clk->Q at fast
    (a positive hold is a race the next cell's clk->Q must cover)."""
    f = ff(cell, view, build, netlist_path, cdl_path)
    s = bench.settings()["function"]
    bits = bench.sequence(s["seed"], s["bits"])[:32]
    base = (Path(build) if build else config.BUILD) / "sim" / view / cell / f"sizing{tag}"
    rep = {"kind": "sizing", "cell": cell, "view": view, "run": verdict.run_info(),
           "inputs": verdict.hashes(f.files)}
    for cn in ("slow", "typ"):
        for every in (False, True):
            key = f"capture_limit_{cn}" + ("_every_edge" if every else "")
            rep[key] = capture_limit(f, cn, base / key, bits, every)
            print(f"{cell} {key}: {rep[key]['ghz']:.3f} GHz (period {rep[key]['period_ps']:.1f} ps; "
                  f"{rep[key]['criterion']})")
    edge = config.spec()["comparison"]["edge_ps"] * 1e-12
    rep["fast_timing"] = timing_figures(f, "fast", base / "fast", edge)
    ft = rep["fast_timing"]
    print(f"{cell} fast: hold (D rise/fall after the edge) {ft['hold']['rise']['value_s'] * 1e12:.1f}/"
          f"{ft['hold']['fall']['value_s'] * 1e12:.1f} ps, clk->Q r/f "
          f"{ft['clk_to_q_settled_s']['rise'] * 1e12:.1f}/{ft['clk_to_q_settled_s']['fall'] * 1e12:.1f} ps")
    out = base / "sizing.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1) + "\n")
    return out


# ---- command line -----------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.sim.ffbench")
    ap.add_argument("what", choices=("extract", "tran", "limit", "retention", "compare", "sizing"))
    ap.add_argument("--cell", default=None, help="the row flip-flop (extract: the kit's cell; default "
                                                   "the specification's reference flip-flop)")
    ap.add_argument("--view", default="pex", choices=VIEWS)
    ap.add_argument("--netlist", default=None, help="an extracted netlist at another path (view pex)")
    ap.add_argument("--corners", default=",".join(config.spec()["signoff"]["function"]["corners"]))
    ap.add_argument("--corner", default="slow")
    ap.add_argument("--period-ps", type=float, default=FUNCTION_PERIOD_PS)
    ap.add_argument("--cdl", default=None, help="view pre from another CDL of the cell (sizing trials)")
    ap.add_argument("--tag", default="", help="sizing: suffix of the output folder")
    ap.add_argument("--tap-width-um", type=float, default=None)
    ap.add_argument("--tap-pitch-um", type=float, default=None)
    a = ap.parse_args(argv)
    if a.cell is None:
        if a.what != "extract":
            ap.error("--cell is needed")
        a.cell = reference_cell()
    try:
        if a.what == "extract":
            info = extract(a.cell)
            print(f"extracted {a.cell}: {info['devices']} devices, {info['capacitors']} capacitors, "
                  f"{info['lvs']} ({info['seconds']} s) -> {info['netlist']}")
        elif a.what == "tran":
            print(run_function(a.cell, a.view, a.corners.split(","), a.period_ps, netlist_path=a.netlist))
        elif a.what == "limit":
            f = ff(a.cell, a.view, netlist_path=a.netlist)
            s = bench.settings()["function"]
            bits = bench.sequence(s["seed"], s["bits"])[:32]
            base = config.BUILD / "sim" / a.view / a.cell
            r = capture_limit(f, a.corner, base / f"limit_{a.corner}", bits)
            r.update({"cell": a.cell, "view": a.view, "corner": a.corner, "run": verdict.run_info(),
                      "inputs": verdict.hashes(f.files)})
            (base / f"limit_{a.corner}.json").write_text(json.dumps(r, indent=1) + "\n")
            print(f"{a.cell} {a.corner}: captures at {r['period_ps']:.1f} ps ({r['ghz']:.3f} GHz), "
                  f"fails at {r['failed_at_ps']:.1f} ps")
        elif a.what == "retention":
            print(retention(a.cell, a.corners.split(","), view=a.view, netlist_path=a.netlist))
        elif a.what == "compare":
            print(compare(a.view, a.cell, a.tap_width_um, a.tap_pitch_um, netlist_path=a.netlist))
        elif a.what == "sizing":
            print(sizing(a.cell, netlist_path=a.netlist, view=a.view, cdl_path=a.cdl, tag=a.tag))
    except (FFBenchError, runner.SimError, parse.ParseError, netlist.NetlistError, cdl.CdlError,
            cellreg.CellError, bench.BenchError, OSError) as exc:
        print(f"FAIL ffbench {a.what}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
