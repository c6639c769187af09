"""The unmet list: every figure of the specification not met, and every cell, corner, view, row and
fault of it not yet built (lode-slice specification, sections 2 to 11).

It reads the specification, the cells' folders (lodeslice/cells.py), the gates' verdicts under the
build folder and the results of the test run (``$(BUILD)/test-results.xml``, pytest's JUnit XML,
written by ``make test``); it never fails CI (exit 0) unless it cannot read the specification
itself. A thing that has no verdict, no measured value or no passing test is listed, never taken
as met.

    python -m lodeslice.unmet [--build DIR] [--results FILE]
"""
from __future__ import annotations

import argparse
import json
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import yaml

from lodeslice import cells as cellreg
from lodeslice import config, verdict

REPO = config.REPO
FAULT_TABLE = REPO / "tests" / "faults" / "table.yaml"
# faults found in the product and not mended (each with where it was found and why it stands)
FINDS = REPO / "reports" / "finds.yaml"

# the gates built so far (lode-slice specification, section 6); a planted fault of a gate not in
# this list is listed as not built
GATES_BUILT = ("drc", "lvs", "pex", "function", "swing", "toggle", "dcbias", "headroom", "density", "measure", "views",
               "kitcopy", "crosscheck", "coldc", "ffcompare")


def gates_of(c: cellreg.Cell) -> list[str]:
    """The sign-off gates that apply to a cell, by its kind."""
    if c.kind == "array":
        return ["drc", "lvs", "pex", "kitcopy", "coldc"]
    if c.kind == "tap":
        return ["drc", "lvs", "kitcopy", "views"]
    if c.kind == "row_ff":
        return ["drc", "lvs", "pex", "kitcopy", "views", "function", "ffcompare"]
    g = ["drc", "lvs", "pex", "kitcopy", "views", "crosscheck", "measure", "headroom", "density"]
    g += ["toggle"] if c.kind == "divider" else []
    return g + (["function", "swing"] if c.logic else ["dcbias"])


def test_results(path: Path) -> dict[str, list[str]] | None:
    """{property value "fault" of a test case: [outcome, ...]} from a JUnit XML file (outcome
    'passed', 'failed', 'error' or 'skipped'); None when the file is missing or unreadable."""
    if not path.is_file():
        return None
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError:
        return None
    out: dict[str, list[str]] = {}
    for tc in root.iter("testcase"):
        props = [p.get("value") for p in tc.iter("property") if p.get("name") == "fault"]
        if not props:
            continue
        if tc.find("failure") is not None:
            outcome = "failed"
        elif tc.find("error") is not None:
            outcome = "error"
        elif tc.find("skipped") is not None:
            outcome = "skipped"
        else:
            outcome = "passed"
        for v in props:
            out.setdefault(str(v), []).append(outcome)
    return out


def fault_table() -> list[dict]:
    """The rows of tests/faults/table.yaml: {cell, fault, applies, ...}."""
    if not FAULT_TABLE.is_file():
        raise FileNotFoundError(f"missing fault table {FAULT_TABLE}")
    d = yaml.safe_load(FAULT_TABLE.read_text())
    rows = d.get("rows") if isinstance(d, dict) else d
    if not isinstance(rows, list):
        raise ValueError(f"{FAULT_TABLE}: expected a list of rows")
    return rows


def fault_rows(results: dict[str, list[str]] | None, results_path: Path) -> list[tuple[str, str, str]]:
    """Every planted fault of section 11 on every design it applies to whose test did not run or
    did not catch it; every fault of a gate not built; input_garbled per built gate."""
    spec = config.spec()
    out: list[tuple[str, str, str]] = []
    try:
        table = fault_table()
    except (OSError, ValueError, yaml.YAMLError) as exc:
        return [("fault", "every fault of section 11", f"the fault table cannot be read: {exc}")]
    by_key = {(str(r.get("cell")), str(r.get("fault"))): r for r in table if isinstance(r, dict)}
    designs = cellreg.names()
    for f in spec["faults"]:
        fid, gate = f["id"], f["gate"]
        if fid == "input_garbled":
            for g in GATES_BUILT:
                for how in ("removed", "truncated"):
                    key = f"input_garbled:{g}:{how}"
                    out += _result_row(results, results_path, key, f"input_garbled ({how}) on gate {g}")
            continue
        if gate not in GATES_BUILT:
            out.append(("fault", f"{fid} (gate {gate})", "not built: its gate is not built"))
            continue
        for cell in designs:
            r = by_key.get((cell, fid))
            if r is None:
                out.append(("fault", f"{fid} on {cell}", f"no row in {FAULT_TABLE.relative_to(REPO)}"))
                continue
            if not r.get("applies"):
                continue                      # written there with its reason
            if r.get("how") == "gate_not_built":
                out.append(("fault", f"{fid} on {cell} (gate {gate})",
                            f"not built: {' '.join(str(r.get('why', 'its gate is not built')).split())}"))
                continue
            out += _result_row(results, results_path, f"{fid}:{cell}", f"{fid} on {cell} (gate {gate})")
    return out


