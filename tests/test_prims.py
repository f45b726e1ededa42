import klayout.db as kdb
import pytest

from urbane import tech
from urbane.prims import mirror, mosfet, read_pins, subckt_ports
from urbane.prims.mirror import parse_ratio, unit_order


def gate_area(cell):
    layout = cell.layout
    def region(name):
        return kdb.Region(cell.top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
    return (region("poly") & region("diff")).area() * tech.DBU ** 2


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
@pytest.mark.parametrize("w, l, fingers", [(0.42, 0.5, 1), (2.0, 0.5, 2), (1.5, 1.0, 3)])
def test_gate_area_is_w_l_fingers(device, w, l, fingers):
    cell = mosfet(device, w, l, fingers)
    assert gate_area(cell) == pytest.approx(w * l * fingers, rel=1e-9)


def test_mirror_gate_area_counts_units_and_dummies():
    cell = mirror("nfet_g5v0d10v5", "1:4", dummies=2, w=2.0, l=1.0)
    assert gate_area(cell) == pytest.approx(2.0 * 1.0 * (2 * 5 + 2 * 2), rel=1e-9)


@pytest.mark.parametrize("build", [
    lambda: mosfet("pfet_g5v0d10v5", 2.0, 0.5, 2),
    lambda: mirror("nfet_g5v0d10v5", "1:4", 1),
])
def test_pin_list_equals_subckt_ports(build, tmp_path):
    cell = build()
    paths = cell.write(tmp_path)
    assert read_pins(paths["pins"]) == subckt_ports(paths["spice"], cell.name)
    assert [pin.name for pin in cell.pins] == subckt_ports(paths["spice"])


def test_labels_sit_on_their_pin_shapes(tmp_path):
    cell = mosfet("nfet_g5v0d10v5", 2.0, 0.5, 2)
    for pin in cell.pins:
        layer = cell.layout.layer(*tech.LAYERS[f"{pin.layer}.label"])
        texts = [shape.text for shape in cell.top.shapes(layer).each() if shape.is_text()]
        assert [text.string for text in texts].count(pin.name) == 1


@pytest.mark.parametrize("reference, output, order", [(1, 4, "BBABB"), (1, 1, "BA"), (2, 2, "BABA"), (4, 1, "AABAA")])
def test_unit_order(reference, output, order):
    assert "".join(unit_order(reference, output)) == order


def test_reference_sits_at_the_centre_of_a_one_to_four_mirror():
    order = unit_order(1, 4)
    assert order == order[::-1]


@pytest.mark.parametrize("text", ["1:0", "0:4", "1:4.5", "abc", "1:", ":4", "1:2:3", "-1:4", ""])
def test_bad_ratio_is_refused(text):
    with pytest.raises(ValueError, match="positive whole numbers"):
        parse_ratio(text)


def test_good_ratio_parses_either_way_round():
    assert parse_ratio("1:4") == (1, 4)
    assert parse_ratio("4:1") == (4, 1)
    assert parse_ratio((3, 2)) == (3, 2)


@pytest.mark.parametrize("kwargs, message", [
    (dict(device="nokit", w=2.0, l=0.5), "unknown device 'nokit'"),
    (dict(device="nfet_g5v0d10v5", w=0.415, l=0.5), "under the minimum"),
    (dict(device="nfet_03v3_nvt", w=2.0, l=0.495), "under the minimum"),
    (dict(device="pfet_g5v0d10v5", w=2.0, l=0.5, fingers=0), "fingers"),
    (dict(device="pfet_g5v0d10v5", w=2.0, l=0.5, fingers=1.5), "fingers"),
    (dict(device="nfet_g5v0d10v5", w=2.001, l=0.5), "grid"),
    (dict(device="nfet_g5v0d10v5", w=float("nan"), l=0.5), "number"),
])
def test_bad_mosfet_is_refused(kwargs, message):
    with pytest.raises(ValueError, match=message):
        mosfet(**kwargs)


def test_minimum_sizes_are_accepted():
    for device in tech.DEVICES.values():
        mosfet(device.name, device.min_w, device.min_l)


def test_bad_name_is_refused():
    with pytest.raises(ValueError, match="identifier"):
        mosfet("nfet_g5v0d10v5", 2.0, 0.5, name="a b")


@pytest.mark.parametrize("text", ["", "D met1 0 0 1\n", "D met9 0 0 1 1\n", "D met1 0 0 one 1\n"])
def test_garbled_pin_file_fails(tmp_path, text):
    path = tmp_path / "bad.pins"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_pins(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no such pin file"):
        read_pins(tmp_path / "none.pins")
    with pytest.raises(ValueError, match="no such SPICE file"):
        subckt_ports(tmp_path / "none.spice")


def test_spice_without_subckt_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("* nothing here\nR1 a b 1k\n")
    with pytest.raises(ValueError, match="no .subckt"):
        subckt_ports(path)
