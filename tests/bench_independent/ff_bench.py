"""Independent bench of the CMOS flip-flops (lode-slice specification, section 5: every reported
figure is compared with an independent simulation): clock-to-Q (rise and fall, 50 % points) and
energy per cycle on the comparison sequence (section 10) of capture_ff and the kit's reference
flip-flop, at typ; with ``--setup-hold``, setup and hold of both D transitions by its own
bisection.

It shares no code with the characterization (lodeslice/sim, lodeslice/gates): its own netlist
reading (CDL device lines to subcircuit calls, the kit's .SUBCKT blocks where they lie, an
extracted netlist's numbered nets ``\\$N`` as ``xn_N`` and ``pre_layout=0`` on its MOS), its own
deck writer (a PULSE clock for the sequence, its own PWL writer for D and for the setup/hold
clock, its own supply and ground sources), its own bisection and its own measurement: every figure
is an ngspice ``.meas`` result (TRIG/TARG for clk->Q, INTEG for energy, the positive input charge
through a behavioural clip ``max(-i(V), 0)``, FIND AT for Q's levels); Python only reads them back
and takes the largest of a list. It reads lodeslice/config.py (corners, the specification's
comparison settings and liberty.setup_hold_pushout) and lodeslice/cells.py (the cell's CDL, pins
and active edge), which define the figures.

Stimulus: the comparison sequence twice at comparison.clock_mhz, edges comparison.edge_ps (0-100 %),
each bit on D a quarter period before its active edge, a lead-in active edge with D at the last
bit; Q loaded by four sg13g2_inv_1 inputs (the kit's SPICE, on their own supply). Energy over the
second pass (16 periods). clk->Q of every Q change in the second pass; the figure per sense is the
largest (worst), the least beside it. One ngspice thread per run, trapezoidal integration (the
characterization uses Gear), step bound 1 ps.

Setup and hold (``--setup-hold``), named as Liberty names rise_constraint and fall_constraint: by
the transition of D that is constrained (setup: D's transition before the active edge; hold: D's
transition after it, back to the value before; a hold of D rising holds a captured 0). Each trial
is a deck of its own: a lead-in active edge LEAD_IN before the measured edge at TE captures the old
value, an inactive edge OFF before TE, the measured edge, the run to AFTER past it (the same history
as the characterization's, so that the settled clk->Q, the push-out reference, is the same
quantity: capture_ff's slave holds a low level dynamically, and its Q-fall clk->Q depends on how
long it has held). The settled clk->Q of each Q sense: D at the captured value from SETTLED_PS
before the edge. A trial passes when Q is at full level (FULL of VDD, or 1 - FULL for a 0) of the
captured value at the end and its clk->Q (clock's 50 % to Q's 50 %) is at most (1 +
liberty.setup_hold_pushout) x the settled one; Q not at full level of the old value 0.2 ns before
the edge is a bench fault, never a pass or a fail. Bisection on the D time (setup: TE - s, hold:
TE + h, each a 0-100 % ramp of comparison.edge_ps centred there) in BRACKET_PS (its ends checked:
the lower fails, the upper passes), C_STEPS steps (a count): 800 ps / 2**12 = 0.195 ps; the figure
is the least passing time (the upper end), the greatest failing one beside it. The four
bisections of a cell run side by side, at most ``--jobs`` ngspice runs at once.

    .venv/bin/python tests/bench_independent/ff_bench.py --cell capture_ff --view pre --out /tmp/x
    .venv/bin/python tests/bench_independent/ff_bench.py --cell sg13g2_dfrbp_1 --view pex --out /tmp/x
    .venv/bin/python tests/bench_independent/ff_bench.py --cell capture_ff --reference --view pex \\
        --setup-hold --jobs 3 --out build/ffcompare/indep --pex-dir build/pex

Writes ``<out>/ff_bench_<cell>_<view>.json`` per cell ({clk_to_q_rise_ps, clk_to_q_fall_ps,
clk_to_q_ps, energy_per_cycle_fj; with --setup-hold setup_rise_ps, setup_fall_ps, setup_ps,
hold_rise_ps, hold_fall_ps, hold_ps (the worst: the larger of rise and fall), the bisections'
runs; inputs: {netlist file: sha256}; run: command, commit, date}); exit 0, 1 when it cannot run,
2 when a measurement failed or a bisection found no bracket (listed under ``missing``).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from datetime import datetime, timezone
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
from lodeslice import cells as cellreg   # noqa: E402  (descriptions only)
from lodeslice import config             # noqa: E402  (corners, specification)

STEP_PS = 1.0
LOADS = 4


class BenchFail(RuntimeError):
    pass


def std(kind: str) -> Path:
    p = config.kit_dir() / "libs.ref" / "sg13g2_stdcell" / kind / f"sg13g2_stdcell.{kind}"
    if not p.is_file():
        raise BenchFail(f"missing {p}")
    return p


def joined(text: str) -> list[str]:
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s[0] == "*":
            continue
        if s[0] == "+" and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def block(lines: list[str], cell: str) -> list[str]:
    got, inside = [], False
    for s in lines:
        t = s.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == cell.lower():
            inside = True
        if inside:
            got.append(s)
            if t[0].lower() == ".ends":
                return got
    raise BenchFail(f"no complete .SUBCKT {cell}")


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def from_cdl(lines: list[str]) -> list[str]:
    """CDL device lines M... to subcircuit calls X...; .SUBCKT/.ENDS kept; anything else refused."""
    out = []
    for s in lines:
        t = s.split()
        h = t[0].lower()
        if h in (".subckt", ".ends"):
            out.append(s)
        elif h[0] == "m":
            nodes = [x for x in t[1:] if "=" not in x]
            if len(nodes) != 5 or nodes[4].lower() not in MOS:
                raise BenchFail(f"CDL line not read: {s}")
            out.append("X" + s)
        else:
            raise BenchFail(f"CDL line not read: {s}")
    return out


def from_pex(lines: list[str]) -> list[str]:
    out = []
    for s in lines:
        if re.search(r"\bxn_\d+\b", s):
            raise BenchFail("the netlist already has a net xn_<n>")
        s = re.sub(r"\\\$(\d+)", r"xn_\1", s)
        t = s.split()
        if t[0][0] in "xX" and any(x.lower() in MOS for x in t):
            if any(x.lower().startswith("pre_layout=") for x in t):
                raise BenchFail(f"pre_layout already set: {s}")
            s += " pre_layout=0"
        out.append(s)
    return out


def ports(sub: list[str]) -> list[str]:
    return [x for x in sub[0].split()[2:] if "=" not in x]


def describe(cell: str, view: str, pex_dir: Path) -> dict:
    """Netlist lines, files, pin connections and active edge of the cell."""
    ref = config.spec()["kit"]["reference_flops"][0]
    if cell == ref:
        files = [std("cdl")] if view == "pre" else [pex_dir / cell / f"{cell}.pex.spice"]
        conn = {"CLK": "ck", "D": "dd", "Q": "qq", "Q_N": "qn_open", "RESET_B": "vcell", "VDD": "vcell",
                "VSS": "gcell"}
        edge = "rising"
    else:
        c = cellreg.get(cell)
        files = [c.cdl] if view == "pre" else [pex_dir / cell / f"{cell}.pex.spice"]
        conn = {c.pin_of("clock"): "ck", c.pin_of("data"): "dd", c.pin_of("out"): "qq",
                c.pin_of("supply"): "vcell", c.pin_of("ground"): "gcell"}
        edge = c.stated["edge"]
    if not files[0].is_file():
        raise BenchFail(f"missing netlist {files[0]}")
    sub = block(joined(files[0].read_text()), cell)
    sub = from_cdl(sub) if view == "pre" else from_pex(sub)
    sub = [" ".join("cellgnd" if x.lower() == "gnd" else x for x in s.split()) for s in sub]
    p = ports(sub)
    if {x.lower() for x in p} != {x.lower() for x in conn}:
        raise BenchFail(f"{cell}: ports {p} differ from the bench's {sorted(conn)}")
    inst = "XFF " + " ".join(conn[next(k for k in conn if k.lower() == x.lower())] for x in p) + " " + cell
    return {"sub": sub, "files": [str(f) for f in files], "inst": inst, "edge": edge}


def deck_head(d: dict, corner: str) -> tuple[list[str], float]:
    """The deck's models, the cell, its loads and supplies (everything but the clock, D and the
    measurements) and the corner's supply."""
    c = config.corner(corner)
    v = float(c["cmos_v"])
    lib = [f".lib cornerMOSlv.lib {c['mos']}", f".temp {c['temp_c']}", ".options tnom=27"]
    inv = block(joined(std("spice").read_text()), "sg13g2_inv_1")
    L = [f"* independent flip-flop bench (tests/bench_independent/ff_bench.py), {corner}", *lib, "",
         *d["sub"], "", *inv, "",
         f"VCELL vcell 0 {v}", f"VLOAD vload 0 {v}", "VGND gcell 0 0"]
    return L, v


