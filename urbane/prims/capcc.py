"""Common-centroid array of MIM capacitor units inside a dummy border."""

import math
import re

import klayout.db as kdb
import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp
from scipy.sparse import coo_array

from urbane import tech
from urbane.prims.cell import Canvas, Cell
from urbane.prims.mosfet import check_name

R = tech.RULES
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# tt values of the kit's MIM model, C = ca (w + dw) (l + dw)
AREA_CAP = 2.0
EDGE_GROWTH = 0.15

RESERVED = ("TOP", "DUM")
MAX_UNITS = 512
MAX_SIDE = 1000.0
SIDE_STEP = 0.01
EXACT_TRIES = 24
FALLBACK_TRIES = 6
NODE_LIMIT = 2000


def nm(value):
    return int(round(value / tech.DBU))


# layout constants in nm
ENCLOSE = nm(R["capm.3"])
NEIGHBOUR = nm(R["capm.11"])
PLATE_SPACE = nm(R["capm.2b"])
CUT2 = nm(R["via2.1a"])
CUT3 = nm(R["via3.1"])
CUT1 = nm(R["via.1a"])
# Magic measures capm.8 from the via2 cut grown by its met2 enclosure, so the cut keeps 0.14 um
VIA2_CLEAR = nm(R["capm.8"] + R["via2.4"])
VIA3_CLEAR = nm(max(R["capm.4"], R["capm.5"]))
TAB_ENCLOSE = nm(max(R["via2.5"], R["via3.5"]))
TAB_DROP = VIA2_CLEAR + CUT2 + TAB_ENCLOSE
TAB = CUT2 + 2 * TAB_ENCLOSE
TRACK = 300
SLOT = 500
TRACK_END = nm(R["via2.4a"])
BUS = CUT1 + 2 * nm(R["via.5a"])
BUS_PITCH = 500
ZONE_GAP = 500
EXTRACT_HALO = 8000
M4_ENCLOSE = nm(R["m4.3"])
WIDE_SPACE = nm(R["m4.5ab"])
SHEET_MARGIN = 500
HOLE = 1300
TOP_VIA_PITCH = 400
PIN = 600


def parse_unit(text):
    """Unit capacitance in fF from '40f', '40fF', '40' or a number.

    Only femtofarads are taken, so '40pF' is refused rather than read as 40 fF.
    """
    if isinstance(text, bool):
        raise ValueError(f"unit {text!r} is not a capacitance in fF such as 40f")
    if isinstance(text, (int, float)):
        value = float(text)
    elif isinstance(text, str):
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(fF?)?\s*", text)
        if not match:
            raise ValueError(f"unit '{text}' is not a capacitance in fF such as 40f (only femtofarads are taken)")
        value = float(match.group(1))
    else:
        raise ValueError(f"unit {text!r} is not a capacitance in fF such as 40f")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"unit {text!r} must be a positive capacitance in fF")
    return value


def unit_side(capacitance):
    """Side in um of a square unit of the given fF, rounded to the nearest 10 nm.

    An even number of grid steps keeps a unit on the axis centred with both
    edges on the 5 nm grid. A 40 fF unit is 4.32 um (39.96 fF), and the
    smallest unit taken is about 2.622 fF (1.00 um).
    """
    raw = math.sqrt(capacitance / AREA_CAP) - EDGE_GROWTH
    side = round(round(raw / SIDE_STEP) * SIDE_STEP, 6)
    if side < R["capm.1"] - 1e-9:
        raise ValueError(f"a {capacitance:g} fF unit has a side of {side:g} um, under the capm minimum "
                         f"width of {R['capm.1']:g} um")
    if side > MAX_SIDE:
        raise ValueError(f"a {capacitance:g} fF unit has a side of {side:g} um, over the {MAX_SIDE:g} um "
                         f"that the array is drawn for")
    return side


def unit_capacitance(side, length=None):
    """fF of a unit of side by length um (a square one without length), by the model's area term."""
    return AREA_CAP * (side + EDGE_GROWTH) * ((side if length is None else length) + EDGE_GROWTH)


