"""Independent bench of the CMOS flip-flops (lode-slice specification, section 5: every reported
figure is compared with an independent simulation): clock-to-Q (rise and fall, 50 % points) and
energy per cycle on the comparison sequence (section 10) of capture_ff and the kit's reference
flip-flop, at typ.

It shares no code with the characterization (lodeslice/sim, lodeslice/gates): its own netlist
reading (CDL device lines to subcircuit calls, the kit's .SUBCKT blocks where they lie, an
extracted netlist's numbered nets ``\\$N`` as ``xn_N`` and ``pre_layout=0`` on its MOS), its own
deck writer (a PULSE clock, D from its own PWL writer, its own supply and ground sources) and its
own measurement: every figure is an ngspice ``.meas`` result (TRIG/TARG for clk->Q, INTEG for
energy, the positive input charge through a behavioural clip ``max(-i(V), 0)``); Python only reads
them back. It reads lodeslice/config.py (corners, the specification's comparison settings) and
lodeslice/cells.py (the cell's CDL, pins and active edge), which define the figures.

Stimulus: the comparison sequence twice at comparison.clock_mhz, edges comparison.edge_ps (0-100 %),
each bit on D a quarter period before its active edge, a lead-in active edge with D at the last
bit; Q loaded by four sg13g2_inv_1 inputs (the kit's SPICE, on their own supply). Energy over the
second pass (16 periods). clk->Q of every Q change in the second pass; the figure per sense is the
largest (worst), the least beside it. One ngspice thread, trapezoidal integration (the
characterization uses Gear), step bound 1 ps.

    .venv/bin/python tests/bench_independent/ff_bench.py --cell capture_ff --view pre --out /tmp/x
    .venv/bin/python tests/bench_independent/ff_bench.py --cell sg13g2_dfrbp_1 --view pex --out /tmp/x

Writes ``<out>/ff_bench_<cell>_<view>.json`` ({clk_to_q_rise_ps, clk_to_q_fall_ps, clk_to_q_ps,
energy_per_cycle_fj, ...}); exit 0, 1 when it cannot run, 2 when a measurement failed.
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


def write_deck(d: dict, corner: str, folder: Path) -> tuple[Path, dict]:
    sp = config.spec()
    cm = sp["comparison"]
    c = config.corner(corner)
    v = float(c["cmos_v"])
    T = 1e-6 / cm["clock_mhz"]
    e = cm["edge_ps"] * 1e-12
    seq = [int(x) for x in cm["sequences"][2]]
    n = len(seq)
    rising = d["edge"] == "rising"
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
    lib = [f".lib cornerMOSlv.lib {c['mos']}", f".temp {c['temp_c']}", ".options tnom=27"]
    inv = block(joined(std("spice").read_text()), "sg13g2_inv_1")
    L = [f"* independent flip-flop bench (tests/bench_independent/ff_bench.py), {corner}", *lib, "",
         *d["sub"], "", *inv, "",
         f"VCELL vcell 0 {v}", f"VLOAD vload 0 {v}", "VGND gcell 0 0",
         f"VCK ck 0 {clk}", f"VDD_IN dd 0 {dsrc}", d["inst"]]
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
    L += ["", *meas, "", ".control", "set num_threads=1",
          f"tran {STEP_PS * 1e-12:.3e} {stop + 0.3e-12:.6e} 0 {STEP_PS * 1e-12:.3e}", "quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    init = (config.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    deck = folder / "ffb.sp"
    deck.write_text("\n".join(L) + "\n")
    return deck, {"v": v, "names": names, "cycles": n, "window_s": [w0, w1]}


def run(deck: Path) -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchFail("no ngspice")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(config.pdk_root()), OMP_NUM_THREADS="1")
    r = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, env=env, capture_output=True, text=True)
    text = r.stdout + r.stderr
    (deck.parent / "ffb.log").write_text(text)
    if r.returncode != 0 or re.search(r"timestep too small|no convergence|aborted", text, re.I):
        raise BenchFail(f"ngspice failed on {deck}; see ffb.log")
    return text


def measured(text: str, name: str) -> float | None:
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    return float(m.group(1)) if m else None


def figures(cell: str, view: str, out: Path, pex_dir: Path, corner: str = "typ") -> dict:
    d = describe(cell, view, pex_dir)
    deck, info = write_deck(d, corner, out / f"ffb_{cell}_{view}")
    text = run(deck)
    v = info["v"]
    res = {"cell": cell, "view": view, "corner": corner, "files": d["files"], "missing": []}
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--view", default="pex", choices=("pre", "pex"))
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--out", required=True)
    ap.add_argument("--pex-dir", default=str(config.BUILD / "pex"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    try:
        r = figures(a.cell, a.view, out, Path(a.pex_dir), a.corner)
    except (BenchFail, OSError, cellreg.CellError, config.ConfigError) as exc:
        print(f"ff_bench: cannot run: {exc}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / f"ff_bench_{a.cell}_{a.view}.json").write_text(json.dumps(r, indent=1) + "\n")
    print(json.dumps({k: r.get(k) for k in ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "energy_per_cycle_fj",
                                            "missing")}))
    return 2 if r["missing"] else 0


if __name__ == "__main__":
    sys.exit(main())
