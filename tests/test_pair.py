import klayout.db as kdb
import pytest

from benchdeck import parse_figures
from urbane import spice, tech
from urbane.prims import read_pins, subckt_ports
from urbane.prims.pair import BAR_GAP, diff_pair, unit_order

DBU = tech.DBU


def region(cell, layer):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer])))


def pin_box(cell, name):
    [pin] = [pin for pin in cell.pins if pin.name == name]
    x1, y1, x2, y2 = pin.box
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def gates(cell):
    """Gate rectangles from left to right."""
    shapes = list((region(cell, "poly") & region(cell, "diff")).merged().each())
    return sorted((shape.bbox() for shape in shapes), key=lambda box: box.left)


def drain_columns(cell, pin):
    """x of every drain column that a via ties to the given met2 bus."""
    bus = pin_box(cell, pin)
    return [via.bbox().center().x for via in region(cell, "via").each() if bus.contains(via.bbox().center())]


def split_by_drain(cell):
    """Gates of device 1 and device 2, found from the drain bus their drain column is tied to."""
    reach = round((tech.RULES["licon.1"] / 2 + 0.08) / DBU) + 1
    found = {}
    for pin in ("D1", "D2"):
        columns = drain_columns(cell, pin)
        found[pin] = [gate for gate in gates(cell)
                      if any(abs(gate.left - x) <= reach or abs(gate.right - x) <= reach for x in columns)]
    return found["D1"], found["D2"]


def area(boxes):
    return sum(box.area() for box in boxes) * DBU ** 2


def centroid(boxes):
    return sum(box.center().x * box.area() for box in boxes) / sum(box.area() for box in boxes) * DBU


def row_centre(cell):
    box = region(cell, "diff").bbox()
    return box.center().x * DBU


CASES = [
    dict(),
    dict(device="pfet_g5v0d10v5", name="pair_pfet"),
    dict(fingers=8, name="pair_f8"),
    dict(device="nfet_03v3_nvt", w=0.42, l=0.5, fingers=4, dummies=0, name="pair_small"),
    dict(w=1.5, l=0.5, fingers=12, dummies=2, name="pair_f12"),
]


@pytest.mark.parametrize("kwargs", CASES)
def test_each_device_has_w_l_fingers_of_gate(kwargs):
    cell = diff_pair(**kwargs)
    w, l, fingers, dummies = cell.info["w"], cell.info["l"], cell.info["fingers"], cell.info["dummies"]
    one, two = split_by_drain(cell)
    assert len(one) == len(two) == fingers
    assert not set(map(str, one)) & set(map(str, two))
    assert area(one) == pytest.approx(w * l * fingers, rel=1e-9)
    assert area(two) == pytest.approx(w * l * fingers, rel=1e-9)
    assert area(gates(cell)) == pytest.approx(w * l * (2 * fingers + 2 * dummies), rel=1e-9)
    assert cell.info["device_gate_area_um2"] == pytest.approx(w * l * fingers)


