"""LVS gate (lode-slice specification, section 6): the kit's KLayout deck in deep mode against the
hand-written CDL, and the .SUBCKT port order besides.

    python -m lodeslice.gates.lvs --gds X.gds --cdl C.cdl --top T --out DIR [--ports-ref M.v]

runs ``run_lvs.py --run_mode=deep`` into DIR/kit/ and decides from its log AND its .lvsdb; the
runner exits 0 even on a mismatch, so its exit code is recorded and never read as a verdict. Both
must say "match": the log's "Congratulations! Netlists match." line (with the deck's completion
line), and in the .lvsdb a cross-reference in which every circuit, net, device, pin and
sub-circuit pair has both sides and the status Match. Any disagreement, missing section or line
it does not understand fails.

The run must be the specification's (section 6: the kit's deck in deep mode; run_lvs.py has no
tolerance switch, and every switch but --run_mode stays at its default). Its command line
(``command_problems``) is exactly the kit's runner, --layout, --netlist (the CDL), --topcell,
--run_mode=deep and --run_dir, each once; any other argument (--no_simplify, --combine_devices,
--purge, --purge_nets, --top_lvl_pins, --no_series_res, --no_parallel_res, --net_only,
--layout_netlist, --implicit_nets, --ignore_top_ports_mismatch, --no_net_names,
--spice_comments, or one it does not know) fails. The deck's log (``read_run``, ``run_problems``)
must show that run: the layout and the CDL it was given; in its switch section (every line read:
a line it does not understand, a missing or unknown switch line fails) deep mode and every switch
at run_lvs.py's default (``DECK_SWITCHES``); no net joined by name; the netlist options in their
default state (simplify on, the rest off, on both netlists); the flow extraction -> alignment ->
option preparation -> comparison; and the comparison in strict port mode. The port-order
wrapper's run is judged the same way.

The deck pairs top-level pins by name, so the port order of ``.SUBCKT T`` is checked besides,
against the cell's positional interface: the port list of ``module T (...)`` in its Verilog model
(default: T.v beside the CDL), which is what benches and parent cells instantiate by position.
Two checks, both must pass:

* the CDL's .SUBCKT port list equals the model's, name by name and position by position;
* a wrapper run of the same deck: the schematic side is ``X1 P1 .. Pn T`` (by position, in the
  CDL's order), the layout side is a cell holding one instance of T with labels P1 .. Pn placed on
  T's own labels of the model's ports 1 .. n. Ports out of order give different nets: no match.

A slice's layout pins must equal its CDL ports: a top-level pin that the layout has and the
schematic lacks (a label on an inner net, which the extractor makes a pin) is a mismatch like any
other unpaired pin, whatever net it names.

The verdict is recorded (lodeslice/verdict.py) with the SHA-256 of the files it read: the GDS, the
CDL and every file it includes, and the Verilog model. The gate has one mode, the full run: there
is no switch that judges a stored run from the command line. The judging functions (``judge``,
``parse_log``, ``parse_lvsdb``, ``read_run``, ``run_problems``, ``command_problems``) are plain
functions; the tests call them on the stored runs of tests/cases/lvs/ and record nothing.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from lodeslice import config
from lodeslice.gates.common import (GateError, cdl_files, cdl_ports, check_layout, command_text,
                                    deck_messages, fresh_dir, guarded, kit_tool, read_text, run_tool,
                                    runner_args_problems, sha256, switch_section, verilog_ports)

SPEC_REF = "lode-slice specification, section 6"

LOG_MATCH = "INFO : Congratulations! Netlists match."
LOG_MISMATCH = "ERROR : Netlists don't match"
LOG_DONE = re.compile(r": LVS Total Run time [0-9.eE+-]+ seconds\s*$")
LOG_START = "Starting running SG13G2 Klayout LVS runset on "
LOG_ERROR = re.compile(r": ERROR\b|\bERROR :")

# ---- the run the specification asks for --------------------------------------------------------
#
# run_lvs.py (the kit's runner, its argument parser) takes the switches below. The specification's
# run (section 6: the kit's deck in deep mode; run_lvs.py has no switch that sets a tolerance) is:
# the runner, --layout, --netlist (the hand-written CDL), --topcell,
# --run_mode=<signoff.lvs.run_mode> and --run_dir, each once, nothing else; every other switch
# stays at run_lvs.py's default. The deck (sg13g2.lvs) logs, after "Evaluate switches.", one line
# per switch and its mode, then the schematic it read ("Netlist file: ...") and where it writes
# the extracted netlist; later the options it applied to each netlist ("[layout_netlist]
# simplify: ENABLED", ...), its flow and whether it compares in strict port mode. The gate reads
# them all.

RUNNER_FLAGS = {
    "--no_net_names": "extracted netlist without net names",
    "--spice_comments": "comments in the extracted netlist",
    "--net_only": "extraction only, no comparison",
    "--no_simplify": "netlists not simplified",
    "--no_series_res": "series resistors not combined",
    "--no_parallel_res": "parallel resistors not combined",
    "--combine_devices": "devices combined",
    "--top_lvl_pins": "top-level pins made",
    "--purge": "unused nets and devices purged",
    "--purge_nets": "floating nets purged",
    "--ignore_top_ports_mismatch": "top-level port mismatches ignored",
}
RUNNER_VALUED = ("--layout", "--netlist", "--layout_netlist", "--run_dir", "--topcell", "--run_mode",
                 "--implicit_nets")
# the deck's switch lines and the values they have in the specification's run (run_lvs.py's
# defaults; the deck logs IGNORE_TOP_PORTS_MISMATCH as an empty value when it is off)
DECK_SWITCHES = {
    "Extracted netlist with net names": ("true",),
    "Extracted netlist with comments in details": ("false",),
    "Selected NET_ONLY option": ("false",),
    "Selected LAYOUT_NETLIST option": ("(none)",),
    "Selected IGNORE_TOP_PORTS_MISMATCH option": ("", "false"),
    "Selected IMPLICIT_NETS option": ("(none)",),
    "Selected TOP_LVL_PINS option": ("false",),
    "Selected COMBINE DEVICES option": ("false",),
    "Selected PURGE option": ("false",),
    "Selected PURGE_NETS option": ("false",),
    "Selected SIMPLIFY option": ("true",),
    "Selected SERIES_RES option": ("true",),
    "Selected PARALLEL_RES option": ("true",),
}
# the options the deck applies to each netlist, and their state in the specification's run
NETLIST_OPTIONS = {"simplify": "ENABLED", "make_top_level_pins": "SKIPPED", "combine_devices": "SKIPPED",
                   "purge": "SKIPPED", "purge_nets": "SKIPPED"}
NETLISTS = ("layout_netlist", "schematic_netlist")
FLOW = "SG13G2 LVS flow: extraction -> alignment -> option preparation -> comparison."
STRICT = "Starting SG13G2 LVS Comparison in strict port mode."
SW_LINE = re.compile(r"^(Extracted netlist with [a-z ]+|Selected [A-Z_ ]+ option):(?: (.*))?$")
SW_MODE = re.compile(r"^(\w+)\s+mode is enabled\.$")
NETLIST_LINE = re.compile(r"^Netlist file: (.+)$")
IMPLICIT_LINE = re.compile(r"^Applying implicit connections .* for nets: (.+)$")
EXTRACTED_LINE = re.compile(r"^LVS extracted netlist at: .+$")
SECTION_START, SECTION_END = "Evaluate switches.", "Applying SRAM integration support."
OPTION_LINE = re.compile(r"^\[(\w+)\] (\w+): (\w+)$")


def lvs_settings() -> dict:
    s = config.spec()["signoff"]["lvs"]
    mode = s.get("run_mode")
    if mode not in ("deep", "flat"):
        raise GateError(f"spec.yaml signoff.lvs.run_mode '{mode}' is not a deck mode")
    if s.get("port_order") != "checked":
        raise GateError("spec.yaml signoff.lvs.port_order is not 'checked'; the gate checks it anyway "
                        "and refuses a specification it does not understand")
    return {"run_mode": mode}


def kit_command(tool: Path, gds: Path, cdl: Path, top: str, mode: str, kit: Path) -> list[str]:
    """The command line of the specification's run of run_lvs.py."""
    return [config.klayout_python(), str(tool), f"--layout={gds}", f"--netlist={cdl}",
            f"--topcell={top}", f"--run_mode={mode}", f"--run_dir={kit}"]


