"""The exact network held against ngspice .noise on the same linear network."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urbane.noise import integrate, study
from urbane.spice import read_table, run

LIMIT = 0.01
GAINS = (1, 8, 16)
POINTS_PER_DECADE = 1000
LOWEST, HIGHEST = 1.0, 1e10

# ngspice's own name for each output of network.OUTPUTS
PROBES = {"b1": "v(b1)", "across_cin": "v(b1,c)"}


def deck(parameters, points=POINTS_PER_DECADE, lowest=LOWEST, highest=HIGHEST):
    """A SPICE deck of the network with controlled sources, writing both outputs' densities."""
    p = parameters
    lines = [
        "* the column's small-signal noise network, pipeline row paper section 5",
        f".option temp={p.temperature - 273.15:.6g} tnom={p.temperature - 273.15:.6g}",
        "",
        "* pixel: gamma/gm_sf of thermal noise and Kf/f from one resistor that carries a drop of 1 V",
        f".model flicker_pixel r (kf={p.kf:.10g} af=2 ef={p.pixel_exponent:.10g})",
        f"ipixel 0 npixel {p.gm_sf / p.gamma:.10g}",
        f"rpixel npixel 0 {p.gamma / p.gm_sf:.10g} flicker_pixel",
        "epixel gate drive npixel 0 1",
        "vdrive drive 0 dc -1 ac 0",
        f"gsf 0 bus gate bus {p.gm_sf:.10g}",
        f"cb bus 0 {p.cb:.10g}",
        "",
        "* S1 and the summing node",
        f"rs1 bus b1 {p.rs1:.10g}",
        f"cin b1 c {p.cin:.10g}",
        f"cf c out {p.cf:.10g}",
        f"cl out 0 {p.cl:.10g}",
        "",
        "* OTA: infinite output resistance, its input noise from a resistor at the plus input",
    ]
    if p.ota_flicker > 0:
        lines += [f".model flicker_ota r (kf={p.ota_flicker:.10g} af=2 ef={p.ota_exponent:.10g})",
                  f"iota 0 nota {p.gm_ota / p.ota_factor:.10g}",
                  f"rota nota 0 {p.ota_factor / p.gm_ota:.10g} flicker_ota",
                  "eota plus reference nota 0 1",
                  "vreference reference 0 dc -1"]
    else:
        lines += [f"rota plus 0 {p.ota_factor / p.gm_ota:.10g}"]
    lines += [
        f"gota 0 out plus c {p.gm_ota:.10g}",
        "",
        "* dc paths for the capacitive nodes, noiseless and far above every impedance here",
        "rdcc c 0 1e18 noisy=0",
        "rdco out 0 1e18 noisy=0",
        "",
        ".control",
    ]
    for name, probe in PROBES.items():
        lines += [f"noise {probe} vdrive dec {points} {lowest:g} {highest:g}",
                  "setplot previous",
                  "set wr_singlescale",
                  f"wrdata noise_{name}.txt onoise_spectrum",
                  "setplot previous"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_density(path):
    """Frequencies and densities in V^2/Hz from a wrdata file of onoise_spectrum in V/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: ngspice wrote no noise data")
    _, data = read_table(path, "a frequency and a density", columns=2)
    if np.any(data[:, 0] <= 0) or np.any(data[:, 1] < 0):
        raise ValueError(f"{path}: a frequency or density is not a finite positive number")
    return data[:, 0], data[:, 1] ** 2


@dataclass(frozen=True)
class Comparison:
    what: str
    frequency: float
    deviation: float
    limit: float

    @property
    def passed(self):
        return abs(self.deviation) <= self.limit

    def __str__(self):
        where = f" at {self.frequency:.4g} Hz" if self.frequency else ""
        verdict = "agrees" if self.passed else "differs"
        return f"{self.what}: {verdict}, worst {100 * self.deviation:+.2g} %{where} (limit {100 * self.limit:g} %)"


def compare(what, frequency, reference, measured, limit=LIMIT):
    """The largest relative deviation of measured from reference, and the frequency where it lies."""
    frequency, reference, measured = (np.asarray(values, dtype=float) for values in (frequency, reference, measured))
    if not (frequency.shape == reference.shape == measured.shape) or frequency.ndim != 1 or not len(frequency):
        raise ValueError(f"{what}: the frequencies and the two densities must be lists of one length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(measured))) or np.any(reference <= 0):
        raise ValueError(f"{what}: a density is missing, non-finite or not positive")
    deviation = measured / reference - 1
    worst = int(np.argmax(np.abs(deviation)))
    return Comparison(what, float(frequency[worst]), float(deviation[worst]), limit)


def compare_total(what, reference, measured, limit=LIMIT):
    if not (np.isfinite(reference) and np.isfinite(measured)) or reference <= 0:
        raise ValueError(f"{what}: a total is missing, non-finite or not positive")
    return Comparison(what, 0.0, float(measured / reference - 1), limit)


def check(study_, folder, gains=GAINS, **changes):
    """Every comparison at each gain: densities at every point, then CDS-weighted totals per mode."""
    folder = Path(folder)
    results = []
    first_mode = next(iter(study_.modes))
    for gain in gains:
        parameters = study_.parameters(gain, first_mode, **changes)
        place = folder / f"x{gain}"
        place.mkdir(parents=True, exist_ok=True)
        for name in PROBES:
            stale = place / f"noise_{name}.txt"
            if stale.exists():
                stale.unlink()
        run(deck(parameters), place, "network.sp", timeout=300)
        for name in PROBES:
            frequency, measured = read_density(place / f"noise_{name}.txt")
            exact = sum(study.densities(parameters, frequency, name).values())
            label = f"x{gain} {study.FORMS[name]}"
            results.append(compare(f"{label}, density", frequency, exact, measured))
            for mode in study_.modes:
                ts = changes.get("ts", study_.modes[mode])
                results.append(compare_total(f"{label}, {mode} total after CDS",
                                             integrate.grid_total(frequency, exact, ts),
                                             integrate.grid_total(frequency, measured, ts)))
    return results
