import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from urbane.noise import check, equations, integrate, model, network, study

CASES = Path(__file__).parent / "cases/noise"


@pytest.fixture(scope="module")
def paper():
    return model.load()


# hand calculations

def test_rc_network_integrates_to_kt_over_c():
    rc = network.Network(temperature=300.0)
    rc.source("drive", "in", network.GROUND, lambda frequency: np.zeros_like(frequency))
    rc.resistor("r", "in", "out", 1e3)
    rc.capacitor("c", "out", network.GROUND, 1e-12)
    value = integrate.total(lambda frequency: rc.densities(frequency, "out")["r"])
    assert value == pytest.approx(BOLTZMANN * 300.0 / 1e-12, rel=0.01)


def test_cds_of_white_noise_through_one_pole_matches_closed_form():
    # 4 sin^2(pi T f) on a pole fc integrates to S pi fc (1 - exp(-2 pi fc T))
    level, corner, ts = 1e-16, 1e6, 1.25e-6
    value = integrate.total(lambda frequency: level / (1 + (frequency / corner) ** 2), ts=ts)
    expected = level * np.pi * corner * (1 - np.exp(-2 * np.pi * corner * ts))
    assert value == pytest.approx(expected, rel=0.001)


def test_exact_network_matches_the_nodal_equations_solved_by_hand(paper):
    p = paper.parameters(8, "pipelined")
    frequency = np.logspace(2, 9, 8)
    s = 2j * np.pi * frequency
    r, cb, cl, cf, cin, gsf, gota = p.rs1, p.cb, p.cl, p.cf, p.cin, p.gm_sf, p.gm_ota
    denominator = hand_denominator(p, s)
    across = {"pixel_flicker": (cl * cf * gsf * s + cf * gota * gsf) / denominator,
              "pixel_thermal": (cl * cf * gsf * s + cf * gota * gsf) / denominator,
              "s1": (cb * cl * cf * s ** 2 + (cb * cf * gota + cl * cf * gsf) * s + cf * gota * gsf) / denominator,
              "ota": (cb * cf * gota * s + cf * gota * gsf) / denominator}
    own = equations.source_densities(p, frequency)
    found = network.column_densities(p, frequency, "across_cin")
    for name in across:
        assert found[name] == pytest.approx(own[name] * np.abs(across[name]) ** 2, rel=1e-9)


def test_paper_numerators_are_those_of_the_network_across_cin(paper):
    # (7) and (3) exactly, and (5) short of one term, C_L C_f g_sf s, which the paper drops
    p = paper.parameters(8, "pipelined")
    frequency = np.logspace(3, 8, 6)
    s = 2j * np.pi * frequency
    exact = {name: response * hand_denominator(p, s)
             for name, (response, _) in network.column(p).responses(frequency, ("b1", "c")).items()}
    printed = {name: sum(term.coefficient(p) * s ** term.power for term in transfer.numerator)
               for name, transfer in equations.FORMS["corrected"].items()}
    assert exact["pixel_flicker"] == pytest.approx(printed["pixel_flicker"], rel=1e-9)
    assert exact["ota"] == pytest.approx(-printed["ota"], rel=1e-9)
    missing = p.cl * p.cf * p.gm_sf * s
    assert exact["s1"] / p.rs1 == pytest.approx(-(printed["s1"] + missing), rel=1e-9)


def hand_denominator(p, s):
    r, cb, cl, cf, cin, gsf, gota = p.rs1, p.cb, p.cl, p.cf, p.cin, p.gm_sf, p.gm_ota
    return (cb * cl * cf * cin * r * s ** 3
            + s ** 2 * (cb * cl * cf + cb * cl * cin + cb * cf * cin * r * gota + cb * cf * cin
                        + cl * cf * cin * r * gsf + cl * cf * cin)
            + s * (cb * cf * gota + cl * cf * gsf + cl * cin * gsf + cf * cin * r * gota * gsf
                   + cf * cin * gota + cf * cin * gsf)
            + cf * gota * gsf)