def deck_tail(L: list[str], meas: list[str], stop: float, folder: Path, name: str) -> Path:
    L = L + ["", *meas, "", ".control", "set num_threads=1",
             f"tran {STEP_PS * 1e-12:.3e} {stop:.6e} 0 {STEP_PS * 1e-12:.3e}", "quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    init = (config.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    deck = folder / name
    deck.write_text("\n".join(L) + "\n")
    return deck


def write_deck(d: dict, corner: str, folder: Path) -> tuple[Path, dict]:
    sp = config.spec()
    cm = sp["comparison"]
    T = 1e-6 / cm["clock_mhz"]
    e = cm["edge_ps"] * 1e-12
    seq = [int(x) for x in cm["sequences"][2]]
    n = len(seq)
    rising = d["edge"] == "rising"
    L, v = deck_head(d, corner)
    # active edges at T/2 + j T (j = 0: lead-in); the clock a PULSE: active level first? A rising
    # cell's clock starts low and rises at T/2 - e/2; a falling cell's starts high and falls there.
    lo, hi = (0.0, v) if rising else (v, 0.0)
    clk = f"PULSE({lo} {hi} {T / 2 - e / 2:.6e} {e:.6e} {e:.6e} {T / 2 - e:.6e} {T:.6e})"
    bits = seq * 2
    pts = [(0.0, seq[-1])]
    for k, b in enumerate(bits):
        tk = T / 2 + (k + 1) * T - T / 4
        if b != pts[-1][1]:
            pts += [(tk - e / 2, pts[-1][1]), (tk + e / 2, b)]
    dsrc = "PWL(" + " ".join(f"{t:.6e} {b * v:g}" for t, b in pts) + ")"
    stop = T / 2 + (2 * n + 1) * T + T / 4
    w0 = T / 2 + n * T + T / 4
    w1 = w0 + n * T
    L += [f"VCK ck 0 {clk}", f"VDD_IN dd 0 {dsrc}", d["inst"]]
    L += [f"XINV{i} y{i} qq vload 0 sg13g2_inv_1" for i in range(LOADS)]
    # the cell's supply current (its charge times VDD is its energy) and the positive charge into
    # D and CLK
    L += ["BQD qd 0 V = max(-i(VDD_IN), 0)", "BQC qc 0 V = max(-i(VCK), 0)",
          "BPW pw 0 V = -i(VCELL)"]
    meas = [f".meas tran qsup INTEG v(pw) FROM={w0:.6e} TO={w1:.6e}",
            f".meas tran qdin INTEG v(qd) FROM={w0:.6e} TO={w1:.6e}",
            f".meas tran qcin INTEG v(qc) FROM={w0:.6e} TO={w1:.6e}"]
    # clk->Q of each Q change in the second pass
    names = []
    prev = seq[-1]
    ck_dir = "RISE" if rising else "FALL"
    for j in range(n, 2 * n):
        b = bits[j]
        if b != prev:
            ta = T / 2 + (j + 1) * T
            nm = f"cq{'r' if b else 'f'}{j}"
            names.append((nm, "rise" if b else "fall"))
            meas.append(f".meas tran {nm} TRIG v(ck) VAL={v / 2} {ck_dir}=1 TD={ta - e:.6e} "
                        f"TARG v(qq) VAL={v / 2} {'RISE' if b else 'FALL'}=1 TD={ta - e:.6e}")
        prev = b
    deck = deck_tail(L, meas, stop + 0.3e-12, folder, "ffb.sp")
    return deck, {"v": v, "names": names, "cycles": n, "window_s": [w0, w1]}


# ngspice runs at once (set by --jobs); every run takes a slot
SLOTS = threading.BoundedSemaphore(3)


def run(deck: Path) -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchFail("no ngspice")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(config.pdk_root()), OMP_NUM_THREADS="1")
    with SLOTS:
        r = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, env=env, capture_output=True, text=True)
    text = r.stdout + r.stderr
    (deck.parent / (deck.stem + ".log")).write_text(text)
    if r.returncode != 0 or re.search(r"timestep too small|no convergence|aborted", text, re.I):
        raise BenchFail(f"ngspice failed on {deck}; see {deck.stem}.log")
    return text


