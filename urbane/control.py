"""Control waveforms of the column amplifier, from a list of rows and the operation table's edge times.

Row r (from 1) has its reset sampled in line r and is transferred in line r + 1.
Rows of odd number are sampled on side a (S1) and rows of even number on side b
(S2). A row keeps its gain code from its reset sampling to its transfer, so the
code of row r is loaded at the code load of line r - 1, into side r's switches
only, while the other side keeps the code of row r - 1 until its transfer ends.
Each side has its own park lines (P1 for side a, P2 for side b), which park the
groups that the side's code leaves out in the lines in which it samples.
"""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

from urbane.netlist import write_atomically

# groups in bit order of S1[4:0], S2[4:0], P1[4:0] and P2[4:0]
GROUPS = ("1", "1p", "2", "4", "8")
UNITS = (1, 1, 2, 4, 8)
CODES = {1: {0}, 2: {0, 1}, 4: {0, 1, 2}, 8: {4}, 16: {0, 1, 2, 3, 4}}

# the operation table's separations that the column's injection and bus rules need
CODE_AFTER_HOLD = 20.0
PARK_AFTER_CODE = 50.0
PARK_BEFORE_INIT = 60.0
BUS_AFTER_SAMPLE = 20.0
# about three time constants of the loop while every group floats, with the extracted array at ss_hot,
# so that R holds little of the sampling switches' code-dependent step (finding M1)
READ_AFTER_SAMPLE = 180.0

LOWEST = 0.0
HIGHEST = 3.3

# PIX's own range; an off native switch conducts once the bus falls below 0.8 V
PIX_RANGE = (0.8, 2.2)

# the stand-in's gate levels that hold the bus within PIX_RANGE at tt, ss_hot and ff_cold (the bus leaves it
# below 2.071 V at ss_hot and above 3.593 V at ff_cold); both ends lie below its own 3.7 V supply VPIX and
# well inside the 5.5 V gate rating of nfet_g5v0d10v5
GATE_RANGE = (2.08, 3.59)

# the net that a row's levels drive, the column bus itself or the gate of the pixel stand-in
DRIVES = {"PIX": PIX_RANGE, "FD": GATE_RANGE}

# every label that a reader of the readings takes rows by; fill rows only settle the column, and the supply
# bench averages the line of its supply row by time
LABELS = frozenset({"fill", "dark", "bright", "carry_range", "carry_clip", "dark1", "dark2", "chain", "settle",
                    "sweep", "supply", "noise"})


class ControlError(ValueError):
    """A row list, a code or a set of edge times that the column cannot be driven with."""


