"""Closed tap ring around a drawn cell, which it keeps as one instance."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from urbane import tech
from urbane.prims.cell import Canvas, Cell, ports_in, read_pin_list, read_pins, read_top, subckt_ports
from urbane.prims.mosfet import check_name

R = tech.RULES

KINDS = ("ptap", "ntap")
CONTACT = R["licon.1"]
CONTACT_PITCH = R["ct.1"] + R["ct.2"]
TAP_WIDTH = tech.snap(CONTACT + 2 * R["licon.7"])
LI_WIDTH = tech.snap(CONTACT + 2 * R["li.5"])
METAL_WIDTH = tech.snap(CONTACT + 2 * R["m1.5"])
WELL_MARGIN = max(R["hvdifftap.17"], R["hvdifftap.19"])
HVI_MARGIN = R["hvdifftap.22"]
IMPLANT_MARGIN = R["n/psd.5b"]

# clearances from the inner cell to the ring tap; the n+ diffusion to p+ tap
# rule also keeps li, met1 and poly contacts clear, since the ring's li and
# met1 sit inside its tap
CORE_CLEAR = R["hvdifftap.15b"]
IMPLANT_CLEAR = tech.snap(IMPLANT_MARGIN + R["n/psd.2"])
NWELL_TO_PTAP = R["hvdifftap.20"]
NDIFF_TO_NWELL = R["hvdifftap.18"]
HV_NWELL_SPACE = R["nwell.8"]

CORE_SKIP = {"nwell", "nsdm", "psdm", "hvi", "prbndry", "areaid.lvnative", "lvtn"}


@dataclass
class Inner:
    name: str
    layout: kdb.Layout
    spice: str
    pins: list

    @property
    def top(self):
        return self.layout.cell(self.name)

    def region(self, *layers):
        region = kdb.Region()
        for layer in layers:
            number, datatype = tech.LAYERS[layer]
            index = self.layout.find_layer(number, datatype)
            if index is not None:
                region.insert(self.top.begin_shapes_rec(index))
        return region.merged()


def ring(kind, around, name=None):
    """Tap ring of `kind` ("ptap" or "ntap") around a Cell or a NAME.gds written by Cell.write.

    Pins are the inner cell's, in order, and GUARD when the ring is not the
    inner cell's body net.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r} (known: {', '.join(KINDS)})")
    inner = load_inner(around)
    name = check_name(name or f"ring_{kind}_{inner.name}")
    if name == inner.name:
        raise ValueError(f"ring cell name '{name}' is the inner cell's own name")

    diff = inner.region("diff", "tap")
    if not (diff - inner.region("hvi")).is_empty():
        raise ValueError(f"cell '{inner.name}' has diffusion outside hvi; a ring is only drawn around thick-oxide cells")

    polarity = well_polarity(inner)
    names = [pin.name for pin in inner.pins]
    ports = inner_ports(inner)
    if names != ports:
        raise ValueError(f"the pins of '{inner.name}' are {' '.join(names)} but its .subckt has {' '.join(ports)}")
    joined = "B" in names and (kind, polarity) in (("ptap", "n"), ("ntap", "p"))
    if kind == "ptap" and not joined and taps_substrate(inner):
        raise ValueError(f"cell '{inner.name}' taps the substrate under a net that is not its pin B, "
                         f"and a ptap ring would short that net to the ring")
    net = "B" if joined else "GUARD"
    if not joined and "GUARD" in names:
        raise ValueError(f"cell '{inner.name}' already has a pin GUARD, which the ring needs for its own net")

    canvas = Canvas(name)
    child = canvas.layout.create_cell(inner.name)
    child.copy_tree(inner.top)
    canvas.cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))

    hole = tap_hole(inner, kind, joined)
    frame = draw_ring(canvas, kind, hole, inner, joined)

    strap = None
    if joined:
        body = next(pin for pin in inner.pins if pin.name == "B")
        strap = body_strap(canvas, inner, body, frame["metal"])

    for pin in inner.pins:
        if pin.name == "B" and joined:
            canvas.pin("B", "met1", *frame["label"])
        else:
            canvas.pin(pin.name, pin.layer, *pin.box)
    if not joined:
        canvas.pin("GUARD", "met1", *frame["label"])

    outer = ports + ([] if joined else ["GUARD"])
    body_text = inner.spice.rstrip("\n").splitlines()
    body_text = [line for line in body_text if line.strip().lower() != ".end"]
    lines = body_text + ["", f"* {kind} ring around {inner.name}, drawn by urbane.prims.ring",
                         f".subckt {name} {' '.join(outer)}", f"X1 {' '.join(ports)} {inner.name}", ".ends", ""]
    info = {"kind": kind, "inner": inner.name, "polarity": polarity, "net": net, "strap": strap,
            "hole": hole, "outer": frame["outer"]}
    return Cell(name, canvas.layout, "\n".join(lines), canvas.pins, info)


