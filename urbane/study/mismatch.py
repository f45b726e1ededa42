"""Spread of the capcc groups over the mismatch samples of one signoff sim run."""

import math
import sys

from scipy import stats

from urbane.study.samples import read_figures, sample_runs

NAMES = ("group_a_ff", "group_b_ff", "unit_f_ff")

# sigma of one unit's area term in the kit's model, sw_mm_cmim / sqrt(area in um2)
MISMATCH_COEFFICIENT = 4.7e-3
SIDE_GROWTH_UM = 0.15


def unit_sigma(side_um, length_um=None):
    """Relative sigma of one unit of the given drawn side, square unless a length is given."""
    length_um = side_um if length_um is None else length_um
    return MISMATCH_COEFFICIENT / math.sqrt((side_um + SIDE_GROWTH_UM) * (length_um + SIDE_GROWTH_UM))


def read_run(path, names=NAMES):
    """The figures that one run.log printed, each name exactly once and a positive capacitance."""
    figures = read_figures(path, names)
    for name, value in figures.items():
        if value <= 0:
            raise ValueError(f"{path}: {name} = {value:g} is not a positive capacitance")
    return figures


def read_samples(folder, expected):
    """Figures of every tt_sample_N run under a bench's spec folder, in sample order."""
    return [read_run(run / "run.log") for run in sample_runs(folder, expected)]


def relative_sigma(values):
    if len(values) < 3:
        raise ValueError(f"{len(values)} samples are too few for a spread")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return math.sqrt(variance) / mean


def ratio_bounds(samples, confidence=0.99):
    """Range of the ratio of two independent sample sigmas whose true ratio is 1."""
    degrees = samples - 1
    tail = (1 - confidence) / 2
    return math.sqrt(stats.f.ppf(tail, degrees, degrees)), math.sqrt(stats.f.ppf(1 - tail, degrees, degrees))


def sigma_bounds(samples, confidence=0.99):
    """Range of a sample sigma over its true sigma."""
    degrees = samples - 1
    tail = (1 - confidence) / 2
    return math.sqrt(stats.chi2.ppf(tail, degrees) / degrees), math.sqrt(stats.chi2.ppf(1 - tail, degrees) / degrees)


def judge(samples, side_um, units=16, confidence=0.99):
    """Group spread against a unit's, and the unit's against the kit's formula."""
    count = len(samples)
    group = {name: relative_sigma([sample[name] for sample in samples]) for name in NAMES}
    ratios = [sample["group_b_ff"] / sample["group_a_ff"] for sample in samples]
    mean_ratio = sum(ratios) / count
    spread = math.sqrt(sum((ratio - mean_ratio) ** 2 for ratio in ratios) / (count - 1))

    # extracted plate parasitics carry no mismatch, so scale the model's sigma by the area share
    area_share = 2.0 * (side_um + SIDE_GROWTH_UM) ** 2 / (sum(sample["unit_f_ff"] for sample in samples) / count)
    expected_unit = unit_sigma(side_um) * min(area_share, 1.0)
    low, high = ratio_bounds(count, confidence)
    unit_low, unit_high = sigma_bounds(count, confidence)
    scale = 1 / math.sqrt(units)
    result = {
        "samples": count,
        "sigma_a_pct": 100 * group["group_a_ff"],
        "sigma_b_pct": 100 * group["group_b_ff"],
        "sigma_f_pct": 100 * group["unit_f_ff"],
        "sigma_ba_pct": 100 * spread,
        "mean_ba_error_pct": 100 * (mean_ratio - 1),
        "expected_unit_pct": 100 * expected_unit,
        "ratio_a_to_f": group["group_a_ff"] / group["unit_f_ff"],
        "ratio_b_to_f": group["group_b_ff"] / group["unit_f_ff"],
        "ratio_limits": (scale * low, scale * high),
        "unit_limits_pct": (100 * expected_unit * unit_low, 100 * expected_unit * unit_high),
    }
    failures = []
    for name in ("ratio_a_to_f", "ratio_b_to_f"):
        if not scale * low <= result[name] <= scale * high:
            failures.append(f"{name} = {result[name]:.3f} outside {scale * low:.3f} to {scale * high:.3f}")
    if not expected_unit * unit_low <= group["unit_f_ff"] <= expected_unit * unit_high:
        failures.append(f"unit sigma {result['sigma_f_pct']:.4f} % outside {result['unit_limits_pct'][0]:.4f} "
                        f"to {result['unit_limits_pct'][1]:.4f} %")
    result["failures"] = failures
    return result


