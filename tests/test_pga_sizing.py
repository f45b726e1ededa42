import re
import subprocess
from pathlib import Path

import pytest

from urbane.control import GROUPS, UNITS
from urbane.netlist import read_params
from urbane.sizing.switches import Targets, choose, dark_estimate, unit_capacitance

ROOT = Path(__file__).resolve().parent.parent
TARGETS = Targets()


def test_unit_capacitance_is_the_kit_model_area_term():
    assert unit_capacitance(4.32, 4.32) == pytest.approx(39.96e-15, rel=1e-3)
    assert unit_capacitance(3.0, 6.2) == pytest.approx(40.005e-15, rel=1e-3)


def test_dark_estimate_is_the_charge_over_the_capacitors():
    # 2 fC of the input switches on 40 fF is 50 mV, and 0.4 fC of S/H on 200 fF is 2 mV more
    per_group = {group: -0.4e-15 for group in GROUPS}
    assert dark_estimate(per_group, -0.4e-15, 40e-15, 200e-15) == pytest.approx(-0.052)


@pytest.mark.parametrize("level, fits", [(-0.0499, True), (-0.0501, False), (0.0501, False)])
def test_budget_is_held_at_its_limit(level, fits):
    estimates = {0.42: {"tt": level, "ss_hot": 0.0}, 0.5: {"tt": -0.2, "ss_hot": -0.2}}
    width, within = choose(estimates, TARGETS)
    assert (width, within) == (0.42, fits)


@pytest.mark.parametrize("first, second", [(-0.04, -0.06), (-0.06, -0.04)])
def test_every_corner_must_fit_whichever_is_worse(first, second):
    estimates = {0.42: {"tt": -0.01, "ff_cold": -0.02}, 0.5: {"tt": first, "ff_cold": second}}
    assert choose(estimates, TARGETS) == (0.42, True)


def test_widest_fitting_width_is_taken():
    estimates = {0.42: {"tt": -0.02}, 0.6: {"tt": -0.045}, 0.5: {"tt": -0.03}, 0.7: {"tt": -0.06}}
    assert choose(estimates, TARGETS) == (0.6, True)


@pytest.mark.parametrize("estimates", [{}, {0.42: {}}])
def test_missing_estimates_fail(estimates):
    with pytest.raises(ValueError, match="no estimate"):
        choose(estimates, TARGETS)


def test_schematic_takes_every_generated_size():
    sizes = read_params(ROOT / "xschem/pga_sizes.spice")
    schematic = (ROOT / "xschem/pga.sch").read_text()
    used = set(re.findall(r"\b(w_\w+|l_\w+)\b", schematic))
    assert used == set(sizes) - {"hold_units"}
    assert {f"w_in{group}" for group in GROUPS} <= used

    # the hold capacitor is a bus of unit instances, as many as the sizes give
    bus = re.findall(r"name=CL\[(\d+):0\]", schematic)
    assert [int(top) + 1 for top in bus] == [int(sizes["hold_units"])]


def test_column_netlist_has_every_unit_as_its_own_device(tmp_path):
    out = tmp_path / "pga.spice"
    command = ["python3", "-m", "urbane.netlist", "xschem/pga.sch", "--params", "xschem/ota_sizes.spice",
               "--params", "xschem/pga_sizes.spice", "-o", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    column = lines[lines.index(next(line for line in lines if line.startswith(".subckt pga "))):]
    column = column[:column.index(".ends")]
    capacitors = [line.split() for line in column if "cap_mim_m3_1" in line]

    # 16 units a side, Cf and the hold capacitor's units that the sizes give, no multiplier
    hold = int(read_params(ROOT / "xschem/pga_sizes.spice")["hold_units"])
    assert len(capacitors) == 33 + hold
    assert all("MF=1" in words and "m=1" in words for words in capacitors)
    for side in "AB":
        for group, units in zip(("1", "1P", "2", "4", "8"), UNITS):
            plates = [words for words in capacitors if words[1:3] == ["SUM", f"{side}{group}"]]
            assert len(plates) == units
    assert sum(words[1:3] == ["SUM", "OUT"] for words in capacitors) == 1
    assert sum(words[1:3] == ["SHO", "VSS"] for words in capacitors) == hold
    assert any(line.startswith("xota VREF SUM OUT IBIAS VDD VSS ota") for line in column)
