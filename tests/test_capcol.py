import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from urbane import tech
from urbane.prims import abut, mosfet, read_pins, subckt_ports
from urbane.prims.abut import side_clearance
from urbane.prims.capcc import capcc
from urbane.prims.capcol import unit_from_file, unit_length
from urbane.checks.sides import side_couplings
from urbane.study.with_array import WithArrayError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capcol"
GROUPS = "a1:1,b1:1,a1p:1,b1p:1,a2:2,b2:2,a4:4,b4:4,a8:8,b8:8,f:1"
PINS = ["TOP", "A1", "B1", "A1P", "B1P", "A2", "B2", "A4", "B4", "A8", "B8", "F", "DUM"]
# half the cell width in nm
EDGE = 10050
# fF by which a capacitor of side a and its mirror image on side b may differ


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    cell = capcc("40f", GROUPS, name="pga_array", layout="column", unit_file=CASES / "unit.spice")
    paths = cell.write(tmp_path_factory.mktemp("capcol"))
    return cell, paths


LAYOUTS = {}


def region(path, name):
    if path not in LAYOUTS:
        LAYOUTS[path] = kdb.Layout()
        LAYOUTS[path].read(str(path))
    layout = LAYOUTS[path]
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name])))


def test_rectangular_unit_keeps_forty_femtofarads():
    assert unit_length(40.0, 3.0) == pytest.approx(6.2)
    assert 2.0 * (3.0 + 0.15) * (6.2 + 0.15) == pytest.approx(40.0, abs=0.01)


def test_pins_netlist_and_units(array):
    cell, paths = array
    assert read_pins(paths["pins"]) == PINS
    assert subckt_ports(paths["spice"]) == PINS
    units = [line for line in cell.spice.splitlines() if line.startswith("X")]
    assert len(units) == 33
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2") for line in units)
    assert sum(" TOP A8 " in line for line in units) == 8


def test_width_and_gap_between_the_sides(array):
    cell, _ = array
    assert cell.info["width_um"] == pytest.approx(20.1)
    assert cell.info["side_gap_um"] == pytest.approx(8.02)
    assert cell.info["rows"] == 17


def axis_unit_bottom(path):
    boxes = [p.bbox() for p in region(path, "capm").each()]
    return min(box.bottom for box in boxes if box.height() == 6200 and box.center().x == 0)


def test_every_layer_is_a_mirror_image_down_to_the_axis_unit(array):
    _, paths = array
    flip = kdb.Trans(kdb.Trans.M90)
    above = kdb.Region(kdb.Box(-20000, axis_unit_bottom(paths["gds"]), 20000, 10 ** 6))
    for name in ("met2", "via2", "met3", "capm", "via3", "met4"):
        shapes = region(paths["gds"], name).merged() & above
        mirrored = shapes.transformed(flip).merged()
        assert (shapes ^ mirrored).is_empty(), name


def test_out_and_summing_node_leave_apart(array):
    cell, paths = array
    below = kdb.Region(kdb.Box(-20000, -10 ** 6, 20000, axis_unit_bottom(paths["gds"]) - 1000))
    pins = {pin.name: pin.box for pin in cell.pins}
    at = lambda name: kdb.Region(kdb.Box(*[round(value * 1000) for value in pins[name]]))
    f = (region(paths["gds"], "met2") & below).interacting(at("F"))
    top = (region(paths["gds"], "met4") & below).merged().interacting(at("TOP"))
    assert f.count() == 1 and top.count() == 1
    assert pins["TOP"][2] < 0 < pins["F"][0]
    # no part of F's track below the gap under Cf comes within 1.5 um of TOP's leg
    assert (f.sized(1500) & top).is_empty()


