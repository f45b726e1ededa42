import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchdeck import parse_figures
from urbane import spice
from urbane.netlist import NetlistError, evaluate, netlist, read_params, xschem_netlist

CASES = Path(__file__).resolve().parent / "cases" / "netlist"
INVERTER = CASES / "inv.sch"
GOOD = CASES / "good.spice"
PLAIN_NUMBER = re.compile(r"-?\d+(\.\d+)?(e[-+]\d+)?")


def run(*args):
    return subprocess.run([sys.executable, "-m", "urbane.netlist", *map(str, args)], capture_output=True, text=True)


def instances(text):
    """Instance lines by name, as (nodes and subcircuit, parameters)."""
    found = {}
    for line in text.splitlines():
        if line[:1] in "Xx":
            words = [field for field in line.split() if "=" not in field]
            pairs = dict(field.split("=", 1) for field in line.split() if "=" in field)
            found[words[0]] = (words[1:], pairs)
    return found


@pytest.fixture(scope="module")
def good_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("good") / "inv.spice"
    netlist(INVERTER, GOOD, out)
    return out.read_text()


def test_good_netlist_has_numbers_only(good_netlist):
    lines = good_netlist.splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt inv VDD A Y VSS"]
    assert lines[-1] == ".ends"
    assert not any(line.lower().startswith((".param", ".include", ".lib", ".end ")) for line in lines)
    assert not re.search(r"['{}]", good_netlist)

    devices = instances(good_netlist)
    assert sorted(devices) == ["XC1", "XMN", "XMP"]
    for name, (words, pairs) in devices.items():
        for key, value in pairs.items():
            assert PLAIN_NUMBER.fullmatch(value), f"{name} {key}={value}"


