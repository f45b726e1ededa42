import math

import pytest

from urbane.study import mismatch

WIDTH, LENGTH = 3.0, 6.2
UNIT = 2.0 * (WIDTH + 0.15) * (LENGTH + 0.15)
SIGMA = 4.7e-3 / math.sqrt((WIDTH + 0.15) * (LENGTH + 0.15))


def deviations(count, shift):
    """A fixed zero-mean pattern with a sample sigma of exactly one."""
    values = [math.sin(1.7 * k + 0.3 + shift) for k in range(count)]
    mean = sum(values) / count
    values = [value - mean for value in values]
    sigma = math.sqrt(sum(value ** 2 for value in values) / (count - 1))
    return [value / sigma for value in values]


def samples(scales=None, unit_scale=1.0, count=40):
    """Figures whose groups spread scales[name] times the unit's sigma, 1/sqrt(units) by default."""
    scales = scales or {}
    unit = deviations(count, 0.0)
    runs = [{mismatch.COLUMN_UNIT: UNIT * (1 + SIGMA * unit_scale * d)} for d in unit]
    for k, (name, units) in enumerate(mismatch.COLUMN_GROUPS.items()):
        scale = scales.get(name, 1 / math.sqrt(units)) * unit_scale
        for run, d in zip(runs, deviations(count, 0.9 * (k + 1))):
            run[name] = units * UNIT * (1 + SIGMA * scale * d)
    return runs


def test_root_n_spread_passes():
    result = mismatch.judge_column(samples(), WIDTH, LENGTH)
    assert result["failures"] == []
    assert result["groups"]["cin_x8_a_ff"]["ratio"] == pytest.approx(1 / math.sqrt(8), rel=1e-9)
    assert result["sigma_unit_pct"] == pytest.approx(100 * SIGMA, rel=1e-9)


def test_unit_sigma_of_the_rectangular_unit():
    assert 100 * SIGMA == pytest.approx(0.1051, abs=1e-4)


@pytest.mark.parametrize("name", ["cin_x8_a_ff", "cin_x16_b_ff"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_group_just_past_a_bound_fails(name, side):
    low, high = mismatch.judge_column(samples(), WIDTH, LENGTH)["groups"][name]["limits"]
    past = low * 0.99 if side == "low" else high * 1.01
    failures = mismatch.judge_column(samples({name: past}), WIDTH, LENGTH)["failures"]
    assert len(failures) == 1 and name in failures[0]
    inside = low * 1.01 if side == "low" else high * 0.99
    assert mismatch.judge_column(samples({name: inside}), WIDTH, LENGTH)["failures"] == []


@pytest.mark.parametrize("a, b, bad", [(1.0, None, "cin_x16_a_ff"), (None, 1.0, "cin_x16_b_ff")])
def test_one_merged_group_fails_in_either_order(a, b, bad):
    scales = {}
    if a is not None:
        scales["cin_x16_a_ff"] = a
    if b is not None:
        scales["cin_x16_b_ff"] = b
    failures = mismatch.judge_column(samples(scales), WIDTH, LENGTH)["failures"]
    assert len(failures) == 1 and bad in failures[0]


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_unit_sigma_off_by_two_fails(scale):
    failures = mismatch.judge_column(samples(unit_scale=scale), WIDTH, LENGTH)["failures"]
    assert any("unit sigma" in failure for failure in failures)


def write_run(folder, figures):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items()))


def test_reads_every_sample(tmp_path):
    for number, run in enumerate(samples(count=3), 1):
        write_run(tmp_path / f"tt_sample_{number}", run)
    runs = mismatch.read_column_samples(tmp_path, 3)
    assert len(runs) == 3 and set(runs[0]) == set(mismatch.COLUMN_NAMES)


@pytest.mark.parametrize("change, message", [
    (lambda run: run.pop("cin_x8_b_ff"), "no cin_x8_b_ff"),
    (lambda run: run.update(cf_x1_a_ff=-1.0), "positive"),
])
def test_garbled_run_fails(tmp_path, change, message):
    run = samples(count=3)[0]
    change(run)
    write_run(tmp_path / "tt_sample_1", run)
    with pytest.raises(ValueError, match=message):
        mismatch.read_column_samples(tmp_path, 1)


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path / "tt_sample_1", samples(count=3)[0])
    with pytest.raises(ValueError, match="tt_sample_2: no such folder"):
        mismatch.read_column_samples(tmp_path, 2)
