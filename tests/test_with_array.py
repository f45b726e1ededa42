import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from urbane.study import with_array
from urbane.study.with_array import WithArrayError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/with_array"
COLUMN = (CASES / "column.spice").read_text()
SMALL = (CASES / "array.spice").read_text()
EXTRACTED = (CASES / "pga_array_extracted.spice").read_text()
GROUPS = ["A1", "A1P", "A2", "A4", "A8", "B1", "B1P", "B2", "B4", "B8"]


def pga_body(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt pga "))
    end = next(index for index in range(start, len(lines)) if lines[index] == ".ends")
    return lines[start + 1:end]


def floating_load_x8():
    """fF that signoff run signoff/prims.toml gave, from its report or else from doc/capcc.rst."""
    report = ROOT / "build/signoff/prims/report.json"
    if report.is_file():
        figures = json.loads(report.read_text()).get("figures", {})
        if "spec.floating_load_x8" in figures:
            return figures["spec.floating_load_x8"]
    text = (ROOT / "doc/capcc.rst").read_text()
    section = text.split("\nSumming node\n------------\n")[1]
    row = re.search(r"^x8\s+([\d.]+) fF\s+([\d.]+) fF\s+([\d.]+) fF\s*$", section, re.M)
    return max(float(value) for value in row.groups())


# pin mapping

def test_every_pin_lands_on_its_net_and_the_33_capacitors_go():
    copy = with_array.with_array(COLUMN, SMALL, 3, 5)
    body = pga_body(copy)
    instance = [line.split() for line in body if line.startswith("xarray ")]
    assert len(instance) == 1
    header = next(line.split() for line in copy.splitlines() if line.startswith(".subckt pga_array "))
    pins = dict(zip(header[2:], instance[0][1:-1]))
    assert instance[0][-1] == "pga_array"
    assert pins == {"DUM": "VSS", "F": "OUT", "TOP": "SUM", "untied_substrate": "VSS",
                    **{group: group for group in GROUPS}}

    names = [line.split()[0] for line in body if line.strip()]
    assert not [name for name in names if re.fullmatch(r"XC(F|[AB].*)", name)]
    assert names.count("XCL[1]") == names.count("XCL[0]") == 1
    assert len(body) == len(pga_body(COLUMN)) - 33 + 14
    for line in pga_body(COLUMN):
        if not line.startswith(("XCA", "XCB", "XCF")):
            assert line in body


def test_array_is_copied_with_its_substrate_on_a_pin():
    copy = with_array.with_array(COLUMN, SMALL, 3, 5)
    lines = copy.splitlines()
    start = lines.index(".subckt pga_array DUM F B8 A8 B4 A4 B2 A2 B1P A1P B1 A1 TOP untied_substrate")
    end = lines.index(".ends pga_array")
    body = lines[start + 1:end]
    assert "X1 TOP F sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85" in body
    assert "Cw0 B8 untied_substrate 50f" in body
    assert not [line for line in body if line.startswith("R")]
    assert start > lines.index(".subckt ota INP INN OUT IBIAS VDD VSS")


def test_array_is_renamed_where_the_column_has_one_of_its_name():
    column = COLUMN + ".subckt pga_array A B\nr1 A B 1\n.ends\n"
    copy = with_array.with_array(column, SMALL, 3, 5)
    assert ".subckt pga_array_1 DUM F" in copy
    assert [line for line in pga_body(copy) if line.startswith("xarray ")][0].endswith(" pga_array_1")


def test_wiring_capacitors_take_the_asked_values():
    body = pga_body(with_array.with_array(COLUMN, SMALL, 2.5, 7))
    wiring = {line.split()[1]: line.split() for line in body if line.startswith("cwiring_")}
    assert sorted(wiring) == sorted(GROUPS + ["SUM"])
    for net, tokens in wiring.items():
        assert tokens[2] == "VSS"
        assert float(tokens[3]) == pytest.approx((7 if net == "SUM" else 2.5) * 1e-15, rel=1e-12)


# wiring limits

@pytest.mark.parametrize("group, summing", [(0, 5), (3, 0), (-1, 5), (3, -0.5), (float("nan"), 5),
                                            (3, float("inf")), ("3x", 5)])
def test_wiring_must_be_a_positive_capacitance(group, summing):
    with pytest.raises(WithArrayError, match="not a"):
        with_array.with_array(COLUMN, SMALL, group, summing)


def test_tiny_wiring_is_accepted():
    body = pga_body(with_array.with_array(COLUMN, SMALL, 1e-6, 1e-6))
    assert "cwiring_sum SUM VSS 1e-21" in body
    assert "cwiring_b8 B8 VSS 1e-21" in body


# array refusals

def broken(old, new):
    assert old in SMALL
    return SMALL.replace(old, new)


@pytest.mark.parametrize("text, words", [
    (broken(".subckt pga_array", ".subckt other"), "0 .subckt pga_array"),
    (SMALL + SMALL, "2 .subckt pga_array"),
    (broken(".ends pga_array\n", ""), "has no .ends"),
    (broken(".ends pga_array", ".ends other"), "ends as other"),
    (broken("Cw1 TOP DUM 1e-14", "Cw1 TOP DUM lots"), "line 9: cannot read 'Cw1 TOP DUM lots'"),
    (broken("Cw1 TOP DUM 1e-14", "M1 TOP DUM A1 A1 nfet"), "line 9: cannot read 'M1"),
    (broken("Cw1 TOP DUM 1e-14", "Rw1 TOP DUM 10"), "line 9: cannot read 'Rw1"),
    (broken("Cw1 TOP DUM 1e-14", "Cw1 TOP DUM -1e-14"), "not positive"),
    (broken("X3 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1", "X3 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2"),
     "no w= and l="),
    (broken("X3 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1", "X3 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=1 l=x"),
     "cannot read 'l=x'"),
    (broken(".ends pga_array", ".ends pga_array\nX9 A B other"), "outside the subcircuit"),
    (broken(" A8 B4", " B4"), "has no pin A8"),
    (broken(" F B8", " B8"), "has no pin F"),
    (broken(" A1 TOP", " A1"), "has no pin TOP"),
    (broken(" A1 TOP", " A1 TOP VDD"), "a pin VDD that maps to no net"),
    (broken(" A1 TOP", " A1 TOP A1"), "repeats the pin A1"),
])
def test_garbled_array_is_refused(text, words):
    with pytest.raises(WithArrayError, match=re.escape(words)):
        with_array.with_array(COLUMN, text, 3, 5)


# column refusals

@pytest.mark.parametrize("old, new, words", [
    ("XCA8[3] SUM A8", "", "no capacitor XCA8[3]"),
    ("XCF SUM OUT", "", "no capacitor XCF"),
    ("XCB1P SUM B1P", "", "no capacitor XCB1P"),
    ("XCA4[2] SUM A4", "XCA4[2] SUM A8", "XCA4[2] is SUM A8"),
    ("XCF SUM OUT", "XCF OUT SUM", "XCF is OUT SUM"),
    ("XCB1 SUM B1 sky130_fd_pr__cap_mim_m3_1", "XCB1 SUM B1 sky130_fd_pr__cap_mim_m4_2", "not a"),
    ("XCA8[0] SUM A8", "XCA8[8] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2\nXCA8[0] SUM A8",
     "XCA8[8] is not one of the 33"),
    ("XCA1 SUM A1", "XCA1 SUM A1 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2\nXCA1 SUM A1", "XCA1 twice"),
    (" IBIAS VDD VSS\n", " IBIAS VDD GND\n", "no port VSS"),
    (".subckt pga ", ".subckt column ", "0 pga subcircuits"),
])
def test_column_without_its_33_capacitors_is_refused(old, new, words):
    assert old in COLUMN
    with pytest.raises(WithArrayError, match=re.escape(words)):
        with_array.with_array(COLUMN.replace(old, new, 1), SMALL, 3, 5)


def test_unit_size_does_not_matter():
    column = COLUMN.replace("W=3 L=6.2", "W=4.32 L=4.32")
    assert with_array.with_array(column, SMALL, 3, 5).replace("W=4.32 L=4.32", "W=3 L=6.2") == \
        with_array.with_array(COLUMN, SMALL, 3, 5)


# summing-node load

def test_load_of_the_small_array_follows_the_series_formula():
    bare = with_array.summing_load(with_array.with_array(COLUMN, SMALL, 1e-9, 1e-9))
    assert bare.cin == pytest.approx(50, rel=1e-9)
    assert bare.cf == pytest.approx(50, rel=1e-9)
    assert bare.array == pytest.approx(10 + 50 * 50 / 100, rel=1e-9)

    wired = with_array.summing_load(with_array.with_array(COLUMN, SMALL, 3, 5))
    assert wired.array == pytest.approx(35, rel=1e-9)
    assert wired.wired == pytest.approx(10 + 50 * 53 / 103 + 5, rel=1e-9)

    side_b = with_array.summing_load(with_array.with_array(COLUMN, SMALL, 3, 5), side="B")
    assert side_b.array == pytest.approx(10 + 50 * 7 / 57, rel=1e-9)
    assert side_b.wired == pytest.approx(10 + 50 * 10 / 60 + 5, rel=1e-9)
    assert side_b.cin == pytest.approx(50, rel=1e-9)


def test_load_of_the_extracted_array_agrees_with_the_floating_bench():
    load = with_array.summing_load(with_array.with_array(COLUMN, EXTRACTED, 3, 5))
    assert load.array == pytest.approx(floating_load_x8(), rel=0.10)
    assert load.wired > load.array + 5

    # tt figures of the floating bench in doc/capcc.rst, which has no wiring
    bare = with_array.summing_load(with_array.with_array(COLUMN, EXTRACTED, 1e-9, 1e-9))
    assert bare.array == pytest.approx(98.1, abs=0.05)
    assert bare.cin == pytest.approx(335.55, abs=0.01)
    assert bare.cf == pytest.approx(41.907, abs=0.001)
    x1 = with_array.summing_load(with_array.with_array(COLUMN, EXTRACTED, 1e-9, 1e-9), gain=1)
    assert x1.array == pytest.approx(119.7, abs=0.05)
    assert x1.cin == pytest.approx(41.98, abs=0.005)


def test_load_needs_one_array_in_the_copy():
    with pytest.raises(WithArrayError, match="0 instances of an extracted array"):
        with_array.summing_load(COLUMN)
    copy = with_array.with_array(COLUMN, SMALL, 3, 5)
    with pytest.raises(WithArrayError, match="no transfer at x3"):
        with_array.summing_load(copy, gain=3)
    with pytest.raises(WithArrayError, match="has 13 nodes for the 14 pins"):
        with_array.summing_load(copy.replace("SUM VSS pga_array", "SUM pga_array"))


# command

def run(tmp_path, *extra):
    command = [sys.executable, "-m", "urbane.study.with_array", "--netlist", str(CASES / "column.spice"),
               "--array", str(CASES / "pga_array_extracted.spice"), "--out", str(tmp_path / "copy"), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_writes_both_copies_and_prints_the_load(tmp_path):
    result = run(tmp_path, "--group-wiring", "2", "--sum-wiring", "4")
    assert result.returncode == 0, result.stderr
    netlist = tmp_path / "copy/pga.spice"
    assert "cwiring_sum SUM VSS 4e-15" in netlist.read_text()
    config = (tmp_path / "copy/pga.toml").read_text()
    assert f'schematic = "{netlist.as_posix()}"' in config
    assert 'schematic = "build/netlist/ota.spice"' in config
    assert "98.06 fF beyond them from the array" in result.stdout


@pytest.mark.parametrize("extra, words", [
    (("--array", "missing.spice"), "no array netlist"),
    (("--array", str(CASES / "column.spice")), "0 .subckt pga_array"),
    (("--netlist", "missing.spice"), "no column netlist"),
    (("--netlist", str(CASES / "array.spice")), "0 pga subcircuits"),
    (("--config", "missing.toml"), "no configuration"),
    (("--config", str(CASES / "array.spice")), "0 times, not once"),
    (("--group-wiring", "0"), "--group-wiring '0' fF is not a positive capacitance"),
    (("--sum-wiring", "-5"), "--sum-wiring '-5' fF is not a positive capacitance"),
    (("--sum-wiring", "five"), "is not a capacitance in fF"),
])
def test_command_refuses_bad_input_and_writes_nothing(tmp_path, extra, words):
    result = run(tmp_path, *extra)
    assert result.returncode == 1
    assert words in result.stderr
    assert not (tmp_path / "copy").exists()
