"""The OTA's wideband noise as the column samples it at x8, from kT F / (beta C_load) at each instant.

`python -m urbane.noise.sampled` prints it at each corner from the OTA's netlist.
"""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from scipy.constants import k as BOLTZMANN

from urbane.netlist import NetlistError
from urbane.noise import design, integrate, sources

CORNERS = ("tt", "ss_hot", "ff_cold")
GAIN = sources.UNITS
SAMPLE_INTERVAL = sources.SAMPLE_INTERVAL

# the sampling side's input switch opening (380 to 400 ns), R read at 580 ns with both input switches open,
# and S/H opening during the transfer (1180 to 1200 ns)
INSTANTS = ("reset", "read", "signal")

# INIT falls from 360 ns and the sampling side from 380 ns, so the reset is sampled a third of the loop's
# time constant after the loop leaves unity feedback, before SUM has lost the noise it carried there
INIT_TO_RESET = 20e-9


class SampledError(ValueError):
    """Values of the network that the sampled noise cannot be worked out from."""


@dataclass(frozen=True)
class Loop:
    """The OTA in the column's feedback loop, in SI units.

    sum_capacitance is the capacitance from SUM to ground besides C_in and C_f (the OTA's input, the
    floating groups' series capacitance and wiring), and output_capacitance the OTA's own at OUT.
    """

    gm: float
    noise_factor: float
    kelvin: float
    cin: float
    cf: float
    sum_capacitance: float
    hold: float
    output_capacitance: float
    gain: float
    output_conductance: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SampledError(f"{field.name} = {value!r} is not a finite number")
        for name in ("gm", "noise_factor", "kelvin", "cin", "cf", "hold"):
            if getattr(self, name) <= 0:
                raise SampledError(f"{name} = {getattr(self, name)!r} must be positive")
        for name in ("sum_capacitance", "output_capacitance", "output_conductance"):
            if getattr(self, name) < 0:
                raise SampledError(f"{name} = {getattr(self, name)!r} must not be negative")
        if self.gain < 1:
            raise SampledError(f"gain = {self.gain!r} is below 1")

    @property
    def white(self):
        """The OTA's input-referred white density, V^2/Hz."""
        return 4 * BOLTZMANN * self.kelvin * self.noise_factor / self.gm


@dataclass(frozen=True)
class Sample:
    instant: str
    beta: float
    load: float
    out_variance: float
    input_variance: float

    @property
    def input_uv(self):
        return math.sqrt(self.input_variance) * 1e6


def check_instant(instant):
    if instant not in INSTANTS:
        raise SampledError(f"unknown instant {instant!r}; the instants are {', '.join(INSTANTS)}")


def summing_capacitance(loop, instant):
    """SUM to ground: C_in sits on the column bus, an AC ground, except at R, when both sides float."""
    check_instant(instant)
    return loop.sum_capacitance + (0.0 if instant == "read" else loop.cin)


def beta(loop, instant):
    return loop.cf / (loop.cf + summing_capacitance(loop, instant))


def load(loop, instant):
    """The capacitance at OUT: C_L through the closed S/H, the OTA's own, and C_f in series with SUM."""
    return loop.hold + loop.output_capacitance + loop.cf * (1 - beta(loop, instant))


def bandwidth(loop, instant):
    """The closed loop's pole in Hz."""
    return (loop.gm * beta(loop, instant) + loop.output_conductance) / (2 * math.pi * load(loop, instant))


def out_variance(loop, instant):
    """The OTA's white noise at OUT, V^2.

    SUM is a capacitive divider of OUT, so the loop has one pole and the variance is
    S gm^2 / (4 C_load (beta gm + g_out)), which is kT F / (beta C_load) for a small g_out.
    """
    return (BOLTZMANN * loop.kelvin * loop.noise_factor * loop.gm
            / (load(loop, instant) * (beta(loop, instant) * loop.gm + loop.output_conductance)))


def input_variance(loop, instant):
    """The share of S - R at the input, V^2.

    The voltage at SUM that the reset sample freezes across C_in returns in S times C_in / C_f, so it
    is already input-referred. R and S are read at OUT and divided by the gain.
    """
    if instant == "reset":
        return beta(loop, instant) ** 2 * out_variance(loop, instant)
    return out_variance(loop, instant) / loop.gain ** 2


def sample(loop, instant):
    return Sample(instant, beta(loop, instant), load(loop, instant), out_variance(loop, instant),
                  input_variance(loop, instant))


def samples(loop):
    return [sample(loop, instant) for instant in INSTANTS]


def total_uv(loop):
    """The three samples are independent, since the loop settles in tens of ns and they are over 100 ns apart."""
    return math.sqrt(sum(input_variance(loop, instant) for instant in INSTANTS)) * 1e6


def unity_variance(loop):
    """The OTA's white noise at SUM while INIT closes the loop, with C_in on the bus and C_L on OUT, V^2."""
    capacitance = loop.hold + loop.output_capacitance + loop.cin + loop.sum_capacitance
    return (BOLTZMANN * loop.kelvin * loop.noise_factor * loop.gm
            / (capacitance * (loop.gm + loop.output_conductance)))


