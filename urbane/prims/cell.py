"""One drawn cell: its layout, its SPICE subcircuit and its pin list."""

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from urbane import tech


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple

    def line(self):
        x1, y1, x2, y2 = self.box
        return f"{self.name} {self.layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"


class Canvas:
    """Draws rectangles in micrometres into one top cell."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.pins = []

    def index(self, layer):
        number, datatype = tech.LAYERS[layer]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        to_dbu = lambda value: int(round(tech.snap(value) / tech.DBU))
        shape = kdb.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {layer} box {x1, y1, x2, y2}")
        self.cell.shapes(self.index(layer)).insert(shape)
        return (tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2))

    def pin(self, name, layer, x1, y1, x2, y2):
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        label = kdb.Text(name, kdb.Trans(int(round(tech.snap((x1 + x2) / 2) / tech.DBU)),
                                         int(round(tech.snap((y1 + y2) / 2) / tech.DBU))))
        self.cell.shapes(self.index(f"{layer}.label")).insert(label)
        self.pins.append(Pin(name, layer, (tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2))))

    def bbox(self, *layers):
        region = kdb.Region()
        for layer in layers:
            region.insert(self.cell.begin_shapes_rec(self.index(layer)))
        if region.is_empty():
            return None
        b = region.bbox()
        return (b.left * tech.DBU, b.bottom * tech.DBU, b.right * tech.DBU, b.top * tech.DBU)


@dataclass
class Cell:
    name: str
    layout: kdb.Layout
    spice: str
    pins: list
    info: dict = field(default_factory=dict)

    @property
    def top(self):
        return self.layout.cell(self.name)

    def write(self, folder="build"):
        """Writes NAME.gds, NAME.spice and NAME.pins, all or none."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        targets = {
            "gds": folder / f"{self.name}.gds",
            "spice": folder / f"{self.name}.spice",
            "pins": folder / f"{self.name}.pins",
        }
        staged = {}
        try:
            for kind, target in targets.items():
                handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{self.name}.", suffix=f".{kind}")
                os.close(handle)
                staged[kind] = Path(temporary)
                if kind == "gds":
                    self.layout.write(str(staged[kind]))
                elif kind == "spice":
                    staged[kind].write_text(self.spice)
                else:
                    staged[kind].write_text("".join(pin.line() + "\n" for pin in self.pins))
            for kind, target in targets.items():
                staged[kind].replace(target)
        finally:
            for temporary in staged.values():
                if temporary.exists():
                    temporary.unlink()
        return targets


GDS_HEADER = b"\x00\x06\x00\x02"


def read_pin_list(path):
    """Pins, in order, from a NAME.pins file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such pin file")
    pins = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6 or fields[1] not in ("li1", "met1", "met2", "met3", "met4"):
            raise ValueError(f"{path}:{number}: not a pin line: {line.strip()!r}")
        try:
            box = tuple(float(value) for value in fields[2:])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a pin line: {line.strip()!r}") from None
        pins.append(Pin(fields[0], fields[1], box))
    if not pins:
        raise ValueError(f"{path}: no pins")
    return pins


def read_pins(path):
    """Pin names, in order, from a NAME.pins file."""
    return [pin.name for pin in read_pin_list(path)]


def ports_in(text, name=None):
    """Ports, in order, of the first .subckt (or the one called name) in SPICE text, or None."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and (name is None or fields[1] == name):
            return [field for field in fields[2:] if "=" not in field]
    return None


def subckt_ports(path, name=None):
    """Ports, in order, of the first .subckt (or the one called name) in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such SPICE file")
    ports = ports_in(path.read_text(), name)
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name or ''}".rstrip())
    return ports


def read_gds(path):
    """The layout of a GDS file, or a ValueError that says why it cannot be read."""
    path = Path(path)
    if not path.exists():
        raise ValueError("no such file")
    if not path.is_file():
        raise ValueError("not a file")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise ValueError(f"unreadable ({error.strerror})") from None
    if not header:
        raise ValueError("empty file")
    if header != GDS_HEADER:
        raise ValueError("not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"unreadable GDS ({str(error).splitlines()[0]})") from None
    return layout


def read_top(path):
    """The layout of a GDS file and its one top cell, or a ValueError that names the file."""
    try:
        layout = read_gds(path)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{path}: needs exactly one top cell, found {len(tops)} ({found})")
    return layout, tops[0]
