"""Current-density gate (lodeslice/gates/density.py): rppd width, head contacts and the vias of
resistor-only islands against the process specification's limits (lodeslice/gates/density.yaml).

The geometry cases are drawn here with klayout.db on the kit's layer numbers (nothing is committed
as GDS): one or two rppd bodies with their heads, Cont bars under Metal1, a chain of vias up to a
pinned Metal5 (or a pinned Metal2), each case just inside and just past a limit. The built cells
are judged by the sign-off; here, copies of their layouts with vias removed must fail, and the
probe currents of the sign-off's operating points are checked against the supply and ground
currents that the bench reads through sources of its own (Kirchhoff's current law at a net where
only resistors meet).
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gatekit  # noqa: E402

from lodeslice import cells as cellreg
from lodeslice import config
from lodeslice.gates import density
from lodeslice.gates.common import GateError
from lodeslice.sim import cdl, netlist
from lodeslice.sim.report import ReportError
from lodeslice.views import kitlayers

LIM = density.limits()
CELLS_R = [c for c in ("bias_ref", "cml_buf", "cml_latch", "cml_div2")]
BUILD = config.BUILD


def _lds():
    return kitlayers.lyp_layers(list(density.KIT_LAYERS))


# ---------------------------------------------------------------------------------------------
# synthetic layouts
def draw(path: Path, resistors: list[dict], *, strap: bool = False, activ_on_m1: bool = False,
         via_size_nm: int = 190, top_metal: int = 5) -> Path:
    """rppd bodies side by side (x pitch 6 um), each ``{"w": nm, "cont": (top, bottom) Cont bar
    length per head in nm, "vias": {cut: count}}``. The bottom head's Metal1 carries a pin (its
    current leaves there). Over the top head, a landing of the same box on every metal from Metal1
    to Metal ``top_metal``, each cut layer a row of ``vias[cut]`` (default 1) between them, the
    top one with a pin. ``strap``: the second resistor's top head shares the first one's Metal1
    landing (and so its via chain). ``activ_on_m1``: a Cont on Activ under the first top landing
    (a transistor terminal)."""
    import klayout.db as kdb

    lds = _lds()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("synth")

    def box(name, x0, y0, x1, y1):
        top.shapes(ly.layer(*lds[name])).insert(kdb.Box(x0, y0, x1, y1))

    y0, y1 = 0, 2000                           # the body, in y
    for j, r in enumerate(resistors):
        w, x = r["w"], j * 6000
        for name in ("PolyRes.drawing", "EXTBlock.drawing", "pSD.drawing"):
            box(name, x - 200, y0 - 600, x + w + 200, y1 + 600)
        box("SalBlock.drawing", x - 200, y0, x + w + 200, y1)
        box("GatPoly.drawing", x, y0 - 430, x + w, y1 + 430)
        ctop, cbot = r["cont"]
        for yc, ln in ((y1 + 200, ctop), (y0 - 360, cbot)):
            if ln:
                box("Cont.drawing", x + 20, yc, x + 20 + ln, yc + 160)
        box("Metal1.drawing", x, y0 - 420, x + w, y0 - 120)
        box("Metal1.pin", x, y0 - 420, x + w, y0 - 120)
        if strap and j == 1:
            continue
        land = (x, y1 + 140, x + 3600, y1 + 1000)
        if strap and j == 0:
            box("Metal1.drawing", x, y1 + 140, 6000 + resistors[1]["w"], y1 + 1000)
        if activ_on_m1 and j == 0:
            box("Activ.drawing", x + w + 400, y1 + 600, x + w + 800, y1 + 1000)
            box("Cont.drawing", x + w + 500, y1 + 700, x + w + 660, y1 + 860)
        for k in range(top_metal):
            box(f"{density.METALS[k]}.drawing", *land)
        for k in range(top_metal - 1):
            cut = density.CUTS[k]
            for i in range(r.get("vias", {}).get(cut, 1)):
                vx = x + 60 + i * 410
                box(f"{cut}.drawing", vx, y1 + 500, vx + via_size_nm, y1 + 500 + via_size_nm)
        box(f"{density.METALS[top_metal - 1]}.pin", x, y1 + 140, x + 300, y1 + 400)
    path = Path(path)
    ly.write(str(path))
    return path


def geo(tmp_path, resistors, **kw) -> density.Layout:
    return density.read_geometry(draw(tmp_path / "s.gds", resistors, **kw), "synth", LIM)


def cur_of(values: dict) -> dict:
    """{(state, corner): {name: mA}} from {name: mA} at one state and corner."""
    return {("S", "typ"): dict(values)}


def one(tmp_path, w=500, cont=(460, 460), vias=None, **kw):
    return geo(tmp_path, [{"w": w, "cont": cont, "vias": vias or {}}], **kw)


# ---------------------------------------------------------------------------------------------
def test_synthetic_geometry_is_read(tmp_path):
    lay = one(tmp_path, vias={"Via1": 3, "Via2": 2, "Via3": 2, "Via4": 4})
    assert len(lay.resistors) == 1
    r = lay.resistors[0]
    assert r.width_um == pytest.approx(0.5)
    assert sorted(r.head_cont_um2) == pytest.approx([0.46 * 0.16, 0.46 * 0.16])
    got = {c.cut: c.count for c in lay.cuts}
    assert got == {"Via1": 3, "Via2": 2, "Via3": 2, "Via4": 4}


@pytest.mark.parametrize("w_nm", [500, 2000])
@pytest.mark.parametrize("past", [False, True])
def test_rppd_width_limit(tmp_path, w_nm, past):
    """I = 1.2 mA/um x width passes; 0.01 % more fails (vias and contacts given room)."""
    lay = one(tmp_path, w=w_nm, cont=(w_nm - 40, w_nm - 40), vias={c: 9 for c in density.CUTS})
    i = LIM["rppd_ma_per_um"] * w_nm / 1000 * (1.0001 if past else 1.0)
    fails, _, out = density.judge(lay, {"R": 0}, cur_of({"R": i}), LIM)
    assert bool([f for f in fails if "rppd limit" in f]) is past, fails
    assert out["worst"]["rppd"][0] == pytest.approx(i / (w_nm / 1000) / LIM["rppd_ma_per_um"])


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("past", [False, True])
def test_head_contact_limit(tmp_path, which, past):
    """The head with the shorter Cont bar (top or bottom) sets the limit: I = 0.3 mA per
    0.16 x 0.16 um of Cont passes, 0.01 % more fails, naming that head."""
    cont = [1960, 1960]
    cont[which] = 500
    lay = one(tmp_path, w=2000, cont=tuple(cont), vias={c: 9 for c in density.CUTS})
    rated = 0.5 * 0.16 / 0.16 ** 2 * LIM["contact_ma"]
    i = rated * (1.0001 if past else 1.0)
    fails, _, _ = density.judge(lay, {"R": 0}, cur_of({"R": i}), LIM)
    cf = [f for f in fails if "of Cont under Metal1" in f]
    assert len(cf) == (1 if past else 0), fails
    if past:
        y = lay.resistors[0].heads[[a < 0.1 for a in lay.resistors[0].head_cont_um2].index(True)].bbox()
        assert f"{y.bottom / 1000}" in cf[0]


@pytest.mark.parametrize("cut", density.CUTS)
@pytest.mark.parametrize("past", [False, True])
def test_via_limit_each_layer(tmp_path, cut, past):
    """One cut layer with 2 vias, the others with 9: I = 2 x 0.4 mA passes, 0.01 % more fails on
    that layer alone."""
    vias = {c: 9 for c in density.CUTS}
    vias[cut] = 2
    lay = one(tmp_path, w=2000, cont=(1960, 1960), vias=vias)
    i = 2 * LIM["vias"][cut]["ma"] * (1.0001 if past else 1.0)
    fails, _, out = density.judge(lay, {"R": 0}, cur_of({"R": i}), LIM)
    assert [f.split()[0] for f in fails] == ([cut] if past else []), fails
    assert out["worst"][cut][0] == pytest.approx(i / (2 * LIM["vias"][cut]["ma"]))


@pytest.mark.parametrize("order", [(0.5, 0.4), (0.4, 0.5)])
def test_strap_carries_the_sum(tmp_path, order):
    """Two resistors' top heads on one Metal1 strap and one chain of 2 vias a layer: each current
    alone is within 0.8 mA, their sum (0.9 mA) is not; in either order of the two currents."""
    rs = [{"w": 1000, "cont": (960, 960), "vias": {c: 2 for c in density.CUTS}},
          {"w": 1000, "cont": (960, 960)}]
    lay = geo(tmp_path, rs, strap=True)
    assert any(len(c.heads) == 2 for c in lay.cuts)
    fails, _, _ = density.judge(lay, {"A": 0, "B": 1}, cur_of({"A": order[0], "B": order[1]}), LIM)
    assert fails and all("A, B" in f for f in fails), fails
    fails, _, _ = density.judge(lay, {"A": 0, "B": 1}, cur_of({"A": order[0], "B": 0.3}), LIM)
    assert not fails, fails


def test_shared_island_stops_the_chain(tmp_path):
    """A Cont on Activ under the top landing (a transistor terminal): that landing's vias carry
    current the operating point does not give; they are listed as not judged; the head contacts
    still are."""
    lay = one(tmp_path, w=500, cont=(460, 460), vias={c: 1 for c in density.CUTS}, activ_on_m1=True)
    assert not [c for c in lay.cuts if c.box[1] > 2.0]          # nothing above the top head judged
    assert any("Metal1 shape" in u for u in lay.unjudged)
    fails, lines, _ = density.judge(lay, {"R": 0}, cur_of({"R": 0.9}), LIM)
    assert any("not judged" in x for x in lines)
    assert any("of Cont under Metal1" in f for f in fails), fails


@pytest.mark.parametrize("order", [("typ", "fast"), ("fast", "typ")])
def test_largest_current_over_corners_and_states(tmp_path, order):
    """The judged current is the largest over states and corners, whichever comes first; one corner
    past the limit fails while the others pass, and the failure names it."""
    lay = one(tmp_path, w=1000, cont=(960, 960), vias={c: 9 for c in density.CUTS})
    lo, hi = order
    cur = {("S0", lo): {"R": 1.0}, ("S1", hi): {"R": 1.2001}, ("S1", "slow"): {"R": 0.9}}
    fails, _, out = density.judge(lay, {"R": 0}, cur, LIM)
    assert len([f for f in fails if "rppd limit" in f]) == 1 and f"S1 {hi}" in fails[0], fails
    assert out["worst"]["rppd"][1] == f"R at S1 {hi}"


@pytest.mark.parametrize("order", [(0.9, 0.5), (0.5, 0.9)])
def test_worst_ratio_of_two_resistors(tmp_path, order):
    """The worst rppd ratio names the resistor with the larger ratio, in either order."""
    rs = [{"w": 1000, "cont": (960, 960), "vias": {c: 9 for c in density.CUTS}},
          {"w": 1000, "cont": (960, 960), "vias": {c: 9 for c in density.CUTS}}]
    lay = geo(tmp_path, rs)
    fails, _, out = density.judge(lay, {"A": 0, "B": 1}, cur_of({"A": order[0], "B": order[1]}), LIM)
    assert not fails
    assert out["worst"]["rppd"][1].startswith("A" if order[0] > order[1] else "B")


@pytest.mark.parametrize("top_metal", [2, 5])
def test_path_that_ends_nowhere_fails(tmp_path, top_metal):
    """The top head's landings without a pin at the top (its path ends): a current through that
    head cannot be, and the gate fails rather than judge nothing; no current passes."""
    import klayout.db as kdb

    p = draw(tmp_path / "s.gds", [{"w": 1000, "cont": (960, 960), "vias": {c: 9 for c in density.CUTS}}],
             top_metal=top_metal)
    ly = kdb.Layout()
    ly.read(str(p))
    ly.clear_layer(ly.find_layer(*_lds()[f"{density.METALS[top_metal - 1]}.pin"]))
    ly.write(str(p))
    lay = density.read_geometry(p, "synth", LIM)
    fails, _, _ = density.judge(lay, {"R": 0}, cur_of({"R": 0.5}), LIM)
    assert any("ends the path of R" in f for f in fails), fails
    fails, _, _ = density.judge(lay, {"R": 0}, cur_of({"R": 0.0}), LIM)
    assert not fails, fails


def test_odd_via_size_cannot_be_rated(tmp_path):
    with pytest.raises(GateError, match="is not 0.19 x 0.19"):
        one(tmp_path, vias={c: 1 for c in density.CUTS}, via_size_nm=380)


def test_missing_current_fails(tmp_path):
    lay = one(tmp_path, vias={c: 9 for c in density.CUTS})
    fails, _, _ = density.judge(lay, {"R": 0}, {("S", "typ"): {}}, LIM)
    assert fails and "no current of ['R']" in fails[0]
    fails, _, _ = density.judge(lay, {"R": 0}, {}, LIM)
    assert fails == ["no currents to judge"]


def test_pairing(tmp_path):
    rs = [{"w": 1000, "cont": (960, 960)}, {"w": 1000, "cont": (960, 960)}]
    lay = geo(tmp_path, rs)
    # locations as the extraction gives them: the body's lower left, 5 nm outside
    loc = {"X$1": (-5, -5), "X$2": (5995, -5)}
    assert density.pair(lay, loc, {"A": "X$1", "B": "X$2"}) == {"A": 0, "B": 1}
    with pytest.raises(GateError, match="same rppd body"):
        density.pair(lay, {"X$1": (-5, -5), "X$2": (0, 0)}, {"A": "X$1", "B": "X$2"})
    with pytest.raises(GateError, match="lies on 0 rppd bodies"):
        density.pair(lay, {"X$1": (-5, -5), "X$2": (3000, 5000)}, {"A": "X$1", "B": "X$2"})
    with pytest.raises(GateError, match="belong to no resistor"):
        density.pair(lay, loc, {"A": "X$1"})
    with pytest.raises(GateError, match="not a resistor of the extraction"):
        density.pair(lay, loc, {"A": "X$9", "B": "X$2"})


def test_limits_file_missing_or_cut(tmp_path):
    with pytest.raises(ReportError, match="missing current-density limits"):
        density.limits(tmp_path / "none.yaml")
    text = density.LIMITS_FILE.read_text()
    p = tmp_path / "cut.yaml"
    p.write_text(text[: text.index("vias:")])
    with pytest.raises(ReportError, match="missing vias"):
        density.limits(p)


def test_garbled_gds_fails(tmp_path):
    p = draw(tmp_path / "s.gds", [{"w": 500, "cont": (460, 460)}])
    data = p.read_bytes()
    p.write_bytes(data[: len(data) // 2])
    with pytest.raises(GateError, match="unreadable GDS"):
        density.read_geometry(p, "synth", LIM)
    with pytest.raises(GateError, match="missing GDS"):
        density.read_geometry(tmp_path / "none.gds", "synth", LIM)


def test_missing_layer_file_fails(tmp_path):
    p = draw(tmp_path / "s.gds", [{"w": 500, "cont": (460, 460)}])
    with pytest.raises(GateError):
        density.read_geometry(p, "synth", LIM, lyp=tmp_path / "none.lyp")


def test_garbled_lvsdb_fails(tmp_path):
    with pytest.raises(GateError, match="missing extraction database"):
        density.device_locations(tmp_path / "none.lvsdb", "x")
    src = BUILD / "pex" / "cml_latch" / "cml_latch.kpex.lvsdb"
    if not src.is_file():
        pytest.fail(f"no sign-off build: {src} (run `make signoff` first)")
    p = tmp_path / "cut.lvsdb"
    t = src.read_text()
    p.write_text(t[: len(t) // 3])
    with pytest.raises(GateError, match="unreadable extraction database"):
        density.device_locations(p, "cml_latch")


# ---------------------------------------------------------------------------------------------
# the sign-off's built cells
def _built(cell):
    gds = BUILD / "gds" / f"{cell}.gds"
    op = BUILD / "sim" / "pex" / cell / "op.json"
    lvsdb = BUILD / "pex" / cell / f"{cell}.kpex.lvsdb"
    for p in (gds, op, lvsdb):
        if not p.is_file():
            pytest.fail(f"no sign-off build: {p} (run `make signoff` first)")
    return gds, op, lvsdb


@pytest.mark.parametrize("cell", CELLS_R)
def test_built_cell_with_vias_removed_fails(tmp_path, cell):
    """A copy of the built cell's layout in which the judged via set closest to its limit keeps
    only as many vias as its current needs minus one fails; the layout as built is judged as the
    sign-off judges it."""
    import klayout.db as kdb

    gds, op, lvsdb = _built(cell)
    rep = json.loads(op.read_text())
    names = density.cdl_resistors(cell)
    cur, inst, fails = density.currents(rep, cell, names)
    assert not fails, fails
    lay = density.read_geometry(gds, cell, LIM)
    pairing = density.pair(lay, density.device_locations(lvsdb, cell), inst)
    by_index = {i: n for n, i in pairing.items()}
    best = None
    for cs in lay.cuts:
        hn = sorted({by_index[r] for r, _ in cs.heads})
        i = max(sum(v[n] for n in hn) for v in cur.values())
        need = int(i // LIM["vias"][cs.cut]["ma"]) + (1 if i % LIM["vias"][cs.cut]["ma"] else 0)
        if need >= 1 and (best is None or i / (cs.count * LIM["vias"][cs.cut]["ma"]) > best[0]):
            best = (i / (cs.count * LIM["vias"][cs.cut]["ma"]), cs, need)
    assert best is not None
    _, cs, need = best
    keep = max(need - 1, 0)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    lds = _lds()
    li = ly.find_layer(*lds[f"{cs.cut}.drawing"])
    x0, y0, x1, y1 = (round(v * 1000) for v in cs.box)
    area = kdb.Box(x0, y0, x1, y1)
    top.flatten(True)
    victims = [s for s in top.shapes(li).each_overlapping(area)]
    assert len(victims) == cs.count
    for s in victims[keep:]:
        top.shapes(li).erase(s)
    dmg = tmp_path / f"{cell}.gds"
    ly.write(str(dmg))
    lay2 = density.read_geometry(dmg, cell, LIM)
    fails2, _, _ = density.judge(lay2, density.pair(lay2, density.device_locations(lvsdb, cell), inst), cur, LIM)
    assert any(f.startswith(cs.cut) for f in fails2), fails2


@pytest.mark.parametrize("cell", CELLS_R)
def test_built_pairing_matches_the_cdl(cell):
    """Each CDL resistor is paired with a layout body of its own CDL width and length (the pairing
    goes through the extraction's device record; the CDL is read here on its own)."""
    gds, op, lvsdb = _built(cell)
    _, inst, fails = density.currents(json.loads(op.read_text()), cell, density.cdl_resistors(cell))
    assert not fails
    lay = density.read_geometry(gds, cell, LIM)
    pairing = density.pair(lay, density.device_locations(lvsdb, cell), inst)
    c = cellreg.get(cell)
    from lodeslice.sim.report import spice_number
    for d in netlist.devices(cdl.convert(c.cdl), cell):
        if d.model.lower() in density.RES_MODELS:
            r = lay.resistors[pairing[d.name[1:]]]
            assert r.width_um == pytest.approx(spice_number(d.params["w"]) * 1e6), d.name
            assert r.length_um == pytest.approx(spice_number(d.params["l"]) * 1e6), d.name
    assert len(pairing) == len(lay.resistors)


def _resistor_only_net(cell: str) -> tuple[str, list[str]]:
    """A supply or ground port of the cell's CDL where, besides substrate terminals, only resistor
    terminals meet: (port role, [resistor names])."""
    c = cellreg.get(cell)
    devs = netlist.devices(netlist.isolate_ground(cdl.convert(c.cdl)), cell)
    for role in ("ground", "supply"):
        pin = next(p for p, d in c.pins.items() if d["role"] == role)
        net = netlist.GROUND_ALIAS if role == "ground" else pin
        on = [(d, t) for d in devs for t, n in d.nets.items() if n.lower() == net.lower() and t != "bn"]
        if on and all(d.model.lower() in density.RES_MODELS for d, _ in on):
            return role, [d.name[1:] for d, _ in on]
    pytest.fail(f"{cell}: no supply or ground where only resistors meet")


@pytest.mark.parametrize("cell", CELLS_R)
def test_probe_currents_meet_the_bench_sources(cell):
    """The probes' currents against the bench's own supply and ground sources: at a supply or
    ground port where only resistors meet, their currents add up to the source's current within
    0.5 %, at every state and corner (a factor of 2, a wrong resistor or a lost probe would not)."""
    _, op, _ = _built(cell)
    rep = json.loads(op.read_text())
    role, names = _resistor_only_net(cell)
    logic = rep["bench_logic"]
    key = {("ground", True): "ground_current_a", ("supply", True): "supply_current_a",
           ("ground", False): "bias_ground_current_a", ("supply", False): "bias_supply_current_a"}[(role, logic == cell)]
    n = 0
    for s, sd in rep["states"].items():
        for c, cd in sd["corners"].items():
            total = sum(abs(cd["resistors"][cell][r]["i_a"]) for r in names)
            assert total == pytest.approx(abs(cd[key]), rel=5e-3), (s, c, names, total, cd[key])
            n += 1
    assert n == len(rep["states"]) * 3


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_gate_input_garbled(tmp_path, how, record_property):
    """The gate on cml_latch in a build of the test's own, its op report removed or cut mid-line:
    it must exit 1 and record a failure."""
    gds, op, lvsdb = _built("cml_latch")
    (tmp_path / "gds").mkdir()
    shutil.copy(gds, tmp_path / "gds")
    (tmp_path / "pex" / "cml_latch").mkdir(parents=True)
    shutil.copy(lvsdb, tmp_path / "pex" / "cml_latch")
    gatekit.garbled_report_fails(tmp_path, "density", "cml_latch", "op", op, how, record_property)


def test_gate_on_a_copy_of_the_build_agrees_with_judge(tmp_path):
    """The gate's command line on a copy of the build's cml_latch inputs reaches a verdict (the
    sign-off judges the real build); with the lvsdb removed it fails."""
    gds, op, lvsdb = _built("cml_latch")
    (tmp_path / "gds").mkdir()
    shutil.copy(gds, tmp_path / "gds")
    gatekit.lay(tmp_path, "op", "cml_latch", op)
    r, v = gatekit.run_gate("density", "cml_latch", tmp_path)
    assert r.returncode == 1 and "missing extraction database" in v["summary"], r.stdout + r.stderr
