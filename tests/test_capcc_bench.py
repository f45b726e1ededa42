import pytest

from benchdeck import run_bench

CELL = "capcc_40f_a16_b16_f1"
SIDE = 4.32


def schematic(widths=None):
    """The 16:16:1 array as its subcircuit, with some units' widths changed."""
    widths = widths or {}
    lines = [f".subckt {CELL} TOP A B F DUM"]
    number = 0
    for group, count in (("A", 16), ("B", 16), ("F", 1)):
        for index in range(count):
            number += 1
            w = widths.get((group, index), SIDE)
            lines.append(f"XC{number} TOP {group} sky130_fd_pr__cap_mim_m3_1 W={w:g} L={SIDE:g}")
    lines.append(".ends")
    return "\n".join(lines)


def unit_ff(w, l=SIDE):
    # area term of the kit's model at tt: 2 fF/um2 on sides grown by 0.15 um
    return 2.0 * (w + 0.15) * (l + 0.15)


def test_equal_groups_read_zero(tmp_path):
    figures = run_bench("benches/capcc.sp", [schematic()], tmp_path)
    assert figures["ratio_error_pct"] == [pytest.approx(0.0, abs=1e-4)]
    assert figures["group_a_ff"][0] == pytest.approx(16 * unit_ff(SIDE), rel=1e-5)
    assert figures["unit_f_ff"][0] == pytest.approx(unit_ff(SIDE), rel=1e-5)


@pytest.mark.parametrize("group, sign", [("B", 1), ("A", -1)])
def test_one_wider_unit_moves_the_ratio_by_its_share(tmp_path, group, sign):
    figures = run_bench("benches/capcc.sp", [schematic({(group, 3): SIDE + 0.1})], tmp_path)
    extra = unit_ff(SIDE + 0.1) - unit_ff(SIDE)
    base = 16 * unit_ff(SIDE)
    expected = 100 * (base + extra) / base - 100 if sign > 0 else 100 * base / (base + extra) - 100
    assert figures["ratio_error_pct"][0] == pytest.approx(expected, rel=2e-3)
    assert sign * figures["ratio_error_pct"][0] > 0.1
