"""Damage rules of the planted faults (lode-slice specification, section 11) that are made by test
code on a COPY of a built or committed output: the GDS of ``python -m lodeslice.layout``, the
hand-written CDL, the committed LEF, and the simulation reports ``op.json`` and ``tran.json``.

Nothing here is imported by lodeslice/, and nothing here writes outside the folder it is given.
Each rule is fixed: it picks its place by a stated order from the design itself (never by a hash,
a count of commits or a random draw), so the same rule runs on every cell and on the column
array. A rule that finds no place for a design raises ``RuleError``; the test that asked for it
then fails (it never skips).

Rules (the fault table, tests/faults/table.yaml, names them):

* ``spacing_cut`` (GDS): the first port of the cell's ``.SUBCKT`` line that has a labelled pin
  shape; on that shape's metal, a box of legal width and area is added at (the metal's spacing
  rule - 5 nm) from the shape, in free space (nothing of that metal within twice the rule, no via
  of the layers above or below under it, inside the cell's outline); sides tried in the order
  left, right, below, above, positions along the side from the label outwards in 0.1 um steps.
  The same placement at exactly the rule is the case just within.
* ``only_contact_removed`` (GDS): the first Via1 in (y, x) order of its centre that is the only
  Via1 joining its Metal1 piece to its Metal2 piece and whose removal splits a net into two parts
  that each still reach a device terminal (Metal1 on Cont or EmWind, as the kit's deck connects
  them) or a port label, no device (an npn13G2's TRANS shape) on both sides. On a tap (a design
  whose only nodes are its tie diffusions, judged where it is placed) the rule is
  ``tie_contact_removed``: among the ties of one kind (p+: Activ under pSD outside NWell; n+:
  Activ in NWell apart from pSD; no GatPoly across either) that hold exactly one contact, the
  first in (y, x) order of the tie's lower-left corner (or another one by index): every Cont
  shape inside that contact erased.
* ``inner_node_cut`` (GDS): the inner nets are the nets without a label that reach at least two
  device terminals; their Metal2 pieces are taken in (y, x) order of their lower-left corner, and
  on each a gap of twice the Metal2 spacing rule is cut across it at the midpoints between
  consecutive via positions (first across x, then across y, each ascending); the first cut that
  splits the net into parts that each reach a device terminal, no device (an npn13G2's TRANS
  shape: its emitter fingers are one terminal) in two parts, is made.
* ``w_or_l_past_tol`` (CDL): the first device line (files in include order) with a width
  parameter (``w`` or ``we``) gets it one 5 nm grid step wider; in a second copy, the last device
  line with a length parameter (``l`` or ``le``) gets it one step shorter.
* ``subckt_ports_swapped`` (CDL): the first two ports of the top cell's ``.SUBCKT`` line exchanged.
* ``asym_inputs_swapped`` (CDL): the first input port of the ``.SUBCKT`` line and the first later
  input port of another kind (data vs clock: a role of lodeslice/cells.py, or for an array the
  role of the slice pin it reaches) are exchanged on the first element line of the top cell that
  carries each.
* ``lef_pin_moved`` (LEF): the first PIN of the LEF whose USE is neither POWER nor GROUND: its
  first RECT moved 1 um in +x.
* ``vce_one_device`` (op.json and a template copy): the first npn13G2 of the cell's CDL at one
  corner and at the first static state the template states for the cell: Vce (or, the twin, Vbc)
  set just past (+0.1 mV) or just within (-0.1 mV) the specification's limit by moving its
  emitter (base) voltage; its stated value in the template copy set to match (at most the limit,
  so that only the limit is missed, not the read-back).
* ``swing_one_corner`` (tran.json): at one corner, the first sample that reads 1: Q and QB moved
  together so that Q's single-ended swing is just below (or just above) the stated minimum,
  differential unchanged; and, for the differential side, Q lowered and QB raised by the same
  amount so that the differential swing is just below (or above) its stated minimum.
"""
from __future__ import annotations

import copy as _copy
import json
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb

from lodeslice import cells as cellreg
from lodeslice import config
from lodeslice.gates.common import cdl_ports
from lodeslice.views import kitlayers

GRID_NM = 5


class RuleError(RuntimeError):
    """A damage rule found no place in the design it was given."""


# ==== layout ====================================================================================

VIA_NAMES = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


@dataclass
class Metal:
    name: str
    drawing: tuple[int, int]
    label: tuple[int, int]


@dataclass
class Conn:
    """Metal connectivity of a flat top cell, as the kit's LVS deck connects it (metals joined by
    their vias; Metal1 reaches devices through Cont and EmWind). Nodes are the merged polygons of
    each metal; a device terminal is a Metal1 polygon on Cont or EmWind; a label names the
    polygon of its metal under it."""
    metals: list[Metal]
    polys: dict[str, list[kdb.Polygon]]
    cuts: dict[str, list[kdb.Polygon]]          # via name -> merged cut polygons
    via_between: dict[str, tuple[str, str]]
    terminal: set[tuple[str, int]]
    labels: list[tuple[str, str, int, int, int]]  # (text, metal, x, y, polygon index)
    zone: dict = field(default_factory=dict)      # terminal node -> the device it belongs to
    _edges: list[tuple[tuple, tuple, tuple]] = field(default_factory=list)  # (via key, node, node)

    def nodes(self):
        for m in self.metals:
            for i in range(len(self.polys[m.name])):
                yield (m.name, i)

    def components(self, skip_cut: tuple[str, int] | None = None) -> dict:
        parent = {n: n for n in self.nodes()}

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for key, a, b in self._edges:
            if key == skip_cut:
                continue
            ra, rb = find(a), find(b)
            if ra != rb:
                parent[ra] = rb
        return {n: find(n) for n in parent}

    def nets(self, comp: dict) -> dict:
        """{root: {"nodes": [...], "terminals": [...], "labels": {names}}}."""
        out: dict = {}
        for n, r in comp.items():
            d = out.setdefault(r, {"nodes": [], "terminals": [], "labels": set()})
            d["nodes"].append(n)
            if n in self.terminal:
                d["terminals"].append(n)
        for text, metal, _, _, i in self.labels:
            out[comp[(metal, i)]]["labels"].add(text)
        return out