def command_problems(cmd: list[str], tool: Path, gds: Path, cdl: Path, top: str, mode: str,
                     kit: Path) -> list[str]:
    """What in ``cmd`` differs from the specification's run: the kit's Python and runner, then
    exactly --layout, --netlist, --topcell, --run_mode and --run_dir with the gate's values, each
    once, nothing else. [] when it is the specification's run."""
    want = [f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}", f"--run_mode={mode}",
            f"--run_dir={kit}"]
    return runner_args_problems(cmd, tool, want, "run_lvs.py", RUNNER_FLAGS, RUNNER_VALUED,
                                f"{SPEC_REF}: run_lvs.py --run_mode={mode}, every other switch at its default")


# ---- log --------------------------------------------------------------------------------------

def read_run(log: Path) -> dict:
    """What the deck's log says it ran: the layout, its switches and mode (the section between
    "Evaluate switches." and "Applying SRAM integration support.", every line of which must be
    understood: the switch lines, each once, the mode, the schematic, the extracted netlist's
    path, nets joined by name), the schematic, the options applied to each netlist, its flow lines
    and its comparison lines. A line of the log that is not the deck logger's raises GateError."""
    msgs = deck_messages(log, "LVS log")
    i, j = switch_section(msgs, SECTION_START, SECTION_END, "LVS log", log)
    switches: dict[str, str] = {}
    mode = None
    implicit: list[str] = []
    for msg in msgs[i + 1:j]:
        m = SW_LINE.match(msg)
        if m:
            if m.group(1) in switches:
                raise GateError(f"LVS log {log} logs '{m.group(1)}' twice")
            switches[m.group(1)] = (m.group(2) or "").strip()
            continue
        m = SW_MODE.match(msg)
        if m and mode is None:
            mode = m.group(1)
            continue
        m = IMPLICIT_LINE.match(msg)
        if m:
            implicit.append(m.group(1).strip())
            continue
        if NETLIST_LINE.match(msg) or EXTRACTED_LINE.match(msg):
            continue
        raise GateError(f"LVS log {log}: switch line '{msg[:200]}' not understood")
    if mode is None:
        raise GateError(f"LVS log {log} does not log its mode among its switches")
    options: dict[tuple[str, str], list[str]] = {}
    for msg in msgs:
        m = OPTION_LINE.match(msg)
        if m:
            options.setdefault((m.group(1), m.group(2)), []).append(m.group(3))
    started = [msg[len(LOG_START):].strip() for msg in msgs if msg.startswith(LOG_START)]
    return {"layout": started, "switches": switches, "mode": mode, "implicit": implicit,
            "schematic": [NETLIST_LINE.match(msg).group(1).strip() for msg in msgs if NETLIST_LINE.match(msg)],
            "options": options, "flow": [msg for msg in msgs if msg.startswith("SG13G2 LVS flow:")],
            "compare": [msg for msg in msgs if msg.startswith("Starting SG13G2 LVS Comparison")]}


