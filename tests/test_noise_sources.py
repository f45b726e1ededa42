import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from urbane.noise import sources, spectrum
from urbane.noise.sources import Lorentzian, Ota, Pixel, Sampling, SourceError, Sources
from urbane.spice import run

KELVIN = 300.15

# round figures near the tt run of python -m urbane.noise.sources
PIXEL = Pixel(bus=2.1, gm=99e-6, white=2.0e-16, flicker=2.8e-9, exponent=0.89, residual=0.01)
OTA = Ota(gm=43e-6, white=1.16e-15, flicker=3.5e-10, exponent=0.888, residual=0.01, input_capacitance=12e-15,
          output_conductance=8e-9, output_capacitance=30e-15)


def test_switch_step_is_the_mean_of_the_two_sampled_variances(monkeypatch):
    monkeypatch.setattr(sources, "read_corner", lambda name, limits: sources.Corner("tt", "tt", 27.0, "nom", "nom"))
    monkeypatch.setattr(sources, "pixel_noise", lambda corner, standin: PIXEL)
    monkeypatch.setattr(sources, "ota_noise", lambda corner, netlist: OTA)
    monkeypatch.setattr(sources.design, "switch_resistance", lambda name, w, l, level: 6000.0)
    monkeypatch.setattr(sources, "unit_capacitance", lambda corner, sizes: 40e-15)
    made = sources.size("tt")
    point = sampling(hold=sources.hold_units() * 40e-15)
    assert made.switch_sigma ** 2 == pytest.approx((point.reset_variance() + point.signal_variance()) / 2)
    assert made.reset_uv == pytest.approx(point.reset_variance() ** 0.5 * 1e6)


def made_up(step=sources.STEP):
    return Sources("tt", 27.0, PIXEL, OTA, 6000.0, 40e-15, 48.0, 21.0, 37e-6,
                   sources.lorentzians(PIXEL.flicker, PIXEL.exponent, step=step),
                   sources.lorentzians(OTA.flicker, OTA.exponent, step=step))


def test_corners_come_from_the_limits():
    assert sources.read_corner("tt") == sources.Corner("tt", "tt", 27.0, "nom", "nom")
    assert sources.read_corner("ss_hot").cap == "high"
    assert sources.read_corner("ff_cold").res == "low"
    lines = sources.read_corner("ss_hot").lines()
    assert lines[0].endswith(" ss") and "parameters_cap_high.spice" in lines[2] and lines[-1] == ".option temp=85"


