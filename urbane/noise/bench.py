"""The column's transient noise benches, which signoff runs once a corner.

`python -m urbane.noise.bench noise` prints the rms of S - R over the noise rows at x8, divided by the gain.
"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from urbane import measure
from urbane.control import row_label
from urbane.spice import run

DECK = Path("benches/noise.sp")
CONTROL = Path("build/control")
SOURCES = Path("build/noise")
BENCHES = {"noise": "", "noise_trnoise": "_trnoise"}
GAIN = 8
LEAST_LINES = 70
NOISE = row_label("noise")


class BenchError(ValueError):
    """A run folder, a deck or a set of rows that gives no noise figure."""


def noise_figures(rows, gain=GAIN, least=LEAST_LINES):
    """rms of S - R over the noise rows, less each side's own mean, referred to the input by the gain.

    The two sides hold separate dark offsets, so each side's mean is taken out, which costs two degrees
    of freedom. error_uv is the standard error of the rms, rms / sqrt(2 (n - 2)).
    """
    lines = [row for row in rows if row["label"] == NOISE]
    if len(lines) < least:
        raise BenchError(f"{len(lines)} noise rows, fewer than the {least} that the figure needs")
    codes = {row["code"] for row in lines}
    if codes != {gain}:
        raise BenchError(f"the noise rows are at x{', x'.join(str(code) for code in sorted(codes))}, not x{gain}")
    means = {}
    for side in ("a", "b"):
        values = [row["sr"] for row in lines if row["side"] == side]
        if len(values) < 2:
            raise BenchError(f"side {side} has {len(values)} noise rows, fewer than 2")
        means[side] = sum(values) / len(values)
    residuals = [row["sr"] - means[row["side"]] for row in lines]
    freedom = len(residuals) - 2
    rms = math.sqrt(sum(value * value for value in residuals) / freedom) / gain
    return {"input_uv": rms * 1e6, "error_uv": rms * 1e6 / math.sqrt(2 * freedom), "lines": len(lines),
            "dark_a_mv": means["a"] * 1e3, "dark_b_mv": means["b"] * 1e3}


def deck_text(body, header, netlist, root):
    """The bench's deck with signoff's models and cells in front, and $ROOT made the project's root."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the bench deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      *(line.replace("$ROOT", str(root)) for line in lines[1:])]) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.noise.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--control", help="control sources and readings, without suffix; build/control/BENCH by default")
    parser.add_argument("--sources", help="noise sources; build/noise/sources[_KIND]_CORNER.spice by default")
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    try:
        corner = environment("SIGNOFF_CORNER")
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        sources = Path(args.sources or SOURCES / f"sources{BENCHES[args.bench]}_{corner}.spice")
        deck, control = Path(args.deck), Path(args.control or CONTROL / args.bench)
        for path, what in ((sources, "noise sources (make noise-sources writes them)"), (deck, "bench deck"),
                           (control.with_suffix(".spice"), "control sources (make control writes them)"),
                           (control.with_suffix(".json"), "readings (make control writes them)")):
            if not path.is_file():
                raise BenchError(f"{path}: no {what}")

        body = deck.read_text().replace("$ROOT/build/control/noise.spice", str(control.with_suffix(".spice").resolve()))
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(sources, folder / "noise_sources.spice")
        run(deck_text(body, header, netlist, root), folder, name=f"{args.bench}.sp", timeout=3600)

        waves = measure.read_waves(folder / "noise.data")
        readings = measure.read_readings(control.with_suffix(".json"))
        figures = noise_figures(measure.rows_with_output(waves, readings))
        measure.print_figures(figures)
        (folder / "figures.json").write_text(json.dumps({"bench": args.bench, "corner": corner, **figures}) + "\n")
    except (BenchError, measure.MeasureError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        message = "; ".join(str(error).splitlines())
        print(f"python -m urbane.noise.bench: error: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