def run_problems(ran: dict, mode: str, layout: str, schematic: str) -> list[str]:
    """How the run the log shows differs from the specification's: another layout or schematic,
    another mode, a switch line missing, unknown or not at run_lvs.py's default, a netlist option
    not in its default state (or an unknown one), another flow, or a comparison not in strict port
    mode. [] when it is the specification's run."""
    spec = f"the specification's run (run_lvs.py --run_mode={mode})"
    out: list[str] = []
    if ran["layout"] != [layout]:
        out.append(f"the deck read the layout(s) {ran['layout']}, not {layout}")
    if ran["schematic"] != [schematic]:
        out.append(f"the deck read the schematic(s) {ran['schematic']}, not {schematic}")
    if ran["mode"] != mode:
        out.append(f"the deck ran in {ran['mode']} mode; {spec} in {mode} mode")
    for name, ok in DECK_SWITCHES.items():
        if name not in ran["switches"]:
            out.append(f"the deck's log has no '{name}' line: whether that switch was set is not known")
        elif ran["switches"][name] not in ok:
            out.append(f"the deck's log says '{name}: {ran['switches'][name]}'; {spec} has '{ok[0]}'")
    if ran["implicit"]:
        out.append(f"the deck joined nets of the same name ('Applying implicit connections' for "
                   f"{ran['implicit']}); {spec} joins none")
    for name in sorted(set(ran["switches"]) - set(DECK_SWITCHES)):
        out.append(f"the deck's log names a switch '{name}' the gate does not know")
    for label in NETLISTS:
        for opt, state in NETLIST_OPTIONS.items():
            got = ran["options"].get((label, opt), [])
            if got != [state]:
                out.append(f"the deck's log says [{label}] {opt}: {got or 'nothing'}; {spec} has {state}")
    for label, opt in sorted(set(ran["options"]) - {(a, b) for a in NETLISTS for b in NETLIST_OPTIONS}):
        out.append(f"the deck's log applies an option the gate does not know: [{label}] {opt}")
    if ran["flow"] != [FLOW]:
        out.append(f"the deck's flow is {ran['flow']}; {spec} has '{FLOW}'")
    if ran["compare"] != [STRICT]:
        out.append(f"the deck compared with {ran['compare']}; {spec} compares in strict port mode ('{STRICT}')")
    return out