def test_corrected_form_without_the_ota_gives_the_plan_figures(paper):
    # the plan's 197 uV and 189 uV at x8 leave out the OTA, whose equation (3) the paper lacks
    for mode, figure in (("pipelined", 197e-6), ("conventional", 189e-6)):
        parts = study.contributions(paper.parameters(8, mode), "corrected")
        assert np.sqrt(parts["total"] - parts["ota"]) == pytest.approx(figure, abs=1e-6)


# dimension check

def test_printed_equation_5_fails_the_dimension_check():
    faults = equations.SWITCH_PRINTED.dimension_faults()
    assert len(faults) == 1
    assert "s^3 C_in C_B C_L R_s1" in faults[0] and "F^2 s^-2" in faults[0]


@pytest.mark.parametrize("transfer", [equations.SWITCH_CORRECTED, equations.PIXEL, equations.OTA])
def test_corrected_and_derived_forms_pass_the_dimension_check(transfer):
    assert transfer.dimension_faults() == []


def test_term_with_unknown_symbol_is_refused():
    with pytest.raises(ValueError, match="unknown symbol 'C_x'"):
        equations.Term.parse("s C_x C_f")


def test_printed_switch_noise_vanishes_and_corrected_does_not(paper):
    p = paper.parameters(8, "pipelined")
    printed = study.contributions(p, "printed")["s1"]
    corrected = study.contributions(p, "corrected")["s1"]
    assert printed < 1e-6 * corrected


# comparison limits

