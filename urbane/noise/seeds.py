"""The noise benches over many seeds at each corner, for the datasheet's figures and their spread.

`make noise-seeds RUNS=8 JOBS=6` runs it; it is not part of `make test`.
"""

import argparse
import csv
import math
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from urbane.noise.bench import BENCHES
from urbane.noise.sources import CORNERS, SourceError, read_corner
from urbane.study.samples import read_figures

NETLIST = Path("build/pga.spice")
FIGURES = ("input_uv", "error_uv", "lines")
OPTIONS = "reltol=1e-4"


def header(corner, seed):
    """Models, temperature, seed and supply of one run, written as signoff writes them for a bench."""
    lines = [f"* {corner.name}, seed {seed}", *corner.lines(), f".option seed={seed} {OPTIONS}", ".param vdd=3.3", ""]
    return "\n".join(lines)


def run_one(bench, corner, seed, out, netlist=NETLIST, sources=None):
    """One run of a bench in out/BENCH/CORNER/seed_SEED, from its corner's sources or from `sources`."""
    folder = Path(out) / bench / corner.name / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, seed))
    environment = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_DIR=str(folder.resolve()),
                       SIGNOFF_HEADER=str((folder / "header.spice").resolve()),
                       SIGNOFF_NETLIST=str(Path(netlist).resolve()), SIGNOFF_SEED=str(seed))
    command = [sys.executable, "-m", "urbane.noise.bench", bench]
    if sources is not None:
        command += ["--sources", str(Path(sources).resolve())]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{bench} at {corner.name}, seed {seed}: {result.stderr.strip()[-300:]}")
    return read_figures(folder / "run.log", FIGURES)


def summarize(values):
    """Mean, sample standard deviation and standard error of the mean of a list of two values or more."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} runs give no spread; two are needed at least")
    mean = statistics.fmean(values)
    spread = statistics.stdev(values)
    return mean, spread, spread / math.sqrt(len(values))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.noise.seeds")
    parser.add_argument("--runs", type=int, default=8, help="seeds 1 to RUNS for each bench and corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default="build/noise/seeds")
    parser.add_argument("--netlist", default=str(NETLIST), help="the column's netlist")
    args = parser.parse_args(argv)
    if args.runs < 2 or args.jobs < 1:
        print("python -m urbane.noise.seeds: error: RUNS must be 2 or more and JOBS 1 or more", file=sys.stderr)
        return 1
    try:
        corners = [read_corner(name) for name in args.corner]
        if not Path(args.netlist).is_file():
            raise SourceError(f"{args.netlist}: no column netlist; make netlist writes it")
        tasks = [(bench, corner, seed) for corner in corners for bench in BENCHES for seed in range(1, args.runs + 1)]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda task: (task, run_one(*task, args.out, args.netlist)), tasks))
    except (SourceError, RuntimeError, ValueError, OSError) as error:
        message = "; ".join(str(error).splitlines())
        print(f"python -m urbane.noise.seeds: error: {message}", file=sys.stderr)
        return 1

    out = Path(args.out)
    with open(out / "seeds.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "seed", *FIGURES])
        for (bench, corner, seed), figures in results:
            writer.writerow([bench, corner.name, seed, *(f"{figures[name]:.6g}" for name in FIGURES)])

    lines = [f"noise benches over seeds 1 to {args.runs}, uV rms input-referred (seeds.csv gives the lines of each run)", "",
             "corner   bench           mean   spread  spread/mean  error of mean  mean error_uv"]
    for corner in corners:
        means = {}
        for bench in BENCHES:
            figures = [f for (name, where, _), f in results if name == bench and where.name == corner.name]
            mean, spread, error = summarize([f["input_uv"] for f in figures])
            stated = statistics.fmean(f["error_uv"] for f in figures)
            means[bench] = (mean, error)
            lines.append(f"{corner.name:8s} {bench:14s} {mean:6.1f} {spread:8.1f} {spread / mean:12.1%} "
                         f"{error:14.1f} {stated:14.1f}")
        (a, ea), (b, eb) = means["noise"], means["noise_trnoise"]
        lines.append(f"{corner.name:8s} trnoise - trrandom {b - a:+.1f} uV, {(b - a) / math.hypot(ea, eb):+.2f} "
                     "errors of the difference")
    (out / "seeds.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
