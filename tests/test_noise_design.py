import math
from pathlib import Path

import numpy as np
import pytest

from urbane.noise import design
from urbane.sizing.check import read_vref, values
from urbane.spice import model_library, run

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/ota.spice"
PAIR = "@m.x.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]"

# the known OTA: an ideal VCCS, a thermal input resistor and a resistor's 1/f noise added in series
GM = 40e-6
FACTOR = 3.3
KF = 1e-5
CURRENT = 1e-3
FLICKER_RESISTOR = 1e3


@pytest.fixture(scope="module")
def ota_netlist(tmp_path_factory):
    if NETLIST.is_file():
        return NETLIST
    from urbane import netlist

    out = tmp_path_factory.mktemp("netlist") / "ota.spice"
    netlist.netlist(ROOT / "xschem/ota.sch", ROOT / "xschem/ota_sizes.spice", out)
    return out


@pytest.fixture(scope="module")
def vref():
    return read_vref(ROOT / "xschem/ota_sizes.spice")


def known_ota(folder):
    # the transresistance of h1 is 1 V/A, so the noise current of rflicker appears as volts at the input
    path = Path(folder) / "known_ota.spice"
    path.write_text(f"""* ota with a known gm and input noise
.subckt ota inp inn out ibias vdd vss
rin inp a {FACTOR / GM:.10g}
vflicker top vss dc {CURRENT * FLICKER_RESISTOR:g}
rflicker top bottom {FLICKER_RESISTOR:g} flicker
vcurrent bottom vss dc 0
h1 b a vcurrent 1
voffset c b dc {-CURRENT:g}
g1 out vss c inn {GM:g}
rbias ibias vss 1meg noisy=0
.model flicker r (kf={KF:g} af=2 ef=1)
.ends
""")
    return path


# the measurement against a hand calculation

def test_known_ota_gives_its_gm_noise_factor_and_flicker(tmp_path):
    noise = design.ota_noise("tt", known_ota(tmp_path), vref=1.45)
    kt = design.BOLTZMANN * (27 + design.KELVIN)

    # rflicker's own thermal noise is added to the intended factor, though it is a part in 1e8
    white = 4 * kt * (FACTOR / GM + 1 / FLICKER_RESISTOR)
    assert noise.gm == pytest.approx(GM, rel=0.01)
    assert noise.white == pytest.approx(white, rel=0.01)
    assert noise.noise_factor == pytest.approx(FACTOR, rel=0.01)
    assert noise.flicker == pytest.approx(KF * CURRENT ** 2, rel=0.01)
    assert noise.exponent == pytest.approx(1.0, rel=0.01)
    assert noise.residual < 0.01


@pytest.mark.parametrize("exponent", [1.0, 0.89])
def test_fit_recovers_white_flicker_and_exponent(exponent):
    frequency = np.logspace(2, 6, 81)
    white, flicker, found, residual = design.fit(frequency, 2e-15 + 3e-11 / frequency ** exponent)
    assert white == pytest.approx(2e-15, rel=1e-4)
    assert flicker == pytest.approx(3e-11, rel=1e-4)
    assert found == pytest.approx(exponent, rel=1e-4)
    assert residual < 1e-4


@pytest.mark.parametrize("density", [[1e-15, 1e-15, np.nan, 1e-15], [1e-15, 1e-15, -1e-15, 1e-15], [1e-15]])
def test_fit_refuses_garbled_spectra(density):
    with pytest.raises(ValueError):
        design.fit(np.logspace(2, 5, len(density)), np.array(density))


# the OTA against a second simulation

def test_ota_gm_at_tt_matches_the_pair_gm_from_op(ota_netlist, vref, tmp_path):
    gm, _, density = design.measure("tt", ota_netlist, vref, band=(1e3, 1e4))
    deck = design.bench("tt", ota_netlist, vref) + f".control\nop\nprint {PAIR}\n.endc\n.end\n"
    pair = values(run(deck, tmp_path), [PAIR])[PAIR]
    assert gm == pytest.approx(pair, rel=0.10)
    assert np.all(density > 0)


# the switch against a DC sweep

def swept_resistance(folder, level, gate=3.3):
    deck = f"""* switch resistance from a sweep
.lib {model_library()} tt
.option temp=27
x d g s b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 m=1
vg g 0 {gate:g}
vs s 0 {level:g}
vd d 0 {level:g}
vb b 0 0
.control
dc vd {level - 0.01:.4f} {level + 0.01:.4f} 0.001
set wr_singlescale
wrdata sweep.txt i(vd)
.endc
.end
"""
    run(deck, folder)
    table = np.loadtxt(Path(folder) / "sweep.txt", ndmin=2)
    slope = np.polyfit(table[:, 0], table[:, 1], 1)[0]
    return 1 / abs(slope)


