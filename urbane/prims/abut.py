"""Two copies of a drawn cell side by side at its own width, with the nets that cross the joint shared."""

from dataclasses import dataclass

import klayout.db as kdb

from urbane import tech
from urbane.prims.cell import Canvas, Cell
from urbane.prims.mosfet import check_name
from urbane.prims.ring import inner_ports, load_inner

R = tech.RULES

# the largest spacing of each layer, wide lines included, since plates and sheets are over 3 um wide
SPACING = {
    "met1": R["m1.2"],
    "via": R["via.2"],
    "met2": R["m2.2"],
    "via2": R["via2.2"],
    "met3": max(R["m3.2"], R["m3.3cd"]),
    "via3": R["via3.2"],
    "met4": max(R["m4.2"], R["m4.5ab"]),
    "capm": R["capm.2a"],
}
METALS = ("met1", "met2", "met3", "met4")
SKIPPED = tuple(name for name in tech.LAYERS if name.endswith((".pin", ".label")))


@dataclass(frozen=True)
class Crowding:
    layer: str
    side: str
    distance: float
    required: float

    def __str__(self):
        return (f"{self.layer} {self.distance:.3f} um from the {self.side} edge, under the {self.required:.3f} um "
                "that abutment needs")


def flat(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def shared_metal(layout, cell, shared):
    """Per metal layer, the shapes on the nets whose labels are named in shared."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"):
        index = layout.find_layer(*tech.LAYERS[name])
        layers[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)
    # via3 lands on a top plate inside capm and on a bottom plate elsewhere
    layers["via3_plate"] = layers["via3"] - layers["capm"]
    layers["via3_cap"] = layers["via3"] & layers["capm"]
    l2n.register(layers["via3_plate"], "via3_plate")
    l2n.register(layers["via3_cap"], "via3_cap")
    for name in ("met1", "via", "met2", "via2", "met3", "via3_plate", "via3_cap", "met4", "capm"):
        l2n.connect(layers[name])
    for lower, via, upper in (("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3_plate", "met4"),
                              ("capm", "via3_cap", "met4")):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.extract_netlist()

    out = {name: kdb.Region() for name in METALS}
    for name in METALS:
        index = layout.find_layer(*tech.LAYERS[f"{name}.label"])
        if index is None:
            continue
        texts = cell.begin_shapes_rec(index)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text.string in shared:
                point = texts.trans() * kdb.Point(shape.text.x, shape.text.y)
                net = l2n.probe_net(layers[name], point)
                if net is not None:
                    for metal in METALS:
                        out[metal] += l2n.shapes_of_net(net, layers[metal], True)
            texts.next()
    return {name: region.merged() for name, region in out.items()}


def side_clearance(layout, cell, shared=("DUM",)):
    """Shapes too near a side edge for the cell to abut a copy of itself, as a list of Crowding.

    The edges are those of the metal, via and capm shapes. Metal on a shared net may reach an edge, where the
    copy's joins it, and every other shape keeps half its layer's spacing. Where a shared net's metal reaches
    an edge, other metal of that layer keeps the whole spacing from it, and capm off a shared plate keeps
    capm.11 from the edge, since the copy's plate may lie at the joint.
    """
    regions = {name: flat(layout, cell, name) for name in SPACING}
    everything = kdb.Region()
    for region in regions.values():
        everything += region
    if everything.is_empty():
        return []
    box = everything.bbox()
    metal = shared_metal(layout, cell, shared)

    def band(side, depth_um):
        depth = round(depth_um / tech.DBU)
        if side == "left":
            return kdb.Region(kdb.Box(box.left, box.bottom, box.left + depth, box.top))
        return kdb.Region(kdb.Box(box.right - depth, box.bottom, box.right, box.top))

    def distance(polygon, side):
        return polygon.bbox().left - box.left if side == "left" else box.right - polygon.bbox().right

    found = []
    for name, spacing in SPACING.items():
        shapes = regions[name]
        if shapes.is_empty():
            continue
        half = tech.snap(spacing / 2)
        for side in ("left", "right"):
            if name in METALS:
                own = metal[name]
                reaches = not own.overlapping(band(side, half)).is_empty()
                needs = [(shapes - own, spacing if reaches else half)]
            elif name == "capm":
                plate = metal["met3"]
                on_shared = shapes.inside(plate)
                reaches = not plate.overlapping(band(side, tech.snap(SPACING["met3"] / 2))).is_empty()
                needs = [(on_shared, half), (shapes - on_shared, R["capm.11"] if reaches else R["capm.2b"] / 2)]
            else:
                needs = [(shapes, half)]
            for group, required in needs:
                for polygon in group.overlapping(band(side, required)).each():
                    found.append(Crowding(name, side, round(distance(polygon, side) * tech.DBU, 3), required))
    return found


def abut(around, name=None, shared=("DUM",)):
    """Two copies of a Cell or of a NAME.gds written by Cell.write, the second's left edge on the first's right.

    The copies sit one cell width apart, so that the pitch is the cell's own width. The cell's pins named in
    shared are one pin of the pair, and every other pin appears twice, as L_NAME and R_NAME. A cell with
    shapes outside the metal, via and capm layers, one that cannot abut a copy of itself, and a shared pin
    that the cell lacks are refused.
    """
    inner = load_inner(around)
    name = check_name(name or f"{inner.name}_pair")
    if name == inner.name:
        raise ValueError(f"pair cell name '{name}' is the inner cell's own name")
    shared = tuple(shared)
    if not shared:
        raise ValueError("no shared pin given; the copies must share the net that crosses the joint")
    names = [pin.name for pin in inner.pins]
    ports = inner_ports(inner)
    if names != ports:
        raise ValueError(f"the pins of '{inner.name}' are {' '.join(names)} but its .subckt has {' '.join(ports)}")
    missing = [net for net in shared if net not in names]
    if missing:
        raise ValueError(f"cell '{inner.name}' has no pin {', '.join(missing)} to share")
    for layer, (number, datatype) in tech.LAYERS.items():
        index = inner.layout.find_layer(number, datatype)
        if layer in SPACING or layer in SKIPPED or index is None:
            continue
        if not inner.top.bbox_per_layer(index).empty():
            raise ValueError(f"cell '{inner.name}' has {layer} shapes; only metal, via and capm layers are "
                             "checked for abutment")
    crowded = side_clearance(inner.layout, inner.top, shared)
    if crowded:
        raise ValueError(f"cell '{inner.name}' cannot abut a copy of itself: " + "; ".join(map(str, crowded[:4])))

    box = kdb.Region()
    for layer in SPACING:
        box += flat(inner.layout, inner.top, layer)
    box = box.bbox()
    places = {"L": kdb.Trans(-box.right, 0), "R": kdb.Trans(-box.left, 0)}

    canvas = Canvas(name)
    child = canvas.layout.create_cell(inner.name)
    child.copy_tree(inner.top)
    for trans in places.values():
        canvas.cell.insert(kdb.CellInstArray(child.cell_index(), trans))

    for side, trans in places.items():
        shift = trans.disp.x * tech.DBU
        for pin in inner.pins:
            if pin.name in shared and side == "R":
                continue
            label = pin.name if pin.name in shared else f"{side}_{pin.name}"
            x1, y1, x2, y2 = pin.box
            canvas.pin(label, pin.layer, x1 + shift, y1, x2 + shift, y2)
    outer = [f"{side}_{n}" for side in places for n in names if n not in shared] + [n for n in names if n in shared]
    canvas.pins.sort(key=lambda pin: outer.index(pin.name))

    body = [line for line in inner.spice.rstrip("\n").splitlines() if line.strip().lower() != ".end"]
    pitch = round(box.width() * tech.DBU, 3)
    lines = body + ["", f"* two {inner.name} abutted at {pitch:g} um, drawn by urbane.prims.abut",
                    f".subckt {name} {' '.join(outer)}"]
    for side in places:
        nets = [n if n in shared else f"{side}_{n}" for n in names]
        lines.append(f"X{side} {' '.join(nets)} {inner.name}")
    lines += [".ends", ""]
    info = {"inner": inner.name, "pitch_um": pitch, "shared": list(shared)}
    return Cell(name, canvas.layout, "\n".join(lines), canvas.pins, info)
