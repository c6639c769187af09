"""The unmet list: every figure of the specification not met, and every cell, corner, view, row
and fault of it not yet built (lode-slice specification, sections 3 to 11).

It reads the specification, the project's files and the gates' verdicts under the build folder;
it never fails CI (exit 0) unless it cannot read the specification itself. A thing that has no
verdict or no measured value is listed, never taken as met.

    python -m lodeslice.unmet [--build DIR]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from lodeslice import config, verdict

REPO = config.REPO

# A planted fault counts as built while its patch lies in tests/faults/<gate>/<id>.patch, where
# the gate's tests apply every patch of the folder to a copy (lode-slice specification, section 11).
FAULTS_DIR = REPO / "tests" / "faults"

# Gates built so far and the test files holding their removed- and truncated-input cases.
GATE_INPUT_TESTS = {
    "drc": ["tests/test_drc.py"],
    "lvs": ["tests/test_lvs.py"],
    "pex": ["tests/test_sim_pex.py"],
    "function": ["tests/test_function.py"],
    "swing": ["tests/test_sim_swing.py"],
    "dcbias": ["tests/test_sim_dcbias.py"],
    "headroom": ["tests/test_headroom.py"],
    "measure": ["tests/test_sim_measure.py"],
    "views": ["tests/test_views.py"],
    "kitcopy": ["tests/test_kitcopy.py"],
    "crosscheck": ["tests/test_crosscheck.py"],
    "coldc": ["tests/test_coldc.py"],
}


def _verdicts(build: Path) -> dict[tuple[str, str], dict]:
    """All gate verdicts of the build, keyed by (gate, cell); stale or unreadable ones as failed."""
    return verdict.load_all(build / "verdicts")


def _has_garbled_input_tests(test_files: list[str]) -> bool:
    text = "".join((REPO / f).read_text() for f in test_files if (REPO / f).is_file())
    return ("missing" in text or "removed" in text) and "truncat" in text


def rows(build: Path) -> list[tuple[str, str, str]]:
    """(kind, item, why) for every unmet thing."""
    spec = config.spec()
    verdicts = _verdicts(build)
    out: list[tuple[str, str, str]] = []

    built_cells = {c["name"] for c in spec["cells"] if (REPO / "cells" / c["name"] / f"{c['name']}.cdl").is_file()}

    # --- cells (section 3) and their views (section 5) ---
    for c in spec["cells"]:
        name = c["name"]
        if name not in built_cells:
            out.append(("cell", f"{name} (release {c['release']}, {c['kind']})", "not built"))
            continue
        gates = ["drc", "lvs", "pex", "kitcopy", "views", "crosscheck", "measure"] + (
            ["function", "swing", "headroom"] if c.get("logic") else ["dcbias", "headroom"])
        for g in gates:
            v = verdicts.get((g, name))
            if v is None:
                out.append(("gate", f"{g} on {name}", f"no verdict under {build}"))
            elif not v.get("pass"):
                why = " ".join(str(v.get("summary", v.get("error", "see its verdict"))).split())
                out.append(("gate", f"{g} on {name}", f"failed: {why[:240]}{' ...' if len(why) > 240 else ''}"))
        kind_views = spec["views"].get(c["kind"], [])
        view_files = {
            "gds": build / "gds" / f"{name}.gds",
            "extracted_spice": build / "pex" / name / f"{name}.pex.spice",
            "lef_block": REPO / "cells" / name / f"{name}.lef",
            "cdl": REPO / "cells" / name / f"{name}.cdl",
            "verilog_model": REPO / "cells" / name / f"{name}.v",
            "measured_table": REPO / "cells" / name / "measured.md",
        }
        for view in kind_views:
            f = view_files.get(view)
            if f is None:
                out.append(("view", f"{view} of {name}", "no file of this view is made yet"))
            elif not f.is_file():
                out.append(("view", f"{view} of {name}", f"missing {f}"))
        if c["kind"] == "slice" and c.get("logic"):
            out.append(("view", f"measured_table column max_toggle_ghz of {name}",
                        "not measured: needs cml_div2 (not built)"))

    # --- corners (section 4): after-extraction simulation at typ and slow; fast only for headroom ---
    for corner in spec["corners"]:
        if corner["name"] == "fast":
            out.append(("corner", "fast: hold and Liberty", "no row cell built, so no hold check or Liberty"))
        out.append(("corner", f"{corner['name']}: Liberty {spec['liberty']['file_pattern'].format(liberty=corner['liberty'])}",
                    "not built: no row cell yet"))
        out.append(("corner", f"{corner['name']}: routed block with RC {corner['rc']}", "not built: no row block yet"))

    # --- sign-off cases (section 6) ---
    out.append(("signoff", "DRC case row_array_between_taps", "not built: no row cell or tap_row yet"))
    for g in ("lvs", "pex", "coldc", "kitcopy"):
        v = verdicts.get((g, "column"))
        if v is None or not v.get("pass"):
            out.append(("signoff", f"{g} on the column array", "failed" if v else f"no verdict under {build}"))
    if ("drc", "column") not in verdicts:
        out.append(("signoff", "DRC case column_array", f"no verdict under {build}"))
    elif not verdicts[("drc", "column")].get("pass"):
        out.append(("signoff", "DRC case column_array", "failed"))

    # --- row block (section 7) ---
    out.append(("row", f"row block {spec['row_block']['name']}", "not built (needs capture_ff and tap_row)"))

    # --- figures (section 8) ---
    out.extend(figure_rows(build, verdicts))

    # --- upset tolerance (section 9) and flip-flop comparison (section 10) ---
    out.append(("seu", "critical charge per node by bisection (section 9)", "not built"))
    out.append(("comparison", "flip-flop comparison (section 10)", "not built: no release-3 flip-flop yet"))

    # --- planted faults (section 11) ---
    for f in spec["faults"]:
        fid = f["id"]
        if fid == "input_garbled":
            for gate, tf in GATE_INPUT_TESTS.items():
                if not _has_garbled_input_tests(tf):
                    out.append(("fault", f"input_garbled on gate {gate}", f"no removed and truncated input cases in {tf}"))
            continue
        if not (FAULTS_DIR / f["gate"] / f"{fid}.patch").is_file():
            out.append(("fault", f"{fid} (gate {f['gate']})", "not built"))
    return out


def figure_rows(build: Path, verdicts: dict) -> list[tuple[str, str, str]]:
    spec = config.spec()
    fig = spec["figures"]
    out: list[tuple[str, str, str]] = []
    measured = {}
    mfile = build / "measure" / "cml_latch.json"
    mv = verdicts.get(("measure", "cml_latch"))
    if mfile.is_file() and mv is not None and mv.get("pass"):
        try:
            measured = json.loads(mfile.read_text())
        except ValueError:
            measured = {}
    # cml_latch power at typ
    p = _figure(measured, "typ", "power_mw")
    if p is None:
        out.append(("figure", f"cml_latch_power_mw_max {fig['cml_latch_power_mw_max']}", f"not measured ({mfile} missing or without typ power_mw)"))
    elif p > fig["cml_latch_power_mw_max"]:
        out.append(("figure", f"cml_latch_power_mw_max {fig['cml_latch_power_mw_max']}",
                    f"measured {p} mW at typ ({_row_run(measured, 'typ')})"))
    # bias_ref spread from the DC gate's verdict
    v = verdicts.get(("dcbias", "bias_ref"))
    lim = fig["bias_ref_spread_pct_max"]
    if v is None or "spread_pct" not in v:
        out.append(("figure", f"bias_ref_spread_pct_max {lim}", "not measured (no dcbias verdict with spread_pct)"))
    elif v["spread_pct"] > lim:
        out.append(("figure", f"bias_ref_spread_pct_max {lim}", f"measured {v['spread_pct']} % ({_fmt_run(v.get('run'))})"))
    for key in ("cml_div2_max_toggle_ghz", "cml_div2_ghz_per_mw_min"):
        out.append(("figure", f"{key} {fig[key]}", "not measured: cml_div2 not built"))
    out.append(("figure", f"div8_column_input_ghz {fig['div8_column_input_ghz']}", "not measured: div8_column not built"))
    out.append(("figure", f"cml2cmos_duty_pct {fig['cml2cmos_duty_pct']}", "not measured: cml2cmos not built"))
    for k, val in fig["capture_ff_vs_dfrbp_1"].items():
        out.append(("figure", f"capture_ff_vs_dfrbp_1 {k} {val}", "not measured: capture_ff not built"))
    out.append(("figure", "row_block_timing_met", "not measured: row block not built"))
    return out


def _figure(measured: dict, corner: str, key: str):
    for row in measured.get("rows", []):
        if row.get("corner") == corner and isinstance(row.get(key), (int, float)):
            return row[key]
    return None


def _fmt_run(r: dict | None) -> str:
    r = r or {}
    return f"`{r.get('command', 'command unknown')}` at {r.get('git_commit', 'commit unknown')} on {r.get('date', 'date unknown')}"


def _row_run(measured: dict, corner: str) -> str:
    for row in measured.get("rows", []):
        if row.get("corner") == corner:
            return "; ".join(f"{k}: {_fmt_run(r)}" for k, r in sorted((row.get("run") or {}).items()))
    return "run unknown"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=config.BUILD)
    args = ap.parse_args(argv)
    rs = rows(args.build)
    print(f"UNMET LIST ({len(rs)} rows; lode-slice specification; build {args.build})")
    for kind, item, why in rs:
        print(f"  [{kind}] {item}: {why}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