def parse_log(log: Path) -> dict:
    """The deck's own log (DIR/<layout>.log): started, completed, and exactly one of the match or
    mismatch lines. Any other ERROR line is reported and fails a match."""
    text = read_text(log, "LVS log")
    lines = text.splitlines()
    if not any(LOG_START in l for l in lines):
        raise GateError(f"LVS log {log} lacks the deck's start line (not a log of the kit's deck)")
    if not any(LOG_DONE.search(l) for l in lines):
        raise GateError(f"LVS log {log} lacks the deck's completion line 'LVS Total Run time' "
                        f"(the run did not finish, or the log is cut)")
    match = sum(LOG_MATCH in l for l in lines)
    mismatch = sum(LOG_MISMATCH in l for l in lines)
    if match + mismatch != 1:
        raise GateError(f"LVS log {log}: expected one match or mismatch line, found {match} match "
                        f"and {mismatch} mismatch lines")
    errors = [l.strip() for l in lines if LOG_ERROR.search(l) and LOG_MISMATCH not in l]
    return {"match": bool(match), "errors": errors}


# ---- lvsdb ------------------------------------------------------------------------------------

def _status_name(st) -> str:
    return str(st.to_s() if hasattr(st, "to_s") else st)


def parse_lvsdb(lvsdb: Path, top: str) -> dict:
    """Read the .lvsdb with klayout.db.LayoutVsSchematic and collect every pair of its
    cross-reference whose status is not Match or which lacks a side.

    Returns {match, problems, circuits, devices_layout, devices_schematic}. A missing or
    unreadable file, a database without layout netlist, reference netlist or cross-reference,
    or without the top cell's circuit pair raises GateError."""
    import klayout.db as kdb

    read_text(lvsdb, "LVS database (.lvsdb)")  # missing / empty / not text
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as exc:
        raise GateError(f"LVS database {lvsdb} could not be read (truncated or garbled): {exc}") from exc
    nl, ref, xref = lvs.netlist(), lvs.reference, lvs.xref()
    if nl is None or ref is None:
        raise GateError(f"LVS database {lvsdb} lacks the layout or the reference netlist")
    if xref is None or xref.circuit_count() == 0:
        raise GateError(f"LVS database {lvsdb} has no cross-reference: no comparison was made")
    Match = kdb.NetlistCrossReference.Match
    problems: list[str] = []
    top_pair = None
    circuits = 0
    unpaired: list[str] = []

    def name(o) -> str:
        if o is None:
            return "(none)"
        for attr in ("expanded_name", "name"):
            f = getattr(o, attr, None)
            if callable(f):
                return str(f())
            if f is not None:
                return str(f)
        return str(o)

    for cp in xref.each_circuit_pair():
        circuits += 1
        a, b = cp.first(), cp.second()
        cname = f"{name(a)} / {name(b)}"
        if a is None or b is None or cp.status() != Match:
            problems.append(f"circuit {cname}: {_status_name(cp.status())}")
        if a is not None and b is not None and a.name == top and b.name.upper() == top.upper():
            top_pair = cp
        is_top = a is not None and a.name == top
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                f, s = p.first(), p.second()
                if kind == "pin" and p.status() == Match and not is_top and s is None \
                        and f is not None and (not f.name() or f.name().startswith("$")):
                    # a layout-only pin of a sub-cell without a name (its substrate net, which
                    # the schematic carries as a global): the comparer matched it; not a pin
                    unpaired.append(f"{cname} pin {name(f)}")
                    continue
                if f is None or s is None or p.status() != Match:
                    problems.append(f"{cname} {kind} {name(f)} / {name(s)}: "
                                    f"{_status_name(p.status())}")
                elif kind == "pin" and name(f).upper() != name(s).upper():
                    # the deck pairs pins by name: a pair made by topology alone is a miss
                    problems.append(f"{cname} pin {name(f)} paired with {name(s)}: names differ")
    if top_pair is None:
        raise GateError(f"LVS database {lvsdb} has no circuit pair for top cell '{top}'")
    lay_top, ref_top = top_pair.first(), top_pair.second()

    def devices(c) -> int:
        n = 0
        for circ in [c] + [sc.circuit_ref() for sc in c.each_subcircuit()]:
            n += sum(1 for _ in circ.each_device())
        return n

    d_lay, d_ref = devices(lay_top), devices(ref_top)
    if d_lay == 0 or d_ref == 0:
        problems.append(f"top cell '{top}': {d_lay} layout and {d_ref} schematic devices; "
                        f"an empty comparison decides nothing")
    return {"match": not problems, "problems": problems, "circuits": circuits,
            "devices_layout": d_lay, "devices_schematic": d_ref, "unpaired_subcell_pins": unpaired}