def test_group_pins_leave_on_the_pixel_edge_only(array):
    cell, paths = array
    top = max(pin.box[3] for pin in cell.pins)
    bottom = min(pin.box[1] for pin in cell.pins)
    for pin in cell.pins:
        if pin.name in ("TOP", "F"):
            assert pin.box[1] == pytest.approx(bottom)
        elif pin.name != "DUM":
            assert pin.box[3] == pytest.approx(top), pin.name
    # below the bottom strip under the axis unit only F's track runs in met2
    met2 = region(paths["gds"], "met2")
    axis_unit = [box for box in (p.bbox() for p in region(paths["gds"], "capm").each())
                 if box.width() == 3000 and box.center().x == 0]
    lowest = min(box.bottom for box in axis_unit)
    below = met2 & kdb.Region(kdb.Box(-20000, -10 ** 6, 20000, lowest))
    assert below.merged().count() == 1
    assert below.bbox().width() == 370


def nets(path):
    """Connectivity of met2, via2 and met3 with the met2 pin labels."""
    layout = kdb.Layout()
    layout.read(str(path))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in ("met2", "via2", "met3")}
    label = l2n.make_text_layer(layout.layer(*tech.LAYERS["met2.label"]), "met2_label")
    for name in layers.values():
        l2n.connect(name)
    l2n.connect(layers["met2"], layers["via2"])
    l2n.connect(layers["via2"], layers["met3"])
    l2n.connect(layers["met2"], label)
    l2n.extract_netlist()
    return layout, l2n, layers


def test_no_group_track_runs_under_another_groups_plate(array):
    _, paths = array
    layout, l2n, layers = nets(paths["gds"])
    units = region(paths["gds"], "capm").with_bbox_height(6200, False).with_bbox_width(3000, False)
    assert units.count() == 33
    met2 = region(paths["gds"], "met2")
    checked = 0
    for unit in units.each():
        plate = l2n.probe_net(layers["met3"], unit.bbox().center())
        for piece in (met2 & kdb.Region(unit.bbox().enlarged(140, 140))).merged().each():
            point = piece.bbox().center()
            track = l2n.probe_net(layers["met2"], point)
            assert track is not None and plate is not None
            assert track.cluster_id == plate.cluster_id, (unit.bbox(), point)
            checked += 1
    assert checked >= 33


def test_site_map_and_neighbours(array):
    cell, _ = array
    sites = cell.info["sites"]
    assert sites[1] == ["a1", "cover", "b1"]
    assert sites[-3] == ["a8", "dummy strip", "b8"]
    assert sites[-2] == ["dummy block", "f", "dummy block"]
    f = cell.info["neighbours"]["f"][0]
    assert f == {"outer": "dummy block", "inner": "dummy block", "above": "dummy strip", "below": "strip"}
    assert cell.info["neighbours"]["b1p"][0]["above"] == "b1"


@pytest.mark.parametrize("groups, width", [("a:1,b:1,f:1", 3.2), ("a:1,b:1,f:1", 4.32), ("a:1,b:1,f:1", 5.2),
                                           ("a:8,b:8,c:1,d:1,f:1", 3.5), ("a:1,b:1,f:1", 11.9), (GROUPS, 3.0)])
def test_cover_ends_on_the_dummy_strip_or_clear_of_it(groups, width):
    # with a one-unit last pair the cover ends in the row of the dummy strip above the axis unit
    info = capcc("40f", groups, layout="column", width=width).info
    gap = info["cover_low_um"] - info["dummy_strip_top_um"]
    assert gap <= 0 or gap >= 1.34 + 0.14, (groups, width, gap)


@pytest.mark.parametrize("options, message", [
    ({"width": 0.99}, "under the capm minimum width"),
    ({"width": 3.0, "strip": 0.99}, "narrower than the capm minimum"),
    ({"width": 17.4}, "no aspect at that width gives the capacitance"),
    ({"width": 3.005}, "10 nm grid"),
])
def test_refusals(options, message):
    with pytest.raises(ValueError, match=message):
        capcc("40f", GROUPS, layout="column", **options)


def test_limits_themselves_are_taken():
    capcc("40f", "a:1,b:1,f:1", layout="column", width=1.0, strip=1.0)
    assert unit_length(40.0, 17.3) == pytest.approx(1.0)
    capcc("40f", "a:2,b:2,f:1", layout="column", width=17.3)


