"""The two sides of an extracted pga_array: no coupling across the axis, and each net the mirror of the other's.

`python -m urbane.checks.sides NETLIST` fails on a missing or garbled netlist and on any such fault.
"""

import argparse
import sys
from pathlib import Path

from urbane.study.with_array import GROUPS as SIDE_NETS
from urbane.study.with_array import WithArrayError, read_array

NETLIST = Path("build/signoff/prims/netlists/pga_array.spice")
MIRROR_TOLERANCE = 0.001


def mirrored(net):
    if net.upper() in SIDE_NETS:
        return {"A": "B", "B": "A"}[net[0].upper()] + net[1:]
    return net


def side_couplings(path):
    """Faults of an extracted pga_array: a capacitor from a side-a net to a side-b net, and one that differs
    from its mirror image by more than MIRROR_TOLERANCE fF."""
    array = read_array(Path(path).read_text(), source=str(path))
    totals = {}
    for capacitor in array.capacitors:
        pair = frozenset(capacitor.nodes)
        if len(pair) == 2:
            totals[pair] = totals.get(pair, 0.0) + capacitor.femtofarads
    faults = []
    for pair, femtofarads in totals.items():
        sides = {net.upper()[0] for net in pair if net.upper() in SIDE_NETS}
        if sides == {"A", "B"}:
            faults.append(f"{' to '.join(sorted(pair))}: {femtofarads:.4g} fF across the axis")
            continue
        image = totals.get(frozenset(map(mirrored, pair)), 0.0)
        if abs(femtofarads - image) > MIRROR_TOLERANCE:
            faults.append(f"{' to '.join(sorted(pair))}: {femtofarads:.6g} fF against {image:.6g} fF in the mirror")
    return sorted(faults)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.checks.sides")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        faults = side_couplings(args.netlist)
    except (WithArrayError, OSError) as error:
        print(f"python -m urbane.checks.sides: error: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"{args.netlist}: {fault}")
    if faults:
        return 1
    print(f"{args.netlist}: no coupling across the axis, and the sides mirror each other")
    return 0


if __name__ == "__main__":
    sys.exit(main())