def test_unknown_corner_and_bad_limits_are_refused(tmp_path):
    with pytest.raises(SourceError, match="no corner 'nokit_hot'"):
        sources.read_corner("nokit_hot")
    with pytest.raises(SourceError, match="no such limits file"):
        sources.read_corner("tt", tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(SourceError, match="not a TOML file"):
        sources.read_corner("tt", garbled)
    odd = tmp_path / "odd.toml"
    odd.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\ncap = "huge"\n')
    with pytest.raises(SourceError, match="cap = 'huge'"):
        sources.read_corner("tt", odd)


@pytest.mark.parametrize("exponent", [0.89, 1.0, 1.3])
def test_lorentzian_sum_follows_the_flicker_noise_in_every_decade(exponent):
    parts = sources.lorentzians(1e-9, exponent)
    low, high = sources.FLICKER_BAND
    for decade in range(round(math.log10(low)), round(math.log10(high))):
        frequency = np.logspace(decade, decade + 1, 2000)
        made = sum(part.density(frequency) for part in parts)
        ratio = np.trapezoid(made, frequency) / np.trapezoid(1e-9 / frequency ** exponent, frequency)
        assert abs(ratio - 1) < 0.02
        assert np.max(np.abs(made * frequency ** exponent / 1e-9 - 1)) < sources.FLICKER_LIMIT


def test_lorentzian_limits_and_bad_input():
    sources.lorentzians(1e-9, 0.6)
    sources.lorentzians(1e-9, 2.0)

    # flatter flicker noise needs corners above 10 MHz, which the 2 ns grid cannot hold
    with pytest.raises(SourceError, match="misses flicker / f\\^0.500 by 13"):
        sources.lorentzians(1e-9, 0.5)
    for exponent in (0.29, 2.01):
        with pytest.raises(SourceError, match="exponent"):
            sources.lorentzians(1e-9, exponent)
    for flicker in (0.0, -1e-9, math.nan):
        with pytest.raises(SourceError, match="flicker coefficient"):
            sources.lorentzians(flicker, 0.89)
    with pytest.raises(SourceError, match="misses flicker"):
        sources.lorentzians(1e-9, 0.89, decades=(5,))
    with pytest.raises(SourceError, match="does not rise"):
        sources.lorentzians(1e-9, 0.89, band=(1e7, 1e3))


def test_lorentzian_source_scaling():
    part = Lorentzian(corner=1e5, weight=4e-14, hold=2e-9)
    assert part.tau == pytest.approx(1 / (2 * math.pi * 1e5))
    assert 2 * part.sigma ** 2 * part.hold == pytest.approx(4e-14)
    assert part.density(1e5) == pytest.approx(2e-14)


def test_trnoise_amplitudes():
    white, flicker = sources.trnoise_amplitudes(1e-16, 2e-9, 1.0, step=2e-9)
    assert white == pytest.approx(math.sqrt(1e-16 / 4e-9))
    # at an exponent of 1, 2 NAMP^2 NT / (2 pi f NT) is NAMP^2 / (pi f), whatever the step
    assert flicker ** 2 / math.pi == pytest.approx(2e-9)


def sampling(**changes):
    values = dict(ron=6000.0, cin=320e-15, cf=40e-15, hold=200e-15, ota=OTA, kelvin=KELVIN)
    values.update(changes)
    return Sampling(**values)


def test_switch_noise_with_a_held_summing_node_is_kt_over_cin():
    held = sampling(ota=Ota(**{**OTA.__dict__, "gm": 1.0}))
    assert held.reset_variance() == pytest.approx(BOLTZMANN * KELVIN / 320e-15, rel=0.02)


def test_switch_noise_with_a_floating_summing_node_is_shared_by_the_series_capacitors():
    # no OTA, and OUT tied to ground: C_in in series with C_f and the OTA's input capacitance
    floating = sampling(ota=Ota(**{**OTA.__dict__, "gm": 1e-15, "output_conductance": 1.0}))
    cx = OTA.input_capacitance + 40e-15
    expected = BOLTZMANN * KELVIN * cx / (320e-15 * (320e-15 + cx))
    assert floating.reset_variance() == pytest.approx(expected, rel=0.02)


def test_switch_noise_at_the_signal_sample_is_the_closed_loop_band():
    # a one-pole loop of beta gm / C_load, whose gain from the plate to OUT is C_in / C_f at DC
    point = sampling()
    beta = 40e-15 / (40e-15 + 320e-15 + OTA.input_capacitance)
    load = 200e-15 + OTA.output_capacitance + 40e-15 * (1 - beta)
    band = beta * OTA.gm / (2 * math.pi * load) * math.pi / 2
    expected = 4 * BOLTZMANN * KELVIN * 6000 * band
    assert point.signal_variance() == pytest.approx(expected, rel=0.05)


def subckt(text, name):
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start)].splitlines()


def test_include_holds_gaussian_sources_on_one_grid_and_one_chain():
    text = sources.include_text(made_up())
    assert text.startswith("* generated by python -m urbane.noise.sources")
    for name, density, count in (("noise_pixel", PIXEL.white, len(made_up().pixel_lorentzians)),
                                 ("noise_ota", OTA.white, len(made_up().ota_lorentzians))):
        lines = subckt(text, name)
        randoms = [line for line in lines if "trrandom" in line]
        assert len(randoms) == count + 1
        for line in randoms:
            assert f"trrandom(2 {sources.STEP:.6g} {sources.OFFSET:.6g} " in line
        assert f"{math.sqrt(density / (2 * sources.STEP)):.6g}" in randoms[0]

        # E sources from p to m through every noise node
        chain = [line.split() for line in lines if line.startswith("e")]
        assert chain[0][1] == "p" and chain[-1][2] == "m"
        assert all(first[2] == second[1] for first, second in zip(chain, chain[1:]))
        assert sorted(part[3] for part in chain) == sorted(["w"] + [f"l{index}" for index in range(count)])
    switch = subckt(text, "noise_switch")
    assert switch[1] == f"vs p m dc 0 trrandom(2 1.25e-06 4.61e-07 3.7e-05 0)"


