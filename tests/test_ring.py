import klayout.db as kdb
import pytest

from cases import draw
from urbane import tech
from urbane.prims import mirror, mosfet, read_pins, subckt_ports
from urbane.prims.cell import Canvas, Cell
from urbane.prims.ring import ring, spread

NMOS = ("nfet_g5v0d10v5", 2.0, 0.5, 2)
PMOS = ("pfet_g5v0d10v5", 2.0, 0.5, 2)


def own(cell, layer):
    """Shapes drawn in the ring cell itself, merged."""
    return kdb.Region(cell.top.shapes(cell.layout.layer(*tech.LAYERS[layer]))).merged()


def flat(cell, layer):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer]))).merged()


def um(value):
    return int(round(value / tech.DBU))


def inner_box(cell):
    [inst] = list(cell.top.each_inst())
    return inst.bbox()


@pytest.mark.parametrize("kind, build, pins", [
    ("ptap", lambda: mosfet(*NMOS), ["D", "G", "S", "B"]),
    ("ntap", lambda: mosfet(*PMOS), ["D", "G", "S", "B"]),
    ("ntap", lambda: mosfet(*NMOS), ["D", "G", "S", "B", "GUARD"]),
    ("ptap", lambda: mosfet(*PMOS), ["D", "G", "S", "B", "GUARD"]),
    ("ptap", lambda: mirror("nfet_g5v0d10v5", "1:4", 1), ["IN", "OUT", "S", "B"]),
    ("ptap", lambda: draw.stand_in_pair_cell("n"), ["D1", "D2", "G1", "G2", "S", "B"]),
    ("ptap", lambda: draw.stand_in_pair_cell("p"), ["D1", "D2", "G1", "G2", "S", "B", "GUARD"]),
])
def test_pins_and_subcircuit(kind, build, pins, tmp_path):
    inner = build()
    cell = ring(kind, inner)
    assert cell.name == f"ring_{kind}_{inner.name}"
    assert [pin.name for pin in cell.pins] == pins
    paths = cell.write(tmp_path)
    assert read_pins(paths["pins"]) == subckt_ports(paths["spice"], cell.name) == pins
    assert subckt_ports(paths["spice"], inner.name) == [pin.name for pin in inner.pins]
    inner_ports = " ".join(pin.name for pin in inner.pins)
    assert f"X1 {inner_ports} {inner.name}\n" in cell.spice
    assert " m=" not in cell.spice.lower()


def test_labels_in_the_top_cell():
    cell = ring("ptap", mosfet(*NMOS))
    for pin in cell.pins:
        layer = cell.layout.layer(*tech.LAYERS[f"{pin.layer}.label"])
        texts = [shape.text.string for shape in cell.top.shapes(layer).each() if shape.is_text()]
        assert texts.count(pin.name) == 1


def test_inner_cell_is_one_instance():
    inner = mosfet(*NMOS)
    cell = ring("ptap", inner)
    instances = list(cell.top.each_inst())
    assert len(instances) == 1
    assert instances[0].cell.name == inner.name
    assert instances[0].trans == kdb.Trans()
    assert own(cell, "diff").is_empty() and own(cell, "poly").is_empty()
    inner_diff = kdb.Region(inner.top.begin_shapes_rec(inner.layout.layer(*tech.LAYERS["diff"])))
    assert (flat(cell, "diff") ^ inner_diff).is_empty()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_is_closed(kind, layer):
    cell = ring(kind, mosfet(*NMOS))
    shapes = own(cell, layer)
    if cell.info["strap"]:
        shapes -= kdb.Region(kdb.Box(*(um(value) for value in cell.info["strap"])))
    [polygon] = list(shapes.each())
    assert polygon.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
    assert (kdb.Region(inner_box(cell)) - hole).is_empty()


