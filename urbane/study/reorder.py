"""Do the mismatch draws of the capcc array follow the order of its units?

Two mirror-image units (one of group a and its image in group b) swap places
in the storage order of the capm layer, or two instance lines swap places in
the schematic, and the same mismatch samples run on both copies.
"""

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from urbane import tech
from urbane.prims import capcc
from urbane.study import mismatch

ROOT = Path(__file__).resolve().parents[2]
ARRAY = ("40f", "a:16,b:16,f:1")
CELL = "capcc_40f_a16_b16_f1"


def capm_order(path, cell=CELL):
    """Centres of the capm shapes of a GDS file's cell, in storage order, in database units."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path}: no cell {cell}")
    index = layout.find_layer(*tech.LAYERS["capm"])
    if index is None:
        raise ValueError(f"{path}: no capm layer")
    return [shape.bbox().center() for shape in top.shapes(index).each()]


def swap_mirror_pair(path, target, sites, cell=CELL):
    """Writes a copy of path in which the capm shapes of an a unit and of its mirror image swap order.

    sites holds the label of every site, row by row from the top, as capcc's info gives them.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    index = layout.find_layer(*tech.LAYERS["capm"])
    shapes = [shape.polygon for shape in top.shapes(index).each()]
    centres = [polygon.bbox().center() for polygon in shapes]
    xs = sorted({centre.x for centre in centres})
    ys = sorted({centre.y for centre in centres}, reverse=True)
    if len(ys) != len(sites) or any(len(row) != len(xs) for row in sites):
        raise ValueError(f"{path}: the capm shapes do not form the {len(sites)} rows of the site map")
    label = {k: sites[ys.index(c.y)][xs.index(c.x)] for k, c in enumerate(centres)}
    where = {(c.x, c.y): k for k, c in enumerate(centres)}
    for first, centre in enumerate(centres):
        second = where.get((xs[0] + xs[-1] - centre.x, centre.y))
        if label[first] == "a" and second is not None and label[second] == "b":
            break
    else:
        raise ValueError(f"{path}: no a unit has a b unit as its mirror image")
    shapes[first], shapes[second] = shapes[second], shapes[first]
    top.shapes(index).clear()
    for polygon in shapes:
        top.shapes(index).insert(polygon)
    layout.write(str(target))
    return first, second


def swap_instances(spice, target, first_group="A", second_group="B"):
    """Writes a copy of a subcircuit in which the first unit of one group and of another swap lines."""
    lines = Path(spice).read_text().splitlines()
    units = [k for k, line in enumerate(lines) if line.upper().startswith("X") and "cap_mim" in line]
    found = []
    for group in (first_group, second_group):
        line = next((k for k in units if lines[k].split()[2].upper() == group), None)
        if line is None:
            raise ValueError(f"{spice}: no cap_mim unit on net {group}")
        found.append(line)
    first, second = found
    lines[first], lines[second] = lines[second], lines[first]
    Path(target).write_text("\n".join(lines) + "\n")


def copy_project(folder):
    for name in ("signoff", "benches"):
        shutil.copytree(ROOT / name, folder / name)
    (folder / "build").mkdir()
    for suffix in (".gds", ".spice", ".pins"):
        shutil.copy(ROOT / "build" / f"{CELL}{suffix}", folder / "build" / f"{CELL}{suffix}")


def run_samples(folder, samples, schematic):
    command = ["signoff", "sim", "signoff/prims.toml", "capcc", "--corner", "tt", "--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    runs = folder / "build" / "signoff" / "prims.sim.capcc" / "spec" / "capcc"
    return mismatch.read_samples(runs, samples)


def compare(before, after):
    """Largest change of each figure over the samples, in percent of its value."""
    return {name: max(abs(b[name] / a[name] - 1) * 100 for a, b in zip(before, after)) for name in mismatch.NAMES}


def study(samples, work):
    base, layout_swap, schematic_swap = (work / name for name in ("base", "layout", "schematic"))
    for folder in (base, layout_swap, schematic_swap):
        folder.mkdir(parents=True)
        copy_project(folder)

    gds = layout_swap / "build" / f"{CELL}.gds"
    sites = capcc(*ARRAY).info["sites"]
    first, second = swap_mirror_pair(base / "build" / f"{CELL}.gds", gds, sites)
    swap_instances(base / "build" / f"{CELL}.spice", schematic_swap / "build" / f"{CELL}.spice")

    report = [f"capm shapes {first} (a unit) and {second} (its mirror image in b) swapped in storage order; "
              f"stored order changed: {capm_order(gds) != capm_order(base / 'build' / f'{CELL}.gds')}"]
    for label, folder, schematic in (("layout", layout_swap, False), ("schematic", schematic_swap, True)):
        reference = run_samples(base, samples, schematic)
        changed = run_samples(folder, samples, schematic)
        moves = compare(reference, changed)
        extracted = ""
        if not schematic:
            old = sorted((base / "build" / "signoff" / "prims.sim.capcc").rglob("cells.spice"))[0].read_text()
            new = sorted((folder / "build" / "signoff" / "prims.sim.capcc").rglob("cells.spice"))[0].read_text()
            extracted = f", simulated netlists equal: {old == new}"
        report.append(f"{label} swap over {samples} samples{extracted}: largest change "
                      + ", ".join(f"{name} {value:.2e} %" for name, value in moves.items()))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.study.reorder", description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args(argv)
    if args.samples < 3:
        parser.error("--samples must be 3 or more")
    if not (ROOT / "build" / f"{CELL}.gds").is_file():
        print(f"error: build/{CELL}.gds is missing; run make prims first", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory(prefix="reorder.") as work:
        for line in study(args.samples, Path(work)):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