def _result_row(results, results_path: Path, key: str, item: str) -> list[tuple[str, str, str]]:
    if results is None:
        return [("fault", item, f"no test results ({results_path} missing or unreadable)")]
    got = results.get(key)
    if not got:
        return [("fault", item, "its test did not run")]
    if any(o != "passed" for o in got):
        return [("fault", item, f"its test did not pass ({', '.join(sorted(set(got)))}): the gate "
                 f"did not fail on it, or the unmodified copy did not pass")]
    return []


def rows(build: Path, results_path: Path | None = None) -> list[tuple[str, str, str]]:
    """(kind, item, why) for every unmet thing."""
    spec = config.spec()
    verdicts = verdict.load_all(build / "verdicts")
    out: list[tuple[str, str, str]] = []
    built = {c.name: c for c in cellreg.all_cells()}

    # --- cells (section 3) and their views (section 5) ---
    for s in spec["cells"]:
        name = s["name"]
        c = built.get(name)
        if c is None:
            out.append(("cell", f"{name} (release {s['release']}, {s['kind']})", "not built"))
            continue
        for g in gates_of(c):
            v = verdicts.get((g, name))
            if v is None:
                out.append(("gate", f"{g} on {name}", f"no verdict under {build}"))
            elif not v.get("pass"):
                why = " ".join(str(v.get("summary", v.get("error", "see its verdict"))).split())
                out.append(("gate", f"{g} on {name}", f"failed: {why[:240]}{' ...' if len(why) > 240 else ''}"))
        view_files = {
            "gds": build / "gds" / f"{name}.gds",
            "extracted_spice": build / "pex" / name / f"{name}.pex.spice",
            "lef_block": c.lef, "lef": c.lef, "cdl": c.cdl, "verilog_model": c.verilog,
            "measured_table": c.folder / "measured.md",
        }
        for view in spec["views"].get(s["kind"], []):
            f = view_files.get(view)
            if view == "extracted_spice" and c.kind == "tap":
                out.append(("view", f"{view} of {name}", "not made: the cell has no device, and the kit's LVS "
                            "inside klayout-pex compares nothing in it (its ties are extracted within each "
                            "tapless cell's case)"))
                continue
            if f is None:
                out.append(("view", f"{view} of {name}", "no file of this view is made yet"))
            elif not f.is_file():
                out.append(("view", f"{view} of {name}", f"missing {f}"))

    # --- headroom (section 2, specification version 2) ---
    hr = config.template().get("headroom", {})
    for c in built.values():
        if c.kind == "array" or c.is_row:          # row cells: 1.2 V CMOS, no npn13G2
            continue
        e = hr.get(c.name) if isinstance(hr, dict) else None
        if not isinstance(e, dict):
            out.append(("headroom", f"stated Vce/Vbc of {c.name}", "not in the slice template"))
            continue
        if e.get("stated_from") != "design_equations":
            out.append(("headroom", f"stated Vce/Vbc of {c.name} from design equations",
                        f"stated from {e.get('stated_from', 'an unnamed source')} (section 2: from the "
                        f"cell's design equations)"))
        try:
            from lodeslice.design import headroom as design_headroom
            want = list(design_headroom.states(c.name))
        except Exception as exc:  # noqa: BLE001 - a cell the equations cannot enumerate is listed
            want, why = None, f"{type(exc).__name__}: {exc}"
        have = list(e.get("states") or {}) if isinstance(e.get("states"), dict) else []
        if want is None:
            out.append(("headroom", f"{c.name} at every static input state", f"states not known: {why}"))
        elif have != want:
            out.append(("headroom", f"{c.name} at every static input state",
                        f"the template states {have or 'no state'}; every static input state is {want}"))
        hv = verdicts.get(("headroom", c.name))
        past = (hv or {}).get("transient_past_limit") if isinstance(hv, dict) else None
        if not hv or not hv.get("pass") or past is None:
            out.append(("headroom", f"largest transient Vce and Vbc of {c.name} over the function run",
                        "not reported by a passing headroom verdict"))
        elif past:
            out.append(("headroom", f"transient Vce and Vbc of {c.name} within the limits",
                        "reported past the limit (section 2 binds the static states): " + "; ".join(past)))

    # --- corners (section 4) ---
    for corner in spec["corners"]:
        if corner["name"] == "fast":
            out.append(("corner", "fast: hold and Liberty", "not built: the row cells' hold and Liberty at fast "
                        "come with the Liberty"))
        out.append(("corner", f"{corner['name']}: Liberty {spec['liberty']['file_pattern'].format(liberty=corner['liberty'])}",
                    "not built: no Liberty of the row cells yet"))
        out.append(("corner", f"{corner['name']}: routed block with RC {corner['rc']}", "not built: no row block yet"))

    # --- sign-off cases (section 6) ---
    # the row array (each tapless row cell between tap cells, odd rows flipped, taps at the largest
    # spacing the kit's latch-up rule allows): the DRC of its case (mk/drc.mk, ROW_CASES)
    v = verdicts.get(("drc", "row_array"))
    if not any(c.is_row for c in built.values()):
        out.append(("signoff", "DRC case row_array_between_taps", "not built: no row cell or tap_row yet"))
    elif v is None or not v.get("pass"):
        out.append(("signoff", "DRC case row_array_between_taps",
                    "failed" if v else f"no verdict of the row_array case under {build}"))
    arrays = [c for c in built.values() if c.kind == "array"]
    if not arrays:
        out.append(("signoff", "DRC case column_array", "no array built"))
    for a in arrays:
        for g in gates_of(a):
            v = verdicts.get((g, a.name))
            if v is None or not v.get("pass"):
                out.append(("signoff", f"{g} on the array {a.name}", "failed" if v else f"no verdict under {build}"))

    # --- row block (section 7) ---
    out.append(("row", f"row block {spec['row_block']['name']}", "not built: no routed block yet"))

    # --- figures (section 8) ---
    out.extend(figure_rows(build, verdicts))

    # --- upset tolerance (section 9) and flip-flop comparison (section 10) ---
    out.append(("seu", "critical charge per node by bisection (section 9)", "not built"))
    out.append(("comparison", "flip-flop comparison (section 10)", "not built: no release-3 flip-flop yet"))

    # --- planted faults (section 11), from the test run's results ---
    rp = results_path or build / "test-results.xml"
    out.extend(fault_rows(test_results(rp), rp))

    # --- faults found and not mended ---
    out.extend(find_rows())
    return out


