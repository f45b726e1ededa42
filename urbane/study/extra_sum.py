"""The column with more capacitance on its summing node, as the layout is expected to add.

`python -m urbane.study.extra_sum --femtofarads 60 --out build/extra_sum` writes a copy of the column's netlist
with a capacitor from SUM to VSS, and a copy of the pga configuration that simulates it.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from urbane.netlist import NetlistError, subcircuit_range, write_atomically

NETLIST = Path("build/pga.spice")
CONFIG = Path("signoff/pga.toml")
SCHEMATIC = 'schematic = "build/pga.spice"'


class ExtraSumError(ValueError):
    """A netlist, a configuration or a capacitance that the copy cannot be made from."""


def with_extra_sum(text, femtofarads):
    """The netlist with one capacitor of `femtofarads` from SUM to VSS inside the pga subcircuit."""
    if not (math.isfinite(femtofarads) and femtofarads > 0):
        raise ExtraSumError(f"{femtofarads!r} fF is not a positive capacitance")
    lines = text.splitlines()
    try:
        start, end = subcircuit_range(lines, "pga")
    except NetlistError as error:
        raise ExtraSumError(str(error)) from None
    body = lines[start:end]
    if not any(re.search(r"\bSUM\b", line) for line in body[1:]):
        raise ExtraSumError("the pga subcircuit has no net SUM")
    if not re.search(r"\bVSS\b", body[0]):
        raise ExtraSumError("the pga subcircuit has no port VSS")
    added = f"cextra_sum SUM VSS {femtofarads:g}f"
    return "\n".join(lines[:end] + [added] + lines[end:]) + "\n"


def config_for(text, netlist):
    """The configuration with the pga cell's schematic moved to `netlist`."""
    if text.count(SCHEMATIC) != 1:
        raise ExtraSumError(f"the configuration names {SCHEMATIC} {text.count(SCHEMATIC)} times, not once")
    return text.replace(SCHEMATIC, f'schematic = "{netlist}"')


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.study.extra_sum")
    parser.add_argument("--femtofarads", type=float, default=60.0)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default="build/extra_sum")
    args = parser.parse_args(argv)
    try:
        for path, what in ((Path(args.netlist), "column netlist (make netlist writes it)"),
                           (Path(args.config), "configuration")):
            if not path.is_file():
                raise ExtraSumError(f"{path}: no {what}")
        out = Path(args.out)
        netlist = out / "pga.spice"
        copied = with_extra_sum(Path(args.netlist).read_text(), args.femtofarads)
        config = config_for(Path(args.config).read_text(), netlist.as_posix())
        write_atomically(netlist, copied)
        write_atomically(out / "pga.toml", config)
    except (ExtraSumError, OSError) as error:
        print(f"python -m urbane.study.extra_sum: error: {error}", file=sys.stderr)
        return 1
    print(f"{netlist}: the column with {args.femtofarads:g} fF more from SUM to VSS; {out / 'pga.toml'} simulates it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