def measured(text: str, name: str) -> float | None:
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    return float(m.group(1)) if m else None


def sequence_figures(d: dict, cell: str, view: str, out: Path, corner: str) -> dict:
    deck, info = write_deck(d, corner, out / f"ffb_{cell}_{view}")
    text = run(deck)
    v = info["v"]
    res = {"missing": []}
    vals = {}
    for k in ("qsup", "qdin", "qcin"):
        vals[k] = measured(text, k)
        if vals[k] is None:
            res["missing"].append(k)
    cq = {"rise": [], "fall": []}
    for nm, s in info["names"]:
        x = measured(text, nm)
        if x is None or not x > 0:
            res["missing"].append(nm)
        else:
            cq[s].append(x * 1e12)
    if not res["missing"]:
        res["energy_per_cycle_fj"] = v * (vals["qsup"] + vals["qdin"] + vals["qcin"]) / info["cycles"] * 1e15
        res["supply_energy_fj"] = v * vals["qsup"] * 1e15
        res["input_charge_fc"] = (vals["qdin"] + vals["qcin"]) * 1e15
        for s in ("rise", "fall"):
            res[f"clk_to_q_{s}_ps"] = max(cq[s])
            res[f"clk_to_q_{s}_least_ps"] = min(cq[s])
        res["clk_to_q_ps"] = max(res["clk_to_q_rise_ps"], res["clk_to_q_fall_ps"])
        res["events"] = cq
    return res


