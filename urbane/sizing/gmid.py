"""gm/ID tables of the kit's devices, swept by ngspice and read back for sizing.

A table holds one finger of each swept width at each swept length, over
VGS, VDS and VSB, at one corner. Voltages and currents are magnitudes, so a
PMOS table reads like an NMOS one.
"""

import argparse
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urbane.spice import model_library, run


WIDTHS = (0.42, 1.0, 2.0, 4.0)
VGS = np.round(np.arange(0.0, 3.3 + 1e-9, 0.025), 4)
VDS = np.array([0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.3])
VSB = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0])
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths: tuple


DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", 1, (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", -1, (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", 1, (0.5, 0.6, 0.75, 0.9)),
}

# (process, temperature); ss_cold is the slow and cold crossing that sets VREF
CORNERS = {
    "tt": ("tt", 27.0),
    "ss_hot": ("ss", 85.0),
    "ff_cold": ("ff", -40.0),
    "ss_cold": ("ss", -40.0),
}


def device(name):
    if name not in DEVICES:
        raise ValueError(f"unknown device {name!r}; tables exist for {', '.join(DEVICES)}")
    return DEVICES[name]


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}; known corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def probe(model, index, quantity):
    return f"@m.xd{index}.msky130_fd_pr__{model}[{quantity}]"


def deck(model, lengths, process, temp, raw, library, widths=WIDTHS):
    """ngspice deck that sweeps one finger per length and width over VGS, VDS and VSB into a binary raw file."""
    sign = "-" if DEVICES.get(model, Device(model, 1, ())).polarity < 0 else ""
    body = "" if sign else "-"
    lines = [f"* gm/ID sweep of {model}", f".lib {library} {process}", f".option temp={temp:g} tnom=27"]
    for index, (length, width) in enumerate((length, width) for length in lengths for width in widths):
        lines.append(f"xd{index} d g 0 b sky130_fd_pr__{model} w={width:g} l={length:g} nf=1")
    lines += ["vd d 0 0", "vg g 0 0", "vb b 0 0", ".control", "set filetype=binary", "set appendwrite"]
    count = len(lengths) * len(widths)
    saves = [probe(model, index, quantity) for index in range(count) for quantity in QUANTITIES]
    lines.append("save " + " ".join(saves))
    lines.append(f"foreach vsb {' '.join(f'{v:g}' for v in VSB)}")
    lines.append(f"  alter vb dc = {body}$vsb")
    lines.append(f"  foreach vds {' '.join(f'{v:g}' for v in VDS)}")
    lines.append(f"    alter vd dc = {sign}$vds")
    lines.append(f"    dc vg 0 {sign}{VGS[-1]:g} {sign}{VGS[1] - VGS[0]:g}")
    lines.append(f"    write {raw} {' '.join(saves)}")
    lines += ["  end", "end", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of real vectors."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("ascii", "replace")
            position = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", position)
                    names.append(data[position:end].decode().split()[1])
                    position = end + 1
                continue
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip()] = value.strip()
        if "complex" in header.get("Flags", ""):
            raise ValueError(f"{path}: complex plot where a DC sweep was expected")
        points = int(header["No. Points"])
        size = points * len(names) * 8
        values = np.frombuffer(data[position:position + size], dtype="<f8")
        if values.size != points * len(names):
            raise ValueError(f"{path}: plot cut short ({values.size} of {points * len(names)} values)")
        position += size
        block = values.reshape(points, len(names))
        plots.append({name.lower(): block[:, k] for k, name in enumerate(names)})
    return plots


def sweep(model, corner_name, out):
    """Sweeps one device at one corner and writes its table as OUT/MODEL_CORNER.npz."""
    dev = device(model)
    process, temp = corner(corner_name)
    library = model_library()
    with tempfile.TemporaryDirectory(prefix="gmid-") as folder:
        raw = Path(folder) / "sweep.raw"
        run(deck(model, dev.lengths, process, temp, raw.name, library), folder, "sweep.sp")
        if not raw.is_file():
            raise RuntimeError(f"ngspice wrote no raw file for {model} at {corner_name}")
        plots = read_raw(raw)
    expected = len(VSB) * len(VDS)
    if len(plots) != expected:
        raise RuntimeError(f"{model} at {corner_name}: {len(plots)} sweeps read, {expected} expected")

    shape = (len(dev.lengths), len(WIDTHS), len(VSB), len(VDS), len(VGS))
    table = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for position, plot in enumerate(plots):
        b, d = divmod(position, len(VDS))
        for index in range(len(dev.lengths) * len(WIDTHS)):
            length, width = divmod(index, len(WIDTHS))
            for quantity in QUANTITIES:
                key = probe(model, index, quantity).lower()
                key = next((name for name in (key, f"i({key})", f"v({key})") if name in plot), key)
                if key not in plot:
                    raise RuntimeError(f"{model} at {corner_name}: vector {key} missing from the sweep")
                vector = plot[key]
                if vector.size != len(VGS):
                    raise RuntimeError(f"{model} at {corner_name}: {vector.size} VGS points, {len(VGS)} expected")
                table[quantity][length, width, b, d] = vector

    # magnitudes, and BSIM's negative transcapacitances as positive capacitances
    for quantity in ("id", "vth", "vdsat"):
        table[quantity] = np.abs(table[quantity])
    for quantity in ("cgs", "cgd"):
        table[quantity] = -table[quantity]

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{model}_{corner_name}.npz"
    np.savez_compressed(path, model=model, corner=corner_name, temp=temp, process=process,
                        l=np.array(dev.lengths), w=np.array(WIDTHS), vsb=VSB, vds=VDS, vgs=VGS,
                        **{quantity: table[quantity].astype(np.float32) for quantity in QUANTITIES})
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.sizing.gmid", description="sweep the gm/ID tables")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        for name in args.devices:
            device(name)
        for name in args.corners:
            corner(name)
        jobs = [(name, corner_name) for name in args.devices for corner_name in args.corners]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for path in pool.map(lambda job: sweep(*job, args.out), jobs):
                print(f"wrote {path}")
    except (ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
