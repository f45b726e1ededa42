import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchdeck import parse_figures
from urbane import measure, spice
from urbane.control import (CODES, DRIVES, GATE_RANGE, GROUPS, HIGHEST, LABELS, PIX_RANGE, ControlError, Row,
                            Schedule, Timing, generate, level_at, read_rows, row_label)
from urbane.noise import bench
from urbane.noise.sources import CORNERS, VPIX, read_corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/control"
LINE = 1250.0
BITS = range(len(GROUPS))
SWITCHES = [f"{name}[{bit}]" for name in ("S1", "S2") for bit in BITS]
PARKS = [f"{name}[{bit}]" for name in ("P1", "P2") for bit in BITS]
NETS = SWITCHES + PARKS + ["INIT", "SH", "PIX"]

# each side's input and park lines
SIDES = {"S1": "P1", "S2": "P2"}


def chain(shift, repeat=2):
    codes = [1] * shift + [code for code in (1, 8, 1, 2, 4, 8, 16, 1) for _ in range(repeat)]
    return [Row(code, 2.1, 2.1) for code in codes]


# "odd" writes every change in an odd line, "even" in an even line
ROWS = {"odd": (chain(1), Timing()), "even": (chain(0), Timing()), "every": (chain(0, 1), Timing()),
        "bench": read_rows(ROOT / "benches/gain_rows.toml")[:2]}


def code(rows, number):
    """The code of row `number`, with row 0 and row n + 1 copying their neighbours."""
    return rows[min(max(number, 1), len(rows)) - 1].code


def side(number):
    return "S1" if number % 2 else "S2"


def current(rows, line, name):
    """The code of the row that side `name` samples or transfers in a line."""
    return code(rows, line) if side(line) == name else code(rows, line - 1)


def at(line, ns):
    return (line - 1) * LINE + ns


def levels(gain):
    return tuple(HIGHEST if bit in CODES[gain] else 0.0 for bit in BITS)


def switches(waves, name, time):
    return tuple(level_at(waves[f"{name}[{bit}]"], time) for bit in BITS)


