import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from urbane import control
from urbane.noise import bench
from urbane.noise.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def rows(values, code=8, label="noise"):
    return [{"label": label, "code": code, "side": "ab"[index % 2], "sr": value} for index, value in enumerate(values)]


def test_rms_takes_out_each_side_mean_and_two_degrees_of_freedom():
    values = [0.010 + 8e-4, -0.020 + 8e-4, 0.010 - 8e-4, -0.020 - 8e-4] * 18
    figures = bench.noise_figures(rows(values))
    assert figures["lines"] == 72
    assert figures["input_uv"] == pytest.approx(8e-4 * math.sqrt(72 / 70) / 8 * 1e6)
    assert figures["error_uv"] == pytest.approx(figures["input_uv"] / math.sqrt(140))
    assert figures["dark_a_mv"] == pytest.approx(10.0) and figures["dark_b_mv"] == pytest.approx(-20.0)


def test_side_means_in_either_order_give_the_same_rms():
    spread = [1e-3, -2e-3, 3e-3, 0.5e-3] * 18
    first = [value + (0.01 if index % 2 == 0 else -0.03) for index, value in enumerate(spread)]
    second = [value + (-0.03 if index % 2 == 0 else 0.01) for index, value in enumerate(spread)]
    assert bench.noise_figures(rows(first))["input_uv"] == pytest.approx(bench.noise_figures(rows(second))["input_uv"])


def test_seventy_lines_at_least_at_x8_on_both_sides():
    bench.noise_figures(rows([1e-3, -1e-3] * 35))
    with pytest.raises(BenchError, match="69 noise rows, fewer than the 70"):
        bench.noise_figures(rows([1e-3, -1e-3] * 34 + [1e-3]))
    with pytest.raises(BenchError, match="at x4, not x8"):
        bench.noise_figures(rows([1e-3, -1e-3] * 35, code=4))
    one_sided = [dict(row, side="a") for row in rows([1e-3, -1e-3] * 36)]
    one_sided[-1]["side"] = "b"
    with pytest.raises(BenchError, match="side b has 1 noise rows"):
        bench.noise_figures(one_sided)
    labelled = rows([1e-3, -1e-3] * 35) + rows([5.0] * 4, label="fill")
    assert bench.noise_figures(labelled)["lines"] == 70


def test_deck_takes_signoff_models_and_cells_after_its_title():
    text = bench.deck_text("* title\n.include $ROOT/x.spice\n.end\n", "/h/header.spice", "/h/cells.spice", "/p")
    assert text.splitlines() == ["* title", ".include /h/header.spice", ".include /h/cells.spice",
                                 ".include /p/x.spice", ".end"]
    with pytest.raises(BenchError, match="no title line"):
        bench.deck_text(".include x\n", "h", "c", "/p")


def command(arguments, environment):
    return subprocess.run([sys.executable, "-m", "urbane.noise.bench", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment)


def test_outside_signoff_and_without_sources_the_bench_fails(tmp_path):
    bare = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = command(["noise"], bare)
    assert result.returncode == 1 and "SIGNOFF_CORNER is not set" in result.stderr

    environment = dict(bare, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n")
    result = command(["noise", "--sources", str(tmp_path / "missing.spice")], environment)
    assert result.returncode == 1 and "missing.spice: no noise sources" in result.stderr
    (tmp_path / "sources.spice").write_text("* sources\n")
    result = command(["noise_trnoise", "--sources", str(tmp_path / "sources.spice"), "--control",
                      str(tmp_path / "none")], environment)
    assert result.returncode == 1 and "none.spice: no control sources" in result.stderr


def header(folder):
    """signoff's header at tt, for a bench run outside signoff"""
    from urbane.noise.seeds import header as seeds_header
    from urbane.noise.sources import read_corner

    path = folder / "header.spice"
    path.write_text(seeds_header(read_corner("tt"), 1))
    return path


def test_known_white_noise_at_pix_reads_the_hand_calculated_cds_figure(tmp_path):
    """3 mV rms held for 20 ns through one pole at 100 kHz is S = 1.8e-13 V^2/Hz below the pole. CDS of the
    input with T = 2.05 us between the reset sample (S1 open, 390 ns) and the signal sample (S/H open, 1190 ns of
    the next line) gives pi S f_c (1 - exp(-2 pi f_c T)), 202.4 uV rms at the input. Over 240 lines the rms has
    a standard error of about 4.6 %, so 10 % is two errors; a density twice as large reads 41 % high and a T of
    1.25 us 17 % low."""
    netlist = ROOT / "build/pga.spice"
    if not netlist.is_file():
        pytest.fail("build/pga.spice is missing; make netlist writes it")
    control.generate(CASES / "noise_check_rows.toml", tmp_path / "rows")
    density, corner, interval = 2 * 2.1213203e-3 ** 2 * 20e-9, 1e5, 2.05e-6
    expected = math.sqrt(math.pi * density * corner * (1 - math.exp(-2 * math.pi * corner * interval))) * 1e6
    assert expected == pytest.approx(202.4, abs=0.1)

    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(header(tmp_path)), SIGNOFF_NETLIST=str(netlist))
    result = command(["noise", "--sources", str(CASES / "noise_white_at_pix.spice"), "--control",
                      str(tmp_path / "rows")], environment)
    assert result.returncode == 0, result.stderr
    figures = json.loads((folder / "figures.json").read_text())
    assert figures["lines"] == 240
    assert figures["input_uv"] == pytest.approx(expected, rel=0.10)
