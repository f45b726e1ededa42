import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN
from scipy.linalg import expm, solve_continuous_lyapunov

from urbane.noise import sampled, sources
from urbane.noise.design import OtaNoise
from urbane.noise.sampled import Loop, SampledError
from urbane.spice import run

LIMIT = 0.05
UNIT = 40e-15

# round figures near the tt run of python -m urbane.noise.sampled
X8 = Loop(gm=43e-6, noise_factor=3.0, kelvin=300.15, cin=8 * UNIT, cf=UNIT, sum_capacitance=22e-15, hold=5 * UNIT,
          output_capacitance=27e-15, gain=8, output_conductance=6.5e-9)

# unity gain, a heavier summing node and a lossy output, so that every term moves
X1 = Loop(gm=30e-6, noise_factor=2.2, kelvin=358.15, cin=UNIT, cf=UNIT, sum_capacitance=110e-15, hold=3 * UNIT,
          output_capacitance=15e-15, gain=1, output_conductance=2e-6)


# the same network in ngspice: the OTA a transconductance with its output resistance, its input noise the
# thermal noise of F / gm at the plus input, and the column bus an AC ground under C_in

def deck(loop, instant):
    celsius = loop.kelvin - 273.15
    lines = [f"* OTA noise at the {instant} sample", f".option temp={celsius:.6g} tnom={celsius:.6g}",
             "vref reference 0 dc 0 ac 1",
             f"rota plus reference {loop.noise_factor / loop.gm:.10g}",
             f"gota 0 out plus sum {loop.gm:.10g}",
             f"cf sum out {loop.cf:.10g}",
             f"cl out 0 {loop.hold:.10g}",
             f"cout out 0 {loop.output_capacitance:.10g}",
             f"cx sum 0 {loop.sum_capacitance:.10g}",
             "rdcs sum 0 1e18 noisy=0",
             "rdco out 0 1e18 noisy=0"]
    if loop.output_conductance > 0:
        lines.append(f"rout out 0 {1 / loop.output_conductance:.10g} noisy=0")
    if instant != "read":
        lines.append(f"cin sum 0 {loop.cin:.10g}")
    probe = "v(sum)" if instant == "reset" else "v(out)"
    lines += [".control", f"noise {probe} vref dec 20 1 1e11", "print onoise_total", ".endc", ".end", ""]
    return "\n".join(lines)


def spice_variance(loop, instant, folder):
    """The instant's share at the input from ngspice's integrated output noise, V^2."""
    log = run(deck(loop, instant), folder, f"{instant}.sp", timeout=60)
    found = [line.split("=")[-1] for line in log.splitlines() if line.strip().startswith("onoise_total")]
    assert len(found) == 1, log[-2000:]
    variance = float(found[0]) ** 2
    return variance if instant == "reset" else variance / loop.gain ** 2


def agrees(figure, reference):
    return abs(figure / reference - 1) <= LIMIT


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sampled")
    return {(name, instant): spice_variance(loop, instant, folder)
            for name, loop in (("x8", X8), ("x1", X1)) for instant in sampled.INSTANTS}


@pytest.mark.parametrize("name, loop", [("x8", X8), ("x1", X1)])
@pytest.mark.parametrize("instant", sampled.INSTANTS)
def test_sampled_figure_agrees_with_ngspice(spice, name, loop, instant):
    assert agrees(sampled.input_variance(loop, instant), spice[name, instant])


@pytest.mark.parametrize("instant", sampled.INSTANTS)
def test_a_figure_off_by_a_factor_of_two_is_caught(spice, monkeypatch, instant):
    reference = spice["x8", instant]
    proper_load, proper_beta = sampled.load, sampled.beta

    monkeypatch.setattr(sampled, "load", lambda loop, at: proper_load(loop, at) / 2)
    assert not agrees(sampled.input_variance(X8, instant), reference)
    monkeypatch.setattr(sampled, "load", proper_load)

    # kT F beta / C_load where kT F / (beta C_load) belongs
    swapped = BOLTZMANN * X8.kelvin * X8.noise_factor * proper_beta(X8, instant) / proper_load(X8, instant)
    referred = proper_beta(X8, instant) ** 2 if instant == "reset" else 1 / X8.gain ** 2
    assert not agrees(swapped * referred, reference)


def test_total_is_the_three_shares_in_quadrature(spice):
    assert sampled.total_uv(X8) ** 2 * 1e-12 == pytest.approx(sum(spice["x8", at] for at in sampled.INSTANTS),
                                                              rel=LIMIT)


