"""Interdigitated current mirror on one diffusion strip."""

import re

from urbane import tech
from urbane.prims.cell import Canvas, Cell
from urbane.prims import mosfet as mos


def parse_ratio(ratio):
    """'1:4' or (1, 4) to a pair of positive whole numbers."""
    if isinstance(ratio, str):
        match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", ratio)
        if not match:
            raise ValueError(f"ratio '{ratio}' is not two positive whole numbers such as 1:4")
        values = (int(match.group(1)), int(match.group(2)))
    else:
        try:
            values = tuple(ratio)
        except TypeError:
            raise ValueError(f"ratio {ratio!r} is not two positive whole numbers such as 1:4") from None
        if len(values) != 2 or not all(isinstance(v, int) and not isinstance(v, bool) for v in values):
            raise ValueError(f"ratio {ratio!r} is not two positive whole numbers such as 1:4")
    if min(values) < 1:
        raise ValueError(f"ratio {ratio!r} is not two positive whole numbers such as 1:4")
    return values


def unit_order(reference, output):
    """Places the reference units evenly among the output units, e.g. 1:4 gives BBABB."""
    total = reference + output
    places = {int((k + 0.5) * total / reference) for k in range(reference)}
    return ["A" if i in places else "B" for i in range(total)]


def mirror(device, ratio, dummies=1, w=2.0, l=2.0, name=None):
    """Reference and output devices in units of two fingers that share a drain.

    Pins IN (reference drain and every gate), OUT, S and B. Dummy fingers at
    each end have drain, gate and source on S.
    """
    reference, output = parse_ratio(ratio)
    dev = mos.check_size(device, w, l)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of 0 or more, got {dummies!r}")
    name = mos.check_name(name or f"mirror_{device}_{reference}to{output}")

    order = unit_order(reference, output)
    fingers = 2 * len(order) + 2 * dummies
    canvas = Canvas(name)
    row = mos.draw_row(canvas, dev, w, l, fingers)

    first = dummies
    active = list(range(first, first + 2 * len(order)))
    sources = list(range(0, first + 1, 1)) + [first + 2 * j + 2 for j in range(len(order))]
    sources += list(range(first + 2 * len(order) + 1, fingers + 1))
    sources = sorted(set(sources))
    drains = {"A": [], "B": []}
    for j, kind in enumerate(order):
        drains[kind].append(first + 2 * j + 1)

    gate_pad = mos.gate_bar(canvas, row, active)
    for k in list(range(dummies)) + list(range(fingers - dummies, fingers)):
        mos.dummy_gate(canvas, row, k)
    s_bar = mos.source_bar(canvas, row, sources)
    in_bus = mos.drain_bus(canvas, row, drains["A"], 0, extend_left=mos.PAD_LEFT)
    out_bus = mos.drain_bus(canvas, row, drains["B"], 1)

    # the gate pad climbs to the reference bus
    via_y = in_bus[1] + tech.RULES["m2.5"]
    pad_x = tech.snap((mos.PAD_LEFT + mos.PAD_RIGHT) / 2)
    half = tech.RULES["via.1a"] / 2
    canvas.box("met1", gate_pad[0], gate_pad[1], gate_pad[2], in_bus[3])
    canvas.box("via", pad_x - half, via_y, pad_x + half, via_y + 2 * half)

    tap, b_strip = mos.body_tap(canvas, dev, mos.PAD_LEFT, row.right)
    mos.wells(canvas, dev, row, tap)

    canvas.pin("IN", "met2", *in_bus)
    canvas.pin("OUT", "met2", *out_bus)
    canvas.pin("S", "met1", *s_bar)
    canvas.pin("B", "met1", *b_strip)

    lines = [f"* {device} mirror {reference}:{output}, w={w:g} l={l:g}, {dummies} dummies a side, "
             f"drawn by urbane.prims.mirror", f".subckt {name} IN OUT S B"]
    lines += mos.instance_lines("A", dev, w, l, 2 * reference, "IN", "IN", "S", "B")
    lines += mos.instance_lines("B", dev, w, l, 2 * output, "OUT", "IN", "S", "B")
    lines += [".ends", ""]
    info = {"device": device, "ratio": (reference, output), "dummies": dummies, "w": w, "l": l,
            "order": "".join(order), "gate_area_um2": w * l * 2 * (reference + output)}
    return Cell(name, canvas.layout, "\n".join(lines), canvas.pins, info)
