"""Paths, the specification's values and the slice template, each read once.

A missing file, a missing field or a kit that is not installed raises ``ConfigError`` with a
message that names what is missing; nothing falls back to a default.
"""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
SPEC_FILE = REPO / "spec" / "spec.yaml"
TEMPLATE_FILE = REPO / "template" / "slice.yaml"
CELLS_DIR = REPO / "cells"
BUILD = Path(os.environ.get("LODE_BUILD", REPO / "build"))


class ConfigError(RuntimeError):
    """A file, field or tool that the kit needs is missing or malformed."""


def load_yaml(path: Path) -> dict:
    """A YAML file holding a mapping; a missing, malformed or non-mapping file raises ConfigError."""
    if not path.is_file():
        raise ConfigError(f"missing file: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise ConfigError(f"{path}: not valid YAML: {exc}") from exc
    if not isinstance(data, dict):
        raise ConfigError(f"{path}: expected a mapping at top level")
    return data


@functools.cache
def spec() -> dict:
    """The lode-slice specification's values (spec/spec.yaml)."""
    return load_yaml(SPEC_FILE)


def load_template(path: Path | None = None) -> dict:
    """Read and check a slice template (lode-slice specification, section 2)."""
    path = Path(path) if path else TEMPLATE_FILE
    t = load_yaml(path)
    required = spec()["template"]["required_fields"]
    missing = [f for f in required if f not in t]
    if missing:
        raise ConfigError(f"{path}: template lacks required fields {missing}")
    track = spec()["template"]["track_um"]
    if not isinstance(t["slice_height_tracks"], int) or t["slice_height_tracks"] <= 0:
        raise ConfigError(f"{path}: slice_height_tracks must be a positive whole number of {track} um tracks")
    if t["cmos_supply_v"] != spec()["template"]["cmos_supply_v"]:
        raise ConfigError(f"{path}: cmos_supply_v {t['cmos_supply_v']} differs from the specification's "
                          f"{spec()['template']['cmos_supply_v']}")
    grid = spec()["template"]["grid_um"]
    if abs(round(t["slice_pitch_um"] / grid) * grid - t["slice_pitch_um"]) > 1e-9:
        raise ConfigError(f"{path}: slice_pitch_um {t['slice_pitch_um']} is off the {grid} um grid")
    return t


@functools.cache
def template() -> dict:
    """The project's slice template, read once."""
    return load_template()


def slice_height_um(t: dict | None = None) -> float:
    t = t or template()
    return round(t["slice_height_tracks"] * spec()["template"]["track_um"], 6)


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(name: str | None = None) -> Path:
    """The process kit's folder under $PDK_ROOT; a name other than the specification's kit,
    or a kit that is not installed, is an error."""
    want = spec()["kit"]["name"]
    name = name or want
    if name != want:
        raise ConfigError(f"kit '{name}' is not the specification's kit '{want}'")
    d = pdk_root() / name
    if not (d / "libs.tech").is_dir():
        raise ConfigError(f"process kit '{name}' not found under {pdk_root()}")
    return d


def corner(name: str) -> dict:
    for c in spec()["corners"]:
        if c["name"] == name:
            return c
    raise ConfigError(f"unknown corner '{name}'; the specification names "
                      f"{[c['name'] for c in spec()['corners']]}")


def cml_supply(corner_name: str, t: dict | None = None) -> float:
    t = t or template()
    return round(t["cml_supply_v"] * corner(corner_name)["cml_scale"], 6)


def klayout_python() -> str:
    """The Python that has klayout for the kit's run_drc.py and run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    for cand in ("/opt/eda/bin/python3", "/opt/eda/bin/python"):
        if Path(cand).exists():
            return cand
    raise ConfigError("no Python with klayout for the kit's decks: set PYTHON_EXE")
