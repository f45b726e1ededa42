import subprocess
import sys
from pathlib import Path

import pytest

from urbane.study import extra_sum
from urbane.study.extra_sum import ExtraSumError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/extra_sum/column.spice"


def test_capacitor_goes_once_inside_the_pga_subcircuit():
    lines = extra_sum.with_extra_sum(CASE.read_text(), 60).splitlines()
    assert lines.count("cextra_sum SUM VSS 60f") == 1
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt pga"))
    end = next(index for index in range(start, len(lines)) if lines[index] == ".ends")
    assert start < lines.index("cextra_sum SUM VSS 60f") < end
    assert len(lines) == len(CASE.read_text().splitlines()) + 1


@pytest.mark.parametrize("femtofarads", [0, -60, float("nan"), float("inf")])
def test_capacitance_must_be_positive(femtofarads):
    with pytest.raises(ExtraSumError, match="not a positive capacitance"):
        extra_sum.with_extra_sum(CASE.read_text(), femtofarads)


@pytest.mark.parametrize("text, words", [
    (".subckt ota INP INN OUT IBIAS VDD VSS\n.ends\n", "0 pga subcircuits"),
    (".subckt pga PIX OUT VSS\ncin PIX SUM 1f\n", "no .ends"),
    (".subckt pga PIX OUT VSS\ncin PIX OUT 1f\n.ends\n", "no net SUM"),
    (".subckt pga PIX OUT GND\ncin PIX SUM 1f\n.ends\n", "no port VSS"),
    (".subckt pga A VSS\nc A SUM 1f\n.ends\n.subckt pga B VSS\nc B SUM 1f\n.ends\n", "2 pga subcircuits"),
])
def test_netlist_without_one_pga_with_sum_is_refused(text, words):
    with pytest.raises(ExtraSumError, match=words):
        extra_sum.with_extra_sum(text, 60)


def test_configuration_moves_only_the_pga_schematic():
    config = extra_sum.config_for((ROOT / "signoff/pga.toml").read_text(), "build/extra_sum/pga.spice")
    assert 'schematic = "build/extra_sum/pga.spice"' in config
    assert 'schematic = "build/netlist/ota.spice"' in config
    with pytest.raises(ExtraSumError, match="0 times"):
        extra_sum.config_for('schematic = "other.spice"\n', "x.spice")


def test_command_writes_both_copies_and_refuses_a_missing_netlist(tmp_path):
    command = [sys.executable, "-m", "urbane.study.extra_sum", "--netlist", str(CASE), "--out", str(tmp_path / "copy"),
               "--femtofarads", "25"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "cextra_sum SUM VSS 25f" in (tmp_path / "copy/pga.spice").read_text()
    assert f'schematic = "{(tmp_path / "copy/pga.spice").as_posix()}"' in (tmp_path / "copy/pga.toml").read_text()

    command[4] = str(tmp_path / "missing.spice")
    command[6] = str(tmp_path / "none")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no column netlist" in result.stderr
    assert not (tmp_path / "none").exists()