def kit_metals() -> list[Metal]:
    return [Metal(m.name, m.drawing, m.label) for m in kitlayers.metals()]


def kit_vias() -> dict[str, tuple[int, int]]:
    return kitlayers.drawing_layers(list(VIA_NAMES))


def read_layout(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise RuleError(f"{gds}: no top cell {top}")
    return ly, cell


def region_of(ly: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(kdb.LayerInfo(*ld))
    return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()


def connectivity(ly: kdb.Layout, cell: kdb.Cell, override: dict[str, kdb.Region] | None = None) -> Conn:
    """Connectivity of ``cell``; ``override`` replaces a metal's drawing region (by metal name)."""
    metals = kit_metals()
    vias = kit_vias()
    other = kitlayers.drawing_layers(["Cont", "EmWind", "TRANS"])
    polys = {}
    for m in metals:
        r = (override or {}).get(m.name)
        r = r if r is not None else region_of(ly, cell, m.drawing)
        polys[m.name] = sorted(r.merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left,
                                                                  p.bbox().top, p.bbox().right))
    cuts, between = {}, {}
    for k, name in enumerate(VIA_NAMES):
        cuts[name] = sorted(region_of(ly, cell, vias[name]).merged().each(),
                            key=lambda p: (p.bbox().center().y, p.bbox().center().x))
        between[name] = (metals[k].name, metals[k + 1].name)
    term_region = region_of(ly, cell, other["Cont"]) + region_of(ly, cell, other["EmWind"])
    m1 = metals[0].name
    terminal = {(m1, i) for i, p in enumerate(polys[m1])
                if not kdb.Region(p).interacting(term_region).is_empty()}
    labels = []
    for m in metals:
        li = ly.find_layer(kdb.LayerInfo(*m.label))
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if not s.is_text():
                continue
            pt = kdb.Point(s.text.trans.disp.x, s.text.trans.disp.y)
            hit = [i for i, p in enumerate(polys[m.name]) if p.bbox().contains(pt) and
                   (p.inside(pt) or any(e.contains(pt) for e in p.each_edge()))]
            if hit:
                labels.append((s.text.string, m.name, pt.x, pt.y, hit[0]))
    # the terminals of one npn13G2 (its emitter fingers, its strips) lie inside its TRANS shape:
    # the kit's deck makes them one device, so a cut between them changes no netlist
    trans = list(region_of(ly, cell, other["TRANS"]).merged().each())
    zone = {}
    for n in terminal:
        p = polys[n[0]][n[1]]
        hit = [j for j, t in enumerate(trans) if t.bbox().overlaps(p.bbox())
               and not kdb.Region(t).interacting(kdb.Region(p)).is_empty()]
        zone[n] = ("device", hit[0]) if hit else n
    c = Conn(metals, polys, cuts, between, terminal, labels, zone)
    for name, (lo, hi) in between.items():
        for j, cut in enumerate(cuts[name]):
            cb = cut.bbox()
            rc = kdb.Region(cut)
            a = [i for i, p in enumerate(polys[lo]) if p.bbox().overlaps(cb)
                 and not kdb.Region(p).interacting(rc).is_empty()]
            b = [i for i, p in enumerate(polys[hi]) if p.bbox().overlaps(cb)
                 and not kdb.Region(p).interacting(rc).is_empty()]
            nodes = [(lo, i) for i in a] + [(hi, i) for i in b]
            for n in nodes[1:]:
                c._edges.append(((name, j), nodes[0], n))
    return c


def _write(ly: kdb.Layout, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out


def _layer_index(ly: kdb.Layout, ld: tuple[int, int]) -> int:
    li = ly.find_layer(kdb.LayerInfo(*ld))
    if li is None:
        raise RuleError(f"layer {ld} not in the layout")
    return li


def _side_reaches(nets: dict, comp: dict, node) -> bool:
    n = nets[comp[node]]
    return bool(n["terminals"]) or bool(n["labels"])


def _apart(c: Conn, groups: list[list]) -> bool:
    """No device has terminals in two of the groups (of terminal nodes)."""
    seen: set = set()
    for g in groups:
        z = {c.zone[t] for t in g}
        if z & seen:
            return False
        seen |= z
    return True


# ---- only_contact_removed ---------------------------------------------------------------------

def only_contact_removed(gds: Path, top: str, out: Path) -> dict:
    """Remove the first via, Via1 first and then each cut layer above it in turn, (y, x) order
    within a layer, that alone joins its lower metal piece to its upper one and whose removal
    leaves a device or a port on each side (a layout whose resistor heads all carry via arrays
    may have no such Via1, but still such a via higher up)."""
    ly, cell = read_layout(gds, top)
    c = connectivity(ly, cell)
    for name in VIA_NAMES:
        found = _only_cut(c, name)
        if found is None:
            continue
        j, cut, m1 = found
        # remove every shape of that via layer of the top cell inside that cut
        li = _layer_index(ly, kit_vias()[name])
        bb = cut.bbox()
        gone = [s for s in cell.shapes(li).each() if s.bbox().inside(bb)]
        for s in gone:
            cell.shapes(li).erase(s)
        _write(ly, out)
        before = c.nets(c.components())
        net_labels = sorted(before[c.components()[m1]]["labels"])
        return {"rule": "only_contact_removed", "cut": name, "via": [bb.left, bb.bottom, bb.right, bb.top],
                "centre_nm": [bb.center().x, bb.center().y], "shapes_removed": len(gone),
                "net_labels": net_labels}
    raise RuleError(f"{top}: no via is the only contact between its metal pieces "
                    f"with a device or a port on each side")


def _only_cut(c: Conn, name: str):
    """(index, polygon, lower node) of the first cut of layer ``name`` that alone joins its two
    metal pieces and leaves a device or a port on each side when removed; None if there is none."""
    lo, hi = c.via_between[name]
    edges = {}
    for key, a, b in c._edges:
        if key[0] == name:
            edges.setdefault(key, []).append((a, b))
    for j, cut in enumerate(c.cuts[name]):
        ends = {n for pair in edges.get((name, j), []) for n in pair}
        m1 = sorted(n for n in ends if n[0] == lo)
        m2 = sorted(n for n in ends if n[0] == hi)
        if len(m1) != 1 or len(m2) != 1:
            continue
        joining = [k for k, prs in edges.items()
                   if {n for p in prs for n in p} >= {m1[0], m2[0]}]
        if len(joining) != 1:
            continue                                   # not the only via between the two pieces
        comp = c.components(skip_cut=(name, j))
        if comp[m1[0]] == comp[m2[0]]:
            continue                                   # still joined another way
        nets = c.nets(comp)
        if not (_side_reaches(nets, comp, m1[0]) and _side_reaches(nets, comp, m2[0])):
            continue
        if not _apart(c, [nets[comp[m1[0]]]["terminals"], nets[comp[m2[0]]]["terminals"]]):
            continue                                   # both sides on one device: no change
        return j, cut, m1[0]
    return None


# ---- only_contact_removed on a tap: a tie's only contact ---------------------------------------

TIE_KIND_TEXT = {"p": "p+ tie (Activ under pSD, outside NWell)", "n": "n+ tie (Activ in NWell, no pSD)"}


def tie_list(gds: Path, top: str) -> list[dict]:
    """The tie diffusions of a flat top cell, found here from the drawing (independently of the
    DRC gate's own derivation): merged Activ polygons that no GatPoly crosses, either inside pSD
    and outside NWell (kind "p") or inside NWell and apart from pSD (kind "n"); each with its
    contacts, the merged Cont polygons on it. In (y, x) order of the lower-left corner."""
    ly, cell = read_layout(gds, top)
    if abs(ly.dbu - 0.001) > 1e-12:
        raise RuleError(f"{gds}: database unit {ly.dbu}, not 0.001 um")
    lds = kitlayers.drawing_layers(["Activ", "GatPoly", "pSD", "NWell", "Cont"])
    r = {k: region_of(ly, cell, v).merged() for k, v in lds.items()}
    out = []
    for poly in r["Activ"].each():
        a = kdb.Region(poly)
        if not a.interacting(r["GatPoly"]).is_empty():
            continue                                    # a transistor's diffusion
        if a.inside(r["pSD"]).count() == 1 and a.interacting(r["NWell"]).is_empty():
            kind = "p"
        elif a.inside(r["NWell"]).count() == 1 and (a & r["pSD"]).is_empty():
            kind = "n"
        else:
            continue
        b = poly.bbox()
        conts = [c.bbox() for c in r["Cont"].overlapping(a).each()]
        out.append({"kind": kind, "box_nm": [b.left, b.bottom, b.right, b.top],
                    "contacts_nm": [[c.left, c.bottom, c.right, c.top] for c in conts]})
    out.sort(key=lambda t: (t["box_nm"][1], t["box_nm"][0]))
    return out


def tie_contact_removed(gds: Path, top: str, out: Path, kind: str, pick: int | str = 0,
                        y_um: float | None = None) -> dict:
    """Remove the only contact of one tie (tests/faults/table.yaml: only_contact_removed on a
    tap). Among the ties of ``kind`` ("p" or "n") that hold exactly one contact (and, with
    ``y_um``, whose Activ spans that y), in (y, x) order, the ``pick``-th (an index, or "middle"
    for the median one): every Cont shape of the top cell inside that contact is erased (a rail
    shared by two rows holds two identical shapes there), and the copy is written to ``out``."""
    if kind not in TIE_KIND_TEXT:
        raise RuleError(f"tie kind {kind!r} is not one of {sorted(TIE_KIND_TEXT)}")
    ties = [t for t in tie_list(gds, top) if t["kind"] == kind and len(t["contacts_nm"]) == 1]
    if y_um is not None:
        y = round(y_um * 1000)
        ties = [t for t in ties if t["box_nm"][1] <= y <= t["box_nm"][3]]
    if not ties:
        raise RuleError(f"{top}: no {TIE_KIND_TEXT[kind]} with exactly one contact"
                        + (f" at y = {y_um} um" if y_um is not None else ""))
    idx = len(ties) // 2 if pick == "middle" else int(pick)
    if not -len(ties) <= idx < len(ties):
        raise RuleError(f"{top}: tie {pick} of {len(ties)}")
    tie = ties[idx]
    ly, cell = read_layout(gds, top)
    if not cell.is_leaf():
        cell.flatten(-1, True)
    li = _layer_index(ly, kitlayers.drawing_layers(["Cont"])["Cont"])
    cb = kdb.Box(*tie["contacts_nm"][0])
    gone = [s for s in cell.shapes(li).each() if s.bbox().inside(cb)]
    if not gone:
        raise RuleError(f"{top}: no Cont shape inside the contact {tie['contacts_nm'][0]}")
    for sh in gone:
        cell.shapes(li).erase(sh)
    _write(ly, out)
    return {"rule": "only_contact_removed", "on": "tie", "kind": kind, "what": TIE_KIND_TEXT[kind],
            "tie_nm": tie["box_nm"], "contact_nm": tie["contacts_nm"][0], "shapes_removed": len(gone),
            "index": idx, "of": len(ties)}


# ---- inner_node_cut ---------------------------------------------------------------------------

def inner_nets(c: Conn) -> list[dict]:
    comp = c.components()
    return [n for n in c.nets(comp).values() if not n["labels"] and len(n["terminals"]) >= 2]


def inner_node_cut(gds: Path, top: str, out: Path, metal: str = "Metal2") -> dict:
    ly, cell = read_layout(gds, top)
    c = connectivity(ly, cell)
    rules = drc_rules()
    gap = 2 * spacing_rule_nm(metal, rules)
    gap += gap % (2 * GRID_NM)                       # even number of grid steps: centred on grid
    inner = inner_nets(c)
    if not inner:
        raise RuleError(f"{top}: no inner net (every net with two or more device terminals is labelled)")
    pieces = sorted({n for net in inner for n in net["nodes"] if n[0] == metal},
                    key=lambda n: (c.polys[metal][n[1]].bbox().bottom, c.polys[metal][n[1]].bbox().left))
    metal_ld = next(m.drawing for m in c.metals if m.name == metal)
    full = region_of(ly, cell, metal_ld)
    via_regions = [kdb.Region(p) for name, (lo, hi) in c.via_between.items() if metal in (lo, hi)
                   for p in c.cuts[name]]
    for node in pieces:
        poly = c.polys[metal][node[1]]
        pr = kdb.Region(poly)
        bb = poly.bbox()
        on = [v for v in via_regions if not v.interacting(pr).is_empty()]
        net = next(n for n in inner if node in n["nodes"])
        for axis in ("x", "y"):
            pos = sorted({(v.bbox().center().x if axis == "x" else v.bbox().center().y) for v in on})
            for a, b in zip(pos, pos[1:]):
                mid = (a + b) // 2
                mid -= mid % GRID_NM
                strip = (kdb.Box(mid - gap // 2, bb.bottom - 10, mid + gap // 2, bb.top + 10) if axis == "x"
                         else kdb.Box(bb.left - 10, mid - gap // 2, bb.right + 10, mid + gap // 2))
                if any(not v.interacting(kdb.Region(strip)).is_empty() for v in on):
                    continue
                hole = pr & kdb.Region(strip)
                if hole.is_empty():
                    continue
                c2 = connectivity(ly, cell, override={metal: full - hole})
                comp2 = c2.components()
                groups: dict = {}
                for t in net["terminals"]:
                    groups.setdefault(comp2[t], []).append(t)
                if len(groups) < 2 or not _apart(c, list(groups.values())):
                    continue
                li = _layer_index(ly, metal_ld)
                for s in list(cell.shapes(li).each()):
                    r = kdb.Region(s.polygon) if not s.is_box() else kdb.Region(s.box)
                    if (r & hole).is_empty():
                        continue
                    cell.shapes(li).erase(s)
                    for p in (r - hole).each():
                        cell.shapes(li).insert(p)
                _write(ly, out)
                return {"rule": "inner_node_cut", "metal": metal, "axis": axis, "at_nm": mid,
                        "gap_nm": gap, "piece_bbox": [bb.left, bb.bottom, bb.right, bb.top],
                        "terminal_groups": len(groups)}
    raise RuleError(f"{top}: no cut of a {metal} piece of an inner net splits it between devices")


# ---- spacing_cut ------------------------------------------------------------------------------

def drc_rules() -> dict:
    p = (config.kit_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
         / "sg13g2_tech_default.json")
    if not p.is_file():
        raise RuleError(f"the kit's DRC rule values are missing: {p}")
    return json.loads(p.read_text())["drc_rules"]


def _rule_prefix(metal: str) -> tuple[str, str]:
    """(key prefix in the kit's rule values, rule name prefix in its reports) of a metal."""
    m = re.fullmatch(r"Metal(\d)", metal)
    if m:
        n = int(m.group(1))
        return ("M1" if n == 1 else "Mn"), f"M{n}"
    m = re.fullmatch(r"TopMetal(\d)", metal)
    if m:
        return f"TM{m.group(1)}", f"TM{m.group(1)}"
    raise RuleError(f"no spacing rule known for layer {metal}")


def spacing_rule_nm(metal: str, rules: dict | None = None) -> int:
    key, _ = _rule_prefix(metal)
    rules = rules or drc_rules()
    return round(rules[f"{key}_b"] * 1000)


def spacing_rule_name(metal: str) -> str:
    return f"{_rule_prefix(metal)[1]}.b"


def _ceil_grid(v: float) -> int:
    n = int(-(-v // GRID_NM) * GRID_NM)
    return n


def first_port_shape(gds: Path, top: str, ports: list[str]):
    """(port, metal, polygon, label point) of the first port (in ``ports`` order) that has a
    label on a metal's label layer; of several labels of one name, the first in (y, x) order."""
    ly, cell = read_layout(gds, top)
    c = connectivity(ly, cell)
    for p in ports:
        hits = sorted((y, x, metal, i) for text, metal, x, y, i in c.labels if text == p)
        if hits:
            y, x, metal, i = hits[0]
            return p, metal, c.polys[metal][i], (x, y)
    raise RuleError(f"{top}: none of the ports {ports} has a labelled pin shape")


def spacing_cut(gds: Path, top: str, ports: list[str], out: Path, past_nm: int = GRID_NM) -> dict:
    """Add the spacing_cut box at (rule - ``past_nm``) from the first port's pin shape (see the
    module text) that has free space beside it; where the first port's shape has none (a rail
    with wide straps along it), the next port's, in ``ports`` order. ``past_nm=0`` gives the case
    at exactly the rule (just within)."""
    full = []
    for k in range(len(ports)):
        try:
            first = first_port_shape(gds, top, ports[k:])
        except RuleError:
            break
        if first[0] != ports[k]:
            continue                         # ports[k] has no labelled shape: its successor comes next
        try:
            return _spacing_cut_at(gds, top, first, out, past_nm)
        except RuleError as exc:
            full.append(str(exc))
    raise RuleError("; ".join(full) or f"{top}: none of the ports {ports} has a labelled pin shape")


def _spacing_cut_at(gds: Path, top: str, first: tuple, out: Path, past_nm: int) -> dict:
    port, metal, poly, (lx, ly_) = first
    rules = drc_rules()
    key, _ = _rule_prefix(metal)
    rule = spacing_rule_nm(metal, rules)
    width_min = round(rules[f"{key}_a"] * 1000)
    area_min = rules.get(f"{key}_d")
    if area_min is None or key.startswith("TM"):
        raise RuleError(f"no minimum area known for {metal}")
    w = max(_ceil_grid(1.5 * width_min), 300)                        # across the gap
    length = max(_ceil_grid(area_min * 1e6 / w * 1.2), 500)          # along the shape's side
    gap = rule - past_nm
    ly, cell = read_layout(gds, top)
    mets = {m.name: m for m in kit_metals()}
    same = region_of(ly, cell, mets[metal].drawing).merged()
    shape = kdb.Region(poly)
    others = same - same.interacting(shape)
    names = [m.name for m in kit_metals()]
    k = names.index(metal)
    vias = kit_vias()
    near_vias = kdb.Region()
    for vname, vld in vias.items():
        idx = VIA_NAMES.index(vname)
        if idx in (k - 1, k):                                      # the vias below and above
            near_vias += region_of(ly, cell, vld)
    outline = cell.bbox()
    bb = poly.bbox()
    step = 100
    for side in ("left", "right", "below", "above"):
        horiz = side in ("left", "right")
        lo, hi = (bb.bottom, bb.top) if horiz else (bb.left, bb.right)
        centre = ly_ if horiz else lx
        offs = [0]
        for n in range(1, (hi - lo) // step + 2):
            offs += [n * step, -n * step]
        for o in offs:
            mid = centre + o
            a, b = mid - length // 2, mid + length // 2
            a -= a % GRID_NM
            b = a + length
            if side == "left":
                box = kdb.Box(bb.left - gap - w, a, bb.left - gap, b)
            elif side == "right":
                box = kdb.Box(bb.right + gap, a, bb.right + gap + w, b)
            elif side == "below":
                box = kdb.Box(a, bb.bottom - gap - w, b, bb.bottom - gap)
            else:
                box = kdb.Box(a, bb.top + gap, b, bb.top + gap + w)
            if not box.inside(outline):
                continue
            rb = kdb.Region(box)
            # exactly ``gap`` from the pin shape: nothing closer, and something at that distance
            if not rb.separation_check(shape, gap).is_empty():
                continue
            if rb.separation_check(shape, gap + 1).is_empty():
                continue
            if not rb.interacting(shape).is_empty():
                continue
            # free space: no other shape of the metal within twice the rule, no via under it
            if not rb.sized(2 * rule).interacting(others).is_empty():
                continue
            if not rb.interacting(near_vias).is_empty():
                continue
            li = _layer_index(ly, mets[metal].drawing)
            cell.shapes(li).insert(box)
            _write(ly, out)
            return {"rule": "spacing_cut", "port": port, "metal": metal, "side": side,
                    "gap_nm": gap, "rule_nm": rule, "rule_name": spacing_rule_name(metal),
                    "box_nm": [box.left, box.bottom, box.right, box.top]}
    raise RuleError(f"{top}: no free place beside the pin shape of {port} on {metal}")


# ==== CDL =======================================================================================

_INCLUDE = re.compile(r'^\s*\.include\s+(\S+)', re.I)


def cdl_file_order(cdl: Path) -> list[Path]:
    """The CDL and every file it includes, each once, an included file before the file that
    includes it (an include is read where it stands; the top's own lines come last)."""
    ordered: list[Path] = []

    def visit(p: Path, seen: tuple = ()):
        p = p.resolve()
        if p in ordered or p in seen:
            return
        if not p.is_file():
            raise RuleError(f"missing CDL {p}")
        for line in p.read_text().splitlines():
            m = _INCLUDE.match(line)
            if m:
                inc = Path(m.group(1).strip("'\""))
                visit(inc if inc.is_absolute() else p.parent / inc, seen + (p,))
        ordered.append(p)
    visit(Path(cdl))
    return ordered


_NUM = re.compile(r"^([0-9.]+(?:e[+-]?\d+)?)([a-z]*)$", re.I)
_SCALE = {"": Decimal(1), "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"),
          "p": Decimal("1e-12"), "f": Decimal("1e-15")}


def _shift_value(text: str, delta_m: Decimal) -> str:
    m = _NUM.match(text)
    if not m or m.group(2).lower() not in _SCALE:
        raise RuleError(f"value '{text}' not understood")
    unit = m.group(2)
    scale = _SCALE[unit.lower()]
    v = Decimal(m.group(1)) + delta_m / scale
    s = format(v.normalize(), "f")
    return s + unit


@dataclass
class Stmt:
    """One CDL statement ('+' continuation lines joined): its words and, for each word, where it
    stands (physical line index, word index in that line's split())."""
    words: list[str]
    where: list[tuple[int, int]]


def statements(text: str) -> list[Stmt]:
    out: list[Stmt] = []
    for i, line in enumerate(text.splitlines()):
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].startswith("+"):
            if not out:
                raise RuleError("a '+' continuation line before any statement")
            for k, w in enumerate(f):
                w = w[1:] if k == 0 else w
                if w:
                    out[-1].words.append(w)
                    out[-1].where.append((i, k))
            continue
        out.append(Stmt(list(f), [(i, k) for k in range(len(f))]))
    return out


def edit_words(path: Path, edits: dict[tuple[int, int], str]) -> None:
    """Replace words at (line, word) positions of the file, keeping a '+' continuation mark."""
    lines = path.read_text().splitlines(keepends=True)
    by_line: dict[int, dict[int, str]] = {}
    for (i, k), w in edits.items():
        by_line.setdefault(i, {})[k] = w
    for i, ed in by_line.items():
        f = lines[i].split()
        for k, w in ed.items():
            f[k] = ("+" + w) if (k == 0 and f[0].startswith("+") and f[0] != "+") else w
        lines[i] = " ".join(f) + "\n"
    path.write_text("".join(lines))


def top_statements(cdl: Path, top: str) -> tuple[Stmt, list[Stmt]]:
    """The ``.SUBCKT top`` statement of the file and the element statements up to its .ENDS."""
    st = statements(Path(cdl).read_text())
    for j, s in enumerate(st):
        if len(s.words) >= 2 and s.words[0].upper() == ".SUBCKT" and s.words[1].lower() == top.lower():
            body = []
            for t in st[j + 1:]:
                if t.words[0].upper().startswith(".ENDS"):
                    return s, body
                if not t.words[0].startswith("."):
                    body.append(t)
            raise RuleError(f"{cdl}: .SUBCKT {top} has no .ENDS")
    raise RuleError(f"{cdl}: no .SUBCKT {top}")


def w_or_l_past_tol(cdl: Path, side: str) -> dict:
    """Damage the CDL tree at ``cdl`` (a copy: the files are rewritten in place). ``side``:
    "wider" (first device with w/we, +5 nm) or "shorter" (last device with l/le, -5 nm)."""
    keys = ("w", "we") if side == "wider" else ("l", "le")
    found = []
    for f in cdl_file_order(cdl):
        for s in statements(f.read_text()):
            if s.words[0].startswith("."):
                continue
            for w, pos in zip(s.words, s.where):
                k, _, v = w.partition("=")
                if v and k.lower() in keys:
                    found.append((f, s, w, pos))
                    break
    if not found:
        raise RuleError(f"{cdl}: no device line with a parameter {keys}")
    f, s, word, pos = found[0] if side == "wider" else found[-1]
    k, _, v = word.partition("=")
    step = Decimal(GRID_NM) * Decimal("1e-9") * (1 if side == "wider" else -1)
    new = f"{k}={_shift_value(v, step)}"
    edit_words(f, {pos: new})
    return {"rule": "w_or_l_past_tol", "side": side, "file": f.name, "line": pos[0] + 1,
            "device": s.words[0], "from": word, "to": new}


def subckt_ports_swapped(cdl: Path, top: str) -> dict:
    head, _ = top_statements(cdl, top)
    ports = [(w, pos) for w, pos in zip(head.words[2:], head.where[2:]) if "=" not in w]
    if len(ports) < 2:
        raise RuleError(f"{cdl}: .SUBCKT {top} has fewer than two ports")
    (a, pa), (b, pb) = ports[0], ports[1]
    edit_words(Path(cdl), {pa: b, pb: a})
    return {"rule": "subckt_ports_swapped", "ports": [a, b]}


INPUT_KIND = {"data": "data", "data_b": "data", "clock": "clock", "clock_b": "clock"}


def port_roles(cell: str, cells_dir: Path | None = None) -> dict[str, str]:
    """{port: role} of a cell: its cell.yaml, or for an array the role of the slice pin each of
    its ports reaches through the X lines of its CDL (the first such line)."""
    c = cellreg.get(cell, cells_dir)
    out = {p: d["role"] for p, d in c.pins.items()}
    if c.kind != "array":
        return out
    _, body = top_statements(c.cdl, cell)
    for s in body:
        if s.words[0][0].upper() != "X":
            continue
        sub = [w for w in s.words if "=" not in w][-1]
        try:
            sc = cellreg.get(sub, cells_dir)
        except cellreg.CellError:
            continue
        nets = [w for w in s.words[1:] if "=" not in w][:-1]
        for net, pin in zip(nets, cdl_ports(sc.cdl, sub)):
            if pin in sc.pins:
                out.setdefault(net, sc.pins[pin]["role"])
    return out


def asym_pair(cell: str, cells_dir: Path | None = None) -> tuple[str, str] | None:
    """The two inputs the asym_inputs_swapped rule exchanges, or None (the cell has no two inputs
    of different kinds)."""
    c = cellreg.get(cell, cells_dir)
    roles = port_roles(cell, cells_dir)
    ports = cdl_ports(c.cdl, cell)
    ins = [p for p in ports if roles.get(p) in INPUT_KIND]
    if not ins:
        return None
    first = ins[0]
    other = [p for p in ins[1:] if INPUT_KIND[roles[p]] != INPUT_KIND[roles[first]]]
    return (first, other[0]) if other else None


def asym_inputs_swapped(cdl: Path, top: str, pair: tuple[str, str]) -> dict:
    a, b = pair
    _, body = top_statements(cdl, top)
    where: dict[str, tuple[Stmt, tuple[int, int]]] = {}
    for s in body:
        for w, pos in zip(s.words[1:], s.where[1:]):
            if w in (a, b) and w not in where:
                where[w] = (s, pos)
    if set(where) != {a, b}:
        raise RuleError(f"{cdl}: no element line of {top} carries {sorted({a, b} - set(where))}")
    edit_words(Path(cdl), {where[a][1]: b, where[b][1]: a})
    return {"rule": "asym_inputs_swapped", "inputs": [a, b],
            "elements": {p: where[p][0].words[0] for p in (a, b)}}


# ==== LEF =======================================================================================

def lef_pin_moved(lef: Path, dx_um: str = "1.000", supply_too: bool = False) -> dict:
    lines = lef.read_text().splitlines(keepends=True)
    pin, use, start = None, None, None
    for i, line in enumerate(lines):
        s = line.split()
        if len(s) == 2 and s[0] == "PIN":
            pin, use, start = s[1], None, i
        elif pin and len(s) >= 2 and s[0] == "USE":
            use = s[1]
        elif pin and len(s) == 2 and s[0] == "END" and s[1] == pin:
            if use not in ("POWER", "GROUND") or (supply_too and use in ("POWER", "GROUND")):
                for k in range(start, i):
                    t = lines[k].split()
                    if t and t[0] == "RECT":
                        x1, y1, x2, y2 = t[1:5]
                        d = Decimal(dx_um)
                        nx1, nx2 = Decimal(x1) + d, Decimal(x2) + d
                        indent = lines[k][: len(lines[k]) - len(lines[k].lstrip())]
                        lines[k] = f"{indent}RECT {nx1:.3f} {y1} {nx2:.3f} {y2} ;\n"
                        lef.write_text("".join(lines))
                        return {"rule": "lef_pin_moved", "pin": pin, "use": use,
                                "from": [x1, y1, x2, y2], "to": [f"{nx1:.3f}", y1, f"{nx2:.3f}", y2]}
                raise RuleError(f"{lef}: PIN {pin} has no RECT")
            pin = None
    if not supply_too:
        # a cell with supply pins only (a tap cell): its first pin moves instead
        return lef_pin_moved(lef, dx_um, supply_too=True)
    raise RuleError(f"{lef}: no PIN with a RECT")


# ==== reports ===================================================================================

LIMIT_KEY = {"vce": "vce_max_v", "vbc": "vbc_forward_max_v"}
EPS_V = 1e-4


def headroom_case(op: dict, template: dict, cell: str, device: str, corner: str, q: str,
                  past: bool, state: str | None = None) -> tuple[dict, dict, float]:
    """A copy of the op report and of the template with ``device``'s ``q`` at ``corner`` and at
    ``state`` (default: the first state the template states for the cell) just past (or just
    within) the specification's limit, and its stated value matching (at most the limit); every
    other device, state and corner as it was."""
    lim = float(config.spec()["headroom"][LIMIT_KEY[q]])
    value = lim + (EPS_V if past else -EPS_V)
    rep, tpl = _copy.deepcopy(op), _copy.deepcopy(template)
    try:
        state = state or next(iter(tpl["headroom"][cell]["states"]))
        v = rep["states"][state]["corners"][corner]["devices"][cell][device]["v"]
        st = tpl["headroom"][cell]["devices"][device][state][q]
    except (KeyError, TypeError, StopIteration) as exc:
        raise RuleError(f"no {state} {corner} {cell}/{device} {q} in the report or the template: {exc}") from exc
    if q == "vce":
        v["e"] = v["c"] - value
    else:
        v["b"] = v["c"] + value
    st[corner] = round(min(value, lim), 6)
    return rep, tpl, value


def swing_case(tran: dict, corner: str, side: str, past: bool, stated: dict) -> tuple[dict, dict]:
    """A copy of the tran report with ``corner``'s single-ended (``side`` "se") or differential
    ("diff") swing just below (``past``) or just above the stated minimum (see the module text)."""
    rep = _copy.deepcopy(tran)
    try:
        smp = rep["corners"][corner]["samples"]
    except (KeyError, TypeError) as exc:
        raise RuleError(f"no samples at {corner}: {exc}") from exc
    ones = [s for s in smp if s["vq"] > s["vqb"]]
    zeros = [s for s in smp if s["vq"] < s["vqb"]]
    if not ones or not zeros:
        raise RuleError(f"{corner}: no 1 and 0 to move")
    one = ones[0]
    eps = -EPS_V if past else EPS_V
    if side == "se":
        target = stated["se_min_mv"] / 1e3 + eps
        hi0 = max(s["vq"] for s in zeros)
        d = (hi0 + target) - one["vq"]
        one["vq"] += d
        one["vqb"] += d
        info = {"sample": smp.index(one), "q_se_v": target}
    else:
        target = stated["diff_min_mv"] / 1e3 + eps
        hi0 = max(s["vq"] - s["vqb"] for s in zeros)
        d = (one["vq"] - one["vqb"]) - (hi0 + target)
        one["vq"] -= d / 2
        one["vqb"] += d / 2
        info = {"sample": smp.index(one), "diff_v": target}
    return rep, info


# ==== facts behind the rows that do not apply (tests/faults/table.yaml, `check`) =================

def subckt_elements(cell: str, cells_dir: Path | None = None) -> list[list[str]]:
    """The element statements of ``.SUBCKT cell`` in the cell's own CDL, as words."""
    c = cellreg.get(cell, cells_dir)
    return [s.words for s in top_statements(c.cdl, cell)[1]]


def _nets_of(words: list[str]) -> list[str]:
    plain = [w for w in words[1:] if "=" not in w]
    return plain[:-1]                      # the last plain word is the model or sub-circuit


def _instances(cell: str, cells_dir: Path | None = None) -> list[str]:
    names = set(cellreg.names(cells_dir=cells_dir))
    return [e[-1] for e in subckt_elements(cell, cells_dir)
            if e[0][0].upper() == "X" and e[-1] in names]


def has_cross_coupled_pair(cell: str, cells_dir: Path | None = None) -> bool:
    """Two npn13G2 of the cell (or of a cell it instantiates), each with its collector on the
    other's base."""
    qs = [_nets_of(e) for e in subckt_elements(cell, cells_dir)
          if e[0][0].upper() == "Q" and any(w.lower() == "npn13g2" for w in e)]
    cb = [(n[0], n[1]) for n in qs if len(n) >= 2]
    for i, (c1, b1) in enumerate(cb):
        for c2, b2 in cb[i + 1:]:
            if c1 == b2 and c2 == b1:
                return True
    return any(has_cross_coupled_pair(s, cells_dir) for s in _instances(cell, cells_dir))


def has_inner_net(cell: str, cells_dir: Path | None = None) -> bool:
    """A net of the cell's CDL (or of a cell it instantiates) that is not one of its ports."""
    c = cellreg.get(cell, cells_dir)
    ports = {p.upper() for p in cdl_ports(c.cdl, cell)}
    nets = {n.upper() for e in subckt_elements(cell, cells_dir) for n in _nets_of(e)}
    if nets - ports - {"0"}:
        return True
    return any(has_inner_net(s, cells_dir) for s in _instances(cell, cells_dir))


def has_tail_device(cell: str, cells_dir: Path | None = None) -> bool:
    c = cellreg.get(cell, cells_dir)
    if c.stated.get("tail_device"):
        return True
    return any(has_tail_device(s, cells_dir) for s in _instances(cell, cells_dir))


def check_row(check: str, cell: str, gate: str) -> tuple[bool, str]:
    """Whether the fact named by a row's ``check`` holds for the design (tests/faults/table.yaml)."""
    c = cellreg.get(cell)
    if check == "no_tail_device":
        return not has_tail_device(cell), "stated.tail_device of the cell and of its instances"
    if check == "no_clock_pair":
        # a clock pair is a clock port with its complement (a CMOS row cell's single CLK is none)
        roles = port_roles(cell)
        clk = [p for p, r in roles.items() if r in ("clock", "clock_b")]
        pair = {"clock", "clock_b"} <= {roles[p] for p in clk}
        return not pair, f"ports of a clock role: {clk}"
    if check == "no_cross_coupled_pair":
        return not has_cross_coupled_pair(cell), "npn13G2 pairs with each collector on the other's base"
    if check == "no_two_input_kinds":
        pair = asym_pair(cell)
        return pair is None, f"asym_inputs_swapped rule picks {pair}"
    if check == "no_inner_net":
        return not has_inner_net(cell), "nets of the CDL that are not ports"
    if check == "no_logic":
        return not c.logic, f"kind {c.kind}"
    if check == "no_stated_swing":
        # the swing gate judges a CML output against its stated swing; a cell that states none (no
        # logic, or rail-to-rail CMOS) has no swing to plant a fault in
        return "swing" not in (c.stated or {}), f"kind {c.kind}, stated {sorted(c.stated or {})}"
    if check == "no_devices":
        devs = subckt_elements(cell)
        return not devs, f"elements of .SUBCKT {cell}: {[d[0] for d in devs]}"
    if check == "no_lef":
        return (not c.is_slice) and not c.lef.exists(), f"kind {c.kind}, {c.lef} exists: {c.lef.exists()}"
    if check == "not_a_slice":
        stated = (config.template().get("headroom") or {}).get(cell)
        return (not c.is_slice) and stated is None, f"kind {c.kind}, template headroom.{cell}: {stated!r}"
    if check == "gate_module_missing":
        p = config.REPO / "lodeslice" / "gates" / f"{gate}.py"
        return not p.exists(), f"{p} exists: {p.exists()}"
    if check == "no_liberty_view":
        libs = sorted(str(p.relative_to(config.REPO)) for p in config.CELLS_DIR.glob("*/*.lib"))
        mods = sorted(str(p.relative_to(config.REPO)) for p in (config.REPO / "lodeslice").rglob("*librar*.py")) + \
            sorted(str(p.relative_to(config.REPO)) for p in (config.REPO / "lodeslice").rglob("*liberty*.py"))
        return not libs and not mods, f"Liberty files {libs}, Liberty code {mods}"
    raise RuleError(f"unknown check {check!r}")


# ==== several variants side by side in one layout (one DRC run for many) ========================

def compose(variants: list[tuple[str, Path, str]], out: Path, top: str, gap_nm: int = 20000) -> dict:
    """One flat layout ``top`` holding each variant (key, GDS, its top cell) side by side in x,
    ``gap_nm`` apart (far beyond any spacing rule of the kit). Returns {key: region box in nm}
    (each variant's extent grown by half the gap): a DRC item is judged by the region it falls in."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    t = ly.create_cell(top)
    x = 0
    regions = {}
    for key, gds, cell in variants:
        src = kdb.Layout()
        src.read(str(gds))
        if src.cell(cell) is None:
            raise RuleError(f"{gds}: no cell {cell}")
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise RuleError(f"{gds}: database unit {src.dbu}, not {ly.dbu}")
        c = ly.create_cell(f"v_{len(regions)}_{cell}")
        c.copy_tree(src.cell(cell))
        bb = c.bbox()
        dx = x - bb.left
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(dx, 0)))
        placed = bb.moved(dx, 0)
        regions[key] = [placed.left - gap_nm // 2, placed.bottom - gap_nm // 2,
                        placed.right + gap_nm // 2, placed.top + gap_nm // 2]
        x = placed.right + gap_nm
    t.flatten(-1, True)
    _write(ly, out)
    return regions


def drc_items(report: Path) -> list[dict]:
    """Every item of a KLayout report database: its rule (category), cell and bounding box (nm)."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(report))
    out = []
    for it in db.each_item():
        cat = db.category_by_id(it.category_id())
        cell = db.cell_by_id(it.cell_id())
        box = None
        for v in it.each_value():
            g = None
            for test, get in (("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"), ("is_box", "box"),
                              ("is_edge", "edge"), ("is_path", "path")):
                if getattr(v, test)():
                    g = getattr(v, get)().bbox()
                    break
            if g is not None:
                box = g if box is None else box + g
        out.append({"rule": cat.path().replace("'", ""), "cell": cell.name() if cell else None,
                    "box_nm": None if box is None else [round(box.left * 1000), round(box.bottom * 1000),
                                                        round(box.right * 1000), round(box.top * 1000)]})
    return out


def assign(items: list[dict], regions: dict, top: str) -> tuple[dict, list[dict]]:
    """{region key: {rule: count}} and the items that fall in no region (or in another cell)."""
    per = {k: {} for k in regions}
    lost = []
    for it in items:
        b = it["box_nm"]
        if b is None or it["cell"] != top:
            lost.append(it)
            continue
        cx, cy = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
        hit = [k for k, r in regions.items() if r[0] <= cx <= r[2] and r[1] <= cy <= r[3]]
        if len(hit) != 1:
            lost.append(it)
            continue
        d = per[hit[0]]
        d[it["rule"]] = d.get(it["rule"], 0) + 1
    return per, lost
