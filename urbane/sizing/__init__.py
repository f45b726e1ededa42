"""Device sizing from the gm/ID tables that `make gmid` sweeps.

A lookup never extrapolates. A length must be one of the swept ones, and
VGS, VDS and VSB must lie inside the swept ranges, or a ValueError names
the bound that was crossed.
"""

import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

TABLES = Path("build/gmid")
LINEAR = ("gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
REQUIRED = ("l", "vsb", "vds", "vgs", "wref", "id") + LINEAR


@dataclass(frozen=True)
class Point:
    """One device at one bias. Currents in A, conductances in S, capacitances in F, sizes in um."""

    model: str
    corner: str
    w: float
    l: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmbs: float
    vth: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def gain(self):
        return self.gm / self.gds

    def scaled(self, w):
        ratio = w / self.w
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        for name in ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd"):
            values[name] *= ratio
        values["w"] = w
        return Point(**values)


def ascending(axis, data, dimension):
    """The axis sorted upward, with the data reordered to match."""
    axis = np.asarray(axis, dtype=float)
    order = np.argsort(axis)
    if np.any(np.diff(axis[order]) <= 0):
        raise ValueError(f"the table's {dimension} axis repeats a value")
    return axis[order], {name: np.take(values, order, axis=data_axis) for name, (values, data_axis) in data.items()}


class Table:
    """Quantities of one finger of width wref, on a grid of L, VSB, VDS and VGS."""

    def __init__(self, model, corner, wref, l, vsb, vds, vgs, data):
        missing = [name for name in ("id",) + LINEAR if name not in data]
        if missing:
            raise ValueError(f"table of {model} at {corner} lacks {', '.join(missing)}")
        shape = (len(l), len(vsb), len(vds), len(vgs))
        for name in ("id",) + LINEAR:
            if np.shape(data[name]) != shape:
                raise ValueError(f"table of {model} at {corner}: {name} has shape {np.shape(data[name])}, "
                                 f"the axes give {shape}")
            if not np.all(np.isfinite(data[name])):
                raise ValueError(f"table of {model} at {corner}: {name} holds a value that is not a number")
        if not wref > 0:
            raise ValueError(f"table of {model} at {corner}: reference width {wref} is not positive")

        arrays = {name: np.asarray(data[name], dtype=float) for name in ("id",) + LINEAR}
        axes = {}
        for dimension, values, position in (("l", l, 0), ("vsb", vsb, 1), ("vds", vds, 2), ("vgs", vgs, 3)):
            axis, reordered = ascending(values, {name: (array, position) for name, array in arrays.items()},
                                        dimension)
            axes[dimension] = axis
            arrays = reordered
        self.model, self.corner, self.wref = str(model), str(corner), float(wref)
        self.l, self.vsb, self.vds, self.vgs = axes["l"], axes["vsb"], axes["vds"], axes["vgs"]
        self.data = arrays

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no gm/ID table at {path}; make gmid sweeps the tables")
        try:
            with np.load(path, allow_pickle=False) as archive:
                contents = {name: archive[name] for name in archive.files}
        except (OSError, EOFError, KeyError, ValueError) as error:
            raise ValueError(f"{path} is not a readable gm/ID table: {error}") from None
        missing = [name for name in REQUIRED + ("model", "corner") if name not in contents]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        data = {name: contents[name] for name in ("id",) + LINEAR}
        return cls(str(contents["model"]), str(contents["corner"]), float(contents["wref"]),
                   contents["l"], contents["vsb"], contents["vds"], contents["vgs"], data)

    def where(self):
        return f"{self.model} at {self.corner}"

    def length(self, l):
        matches = [k for k, value in enumerate(self.l) if abs(value - l) < 1e-6]
        if not matches:
            swept = ", ".join(f"{value:g}" for value in self.l)
            raise ValueError(f"L = {l:g} um is not a swept length of {self.where()} ({swept} um)")
        return matches[0]

    def inside(self, name, value, axis):
        if not (math.isfinite(value) and axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise ValueError(f"{name} = {value:g} V is outside the table of {self.where()} "
                             f"({axis[0]:g} V to {axis[-1]:g} V)")
        return min(max(value, axis[0]), axis[-1])

    def curves(self, l, vds, vsb):
        """Every quantity against VGS at one L, VDS and VSB, log(ID) among them."""
        index = self.length(l)
        vds = self.inside("VDS", vds, self.vds)
        vsb = self.inside("VSB", vsb, self.vsb)
        result = {}
        for name in ("id",) + LINEAR:
            grid = self.data[name][index]
            if name == "id":
                grid = np.log(np.maximum(grid, 1e-30))
            result[name] = bilinear(self.vsb, self.vds, grid, vsb, vds)
        return result

    def point(self, curves, l, vgs, vds, vsb, w):
        vgs = self.inside("VGS", vgs, self.vgs)
        values = {name: float(PchipInterpolator(self.vgs, curve)(vgs)) for name, curve in curves.items()}
        values["id"] = math.exp(values["id"])
        point = Point(self.model, self.corner, self.wref, l, vgs, vds, vsb, **values)
        return point.scaled(w)

    def at(self, l, vgs, vds, vsb, w=None):
        """The device of width w (default the table's own) at one bias."""
        return self.point(self.curves(l, vds, vsb), l, vgs, vds, vsb, self.wref if w is None else w)

    def gm_id_curve(self, l, vds, vsb):
        curves = self.curves(l, vds, vsb)
        return curves, curves["gm"] / np.exp(curves["id"])

    def gm_id_range(self, l, vds, vsb, floor=1e-12):
        """Least and greatest gm/ID over the swept VGS, counting points where ID per um exceeds floor."""
        curves, ratio = self.gm_id_curve(l, vds, vsb)
        live = np.exp(curves["id"]) / self.wref > floor
        if not np.any(live):
            raise ValueError(f"{self.where()} conducts nowhere in the table at L = {l:g}")
        return float(np.min(ratio[live])), float(np.max(ratio[live]))

    def size(self, gm_id, current, l, vds, vsb):
        """The width that carries `current` at `gm_id`, on the strong-inversion side of the gm/ID peak."""
        if not (current > 0 and math.isfinite(current)):
            raise ValueError(f"current {current!r} must be a positive number of amperes")
        curves, ratio = self.gm_id_curve(l, vds, vsb)
        least, greatest = self.gm_id_range(l, vds, vsb)
        if not least <= gm_id <= greatest:
            raise ValueError(f"gm/ID = {gm_id:g} is outside what {self.where()} reaches at L = {l:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V ({least:.3g} to {greatest:.3g})")
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        k = int(np.argmax(falling <= gm_id))
        if falling[k] > gm_id:
            raise ValueError(f"gm/ID = {gm_id:g} is not reached above the peak of {self.where()}")
        if k == 0:
            vgs = self.vgs[peak]
        else:
            vgs = float(np.interp(gm_id, [falling[k], falling[k - 1]], [self.vgs[peak + k], self.vgs[peak + k - 1]]))
            vgs = solve(lambda v: self.point(curves, l, v, vds, vsb, self.wref).gm_id - gm_id,
                        self.vgs[peak + k - 1], self.vgs[peak + k], vgs)
        unit = self.point(curves, l, vgs, vds, vsb, self.wref)
        return unit.scaled(self.wref * current / unit.id)

    def vgs_for(self, current, w, l, vds, vsb):
        """VGS at which a device of width w carries `current`."""
        if not (current > 0 and w > 0):
            raise ValueError(f"current {current!r} and width {w!r} must be positive")
        curves = self.curves(l, vds, vsb)
        target = math.log(current * self.wref / w)
        log_id = curves["id"]
        if not log_id[0] <= target <= log_id[-1]:
            raise ValueError(f"{current:g} A in W = {w:g} um is outside what {self.where()} carries at "
                             f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        k = int(np.argmax(log_id >= target))
        guess = float(np.interp(target, log_id[k - 1:k + 1], self.vgs[k - 1:k + 1])) if k else self.vgs[0]
        low, high = self.vgs[max(k - 1, 0)], self.vgs[k]
        vgs = solve(lambda v: math.log(self.point(curves, l, v, vds, vsb, self.wref).id) - target, low, high, guess)
        return self.point(curves, l, vgs, vds, vsb, w)


def bilinear(rows, columns, grid, row, column):
    """Interpolates grid[row, column, :] between the neighbouring grid lines."""
    i = min(max(int(np.searchsorted(rows, row)) - 1, 0), len(rows) - 2) if len(rows) > 1 else 0
    j = min(max(int(np.searchsorted(columns, column)) - 1, 0), len(columns) - 2) if len(columns) > 1 else 0
    if len(rows) == 1:
        return interpolate_line(columns, grid[0], column, j)
    low = interpolate_line(columns, grid[i], column, j)
    high = interpolate_line(columns, grid[i + 1], column, j)
    t = (row - rows[i]) / (rows[i + 1] - rows[i])
    return (1 - t) * low + t * high


def interpolate_line(columns, grid, column, j):
    if len(columns) == 1:
        return grid[0]
    t = (column - columns[j]) / (columns[j + 1] - columns[j])
    return (1 - t) * grid[j] + t * grid[j + 1]


def solve(function, low, high, guess, steps=60):
    """Bisection on [low, high], which must bracket a root."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        return guess
    for _ in range(steps):
        middle = (low + high) / 2
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


def load(model, corner, folder=TABLES):
    """The table of one device at one corner, from the folder that make gmid writes."""
    from urbane.sizing.gmid import corner as known_corner, device as known_device

    known_device(model)
    known_corner(corner)
    return Table.load(Path(folder) / f"{model}_{corner}.npz")