def test_implant_and_hvi_cover_the_tap():
    cell = ring("ptap", mosfet(*NMOS))
    tap = own(cell, "tap")
    assert (tap.sized(um(tech.RULES["n/psd.5b"])) - own(cell, "psdm")).is_empty()
    assert (tap.sized(um(tech.RULES["hvdifftap.22"])) - flat(cell, "hvi")).is_empty()
    assert (own(cell, "psdm") & flat(cell, "nsdm")).is_empty()


def test_contacts_keep_their_spacing():
    cell = ring("ptap", mirror("nfet_g5v0d10v5", "1:4", 1))
    assert own(cell, "licon1").space_check(um(tech.RULES["licon.2"])).is_empty()
    assert own(cell, "mcon").space_check(um(tech.RULES["ct.2"])).is_empty()
    assert (own(cell, "licon1") - own(cell, "tap")).is_empty()


@pytest.mark.parametrize("low, high, count", [(0.0, 0.0, 1), (0.0, 0.355, 1), (0.0, 0.36, 2), (0.0, 1.0, 3), (0.0, -0.005, 0)])
def test_spread(low, high, count):
    centres = spread(low, high)
    assert len(centres) == count
    assert all(low - 1e-9 <= x <= high + 1e-9 for x in centres)
    assert all(abs(b - a - 0.36) < 1e-9 for a, b in zip(centres, centres[1:]))


def test_ptap_ring_is_strapped_to_the_body():
    inner = mosfet(*NMOS)
    cell = ring("ptap", inner)
    body = next(pin for pin in inner.pins if pin.name == "B")
    ring_pin = next(pin for pin in cell.pins if pin.name == "B")
    assert cell.info["net"] == "B" and cell.info["strap"] is not None
    met1 = flat(cell, "met1")
    [net] = [polygon for polygon in met1.each() if polygon.bbox().contains(kdb.Point(um(body.box[0]), um(body.box[1])))]
    assert kdb.Region(net).bbox().contains(kdb.Point(um(ring_pin.box[0]), um(ring_pin.box[1])))


def test_ntap_ring_joins_the_pmos_well():
    cell = ring("ntap", mosfet(*PMOS))
    well = own(cell, "nwell")
    assert well.count() == 1 and well.holes().is_empty()
    assert (flat(cell, "diff") - well).is_empty()
    assert cell.info["net"] == "B"


def test_ntap_ring_around_nmos_keeps_its_well_apart():
    inner = mosfet(*NMOS)
    cell = ring("ntap", inner)
    well = own(cell, "nwell")
    [polygon] = list(well.each())
    assert polygon.holes() == 1
    diff = flat(cell, "diff") + flat(cell, "tap") - own(cell, "tap")
    assert diff.separation_check(well, um(tech.RULES["hvdifftap.18"])).is_empty()
    assert (diff & well).is_empty()
    assert cell.info["net"] == "GUARD"


def test_ptap_ring_clears_the_pmos_well():
    cell = ring("ptap", mosfet(*PMOS))
    assert own(cell, "tap").separation_check(flat(cell, "nwell"), um(0.43)).is_empty()


def test_cell_without_body_pin_gets_guard():
    canvas = Canvas("plate")
    canvas.box("met1", 0, 0, 2, 2)
    canvas.pin("P", "met1", 0, 0, 2, 2)
    inner = Cell("plate", canvas.layout, ".subckt plate P\n.ends\n", canvas.pins)
    cell = ring("ptap", inner)
    assert [pin.name for pin in cell.pins] == ["P", "GUARD"]
    assert cell.info["polarity"] is None


def test_around_a_written_file_equals_around_the_cell(tmp_path):
    inner = mosfet(*NMOS)
    paths = inner.write(tmp_path)
    from_file = ring("ptap", paths["gds"])
    from_text = ring("ptap", str(paths["gds"]))
    from_cell = ring("ptap", inner)
    assert [pin.line() for pin in from_file.pins] == [pin.line() for pin in from_cell.pins]
    assert from_file.spice == from_text.spice
    assert from_file.info["outer"] == from_cell.info["outer"]


