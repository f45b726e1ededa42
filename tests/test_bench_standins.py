import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from urbane import control
from urbane.spice import run as run_ngspice

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests/cases/standin"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

GAINS = (1, 2, 4, 8, 16)
UNIT = 40e-15
AMPLIFIER = 1e5

# the control lines' 20 ns edges cross the stand-ins' 1.65 V threshold halfway
CROSSING_NS = 10.0
BAND = 0.010
LINE_NS = 1250.0
HELD_NS = (1180.0 + CROSSING_NS) - (150.0 + CROSSING_NS)


def standin(bench, **values):
    """The stand-in cell of a bench with some of its parameters changed."""
    text = (STANDIN / f"{bench}.spice").read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        assert count == 1, f"the {bench} stand-in has no parameter {name}"
    return text


def run_bench(bench, cell, folder):
    """Runs a bench deck as written on a stand-in cell, with its control sources generated into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = folder / bench
    control.generate(ROOT / f"benches/{bench}_rows.toml", sources)
    swaps = {".include $ROOT/xschem/ota_sizes.spice": ".param vref = 1.45",
             f".include $ROOT/build/control/{bench}.spice": f".include {sources}.spice"}
    body = (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    assert all(line in body for line in swaps), f"benches/{bench}.sp no longer includes {', '.join(swaps)}"
    body = [swaps.get(line, line) for line in body]
    deck = [body[0], ".param vdd = 3.3", cell] + body[1:]
    return run_ngspice("\n".join(deck) + "\n", folder)


def measure(bench, folder):
    command = [sys.executable, "-m", "urbane.measure", bench, "--waves", str(folder / f"{bench}.data"),
               "--readings", str(folder / f"{bench}.json")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# gain bench on an ideal switched-capacitor column

def gain_figures(folder, **values):
    run_bench("gain", standin("gain", **values), folder)
    return measure("gain", folder)


def gain_error(gain, feedback, sense=1):
    """Gain error in % of the ideal column, with the amplifier's finite gain in the loop."""
    ratio = gain * UNIT / feedback
    closed = ratio / (1 + (1 + ratio) / AMPLIFIER)
    return 100 * (sense * closed / gain - 1)


@pytest.mark.parametrize("feedback, dark", [(UNIT / 1.05, 0.020), (UNIT / 2, -0.020)],
                         ids=["five_percent", "factor_of_two"])
def test_gain_error_and_dark_level_of_a_known_column(tmp_path, feedback, dark):
    figures = gain_figures(tmp_path, cf=f"{feedback:.9g}", dark=dark)
    for gain in GAINS:
        assert figures[f"error_x{gain}_pct"] == pytest.approx(gain_error(gain, feedback), abs=0.05)
        assert figures[f"dark_x{gain}_mv"] == pytest.approx(1e3 * dark, abs=0.5)


def test_carry_over_and_gain_changes_vanish_on_an_ideal_column(tmp_path):
    figures = gain_figures(tmp_path)
    for gain in GAINS:
        assert figures[f"error_x{gain}_pct"] == pytest.approx(gain_error(gain, UNIT), abs=0.05)
    carries = {name: value for name, value in figures.items() if name.startswith("carry_")}
    changes = {name: value for name, value in figures.items() if name.startswith("change_")}
    assert len(carries) >= 8 and len(changes) >= 5
    assert all(abs(value) < 0.01 for value in carries.values()), carries
    assert all(abs(value) < 0.05 for value in changes.values()), changes


def test_gain_of_the_wrong_sense_reads_negative(tmp_path):
    # an ideal amplifier with its inputs exchanged settles to the same virtual ground, so SHO is
    # inverted around VREF instead
    figures = gain_figures(tmp_path, sense=-1)
    for gain in GAINS:
        assert figures[f"error_x{gain}_pct"] == pytest.approx(gain_error(gain, UNIT, sense=-1), abs=0.05)
        assert figures[f"error_x{gain}_pct"] < -100


# settle bench on a single RC

def settle_figures(folder, **values):
    run_bench("settle", standin("settle", **values), folder)
    return measure("settle", folder)


def test_settle_time_is_one_rc_to_the_band(tmp_path):
    figures = settle_figures(tmp_path, resistance="10k", capacitance="10p", slower=1.5)
    for code, tau in ((8, 100.0), (16, 150.0)):
        hand = CROSSING_NS + tau * math.log(1 / BAND)
        assert figures[f"settle_x{code}_ns"] == pytest.approx(hand, rel=0.02)
        assert figures[f"settle_x{code}_step_v"] == pytest.approx(1.0, abs=1e-3)


def test_settle_time_follows_the_resistor(tmp_path):
    single = settle_figures(tmp_path / "single", resistance="10k")
    double = settle_figures(tmp_path / "double", resistance="20k")
    for code in (8, 16):
        name = f"settle_x{code}_ns"
        assert double[name] - CROSSING_NS == pytest.approx(2 * (single[name] - CROSSING_NS), rel=0.02)
        assert 2 * single[name] - double[name] == pytest.approx(CROSSING_NS, abs=2.0)


# supply bench on known branches

def supply_current(folder, **values):
    log = run_bench("supply", standin("supply", **values), folder)
    return float(re.search(r"^idd_ua = (\S+)$", log, re.M).group(1))


def test_supply_current_is_the_sum_of_the_branches(tmp_path):
    # steady 1 Mohm, the bench's own 0.5 uA into IBIAS, and 330 kohm while S/H is high
    hand = 3.3 / 1.0 + 0.5 + 3.3 / 0.33 * HELD_NS / LINE_NS
    assert supply_current(tmp_path) == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("values, shift", [
    ({"steady": "500k"}, 3.3),
    ({"held": "165k"}, 10.0 * HELD_NS / LINE_NS),
    ({"returned": "2u"}, -2.0),
], ids=["steady", "held", "returned"])
def test_supply_current_moves_by_the_branch_share(tmp_path, values, shift):
    base = supply_current(tmp_path / "base")
    changed = supply_current(tmp_path / "changed", **values)
    assert changed - base == pytest.approx(shift, rel=0.01)