def parse_groups(text):
    """'a:16,b:16,f:1' or [(name, count), ...] to a list of (name, count)."""
    if isinstance(text, str):
        items = []
        for part in text.split(","):
            match = re.fullmatch(r"\s*([^:\s]*)\s*:\s*([^:\s]*)\s*", part)
            if not part.strip() or not match or not match.group(1) or not match.group(2):
                raise ValueError(f"groups '{text}' are not name:count pairs such as a:16,b:16,f:1")
            name, count = match.groups()
            if not re.fullmatch(r"\d+", count):
                raise ValueError(f"group '{name}' has a count '{count}' that is not a whole number")
            items.append((name, int(count)))
    else:
        try:
            items = [tuple(item) for item in text]
        except TypeError:
            raise ValueError(f"groups {text!r} are not name:count pairs such as a:16,b:16,f:1") from None
        for item in items:
            if len(item) != 2 or not isinstance(item[0], str) or isinstance(item[1], bool) \
                    or not isinstance(item[1], int):
                raise ValueError(f"group {item!r} is not a (name, whole number) pair")
    if not items:
        raise ValueError("no groups given")

    seen = set()
    for name, count in items:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise ValueError(f"group name '{name}' is not an identifier")
        if name.upper() in RESERVED:
            raise ValueError(f"group name '{name}' clashes with the pin {name.upper()}")
        if name.upper() in seen:
            raise ValueError(f"group name '{name}' is repeated (names are not case-sensitive in SPICE)")
        seen.add(name.upper())
        if count == 0:
            raise ValueError(f"group '{name}' has zero units")
        if count < 0:
            raise ValueError(f"group '{name}' has {count} units, fewer than one")
    total = sum(count for _, count in items)
    if total > MAX_UNITS:
        raise ValueError(f"{total} units in all, over the limit of {MAX_UNITS}")
    return items


def roles(groups):
    """Two consecutive groups of equal count mirror each other, any other group mirrors itself."""
    out, k = [], 0
    while k < len(groups):
        if k + 1 < len(groups) and groups[k][1] == groups[k + 1][1]:
            out.append(("pair", k, k + 1))
            k += 2
        else:
            out.append(("self", k))
            k += 1
    return out


def partner(groups):
    mate = {}
    for role in roles(groups):
        if role[0] == "pair":
            mate[role[1]], mate[role[2]] = role[2], role[1]
        else:
            mate[role[1]] = role[1]
    return mate