def judge(top: str, lvsdb: Path, log: Path, exit_code: int | None, label: str = "", *,
          layout: str, schematic: str) -> tuple[dict, list[str]]:
    """Decide from the log and the lvsdb; both must be read and both must say match, and the log
    must show the specification's run (``run_problems``) on ``layout`` and ``schematic`` (the
    absolute paths run_lvs.py was given)."""
    reasons: list[str] = []
    res: dict = {}
    lg = db = None
    try:
        lg = parse_log(log)
        res["log_says"] = "match" if lg["match"] else "mismatch"
        if lg["errors"]:
            res["log_errors"] = lg["errors"][:10]
    except GateError as exc:
        reasons.append(f"{label}{exc}")
    try:
        ran = read_run(log)
        res["kit_ran"] = {"mode": ran["mode"], "switches": ran["switches"]}
        reasons.extend(f"{label}{r}" for r in run_problems(ran, lvs_settings()["run_mode"],
                                                           str(layout), str(schematic)))
    except (GateError, config.ConfigError) as exc:
        if lg is not None:      # else the log's own reason stands for it
            reasons.append(f"{label}{exc}")
    try:
        db = parse_lvsdb(lvsdb, top)
        res["lvsdb_says"] = "match" if db["match"] else "mismatch"
        res["lvsdb_problems"] = db["problems"][:50]
        res["lvsdb_problem_count"] = len(db["problems"])
        res["devices_layout"] = db["devices_layout"]
        res["devices_schematic"] = db["devices_schematic"]
        if db["unpaired_subcell_pins"]:
            res["unpaired_subcell_pins"] = db["unpaired_subcell_pins"]
    except GateError as exc:
        reasons.append(f"{label}{exc}")
    if lg is not None and not lg["match"]:
        reasons.append(f"{label}the LVS log says the netlists do not match")
    if lg is not None and lg["match"] and lg["errors"]:
        reasons.append(f"{label}the LVS log says match but has ERROR lines: {lg['errors'][0]}")
    if db is not None and not db["match"]:
        first = "; ".join(db["problems"][:3])
        reasons.append(f"{label}the lvsdb cross-reference has {len(db['problems'])} pair(s) "
                       f"not matched: {first}")
    if lg is not None and db is not None and lg["match"] != db["match"]:
        reasons.append(f"{label}the log ({res['log_says']}) and the lvsdb ({res['lvsdb_says']}) disagree")
    if exit_code is not None and exit_code != 0:
        reasons.append(f"{label}run_lvs.py exited {exit_code} (a crash; its exit code is 0 even on a mismatch)")
    return res, reasons


