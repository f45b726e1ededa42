import numpy as np
import pytest

from urbane.noise import spectrum
from urbane.noise.spectrum import SpectrumError

SIGMA = 1e-3
HOLD = 1e-6
HOLDS = 100_000
STEP = HOLD / 4
LOW, HIGH = 100 / (HOLDS * HOLD), 0.1 / HOLD


def held(values):
    """Times and values of a wave held for HOLD, the time repeated at each edge as ngspice writes it."""
    times = np.repeat(np.arange(len(values) + 1) * HOLD, 2)[1:-1]
    return times, np.repeat(values, 2)


def white(seed, sigma=SIGMA):
    return sigma * np.random.default_rng(seed).standard_normal(HOLDS)


def measured(times, values, hold=True):
    return spectrum.density(spectrum.uniform(times, values, STEP, hold), STEP)


def held_white_density(frequency):
    return 2 * SIGMA ** 2 * HOLD * np.sinc(frequency * HOLD) ** 2


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def wave_lines(count=20):
    return ["time v(noise)"] + [f" {index * 1e-6:.8e}  {0.001 * index:.8e}" for index in range(count)]


@pytest.fixture(scope="module")
def white_wave(tmp_path_factory):
    times, values = held(white(1))
    path = tmp_path_factory.mktemp("spectrum") / "white.data"
    np.savetxt(path, np.column_stack((times, values)), fmt="%.10e", header="time v(noise)", comments="")
    return spectrum.read_wave(path)


# held white noise

def test_held_white_noise_matches_its_density_in_every_decade(white_wave):
    frequency, density = measured(*white_wave)
    ratios = spectrum.decade_ratios(frequency, density, held_white_density, LOW, HIGH)
    assert len(ratios) == 2
    assert spectrum.check(ratios) == []


def test_held_white_noise_is_flat_at_two_sigma_squared_hold_well_below_the_hold_rate(white_wave):
    frequency, density = measured(*white_wave)
    band = (frequency > LOW) & (frequency < HIGH / 10)
    assert np.mean(density[band]) == pytest.approx(2 * SIGMA ** 2 * HOLD, rel=0.1)


def test_doubled_intended_density_fails(white_wave):
    frequency, density = measured(*white_wave)
    ratios = spectrum.decade_ratios(frequency, density, lambda f: 2 * held_white_density(f), LOW, HIGH)
    assert len(spectrum.check(ratios)) == 2


def test_amplitude_short_by_root_two_fails():
    frequency, density = measured(*held(white(1, SIGMA / np.sqrt(2))))
    ratios = spectrum.decade_ratios(frequency, density, held_white_density, LOW, HIGH)
    assert len(spectrum.check(ratios)) == 2
    assert all(ratio == pytest.approx(0.5, rel=0.1) for _, _, ratio in ratios)


# shaped noise

def test_rc_filtered_white_noise_matches_a_lorentzian_around_the_corner():
    tau = 1 / (2 * np.pi * 1e4)
    decay = np.exp(-HOLD / tau)
    source = white(2)
    filtered = np.empty_like(source)
    level = 0.0
    for index, value in enumerate(source):
        level = decay * level + (1 - decay) * value
        filtered[index] = level
    frequency, density = measured(*held(filtered))
    ratios = spectrum.decade_ratios(frequency, density,
                                    lambda f: 2 * SIGMA ** 2 * HOLD / (1 + (2 * np.pi * f * tau) ** 2), 1e3, 1e5)
    assert spectrum.check(ratios) == []


def test_linear_interpolation_of_white_samples_matches_sinc_to_the_fourth():
    """The interpolated wave is the sample train convolved with a triangle of base 2 dt, whose transform
    is dt sinc^2(f dt); so its one-sided density is 2 s^2 dt sinc^4(f dt)."""
    samples = SIGMA * np.random.default_rng(3).standard_normal(HOLDS + 1)
    times = np.arange(HOLDS + 1) * HOLD
    frequency, density = measured(times, samples, hold=False)
    ratios = spectrum.decade_ratios(frequency, density,
                                    lambda f: 2 * SIGMA ** 2 * HOLD * np.sinc(f * HOLD) ** 4, LOW, HIGH)
    assert spectrum.check(ratios) == []


