"""Multi-finger MOS devices on one diffusion strip."""

import math
import re
from dataclasses import dataclass

from urbane import tech
from urbane.prims.cell import Canvas, Cell

R = tech.RULES

CONTACT = R["licon.1"]
CONTACT_PITCH = R["ct.1"] + R["ct.2"]
GATE_SPACE = 0.08
DIFF_END = R["licon.5c"]
METAL_STRIP = R["via.1a"] + 2 * R["via.5a"]
BUS = R["via.1a"] + 2 * R["m2.5"]
BUS_PITCH = BUS + 0.18
POLY_BAR_GAP = 0.30
POLY_BAR = CONTACT + 2 * R["licon.8a"]
SOURCE_BAR = (-0.62, -0.30)
TAP_CONTACT_Y = -1.0
PAD_LEFT = -0.74
PAD_RIGHT = -0.42
MARKER_MARGIN = 0.20


@dataclass
class Row:
    """Coordinates of a drawn finger row, for the routing that follows."""

    w: float
    l: float
    pitch: float
    centres: list           # x of each source/drain contact column
    gates: list             # (x1, x2) of each gate
    contact_y: list         # y of the contacts in a column
    left: float
    right: float

    def strip(self):
        return (self.contact_y[0] - CONTACT / 2 - R["m1.5"], self.contact_y[-1] + CONTACT / 2 + R["m1.5"])


def check_size(device, w, l, fingers=1):
    dev = tech.device(device)
    for label, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{label} must be a number of micrometres, got {value!r}")
    if w < dev.min_w - 1e-9:
        raise ValueError(f"w = {w} um is under the minimum of {dev.min_w} um for {device}")
    if l < dev.min_l - 1e-9:
        raise ValueError(f"l = {l} um is under the minimum of {dev.min_l} um for {device}")
    if abs(tech.snap(w) - w) > 1e-9 or abs(tech.snap(l) - l) > 1e-9:
        raise ValueError(f"w and l must lie on the {tech.GRID} um grid, got w = {w}, l = {l}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"fingers must be a positive whole number, got {fingers!r}")
    return dev


def check_name(name):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name or ""):
        raise ValueError(f"cell name '{name}' is not a plain identifier")
    return name


