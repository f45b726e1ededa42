"""SKY130 layers, design rules and device table used by the drawing code.

Layer numbers follow the SkyWater SKY130 PDK documentation (GDS layers
table). Rule names are those of the periphery rules in the same
documentation, so a DRC report can be traced back to the value here.
Lengths are in micrometres.
"""

from dataclasses import dataclass

GRID = 0.005
DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "areaid.lvnative": (81, 60),
    "prbndry": (235, 4),
}

# periphery rules, named as in the kit's periphery rule tables
RULES = {
    "nwell.1": 0.84,            # nwell width
    "nwell.2a": 1.27,           # nwell spacing
    "nwell.8": 2.0,             # HV nwell spacing to nwell at another potential
    "difftap.3": 0.27,          # diff/tap spacing
    "hvdifftap.14": 0.29,       # diff width inside hvi
    "hvdifftap.15a": 0.30,      # diff spacing inside hvi
    "hvdifftap.15b": 0.37,      # n+ diff to non-abutting p+ tap inside hvi
    "hvdifftap.17": 0.33,       # HV nwell enclosure of p+ diff
    "hvdifftap.18": 0.43,       # n+ diff to HV nwell spacing
    "hvdifftap.19": 0.33,       # HV nwell enclosure of n+ tap
    "hvdifftap.20": 0.43,       # p+ tap to HV nwell spacing
    "hvdifftap.22": 0.18,       # hvi enclosure of diff and tap
    "hvpoly.13": 0.50,          # gate length inside hvi
    "poly.1a": 0.15,            # poly width
    "poly.2": 0.21,             # poly spacing
    "poly.4": 0.075,            # poly on field to diff spacing
    "poly.7": 0.25,             # diff extension beyond poly
    "poly.8": 0.13,             # poly extension beyond diff
    "licon.1": 0.17,            # licon width
    "licon.2": 0.17,            # licon spacing
    "licon.5a": 0.04,           # diff enclosure of licon
    "licon.5c": 0.06,           # diff enclosure of licon, one of two adjacent sides
    "licon.7": 0.12,            # tap enclosure of licon, one of two adjacent sides
    "licon.8": 0.05,            # poly enclosure of poly licon
    "licon.8a": 0.08,           # poly enclosure of poly licon, one of two adjacent sides
    "licon.11": 0.055,          # diff licon to gate spacing
    "licon.14": 0.19,           # poly licon to diff or tap spacing
    "licon.15": 0.10,           # npc enclosure of poly licon
    "npc.1": 0.27,              # npc width
    "li.1": 0.17,               # li width
    "li.3": 0.17,               # li spacing
    "li.5": 0.08,               # li enclosure of licon, one of two adjacent sides
    "ct.1": 0.17,               # mcon width
    "ct.2": 0.19,               # mcon spacing
    "m1.1": 0.14,               # met1 width
    "m1.2": 0.14,               # met1 spacing
    "m1.4": 0.03,               # met1 enclosure of mcon
    "m1.5": 0.06,               # met1 enclosure of mcon, two adjacent sides
    "via.1a": 0.15,             # via width
    "via.2": 0.17,              # via spacing
    "via.4a": 0.055,            # met1 enclosure of via
    "via.5a": 0.085,            # met1 enclosure of via, two adjacent sides
    "m2.1": 0.14,               # met2 width
    "m2.2": 0.14,               # met2 spacing
    "m2.4": 0.055,              # met2 enclosure of via
    "m2.5": 0.085,              # met2 enclosure of via, two adjacent sides
    "n/psd.1": 0.38,            # implant width
    "n/psd.5a": 0.125,          # implant enclosure of diff
    "n/psd.5b": 0.125,          # implant enclosure of tap
    "n/psd.2": 0.38,            # implant spacing
    "hvi.1": 0.60,              # hvi width
    "hvi.2a": 0.70,             # hvi spacing
    "lvtn.1a": 0.38,            # lvtn width
    "lvtn.4b": 0.18,            # lvtn enclosure of gate
    "via2.1a": 0.20,            # via2 width
    "via2.2": 0.20,             # via2 spacing
    "via2.4": 0.04,             # met2 enclosure of via2
    "via2.4a": 0.085,           # met2 enclosure of via2, two adjacent sides
    "m3.1": 0.30,               # met3 width
    "m3.2": 0.30,               # met3 spacing
    "m3.3cd": 0.40,             # met3 spacing to a line over 3 um wide
    "m3.4": 0.065,              # met3 enclosure of via2
    "via2.5": 0.085,            # met3 enclosure of via2, two adjacent sides
    "m3.6": 0.24,               # met3 area, um2
    "via3.1": 0.20,             # via3 width
    "via3.2": 0.20,             # via3 spacing
    "via3.4": 0.06,             # met3 enclosure of via3
    "via3.5": 0.09,             # met3 enclosure of via3, two adjacent sides
    "m4.1": 0.30,               # met4 width
    "m4.2": 0.30,               # met4 spacing
    "m4.3": 0.065,              # met4 enclosure of via3
    "m4.4a": 0.24,              # met4 area, um2
    "m4.5ab": 0.40,             # met4 spacing to a line over 3 um wide
    "capm.1": 1.0,              # capm width
    "capm.2a": 0.84,            # capm spacing over one bottom plate
    "capm.2b": 1.2,             # MIM bottom plate spacing
    "capm.3": 0.14,             # met3 enclosure of capm
    "capm.4": 0.14,             # capm enclosure of via3
    "capm.5": 0.14,             # capm spacing to via3 on met3
    "capm.8": 0.10,             # capm spacing to via2
    "capm.11": 1.34,            # capm spacing to unrelated met3 (Magic's value; the KLayout deck asks 0.5)
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str           # "n" or "p"
    min_w: float
    min_l: float
    native: bool = False


DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "n", 0.42, 0.50),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "p", 0.42, 0.50),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", "n", 0.42, 0.50, native=True),
}


def device(name: str) -> Device:
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"unknown device '{name}' (known: {known})") from None


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)