def instants(waves, line):
    """Every breakpoint and line start, and the midpoints between them, where the PWL lines are linear."""
    stop = max(points[-1][0] for points in waves.values())
    times = {time for points in waves.values() for time, _ in points}
    times = sorted(times | {line * count for count in range(int(stop // line) + 1)})
    return times + [(first + second) / 2 for first, second in zip(times, times[1:])]


def edges(points):
    return [(start, end, after > before) for (start, before), (end, after) in zip(points, points[1:])
            if after != before]


def starts(waves, nets, rising=None):
    return sorted(start for net in nets for start, _, up in edges(waves[net]) if rising in (None, up))


def code_gaps(waves):
    """From the end of the S/H fall before each S edge to the S edge's start."""
    falls = [(start, end) for start, end, up in edges(waves["SH"]) if not up]
    gaps = []
    for begin in starts(waves, SWITCHES):
        ends = [end for start, end in falls if start <= begin]
        if ends:
            gaps.append(begin - ends[-1])
    return gaps


def rise_gaps(waves):
    """From the start of the last S edge before each P rise to the P rise."""
    switch_starts = starts(waves, SWITCHES)
    gaps = []
    for rise in starts(waves, PARKS, rising=True):
        before = [begin for begin in switch_starts if begin <= rise]
        if before:
            gaps.append(rise - before[-1])
    return gaps


def fall_gaps(waves):
    """From the start of each P fall to the start of the next INIT fall."""
    inits = starts(waves, ["INIT"], rising=False)
    return [min(init for init in inits if init >= fall) - fall
            for fall in starts(waves, PARKS, rising=False)]


def init_gaps(waves):
    """From the start of each INIT fall to the start of the next S fall."""
    falls = [start for net in SWITCHES for start, _, up in edges(waves[net]) if not up]
    return [min(fall for fall in falls if fall >= start) - start
            for start, _, up in edges(waves["INIT"]) if not up and start <= max(falls)]


def run(rows_file, out, *options):
    command = [sys.executable, "-m", "urbane.control", str(rows_file), "-o", str(out), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("name", ROWS)
def test_park_avoids_the_sides_current_code(name):
    rows, timing = ROWS[name]
    waves = Schedule(rows, timing).waveforms()
    for time in instants(waves, timing.line):
        line = int(time // timing.line) + 1
        for switch, park in SIDES.items():
            for bit in CODES[current(rows, line, switch)]:
                assert level_at(waves[f"{park}[{bit}]"], time) == 0, (name, park, bit, time)


@pytest.mark.parametrize("name", ROWS)
def test_groups_out_of_the_sides_code_parked_in_its_sampling_lines_only(name):
    rows, timing = ROWS[name]
    waves = Schedule(rows, timing).waveforms()
    for line in range(1, len(rows) + 2):
        for switch, park in SIDES.items():
            unused = set(BITS) - CODES[current(rows, line, switch)] if side(line) == switch else set()
            parked = {bit for bit in BITS if level_at(waves[f"{park}[{bit}]"], at(line, 160)) == HIGHEST}
            assert parked == unused, (name, park, line)


# the park edges of a line follow the sampling side's code alone, so a line sampled at x16 has none
@pytest.mark.parametrize("name", ROWS)
def test_park_edges_of_a_line_follow_the_sampling_code_alone(name):
    rows, timing = ROWS[name]
    waves = Schedule(rows, timing).waveforms()
    for line in range(2, len(rows) + 1):
        falling = {net for net in PARKS if level_at(waves[net], at(line, 160)) == HIGHEST}
        expected = {f"{SIDES[side(line)]}[{bit}]" for bit in set(BITS) - CODES[code(rows, line)]}
        assert falling == expected, (name, line)


@pytest.mark.parametrize("name", ROWS)
def test_switch_and_park_of_a_side_never_together(name):
    rows, timing = ROWS[name]
    waves = Schedule(rows, timing).waveforms()
    for time in instants(waves, timing.line):
        for switch, park in SIDES.items():
            for bit in BITS:
                if level_at(waves[f"{park}[{bit}]"], time) > 0:
                    assert level_at(waves[f"{switch}[{bit}]"], time) == 0, (name, park, bit, time)


@pytest.mark.parametrize("name", ROWS)
def test_park_edges_at_20_and_300_ns(name):
    rows, timing = ROWS[name]
    waves = Schedule(rows, timing).waveforms()
    for net in PARKS:
        for start, end, up in edges(waves[net]):
            assert start % timing.line == (20 if up else 300) and end - start == 20, (name, net, start)


# the first x1 row is loaded in an odd line after three x16 rows, in an even line after four
@pytest.mark.parametrize("before", [3, 4], ids=["odd", "even"])
def test_leaving_groups_parked_while_the_side_samples_the_new_code(before):
    rows = [Row(16, 2.1, 2.1)] * before + [Row(1, 2.1, 2.1)] * 4
    waves = Schedule(rows).waveforms()
    first = before + 1
    taking, holding = side(first), side(before)
    leaving = set(BITS) - CODES[1]
    for ns in (40, 160, 300):
        time = at(first, ns)
        assert switches(waves, taking, time) == levels(1), ns
        assert {bit for bit in BITS if level_at(waves[f"{SIDES[taking]}[{bit}]"], time) == HIGHEST} == leaving, ns
        assert all(level_at(waves[f"{SIDES[holding]}[{bit}]"], time) == 0 for bit in BITS), ns

    # the load line before parks neither side, since both still hold x16
    assert all(level_at(waves[net], at(before, 160)) == 0 for net in PARKS)


@pytest.mark.parametrize("name", ROWS)
def test_row_samples_and_transfers_with_one_set(name):
    rows, timing = ROWS[name]
    waves = Schedule(rows, timing).waveforms()
    for number, row in enumerate(rows, 1):
        sampling = switches(waves, side(number), at(number, 200))
        transfer = switches(waves, side(number), at(number + 1, 800))
        assert sampling == transfer == levels(row.code), (name, number)


@pytest.mark.parametrize("name", ["odd", "even", "every"])
def test_code_loads_into_next_sampling_side(name):
    rows, timing = ROWS[name]
    waves = Schedule(rows, timing).waveforms()
    changes = [number for number in range(2, len(rows) + 1) if code(rows, number) != code(rows, number - 1)]
    assert changes
    for number in changes:
        loading, holding = side(number), side(number - 1)
        moving = CODES[code(rows, number - 2)] ^ CODES[code(rows, number)]

        # loading side
        assert switches(waves, loading, at(number - 1, 1210)) == levels(code(rows, number - 2))
        during = switches(waves, loading, at(number - 1, 1230))
        assert [0 < level < HIGHEST for level in during] == [bit in moving for bit in BITS], (name, number)
        assert switches(waves, loading, at(number, 10)) == levels(code(rows, number))

        # holding side
        assert switches(waves, holding, at(number - 1, 1230)) == switches(waves, holding, at(number - 1, 1210))
        assert switches(waves, holding, at(number, 1100)) == levels(code(rows, number - 1)), (name, number)


@pytest.mark.parametrize("name", ["odd", "even", "every"])
@pytest.mark.parametrize("timing", [Timing(), Timing().stretched(100.0), Timing(park_rise=40.0, park_fall=280.0)])
def test_limits_on_waveforms(name, timing):
    waves = Schedule(ROWS[name][0], timing).waveforms()
    assert min(code_gaps(waves)) >= 20
    assert min(rise_gaps(waves)) >= 50
    assert min(fall_gaps(waves)) >= 60
    assert min(init_gaps(waves)) >= 0
    for init in starts(waves, ["INIT"], rising=False):
        assert all(level_at(waves[net], init) == 0 for net in PARKS)


@pytest.mark.parametrize("timing, measure, limit", [
    (Timing(), code_gaps, 20),
    (Timing(hold_fall=1179.0, code_load=1219.0), code_gaps, 20),
    (Timing(), rise_gaps, 50),
    (Timing(park_rise=19.0, hold_fall=1179.0, code_load=1219.0), rise_gaps, 50),
    (Timing(), fall_gaps, 60),
    (Timing(park_fall=299.0, init_fall=359.0), fall_gaps, 60),
    (Timing(), init_gaps, 20),
    (Timing(init_fall=380.0), init_gaps, 0),
])
def test_timing_exactly_at_limit_accepted(timing, measure, limit):
    waves = Schedule(ROWS["every"][0], timing).waveforms()
    assert min(measure(waves)) == limit


@pytest.mark.parametrize("change, message", [
    ({"code_load": 1219.0}, "code load starts 19 ns after S/H has fallen"),
    ({"park_rise": 19.0}, "P rises 49 ns after the code load"),
    ({"park_fall": 301.0}, "P falls 59 ns before INIT"),
    ({"bus_signal": 419.0}, "bus moves 19 ns after the sampling switches"),
    ({"read_reset": 579.0}, "R is read 179 ns after the sampling switches are off"),
    ({"init_fall": 381.0}, "init_fall (381.0 ns) comes after sample_fall (380.0 ns)"),
])
def test_timing_past_limit_refused(change, message):
    with pytest.raises(ControlError, match=re.escape(message)):
        Schedule(ROWS["every"][0], Timing(**change))


@pytest.mark.parametrize("change", [{}, {"init_fall": 380.0},
                                    {"read_reset": 580.0, "transfer_rise": 580.0}])
def test_init_and_reset_reading_exactly_at_their_limits_accepted(change):
    Schedule(ROWS["every"][0], Timing(**change))


@pytest.mark.parametrize("name", ["odd", "even", "every"])
def test_r_read_180_ns_after_the_sampling_side_is_off(name):
    rows, timing = ROWS[name]
    schedule = Schedule(rows, timing)
    waves = schedule.waveforms()
    for row in schedule.readings():
        line = row["read_reset_ns"] - timing.read_reset
        sampling = side(row["row"] + 1)
        ends = [end for net in (f"{sampling}[{bit}]" for bit in BITS)
                for _, end, up in edges(waves[net]) if not up and line <= end < row["read_reset_ns"]]
        assert ends and row["read_reset_ns"] - max(ends) >= 180, row["row"]
        assert level_at(waves["INIT"], line + timing.sample_fall) == 0, row["row"]


BAD = [
    ("unknown_code", 2, "'x3'"),
    ("bare_number", 3, "'8'"),
    ("not_toml", None, "TOML"),
    ("three_fields", 2, "[code, reset, signal, label]"),
    ("string_level", 1, "levels must be numbers"),
    ("empty_rows", None, "non-empty"),
    ("unknown_key", None, "gain"),
    ("missing", None, "no such row file"),
    ("bad_drive", None, "drive must be"),
    ("negative_widen", None, "widen_ns must be"),
    ("bogus_label", 2, "no bench reads the label 'bogus'"),
    ("blank_label", 1, "no bench reads the label ''"),
]


@pytest.mark.parametrize("case, number, word", BAD)
def test_bad_rows_refused(case, number, word):
    path = CASES / f"{case}.toml"
    with pytest.raises(ControlError) as error:
        read_rows(path)
    message = str(error.value)
    assert str(path) in message and word in message
    if number:
        assert f"row {number}" in message


@pytest.mark.parametrize("case, number, word", BAD)
def test_bad_rows_fail_the_command(case, number, word, tmp_path):
    result = run(CASES / f"{case}.toml", tmp_path / "out")
    assert result.returncode == 1
    assert "error" in result.stderr and word in result.stderr
    assert not (tmp_path / "out.spice").exists() and not (tmp_path / "out.json").exists()


def test_command_writes_sources_and_readings(tmp_path):
    result = run(CASES / "good.toml", tmp_path / "out")
    assert result.returncode == 0, result.stderr

    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert "generated by python -m urbane.control" in lines[0]
    sources = [line for line in lines if " pwl(" in line]
    assert len(sources) == len(NETS)
    for net in NETS:
        assert len([line for line in sources if line.split()[1] == net]) == 1, net

    readings = json.loads((tmp_path / "out.json").read_text())
    assert [row["row"] for row in readings["rows"]] == [1, 2, 3, 4, 5]
    assert [row["code"] for row in readings["rows"]] == [1, 8, 8, 16, 16]


@pytest.mark.parametrize("gain", CODES)
def test_steady_code_keeps_switches_at_line_boundary(gain):
    rows = [Row(gain, 2.1, 2.1)] * 6
    waves = Schedule(rows).waveforms()
    for line in range(1, len(rows) + 1):
        for net in SWITCHES:
            seen = {level_at(waves[net], at(line, 1200 + ns)) for ns in range(71)}
            assert len(seen) == 1, (gain, line, net)


# reset window and the stand-in's gate

def test_reset_window_is_the_operation_tables():
    assert Timing().reset_window() == 390.0
    assert Timing().stretched(3000).reset_window() == 390.0


def test_widened_line_keeps_every_rule_and_moves_only_the_reset_window():
    widened = Timing().widened(250).check()
    assert widened.reset_window() == 640.0
    assert widened.line == 1500.0
    assert (widened.park_rise, widened.hold_rise) == (20.0, 150.0)
    assert widened.bus_signal - widened.sample_fall == Timing().bus_signal - Timing().sample_fall
    assert widened.sample_fall - widened.init_fall == Timing().sample_fall - Timing().init_fall == 20.0
    assert widened.line - widened.code_load == Timing().line - Timing().code_load


def test_gate_rows_drive_fd_and_leave_pix_alone(tmp_path):
    result = run(CASES / "standin_gate.toml", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    nets = [line.split()[1] for line in (tmp_path / "out.spice").read_text().splitlines() if " pwl(" in line]
    assert "FD" in nets and "PIX" not in nets
    readings = json.loads((tmp_path / "out.json").read_text())
    assert readings["drive"] == "FD"
    assert readings["reset_window_ns"] == 490.0
    assert readings["line_ns"] == 1350.0


def test_unknown_drive_is_refused():
    with pytest.raises(ControlError, match="can drive PIX or FD"):
        Schedule([Row(8, 2.1, 2.1)], drive="VPIX")


def test_widen_option_takes_the_files_place(tmp_path):
    result = run(CASES / "standin_gate.toml", tmp_path / "out", "--widen", "40")
    assert result.returncode == 0, result.stderr
    assert json.loads((tmp_path / "out.json").read_text())["reset_window_ns"] == 430.0


@pytest.mark.parametrize("value", ["-5", "nan", "inf"])
def test_bad_widen_option_fails(tmp_path, value):
    result = run(CASES / "standin_gate.toml", tmp_path / "out", "--widen", value)
    assert result.returncode != 0 and "widening must be" in result.stderr
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("field", ["reset", "signal"])
@pytest.mark.parametrize("drive, level, allowed", [
    ("PIX", 0.8, True), ("PIX", 0.79, False), ("PIX", 2.2, True), ("PIX", 2.21, False), ("PIX", 0.2, False),
    ("PIX", 2.6, False), ("PIX", math.nan, False), ("FD", 2.08, True), ("FD", 2.07, False), ("FD", 3.59, True),
    ("FD", 3.6, False), ("FD", 3.7, False), ("FD", -0.01, False)])
def test_levels_are_held_to_the_driven_nets_range(drive, level, allowed, field):
    middle = sum(DRIVES[drive]) / 2
    rows = [Row(8, middle, middle), Row(8, **{"reset": middle, "signal": middle, field: level})]
    if allowed:
        Schedule(rows, drive=drive)
    else:
        with pytest.raises(ControlError, match=f"row 2: {field} level .* of {drive} is outside"):
            Schedule(rows, drive=drive)


OUTSIDE = [
    ("pix_low", 2, "signal level 0.79 of PIX is outside 0.8 V to 2.2 V"),
    ("pix_high", 3, "reset level 2.21 of PIX is outside 0.8 V to 2.2 V"),
    ("gate_low", 2, "signal level 2.07 of FD is outside 2.08 V to 3.59 V"),
    ("gate_high", 1, "reset level 3.6 of FD is outside 2.08 V to 3.59 V"),
]


@pytest.mark.parametrize("case, number, words", OUTSIDE)
def test_levels_outside_the_driven_net_fail_the_command(case, number, words, tmp_path):
    path = CASES / f"{case}.toml"
    result = run(path, tmp_path / "out")
    assert result.returncode == 1
    assert f"{path}: row {number}: {words}" in result.stderr
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("case", ["pix_ends", "gate_ends"])
def test_levels_at_the_ends_of_the_driven_net_pass(case, tmp_path):
    result = run(CASES / f"{case}.toml", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.spice").is_file() and (tmp_path / "out.json").is_file()


def standin_bus(corner, gates, folder):
    """The bus level that the stand-in settles to at each gate level, at one corner."""
    deck = [f"* stand-in bus at {corner.name}", *corner.lines(), f".include {ROOT / 'benches/pixel_standin.spice'}",
            f"vpix vpix 0 {VPIX:g}"]
    for index, gate in enumerate(gates):
        deck += [f"vgate{index} gate{index} 0 {gate:g}", f"x{index} gate{index} vpix bus{index} 0 pixel_standin"]
    deck += [".control", "op", *(f"let bus{index} = v(bus{index})" for index in range(len(gates))),
             "print " + " ".join(f"bus{index}" for index in range(len(gates))), ".endc", ".end"]
    figures = parse_figures(spice.run("\n".join(deck) + "\n", folder, name=f"{corner.name}.sp"))
    return [figures[f"bus{index}"][0] for index in range(len(gates))]


def test_gate_range_holds_the_bus_within_pix_at_every_corner(tmp_path):
    low, high = GATE_RANGE
    buses = {name: standin_bus(read_corner(name, ROOT / "signoff/pga.limits.toml"), (low, high, low - 0.01,
                                                                                       high + 0.01), tmp_path)
             for name in CORNERS}
    for name, (bottom, top, _, _) in buses.items():
        assert PIX_RANGE[0] <= bottom < top <= PIX_RANGE[1], (name, bottom, top)

    # 10 mV further out, the bus leaves PIX's range at some corner
    assert min(under for _, _, under, _ in buses.values()) < PIX_RANGE[0]
    assert max(over for _, _, _, over in buses.values()) > PIX_RANGE[1]


# row labels

@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*_rows.toml")), ids=lambda path: path.stem)
def test_every_committed_row_file_passes(path, tmp_path):
    generate(path, tmp_path / "out")
    readings = json.loads((tmp_path / "out.json").read_text())
    assert {row["label"] for row in readings["rows"]} <= LABELS


def test_every_allowed_label_but_fill_and_supply_has_a_reader():
    read = {measure.DARK, measure.BRIGHT, measure.DARK1, measure.DARK2, measure.CHAIN, measure.SETTLE,
            measure.SWEEP, *measure.CARRY, bench.NOISE}
    assert read <= LABELS
    assert LABELS - read == {"fill", "supply"}


def test_reader_label_outside_the_set_is_refused():
    assert row_label("dark") == "dark"
    with pytest.raises(ControlError, match="'bogus'"):
        row_label("bogus")
