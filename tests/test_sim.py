"""lodeslice.sim: CDL conversion, netlists read by name, the deck writer, the ngspice runner and
the parsers. Every reader fails loudly on a missing, cut-short or unreadable input."""
from __future__ import annotations

import re

import random
import shutil
from pathlib import Path

import pytest

from lodeslice import config
from lodeslice.sim import bench, cdl, netlist, parse, runner
from lodeslice.sim.deck import Deck, corner_lines
from lodeslice.sim.report import spice_number

CASES = Path(__file__).parent / "cases" / "sim"
LATCH_CDL = config.CELLS_DIR / "cml_latch" / "cml_latch.cdl"


# ---- CDL -> SPICE ------------------------------------------------------------------------------
def test_cdl_devices_become_subcircuit_calls():
    text = cdl.convert(LATCH_CDL)
    devs = netlist.devices(text, "cml_latch")
    names = {d.name for d in devs}
    assert "XQT" in names and "XRE" in names
    qt = next(d for d in devs if d.name == "XQT")
    assert qt.model == "npn13G2" and qt.params["nx"] == _tail_nx(LATCH_CDL.read_text())
    assert all(l.split()[0][0] in "X." or l.startswith("*") for l in text.splitlines() if l.strip())


def test_cdl_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="missing"):
        cdl.convert(tmp_path / "nope.cdl")


def test_cdl_truncated_mid_line_fails(tmp_path):
    text = LATCH_CDL.read_text()
    cut = text[: text.index("npn13G2", text.index("QT ")) + 4]      # mid-line, before .ENDS
    p = tmp_path / "cut.cdl"
    p.write_text(cut)
    with pytest.raises(cdl.CdlError):
        cdl.convert(p)


@pytest.mark.parametrize("line", [
    "Q9 A B C GND npnXYZ le=900n",            # not a kit device
    "Q9 A B GND npn13G2 le=900n",              # too few nodes
    "L1 A B 1n",                               # element the converter does not know
    "Q9 A B C GND npn13G2 le=",                # unreadable parameter
])
def test_cdl_unknown_lines_fail(line):
    with pytest.raises(cdl.CdlError):
        cdl.convert_text(f".SUBCKT t A B C GND\n{line}\n.ENDS t\n")


# ---- netlists ------------------------------------------------------------------------------------
def test_isolate_ground_renames_gnd_but_not_parameters():
    t = ".SUBCKT c A GND\nXR1 A GND GND rppd w=1u\nCext_1 A gnd 1f\n.ENDS c\n"
    out = netlist.isolate_ground(t)
    assert "GND" not in out.replace(netlist.GROUND_ALIAS, "")
    assert netlist.subckt_ports(out, "c") == ["A", netlist.GROUND_ALIAS]


def _tail_nx(cdl_text: str) -> str:
    """The Nx written on QT's line of a latch CDL."""
    m = re.search(r"^QT\s.*\bNx=(\d+)", cdl_text, re.M)
    assert m, "no QT line with Nx in the CDL"
    return m.group(1)


def _ext():
    return netlist.devices(netlist.plain_names((CASES / "cml_latch.pex.spice").read_text()), "cml_latch")


PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VB", "VCC", "GND"]


@pytest.mark.parametrize("reverse", [False, True])
def test_extracted_devices_match_cdl_by_topology_in_any_order(reverse):
    ref = netlist.devices(cdl.convert(CASES / "cml_latch.cdl"), "cml_latch")
    ext = _ext()
    pairs, nets = netlist.map_nets(ref, list(reversed(ext)) if reverse else ext, PORTS)
    assert nets["na"].startswith("ls_n") and nets["na"] != nets["nb"] != nets["nt"]
    m = netlist.match_devices(ref, ext, "npn13G2", PORTS)
    assert m["QT"].params["nx"] == _tail_nx((CASES / "cml_latch.cdl").read_text())
    assert m["QX1"].nets["b"] == "Q" and m["QX2"].nets["b"] == "QB"
    m2 = netlist.match_devices(ref, list(reversed(ext)), "npn13G2", PORTS)
    assert {k: v.name for k, v in m.items()} == {k: v.name for k, v in m2.items()}


def test_match_fails_when_a_device_is_missing():
    ref = netlist.devices(cdl.convert(CASES / "cml_latch.cdl"), "cml_latch")
    ext = [d for d in _ext() if d.nets.get("b") != "CKB"]
    with pytest.raises(netlist.NetlistError):
        netlist.match_devices(ref, ext, "npn13G2", PORTS)


def test_match_fails_when_a_device_is_rewired():
    """QC2's base on CK instead of CKB: no extracted device of its nets, or one paired two ways."""
    ref = netlist.devices(cdl.convert_text((CASES / "cml_latch.cdl").read_text().replace(
        "QC2 NB CKB", "QC2 NB CK")), "cml_latch")
    with pytest.raises(netlist.NetlistError):
        netlist.match_devices(ref, _ext(), "npn13G2", PORTS)


