"""Figures of the column's transient benches, from the waves that a deck writes and the generator's readings.

A deck writes its waves with wr_vecnames and wr_singlescale set, so the first
line names the columns (time, then one column a vector). The readings file is
the JSON that `python -m urbane.control` writes beside the deck's sources.

`python -m urbane.measure gain|settle` is the post script of a bench. It reads
$SIGNOFF_DIR/BENCH.data and the readings file and prints one "name = value" line
a figure.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from urbane import spice
from urbane.control import row_label

GAINS = (1, 2, 4, 8, 16)
CHANGES = ((1, 8), (8, 1), (4, 8), (16, 1), (1, 2))
SETTLE_BAND = 0.010
SETTLE_AFTER_NS = 3000.0
RANGE_TOLERANCE = 0.005
RANGE_STEPS = 25
PIXEL_GAINS = (1, 8)

# row labels that the figures take rows by
DARK, BRIGHT, DARK1, DARK2, CHAIN, SETTLE, SWEEP = (
    row_label(name) for name in ("dark", "bright", "dark1", "dark2", "chain", "settle", "sweep"))
CARRY = {row_label(f"carry_{mode}"): mode for mode in ("range", "clip")}


class MeasureError(ValueError):
    """Waves or readings that cannot give a figure."""


def read_table(path, kind, row):
    """Column names and numbers of a wrdata file with a header line, or MeasureError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {kind}")
    try:
        return spice.read_table(path, row, header=True)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def read_waves(path):
    """{name: array} of a wrdata file with one time column and a header line; time in ns."""
    names, data = read_table(path, "wave file", "a row of numbers, one a column of the header")
    if not names or names[0].lower() != "time" or len(names) < 2:
        raise MeasureError(f"{path}: the first line must name the columns, time first; found {' '.join(names)[:80]!r}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    waves["time"] = waves["time"] * 1e9
    return waves


def wave(waves, name):
    key = f"v({name.lower()})"
    if key not in waves:
        raise MeasureError(f"the waves hold no {key}; they hold {', '.join(sorted(waves))}")
    return waves[key]


def read_readings(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such readings file (make control writes it)")
    try:
        data = json.loads(path.read_text())
        rows = data["rows"]
        for row in rows:
            for key in ("row", "label", "side", "code", "reset", "signal", "read_reset_ns", "read_signal_ns",
                        "transfer_ns"):
                row[key]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a readings file of urbane.control ({error})") from None
    return rows


def sample(waves, name, time):
    times = waves["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time} ns is outside the run, {times[0]:g} to {times[-1]:g} ns")
    return float(np.interp(time, times, wave(waves, name)))


def rows_with_output(waves, readings):
    """Each row with its R, S and S - R at SHO, in V."""
    result = []
    for row in readings:
        reset = sample(waves, "sho", row["read_reset_ns"])
        signal = sample(waves, "sho", row["read_signal_ns"])
        result.append({**row, "r": reset, "s": signal, "sr": signal - reset})
    return result


def worst(values):
    """The value of largest magnitude; the first of two equal magnitudes."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick the worst of")
    return max(values, key=abs)


def mean(values, what):
    values = list(values)
    if not values:
        raise MeasureError(f"no row for {what}")
    return sum(values) / len(values)


def dark_reference(rows, code, side, row=None):
    """Mean S - R of the dark rows of a code on one side, and their levels.

    Against a `row`, a dark row is a reference only with a row of its own code on each side of it, since
    the row before sets the load edges of its sampling line and the row after the set beside its R reading.
    """
    found = [(index, r) for index, r in enumerate(rows)
             if r["label"] == DARK and r["code"] == code and r["side"] == side]
    if not found:
        raise MeasureError(f"no dark row at x{code} on side {side}")
    darks = [dark for _, dark in found]
    for index, dark in found if row is not None else ():
        neighbours = rows[index - 1:index] + rows[index + 1:index + 2]
        if len(neighbours) < 2 or any(other["code"] != code for other in neighbours):
            raise MeasureError(f"row {dark['row']}: a dark reference needs a row at x{code} before and after it")
    if row is not None and any((d["reset"], d["signal"]) != (row["reset"], row["signal"]) for d in darks):
        raise MeasureError(f"row {row['row']} has other levels than the dark rows at x{code} on side {side}")
    return mean((d["sr"] for d in darks), f"x{code} dark on side {side}")


def side_slope(rows, gain, side):
    """Two-point slope of one side at a gain, from its dark and bright rows, in V/V."""
    bright = [r for r in rows if r["label"] == BRIGHT and r["code"] == gain and r["side"] == side]
    dark = [r for r in rows if r["label"] == DARK and r["code"] == gain and r["side"] == side]
    if not bright or not dark:
        raise MeasureError(f"x{gain} needs a dark and a bright row on side {side}")
    step = mean((r["reset"] - r["signal"] for r in bright), "bright") - \
        mean((r["reset"] - r["signal"] for r in dark), "dark")
    if step <= 0:
        raise MeasureError(f"the bright rows at x{gain} must fall below their reset further than the dark ones")
    return (mean((r["sr"] for r in bright), "bright") - mean((r["sr"] for r in dark), "dark")) / step


def gain_error(rows, gain):
    """Two-point gain error in %, the mean of the two sides' slopes against the gain."""
    # one slope a side, so that a side with more rows does not carry its offset into the gain
    slopes = [side_slope(rows, gain, side) for side in "ab"]
    return 100 * (sum(slopes) / len(slopes) / gain - 1)


def gain_figures(rows):
    """Two-point gain error in % and the worse side's dark level in mV at every gain."""
    figures = {}
    for gain in GAINS:
        figures[f"error_x{gain}_pct"] = gain_error(rows, gain)
        figures[f"dark_x{gain}_mv"] = 1e3 * worst(dark_reference(rows, gain, side) for side in "ab")
    return figures


def mismatch_figures(rows):
    """Slope of side b against side a at every gain, 100 (b/a - 1) in %, and each side's gain error."""
    figures = {}
    for gain in GAINS:
        a, b = (side_slope(rows, gain, side) for side in "ab")
        if a <= 0 or b <= 0:
            raise MeasureError(f"x{gain}: a side's slope is not positive (a {a:.4g}, b {b:.4g})")
        figures[f"ab_x{gain}_pct"] = 100 * (b / a - 1)
        figures[f"error_a_x{gain}_pct"] = 100 * (a / gain - 1)
        figures[f"error_b_x{gain}_pct"] = 100 * (b / gain - 1)
    return figures


def linear_span(inputs, outputs, tolerance=RANGE_TOLERANCE, least=3):
    """The widest run of sweep points whose outputs stay within tolerance of their span from their own
    least-squares line, as (span, first index, last index); of two equal spans the first."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("a sweep needs one output for every input")
    if len(x) < least:
        raise MeasureError(f"a sweep of {len(x)} points is too short; at least {least} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the sweep holds a value that is not a number")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the sweep's inputs must rise or fall at every step")
    best = None
    for first in range(len(x)):
        for last in range(first + least - 1, len(x)):
            window_x, window_y = x[first:last + 1], y[first:last + 1]
            span = float(window_y.max() - window_y.min())
            if span <= 0:
                continue
            slope, offset = np.polyfit(window_x, window_y, 1)
            deviation = float(np.max(np.abs(window_y - (slope * window_x + offset))))
            if deviation <= tolerance * span and (best is None or span > best[0]):
                best = (span, first, last)
    if best is None:
        raise MeasureError(f"no {least} neighbouring points of the sweep lie within {100 * tolerance:g} % "
                           "of their span from a straight line")
    return best


def range_figures(rows):
    """Span of S over the sweep rows within RANGE_TOLERANCE of a straight line, and its ends."""
    sweep = [r for r in rows if r["label"] == SWEEP]
    codes = {r["code"] for r in sweep}
    if len(codes) > 1:
        raise MeasureError(f"the sweep rows mix the codes {', '.join(f'x{code}' for code in sorted(codes))}")
    if len(sweep) < RANGE_STEPS + 1:
        raise MeasureError(f"the sweep has {len(sweep)} rows; {RANGE_STEPS} steps need {RANGE_STEPS + 1}")
    span, first, last = linear_span([r["reset"] - r["signal"] for r in sweep], [r["s"] for r in sweep])
    low, high = sorted((sweep[first]["s"], sweep[last]["s"]))
    return {"span_v": span, "low_v": low, "high_v": high, "points": float(last - first + 1),
            "sweep_points": float(len(sweep))}


def carry_figures(rows, referred="output"):
    """Carry-over into the two dark rows after each bright row, in % of the bright row's step.

    The step is what OUT moved ("output"), or the gain times the bright row's
    input step ("input"), which a clipped row does not reach. Each figure is
    per gain, mode (range or clip) and dark row, the worse of the two
    parities, and every single case is printed as well.
    """
    if referred not in ("output", "input"):
        raise MeasureError(f"a carry-over step is referred to the output or the input, not {referred!r}")
    figures, cases = {}, {}
    for index, row in enumerate(rows):
        if not row["label"].startswith("carry_"):
            continue
        mode = CARRY.get(row["label"])
        if mode is None:
            raise MeasureError(f"row {row['row']}: unknown carry-over mode {row['label'].removeprefix('carry_')!r}")
        darks = rows[index + 1:index + 3]
        if len(darks) != 2 or [d["label"] for d in darks] != [DARK1, DARK2]:
            raise MeasureError(f"row {row['row']}: a bright row of carry-over needs rows dark1 and dark2 after it")
        if referred == "input":
            step = row["code"] * (row["reset"] - row["signal"])
        else:
            step = row["sr"] - dark_reference(rows, row["code"], row["side"])
        if abs(step) < 1e-3:
            raise MeasureError(f"row {row['row']}: the bright row's step at OUT is only {step * 1e3:.3f} mV")
        parity = "odd" if row["row"] % 2 else "even"
        for number, dark in enumerate(darks, 1):
            if dark["code"] != row["code"]:
                raise MeasureError(f"row {dark['row']}: a dark row of carry-over must keep the bright row's code")
            shift = dark["sr"] - dark_reference(rows, dark["code"], dark["side"], dark)
            name = f"carry_x{row['code']}_{mode}_dark{number}"
            cases[f"{name}_{parity}_pct"] = 100 * shift / step
            figures.setdefault(f"{name}_pct", []).append(100 * shift / step)
    return {name: worst(values) for name, values in figures.items()}, cases


def change_figures(rows):
    """Rows around each gain change of the chain less a steady dark row of the same code, side and input, in mV.

    Per change the figure is the worst of the last row at the old code and the
    first and second rows at the new code, over every time that change is made.
    """
    figures, cases = {}, {}
    chain = [index for index, row in enumerate(rows) if row["label"] == CHAIN]
    for index in chain:
        if index - 1 not in chain or rows[index - 1]["code"] == rows[index]["code"]:
            continue
        old, new = rows[index - 1]["code"], rows[index]["code"]
        if index + 1 not in chain or rows[index + 1]["code"] != new:
            raise MeasureError(f"row {rows[index]['row']}: a change needs a second chain row at the new code")
        parity = "odd" if rows[index]["row"] % 2 else "even"
        name = f"change_x{old}_x{new}"
        for role, row in (("last", rows[index - 1]), ("first", rows[index]), ("second", rows[index + 1])):
            shift = 1e3 * (row["sr"] - dark_reference(rows, row["code"], row["side"], row))
            cases[f"{name}_{role}_{parity}_mv"] = shift
            figures.setdefault(f"{name}_mv", []).append(shift)
    missing = [f"x{old} to x{new}" for old, new in CHANGES if f"change_x{old}_x{new}_mv" not in figures]
    if missing:
        raise MeasureError("the chain makes no change " + ", ".join(missing))
    return {name: worst(values) for name, values in figures.items()}, cases


def read_levels(path):
    """(gate, bus) arrays of the stand-in's settled transfer, from a wrdata file of a dc sweep of its gate."""
    names, data = read_table(path, "file of settled bus levels", "a gate level and its bus level")
    if len(names) != 2:
        raise MeasureError(f"{path}: expected the sweep and one bus level a row, found {' '.join(names)[:80]!r}")
    gate, bus = data[:, 0], data[:, 1]
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(bus) <= 0):
        raise MeasureError(f"{path}: the bus level must rise with the gate level at every step")
    return gate, bus


def bus_level(levels, gate):
    """The bus level that a gate level settles to, between the sweep's points."""
    gates, buses = levels
    if not gates[0] <= gate <= gates[-1]:
        raise MeasureError(f"gate level {gate:g} V is outside the sweep, {gates[0]:g} to {gates[-1]:g} V")
    return float(np.interp(gate, gates, buses))


def pixel_figures(rows, levels):
    """Gain error at x1 and x8 and carry-over at x8 through the stand-in, against the settled bus levels."""
    rows = [{**row, "reset": bus_level(levels, row["reset"]), "signal": bus_level(levels, row["signal"])}
            for row in rows]
    figures = {}
    for gain in PIXEL_GAINS:
        figures[f"error_x{gain}_pct"] = gain_error(rows, gain)
        steps = {r["reset"] - r["signal"] for r in rows if r["label"] == BRIGHT and r["code"] == gain}
        figures[f"bus_step_x{gain}_v"] = max(steps)
    carry, cases = carry_figures(rows, "input")
    if not carry:
        raise MeasureError("no bright row of carry-over")
    figures.update(carry)
    figures.update(cases)
    return figures


def settle_time(waves, start, band=SETTLE_BAND, after=SETTLE_AFTER_NS):
    """ns from start to the last exit of OUT from a band around its value `after` ns later."""
    times = waves["time"]
    out = wave(waves, "out")
    end = start + after
    if start < times[0] or end > times[-1]:
        raise MeasureError(f"the run must cover {start:g} to {end:g} ns")
    final = sample(waves, "out", end)
    inside = (times >= start) & (times <= end)
    t, v = times[inside], np.abs(out[inside] - final) - band
    outside = np.nonzero(v > 0)[0]
    if not len(outside):
        raise MeasureError(f"OUT never left the {band * 1e3:g} mV band after {start:g} ns, so nothing moved")
    last = outside[-1]
    if last + 1 >= len(t):
        return after
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    crossing = t0 + (t1 - t0) * v0 / (v0 - v1)
    return crossing - start


def settle_figures(waves, readings):
    """Settling of each row labelled settle, from its transfer edge, and the step that OUT made."""
    figures = {}
    for row in readings:
        if row["label"] != SETTLE:
            continue
        start = row["transfer_ns"]
        name = f"settle_x{row['code']}"
        if start + SETTLE_AFTER_NS > row["read_signal_ns"]:
            raise MeasureError(f"row {row['row']}: the final value {SETTLE_AFTER_NS:g} ns after the edge falls after "
                               "the line's S reading; the row file must stretch the amplify phase")
        if f"{name}_ns" in figures:
            raise MeasureError(f"two settle rows at x{row['code']}")
        before = sample(waves, "out", start)
        after = sample(waves, "out", start + SETTLE_AFTER_NS)
        figures[f"{name}_ns"] = settle_time(waves, start)
        figures[f"{name}_step_v"] = after - before
    if not figures:
        raise MeasureError("no row is labelled settle")
    return figures


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.measure", description="Figures of a column bench.")
    parser.add_argument("bench", choices=("gain", "settle", "mismatch", "range", "pixel"))
    parser.add_argument("--waves", help="wave file; $SIGNOFF_DIR/BENCH.data by default")
    parser.add_argument("--readings", help="readings file; build/control/BENCH.json by default")
    parser.add_argument("--levels", help="settled bus levels of the pixel bench; $SIGNOFF_DIR/pixel_levels.data "
                        "by default")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves_path = args.waves or Path(folder) / f"{args.bench}.data"
    readings_path = args.readings or Path("build/control") / f"{args.bench}.json"
    try:
        waves = read_waves(waves_path)
        readings = read_readings(readings_path)
        if args.bench == "gain":
            rows = rows_with_output(waves, readings)
            figures = gain_figures(rows)
            carry, carry_cases = carry_figures(rows)
            change, change_cases = change_figures(rows)
            figures.update(carry)
            figures.update(change)
            figures.update(carry_cases)
            figures.update(change_cases)
        elif args.bench == "mismatch":
            figures = mismatch_figures(rows_with_output(waves, readings))
        elif args.bench == "pixel":
            levels = read_levels(args.levels or Path(folder) / "pixel_levels.data")
            figures = pixel_figures(rows_with_output(waves, readings), levels)
        elif args.bench == "range":
            figures = range_figures(rows_with_output(waves, readings))
        else:
            figures = settle_figures(waves, readings)
        print_figures(figures)
    except MeasureError as error:
        print(f"python -m urbane.measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