@dataclass(frozen=True)
class Timing:
    """Edge times in ns from the start of a line; each edge starts there and takes `edge` ns."""

    line: float = 1250.0
    edge: float = 20.0
    park_rise: float = 20.0
    hold_rise: float = 150.0
    park_fall: float = 300.0
    init_fall: float = 360.0
    sample_fall: float = 380.0
    bus_signal: float = 420.0
    read_reset: float = 580.0
    transfer_rise: float = 600.0
    hold_fall: float = 1180.0
    code_load: float = 1220.0
    init_rise: float = 1220.0
    read_signal: float = 1240.0
    bus_reset: float = 1240.0

    def stretched(self, extra):
        """The same line with the amplify phase longer by extra ns."""
        later = ("line", "hold_fall", "code_load", "init_rise", "read_signal", "bus_reset")
        return replace(self, **{name: getattr(self, name) + extra for name in later})

    def widened(self, extra):
        """The same line with the reset on the bus for extra ns longer before the sampling switches open."""
        later = ("line", "park_fall", "init_fall", "sample_fall", "bus_signal", "read_reset", "transfer_rise",
                 "hold_fall", "code_load", "init_rise", "read_signal", "bus_reset")
        return replace(self, **{name: getattr(self, name) + extra for name in later})

    def reset_window(self):
        """ns from the bus's move to the next reset until the sampling switches start to open."""
        return self.line - self.bus_reset + self.sample_fall

    def check(self):
        """Refuses edge times that break the operation table's rules, naming the rule."""
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ControlError(f"edge time {field.name} is not a number: {value!r}")
        if self.edge <= 0:
            raise ControlError(f"edges must take some time, not {self.edge} ns")
        order = ("park_rise", "hold_rise", "park_fall", "init_fall", "sample_fall", "bus_signal", "read_reset",
                 "transfer_rise", "hold_fall", "code_load", "bus_reset")
        for earlier, later in zip(order, order[1:]):
            if getattr(self, earlier) > getattr(self, later):
                raise ControlError(f"{earlier} ({getattr(self, earlier)} ns) comes after {later} "
                                   f"({getattr(self, later)} ns)")
        if self.park_rise < 0 or max(self.code_load, self.init_rise) + self.edge > self.line \
                or self.bus_reset >= self.line:
            raise ControlError(f"the control edges must lie within the line of {self.line} ns")
        gap = self.code_load - (self.hold_fall + self.edge)
        if gap < CODE_AFTER_HOLD:
            raise ControlError(f"the code load starts {gap:g} ns after S/H has fallen; "
                               f"at least {CODE_AFTER_HOLD:g} ns are needed")
        gap = self.park_rise + self.line - self.code_load
        if gap < PARK_AFTER_CODE:
            raise ControlError(f"P rises {gap:g} ns after the code load's S edges; "
                               f"at least {PARK_AFTER_CODE:g} ns are needed")
        gap = self.init_fall - self.park_fall
        if gap < PARK_BEFORE_INIT:
            raise ControlError(f"P falls {gap:g} ns before INIT starts to fall; "
                               f"at least {PARK_BEFORE_INIT:g} ns are needed")
        gap = self.read_reset - (self.sample_fall + self.edge)
        if gap < READ_AFTER_SAMPLE:
            raise ControlError(f"R is read {gap:g} ns after the sampling switches are off; "
                               f"at least {READ_AFTER_SAMPLE:g} ns are needed")
        gap = self.bus_signal - (self.sample_fall + self.edge)
        if gap < BUS_AFTER_SAMPLE:
            raise ControlError(f"the bus moves {gap:g} ns after the sampling switches are off; "
                               f"at least {BUS_AFTER_SAMPLE:g} ns are needed")
        if self.init_rise < self.hold_fall + self.edge:
            raise ControlError("INIT must not rise before S/H has fallen")
        if self.read_signal < self.hold_fall + self.edge:
            raise ControlError("S is read before S/H has fallen")
        return self


@dataclass(frozen=True)
class Row:
    code: int
    reset: float
    signal: float
    label: str = ""


def row_label(name):
    """A label that a reader takes rows by, refused unless a row file may carry it."""
    if name not in LABELS:
        raise ControlError(f"no row file may carry the label {name!r}; a reader's label must be in LABELS")
    return name


def code_of(text):
    """The gain of a code written as x1, x2, x4, x8 or x16."""
    word = str(text).strip().lower()
    if word.startswith("x") and word[1:].isdigit() and int(word[1:]) in CODES:
        return int(word[1:])
    raise ControlError(f"unknown gain code {text!r}; the codes are " + ", ".join(f"x{gain}" for gain in CODES))


def groups_of(code):
    if code not in CODES:
        raise ControlError(f"unknown gain code x{code}")
    return CODES[code]


def side_of(row):
    """Side a samples rows of odd number, side b rows of even number."""
    return "a" if row % 2 else "b"


def parked(codes, line, side):
    """Groups that a side's park lines hold at VREF in a line: in the lines that the side samples, those
    that its code leaves out, and none in the lines that it transfers.

    Parking only in the sampling lines keeps the park edges of every line set by the sampling code alone,
    as in a steady run, so a change cannot put the other side's park edges into a line sampled at x16.
    """
    if side_of(line) != side:
        return set()
    return set(range(len(GROUPS))) - groups_of(codes[line])


