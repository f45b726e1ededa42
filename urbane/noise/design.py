"""Noise figures of the OTA and the sampling switch, measured by ngspice at each corner.

`python -m urbane.noise.design --corner ss_hot` prints them.
"""

import argparse
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

from urbane.noise.check import read_density
from urbane.sizing.check import read_vref, values
from urbane.sizing.gmid import corner
from urbane.spice import model_library, run

NETLIST = Path("build/netlist/ota.spice")
KELVIN = 273.15
VDD = 3.3
IBIAS = 0.5e-6
SENSE = 1.0
FIT_LIMIT = 0.10
BAND = (100.0, 1e6)
STEP = 1e-3


@dataclass(frozen=True)
class OtaNoise:
    """Input-referred noise of the OTA, with density white + flicker / f^exponent in V^2/Hz."""

    corner: str
    temp: float
    gm: float
    white: float
    flicker: float
    exponent: float
    noise_factor: float
    residual: float

    @property
    def kelvin(self):
        return self.temp + KELVIN

    def density(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, dtype=float) ** self.exponent


def fit(frequency, density):
    """Fit of white + flicker / f^exponent on the relative error, with the worst relative residual.

    The OTA's 1/f part falls nearer f^-0.9 than f^-1, and a fixed exponent of 1 misses it by 30 %,
    so the exponent is fitted too, starting from the fit with an exponent of 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 4:
        raise ValueError("the noise fit needs a list of four frequencies and densities at least")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise ValueError("the noise fit needs positive, finite frequencies and densities")
    matrix = np.column_stack((1 / density, 1 / (frequency * density)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    white, flicker = max(white, 1e-3 * density.min()), max(flicker, 1e-3 * density.min() * frequency.min())

    def error(logs):
        level, slope, exponent = np.exp(logs[0]), np.exp(logs[1]), logs[2]
        return (level + slope / frequency ** exponent) / density - 1

    result = least_squares(error, [np.log(white), np.log(flicker), 1.0], bounds=([-np.inf, -np.inf, 0.3],
                                                                                  [np.inf, np.inf, 2.0]))
    white, flicker, exponent = float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])
    residual = float(np.max(np.abs(error(result.x))))
    return white, flicker, exponent, residual


def bench(corner_name, netlist=NETLIST, vref=None):
    """The OTA at a corner with INN at VREF and its output shorted to VREF through a noiseless sense resistor."""
    process, temp = corner(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no OTA netlist at {netlist}; make netlist writes it")
    if vref is None:
        vref = read_vref()
    return "\n".join([
        f"* ota noise bench at {corner_name}", f".lib {model_library()} {process}", f".option temp={temp:g}",
        f".include {netlist.resolve()}", f"vdd vdd 0 {VDD:g}", f"ibias vdd bias {IBIAS:g}",
        f"vinn inn 0 {vref:g}", f"vinp inp 0 dc {vref:g} ac 1", "x inp inn out bias vdd 0 ota",
        f"rsense out sense {SENSE:g} noisy=0", f"vsense sense 0 {vref:g}", ""])


def measure(corner_name, netlist=NETLIST, vref=None, band=BAND):
    """gm at 1 kHz, and the input-referred noise density in V^2/Hz over `band`, 20 points a decade."""
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"noise band {low:g} to {high:g} Hz is not a rising span of positive frequencies")
    deck = bench(corner_name, netlist, vref) + f""".control
ac lin 1 1k 1k
let gm = mag(v(out)) / {SENSE:g}
print gm
noise v(out) vinp dec 20 {low:g} {high:g}
setplot previous
set wr_singlescale
wrdata spectrum.txt inoise_spectrum
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="ota-noise-") as folder:
        log = run(deck, folder)
        frequency, density = read_density(Path(folder) / "spectrum.txt")
    gm = values(log, ["gm"])["gm"]
    if gm <= 0:
        raise RuntimeError(f"the OTA at {corner_name} shows no transconductance")
    return gm, frequency, density


def ota_noise(corner_name, netlist=NETLIST, vref=None, band=BAND, limit=FIT_LIMIT):
    """gm, and the white and flicker parts of the OTA's input-referred noise, with its noise factor."""
    temp = corner(corner_name)[1]
    gm, frequency, density = measure(corner_name, netlist, vref, band)

    white, flicker, exponent, residual = fit(frequency, density)
    if residual > limit:
        raise RuntimeError(f"white + flicker/f^a misses the OTA's noise at {corner_name} by {residual:.1%} "
                           f"between {band[0]:g} and {band[1]:g} Hz, more than {limit:.0%}")
    noise_factor = white * gm / (4 * BOLTZMANN * (temp + KELVIN))
    return OtaNoise(corner_name, temp, gm, white, flicker, exponent, noise_factor, residual)


def switch_resistance(corner_name, w=2.0, l=0.5, level=2.2, gate=3.3):
    """On-resistance of one native switch with both terminals at `level`, from 1 mV either way across it."""
    process, temp = corner(corner_name)
    if w <= 0 or l <= 0:
        raise ValueError(f"switch width and length must be positive, not w={w:g} l={l:g}")
    if level >= gate:
        raise ValueError(f"switch level {level:g} V is not below its gate at {gate:g} V, so it is not on")

    lines = [f"* switch on-resistance at {corner_name}", f".lib {model_library()} {process}",
             f".option temp={temp:g}", f"vg g 0 {gate:g}", f"vs s 0 {level:g}", "vb b 0 0"]
    for index, offset in enumerate((STEP, -STEP)):
        lines += [f"x{index} d{index} g s b sky130_fd_pr__nfet_03v3_nvt w={w:g} l={l:g} nf=1 m=1",
                  f"vd{index} d{index} 0 {level + offset:.6f}"]
    lines += [".control", "op", "print i(vd0) i(vd1)", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="switch-") as folder:
        log = run("\n".join(lines), folder)
    found = values(log, ["i(vd0)", "i(vd1)"])
    currents = [abs(found["i(vd0)"]), abs(found["i(vd1)"])]
    if min(currents) <= 0:
        raise RuntimeError(f"the switch at {corner_name} conducts no current at {level:g} V")
    return sum(STEP / current for current in currents) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.noise.design")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--vref", type=float)
    parser.add_argument("--band", nargs=2, type=float, default=list(BAND), metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    try:
        for name in args.corner:
            corner(name)
        print("corner     gm (uS)  white (nV/rtHz)  flicker at 1 kHz (nV/rtHz)  exponent  noise factor  fit   "
              "Ron (ohm)")
        for name in args.corner:
            noise = ota_noise(name, args.netlist, args.vref, tuple(args.band))
            resistance = switch_resistance(name)
            print(f"{name:8s} {noise.gm * 1e6:9.2f} {math.sqrt(noise.white) * 1e9:16.2f} "
                  f"{math.sqrt(noise.flicker / 1e3 ** noise.exponent) * 1e9:27.2f} {noise.exponent:9.3f} "
                  f"{noise.noise_factor:13.2f} "
                  f"{noise.residual:5.1%} {resistance:10.1f}")
    except (ValueError, RuntimeError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        message = "; ".join(str(error).splitlines())
        print(f"noise design: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
