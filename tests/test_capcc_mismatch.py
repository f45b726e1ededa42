import subprocess
from pathlib import Path

from urbane.prims import capcc
from urbane.study import mismatch

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 40


def test_group_of_sixteen_spreads_a_quarter_of_a_unit():
    cell = capcc("40f", "a:16,b:16,f:1")
    cell.write(ROOT / "build")
    command = ["signoff", "sim", "signoff/prims.toml", "capcc", "--corner", "tt", "--samples", str(SAMPLES)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    samples = mismatch.read_samples(ROOT / "build/signoff/prims.sim.capcc/spec/capcc", SAMPLES)
    judged = mismatch.judge(samples, cell.info["side_um"])
    print(mismatch.report(judged))
    assert judged["failures"] == [], mismatch.report(judged)


def test_column_groups_spread_as_one_over_root_units():
    cell = capcc("40f", "a1:1,b1:1,a1p:1,b1p:1,a2:2,b2:2,a4:4,b4:4,a8:8,b8:8,f:1", name="pga_array",
                 layout="column", width=3.0)
    cell.write(ROOT / "build")
    command = ["signoff", "sim", "signoff/prims.toml", "floating", "--corner", "tt", "--samples", str(SAMPLES)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    samples = mismatch.read_column_samples(ROOT / "build/signoff/prims.sim.floating/spec/floating", SAMPLES)
    judged = mismatch.judge_column(samples, cell.info["width_of_unit_um"], cell.info["length_of_unit_um"])
    print(mismatch.report_column(judged))
    assert judged["failures"] == [], mismatch.report_column(judged)
