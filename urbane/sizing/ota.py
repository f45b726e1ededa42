"""Sizes of the column OTA and its bias network, from the gm/ID tables.

`python -m urbane.sizing.ota` writes xschem/ota_sizes.spice, which the
schematic includes and the layout code reads.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from urbane import sizing
from urbane.sizing import WREF

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"
PARAMS = Path("xschem/ota_sizes.spice")
FINGER_STEP = 0.05
MIN_W = 0.42


@dataclass(frozen=True)
class Targets:
    """What the OTA is sized for. Currents in A, voltages in V, lengths in um."""

    vdd: float = 3.3
    tail: float = 6.5e-6
    ibias: float = 0.5e-6
    tail_units: int = 13
    pair_gm_id: float = 18.5
    pair_l: float = 1.0
    pair_vds: float = 0.3
    cascode_gm_id: float = 15.0
    cascode_l: float = 1.0
    load_gm_id: float = 8.0
    load_l: float = 1.0
    load_vsd: float = 0.45
    load_cascode_gm_id: float = 14.0
    load_cascode_l: float = 1.0
    tail_gm_id: float = 10.0
    tail_l: float = 4.0
    tail_headroom: float = 0.25
    vref_low: float = 1.45
    vref_high: float = 1.5
    divider_l: float = 16.0
    drop_l: float = 16.0
    finger_target: float = WREF
    compensation_units: int = 1
    compensation_side: float = 7.0
    headroom_corner: str = "ss_cold"


@dataclass
class Device:
    """Fingers of one width, each its own device of nf = 1."""

    name: str
    model: str
    w: float
    count: int
    l: float
    note: str = ""

    @property
    def total(self):
        return self.w * self.count


@dataclass
class Design:
    targets: Targets
    vref: float
    devices: list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    biases: dict = field(default_factory=dict)


def fingers(w, finger_target, multiple=1):
    """A width split into fingers near `finger_target` wide, as (finger width, count).

    The count is a multiple of `multiple`. Fingers are drawn as separate devices of nf = 1,
    so that the schematic holds the fingers that the layout extracts to.
    """
    count = max(multiple, multiple * round(w / (finger_target * multiple)))
    finger = max(MIN_W, round(w / count / FINGER_STEP) * FINGER_STEP)
    return round(finger, 4), count


def sized(table, name, model, gm_id, current, l, vds, vsb, step, multiple=1, note=""):
    """A device sized for gm/ID, its finger width settled against the table's width axis."""
    finger = step
    for _ in range(6):
        point = table.size(gm_id, current, l, vds, vsb, finger)
        new, count = fingers(point.w, step, multiple)
        if abs(new - finger) < 1e-9:
            break
        finger = new
    return Device(name, model, new, count, l, note)


def single(table, name, model, current, l, vgs, vds, vsb, note=""):
    """One finger that carries `current` at a given bias, its width settled against the table."""
    finger = WREF
    for _ in range(6):
        point = table.at(l, vgs, vds, vsb, finger=finger)
        new = max(MIN_W, round(finger * current / point.id / FINGER_STEP) * FINGER_STEP)
        new = round(new, 4)
        if abs(new - finger) < 1e-9:
            break
        finger = new
    return Device(name, model, new, 1, l, note)


def source_voltage(table, vref, current, device, vds):
    """The pair's common source, solved with the body effect that it sets itself."""
    vs = 0.3
    for _ in range(40):
        point = table.vgs_for(current, device.total, device.l, vds, vs, device.w)
        new = vref - point.vgs
        if abs(new - vs) < 1e-5:
            return new, point
        vs = 0.5 * (vs + new)
    raise ValueError(f"the common source at VREF = {vref:g} V did not settle")