def test_good_netlist_keeps_names_nodes_and_multipliers(good_netlist):
    devices = instances(good_netlist)
    assert devices["XMP"][0] == ["Y", "A", "VDD", "VDD", "sky130_fd_pr__pfet_g5v0d10v5"]
    assert devices["XMN"][0] == ["Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]
    assert devices["XC1"][0] == ["Y", "VSS", "sky130_fd_pr__cap_mim_m3_1"]
    assert [devices["XMP"][1][key] for key in ("W", "L", "nf")] == ["8", "1", "4"]
    assert [devices["XMN"][1][key] for key in ("W", "L", "nf")] == ["2", "0.5", "1"]
    for name in ("XMP", "XMN"):
        assert (devices[name][1]["mult"], devices[name][1]["m"]) == ("1", "1")
    assert devices["XC1"][1] == {"W": "10", "L": "10", "MF": "1", "m": "1"}


@pytest.mark.parametrize("name, w, nf, ad, as_, pd, ps", [
    # int((nf+1)/2) * W/nf * 0.29 and int((nf+2)/2) * W/nf * 0.29, perimeters 2 * int(...) * (W/nf + 0.29)
    ("XMN", 2, 1, 1 * 2 * 0.29, 1 * 2 * 0.29, 2 * 1 * 2.29, 2 * 1 * 2.29),
    ("XMP", 8, 4, 2 * 2 * 0.29, 3 * 2 * 0.29, 2 * 2 * 2.29, 2 * 3 * 2.29),
])
def test_junction_areas_match_hand_calculation(good_netlist, name, w, nf, ad, as_, pd, ps):
    pairs = instances(good_netlist)[name][1]
    assert (float(pairs["W"]), float(pairs["nf"])) == (w, nf)
    assert float(pairs["ad"]) == pytest.approx(ad, rel=1e-12)
    assert float(pairs["as"]) == pytest.approx(as_, rel=1e-12)
    assert float(pairs["pd"]) == pytest.approx(pd, rel=1e-12)
    assert float(pairs["ps"]) == pytest.approx(ps, rel=1e-12)
    assert float(pairs["nrd"]) == pytest.approx(0.29 / w, rel=1e-12)


def test_changed_parameter_changes_the_netlist(tmp_path):
    params = tmp_path / "wider.spice"
    params.write_text(GOOD.read_text().replace(".param w_p = 8", ".param w_p = 12"))
    netlist(INVERTER, params, tmp_path / "inv.spice")
    pairs = instances((tmp_path / "inv.spice").read_text())["XMP"][1]
    assert (pairs["W"], pairs["nf"], pairs["ad"], pairs["as"]) == ("12", "4", "1.74", "2.61")


def test_ports_follow_the_schematic_pins_without_a_symbol(tmp_path):
    schematic = tmp_path / "buffer.sch"
    shutil.copy(INVERTER, schematic)
    netlist(schematic, GOOD, tmp_path / "buffer.spice")
    assert ".subckt buffer A Y VDD VSS" in (tmp_path / "buffer.spice").read_text().splitlines()


def test_quoted_and_escaped_braced_names_give_the_same_numbers(tmp_path, good_netlist):
    schematic = tmp_path / "inv.sch"
    text = INVERTER.read_text().replace("W=w_n\n", "W=\\{w_n\\}\n").replace("L=l_n\n", "L='l_n'\n")
    schematic.write_text(text)
    shutil.copy(CASES / "inv.sym", tmp_path / "inv.sym")
    raw = xschem_netlist(schematic)
    assert "L='l_n' W={w_n} nf=nf_n" in raw
    netlist(schematic, GOOD, tmp_path / "inv.spice")
    assert instances((tmp_path / "inv.spice").read_text()) == instances(good_netlist)


BUFFER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {inv.sym} 0 0 0 0 {name=x1}
C {inv.sym} 200 0 0 0 {name=x2}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=middle}
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 lab=middle}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=Y}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 0 40 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 200 40 0 0 {name=l8 lab=VSS}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=A}
C {devices/opin.sym} 300 -100 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 300 -150 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 300 150 0 0 {name=p4 lab=VSS}
"""


def test_project_symbols_are_found_on_the_library_path(tmp_path, monkeypatch):
    schematic = tmp_path / "buffer.sch"
    schematic.write_text(BUFFER)
    monkeypatch.setattr("urbane.netlist.LIBRARY", tmp_path / "library")
    with pytest.raises(NetlistError, match="Symbol not found: inv.sym"):
        netlist(schematic, GOOD, tmp_path / "buffer.spice")

    monkeypatch.setattr("urbane.netlist.LIBRARY", CASES)
    netlist(schematic, GOOD, tmp_path / "buffer.spice")
    lines = (tmp_path / "buffer.spice").read_text().splitlines()
    assert ".subckt buffer A Y VDD VSS" in lines
    assert "x1 VDD A middle VSS inv" in lines and "x2 VDD middle Y VSS inv" in lines
    assert ".subckt inv VDD A Y VSS" in lines
    assert sorted(instances("\n".join(lines))) == ["XC1", "XMN", "XMP", "x1", "x2"]


def test_command_line_writes_the_netlist(tmp_path):
    out = tmp_path / "build" / "inv.spice"
    result = run(INVERTER, "--params", GOOD, "-o", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(out)
    assert "XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 " in out.read_text()


@pytest.mark.parametrize("schematic, params, message", [
    ("absent.sch", "good.spice", "absent.sch: no such schematic"),
    ("nokit.sch", "good.spice", "xschem reported:\nl_s_d(): Symbol not found: nokit/nfet_g5v0d10v5.sym"),
    ("braces.sch", "good.spice", "an unescaped { or } in an attribute does this): nf=nf_n mult=1"),
    ("off_pin.sch", "good.spice", "XMN: net1 reaches this pin only"),
    ("stray_label.sch", "good.spice", "xschem failed (exit 10):\nError: undriven node: stray"),
    ("inv.sch", "absent.spice", "absent.spice: no such parameter file"),
    ("inv.sch", "empty.spice", "empty.spice: holds no .param line"),
    ("inv.sch", "comments_only.spice", "comments_only.spice: holds no .param line"),
    ("inv.sch", "garbled.spice", "garbled.spice:4: expected '.param name = value'"),
    ("inv.sch", "not_a_number.spice", "not_a_number.spice:3: value of l_n is not a number"),
    ("inv.sch", "no_l_p.spice", "XMP: parameter l_p (in L=l_p) is not in"),
    ("inv.sch", "zero_fingers.spice", "XMP: cannot evaluate ad='int((nf+1)/2) * W/nf * 0.29': division by zero"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, schematic, params, message):
    out = tmp_path / "out" / "inv.spice"
    result = run(CASES / schematic, "--params", CASES / params, "-o", out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.parent.exists()


def test_pins_that_differ_from_the_symbol_fail(tmp_path):
    shutil.copy(INVERTER, tmp_path / "inv.sch")
    (tmp_path / "inv.sym").write_text((CASES / "inv.sym").read_text().replace("name=VSS", "name=GND"))
    with pytest.raises(NetlistError, match="symbol pin: GND not in schematic"):
        netlist(tmp_path / "inv.sch", GOOD, tmp_path / "inv.spice")
    assert not (tmp_path / "inv.spice").exists()


def test_unknown_function_fails(tmp_path):
    schematic = tmp_path / "inv.sch"
    schematic.write_text(INVERTER.read_text().replace("W=w_n\n", "W='sqrt(w_n)'\n"))
    with pytest.raises(NetlistError, match=r"XMN: cannot evaluate W='sqrt\(w_n\)': unknown function sqrt"):
        netlist(schematic, GOOD, tmp_path / "inv.spice")


def test_every_missing_parameter_is_listed(tmp_path):
    params = tmp_path / "short.spice"
    params.write_text(".param w_n = 2\n.param l_n = 0.5\n")
    with pytest.raises(NetlistError) as error:
        netlist(INVERTER, params, tmp_path / "inv.spice")
    for name in ("nf_n", "w_p", "l_p", "nf_p", "w_c", "l_c"):
        assert f"parameter {name} " in str(error.value)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        netlist(INVERTER, GOOD, tmp_path / "inv.spice")


def test_kit_without_xschem_set_up_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NetlistError, match="no xschem set-up of sky130A"):
        netlist(INVERTER, GOOD, tmp_path / "inv.spice")


def test_read_params_scales_and_names(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text("* sizes\n\n.param W_IN = 2\n.param c_unit=40f\n.PARAM r_big = 2.2MEG\n"
                    ".param small = 1m\n.param offset = -0.5\n.param tiny = 1.5e-6\n.param ratio = .25\n")
    assert read_params(path) == pytest.approx({"w_in": 2, "c_unit": 40e-15, "r_big": 2.2e6, "small": 1e-3,
                                               "offset": -0.5, "tiny": 1.5e-6, "ratio": 0.25}, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (".param w_in = 2\n.param W_in = 3\n", ":2: w_in is set again (first on line 1)"),
    (".param nf = 2\n", ":1: nf is the instance's own value"),
    (".param w_in = 2 l_in = 1\n", ":1: expected '.param name = value'"),
    (".param w_in = 2*l_in\n", ":1: value of w_in is not a number"),
    (".param w_in = 2mil\n", ":1: value of w_in is not a number"),
    (".param w_in =\n", ":1: expected '.param name = value'"),
    ("w_in 2\n", ":1: expected '.param name = value'"),
])
def test_read_params_refuses(tmp_path, text, message):
    path = tmp_path / "params.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=re.escape(f"{path}{message}")):
        read_params(path)


@pytest.mark.parametrize("text, value", [
    ("2", 2.0),
    ("w", 3.0),
    ("'int((nf+1)/2) * W/nf * 0.29'", 2 * 0.75 * 0.29),
    ("{2*w + 1u}", 6.000001),
    ("'-w + -(-1)'", -2.0),
    ("'int(-2.5)'", -2.0),
    ("'1 - 2 - 3'", -4.0),
    ("'12 / 2 / 3'", 2.0),
])
def test_evaluate(text, value):
    assert evaluate(text, {"w": 3.0, "nf": 4.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("'__import__(1)'", "unknown function __import__"),
    ("'2**3'", "unexpected '\\*'"),
    ("'(2'", "missing '\\)'"),
    ("'2 +'", "ends too early"),
    ("''", "empty expression"),
    ("'1/(w-3)'", "division by zero"),
    ("'w; 1'", "unexpected text"),
])
def test_evaluate_refuses(text, message):
    with pytest.raises(NetlistError, match=message):
        evaluate(text, {"w": 3.0})


def operating_point(folder, parts):
    """Supply current and the pmos junction areas of the inverter at mid-rail, from ngspice -b."""
    library = spice.model_library()
    device = "@m.x1.xmp.msky130_fd_pr__pfet_g5v0d10v5"
    deck = ["* inverter at mid-rail", f".lib {library} tt"]
    deck += [f".include {part}" for part in parts]
    deck += [
        "vdd vdd 0 3.3",
        "vss vss 0 0",
        "va a 0 1.65",
        "x1 vdd a y vss inv",
        ".control",
        "op",
        "let supply = -i(vdd)",
        f"let drain_area = {device}[ad]",
        f"let source_area = {device}[as]",
        "print supply drain_area source_area",
        ".endc",
        ".end",
    ]
    log = spice.run("\n".join(deck) + "\n", folder, timeout=300)
    return {name: values[-1] for name, values in parse_figures(log).items()}


def test_evaluated_netlist_simulates_as_the_raw_one(tmp_path, good_netlist):
    raw = tmp_path / "raw" / "inv.spice"
    raw.parent.mkdir()
    raw.write_text(xschem_netlist(INVERTER))
    assert "W=w_p" in raw.read_text()
    evaluated = tmp_path / "evaluated" / "inv.spice"
    evaluated.parent.mkdir()
    evaluated.write_text(good_netlist)

    expected = operating_point(raw.parent, [GOOD, raw])
    found = operating_point(evaluated.parent, [evaluated])
    assert expected["supply"] > 1e-6
    assert found["supply"] == pytest.approx(expected["supply"], rel=1e-6)
    assert found["drain_area"] == pytest.approx(1.16e-12, rel=1e-6)
    assert found["source_area"] == pytest.approx(1.74e-12, rel=1e-6)
    assert (found["drain_area"], found["source_area"]) == pytest.approx(
        (expected["drain_area"], expected["source_area"]), rel=1e-6)


# sizes split over two parameter files, as the column takes the OTA's and its own

def test_two_parameter_files_give_the_netlist_of_one(tmp_path):
    whole = tmp_path / "whole.spice"
    split = tmp_path / "split.spice"
    assert run(INVERTER, "--params", GOOD, "-o", whole).returncode == 0
    result = run(INVERTER, "--params", CASES / "good_nmos.spice", "--params", CASES / "good_rest.spice", "-o", split)
    assert result.returncode == 0, result.stderr
    assert whole.read_text().splitlines()[1:] == split.read_text().splitlines()[1:]
    assert "with good_nmos.spice and good_rest.spice" in split.read_text().splitlines()[0]


def test_a_name_set_in_two_parameter_files_fails(tmp_path):
    out = tmp_path / "out" / "inv.spice"
    result = run(INVERTER, "--params", GOOD, "--params", CASES / "good_nmos.spice", "-o", out)
    assert result.returncode != 0
    assert "good_nmos.spice: w_n is set in" in result.stderr
    assert not out.parent.exists()