def test_real_pair_from_its_file(tmp_path):
    from urbane.prims import pair
    paths = pair.diff_pair().write(tmp_path)
    cell = ring("ptap", paths["gds"])
    assert cell.name == "ring_ptap_pair"
    assert [pin.name for pin in cell.pins] == ["D1", "D2", "G1", "G2", "S", "B"]
    assert cell.info["net"] == "B"


def test_name_is_kept():
    assert ring("ptap", mosfet(*NMOS), name="guarded").name == "guarded"


def written(tmp_path, cell, **changes):
    paths = cell.write(tmp_path)
    for kind, content in changes.items():
        if content is None:
            paths[kind].unlink()
        else:
            paths[kind].write_bytes(content)
    return paths["gds"]


def two_tops(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "one.gds"
    layout.write(str(path))
    (tmp_path / "one.spice").write_text(".subckt one A\n.ends\n")
    (tmp_path / "one.pins").write_text("A met1 0 0 1 1\n")
    return path


def no_top(tmp_path):
    path = tmp_path / "none.gds"
    kdb.Layout().write(str(path))
    (tmp_path / "none.spice").write_text(".subckt none A\n.ends\n")
    (tmp_path / "none.pins").write_text("A met1 0 0 1 1\n")
    return path


@pytest.mark.parametrize("make, message", [
    (lambda tmp: tmp / "missing.gds", "no such GDS file"),
    (lambda tmp: written(tmp, mosfet(*NMOS), gds=b""), "empty file"),
    (lambda tmp: written(tmp, mosfet(*NMOS), gds=b"garbled text\n"), "not a GDS file"),
    (lambda tmp: written(tmp, mosfet(*NMOS), gds=b"\x00\x06\x00\x02\x02\x58\xff\xff"), "unreadable GDS"),
    (lambda tmp: written(tmp, mosfet(*NMOS), spice=None), "no nfet_g5v0d10v5_w2_l0p5_f2.spice beside it"),
    (lambda tmp: written(tmp, mosfet(*NMOS), pins=None), "no nfet_g5v0d10v5_w2_l0p5_f2.pins beside it"),
    (lambda tmp: written(tmp, mosfet(*NMOS), pins=b"D met2 0 0 1 1\nG met1 0 0 1 1\n"), "lists D G but"),
    (lambda tmp: written(tmp, mosfet(*NMOS), pins=b"D met2 0 0 1\n"), "not a pin line"),
    (lambda tmp: written(tmp, mosfet(*NMOS), spice=b"* nothing\n"), "no .subckt"),
    (two_tops, "exactly one top cell, found 2"),
    (no_top, "exactly one top cell, found 0"),
    (lambda tmp: tmp, "no such GDS file"),
])
def test_bad_around_file_is_refused(make, message, tmp_path):
    path = make(tmp_path)
    before = sorted(tmp_path.iterdir())
    with pytest.raises(ValueError, match=message):
        ring("ptap", path)
    assert sorted(tmp_path.iterdir()) == before


@pytest.mark.parametrize("kind, around, name, message", [
    ("nokit", lambda: mosfet(*NMOS), None, "unknown ring kind 'nokit'"),
    ("PTAP", lambda: mosfet(*NMOS), None, "unknown ring kind"),
    ("ptap", lambda: 42, None, "must be a Cell or the path"),
    ("ptap", lambda: mosfet(*NMOS), "a b", "identifier"),
    ("ptap", lambda: mosfet(*NMOS), "nfet_g5v0d10v5_w2_l0p5_f2", "inner cell's own name"),
])
def test_bad_arguments_are_refused(kind, around, name, message):
    with pytest.raises(ValueError, match=message):
        ring(kind, around(), name=name)


def test_thin_oxide_cell_is_refused():
    canvas = Canvas("thin")
    canvas.box("diff", 0, 0, 1, 1)
    canvas.pin("A", "met1", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="outside hvi"):
        ring("ptap", Cell("thin", canvas.layout, ".subckt thin A\n.ends\n", canvas.pins))


def test_guard_name_clash_is_refused():
    canvas = Canvas("clash")
    canvas.pin("GUARD", "met1", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="already has a pin GUARD"):
        ring("ptap", Cell("clash", canvas.layout, ".subckt clash GUARD\n.ends\n", canvas.pins))


@pytest.mark.parametrize("kind, size", [("ptap", NMOS), ("ntap", PMOS), ("ntap", NMOS), ("ptap", PMOS)])
def test_ring_keeps_its_spacings_to_the_inner_cell(kind, size):
    cell = ring(kind, mosfet(*size))
    rules = tech.RULES
    [inst] = list(cell.top.each_inst())

    def inner(layer):
        return kdb.Region(inst.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer])))

    tap = own(cell, "tap")
    assert tap.separation_check(inner("diff") + inner("tap"), um(rules["hvdifftap.15b"])).is_empty()
    implant = own(cell, "psdm" if kind == "ptap" else "nsdm")
    implants = inner("nsdm") + inner("psdm")
    assert implant.separation_check(implants, um(rules["n/psd.2"])).is_empty()
    assert (implant & implants).is_empty()


