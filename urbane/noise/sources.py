"""Noise sources of the column's transient noise benches, sized at each corner from ngspice runs.

`python -m urbane.noise.sources --out build/noise` writes one include a corner and kind of source, and one a
corner for each trrandom source alone.
"""

import argparse
import json
import math
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import nnls

from urbane.netlist import NetlistError, read_params, write_atomically
from urbane.noise import design, integrate
from urbane.noise.check import read_density
from urbane.noise.network import GROUND, Network
from urbane.sizing.check import read_vref, values
from urbane.spice import model_library, run

LIMITS = Path("signoff/pga.limits.toml")
STANDIN = Path("benches/pixel_standin.spice")
SIZES = Path("xschem/pga_sizes.spice")
CORNERS = ("tt", "ss_hot", "ff_cold")
KINDS = ("trrandom", "trnoise")
NAMES = ("pixel", "ota", "switch")
KELVIN = 273.15
VDD = 3.3
IBIAS = 0.5e-6

# the noise bench's dark level at the stand-in's gate, from its own 3.7 V supply
GATE = 3.54
VPIX = 3.7
UNITS = 8

# white sources hold each value for STEP; the sampled kT/C of the input switch changes once a line,
# near 460 ns, while neither side's input switch conducts
STEP = 2e-9
LINE = 1.25e-6

# every trrandom source holds its values for STEP on one grid, 1.3 ns off the control edges, which fall on
# multiples of 10 ns; ngspice stops with a time step too small where two sources' breakpoints nearly
# meet, as a PWL corner and a noise sample, or two noise sources of different hold times, can
OFFSET = 1.3e-9
SWITCH_DELAY = 461e-9

# trnoise has no delay, so its step is kept off the 10 ns grid by 0.1 ps a step
TRNOISE_STEP = 1.9999e-9

# reset sample (S1 or S2 open, 380 to 400 ns) to signal sample (S/H open, 1180 to 1200 ns of the next line)
SAMPLE_INTERVAL = 2.05e-6

# flicker noise as one RC Lorentzian a decade, corners 100 Hz to 10 MHz, fitted from 1 kHz to 10 MHz
CORNER_DECADES = tuple(range(2, 8))
FLICKER_BAND = (1e3, 1e7)
FLICKER_LIMIT = 0.10
FIT_BAND = (100.0, 1e7)
FIT_LIMIT = 0.10


class SourceError(ValueError):
    """A corner, a density or a fit that the bench's sources cannot be sized from."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str

    @property
    def kelvin(self):
        return self.temp + KELVIN

    def lines(self):
        """The kit's models at this corner, with the resistor and MIM corners that the limits name."""
        library = model_library()
        continuous = library.parent / "continuous"
        lines = [f".lib {library} {self.process}"]
        if self.res != "nom":
            lines.append(f".include {continuous / f'parameters_res_{self.res}.spice'}")
        if self.cap != "nom":
            lines.append(f".include {continuous / f'parameters_cap_{self.cap}.spice'}")
        return lines + [f".option temp={self.temp:g}"]


