import numpy as np
import pytest

from urbane.control import Timing
from urbane.measure import MeasureError
from urbane.study import float_settle

LINE = Timing().line
LATE = float_settle.late_after_reset()


def readings(codes):
    """One dark row on side a per code, each with the fill row before it, in consecutive lines."""
    rows = []
    for index, code in enumerate(codes):
        number = 2 * index + 1
        for row, label, side in ((number, "dark", "a"), (number + 1, "fill", "b")):
            transfer = row * LINE
            rows.append({"row": row, "label": label, "side": side, "code": code, "reset": 2.1, "signal": 2.1,
                         "transfer_ns": transfer + 600, "read_reset_ns": transfer + Timing().read_reset,
                         "read_signal_ns": transfer + 1240})
    return rows


def waves(rows, moves):
    """OUT flat at 1.45 V but for a move of moves[code] mV between each sampling line's R and its end."""
    times = np.linspace(0, (len(rows) + 2) * LINE, 200001)
    out = np.full_like(times, 1.45)
    for row in rows:
        if row["label"] == "dark":
            reading = row["read_reset_ns"] - LINE
            out[(times > reading + 10) & (times <= reading + LATE)] += moves[row["code"]] * 1e-3
    return {"time": times, "v(out)": out}


def test_each_code_reads_its_own_move_and_the_spread_is_greatest_less_least():
    rows = readings([1, 8, 16])
    figures = float_settle.float_figures(waves(rows, {1: -0.5, 8: 0.25, 16: 1.0}), rows)
    assert figures["float_x1_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["float_x8_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["float_x16_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["float_spread_mv"] == pytest.approx(1.5, abs=1e-6)

    swapped = float_settle.float_figures(waves(rows, {1: 1.0, 8: 0.25, 16: -0.5}), rows)
    assert swapped["float_spread_mv"] == pytest.approx(1.5, abs=1e-6)


def test_the_late_reading_is_the_end_of_the_amplify_phase():
    assert Timing().read_reset + LATE == Timing().hold_fall + Timing().edge


def test_rows_without_a_dark_line_on_side_a_are_refused():
    rows = [dict(row, side="b") for row in readings([1])]
    with pytest.raises(MeasureError, match="no dark row on side a"):
        float_settle.float_figures(waves(readings([1]), {1: 0.0}), rows)


def test_reading_outside_the_run_is_refused():
    rows = readings([1, 8])
    short = {name: values[:1000] for name, values in waves(rows, {1: 0.0, 8: 0.0}).items()}
    with pytest.raises(MeasureError, match="outside the run"):
        float_settle.float_figures(short, rows)


def test_missing_and_garbled_wave_files_fail(tmp_path):
    assert float_settle.main(["--waves", str(tmp_path / "none.data")]) == 1
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(out)\n0 1.45\nnot a number\n")
    assert float_settle.main(["--waves", str(garbled)]) == 1
