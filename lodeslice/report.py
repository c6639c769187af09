"""The column-core report and each slice's committed measured table, written from a build.

    python -m lodeslice.report [--build DIR] [--out reports/column-core.md] [--cells-dir cells]

Every figure comes from a file of the build (the measure step's JSON, the operating-point report,
the gates' verdicts) and is printed beside the run that made it (command, commit, date). Nothing
is typed in here: a missing input is an error, never an empty table.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lodeslice import cells as cellreg
from lodeslice import config, verdict
from lodeslice.gates import headroom
from lodeslice.sim import runs
from lodeslice.sim.report import load


def applies(gate: str, c: cellreg.Cell) -> bool:
    """Whether a gate of lode-slice specification, section 6, applies to a cell, by its kind."""
    if c.is_row:
        # row cells: layout, views and (flip-flops) extraction, function and the comparison
        return gate in ("drc", "lvs", "kitcopy", "views") or (
            c.kind == "row_ff" and gate in ("pex", "function", "ffcompare"))
    if gate == "ffcompare":
        return False
    if gate in ("drc", "lvs", "pex", "kitcopy"):
        return True
    if gate == "coldc":
        return c.kind == "array"
    if gate in ("function", "swing"):
        return c.logic
    if gate == "dcbias":
        return c.kind == "dc"
    if gate == "toggle":
        return c.kind == "divider"
    return c.kind != "array"          # headroom, density, measure, views, crosscheck: every slice


GATES = ("drc", "lvs", "pex", "coldc", "function", "swing", "toggle", "dcbias", "headroom", "density", "measure",
         "views", "kitcopy", "crosscheck", "ffcompare")


class ReportInputError(RuntimeError):
    pass


def _json(path: Path) -> dict:
    if not path.is_file():
        raise ReportInputError(f"missing {path}: run `make signoff` first")
    try:
        return json.loads(path.read_text())
    except ValueError as exc:
        raise ReportInputError(f"{path}: not valid JSON: {exc}") from exc


def _run(r: dict) -> str:
    """`command` at commit (with +dirty where the work tree differed from it), date; paths inside
    the project are written relative to it."""
    commit = str(r.get("git_commit", "commit unknown"))
    cmd = str(r.get("command", "command unknown")).replace(str(config.REPO) + "/", "")
    return f"`{cmd}` at {commit[:12]}{'+dirty' if commit.endswith('+dirty') else ''}, {r.get('date', 'date unknown')}"


def template_section() -> list[str]:
    t = config.template()
    track = config.spec()["template"]["track_um"]
    out = ["## Template (`template/slice.yaml`)", "",
           "| field | value |", "|---|---|",
           f"| slice pitch | {t['slice_pitch_um']} um |",
           f"| slice height | {t['slice_height_tracks']} tracks of {track} um = {config.slice_height_um(t)} um |",
           f"| supply metal (VCC) | {t['supply_metal']} |",
           f"| ground metal (GND) | {t['ground_metal']} |",
           f"| bias track metal (VB) | {t['bias_track_metal']} |",
           f"| CML supply, nominal | {t['cml_supply_v']} V |",
           f"| CMOS supply | {t['cmos_supply_v']} V |"]
    for c in config.spec()["corners"]:
        out.append(f"| CML supply at {c['name']} ({c['temp_c']} C, {c['hbt']}, {c['res']}) | {config.cml_supply(c['name'])} V |")
    out.append("")
    return out


def signoff_section(build: Path) -> list[str]:
    """Each gate's verdict on each cell it applies to; a missing, stale or failed verdict of a gate
    that applies is an error (the report is written only from a passing sign-off)."""
    verdicts = verdict.load_all(build / "verdicts")
    units = cellreg.all_cells()
    cells = [c.name for c in units]
    out = ["## Sign-off verdicts", "",
           "From `make signoff` in this build (each gate's verdict under the build folder; runs below).", "",
           "| gate | " + " | ".join(cells) + " | run |", "|---|" + "---|" * (len(cells) + 1)]
    bad = []
    for g in GATES:
        row, runs_ = [], {}
        for cu in units:
            c = cu.name
            if not applies(g, cu):
                row.append("—")
                continue
            v = verdicts.get((g, c))
            if v is None or not v.get("pass"):
                bad.append(f"{g} on {c}: {'no verdict' if v is None else v.get('summary')}")
                continue
            row.append("pass")
            r = v.get("run") or {}
            key = (r.get("command"), r.get("git_commit"))        # one gate run, several cells
            runs_[key] = latest(r, runs_.get(key, r))
        out.append(f"| {g} | " + " | ".join(row) + " | " + "; ".join(sorted(_run(r) for r in runs_.values())) + " |")
    if bad:
        raise ReportInputError("sign-off is not complete: " + "; ".join(bad))
    out += ["", "— : the gate does not apply to that cell (the unmet list names what is not built).", ""]
    return out


def latest(a: dict, b: dict) -> dict:
    """The later of two runs by their ISO dates (the first where they are equal)."""
    return b if str(b.get("date")) > str(a.get("date")) else a


def measured_section(build: Path, cells_dir: Path, write_tables: bool) -> list[str]:
    out = ["## Measured tables (after extraction, typ and slow)", ""]
    for cell in cellreg.slices():
        md = build / "measure" / f"{cell}.md"
        if not md.is_file():
            raise ReportInputError(f"missing {md}: run `make measure` first")
        text = md.read_text()
        _json(build / "measure" / f"{cell}.json")
        if write_tables:
            (cells_dir / cell / "measured.md").write_text(text)
        out += [text.replace("# ", "### ", 1).rstrip(), ""]
    return out


def headroom_section(build: Path) -> list[str]:
    """Stated (design equations) and measured (extracted operating point) Vce/Vbc of every npn13G2
    of each slice at every stated static state and corner, and the transient peaks beside them."""
    lim = config.spec()["headroom"]
    out = ["## Headroom (extracted operating point)", "",
           f"Limits (lode-slice specification, section 2): Vce at most {lim['vce_max_v']} V, Vbc at most "
           f"{lim['vbc_forward_max_v']} V; stated (from the design equations, lodeslice/design/) and measured "
           f"agree within {lim['readback_tol_v']} V. Peaks: the largest Vce and Vbc over the function "
           f"transient (typ, slow), reported beside the static figures.", "",
           "| cell | state | device | corner | Vce stated | Vce measured | Vbc stated | Vbc measured | run |",
           "|---|---|---|---|---|---|---|---|---|"]
    peaks_out = ["", "| cell | device | corner | largest Vce | largest Vbc | run |", "|---|---|---|---|---|---|"]
    for cell in cellreg.slices():
        rep = load(runs.report_path("op", "pex", cell, build), "op")
        stated = headroom.stated_of(cell)
        where = "" if rep.get("bench_logic") == cell else f" (in the bench of {rep.get('bench_logic')})"
        for state in stated["states"]:
            for dev in headroom.cdl_npns(cell):
                for corner in runs.op_corners():
                    rec = rep["states"][state]["corners"][corner]["devices"][cell][dev]
                    m = {q: headroom.quantity(rec, q, f"{cell} {state} {corner} {dev}") for q in headroom.QUANTITIES}
                    s = stated["devices"][dev][state]
                    out.append(f"| {cell} | {state}{where} | {dev} | {corner} | {s['vce'][corner]:.3f} | "
                               f"{m['vce']:.3f} | {s['vbc'][corner]:.3f} | {m['vbc']:.3f} | {_run(rep['run'])} |")
        tc = headroom.tran_cell(cell)
        tran = load(runs.report_path("tran", "pex", tc, build), "tran")
        for corner, cr in tran["corners"].items():
            for dev in headroom.cdl_npns(cell):
                pk = cr["peaks"][cell][dev]
                peaks_out.append(f"| {cell} | {dev} | {corner} | {pk['vce_max_v']:.3f} | {pk['vbc_max_v']:.3f} | "
                                 f"{_run(tran['run'])} |")
    out += peaks_out
    out.append("")
    return out


def toggle_section(build: Path) -> list[str]:
    """Each divider's maximum toggle rate at typ and slow beside the targets of section 8: its
    band (every run of the search, passing or failing), the rate, the power there and GHz per mW,
    from the toggle gate's verdict and the search's report."""
    fig = config.spec()["figures"]
    out = []
    for c in cellreg.all_cells():
        if c.kind != "divider":
            continue
        v = _json(build / "verdicts" / "toggle" / f"{c.name}.json")
        rep = load(runs.report_path("toggle", "pex", c.name, build), "toggle")
        keys = {r: c.figures[r] for r in ("max_toggle", "ghz_per_mw")}
        st = rep["settings"]
        out += [f"## {c.name} maximum toggle rate", "",
                f"Run: {_run(rep['run'])}; judged by {_run(v['run'])}. Input: a differential sine of "
                f"{rep['input']['swing_v']} V swing into {rep['input']['driver']}; a run divides when it shows "
                f"{st['count_out_periods']} output periods in {2 * st['count_out_periods']} input periods after "
                f"{2 * st['settle_out_periods']} settling ones, with an output amplitude of at least "
                f"{st['amplitude_floor_mv']} mV. Grid {', '.join(f'{g:g}' for g in st['grid_ghz'])} GHz, then "
                f"bisection to {st['resolution_ghz']} GHz, at most {st['max_runs']} runs (lodeslice/sim/toggle.py).", "",
                "| corner | rate (GHz) | target (GHz) | power at the rate (mW) | GHz per mW | target | gaps (GHz) | runs |",
                "|---|---|---|---|---|---|---|---|"]
        for corner, fg in sorted(v.get("figures", {}).items()):
            tr = fig[keys["max_toggle"]].get(corner, "—")
            te = fig[keys["ghz_per_mw"]].get(corner, "—")
            out.append(f"| {corner} | {'' if fg.get('bounded', True) else 'at least '}{fg.get('rate_ghz')} | {tr} | "
                       f"{fg.get('power_mw')} | {fg.get('ghz_per_mw')} | {te} | "
                       f"{', '.join(f'{g:g}' for g in fg.get('gaps_ghz', [])) or 'none'} | "
                       f"{rep['corners'][corner]['runs']} |")
        out += ["", "Band (each run in frequency order; + divides, - does not):", ""]
        for corner, cr in sorted(rep["corners"].items()):
            pts = sorted(cr["points"], key=lambda p: p["ghz"])
            out.append(f"- {corner}: " + " ".join(f"{p['ghz']:g}{'+' if p['divides'] else '-'}" for p in pts))
        misses = v.get("misses") or []
        out += ["", "Targets not met (on the unmet list): " + ("; ".join(misses) if misses else "none") + ".", ""]
    return out


def rows_section(build: Path) -> list[str]:
    """Each row flip-flop beside the kit's reference flip-flop (section 8, the comparison's figures
    and ratios), from the ffcompare gate's verdict and its report; and the row cases' DRC."""
    fig = config.spec()["figures"]
    out = []
    for c in cellreg.all_cells():
        key = c.figures.get("compare")
        if c.kind != "row_ff" or not key:
            continue
        v = _json(build / "verdicts" / "ffcompare" / f"{c.name}.json")
        rep = _json(build / "ffcompare" / "ffcompare.json")
        figs = v.get("figures") or {}
        ref = rep.get("reference")
        a, b = figs.get(c.name) or {}, figs.get(ref) or {}
        out += [f"## {c.name} beside {ref}", "",
                f"Run: {_run(rep['run'])}; judged by {_run(v['run'])}. Both cells extracted (view "
                f"{rep.get('view')}), MOS at pre_layout=0, on one bench (lodeslice/sim/ffbench.py): "
                f"{rep.get('corner')}, {rep.get('vdd')} V, the sequence {rep.get('sequence')} at "
                f"{rep.get('clock_mhz')} MHz with {rep.get('edge_ps_0_100')} ps edges, load {rep.get('load')}; "
                f"{ref} with RESET_B tied high. Energy per cycle counts the cell's supply and VDD times "
                f"the positive charge into D and CLK (section 8).", "",
                f"| figure | {c.name} | {ref} | ratio | target (section 8) |", "|---|---|---|---|---|"]
        ratios = figs.get("ratios") or {}
        area = figs.get("area") or {}
        out.append(f"| area (um2; {c.name} with its share of its tap cell) | {area.get('cell_um2', 0):.3f} | "
                   f"{area.get('ref_um2', 0):.3f} | {ratios.get('area_max', float('nan')):.3f} | "
                   f"at most {fig[key]['area_max']} |")
        out.append(f"| energy per cycle (fJ) | {a.get('energy_per_cycle_fj', 0):.3f} | "
                   f"{b.get('energy_per_cycle_fj', 0):.3f} | {ratios.get('energy_per_cycle_max', float('nan')):.3f} | "
                   f"at most {fig[key]['energy_per_cycle_max']} |")
        out.append(f"| clock-to-Q, worse edge (ps) | {a.get('clk_to_q_ps', 0):.2f} | {b.get('clk_to_q_ps', 0):.2f} | "
                   f"{ratios.get('clk_to_q_max', float('nan')):.3f} | at most {fig[key]['clk_to_q_max']} |")
        for k, lab in ROW_FIGURES[1:]:
            out.append(f"| {lab} | {a.get(k, float('nan')):.2f} | {b.get(k, float('nan')):.2f} | | |")
        misses = v.get("misses") or []
        out += ["", "Setup and hold: bisection with the specification's push-out criterion "
                f"(liberty.setup_hold_pushout {config.spec()['liberty']['setup_hold_pushout']}); "
                "rise/fall: the constrained transition of D, as in Liberty (rise_constraint, "
                "fall_constraint): for setup D's transition before the active edge, for hold D's "
                "transition after it (the hold of D rising holds a captured 0). "
                "Targets not met (on the unmet list): " + ("; ".join(misses) if misses else "none") + ".", ""]
        out += independent_rows(c.name, ref, figs)
    return out


# the comparison's figures per cell, as the report's rows label them (the first is the worse edge)
ROW_FIGURES = (("clk_to_q_ps", "clock-to-Q, worse edge (ps)"),
               ("clk_to_q_rise_ps", "clock-to-Q, Q rising (ps)"), ("clk_to_q_fall_ps", "clock-to-Q, Q falling (ps)"),
               ("setup_rise_ps", "setup, D rising before the edge (ps)"),
               ("setup_fall_ps", "setup, D falling before the edge (ps)"),
               ("hold_rise_ps", "hold, D rising after the edge (ps)"),
               ("hold_fall_ps", "hold, D falling after the edge (ps)"))


def independent_rows(cell: str, ref: str, figs: dict) -> list[str]:
    """Each figure of both cells beside the independent bench's, as the ffcompare gate compared
    them (its verdict's ``independent``); a figure the gate did not compare is an error."""
    ind = figs.get("independent") or {}
    cells, runs = ind.get("cells") or {}, ind.get("runs") or {}
    if cell not in cells or ref not in cells:
        raise ReportInputError(f"the ffcompare verdict of {cell} holds no independent figures of "
                               f"{cell} and {ref}: run `make ffcompare`")
    tol = ind.get("tolerances") or {}
    run = "; ".join(sorted({_run(r) for r in runs.values()}))
    out = [f"Each figure beside the independent bench's (tests/bench_independent/ff_bench.py: its own "
           f"decks, ngspice .meas measurement and setup/hold bisection, on the same extracted netlists; "
           f"run {run}), as the ffcompare gate compared them (lode-slice specification, section 5): "
           f"clk->Q within {tol.get('clk_to_q')}, energy within {tol.get('energy')}, setup and hold "
           f"within {tol.get('setup_hold_ps')} ps (lodeslice/gates/ffcompare.py says why). Difference: "
           f"characterization minus independent.", "",
           f"| figure | {cell} | independent | difference | {ref} | independent | difference |",
           "|---|---|---|---|---|---|---|"]
    rows = ((ROW_FIGURES[0][0], ROW_FIGURES[0][1]), ("energy_per_cycle_fj", "energy per cycle (fJ)"),
            *ROW_FIGURES[1:], ("setup_ps", "setup, worse of D rising and falling (ps)"),
            ("hold_ps", "hold, worse of D rising and falling (ps)"))
    for k, lab in rows:
        vals = []
        for n in (cell, ref):
            x, y = (figs.get(n) or {}).get(k), cells[n].get(k)
            if not isinstance(x, (int, float)) or not isinstance(y, (int, float)):
                raise ReportInputError(f"{n} {k}: not compared with the independent bench")
            d = 3 if k.endswith("_fj") else 2
            vals += [f"{x:.{d}f}", f"{y:.{d}f}", f"{x - y:+.{d}f}"]
        out.append(f"| {lab} | " + " | ".join(vals) + " |")
    return out + [""]


def dcbias_section(build: Path) -> list[str]:
    lim = config.spec()["figures"]["bias_ref_spread_pct_max"]
    out = []
    for c in cellreg.all_cells():
        if c.kind != "dc":
            continue
        v = _json(build / "verdicts" / "dcbias" / f"{c.name}.json")
        rep = load(runs.report_path("op", "pex", c.name, build), "op")
        out += [f"## {c.name} DC test", "",
                f"Run: {_run(rep['run'])}. Deviation of the tail current that {c.name} sets in "
                f"{rep.get('bench_logic')} from the stated value (cells/{c.name}/cell.yaml), limit {lim} % "
                f"(lode-slice specification, section 8):", "",
                "| corner | deviation |", "|---|---|"]
        for corner, dev in sorted(v["deviation_pct"].items()):
            out.append(f"| {corner} | {dev:+.2f} % |")
        out += ["", f"Verdict: {'pass' if v['pass'] else 'FAIL'}; largest deviation "
                f"{v.get('spread_pct', 'not computed')} %.", ""]
    return out


def density_section(build: Path) -> list[str]:
    """Each slice's resistors from its current-density verdict (lodeslice/gates/density.py): the
    largest current and where, the width and mA per um, the smaller head's contact rating and the
    vias judged on its path."""
    from lodeslice.gates import density
    lim = density.limits()
    out = ["## Current density", "",
           f"Limits of \"SG13G2 Process Specification\" (Rev. 1.2), sections 2.8 and 2.15, rated at "
           f"{lim['rated_temp_c']:g} C: rppd {lim['rppd_ma_per_um']} mA per um of width, {lim['contact_ma']} mA per "
           f"{lim['contact_um']} x {lim['contact_um']} um contact, {lim['vias']['Via1']['ma']} mA per via. Each resistor at its largest "
           f"current over the stated static states and typ, slow and fast (the slow corner runs at 125 C, above the "
           f"rating). Vias: each set judged on the resistor's path, its count and rating; a set that also "
           f"carries another resistor's current is judged on the sum; shapes that join other current are not "
           f"judged (the gate's text says which; reports/finds.yaml).", ""]
    for c in cellreg.slices():
        v = _json(build / "verdicts" / "density" / f"{c}.json")
        rows = (v.get("figures") or {}).get("resistors")
        if not rows:
            out += [f"{c}: {v.get('summary')}", ""]
            continue
        out += [f"### {c}", "", f"Run: {_run(v.get('run') or {})}.", "",
                "| resistor | largest current (mA) | at | width (um) | mA/um | head contact rated (mA) | vias on its path |",
                "|---|---|---|---|---|---|---|"]
        for n, r in sorted(rows.items()):
            vias = ", ".join(f"{cut} x{cnt} ({rated:.1f} mA)" for cut, cnt, rated in r["vias"]) or "none judged"
            out.append(f"| {n} | {r['i_ma']:.3f} | {r['at']} | {r['width_um']:.2f} | {r['ma_per_um']:.3f} | "
                       f"{r['cont_rated_ma']:.2f} | {vias} |")
        out.append("")
    return out


def render(build: Path, cells_dir: Path, write_tables: bool) -> str:
    lines = ["# lode-slice column core: report", "",
             "Written by `make report` (`python -m lodeslice.report`) from the build of `make signoff`; each "
             "figure names the run that made it. The unmet list (`make unmet`) names what is not built.", ""]
    lines += template_section()
    lines += signoff_section(build)
    lines += measured_section(build, cells_dir, write_tables)
    lines += headroom_section(build)
    lines += density_section(build)
    lines += toggle_section(build)
    lines += rows_section(build)
    lines += dcbias_section(build)
    lines += ci_time_section()
    return "\n".join(lines).rstrip() + "\n"


CI_TIME = config.REPO / "reports" / "ci-time.md"


def ci_time_section() -> list[str]:
    """The CI times measured on this kind of machine (reports/ci-time.md: each with the run that
    made it; written there by hand from .ci/run's own output, never by this program)."""
    if not CI_TIME.is_file():
        raise ReportInputError(f"missing {CI_TIME}: the CI times of the report")
    text = CI_TIME.read_text().strip()
    return [text.replace("# ", "## ", 1), ""]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lodeslice.report")
    ap.add_argument("--build", type=Path, default=config.BUILD)
    ap.add_argument("--out", type=Path, default=config.REPO / "reports" / "column-core.md")
    ap.add_argument("--cells-dir", type=Path, default=config.CELLS_DIR)
    ap.add_argument("--no-tables", action="store_true", help="do not rewrite cells/<cell>/measured.md")
    a = ap.parse_args(argv)
    try:
        text = render(a.build, a.cells_dir, not a.no_tables)
    except (ReportInputError, KeyError, OSError) as exc:
        print(f"error: report not written: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
