import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from urbane import control, spice
from urbane.prims.capcc import EDGE_GROWTH

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SIZES = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", (ROOT / "xschem/pga_sizes.spice").read_text(), re.M))
UNIT_W, UNIT_L = float(SIZES["w_cap"]), float(SIZES["l_cap"])

# a unit made larger or smaller by a factor, against the x1 figure it must give;
# b/a moves by +1 % for Cin_b 1 % larger, and Cin_a 1 % larger moves it the other way
CASES = {"nominal": (None, 1.0, 0.0), "cin_b_larger": ("CB1", 1.01, 1.0), "cin_a_smaller": ("CA1", 0.99, 1.0101),
         "cin_a_larger": ("CA1", 1.01, -0.9901)}


def column(unit=None, factor=1.0):
    """The column's netlist with one unit's length set for factor times its capacitance."""
    text = (ROOT / "build/pga.spice").read_text()
    if unit is None:
        return text
    length = factor * (UNIT_L + EDGE_GROWTH) - EDGE_GROWTH
    pattern = rf"^(X{unit} SUM \S+ sky130_fd_pr__cap_mim_m3_1 W={UNIT_W:g}) L={UNIT_L:g} "
    text, count = re.subn(pattern, rf"\1 L={length:.6f} ", text, flags=re.M)
    assert count == 1, f"build/pga.spice has no unit {unit} of {UNIT_W:g} um by {UNIT_L:g} um"
    return text


def run_case(folder, unit, factor):
    """The mismatch deck as written, on the column's schematic at tt without mismatch, and its figures."""
    folder.mkdir(parents=True)
    sources = folder / "mismatch"
    control.generate(ROOT / "benches/mismatch_rows.toml", sources)
    body = (ROOT / "benches/mismatch.sp").read_text().replace("$ROOT/build/control/mismatch.spice", f"{sources}.spice")
    body = body.replace("$ROOT", str(ROOT)).splitlines()
    deck = [body[0], f".lib {spice.model_library()} tt", ".param vdd = 3.3", column(unit, factor)] + body[1:]
    spice.run("\n".join(deck) + "\n", folder, timeout=600)
    command = [sys.executable, "-m", "urbane.measure", "mismatch", "--waves", str(folder / "mismatch.data"),
               "--readings", str(sources) + ".json"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not (ROOT / "build/pga.spice").is_file():
        pytest.fail("build/pga.spice is missing; make netlist writes it")
    base = tmp_path_factory.mktemp("mismatch")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_case, base / name, unit, factor) for name, (unit, factor, _) in CASES.items()}
        return {name: run.result() for name, run in runs.items()}


def test_nominal_column_has_no_odd_even_difference(figures):
    for gain in (1, 2, 4, 8, 16):
        assert abs(figures["nominal"][f"ab_x{gain}_pct"]) < 0.025


@pytest.mark.parametrize("case", [name for name in CASES if name != "nominal"])
def test_one_unit_moves_the_x1_figure_by_its_change(figures, case):
    expected = CASES[case][2]
    moved = figures[case]["ab_x1_pct"] - figures["nominal"]["ab_x1_pct"]
    assert moved == pytest.approx(expected, abs=0.1), f"{case}: x1 moved by {moved:.4f} %"
    print(f"{case}: x1 moved by {moved:+.4f} % (expected {expected:+.4f} %)")