# ---- port order -------------------------------------------------------------------------------

def _labels(gds: Path, top: str) -> dict[str, tuple]:
    """Text labels of the top cell (and below, transformed to the top): name -> (layer, datatype,
    x, y) of the first one found on each name."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    out: dict[str, tuple] = {}
    rank = {25: 0, 2: 1}
    order = sorted(ly.layer_indexes(), key=lambda li: (rank.get(ly.get_info(li).datatype, 2),
                                                        ly.get_info(li).layer))
    for li in order:
        info = ly.get_info(li)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.setdefault(t.string, (info.layer, info.datatype, t.x, t.y, it.path()))
            it.next()
    return out


def _absolute_includes(body: str, where: Path) -> str:
    """The CDL text with each relative ``.INCLUDE`` path made absolute (from ``where``, the CDL's
    folder), so that the wrapper, written elsewhere, reads the same files."""
    def fix(m: re.Match) -> str:
        path = m.group(2).strip("'\"")
        full = path if Path(path).is_absolute() else str((where / path).resolve())
        return f'{m.group(1)}"{full}"'  # quoted: KLayout's reader reads an unquoted '-' as an operator
    return re.sub(r"^(\.include\s+)(\S+)", fix, body, flags=re.I | re.M)


def build_wrapper(gds: Path, cdl: Path, top: str, ref_ports: list[str], cdl_port_list: list[str],
                  folder: Path) -> tuple[Path, Path, str]:
    """Wrapper layout and schematic that instantiate ``top`` by position (see module text)."""
    import klayout.db as kdb

    wrap = f"porder_{top}"
    labels = _labels(gds, top)
    missing = [p for p in ref_ports if p not in labels]
    if missing:
        raise GateError(f"the layout has no label for port(s) {missing} of the reference order; "
                        f"the wrapper cannot place them")
    ly = kdb.Layout()
    ly.read(str(gds))
    if ly.cell(wrap) is not None:
        raise GateError(f"the layout already holds a cell named {wrap}")
    w = ly.create_cell(wrap)
    w.insert(kdb.CellInstArray(ly.cell(top).cell_index(), kdb.Trans()))
    for k, port in enumerate(ref_ports, 1):
        layer, dt, x, y, _ = labels[port]
        w.shapes(ly.layer(layer, dt)).insert(kdb.Text(f"P{k}", kdb.Trans(x, y)))
    wgds = folder / f"{wrap}.gds"
    ly.write(str(wgds))
    pins = " ".join(f"P{k}" for k in range(1, len(cdl_port_list) + 1))
    body = _absolute_includes(read_text(cdl, "CDL"), cdl.parent)
    wcdl = folder / f"{wrap}.cdl"
    wcdl.write_text(f"* port-order wrapper written by lodeslice.gates.lvs: {top} by position\n"
                    f".SUBCKT {wrap} {pins}\nXW {pins} {top}\n.ENDS {wrap}\n\n{body}")
    return wgds, wcdl, wrap


# ---- the gate ---------------------------------------------------------------------------------

def _kit_run(gds: Path, cdl: Path, top: str, mode: str, folder: Path) -> tuple[dict, Path, Path, int, str]:
    """Run the kit's run_lvs.py; the tool record lists, under ``command_problems``, how its
    command line differs from the specification's run (``command_problems``; [] when it does not)."""
    tool = kit_tool("lvs")
    kit = fresh_dir(folder)
    cmd = kit_command(tool, gds, cdl, top, mode, kit)
    found = command_problems(cmd, tool, gds, cdl, top, mode, kit)
    code = run_tool(cmd, kit, folder.parent / f"{folder.name}_run_lvs.out")
    stem = Path(gds).name.split(".")[0]   # run_lvs.py names its files so
    return {"command": command_text(cmd), "runner": str(tool), "exit_code": code,
            "command_problems": found}, kit / f"{stem}.lvsdb", kit / f"{stem}.log", code, stem