# ---- setup and hold -----------------------------------------------------------------------------
TE = 2.0e-9             # the measured active edge
LEAD_IN = 1.5e-9        # the lead-in active edge (it captures the old value) this long before TE
OFF = 0.8e-9            # the inactive edge this long before TE
AFTER = 1.2e-9          # the run ends this long after TE; Q's final level is read there
BEFORE = 0.2e-9         # Q's old level is read this long before TE
SETTLED_PS = 1000.0     # D at its new value this long before TE: the settled clk->Q
BRACKET_PS = (-300.0, 500.0)   # the bisection's ends: the lower must fail, the upper pass
C_STEPS = 12            # bisection steps (a count): 800 ps / 2**12 = 0.195 ps
FULL = 0.8              # Q at full level: at or above FULL x VDD (a 1), at or below (1 - FULL) x VDD (a 0)
NAMING = ("rise/fall: the constrained transition of D, as in Liberty (setup: D's transition before "
          "the active edge; hold: D's transition after it)")


def ramps(first: int, events: list[tuple[float, int]], v: float, e: float) -> str:
    """A PWL source at level ``first`` (0 or 1, times v) that goes to each (time, level) of
    ``events`` by a 0-100 % ramp of ``e`` centred on its time."""
    pts, lvl = [(0.0, first)], first
    for t, new in sorted(events):
        if t - e / 2 <= pts[-1][0]:
            raise BenchFail(f"PWL events too close: {events}")
        pts += [(t - e / 2, lvl), (t + e / 2, new)]
        lvl = new
    return "PWL(" + " ".join(f"{t:.6e} {b * v:g}" for t, b in pts) + ")"


def constraint_stimulus(kind: str, tr: str, x_ps: float) -> tuple[int, int, list]:
    """(D's first level, the captured value, D's events) of a trial: ``kind`` setup or hold (or
    settled: D at the captured value ``tr`` ('rise': 1) from SETTLED_PS before the edge), ``tr``
    the constrained transition of D, ``x_ps`` the setup (D's change at TE - x) or hold (D back at
    TE + x)."""
    if kind == "setup":           # D makes its transition tr before the edge and stays
        cap = 1 if tr == "rise" else 0
        return 1 - cap, cap, [(TE - x_ps * 1e-12, cap)]
    if kind == "hold":            # D makes its transition tr after the edge: it held the other value
        cap = 0 if tr == "rise" else 1
        return 1 - cap, cap, [(TE - SETTLED_PS * 1e-12, cap), (TE + x_ps * 1e-12, 1 - cap)]
    if kind == "settled":
        cap = 1 if tr == "rise" else 0
        return 1 - cap, cap, [(TE - SETTLED_PS * 1e-12, cap)]
    raise BenchFail(f"unknown constraint {kind}")


