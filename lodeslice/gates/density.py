"""Current-density gate: every resistor of a slice and the contacts and vias on its current path
against the process's limits ("SG13G2 Process Specification", Rev. 1.2, section 2.8 for rppd and
section 2.15 for contacts and vias; the figures and their source: lodeslice/gates/density.yaml).

    python -m lodeslice.gates.density --cell C

Currents. The extracted operating-point report of C (``python -m lodeslice.sim.runs op --cell
C``) holds the current of every resistor of C, read through a 0 V source in series with it, at
every static input state the slice template states for C and at every corner of the
specification (typ, slow, fast). A resistor is judged on the largest magnitude of its current
over all of them; a resistor, state or corner without a current fails.

Layout. The gate reads the built GDS (flat) with the layer numbers of the kit's sg13g2.lyp. The
rppd bodies are derived as the kit's LVS deck derives them (PolyRes and EXTBlock and pSD and
SalBlock, minus nSD, nSD.block and Activ); the heads are the GatPoly that touches a body, minus
the body. A resistor's width is the length of the edge that its head shares with its body (the
smaller of its two heads). Each layout resistor is paired with its CDL name through the
extraction's own record: the op report names the extracted instance (``X$n``) of each CDL
resistor (paired by topology), and the extraction's lvsdb (``<build>/pex/C/C.kpex.lvsdb``) gives
that device's location, which must lie on exactly one body.

Judged, at each resistor's largest current I:
* rppd: I / width <= rppd_ma_per_um;
* each head: its Cont under Metal1 carries I; a contact is rated per 0.16 x 0.16 um contact
  (contact.ma), a contact bar by its area in such contacts;
* each cut layer (Via1 .. Via4) between a conductor island that carries only resistor current and
  the island above it. An island of Metal1 carries only resistor current when every Cont under it
  lies on an rppd head and it has no pin or label; an island of Metal2 .. Metal5 when every via
  under it comes from such an island and it has no pin or label. The current through the vias
  from such an island to one island above is at most the sum of the magnitudes of its heads'
  currents, taken at each state and corner (the sum is exact where the currents share a
  direction, as at a supply strap; it can only over-state the current elsewhere). Parallel vias
  between the same two islands are taken to share that current equally, the process
  specification's per-via rating; each via must have the layer's one size.
Where a path joins a shape that also carries a transistor's current, a pin or a label, the
currents there are not known from the operating point and that shape's vias are not judged (the
report lists them as such). Metal line widths are not judged.

The slow corner runs at 125 C, above the 105 C at which every figure of the process
specification is rated; the gate judges it against the same figures, and says so.

Anything it cannot read fails the gate: a missing report, lvsdb, GDS or limits file, a resistor
that the layout, the report or the extraction lacks, a location on no body or on two, a via of
another size. The verdict records the SHA-256 of the report, the lvsdb, the GDS, the limits file,
the kit's layer file and the CDL.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.gates.common import GateError, read_layout
from lodeslice.sim import cdl, netlist, runs
from lodeslice.sim.report import ReportError, load_cell_report, load_yaml, need, num
from lodeslice.views import kitlayers

LIMITS_FILE = Path(__file__).resolve().with_name("density.yaml")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")           # CUTS[k] joins METALS[k] and METALS[k + 1]
RES_MODELS = ("rppd",)
LOCATE_NM = 10                                     # an extracted device's location: on its body within this
DEAD_END_MA = 1e-6                                 # a head on a shape that leads nowhere: at most leakage
ROUNDING = 1e-9                                    # relative: a figure equal to its limit in decimal is within it
KIT_LAYERS = ("PolyRes.drawing", "EXTBlock.drawing", "pSD.drawing", "SalBlock.drawing", "nSD.drawing",
              "nSD.block", "Activ.drawing", "GatPoly.drawing", "Cont.drawing",
              *(f"{m}.{k}" for m in METALS for k in ("drawing", "pin", "text")),
              *(f"{v}.drawing" for v in CUTS), "TopVia1.drawing")


def limits(path: Path | None = None) -> dict:
    """The limits (mA, um) of lodeslice/gates/density.yaml; a missing file or field raises ReportError."""
    d = load_yaml(Path(path) if path else LIMITS_FILE, "current-density limits")
    out = {"rppd_ma_per_um": num(need(d, "rppd_ma_per_um", where="limits"), "rppd_ma_per_um"),
           "contact_ma": num(need(d, "contact", "ma", where="limits"), "contact ma"),
           "contact_um": num(need(d, "contact", "size_um", where="limits"), "contact size_um"),
           "rated_temp_c": num(need(d, "rated_temp_c", where="limits"), "rated_temp_c"), "vias": {}}
    for v in CUTS:
        out["vias"][v] = {"ma": num(need(d, "vias", v, "ma", where="limits"), f"{v} ma"),
                          "um": num(need(d, "vias", v, "size_um", where="limits"), f"{v} size_um")}
    for k, x in (("rppd_ma_per_um", out["rppd_ma_per_um"]), ("contact ma", out["contact_ma"]),
                 ("contact size", out["contact_um"]),
                 *((f"{v}", out["vias"][v]["ma"] * out["vias"][v]["um"]) for v in CUTS)):
        if not x > 0:
            raise ReportError(f"limits: {k} must be positive")
    return out


# ---------------------------------------------------------------------------------------------
# layout
@dataclass
class Resistor:
    index: int
    body: object                 # klayout.db.Region of the body
    heads: list                  # [klayout.db.Region] of its two heads
    width_um: float
    head_cont_um2: list          # Cont area under Metal1 on each head
    length_um: float = 0.0       # the gap between its two heads


@dataclass
class CutSet:
    cut: str                     # Via1 .. Via4
    count: int
    heads: frozenset             # (resistor index, head index) whose current it carries
    box: tuple                   # (x0, y0, x1, y1) um of the vias


@dataclass
class Layout:
    resistors: list
    cuts: list                   # [CutSet] from resistor-only islands
    unjudged: list = field(default_factory=list)   # text: vias of shared shapes, not judged
    dead_ends: list = field(default_factory=list)  # (metal, heads, box um): resistor-only, no way on


def _um(b) -> tuple:
    return (round(b.left / 1000, 3), round(b.bottom / 1000, 3), round(b.right / 1000, 3), round(b.top / 1000, 3))


def read_geometry(gds: Path, top: str, lim: dict, lyp: Path | None = None) -> Layout:
    """Resistors, their heads' contacts and the via sets on their current paths (module text)."""
    import klayout.db as kdb

    try:
        lds = kitlayers.lyp_layers(list(KIT_LAYERS), lyp)
    except kitlayers.KitLayerError as exc:
        raise GateError(str(exc)) from exc
    ly, cell = read_layout(gds, top)
    if abs(ly.dbu - 0.001) > 1e-9:
        raise GateError(f"{gds}: database unit {ly.dbu} um, expected 0.001")

    def reg(name):
        li = ly.find_layer(*lds[name])
        return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()

    def texts(name):
        li = ly.find_layer(*lds[name])
        r = kdb.Region()
        if li is not None:
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    p = s.text.transformed(it.trans())
                    r.insert(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                it.next()
        return r

    body_all = (reg("PolyRes.drawing") & reg("EXTBlock.drawing") & reg("pSD.drawing")
                & reg("SalBlock.drawing")) - reg("nSD.drawing") - reg("nSD.block") - reg("Activ.drawing")
    poly = reg("GatPoly.drawing")
    body_all = body_all.interacting(poly)
    heads_all = poly.interacting(body_all) - body_all
    cont = kdb.Region()
    li = ly.find_layer(*lds["Cont.drawing"])
    if li is not None:
        cont = kdb.Region(cell.begin_shapes_rec(li))          # each contact on its own, unmerged
    metal = [reg(f"{m}.drawing") for m in METALS]
    exits = [reg(f"{m}.pin") + texts(f"{m}.text") for m in METALS]
    vias = []
    for v in CUTS:
        li = ly.find_layer(*lds[f"{v}.drawing"])
        vias.append(kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)))
    topvia = reg("TopVia1.drawing")

    cont_m1 = cont.overlapping(metal[0])
    resistors: list[Resistor] = []
    head_of: list[tuple[object, tuple[int, int]]] = []        # (head Region, (resistor, head))
    for i, bp in enumerate(body_all.each()):
        body = kdb.Region(bp)
        hs = [kdb.Region(h) for h in heads_all.interacting(body).each()]
        if len(hs) != 2:
            raise GateError(f"rppd body at {_um(bp.bbox())} um has {len(hs)} heads, not 2")
        widths, areas = [], []
        for k, h in enumerate(hs):
            shared = (h.edges() & body.edges()).length()
            if shared <= 0:
                raise GateError(f"rppd head at {_um(h.bbox())} um shares no edge with its body")
            widths.append(shared / 1000)
            areas.append((cont_m1 & h).area() / 1e6)
            head_of.append((h, (len(resistors), k)))
        a, b = hs[0].bbox(), hs[1].bbox()
        gap = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
        resistors.append(Resistor(len(resistors), body, hs, min(widths), areas, gap / 1000))

    # islands: merged metal per layer; a lower cut joins island a of layer k to island b of k+1
    islands = [[kdb.Region(p) for p in m.each()] for m in metal]
    only: list[dict[int, frozenset]] = [dict() for _ in METALS]   # resistor-only island -> heads
    unjudged: list[str] = []
    for j, isl in enumerate(islands[0]):
        under = cont.overlapping(isl)
        hd, ok = set(), exits[0].interacting(isl).is_empty()
        for c in under.each():
            cr = kdb.Region(c)
            on = [key for h, key in head_of if not (h & cr).is_empty()]
            if len(on) == 1 and (cr - heads_all).is_empty():
                hd.add(on[0])
            else:
                ok = False
        if hd and ok:
            only[0][j] = frozenset(hd)
        elif hd:
            unjudged.append(f"Metal1 shape at {_um(isl.bbox())} um joins resistor current with other current, "
                            f"a pin or a label: its vias up are not judged")
    cuts: list[CutSet] = []
    dead: list[tuple] = []
    for k, v in enumerate(CUTS):
        lower, upper = islands[k], islands[k + 1]
        # every via of the layer: its island below and above
        pairs: dict[tuple[int, int], list] = {}
        for vp in vias[k].each():
            vr = kdb.Region(vp)
            lo = [a for a, isl in enumerate(lower) if not (isl & vr).is_empty()]
            hi = [b for b, isl in enumerate(upper) if not (isl & vr).is_empty()]
            if len(lo) != 1 or len(hi) != 1:
                continue                          # a via on no island (or two) joins nothing judged here
            pairs.setdefault((lo[0], hi[0]), []).append(vp)
        size = round(lim["vias"][v]["um"] * 1000)
        for a, hd in only[k].items():
            if not any(lo == a for lo, _ in pairs):
                dead.append((METALS[k], hd, _um(lower[a].bbox())))
        sub: dict[int, set] = {}
        bad_up: set = set()
        for (a, b), vps in sorted(pairs.items()):
            if a in only[k]:
                for vp in vps:
                    bb = vp.bbox()
                    if not (vp.is_box() and bb.width() == size and bb.height() == size):
                        raise GateError(f"{v} at {_um(bb)} um is not {size / 1000} x {size / 1000} um: the process "
                                        f"specification rates vias of the layer's one size")
                box = kdb.Box()
                for vp in vps:
                    box += vp.bbox()
                cuts.append(CutSet(v, len(vps), only[k][a], _um(box)))
                sub.setdefault(b, set()).update(only[k][a])
            else:
                bad_up.add(b)
        # an island of the layer above carries only resistor current when every via under it
        # comes from such an island and it has no pin or label
        for b, hd in sub.items():
            if b in bad_up or not exits[k + 1].interacting(upper[b]).is_empty():
                box = upper[b].bbox()
                unjudged.append(f"{METALS[k + 1]} shape at {_um(box)} um joins resistor current with "
                                f"other current, a pin or a label: its vias up are not judged")
                continue
            only[k + 1][b] = frozenset(hd)
    for b, hd in only[len(METALS) - 1].items():
        if not topvia.interacting(islands[-1][b]).is_empty():
            raise GateError(f"a Metal5 shape at {_um(islands[-1][b].bbox())} um that carries resistor current "
                            f"goes on through TopVia1, which the gate does not judge")
        dead.append((METALS[-1], hd, _um(islands[-1][b].bbox())))
    return Layout(resistors, cuts, unjudged, dead)