def load_inner(around):
    if isinstance(around, Cell):
        if around.layout.cell(around.name) is None:
            raise ValueError(f"cell '{around.name}' has no top cell of that name in its layout")
        return Inner(around.name, around.layout, around.spice, list(around.pins))
    if not isinstance(around, (str, Path)):
        raise ValueError(f"around must be a Cell or the path of a GDS file, got {type(around).__name__}")

    path = Path(around)
    if not path.is_file():
        raise ValueError(f"{path}: no such GDS file")
    if path.stat().st_size == 0:
        raise ValueError(f"{path}: empty file")
    spice, pins = path.with_suffix(".spice"), path.with_suffix(".pins")
    for companion in (spice, pins):
        if not companion.is_file():
            raise ValueError(f"{path}: no {companion.name} beside it")

    layout, top = read_top(path)
    top = top.name

    names = read_pins(pins)
    ports = subckt_ports(spice, top)
    if names != ports:
        raise ValueError(f"{pins.name} lists {' '.join(names)} but .subckt {top} has {' '.join(ports)}")
    return Inner(top, layout, spice.read_text(), read_pin_list(pins))


def inner_ports(inner):
    ports = ports_in(inner.spice, inner.name)
    if ports is None:
        raise ValueError(f"the netlist of '{inner.name}' has no .subckt {inner.name}")
    return ports


def well_polarity(inner):
    """'n' when every diffusion is outside n-well, 'p' when all is inside, 'mixed' or None otherwise."""
    diff = inner.region("diff")
    if diff.is_empty():
        return None
    nwell = inner.region("nwell")
    inside, outside = not (diff & nwell).is_empty(), not (diff - nwell).is_empty()
    if inside and outside:
        return "mixed"
    return "p" if inside else "n"


def taps_substrate(inner):
    """True when a p+ tap of the inner cell sits outside n-well."""
    return not ((inner.region("tap") & inner.region("psdm")) - inner.region("nwell")).is_empty()


def to_dbu(value):
    return int(round(tech.snap(value) / tech.DBU))


def box_dbu(box):
    return kdb.Box(*(to_dbu(value) for value in box))


def tap_hole(inner, kind, joined):
    """Inner edge of the ring tap, as a klayout box in database units."""
    top = inner.top
    limits = [top.bbox()]

    core = kdb.Region()
    for layer, (number, datatype) in tech.LAYERS.items():
        index = inner.layout.find_layer(number, datatype)
        if layer not in CORE_SKIP and index is not None:
            core.insert(top.begin_shapes_rec(index))
    if not core.is_empty():
        limits.append(core.bbox().enlarged(to_dbu(CORE_CLEAR)))
    implants = inner.region("nsdm", "psdm")
    if not implants.is_empty():
        limits.append(implants.bbox().enlarged(to_dbu(IMPLANT_CLEAR)))

    nwell = inner.region("nwell")
    if kind == "ptap" and not nwell.is_empty():
        limits.append(nwell.bbox().enlarged(to_dbu(NWELL_TO_PTAP)))
    if kind == "ntap" and not joined:
        # the ring's own well must clear n+ diffusion and any other well
        well_edge = []
        diff = inner.region("diff", "tap")
        if not diff.is_empty():
            well_edge.append(diff.bbox().enlarged(to_dbu(NDIFF_TO_NWELL)))
        if not nwell.is_empty():
            well_edge.append(nwell.bbox().enlarged(to_dbu(HV_NWELL_SPACE)))
        limits += [box.enlarged(to_dbu(WELL_MARGIN)) for box in well_edge]

    hole = kdb.Box()
    for box in limits:
        hole += box
    return hole


