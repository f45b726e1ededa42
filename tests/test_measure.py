import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from urbane import measure
from urbane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases/measure"
CHAIN = (1, 8, 1, 2, 4, 8, 16, 1, 8, 1, 2, 4, 8, 16, 1)


def row(number, label, code, sr, reset=2.1, signal=2.1):
    return {"row": number, "label": label, "side": "a" if number % 2 else "b", "code": code,
            "reset": reset, "signal": signal, "sr": sr}


# wave and readings files

def test_good_wave_file_gives_time_in_ns():
    waves = measure.read_waves(CASES / "good.data")
    assert sorted(waves) == ["time", "v(out)", "v(sho)"]
    assert waves["time"] == pytest.approx([0.0, 1.0, 2.0])
    assert waves["v(out)"] == pytest.approx([0.5, 0.6, 0.7])
    assert waves["v(sho)"] == pytest.approx([1.0, 1.1, 1.2])


@pytest.mark.parametrize("case", ["absent", "empty", "no_time", "word", "columns", "nan", "inf", "backwards",
                                  "one_point"])
def test_bad_wave_file_fails_with_its_name(case):
    path = CASES / f"{case}.data"
    with pytest.raises(MeasureError, match=re.escape(path.name)):
        measure.read_waves(path)


def test_good_readings_file_gives_its_rows():
    rows = measure.read_readings(CASES / "good.json")
    assert [(entry["row"], entry["label"], entry["code"]) for entry in rows] == [(1, "dark", 8)]


@pytest.mark.parametrize("case", [
    "absent", "not_json", "no_rows", "no_transfer",
    "binary",
])
def test_bad_readings_file_fails_with_its_name(case):
    path = CASES / f"{case}.json"
    with pytest.raises(MeasureError, match=re.escape(path.name)):
        measure.read_readings(path)


# worst

@pytest.mark.parametrize("values, expected", [([-2, 1], -2), ([1, -2], -2), ([2, -1], 2), ([-1, 2], 2)])
def test_worst_is_the_larger_magnitude_in_either_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


# gain error and dark level

def gain_rows(factor=1.0, dark=(0.0, 0.0), sense=1.0):
    """Dark and bright rows on both sides at every gain, with S - R = dark + factor * gain * (reset - signal)."""
    rows = []
    for gain in measure.GAINS:
        for label, signal in (("dark", 2.1), ("bright", 2.1 - 1 / gain)):
            for offset in dark:
                sr = sense * (offset + factor * gain * (2.1 - signal))
                rows.append(row(len(rows) + 1, label, gain, sr, signal=signal))
    return rows


@pytest.mark.parametrize("factor, sense, expected", [(1.0, 1.0, 0.0), (1.05, 1.0, 5.0), (0.95, 1.0, -5.0),
                                                     (2.0, 1.0, 100.0), (1.0, -1.0, -200.0)])
def test_gain_error(factor, sense, expected):
    figures = measure.gain_figures(gain_rows(factor, (-0.02, 0.01), sense))
    for gain in measure.GAINS:
        assert figures[f"error_x{gain}_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("dark, expected", [((-0.030, -0.010), -30.0), ((-0.010, -0.030), -30.0),
                                            ((0.020, -0.025), -25.0), ((-0.025, 0.020), -25.0)])
def test_dark_level_is_the_worse_side(dark, expected):
    figures = measure.gain_figures(gain_rows(dark=dark))
    for gain in measure.GAINS:
        assert figures[f"dark_x{gain}_mv"] == pytest.approx(expected)
        assert figures[f"error_x{gain}_pct"] == pytest.approx(0.0, abs=1e-6)


def test_side_with_more_rows_carries_no_offset_into_the_gain():
    rows = []
    for gain in measure.GAINS:
        for side, offset, brights in (("a", -0.030, 1), ("b", -0.010, 3)):
            for label, signal, count in (("dark", 2.1, 1), ("bright", 2.1 - 1 / gain, brights)):
                for _ in range(count):
                    entry = row(len(rows) + 1, label, gain, offset + gain * (2.1 - signal), signal=signal)
                    rows.append({**entry, "side": side})
    figures = measure.gain_figures(rows)
    for gain in measure.GAINS:
        assert figures[f"error_x{gain}_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("dropped, message", [(("bright", None), "x4 needs a dark and a bright row on side a"),
                                              (("dark", None), "x4 needs a dark and a bright row on side a"),
                                              (("bright", "b"), "x4 needs a dark and a bright row on side b"),
                                              (("dark", "a"), "x4 needs a dark and a bright row on side a")])