def test_trnoise_include_and_unknown_kind():
    lines = subckt(sources.include_text(made_up(), "trnoise"), "noise_pixel")
    white, flicker = sources.trnoise_amplitudes(PIXEL.white, PIXEL.flicker, PIXEL.exponent)
    assert lines[1] == (f"vn p m dc 0 trnoise({white:.6g} {sources.TRNOISE_STEP:.6g} {PIXEL.exponent:.6g} "
                        f"{flicker:.6g})")
    with pytest.raises(SourceError, match="unknown kind"):
        sources.include_text(made_up(), "trwhite")


def trrandom_lines(text):
    """(name, hold, delay, amplitude) of every trrandom source, in order."""
    found = []
    for line in text.splitlines():
        if "trrandom(" in line:
            kind, hold, delay, amplitude, offset = line.split("trrandom(")[1].rstrip(")").split()
            found.append((line.split()[0], float(hold), float(delay), float(amplitude)))
    return found


@pytest.mark.parametrize("only", sources.NAMES)
def test_one_source_alone_keeps_the_others_breakpoints_at_zero_amplitude(only):
    full = sources.include_text(made_up())
    alone = sources.include_text(made_up(), only=only)
    assert f"the {only} source alone" in alone.splitlines()[1]
    assert [line for line in alone.splitlines() if "trrandom" not in line][2:] == \
        [line for line in full.splitlines() if "trrandom" not in line][2:]
    for name in sources.NAMES:
        subcircuit = f"noise_{name}"
        every = trrandom_lines("\n".join(subckt(full, subcircuit)))
        kept = trrandom_lines("\n".join(subckt(alone, subcircuit)))
        assert [entry[:3] for entry in kept] == [entry[:3] for entry in every]
        if name == only:
            assert kept == every and all(entry[3] > 0 for entry in kept)
        else:
            assert all(entry[3] == 0 for entry in kept)


def test_include_of_every_source_is_the_one_written_before_sources_alone():
    # tests/cases/noise/made_up_sources.spice was written from made_up() before the includes of one source
    expected = (Path(__file__).parent / "cases/noise/made_up_sources.spice").read_text()
    assert sources.include_text(made_up()) == expected


def test_unknown_source_and_trnoise_alone_are_refused():
    with pytest.raises(SourceError, match="unknown source 'column'"):
        sources.include_text(made_up(), only="column")
    with pytest.raises(SourceError, match="not trnoise"):
        sources.include_text(made_up(), "trnoise", only="pixel")


