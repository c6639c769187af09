"""The slice frame read from the slice template, and the 5 nm grid (lode-slice specification,
section 2). Light: no gdsfactory, so that a bad template fails fast and clearly."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from lodeslice import config

GRID = round(config.spec()["template"]["grid_um"] * 1000)   # nm (lode-slice specification, section 2)


def nm(um: float) -> int:
    """Micrometres to integer nanometres, refusing any value off the 5 nm grid."""
    v = round(um * 1000)
    if abs(v - um * 1000) > 1e-6 or v % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return v


def on_grid(v: int) -> int:
    if v % GRID:
        raise ValueError(f"{v} nm is off the {GRID} nm grid")
    return v


def snap(v: float) -> int:
    """Nearest grid point (nm) of a length in nm."""
    return int(round(v / GRID)) * GRID


# ---------------------------------------------------------------------------------------------
# template geometry
@dataclass(frozen=True)
class Frame:
    """A slice's frame and rails, all in nm, read from the slice template."""
    width: int
    height: int
    track: int
    supply_metal: str
    ground_metal: str
    bias_metal: str
    gnd_rail: tuple[int, int]      # x0, x1
    vcc_rail: tuple[int, int]
    vb_rail: tuple[int, int]
    edge_margin: int               # clearance of every non-rail shape to the top/bottom edge

    @property
    def gnd_x(self) -> int:
        """x of the GND rail's centre: the substrate ties sit under it."""
        return (self.gnd_rail[0] + self.gnd_rail[1]) // 2

    @property
    def xc(self) -> int:
        """x of the VB rail's centre: the slice's devices are arranged around it."""
        return (self.vb_rail[0] + self.vb_rail[1]) // 2

    def track_center(self, k: int) -> int:
        return on_grid(k * self.track + self.track // 2)

    def nearest_track(self, y: int) -> int:
        k = round((y - self.track // 2) / self.track)
        return self.track_center(k)


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def frame(template: str | None = None) -> Frame:
    """Read the slice template (path or the project's) and return the frame, with clear errors."""
    t = config.load_template(Path(template)) if template else config.template()
    sp = config.spec()["template"]
    where = template or str(config.TEMPLATE_FILE)

    def need(key: str, kind=(int, float)):
        if key not in t:
            raise config.ConfigError(f"{where}: template lacks geometry field '{key}'")
        v = t[key]
        if isinstance(v, bool) or not isinstance(v, kind):
            raise config.ConfigError(f"{where}: template field '{key}' = {v!r} has the wrong type")
        return v

    for key in ("supply_metal", "ground_metal", "bias_track_metal"):
        if need(key, str) not in METALS:
            raise config.ConfigError(f"{where}: {key} '{t[key]}' is not one of {METALS}")
    if METALS.index(t["bias_track_metal"]) <= max(METALS.index(t["supply_metal"]),
                                                   METALS.index(t["ground_metal"])):
        raise config.ConfigError(f"{where}: bias_track_metal must lie above the supply metals "
                                 "(lode-slice specification, section 2)")
    if (t["supply_metal"], t["ground_metal"], t["bias_track_metal"]) != ("Metal3", "Metal3", "Metal4"):
        raise config.ConfigError(f"{where}: the slice generators draw VCC/GND on Metal3 and VB on "
                                 "Metal4; other metals need new via stacks")
    def length(key: str) -> int:
        try:
            return nm(need(key))
        except ValueError as exc:
            raise config.ConfigError(f"{where}: template field '{key}': {exc}") from exc

    width = length("slice_pitch_um")
    track = nm(sp["track_um"])
    height = need("slice_height_tracks", int) * track
    rw = length("rail_width_um")
    gnd_x = length("gnd_rail_x_um")
    vcc_inset = length("vcc_rail_inset_um")
    vbw = length("vb_rail_width_um")
    vbc = length("vb_rail_center_um")
    if vbw % (2 * GRID):
        raise config.ConfigError(f"{where}: vb_rail_width_um must be an even number of grid steps")
    gnd = (gnd_x, gnd_x + rw)
    vcc = (width - vcc_inset - rw, width - vcc_inset)
    if not (0 < gnd[1] < vcc[0] < width) or not (gnd[1] < vbc < vcc[0]):
        raise config.ConfigError(f"{where}: rails do not fit the slice pitch {width / 1000} um")
    return Frame(width=width, height=height, track=track, supply_metal=t["supply_metal"],
                 ground_metal=t["ground_metal"], bias_metal=t["bias_track_metal"],
                 gnd_rail=gnd, vcc_rail=vcc, vb_rail=(vbc - vbw // 2, vbc + vbw // 2),
                 edge_margin=length("edge_margin_um"))


