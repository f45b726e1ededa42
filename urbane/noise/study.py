"""Totals of equation (9) for the paper's forms and for the exact network."""

import math

import numpy as np

from urbane.noise import equations, integrate, network

FORMS = {
    "printed": "equations (3), (5) and (7) as printed",
    "corrected": "equation (5) with C_f restored",
    "b1": "exact network at V_B1",
    "across_cin": "exact network across C_in",
}


def densities(parameters, frequency, form):
    """Each source's density in V^2/Hz, through the paper's functions or the exact network."""
    if form in equations.FORMS:
        return equations.densities(parameters, frequency, form)
    if form in network.OUTPUTS:
        return network.column_densities(parameters, frequency, form)
    raise ValueError(f"unknown form {form!r}; the forms are {', '.join(FORMS)}")


def contributions(parameters, form):
    """Each source's CDS-weighted total in V^2, and their sum under 'total'."""
    names = list(densities(parameters, [1.0], form))

    def stacked(frequency):
        values = densities(parameters, frequency, form)
        return np.array([values[name] for name in names])

    totals = integrate.total(stacked, ts=parameters.ts)
    result = {name: float(value) for name, value in zip(names, totals)}
    result["total"] = float(sum(totals))
    return result


def rms(value):
    return math.sqrt(value)


def sweep(study, forms=tuple(FORMS), **changes):
    """Total input-referred noise in V rms for every mode, gain and form."""
    rows = []
    for mode in study.modes:
        for gain in study.gains:
            parameters = study.parameters(gain, mode, **changes)
            rows.append({"mode": mode, "gain": gain,
                         **{form: rms(contributions(parameters, form)["total"]) for form in forms}})
    return rows
