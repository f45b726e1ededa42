"""How much of the sampling switches' step R misses while every group floats (finding M1).

The float_settle bench holds S2 off, so in each line that side a samples, OUT
settles after S1 opens with no transfer behind it. A dark row on side a names
the line and the code. `python -m urbane.study.float_settle`
is its post script and prints, for each code, OUT at the end of the amplify phase
less OUT at the R reading, in mV.
"""

import argparse
import os
import sys
from pathlib import Path

from urbane.control import Timing
from urbane.measure import DARK, MeasureError, print_figures, read_readings, read_waves, sample


def late_after_reset(timing=None):
    """ns from the R reading to the end of the amplify phase, where S/H has fallen."""
    timing = timing or Timing()
    return timing.hold_fall + timing.edge - timing.read_reset


def float_figures(waves, readings, timing=None):
    """OUT's move from the R reading to the end of the amplify phase, per code, from the last dark line of each."""
    timing = timing or Timing()
    late = late_after_reset(timing)
    figures = {}
    for row in readings:
        if row["label"] != DARK or row["side"] != "a":
            continue
        # the R reading of the line in which S1 samples this row
        reading = row["read_reset_ns"] - timing.line
        early = sample(waves, "out", reading)
        figures[f"float_x{row['code']}_mv"] = 1e3 * (sample(waves, "out", reading + late) - early)
    if not figures:
        raise MeasureError("no dark row on side a, so no line of S1's sampling is read")
    values = list(figures.values())
    figures["float_spread_mv"] = max(values) - min(values)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.study.float_settle")
    parser.add_argument("--waves", help="wave file; $SIGNOFF_DIR/float_settle.data by default")
    parser.add_argument("--readings", default="build/control/float_settle.json")
    args = parser.parse_args(argv)
    waves_path = args.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / "float_settle.data"
    try:
        print_figures(float_figures(read_waves(waves_path), read_readings(args.readings)))
    except MeasureError as error:
        print(f"python -m urbane.study.float_settle: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