def reset_after_init(loop, delay=INIT_TO_RESET):
    """The reset sample's variance at the input when it follows INIT's opening by `delay`, V^2.

    After INIT opens, SUM is a one-pole low pass of the OTA's noise with the reset loop's time constant,
    starting from its noise in unity feedback, so its variance relaxes toward the settled one as
    exp(-2 delay / tau).
    """
    if not (math.isfinite(delay) and delay >= 0):
        raise SampledError(f"delay {delay!r} s from INIT to the reset sample must be a finite number, not negative")
    settled = input_variance(loop, "reset")
    decay = math.exp(-4 * math.pi * bandwidth(loop, "reset") * delay)
    return settled + (unity_variance(loop) - settled) * decay


def total_after_init_uv(loop, delay=INIT_TO_RESET):
    variance = reset_after_init(loop, delay) + input_variance(loop, "read") + input_variance(loop, "signal")
    return math.sqrt(variance) * 1e6


def flicker_uv(loop, flicker, exponent, interval=SAMPLE_INTERVAL):
    """The OTA's flicker noise, flicker / f^exponent at the input, after CDS over `interval`, uV.

    At low frequency the loop carries the OTA's noise to the input one to one, and the signal
    sample's pole closes the band.
    """
    if not (math.isfinite(flicker) and flicker >= 0):
        raise SampledError(f"flicker coefficient {flicker!r} must be a finite number, not negative")
    if not (math.isfinite(exponent) and 0 < exponent <= 2):
        raise SampledError(f"flicker exponent {exponent!r} lies outside 0 to 2")
    if flicker == 0:
        return 0.0
    corner = bandwidth(loop, "signal")
    variance = integrate.total(lambda f: flicker / f ** exponent / (1 + (f / corner) ** 2), ts=interval)
    return math.sqrt(float(variance)) * 1e6


def corner_loop(name, netlist=design.NETLIST, hold_units=None, extra_sum=0.0):
    """The loop at a corner from ngspice runs of the OTA and the unit capacitor, with the OTA's fit."""
    corner = sources.read_corner(name)
    noise = design.ota_noise(name, netlist)
    input_capacitance, conductance, output_capacitance = sources.ota_admittances(corner, netlist)
    unit = sources.unit_capacitance(corner)
    hold_units = sources.hold_units() if hold_units is None else hold_units
    loop = Loop(noise.gm, noise.noise_factor, noise.kelvin, GAIN * unit, unit, input_capacitance + extra_sum,
                hold_units * unit, output_capacitance, GAIN, conductance)
    return loop, noise, unit


def table(name, loop, noise, unit):
    lines = [f"{name}: gm {loop.gm * 1e6:.2f} uS, F {loop.noise_factor:.2f}, unit {unit * 1e15:.2f} fF, "
             f"SUM besides C_in and C_f {loop.sum_capacitance * 1e15:.2f} fF, OTA at OUT "
             f"{loop.output_capacitance * 1e15:.2f} fF",
             f"{'instant':34s} {'beta':>7s} {'C_load (fF)':>12s} {'at OUT (uV)':>12s} {'input (uV)':>11s}"]
    for point in samples(loop):
        lines.append(f"{point.instant:34s} {point.beta:7.4f} {point.load * 1e15:12.1f} "
                     f"{math.sqrt(point.out_variance) * 1e6:12.1f} {point.input_uv:11.1f}")

    white = total_uv(loop)
    after_init = total_after_init_uv(loop)
    flicker = flicker_uv(loop, noise.flicker, noise.exponent)
    rows = [("white, settled samples", white),
            (f"reset {INIT_TO_RESET * 1e9:g} ns after INIT opens", math.sqrt(reset_after_init(loop)) * 1e6),
            ("white with that reset", after_init),
            ("flicker after CDS", flicker),
            ("white with that reset and flicker", math.hypot(after_init, flicker))]
    lines += [f"{label:34s} {'':7s} {'':12s} {'':12s} {value:11.1f}" for label, value in rows]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.noise.sampled")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlist", default=str(design.NETLIST))
    parser.add_argument("--hold-units", type=int, help="units of the hold capacitor; the column's sizes by default")
    parser.add_argument("--extra-sum", type=float, default=0.0, help="added capacitance at SUM, fF")
    args = parser.parse_args(argv)
    try:
        if args.hold_units is None:
            args.hold_units = sources.hold_units()
        if args.hold_units < 1:
            raise SampledError(f"--hold-units {args.hold_units} must be 1 or more")
        if not (math.isfinite(args.extra_sum) and args.extra_sum >= 0):
            raise SampledError(f"--extra-sum {args.extra_sum!r} fF must be a finite number, not negative")
        if not Path(args.netlist).is_file():
            raise SampledError(f"{args.netlist}: no OTA netlist; make netlist writes it")
        for name in args.corner:
            sources.read_corner(name)

        print(f"OTA noise sampled at x8 with {args.hold_units} hold units and {args.extra_sum:g} fF added at SUM, "
              f"input-referred; flicker after CDS over {SAMPLE_INTERVAL * 1e6:.2f} us")
        for name in args.corner:
            loop, noise, unit = corner_loop(name, args.netlist, args.hold_units, args.extra_sum * 1e-15)
            print()
            print("\n".join(table(name, loop, noise, unit)))
    except (ValueError, NetlistError, RuntimeError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        message = "; ".join(str(error).splitlines())
        print(f"python -m urbane.noise.sampled: error: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