# the column array's floating bench: single units a1 and f, and the groups of 8 and 16
COLUMN_UNIT = "cf_x1_a_ff"
COLUMN_GROUPS = {"cin_x1_a_ff": 1, "cin_x1_b_ff": 1, "cin_x8_a_ff": 8, "cin_x8_b_ff": 8,
                 "cin_x16_a_ff": 16, "cin_x16_b_ff": 16}
COLUMN_NAMES = (COLUMN_UNIT,) + tuple(COLUMN_GROUPS)


def read_column_samples(folder, expected):
    """The floating bench's capacitances in every tt_sample_N run, each a positive capacitance."""
    return [read_run(run / "run.log", COLUMN_NAMES) for run in sample_runs(folder, expected)]


def judge_column(samples, width_um, length_um, confidence=0.99):
    """Each group's spread against the feedback unit's, which must be 1/sqrt(units) of it."""
    count = len(samples)
    unit = relative_sigma([sample[COLUMN_UNIT] for sample in samples])
    area = (width_um + SIDE_GROWTH_UM) * (length_um + SIDE_GROWTH_UM)
    mean_unit = sum(sample[COLUMN_UNIT] for sample in samples) / count
    expected_unit = unit_sigma(width_um, length_um) * min(2.0 * area / mean_unit, 1.0)
    low, high = ratio_bounds(count, confidence)
    unit_low, unit_high = sigma_bounds(count, confidence)
    result = {"samples": count, "sigma_unit_pct": 100 * unit, "expected_unit_pct": 100 * expected_unit,
              "unit_limits_pct": (100 * expected_unit * unit_low, 100 * expected_unit * unit_high), "groups": {}}
    failures = []
    for name, units in COLUMN_GROUPS.items():
        ratio = relative_sigma([sample[name] for sample in samples]) / unit
        scale = 1 / math.sqrt(units)
        result["groups"][name] = {"units": units, "ratio": ratio, "limits": (scale * low, scale * high)}
        if not scale * low <= ratio <= scale * high:
            failures.append(f"{name}: {ratio:.3f} of the unit's sigma, outside {scale * low:.3f} to "
                            f"{scale * high:.3f} for {units} units")
    if not expected_unit * unit_low <= unit <= expected_unit * unit_high:
        failures.append(f"unit sigma {100 * unit:.4f} % outside {result['unit_limits_pct'][0]:.4f} "
                        f"to {result['unit_limits_pct'][1]:.4f} %")
    result["failures"] = failures
    return result


def report_column(result):
    lines = [f"samples = {result['samples']}",
             f"sigma of unit f = {result['sigma_unit_pct']:.4f} % (kit model {result['expected_unit_pct']:.4f} %)"]
    for name, group in result["groups"].items():
        low, high = group["limits"]
        lines.append(f"{name}: {group['ratio']:.3f} of the unit's sigma, 1/sqrt({group['units']}) = "
                     f"{1 / math.sqrt(group['units']):.3f} expected, {low:.3f} to {high:.3f} at 99 %")
    lines += [f"fail: {failure}" for failure in result["failures"]]
    return "\n".join(lines)


def report(result):
    low, high = result["ratio_limits"]
    lines = [
        f"samples = {result['samples']}",
        f"sigma of group a = {result['sigma_a_pct']:.4f} %",
        f"sigma of group b = {result['sigma_b_pct']:.4f} %",
        f"sigma of unit f = {result['sigma_f_pct']:.4f} % (kit model {result['expected_unit_pct']:.4f} %)",
        f"sigma of b/a = {result['sigma_ba_pct']:.4f} %, mean b/a - 1 = {result['mean_ba_error_pct']:.4f} %",
        f"group a over unit = {result['ratio_a_to_f']:.3f}, group b over unit = {result['ratio_b_to_f']:.3f} "
        f"(1/4 expected, {low:.3f} to {high:.3f} at 99 %)",
    ]
    lines += [f"fail: {failure}" for failure in result["failures"]]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m urbane.study.mismatch SPEC_FOLDER SAMPLES SIDE_UM", file=sys.stderr)
        return 2
    try:
        samples = read_samples(argv[0], int(argv[1]))
        result = judge(samples, float(argv[2]))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