def solve(groups, rows, columns, slack_cap=None):
    """Site map of a rows by columns core, and the centroid sums left over.

    Sites are scaled to whole numbers, X = 2j - (columns - 1) and
    Y = 2i - (rows - 1). A mirrored pair puts its first group on a site and
    its second on the mirror site, a self-symmetric group takes both sites
    of a pair or a site on the axis. Slack on every centroid sum lets the
    program answer when no exact arrangement exists. Without slack_cap the
    least slack is sought, with it the fewest tracks within that slack.
    """
    X = [2 * j - (columns - 1) for j in range(columns)]
    Y = [2 * i - (rows - 1) for i in range(rows)]
    plan = roles(groups)
    index = {}

    def var(key):
        index[key] = len(index)
        return index[key]

    off_axis = [(i, j) for i in range(rows) for j in range(columns) if X[j] != 0]
    right = [(i, j) for i, j in off_axis if X[j] > 0]
    axis = [(i, j) for i in range(rows) for j in range(columns) if X[j] == 0]
    left_columns = [j for j in range(columns) if X[j] <= 0]

    for r, role in enumerate(plan):
        if role[0] == "pair":
            for site in off_axis:
                var(("z", r, site))
        else:
            for site in right:
                var(("w", r, site))
            for site in axis:
                var(("t", r, site))
    binaries = len(index)
    for g in range(len(groups)):
        for j in left_columns:
            var(("c", g, j))
    slack_start = len(index)
    for r, role in enumerate(plan):
        for axis_name in ("x", "y") if role[0] == "pair" else ("y",):
            var(("e+", r, axis_name))
            var(("e-", r, axis_name))

    rows_a, cols_a, values, lower, upper = [], [], [], [], []

    def constraint(terms, low, high):
        row = len(lower)
        for key, value in terms:
            rows_a.append(row)
            cols_a.append(index[key])
            values.append(value)
        lower.append(low)
        upper.append(high)

    mirror = lambda site: (site[0], columns - 1 - site[1])
    for site in right:
        terms = []
        for r, role in enumerate(plan):
            if role[0] == "pair":
                terms += [(("z", r, site), 1), (("z", r, mirror(site)), 1)]
            else:
                terms.append((("w", r, site), 1))
        constraint(terms, 0, 1)
    for site in axis:
        terms = [(("t", r, site), 1) for r, role in enumerate(plan) if role[0] == "self"]
        if terms:
            constraint(terms, 0, 1)

    for r, role in enumerate(plan):
        count = groups[role[1]][1]
        if role[0] == "pair":
            constraint([(("z", r, s), 1) for s in off_axis], count, count)
            constraint([(("z", r, s), X[s[1]]) for s in off_axis]
                       + [(("e+", r, "x"), 1), (("e-", r, "x"), -1)], 0, 0)
            constraint([(("z", r, s), Y[s[0]]) for s in off_axis]
                       + [(("e+", r, "y"), 1), (("e-", r, "y"), -1)], 0, 0)
        else:
            constraint([(("w", r, s), 2) for s in right] + [(("t", r, s), 1) for s in axis], count, count)
            constraint([(("w", r, s), 2 * Y[s[0]]) for s in right] + [(("t", r, s), Y[s[0]]) for s in axis]
                       + [(("e+", r, "y"), 1), (("e-", r, "y"), -1)], 0, 0)

    # parity floors on the slack, so that an inexact answer is proved best at once
    for r, role in enumerate(plan):
        count = groups[role[1]][1]
        floor_y = 1 if count % 2 and rows % 2 == 0 else 0
        if role[0] == "pair":
            floor_x = 1 if count % 2 and columns % 2 == 0 else 0
            if count == 1:
                floor_x = 1 if columns % 2 == 0 else 2
            if floor_x:
                constraint([(("e+", r, "x"), 1), (("e-", r, "x"), 1)], floor_x, np.inf)
        if floor_y:
            constraint([(("e+", r, "y"), 1), (("e-", r, "y"), 1)], floor_y, np.inf)

    # a group's track in a left column, counted so that fewer tracks win
    for r, role in enumerate(plan):
        for j in left_columns:
            for i in range(rows):
                site = (i, j)
                if role[0] == "pair" and X[j] < 0:
                    constraint([(("c", role[1], j), 1), (("z", r, site), -1)], 0, np.inf)
                    constraint([(("c", role[2], j), 1), (("z", r, mirror(site)), -1)], 0, np.inf)
                elif role[0] == "self" and X[j] < 0:
                    constraint([(("c", role[1], j), 1), (("w", r, mirror(site)), -1)], 0, np.inf)
                elif role[0] == "self":
                    constraint([(("c", role[1], j), 1), (("t", r, site), -1)], 0, np.inf)

    size = len(index)
    cost = np.zeros(size)
    if slack_cap is None:
        cost[slack_start:] = 1.0
    else:
        cost[binaries:slack_start] = 1.0
        constraint([(key, 1) for key in index if key[0] in ("e+", "e-")], 0, slack_cap)
    integrality = np.ones(size)
    high = np.full(size, np.inf)
    high[:slack_start] = 1
    matrix = coo_array((values, (rows_a, cols_a)), shape=(len(lower), size))
    result = milp(cost, constraints=LinearConstraint(matrix, lower, upper), integrality=integrality,
                  bounds=Bounds(np.zeros(size), high), options={"node_limit": NODE_LIMIT})
    if result.x is None:
        return None

    chosen = result.x > 0.5
    sites = {}
    for key, k in index.items():
        if not chosen[k] or key[0] in ("c", "e+", "e-"):
            continue
        kind, r, site = key
        role = plan[r]
        if kind == "z":
            sites[site] = role[1]
            sites[mirror(site)] = role[2]
        elif kind == "w":
            sites[site] = sites[mirror(site)] = role[1]
        else:
            sites[site] = role[1]
    slack = round(sum(result.x[k] for key, k in index.items() if key[0] in ("e+", "e-")))
    return sites, slack


