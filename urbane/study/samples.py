"""Figures that a bench printed in each mismatch sample of a signoff sim folder."""

import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_figures(path, names):
    """{name: value} of the named figures that one log printed, each exactly once and finite."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no {path.stem} log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2).strip()
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise ValueError(f"{path}: {name} is not a finite number: {text!r}")
        if name in figures:
            raise ValueError(f"{path}: {name} printed twice")
        figures[name] = float(text)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def sample_runs(folder, expected, corner="tt"):
    """The run folders of samples 1 to expected under a bench's folder, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    pattern = re.compile(rf"{corner}_sample_([0-9]+)")
    found = {}
    for entry in folder.iterdir():
        match = pattern.fullmatch(entry.name)
        if not match:
            continue
        number = int(match.group(1))
        if match.group(1) != str(number) or number < 1 or not entry.is_dir():
            raise ValueError(f"{entry}: not a sample folder that signoff writes")
        found[number] = entry

    missing = [number for number in range(1, expected + 1) if number not in found]
    if missing:
        raise ValueError(f"{folder / f'{corner}_sample_{missing[0]}'}: no such folder "
                         f"({len(missing)} of {expected} samples missing)")
    extra = sorted(number for number in found if number > expected)
    if extra:
        raise ValueError(f"{found[extra[0]]}: unexpected, since {expected} samples were asked for "
                         f"and {len(found)} are there")
    return [found[number] for number in range(1, expected + 1)]
