"""Small layouts for the ring check, written beside this file as NAME.gds."""

import importlib
from pathlib import Path

import klayout.db as kdb

from urbane import tech
from urbane.prims.cell import Canvas, Cell

# the package exports a function of the same name as this module
mos = importlib.import_module("urbane.prims.mosfet")

HERE = Path(__file__).resolve().parent
TAP = 0.41
IMPLANT = 0.125
WELL = 0.33


def dbu(value):
    return int(round(value / tech.DBU))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*tech.LAYERS[layer])
    cell.shapes(index).insert(kdb.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def frame(cell, layer, outer, width, gap=0.0):
    """Four sides of width inside outer; gap um cut from the middle of the right side."""
    x1, y1, x2, y2 = outer
    box(cell, layer, x1, y1, x2, y1 + width)
    box(cell, layer, x1, y2 - width, x2, y2)
    box(cell, layer, x1, y1, x1 + width, y2)
    if gap:
        middle = (y1 + y2) / 2
        box(cell, layer, x2 - width, y1, x2, middle - gap / 2)
        box(cell, layer, x2 - width, middle + gap / 2, x2, y2)
    else:
        box(cell, layer, x2 - width, y1, x2, y2)


def grow(outer, amount):
    x1, y1, x2, y2 = outer
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def tap_ring(cell, kind, hole, gap=0.0, well="frame"):
    """Tap frame of kind around hole (x1, y1, x2, y2) in um, with its implant and, for ntap, its well."""
    outer = grow(hole, TAP)
    frame(cell, "tap", outer, TAP, gap)
    frame(cell, "psdm" if kind == "ptap" else "nsdm", grow(outer, IMPLANT), TAP + 2 * IMPLANT)
    if kind == "ntap" and well == "solid":
        box(cell, "nwell", *grow(outer, WELL))
    elif kind == "ntap":
        frame(cell, "nwell", grow(outer, WELL), TAP + 2 * WELL)
    box(cell, "hvi", *grow(outer, WELL + 0.2))


def stand_in_pair(layout, name="pair", polarity="n"):
    """Two gated diffusions in their own closed body ring, which the check must not count."""
    cell = layout.create_cell(name)
    for x in (0.0, 3.0):
        box(cell, "diff", x, 0.0, x + 2.0, 2.0)
        box(cell, "poly", x + 0.75, -0.2, x + 1.25, 2.2)
    box(cell, "nsdm" if polarity == "n" else "psdm", -0.125, -0.125, 5.125, 2.125)
    tap_ring(cell, "ptap" if polarity == "n" else "ntap", (-0.6, -0.6, 5.6, 2.6), well="solid")
    return cell


def stand_in_pair_cell(polarity="n", name="pair"):
    """A two-finger row with the pins of diff_pair, D2 and G2 on pads of their own, as a Cell."""
    dev = tech.device("nfet_g5v0d10v5" if polarity == "n" else "pfet_g5v0d10v5")
    canvas = Canvas(name)
    row = mos.draw_row(canvas, dev, 2.0, 0.5, 2)
    gate = mos.gate_bar(canvas, row, [0, 1])
    source = mos.source_bar(canvas, row, [0, 2])
    drain = mos.drain_bus(canvas, row, [1], 0)
    tap, body = mos.body_tap(canvas, dev, mos.PAD_LEFT, row.right)
    mos.wells(canvas, dev, row, tap)
    drain2 = canvas.box("met2", drain[0], drain[3] + 0.3, drain[2], drain[3] + 0.62)
    gate2 = canvas.box("met1", gate[0], gate[3] + 0.3, gate[2], gate[3] + 0.62)

    for pin, layer, shape in (("D1", "met2", drain), ("D2", "met2", drain2), ("G1", "met1", gate),
                              ("G2", "met1", gate2), ("S", "met1", source), ("B", "met1", body)):
        canvas.pin(pin, layer, *shape)
    lines = [f".subckt {name} D1 D2 G1 G2 S B",
             f"XA D1 G1 S B {dev.model} W=2 L=0.5", f"XB D1 G1 S B {dev.model} W=2 L=0.5", ".ends", ""]
    return Cell(name, canvas.layout, "\n".join(lines), canvas.pins)


def place(parent, child, x=0.0, y=0.0, angle=0, mirror=False):
    trans = kdb.ICplxTrans(1.0, angle, mirror, dbu(x), dbu(y))
    return parent.insert(kdb.CellInstArray(child.cell_index(), trans))


def placed_box(inst):
    """Bounding box of an instance in um."""
    b = inst.bbox()
    return (b.left * tech.DBU, b.bottom * tech.DBU, b.right * tech.DBU, b.top * tech.DBU)


def layout_with(name):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell(name)


def ring_passes(top):
    pair = stand_in_pair(top.layout())
    tap_ring(top, "ptap", grow(placed_box(place(top, pair, 10.0, 5.0)), 0.5))


def ring_with_gap(top):
    pair = stand_in_pair(top.layout())
    tap_ring(top, "ptap", grow(placed_box(place(top, pair, 10.0, 5.0)), 0.5), gap=0.3)


def ring_with_narrow_gap(top):
    pair = stand_in_pair(top.layout())
    tap_ring(top, "ptap", grow(placed_box(place(top, pair)), 0.5), gap=tech.GRID)


def ring_cuts_in(top):
    pair = stand_in_pair(top.layout())
    tap_ring(top, "ptap", grow(placed_box(place(top, pair)), -tech.GRID))


def ring_touches(top):
    pair = stand_in_pair(top.layout())
    tap_ring(top, "ptap", placed_box(place(top, pair)))


def no_ring(top):
    place(top, stand_in_pair(top.layout()), 2.0, 2.0)


def ring_around_other_cell(top):
    layout = top.layout()
    other = layout.create_cell("amp")
    box(other, "diff", 0.0, 0.0, 4.0, 2.0)
    box(other, "nsdm", -0.125, -0.125, 4.125, 2.125)
    tap_ring(top, "ptap", grow(placed_box(place(top, other, -20.0, 0.0)), 0.5))
    place(top, stand_in_pair(layout), 10.0, 0.0)


def no_pair(top):
    layout = top.layout()
    other = layout.create_cell("amp")
    box(other, "diff", 0.0, 0.0, 4.0, 2.0)
    tap_ring(top, "ptap", grow(placed_box(place(top, other)), 0.5))


def pmos_in_ptap_ring(top):
    pair = stand_in_pair(top.layout(), "pair_p", polarity="p")
    tap_ring(top, "ptap", grow(placed_box(place(top, pair)), 1.0))


def pmos_in_ntap_ring(top):
    pair = stand_in_pair(top.layout(), "pair_p", polarity="p")
    tap_ring(top, "ntap", grow(placed_box(place(top, pair)), 1.0), well="solid")


def rotated_and_mirrored(top):
    """A pair turned by 90 degrees in a block that is mirrored and moved, and another mirrored at 45 degrees."""
    layout = top.layout()
    pair = stand_in_pair(layout)
    block = layout.create_cell("block")
    place(block, pair, 20.0, 5.0, angle=90)
    inst = place(top, block, 3.0, -7.0, mirror=True)
    tap_ring(top, "ptap", grow(placed_box(inst), 0.5))
    tap_ring(top, "ptap", grow(placed_box(place(top, pair, 60.0, 0.0, angle=90, mirror=True)), 0.5))


def array_one_ringed(top):
    pair = stand_in_pair(top.layout())
    column = kdb.Vector(dbu(20.0), 0)
    inst = top.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans(), column, kdb.Vector(0, dbu(20.0)), 2, 1))
    x1, y1, x2, y2 = placed_box(inst)
    tap_ring(top, "ptap", grow((x1, y1, x1 + (x2 - x1 - 20.0), y2), 0.5))


CASES = {
    "ring_passes": ring_passes,
    "ring_with_gap": ring_with_gap,
    "ring_with_narrow_gap": ring_with_narrow_gap,
    "ring_cuts_in": ring_cuts_in,
    "ring_touches": ring_touches,
    "no_ring": no_ring,
    "ring_around_other_cell": ring_around_other_cell,
    "no_pair": no_pair,
    "pmos_in_ptap_ring": pmos_in_ptap_ring,
    "pmos_in_ntap_ring": pmos_in_ntap_ring,
    "rotated_and_mirrored": rotated_and_mirrored,
    "array_one_ringed": array_one_ringed,
}


def write_case(name, folder=HERE):
    layout, top = layout_with(f"case_{name}")
    CASES[name](top)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path
