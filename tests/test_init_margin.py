import sys
import subprocess
from pathlib import Path

import pytest

from urbane.study import init_margin
from urbane.study.init_margin import MarginError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/init_margin/column.spice"


def test_loop_breaks_at_the_ota_input_only():
    text, ports = init_margin.broken(CASE.read_text())
    lines = text.splitlines()
    assert "xota VREF inn_break OUT IBIAS VDD VSS ota" in lines
    assert "vtbreak inn_break SUM dc 0 ac 0" in lines
    assert "XMINIT OUT INIT SUM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1" in lines
    assert ports[:4] == ["PIX", "VREF", "OUT", "SHO"]


def test_state_has_init_and_the_x1_group_on_and_every_other_line_off():
    _, ports = init_margin.broken(CASE.read_text())
    text = init_margin.deck([".lib models tt"], "column.spice", ports, 10.0)
    assert "vinit init 0 3.3" in text and "vs1_0 s1_0 0 3.3" in text
    for off in ("vs1_1 s1_1 0 0", "vs2_0 s2_0 0 0", "vp1_0 p1_0 0 0", "vp2_1 p2_1 0 0", "vsh sh 0 0"):
        assert off in text
    assert "xpga pix vref out sho s1_1 s1_0 s2_1 s2_0 p1_1 p1_0 p2_1 p2_0 init sh ibias vdd 0 pga" in text
    assert "cwiring out 0 10f" in text


@pytest.mark.parametrize("text, words", [
    (".subckt ota INP INN OUT IBIAS VDD VSS\n.ends\n", "0 pga subcircuits"),
    (".subckt pga PIX VREF OUT SHO INIT SH IBIAS VDD VSS\nxota VREF SUM OUT IBIAS VDD VSS ota\n", "no .ends"),
    (".subckt pga PIX VREF OUT INIT SH IBIAS VDD VSS\nxota VREF SUM OUT IBIAS VDD VSS ota\n.ends\n", "no port SHO"),
    (".subckt pga PIX VREF OUT SHO INIT SH IBIAS VDD VSS\nxota VREF OUT OUT IBIAS VDD VSS ota\n.ends\n",
     "0 OTA instances"),
    (".subckt pga PIX VREF OUT SHO INIT SH IBIAS VDD VSS\nxa VREF SUM OUT IBIAS VDD VSS ota\n"
     "xb VREF SUM OUT IBIAS VDD VSS ota\n.ends\n", "2 OTA instances"),
])
def test_netlist_that_cannot_be_broken_is_refused(text, words):
    with pytest.raises(MarginError, match=words):
        init_margin.broken(text)


@pytest.mark.parametrize("log, words", [
    ("nothing here\n", "0 phase margins"),
    ("pm_init_deg = 61.0\npm_init_deg = 62.0\n", "2 phase margins"),
    ("pm_init_deg = nan\n", "0 phase margins"),
])
def test_garbled_run_gives_no_margin(log, words):
    with pytest.raises(MarginError, match=words):
        init_margin.margin(log)


def test_margin_is_read():
    assert init_margin.margin("x\n pm_init_deg = 63.11 \n") == 63.11


def test_command_refuses_a_missing_netlist_and_writes_nothing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "urbane.study.init_margin", "--netlist", str(tmp_path / "none"),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "no column netlist" in result.stderr
    assert not (tmp_path / "out").exists()
