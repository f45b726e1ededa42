"""Integration of a noise density, with or without the CDS weighting of equation (8)."""

import numpy as np

NODES, WEIGHTS = np.polynomial.legendre.leggauss(16)

# below this many multiples of 1/T_s the CDS weighting is integrated period by period, and above it
# its mean of 2 is used, which leaves an error of second order in the density's change over a period
PERIODS = 1000
TOP = 1e15
SEGMENTS_PER_DECADE = 20


def cds_weight(frequency, ts):
    """Equation (8), |H_CDS(f)|^2 = 4 sin^2(pi T_s f)."""
    return 4 * np.sin(np.pi * ts * np.asarray(frequency, dtype=float)) ** 2


def gauss(low, high):
    """Nodes and weights of 16-point Gauss-Legendre rules on each interval [low[i], high[i]]."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    half = (high - low)[:, None] / 2
    middle = (high + low)[:, None] / 2
    return (middle + half * NODES).ravel(), (half * WEIGHTS).ravel()


def logarithmic(low, high):
    decades = np.log10(high / low)
    edges = np.logspace(np.log10(low), np.log10(high), max(1, int(np.ceil(decades * SEGMENTS_PER_DECADE))) + 1)
    return gauss(edges[:-1], edges[1:])


def finite(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{what} holds a negative or non-finite value")
    return values


def total(density, ts=None, low=1e-6):
    """Integral of density(f) in V^2/Hz from 0 (or `low` without CDS) to infinity, in V^2.

    The density may return one row per source, and then one total per row is returned. Without
    CDS the span below `low` counts as flat. Above 1e15 Hz the density must fall as 1/f^2 or faster,
    and that tail is added in closed form.
    """
    if ts is not None:
        if not ts > 0:
            raise ValueError(f"sample interval {ts!r} must be positive")
        split = PERIODS / ts
        edges = np.arange(PERIODS + 1) / ts
        frequency, weight = gauss(edges[:-1], edges[1:])
        sampled = finite(density(frequency), "the density") * cds_weight(frequency, ts)
        near = np.sum(sampled * weight, axis=-1)
    else:
        if not low > 0:
            raise ValueError(f"lowest frequency {low!r} must be positive")
        split = low
        start = finite(density(np.array([low, 10 * low])), "the density")
        if np.any(start[..., 0] > 1.01 * start[..., 1]):
            raise ValueError("the density rises toward 0 Hz, so without CDS its integral depends on the "
                             "lowest frequency")
        near = start[..., 0] * low

    frequency, weight = logarithmic(split, TOP)
    mean = 2.0 if ts is not None else 1.0
    far = np.sum(finite(density(frequency), "the density") * weight, axis=-1) * mean

    # the span above TOP is added as a 1/f^2 tail, which the density must already follow
    ends = finite(density(np.array([TOP / 10, TOP])), "the density")
    if np.any(ends[..., 1] > ends[..., 0] / 99):
        raise ValueError(f"the density does not fall as 1/f^2 or faster by {TOP:.0e} Hz, "
                         "so its integral cannot be closed")
    result = near + far + mean * ends[..., 1] * TOP
    if not np.sum(result) > 0:
        raise ValueError("the density integrates to zero")
    return result


def grid_total(frequency, density, ts, exact_below=20):
    """Trapezoidal CDS-weighted integral on a given grid, in V^2.

    The weighting is exact below exact_below / T_s and its mean of 2 above, so that a logarithmic
    grid need not resolve every period. The grid must start low enough to hold the bulk of the
    integral; nothing is added below its first point.
    """
    frequency = finite(frequency, "the frequency grid")
    density = finite(density, "the density")
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("the grid and the density must be lists of the same length, two points at least")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequency grid must rise")
    weight = np.where(frequency < exact_below / ts, cds_weight(frequency, ts), 2.0)
    return np.trapezoid(density * weight, frequency)