def test_x8_figures_from_the_formula():
    kt = BOLTZMANN * X8.kelvin
    beta = UNIT / (UNIT + 8 * UNIT + 22e-15)
    load = 5 * UNIT + 27e-15 + UNIT * (1 - beta)
    assert sampled.beta(X8, "signal") == pytest.approx(beta)
    assert sampled.load(X8, "signal") == pytest.approx(load)
    assert sampled.beta(X8, "read") == pytest.approx(UNIT / (UNIT + 22e-15))
    assert sampled.out_variance(X8, "signal") == pytest.approx(3.0 * kt / (beta * load), rel=0.002)
    assert sampled.input_variance(X8, "reset") == pytest.approx(3.0 * kt * beta / load, rel=0.002)
    assert X8.white == pytest.approx(4 * kt * 3.0 / 43e-6)


# unequal values in both orders

def test_hold_and_output_capacitance_share_one_node():
    swapped = replace(X8, hold=X8.output_capacitance, output_capacitance=X8.hold)
    for instant in sampled.INSTANTS:
        assert sampled.input_variance(swapped, instant) == pytest.approx(sampled.input_variance(X8, instant))


def test_only_the_read_loses_c_in():
    swapped = replace(X8, cin=X8.sum_capacitance, sum_capacitance=X8.cin)
    for instant in ("reset", "signal"):
        assert sampled.beta(swapped, instant) == pytest.approx(sampled.beta(X8, instant))
    assert sampled.beta(swapped, "read") < sampled.beta(X8, "read")
    assert sampled.beta(replace(X8, cin=X8.sum_capacitance), "read") == pytest.approx(sampled.beta(X8, "read"))


# the reset sample 20 ns after INIT opens, against the covariance of the two-node network carried through
# INIT's opening, with INIT a resistor of a few kOhm

def covariance_at_reset(loop, delay, resistance=5e3):
    kt = BOLTZMANN * loop.kelvin
    capacitance = np.array([[loop.cin + loop.sum_capacitance + loop.cf, -loop.cf],
                            [-loop.cf, loop.cf + loop.hold + loop.output_capacitance]])
    inverse = np.linalg.inv(capacitance)
    drive = inverse @ np.array([0.0, loop.gm])
    intensity = np.outer(drive, drive) * 4 * kt * loop.noise_factor / loop.gm / 2

    def system(conductance):
        return -inverse @ np.array([[conductance, -conductance],
                                    [loop.gm - conductance, conductance + loop.output_conductance]])

    closed, opened = system(1 / resistance), system(0.0)
    start = solve_continuous_lyapunov(closed, -intensity)
    blocks = expm(np.block([[-opened, intensity], [np.zeros((2, 2)), opened.T]]) * delay)
    transition = blocks[2:, 2:].T
    return (transition @ start @ transition.T + transition @ blocks[:2, 2:])[0, 0]


@pytest.mark.parametrize("delay", [5e-9, 20e-9, 60e-9, 400e-9])
def test_reset_after_init_agrees_with_the_network(delay):
    assert agrees(sampled.reset_after_init(X8, delay), covariance_at_reset(X8, delay))


def test_reset_after_init_runs_from_unity_feedback_to_the_settled_sample():
    assert sampled.reset_after_init(X8, 0.0) == pytest.approx(sampled.unity_variance(X8))
    assert sampled.reset_after_init(X8, 1e-6) == pytest.approx(sampled.input_variance(X8, "reset"), rel=1e-6)

    # 20 ns is a third of the loop's time constant, so the settled figure alone misses by more than a factor of 2
    reference = covariance_at_reset(X8, sampled.INIT_TO_RESET)
    assert not agrees(sampled.input_variance(X8, "reset"), reference)
    assert reference / sampled.input_variance(X8, "reset") > 2
    with pytest.raises(SampledError, match="not negative"):
        sampled.reset_after_init(X8, -1e-12)


def test_flicker_share_against_a_closed_form():
    # K / f^2 through one pole, after CDS: K (2 pi^2 T - pi / f_c (1 - exp(-2 pi f_c T)))
    coefficient, interval = 1e-9, sampled.SAMPLE_INTERVAL
    corner = sampled.bandwidth(X8, "signal")
    expected = coefficient * (2 * math.pi ** 2 * interval
                              - math.pi / corner * (1 - math.exp(-2 * math.pi * corner * interval)))
    assert (sampled.flicker_uv(X8, coefficient, 2.0) * 1e-6) ** 2 == pytest.approx(expected, rel=1e-3)
    assert sampled.flicker_uv(X8, 0.0, 0.888) == 0.0


# refusals

POSITIVE = ("gm", "noise_factor", "kelvin", "cin", "cf", "hold")
NOT_NEGATIVE = ("sum_capacitance", "output_capacitance", "output_conductance")


