import json
import subprocess
import sys
import tomllib

import pytest

from urbane import taus


def run(*args):
    command = [sys.executable, "-m", "urbane", "taus", *args]
    return subprocess.run(command, capture_output=True, text=True)


def packaged():
    return tomllib.loads(taus.TABLE.read_text())


def write(path, data):
    lines = ["[paper]"] + [f"{key} = {json.dumps(value)}" for key, value in data["paper"].items()]
    for row in data["signal"]:
        lines += ["", "[[signal]]"] + [f"{key} = {json.dumps(value)}" for key, value in row.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def flagged(output):
    lines = output.splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith("rows whose printed tau differs")), None)
    if start is None:
        return []
    names = []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        names.append(line.split()[0])
    return names


def test_only_tx_differs():
    result = run()
    assert result.returncode == 0, result.stderr
    assert flagged(result.stdout) == ["TX"]
    for name in ("SEL", "TX", "RST", "PIX_OUT"):
        assert any(line.startswith(name) for line in result.stdout.splitlines())


@pytest.mark.parametrize("factor, shown", [(1.0101, True), (1.0099, False), (0.9899, True), (0.9901, False)])
def test_one_percent_limit_both_ways(tmp_path, factor, shown):
    data = packaged()
    row = next(row for row in data["signal"] if row["name"] == "RST")
    row["tau_ns"] = 4.3 * 11.4 / 4 * factor
    result = run("--table", str(write(tmp_path / "table.toml", data)))
    assert result.returncode == 0, result.stderr
    assert ("RST" in flagged(result.stdout)) == shown


def test_line_times_match_hand_sums():
    sel = 4.7 * 12.3 / 4
    tx = 3.2 * 21.2 / 4
    rst = 4.3 * 11.4 / 4
    pix = (2.3 + 10) * 5.5
    conventional = 2 * 3 * sel + 4 * 3 * tx + 4 * 3 * rst + 4 * 5 * pix
    pipeline = 4 * 3 * sel + 2 * 5 * pix

    table = taus.load()
    assert table.line_time("conventional") == pytest.approx(conventional)
    assert table.line_time("pipeline") == pytest.approx(pipeline)
    output = run().stdout
    assert f"{conventional:.1f}" in output
    assert f"{pipeline:.1f}" in output
    assert "settling only" in output


def drop(key):
    def change(row):
        del row[key]
    return change


def put(key, value):
    def change(row):
        row[key] = value
    return change


@pytest.mark.parametrize("change, message", [
    (drop("c_pf"), "signal TX: field 'c_pf' is missing"),
    (drop("direction"), "signal TX: field 'direction' is missing"),
    (put("r_kohm", "high"), "signal TX: field 'r_kohm' must be a number"),
    (put("r_kohm", 0), "signal TX: field 'r_kohm' must be positive"),
    (put("c_pf", -21.2), "signal TX: field 'c_pf' must be positive"),
    (put("direction", "z-axis"), "signal TX: field 'direction' must be x-axis or y-axis"),
    (put("pipeline", -1), "signal TX: field 'pipeline' must be a whole number"),
    (put("conventional", 2.5), "signal TX: field 'conventional' must be a whole number"),
    (put("conventional", True), "signal TX: field 'conventional' must be a whole number"),
    (put("r_follower_kohm", 10.0), "signal TX: field 'r_follower_kohm' applies to a y-axis"),
    (put("tau", 17.2), "signal TX: unknown field 'tau'"),
])
def test_loader_names_row_and_field(tmp_path, change, message):
    data = packaged()
    change(next(row for row in data["signal"] if row["name"] == "TX"))
    with pytest.raises(ValueError, match=message):
        taus.load(write(tmp_path / "table.toml", data))


def test_loader_refuses_an_empty_table(tmp_path):
    data = packaged()
    data["signal"] = []
    with pytest.raises(ValueError, match="no \\[\\[signal\\]\\] rows"):
        taus.load(write(tmp_path / "table.toml", data))


def refused(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("python -m urbane taus: error: ")
    assert message in result.stderr


@pytest.mark.parametrize("change, message", [
    (drop("r_kohm"), "signal TX: field 'r_kohm' is missing"),
    (put("c_pf", "twenty"), "signal TX: field 'c_pf' must be a number, not 'twenty'"),
])
def test_garbled_row_fails_through_the_cli(tmp_path, change, message):
    data = packaged()
    change(next(row for row in data["signal"] if row["name"] == "TX"))
    refused(run("--table", str(write(tmp_path / "table.toml", data))), message)


def test_text_that_is_not_toml_fails_through_the_cli(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[[signal]\nname = SEL\n")
    refused(run("--table", str(path)), "not a TOML file")


def test_missing_file_fails_through_the_cli(tmp_path):
    refused(run("--table", str(tmp_path / "nothing.toml")), "no such table file")
