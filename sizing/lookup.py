# ----------------------------------------------------------------------------
# lookup.py   gm/ID table reader and interpolation
# ----------------------------------------------------------------------------
# Curves are interpolated linearly in L and in VDS at equal VGS, never
# extrapolated. A gm/ID target is met on the branch above the gm/ID peak.

import csv
import math
from functools import lru_cache
from pathlib import Path

import numpy as np

from sizing import kit

COLUMNS = ("l_um", "vds", "vgs", "id_per_w", "gm_id", "gds_id", "cgg_per_w", "ft", "vth")
UNITS = ("um", "V", "V", "A/um", "1/V", "1/V", "F/um", "Hz", "V")


def table_path(device: str, corner: str, folder: Path | None = None) -> Path:
    return Path(folder or kit.BUILD) / f"gmid_{device}_{corner}.csv"


def read_csv(path: Path) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found, build it with python3 -m sizing.gmid")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: header must be {','.join(COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            record = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: field is not a number: {row}") from None
        if not all(math.isfinite(value) for value in record):
            raise ValueError(f"{path}:{number}: field is not finite: {row}")
        values.append(record)
    if not values:
        raise ValueError(f"{path}: no rows")
    data = np.array(values)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def _bracket(grid: np.ndarray, x: float, what: str) -> list[tuple[float, float]]:
    """Grid points around x with their linear weights."""
    for point in grid:
        if math.isclose(point, x, rel_tol=1e-9, abs_tol=1e-12):
            return [(point, 1.0)]
    if not grid[0] < x < grid[-1]:
        raise ValueError(f"{what} = {x:g} lies outside the table ({grid[0]:g} to {grid[-1]:g})")
    upper = int(np.searchsorted(grid, x))
    low, high = grid[upper - 1], grid[upper]
    t = (x - low) / (high - low)
    return [(low, 1.0 - t), (high, t)]


class Table:
    def __init__(self, data: dict[str, np.ndarray]):
        self.lengths = np.unique(data["l_um"])
        self.drains = np.unique(data["vds"])
        self.curves = {}
        for length in self.lengths:
            for vds in self.drains:
                rows = (data["l_um"] == length) & (data["vds"] == vds)
                if not rows.any():
                    raise ValueError(f"table has no curve at L = {length:g} um, VDS = {vds:g} V")
                order = np.argsort(data["vgs"][rows])
                self.curves[length, vds] = {name: data[name][rows][order] for name in COLUMNS}

    def curve(self, l_um: float, vds: float) -> dict[str, np.ndarray]:
        """One curve against VGS, blended from its neighbours in L and VDS."""
        parts = [(self.curves[length, drain], wl * wd)
                 for length, wl in _bracket(self.lengths, l_um, "L")
                 for drain, wd in _bracket(self.drains, vds, "VDS")]
        low = max(part["vgs"][0] for part, _ in parts)
        high = min(part["vgs"][-1] for part, _ in parts)
        grid = parts[0][0]["vgs"]
        grid = grid[(grid >= low) & (grid <= high)]
        blend = {name: sum(weight * np.interp(grid, part["vgs"], part[name]) for part, weight in parts)
                 for name in COLUMNS}
        blend["vgs"] = grid
        return blend

    def at_gm_id(self, l_um: float, vds: float, gm_id: float) -> dict[str, float]:
        """Every column at the point where gm/ID meets the target."""
        c = self.curve(l_um, vds)
        peak = int(np.argmax(c["gm_id"]))
        falling = c["gm_id"][peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise ValueError(f"gm/ID = {gm_id:g} outside {falling[-1]:.3g} to {falling[0]:.3g} "
                             f"at L = {l_um:g} um, VDS = {vds:g} V")
        index = peak + int(np.argmax(falling <= gm_id))
        if index == peak:
            return {name: float(c[name][index]) for name in COLUMNS}
        g0, g1 = c["gm_id"][index - 1], c["gm_id"][index]
        t = (g0 - gm_id) / (g0 - g1)
        return {name: float(c[name][index - 1] + t * (c[name][index] - c[name][index - 1]))
                for name in COLUMNS}


@lru_cache(maxsize=None)
def _table(path: Path) -> Table:
    return Table(read_csv(path))


def table(device: str, corner: str, folder: Path | None = None) -> Table:
    return _table(table_path(device, corner, folder))


# ----------------------------------------------------------------------------
# Sizing queries
# ----------------------------------------------------------------------------
def point(device, corner, l_um, gm_id, vds=0.3, folder=None) -> dict[str, float]:
    return table(device, corner, folder).at_gm_id(l_um, vds, gm_id)


def vgs_for(device, corner, l_um, gm_id, vds=0.3, folder=None) -> float:
    return point(device, corner, l_um, gm_id, vds, folder)["vgs"]


def id_per_w(device, corner, l_um, gm_id, vds=0.3, folder=None) -> float:
    """Drain current per um of width (A/um)."""
    return point(device, corner, l_um, gm_id, vds, folder)["id_per_w"]


def w_for(device, corner, l_um, gm_id, current, vds=0.3, folder=None) -> float:
    """Width in um that carries current (A) at the gm/ID target."""
    return current / id_per_w(device, corner, l_um, gm_id, vds, folder)