def hvi_cell(margin):
    canvas = Canvas("hv")
    canvas.box("diff", 0, 0, 1, 1)
    canvas.box("hvi", -margin, -margin, 1 + margin, 1 + margin)
    canvas.pin("A", "met1", 0, 0, 1, 1)
    return Cell("hv", canvas.layout, ".subckt hv A\n.ends\n", canvas.pins)


def test_diffusion_just_under_hvi_is_accepted():
    assert ring("ptap", hvi_cell(0.0)).info["net"] == "GUARD"


def test_diffusion_just_out_of_hvi_is_refused():
    with pytest.raises(ValueError, match="outside hvi"):
        ring("ptap", hvi_cell(-tech.GRID))


def test_pins_that_differ_from_the_subcircuit_are_refused():
    inner = mosfet(*NMOS)
    inner.spice = inner.spice.replace(" D G S B\n", " D G B S\n", 1)
    with pytest.raises(ValueError, match="its .subckt has D G B S"):
        ring("ptap", inner)


def test_blocked_body_pin_is_left_to_the_substrate():
    canvas = Canvas("boxed")
    canvas.box("diff", 0, 0, 4, 4)
    canvas.box("hvi", -0.2, -0.2, 4.2, 4.2)
    canvas.box("met1", 1.5, 1.5, 2.5, 2.5)
    for x1, y1, x2, y2 in ((0, 0, 4, 1), (0, 3, 4, 4), (0, 1, 1, 3), (3, 1, 4, 3)):
        canvas.box("met1", x1, y1, x2, y2)
    canvas.pin("S", "met1", 0, 0, 4, 1)
    canvas.pin("B", "met1", 1.5, 1.5, 2.5, 2.5)
    cell = ring("ptap", Cell("boxed", canvas.layout, ".subckt boxed S B\n.ends\n", canvas.pins))
    assert cell.info["net"] == "B" and cell.info["strap"] is None
    assert [pin.name for pin in cell.pins] == ["S", "B"]


def test_ptap_ring_around_a_substrate_tap_not_named_b_is_refused():
    inner = mosfet(*NMOS)
    pins = [type(pin)("VSS" if pin.name == "B" else pin.name, pin.layer, pin.box) for pin in inner.pins]
    spice = inner.spice.replace(" D G S B\n", " D G S VSS\n").replace(" B sky130", " VSS sky130")
    renamed = Cell(inner.name, inner.layout, spice, pins)
    with pytest.raises(ValueError, match="taps the substrate"):
        ring("ptap", renamed)
    assert ring("ntap", renamed).info["net"] == "GUARD"
