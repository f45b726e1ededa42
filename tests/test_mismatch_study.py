import math

import pytest

from urbane.study import mismatch

SIDE = 4.32
UNIT = 2.0 * (SIDE + 0.15) ** 2


def deviations(count=40):
    """A fixed zero-mean pattern with a sample sigma of exactly one."""
    values = [math.sin(1.7 * k + 0.3) for k in range(count)]
    mean = sum(values) / count
    values = [value - mean for value in values]
    sigma = math.sqrt(sum(value ** 2 for value in values) / (count - 1))
    return [value / sigma for value in values]


def samples(group_over_unit=0.25, b_over_unit=None, unit_scale=1.0, count=40):
    b_over_unit = group_over_unit if b_over_unit is None else b_over_unit
    unit = mismatch.unit_sigma(SIDE) * unit_scale
    pattern = deviations(count)
    shifted = pattern[7:] + pattern[:7]
    return [{"unit_f_ff": UNIT * (1 + unit * d),
             "group_a_ff": 16 * UNIT * (1 + group_over_unit * unit * d),
             "group_b_ff": 16 * UNIT * (1 + b_over_unit * unit * e)}
            for d, e in zip(pattern, shifted)]


def test_quarter_spread_passes():
    result = mismatch.judge(samples(), SIDE)
    assert result["failures"] == []
    assert result["ratio_a_to_f"] == pytest.approx(0.25, rel=1e-9)
    assert result["sigma_f_pct"] == pytest.approx(100 * mismatch.unit_sigma(SIDE), rel=1e-9)


def test_unit_sigma_of_a_40f_unit():
    assert 100 * mismatch.unit_sigma(SIDE) == pytest.approx(0.10515, abs=1e-5)


@pytest.mark.parametrize("side", ["low", "high"])
def test_group_spread_just_past_a_bound_fails(side):
    low, high = mismatch.judge(samples(), SIDE)["ratio_limits"]
    value = low * 0.99 if side == "low" else high * 1.01
    result = mismatch.judge(samples(value / 1.0), SIDE)
    assert any("ratio_a_to_f" in failure for failure in result["failures"])
    inside = low * 1.01 if side == "low" else high * 0.99
    assert mismatch.judge(samples(inside), SIDE)["failures"] == []


@pytest.mark.parametrize("a, b, bad", [(0.25, 1.0, "ratio_b_to_f"), (1.0, 0.25, "ratio_a_to_f")])
def test_either_group_alone_fails(a, b, bad):
    failures = mismatch.judge(samples(a, b), SIDE)["failures"]
    assert len(failures) == 1 and bad in failures[0]


def test_merged_group_drawing_once_fails():
    assert mismatch.judge(samples(1.0), SIDE)["failures"]


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_unit_sigma_off_by_two_fails(scale):
    failures = mismatch.judge(samples(unit_scale=scale), SIDE)["failures"]
    assert any("unit sigma" in failure for failure in failures)


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


GOOD = "Doing analysis\ngroup_a_ff = 6.75e+02\ngroup_b_ff = 6.75e+02\nratio_error_pct = 0\nunit_f_ff = 4.22e+01\n"


def test_reads_every_sample(tmp_path):
    for number in (1, 2, 3):
        write_run(tmp_path / f"tt_sample_{number}", GOOD)
    runs = mismatch.read_samples(tmp_path, 3)
    assert [run["unit_f_ff"] for run in runs] == [42.2] * 3


def test_missing_sample_fails(tmp_path):
    for number in (1, 3):
        write_run(tmp_path / f"tt_sample_{number}", GOOD)
    with pytest.raises(ValueError, match="tt_sample_2: no such folder \\(1 of 3 samples missing\\)"):
        mismatch.read_samples(tmp_path, 3)


def test_no_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="nothing: no such folder"):
        mismatch.read_samples(tmp_path / "nothing", 40)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("6.75e+02\ngroup_b", "abc\ngroup_b"), "not a finite number"),
    (GOOD.replace("unit_f_ff = 4.22e+01\n", ""), "no unit_f_ff"),
    (GOOD + "unit_f_ff = 4.22e+01\n", "printed twice"),
    (GOOD.replace("4.22e+01", "-4.22e+01"), "positive"),
    ("", "no group_a_ff"),
])
def test_garbled_run_fails(tmp_path, text, message):
    write_run(tmp_path / "tt_sample_1", text)
    with pytest.raises(ValueError, match=message):
        mismatch.read_run(tmp_path / "tt_sample_1" / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        mismatch.read_run(tmp_path / "run.log")


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert mismatch.main([str(tmp_path / "none"), "40", "4.32"]) == 1
    assert "none: no such folder" in capsys.readouterr().err
