import math
import re

import klayout.db as kdb
import pytest

from urbane import tech
from urbane.prims import read_pins, subckt_ports
from urbane.prims.capcc import MAX_UNITS, capcc, parse_groups, parse_unit, unit_side


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    cell = capcc("40f", "a:16,b:16,f:1")
    paths = cell.write(tmp_path_factory.mktemp("capcc"))
    return cell, paths


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))


def bottom_plates(path):
    """Each capm box of a GDS with the name of the bottom-plate net under it."""
    layout, top = read(path)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("met1", "via", "met2", "via2", "met3")}
    labels = {name: l2n.make_text_layer(layout.layer(*tech.LAYERS[f"{name}.label"]), f"{name}_label")
              for name in ("met1", "met3")}
    chain = ["met1", "via", "met2", "via2", "met3"]
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, text in labels.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    plates = []
    for polygon in region(layout, top, "capm").each():
        box = polygon.bbox()
        net = l2n.probe_net(layers["met3"], box.center())
        plates.append((box, net.name if net else None))
    return plates


def test_unit_side_for_forty_femtofarads():
    assert parse_unit("40f") == parse_unit("40") == parse_unit(40) == parse_unit("40fF") == 40.0
    assert unit_side(40.0) == pytest.approx(4.32)


def test_smallest_unit_is_accepted_and_the_next_below_refused():
    assert unit_side(parse_unit("2.623f")) == pytest.approx(1.0)
    capcc("2.623f", "a:1,b:1")
    with pytest.raises(ValueError, match="under the capm minimum"):
        unit_side(parse_unit("2.622f"))
    with pytest.raises(ValueError, match="under the capm minimum"):
        capcc("2.622f", "a:1,b:1")


@pytest.mark.parametrize("text", ["forty", "-3f", "0f", "40pF", "40 F", "", "f", "nan", "inf", None, True, [40]])
def test_bad_unit_is_refused(text):
    with pytest.raises(ValueError):
        unit_side(parse_unit(text))


def test_huge_unit_is_refused():
    with pytest.raises(ValueError, match="over the 1000 um"):
        unit_side(parse_unit("3e6f"))


def test_groups_parse_either_way():
    assert parse_groups("a:16, b:16 ,f:1") == [("a", 16), ("b", 16), ("f", 1)]
    assert parse_groups([("a", 4), ("b", 4)]) == [("a", 4), ("b", 4)]


@pytest.mark.parametrize("text, message", [
    ("a:0,b:4", "zero units"),
    ([("a", 0)], "zero units"),
    ([("a", -2)], "fewer than one"),
    ("a:4,A:4", "repeated"),
    ("a:4,b:2,a:1", "repeated"),
    ("a:16,,b:16", "name:count"),
    ("a:16,", "name:count"),
    (",a:16", "name:count"),
    ("a", "name:count"),
    ("a:", "name:count"),
    (":4", "name:count"),
    ("a:1:2", "name:count"),
    ("", "name:count"),
    ("a:1.5", "whole number"),
    ("a:x", "whole number"),
    ("a:-1", "whole number"),
    ([("a", 1.5)], "whole number"),
    ([("a", True)], "whole number"),
    ([], "no groups"),
    ("1a:2", "identifier"),
    ("a-b:2", "identifier"),
    ("top:1,b:1", "clashes with the pin TOP"),
    ("a:1,Dum:1", "clashes with the pin DUM"),
])
def test_bad_groups_are_refused(text, message):
    with pytest.raises(ValueError, match=message):
        parse_groups(text)
    with pytest.raises(ValueError, match=message):
        capcc("40f", text)


def test_unit_limit():
    half = MAX_UNITS // 2
    assert sum(n for _, n in parse_groups(f"a:{half},b:{half}")) == MAX_UNITS
    with pytest.raises(ValueError, match="over the limit"):
        parse_groups(f"a:{half},b:{half + 1}")


@pytest.mark.parametrize("columns", [0, -1, 2.0, True, "3"])
def test_bad_columns_are_refused(columns):
    with pytest.raises(ValueError, match="columns"):
        capcc("40f", "a:4,b:4", columns=columns)


def test_columns_can_be_fixed():
    assert capcc("40f", "a:4,b:4", columns=2).info["core_columns"] == 2
    with pytest.raises(ValueError, match="no arrangement"):
        capcc("40f", "a:4,b:4,f:1", columns=4)