def test_match_fails_on_another_size():
    text = (CASES / "cml_latch.cdl").read_text()
    nx = _tail_nx(text)
    ref = netlist.devices(cdl.convert_text(re.sub(rf"^(QT\s.*\bNx=){nx}\b", rf"\g<1>{int(nx) - 1}", text,
                                                  flags=re.M)), "cml_latch")
    with pytest.raises(netlist.NetlistError, match="QT"):
        netlist.match_devices(ref, _ext(), "npn13G2", PORTS)


def test_plain_names_refuses_a_clash():
    assert netlist.plain_names("X1 \\$21 a b\n") == "X1 ls_n21 a b\n"
    with pytest.raises(netlist.NetlistError):
        netlist.plain_names("X1 ls_n3 \\$3\n")


def test_extracted_netlist_truncated_fails():
    text = (CASES / "cml_latch.pex.spice").read_text()
    cut = text[: text.index("Cext_5") + 9]
    with pytest.raises(netlist.NetlistError, match="ENDS"):
        netlist.devices(cut, "cml_latch")


def test_bench_instance_connects_by_port_name():
    spice = ".SUBCKT c B A GND\n.ENDS c\n"
    line = bench.instance("U", "c", netlist.isolate_ground(spice), {"A": "na", "B": "nb", "GND": "g"})
    assert line == "XU nb na g c"
    with pytest.raises(bench.BenchError, match="does not connect"):
        bench.instance("U", "c", spice, {"A": "na"})
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.instance("U", "c", spice, {"A": "na", "B": "nb", "GND": "g", "Z": "z"})


def test_pex_internal_ports_get_their_own_nodes():
    """A labelled inner net that an extractor made a port gets a bench node of its own; a port
    that is neither a CDL port nor a CDL net fails."""
    from lodeslice import cells
    c = cells.get("cml_latch")
    spice = ".SUBCKT cml_latch D DB CK CKB Q QB VB VCC GND NA\n.ENDS cml_latch\n"
    extra = bench.internal_ports(c, netlist.isolate_ground(spice), "l")
    assert extra == {"NA": "l_na"}
    with pytest.raises(bench.BenchError, match="neither"):
        bench.internal_ports(c, spice.replace(" NA", " ZZ"), "l")


# ---- deck ------------------------------------------------------------------------------------------
def test_deck_has_corner_sections_temperature_and_spiceinit(tmp_path):
    for name in ("typ", "slow", "fast"):
        c = config.corner(name)
        lines = corner_lines(name)
        assert f".lib cornerHBT.lib {c['hbt']}" in lines
        assert f".lib cornerRES.lib {c['res']}" in lines
        assert f".lib cornerMOSlv.lib {c['mos']}" in lines
        assert f".temp {c['temp_c']}" in lines
    p = Deck("t", "slow", [], ["V1 a 0 1"], ["op"]).write(tmp_path)
    assert (tmp_path / ".spiceinit").is_file()
    assert "set num_threads=1" in p.read_text()
    assert bench.make_bench("cml_latch", "pre", "slow").vcc == pytest.approx(config.template()["cml_supply_v"] * 0.9)


def test_unknown_corner_fails():
    with pytest.raises(config.ConfigError):
        corner_lines("nominal")


# ---- runner ----------------------------------------------------------------------------------------
NONCONVERGING = """* an operating point that cannot converge (stepping switched off)
.lib cornerHBT.lib hbt_wcs
.temp 125
.options itl1=2 gminsteps=0 srcsteps=0
V1 c 0 2.5
R1 c b 1k
XQ1 c b 0 0 npn13G2 le=900n we=70n Nx=4
.control
op
print v(b)
quit
.endc
.end
"""