def trial(d: dict, corner: str, folder: Path, kind: str, tr: str, x_ps: float) -> dict:
    """One deck: the lead-in edge, the measured edge at TE; D as ``constraint_stimulus`` says.
    Returns the .meas results: clk->Q of the captured value's Q transition (None if Q made none),
    Q before the edge and at the end (V)."""
    cm = config.spec()["comparison"]
    e = cm["edge_ps"] * 1e-12
    rising = d["edge"] == "rising"
    L, v = deck_head(d, corner)
    act = 1 if rising else 0
    clk = ramps(1 - act, [(TE - LEAD_IN, act), (TE - OFF, 1 - act), (TE, act)], v, e)
    first, cap, ev = constraint_stimulus(kind, tr, x_ps)
    L += [f"VCK ck 0 {clk}", f"VDD_IN dd 0 {ramps(first, ev, v, e)}", d["inst"]]
    L += [f"XINV{i} y{i} qq vload 0 sg13g2_inv_1" for i in range(LOADS)]
    meas = [f".meas tran cq TRIG v(ck) VAL={v / 2} {'RISE' if rising else 'FALL'}=1 TD={TE - e:.6e} "
            f"TARG v(qq) VAL={v / 2} {'RISE' if cap else 'FALL'}=1 TD={TE - e:.6e}",
            f".meas tran qold FIND v(qq) AT={TE - BEFORE:.6e}",
            f".meas tran qnew FIND v(qq) AT={TE + AFTER:.6e}"]
    # the stop 0.3 steps past a whole number of steps: ngspice 45 can end a run whose stop time is
    # a whole number of step bounds with "timestep too small" (as the sequence deck's stop)
    deck = deck_tail(L, meas, TE + AFTER + (1 + 0.3) * STEP_PS * 1e-12, folder, "trial.sp")
    text = run(deck)
    qold, qnew, cq = measured(text, "qold"), measured(text, "qnew"), measured(text, "cq")
    if qold is None or qnew is None:
        raise BenchFail(f"{deck}: Q's levels not measured (see trial.log)")
    old_ok = qold <= (1 - FULL) * v if cap else qold >= FULL * v
    if not old_ok:
        raise BenchFail(f"{deck}: Q {qold:.3f} V before the edge is not the old value {1 - cap} at full level")
    new_ok = qnew >= FULL * v if cap else qnew <= (1 - FULL) * v
    if cq is not None and not cq > 0:
        raise BenchFail(f"{deck}: clk->Q {cq} s is not positive")
    return {"x_ps": x_ps, "captured": cap, "q_end_v": qnew, "q_end_ok": new_ok,
            "clk_to_q_ps": cq * 1e12 if cq is not None else None}


def bisect(d: dict, corner: str, folder: Path, kind: str, tr: str, ref_ps: float, push: float) -> dict:
    """The least passing setup or hold of D's transition ``tr`` (module text), C_STEPS steps."""
    limit = (1 + push) * ref_ps
    runs = []

    def ok(x: float, tag: str) -> bool:
        r = trial(d, corner, folder / f"{kind}_{tr}_{tag}", kind, tr, x)
        r["pass"] = bool(r["q_end_ok"] and r["clk_to_q_ps"] is not None and r["clk_to_q_ps"] <= limit)
        runs.append(r)
        return r["pass"]

    lo, hi = BRACKET_PS
    if ok(lo, "lo") or not ok(hi, "hi"):
        return {"bracket_ps": list(BRACKET_PS), "runs": runs, "value_ps": None,
                "why": "no bracket: the lower end passed or the upper end failed"}
    for i in range(C_STEPS):
        mid = (lo + hi) / 2
        if ok(mid, str(i)):
            hi = mid
        else:
            lo = mid
    return {"value_ps": hi, "failing_ps": lo, "resolution_ps": hi - lo, "steps": C_STEPS,
            "bracket_ps": list(BRACKET_PS), "limit_ps": limit, "runs": runs}


