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