def device_locations(lvsdb: Path, cell: str) -> dict[str, tuple[int, int]]:
    """{extracted instance ("X$n"): location (nm)} of every resistor of ``cell`` in the
    extraction's lvsdb; a missing or unreadable file raises GateError."""
    import klayout.db as kdb

    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise GateError(f"missing extraction database {lvsdb}")
    db = kdb.LayoutVsSchematic()
    try:
        db.read(str(lvsdb))
    except Exception as exc:  # klayout raises RuntimeError on a cut-short or garbled file
        raise GateError(f"unreadable extraction database {lvsdb}: {exc}") from exc
    nl = db.netlist()
    top = nl.circuit_by_name(cell) if nl is not None else None
    if top is None:
        raise GateError(f"{lvsdb}: no circuit {cell}")
    out = {}
    for d in top.each_device():
        if d.device_class().name.lower() in RES_MODELS:
            t = d.trans.disp
            out[f"X{d.expanded_name()}"] = (round(t.x * 1000), round(t.y * 1000))
    return out


def pair(lay: Layout, locations: dict[str, tuple[int, int]], instances: dict[str, str]) -> dict[str, int]:
    """{CDL name: layout resistor index}: each instance's location must lie on exactly one body
    (within LOCATE_NM), and no body may be taken twice or left out."""
    import klayout.db as kdb

    out, taken = {}, {}
    for name, inst in sorted(instances.items()):
        if inst not in locations:
            raise GateError(f"{name}: extracted instance {inst} is not a resistor of the extraction database")
        x, y = locations[inst]
        probe = kdb.Region(kdb.Box(x - LOCATE_NM, y - LOCATE_NM, x + LOCATE_NM, y + LOCATE_NM))
        on = [r.index for r in lay.resistors if not (r.body & probe).is_empty()]
        if len(on) != 1:
            raise GateError(f"{name} ({inst}) at ({x / 1000}, {y / 1000}) um lies on {len(on)} rppd bodies, not 1")
        if on[0] in taken:
            raise GateError(f"{name} and {taken[on[0]]} lie on the same rppd body")
        taken[on[0]] = name
        out[name] = on[0]
    left = [r.index for r in lay.resistors if r.index not in taken]
    if left:
        raise GateError(f"{len(left)} rppd bodies of the layout belong to no resistor of the CDL, e.g. at "
                        f"{_um(lay.resistors[left[0]].body.bbox())} um")
    return out