def find_rows(path: Path | None = None) -> list[tuple[str, str, str]]:
    """A row for every fault of reports/finds.yaml (``finds``: each {what, status}); a missing or
    unreadable file, or an entry without both fields, is a row of its own: the list cannot say that
    nothing was found."""
    path = Path(path) if path else FINDS
    try:
        d = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as exc:
        return [("find", "faults found and not mended", f"{path.name} cannot be read: {exc}")]
    finds = d.get("finds") if isinstance(d, dict) else None
    if not isinstance(finds, list):
        return [("find", "faults found and not mended", f"{path.name} has no list 'finds'")]
    out = []
    for i, f in enumerate(finds):
        if not (isinstance(f, dict) and isinstance(f.get("what"), str) and isinstance(f.get("status"), str)):
            out.append(("find", f"entry {i} of {path.name}", "without both 'what' and 'status'"))
            continue
        out.append(("find", " ".join(f["what"].split()), " ".join(f["status"].split())))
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
    # the latch's power at typ (section 8 names the cell in the figure's key)
    p = _figure(measured, "typ", "power_mw")
    if p is None:
        out.append(("figure", f"cml_latch_power_mw_max {fig['cml_latch_power_mw_max']}", f"not measured ({mfile} missing or without typ power_mw)"))
    elif p > fig["cml_latch_power_mw_max"]:
        out.append(("figure", f"cml_latch_power_mw_max {fig['cml_latch_power_mw_max']}",
                    f"measured {p} mW at typ ({_row_run(measured, 'typ')})"))
    # the reference's spread from the DC gate's verdict
    v = verdicts.get(("dcbias", "bias_ref"))
    lim = fig["bias_ref_spread_pct_max"]
    if v is None or "spread_pct" not in v:
        out.append(("figure", f"bias_ref_spread_pct_max {lim}", "not measured (no dcbias verdict with spread_pct)"))
    elif v["spread_pct"] > lim:
        out.append(("figure", f"bias_ref_spread_pct_max {lim}", f"measured {v['spread_pct']} % ({_fmt_run(v.get('run'))})"))
    elif not v.get("pass"):
        out.append(("figure", f"bias_ref_spread_pct_max {lim}", f"the dcbias verdict is not sign-off: {v.get('summary')}"))
    out.extend(toggle_rows(verdicts))
    for key in ("div8_cml_input_ghz", "div8_column_input_ghz"):
        out.append(("figure", f"{key} {fig[key]}", "not measured: div8_column not built"))
    out.append(("figure", f"cml2cmos_duty_pct {fig['cml2cmos_duty_pct']}", "not measured: cml2cmos not built"))
    out.extend(compare_rows(verdicts))
    out.append(("figure", "row_block_timing_met", "not measured: row block not built"))
    known = {"cml_latch_power_mw_max", "bias_ref_spread_pct_max", "cml_div2_max_toggle_ghz",
             "cml_div2_ghz_per_mw_min", "div8_cml_input_ghz", "div8_column_input_ghz", "cml2cmos_duty_pct",
             "capture_ff_vs_dfrbp_1", "row_block_timing_met"}
    for k in fig:
        if k not in known:
            out.append(("figure", f"{k} {fig[k]}", "a figure of the specification that this list does not read yet"))
    return out