def constraint_figures(d: dict, cell: str, view: str, out: Path, corner: str, pool) -> dict:
    push = float(config.spec()["liberty"]["setup_hold_pushout"])
    folder = out / f"ffb_{cell}_{view}_sh"
    res = {"missing": [], "pushout": push, "naming": NAMING, "constraints": {}}
    settled = {}
    futs = {s: pool.submit(trial, d, corner, folder / f"settled_{s}", "settled", s, SETTLED_PS)
            for s in ("rise", "fall")}
    for s, f in futs.items():          # s: the Q transition (the captured value 1: Q rises)
        r = f.result()
        if not r["q_end_ok"] or r["clk_to_q_ps"] is None:
            res["missing"].append(f"settled clk->Q {s}")
        else:
            settled[s] = r["clk_to_q_ps"]
    res["settled_clk_to_q_ps"] = settled
    if res["missing"]:
        return res
    jobs = {}
    for kind in ("setup", "hold"):
        for tr in ("rise", "fall"):
            cap = constraint_stimulus(kind, tr, 0.0)[1]
            jobs[(kind, tr)] = pool.submit(bisect, d, corner, folder, kind, tr,
                                           settled["rise" if cap else "fall"], push)
    for (kind, tr), f in jobs.items():
        b = f.result()
        res["constraints"].setdefault(kind, {})[tr] = b
        if b["value_ps"] is None:
            res["missing"].append(f"{kind} {tr}: {b['why']}")
        else:
            res[f"{kind}_{tr}_ps"] = b["value_ps"]
    for kind in ("setup", "hold"):
        if f"{kind}_rise_ps" in res and f"{kind}_fall_ps" in res:
            res[f"{kind}_ps"] = max(res[f"{kind}_rise_ps"], res[f"{kind}_fall_ps"])
    return res


def sha256(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def run_info(argv: list[str]) -> dict:
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPO, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                               capture_output=True, text=True).stdout.strip() != ""
    except OSError:
        commit, dirty = "unknown", True
    return {"command": " ".join(["python", "tests/bench_independent/ff_bench.py", *argv]),
            "git_commit": commit + ("+dirty" if dirty else ""),
            "date": datetime.now(timezone.utc).isoformat(timespec="seconds")}


def figures(cell: str, view: str, out: Path, pex_dir: Path, corner: str = "typ",
            setup_hold: bool = False, pool=None) -> dict:
    d = describe(cell, view, pex_dir)
    res = {"cell": cell, "view": view, "corner": corner, "files": d["files"],
           "inputs": {str(Path(f).resolve()): sha256(Path(f)) for f in d["files"]}}
    own = pool is None
    pool = pool or cf.ThreadPoolExecutor(max_workers=8)
    try:
        seq = pool.submit(sequence_figures, d, cell, view, out, corner)
        sh = constraint_figures(d, cell, view, out, corner, pool) if setup_hold else None
        res.update(seq.result())
    finally:
        if own:
            pool.shutdown()
    if sh is not None:
        res["missing"] += sh.pop("missing")
        res.update(sh)
    return res


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", action="append", default=[], help="a flip-flop (repeat for more)")
    ap.add_argument("--reference", action="store_true",
                    help="the specification's reference flip-flop (kit.reference_flops[0]) as well")
    ap.add_argument("--view", default="pex", choices=("pre", "pex"))
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--out", required=True)
    ap.add_argument("--pex-dir", default=str(config.BUILD / "pex"))
    ap.add_argument("--setup-hold", action="store_true", help="setup and hold by bisection as well")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (one thread each)")
    a = ap.parse_args(argv)
    global SLOTS
    SLOTS = threading.BoundedSemaphore(max(1, a.jobs))
    out = Path(a.out)
    cells = list(a.cell)
    try:
        if a.reference:
            cells.append(config.spec()["kit"]["reference_flops"][0])
        if not cells:
            ap.error("name a --cell (or --reference)")
        info = run_info(argv)
        for c in cells:           # an earlier result never stands for this run
            (out / f"ff_bench_{c}_{a.view}.json").unlink(missing_ok=True)
        # every cell's runs side by side (the slots bound the ngspice runs at once)
        with cf.ThreadPoolExecutor(max_workers=8 * len(cells)) as pool:
            futs = [(c, pool.submit(figures, c, a.view, out, Path(a.pex_dir), a.corner, a.setup_hold, pool))
                    for c in cells]
            results = [(c, f.result()) for c, f in futs]
    except (BenchFail, OSError, cellreg.CellError, config.ConfigError) as exc:
        print(f"ff_bench: cannot run: {exc}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    rc = 0
    for c, r in results:
        r["run"] = info
        (out / f"ff_bench_{c}_{a.view}.json").write_text(json.dumps(r, indent=1) + "\n")
        keys = ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "energy_per_cycle_fj")
        if a.setup_hold:
            keys += ("setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps")
        print(json.dumps({"cell": c, **{k: r.get(k) for k in keys}, "missing": r["missing"]}))
        if r["missing"]:
            rc = 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