def design(targets=Targets(), tables=sizing.TABLES, corner="tt"):
    """Device sizes and bias points at `corner`, with VREF set at the headroom corner."""
    n = sizing.load(NMOS, corner, tables)
    p = sizing.load(PMOS, corner, tables)
    cold = sizing.load(NMOS, targets.headroom_corner, tables)
    half = targets.tail / 2
    step = targets.finger_target

    # input pair, sized at a first guess of its source, then at the source that VREF gives
    vs = 0.5
    for _ in range(3):
        pair_device = sized(n, "pair", NMOS, targets.pair_gm_id, half, targets.pair_l, targets.pair_vds, vs, step,
                            2, "each side of the input pair")
        cold_pair = cold.vgs_for(half, pair_device.total, targets.pair_l, targets.pair_vds, targets.tail_headroom,
                                 pair_device.w)
        vref_least = targets.tail_headroom + cold_pair.vgs
        if vref_least > targets.vref_high:
            raise ValueError(f"the tail needs VREF = {vref_least:.3f} V at {targets.headroom_corner}, "
                             f"above the port's {targets.vref_high:g} V")
        vref = max(targets.vref_low, math.ceil(vref_least / 0.005) * 0.005)
        vs, _ = source_voltage(n, vref, half, pair_device, targets.pair_vds)
    pair = n.vgs_for(half, pair_device.total, targets.pair_l, targets.pair_vds, vs, pair_device.w)

    # tail unit and the whole tail at the pair's source
    unit_device = sized(n, "unit", NMOS, targets.tail_gm_id, targets.ibias, targets.tail_l, min(vs, 1.0), 0.0, step,
                        note=f"tail and bias unit, {targets.ibias * 1e6:g} uA")
    diode = n.vgs_for(targets.ibias, unit_device.total, targets.tail_l, 1.0, 0.0, unit_device.w)
    diode = n.vgs_for(targets.ibias, unit_device.total, targets.tail_l, diode.vgs, 0.0, unit_device.w)
    tail = n.at(targets.tail_l, diode.vgs, vs, 0.0, unit_device.total * targets.tail_units, unit_device.w)

    # nmos cascode above the pair, out at VREF in unity feedback
    source = vs + targets.pair_vds
    cascode_device = sized(n, "cascode", NMOS, targets.cascode_gm_id, half, targets.cascode_l, vref - source, source,
                           step, note="nmos cascodes")
    cascode = n.vgs_for(half, cascode_device.total, targets.cascode_l, vref - source, source, cascode_device.w)
    vcn = source + cascode.vgs

    # pmos mirror and its cascode
    load_device = sized(p, "load", PMOS, targets.load_gm_id, half, targets.load_l, targets.load_vsd, 0.0, step,
                        note="pmos mirror")
    load = p.vgs_for(half, load_device.total, targets.load_l, targets.load_vsd, 0.0, load_device.w)
    cascode_vsd = load.vgs - targets.load_vsd
    load_cascode_device = sized(p, "load_cascode", PMOS, targets.load_cascode_gm_id, half, targets.load_cascode_l,
                                cascode_vsd, targets.load_vsd, step, note="pmos cascodes")
    load_cascode = p.vgs_for(half, load_cascode_device.total, targets.load_cascode_l, cascode_vsd, targets.load_vsd,
                             load_cascode_device.w)
    vcp = targets.vdd - targets.load_vsd - load_cascode.vgs

    # vcp diode, a long pmos at the branch current, and its copy that feeds the vcn branch
    vsg = targets.vdd - vcp
    divider_device = single(p, "divider", PMOS, targets.ibias, targets.divider_l, vsg, vsg, 0.0,
                            "vcp diode and its copy")

    # vcn branch: a cascode replica at the branch current over a triode drop to the pair's source
    replica_device = single(n, "replica", NMOS, targets.ibias, targets.cascode_l, cascode.vgs, vref - source, source,
                            "vcn diode")
    drop_device = single(n, "drop", NMOS, targets.ibias, targets.drop_l, vcn - vs, targets.pair_vds, vs,
                         "triode drop under the vcn diode")

    devices = [pair_device, cascode_device, load_device, load_cascode_device, unit_device, divider_device,
               replica_device, drop_device]
    points = {"pair": pair, "cascode": cascode, "load": load, "load_cascode": load_cascode, "tail": tail,
              "diode": diode}
    biases = {"vref": vref, "vref_least": vref_least, "vs": vs, "vcn": vcn, "vcp": vcp}
    return Design(targets, vref, devices, points, biases)


def parameter_lines(result, origin):
    lines = [f"* generated by {origin} from the gm/ID tables that make gmid sweeps; do not edit",
             f"* tail {result.targets.tail * 1e6:g} uA in {result.targets.tail_units} units of "
             f"{result.targets.ibias * 1e6:g} uA, input pair at gm/ID {result.targets.pair_gm_id:g}",
             f".param vref = {result.vref:.3f}"]
    for device in result.devices:
        lines.append(f"* {device.note}")
        lines.append(f".param w_{device.name} = {device.w:.4g}")
        lines.append(f".param l_{device.name} = {device.l:.4g}")
        lines.append(f".param m_{device.name} = {device.count}")
    lines.append(f".param tail_units = {result.targets.tail_units}")
    lines.append("* compensation at the output, square MIM capacitors")
    lines.append(f".param w_comp = {result.targets.compensation_side:g}")
    lines.append(f".param l_comp = {result.targets.compensation_side:g}")
    lines.append(f".param m_comp = {result.targets.compensation_units}")
    return lines


def report_lines(result):
    lines = [f"VREF {result.vref:.3f} V, pair source {result.biases['vs']:.3f} V at tt"]
    for name, point in result.points.items():
        lines.append(f"{name:13s} W {point.w:6.2f} L {point.l:4.2f}  VGS {point.vgs:.3f}  VDS {point.vds:.3f}  "
                     f"ID {point.id * 1e6:6.3f} uA  gm/ID {point.gm_id:5.2f}  gm/gds {point.gain:6.1f}  "
                     f"VDSAT {point.vdsat:.3f}")
    for name, value in result.biases.items():
        lines.append(f"{name} {value:.3f} V")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.sizing.ota", description="size the column OTA")
    parser.add_argument("--tables", default=str(sizing.TABLES))
    parser.add_argument("--out", default=str(PARAMS))
    args = parser.parse_args(argv)
    try:
        result = design(tables=args.tables)
    except (ValueError, FileNotFoundError) as error:
        print(f"ota sizing: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(parameter_lines(result, "python -m urbane.sizing.ota")) + "\n")
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