@pytest.mark.parametrize("name", POSITIVE)
def test_positive_values_refuse_zero(name):
    replace(X8, **{name: 1e-18})
    with pytest.raises(SampledError, match=f"{name} = 0.0 must be positive"):
        replace(X8, **{name: 0.0})


@pytest.mark.parametrize("name", NOT_NEGATIVE)
def test_parasitic_values_refuse_below_zero(name):
    replace(X8, **{name: 0.0})
    with pytest.raises(SampledError, match=f"{name} = -1e-18 must not be negative"):
        replace(X8, **{name: -1e-18})


def test_gain_below_one_and_garbled_values_are_refused():
    replace(X8, gain=1)
    with pytest.raises(SampledError, match="gain = 0.999 is below 1"):
        replace(X8, gain=0.999)
    for value in ("43e-6", math.nan, math.inf, None):
        with pytest.raises(SampledError, match="is not a finite number"):
            replace(X8, gm=value)
    with pytest.raises(SampledError, match="unknown instant 'hold'"):
        sampled.beta(X8, "hold")


def test_flicker_limits():
    sampled.flicker_uv(X8, 1e-10, 2.0)
    for flicker, exponent, words in ((-1e-20, 1.0, "not negative"), (math.nan, 1.0, "not negative"),
                                     (1e-10, 0.0, "outside 0 to 2"), (1e-10, 2.01, "outside 0 to 2")):
        with pytest.raises(SampledError, match=words):
            sampled.flicker_uv(X8, flicker, exponent)


# the command

NOISE = OtaNoise("tt", 27.0, 43e-6, 1.16e-15, 7.5e-11, 0.888, 3.0, 1e-4)


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    made = []

    def corner_loop(name, netlist, hold_units, extra_sum):
        made.append((name, hold_units, extra_sum))
        loop = replace(X8, hold=hold_units * UNIT, sum_capacitance=X8.sum_capacitance + extra_sum)
        return loop, NOISE, UNIT

    monkeypatch.setattr(sampled, "corner_loop", corner_loop)
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota INP INN OUT IBIAS VDD VSS\n.ends\n")
    return path, made


def test_command_prints_a_table_per_corner(netlist, capsys):
    netlist, made = netlist
    assert sampled.main(["--netlist", str(netlist), "--hold-units", "1", "--extra-sum", "0"]) == 0
    out = capsys.readouterr().out
    assert made == [(name, 1, 0.0) for name in sampled.CORNERS]
    assert [line.split(":")[0] for line in out.splitlines() if line.endswith(" fF")] == list(sampled.CORNERS)
    loop = replace(X8, hold=UNIT)
    row = next(line for line in out.splitlines() if line.startswith("white, settled samples"))
    assert float(row.split()[-1]) == pytest.approx(sampled.total_uv(loop), abs=0.05)
    assert sampled.main(["--netlist", str(netlist), "--corner", "tt", "--extra-sum", "110"]) == 0
    assert made[-1] == ("tt", sources.hold_units(), pytest.approx(110e-15))


@pytest.mark.parametrize("arguments, words", [
    (["--hold-units", "0"], "--hold-units 0 must be 1 or more"),
    (["--extra-sum", "-0.001"], "--extra-sum -0.001 fF must be a finite number, not negative"),
    (["--extra-sum", "nan"], "--extra-sum nan fF"),
    (["--corner", "nokit_hot"], "no corner 'nokit_hot'")])
def test_command_refuses_bad_values(netlist, capsys, arguments, words):
    netlist, made = netlist
    assert sampled.main(["--netlist", str(netlist), *arguments]) == 1
    assert words in capsys.readouterr().err
    assert made == []


@pytest.mark.parametrize("value", ["five", "5.5"])
def test_command_refuses_a_garbled_count(netlist, value):
    netlist, _ = netlist
    with pytest.raises(SystemExit) as stop:
        sampled.main(["--netlist", str(netlist), "--hold-units", value])
    assert stop.value.code == 2


def test_command_refuses_a_missing_netlist(tmp_path, capsys):
    assert sampled.main(["--netlist", str(tmp_path / "ota.spice")]) == 1
    assert "no OTA netlist" in capsys.readouterr().err


def test_command_fails_on_a_garbled_netlist(tmp_path, capsys):
    garbled = tmp_path / "ota.spice"
    garbled.write_text(".subckt ota INP INN OUT IBIAS VDD VSS\nthis is not a netlist\n")
    assert sampled.main(["--netlist", str(garbled), "--corner", "tt"]) == 1
    assert "ngspice failed" in capsys.readouterr().err