def draw_row(canvas, dev, w, l, count):
    """Diffusion, gates, source/drain contacts up to met1 strips, and implants."""
    pitch = tech.snap(l + CONTACT + 2 * GATE_SPACE)
    first = DIFF_END + CONTACT / 2
    centres = [tech.snap(first + k * pitch) for k in range(count + 1)]
    gates = [(tech.snap(x + CONTACT / 2 + GATE_SPACE), tech.snap(x + CONTACT / 2 + GATE_SPACE + l)) for x in centres[:-1]]
    left, right = 0.0, tech.snap(centres[-1] + CONTACT / 2 + DIFF_END)

    canvas.box("diff", left, 0, right, w)
    rows = max(1, int((w - 2 * DIFF_END - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    contact_y = [tech.snap(w / 2 + (i - (rows - 1) / 2) * CONTACT_PITCH) for i in range(rows)]

    for x in centres:
        for y in contact_y:
            canvas.box("licon1", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            canvas.box("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        low = min(0.0, contact_y[0] - CONTACT / 2 - R["li.5"])
        high = max(w, contact_y[-1] + CONTACT / 2 + R["li.5"])
        canvas.box("li1", x - CONTACT / 2, low, x + CONTACT / 2, high)

    for x1, x2 in gates:
        canvas.box("poly", x1, -R["poly.8"], x2, w + R["poly.8"])

    implant = "nsdm" if dev.polarity == "n" else "psdm"
    margin = R["n/psd.5a"]
    canvas.box(implant, left - margin, -margin, right + margin, w + margin)
    if dev.native:
        margin = R["lvtn.4b"]
        canvas.box("lvtn", left - margin, -margin, right + margin, w + margin)
        canvas.box("areaid.lvnative", left - margin, -margin, right + margin, w + margin)
    return Row(w, l, pitch, centres, gates, contact_y, left, right)


def metal_strip(canvas, row, x, low, high):
    canvas.box("met1", x - METAL_STRIP / 2, low, x + METAL_STRIP / 2, high)


def gate_bar(canvas, row, gates, gap=POLY_BAR_GAP, below=False):
    """Poly bar above (or below) the given gates, contacted, with li running out to the gate pad."""
    edge, sign = (0.0, -1) if below else (row.w, 1)
    y1 = tech.snap(edge + sign * gap)
    y2 = tech.snap(y1 + sign * POLY_BAR)
    xs = [row.gates[k] for k in gates]
    for x1, x2 in xs:
        canvas.box("poly", x1, edge, x2, y1)
    canvas.box("poly", xs[0][0], y1, xs[-1][1], y2)
    contact_y = min(y1, y2) + R["licon.8a"]
    centres = [tech.snap((x1 + x2) / 2) for x1, x2 in xs]
    for x in centres:
        canvas.box("licon1", x - CONTACT / 2, contact_y, x + CONTACT / 2, contact_y + CONTACT)
    npc = R["licon.15"]
    canvas.box("npc", centres[0] - CONTACT / 2 - npc, contact_y - npc, centres[-1] + CONTACT / 2 + npc, contact_y + CONTACT + npc)
    canvas.box("li1", PAD_LEFT + 0.01, contact_y, centres[-1] + CONTACT / 2 + R["li.5"], contact_y + CONTACT)
    pad_x = tech.snap((PAD_LEFT + PAD_RIGHT) / 2)
    canvas.box("mcon", pad_x - CONTACT / 2, contact_y, pad_x + CONTACT / 2, contact_y + CONTACT)
    pad = (PAD_LEFT, contact_y - R["m1.5"], PAD_RIGHT, contact_y + CONTACT + R["m1.5"])
    canvas.box("met1", *pad)
    return pad


def dummy_gate(canvas, row, k, span=SOURCE_BAR):
    """Ties a dummy gate down to the source bar through a poly contact below the diffusion."""
    x1, x2 = row.gates[k]
    x = tech.snap((x1 + x2) / 2)
    low, high = span
    contact_y = tech.snap((low + high) / 2 - CONTACT / 2)
    canvas.box("poly", x1, low + 0.02, x2, 0)
    canvas.box("licon1", x - CONTACT / 2, contact_y, x + CONTACT / 2, contact_y + CONTACT)
    canvas.box("mcon", x - CONTACT / 2, contact_y, x + CONTACT / 2, contact_y + CONTACT)
    npc = R["licon.15"]
    canvas.box("npc", x - CONTACT / 2 - npc, contact_y - npc, x + CONTACT / 2 + npc, contact_y + CONTACT + npc)
    canvas.box("li1", x - CONTACT / 2, contact_y - R["li.5"], x + CONTACT / 2, contact_y + CONTACT + R["li.5"])


def drain_bus(canvas, row, columns, level, extend_left=None, gap=POLY_BAR_GAP):
    """Met2 bus above the gate bar, with a via on each named drain column."""
    bottom = tech.snap(row.w + gap + POLY_BAR + 0.25 + level * BUS_PITCH)
    via_y = bottom + R["m2.5"]
    low = row.strip()[0]
    xs = [row.centres[k] for k in columns]
    for x in xs:
        canvas.box("via", x - R["via.1a"] / 2, via_y, x + R["via.1a"] / 2, via_y + R["via.1a"])
        metal_strip(canvas, row, x, low, bottom + BUS)
    left = xs[0] - BUS / 2 if extend_left is None else extend_left
    bus = (left, bottom, xs[-1] + BUS / 2, bottom + BUS)
    canvas.box("met2", *bus)
    return bus


def source_bar(canvas, row, columns, span=SOURCE_BAR):
    low, high = span
    top = row.strip()[1]
    for k in columns:
        metal_strip(canvas, row, row.centres[k], low, top)
    xs = [row.centres[k] for k in columns]
    bar = (xs[0] - METAL_STRIP / 2, low, xs[-1] + METAL_STRIP / 2, high)
    canvas.box("met1", *bar)
    return bar


def body_tap(canvas, dev, left, right, y=TAP_CONTACT_Y):
    """Tap strip under the row, contacted along its length, in the well it ties."""
    half = CONTACT / 2
    tap = (left, y - half - R["licon.7"], right, y + half + R["licon.7"])
    canvas.box("tap", *tap)
    count = max(1, int((right - left - 2 * R["licon.7"] - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    start = tech.snap((left + right) / 2 - (count - 1) / 2 * CONTACT_PITCH)
    for i in range(count):
        x = tech.snap(start + i * CONTACT_PITCH)
        canvas.box("licon1", x - half, y - half, x + half, y + half)
        canvas.box("mcon", x - half, y - half, x + half, y + half)
    first, last = start, tech.snap(start + (count - 1) * CONTACT_PITCH)
    canvas.box("li1", first - half - R["li.5"], y - half, last + half + R["li.5"], y + half)
    strip = (first - half - R["m1.5"], y - half - R["m1.5"], last + half + R["m1.5"], y + half + R["m1.5"])
    canvas.box("met1", *strip)
    implant = "psdm" if dev.polarity == "n" else "nsdm"
    margin = R["n/psd.5b"]
    canvas.box(implant, tap[0] - margin, tap[1] - margin, tap[2] + margin, tap[3] + margin)
    return tap, strip


def wells(canvas, dev, row, tap, gap=POLY_BAR_GAP):
    """N-well for PMOS, and the thick-oxide marker over every MV diffusion."""
    left = min(row.left, tap[0])
    right = max(row.right, tap[2])
    bottom, top = tap[1], row.w
    if dev.polarity == "p":
        margin = max(R["hvdifftap.17"], R["hvdifftap.19"])
        well = (left - margin, bottom - margin, right + margin, top + margin)
        canvas.box("nwell", *well)
        left, bottom, right, top = well
    else:
        margin = R["hvdifftap.22"]
        left, bottom, right, top = left - margin, bottom - margin, right + margin, top + margin
    top = max(top, row.w + gap + POLY_BAR)
    margin = MARKER_MARGIN
    canvas.box("hvi", left - margin, bottom - margin, right + margin, top + margin)


def instance_lines(prefix, dev, w, l, count, drain, gate, source, body):
    return [f"X{prefix}{i} {drain} {gate} {source} {body} {dev.model} W={w:g} L={l:g}" for i in range(1, count + 1)]


def source_bus(canvas, row, bar, columns):
    """Met2 bus over the met1 source bar, with a via on each source column."""
    half = R["via.1a"] / 2
    low, high = bar[1], bar[3]
    via_y = tech.snap((low + high) / 2)
    for k in columns:
        x = row.centres[k]
        canvas.box("via", x - half, via_y - half, x + half, via_y + half)
    bus = (bar[0], low, bar[2], high)
    canvas.box("met2", *bus)
    return bus


def mosfet(device, w, l, fingers=1, name=None, source_on_met2=False, origin="urbane.prims.mosfet"):
    """One device of `fingers` gates, each w by l. Pins D G S B, S on met2 if asked."""
    dev = check_size(device, w, l, fingers)
    name = check_name(name or f"{device}_w{size_tag(w)}_l{size_tag(l)}_f{fingers}")
    canvas = Canvas(name)
    row = draw_row(canvas, dev, w, l, fingers)

    sources = list(range(0, fingers + 1, 2))
    drains = list(range(1, fingers + 1, 2))
    gate_pad = gate_bar(canvas, row, list(range(fingers)))
    s_bar = source_bar(canvas, row, sources)
    if source_on_met2:
        s_bar = source_bus(canvas, row, s_bar, sources)
    d_bus = drain_bus(canvas, row, drains, 0)
    tap, b_strip = body_tap(canvas, dev, PAD_LEFT, row.right)
    wells(canvas, dev, row, tap)

    canvas.pin("D", "met2", *d_bus)
    canvas.pin("G", "met1", *gate_pad)
    canvas.pin("S", "met2" if source_on_met2 else "met1", *s_bar)
    canvas.pin("B", "met1", *b_strip)

    lines = [f"* {device} w={w:g} l={l:g} fingers={fingers}, drawn by {origin}", f".subckt {name} D G S B"]
    lines += instance_lines("M", dev, w, l, fingers, "D", "G", "S", "B")
    lines += [".ends", ""]
    info = {"device": device, "w": w, "l": l, "fingers": fingers, "gate_area_um2": w * l * fingers}
    return Cell(name, canvas.layout, "\n".join(lines), canvas.pins, info)


def size_tag(value):
    return f"{value:g}".replace(".", "p")
