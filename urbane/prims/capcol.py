"""The column layout of a capacitor array: paired groups in two mirrored columns, one unit on the axis."""

import math

import klayout.db as kdb

from urbane import tech
from urbane.netlist import read_params
from urbane.prims.capcc import (AREA_CAP, CUT2, CUT3, EDGE_GROWTH, ENCLOSE, M4_ENCLOSE, NEIGHBOUR, PIN,
                                TAB_DROP, TAB_ENCLOSE, VIA2_CLEAR, VIA3_CLEAR, Shapes, nm, roles, top_vias,
                                unit_capacitance)

R = tech.RULES

LANE = nm(R["m2.1"])
LANE_SPACE = nm(R["m2.2"])
LANE_PITCH = 2 * (LANE + LANE_SPACE)
# the dummy cover reaches at least this far past the outermost lane, which runs beside the top strip only,
# and this far below the last shield's tie
COVER_MARGIN = 170
COVER_END = 450
# Magic couples edges less than its sidehalo of 8 um apart, so the two columns' plates stay a grid step
# further apart than that and no net of side a couples to one of side b
SIDE_GAP = 8020
# a strip's capm keeps half its spacing from the side edge, where the next column's strip faces it
CAPM_EDGE = nm(R["capm.2a"]) // 2
# via2 in met2 with 0.085 um on two adjacent sides
PAD_LONG = CUT2 + 2 * nm(R["via2.4a"])
PAD_SHORT = CUT2 + 2 * nm(R["via2.4"])
TRACK_F = CUT2 + 2 * nm(R["via2.4a"])
SPINE = 1000
NECK = 1000
# the bar joining the columns to the axis unit clears the dummy blocks beside it
BAR_LOW = 550
BAR = 600
# past this pitch a lane's coupling to its neighbours no longer falls much
MAX_PITCH = 1120
LEG = 600
LEG_GAP = 700
LENGTH_STEP = 0.01
# the unit's width and length in the column schematic's parameter file
UNIT_PARAMS = ("w_cap", "l_cap")


def unit_length(capacitance, width):
    """Length in um of a unit width um wide, by the model's area term, rounded to 10 nm."""
    if width < R["capm.1"] - 1e-9:
        raise ValueError(f"a unit width of {width:g} um is under the capm minimum width of {R['capm.1']:g} um")
    if abs(width / LENGTH_STEP - round(width / LENGTH_STEP)) > 1e-6:
        raise ValueError(f"a unit width of {width:g} um is not on the 10 nm grid that keeps the axis unit centred")
    raw = capacitance / (AREA_CAP * (width + EDGE_GROWTH)) - EDGE_GROWTH
    length = round(round(raw / LENGTH_STEP) * LENGTH_STEP, 6)
    if length < R["capm.1"] - 1e-9:
        raise ValueError(f"a {capacitance:g} fF unit {width:g} um wide would be {raw:.3f} um long, under the capm "
                         f"minimum width of {R['capm.1']:g} um; no aspect at that width gives the capacitance")
    return length


def unit_from_file(path, capacitance):
    """Width and length in um of the unit that a parameter file sets as w_cap and l_cap.

    The length must be the one that unit_length gives for the capacitance at that width.
    """
    params = read_params(path)
    missing = [name for name in UNIT_PARAMS if name not in params]
    if missing:
        raise ValueError(f"{path}: no .param {' or '.join(missing)} for the unit capacitor")
    width, length = (params[name] for name in UNIT_PARAMS)
    try:
        expected = unit_length(capacitance, width)
    except ValueError as error:
        raise ValueError(f"{path}: w_cap = {width:g}: {error}") from None
    if abs(length - expected) > 1e-6:
        raise ValueError(f"{path}: l_cap = {length:g} um with w_cap = {width:g} um gives "
                         f"{unit_capacitance(width, length):.3f} fF by the model's area term, but a "
                         f"{capacitance:g} fF unit {width:g} um wide is {expected:g} um long on the 10 nm grid")
    return width, length


def check_strip(strip):
    if isinstance(strip, bool) or not isinstance(strip, (int, float)) or not math.isfinite(strip):
        raise ValueError(f"strip width {strip!r} is not a number of um")
    if strip < R["capm.1"] - 1e-9:
        raise ValueError(f"a border strip of {strip:g} um is narrower than the capm minimum width of "
                         f"{R['capm.1']:g} um")
    if nm(strip) % 10:
        raise ValueError(f"a border strip of {strip:g} um is not on the 10 nm grid")
    return strip


