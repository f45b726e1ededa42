"""Parameters of the column's small-signal noise network, and the paper's own set."""

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

PAPER = Path(__file__).with_name("paper.toml")

NETWORK = {
    "rs1": "ohm",
    "gm_sf": "S",
    "gm_ota": "S",
    "kf": "V^2",
    "gamma": "",
    "cl": "F",
    "cb": "F",
    "cf": "F",
    "temperature": "K",
    "ota_factor": "",
    "ota_flicker": "V^2/Hz at 1 Hz",
    "ota_exponent": "",
    "pixel_exponent": "",
}

# values that may be zero
MAY_BE_ZERO = {"kf", "ota_flicker"}


@dataclass(frozen=True)
class Parameters:
    rs1: float
    gm_sf: float
    gm_ota: float
    kf: float
    gamma: float
    cl: float
    cb: float
    cf: float
    temperature: float
    ota_factor: float
    ota_flicker: float
    ota_exponent: float
    pixel_exponent: float
    cin: float
    ts: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} = {value!r} is not a number")
            if value < 0 or (value == 0 and field.name not in MAY_BE_ZERO):
                raise ValueError(f"{field.name} = {value!r} must be positive")
        if not 200 <= self.temperature <= 450:
            raise ValueError(f"temperature = {self.temperature!r} is not a plausible temperature in kelvin")
        for name in ("ota_exponent", "pixel_exponent"):
            if getattr(self, name) > 2:
                raise ValueError(f"{name} = {getattr(self, name)!r} is above 2, where flicker noise is not "
                                 "1/f-like and equation (9) diverges from 3 on")

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    @property
    def gain(self):
        return self.cin / self.cf

    @property
    def kt(self):
        return BOLTZMANN * self.temperature

    def pixel_density(self, frequency):
        """Equation (6), V^2/Hz at the source follower's gate."""
        return self.pixel_flicker_density(frequency) + self.pixel_thermal_density(frequency)

    def pixel_flicker_density(self, frequency):
        return self.kf / np.asarray(frequency, dtype=float) ** self.pixel_exponent

    def pixel_thermal_density(self, frequency):
        return np.full(np.shape(frequency), 4 * self.kt * self.gamma / self.gm_sf)

    def switch_density(self, frequency):
        """Equation (4), V^2/Hz in series with R_s1."""
        return np.full(np.shape(frequency), 4 * self.kt * self.rs1)

    def ota_density(self, frequency):
        """Equation (2) with a noise factor and an optional flicker part, V^2/Hz at the OTA's input."""
        frequency = np.asarray(frequency, dtype=float)
        return 4 * self.kt * self.ota_factor / self.gm_ota + self.ota_flicker / frequency ** self.ota_exponent


@dataclass(frozen=True)
class Study:
    """A network's parameters with its sample intervals and gain steps, C_in = gain x C_f."""
    network: dict
    modes: dict
    largest: int

    def parameters(self, gain, mode, **changes):
        if mode not in self.modes:
            raise ValueError(f"unknown mode {mode!r}; the modes are {', '.join(self.modes)}")
        if not isinstance(gain, int) or not 1 <= gain <= self.largest:
            raise ValueError(f"gain {gain!r} is not a whole number from 1 to {self.largest}")
        values = dict(self.network, cin=gain * self.network["cf"], ts=self.modes[mode])
        values.update(changes)
        return Parameters(**values)

    @property
    def gains(self):
        return list(range(1, self.largest + 1))


def number(source, table, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{source}: [{table}] {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{source}: [{table}] {key} = {value!r} is not finite")
    return float(value)


def load(path=PAPER):
    """Reads a parameter file such as paper.toml, naming the file, table and key of any fault."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameter file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not a TOML file: {error}") from None

    for table in ("network", "modes", "gains"):
        if not isinstance(data.get(table), dict):
            raise ValueError(f"{path}: no [{table}] table")
    unknown = set(data) - {"network", "modes", "gains"}
    if unknown:
        raise ValueError(f"{path}: unknown table {', '.join(sorted(unknown))}")

    section = data["network"]
    missing = [key for key in NETWORK if key not in section]
    if missing:
        raise ValueError(f"{path}: [network] has no {', '.join(missing)}")
    extra = sorted(set(section) - set(NETWORK))
    if extra:
        raise ValueError(f"{path}: [network] has unknown key {', '.join(extra)}")
    network = {key: number(path, "network", key, section[key]) for key in NETWORK}

    modes = {key: number(path, "modes", key, value) for key, value in data["modes"].items()}
    if not modes:
        raise ValueError(f"{path}: [modes] names no sample interval")

    gains = data["gains"]
    if set(gains) != {"largest"}:
        raise ValueError(f"{path}: [gains] must hold largest and nothing else")
    largest = gains["largest"]
    if isinstance(largest, bool) or not isinstance(largest, int) or largest < 1:
        raise ValueError(f"{path}: [gains] largest = {largest!r} is not a positive whole number")

    study = Study(network, modes, largest)
    try:
        for mode in modes:
            study.parameters(1, mode)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return study
