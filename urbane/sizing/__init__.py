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
WREF = 2.0
LINEAR = ("gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
REQUIRED = ("l", "w", "vsb", "vds", "vgs", "id") + LINEAR
LOGARITHMIC = ("id", "gm", "gds", "gmbs")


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
    """Quantities of one finger on a grid of L, finger width, VSB, VDS and VGS."""

    def __init__(self, model, corner, l, widths, vsb, vds, vgs, data):
        missing = [name for name in ("id",) + LINEAR if name not in data]
        if missing:
            raise ValueError(f"table of {model} at {corner} lacks {', '.join(missing)}")
        shape = (len(l), len(widths), len(vsb), len(vds), len(vgs))
        for name in ("id",) + LINEAR:
            if np.shape(data[name]) != shape:
                raise ValueError(f"table of {model} at {corner}: {name} has shape {np.shape(data[name])}, "
                                 f"the axes give {shape}")
            if not np.all(np.isfinite(data[name])):
                raise ValueError(f"table of {model} at {corner}: {name} holds a value that is not a number")
        if not np.all(np.asarray(widths, dtype=float) > 0):
            raise ValueError(f"table of {model} at {corner}: a finger width is not positive")

        arrays = {name: np.asarray(data[name], dtype=float) for name in ("id",) + LINEAR}
        axes = {}
        for dimension, values, position in (("l", l, 0), ("w", widths, 1), ("vsb", vsb, 2), ("vds", vds, 3),
                                            ("vgs", vgs, 4)):
            axis, reordered = ascending(values, {name: (array, position) for name, array in arrays.items()},
                                        dimension)
            axes[dimension] = axis
            arrays = reordered
        self.model, self.corner = str(model), str(corner)
        self.l, self.widths, self.vsb, self.vds, self.vgs = (axes[name] for name in ("l", "w", "vsb", "vds", "vgs"))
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
        return cls(str(contents["model"]), str(contents["corner"]), contents["l"], contents["w"],
                   contents["vsb"], contents["vds"], contents["vgs"], data)

    def where(self):
        return f"{self.model} at {self.corner}"

    def length(self, l):
        matches = [k for k, value in enumerate(self.l) if abs(value - l) < 1e-6]
        if not matches:
            swept = ", ".join(f"{value:g}" for value in self.l)
            raise ValueError(f"L = {l:g} um is not a swept length of {self.where()} ({swept} um)")
        return matches[0]

    def inside(self, name, value, axis, unit="V"):
        if not (math.isfinite(value) and axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise ValueError(f"{name} = {value:g} {unit} is outside the table of {self.where()} "
                             f"({axis[0]:g} {unit} to {axis[-1]:g} {unit})")
        return min(max(value, axis[0]), axis[-1])

    def curves(self, l, vds, vsb, finger):
        """Every quantity of one finger against VGS at one L, VDS and VSB, log(ID) among them.

        Between two swept finger widths, currents, conductances and capacitances
        per um and the voltages are interpolated linearly in log(width). The current and the
        conductances are interpolated as logarithms across VSB, VDS and width as well, because in weak
        inversion they change by several times between grid lines, and a linear gm against a
        logarithmic ID overstated gm/ID by up to 9 % between two VSB lines.
        """
        index = self.length(l)
        finger = self.inside("finger width", finger, self.widths, "um")
        vds = self.inside("VDS", vds, self.vds)
        vsb = self.inside("VSB", vsb, self.vsb)
        k = min(max(int(np.searchsorted(self.widths, finger)) - 1, 0), max(len(self.widths) - 2, 0))
        pair = self.widths[k:k + 2]
        t = 0.0 if len(pair) == 1 else math.log(finger / pair[0]) / math.log(pair[1] / pair[0])
        result = {}
        for name in ("id",) + LINEAR:
            ends = []
            for j, width in enumerate(pair):
                grid = self.data[name][index, k + j]
                if name in LOGARITHMIC:
                    grid = np.log(np.maximum(grid, 1e-30) / width)
                elif name not in ("vth", "vdsat"):
                    grid = grid / width
                ends.append(bilinear(self.vsb, self.vds, grid, vsb, vds))
            value = ends[0] if len(ends) == 1 else (1 - t) * ends[0] + t * ends[1]
            if name in LOGARITHMIC:
                value = value + math.log(finger)
                if name != "id":
                    value = np.exp(value)
            elif name not in ("vth", "vdsat"):
                value = value * finger
            result[name] = value
        return result

    def point(self, curves, l, vgs, vds, vsb, finger, w):
        vgs = self.inside("VGS", vgs, self.vgs)
        values = {name: float(PchipInterpolator(self.vgs, curve)(vgs)) for name, curve in curves.items()}
        values["id"] = math.exp(values["id"])
        point = Point(self.model, self.corner, finger, l, vgs, vds, vsb, **values)
        return point.scaled(w)

    def at(self, l, vgs, vds, vsb, w=None, finger=None):
        """A device of total width w in fingers of width `finger` (both default to one finger of WREF)."""
        finger, w = fingering(finger, w)
        return self.point(self.curves(l, vds, vsb, finger), l, vgs, vds, vsb, finger, w)

    def gm_id_curve(self, l, vds, vsb, finger=WREF):
        curves = self.curves(l, vds, vsb, finger)
        return curves, curves["gm"] / np.exp(curves["id"])

    def gm_id_range(self, l, vds, vsb, finger=WREF, floor=1e-12):
        """Least and greatest gm/ID over the swept VGS, counting points where ID per um exceeds floor."""
        curves, ratio = self.gm_id_curve(l, vds, vsb, finger)
        live = np.exp(curves["id"]) / finger > floor
        if not np.any(live):
            raise ValueError(f"{self.where()} conducts nowhere in the table at L = {l:g}")
        return float(np.min(ratio[live])), float(np.max(ratio[live]))

    def size(self, gm_id, current, l, vds, vsb, finger=WREF):
        """The total width, in fingers of width `finger`, that carries `current` at `gm_id`.

        The point is taken on the strong-inversion side of the gm/ID peak.
        """
        if not (current > 0 and math.isfinite(current)):
            raise ValueError(f"current {current!r} must be a positive number of amperes")
        curves, ratio = self.gm_id_curve(l, vds, vsb, finger)
        least, greatest = self.gm_id_range(l, vds, vsb, finger)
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
            vgs = solve(lambda v: self.point(curves, l, v, vds, vsb, finger, finger).gm_id - gm_id,
                        self.vgs[peak + k - 1], self.vgs[peak + k])
        unit = self.point(curves, l, vgs, vds, vsb, finger, finger)
        return unit.scaled(finger * current / unit.id)

    def vgs_for(self, current, w, l, vds, vsb, finger=None):
        """VGS at which a device of total width w, in fingers of width `finger`, carries `current`."""
        finger, w = fingering(finger, w)
        if not current > 0:
            raise ValueError(f"current {current!r} must be positive")
        curves = self.curves(l, vds, vsb, finger)
        target = math.log(current * finger / w)
        log_id = curves["id"]
        if not log_id[0] <= target <= log_id[-1]:
            raise ValueError(f"{current:g} A in W = {w:g} um is outside what {self.where()} carries at "
                             f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        k = int(np.argmax(log_id >= target))
        low, high = self.vgs[max(k - 1, 0)], self.vgs[k]
        vgs = solve(lambda v: math.log(self.point(curves, l, v, vds, vsb, finger, finger).id) - target, low, high)
        return self.point(curves, l, vgs, vds, vsb, finger, w)


def fingering(finger, w):
    """Finger width and total width, one finger of WREF when neither is given."""
    if finger is None and w is None:
        return WREF, WREF
    if finger is None:
        finger = w
    if w is None:
        w = finger
    if not (finger > 0 and w > 0):
        raise ValueError(f"finger width {finger!r} and total width {w!r} must be positive")
    return finger, w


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


def solve(function, low, high, steps=60):
    """Bisection on [low, high], which must bracket a root."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ValueError(f"no root between VGS = {low:g} V and {high:g} V")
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
    from urbane.sizing.gmid import CORNERS, DEVICES

    if model not in DEVICES:
        raise ValueError(f"unknown device {model!r}; tables exist for {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known corners are {', '.join(CORNERS)}")
    return Table.load(Path(folder) / f"{model}_{corner}.npz")