@pytest.fixture(scope="module")
def top_resistance():
    return design.switch_resistance("tt", w=2.0, l=0.5, level=2.2)


def test_switch_resistance_at_tt_matches_a_dc_sweep(top_resistance, tmp_path):
    assert top_resistance == pytest.approx(swept_resistance(tmp_path, 2.2), rel=0.03)


def test_switch_resistance_falls_with_more_gate_drive(top_resistance):
    assert design.switch_resistance("tt", level=1.0) < top_resistance


# refused inputs

def test_unknown_corner_is_refused(ota_netlist):
    with pytest.raises(ValueError, match="nokit_corner"):
        design.ota_noise("nokit_corner", ota_netlist, vref=1.45)
    with pytest.raises(ValueError, match="nokit_corner"):
        design.switch_resistance("nokit_corner")


def test_missing_netlist_is_refused(tmp_path):
    missing = tmp_path / "no_ota.spice"
    with pytest.raises(FileNotFoundError, match="no_ota.spice"):
        design.ota_noise("tt", missing, vref=1.45)


@pytest.mark.parametrize("changes, message", [({"w": 0}, "positive"), ({"l": -0.5}, "positive"),
                                              ({"level": 3.4}, "not below its gate"),
                                              ({"level": 3.3}, "not below its gate")])
def test_switch_refuses_bad_sizes_and_levels(changes, message):
    with pytest.raises(ValueError, match=message):
        design.switch_resistance("tt", **changes)


def test_main_reports_a_failure_on_one_line(capsys):
    assert design.main(["--corner", "nokit_corner"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "nokit_corner" in error


# the pixel's share at the paper's sample interval beside the design's

def interval_rows(**changes):
    from urbane.noise import __main__ as command
    from urbane.noise import model

    parameters = model.load().parameters(8, "pipelined", **changes)
    lines = command.interval_lines(parameters, ("corrected", "across_cin"), 1.25e-6, 2.05e-6)
    assert lines[0].split()[1:5] == ["T_s", "1.25", "us", "T_s"] and lines[0].split()[5] == "2.05"
    return {line.split()[0]: [float(value) for value in line.split()[1:3]] for line in lines[1:]}


def test_flicker_noise_of_the_pixel_grows_with_the_sample_interval():
    for form, (paper_share, design_share) in interval_rows(kf=2.8e-9, pixel_exponent=0.89).items():
        assert paper_share < design_share, form


def test_white_noise_of_the_pixel_is_the_same_at_either_sample_interval():
    # without flicker noise the bus settles in well under 1.25 us, so both samples are independent
    for form, (paper_share, design_share) in interval_rows(kf=0.0).items():
        assert paper_share == pytest.approx(design_share, abs=0.1), form


def test_design_estimate_prints_the_pixel_share_at_the_paper_interval(monkeypatch, capsys):
    from urbane.noise import __main__ as command
    from urbane.noise import sources

    ota = design.OtaNoise("tt", 27.0, 43e-6, 1.16e-15, 3.5e-10, 0.888, 3.0, 0.01)
    pixel = sources.Pixel(bus=2.1, gm=99e-6, white=2.0e-16, flicker=2.8e-9, exponent=0.89, residual=0.01)
    monkeypatch.setattr(design, "ota_noise", lambda corner, netlist: ota)
    monkeypatch.setattr(design, "switch_resistance", lambda corner, w, l, level: 6245.0)
    monkeypatch.setattr(sources, "pixel_noise", lambda corner: pixel)
    assert command.main(["design", "--corner", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    start = lines.index("The pixel's share (1/f and thermal) at the paper's sample interval beside the design's")
    assert lines[start + 1].split()[:7] == ["form", "T_s", "1.25", "us", "T_s", "2.05", "us"]
    across = next(line for line in lines[start:] if line.startswith("across_cin")).split()
    assert float(across[1]) < float(across[2])

    # the design's share is the sum of the two pixel columns of the estimate above
    estimate = [line for line in lines[:start] if line.startswith("across_cin")][-1].split()
    assert float(across[2]) == pytest.approx(math.hypot(float(estimate[3]), float(estimate[4])), abs=0.1)
