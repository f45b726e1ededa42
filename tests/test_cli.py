import subprocess
import sys

import pytest

from urbane.prims import read_pins, subckt_ports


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