def column_plan(groups):
    """Pairs stacked from the pixel side and the one unpaired unit on the axis below them."""
    pairs, axis = [], []
    for role in roles(groups):
        if role[0] == "pair":
            pairs.append((role[1], role[2]))
        else:
            axis.append(role[1])
    if len(axis) != 1 or groups[axis[0]][1] != 1:
        found = ", ".join(f"{groups[k][0]}:{groups[k][1]}" for k in axis) or "none"
        raise ValueError("the column layout takes pairs of equal groups (a then b) and exactly one unpaired "
                         f"group of one unit for the axis, but the unpaired groups are {found}")
    if not pairs:
        raise ValueError("the column layout needs at least one pair of groups")
    return pairs, axis[0]


class ColumnArray:
    """Coordinates in nm. The axis is x = 0 and the first row's centre is y = 0, rows going down.

    Side a is the left column and side b its mirror image. Each unit's via2
    tab sits on its upper inner corner. A group's top unit reaches its lane
    under the middle column by a met2 stub in the row gap, and its lower
    units join the top one under their own plates. A met3 cover on DUM
    shields the lanes from above and a met2 shield on DUM runs between
    every two lanes. The top-plate sheet is cut over the middle column, so
    the lanes and the cover see TOP only at their edges.
    """

    def __init__(self, width, length, strip, groups):
        self.w, self.l, self.strip = nm(width), nm(length), nm(strip)
        self.groups = groups
        self.pairs, self.axis_group = column_plan(groups)
        self.count = [groups[a][1] for a, _ in self.pairs]
        self.rows = sum(self.count)
        self.first = [sum(self.count[:p]) for p in range(len(self.pairs))]
        self.last = [self.first[p] + self.count[p] - 1 for p in range(len(self.pairs))]

        self.gap_y = TAB_DROP + NEIGHBOUR
        self.py = self.l + self.gap_y
        pairs = len(self.pairs)
        self.lane_half = (2 * pairs - 1) * LANE_PITCH // 2 + LANE // 2
        # the middle column is at least as wide as the axis unit, so that the dummy strip above it fits, and
        # holds the columns' plates SIDE_GAP apart
        self.cover = max(self.lane_half + COVER_MARGIN, self.w // 2 + ENCLOSE, SIDE_GAP // 2 - NEIGHBOUR + ENCLOSE)
        self.xa = -(self.w // 2 + NEIGHBOUR + self.cover)
        self.edge = -self.xa + self.w // 2 + ENCLOSE + NEIGHBOUR + self.strip + CAPM_EDGE
        # the leg overlaps the axis unit's sheet and keeps met4 spacing from the strap on the axis
        self.leg = max(CUT3 // 2 + M4_ENCLOSE + nm(R["m4.2"]), min(LEG_GAP, self.w // 2 + ENCLOSE - LEG // 4))

    # rows 0 .. rows - 1 hold the pairs, row `rows` the axis unit
    def y(self, row):
        return -row * self.py

    def top(self, row):
        return self.y(row) + self.l // 2

    def bottom(self, row):
        return self.y(row) - self.l // 2

    def line_x(self, m, band):
        """x of the m-th met2 line out from the axis (odd m a lane, even m a shield) in a band of rows.

        Band -1 runs from the pixel edge to the centre of the first pair's top row, and band k from
        there down to the centre of pair k + 1's top row, below which lane k and the shield outside
        lane k + 1 have ended. The lines left spread wider in each lower band, keeping their order.
        """
        return -m * self.pitch[band]

    def lane(self, p):
        """x of lane p where its group's stub meets it."""
        return self.line_x(2 * (len(self.pairs) - 1 - p) + 1, p - 1)

    def pitches(self):
        pairs = len(self.pairs)
        pitch = {band: LANE_PITCH // 2 for band in range(-1, pairs - 1)}
        reach = self.lane_half - LANE // 2 - LANE_PITCH // 2
        for band in range(pairs - 1):
            lines = 2 * (pairs - 1 - band) - 1
            pitch[band] = max(LANE_PITCH // 2, min(reach, lines * MAX_PITCH) // lines // 10 * 10)
        # the steps of a band's lines must fit above the next group's stub, or the lines keep the top pitch
        for band in range(pairs - 1):
            lowest = self.jog_y(band, 2 * (pairs - 1 - band) - 2) - LANE // 2
            stub = self.top(self.first[band + 1]) + VIA2_CLEAR + CUT2 + nm(R["via2.4a"])
            if lowest - stub < LANE_SPACE:
                return {band: LANE_PITCH // 2 for band in range(-1, pairs - 1)}
        return pitch

    def jog_y(self, band, j):
        """Centre of the step of the j-th line from outside, just below the tie of the shield that ends there."""
        return self.tie_height(band) - PAD_LONG // 2 - LANE_SPACE - LANE // 2 - j * 2 * LANE

    def draw_line(self, shapes, m, last_band, end):
        """One lane or shield of side a and its mirror, from the pixel edge down to end, stepping at each band."""
        pairs = len(self.pairs)
        high = self.y_top
        for band in range(-1, last_band + 1):
            x = self.line_x(m, band)
            if band == last_band:
                shapes.add("met2", x - LANE // 2, end, x + LANE // 2, high, m > 0)
                break
            step = self.jog_y(band + 1, 2 * (pairs - 1 - (band + 1)) - 1 - m)
            below = self.line_x(m, band + 1)
            shapes.add("met2", x - LANE // 2, step - LANE // 2, x + LANE // 2, high, m > 0)
            shapes.add("met2", min(x, below) - LANE // 2, step - LANE // 2, max(x, below) + LANE // 2,
                       step + LANE // 2, m > 0)
            high = step + LANE // 2

    def tie_height(self, p):
        """y of the via2 that ties shield p to the cover: its row's centre, or clear of the dummy strip below."""
        row = self.first[p]
        centre = self.y(row)
        if row != self.rows - 1:
            return centre
        # the stub of the row, with the lanes beside it, must stay a spacing above the pad
        highest = self.top(row) + VIA2_CLEAR - nm(R["via2.4a"]) - LANE_SPACE - PAD_LONG // 2
        lowest = self.bottom(row) + self.strip + VIA2_CLEAR + CUT2 // 2
        if lowest > highest:
            raise ValueError(f"a unit {self.l * tech.DBU:g} um long leaves no room for the shield's tie beside "
                             "the dummy strip above the axis unit when the last group has one unit; give that "
                             "group more units or the unit more length")
        return min(max(centre, lowest), highest)

    def pair_of_row(self, row):
        for p in range(len(self.pairs)):
            if self.first[p] <= row <= self.last[p]:
                return p
        return None

    def draw(self, canvas):
        shapes = Shapes()
        self.pitch = self.pitches()
        w2, l2 = self.w // 2, self.l // 2
        xa = self.xa
        axis_row = self.rows
        y_strip_top = self.top(0) + self.gap_y
        y_strip_bottom = self.bottom(axis_row) - self.gap_y
        self.y_top = y_strip_top + self.strip + ENCLOSE + PIN
        island_drop = CUT3 + VIA3_CLEAR + TAB_ENCLOSE
        self.y_bottom = y_strip_bottom - self.strip - ENCLOSE - island_drop - PIN

        # input units, left column, mirrored onto the right
        tab_x = xa + w2 + ENCLOSE - TAB_ENCLOSE - CUT2 // 2
        for row in range(self.rows):
            yc, top = self.y(row), self.top(row)
            shapes.add("capm", xa - w2, yc - l2, xa + w2, yc + l2, True)
            shapes.add("met3", xa - w2 - ENCLOSE, yc - l2 - ENCLOSE, xa + w2 + ENCLOSE, yc + l2 + ENCLOSE, True)
            self.top_vias(shapes, xa, yc, True)
            shapes.add("met3", tab_x - CUT2 // 2 - TAB_ENCLOSE, top, xa + w2 + ENCLOSE, top + TAB_DROP, True)
            shapes.add("via2", tab_x - CUT2 // 2, top + VIA2_CLEAR, tab_x + CUT2 // 2, top + VIA2_CLEAR + CUT2, True)
            p = self.pair_of_row(row)
            stub_low = top + VIA2_CLEAR - nm(R["via2.4a"])
            stub_high = top + VIA2_CLEAR + CUT2 + nm(R["via2.4a"])
            reach = CUT2 // 2 + nm(R["via2.4a"])
            if row == self.first[p]:
                shapes.add("met2", min(tab_x - reach, self.lane(p) - LANE // 2), stub_low,
                           max(tab_x + reach, self.lane(p) + LANE // 2), stub_high, True)
            else:
                # a group's lower units join its top unit under their own plates
                shapes.add("met2", tab_x - reach, stub_low, tab_x + reach, self.top(row - 1) + VIA2_CLEAR, True)

        # lanes up to the pixel edge, and the shields between them
        pairs = len(self.pairs)
        for p in range(pairs):
            low = self.top(self.first[p]) + VIA2_CLEAR - nm(R["via2.4a"])
            self.draw_line(shapes, 2 * (pairs - 1 - p) + 1, p - 1, low)
        for p in range(pairs):
            end = self.tie_height(p)
            last = p == pairs - 1
            self.draw_line(shapes, 2 * (pairs - 1 - p), p - 1, end)
            x = self.line_x(2 * (pairs - 1 - p), p - 1)
            # the shield's tie to the cover widens into its outer lane, which is empty below its stub
            if last:
                pad = (-PAD_SHORT // 2, end - PAD_LONG // 2, PAD_SHORT // 2, end + PAD_LONG // 2)
            else:
                pad = (x + LANE // 2 - PAD_SHORT, end - PAD_LONG // 2, x + LANE // 2, end + PAD_LONG // 2)
            shapes.add("met2", *pad, not last)
            cx, cy = (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2
            shapes.add("via2", cx - CUT2 // 2, cy - CUT2 // 2, cx + CUT2 // 2, cy + CUT2 // 2, not last)

        # dummy cover over the lanes, and below them a narrow spine down to the dummy strip above the axis unit
        self.cover_low = self.tie_height(len(self.pairs) - 1) - PAD_LONG // 2 - COVER_END
        strip_top = self.bottom(self.rows - 1) + self.strip
        if self.cover_low - strip_top < NEIGHBOUR + ENCLOSE:
            # too near the dummy strip's capm for unrelated met3, so the cover becomes part of its plate
            self.cover_low = min(self.cover_low, strip_top)
        shapes.add("met3", -self.cover, self.cover_low, self.cover, y_strip_top + self.strip + ENCLOSE)
        shapes.add("met3", -SPINE // 2, self.bottom(self.rows - 1), SPINE // 2, self.cover_low)
        shapes.add("met3", -w2 - ENCLOSE, self.bottom(self.rows - 1) - ENCLOSE, w2 + ENCLOSE,
                   self.bottom(self.rows - 1) + self.strip + ENCLOSE)
        y0 = self.bottom(self.rows - 1)
        shapes.add("capm", -w2, y0, w2, y0 + self.strip)
        self.tie(shapes, 0, y0 + self.strip // 2, 0, y0 + self.strip + VIA3_CLEAR + CUT3 // 2, False)

        # the axis unit, its tab below, and its track down to the OTA edge
        yc, bottom = self.y(axis_row), self.bottom(axis_row)
        shapes.add("capm", -w2, yc - l2, w2, yc + l2)
        shapes.add("met3", -w2 - ENCLOSE, yc - l2 - ENCLOSE, w2 + ENCLOSE, yc + l2 + ENCLOSE)
        self.top_vias(shapes, 0, yc, False)
        shapes.add("met3", -CUT2 // 2 - TAB_ENCLOSE, bottom - TAB_DROP, CUT2 // 2 + TAB_ENCLOSE, bottom)
        shapes.add("via2", -CUT2 // 2, bottom - VIA2_CLEAR - CUT2, CUT2 // 2, bottom - VIA2_CLEAR)
        # F steps across to the side away from TOP's leg before it leaves, so OUT and the summing node leave apart
        self.x_f = self.leg + LEG // 2
        step = bottom - VIA2_CLEAR - CUT2 - nm(R["via2.4a"])
        shapes.add("met2", -TRACK_F // 2, step, TRACK_F // 2, bottom - VIA2_CLEAR + nm(R["via2.4a"]))
        shapes.add("met2", -TRACK_F // 2, step - TRACK_F, self.x_f + TRACK_F // 2, step)
        shapes.add("met2", self.x_f - TRACK_F // 2, self.y_bottom, self.x_f + TRACK_F // 2, step)

        # border: strips beside every input row, one above the array and one below the axis unit
        x_strip = -self.edge + CAPM_EDGE
        shapes.add("met3", -self.edge, self.y_bottom + PIN + island_drop, x_strip + self.strip + ENCLOSE,
                   y_strip_top + self.strip + ENCLOSE, True)
        for row in range(self.rows):
            y1, y2 = self.bottom(row), self.top(row)
            shapes.add("capm", x_strip, y1, x_strip + self.strip, y2, True)
            xc = x_strip + self.strip // 2
            self.tie(shapes, xc, y1 + VIA3_CLEAR + CUT3 // 2, xc, y1 - VIA3_CLEAR - CUT3 // 2, True)
        shapes.add("met3", -self.edge, y_strip_top - ENCLOSE, self.edge, y_strip_top + self.strip + ENCLOSE)
        for x in (xa,):
            shapes.add("capm", x - w2, y_strip_top, x + w2, y_strip_top + self.strip, True)
            self.tie(shapes, x + w2 - VIA3_CLEAR - CUT3 // 2, y_strip_top + self.strip // 2,
                     x + w2 + VIA3_CLEAR + CUT3 // 2, y_strip_top + self.strip // 2, True)
        shapes.add("met3", -self.edge, y_strip_bottom - self.strip - ENCLOSE, self.edge, y_strip_bottom + ENCLOSE)
        shapes.add("capm", -w2, y_strip_bottom - self.strip, w2, y_strip_bottom)
        low = y_strip_bottom - self.strip - VIA3_CLEAR - CUT3 // 2
        shapes.add("met3", -CUT3 // 2 - TAB_ENCLOSE, low - CUT3 // 2 - TAB_ENCLOSE, CUT3 // 2 + TAB_ENCLOSE,
                   y_strip_bottom - self.strip)
        self.tie(shapes, 0, y_strip_bottom - self.strip // 2, 0, low, False)

        # dummy blocks beside the axis unit, joined to the border
        block_top = self.bottom(self.rows - 1) - NEIGHBOUR
        shapes.add("met3", -self.edge, y_strip_bottom, -(w2 + NEIGHBOUR), block_top, True)

        # top-plate sheet: the two columns, the axis unit, a bar joining them and a leg to the OTA edge
        # the sheet keeps to the plates, with narrow necks across the row gaps, to spare the summing node
        sheet = []
        for row in range(self.rows):
            sheet.append((xa - w2 - ENCLOSE, self.bottom(row) - ENCLOSE, xa + w2 + ENCLOSE, self.top(row) + ENCLOSE))
            low = self.top(row + 1) + ENCLOSE if row + 1 < self.rows else self.top(axis_row) + BAR_LOW
            sheet.append((xa - NECK // 2, low, xa + NECK // 2, self.bottom(row) - ENCLOSE))
        sheet = [box for box in sheet] + [(-b[2], b[1], -b[0], b[3]) for b in sheet]
        bar = (self.top(axis_row) + BAR_LOW, self.top(axis_row) + BAR_LOW + BAR)
        sheet += [
            (-w2 - ENCLOSE, bottom - ENCLOSE, w2 + ENCLOSE, self.top(axis_row) + ENCLOSE),
            (-NECK // 2, self.top(axis_row) + ENCLOSE, NECK // 2, bar[1]),
            (xa - NECK // 2, bar[0], -(xa - NECK // 2), bar[1]),
            (-self.leg - LEG, self.y_bottom, -self.leg, bottom - ENCLOSE),
        ]
        if self.leg + LEG > w2 + ENCLOSE:
            # a narrow axis unit gets a foot out to its leg
            sheet.append((-self.leg - LEG, bottom - ENCLOSE - LEG, 0, bottom - ENCLOSE))
        self.sheet = kdb.Region()
        for box in sheet:
            self.sheet.insert(kdb.Box(*box))
        self.sheet.merge()
        if self.sheet.count() != 1:
            raise ValueError("the top-plate sheet is not one piece")

        for layer in ("capm", "via2", "via3"):
            canvas.cell.shapes(canvas.index(layer)).insert(shapes.region(layer))
        for layer in ("met2", "met3"):
            canvas.cell.shapes(canvas.index(layer)).insert(shapes.region(layer).merged())
        canvas.cell.shapes(canvas.index("met4")).insert((shapes.region("met4") + self.sheet).merged())

        # pins: groups at the pixel edge, TOP and F at the OTA edge, DUM on the top strip
        um = lambda *values: [value * tech.DBU for value in values]
        boxes = {self.axis_group: (self.x_f - TRACK_F // 2, self.y_bottom, self.x_f + TRACK_F // 2,
                                   self.y_bottom + PIN)}
        for p, (a, b) in enumerate(self.pairs):
            x = self.line_x(2 * (len(self.pairs) - 1 - p) + 1, -1)
            for k, sign in ((a, 1), (b, -1)):
                boxes[k] = (sign * x - LANE // 2, self.y_top - PIN, sign * x + LANE // 2, self.y_top)
        canvas.pin("TOP", "met4", *um(-self.leg - LEG, self.y_bottom, -self.leg, self.y_bottom + PIN))
        for k, (group, _) in enumerate(self.groups):
            canvas.pin(group.upper(), "met2", *um(*boxes[k]))
        y_dum = y_strip_top + self.strip // 2
        canvas.pin("DUM", "met3", *um(-self.edge + ENCLOSE, y_dum - PIN // 2, -self.edge + ENCLOSE + PIN,
                                      y_dum + PIN // 2))
        self.bbox = canvas.bbox("met2", "met3", "met4", "capm")

    def tie(self, shapes, x_cap, y_cap, x_plate, y_plate, mirror):
        """A dummy's top plate strapped to its bottom plate: via3 on capm, via3 on met3, met4 between."""
        half = CUT3 // 2
        for x, y in ((x_cap, y_cap), (x_plate, y_plate)):
            shapes.add("via3", x - half, y - half, x + half, y + half, mirror)
        reach = half + M4_ENCLOSE
        shapes.add("met4", min(x_cap, x_plate) - reach, min(y_cap, y_plate) - reach,
                   max(x_cap, x_plate) + reach, max(y_cap, y_plate) + reach, mirror)

    def top_vias(self, shapes, xc, yc, mirror):
        top_vias(shapes, xc, yc, self.w, self.l, mirror)

    def middle(self, row):
        if row == self.rows - 1:
            return "dummy strip"
        return "cover" if row <= self.first[-1] else "spine"

    def sites(self):
        """Names from the pixel side down: left column, middle column, right column."""
        grid = [["strip", "strip", "strip"]]
        for row in range(self.rows):
            a, b = self.pairs[self.pair_of_row(row)]
            grid.append([self.groups[a][0], self.middle(row), self.groups[b][0]])
        grid.append(["dummy block", self.groups[self.axis_group][0], "dummy block"])
        grid.append(["strip", "strip", "strip"])
        return grid

    def neighbours(self):
        """What each unit faces across a plate gap, outer and inner side, above and below, from the top."""
        names = [(self.groups[a][0], self.groups[b][0]) for a, b in self.pairs]
        out = {}
        for row in range(self.rows):
            p = self.pair_of_row(row)
            above = names[self.pair_of_row(row - 1)] if row else ("strip", "strip")
            below = names[self.pair_of_row(row + 1)] if row + 1 < self.rows else ("dummy block", "dummy block")
            inner = "cover" if row <= self.first[-1] else "open"
            for side in (0, 1):
                out.setdefault(names[p][side], []).append(
                    {"outer": "strip", "inner": inner, "above": above[side], "below": below[side]})
        out[self.groups[self.axis_group][0]] = [{"outer": "dummy block", "inner": "dummy block",
                                                  "above": "dummy strip", "below": "strip"}]
        return out

    def info(self, capacitance):
        x1, y1, x2, y2 = self.bbox
        units = sum(n for _, n in self.groups)
        return {
            "unit_fF": round(AREA_CAP * (self.w * tech.DBU + EDGE_GROWTH) * (self.l * tech.DBU + EDGE_GROWTH), 4),
            "width_of_unit_um": round(self.w * tech.DBU, 3),
            "length_of_unit_um": round(self.l * tech.DBU, 3),
            "strip_um": round(self.strip * tech.DBU, 3),
            "pitch_x_um": round((-self.xa) * tech.DBU, 3),
            "side_gap_um": round(2 * (NEIGHBOUR + self.cover - ENCLOSE) * tech.DBU, 3),
            "pitch_y_um": round(self.py * tech.DBU, 3),
            "rows": self.rows + 1,
            "units": units,
            "sites": self.sites(),
            "neighbours": self.neighbours(),
            "lanes_um": [round(self.line_x(2 * (len(self.pairs) - 1 - p) + 1, -1) * tech.DBU, 3)
                         for p in range(len(self.pairs))],
            "cover_low_um": round(self.cover_low * tech.DBU, 3),
            "dummy_strip_top_um": round((self.bottom(self.rows - 1) + self.strip) * tech.DBU, 3),
            "pitches_um": [round(self.pitch[band] * tech.DBU, 3) for band in sorted(self.pitch)],
            "width_um": round(x2 - x1, 3),
            "height_um": round(y2 - y1, 3),
            "area_um2": round((x2 - x1) * (y2 - y1), 3),
        }
