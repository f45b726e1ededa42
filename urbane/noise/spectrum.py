"""Spectra of transient noise sources measured from ngspice waves, held against their intended density."""

from pathlib import Path

import numpy as np
from scipy import signal

LEAST_ROWS = 16
LEAST_SEGMENT = 16
RESOLUTIONS_BELOW = 4
POINTS_PER_DECADE = 200


class SpectrumError(ValueError):
    """Waves or bands that cannot give a spectrum."""


def number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wave(path):
    """(times, values) of a two-column wrdata file, the last value kept at a repeated time."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such wave file")
    lines = path.read_text(errors="replace").splitlines()

    rows = []
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if not rows and len(words) == 2 and not any(number(word) for word in words):
            continue
        if len(words) != 2 or not all(number(word) for word in words):
            raise SpectrumError(f"{path}:{index}: not a time and a value: {line.strip()[:80]!r}")
        rows.append([float(word) for word in words])

    if not rows:
        raise SpectrumError(f"{path}: empty file")
    if len(rows) < LEAST_ROWS:
        raise SpectrumError(f"{path}: {len(rows)} rows, fewer than {LEAST_ROWS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: holds a value that is not finite")
    times, values = data[:, 0], data[:, 1]
    if np.any(np.diff(times) < 0):
        raise SpectrumError(f"{path}: time runs backwards")

    # ngspice repeats a time at each breakpoint
    last = np.append(times[1:] != times[:-1], True)
    return times[last], values[last]


def uniform(times, values, step, hold):
    """Values on a uniform grid of spacing step; held from the last point at or before, or interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or len(times) < 2:
        raise SpectrumError("times and values must be two arrays of one length, two points or more")
    if np.any(np.diff(times) < 0):
        raise SpectrumError("time runs backwards")
    run = times[-1] - times[0]
    if not step > 0 or not np.isfinite(step):
        raise SpectrumError(f"step {step} must be positive")
    if step > run / 10:
        raise SpectrumError(f"step {step:g} s is longer than a tenth of the run of {run:g} s")
    count = int(np.floor(run / step * (1 + 1e-12))) + 1
    if count < LEAST_ROWS:
        raise SpectrumError(f"{count} points on the grid, fewer than {LEAST_ROWS}")

    grid = times[0] + step * np.arange(count)
    if not hold:
        return np.interp(grid, times, values)
    index = np.searchsorted(times, grid, side="right") - 1
    return values[np.clip(index, 0, len(values) - 1)]


def density(values, step, segments=8):
    """(frequency, one-sided density in V^2/Hz) by Welch's method, without the zero frequency."""
    values = np.asarray(values, dtype=float)
    if int(segments) != segments or segments < 2:
        raise SpectrumError(f"{segments} segments; Welch's method needs two or more")
    length = 2 * (len(values) // (int(segments) + 1))
    if length < LEAST_SEGMENT:
        raise SpectrumError(f"{len(values)} points are too few for {segments} segments")

    frequency, power = signal.welch(values - values.mean(), fs=1 / step, window="hann", nperseg=length,
                                    noverlap=length // 2, detrend="constant", scaling="density")
    return frequency[1:], power[1:]


def decade(value, name):
    exponent = np.log10(value) if value > 0 else np.nan
    if not np.isfinite(exponent) or abs(exponent - round(exponent)) > 1e-9:
        raise SpectrumError(f"{name} {value:g} Hz is not a power of ten")
    return int(round(exponent))


def decade_ratios(frequency, density, intended, low, high):
    """[(decade low, decade high, measured over intended power)] for each decade from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    first, last = decade(low, "low edge"), decade(high, "high edge")
    if first >= last:
        raise SpectrumError(f"low edge {low:g} Hz must lie below high edge {high:g} Hz")
    resolution = frequency[1] - frequency[0]

    ratios = []
    for exponent in range(first, last):
        bottom, top = 10.0 ** exponent, 10.0 ** (exponent + 1)
        if bottom < RESOLUTIONS_BELOW * resolution:
            raise SpectrumError(f"decade {bottom:g} Hz lies below {RESOLUTIONS_BELOW} times the "
                                f"resolution of {resolution:g} Hz")
        if top > frequency[-1]:
            raise SpectrumError(f"decade to {top:g} Hz lies above the top frequency {frequency[-1]:g} Hz")

        # measured
        inside = (frequency > bottom) & (frequency < top)
        ends = np.interp(np.log10([bottom, top]), np.log10(frequency), density)
        grid = np.concatenate(([bottom], frequency[inside], [top]))
        measured = np.trapezoid(np.concatenate(([ends[0]], density[inside], [ends[1]])), grid)

        # intended
        fine = np.logspace(exponent, exponent + 1, POINTS_PER_DECADE + 1)
        wanted = np.broadcast_to(np.asarray(intended(fine), dtype=float), fine.shape)
        if not np.all(np.isfinite(wanted)) or np.any(wanted <= 0):
            raise SpectrumError(f"intended density in {bottom:g} to {top:g} Hz is not positive and finite")
        ratio = measured / np.trapezoid(wanted, fine)
        if not np.isfinite(ratio):
            raise SpectrumError(f"ratio in {bottom:g} to {top:g} Hz is not finite")
        ratios.append((bottom, top, ratio))
    return ratios


def check(ratios, limit=0.10):
    """Decades whose measured power differs from the intended by more than limit, as lines."""
    return [f"{bottom:g} to {top:g} Hz: measured over intended power {ratio:.4g}, off by more than {limit:.0%}"
            for bottom, top, ratio in ratios if abs(ratio - 1) > limit]