@pytest.mark.parametrize("kwargs", CASES)
def test_both_centroids_sit_at_the_row_centre(kwargs):
    cell = diff_pair(**kwargs)
    one, two = split_by_drain(cell)
    centre = row_centre(cell)
    assert centroid(one) == pytest.approx(centre, abs=DBU)
    assert centroid(two) == pytest.approx(centre, abs=DBU)

    # the same from the unit order alone
    dummies = cell.info["dummies"]
    drawn = gates(cell)
    active = drawn[dummies:len(drawn) - dummies]
    order = cell.info["order"]
    by_order = {kind: [gate for k, gate in enumerate(active) if order[k // 2] == kind] for kind in "AB"}
    assert list(map(str, by_order["A"])) == list(map(str, one))
    assert list(map(str, by_order["B"])) == list(map(str, two))


def test_device_1_gates_hang_from_the_upper_bar_and_device_2_from_the_lower():
    cell = diff_pair(fingers=8, name="pair_f8")
    w = cell.info["w"]
    one, two = split_by_drain(cell)
    polygons = list(region(cell, "poly").merged().each())

    def owner(gate):
        [polygon] = [p for p in polygons if p.bbox().contains(gate.center()) and p.inside(gate.center())]
        return polygon.bbox()

    upper = {str(owner(gate)) for gate in one}
    lower = {str(owner(gate)) for gate in two}
    assert len(upper) == len(lower) == 1
    assert owner(one[0]).top * DBU >= w + BAR_GAP
    assert owner(two[0]).bottom * DBU <= -BAR_GAP


@pytest.mark.parametrize("fingers, order", [(4, "ABBA"), (8, "ABBAABBA"), (12, "ABBAABBAABBA")])
def test_unit_order(fingers, order):
    assert "".join(unit_order(fingers)) == order
    assert diff_pair(fingers=fingers, name=f"pair_f{fingers}").info["order"] == order


def test_pins_equal_subckt_ports(tmp_path):
    cell = diff_pair()
    paths = cell.write(tmp_path)
    assert [pin.name for pin in cell.pins] == ["D1", "D2", "G1", "G2", "S", "B"]
    assert read_pins(paths["pins"]) == subckt_ports(paths["spice"], "pair") == ["D1", "D2", "G1", "G2", "S", "B"]
    assert {pin.name: pin.layer for pin in cell.pins} == {
        "D1": "met2", "D2": "met2", "G1": "met1", "G2": "met1", "S": "met1", "B": "met1"}


def test_one_instance_per_finger_without_multiplier():
    cell = diff_pair(fingers=8, name="pair_f8")
    instances = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    assert len(instances) == 16
    assert all(not any(field.lower().startswith("m=") for field in fields) for fields in instances)
    assert sum(fields[1:5] == ["D1", "G1", "S", "B"] for fields in instances) == 8
    assert sum(fields[1:5] == ["D2", "G2", "S", "B"] for fields in instances) == 8
    assert all(fields[5] == "sky130_fd_pr__nfet_g5v0d10v5" for fields in instances)


def test_pmos_pair_sits_in_one_nwell():
    cell = diff_pair("pfet_g5v0d10v5", name="pair_pfet")
    wells = region(cell, "nwell").merged()
    assert wells.count() == 1
    assert region(cell, "diff").inside(wells).count() == region(cell, "diff").count()
    assert diff_pair().layout.find_layer(*tech.LAYERS["nwell"]) is None


def test_default_name_and_accepted_names():
    assert diff_pair().name == "pair"
    assert diff_pair(name="pair_input").name == "pair_input"


@pytest.mark.parametrize("kwargs, message", [
    (dict(fingers=2), "multiple of 4"),
    (dict(fingers=6), "multiple of 4"),
    (dict(fingers=0), "multiple of 4"),
    (dict(fingers=-4), "multiple of 4"),
    (dict(fingers=4.0), "multiple of 4"),
    (dict(fingers="4"), "multiple of 4"),
    (dict(fingers=True), "multiple of 4"),
    (dict(device="nokit"), "unknown device 'nokit'"),
    (dict(w=0.415), "under the minimum"),
    (dict(l=0.495), "under the minimum"),
    (dict(w=2.001), "grid"),
    (dict(w="2"), "number"),
    (dict(dummies=-1), "dummies"),
    (dict(dummies=1.0), "dummies"),
    (dict(name="input_pair"), "must be 'pair'"),
    (dict(name="pairs"), "must be 'pair'"),
    (dict(name="Pair_a"), "must be 'pair'"),
    (dict(name="pair a"), "identifier"),
    (dict(name=""), "identifier"),
])
def test_bad_pair_is_refused(kwargs, message):
    with pytest.raises(ValueError, match=message):
        diff_pair(**kwargs)


def test_smallest_pair_is_accepted():
    cell = diff_pair("nfet_g5v0d10v5", w=0.42, l=0.5, fingers=4, dummies=0)
    assert len(gates(cell)) == 8


def operating_point(cell, folder):
    """Drain currents of the schematic pair under three biases, at tt."""
    library = spice.model_library()
    biases = {"equal": (2.0, 2.0, 1.2, 1.2), "gate": (2.0, 2.0, 1.25, 1.2), "drain": (2.5, 2.0, 1.2, 1.2)}
    deck = ["* pair operating point", f".lib {library} tt", cell.spice]
    for case, (d1, d2, g1, g2) in biases.items():
        deck += [f"x{case} {case}_d1 {case}_d2 {case}_g1 {case}_g2 0 0 {cell.name}",
                 f"v{case}_d1 {case}_d1 0 {d1}", f"v{case}_d2 {case}_d2 0 {d2}",
                 f"v{case}_g1 {case}_g1 0 {g1}", f"v{case}_g2 {case}_g2 0 {g2}"]
    deck += [".control", "op"]
    for case in biases:
        for side in ("d1", "d2"):
            deck += [f"let {case}_{side} = -i(v{case}_{side})", f"print {case}_{side}"]
    deck += [".endc", ".end"]
    log = spice.run("\n".join(deck) + "\n", folder, "pair_op.sp", timeout=300)
    return {name: values[0] for name, values in parse_figures(log).items()}


def test_schematic_pair_splits_current_by_its_own_gate_and_drain(tmp_path):
    current = operating_point(diff_pair(), tmp_path)

    # equal gates and drains give equal currents
    assert current["equal_d1"] > 1e-6
    assert current["equal_d2"] == pytest.approx(current["equal_d1"], rel=1e-6)

    # G1 raised moves D1 only
    assert current["gate_d1"] > 1.1 * current["equal_d1"]
    assert current["gate_d2"] == pytest.approx(current["equal_d2"], rel=1e-6)

    # D1 raised moves D1 only
    assert current["drain_d1"] > current["equal_d1"] * (1 + 1e-3)
    assert current["drain_d2"] == pytest.approx(current["equal_d2"], rel=1e-6)
