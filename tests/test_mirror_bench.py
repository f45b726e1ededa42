import re

import pytest

from benchdeck import parse_figures, run_bench
from urbane.prims import mirror


def scaled(cell, factor):
    """The mirror's schematic with the output devices widened by factor."""
    def widen(match):
        return f"W={float(match.group(1)) * factor:.6g}"
    lines = []
    for line in cell.spice.splitlines():
        if line.startswith("XB"):
            line = re.sub(r"W=([0-9.]+)", widen, line)
        lines.append(line)
    return "\n".join(lines)


@pytest.fixture(scope="module")
def cells():
    return mirror("nfet_g5v0d10v5", "1:4", 1), mirror("pfet_g5v0d10v5", "1:4", 1)


@pytest.mark.parametrize("factor, low, high", [(1.0, -0.01, 0.01), (1.02, 1.0, 3.0), (0.98, -3.0, -1.0)])
def test_ratio_error_follows_output_width(cells, tmp_path, factor, low, high):
    figures = run_bench("benches/mirror.sp", [scaled(cell, factor) for cell in cells], tmp_path)
    values = figures["ratio_error_pct"]
    assert len(values) == 2
    for value in values:
        assert low < value < high


def test_parse_figures_refuses_output_without_figures():
    with pytest.raises(RuntimeError):
        parse_figures("Circuit: nothing\nno figures here\n")
