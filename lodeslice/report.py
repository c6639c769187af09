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

from lodeslice import config, verdict
from lodeslice.gates import headroom
from lodeslice.sim.report import load

SLICES = ("bias_ref", "cml_latch")
ALL = ("bias_ref", "cml_latch", "column")
# the gates of lode-slice specification, section 6, and the cells each applies to in this release
APPLIES = {"drc": ALL, "lvs": ALL, "pex": ALL, "coldc": ("column",), "function": ("cml_latch",),
           "swing": ("cml_latch",), "dcbias": ("bias_ref",), "headroom": SLICES, "measure": SLICES,
           "views": SLICES, "kitcopy": ALL, "crosscheck": SLICES}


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
    cells = list(SLICES) + ["column"]
    out = ["## Sign-off verdicts", "",
           "From `make signoff` in this build (each gate's verdict under the build folder; runs below).", "",
           "| gate | " + " | ".join(cells) + " | run |", "|---|" + "---|" * (len(cells) + 1)]
    bad = []
    for g, applies in APPLIES.items():
        row, runs = [], {}
        for c in cells:
            if c not in applies:
                row.append("—")
                continue
            v = verdicts.get((g, c))
            if v is None or not v.get("pass"):
                bad.append(f"{g} on {c}: {'no verdict' if v is None else v.get('summary')}")
                continue
            row.append("pass")
            r = v.get("run") or {}
            key = (r.get("command"), r.get("git_commit"))        # one gate run, several cells
            runs[key] = max(r, runs.get(key, r), key=lambda x: str(x.get("date")))
        out.append(f"| {g} | " + " | ".join(row) + " | " + "; ".join(sorted(_run(r) for r in runs.values())) + " |")
    if bad:
        raise ReportInputError("sign-off is not complete: " + "; ".join(bad))
    out += ["", "— : the gate does not apply to that cell (the unmet list names what is not built).", ""]
    return out


def measured_section(build: Path, cells_dir: Path, write_tables: bool) -> list[str]:
    out = ["## Measured tables (after extraction, typ and slow)", ""]
    for cell in SLICES:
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
    op_path = build / "sim" / "pex" / "op.json"
    rep = load(op_path, "op")
    table = headroom.stated_table(rep)
    stated = config.template()["headroom"]["devices"]
    lim = config.spec()["headroom"]
    out = ["## Headroom (extracted operating point)", "",
           f"Run: {_run(rep['run'])}. Operating point: {config.template()['headroom']['operating_point']}.",
           f"Limits (lode-slice specification, section 2): Vce at most {lim['vce_max_v']} V, Vbc at most "
           f"{lim['vbc_forward_max_v']} V; stated and measured agree within {lim['readback_tol_v']} V.", "",
           "| cell | device | corner | Vce stated | Vce measured | Vbc stated | Vbc measured |",
           "|---|---|---|---|---|---|---|"]
    for cell in SLICES:
        for dev in sorted(table[cell]):
            for corner in ("typ", "slow", "fast"):
                m = table[cell][dev]
                s = stated[cell][dev]
                out.append(f"| {cell} | {dev} | {corner} | {s['vce'][corner]:.3f} | {m['vce'][corner]:.3f} | "
                           f"{s['vbc'][corner]:.3f} | {m['vbc'][corner]:.3f} |")
    out.append("")
    return out


def dcbias_section(build: Path) -> list[str]:
    v = _json(build / "verdicts" / "dcbias" / "bias_ref.json")
    rep = load(build / "sim" / "pex" / "op.json", "op")
    lim = config.spec()["figures"]["bias_ref_spread_pct_max"]
    out = ["## bias_ref DC test", "",
           f"Run: {_run(rep['run'])}. Deviation of the tail current from the stated value "
           f"(cells/bias_ref/stated.yaml), limit {lim} % (lode-slice specification, section 8):", "",
           "| corner | deviation |", "|---|---|"]
    for corner, dev in sorted(v["deviation_pct"].items()):
        out.append(f"| {corner} | {dev:+.2f} % |")
    out += ["", f"Verdict: {'pass' if v['pass'] else 'FAIL'}; largest deviation {v.get('spread_pct', 'not computed')} %.", ""]
    return out


def render(build: Path, cells_dir: Path, write_tables: bool) -> str:
    lines = ["# lode-slice column core: report", "",
             "Written by `make report` (`python -m lodeslice.report`) from the build of `make signoff`; each "
             "figure names the run that made it. The unmet list (`make unmet`) names what is not built.", ""]
    lines += template_section()
    lines += signoff_section(build)
    lines += measured_section(build, cells_dir, write_tables)
    lines += headroom_section(build)
    lines += dcbias_section(build)
    return "\n".join(lines).rstrip() + "\n"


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