# reading and resampling

def test_read_wave_skips_header_and_blank_lines_and_keeps_the_last_value_at_a_repeated_time(tmp_path):
    lines = wave_lines()
    lines[5:5] = ["", f" {3e-6:.8e}  {9.0:.8e}"]
    times, values = spectrum.read_wave(write(tmp_path / "wave.data", lines))
    assert len(times) == 20
    assert values[3] == 9.0


def test_held_resampling_takes_the_value_in_force():
    times = np.array([0.0, 1.0, 1.0, 2.0, 2.0, 3.0])
    values = np.array([1.0, 1.0, 2.0, 2.0, 3.0, 3.0])
    times = np.concatenate((times, 3.0 + np.arange(1, 11)))
    values = np.concatenate((values, np.full(10, 3.0)))
    assert list(spectrum.uniform(times, values, 0.5, True)[:6]) == [1, 1, 2, 2, 3, 3]


def test_linear_resampling_interpolates():
    times = np.arange(16.0)
    assert list(spectrum.uniform(times, 2 * times, 0.5, False)[:4]) == [0, 1, 2, 3]


# bad inputs

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SpectrumError, match="absent.data"):
        spectrum.read_wave(tmp_path / "absent.data")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "empty"),
    (lambda lines: lines[:8] + [" 8e-6 garbled"] + lines[9:], "not a time and a value"),
    (lambda lines: lines[:8] + [" 1e-6 0.5"] + lines[9:], "backwards"),
    (lambda lines: lines[:8] + [" 8e-6 nan"] + lines[9:], "not finite"),
    (lambda lines: lines[:10], "fewer than 16"),
])
def test_bad_wave_file_is_refused(tmp_path, change, message):
    path = write(tmp_path / "bad.data", change(wave_lines()))
    with pytest.raises(SpectrumError, match=message) as error:
        spectrum.read_wave(path)
    assert "bad.data" in str(error.value)


@pytest.mark.parametrize("step", [0.0, -1.0, 2.0])
def test_bad_step_is_refused(step):
    with pytest.raises(SpectrumError):
        spectrum.uniform(np.arange(16.0), np.zeros(16), step, True)


def test_too_few_segments_or_points_are_refused():
    with pytest.raises(SpectrumError):
        spectrum.density(np.zeros(1000), 1.0, segments=1)
    with pytest.raises(SpectrumError):
        spectrum.density(np.zeros(40), 1.0, segments=8)


@pytest.fixture(scope="module")
def flat():
    frequency = np.arange(1, 5001) * 10.0
    return frequency, np.ones_like(frequency)


@pytest.mark.parametrize("low, high, intended, message", [
    (2e2, 1e4, lambda f: np.ones_like(f), "not a power of ten"),
    (1e4, 1e3, lambda f: np.ones_like(f), "must lie below"),
    (1e1, 1e3, lambda f: np.ones_like(f), "resolution"),
    (1e3, 1e5, lambda f: np.ones_like(f), "top frequency"),
    (1e2, 1e4, lambda f: np.zeros_like(f), "not positive"),
    (1e2, 1e4, lambda f: -np.ones_like(f), "not positive"),
])
def test_bad_band_or_intended_density_is_refused(flat, low, high, intended, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.decade_ratios(*flat, intended, low, high)


def test_flat_density_against_itself_gives_unit_ratios(flat):
    ratios = spectrum.decade_ratios(*flat, lambda f: np.ones_like(f), 1e2, 1e4)
    assert [ratio for _, _, ratio in ratios] == pytest.approx([1, 1])


# check

def test_check_lists_decades_just_past_the_limit_above_and_below_one():
    ratios = [(1e2, 1e3, 1.101), (1e3, 1e4, 1.099), (1e4, 1e5, 0.899), (1e5, 1e6, 0.901)]
    found = spectrum.check(ratios, limit=0.10)
    assert len(found) == 2
    assert found[0].startswith("100 to 1000 Hz")
    assert found[1].startswith("10000 to 100000 Hz")
