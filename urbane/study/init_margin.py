"""The OTA's phase margin in the column's lightest state: INIT closed, S/H open, one group on the bus (finding O3).

`python -m urbane.study.init_margin --netlist build/wa/pga.spice` breaks the loop at the OTA's inverting
input inside the column and prints the loop's phase margin at each corner, by Tian's method as the ota
bench does.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from urbane.netlist import NetlistError, subcircuit_range, write_atomically
from urbane.noise.sources import CORNERS, SourceError, read_corner
from urbane.spice import run

NETLIST = Path("build/pga.spice")
HIGH = 3.3
VREF = 1.45
PIX = 2.1
OUT_WIRING_FF = 10.0
# the state of the lines: INIT on, S/H off, the x1 group of side a on the bus, every other switch off
ON = ("INIT", "S1[0]")
LEVELS = {"PIX": PIX, "VREF": VREF, "VDD": HIGH, "VSS": 0.0}
FIGURE = re.compile(r"^\s*pm_init_deg\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class MarginError(ValueError):
    """A netlist that the loop cannot be broken in, or a run that gives no margin."""


def broken(text):
    """The column's netlist with the OTA's INN taken off SUM through a probe pair, and its port list."""
    lines = text.splitlines()
    try:
        start, end = subcircuit_range(lines, "pga")
    except NetlistError as error:
        raise MarginError(str(error)) from None
    ports = lines[start].split()[2:]
    for name in ("OUT", "SHO", "INIT", "SH", "IBIAS", *LEVELS):
        if name not in ports:
            raise MarginError(f"the pga subcircuit has no port {name}")
    found = [index for index in range(start, end) if re.match(r"x\S*\s+VREF\s+SUM\s+OUT\s+IBIAS\s+VDD\s+VSS\s+ota\s*$",
                                                                   lines[index], re.I)]
    if len(found) != 1:
        raise MarginError(f"the pga subcircuit has {len(found)} OTA instances on VREF SUM OUT, not one")
    index = found[0]
    lines[index] = re.sub(r"\sSUM\s", " inn_break ", lines[index], count=1)
    probes = ["vtbreak inn_break SUM dc 0 ac 0", "itbreak 0 inn_break dc 0 ac 0"]
    return "\n".join(lines[:index + 1] + probes + lines[index + 1:]) + "\n", ports


def deck(header, netlist, ports, wiring_ff):
    sources, nets = [], []
    for number, port in enumerate(ports):
        net = port.lower().replace("[", "_").replace("]", "")
        nets.append(net)
        if port in ("OUT", "SHO"):
            continue
        if port == "IBIAS":
            sources.append(f"ibias vdd {net} 0.5u")
        elif port in LEVELS:
            if port != "VSS":
                sources.append(f"v{net} {net} 0 {LEVELS[port]:g}")
        else:
            sources.append(f"v{net} {net} 0 {HIGH if port in ON else 0:g}")
    nets = [("0" if net == "vss" else net) for net in nets]
    return "\n".join([
        "* init_margin: loop gain through INIT at x1 with S/H open, broken at the OTA's INN",
        *header, f".include {netlist}", *sources,
        f"xpga {' '.join(nets)} pga",
        f"cwiring out 0 {wiring_ff:g}f",
        ".control",
        "alter @v.xpga.vtbreak[acmag] = 1",
        "ac dec 100 1k 10g",
        "alter @v.xpga.vtbreak[acmag] = 0",
        "alter @i.xpga.itbreak[acmag] = 1",
        "ac dec 100 1k 10g",
        "let t = -1/(1-1/(2*(ac1.i(v.xpga.vtbreak)*ac2.v(xpga.inn_break) - ac1.v(xpga.inn_break)*ac2.i(v.xpga.vtbreak))"
        " + ac1.v(xpga.inn_break) + ac2.i(v.xpga.vtbreak)))",
        "let t_db = db(t)",
        "let t_deg = 180/pi*cph(t)",
        "meas ac phase_init find t_deg when t_db=0",
        "let pm_init = 180 + phase_init",
        "echo \"pm_init_deg = $&pm_init\"",
        ".endc", ".end"]) + "\n"


def margin(log):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise MarginError(f"the run printed {len(found)} phase margins, not one")
    value = float(found[0])
    if not math.isfinite(value):
        raise MarginError(f"the phase margin {value!r} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.study.init_margin")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--wiring", type=float, default=OUT_WIRING_FF, help="fF from OUT to ground")
    parser.add_argument("--out", default="build/init_margin")
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.wiring) and args.wiring >= 0):
            raise MarginError(f"{args.wiring!r} fF is not a capacitance")
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise MarginError(f"{netlist}: no column netlist")
        text, ports = broken(netlist.read_text())
        corners = [read_corner(name) for name in args.corner]
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        write_atomically(out / "pga_broken.spice", text)
        results = {}
        for corner in corners:
            folder = out / corner.name
            folder.mkdir(exist_ok=True)
            log = run(deck(corner.lines(), (out / "pga_broken.spice").resolve(), ports, args.wiring), folder,
                      name="init_margin.sp")
            results[corner.name] = margin(log)
    except (MarginError, SourceError, RuntimeError, OSError) as error:
        message = "; ".join(str(error).splitlines())
        print(f"python -m urbane.study.init_margin: error: {message}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name}: pm_init_deg = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
