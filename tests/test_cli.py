import subprocess
import sys
from pathlib import Path

import pytest

from urbane.prims import read_pins, subckt_ports

UNIT = str(Path(__file__).resolve().parent / "cases" / "capcol" / "unit.spice")


def run(tmp_path, *args):
    command = [sys.executable, "-m", "urbane", "prim", *args, "--out", str(tmp_path / "out")]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("args, message", [
    (["mosfet", "--dev", "nokit"], "unknown device 'nokit'"),
    (["mirror", "--dev", "nokit", "--ratio", "1:4"], "unknown device 'nokit'"),
    (["mirror", "--ratio", "1:0"], "positive whole numbers"),
    (["mirror", "--ratio", "1:4.5"], "positive whole numbers"),
    (["mirror", "--ratio", "abc"], "positive whole numbers"),
    (["mosfet", "--w", "0.3"], "under the minimum"),
    (["mosfet", "--l", "0.4"], "under the minimum"),
    (["mirror", "--w", "0.4", "--ratio", "1:4"], "under the minimum"),
    (["mosfet", "--fingers", "0"], "fingers"),
    (["mosfet", "--fingers", "two"], "not a whole number"),
    (["mosfet", "--w", "wide"], "not a number"),
    (["mirror", "--dummies", "-1"], "dummies"),
    (["pair", "--fingers", "6"], "multiple of 4"),
    (["pair", "--name", "input"], "must be 'pair'"),
    (["switch", "--w", "0.3"], "under the minimum"),
    (["capcc", "--unit", "2.5f"], "capm"),
    (["capcc", "--groups", "a:16,b:0"], "zero"),
    (["capcc", "--groups", "a:16,A:16"], "repeated"),
    (["capcc", "--groups", "a:16,,b"], "group"),
    (["ring", "--kind", "ptap", "--around", "nothing.gds"], "no such GDS file"),
    (["ring", "--kind", "wide", "--around", "nothing.gds"], "unknown ring kind"),
    (["abut", "--around", "nothing.gds"], "no such GDS file"),
    (["capcc", "--layout", "column", "--groups", "a:1,b:1,f:1", "--unit-file", "nothing.spice"],
     "no such parameter file"),
    (["capcc", "--layout", "column", "--groups", "a:1,b:1,f:1", "--unit-file", UNIT, "--width", "3"], "not both"),
    (["capcc", "--unit-file", UNIT], "column layout only"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, args, message):
    result = run(tmp_path, *args)
    assert result.returncode != 0
    assert message in result.stderr
    out = tmp_path / "out"
    assert not out.exists() or not any(out.iterdir())


def test_readme_mirror_writes_three_views(tmp_path):
    result = run(tmp_path, "mirror", "--dev", "nfet_g5v0d10v5", "--ratio", "1:4", "--dummies", "1")
    assert result.returncode == 0, result.stderr
    out = tmp_path / "out"
    names = sorted(path.name for path in out.iterdir())
    stem = "mirror_nfet_g5v0d10v5_1to4"
    assert names == [f"{stem}.gds", f"{stem}.pins", f"{stem}.spice"]
    assert read_pins(out / f"{stem}.pins") == subckt_ports(out / f"{stem}.spice") == ["IN", "OUT", "S", "B"]


def test_name_option(tmp_path):
    result = run(tmp_path, "mosfet", "--dev", "nfet_03v3_nvt", "--name", "switch_a")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "switch_a.gds").is_file()


def test_help_exits_cleanly():
    result = subprocess.run([sys.executable, "-m", "urbane", "prim", "mirror", "--help"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "--ratio" in result.stdout


@pytest.mark.parametrize("content, message", [(b"", "empty file"), (b"not a layout", "not a GDS file")])
def test_ring_refuses_an_empty_or_unreadable_around_file(tmp_path, content, message):
    inner = tmp_path / "inner.gds"
    inner.write_bytes(content)
    (tmp_path / "inner.spice").write_text(".subckt inner A\n.ends\n")
    (tmp_path / "inner.pins").write_text("A met1 0 0 1 1\n")
    result = run(tmp_path, "ring", "--kind", "ptap", "--around", str(inner))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


def test_readme_capcc_and_ring_write_their_views(tmp_path):
    out = tmp_path / "out"
    assert run(tmp_path, "pair").returncode == 0
    result = run(tmp_path, "ring", "--kind", "ptap", "--around", str(out / "pair.gds"))
    assert result.returncode == 0, result.stderr
    assert read_pins(out / "ring_ptap_pair.pins") == ["D1", "D2", "G1", "G2", "S", "B"]
    result = run(tmp_path, "capcc", "--unit", "40f", "--groups", "a:16,b:16,f:1")
    assert result.returncode == 0, result.stderr
    assert subckt_ports(out / "capcc_40f_a16_b16_f1.spice") == ["TOP", "A", "B", "F", "DUM"]


def test_readme_column_array_and_its_pair_write_their_views(tmp_path):
    out = tmp_path / "out"
    result = run(tmp_path, "capcc", "--unit", "40f", "--layout", "column", "--unit-file", UNIT, "--name", "pga_array",
                 "--groups", "a1:1,b1:1,a1p:1,b1p:1,a2:2,b2:2,a4:4,b4:4,a8:8,b8:8,f:1")
    assert result.returncode == 0, result.stderr
    result = run(tmp_path, "abut", "--around", str(out / "pga_array.gds"))
    assert result.returncode == 0, result.stderr
    pins = read_pins(out / "pga_array_pair.pins")
    assert pins == subckt_ports(out / "pga_array_pair.spice", "pga_array_pair")
    assert pins[0] == "L_TOP" and pins[12] == "R_TOP" and pins[-1] == "DUM" and len(pins) == 25
    result = run(tmp_path, "abut", "--around", str(out / "pga_array.gds"), "--shared", "DUM,VSS", "--name", "other")
    assert result.returncode == 1 and "no pin VSS to share" in result.stderr
    assert not (out / "other.gds").exists()
