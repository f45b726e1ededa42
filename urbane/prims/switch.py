"""Native nfet_03v3_nvt analogue switch with both channel terminals on met2."""

from urbane import tech
from urbane.prims.cell import Canvas, Cell
from urbane.prims.mosfet import (PAD_LEFT, _tag, body_tap, check_name, check_size, draw_row, drain_bus, gate_bar,
                                 instance_lines, source_bar, wells)

DEVICE = "nfet_03v3_nvt"


def source_bus(canvas, row, bar, columns):
    """Met2 bus over the met1 source bar, with a via on each source column."""
    half = tech.RULES["via.1a"] / 2
    low, high = bar[1], bar[3]
    via_y = tech.snap((low + high) / 2)
    for k in columns:
        x = row.centres[k]
        canvas.box("via", x - half, via_y - half, x + half, via_y + half)
    bus = (bar[0], low, bar[2], high)
    canvas.box("met2", *bus)
    return bus


def switch(w=2.0, l=0.5, fingers=1, name=None):
    """Native device of `fingers` gates, each w by l. Pins D G S B, with D and S on met2."""
    dev = check_size(DEVICE, w, l, fingers)
    name = check_name(name or f"switch_w{_tag(w)}_l{_tag(l)}_f{fingers}")
    canvas = Canvas(name)
    row = draw_row(canvas, dev, w, l, fingers)

    sources = list(range(0, fingers + 1, 2))
    drains = list(range(1, fingers + 1, 2))
    gate_pad = gate_bar(canvas, row, list(range(fingers)))
    s_bar = source_bar(canvas, row, sources)
    s_bus = source_bus(canvas, row, s_bar, sources)
    d_bus = drain_bus(canvas, row, drains, 0)
    tap, b_strip = body_tap(canvas, dev, PAD_LEFT, row.right)
    wells(canvas, dev, row, tap)

    canvas.pin("D", "met2", *d_bus)
    canvas.pin("G", "met1", *gate_pad)
    canvas.pin("S", "met2", *s_bus)
    canvas.pin("B", "met1", *b_strip)

    lines = [f"* {DEVICE} switch w={w:g} l={l:g} fingers={fingers}, drawn by urbane.prims.switch",
             f".subckt {name} D G S B"]
    lines += instance_lines("M", dev, w, l, fingers, "D", "G", "S", "B")
    lines += [".ends", ""]
    info = {"device": DEVICE, "w": w, "l": l, "fingers": fingers, "gate_area_um2": w * l * fingers}
    return Cell(name, canvas.layout, "\n".join(lines), canvas.pins, info)
