"""Second simulations of the sizing: single devices at their design bias, and the OTA's operating point.

`python -m urbane.sizing.check` prints both at tt and the slow and cold crossing.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from urbane import sizing
from urbane.sizing import ota
from urbane.sizing.gmid import CORNERS
from urbane.spice import model_library, run

NETLIST = Path("build/netlist/ota.spice")
VALUE = re.compile(r"^\s*([\w().\[\]@]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
NODES = ("out", "x.vs", "x.a1", "x.a2", "x.x", "x.y1", "x.y2", "x.vcn", "x.vcp", "x.q")


def values(log, names):
    found = {name.lower(): float(value) for name, value in VALUE.findall(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def device_current(model, w, count, l, vgs, vds, vsb, corner="tt", step=1e-3):
    """Drain current and gm (by a central difference in VGS) of `count` fingers of width w, as simulated."""
    process, temp = CORNERS[corner]
    polarity = -1 if model.startswith("pfet") else 1
    lines = [f"* {model} at its design bias", f".lib {model_library()} {process}", f".option temp={temp:g}"]
    for k, offset in enumerate((-step, 0.0, step)):
        lines += [f"x{k} d{k} g{k} 0 b sky130_fd_pr__{model} w={w:g} l={l:g} nf=1 m={count}",
                  f"vd{k} d{k} 0 {polarity * vds:.6f}", f"vg{k} g{k} 0 {polarity * (vgs + offset):.6f}"]
    lines += [f"vb b 0 {-polarity * vsb:.6f}", ".control", "op"]
    lines += [f"print abs(i(vd{k}))" for k in range(3)]
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="device-") as folder:
        log = run("\n".join(lines), folder)
    found = values(log, [f"abs(i(vd{k}))" for k in range(3)])
    low, middle, high = (found[f"abs(i(vd{k}))"] for k in range(3))
    return middle, (high - low) / (2 * step)


def operating_point(netlist=NETLIST, vref=None, corner="tt", vdd=3.3, temp=None):
    """Node voltages and supply current of the OTA in unity feedback at one corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no OTA netlist at {netlist}; make netlist writes it")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known corners are {', '.join(CORNERS)}")
    process, corner_temp = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    if vref is None:
        vref = read_vref()
    lines = [f"* ota operating point at {corner}", f".lib {model_library()} {process}",
             f".option temp={temp:g}", f".include {netlist.resolve()}",
             f"vdd vdd 0 {vdd:g}", f"vref vref 0 {vref:g}", "ibias vdd bias 0.5u",
             "x vref out out bias vdd 0 ota", "cout out 0 50f", ".control", "op"]
    lines += [f"print v({node})" for node in NODES]
    lines += ["let idd = -i(vdd)", "print idd", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="ota-op-") as folder:
        log = run("\n".join(lines), folder)
    found = values(log, [f"v({node})" for node in NODES] + ["idd"])
    result = {node: found[f"v({node})"] for node in NODES}
    result["idd"] = found["idd"]
    return result


def read_vref(path=ota.PARAMS):
    text = Path(path).read_text() if Path(path).is_file() else ""
    match = re.search(r"^\.param\s+vref\s*=\s*([0-9.]+)", text, re.M)
    if not match:
        raise ValueError(f"{path} sets no VREF")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.sizing.check")
    parser.add_argument("--tables", default=str(sizing.TABLES))
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        design = ota.design(tables=args.tables)
        print("device       target ID   simulated ID   target gm   simulated gm")
        for name, gm_id, model in (("pair", design.targets.pair_gm_id, ota.NMOS),
                                   ("load", design.targets.load_gm_id, ota.PMOS)):
            device = next(device for device in design.devices if device.name == name)
            point = design.points[name]
            current, gm = device_current(model, device.w, device.count, device.l, point.vgs, point.vds, point.vsb)
            target = design.targets.tail / 2
            print(f"{name:10s} {target * 1e6:8.3f} uA  {current * 1e6:9.3f} uA  {gm_id * target * 1e6:8.2f} uS  "
                  f"{gm * 1e6:9.2f} uS")
        for corner in ("tt", "ss_cold"):
            point = operating_point(args.netlist, design.vref, corner)
            print(f"{corner}: tail headroom (pair source) {point['x.vs']:.3f} V, pair drains "
                  f"{point['x.a1']:.3f} V, supply current {point['idd'] * 1e6:.3f} uA")
    except (ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"sizing check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
