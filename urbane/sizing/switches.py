"""Switch and capacitor sizes of the column amplifier.

`python -m urbane.sizing.switches` writes xschem/pga_sizes.spice, which the
column's schematic reads beside the OTA's sizes.

The charge that an input switch leaves on its group's plate when it opens comes
back one line later in S but not in R, so the dark level at x16 is the sum of
the five switches' charges over Cf, and S/H adds its own charge over CL to S.
The five input switches of a side share one width, and the widest whose
estimate keeps within the budget at every corner is taken. The charge is
simulated with each plate on its group's capacitance to ground, the switch
opening from the reset level with the operation table's edge. The column's
summing node is slower than that ground, so the estimate reads high (51.6 mV
at ff_cold with 0.42 um switches, where the column's gain bench gives 44.1 mV). Where even the
narrowest width misses, it is written with the miss stated, and the gain bench's
dark rows judge it.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from urbane import spice
from urbane.control import GROUPS, HIGHEST, UNITS, Timing
from urbane.prims.capcc import unit_capacitance as unit_femtofarads
from urbane.prims.capcol import unit_length
from urbane.sizing import gmid

SWITCH = "nfet_03v3_nvt"
PARAMS = Path("xschem/pga_sizes.spice")
CANDIDATES = (0.42, 0.5, 0.6, 0.7, 0.8, 1.0, 1.5, 2.0)
CORNERS = ("tt", "ss_hot", "ff_cold")
# the column array's rectangular unit, which pga_array draws from the same file
UNIT_FF = 40.0
UNIT_W = 3.0


@dataclass(frozen=True)
class Targets:
    """Unit capacitor in um, levels in V, budget in V at OUT."""

    unit_w: float = UNIT_W
    unit_l: float = unit_length(UNIT_FF, UNIT_W)
    switch_l: float = 0.5
    reset: float = 2.1
    dark_budget: float = 0.050
    hold_units: int = 6
    hold_level: float = 1.45
    park_w: float = 0.42
    init_w: float = 0.42
    init_l: float = 0.5
    hold_w: float = 0.42


def unit_capacitance(w, l):
    """F of a cap_mim_m3_1 of w by l um."""
    return unit_femtofarads(w, l) * 1e-15


def deck(corner, targets, library):
    process, temp = gmid.corner(corner)
    edge = Timing().edge
    unit = unit_capacitance(targets.unit_w, targets.unit_l)
    lines = [f"* charge left by native switches on their groups at {corner}",
             f".lib {library} {process}", f".temp {temp}",
             f"vsrc src 0 {targets.reset}",
             f"vg g 0 pwl(0 {HIGHEST} 100n {HIGHEST} {100 + edge}n 0)"]
    names = []
    for w in CANDIDATES:
        for group, units in zip(GROUPS, UNITS):
            node = f"p_{w:g}_{group}".replace(".", "p")
            lines.append(f"x{node} src g {node} 0 sky130_fd_pr__{SWITCH} w={w} l={targets.switch_l} nf=1")
            lines.append(f"c{node} {node} 0 {units * unit:.6e}")
            names.append((w, group, units, node))
    hold = targets.hold_units * unit
    lines += [f"vout out 0 {targets.hold_level}",
              f"xhold out g sho 0 sky130_fd_pr__{SWITCH} w={targets.hold_w} l={targets.switch_l} nf=1",
              f"chold sho 0 {hold:.6e}"]
    names.append((targets.hold_w, "hold", targets.hold_units, "sho"))
    lines.append(".control")
    lines.append("tran 0.1n 400n")
    for w, group, units, node in names:
        level = targets.hold_level if group == "hold" else targets.reset
        lines.append(f"let q_{node} = (v({node})[length(v({node}))-1] - {level}) * {units * unit:.6e}")
        lines.append(f"echo \"{node} = $&q_{node}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def charges(corner, targets, folder):
    """{width: {group: charge in C}} that each switch leaves on its plate at one corner."""
    text, names = deck(corner, targets, spice.model_library())
    log = spice.run(text, folder, name=f"switch_{corner}.sp", timeout=300)
    found = dict(re.findall(r"^\s*((?:p_\S+|sho)) = ([-+0-9.eE]+)\s*$", log, re.M))
    result, hold = {}, None
    for w, group, units, node in names:
        if node not in found:
            raise RuntimeError(f"the switch run at {corner} printed no charge for {node}")
        if group == "hold":
            hold = float(found[node])
        else:
            result.setdefault(w, {})[group] = float(found[node])
    return result, hold


def dark_estimate(per_group, hold, feedback, hold_capacitance):
    """Dark level at OUT at x16 from the charges of the five input switches and of S/H, in V."""
    return sum(per_group.values()) / feedback + hold / hold_capacitance


def choose(estimates, targets):
    """The widest candidate whose x16 dark estimate keeps within the budget at every corner, and whether it does.

    estimates maps width to {corner: dark level in V}. Where no width keeps
    within the budget, the narrowest is taken and the second value is False.
    """
    if not estimates or any(not levels for levels in estimates.values()):
        raise ValueError("no estimate of the dark level was given for some width")
    limit = targets.dark_budget
    fitting = [w for w, levels in estimates.items() if all(abs(v) <= limit for v in levels.values())]
    if not fitting:
        return min(estimates), False
    return max(fitting), True


def size(targets=None, folder="build/switches"):
    targets = targets or Targets()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    feedback = unit_capacitance(targets.unit_w, targets.unit_l)
    hold_capacitance = targets.hold_units * feedback
    estimates = {}
    for corner in CORNERS:
        per_width, hold = charges(corner, targets, folder)
        for w, per_group in per_width.items():
            estimates.setdefault(w, {})[corner] = dark_estimate(per_group, hold, feedback, hold_capacitance)
    width, fits = choose(estimates, targets)
    return width, fits, estimates


def params_text(width, fits, estimates, targets):
    levels = ", ".join(f"{corner} {value * 1e3:.1f} mV" for corner, value in estimates[width].items())
    verdict = "within" if fits else "over"
    lines = ["* generated by python -m urbane.sizing.switches from ngspice runs of the native switch; do not edit",
             f"* input switches {width} um wide, x16 dark level estimated at {levels}",
             f"* ({verdict} the {targets.dark_budget * 1e3:g} mV budget)",
             "* unit capacitor, cap_mim_m3_1",
             f".param w_cap = {targets.unit_w}",
             f".param l_cap = {targets.unit_l}",
             "* native switches",
             f".param l_switch = {targets.switch_l}"]
    lines += [f".param w_in{group} = {width}" for group in GROUPS]
    lines += [f".param w_park = {targets.park_w}",
              f".param w_hold = {targets.hold_w}",
              "* reset across Cf",
              f".param w_init = {targets.init_w}",
              f".param l_init = {targets.init_l}",
              "* hold capacitor at SHO, in unit capacitors",
              f".param hold_units = {targets.hold_units}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.sizing.switches",
                                     description="Switch sizes of the column amplifier for its dark-level budget.")
    parser.add_argument("--out", default=str(PARAMS), help="parameter file to write")
    parser.add_argument("--work", default="build/switches", help="folder for the ngspice runs")
    args = parser.parse_args(argv)
    targets = Targets()
    try:
        width, fits, estimates = size(targets, args.work)
    except (ValueError, RuntimeError) as error:
        print(f"python -m urbane.sizing.switches: error: {error}", file=sys.stderr)
        return 1
    for w in sorted(estimates):
        levels = "  ".join(f"{corner} {value * 1e3:6.1f}" for corner, value in estimates[w].items())
        print(f"{w:5.2f} um: x16 dark level (mV) {levels}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(params_text(width, fits, estimates, targets))
    print(f"{out}: input switches {width} um" + ("" if fits else ", the narrowest, whose estimate misses the budget"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