def test_one_unit_last_group_needs_room_for_the_central_tie():
    assert unit_length(40.0, 11.9) == pytest.approx(1.51)
    capcc("40f", "a:1,b:1,f:1", layout="column", width=11.9)
    assert unit_length(40.0, 11.95) == pytest.approx(1.50)
    with pytest.raises(ValueError, match="no room for the shield's tie"):
        capcc("40f", "a:1,b:1,f:1", layout="column", width=11.95)


@pytest.mark.parametrize("groups, message", [
    ("a:2,b:2", "exactly one unpaired group"),
    ("a:2,b:2,f:2", "exactly one unpaired group"),
    ("a:2,b:2,f:1,g:1", "exactly one unpaired group"),
    ("f:1", "at least one pair"),
])
def test_column_plan_refusals(groups, message):
    with pytest.raises(ValueError, match=message):
        capcc("40f", groups, layout="column", width=3.0)


def test_grid_layout_refuses_the_column_options():
    with pytest.raises(ValueError, match="column layout only"):
        capcc("40f", "a:16,b:16,f:1", width=3.0)
    with pytest.raises(ValueError, match="column layout only"):
        capcc("40f", "a:16,b:16,f:1", strip=1.0)


@pytest.mark.parametrize("option", [["--width", "0.9"], ["--strip", "0.9"], ["--width", "20"]])
def test_command_refuses_and_writes_nothing(tmp_path, option):
    command = [sys.executable, "-m", "urbane", "prim", "capcc", "--unit", "40f", "--layout", "column",
               "--groups", "a:1,b:1,f:1", "--out", str(tmp_path)] + (["--width", "3"] if option[0] == "--strip" else [])
    result = subprocess.run(command + option, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "error:" in result.stderr
    assert list(tmp_path.iterdir()) == []


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_every_shape_keeps_half_its_spacing_from_the_side_edges(array):
    _, paths = array
    layout, top = read(paths["gds"])
    assert side_clearance(layout, top) == []
    assert top.bbox().left == -EDGE and top.bbox().right == EDGE
    capm = region(paths["gds"], "capm").bbox()
    assert (capm.left, capm.right) == (-EDGE + 420, EDGE - 420)


# half the spacing, or the whole where DUM's met3 runs along the edge, and capm.11 for capm off DUM's plate
@pytest.mark.parametrize("layer, clearance", [("met2", 70), ("via2", 100), ("via3", 100), ("met4", 200),
                                               ("met3", 400), ("capm", 1340)])
@pytest.mark.parametrize("side", [-1, 1])
def test_a_shape_five_nanometres_too_near_an_edge_is_found(array, layer, clearance, side):
    _, paths = array
    # the gap beside F's pin holds no shape of any layer
    y = -134000
    for distance, crowded in ((clearance, False), (clearance - 5, True)):
        layout, top = read(paths["gds"])
        x = side * (EDGE - distance)
        box = kdb.Box(min(x, x - side * 200), y, max(x, x - side * 200), y + 200)
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(box)
        found = side_clearance(layout, top)
        assert bool(found) == crowded, (layer, distance, found)
        if crowded:
            assert [(item.layer, item.side, item.distance) for item in found] == \
                [(layer, "left" if side < 0 else "right", distance / 1000)]


@pytest.mark.parametrize("side", [-1, 1])
def test_capm_on_the_dummy_plate_keeps_half_its_spacing(array, side):
    _, paths = array
    for distance, crowded in ((420, False), (415, True)):
        layout, top = read(paths["gds"])
        x = side * (EDGE - distance)
        # a capm strip on the border's met3 beside the top row
        top.shapes(layout.layer(*tech.LAYERS["capm"])).insert(kdb.Box(min(x, x - side * 1000), -2000,
                                                                      max(x, x - side * 1000), -1000))
        assert bool(side_clearance(layout, top)) == crowded, distance


def test_dummy_metal_may_reach_the_edge_and_other_metal_may_not(array):
    _, paths = array
    layout, top = read(paths["gds"])
    met3 = layout.layer(*tech.LAYERS["met3"])
    # joined to the top strip, so on DUM
    top.shapes(met3).insert(kdb.Box(-EDGE, 5000, -9000, 6600))
    assert side_clearance(layout, top) == []
    # the same metal in the gap beside F's pin is on no net of the border
    top.shapes(met3).insert(kdb.Box(-EDGE, -134400, -9000, -134000))
    assert [(item.layer, item.distance) for item in side_clearance(layout, top)] == [("met3", 0.0)]


@pytest.fixture(scope="module")
def pair(array, tmp_path_factory):
    _, paths = array
    cell = abut(paths["gds"])
    return cell, cell.write(tmp_path_factory.mktemp("pair"))


def test_pair_abuts_two_arrays_at_their_width(pair):
    cell, paths = pair
    assert cell.name == "pga_array_pair"
    layout, top = read(paths["gds"])
    places = sorted(instance.trans.disp.x for instance in top.each_inst())
    assert places == [-EDGE, EDGE]
    assert all(instance.cell.name == "pga_array" for instance in top.each_inst())
    assert top.bbox().width() == 4 * EDGE
    assert cell.info["pitch_um"] == 20.1


def test_pair_shares_dum_and_keeps_every_other_pin_apart(pair):
    cell, paths = pair
    outer = [f"L_{name}" for name in PINS[:-1]] + [f"R_{name}" for name in PINS[:-1]] + ["DUM"]
    assert read_pins(paths["pins"]) == outer
    assert subckt_ports(paths["spice"], "pga_array_pair") == outer
    assert subckt_ports(paths["spice"], "pga_array") == PINS
    calls = [line.split() for line in cell.spice.splitlines() if line.startswith("X") and line.endswith("pga_array")]
    assert calls == [["XL"] + [f"L_{name}" for name in PINS[:-1]] + ["DUM", "pga_array"],
                     ["XR"] + [f"R_{name}" for name in PINS[:-1]] + ["DUM", "pga_array"]]
    assert not any("m=" in line.lower() for line in cell.spice.splitlines() if line.startswith("X"))


def test_pair_dummy_metal_joins_across_the_joint(pair):
    cell, paths = pair
    layout, top = read(paths["gds"])
    met3 = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["met3"]))).merged()
    dum = next(pin for pin in cell.pins if pin.name == "DUM")
    point = kdb.Point(round((dum.box[0] + dum.box[2]) * 500), round((dum.box[1] + dum.box[3]) * 500))
    joined = met3.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
    assert joined.count() == 1 and joined.bbox().width() == 4 * EDGE
    # nothing else crosses the joint
    others = (met3 - joined) + kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["met4"]))).merged()
    others += kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["met2"]))).merged()
    assert others.interacting(kdb.Region(kdb.Box(-1, -10 ** 6, 1, 10 ** 6))).is_empty()