def test_writer_puts_each_source_alone_beside_the_corner_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(sources, "size", lambda name: made_up())
    assert sources.main(["--corner", "tt", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "sources_tt.spice").read_text() == sources.include_text(made_up())
    for name in sources.NAMES:
        assert (tmp_path / f"sources_only_{name}_tt.spice").read_text() == sources.include_text(made_up(), only=name)


# spectra of the generated sources from short ngspice runs, against the density that each is sized for

def sinc(x):
    return np.sinc(np.asarray(x, dtype=float))


def deck(include, name, stop, hold):
    return "\n".join([f"* spectrum of {name}", ".option seed=1", f".include {include}", f"x p 0 {name}",
                      "r p 0 1k", ".control", "set wr_singlescale", f"tran {hold / 10:g} {stop:g} 0 {hold:g}",
                      "wrdata wave.txt v(p)", ".endc", ".end", ""])


def trrandom_density(hold, white, parts):
    return lambda f: (white + sum(part.density(f) for part in parts)) * sinc(f * hold) ** 2


def trnoise_density(hold, white, flicker, exponent):
    def density(f):
        f = np.asarray(f, dtype=float)
        phase = np.pi * f * hold
        return (white + flicker / f ** exponent * (phase / np.sin(phase)) ** exponent) * sinc(f * hold) ** 4
    return density


# (kind, subcircuit, step, run length, decades low and high)
RUNS = [("trrandom", "noise_pixel", 2e-9, 5e-4, 1e6, 1e8), ("trrandom", "noise_ota", 2e-9, 5e-4, 1e6, 1e8),
        ("trrandom", "noise_pixel", 4e-7, 0.2, 1e3, 1e6), ("trrandom", "noise_ota", 4e-7, 0.2, 1e3, 1e6),
        ("trrandom", "noise_switch", None, 0.2, 1e3, 1e5),
        ("trnoise", "noise_pixel", None, 5e-4, 1e6, 1e8), ("trnoise", "noise_ota", None, 5e-4, 1e6, 1e8)]


@pytest.fixture(scope="module")
def spectra(tmp_path_factory):
    def one(index):
        kind, name, step, stop, low, high = RUNS[index]
        folder = tmp_path_factory.mktemp(f"spectrum{index}")
        made = made_up(step or sources.STEP)
        text = sources.include_text(made, kind, step=step or sources.STEP)
        (folder / "sources.spice").write_text(text)
        hold = {"noise_switch": sources.LINE}.get(name, step or sources.TRNOISE_STEP)
        run(deck(folder / "sources.spice", name, stop, hold), folder)
        times, values = spectrum.read_wave(folder / "wave.txt")
        grid = hold / 4 if name != "noise_switch" else hold / 8
        frequency, density = spectrum.density(spectrum.uniform(times, values, grid, hold=kind == "trrandom"), grid)
        return made, frequency, density

    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(one, range(len(RUNS))))


def intended(index, made):
    kind, name, step, _, _, _ = RUNS[index]
    if name == "noise_switch":
        return lambda f: 2 * made.switch_sigma ** 2 * sources.LINE * sinc(f * sources.LINE) ** 2
    noise = PIXEL if name == "noise_pixel" else OTA
    if kind == "trnoise":
        return trnoise_density(sources.TRNOISE_STEP, noise.white, noise.flicker, noise.exponent)
    parts = made.pixel_lorentzians if name == "noise_pixel" else made.ota_lorentzians
    return trrandom_density(step, noise.white, parts)


@pytest.mark.parametrize("index", range(len(RUNS)), ids=[f"{run[0]}-{run[1]}-{run[4]:.0e}" for run in RUNS])
def test_source_spectrum_within_ten_percent_in_every_decade(spectra, index):
    made, frequency, density = spectra[index]
    _, _, _, _, low, high = RUNS[index]
    ratios = spectrum.decade_ratios(frequency, density, intended(index, made), low, high)
    assert len(ratios) == round(math.log10(high / low))
    assert spectrum.check(ratios) == []

    # a source of twice or half the density would be caught
    doubled = intended(index, made)
    assert len(spectrum.check(spectrum.decade_ratios(frequency, density, lambda f: 2 * doubled(f), low, high))) \
        == len(ratios)
    assert len(spectrum.check(spectrum.decade_ratios(frequency, density, lambda f: doubled(f) / 2, low, high))) \
        == len(ratios)


def test_sizes_file_must_set_the_unit_and_the_switch(tmp_path):
    assert sources.switch_width() == (0.42, 0.5)
    partial = tmp_path / "sizes.spice"
    partial.write_text(".param w_in8 = 0.42\n")
    with pytest.raises(SourceError, match="sets no l_switch"):
        sources.switch_width(partial)
    with pytest.raises(SourceError, match="sets no w_cap and l_cap"):
        sources.unit_capacitance(sources.read_corner("tt"), partial)
    with pytest.raises(SourceError, match="no such parameter file"):
        sources.switch_width(tmp_path / "missing.spice")


def test_hold_units_come_from_the_sizes_as_a_whole_number(tmp_path):
    assert sources.hold_units() == 6
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(".param hold_units = 1\n")
    assert sources.hold_units(sizes) == 1
    for text, words in ((".param hold_units = 0\n", "not a whole number of 1 or more"),
                        (".param hold_units = 6.5\n", "not a whole number of 1 or more"),
                        (".param w_cap = 4.32\n", "sets no hold_units"),
                        (".param hold_units = seven\n", "")):
        sizes.write_text(text)
        with pytest.raises(SourceError, match=words):
            sources.hold_units(sizes)