def run_gate(gds: Path, cdl: Path, top: str, out: Path, ports_ref: Path | None) -> dict:
    gds = Path(gds).resolve() if Path(gds).exists() else Path(gds)
    cdl = Path(cdl).resolve() if Path(cdl).exists() else Path(cdl)
    out = Path(out)
    verdict: dict = {"gate": "lvs", "cell": top, "pass": False, "errors": None, "spec": SPEC_REF,
                     "gds": str(gds), "cdl": str(cdl), "reasons": []}
    reasons: list[str] = verdict["reasons"]
    porder: dict = {"pass": False}
    verdict["port_order"] = porder
    try:
        mode = lvs_settings()["run_mode"]
        verdict["run_mode"] = mode
        layout = check_layout(gds, top)
        verdict["layout"] = layout
        verdict["gds_sha256"] = sha256(gds)
        ports = cdl_ports(cdl, top)
        verdict["cdl_sha256"] = sha256(cdl)
        porder["cdl"] = ports
    except (GateError, config.ConfigError) as exc:
        reasons.append(str(exc))
        return verdict
    # the reference order: the cell's Verilog model
    ref_ports = None
    try:
        ref = Path(ports_ref) if ports_ref else cdl.parent / f"{top}.v"
        porder["reference"] = str(ref)
        ref_ports = verilog_ports(ref, top)
        porder["reference_ports"] = ref_ports
        if ref_ports != ports:
            diffs = [f"position {i + 1}: CDL {a} vs model {b}"
                     for i, (a, b) in enumerate(zip(ports, ref_ports)) if a != b]
            if len(ports) != len(ref_ports):
                diffs.append(f"CDL has {len(ports)} ports, the model {len(ref_ports)}")
            porder["direct"] = "differ: " + "; ".join(diffs)
            reasons.append(f"port order: .SUBCKT {top} differs from the model's: " + "; ".join(diffs))
        else:
            porder["direct"] = "equal"
    except GateError as exc:
        porder["direct"] = f"not read: {exc}"
        reasons.append(f"port order: {exc}")
    # the main comparison
    try:
        tool, lvsdb, log, code, stem = _kit_run(gds, cdl, top, mode, out / "kit")
        verdict["tool"] = tool
        verdict["lvsdb"], verdict["log"] = str(lvsdb), str(log)
        verdict["extracted"] = str(lvsdb.parent / f"{stem}_extracted.cir")
        res, why = judge(top, lvsdb, log, code, layout=os.path.abspath(gds), schematic=os.path.abspath(cdl))
        why = tool["command_problems"] + why
        verdict.update(res)
        reasons.extend(why)
        ext = Path(verdict["extracted"])
        if not ext.is_file():
            reasons.append(f"the deck wrote no extracted netlist {ext}")
        elif not re.search(rf"^\.SUBCKT\s+{re.escape(top)}\b", ext.read_text(errors="replace"),
                           re.M | re.I):
            reasons.append(f"the extracted netlist {ext} has no .SUBCKT {top}")
        main_ok = not why
    except (GateError, config.ConfigError) as exc:
        reasons.append(str(exc))
        main_ok = False
    # the wrapper run: only meaningful on a cell that matches by name
    if not main_ok:
        porder["wrapper"] = "not run: the cell itself does not pass LVS"
    elif ref_ports is None:
        porder["wrapper"] = "not run: no reference order"
    else:
        try:
            wf = fresh_dir(out / "porder")
            wgds, wcdl, wrap = build_wrapper(gds, cdl, top, ref_ports, ports, wf)
            tool, lvsdb, log, code, _ = _kit_run(wgds, wcdl, wrap, mode, wf / "kit")
            porder["wrapper_tool"] = tool
            res, why = judge(wrap, lvsdb, log, code, label="port-order wrapper: ",
                             layout=os.path.abspath(wgds), schematic=os.path.abspath(wcdl))
            why = [f"port-order wrapper: {p}" for p in tool["command_problems"]] + why
            porder["wrapper_result"] = res
            porder["wrapper"] = "match" if not why else "no match"
            reasons.extend(why)
        except (GateError, config.ConfigError) as exc:
            porder["wrapper"] = f"failed: {exc}"
            reasons.append(f"port-order wrapper: {exc}")
    # errors: pairs of the cell's cross-reference not matched (None when it was not read)
    verdict["errors"] = verdict.get("lvsdb_problem_count")
    porder["pass"] = porder.get("direct") == "equal" and porder.get("wrapper") == "match"
    verdict["pass"] = not reasons and porder["pass"]
    if not verdict["pass"] and not reasons:
        reasons.append("port order not decided")
    return verdict


