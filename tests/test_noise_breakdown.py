import csv
import math
import subprocess

import pytest

from urbane.noise import breakdown, seeds

FIGURES = {"pixel": [250.0, 230.0, 270.0], "ota": [150.0, 140.0, 160.0], "switch": [52.0, 50.0, 54.0]}


def results(figures, corner="tt"):
    return {(corner, source, seed): {"input_uv": value, "error_uv": value / 12, "lines": 72}
            for source, values in figures.items() for seed, value in enumerate(values, 1)}


# the summary

@pytest.mark.parametrize("order", [1, -1])
def test_mean_spread_and_error_of_unequal_values_in_either_order(order):
    figures = {source: values[::order] for source, values in FIGURES.items()}
    entry = breakdown.summary(results(figures), ["tt"], breakdown.NAMES, 3)["tt"]
    mean, spread, error, stated = entry["sources"]["pixel"]
    assert mean == pytest.approx(250.0)
    assert spread == pytest.approx(20.0)
    assert error == pytest.approx(20.0 / math.sqrt(3))
    assert stated == pytest.approx(250.0 / 12)
    assert entry["sources"]["switch"][:3] == pytest.approx((52.0, 2.0, 2.0 / math.sqrt(3)))

    total, total_error = entry["total"]
    assert total == pytest.approx(math.sqrt(250.0 ** 2 + 150.0 ** 2 + 52.0 ** 2))
    spreads = {"pixel": 20.0, "ota": 10.0, "switch": 2.0}
    means = {"pixel": 250.0, "ota": 150.0, "switch": 52.0}
    expected = math.sqrt(sum((means[name] * spreads[name] / math.sqrt(3)) ** 2 for name in means)) / total
    assert total_error == pytest.approx(expected)


def test_quadrature_sum_needs_all_three_sources():
    entry = breakdown.summary(results({"ota": [150.0, 140.0]}), ["tt"], ["ota"], 2)["tt"]
    assert entry["total"] is None
    assert "quadrature" not in "\n".join(breakdown.report({"tt": entry}, 2))


def test_fewer_than_two_runs_are_refused(capsys):
    with pytest.raises(ValueError, match="1 runs give no spread"):
        breakdown.summary(results({"ota": [150.0]}), ["tt"], ["ota"], 1)
    assert breakdown.main(["--runs", "1"]) == 1
    assert "RUNS must be 2 or more" in capsys.readouterr().err


def test_a_seed_without_figures_is_refused():
    figures = results({"ota": [150.0, 140.0, 160.0]})
    del figures["tt", "ota", 2]
    with pytest.raises(ValueError, match="ota alone at tt has no figures at seed 2"):
        breakdown.summary(figures, ["tt"], ["ota"], 3)


# the runs, with the bench's command replaced by a stand-in that prints each seed's text

def sources_folder(tmp_path):
    folder = tmp_path / "sources"
    folder.mkdir()
    for name in breakdown.NAMES:
        (folder / f"sources_only_{name}_tt.spice").write_text("* sources\n")
    return folder


def fake_bench(monkeypatch, texts):
    """The bench prints texts[(source, seed)], as (stdout, stderr, return code), and records its commands."""
    calls = []

    def run(command, capture_output, text, env):
        source = command[command.index("--sources") + 1].split("sources_only_")[1].split("_")[0]
        seed = int(env["SIGNOFF_SEED"])
        calls.append((source, seed, command))
        stdout, stderr, code = texts.get((source, seed), ("input_uv = 100\nerror_uv = 8\nlines = 72\n", "", 0))
        return subprocess.CompletedProcess(command, code, stdout, stderr)

    monkeypatch.setattr(seeds.subprocess, "run", run)
    return calls


def breakdown_run(tmp_path, *extra):
    return breakdown.main(["--runs", "2", "--jobs", "1", "--corner", "tt", "--sources", str(sources_folder(tmp_path)),
                           "--out", str(tmp_path / "out"), *extra])


def test_every_source_runs_alone_and_the_breakdown_is_written(tmp_path, monkeypatch, capsys):
    values = {("pixel", 1): 240.0, ("pixel", 2): 260.0, ("ota", 1): 160.0, ("ota", 2): 140.0,
              ("switch", 1): 50.0, ("switch", 2): 54.0}
    calls = fake_bench(monkeypatch, {key: (f"input_uv = {value}\nerror_uv = {value / 12}\nlines = 72\n", "", 0)
                                     for key, value in values.items()})
    assert breakdown_run(tmp_path) == 0
    assert sorted((source, seed) for source, seed, _ in calls) == sorted(values)
    for source, seed, command in calls:
        assert command[-4:-2] == ["urbane.noise.bench", "noise"]
        assert command[-1].endswith(f"sources_only_{source}_tt.spice")
        assert (tmp_path / "out" / source / "noise" / "tt" / f"seed_{seed}" / "run.log").is_file()

    with open(tmp_path / "out" / "breakdown.csv") as stream:
        rows = {row["source"]: row for row in csv.DictReader(stream)}
    assert float(rows["pixel"]["mean_uv"]) == pytest.approx(250.0)
    assert float(rows["ota"]["spread_uv"]) == pytest.approx(math.sqrt(200.0), rel=1e-5)
    assert float(rows["switch"]["error_of_mean_uv"]) == pytest.approx(2.0, rel=1e-5)
    assert float(rows["quadrature"]["mean_uv"]) == pytest.approx(math.sqrt(250 ** 2 + 150 ** 2 + 52 ** 2), rel=1e-5)
    text = (tmp_path / "out" / "breakdown.txt").read_text()
    assert capsys.readouterr().out == text


@pytest.mark.parametrize("output, message", [
    (("input_uv = nan\nerror_uv = 8\nlines = 72\n", "", 0), "input_uv is not a finite number"),
    (("error_uv = 8\nlines = 72\n", "", 0), "no input_uv"),
    (("", "python -m urbane.noise.bench: error: doAnalyses: TRAN:  Timestep too small", 1), "Timestep too small")])
def test_a_failed_or_garbled_run_fails_and_is_named(tmp_path, monkeypatch, capsys, output, message):
    fake_bench(monkeypatch, {("ota", 2): output})
    out = tmp_path / "out"
    out.mkdir()
    (out / "breakdown.txt").write_text("an earlier summary\n")
    assert breakdown_run(tmp_path) == 1
    error = capsys.readouterr().err
    assert "ota alone at tt, seed 2" in error and message in error
    assert "1 of 6 runs failed" in error
    assert not (out / "breakdown.txt").exists() and not (out / "breakdown.csv").exists()


def test_missing_sources_are_refused(tmp_path, capsys):
    assert breakdown.main(["--runs", "2", "--corner", "tt", "--sources", str(tmp_path), "--out",
                           str(tmp_path / "out")]) == 1
    assert "sources_only_pixel_tt.spice: no noise sources" in capsys.readouterr().err
