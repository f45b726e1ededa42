"""Row and column time constants of the pixel array in Table I of the pipeline row operation paper."""

import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

TABLE = resources.files("urbane") / "data" / "table1.toml"
MODES = ("conventional", "pipeline")
SETTLE = {"x-axis": 3, "y-axis": 5}             # time constants per settling event
LIMIT = 1.0                                     # percent
PAPER = ("line_time_conventional_ns", "line_time_pipeline_ns", "tx_high_ns", "rst_high_ns")
FIELDS = ("name", "direction", "r_kohm", "c_pf", "tau_ns", *MODES)
OPTIONAL = ("r_follower_kohm",)


@dataclass(frozen=True)
class Signal:
    name: str
    direction: str
    r_kohm: float
    c_pf: float
    tau_ns: float
    conventional: int
    pipeline: int
    r_follower_kohm: float = 0.0

    @property
    def tau(self):
        """Recomputed time constant in ns (kOhm times pF)."""
        if self.direction == "x-axis":
            return self.r_kohm * self.c_pf / 4
        return (self.r_kohm + self.r_follower_kohm) * self.c_pf

    @property
    def deviation(self):
        """Printed over recomputed time constant, in percent."""
        return 100 * (self.tau_ns - self.tau) / self.tau

    @property
    def differs(self):
        return abs(self.deviation) > LIMIT

    @property
    def settle(self):
        return SETTLE[self.direction] * self.tau

    def resistance(self):
        if self.r_follower_kohm:
            return f"{self.r_kohm:g}+{self.r_follower_kohm:g}"
        return f"{self.r_kohm:g}"


@dataclass(frozen=True)
class Table:
    signals: tuple
    paper: dict

    def line_time(self, mode):
        return sum(getattr(signal, mode) * signal.settle for signal in self.signals)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def positive(where, row, key):
    if key not in row:
        raise ValueError(f"{where}: field '{key}' is missing")
    value = row[key]
    if not number(value):
        raise ValueError(f"{where}: field '{key}' must be a number, not {value!r}")
    if value <= 0:
        raise ValueError(f"{where}: field '{key}' must be positive, not {value!r}")
    return float(value)


def count(where, row, key):
    if key not in row:
        raise ValueError(f"{where}: field '{key}' is missing")
    value = row[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"{where}: field '{key}' must be a whole number of 0 or more, not {value!r}")
    return value


def signal(source, index, row):
    where = f"{source}: signal {index}"
    if not isinstance(row, dict):
        raise ValueError(f"{where}: not a table")
    name = row.get("name")
    if not isinstance(name, str) or not name.strip():
        raise ValueError(f"{where}: field 'name' must be a non-empty string, not {name!r}")
    where = f"{source}: signal {name}"

    unknown = sorted(set(row) - set(FIELDS) - set(OPTIONAL))
    if unknown:
        raise ValueError(f"{where}: unknown field '{unknown[0]}'")
    if "direction" not in row:
        raise ValueError(f"{where}: field 'direction' is missing")
    direction = row["direction"]
    if direction not in SETTLE:
        raise ValueError(f"{where}: field 'direction' must be x-axis or y-axis, not {direction!r}")

    # the source follower only drives the column bus
    follower = 0.0
    if "r_follower_kohm" in row:
        if direction != "y-axis":
            raise ValueError(f"{where}: field 'r_follower_kohm' applies to a y-axis column bus only")
        follower = positive(where, row, "r_follower_kohm")

    return Signal(
        name=name,
        direction=direction,
        r_kohm=positive(where, row, "r_kohm"),
        c_pf=positive(where, row, "c_pf"),
        tau_ns=positive(where, row, "tau_ns"),
        conventional=count(where, row, "conventional"),
        pipeline=count(where, row, "pipeline"),
        r_follower_kohm=follower,
    )


def load(path=None):
    """Reads and checks a Table I file, the packaged one by default."""
    source = TABLE if path is None else Path(path)
    if not source.is_file():
        raise ValueError(f"{source}: no such table file")
    try:
        data = tomllib.loads(source.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{source}: not a TOML file ({error})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{source}: not a text file") from None

    # paper figures
    paper = data.get("paper")
    if not isinstance(paper, dict):
        raise ValueError(f"{source}: no [paper] table")
    unknown = sorted(set(paper) - set(PAPER))
    if unknown:
        raise ValueError(f"{source}: [paper]: unknown field '{unknown[0]}'")
    paper = {key: positive(f"{source}: [paper]", paper, key) for key in PAPER}

    # signal rows
    rows = data.get("signal")
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{source}: no [[signal]] rows")
    signals = tuple(signal(source, index, row) for index, row in enumerate(rows, 1))
    names = [entry.name for entry in signals]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{source}: signal {repeated[0]} appears more than once")
    return Table(signals, paper)


def columns(rows, left=1):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if k < left else cell.rjust(width) for k, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def report(table):
    lines = ["Table I recomputed (R in kOhm, C in pF, tau in ns)", ""]
    rows = [("signal", "direction", "R", "C", "printed tau", "recomputed tau", "deviation")]
    for entry in table.signals:
        rows.append((entry.name, entry.direction, entry.resistance(), f"{entry.c_pf:g}", f"{entry.tau_ns:g}",
                     f"{entry.tau:.3f}", f"{entry.deviation:+.2f} %"))
    lines += columns(rows, left=2)
    lines += ["", "x-axis lines use R*C/4, the y-axis column bus uses R*C with the source follower included.", ""]

    # rows off the printed value
    off = [entry for entry in table.signals if entry.differs]
    if off:
        lines.append(f"rows whose printed tau differs from the recomputed one by more than {LIMIT:g} %:")
        lines += ["  " + line for line in columns([(entry.name, f"printed {entry.tau_ns:g} ns",
                                                    f"recomputed {entry.tau:.3f} ns", f"{entry.deviation:+.2f} %")
                                                   for entry in off])]
    else:
        lines.append(f"every printed tau is within {LIMIT:g} % of the recomputed one")
    lines.append("")

    # settling per row
    lines.append("settle time per event (3 tau on x-axis lines, 5 tau on the y-axis column bus)")
    lines.append("")
    rows = [("signal", "tau (ns)", "taus per event", "settle (ns)", *(f"{mode} events" for mode in MODES))]
    for entry in table.signals:
        rows.append((entry.name, f"{entry.tau:.3f}", str(SETTLE[entry.direction]), f"{entry.settle:.2f}",
                     *(str(getattr(entry, mode)) for mode in MODES)))
    lines += columns(rows)
    lines.append("")

    # line time per mode
    lines.append("line time spent settling, events times settle time summed over the rows")
    lines.append("")
    rows = [("mode", "settling (ns)", "paper line time (ns)", "remainder (ns)")]
    for mode in MODES:
        paper = table.paper[f"line_time_{mode}_ns"]
        settling = table.line_time(mode)
        rows.append((mode, f"{settling:.1f}", f"{paper:g}", f"{paper - settling:.1f}"))
    lines += columns(rows)
    lines.append("")
    lines.append("The sums hold settling only. The paper's conventional line time also holds the minimum")
    lines.append(f"TX high period ({table.paper['tx_high_ns']:g} ns) and RST high period "
                 f"({table.paper['rst_high_ns']:g} ns), which are not in the sums.")
    return "\n".join(lines) + "\n"