class Schedule:
    """Every control line's edges for a list of rows."""

    def __init__(self, rows, timing=None, drive="PIX"):
        self.timing = (timing or Timing()).check()
        if drive not in DRIVES:
            raise ControlError(f"the rows can drive {' or '.join(DRIVES)}, not {drive!r}")
        self.drive = drive
        if not rows:
            raise ControlError("the row list is empty")
        low, high = DRIVES[drive]
        for number, row in enumerate(rows, 1):
            groups_of(row.code)
            for name, level in (("reset", row.reset), ("signal", row.signal)):
                if not isinstance(level, (int, float)) or not math.isfinite(level) or not low <= level <= high:
                    raise ControlError(f"row {number}: {name} level {level!r} of {drive} is outside "
                                       f"{low:g} V to {high:g} V")
        self.rows = list(rows)

        # a row 0 before the first and a row n + 1 after the last copy their neighbours
        count = len(rows)
        self.lines = count + 1
        extended = [rows[0]] + list(rows) + [rows[-1], rows[-1]]
        self.codes = [row.code for row in extended]
        self.extended = extended

    def start(self, line):
        return (line - 1) * self.timing.line

    def switch_events(self, side):
        """(time, set of groups on) for one side's switches, from t = 0."""
        t = self.timing
        events = []
        for line in range(1, self.lines + 1):
            begin = self.start(line)
            if side_of(line) == side:
                # this side samples row `line`, with the set that was loaded at the code load before
                if line == 1:
                    events.append((0.0, groups_of(self.codes[1])))
                events.append((begin + t.sample_fall, set()))
            else:
                # this side transfers row line - 1, then takes the code of row line + 1
                if line == 1:
                    events.append((0.0, set()))
                events.append((begin + t.transfer_rise, groups_of(self.codes[line - 1])))
                events.append((begin + t.code_load, groups_of(self.codes[line + 1])))
        return events

    def park_events(self, side):
        """(time, set of groups parked) for one side's park lines, from t = 0."""
        t = self.timing
        events = [(0.0, set())]
        for line in range(1, self.lines + 1):
            begin = self.start(line)
            events.append((begin + t.park_rise, parked(self.codes, line, side)))
            events.append((begin + t.park_fall, set()))
        return events

    def every_line(self, initial, *edges):
        """(time, level) of a line whose (time in the line, level) edges repeat in every line."""
        events = [(0.0, initial)]
        for line in range(1, self.lines + 1):
            events += [(self.start(line) + time, level) for time, level in edges]
        return events

    def bus_events(self):
        """(time, level) of PIX: the reset of row r until the row change, then the signal of row r - 1."""
        t = self.timing
        rows = self.extended
        events = [(0.0, rows[1].reset)]
        for line in range(1, self.lines + 1):
            begin = self.start(line)
            events.append((begin + t.bus_signal, rows[line - 1].signal if line > 1 else rows[1].reset))
            events.append((begin + t.bus_reset, rows[line + 1].reset))
        return events

    def stop(self):
        return self.start(self.lines + 1)

    def readings(self):
        """Each row's side, code, levels and the instants of its R and S readings, in ns."""
        t = self.timing
        result = []
        for number, row in enumerate(self.rows, 1):
            transfer = self.start(number + 1)
            result.append({"row": number, "label": row.label, "side": side_of(number), "code": row.code,
                           "reset": row.reset, "signal": row.signal,
                           "transfer_ns": transfer + t.transfer_rise,
                           "read_reset_ns": transfer + t.read_reset, "read_signal_ns": transfer + t.read_signal})
        return result

    def waveforms(self):
        """Every control line as a list of (time in ns, volts), with an edge of `edge` ns at each change."""
        edge = self.timing.edge
        lines = {}
        for side, name in (("a", "S1"), ("b", "S2")):
            events = self.switch_events(side)
            for bit in range(len(GROUPS)):
                lines[f"{name}[{bit}]"] = steps([(time, bit in on) for time, on in events], edge)
        for side, name in (("a", "P1"), ("b", "P2")):
            events = self.park_events(side)
            for bit in range(len(GROUPS)):
                lines[f"{name}[{bit}]"] = steps([(time, bit in on) for time, on in events], edge)
        t = self.timing
        lines["INIT"] = steps(self.every_line(True, (t.init_fall, False), (t.init_rise, True)), edge)
        lines["SH"] = steps(self.every_line(False, (t.hold_rise, True), (t.hold_fall, False)), edge)
        lines[self.drive] = ramps(self.bus_events(), edge)
        return lines


def steps(events, edge):
    return ramps([(time, HIGHEST if high else LOWEST) for time, high in events], edge)


def ramps(events, edge):
    """Points of a PWL source that holds each level and ramps over `edge` ns to the next."""
    time, level = events[0]
    points = [(time, level)]
    for time, new in events[1:]:
        if new == level:
            continue
        if time < points[-1][0]:
            raise ControlError(f"an edge at {time} ns overlaps the one before")
        points += [(time, level), (time + edge, new)]
        level = new
    return points


