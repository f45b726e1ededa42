"""Each noise source's share of the noise figure, from the trrandom bench with that source alone over many seeds.

`make noise-breakdown SEEDS=8 JOBS=3` runs it; it is not part of `make test`.
"""

import argparse
import csv
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from urbane.noise.seeds import FIGURES, NETLIST, run_one, summarize
from urbane.noise.sources import CORNERS, NAMES, SourceError, read_corner

BENCH = "noise"
SOURCES = Path("build/noise")
OUTPUTS = ("breakdown.txt", "breakdown.csv", "runs.csv")


def sources_file(folder, source, corner):
    return Path(folder) / f"sources_only_{source}_{corner}.spice"


def run_all(tasks, jobs, out, folder, netlist=NETLIST):
    """{(corner, source, seed): figures} of every run that gave its figures, and a message for every other."""
    def one(task):
        corner, source, seed = task
        try:
            figures = run_one(BENCH, corner, seed, Path(out) / source, netlist,
                              sources_file(folder, source, corner.name))
            return task, figures, None
        except (RuntimeError, ValueError, OSError) as error:
            message = "; ".join(str(error).splitlines())
            return task, None, f"{source} alone at {corner.name}, seed {seed}: {message}"

    results, failures = {}, []
    with ThreadPoolExecutor(jobs) as pool:
        for (corner, source, seed), figures, failure in pool.map(one, tasks):
            if failure:
                failures.append(failure)
            else:
                results[corner.name, source, seed] = figures
    return results, failures


def summary(results, corners, sources, runs):
    """Per corner, each source's mean of input_uv over seeds 1 to `runs`, its spread, the error of the mean and
    the mean of the bench's own error_uv; with all three sources, the quadrature sum of the means and its error."""
    table = {}
    for corner in corners:
        rows = {}
        for source in sources:
            missing = [seed for seed in range(1, runs + 1) if (corner, source, seed) not in results]
            if missing:
                raise ValueError(f"{source} alone at {corner} has no figures at seed {missing[0]}")
            figures = [results[corner, source, seed] for seed in range(1, runs + 1)]
            mean, spread, error = summarize([figure["input_uv"] for figure in figures])
            rows[source] = (mean, spread, error, statistics.fmean(figure["error_uv"] for figure in figures))
        total = None
        if set(sources) == set(NAMES):
            value = math.sqrt(sum(rows[source][0] ** 2 for source in NAMES))
            error = math.sqrt(sum((rows[source][0] * rows[source][2]) ** 2 for source in NAMES)) / value
            total = (value, error)
        table[corner] = {"sources": rows, "total": total}
    return table


def report(table, runs):
    lines = [f"noise bench with one source alone, seeds 1 to {runs}, uV rms input-referred (runs.csv gives the lines of each run)", "",
             "corner   source        mean   spread  error of mean  mean error_uv"]
    for corner, entry in table.items():
        for source, (mean, spread, error, stated) in entry["sources"].items():
            lines.append(f"{corner:8s} {source:10s} {mean:7.1f} {spread:8.1f} {error:14.1f} {stated:14.1f}")
        if entry["total"]:
            total, error = entry["total"]
            lines.append(f"{corner:8s} {'quadrature':10s} {total:7.1f} {'':8s} {error:14.1f}")
    return lines


def write(out, table, results, runs):
    with open(out / "runs.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "source", "seed", *FIGURES])
        for (corner, source, seed), figures in results.items():
            writer.writerow([corner, source, seed, *(f"{figures[name]:.6g}" for name in FIGURES)])

    with open(out / "breakdown.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "source", "runs", "mean_uv", "spread_uv", "error_of_mean_uv", "mean_error_uv"])
        for corner, entry in table.items():
            for source, values in entry["sources"].items():
                writer.writerow([corner, source, runs, *(f"{value:.6g}" for value in values)])
            if entry["total"]:
                total, error = entry["total"]
                writer.writerow([corner, "quadrature", runs, f"{total:.6g}", "", f"{error:.6g}", ""])

    text = "\n".join(report(table, runs)) + "\n"
    (out / "breakdown.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.noise.breakdown")
    parser.add_argument("--runs", type=int, default=8, help="seeds 1 to RUNS for each source and corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--source", nargs="+", choices=NAMES, default=list(NAMES),
                        help="sources to run alone (default all three, which the quadrature sum needs)")
    parser.add_argument("--sources", default=str(SOURCES), help="folder of sources_only_SOURCE_CORNER.spice")
    parser.add_argument("--out", default="build/noise/breakdown")
    args = parser.parse_args(argv)
    name = "python -m urbane.noise.breakdown"
    if args.runs < 2 or args.jobs < 1:
        print(f"{name}: error: RUNS must be 2 or more and JOBS 1 or more", file=sys.stderr)
        return 1
    out = Path(args.out)
    sources = [source for source in NAMES if source in args.source]
    try:
        corners = [read_corner(corner) for corner in args.corner]
        if not NETLIST.is_file():
            raise SourceError(f"{NETLIST}: no column netlist; make netlist writes it")
        for corner in corners:
            for source in sources:
                path = sources_file(args.sources, source, corner.name)
                if not path.is_file():
                    raise SourceError(f"{path}: no noise sources (make noise-sources writes them)")
        out.mkdir(parents=True, exist_ok=True)

        # a failed run must not leave an earlier summary standing
        for output in OUTPUTS:
            (out / output).unlink(missing_ok=True)

        tasks = [(corner, source, seed) for corner in corners for source in sources
                 for seed in range(1, args.runs + 1)]
        results, failures = run_all(tasks, args.jobs, out, args.sources)
        if failures:
            for failure in failures:
                print(f"{name}: error: {failure}", file=sys.stderr)
            print(f"{name}: error: {len(failures)} of {len(tasks)} runs failed, so no breakdown was written",
                  file=sys.stderr)
            return 1
        text = write(out, summary(results, [corner.name for corner in corners], sources, args.runs), results,
                     args.runs)
    except (SourceError, ValueError, OSError) as error:
        message = "; ".join(str(error).splitlines())
        print(f"{name}: error: {message}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