@pytest.mark.parametrize("factor, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_density_comparison_limit(factor, passed):
    frequency = np.array([1.0, 10.0, 100.0])
    reference = np.array([1.0, 2.0, 3.0])
    measured = reference.copy()
    measured[1] *= factor
    result = check.compare("case", frequency, reference, measured)
    assert result.passed is passed
    assert result.frequency == 10.0


@pytest.mark.parametrize("factor, passed", [(1.0099, True), (1.0101, False)])
def test_total_comparison_limit(factor, passed):
    assert check.compare_total("case", 2.0, 2.0 * factor).passed is passed


@pytest.mark.parametrize("order", [(1.005, 0.992), (0.992, 1.005)])
def test_worst_frequency_is_the_larger_deviation_in_either_order(order):
    frequency = np.array([1e3, 1e6])
    result = check.compare("case", frequency, np.ones(2), np.array(order))
    assert result.frequency == frequency[order.index(0.992)]
    assert result.deviation == pytest.approx(-0.008)


@pytest.mark.parametrize("measured", [[1.0, np.nan], [1.0], [1.0, np.inf]])
def test_garbled_comparison_fails(measured):
    with pytest.raises(ValueError):
        check.compare("case", np.array([1.0, 2.0]), np.ones(2), np.array(measured))


def test_grid_total_agrees_with_the_accurate_total():
    ts = 1.25e-6
    density = lambda frequency: 1e-16 * (1 + 1e3 / frequency) / (1 + (frequency / 3e6) ** 2)
    frequency = np.logspace(0, 11, 11001)
    assert integrate.grid_total(frequency, density(frequency), ts) == pytest.approx(
        integrate.total(density, ts=ts), rel=0.01)


@pytest.mark.parametrize("frequency, density", [([2.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [1.0]),
                                                ([1.0, 2.0], [1.0, -1.0]), ([1.0], [1.0])])
def test_grid_total_refuses_a_bad_grid(frequency, density):
    with pytest.raises(ValueError):
        integrate.grid_total(np.array(frequency), np.array(density), 1e-6)


def test_a_silent_source_adds_zero_beside_the_others(paper):
    parts = study.contributions(paper.parameters(8, "pipelined", kf=0.0), "across_cin")
    assert parts["pixel_flicker"] == 0.0 and parts["total"] > 0


def test_zero_density_is_refused():
    with pytest.raises(ValueError, match="integrates to zero"):
        integrate.total(lambda frequency: np.zeros_like(frequency), ts=1e-6)


def test_density_that_does_not_fall_is_refused():
    with pytest.raises(ValueError, match="1/f\\^2"):
        integrate.total(lambda frequency: 1e-16 / np.sqrt(frequency), ts=1e-6)


# parameters

@pytest.mark.parametrize("case, message", [
    ("missing_rs1", r"\[network\] has no rs1"),
    ("garbled_rs1", r"rs1 = 'fifty kilohm' is not a number"),
    ("negative_cf", r"cf = -4e-14 must be positive"),
    ("unknown_key", r"unknown key gama"),
    ("no_modes", r"no \[modes\] table"),
    ("not_toml", r"not a TOML file"),
    ("absent", r"no such parameter file"),
])
def test_bad_parameter_file_fails_with_its_reason(case, message):
    with pytest.raises(ValueError, match=message):
        model.load(CASES / f"{case}.toml")


@pytest.mark.parametrize("changes, message", [({"temperature": 27.0}, "kelvin"), ({"temperature": 500.0}, "kelvin"),
                                              ({"ota_exponent": 2.5}, "above 2"), ({"gamma": 0.0}, "positive")])
def test_implausible_parameters_are_refused(paper, changes, message):
    with pytest.raises(ValueError, match=message):
        paper.parameters(8, "pipelined", **changes)


def test_gain_is_cin_over_cf(paper):
    assert paper.parameters(8, "pipelined").gain == 8
    wider = model.Study(dict(paper.network, cf=80e-15), paper.modes, paper.largest)
    assert wider.parameters(8, "pipelined").gain == 8
    assert wider.parameters(8, "pipelined").cin == pytest.approx(640e-15)


def test_flicker_without_cds_is_refused():
    with pytest.raises(ValueError, match="rises toward 0 Hz"):
        integrate.total(lambda frequency: 1e-12 / frequency)


@pytest.mark.parametrize("gain, mode", [(0, "pipelined"), (17, "pipelined"), (2.5, "pipelined"), (8, "rolling")])
def test_gain_and_mode_out_of_the_study_are_refused(paper, gain, mode):
    with pytest.raises(ValueError):
        paper.parameters(gain, mode)


def test_cli_names_a_bad_parameter_file():
    result = subprocess.run([sys.executable, "-m", "urbane.noise", "--parameters", str(CASES / "garbled_rs1.toml")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "rs1 = 'fifty kilohm' is not a number" in result.stderr


# ngspice

def test_ngspice_agrees_at_x8(paper, tmp_path):
    results = check.check(paper, tmp_path, gains=(8,))
    assert len(results) == 6
    assert all(result.passed for result in results), "\n".join(map(str, results))


def test_ngspice_agrees_with_an_ota_flicker_part(paper, tmp_path):
    results = check.check(paper, tmp_path, gains=(8,), gm_ota=40e-6, ota_factor=3.0, ota_flicker=2e-13,
                          ota_exponent=0.89, rs1=1.5e3, temperature=358.15)
    assert all(result.passed for result in results), "\n".join(map(str, results))


def test_ngspice_agrees_with_the_stand_in_pixel_flicker_slope(paper, tmp_path):
    results = check.check(paper, tmp_path, gains=(8,), kf=2.8e-9, pixel_exponent=0.89, gm_sf=99e-6)
    assert all(result.passed for result in results), "\n".join(map(str, results))


def test_pixel_flicker_slope_above_two_is_refused(paper):
    with pytest.raises(ValueError, match="pixel_exponent = 2.1 is above 2"):
        paper.parameters(8, "pipelined", pixel_exponent=2.1)


def test_ngspice_deck_with_a_doubled_switch_resistance_is_caught(paper, tmp_path):
    p = paper.parameters(8, "pipelined")
    check.run(check.deck(p.replace(rs1=2 * p.rs1)), tmp_path, "network.sp")
    frequency, measured = check.read_density(tmp_path / "noise_across_cin.txt")
    exact = sum(study.densities(p, frequency, "across_cin").values())
    assert not check.compare("doubled", frequency, exact, measured).passed


def test_unreadable_noise_data_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" 1.0e+00  2.0e-09\n 1.0e+01  nope\n")
    with pytest.raises(ValueError, match="not a frequency and a density"):
        check.read_density(tmp_path / "noise.txt")
    with pytest.raises(ValueError, match="wrote no noise data"):
        check.read_density(tmp_path / "absent.txt")
