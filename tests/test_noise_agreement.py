import json

import pytest

from urbane.noise import agreement
from urbane.noise.agreement import AgreementError


def write(folder, bench, corner, input_uv, error_uv=20.0):
    path = folder / bench / corner / "figures.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"bench": bench, "corner": corner, "input_uv": input_uv, "error_uv": error_uv}))
    return path


def test_difference_against_three_errors_in_both_orders():
    error = 20.0 * 2 ** 0.5
    for sign in (1, -1):
        inside = {"input_uv": 280.0 + sign * 2.99 * error, "error_uv": 20.0}
        outside = {"input_uv": 280.0 + sign * 3.01 * error, "error_uv": 20.0}
        base = {"input_uv": 280.0, "error_uv": 20.0}
        assert agreement.compare(base, inside)[2] and agreement.compare(inside, base)[2]
        assert not agreement.compare(base, outside)[2] and not agreement.compare(outside, base)[2]
    difference, combined, _ = agreement.compare({"input_uv": 270.0, "error_uv": 30.0},
                                                {"input_uv": 300.0, "error_uv": 40.0})
    assert difference == pytest.approx(30.0) and combined == pytest.approx(50.0)


def test_command_over_the_corners(tmp_path, capsys):
    for corner in ("tt", "ss_hot", "ff_cold"):
        write(tmp_path, "noise", corner, 280.0)
        write(tmp_path, "noise_trnoise", corner, 300.0)
    assert agreement.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.count("agree (") == 3

    write(tmp_path, "noise_trnoise", "ss_hot", 280.0 + 3.01 * 20.0 * 2 ** 0.5)
    assert agreement.main([str(tmp_path)]) == 1
    assert "ss_hot: trrandom 280.0 uV, trnoise 365.1 uV, differ" in capsys.readouterr().out


def test_missing_or_garbled_figures_fail(tmp_path, capsys):
    write(tmp_path, "noise", "tt", 280.0)
    assert agreement.main([str(tmp_path), "--corner", "tt"]) == 1
    assert "noise_trnoise/tt/figures.json: no figures" in capsys.readouterr().err

    write(tmp_path, "noise_trnoise", "tt", 280.0).write_text("{input_uv: 1")
    with pytest.raises(AgreementError, match="not the figures"):
        agreement.read_figures(tmp_path / "noise_trnoise/tt/figures.json")
    write(tmp_path, "noise_trnoise", "tt", 280.0, error_uv=-1.0)
    with pytest.raises(AgreementError, match="positive"):
        agreement.read_figures(tmp_path / "noise_trnoise/tt/figures.json")
    (tmp_path / "noise_trnoise/tt/figures.json").write_text(json.dumps({"input_uv": 280.0}))
    with pytest.raises(AgreementError, match="not the figures"):
        agreement.read_figures(tmp_path / "noise_trnoise/tt/figures.json")
