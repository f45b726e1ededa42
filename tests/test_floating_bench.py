import re
from pathlib import Path

import pytest

from benchdeck import run_bench

BENCH = "benches/floating.sp"
STANDIN = Path(__file__).resolve().parent / "cases/floating/standin.spice"
GAINS = (1, 2, 4, 8, 16)

# stand-in values in fF
UNIT = 40.0
BOTTOM = 4.0
TOP_OTHER = 6.0 + 3.0


def standin(**values):
    """The stand-in array with some of its parameters changed, values in fF."""
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}f", text, flags=re.M)
        assert count == 1, f"the stand-in has no parameter {name}"
    return text


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    runs = {}

    def run(**values):
        key = tuple(sorted(values.items()))
        if key not in runs:
            printed = run_bench(BENCH, [standin(**values)], tmp_path_factory.mktemp("floating"))
            assert all(len(numbers) == 1 for numbers in printed.values()), printed
            runs[key] = {name: numbers[0] for name, numbers in printed.items()}
        return runs[key]

    return run


def through_a8(coupling):
    """What a coupling into the floating A8 adds, in series with A8's 8 units to TOP and its 8 to ground."""
    return coupling * 8 * UNIT / (coupling + 8 * UNIT + 8 * BOTTOM)


def test_uncoupled_array_reads_its_units(figures):
    values = figures()
    for gain in GAINS:
        for side in "ab":
            assert values[f"cin_x{gain}_{side}_ff"] == pytest.approx(gain * UNIT, rel=1e-6)
            assert values[f"cf_x{gain}_{side}_ff"] == pytest.approx(UNIT, rel=1e-6)
            assert values[f"ratio_error_x{gain}_{side}_pct"] == pytest.approx(0.0, abs=1e-6)
        assert values[f"ab_x{gain}_pct"] == pytest.approx(0.0, abs=1e-6)

    # at x16 every group of the other side floats, each in series with its own plate to ground
    floating = 16 * UNIT * BOTTOM / (UNIT + BOTTOM)
    assert values["load_x16_a_ff"] == pytest.approx(TOP_OTHER + floating, rel=1e-5)
    assert values["top_other_ff"] == pytest.approx(TOP_OTHER, rel=1e-5)
    assert values["plate_b4_ff"] == pytest.approx(BOTTOM, rel=1e-5)


def test_each_code_drives_its_own_groups(figures):
    # each group of side a a little larger than its units, by an amount that names it
    values = figures(a1_extra=0.5, a1p_extra=1, a2_extra=2, a4_extra=4, a8_extra=8)
    expected = {1: 40.5, 2: 81.5, 4: 163.5, 8: 328, 16: 655.5}
    for gain, cin in expected.items():
        assert values[f"cin_x{gain}_a_ff"] == pytest.approx(cin, rel=1e-6)
        assert values[f"cin_x{gain}_b_ff"] == pytest.approx(gain * UNIT, rel=1e-6)


def test_coupling_figure_is_the_part_through_floating_groups(figures):
    for gain in GAINS:
        for side in "ab":
            assert figures()[f"coupling_x{gain}_{side}_pct"] == pytest.approx(0.0, abs=1e-6)
    values = figures(a1_a8=2)
    # with A8 tied the coupling goes to ground, so Cin falls back to the unit
    assert values["coupling_x1_a_pct"] == pytest.approx(100 * through_a8(2) / UNIT, rel=1e-5)
    assert values["coupling_x1_b_pct"] == pytest.approx(0.0, abs=1e-6)
    # at x8 A8 is driven and A1 floats: A1's unit to TOP and its plate to ground take the coupling
    through_a1 = 2 * UNIT / (2 + UNIT + BOTTOM)
    assert values["coupling_x8_a_pct"] == pytest.approx(100 * through_a1 / (8 * UNIT), rel=1e-5)
    assert figures(f_a8=2)["coupling_x1_a_pct"] == pytest.approx(0.0, abs=1e-6)


def test_coupling_into_a_floating_group_adds_to_cin(figures):
    single = figures(a1_a8=2)
    extra = through_a8(2)
    assert single["cin_x1_a_ff"] == pytest.approx(UNIT + extra, rel=1e-5)
    assert single["cf_x1_a_ff"] == pytest.approx(UNIT, rel=1e-5)
    assert single["ratio_error_x1_a_pct"] == pytest.approx(100 * extra / UNIT, rel=1e-5)
    assert single["cin_x1_b_ff"] == pytest.approx(UNIT, rel=1e-6)

    # A1 is tied while A8 is driven, so the coupling is part of A8's own plate
    assert single["plate_a8_ff"] == pytest.approx((8 * BOTTOM + 2) / 8, rel=1e-5)

    double = figures(a1_a8=4)
    assert double["ratio_error_x1_a_pct"] == pytest.approx(100 * through_a8(4) / UNIT, rel=1e-5)
    assert double["ratio_error_x1_a_pct"] / single["ratio_error_x1_a_pct"] == pytest.approx(2, rel=0.02)


def test_coupling_from_the_other_side_moves_only_that_side(figures):
    side_a = figures(a1_a8=2)
    side_b = figures(b1_a8=2)
    extra = through_a8(2)
    assert side_b["cin_x1_b_ff"] == pytest.approx(UNIT + extra, rel=1e-5)
    assert side_b["ratio_error_x1_b_pct"] == pytest.approx(100 * extra / UNIT, rel=1e-5)
    assert side_b["ratio_error_x1_a_pct"] == pytest.approx(0.0, abs=1e-6)
    assert side_a["ab_x1_pct"] < -1
    assert side_b["ab_x1_pct"] > 1


def test_coupling_from_f_raises_cf(figures):
    values = figures(f_a8=2)
    assert values["cf_x1_a_ff"] == pytest.approx(UNIT + through_a8(2), rel=1e-5)
    assert values["ratio_error_x1_a_pct"] < -1


def test_array_missing_a_port_fails(tmp_path):
    garbled = standin().replace(" F DUM\n", " F\n", 1)
    assert garbled != standin()
    with pytest.raises(RuntimeError):
        run_bench(BENCH, [garbled], tmp_path)