def inputs_of(gds: Path, cdl: Path, top: str, ports_ref: Path | None) -> list[Path]:
    """The files a run reads: the GDS, the CDL with every file it includes, the Verilog model."""
    ref = Path(ports_ref) if ports_ref else Path(cdl).parent / f"{top}.v"
    return [Path(gds), *cdl_files(Path(cdl)), ref]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.lvs", description=__doc__.split("\n")[0])
    ap.add_argument("--top", required=True, help="top cell (the .SUBCKT name)")
    ap.add_argument("--gds", required=True, help="layout (runs the kit's LVS)")
    ap.add_argument("--cdl", required=True, help="hand-written CDL")
    ap.add_argument("--out", required=True, help="folder for verdict.json and the kit's runs")
    ap.add_argument("--ports-ref", help="Verilog model whose module header gives the port order "
                                        "(default: <top>.v beside the CDL)")
    ap.add_argument("--case-of", default=None,
                    help="record the verdict as the LVS of this cell: the layout and CDL are a case that "
                         "holds it (a tapless row cell between tap cells, whose wells only the taps tie)")
    a = ap.parse_args(argv)
    ref = Path(a.ports_ref) if a.ports_ref else None

    def run():
        v = run_gate(Path(a.gds), Path(a.cdl), a.top, Path(a.out), ref)
        if a.case_of:
            v["case"], v["cell"] = a.top, a.case_of
        return v
    return guarded("lvs", a.case_of or a.top, Path(a.out), run,
                   inputs=inputs_of(Path(a.gds), Path(a.cdl), a.top, ref))


if __name__ == "__main__":
    sys.exit(main())