def test_bad_name_is_refused():
    with pytest.raises(ValueError, match="identifier"):
        capcc("40f", "a:4,b:4", name="a b")


def test_pins_and_subcircuit(array):
    cell, paths = array
    assert cell.name == "capcc_40f_a16_b16_f1"
    assert [pin.name for pin in cell.pins] == ["TOP", "A", "B", "F", "DUM"]
    assert read_pins(paths["pins"]) == subckt_ports(paths["spice"]) == ["TOP", "A", "B", "F", "DUM"]
    devices = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    assert len(devices) == 33
    for group, count in (("A", 16), ("B", 16), ("F", 1)):
        lines = [d for d in devices if d[2] == group]
        assert len(lines) == count
        assert all(d[1] == "TOP" and d[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=4.32", "L=4.32"] for d in lines)
    assert not re.search(r"\bm\s*=", cell.spice, re.IGNORECASE)


def test_capm_count_is_units_and_dummies(array):
    cell, paths = array
    plates = bottom_plates(paths["gds"])
    info = cell.info
    assert len(plates) == info["rows"] * info["columns"] == info["units"] + info["dummies"] == 75
    assert all(box.width() == box.height() == 4320 for box, _ in plates)
    names = [net for _, net in plates]
    assert names.count("A") == names.count("B") == 16
    assert names.count("F") == 1
    assert names.count("DUM") == 42


def test_each_group_centroid_is_the_array_centre(array):
    cell, paths = array
    plates = bottom_plates(paths["gds"])
    outline = kdb.Box()
    for box, _ in plates:
        outline += box
    centre = outline.center()
    for group in ("A", "B", "F"):
        boxes = [box for box, net in plates if net == group]
        x = sum(box.center().x for box in boxes) / len(boxes)
        y = sum(box.center().y for box in boxes) / len(boxes)
        assert (x, y) == (centre.x, centre.y)
    assert all(error == 0 for error in cell.info["centroid_error_um"].values())


def test_a_and_b_plates_are_mirror_images(array):
    _, paths = array
    plates = bottom_plates(paths["gds"])
    swap = {"A": "B", "B": "A", "F": "F", "DUM": "DUM"}
    drawn = {(box.left, box.bottom, box.right, box.top, net) for box, net in plates}
    mirrored = {(-box.right, box.bottom, -box.left, box.top, swap[net]) for box, net in plates}
    assert drawn == mirrored


def test_every_layer_is_mirror_symmetric_above_the_bus_zone(array):
    cell, paths = array
    layout, top = read(paths["gds"])
    zone = int(round(cell.info["bus_zone_top_um"] / tech.DBU))
    bbox = top.bbox()
    above = kdb.Region(kdb.Box(-bbox.width() - 1000, zone, bbox.width() + 1000, bbox.top + 1000))
    flip = kdb.Trans(kdb.Trans.M90)
    checked = 0
    for index in layout.layer_indexes():
        shapes = kdb.Region(top.begin_shapes_rec(index)) & above
        assert (shapes ^ shapes.transformed(flip)).is_empty(), layout.get_info(index)
        checked += not shapes.is_empty()
    assert checked >= 8
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.y >= zone:
                assert shape.text.x == 0 and shape.text.string in ("TOP", "DUM")


def test_buses_lie_in_the_bus_zone(array):
    cell, _ = array
    zone = cell.info["bus_zone_top_um"]
    for pin in cell.pins[1:-1]:
        assert pin.layer == "met1" and pin.box[3] <= zone


def test_site_map_is_mirrored_with_a_and_b_swapped(array):
    cell, _ = array
    swap = {"a": "b", "b": "a"}
    for row in cell.info["sites"]:
        assert [swap.get(site, site) for site in reversed(row)] == row


def test_pair_and_self_groups_elsewhere(tmp_path):
    cell = capcc("40f", "a:8,b:8,c:2")
    paths = cell.write(tmp_path)
    plates = bottom_plates(paths["gds"])
    for group in ("A", "B", "C"):
        boxes = [box for box, net in plates if net == group]
        assert sum(box.center().x for box in boxes) == 0
    assert sum(net == "DUM" for _, net in plates) == cell.info["dummies"]


def test_single_units_fall_back_to_least_centroid_error():
    cell = capcc("40f", "a:1,b:1")
    error = cell.info["centroid_error_um"]
    assert error["a"] == error["b"] == pytest.approx(cell.info["pitch_x_um"] / 2)
    assert math.isclose(cell.info["pitch_x_um"], 5.8)