def _deck(tmp_path, text):
    p = tmp_path / "deck.sp"
    p.write_text(text)
    shutil.copy2(config.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    return p


def test_runner_raises_on_non_converged_run(tmp_path):
    with pytest.raises(runner.SimError):
        runner.run(_deck(tmp_path, NONCONVERGING))


def test_runner_raises_on_unknown_subcircuit(tmp_path):
    with pytest.raises(runner.SimError):
        runner.run(_deck(tmp_path, "* x\nX1 a 0 nosuchcell\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"))


def test_runner_raises_on_missing_output(tmp_path):
    with pytest.raises(runner.SimError, match="missing"):
        runner.run(_deck(tmp_path, "* x\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"),
                   outputs=["never.txt"])


def test_runner_needs_spiceinit(tmp_path):
    p = tmp_path / "deck.sp"
    p.write_text("* x\n.end\n")
    with pytest.raises(runner.SimError, match="spiceinit"):
        runner.run(p)


def test_runner_excuses_gmin_failure_only_when_stepping_recovers():
    runner.check_log("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n", "x")
    with pytest.raises(runner.SimError):
        runner.check_log("Warning: Dynamic gmin stepping failed\nop simulation(s) aborted\n", "x")
    with pytest.raises(runner.SimError):
        runner.check_log("Warning: Dynamic gmin stepping failed\n", "x")


SINGULAR = "Warning: singular matrix:  check nodes a and b\n"


def test_runner_excuses_a_singular_matrix_only_inside_a_recovered_stepping_attempt():
    runner.check_log("Note: Starting dynamic gmin stepping\n" + SINGULAR + "Warning: Dynamic gmin stepping failed\n"
                     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", "x")
    with pytest.raises(runner.SimError, match="no stepping method recovered"):      # not recovered
        runner.check_log("Note: Starting dynamic gmin stepping\n" + SINGULAR + "Warning: Dynamic gmin stepping failed\n"
                         "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n", "x")
    with pytest.raises(runner.SimError, match="singular"):                          # outside stepping
        runner.check_log(SINGULAR + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", "x")
    with pytest.raises(runner.SimError, match="singular"):                          # after it ended
        runner.check_log("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + SINGULAR, "x")


# ---- parsers -----------------------------------------------------------------------------------------
OP = "junk\nLS_BEGIN\nv(a) = 1.000000e+00\ni(v1) = -2.5e-04\nLS_END\n"


def test_op_block_reads_values():
    assert parse.op_block(OP, ["v(a)", "i(v1)"]) == {"v(a)": 1.0, "i(v1)": -2.5e-4}


@pytest.mark.parametrize("text,msg", [
    (OP.replace("LS_END\n", ""), "LS_END"),                     # run cut short
    (OP[: OP.index("i(v1)") + 8], "LS_END"),                  # truncated mid-line
    (OP.replace("i(v1) = -2.5e-04", "i(v1) = nan"), "not understood"),
    (OP.replace("i(v1) = -2.5e-04", "i(v1) -2.5e-04"), "not understood"),
    (OP.replace("i(v1) = -2.5e-04\n", ""), "missing"),
    ("", "LS_BEGIN"),
])
def test_op_block_fails_loudly(text, msg):
    with pytest.raises(parse.ParseError, match=msg):
        parse.op_block(text, ["v(a)", "i(v1)"])


def _table(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    return p


TABLE = " time v(q)\n 0.0 1.0\n 1e-12 1.5\n 2e-12 2.0\n"


def test_wrdata_reads_and_interpolates(tmp_path):
    t = parse.wrdata(_table(tmp_path, TABLE), ["v(q)"], t_end=2e-12)
    assert parse.interp(t["time"], t["v(q)"], 1.5e-12) == pytest.approx(1.75)
    assert parse.crossings(t["time"], t["v(q)"], 1.25) == [(pytest.approx(0.5e-12), 1)]


@pytest.mark.parametrize("text,msg", [
    (TABLE[:-3], "not terminated"),                            # truncated mid-line
    (TABLE.replace(" 2e-12 2.0\n", " 2e-12\n"), "fields"),
    (TABLE.replace("v(q)", "v(x)"), "header lacks"),
    (TABLE.replace("2.0\n", "abc\n"), "not a number"),
    (TABLE.replace(" 2e-12 2.0\n", ""), "before the run's end"),
    (TABLE.replace("1e-12", "3e-12"), "does not increase"),
    (" time v(q) v(q)\n 0.0 1.0 1.0\n 1e-12 1.5 1.5\n 2e-12 2.0 2.0\n", "more than once"),
])
def test_wrdata_fails_loudly(tmp_path, text, msg):
    with pytest.raises(parse.ParseError, match=msg):
        parse.wrdata(_table(tmp_path, text), ["v(q)"], t_end=2e-12)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(parse.ParseError, match="missing"):
        parse.wrdata(tmp_path / "none.txt", ["v(q)"])


def test_interp_outside_table_fails():
    with pytest.raises(parse.ParseError):
        parse.interp([0.0, 1.0], [0.0, 1.0], 2.0)


# ---- stimulus -------------------------------------------------------------------------------------------
def test_sequence_is_random_1_getrandbits_64_msb_first():
    x = random.Random(1).getrandbits(64)
    bits = bench.sequence(1, 64)
    assert len(bits) == 64 and int("".join(map(str, bits)), 2) == x


def test_timing_samples_before_each_edge_alternating_phases():
    tm = bench.timing()
    for k in range(6):
        e = tm.edge_time(k)
        assert tm.bit_time(k) < tm.sample_time(k) < e
        assert tm.clock_high(tm.sample_time(k)) == (k % 2 == 0)    # even: transparent, odd: holding


@pytest.mark.parametrize("text,value", [("900n", 9e-7), ("9e-07", 9e-7), ("1.6u", 1.6e-6), ("2meg", 2e6),
                                        ("4", 4.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "op simulation(s) aborted",
    "tran simulation(s) aborted",
    "Error: no such vector v(zz)",
    "Error on line 3 :",
    "The temperature limiting function received NaN.",
])
def test_check_log_failure_lines(line):
    with pytest.raises(runner.SimError):
        runner.check_log(f"Note: fine\n{line}\nngspice-45 done\n", "x")


def test_bench_settings_missing_or_truncated_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.settings(tmp_path / "none.yaml")
    text = bench.BENCH_FILE.read_text()
    p = tmp_path / "bench.yaml"
    p.write_text(text[: text.index("clock_period_ps") + 8])              # cut mid-line
    with pytest.raises(bench.BenchError):
        bench.settings(p)
    assert bench.settings()["function"]["seed"] == config.spec()["signoff"]["function"]["seed"]
