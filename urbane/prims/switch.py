"""Native nfet_03v3_nvt analogue switch with both channel terminals on met2."""

from urbane.prims.mosfet import check_size, mosfet, size_tag

DEVICE = "nfet_03v3_nvt"


def switch(w=2.0, l=0.5, fingers=1, name=None):
    """Native device of `fingers` gates, each w by l. Pins D G S B, with D and S on met2."""
    check_size(DEVICE, w, l, fingers)
    name = name or f"switch_w{size_tag(w)}_l{size_tag(l)}_f{fingers}"
    return mosfet(DEVICE, w, l, fingers, name, source_on_met2=True, origin="urbane.prims.switch")