def nominal_pitch(side):
    s = nm(side)
    return _round_up(s + ENCLOSE + NEIGHBOUR), _round_up(s + TAB_DROP + NEIGHBOUR)


def _round_up(value, step=10):
    return -(-value // step) * step


def exact_possible(groups, rows, columns):
    """False where parity alone rules out an exact centroid for some group."""
    for role in roles(groups):
        count = groups[role[1]][1]
        if role[0] == "pair" and count == 1:
            return False
        if count % 2 and (rows % 2 == 0 or (role[0] == "pair" and columns % 2 == 0)):
            return False
    return True


def place(groups, side, columns=None):
    """Smallest core (by drawn area, then nearest to square) whose every centroid is exact.

    Where none of the first candidates is exact, the least centroid error
    among the smallest few is taken.
    """
    total = sum(count for _, count in groups)
    px, py = nominal_pitch(side)
    odd_self = any(role[0] == "self" and groups[role[1]][1] % 2 for role in roles(groups))
    candidates = []
    widths = [columns] if columns else range(1, total + 3)
    for c in widths:
        if odd_self and c % 2 == 0:
            continue
        lowest = -(-total // c)
        for r in range(lowest, max(lowest + 2, -(-(2 * total + 6) // c)) + 1):
            # a dummy in a core one site wide would leave the top-plate sheet only thin strips past its strap
            if min(r, c) == 1 and r * c > total:
                continue
            width, height = (c + 2) * px, (r + 2) * py
            candidates.append((width * height, abs(math.log(width / height)), r, c))
    candidates.sort()

    best, tried = None, 0
    for _, _, rows, cols in candidates:
        if tried == EXACT_TRIES:
            break
        if not exact_possible(groups, rows, cols):
            continue
        tried += 1
        found = solve(groups, rows, cols)
        if found is not None and found[1] == 0:
            best = (0, rows, cols, found[0])
            break
    if best is None:
        for _, _, rows, cols in candidates[:FALLBACK_TRIES]:
            found = solve(groups, rows, cols)
            if found is not None and (best is None or found[1] < best[0]):
                best = (found[1], rows, cols, found[0])
    if best is None:
        where = f" in {columns} columns" if columns else ""
        raise ValueError(f"no arrangement of {total} units fits{where}")

    slack, rows, cols, sites = best
    fewer = solve(groups, rows, cols, slack_cap=slack)
    return rows, cols, fewer[0] if fewer is not None else sites


class Shapes:
    """Boxes in nm per layer, with an optional mirror copy about x = 0."""

    def __init__(self):
        self.boxes = {}

    def add(self, layer, x1, y1, x2, y2, mirror=False):
        for value in (x1, y1, x2, y2):
            assert value % 5 == 0, (layer, x1, y1, x2, y2)
        self.boxes.setdefault(layer, []).append(kdb.Box(x1, y1, x2, y2))
        if mirror:
            self.boxes[layer].append(kdb.Box(-x2, y1, -x1, y2))

    def region(self, layer):
        return kdb.Region(self.boxes.get(layer, []))


def capcc(unit, groups, name=None, columns=None, layout="grid", width=None, strip=None, unit_file=None):
    """Common-centroid array of square cap_mim_m3_1 units in a one-unit dummy border.

    layout="column" draws the column's array instead (urbane.prims.capcol), with
    units width um across and border strips of strip um, or with the unit's
    w_cap and l_cap from the parameter file unit_file.

    Pins TOP (every top plate, met4), one pin per group in the given order
    named by the group in upper case (bottom plates, met1 bus), and DUM (the
    dummies, met3). Two consecutive groups of equal count are exact mirror
    images about the array's vertical axis, their wiring included, and a
    group without a partner is its own mirror image. The group buses under
    the array are the one place where the two groups of a pair differ,
    because a pair can never cross the axis in mirror symmetry.

    cell.info gives the unit, the pitches, the site map from the top row
    down (border included), each group's centroid error and the area.
    """
    capacitance = parse_unit(unit)
    if layout == "column":
        return column_cell(capacitance, parse_groups(groups), name, width, strip, columns, unit_file)
    if layout != "grid":
        raise ValueError(f"layout '{layout}' is neither grid nor column")
    if width is not None or strip is not None or unit_file is not None:
        raise ValueError("a rectangular unit, a unit file and border strips are drawn in the column layout only")
    side = unit_side(capacitance)
    groups = parse_groups(groups)
    if columns is not None and (isinstance(columns, bool) or not isinstance(columns, int) or columns < 1):
        raise ValueError(f"columns must be a positive whole number, got {columns!r}")
    tag = f"{capacitance:g}".replace(".", "p").replace("+", "")
    name = check_name(name or f"capcc_{tag}f_" + "_".join(f"{g}{n}" for g, n in groups))

    rows, cols, sites = place(groups, side, columns)
    canvas = Canvas(name)
    layout = Array(side, groups, rows, cols, sites)
    layout.draw(canvas)

    spice = subcircuit(name, groups, side, side, f"{capacitance:g} fF units ({side:g} um square)", "drawn")
    return Cell(name, canvas.layout, spice, canvas.pins, layout.info(capacitance))


def subcircuit(name, groups, width, length, units, how):
    """One cap_mim_m3_1 instance per unit, TOP to the group's pin, with no multiplier."""
    pins = ["TOP"] + [g.upper() for g, _ in groups] + ["DUM"]
    w, l = f"{width:g}", f"{length:g}"
    lines = [f"* {units}, groups " + " ".join(f"{g}:{n}" for g, n in groups) + f", {how} by urbane.prims.capcc",
             f".subckt {name} " + " ".join(pins)]
    for g, n in groups:
        lines += [f"X{g.upper()}_{k} TOP {g.upper()} {MODEL} W={w} L={l}" for k in range(1, n + 1)]
    lines += [".ends", ""]
    return "\n".join(lines)


def top_vias(shapes, xc, yc, width, length, mirror):
    """Up to 3 by 3 via3 from the sheet to a unit's top plate, centred on it."""
    across = max(1, min(3, (width - 2 * VIA3_CLEAR - CUT3) // TOP_VIA_PITCH + 1))
    along = max(1, min(3, (length - 2 * VIA3_CLEAR - CUT3) // TOP_VIA_PITCH + 1))
    for a in range(across):
        for b in range(along):
            x = xc + (2 * a - (across - 1)) * TOP_VIA_PITCH // 2
            y = yc + (2 * b - (along - 1)) * TOP_VIA_PITCH // 2
            shapes.add("via3", x - CUT3 // 2, y - CUT3 // 2, x + CUT3 // 2, y + CUT3 // 2, mirror)


class Array:
    """Coordinates of one array. The axis is x = 0 and the core's centre is y = 0."""

    def __init__(self, side, groups, rows, columns, sites):
        self.side = side
        self.s = nm(side)
        self.groups = groups
        self.mate = partner(groups)
        self.rows, self.columns = rows, columns
        self.sites = sites
        self.nets = [g.upper() for g, _ in groups]

        # tracks per column: groups in order, then the dummies
        self.slots = {}
        for j in range(columns):
            if 2 * j - (columns - 1) > 0:
                continue
            present = sorted({sites[(i, j)] for i in range(rows) if (i, j) in sites})
            nets = present + (["DUM"] if any((i, j) not in sites for i in range(rows)) else [])
            if 2 * j == columns - 1:
                slots = {}
                for k, net in enumerate(nets):
                    slots[net] = [0] if k == 0 else [-k * SLOT, k * SLOT]
            else:
                slots = {net: [(k * 2 - (len(nets) - 1)) * SLOT // 2] for k, net in enumerate(nets)}
            self.slots[j] = slots
        reach = max([abs(o) for slots in self.slots.values() for offsets in slots.values() for o in offsets] + [0])
        self.plate = max(self.s + 2 * ENCLOSE, 2 * reach + TAB)
        self.px = _round_up(max(self.s // 2 + self.plate // 2 + NEIGHBOUR, self.plate + PLATE_SPACE))
        self.py = _round_up(max(self.s + TAB_DROP + NEIGHBOUR, self.s + 2 * ENCLOSE + PLATE_SPACE))

    def x(self, j):
        return (2 * j - (self.columns - 1)) * self.px // 2

    def y(self, i):
        return (2 * i - (self.rows - 1)) * self.py // 2

    def net(self, i, j):
        """Group index of a core site, or DUM."""
        return self.sites.get((i, j), "DUM")

    def site_slots(self, i, j):
        """Offsets of the via2 under a core site, from the column centre."""
        return self.slots[j].get(self.net(i, j), [])

    def draw(self, canvas):
        shapes = Shapes()
        half = self.s // 2
        left = [j for j in range(-1, self.columns + 1) if 2 * j - (self.columns - 1) <= 0]

        # capm, plates, tabs and the dummies' top plate straps, left half and axis
        self.islands = []
        for j in left:
            mirror = 2 * j != self.columns - 1
            xc = self.x(j)
            for i in range(-1, self.rows + 1):
                yc = self.y(i)
                bottom = yc - half
                shapes.add("capm", xc - half, yc - half, xc + half, yc + half, mirror)
                shapes.add("met3", xc - self.plate // 2, yc - half - ENCLOSE, xc + self.plate // 2,
                           yc + half + ENCLOSE, mirror)
                core = 0 <= i < self.rows and 0 <= j < self.columns
                active = core and (i, j) in self.sites
                via2 = []
                if core:
                    via2 = self.site_slots(i, j)
                elif i == -1 and 0 <= j < self.columns:
                    via2 = self.slots[j].get("DUM", [])
                if active:
                    self.top_vias(shapes, xc, yc, mirror)
                    tab3 = None
                else:
                    tab3 = via2[0] if len(via2) == 1 else 0
                spots = via2 + ([tab3] if tab3 is not None else [])
                shapes.add("met3", xc + min(spots) - TAB // 2, bottom - TAB_DROP,
                           xc + max(spots) + TAB // 2, bottom, mirror)
                for o in via2:
                    shapes.add("via2", xc + o - CUT2 // 2, bottom - VIA2_CLEAR - CUT2, xc + o + CUT2 // 2,
                               bottom - VIA2_CLEAR, mirror)
                if tab3 is not None:
                    x_tab = xc + tab3
                    limit = half - VIA3_CLEAR - CUT3 // 2
                    x_cap = xc + max(-limit, min(limit, tab3))
                    shapes.add("via3", x_tab - CUT3 // 2, bottom - VIA2_CLEAR - CUT3, x_tab + CUT3 // 2,
                               bottom - VIA2_CLEAR, mirror)
                    shapes.add("via3", x_cap - CUT3 // 2, bottom + VIA3_CLEAR, x_cap + CUT3 // 2,
                               bottom + VIA3_CLEAR + CUT3, mirror)
                    island = (min(x_tab, x_cap) - CUT3 // 2 - M4_ENCLOSE, bottom - VIA2_CLEAR - CUT3 - M4_ENCLOSE,
                              max(x_tab, x_cap) + CUT3 // 2 + M4_ENCLOSE, bottom + VIA3_CLEAR + CUT3 + M4_ENCLOSE)
                    shapes.add("met4", *island, mirror)
                    if core:
                        self.islands.append((island, mirror))

        # the border's bottom plates are one ring
        x_edge = self.x(self.columns) + self.plate // 2
        y_low, y_high = self.y(-1), self.y(self.rows)
        plate_half = half + ENCLOSE
        shapes.add("met3", -x_edge, y_high - plate_half, x_edge, y_high + plate_half)
        shapes.add("met3", -x_edge, y_low - plate_half, x_edge, y_low + plate_half)
        shapes.add("met3", -x_edge, y_low, -x_edge + self.plate, y_high, True)

        # tracks down to the buses, or for dummies to the bottom border. The buses are kept out of
        # Magic's side halo round the top-plate sheet, or the extracted pairs differ by about 0.02 fF.
        sheet_bottom = self.y(0) - half - SHEET_MARGIN
        self.zone_top = min(y_low - half - TAB_DROP - ZONE_GAP, sheet_bottom - EXTRACT_HALO)
        buses = {g: self.zone_top - g * BUS_PITCH for g in range(len(self.groups))}
        tracks = []
        for j, slots in self.slots.items():
            for net, offsets in slots.items():
                top = max(i for i in range(self.rows) if self.net(i, j) == net)
                top_y = self.y(top) - half - VIA2_CLEAR + TRACK_END
                for o in offsets:
                    tracks.append((self.x(j) + o, net, top_y))
                    if 2 * j != self.columns - 1:
                        mate = net if net == "DUM" else self.mate[net]
                        tracks.append((-(self.x(j) + o), mate, top_y))
        spans = {}
        for x, net, top_y in tracks:
            if net == "DUM":
                low = y_low - half - VIA2_CLEAR - CUT2 - TRACK_END
            else:
                low = buses[net] - BUS
                spans.setdefault(net, []).append(x)
                centre = buses[net] - BUS // 2
                shapes.add("via", x - CUT1 // 2, centre - CUT1 // 2, x + CUT1 // 2, centre + CUT1 // 2)
            shapes.add("met2", x - TRACK // 2, low, x + TRACK // 2, top_y)
        self.buses = []
        for g in range(len(self.groups)):
            xs = spans[g]
            self.buses.append((min(xs) - TRACK // 2, buses[g] - BUS, max(xs) + TRACK // 2, buses[g]))
            shapes.add("met1", *self.buses[g])

        # one met4 sheet over the core, open round each dummy strap
        outline = (self.x(0) - half - SHEET_MARGIN, sheet_bottom, -(self.x(0) - half - SHEET_MARGIN),
                   self.y(self.rows - 1) + half + SHEET_MARGIN)
        sheet = kdb.Region(kdb.Box(*outline))
        for island, mirror in self.islands:
            hole = [island[0] - WIDE_SPACE, island[1] - WIDE_SPACE, island[2] + WIDE_SPACE, island[3] + WIDE_SPACE]
            # Magic's met4.5a halo bands on the two sides of a narrower hole would come closer than 0.4 um
            widen = _round_up(max(0, HOLE - (hole[2] - hole[0]))) // 2
            hole[0], hole[2] = hole[0] - widen, hole[2] + widen
            # a hole that would leave a sliver at the sheet's edge opens through it
            for k in (0, 1):
                if hole[k] - outline[k] < 2 * WIDE_SPACE:
                    hole[k] = outline[k] - SLOT
                if outline[k + 2] - hole[k + 2] < 2 * WIDE_SPACE:
                    hole[k + 2] = outline[k + 2] + SLOT
            sheet -= kdb.Region(kdb.Box(*hole))
            if mirror:
                sheet -= kdb.Region(kdb.Box(-hole[2], hole[1], -hole[0], hole[3]))
        sheet.merge()
        if sheet.count() != 1:
            raise ValueError("the dummies split the top-plate sheet; give the array more columns")

        for layer in ("capm", "via", "via2", "via3"):
            canvas.cell.shapes(canvas.index(layer)).insert(shapes.region(layer))
        for layer in ("met1", "met2", "met3"):
            canvas.cell.shapes(canvas.index(layer)).insert(shapes.region(layer).merged())
        canvas.cell.shapes(canvas.index("met4")).insert((shapes.region("met4") + sheet).merged())

        # pins: TOP and DUM on the axis, the groups on their buses
        um = lambda *values: [value * tech.DBU for value in values]
        axis = (self.columns - 1) // 2 if self.columns % 2 else None
        heights = [self.y(i) for i in reversed(range(self.rows)) if (i, axis) in self.sites]
        heights += [self.y(i) for i in reversed(range(self.rows))]
        heights += [(self.y(i) + self.y(i + 1)) // 10 * 5 for i in reversed(range(self.rows - 1))]
        heights.append(outline[3] - PIN // 2)
        for height in heights:
            box = kdb.Box(-PIN // 2, height - PIN // 2, PIN // 2, height + PIN // 2)
            if (kdb.Region(box) - sheet).is_empty():
                break
        else:
            raise ValueError("no room for the TOP pin on the sheet")
        canvas.pin("TOP", "met4", *um(box.left, box.bottom, box.right, box.top))
        for net, bus in zip(self.nets, self.buses):
            canvas.pin(net, "met1", *um(*bus))
        canvas.pin("DUM", "met3", *um(-PIN // 2, y_high - PIN // 2, PIN // 2, y_high + PIN // 2))
        self.bbox = canvas.bbox("met1", "met2", "met3", "met4", "capm")

    def top_vias(self, shapes, xc, yc, mirror):
        top_vias(shapes, xc, yc, self.s, self.s, mirror)

    def info(self, capacitance):
        grid = []
        for i in range(self.rows, -2, -1):
            grid.append([self.groups[self.sites[(i, j)]][0] if (i, j) in self.sites else "dummy"
                         for j in range(-1, self.columns + 1)])
        errors = {}
        for g, (group, _) in enumerate(self.groups):
            points = [(self.x(j), self.y(i)) for (i, j), k in self.sites.items() if k == g]
            cx = sum(p[0] for p in points) / len(points) * tech.DBU
            cy = sum(p[1] for p in points) / len(points) * tech.DBU
            errors[group] = round(math.hypot(cx, cy), 6)
        x1, y1, x2, y2 = self.bbox
        units = sum(n for _, n in self.groups)
        return {
            "unit_fF": round(unit_capacitance(self.side), 4),
            "side_um": self.side,
            "pitch_x_um": round(self.px * tech.DBU, 3),
            "pitch_y_um": round(self.py * tech.DBU, 3),
            "rows": self.rows + 2,
            "columns": self.columns + 2,
            "core_rows": self.rows,
            "core_columns": self.columns,
            "sites": grid,
            "units": units,
            "dummies": (self.rows + 2) * (self.columns + 2) - units,
            "centroid_error_um": errors,
            "width_um": round(x2 - x1, 3),
            "height_um": round(y2 - y1, 3),
            "area_um2": round((x2 - x1) * (y2 - y1), 3),
            "bus_zone_top_um": round(self.zone_top * tech.DBU, 3),
        }


def column_cell(capacitance, groups, name, width, strip, columns, unit_file=None):
    """The column layout: see urbane.prims.capcol."""
    from urbane.prims import capcol
    from urbane.prims.abut import side_clearance

    if columns is not None:
        raise ValueError("the column layout has three columns, so --columns is not taken")
    if unit_file is not None and width is not None:
        raise ValueError("give the unit's width or a unit file, not both")
    if unit_file is not None:
        width, length = capcol.unit_from_file(unit_file, capacitance)
        source = f" from {unit_file}"
    else:
        width = unit_side(capacitance) if width is None else width
        source = ""
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
        raise ValueError(f"unit width {width!r} is not a number of um")
    if width > MAX_SIDE:
        raise ValueError(f"a unit width of {width:g} um is over the {MAX_SIDE:g} um that the array is drawn for")
    length = capcol.unit_length(capacitance, width)
    strip = capcol.check_strip(R["capm.1"] if strip is None else strip)
    tag = f"{capacitance:g}".replace(".", "p").replace("+", "")
    name = check_name(name or f"capcol_{tag}f_" + "_".join(f"{g}{n}" for g, n in groups))

    canvas = Canvas(name)
    layout = capcol.ColumnArray(width, length, strip, groups)
    layout.draw(canvas)
    crowded = side_clearance(canvas.layout, canvas.cell)
    if crowded:
        raise ValueError("the column array cannot abut a copy of itself: " + "; ".join(map(str, crowded[:4])))

    spice = subcircuit(name, groups, width, length,
                       f"{capacitance:g} fF units ({width:g} um by {length:g} um{source})", "column layout drawn")
    return Cell(name, canvas.layout, spice, canvas.pins, layout.info(capacitance))