def test_gain_lacking_rows_fails(dropped, message):
    label, side = dropped
    rows = [entry for entry in gain_rows()
            if not (entry["code"] == 4 and entry["label"] == label and side in (None, entry["side"]))]
    with pytest.raises(MeasureError, match=message):
        measure.gain_figures(rows)


def padded(rows):
    """The rows with a fill row of the same code before and after each run of dark rows, as a reference needs.

    The fill rows carry number 0, so the other rows keep their numbers and sides.
    """
    out = []
    for index, entry in enumerate(rows):
        before = rows[index - 1] if index else None
        after = rows[index + 1] if index + 1 < len(rows) else None
        if entry["label"] == "dark" and (before is None or before["code"] != entry["code"]):
            out.append(row(0, "fill", entry["code"], 0.0))
        out.append(entry)
        if entry["label"] == "dark" and (after is None or after["code"] != entry["code"]):
            out.append(row(0, "fill", entry["code"], 0.0))
    return out


def numbered(rows, number):
    return next(entry for entry in rows if entry["row"] == number)


# carry-over

def carry_rows(dark1, dark2, mode="range"):
    """Reference dark rows at x8, then a bright row and two dark rows from an odd and an even line.

    dark1 and dark2 are (odd, even) shifts in % of the step, which is 1 V from the odd line and 0.5 V from
    the even one.
    """
    reference = {"a": -0.02, "b": -0.01}
    rows = [row(1, "dark", 8, reference["a"]), row(2, "dark", 8, reference["b"])]
    for parity, step in ((0, 1.0), (1, 0.5)):
        number = len(rows) + 1
        bright = row(number, f"carry_{mode}", 8, 0.0, signal=1.95)
        bright["sr"] = reference[bright["side"]] + step
        rows.append(bright)
        for offset, label, shifts in ((1, "dark1", dark1), (2, "dark2", dark2)):
            dark = row(number + offset, label, 8, 0.0)
            dark["sr"] = reference[dark["side"]] + shifts[parity] / 100 * step
            rows.append(dark)
    return padded(rows)


@pytest.mark.parametrize("dark1, expected", [((0.2, -0.4), -0.4), ((-0.4, 0.2), -0.4),
                                             ((0.3, -0.1), 0.3), ((-0.1, 0.3), 0.3)])
def test_carry_is_the_worse_parity_in_percent_of_the_step(dark1, expected):
    figures, cases = measure.carry_figures(carry_rows(dark1, (0.05, -0.03)))
    assert figures["carry_x8_range_dark1_pct"] == pytest.approx(expected)
    assert figures["carry_x8_range_dark2_pct"] == pytest.approx(0.05)
    assert cases["carry_x8_range_dark1_odd_pct"] == pytest.approx(dark1[0])
    assert cases["carry_x8_range_dark1_even_pct"] == pytest.approx(dark1[1])


def test_clipped_carry_has_its_own_figures():
    figures, _ = measure.carry_figures(carry_rows((0.1, 0.2), (0.0, 0.0), mode="clip"))
    assert sorted(figures) == ["carry_x8_clip_dark1_pct", "carry_x8_clip_dark2_pct"]
    assert figures["carry_x8_clip_dark1_pct"] == pytest.approx(0.2)


def test_carry_without_its_dark_rows_fails():
    with pytest.raises(MeasureError, match="needs rows dark1 and dark2"):
        measure.carry_figures(carry_rows((0.0, 0.0), (0.0, 0.0))[:-1])

    rows = carry_rows((0.0, 0.0), (0.0, 0.0))
    numbered(rows, 4)["label"], numbered(rows, 5)["label"] = "dark2", "dark1"
    with pytest.raises(MeasureError, match="needs rows dark1 and dark2"):
        measure.carry_figures(rows)


def test_carry_dark_row_at_other_levels_fails():
    rows = carry_rows((0.0, 0.0), (0.0, 0.0))
    numbered(rows, 4)["signal"] = 2.0
    with pytest.raises(MeasureError, match="row 4 has other levels"):
        measure.carry_figures(rows)


