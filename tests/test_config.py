"""The specification copy, the slice template and the kit lookup (lode-slice specification,
sections 1 and 2)."""
from __future__ import annotations

import filecmp
from pathlib import Path

import pytest
import yaml

from lodeslice import config

SHARED_SPEC = config.REPO.parent / "shared" / "spec"


def test_spec_copy_equals_shared_spec():
    """spec/ is a copy of ../shared/spec made by `make spec`, never retyped."""
    assert SHARED_SPEC.is_dir(), f"{SHARED_SPEC} not found: the copy cannot be checked"
    cmp = filecmp.dircmp(SHARED_SPEC, config.REPO / "spec")
    assert not cmp.left_only and not cmp.right_only, (cmp.left_only, cmp.right_only)
    _, mismatch, errors = filecmp.cmpfiles(SHARED_SPEC, config.REPO / "spec", cmp.common_files, shallow=False)
    assert not mismatch and not errors, (mismatch, errors)


def test_template_loads_with_every_required_field():
    t = config.load_template()
    for f in config.spec()["template"]["required_fields"]:
        assert f in t
    assert config.slice_height_um(t) == pytest.approx(t["slice_height_tracks"] * 0.42)


def _write(tmp_path: Path, t: dict) -> Path:
    p = tmp_path / "slice.yaml"
    p.write_text(yaml.safe_dump(t))
    return p


@pytest.mark.parametrize("field", config.spec()["template"]["required_fields"])
def test_template_missing_field_is_an_error(tmp_path, field):
    t = dict(config.load_template())
    del t[field]
    with pytest.raises(config.ConfigError, match=field):
        config.load_template(_write(tmp_path, t))


@pytest.mark.parametrize("tracks", [60.5, 0, -3, "60"])
def test_template_height_must_be_whole_tracks(tmp_path, tracks):
    t = dict(config.load_template(), slice_height_tracks=tracks)
    with pytest.raises(config.ConfigError, match="slice_height_tracks"):
        config.load_template(_write(tmp_path, t))


def test_template_pitch_off_grid_is_an_error(tmp_path):
    t = dict(config.load_template())
    t["slice_pitch_um"] = t["slice_pitch_um"] + 0.002
    with pytest.raises(config.ConfigError, match="grid"):
        config.load_template(_write(tmp_path, t))


@pytest.mark.parametrize("delta", [-0.01, 0.01])
def test_template_cmos_supply_must_equal_spec(tmp_path, delta):
    t = dict(config.load_template())
    t["cmos_supply_v"] = round(t["cmos_supply_v"] + delta, 3)
    with pytest.raises(config.ConfigError, match="cmos_supply_v"):
        config.load_template(_write(tmp_path, t))


def test_template_missing_file_is_an_error(tmp_path):
    with pytest.raises(config.ConfigError, match="missing file"):
        config.load_template(tmp_path / "absent.yaml")


def test_template_truncated_file_is_an_error(tmp_path):
    text = config.TEMPLATE_FILE.read_text()
    p = tmp_path / "slice.yaml"
    p.write_text(text[: len(text) // 3].rsplit("\n", 1)[0] + "\nslice_height_tr")
    with pytest.raises(config.ConfigError):
        config.load_template(p)


def test_wrong_kit_name_is_an_error():
    with pytest.raises(config.ConfigError, match="nokit"):
        config.kit_dir("nokit")


def test_kit_not_installed_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="not found"):
        config.kit_dir()


def test_unknown_corner_is_an_error():
    with pytest.raises(config.ConfigError, match="unknown corner"):
        config.corner("nocorner")


def test_cml_supply_scales_per_corner():
    t = config.template()
    assert config.cml_supply("typ") == pytest.approx(t["cml_supply_v"])
    assert config.cml_supply("slow") == pytest.approx(t["cml_supply_v"] * 0.90)
    assert config.cml_supply("fast") == pytest.approx(t["cml_supply_v"] * 1.10)