def draw_ring(canvas, kind, hole, inner, joined):
    """Tap, implant, well, contacts, li and met1 frames around hole, under one hvi rectangle."""
    x1, y1, x2, y2 = (value * tech.DBU for value in (hole.left, hole.bottom, hole.right, hole.top))
    t = TAP_WIDTH
    outer = (tech.snap(x1 - t), tech.snap(y1 - t), tech.snap(x2 + t), tech.snap(y2 + t))
    inside = (tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2))

    frame(canvas, "tap", outer, inside)
    implant = "psdm" if kind == "ptap" else "nsdm"
    frame(canvas, implant, grow(outer, IMPLANT_MARGIN), grow(inside, -IMPLANT_MARGIN))

    edge = grow(outer, HVI_MARGIN)
    if kind == "ntap":
        well_outer = grow(outer, WELL_MARGIN)
        if joined:
            canvas.box("nwell", *well_outer)
        else:
            frame(canvas, "nwell", well_outer, grow(inside, -WELL_MARGIN))
        edge = grow(well_outer, HVI_MARGIN)
    inner_hvi = inner.region("hvi")
    if not inner_hvi.is_empty():
        b = inner_hvi.bbox()
        edge = (min(edge[0], b.left * tech.DBU), min(edge[1], b.bottom * tech.DBU),
                max(edge[2], b.right * tech.DBU), max(edge[3], b.top * tech.DBU))
    canvas.box("hvi", *edge)

    # contacts on the frame's centre line
    centre = grow(outer, -t / 2)
    cx1, cy1, cx2, cy2 = centre
    for y in (cy1, cy2):
        for x in spread(cx1, cx2):
            contact(canvas, x, y)
    for x in (cx1, cx2):
        for y in spread(cy1 + CONTACT_PITCH, cy2 - CONTACT_PITCH):
            contact(canvas, x, y)

    frame(canvas, "li1", grow(centre, LI_WIDTH / 2), grow(centre, -LI_WIDTH / 2))
    metal_outer, metal_inner = grow(centre, METAL_WIDTH / 2), grow(centre, -METAL_WIDTH / 2)
    frame(canvas, "met1", metal_outer, metal_inner)
    label = (metal_outer[0], metal_outer[1], metal_outer[2], metal_inner[1])
    return {"outer": outer, "inside": inside, "metal": (metal_outer, metal_inner), "label": label}


def grow(box, amount):
    x1, y1, x2, y2 = box
    return (tech.snap(x1 - amount), tech.snap(y1 - amount), tech.snap(x2 + amount), tech.snap(y2 + amount))


def frame(canvas, layer, outer, inside):
    """A closed rectangular frame as four boxes."""
    ox1, oy1, ox2, oy2 = outer
    ix1, iy1, ix2, iy2 = inside
    canvas.box(layer, ox1, oy1, ox2, iy1)
    canvas.box(layer, ox1, iy2, ox2, oy2)
    canvas.box(layer, ox1, iy1, ix1, iy2)
    canvas.box(layer, ix2, iy1, ox2, iy2)


def spread(low, high):
    """Contact centres on the pitch between low and high, centred to the grid step below."""
    if high < low - 1e-9:
        return []
    count = int((high - low) / CONTACT_PITCH + 1e-9) + 1
    slack = int((high - low - (count - 1) * CONTACT_PITCH) / 2 / tech.GRID + 1e-9) * tech.GRID
    return [tech.snap(low + slack + i * CONTACT_PITCH) for i in range(count)]


def contact(canvas, x, y):
    half = CONTACT / 2
    canvas.box("licon1", x - half, y - half, x + half, y + half)
    canvas.box("mcon", x - half, y - half, x + half, y + half)


def body_strap(canvas, inner, body, metal):
    """Met1 from the inner B pin straight out to the ring, on the shortest side that crosses no other met1.

    Returns the strap box, or None when every side is blocked; the ring is then
    tied to B only through the substrate or the well.
    """
    if body.layer != "met1":
        return None
    metal_outer, metal_inner = metal
    bx1, by1, bx2, by2 = body.box
    mx1, my1, mx2, my2 = metal_inner
    reach = tech.snap(METAL_WIDTH / 2)
    candidates = [
        (by1 - my1, (bx1, my1 - reach, bx2, by1)),
        (my2 - by2, (bx1, by2, bx2, my2 + reach)),
        (bx1 - mx1, (mx1 - reach, by1, bx1, by2)),
        (mx2 - bx2, (bx2, by1, mx2 + reach, by2)),
    ]

    met1 = inner.region("met1")
    others = met1 - met1.interacting(kdb.Region(box_dbu(body.box)))
    for length, box in sorted(candidates, key=lambda item: item[0]):
        if length <= 0:
            continue
        keepout = kdb.Region(box_dbu(box)).sized(to_dbu(R["m1.2"]))
        if (keepout & others).is_empty():
            canvas.box("met1", *box)
            return box
    return None
