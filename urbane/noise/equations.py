"""The transfer functions of the pipeline row paper's section 5, as printed and as corrected.

Each function is held as lists of terms, so that one description gives both its value and its
dimension check. Equation (3) is absent from the paper's text. The numerators of (5) and (7) are
those of the voltage across C_in in the small-signal network, although the text says V_B1, so (3)
is derived across C_in as well, over the denominator of (5) and (7).
"""

from collections import Counter
from dataclasses import dataclass

import numpy as np

# symbol: parameter name, dimension as powers of (farad, second)
SYMBOLS = {
    "C_L": ("cl", (1, 0)),
    "C_B": ("cb", (1, 0)),
    "C_f": ("cf", (1, 0)),
    "C_in": ("cin", (1, 0)),
    "R_s1": ("rs1", (-1, 1)),
    "g_sf": ("gm_sf", (1, -1)),
    "g_ota": ("gm_ota", (1, -1)),
}
LAPLACE = (0, -1)


def unit_text(dimension):
    parts = []
    for base, power in zip(("F", "s"), dimension):
        if power == 1:
            parts.append(base)
        elif power:
            parts.append(f"{base}^{power}")
    return " ".join(parts) or "1"


@dataclass(frozen=True)
class Term:
    power: int
    symbols: tuple

    @classmethod
    def parse(cls, text):
        power, symbols = 0, []
        for token in text.split():
            if token == "s":
                power += 1
            elif token.startswith("s^") and token[2:].isdigit():
                power += int(token[2:])
            elif token in SYMBOLS:
                symbols.append(token)
            else:
                raise ValueError(f"unknown symbol {token!r} in term {text!r}")
        if not symbols:
            raise ValueError(f"term {text!r} names no symbol")
        return cls(power, tuple(symbols))

    @property
    def dimension(self):
        farad = sum(SYMBOLS[name][1][0] for name in self.symbols)
        second = sum(SYMBOLS[name][1][1] for name in self.symbols) + self.power * LAPLACE[1]
        return farad, second

    @property
    def text(self):
        power = {0: [], 1: ["s"]}.get(self.power, [f"s^{self.power}"])
        return " ".join(power + list(self.symbols))

    def coefficient(self, parameters):
        value = 1.0
        for name in self.symbols:
            value *= getattr(parameters, SYMBOLS[name][0])
        return value


@dataclass(frozen=True)
class Transfer:
    name: str
    equation: str
    form: str
    numerator: tuple
    denominator: tuple

    @classmethod
    def of(cls, name, equation, form, numerator, denominator):
        return cls(name, equation, form, tuple(map(Term.parse, numerator)), tuple(map(Term.parse, denominator)))

    def __call__(self, parameters, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        top = sum(term.coefficient(parameters) * s ** term.power for term in self.numerator)
        bottom = sum(term.coefficient(parameters) * s ** term.power for term in self.denominator)
        return top / bottom

    def dimension_faults(self):
        """Terms whose dimension differs from that of most terms, numerator and denominator together."""
        terms = [("numerator", term) for term in self.numerator] + [("denominator", term) for term in self.denominator]
        counts = Counter(term.dimension for _, term in terms).most_common()
        if len(counts) > 1 and counts[0][1] == counts[1][1]:
            return [f"{self.label}: no dimension is shared by most terms"]
        usual = counts[0][0]
        return [f"{self.label}: {side} term {term.text} is {unit_text(term.dimension)}, "
                f"the other terms {unit_text(usual)}"
                for side, term in terms if term.dimension != usual]

    @property
    def label(self):
        return f"{self.name} {self.equation}, {self.form}"


DENOMINATOR = ["s^3 C_f C_in C_B C_L R_s1", "s^2 C_L C_B C_in", "s^2 C_L C_B C_f", "s C_B C_f g_ota", "C_f g_ota g_sf"]

SWITCH_PRINTED = Transfer.of(
    "H_R,s1", "(5)", "printed",
    ["s^2 C_L C_B C_f", "s C_B g_ota C_f", "g_ota g_sf C_f"],
    ["s^3 C_in C_B C_L R_s1", "s^2 C_L C_B C_in", "s^2 C_L C_B C_f", "s C_B C_f g_ota", "C_f g_ota g_sf"])

SWITCH_CORRECTED = Transfer.of(
    "H_R,s1", "(5)", "corrected",
    ["s^2 C_L C_B C_f", "s C_B g_ota C_f", "g_ota g_sf C_f"],
    DENOMINATOR)

PIXEL = Transfer.of(
    "H_pix", "(7)", "printed",
    ["s C_L C_f g_sf", "C_f g_sf g_ota"],
    ["s^3 C_L C_B C_f C_in R_s1", "s^2 C_L C_B C_in", "s^2 C_L C_B C_f", "s C_f C_B g_ota", "g_sf g_ota C_f"])

OTA = Transfer.of(
    "H_ota", "(3)", "derived",
    ["s C_B C_f g_ota", "C_f g_ota g_sf"],
    DENOMINATOR)

FORMS = {
    "printed": {"ota": OTA, "s1": SWITCH_PRINTED, "pixel_flicker": PIXEL, "pixel_thermal": PIXEL},
    "corrected": {"ota": OTA, "s1": SWITCH_CORRECTED, "pixel_flicker": PIXEL, "pixel_thermal": PIXEL},
}


def source_densities(parameters, frequency):
    """Each source's own density in V^2/Hz, equations (2), (4) and the two parts of (6)."""
    return {"ota": parameters.ota_density(frequency),
            "s1": parameters.switch_density(frequency),
            "pixel_flicker": parameters.pixel_flicker_density(frequency),
            "pixel_thermal": parameters.pixel_thermal_density(frequency)}


def densities(parameters, frequency, form):
    """Each source's density at V_B1 through the paper's transfer functions, V^2/Hz."""
    if form not in FORMS:
        raise ValueError(f"unknown form {form!r}; the forms are {', '.join(FORMS)}")
    own = source_densities(parameters, frequency)
    return {name: own[name] * np.abs(transfer(parameters, frequency)) ** 2
            for name, transfer in FORMS[form].items()}
