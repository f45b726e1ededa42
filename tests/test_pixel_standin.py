import pytest

from benchdeck import ROOT, parse_figures
from urbane import spice

STANDIN = ROOT / "benches/pixel_standin.spice"
DEVICE = "@m.xsf.xm1.msky130_fd_pr__nfet_g5v0d10v5"

# floating diffusion level that puts the bus at its 2.1 V reset level at tt, on the stand-in's 3.7 V supply
RESET_FD = 3.5404
VPIX = 3.7


def test_follower_gm_and_current_at_the_reset_level(tmp_path):
    deck = ["* pixel stand-in operating point", f".lib {spice.model_library()} tt", ".temp 27",
            f".include {STANDIN}", "xsf fd vpix bus 0 pixel_standin", f"vpix vpix 0 {VPIX}", f"vfd fd 0 {RESET_FD}",
            ".control", "op", f"let gm = {DEVICE}[gm]", f"let id = {DEVICE}[id]", "let bus = v(bus)",
            "print gm id bus", ".endc", ".end"]
    figures = parse_figures(spice.run("\n".join(deck) + "\n", tmp_path))
    [gm], [current], [bus] = figures["gm"], figures["id"], figures["bus"]
    print(f"gm = {gm * 1e6:.2f} uS, id = {current * 1e6:.3f} uA, bus = {bus:.4f} V")

    assert gm == pytest.approx(100e-6, rel=0.05)
    assert current == pytest.approx(15e-6, rel=0.05)
    assert bus == pytest.approx(2.1, abs=0.01)


def test_wire_bus_and_sink_values():
    elements = {}
    for line in STANDIN.read_text().splitlines():
        words = line.split()
        if words and words[0][0].upper() in "RCI":
            elements.setdefault(words[0][0].upper(), []).append(words[1:])
    assert elements == {"R": [["source", "bus", "2.3k"]], "C": [["bus", "vss", "5.5p"]], "I": [["bus", "vss", "15u"]]}