def level_at(points, time):
    """The value of a PWL waveform at a time, as ngspice interpolates it."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def read_rows(path, widen=None):
    """Rows, timing and the driven net from a TOML file: rows = [[code, reset, signal, label], ...], and
    optional stretch_ns (amplify longer), widen_ns (reset window longer, or `widen` in its place) and
    drive ("PIX" or "FD")."""
    path = Path(path)
    if not path.is_file():
        raise ControlError(f"{path}: no such row file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ControlError(f"{path}: not a readable TOML file: {error}") from None
    unknown = set(data) - {"rows", "stretch_ns", "widen_ns", "drive"}
    if unknown:
        raise ControlError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    entries = data.get("rows")
    if not isinstance(entries, list) or not entries:
        raise ControlError(f"{path}: 'rows' must be a non-empty list of [code, reset, signal, label]")
    rows = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, list) or len(entry) != 4:
            raise ControlError(f"{path}: row {number} is not [code, reset, signal, label]: {entry!r}")
        code, reset, signal, label = entry
        if isinstance(reset, bool) or isinstance(signal, bool) or not all(
                isinstance(level, (int, float)) for level in (reset, signal)):
            raise ControlError(f"{path}: row {number}: the levels must be numbers in volts: {entry!r}")
        if not isinstance(label, str):
            raise ControlError(f"{path}: row {number}: the label must be a string: {entry!r}")
        if label not in LABELS:
            raise ControlError(f"{path}: row {number}: no bench reads the label {label!r}; the labels are "
                               + ", ".join(sorted(LABELS)))
        try:
            rows.append(Row(code_of(code), float(reset), float(signal), label))
        except ControlError as error:
            raise ControlError(f"{path}: row {number}: {error}") from None
    extra = {}
    for key in ("stretch_ns", "widen_ns"):
        value = data.get(key, 0)
        where = f"{path}: {key}"
        if key == "widen_ns" and widen is not None:
            value, where = widen, "the reset window's widening"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf:
            raise ControlError(f"{where} must be a number of ns, zero or more, not {value!r}")
        extra[key] = float(value)
    drive = data.get("drive", "PIX")
    if drive not in DRIVES:
        raise ControlError(f"{path}: drive must be {' or '.join(repr(name) for name in DRIVES)}, not {drive!r}")
    return rows, Timing().stretched(extra["stretch_ns"]).widened(extra["widen_ns"]), drive


def spice_text(schedule, origin):
    """The PWL sources and the run's length as an ngspice include."""
    lines = [f"* generated by python -m urbane.control from {origin}; do not edit",
             f".csparam tstop = {schedule.stop() * 1e-9:.6e}",
             f".csparam tline = {schedule.timing.line * 1e-9:.6e}"]
    for net, points in schedule.waveforms().items():
        name = "v" + net.lower().replace("[", "").replace("]", "")
        pairs = " ".join(f"{time:g}n {value:g}" for time, value in points)
        lines.append(f"{name} {net} 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def generate(rows_file, out, widen=None):
    """Writes OUT.spice (the sources) and OUT.json (the readings) for a row file, its reset window
    optionally widened by `widen` ns in place of the file's own widen_ns."""
    rows, timing, drive = read_rows(rows_file, widen)
    try:
        schedule = Schedule(rows, timing, drive)
    except ControlError as error:
        raise ControlError(f"{rows_file}: {error}") from None
    out = Path(out)
    readings = {"generator": "python -m urbane.control", "rows_file": str(rows_file), "drive": drive,
                "line_ns": schedule.timing.line, "reset_window_ns": schedule.timing.reset_window(),
                "stop_ns": schedule.stop(), "rows": schedule.readings()}
    write_atomically(out.with_suffix(".spice"), spice_text(schedule, rows_file))
    write_atomically(out.with_suffix(".json"), json.dumps(readings, indent=1) + "\n")
    return schedule


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.control",
                                     description="PWL control sources of the column amplifier from a row file.")
    parser.add_argument("rows", metavar="ROWS.toml")
    parser.add_argument("-o", "--out", required=True, metavar="OUT",
                        help="writes OUT.spice (sources) and OUT.json (reading instants)")
    parser.add_argument("--widen", type=float, metavar="NS",
                        help="the reset window this many ns longer, in place of the file's widen_ns")
    args = parser.parse_args(argv)
    try:
        generate(args.rows, args.out, args.widen)
    except (ControlError, OSError) as error:
        print(f"python -m urbane.control: error: {error}", file=sys.stderr)
        return 1
    print(Path(args.out).with_suffix(".spice"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