# ---------------------------------------------------------------------------------------------
# currents
def cdl_resistors(cell: str) -> list[str]:
    c = cellreg.get(cell)
    return [d.name[1:] for d in netlist.devices(cdl.convert(c.cdl), cell) if d.model.lower() in RES_MODELS]


def currents(rep: dict, cell: str, names: list[str]) -> tuple[dict, dict, list[str]]:
    """({(state, corner): {name: |I| mA}}, {name: extracted instance}, failures) of the op report."""
    fails, out, inst = [], {}, {}
    states = rep.get("states")
    if not isinstance(states, dict) or not states:
        return out, inst, ["op report: no states"]
    for s, sd in states.items():
        for c in runs.op_corners():
            where = f"op report {s} {c}"
            try:
                rr = need(sd, "corners", c, "resistors", cell, where=where)
            except ReportError as exc:
                fails.append(str(exc))
                continue
            for n in rr:
                if n not in names:
                    fails.append(f"{where}: resistor {n}, which the CDL of {cell} lacks")
            for n in names:
                try:
                    rec = need(rr, n, where=f"{where} {cell}")
                    i = num(need(rec, "i_a", where=f"{where} {cell}/{n}"), f"{where} {cell}/{n} current")
                    ins = need(rec, "instance", where=f"{where} {cell}/{n}")
                except ReportError as exc:
                    fails.append(str(exc))
                    continue
                if inst.setdefault(n, ins) != ins:
                    fails.append(f"{where}: {n} is {ins} here and {inst[n]} elsewhere")
                out.setdefault((s, c), {})[n] = abs(i) * 1e3
    return out, inst, fails


