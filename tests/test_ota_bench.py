import math
import re
import tomllib
from pathlib import Path

import pytest

from urbane.spice import run as run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/ota.sp"
ROWS = ("ota_gain", "ota_phase_margin_x8", "ota_phase_margin_unity", "ota_current")


def loop_formula():
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith("let tu = "))
    return line.split("=", 1)[1].strip()


# the loop-gain reading against a network whose loop gain is known

def test_loop_gain_reading_matches_a_hand_calculation(tmp_path):
    formula = loop_formula().replace("vtu", "vt").replace("inu", "x")
    deck = f"""* loop gain reading on a known network
g1 out 0 x 0 45u
r0 out 0 10meg
c0 out 0 50f
rin x 0 2meg
cin x 0 30f
vt x out dc 0 ac 1
it 0 x dc 0 ac 0
.control
ac dec 200 1k 10g
alter vt ac = 0
alter it ac = 1
ac dec 200 1k 10g
let tu = {formula}
let tdb = db(tu)
let tdeg = 180/pi*cph(tu)
meas ac crossing when tdb=0
meas ac phase find tdeg when tdb=0
let low = mag(tu[0])
print low
.endc
.end
"""
    log = run_ngspice(deck, tmp_path)
    figures = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))

    # T = gm Z, with Z the two resistors and capacitors in parallel
    resistance = 1 / (1 / 10e6 + 1 / 2e6)
    capacitance = 80e-15
    dc = 45e-6 * resistance
    crossing = math.sqrt(dc ** 2 - 1) / (2 * math.pi * resistance * capacitance)
    assert float(figures["low"]) == pytest.approx(dc, rel=1e-3)
    assert float(figures["crossing"]) == pytest.approx(crossing, rel=1e-3)
    assert float(figures["phase"]) == pytest.approx(-math.degrees(math.atan(math.sqrt(dc ** 2 - 1))), abs=0.2)


def test_noise_density_is_read_in_volts_per_root_hertz(tmp_path):
    deck = """* ngspice noise units
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1e15
.control
noise v(out) vin dec 1 1k 1meg
setplot previous
let density = inoise_spectrum * 1e9
print density[0]
.endc
.end
"""
    log = run_ngspice(deck, tmp_path)
    reading = float(re.search(r"density\[0\]\s*=\s*([-+0-9.eE]+)", log).group(1))
    hand = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * 1e9
    assert reading == pytest.approx(hand, rel=0.01)


def test_bench_probes_ports_only():
    assert not re.search(r"v\(x\w+\.", BENCH.read_text())


# the project's rows, held on the schematic until the layout exists

def test_rows_are_the_ones_the_configuration_judges():
    config = tomllib.loads((ROOT / "signoff/pga.toml").read_text())
    names = {row["name"] for row in config["spec"] if row.get("cell") == "ota"}
    assert names == set(ROWS)


# the swing reading on a behavioural OTA whose gain is known at every level

BEHAVIOURAL = """.subckt ota INP INN OUT IBIAS VDD VSS
g1 0 OUT INP INN 45u
cout OUT 0 50f
bload OUT 0 i = 4.5n * (v(OUT) - 1.9) + {outside} * (max(v(OUT) - 2.6, 0) - max(1.2 - v(OUT), 0))
.ends
"""


def swing(tmp_path, outside):
    body = BENCH.read_text().splitlines()
    body = [".param vref = 1.45" if line.startswith(".include") else line for line in body]
    deck = [body[0], ".param vdd = 3.3", BEHAVIOURAL.format(outside=outside)] + body[1:]
    log = run_ngspice("\n".join(deck) + "\n", tmp_path)
    figures = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    return float(figures["out_low_v"]), float(figures["out_high_v"])


def test_swing_ends_where_the_gain_falls_under_60_db(tmp_path):
    low, high = swing(tmp_path, "4.5u")
    assert low == pytest.approx(1.25, abs=1e-3)
    assert high == pytest.approx(2.55, abs=1e-3)


@pytest.mark.parametrize("gain, whole", [(1010, True), (990, False)])
def test_swing_limit_is_60_db(tmp_path, gain, whole):
    low, high = swing(tmp_path, f"{45e-6 / gain - 4.5e-9:.6g}")
    assert (low < 0.9 and high > 3.0) == whole
