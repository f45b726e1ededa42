from urbane.study import column_sweep


def test_cases_are_named_once():
    names = [name for name, _, _ in column_sweep.cases()]
    assert len(names) == len(set(names)) == 124


def test_writes_the_cells_and_a_configuration_of_those_drawn(tmp_path, monkeypatch, capsys):
    cases = [("fits", "a:1,b:1,f:1", 3.0), ("too_short", "a:1,b:1,f:1", 11.95)]
    monkeypatch.setattr(column_sweep, "cases", lambda: cases)
    assert column_sweep.main(["--out", str(tmp_path)]) == 0
    config = (tmp_path / "sweep.toml").read_text()
    assert 'cells = ["fits"]' in config
    assert 'include = "signoff/prims.limits.toml"' in config
    assert (tmp_path / "fits.gds").is_file() and not (tmp_path / "too_short.gds").exists()
    assert "too_short: refused" in capsys.readouterr().out
