"""The committed report and measured tables agree with the build they claim to come from.

`make test` runs the sign-off first, so the build holds this commit's runs. The committed
reports/column-core.md and cells/<cell>/measured.md are regenerated into a temporary folder and
compared figure by figure (within 1 %, the specification's reproducibility tolerance for written
figures, section 5); the run names (command, commit, date) are the only text allowed to differ.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from lodeslice import cells as cellreg
from lodeslice import config, report

REL_TOL = config.spec()["reproducibility"]["liberty_rel_tol"]
NUM = re.compile(r"[-+]?\d+(?:\.\d+)?")
RUN_TEXT = re.compile(r"`[^`]*` at [0-9a-f]{12}(?:\+dirty)?,? [0-9T:+\-]+")


def figures(text: str) -> list[tuple[str, list[float]]]:
    """(line with its figures blanked, figures) for every line, run names removed."""
    out = []
    for line in text.splitlines():
        line = RUN_TEXT.sub("RUN", line)
        line = re.sub(r"\b\d{4}-\d{2}-\d{2}T[0-9:+\-]+", "DATE", line)
        line = re.sub(r"\bat [0-9a-f]{12}\b", "at COMMIT", line)
        out.append((NUM.sub("#", line), [float(x) for x in NUM.findall(line)]))
    return out


def same(committed: str, fresh: str) -> list[str]:
    a, b = figures(committed), figures(fresh)
    if len(a) != len(b):
        return [f"{len(a)} lines committed, {len(b)} regenerated"]
    bad = []
    for n, ((ta, na), (tb, nb)) in enumerate(zip(a, b), 1):
        if ta != tb or len(na) != len(nb):
            bad.append(f"line {n}: text differs: {ta!r} vs {tb!r}")
            continue
        for x, y in zip(na, nb):
            if abs(x - y) > REL_TOL * max(abs(x), abs(y)) and abs(x - y) > 1e-9:
                bad.append(f"line {n}: {x} committed, {y} regenerated")
    return bad


@pytest.fixture(scope="module")
def fresh(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("report")
    cells = d / "cells"
    for c in cellreg.slices():
        (cells / c).mkdir(parents=True)
    assert report.main(["--build", str(config.BUILD), "--out", str(d / "column-core.md"),
                        "--cells-dir", str(cells)]) == 0
    return d


def test_committed_report_matches_build(fresh):
    committed = (config.REPO / "reports" / "column-core.md").read_text()
    assert same(committed, (fresh / "column-core.md").read_text()) == []


@pytest.mark.parametrize("cell", cellreg.slices())
def test_committed_measured_table_matches_build(fresh, cell):
    committed = (config.CELLS_DIR / cell / "measured.md").read_text()
    assert same(committed, (fresh / "cells" / cell / "measured.md").read_text()) == []


@pytest.mark.parametrize("factor, caught", [(1 + 2 * REL_TOL, True), (1 - 2 * REL_TOL, True),
                                           (1 + REL_TOL / 2, False), (1 - REL_TOL / 2, False)])
def test_a_figure_off_by_more_than_the_tolerance_is_caught(fresh, factor, caught):
    text = (fresh / "column-core.md").read_text()
    m = re.search(r"\| typ \| (\d+\.\d+) \|", text)
    assert m, "no typ figure found in the report"
    x = float(m.group(1))
    changed = text.replace(m.group(0), f"| typ | {x * factor:.6f} |", 1)
    assert bool(same(changed, text)) is caught


def test_report_from_a_build_without_runs_fails(tmp_path):
    assert report.main(["--build", str(tmp_path), "--out", str(tmp_path / "r.md"), "--no-tables"]) == 1
    assert not (tmp_path / "r.md").exists()


def test_report_from_a_truncated_measure_file_fails(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(config.BUILD / "measure", build / "measure")
    shutil.copytree(config.BUILD / "sim", build / "sim")
    shutil.copytree(config.BUILD / "verdicts", build / "verdicts")
    j = build / "measure" / "cml_latch.json"
    text = j.read_text()
    j.write_text(text[: len(text) // 2])
    assert report.main(["--build", str(build), "--out", str(tmp_path / "r.md"), "--no-tables"]) == 1


@pytest.mark.parametrize("gate, cell", [("drc", "column"), ("swing", "cml_latch"), ("dcbias", "bias_ref")])
def test_report_refuses_a_missing_or_failed_verdict(tmp_path, gate, cell):
    build = tmp_path / "build"
    for d in ("measure", "sim", "verdicts"):
        shutil.copytree(config.BUILD / d, build / d)
    v = build / "verdicts" / gate / f"{cell}.json"
    v.unlink()
    assert report.main(["--build", str(build), "--out", str(tmp_path / "r.md"), "--no-tables"]) == 1
    shutil.copy(config.BUILD / "verdicts" / gate / f"{cell}.json", v)
    text = v.read_text().replace('"pass": true', '"pass": false')
    v.write_text(text)
    assert report.main(["--build", str(build), "--out", str(tmp_path / "r.md"), "--no-tables"]) == 1


@pytest.mark.parametrize("first", [True, False])
def test_latest_run_is_the_later_date_in_either_order(first):
    early = {"command": "c", "git_commit": "a" * 40, "date": "2026-12-17T10:00:00+00:00"}
    late = {"command": "c", "git_commit": "a" * 40, "date": "2026-12-17T11:00:00+00:00"}
    a, b = (early, late) if first else (late, early)
    assert report.latest(a, b) is late
