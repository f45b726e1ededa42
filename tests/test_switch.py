import klayout.db as kdb
import pytest

from urbane import tech
from urbane.prims import read_pins, subckt_ports
from urbane.prims.switch import switch

DBU = tech.DBU


def region(cell, layer):
    index = cell.layout.find_layer(*tech.LAYERS[layer])
    return kdb.Region() if index is None else kdb.Region(cell.top.begin_shapes_rec(index))


def pin_box(cell, name):
    [pin] = [pin for pin in cell.pins if pin.name == name]
    x1, y1, x2, y2 = pin.box
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def vias_under(cell, name):
    bus = pin_box(cell, name)
    return sorted(via.bbox().center().x for via in region(cell, "via").each() if bus.contains(via.bbox().center()))


def test_default_switch(tmp_path):
    cell = switch()
    assert cell.name == "switch_w2_l0p5_f1"
    paths = cell.write(tmp_path)
    assert read_pins(paths["pins"]) == subckt_ports(paths["spice"], cell.name) == ["D", "G", "S", "B"]
    instances = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    assert [fields[1:6] for fields in instances] == [["D", "G", "S", "B", "sky130_fd_pr__nfet_03v3_nvt"]]


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_both_channel_terminals_are_on_met2(fingers):
    cell = switch(fingers=fingers)
    layers = {pin.name: pin.layer for pin in cell.pins}
    assert layers == {"D": "met2", "G": "met1", "S": "met2", "B": "met1"}
    metal = region(cell, "met2").merged()
    for name in ("D", "S"):
        assert kdb.Region(pin_box(cell, name)).not_inside(metal).is_empty()

    # one via a diffusion column, drains on odd columns and sources on even ones
    drains, sources = vias_under(cell, "D"), vias_under(cell, "S")
    assert len(drains) == (fingers + 1) // 2
    assert len(sources) == fingers // 2 + 1
    columns = sorted(drains + sources)
    assert columns[::2] == sources and columns[1::2] == drains
    assert metal.count() == 2


@pytest.mark.parametrize("w, l, fingers", [(2.0, 0.5, 1), (2.0, 0.5, 2), (0.42, 0.5, 1), (1.5, 1.0, 3)])
def test_gate_area_is_w_l_fingers(w, l, fingers):
    cell = switch(w, l, fingers)
    gate = (region(cell, "poly") & region(cell, "diff")).area() * DBU ** 2
    assert gate == pytest.approx(w * l * fingers, rel=1e-9)
    assert len([line for line in cell.spice.splitlines() if line.startswith("X")]) == fingers


def test_native_markers_cover_the_gates():
    cell = switch()
    gate = region(cell, "poly") & region(cell, "diff")
    assert gate.not_inside(region(cell, "lvtn")).is_empty()
    assert gate.not_inside(region(cell, "areaid.lvnative")).is_empty()
    assert gate.not_inside(region(cell, "hvi")).is_empty()


def test_names():
    assert switch(0.42, 0.5, 2).name == "switch_w0p42_l0p5_f2"
    assert switch(name="s1_group8").name == "s1_group8"


@pytest.mark.parametrize("kwargs, message", [
    (dict(w=0.415), "under the minimum"),
    (dict(l=0.495), "under the minimum"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=1.5), "fingers"),
    (dict(fingers=-1), "fingers"),
    (dict(w=2.001), "grid"),
    (dict(w=float("inf")), "number"),
    (dict(l="0.5"), "number"),
    (dict(name="a b"), "identifier"),
    (dict(name="1switch"), "identifier"),
])
def test_bad_switch_is_refused(kwargs, message):
    with pytest.raises(ValueError, match=message):
        switch(**kwargs)