def compare_rows(verdicts: dict) -> list[tuple[str, str, str]]:
    """The flip-flop comparison figures of section 8 (capture_ff_vs_dfrbp_1: each row cell's
    description names it), from its ffcompare verdict: every miss it names, or why there is none."""
    fig = config.spec()["figures"]
    out: list[tuple[str, str, str]] = []
    named = set()
    for c in cellreg.all_cells():
        key = c.figures.get("compare")
        if not key:
            continue
        named.add(key)
        v = verdicts.get(("ffcompare", c.name))
        if v is None:
            out += [("figure", f"{key} {k} {val}", f"not measured (no ffcompare verdict of {c.name})")
                    for k, val in fig[key].items()]
        elif not v.get("pass"):
            out.append(("figure", f"{key}", f"the ffcompare verdict of {c.name} failed: {v.get('summary')}"))
        else:
            for m in v.get("misses") or []:
                out.append(("figure", f"{c.name} {key}", f"{m} ({_fmt_run(v.get('run'))})"))
    for key in ("capture_ff_vs_dfrbp_1",):
        if key not in named:
            out += [("figure", f"{key} {k} {val}", "not measured: capture_ff not built") for k, val in fig[key].items()]
    return out


def toggle_rows(verdicts: dict) -> list[tuple[str, str, str]]:
    """The toggle figures of section 8 (each divider's description names them), from its toggle
    verdict: every miss it names (a rate or GHz per mW below its target, a gap in the band), or
    why there is no measured value."""
    fig = config.spec()["figures"]
    out: list[tuple[str, str, str]] = []
    named = set()
    for c in cellreg.all_cells():
        keys = [c.figures[r] for r in ("max_toggle", "ghz_per_mw") if r in c.figures]
        if not keys:
            continue
        named.update(keys)
        v = verdicts.get(("toggle", c.name))
        what = ", ".join(f"{k} {fig[k]}" for k in keys)
        if v is None:
            out.append(("figure", what, f"not measured (no toggle verdict of {c.name})"))
        elif not v.get("pass"):
            out.append(("figure", what, f"the toggle verdict of {c.name} failed: {v.get('summary')}"))
        else:
            for m in v.get("misses") or []:
                key = next((k for k in keys if k in m), "band")
                out.append(("figure", f"{c.name} {key}", f"{m} ({_fmt_run(v.get('run'))})"))
    for key in ("cml_div2_max_toggle_ghz", "cml_div2_ghz_per_mw_min"):
        if key not in named:
            out.append(("figure", f"{key} {fig[key]}", "not measured: no cell names it (cml_div2 not built)"))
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
    ap.add_argument("--results", type=Path, default=None, help="JUnit XML of the test run "
                    "(default <build>/test-results.xml)")
    args = ap.parse_args(argv)
    rs = rows(args.build, args.results)
    print(f"UNMET LIST ({len(rs)} rows; lode-slice specification version {config.spec().get('spec_version')}; "
          f"build {args.build})")
    for kind, item, why in rs:
        print(f"  [{kind}] {item}: {why}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