def test_abut_refuses_a_cell_that_crowds_its_edge(array, tmp_path):
    _, paths = array
    layout, top = read(paths["gds"])
    top.shapes(layout.layer(*tech.LAYERS["met2"])).insert(kdb.Box(-EDGE + 65, -134000, -EDGE + 265, -133800))
    layout.write(str(tmp_path / "pga_array.gds"))
    for suffix in ("spice", "pins"):
        (tmp_path / f"pga_array.{suffix}").write_text(paths[suffix].read_text())
    with pytest.raises(ValueError, match="cannot abut a copy of itself: met2 0.065 um from the left edge"):
        abut(tmp_path / "pga_array.gds")


@pytest.mark.parametrize("options, message", [
    ({"shared": ["VSS"]}, "no pin VSS to share"),
    ({"shared": []}, "no shared pin"),
    ({"name": "pga_array"}, "inner cell's own name"),
])
def test_abut_refusals(pair, array, options, message):
    _, paths = array
    with pytest.raises(ValueError, match=message):
        abut(paths["gds"], **options)


def test_abut_refuses_a_cell_with_devices():
    with pytest.raises(ValueError, match="only metal, via and capm layers"):
        abut(mosfet("nfet_g5v0d10v5", 2.0, 0.5, 1), shared=["B"])