def test_unknown_carry_mode_fails():
    with pytest.raises(MeasureError, match="unknown carry-over mode 'foo'"):
        measure.carry_figures(carry_rows((0.0, 0.0), (0.0, 0.0), mode="foo"))


# gain changes

def chain_rows(codes=CHAIN, shifts=None):
    """Dark rows at every gain, then three chain rows a code, each at its dark level plus shifts[number] in mV."""
    shifts = shifts or {}
    level = lambda number, code: (1 if number % 2 else -1) * 1e-3 * code
    rows = []
    for code in measure.GAINS:
        for _ in range(2):
            rows.append(row(len(rows) + 1, "dark", code, level(len(rows) + 1, code)))
    for code in codes:
        for _ in range(3):
            number = len(rows) + 1
            rows.append(row(number, "chain", code, level(number, code) + 1e-3 * shifts.get(number, 0.0)))
    return padded(rows)


# x4 to x8 is made at rows 25, 26, 27 from an even line and at rows 46, 47, 48 from an odd one
@pytest.mark.parametrize("first, second", [((25, "last_even"), (48, "second_odd")),
                                           ((27, "second_even"), (46, "last_odd")),
                                           ((26, "first_even"), (47, "first_odd"))])
@pytest.mark.parametrize("values", [(0.4, -0.7), (-0.7, 0.4)])
def test_change_is_the_worst_row_over_both_parities(first, second, values):
    shifts = {first[0]: values[0], second[0]: values[1]}
    figures, cases = measure.change_figures(chain_rows(shifts=shifts))
    assert figures["change_x4_x8_mv"] == pytest.approx(-0.7)
    assert cases[f"change_x4_x8_{first[1]}_mv"] == pytest.approx(values[0])
    assert cases[f"change_x4_x8_{second[1]}_mv"] == pytest.approx(values[1])
    for old, new in measure.CHANGES[:2] + measure.CHANGES[3:]:
        assert figures[f"change_x{old}_x{new}_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("codes, missing", [(CHAIN[:7], "x16 to x1"), ((1, 8, 1, 4, 8, 16, 1), "x1 to x2")])
def test_chain_missing_a_change_fails_naming_it(codes, missing):
    with pytest.raises(MeasureError, match=f"no change {missing}$"):
        measure.change_figures(chain_rows(codes))


def test_change_without_a_second_row_fails():
    with pytest.raises(MeasureError, match="second chain row at the new code"):
        measure.change_figures(chain_rows()[:-2])


# settling

def step_waves(tau, start=100.0, stop=3200.0, falling=False):
    time = np.arange(0.0, stop + 0.25, 0.5)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return {"time": time, "v(out)": 1 - rise if falling else rise}


def test_settle_time_matches_the_hand_calculation():
    assert measure.settle_time(step_waves(40.0), 100.0) == pytest.approx(40.0 * math.log(100), rel=0.01)


def test_settle_time_doubles_with_tau():
    ratio = measure.settle_time(step_waves(80.0), 100.0) / measure.settle_time(step_waves(40.0), 100.0)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_falling_step_settles_as_a_rising_one():
    rising = measure.settle_time(step_waves(40.0), 100.0)
    assert measure.settle_time(step_waves(40.0, falling=True), 100.0) == pytest.approx(rising, rel=1e-3)


@pytest.mark.parametrize("bump, moved", [(0.0105, True), (-0.0105, True), (0.0095, False), (-0.0095, False)])
def test_bump_past_the_band_moves_the_settle_time(bump, moved):
    waves = step_waves(40.0)
    waves["v(out)"][(waves["time"] >= 1600.0) & (waves["time"] <= 1602.0)] += bump
    result = measure.settle_time(waves, 100.0)
    if moved:
        assert 1502.0 < result < 1502.5
    else:
        assert result == pytest.approx(40.0 * math.log(100), rel=0.01)


def test_out_that_never_leaves_the_band_fails():
    waves = {"time": np.arange(0.0, 3200.0, 0.5), "v(out)": np.full(6400, 0.9)}
    with pytest.raises(MeasureError, match="never left"):
        measure.settle_time(waves, 100.0)


def test_run_too_short_for_the_settle_time_fails():
    with pytest.raises(MeasureError, match="must cover 100 to 3100 ns"):
        measure.settle_time(step_waves(40.0, stop=3099.0), 100.0)


def settle_readings(*labels, read_signal=3180.0):
    return [{"row": number, "label": label, "code": 8, "transfer_ns": 100.0, "read_signal_ns": read_signal}
            for number, label in enumerate(labels, 1)]


def test_settle_figures_of_one_row():
    figures = measure.settle_figures(step_waves(40.0), settle_readings("fill", "settle"))
    assert figures["settle_x8_ns"] == pytest.approx(40.0 * math.log(100), rel=0.01)
    assert figures["settle_x8_step_v"] == pytest.approx(1.0)


@pytest.mark.parametrize("read_signal, fits", [(3100.0, True), (3099.0, False)])
def test_final_value_must_come_before_the_s_reading(read_signal, fits):
    readings = settle_readings("settle", read_signal=read_signal)
    if fits:
        assert "settle_x8_ns" in measure.settle_figures(step_waves(40.0), readings)
    else:
        with pytest.raises(MeasureError, match="must stretch the amplify phase"):
            measure.settle_figures(step_waves(40.0), readings)


def test_two_settle_rows_at_one_code_fail():
    with pytest.raises(MeasureError, match="two settle rows at x8"):
        measure.settle_figures(step_waves(40.0), settle_readings("settle", "settle"))


def test_no_settle_row_fails():
    with pytest.raises(MeasureError, match="no row is labelled settle"):
        measure.settle_figures(step_waves(40.0), settle_readings("fill", "dark"))


# command line

@pytest.mark.parametrize("case", ["absent", "word"])
def test_command_fails_on_a_bad_wave_file(case):
    command = [sys.executable, "-m", "urbane.measure", "gain", "--waves", str(CASES / f"{case}.data"),
               "--readings", str(CASES / "good.json")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "error" in result.stderr and f"{case}.data" in result.stderr


# odd/even mismatch

def mismatch_rows(factor_a, factor_b, dark=(-0.02, 0.01)):
    """Dark and bright rows on both sides at every gain, each side's S - R = dark + factor * gain * step."""
    rows = []
    for gain in measure.GAINS:
        for label, signal in (("dark", 2.1), ("bright", 2.1 - 1 / gain)):
            for offset, factor in zip(dark, (factor_a, factor_b)):
                sr = offset + factor * gain * (2.1 - signal)
                rows.append(row(len(rows) + 1, label, gain, sr, signal=signal))
    return rows


@pytest.mark.parametrize("factor_a, factor_b, expected", [(1.0, 1.0, 0.0), (1.0, 1.01, 1.0), (0.99, 1.0, 1.0101),
                                                           (1.01, 1.0, -0.9901), (1.0, 0.5, -50.0)])
def test_mismatch_is_b_against_a(factor_a, factor_b, expected):
    figures = measure.mismatch_figures(mismatch_rows(factor_a, factor_b))
    for gain in measure.GAINS:
        assert figures[f"ab_x{gain}_pct"] == pytest.approx(expected, abs=1e-4)
        assert figures[f"error_a_x{gain}_pct"] == pytest.approx(100 * (factor_a - 1), abs=1e-6)


def test_mismatch_drops_the_sides_offsets():
    figures = measure.mismatch_figures(mismatch_rows(1.0, 1.0, dark=(-0.040, 0.030)))
    assert all(abs(figures[f"ab_x{gain}_pct"]) < 1e-9 for gain in measure.GAINS)


def test_mismatch_of_an_inverted_side_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.mismatch_figures(mismatch_rows(1.0, -1.0))


def test_mismatch_lacking_a_side_fails():
    rows = [entry for entry in mismatch_rows(1.0, 1.0) if not (entry["code"] == 16 and entry["side"] == "b")]
    with pytest.raises(MeasureError, match="x16 needs a dark and a bright row on side b"):
        measure.mismatch_figures(rows)


# output range

SWEEP = np.linspace(0.0, 0.95, 39)


def bent(tail, where="high", points=1):
    """A straight x2 transfer whose last (or first) points are moved by tail V."""
    outputs = 1.45 + 2 * SWEEP
    if where == "high":
        outputs[-points:] += tail
    else:
        outputs[:points] += tail
    return outputs


def deviation(inputs, outputs):
    slope, offset = np.polyfit(inputs, outputs, 1)
    return np.max(np.abs(outputs - (slope * inputs + offset))) / (outputs.max() - outputs.min())


def tail_at(fraction, where):
    """The tail that puts the whole sweep's worst point exactly fraction of its span off its line."""
    low, high = 0.0, 0.2
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if deviation(SWEEP, bent(-middle, where)) < fraction else (low, middle)
    return -(low + high) / 2


def test_straight_transfer_gives_the_whole_sweep():
    span, first, last = measure.linear_span(SWEEP, 1.45 + 2 * SWEEP)
    assert (first, last) == (0, len(SWEEP) - 1)
    assert span == pytest.approx(1.9)


@pytest.mark.parametrize("where", ["high", "low"])
def test_bend_just_past_the_tolerance_loses_that_end(where):
    inside = tail_at(0.00499, where)
    outside = tail_at(0.00501, where)
    assert measure.linear_span(SWEEP, bent(inside, where))[1:] == (0, len(SWEEP) - 1)
    first, last = measure.linear_span(SWEEP, bent(outside, where))[1:]
    assert (first, last) == ((0, len(SWEEP) - 2) if where == "high" else (1, len(SWEEP) - 1))


@pytest.mark.parametrize("low_share, high_share, kept", [(1.5, 0.7, (1, 38)), (0.7, 1.5, (0, 37))],
                         ids=["low_end_worse", "high_end_worse"])
def test_unequal_ends_cut_the_worse_one(low_share, high_share, kept):
    limit = tail_at(0.005, "high")
    outputs = bent(low_share * limit, "low") + bent(high_share * limit, "high") - (1.45 + 2 * SWEEP)
    assert deviation(SWEEP, outputs) > 0.005
    span, first, last = measure.linear_span(SWEEP, outputs)
    assert (first, last) == kept
    assert span == pytest.approx(outputs[last] - outputs[first])


def test_compressed_top_is_cut_where_it_bends():
    outputs = np.minimum(1.45 + 2 * SWEEP, 2.8)
    span, first, last = measure.linear_span(SWEEP, outputs)
    assert first == 0
    assert outputs[last] <= 2.8 and span > 1.2


@pytest.mark.parametrize("inputs, outputs, message", [
    ([], [], "too short"),
    ([0.0, 0.1], [1.45, 1.65], "too short"),
    ([0.0, 0.1, 0.2], [1.45, float("nan"), 1.85], "not a number"),
    ([0.0, 0.1, 0.2], [1.45, 1.65], "one output for every input"),
    ([0.0, 0.2, 0.1, 0.3], [1.45, 1.85, 1.65, 2.05], "rise or fall"),
    ([0.0, 0.1, 0.2], [1.45, 1.45, 1.45], "no 3 neighbouring points"),
])
def test_bad_sweep_fails(inputs, outputs, message):
    with pytest.raises(MeasureError, match=message):
        measure.linear_span(inputs, outputs)


def range_rows(outputs):
    return [{**row(number, "sweep", 2, 0.0, signal=2.1 - step), "s": level}
            for number, (step, level) in enumerate(zip(SWEEP, outputs), 1)]


def test_range_figures_report_the_span_and_its_ends():
    figures = measure.range_figures(range_rows(np.minimum(1.45 + 2 * SWEEP, 2.8)))
    assert figures["low_v"] == pytest.approx(1.45)
    assert figures["span_v"] == pytest.approx(figures["high_v"] - figures["low_v"])
    assert figures["sweep_points"] == 39


def test_range_of_too_few_steps_fails():
    with pytest.raises(MeasureError, match="25 steps need 26"):
        measure.range_figures(range_rows(1.45 + 2 * SWEEP)[:25])


def test_range_of_mixed_codes_fails():
    rows = range_rows(1.45 + 2 * SWEEP)
    rows[3]["code"] = 4
    with pytest.raises(MeasureError, match="mix the codes"):
        measure.range_figures(rows)


# pixel stand-in

def follower(gate):
    """A made-up settled transfer of the stand-in: the bus 0.85 V a volt of gate, 1.0 V below it at 2.1 V."""
    return 0.85 * (gate - 3.54) + 2.1


LEVELS = (np.linspace(1.9, 3.7, 181), follower(np.linspace(1.9, 3.7, 181)))


def pixel_rows(factor=1.0, dark2=0.0, clip=1.3):
    """Dark and full-scale rows at x1 and x8 and one carry-over case a parity, on gate levels.

    S - R is factor times the ideal gain times the bus step, clipped at clip V, and the second dark
    row after each carry-over row is shifted by dark2 % of 8 times its bus step.
    """
    reset = 3.54
    rows = []
    def add(label, code, gate, sr=None):
        number = len(rows) + 1
        step = follower(reset) - follower(gate)
        rows.append(row(number, label, code, min(factor * code * step, clip) if sr is None else sr,
                        reset=reset, signal=gate))
    for code, gate in ((1, reset - 1.2 / 0.85), (8, reset - 0.15 / 0.85)):
        for label, level in (("dark", reset), ("dark", reset), ("bright", gate), ("bright", gate)):
            add(label, code, level)
    bright = reset - 1.2 / 0.85
    for _ in range(2):
        add("carry_clip", 8, bright)
        add("dark1", 8, reset)
        add("dark2", 8, reset, sr=dark2 / 100 * 8 * 1.2)
    return padded(rows)


@pytest.mark.parametrize("factor, expected", [(1.0, 0.0), (1.02, 2.0), (0.5, -50.0)])
def test_pixel_gain_is_against_the_settled_bus_step(factor, expected):
    figures = measure.pixel_figures(pixel_rows(factor), LEVELS)
    assert figures["error_x1_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["error_x8_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["bus_step_x1_v"] == pytest.approx(1.2)
    assert figures["bus_step_x8_v"] == pytest.approx(0.15)


@pytest.mark.parametrize("dark2", [-0.31, 0.12])
def test_pixel_carry_is_in_percent_of_the_unclipped_step(dark2):
    figures = measure.pixel_figures(pixel_rows(dark2=dark2), LEVELS)
    assert figures["carry_x8_clip_dark2_pct"] == pytest.approx(dark2)
    assert figures["carry_x8_clip_dark1_pct"] == pytest.approx(0.0, abs=1e-9)

    # against the clipped 1.3 V that OUT moved, the same shift reads 9.6 / 1.3 times larger
    output, _ = measure.carry_figures(pixel_rows(dark2=dark2))
    assert output["carry_x8_clip_dark2_pct"] == pytest.approx(dark2 * 9.6 / 1.3)


def test_unknown_carry_reference_fails():
    with pytest.raises(MeasureError, match="output or the input"):
        measure.carry_figures(pixel_rows(), "bus")


def test_good_levels_file():
    gates, buses = measure.read_levels(CASES / "levels_good.data")
    assert measure.bus_level((gates, buses), 2.2) == pytest.approx(0.95)


@pytest.mark.parametrize("case, words", [("levels_falling", "must rise"), ("levels_columns", "one bus level"),
                                         ("levels_nan", "not finite"), ("levels_absent", "no such file")])
def test_bad_levels_file_fails(case, words):
    with pytest.raises(MeasureError, match=words):
        measure.read_levels(CASES / f"{case}.data")


@pytest.mark.parametrize("gate", [1.89, 3.71])
def test_gate_level_outside_the_sweep_fails(gate):
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.bus_level(LEVELS, gate)


def test_pixel_without_carry_rows_fails():
    rows = [entry for entry in pixel_rows() if not entry["label"].startswith(("carry", "dark1", "dark2"))]
    with pytest.raises(MeasureError, match="no bright row of carry-over"):
        measure.pixel_figures(rows, LEVELS)


# a dark reference next to a code change carries that change's error, so the change rows refuse it

def test_reference_with_its_own_code_on_both_sides_is_accepted():
    rows = chain_rows()
    figures, _ = measure.change_figures(rows)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in figures.values())


@pytest.mark.parametrize("where", ["before", "after"])
def test_reference_next_to_another_code_is_refused(where):
    rows = chain_rows()
    index = next(i for i, entry in enumerate(rows) if entry["label"] == "dark" and entry["code"] == 8)
    neighbour = index - 1 if where == "before" else index + 2
    rows[neighbour] = {**rows[neighbour], "code": 4}
    with pytest.raises(MeasureError, match="a dark reference needs a row at x8 before and after it"):
        measure.change_figures(rows)
