import subprocess
import sys

import klayout.db as kdb
import pytest

from cases import draw
from urbane.checks import rings
from urbane.prims import mosfet
from urbane.prims.ring import ring


def check(name):
    return rings.check_file(draw.write_case(name))


def verdicts(results):
    return [(result.path, result.ok) for result in results]


def test_closed_ring_passes():
    [result] = check("ring_passes")
    assert result.ok
    assert result.path == "case_ring_passes/pair"
    assert result.origin == pytest.approx((10.0, 5.0))
    assert result.well == "NMOS"
    assert result.line().endswith(": pass")


def test_ring_touching_the_bounding_box_passes():
    [result] = check("ring_touches")
    assert result.ok


@pytest.mark.parametrize("name, reason", [
    ("ring_with_gap", "not closed"),
    ("ring_with_narrow_gap", "not closed"),
    ("ring_cuts_in", "cuts into"),
    ("no_ring", "no ptap ring"),
    ("ring_around_other_cell", "no ptap ring"),
    ("pmos_in_ptap_ring", "needs a closed ntap ring"),
])
def test_bad_ring_fails(name, reason):
    [result] = check(name)
    assert not result.ok
    assert reason in result.reason
    assert "FAIL" in result.line()


def test_pmos_pair_in_ntap_ring_passes():
    [result] = check("pmos_in_ntap_ring")
    assert result.ok and result.well == "PMOS"


def test_rotated_and_mirrored_pairs_pass():
    results = check("rotated_and_mirrored")
    assert verdicts(results) == [("case_rotated_and_mirrored/block/pair", True),
                                 ("case_rotated_and_mirrored/pair", True)]
    assert results[0].origin == pytest.approx((23.0, -12.0))
    assert results[1].orientation == "m45"


def test_each_array_member_is_judged():
    results = check("array_one_ringed")
    assert verdicts(results) == [("case_array_one_ringed/pair[0]", True), ("case_array_one_ringed/pair[1]", False)]


def test_layout_without_pair_fails():
    [result] = check("no_pair")
    assert not result.ok and result.path is None
    assert "no cell named pair or pair_*" in result.reason


def test_missing_file_fails(tmp_path):
    [result] = rings.check_file(tmp_path / "none.gds")
    assert not result.ok and result.reason == "no such file"


@pytest.mark.parametrize("content, reason", [
    (b"", "empty file"),
    (b"this is not a layout\n", "not a GDS file"),
    (b"\x00\x06\x00\x02\x02\x58\xff\xff\x12\x34", "unreadable GDS"),
])
def test_garbled_file_fails(content, reason):
    path = draw.HERE / "garbled.gds"
    path.write_bytes(content)
    [result] = rings.check_file(path)
    assert not result.ok and reason in result.reason


def test_directory_fails(tmp_path):
    [result] = rings.check_file(tmp_path)
    assert not result.ok and result.reason == "not a file"


def test_pair_names():
    assert rings.is_pair("pair") and rings.is_pair("pair_nfet")
    assert not rings.is_pair("pairs") and not rings.is_pair("ring_ptap_pair") and not rings.is_pair("Pair")


def test_top_cell_that_is_a_pair_is_found():
    layout, top = draw.layout_with("pair")
    assert [placement.path for placement in rings.find_pairs(layout, top)] == ["pair"]


def test_pair_at_the_top_with_its_own_ring_fails():
    layout = kdb.Layout()
    draw.stand_in_pair(layout)
    [result] = rings.check_layout(layout, "pair alone")
    assert result.path == "pair" and not result.ok


def test_pair_taps_are_not_a_ring():
    layout, top = draw.layout_with("top")
    draw.place(top, draw.stand_in_pair(layout), 1.0, 1.0)
    assert rings.tap_rings(layout, top)["ptap"].is_empty()
    assert rings.tap_rings(layout, top, patterns=())["ptap"].count() == 1


def test_encloses():
    frame = kdb.Region(kdb.Box(0, 0, 1000, 1000)) - kdb.Region(kdb.Box(100, 100, 900, 900))
    assert rings.encloses(frame, kdb.Box(100, 100, 900, 900)) == "closed"
    assert rings.encloses(frame, kdb.Box(95, 100, 900, 900)) == "cut"
    assert rings.encloses(frame, kdb.Box(2000, 2000, 2100, 2100)) is None
    assert rings.encloses(kdb.Region(kdb.Box(0, 0, 1000, 1000)), kdb.Box(100, 100, 200, 200)) is None


def test_main_exit_codes(capsys):
    passing, failing = draw.write_case("ring_passes"), draw.write_case("no_ring")
    assert rings.main([str(passing)]) == 0
    assert rings.main([str(passing), str(failing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[-1].startswith(f"{failing}: case_no_ring/pair at (2.000, 2.000) um r0, NMOS: FAIL")


@pytest.mark.parametrize("argv", [[], ["--cells", " , ", "a.gds"]])
def test_bad_command_line_is_refused(argv):
    with pytest.raises(SystemExit) as stop:
        rings.main(argv)
    assert stop.value.code == 2


def test_cell_patterns_select_other_cells(tmp_path):
    cell = ring("ptap", mosfet("nfet_g5v0d10v5", 2.0, 0.5, 2))
    path = cell.write(tmp_path)["gds"]
    assert not rings.check_file(path)[0].ok
    [result] = rings.check_file(path, patterns=("nfet_*",))
    assert result.ok


def test_command_runs_as_a_module():
    path = draw.write_case("ring_passes")
    done = subprocess.run([sys.executable, "-m", "urbane.checks.rings", str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip().endswith("NMOS: pass")


@pytest.mark.parametrize("polarity, kind", [("n", "ptap"), ("p", "ntap")])
def test_ring_cell_around_a_stand_in_pair_passes(polarity, kind):
    cell = draw.stand_in_pair_cell(polarity)
    ringed = ring(kind, cell)
    assert rings.check_layout(ringed.layout, ringed.name)[0].ok
    assert not rings.check_layout(cell.layout, cell.name)[0].ok


def test_ring_cell_around_the_real_pair_passes(tmp_path):
    from urbane.prims import pair
    paths = pair.diff_pair().write(tmp_path)
    ring_path = ring("ptap", paths["gds"]).write(tmp_path)["gds"]
    assert [result.ok for result in rings.check_file(ring_path)] == [True]
    assert [result.ok for result in rings.check_file(paths["gds"])] == [False]

