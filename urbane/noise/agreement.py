"""Agreement of the trrandom and trnoise noise benches at each corner of a signoff run.

`python -m urbane.noise.agreement build/signoff/pga/spec` reads the figures.json that each bench wrote in its
run folder and fails where the two differ by more than three errors of their difference.
"""

import argparse
import json
import math
import sys
from pathlib import Path

from urbane.noise.sources import CORNERS

BENCHES = ("noise", "noise_trnoise")
ERRORS = 3.0


class AgreementError(ValueError):
    """A run folder without the figures that the comparison needs."""


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no figures of a noise bench")
    try:
        data = json.loads(path.read_text())
        values = {name: float(data[name]) for name in ("input_uv", "error_uv")}
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise AgreementError(f"{path}: not the figures of a noise bench ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise AgreementError(f"{path}: input_uv and error_uv must be positive numbers")
    return values


def compare(first, second, errors=ERRORS):
    """(difference, its error, agrees) of two benches' figures, each with its own standard error."""
    difference = second["input_uv"] - first["input_uv"]
    error = math.hypot(first["error_uv"], second["error_uv"])
    return difference, error, abs(difference) <= errors * error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.noise.agreement")
    parser.add_argument("folder", help="the spec folder of a signoff run, holding BENCH/CORNER/figures.json")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    failed = 0
    try:
        for corner in args.corner:
            first, second = (read_figures(Path(args.folder) / bench / corner / "figures.json") for bench in BENCHES)
            difference, error, agrees = compare(first, second)
            verdict = "agree" if agrees else "differ"
            print(f"{corner}: trrandom {first['input_uv']:.1f} uV, trnoise {second['input_uv']:.1f} uV, "
                  f"{verdict} ({difference:+.1f} uV, {difference / error:+.2f} errors of {error:.1f} uV; "
                  f"limit {ERRORS:g})")
            failed += not agrees
    except AgreementError as error:
        print(f"python -m urbane.noise.agreement: error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
