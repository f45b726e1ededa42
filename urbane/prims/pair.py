"""Common-centroid differential pair on one diffusion strip."""

from urbane import tech
from urbane.prims.cell import Canvas, Cell
from urbane.prims.mosfet import (PAD_LEFT, body_tap, check_name, check_size, draw_row, drain_bus, dummy_gate,
                                 gate_bar, instance_lines, source_bar, wells)

R = tech.RULES

# each gate bar passes the other device's gate end caps at poly spacing
BAR_GAP = tech.snap(R["poly.8"] + R["poly.2"])

# source bar and tap sit lower than in mosfet to clear the G2 bar and its li
SOURCE_BAR = (-1.10, -0.78)
TAP_CONTACT_Y = -1.48


def unit_order(fingers):
    """ABBA repeated, one letter a unit of two fingers, so both devices share the row centre."""
    return list("ABBA" * (fingers // 4))


def check_fingers(fingers):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4 or fingers % 4:
        raise ValueError(f"fingers must be a positive multiple of 4 (two ABBA units of two fingers a device), "
                         f"got {fingers!r}")
    return fingers


def check_pair_name(name):
    check_name(name)
    if name != "pair" and not name.startswith("pair_"):
        raise ValueError(f"cell name '{name}' must be 'pair' or begin with 'pair_', which the ring check looks for")
    return name


def diff_pair(device="nfet_g5v0d10v5", w=2.0, l=1.0, fingers=4, dummies=1, name=None):
    """Devices 1 and 2 of `fingers` gates each, units placed ABBA.

    Pins D1 D2 G1 G2 S B. G1 is the contacted poly bar above the row and G2
    the one below it. Dummy fingers at each end have drain, gate and source on S.
    """
    dev = check_size(device, w, l)
    check_fingers(fingers)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of 0 or more, got {dummies!r}")
    name = check_pair_name("pair" if name is None else name)

    order = unit_order(fingers)
    total = 2 * len(order) + 2 * dummies
    canvas = Canvas(name)
    row = draw_row(canvas, dev, w, l, total)

    # columns and gates of each device
    first = dummies
    sources = set(range(0, first + 1)) | set(range(first + 2 * len(order), total + 1))
    sources |= {first + 2 * j for j in range(len(order))}
    drains = {"A": [], "B": []}
    gates = {"A": [], "B": []}
    for j, kind in enumerate(order):
        drains[kind].append(first + 2 * j + 1)
        gates[kind] += [first + 2 * j, first + 2 * j + 1]

    g1_pad = gate_bar(canvas, row, gates["A"], gap=BAR_GAP)
    g2_pad = gate_bar(canvas, row, gates["B"], gap=BAR_GAP, below=True)
    for k in list(range(dummies)) + list(range(total - dummies, total)):
        dummy_gate(canvas, row, k, span=SOURCE_BAR)
    s_bar = source_bar(canvas, row, sorted(sources), span=SOURCE_BAR)
    d1_bus = drain_bus(canvas, row, drains["A"], 0, gap=BAR_GAP)
    d2_bus = drain_bus(canvas, row, drains["B"], 1, gap=BAR_GAP)

    tap, b_strip = body_tap(canvas, dev, PAD_LEFT, row.right, y=TAP_CONTACT_Y)
    wells(canvas, dev, row, tap, gap=BAR_GAP)

    canvas.pin("D1", "met2", *d1_bus)
    canvas.pin("D2", "met2", *d2_bus)
    canvas.pin("G1", "met1", *g1_pad)
    canvas.pin("G2", "met1", *g2_pad)
    canvas.pin("S", "met1", *s_bar)
    canvas.pin("B", "met1", *b_strip)

    lines = [f"* {device} pair w={w:g} l={l:g}, {fingers} fingers a device placed {''.join(order)}, "
             f"{dummies} dummies a side, drawn by urbane.prims.pair", f".subckt {name} D1 D2 G1 G2 S B"]
    lines += instance_lines("A", dev, w, l, fingers, "D1", "G1", "S", "B")
    lines += instance_lines("B", dev, w, l, fingers, "D2", "G2", "S", "B")
    lines += [".ends", ""]
    info = {"device": device, "w": w, "l": l, "fingers": fingers, "dummies": dummies, "order": "".join(order),
            "gate_area_um2": 2 * w * l * fingers, "device_gate_area_um2": w * l * fingers}
    return Cell(name, canvas.layout, "\n".join(lines), canvas.pins, info)
