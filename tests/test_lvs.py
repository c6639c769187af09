"""LVS gate (lode-slice specification, section 6; planted faults, section 11).

* the judging function (``lvs.judge``, called here in Python; it records nothing) on the committed
  runs of tests/cases/lvs/ (a match, a mismatch, and a port-order wrapper whose ports are out of
  order), on a log and an lvsdb that disagree, and on copies with a part removed or cut mid-line;
  the provenance that tests/cases/lvs/README.md states is what the stored logs show; the command
  line has no parse-only mode;
* the specification's run (``lvs.command_problems``, ``lvs.read_run``, ``lvs.run_problems``): the
  gate's command line passes, and with anything added (each switch of run_lvs.py in turn,
  --implicit_nets, --layout_netlist, another --run_mode or --netlist, an abbreviation) or a part
  changed fails; the committed logs of real runs of the kit's run_lvs.py on the probe
  (tests/cases/lvs/switches/), the specification's command line with one switch added (each of
  run_lvs.py's switches), each fail while the specified run passes; the deck's log with a switch
  line or its mode line removed (each in turn), a value garbled, a switch unknown or doubled, a
  line it does not write, its switch section cut, its strict port mode, flow, schematic or a
  netlist option's line removed or changed, or another layout named, each fail; the probe without
  its label E fails the gate, and through a copy of the project whose command builder adds
  --ignore_top_ports_mismatch (a deliberate test bug of tests/cases/lvs/gate_bugs/) the deck says
  match while the gate fails on its command line and on the deck's log;
* the kit's deck on a probe drawn here from the kit's own npn13G2 PCell with labels C, B, E
  (tests/cases/lvs/probe_gds.py, tests/cases/lvs/probe/): it matches its CDL, and the verdict is
  recorded as a full run bound to the hashes of the GDS, CDL and model; an emitter 5 nm longer in
  the CDL (the deck's tolerance is exact: just past it) fails; ports out of order in the .SUBCKT
  line fail although the deck alone says match; the wrapper run alone catches an order it is given
  out of order; a removed or cut GDS, CDL or Verilog model and an unknown top cell fail;
* the project: an unmodified copy, its GDS rebuilt there, passes on every cell; a copy of a built
  slice's GDS with one label added on an inner net (a node of the CDL that is no port) fails: a
  layout pin must be a CDL port. The planted faults of section 11 on every design are in
  tests/test_faults.py.
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import faultkit  # noqa: E402

REPO = faultkit.REPO
sys.path.insert(0, str(REPO))
from lodeslice import cells as cellreg  # noqa: E402
from lodeslice import verdict as verdicts  # noqa: E402
from lodeslice.gates import lvs as gate  # noqa: E402

PY = sys.executable
CASES = faultkit.CASES / "lvs"
PROBE_DIR = CASES / "probe"
WORKERS = 2          # heavy jobs at once


# ---- helpers ----------------------------------------------------------------------------------

def lvs(args: list[str], root: Path = REPO, **env) -> subprocess.CompletedProcess:
    return subprocess.run([PY, "-m", "lodeslice.gates.lvs", *args], cwd=root,
                          env=dict(faultkit.gate_env(root), **env), capture_output=True, text=True)


def parse(lvsdb: Path, log: Path, top: str = "npnt", run: str | None = None) -> dict:
    """The gate's judging function on a stored run (in Python: nothing is recorded). ``run``: the
    stored run whose layout and schematic (README.md's table) the deck was given (default: the
    log's folder, else match/)."""
    rows = _readme_rows()
    layout, schematic = rows[run or (Path(log).parent.name if Path(log).parent.name in rows else "match")]
    res, why = gate.judge(top, lvsdb, log, None, layout=layout, schematic=schematic)
    return dict(res, reasons=why, **{"pass": not why})


def make_cells() -> list[str]:
    """The LVS units: every cell, then every array, of the registry (cells/<cell>/cell.yaml), as
    the Makefile takes them (mk/lvs.mk)."""
    return cellreg.slices() + cellreg.arrays()


def run_cells(root: Path, cells: list[str]) -> dict[str, dict]:
    res = {}
    for c in cells:
        out = root / "build" / "lvs" / c
        r = faultkit.run_in(root, [PY, "-m", "lodeslice.gates.lvs",
                                   "--gds", str(root / "build" / "gds" / f"{c}.gds"),
                                   "--cdl", str(root / "cells" / c / f"{c}.cdl"), "--top", c,
                                   "--out", str(out)])
        v = json.loads((out / "verdict.json").read_text()) if (out / "verdict.json").is_file() \
            else {"pass": False, "reasons": [f"no verdict; exit {r.returncode}: {r.stderr[-500:]}"]}
        v["_exit"] = r.returncode
        res[c] = v
    return res


def lvs_finding(v: dict) -> bool:
    """The gate failed on what the comparison found, not on an input it could not read."""
    po = v.get("port_order") if isinstance(v.get("port_order"), dict) else {}
    return (not v["pass"]) and (
        v.get("log_says") == "mismatch" or v.get("lvsdb_says") == "mismatch"
        or str(po.get("direct", "")).startswith("differ") or po.get("wrapper") == "no match")


# ---- the judging function on committed runs --------------------------------------------------

def test_fixture_match_passes():
    v = parse(CASES / "match" / "npnt.lvsdb.txt", CASES / "match" / "npnt.log.txt")
    assert v["pass"] is True and v["log_says"] == "match" and v["lvsdb_says"] == "match", v["reasons"]
    assert v["devices_layout"] == 1 and v["devices_schematic"] == 1


def test_fixture_mismatch_fails():
    # the CDL's emitter is 905 nm against 900 nm drawn: just past the deck's exact tolerance
    v = parse(CASES / "mismatch" / "npnt.lvsdb.txt", CASES / "mismatch" / "npnt.log.txt")
    assert v["pass"] is False
    assert v["log_says"] == "mismatch" and v["lvsdb_says"] == "mismatch"


def test_fixture_ports_out_of_order_fails_in_both():
    # the deck paired P1 with P2 by topology; its log says mismatch (names), and the gate's
    # reading of the lvsdb finds the same pairs with different names
    d = CASES / "port_order_swapped"
    v = parse(d / "porder_npnt.lvsdb.txt", d / "porder_npnt.log.txt", top="porder_npnt")
    assert v["pass"] is False
    assert v["log_says"] == "mismatch" and v["lvsdb_says"] == "mismatch"
    assert any("names differ" in p for p in v["lvsdb_problems"]), v["lvsdb_problems"]


@pytest.mark.parametrize("log_from,db_from", [("match", "mismatch"), ("mismatch", "match")])
def test_log_and_lvsdb_disagree_fails(log_from, db_from):
    v = parse(CASES / db_from / "npnt.lvsdb.txt", CASES / log_from / "npnt.log.txt")
    assert v["pass"] is False
    assert any("disagree" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part", ["lvsdb", "log"])
def test_removed_report_fails(tmp_path, part):
    db, log = CASES / "match" / "npnt.lvsdb.txt", CASES / "match" / "npnt.log.txt"
    missing = tmp_path / "gone"
    v = parse(missing if part == "lvsdb" else db, missing if part == "log" else log)
    assert v["pass"] is False
    assert any("missing" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part,marker", [("lvsdb", None), ("log", "LVS Total Run time"),
                                         ("log", "Congratulations! Netlists match.")])
def test_truncated_report_fails(tmp_path, part, marker):
    src = {"lvsdb": CASES / "match" / "npnt.lvsdb.txt", "log": CASES / "match" / "npnt.log.txt"}
    cut = tmp_path / f"cut.{part}.txt"
    faultkit.cut_mid_line(src[part], cut, marker)
    v = parse(cut if part == "lvsdb" else src["lvsdb"], cut if part == "log" else src["log"])
    assert v["pass"] is False, v


def test_lvsdb_of_another_top_cell_fails():
    v = parse(CASES / "match" / "npnt.lvsdb.txt", CASES / "match" / "npnt.log.txt", top="other")
    assert v["pass"] is False and any("no circuit pair" in x for x in v["reasons"]), v["reasons"]


def _readme_rows() -> dict[str, tuple[str, str]]:
    """folder -> (layout, schematic) of the table in tests/cases/lvs/README.md."""
    rows = {}
    for line in (CASES / "README.md").read_text().splitlines():
        m = re.match(r"\|\s*`([a-z_]+)/`\s*\|\s*`([^`]+)`\s*\|\s*`([^`]+)`\s*\|", line)
        if m:
            rows[m.group(1)] = (m.group(2), m.group(3))
    return rows


def test_readme_provenance_is_what_the_logs_show():
    """Each stored log names the layout and the schematic that the README's table says, and the
    README names every stored run folder."""
    rows = _readme_rows()
    folders = sorted(p.name for p in CASES.iterdir() if p.is_dir() and list(p.glob("*.log.txt")))
    assert sorted(rows) == folders, (rows, folders)
    for folder, (layout, schematic) in rows.items():
        logs = list((CASES / folder).glob("*.log.txt"))
        assert len(logs) == 1, logs
        text = logs[0].read_text()
        started = re.findall(r"Starting running SG13G2 Klayout LVS runset on (\S+)", text)
        netlist = re.findall(r": Netlist file: (\S+)", text)
        assert started == [layout], (folder, started, layout)
        assert netlist == [schematic], (folder, netlist, schematic)
        # the schematic is the probe file of that name (or the wrapper the gate wrote)
        stored = CASES / "probe" / Path(schematic).name
        if not stored.is_file():
            stored = CASES / folder / (Path(schematic).name + ".txt")
        assert stored.is_file(), f"{folder}: the schematic {schematic} is not stored here"
    # the reference netlist inside each lvsdb is the stored schematic's (le=905n in mismatch/)
    import klayout.db as kdb
    for folder, le in (("match", "0.9"), ("mismatch", "0.905")):
        db = kdb.LayoutVsSchematic()
        db.read(str(CASES / folder / "npnt.lvsdb.txt"))
        assert f"le={le}," in db.reference.to_s(), db.reference.to_s()
    wrapper = (CASES / "port_order_swapped" / "porder_npnt.cdl.txt").read_text()
    assert ".SUBCKT npnt B C E" in wrapper and "XW P1 P2 P3 npnt" in wrapper


@pytest.mark.parametrize("args", [["--lvsdb", "DB", "--log", "LOG"],
                                  ["--lvsdb", "DB", "--log", "LOG", "--out", "OUT"]])
def test_no_parse_only_mode(tmp_path, args):
    """The command line judges no stored run: the old parse-only switches are refused, and
    nothing is written or recorded."""
    m = CASES / "match"
    args = [str(m / "npnt.lvsdb.txt") if a == "DB" else str(m / "npnt.log.txt") if a == "LOG"
            else str(tmp_path / "o") if a == "OUT" else a for a in args]
    r = lvs(["--top", "npnt", *args], LODE_VERDICTS=str(tmp_path / "v"))
    assert r.returncode == 2, r.stdout + r.stderr
    assert not (tmp_path / "o").exists() and not (tmp_path / "v").exists()


# ---- the specification's run: the command line and what the deck's log says ran -------------

SWITCHES = CASES / "switches"      # real runs with one switch added (tests/cases/lvs/README.md)
SW_LAYOUT, SW_SCHEMATIC = "/tmp/lode-lvs-switches/probe/npnt.gds", "/tmp/lode-lvs-switches/probe/npnt.cdl"
# every stored run with a switch added: a part of the reason it must fail with
SWITCH_RUNS = {
    "no_net_names": "'Extracted netlist with net names: false'",
    "spice_comments": "'Extracted netlist with comments in details: true'",
    "net_only": "'Selected NET_ONLY option: true'",
    "no_simplify": "'Selected SIMPLIFY option: false'",
    "no_series_res": "'Selected SERIES_RES option: false'",
    "no_parallel_res": "'Selected PARALLEL_RES option: false'",
    "combine_devices": "'Selected COMBINE DEVICES option: true'",
    "top_lvl_pins": "'Selected TOP_LVL_PINS option: true'",
    "purge": "'Selected PURGE option: true'",
    "purge_nets": "'Selected PURGE_NETS option: true'",
    "ignore_top_ports_mismatch": "'Selected IGNORE_TOP_PORTS_MISMATCH option: true'",
    "implicit_nets": "'Selected IMPLICIT_NETS option: *'",
    "run_mode_flat": "the deck ran in flat mode",
    "layout_netlist": "'Selected LAYOUT_NETLIST option: /tmp/lode-lvs-switches/specified/npnt_extracted.cir'",
}


def judge_switch_case(name: str, edit=None, tmp: Path | None = None) -> dict:
    """``judge`` on the stored run ``switches/<name>/`` (its own .lvsdb, or the specified run's
    where the deck wrote none), optionally on a copy whose files ``edit(folder)`` changes."""
    d = SWITCHES / name
    if edit is not None:
        shutil.copytree(d, tmp / name)
        d = tmp / name
        edit(d)
    db = d / "npnt.lvsdb.txt"
    res, why = gate.judge("npnt", db if db.is_file() else SWITCHES / "specified" / "npnt.lvsdb.txt",
                          d / "npnt.log.txt", None, layout=SW_LAYOUT, schematic=SW_SCHEMATIC)
    return dict(res, reasons=why, **{"pass": not why})


def test_every_stored_switch_run_is_tested():
    assert sorted(p.name for p in SWITCHES.iterdir() if p.is_dir()) == sorted([*SWITCH_RUNS, "specified"])


def test_specified_run_passes():
    """The control: the specification's command line, stored the same way, passes."""
    v = judge_switch_case("specified")
    assert v["pass"] is True and v["log_says"] == "match" == v["lvsdb_says"], v["reasons"]
    assert v["kit_ran"]["mode"] == "deep"
    assert sorted(v["kit_ran"]["switches"]) == sorted(gate.DECK_SWITCHES)


@pytest.mark.parametrize("name", sorted(SWITCH_RUNS))
def test_run_with_a_switch_added_fails(name):
    """A real run of the kit's run_lvs.py with one switch added to the specification's command line
    (each switch of run_lvs.py in turn) fails the gate, on what the deck's log says it ran."""
    v = judge_switch_case(name)
    assert v["pass"] is False, v
    assert any(SWITCH_RUNS[name] in r for r in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("name", sorted(gate.DECK_SWITCHES) + ["mode"])
def test_switch_line_missing_fails(tmp_path, name):
    def edit(d):
        p = d / "npnt.log.txt"
        lines = p.read_text().splitlines(keepends=True)
        key = " mode is enabled." if name == "mode" else f" : {name}:"
        gone = [l for l in lines if key in l]
        assert len(gone) == 1, gone
        p.write_text("".join(l for l in lines if l not in gone))
    v = judge_switch_case("specified", edit, tmp_path)
    assert v["pass"] is False
    want = "does not log its mode" if name == "mode" else f"no '{name}' line"
    assert any(want in r for r in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("how,why", [
    ("value", "'Selected PURGE option: maybe'"),
    ("unknown_switch", "a switch 'Selected TOLERANCE option'"),
    ("twice", "twice"),
    ("not_understood", "not understood"),        # another line in the switch section
    ("no_prefix", "not understood"),             # a line without the deck logger's prefix
    ("section_end", "no switch section"),        # the section's last line removed
    ("netlist", "read the schematic(s) []"),     # the 'Netlist file:' line removed
    ("strict", "strict port mode"),              # the strict comparison line removed
    ("flow", "the deck's flow"),                 # the flow line removed
    ("option", "[schematic_netlist] purge"),     # one netlist option's line removed
    ("option_unknown", "[layout_netlist] tolerance"),
    ("schematic", "read the schematic"),         # another CDL named
    ("layout", "read the layout"),               # another layout named
])
def test_garbled_lvs_log_fails(tmp_path, how, why):
    def edit(d):
        p = d / "npnt.log.txt"
        text = p.read_text()
        line = next(l for l in text.splitlines(keepends=True) if "Selected PURGE option: false" in l)
        prefix = line[:line.index(" : ") + 3]
        if how == "value":
            text = text.replace(line, line.replace("false", "maybe"))
        elif how == "unknown_switch":
            text = text.replace(line, line + line.replace("PURGE", "TOLERANCE"))
        elif how == "twice":
            text = text.replace(line, line + line)
        elif how == "not_understood":
            text = text.replace(line, line + prefix + "Tolerances relaxed.\n")
        elif how == "no_prefix":
            text = text.replace(line, line + "Selected PURGE option: false\n")
        elif how == "section_end":
            text = re.sub(r".* : Applying SRAM integration support\.\n", "", text)
        elif how == "netlist":
            text = re.sub(r".* : Netlist file: .*\n", "", text)
        elif how == "strict":
            text = re.sub(r".* : Starting SG13G2 LVS Comparison in strict port mode\.\n", "", text)
        elif how == "flow":
            text = re.sub(r".* : SG13G2 LVS flow: .*\n", "", text)
        elif how == "option":
            text = re.sub(r".* : \[schematic_netlist\] purge: SKIPPED\n", "", text)
        elif how == "option_unknown":
            text = text.replace(" : [layout_netlist] purge: SKIPPED\n",
                                " : [layout_netlist] purge: SKIPPED\n" + prefix + "[layout_netlist] tolerance: ENABLED\n")
        elif how == "schematic":
            text = text.replace("Netlist file: /tmp/lode-lvs-switches/probe/npnt.cdl",
                                "Netlist file: /tmp/lode-lvs-switches/probe/npnt_le905.cdl")
        else:
            text = text.replace("LVS runset on /tmp/lode-lvs-switches/probe/npnt.gds",
                                "LVS runset on /tmp/lode-lvs-switches/probe/other.gds")
        assert text != p.read_text()
        p.write_text(text)
    v = judge_switch_case("specified", edit, tmp_path)
    assert v["pass"] is False
    assert any(why in r for r in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("extra", [*[[f] for f in gate.RUNNER_FLAGS],
                                   ["--implicit_nets=*"], ["--layout_netlist=x.cir"], ["--run_mode=flat"],
                                   ["--netlist=/tmp/other.cdl"], ["--run_mode=deep"], ["--purg"]])
def test_command_line_with_anything_added_fails(tmp_path, extra):
    tool = gate.kit_tool("lvs")
    gds, cdl, kit = tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path / "kit"
    cmd = gate.kit_command(tool, gds, cdl, "x", "deep", kit)
    assert gate.command_problems(cmd, tool, gds, cdl, "x", "deep", kit) == []
    found = gate.command_problems(cmd + extra, tool, gds, cdl, "x", "deep", kit)
    assert found and any(f"'{extra[0]}'" in f for f in found), found


@pytest.mark.parametrize("change", ["mode_removed", "runner", "python", "netlist", "top"])
def test_command_line_with_a_part_changed_fails(tmp_path, change):
    tool = gate.kit_tool("lvs")
    gds, cdl, kit = tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path / "kit"
    cmd = gate.kit_command(tool, gds, cdl, "x", "deep", kit)
    if change == "mode_removed":
        cmd = [a for a in cmd if not a.startswith("--run_mode")]
    elif change == "runner":
        cmd[1] = str(tmp_path / "run_lvs.py")
    elif change == "python":
        cmd[0] = "python3"
    elif change == "netlist":
        cmd = [a.replace("x.cdl", "y.cdl") for a in cmd]
    else:
        cmd = [a.replace("--topcell=x", "--topcell=y") for a in cmd]
    assert gate.command_problems(cmd, tool, gds, cdl, "x", "deep", kit)


# ---- the kit's deck on a probe ----------------------------------------------------------------

PROBE = CASES / "probe_gds.py"     # draws the probe (tests/cases/lvs/README.md)


def draw_probe(tmp_path_factory, out: Path) -> None:
    """Draw the probe into ``out``, one worker at a time: the kit's PCell library, which draws its
    npn13G2, writes and removes scratch files of fixed names under /tmp, so two workers drawing at
    once can remove each other's (pytest-xdist workers share the lock file)."""
    import fcntl
    base = tmp_path_factory.getbasetemp()
    base = base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base
    with open(base / "kit-pcell.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            subprocess.run([PY, str(PROBE), str(out)], check=True)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs_probe")
    draw_probe(tmp_path_factory, d / "npnt.gds")
    for f in PROBE_DIR.iterdir():
        shutil.copy(f, d / f.name)

    def one(name):
        out = d / f"out_{name}"
        r = lvs(["--gds", str(d / "npnt.gds"), "--cdl", str(d / f"{name}.cdl"), "--top", "npnt",
                 "--out", str(out)], LODE_VERDICTS=str(d / f"verdicts_{name}"))
        return name, (r, faultkit.read_verdict(out))

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        runs = dict(ex.map(one, ["npnt", "npnt_le905", "npnt_ports_swapped"]))
    return d, runs


def test_probe_matches(probe):
    _, runs = probe
    r, v = runs["npnt"]
    assert r.returncode == 0, v["reasons"]
    assert v["pass"] is True and v["log_says"] == "match" and v["lvsdb_says"] == "match"
    assert v["port_order"]["pass"] is True and v["port_order"]["wrapper"] == "match"
    assert "--run_mode=deep" in v["tool"]["command"]


@pytest.mark.parametrize("name", ["npnt", "npnt_le905", "npnt_ports_swapped"])
def test_probe_verdict_is_recorded_full_and_bound_to_its_inputs(probe, name):
    d, runs = probe
    _, v = runs[name]
    rec = json.loads((d / f"verdicts_{name}" / "lvs" / "npnt.json").read_text())
    want = [d / "npnt.gds", d / f"{name}.cdl", d / "npnt.v"]   # the model: <top>.v beside the CDL
    assert rec["pass"] is v["pass"] is (name == "npnt")
    assert rec["mode"] == "full"
    assert rec["inputs"] == {verdicts.key(p): verdicts.sha256(p) for p in want}
    head = rec["run"]["git_commit"].removesuffix("+dirty")
    ok = dict(rec, run=dict(rec["run"], git_commit=head))
    assert verdicts.not_signoff(ok, head) is None
    for p in want:   # each input is bound: a changed hash is no sign-off
        bad = dict(ok, inputs=dict(ok["inputs"], **{verdicts.key(p): "0" * 64}))
        assert "changed" in verdicts.not_signoff(bad, head)


def test_probe_emitter_just_past_tolerance_fails(probe):
    _, runs = probe
    r, v = runs["npnt_le905"]
    assert r.returncode != 0 and v["pass"] is False
    assert v["log_says"] == "mismatch" and v["lvsdb_says"] == "mismatch"
    assert v["tool"]["exit_code"] == 0   # the kit's runner exits 0 on a mismatch


def test_probe_ports_out_of_order_fails(probe):
    _, runs = probe
    r, v = runs["npnt_ports_swapped"]
    assert r.returncode != 0 and v["pass"] is False
    # the deck alone pairs pins by name and says match: only the port-order check sees it
    assert v["log_says"] == "match" and v["lvsdb_says"] == "match"
    assert v["port_order"]["direct"].startswith("differ")
    assert v["port_order"]["wrapper"] == "no match"


@pytest.mark.parametrize("swap", [False, True])
def test_wrapper_alone_sees_the_order(probe, tmp_path, swap):
    from lodeslice.gates import lvs as gate
    d, _ = probe
    ports = ["C", "B", "E"]
    ref = ["B", "C", "E"] if swap else ports
    wgds, wcdl, wrap = gate.build_wrapper(d / "npnt.gds", d / "npnt.cdl", "npnt", ref, ports, tmp_path)
    tool, db, log, code, _ = gate._kit_run(wgds, wcdl, wrap, "deep", tmp_path / "kit")
    assert tool["command_problems"] == []
    res, why = gate.judge(wrap, db, log, code, layout=str(wgds), schematic=str(wcdl))
    if swap:
        assert why and res["log_says"] == "mismatch", res
    else:
        assert not why, why


@pytest.mark.parametrize("part", ["gds", "cdl", "v"])
def test_removed_input_fails(probe, tmp_path, part, record_property):
    record_property("fault", "input_garbled:lvs:removed")
    d, _ = probe
    for f in ("npnt.gds", "npnt.cdl", "npnt.v"):
        if not f.endswith("." + part):
            shutil.copy(d / f, tmp_path / f)
    r = lvs(["--gds", str(tmp_path / "npnt.gds"), "--cdl", str(tmp_path / "npnt.cdl"), "--top", "npnt",
             "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("missing" in x for x in v["reasons"]), v["reasons"]


@pytest.mark.parametrize("part", ["gds", "cdl", "v"])
def test_truncated_input_fails(probe, tmp_path, part, record_property):
    record_property("fault", "input_garbled:lvs:truncated")
    d, _ = probe
    for f in ("npnt.gds", "npnt.cdl", "npnt.v"):
        shutil.copy(d / f, tmp_path / f)
    if part == "gds":
        data = (d / "npnt.gds").read_bytes()
        (tmp_path / "npnt.gds").write_bytes(data[: len(data) // 2 + 1])
    elif part == "cdl":
        faultkit.cut_mid_line(d / "npnt.cdl", tmp_path / "npnt.cdl", "npn13G2 le=900n")
    else:
        faultkit.cut_mid_line(d / "npnt.v", tmp_path / "npnt.v", "inout")
    r = lvs(["--gds", str(tmp_path / "npnt.gds"), "--cdl", str(tmp_path / "npnt.cdl"), "--top", "npnt",
             "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False, v


def test_unknown_top_cell_fails(probe, tmp_path):
    d, _ = probe
    r = lvs(["--gds", str(d / "npnt.gds"), "--cdl", str(d / "npnt.cdl"), "--top", "no_such_cell",
             "--out", str(tmp_path / "o")])
    v = faultkit.read_verdict(tmp_path / "o")
    assert r.returncode != 0 and v["pass"] is False
    assert any("not in" in x for x in v["reasons"]), v["reasons"]


# ---- the gate built to ignore top-level port mismatches (a deliberate test bug) ------------------

GATE_BUG = CASES / "gate_bugs" / "ignore_top_ports_mismatch.patch"


@pytest.fixture(scope="module")
def ports_ignored(probe, tmp_path_factory):
    """The probe without its label E (its emitter port: the layout lacks a pin the CDL has), through
    the project's gate and through a copy whose command builder adds --ignore_top_ports_mismatch
    (tests/cases/lvs/gate_bugs/): {name: (exit code, verdict)}."""
    import klayout.db as kdb
    d, _ = probe
    w = tmp_path_factory.mktemp("lvs_ports_ignored")
    for f in ("npnt.cdl", "npnt.v"):
        shutil.copy(d / f, w / f)
    ly = kdb.Layout()
    ly.read(str(d / "npnt.gds"))
    top = ly.cell("npnt")
    gone = [(li, sh) for li in ly.layer_indexes() for sh in top.shapes(li).each()
            if sh.is_text() and sh.text.string == "E"]
    assert len(gone) == 1, gone
    top.shapes(gone[0][0]).erase(gone[0][1])
    ly.write(str(w / "npnt.gds"))
    assert faultkit.BANNER in GATE_BUG.read_text().splitlines()[0].lower()
    copy = faultkit.project_copy(w / "proj")
    faultkit.apply_patch(copy, GATE_BUG)

    def one(job):
        name, root = job
        r = lvs(["--gds", str(w / "npnt.gds"), "--cdl", str(w / "npnt.cdl"), "--top", "npnt",
                 "--out", str(w / name)], root, LODE_VERDICTS=str(w / f"v_{name}"))
        return name, (r.returncode, faultkit.read_verdict(w / name))

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        return dict(ex.map(one, [("project", REPO), ("bugged", copy)]))


def test_missing_port_label_fails(ports_ignored):
    code, v = ports_ignored["project"]
    assert code == 1 and v["pass"] is False and v["log_says"] == "mismatch", v["reasons"]
    assert not [r for r in v["reasons"] if "specification's run" in r or "command line" in r], v["reasons"]


def test_gate_that_ignores_port_mismatches_fails(ports_ignored):
    """The copy's deck ignores the missing port and says match; the gate fails on its command line
    and on the deck's log."""
    code, v = ports_ignored["bugged"]
    assert v["log_says"] == "match" and "--ignore_top_ports_mismatch" in v["tool"]["command"], v
    assert code == 1 and v["pass"] is False, v["reasons"]
    assert any("'--ignore_top_ports_mismatch'" in r for r in v["reasons"]), v["reasons"]
    assert any("'Selected IGNORE_TOP_PORTS_MISMATCH option: true'" in r for r in v["reasons"]), v["reasons"]
    assert any("strict port mode" in r for r in v["reasons"]), v["reasons"]


# ---- the project: unmodified copy and planted faults ------------------------------------------

@pytest.fixture(scope="module")
def cells():
    return make_cells()


@pytest.fixture(scope="module")
def baseline(tmp_path_factory, cells):
    """An unmodified copy of the project, built there, every cell checked there (the planted
    faults on every design are in tests/test_faults.py)."""
    try:
        copy = faultkit.project_copy(tmp_path_factory.mktemp("lvs_base") / "proj")
    except Exception as exc:
        return {"error": f"{type(exc).__name__}: {exc}"}
    b = faultkit.build_gds(copy)
    return {"build": b, "cells": list(cells), "root": copy,
            "verdicts": run_cells(copy, list(cells)) if b.returncode == 0 else {}}


def test_unmodified_copy_passes(baseline, cells):
    assert "error" not in baseline, baseline.get("error")
    assert baseline["build"].returncode == 0, baseline["build"].stderr[-2000:]
    assert set(baseline["verdicts"]) == set(cells)
    bad = {c: v["reasons"] for c, v in baseline["verdicts"].items() if not v["pass"]}
    assert not bad, f"LVS fails on the unmodified project: {bad}"


def test_make_lvs_covers_every_cell(cells, tmp_path):
    r = subprocess.run(["make", "-n", "lvs", f"BUILD={tmp_path}"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    runs = re.findall(r"-m lodeslice\.gates\.lvs --gds (\S+) --cdl (\S+) --top (\S+) --out (\S+)", r.stdout)
    assert sorted(t for _, _, t, _ in runs) == sorted(cells), r.stdout
    for gds, cdl, top, out in runs:
        assert (gds, cdl, out) == (f"{tmp_path}/gds/{top}.gds", f"cells/{top}/{top}.cdl", f"{tmp_path}/lvs/{top}")


# ---- a label on an inner net: a layout pin that is no CDL port ----------------------------------

def inner_nets(cdl: Path, cell: str) -> list[str]:
    """The nets of ``.SUBCKT cell`` that are not its ports, sorted."""
    from lodeslice.views import cdl as cdlread
    return sorted(cdlread.subckt_nets(cdl, cell) - set(cdlread.subckt_ports(cdl, cell)))


def label_inner_net(gds: Path, lvsdb: Path, cell: str, net: str, out: Path) -> tuple:
    """A copy of ``gds`` (written to ``out``) with one label ``net`` added in the top cell, on the
    label layer of a routing metal, at a point of that metal which belongs to the layout net that
    the passing LVS run (``lvsdb``) paired with the CDL's net ``net``. The rule picks the place:
    the first metal (kit order) whose layer in the lvsdb equals the GDS's drawing of that metal
    and carries a shape of the net; in it, the first box of the net's merged shapes; its centre."""
    import klayout.db as kdb
    from lodeslice.views import kitlayers
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    xref = db.xref()
    lnet = None
    for cp in xref.each_circuit_pair():
        if cp.first() is not None and cp.first().name == cell:
            for np_ in xref.each_net_pair(cp):
                if np_.second() is not None and np_.second().name.upper() == net.upper() \
                        and np_.status() == kdb.NetlistCrossReference.Match:
                    lnet = np_.first()
    assert lnet is not None, f"the passing LVS run paired no layout net with {net}"
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    for m in kitlayers.metals():
        li = ly.find_layer(kdb.LayerInfo(*m.drawing))
        if li is None:
            continue
        metal = kdb.Region(top.begin_shapes_rec(li)).merged()
        for name in db.layer_names():
            whole = db.layer_by_name(name)
            if whole.is_empty() or not (whole ^ metal).is_empty():
                continue
            mine = db.shapes_of_net(lnet, whole, True).merged()
            boxes = [t.bbox() for p in mine.each()
                     for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids) if t.is_box()]
            if not boxes:
                continue
            c = sorted(boxes, key=lambda b: (b.left, b.bottom))[0].center()
            assert sum(1 for p in metal.each() if p.inside(c)) == 1
            top.shapes(ly.layer(*m.label)).insert(kdb.Text(net, kdb.Trans(c.x, c.y)))
            ly.write(str(out))
            return m.name, (c.x, c.y)
    raise AssertionError(f"no metal of net {net} found in {gds}")


@pytest.fixture(scope="module")
def labelled_runs(baseline, cells, tmp_path_factory):
    """For each cell of the unmodified copy that has an inner net: its built GDS with a label on
    its first inner net, through the whole gate."""
    assert "error" not in baseline and baseline["build"].returncode == 0, "the unmodified copy was not built"
    root = baseline["root"]
    jobs = []
    for c in cells:
        cdl = root / "cells" / c / f"{c}.cdl"
        nets = inner_nets(cdl, c)
        if nets:
            jobs.append((c, nets[0]))
    d = tmp_path_factory.mktemp("lvs_label")

    def one(job):
        c, net = job
        v0 = baseline["verdicts"][c]
        assert v0["pass"], f"undecided: {c} does not pass LVS unmodified: {v0['reasons']}"
        gds = d / c / f"{c}.gds"
        gds.parent.mkdir()
        where = label_inner_net(root / "build" / "gds" / f"{c}.gds", Path(v0["lvsdb"]), c, net, gds)
        out = d / c / "lvs"
        r = lvs(["--gds", str(gds), "--cdl", str(root / "cells" / c / f"{c}.cdl"), "--top", c,
                 "--out", str(out)], root=root, LODE_VERDICTS=str(d / c / "verdicts"))
        return c, {"net": net, "where": where, "exit": r.returncode, "verdict": faultkit.read_verdict(out),
                   "recorded": json.loads((d / c / "verdicts" / "lvs" / f"{c}.json").read_text())}

    with cf.ThreadPoolExecutor(WORKERS) as ex:
        return dict(ex.map(one, jobs))


def test_label_on_an_inner_net_fails(labelled_runs):
    """A slice's layout pins must equal its CDL ports: one label added on an inner net (which the
    extractor makes a top-level pin) fails LVS, although the net it names is the right one."""
    assert labelled_runs, "no cell with an inner net: the test decides nothing"
    for c, run in labelled_runs.items():
        v = run["verdict"]
        assert run["exit"] != 0 and v["pass"] is False and run["recorded"]["pass"] is False, (c, v)
        assert lvs_finding(v), (c, v["reasons"])
        assert any(f"pin {run['net']} / (none)" in p for p in v["lvsdb_problems"]), (c, v["lvsdb_problems"])


def test_built_slices_label_only_their_ports(baseline, cells):
    """No label of a built cell on a label layer (datatype 25: every layer from which the kit's
    LVS deck reads net names, ``labels(<layer>, 25)``) carries a name that is not a CDL port. (The
    kit's device PCells keep their own texts on TEXT 63/0, which the deck reads for device
    recognition only.)"""
    import klayout.db as kdb
    from lodeslice.views import cdl as cdlread
    root = baseline["root"]
    for c in cells:
        ports = set(cdlread.subckt_ports(root / "cells" / c / f"{c}.cdl", c))
        ly = kdb.Layout()
        ly.read(str(root / "build" / "gds" / f"{c}.gds"))
        names = set()
        for li in ly.layer_indexes():
            if ly.get_info(li).datatype != 25:
                continue
            it = ly.cell(c).begin_shapes_rec(li)
            while not it.at_end():
                if it.shape().is_text():
                    names.add(it.shape().text.string)
                it.next()
        assert names and names <= ports, (c, sorted(names - ports))


# ---- the port-order wrapper of an array whose CDL includes its slices' CDLs ----------------------

def test_wrapper_keeps_relative_includes_readable():
    from lodeslice.gates.lvs import _absolute_includes
    arrays = cellreg.arrays()
    assert arrays
    for array in arrays:
        folder = REPO / "cells" / array
        text = (folder / f"{array}.cdl").read_text()
        fixed = _absolute_includes(text, folder)
        incs = re.findall(r'^\.INCLUDE\s+"([^"]+)"', fixed, re.M | re.I)
        n = len(re.findall(r"^\.include\s", text, re.M | re.I))
        assert n >= 1 and len(incs) == n and all(Path(p).is_absolute() and Path(p).is_file() for p in incs)
        assert _absolute_includes(".include /a-b/x.cdl\n", folder) == '.include "/a-b/x.cdl"\n'