def test_unit_file_gives_the_unit():
    assert unit_from_file(CASES / "unit.spice", 40.0) == (3.0, 6.2)
    cell = capcc("40f", "a:1,b:1,f:1", layout="column", unit_file=CASES / "unit.spice")
    assert cell.info["width_of_unit_um"] == 3.0 and cell.info["length_of_unit_um"] == 6.2
    assert "W=3 L=6.2" in cell.spice


@pytest.mark.parametrize("name, message", [
    ("none.spice", "no such parameter file"),
    ("empty.spice", "holds no .param line"),
    ("no_width.spice", "no .param w_cap"),
    ("no_length.spice", "no .param l_cap"),
    ("garbled.spice", "value of w_cap is not a number"),
    ("long.spice", "l_cap = 6.21 um with w_cap = 3 um gives 40.068 fF"),
    ("short.spice", "l_cap = 6.19 um with w_cap = 3 um gives 39.942 fF"),
    ("width_off_grid.spice", "w_cap = 3.005: .* not on the 10 nm grid"),
])
def test_unit_file_refusals(name, message):
    with pytest.raises(ValueError, match=message):
        unit_from_file(CASES / name, 40.0)


def test_unit_file_takes_no_width_and_no_grid_layout():
    with pytest.raises(ValueError, match="not both"):
        capcc("40f", GROUPS, layout="column", width=3.0, unit_file=CASES / "unit.spice")
    with pytest.raises(ValueError, match="column layout only"):
        capcc("40f", "a:16,b:16,f:1", unit_file=CASES / "unit.spice")


@pytest.mark.parametrize("name", ["none.spice", "no_length.spice", "garbled.spice", "long.spice"])
def test_command_refuses_a_bad_unit_file_and_writes_nothing(tmp_path, name):
    command = [sys.executable, "-m", "urbane", "prim", "capcc", "--unit", "40f", "--layout", "column",
               "--groups", "a:1,b:1,f:1", "--unit-file", str(CASES / name), "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "error:" in result.stderr and name in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_command_fails_on_a_cross_coupling_and_on_a_missing_netlist(tmp_path):
    command = [sys.executable, "-m", "urbane.checks.sides"]
    result = subprocess.run(command + [str(CASES / "couplings_cross.spice")], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1 and "A8 to B8" in result.stdout
    result = subprocess.run(command + [str(tmp_path / "none.spice")], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1 and "error:" in result.stderr
    result = subprocess.run(command + [str(CASES / "couplings_clean.spice")], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_coupling_check_on_written_netlists(tmp_path):
    assert side_couplings(CASES / "couplings_clean.spice") == []
    assert side_couplings(CASES / "couplings_cross.spice") == ["A8 to B8: 1e-06 fF across the axis"]
    with pytest.raises(WithArrayError, match="no .ends"):
        side_couplings(CASES / "couplings_garbled.spice")
    with pytest.raises(FileNotFoundError):
        side_couplings(CASES / "none.spice")


@pytest.mark.parametrize("femtofarads, fails", [(1.82832, False), (1.82834, True)])
def test_coupling_check_holds_the_sides_to_a_mirror_image(tmp_path, femtofarads, fails):
    text = (CASES / "couplings_clean.spice").read_text()
    uneven = tmp_path / "uneven.spice"
    uneven.write_text(text.replace("Cw5 B1 TOP 1.82733e-15", f"Cw5 B1 TOP {femtofarads}e-15"))
    faults = side_couplings(uneven)
    assert bool(faults) == fails
    if fails:
        assert len(faults) == 2 and all("in the mirror" in fault for fault in faults)