# ---------------------------------------------------------------------------------------------
def judge(lay: Layout, pairing: dict[str, int], cur: dict, lim: dict) -> tuple[list[str], list[str], dict]:
    """(failures, lines, figures) of the judged figures. ``cur``: {(state, corner): {name: mA}}.
    Each figure is judged at the state and corner where its current is largest. ``figures``:
    {"worst": {kind: (largest ratio to its limit, where)}, "resistors": {name: {i_ma, at, width_um,
    ma_per_um, cont_rated_ma (the smaller head's), vias: [(cut, count, rated mA)]}}}."""
    fails, lines, worst = [], [], {}
    table: dict = {}
    by_index = {i: n for n, i in pairing.items()}
    keys = sorted(cur)

    def largest(names: list[str]) -> tuple[float, str]:
        best = None
        for k in keys:
            v = sum(cur[k][n] for n in names)
            if best is None or v > best[0]:
                best = (v, f"{k[0]} {k[1]}")
        return best if best is not None else (0.0, "no state")

    def keep(kind, ratio, where):
        if kind not in worst or ratio > worst[kind][0]:
            worst[kind] = (ratio, where)

    if not keys:
        return ["no currents to judge"], lines, {"worst": worst, "resistors": table}
    for k in keys:
        missing = [n for n in pairing if n not in cur[k]]
        if missing:
            fails.append(f"{k[0]} {k[1]}: no current of {missing}")
    if fails:
        return fails, lines, {"worst": worst, "resistors": table}
    cmax = lim["contact_ma"] / (lim["contact_um"] ** 2)
    for name in sorted(pairing):
        r = lay.resistors[pairing[name]]
        i, at = largest([name])
        dens = i / r.width_um
        ratio = dens / lim["rppd_ma_per_um"]
        keep("rppd", ratio, f"{name} at {at}")
        lines.append(f"{name}: {i:.3f} mA at {at}, width {r.width_um:.3f} um: {dens:.3f} mA/um "
                     f"(limit {lim['rppd_ma_per_um']})")
        table[name] = {"i_ma": i, "at": at, "width_um": r.width_um, "ma_per_um": dens,
                       "cont_rated_ma": min(r.head_cont_um2) * cmax, "vias": []}
        if dens > lim["rppd_ma_per_um"] * (1 + ROUNDING):
            fails.append(f"{name}: {dens:.4f} mA/um at {at} ({i:.4f} mA over {r.width_um:.3f} um) exceeds the "
                         f"rppd limit of {lim['rppd_ma_per_um']} mA/um")
        for h, area in enumerate(r.head_cont_um2):
            rated = area * cmax
            hb = _um(r.heads[h].bbox())
            keep("contact", i / rated if rated > 0 else float("inf"), f"{name} head at {hb}")
            lines.append(f"{name} head at {hb} um: Cont {area:.4f} um2, rated {rated:.3f} mA")
            if i > rated * (1 + ROUNDING):
                fails.append(f"{name}: head at {hb} um has {area:.4f} um2 of Cont under Metal1, rated "
                             f"{rated:.3f} mA, and carries {i:.4f} mA at {at}")
    for cs in lay.cuts:
        names = sorted({by_index[ri] for ri, _ in cs.heads if ri in by_index})
        i, at = largest(names)
        rated = cs.count * lim["vias"][cs.cut]["ma"]
        keep(cs.cut, i / rated, f"{cs.cut} at {cs.box}")
        for n in names:
            table[n]["vias"].append((cs.cut, cs.count, rated))
        lines.append(f"{cs.cut} x{cs.count} at {cs.box} um ({', '.join(names)}): {i:.3f} mA at {at}, "
                     f"rated {rated:.3f} mA")
        if i > rated * (1 + ROUNDING):
            fails.append(f"{cs.cut} x{cs.count} at {cs.box} um carries {i:.4f} mA of {', '.join(names)} at {at}, "
                         f"past the {rated:.3f} mA of {cs.count} x {lim['vias'][cs.cut]['ma']} mA")
    for metal, heads, box in lay.dead_ends:
        # a shape that joins resistor heads only and leads nowhere: by Kirchhoff's law their
        # currents cancel; one head alone (or heads of one resistor's current only) cannot carry any
        names = sorted({by_index[ri] for ri, _ in heads if ri in by_index})
        if len(heads) == 1 and names:
            i, at = largest(names)
            if i > DEAD_END_MA:
                fails.append(f"{metal} shape at {box} um ends the path of {names[0]}, which carries {i:.4f} mA at "
                             f"{at}: the layout and the operating point disagree")
    for u in lay.unjudged:
        lines.append(f"not judged: {u}")
    for kind, (ratio, where) in sorted(worst.items()):
        lines.append(f"worst {kind}: {ratio:.3f} of its limit ({where})")
    lines.append(f"the slow corner runs at {config.corner('slow')['temp_c']} C; the process specification rates "
                 f"every figure at {lim['rated_temp_c']:g} C")
    return fails, lines, {"worst": worst, "resistors": table}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.gates.density")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    path = runs.report_path("op", "pex", a.cell)
    build = config.BUILD
    gds = build / "gds" / f"{a.cell}.gds"
    lvsdb = build / "pex" / a.cell / f"{a.cell}.kpex.lvsdb"
    inputs = [path, gds, lvsdb, LIMITS_FILE]
    fails, lines, figures = [], [], {}
    try:
        c = cellreg.get(a.cell)
        inputs += [c.cdl, kitlayers.layer_properties()]
        lim = limits()
        names = cdl_resistors(a.cell)
        rep = load_cell_report(path, "op", a.cell, inputs)
        cur, inst, fails = currents(rep, a.cell, names)
        lay = read_geometry(gds, a.cell, lim)
        if not names and not lay.resistors:
            lines = [f"{a.cell} has no resistor"]
        elif not fails:
            pairing = pair(lay, device_locations(lvsdb, a.cell), inst)
            fails, lines, figures = judge(lay, pairing, cur, lim)
    except (ReportError, GateError, cellreg.CellError, netlist.NetlistError, OSError, TypeError,
            ValueError, KeyError) as exc:
        fails, lines = [*fails, f"{type(exc).__name__}: {exc}"], lines
    return verdict.report("density", a.cell, fails, lines, str(path), inputs=inputs, view="pex",
                          report=str(path), figures=figures)


if __name__ == "__main__":
    sys.exit(verdict.run_gate(main, "density", verdict.argv_cells("--cell", [])))