def read_corner(name, limits=LIMITS):
    limits = Path(limits)
    if not limits.is_file():
        raise SourceError(f"{limits}: no such limits file")
    try:
        corners = tomllib.loads(limits.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise SourceError(f"{limits}: not a TOML file: {error}") from None
    for entry in corners:
        if entry.get("name") == name:
            levels = {key: entry.get(key, "nom") for key in ("res", "cap")}
            for key, level in levels.items():
                if level not in ("nom", "high", "low"):
                    raise SourceError(f"{limits}: corner {name} has {key} = {level!r}, not high, low or nom")
            return Corner(name, entry["process"], float(entry["temp"]), levels["res"], levels["cap"])
    known = ", ".join(entry.get("name", "?") for entry in corners)
    raise SourceError(f"{limits} has no corner {name!r}; it has {known}")


@dataclass(frozen=True)
class Lorentzian:
    """Density weight / (1 + (f / corner)^2) in V^2/Hz, from white noise held for `hold` through an RC."""

    corner: float
    weight: float
    hold: float

    @property
    def tau(self):
        return 1 / (2 * math.pi * self.corner)

    @property
    def sigma(self):
        return math.sqrt(self.weight / (2 * self.hold))

    def density(self, frequency):
        return self.weight / (1 + (np.asarray(frequency, dtype=float) / self.corner) ** 2)


def lorentzians(flicker, exponent, decades=CORNER_DECADES, band=FLICKER_BAND, limit=FLICKER_LIMIT, step=STEP):
    """One Lorentzian a decade whose sum follows flicker / f^exponent over `band` within `limit`."""
    if not (flicker > 0 and math.isfinite(flicker)):
        raise SourceError(f"flicker coefficient {flicker!r} is not a positive number")
    if not 0.3 <= exponent <= 2.0:
        raise SourceError(f"flicker exponent {exponent!r} lies outside 0.3 to 2")
    low, high = band
    if not 0 < low < high:
        raise SourceError(f"flicker band {low:g} to {high:g} Hz does not rise")
    frequency = np.logspace(math.log10(low), math.log10(high), 400)
    target = flicker / frequency ** exponent
    corners = 10.0 ** np.array(decades, dtype=float)
    shapes = 1 / (1 + (frequency[:, None] / corners[None, :]) ** 2)
    weights, _ = nnls(shapes / target[:, None], np.ones(len(frequency)))
    error = np.max(np.abs(shapes @ weights / target - 1))
    if error > limit:
        raise SourceError(f"one Lorentzian a decade misses flicker / f^{exponent:.3f} by {error:.1%} between "
                          f"{low:g} and {high:g} Hz, more than {limit:.0%}")
    return [Lorentzian(float(corner), float(weight), step) for corner, weight in zip(corners, weights) if weight > 0]


@dataclass(frozen=True)
class Pixel:
    """The stand-in's noise referred to its gate, density white + flicker / f^exponent in V^2/Hz."""

    bus: float
    gm: float
    white: float
    flicker: float
    exponent: float
    residual: float


def standin_deck(corner, standin=STANDIN, gate=GATE):
    standin = Path(standin)
    if not standin.is_file():
        raise SourceError(f"{standin}: no pixel stand-in")
    return "\n".join([f"* pixel stand-in noise at {corner.name}", *corner.lines(),
                      f".include {standin.resolve()}", f"vpix vpix 0 {VPIX:g}", f"vgate gate 0 dc {gate:g} ac 1",
                      "x gate vpix bus 0 pixel_standin", ".control", "op",
                      "print v(bus) @m.x.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]",
                      f"noise v(bus) vgate dec 20 {FIT_BAND[0] / 10:g} {FIT_BAND[1] * 10:g}", "setplot previous",
                      "set wr_singlescale", "wrdata spectrum.txt inoise_spectrum", ".endc", ".end", ""])


def pixel_noise(corner, standin=STANDIN, gate=GATE, band=FIT_BAND, limit=FIT_LIMIT):
    """The stand-in's operating point and its gate-referred noise, fitted over `band`."""
    with tempfile.TemporaryDirectory(prefix="standin-noise-") as folder:
        log = run(standin_deck(corner, standin, gate), folder)
        frequency, density = read_density(Path(folder) / "spectrum.txt")
    found = values(log, ["v(bus)", "@m.x.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]"])
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    white, flicker, exponent, residual = design.fit(frequency[inside], density[inside])
    if residual > limit:
        raise SourceError(f"white + flicker/f^a misses the stand-in's noise at {corner.name} by {residual:.1%}, "
                          f"more than {limit:.0%}")
    return Pixel(found["v(bus)"], found["@m.x.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]"], white, flicker, exponent,
                 residual)


@dataclass(frozen=True)
class Ota:
    """The OTA's input-referred noise and the small-signal values that its sampling network needs."""

    gm: float
    white: float
    flicker: float
    exponent: float
    residual: float
    input_capacitance: float
    output_conductance: float
    output_capacitance: float


def ota_admittances(corner, netlist=design.NETLIST, vref=None, frequency=1e6):
    """(C at INN with OUT held, G and C at OUT with both inputs held), from one AC run each."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SourceError(f"{netlist}: no OTA netlist; make netlist writes it")
    vref = read_vref() if vref is None else vref
    omega = 2 * math.pi * frequency
    results = []
    for driven in ("inn", "out"):
        lines = [f"* ota admittance at {driven}, {corner.name}", *corner.lines(), f".include {netlist.resolve()}",
                 f"vdd vdd 0 {VDD:g}", f"ibias vdd bias {IBIAS:g}", f"vinp inp 0 {vref:g}",
                 "x inp inn out bias vdd 0 ota"]
        lines += [f"v{node} {node} 0 dc {vref:g}" + (" ac 1" if node == driven else "") for node in ("inn", "out")]
        lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}", f"print real(i(v{driven})) imag(i(v{driven}))",
                  ".endc", ".end", ""]
        with tempfile.TemporaryDirectory(prefix="ota-admittance-") as folder:
            log = run("\n".join(lines), folder)
        found = values(log, [f"real(i(v{driven}))", f"imag(i(v{driven}))"])
        results.append((-found[f"real(i(v{driven}))"], -found[f"imag(i(v{driven}))"] / omega))
    (_, input_capacitance), (conductance, output_capacitance) = results
    for name, value in (("input capacitance", input_capacitance), ("output conductance", conductance),
                        ("output capacitance", output_capacitance)):
        if not value > 0:
            raise SourceError(f"the OTA's {name} at {corner.name} is {value:g}, not positive")
    return input_capacitance, conductance, output_capacitance


def ota_noise(corner, netlist=design.NETLIST):
    noise = design.ota_noise(corner.name, netlist)
    capacitance, conductance, output = ota_admittances(corner, netlist)
    return Ota(noise.gm, noise.white, noise.flicker, noise.exponent, noise.residual, capacitance, conductance,
               output)


def sizes_of(sizes, *names):
    try:
        params = read_params(sizes)
    except NetlistError as error:
        raise SourceError(str(error)) from None
    missing = [name for name in names if name not in params]
    if missing:
        raise SourceError(f"{sizes} sets no {' and '.join(missing)}")
    return [params[name] for name in names]


def unit_capacitance(corner, sizes=SIZES, frequency=1e6):
    """One cap_mim_m3_1 unit of the column's size at the corner's MIM corner, from an AC run."""
    width, length = sizes_of(sizes, "w_cap", "l_cap")
    lines = [f"* unit capacitor at {corner.name}", *corner.lines(), "v1 a 0 dc 0 ac 1",
             f"x1 a 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}",
             ".control", f"ac lin 1 {frequency:g} {frequency:g}", "print imag(i(v1))", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="unit-cap-") as folder:
        log = run("\n".join(lines), folder)
    value = -values(log, ["imag(i(v1))"])["imag(i(v1))"] / (2 * math.pi * frequency)
    if not value > 0:
        raise SourceError(f"the unit capacitor at {corner.name} reads {value:g} F")
    return value


def hold_units(sizes=SIZES):
    """The hold capacitor's count of unit capacitors, as the column's sizes give it."""
    (units,) = sizes_of(sizes, "hold_units")
    if units != int(units) or units < 1:
        raise SourceError(f"{sizes} gives hold_units = {units:g}, not a whole number of 1 or more")
    return int(units)


def switch_width(sizes=SIZES):
    return tuple(sizes_of(sizes, "w_in8", "l_switch"))


@dataclass(frozen=True)
class Sampling:
    """The network in which an input switch's thermal noise is sampled, at x8."""

    ron: float
    cin: float
    cf: float
    hold: float
    ota: Ota
    kelvin: float

    def network(self):
        network = Network(self.kelvin)
        network.resistor("ron", "bus", "plate", self.ron)
        network.resistor("bus", "bus", GROUND, 1e-3, noisy=False)
        network.capacitor("cin", "plate", "sum", self.cin)
        network.capacitor("cx", "sum", GROUND, self.ota.input_capacitance)
        network.capacitor("cf", "sum", "out", self.cf)
        network.transconductance("gm", "out", GROUND, "sum", self.ota.gm)
        network.resistor("gout", "out", GROUND, 1 / self.ota.output_conductance, noisy=False)
        network.capacitor("cout", "out", GROUND, self.hold + self.ota.output_capacitance)
        return network

    def reset_variance(self):
        """Noise across C_in as the switch opens with the summing node held only by the OTA, V^2."""
        network = self.network()
        return float(integrate.total(lambda f: network.densities(f, ("plate", "sum"))["ron"]))

    def signal_variance(self):
        """Noise at OUT as S/H opens during the transfer, referred to the input by C_in / C_f, V^2."""
        network = self.network()
        return float(integrate.total(lambda f: network.densities(f, "out")["ron"])) * (self.cf / self.cin) ** 2


@dataclass(frozen=True)
class Sources:
    corner: str
    temp: float
    pixel: Pixel
    ota: Ota
    ron: float
    unit: float
    reset_uv: float
    signal_uv: float
    switch_sigma: float
    pixel_lorentzians: list
    ota_lorentzians: list

    @property
    def switch_density(self):
        return 4 * BOLTZMANN * (self.temp + KELVIN) * self.ron


def size(name, limits=LIMITS, netlist=design.NETLIST, standin=STANDIN, sizes=SIZES):
    corner = read_corner(name, limits)
    pixel = pixel_noise(corner, standin)
    ota = ota_noise(corner, netlist)
    width, length = switch_width(sizes)
    ron = design.switch_resistance(name, w=width, l=length, level=pixel.bus)
    unit = unit_capacitance(corner, sizes)
    sampling = Sampling(ron, UNITS * unit, unit, hold_units(sizes) * unit, ota, corner.kelvin)
    reset, signal = sampling.reset_variance(), sampling.signal_variance()

    # a value held for a line and redrawn each line gives S - R a variance of 2 sigma^2, so sigma^2 is the
    # mean of the two sampled variances
    return Sources(name, corner.temp, pixel, ota, ron, unit, math.sqrt(reset) * 1e6, math.sqrt(signal) * 1e6,
                   math.sqrt((reset + signal) / 2), lorentzians(pixel.flicker, pixel.exponent),
                   lorentzians(ota.flicker, ota.exponent))


def trrandom(name, plus, minus, sigma, hold, delay=OFFSET):
    """Gaussian values (trrandom type 2; type 1 is uniform) of rms sigma, each held for `hold`."""
    return f"{name} {plus} {minus} dc 0 trrandom(2 {hold:.6g} {delay:.6g} {sigma:.6g} 0)"


def series(name, plus, minus, nodes):
    """E sources in series from plus to minus, one a node, so that V(plus) - V(minus) is their sum."""
    lines = []
    chain = [plus] + [f"{name}{index}" for index in range(1, len(nodes))] + [minus]
    for index, node in enumerate(nodes):
        lines.append(f"e{name}{index} {chain[index]} {chain[index + 1]} {node} 0 1")
    return lines


def trnoise_amplitudes(white, flicker, exponent, step=TRNOISE_STEP):
    """NA and NAMP of trnoise(NA NT NALPHA NAMP) for white + flicker / f^exponent in V^2/Hz.

    Measured here: the white part has 2 NA^2 NT and the 1/f part 2 NAMP^2 NT / (2 pi f NT)^NALPHA,
    one-sided, well below 1/NT.
    """
    return math.sqrt(white / (2 * step)), math.sqrt(flicker * (2 * math.pi * step) ** exponent / (2 * step))


def white_lorentzian_lines(name, white, parts, kind, flicker=None, exponent=None, step=STEP, scale=1.0):
    """A subcircuit between p and m with white noise of density `white` and flicker noise, as the
    Lorentzians `parts` from trrandom sources or as trnoise's own 1/f part; `scale` multiplies every
    trrandom amplitude."""
    lines = [f".subckt {name} p m"]
    if kind == "trrandom":
        nodes = ["w"]
        lines.append(trrandom("vw", "w", "0", scale * math.sqrt(white / (2 * step)), step))
        for index, part in enumerate(parts):
            lines.append(trrandom(f"vu{index}", f"u{index}", "0", scale * part.sigma, part.hold))
            lines += [f"r{index} u{index} l{index} 1k", f"c{index} l{index} 0 {part.tau / 1e3:.6g}"]
            nodes.append(f"l{index}")
        lines += series("s", "p", "m", nodes)
    elif kind == "trnoise":
        if flicker is None or exponent is None:
            raise SourceError("trnoise sources need the flicker coefficient and exponent")
        amplitude, flicker_amplitude = trnoise_amplitudes(white, flicker, exponent)
        lines.append(f"vn p m dc 0 trnoise({amplitude:.6g} {TRNOISE_STEP:.6g} {exponent:.6g} {flicker_amplitude:.6g})")
    else:
        raise SourceError(f"unknown kind of source {kind!r}")
    return lines + [".ends", ""]


def include_text(sources, kind="trrandom", step=STEP, only=None):
    """The three noise subcircuits of one corner; a step other than STEP serves the spectrum tests' long runs.

    With `only` one of NAMES, the other two sources keep every trrandom source at zero amplitude. ngspice
    stopped with a time step too small at a control edge when the switch's step ran without the others,
    because the 2 ns grid of breakpoints had gone and the solver's steps landed on the edges.
    """
    if only is not None:
        if only not in NAMES:
            raise SourceError(f"unknown source {only!r}; the sources are {', '.join(NAMES)}")
        if kind != "trrandom":
            raise SourceError(f"one source alone is written for trrandom sources, not {kind}")
    scales = {name: 1.0 if only in (None, name) else 0.0 for name in NAMES}
    described = f"* {kind} sources" + ("" if kind == "trrandom" else ", with the input switch's step from trrandom")
    if only is not None:
        described += f", the {only} source alone; the others keep their breakpoints at zero amplitude"
    header = [f"* generated by python -m urbane.noise.sources from ngspice runs at {sources.corner}; do not edit",
              described,
              f"* pixel at the stand-in's gate: white {math.sqrt(sources.pixel.white) * 1e9:.2f} nV/rtHz, flicker "
              f"{math.sqrt(sources.pixel.flicker / 1e3 ** sources.pixel.exponent) * 1e9:.1f} nV/rtHz at 1 kHz "
              f"falling as f^-{sources.pixel.exponent:.3f}",
              f"* ota at its plus input: white {math.sqrt(sources.ota.white) * 1e9:.2f} nV/rtHz, flicker "
              f"{math.sqrt(sources.ota.flicker / 1e3 ** sources.ota.exponent) * 1e9:.1f} nV/rtHz at 1 kHz "
              f"falling as f^-{sources.ota.exponent:.3f}",
              f"* input switch: Ron {sources.ron:.0f} ohm, sampled {sources.reset_uv:.1f} uV at the reset and "
              f"{sources.signal_uv:.1f} uV at the signal, one step a line of {sources.switch_sigma * 1e6:.2f} uV rms",
              ""]
    pixel, ota = sources.pixel, sources.ota
    lines = header + white_lorentzian_lines("noise_pixel", pixel.white, sources.pixel_lorentzians, kind,
                                            pixel.flicker, pixel.exponent, step, scales["pixel"])
    lines += white_lorentzian_lines("noise_ota", ota.white, sources.ota_lorentzians, kind, ota.flicker, ota.exponent,
                                    step, scales["ota"])
    lines += [".subckt noise_switch p m",
              trrandom("vs", "p", "m", scales["switch"] * sources.switch_sigma, LINE, SWITCH_DELAY), ".ends", ""]
    return "\n".join(lines)


def summary(sources):
    data = asdict(sources)
    data["switch_density"] = sources.switch_density
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.noise.sources")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default="build/noise")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        for name in args.corner:
            read_corner(name)
        out.mkdir(parents=True, exist_ok=True)
        table = {}
        print("corner   pixel white  pixel at 1 kHz  exp    ota white  ota at 1 kHz  exp    Ron (ohm)  reset (uV)  "
              "signal (uV)  step (uV)")
        for name in args.corner:
            sources = size(name)
            for kind in KINDS:
                suffix = "" if kind == "trrandom" else f"_{kind}"
                write_atomically(out / f"sources{suffix}_{name}.spice", include_text(sources, kind))
            for source in NAMES:
                write_atomically(out / f"sources_only_{source}_{name}.spice", include_text(sources, only=source))
            table[name] = summary(sources)
            pixel, ota = sources.pixel, sources.ota
            print(f"{name:8s} {math.sqrt(pixel.white) * 1e9:8.2f} nV {math.sqrt(pixel.flicker / 1e3 ** pixel.exponent) * 1e9:11.1f} nV "
                  f"{pixel.exponent:5.3f} {math.sqrt(ota.white) * 1e9:7.2f} nV {math.sqrt(ota.flicker / 1e3 ** ota.exponent) * 1e9:9.1f} nV "
                  f"{ota.exponent:5.3f} {sources.ron:10.0f} {sources.reset_uv:11.1f} {sources.signal_uv:12.1f} "
                  f"{sources.switch_sigma * 1e6:10.2f}")
        write_atomically(out / "sources.json", json.dumps(
            {"generator": "python -m urbane.noise.sources", "corners": table}, indent=1) + "\n")
    except (SourceError, NetlistError, RuntimeError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        message = "; ".join(str(error).splitlines())
        print(f"python -m urbane.noise.sources: error: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
