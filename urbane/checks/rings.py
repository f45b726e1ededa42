"""Every diff_pair instance must sit inside a closed tap ring of its own well kind."""

import argparse
import fnmatch
import sys
from dataclasses import dataclass

import klayout.db as kdb

from urbane import tech
from urbane.prims.cell import read_gds

PAIR_PATTERNS = ("pair", "pair_*")
NEARBY = 5.0                        # um around a pair searched for an open ring


@dataclass
class Placement:
    path: str
    cell: kdb.Cell
    trans: kdb.ICplxTrans

    def box(self):
        return self.cell.bbox().transformed(self.trans)


@dataclass
class Result:
    file: str
    ok: bool
    reason: str
    path: str = None
    origin: tuple = None
    orientation: str = ""
    well: str = ""

    def line(self):
        verdict = "pass" if self.ok else f"FAIL {self.reason}"
        if self.path is None:
            return f"{self.file}: {verdict}"
        x, y = self.origin
        return f"{self.file}: {self.path} at ({x:.3f}, {y:.3f}) um {self.orientation}, {self.well}: {verdict}"


def is_pair(name, patterns=PAIR_PATTERNS):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)


def find_pairs(layout, top, patterns=PAIR_PATTERNS):
    """Every placement of a pair cell under top, with its full transformation; top itself counts."""
    if is_pair(top.name, patterns):
        return [Placement(top.name, top, kdb.ICplxTrans())]
    found = []

    def walk(cell, trans, path):
        for inst in cell.each_inst():
            child = layout.cell(inst.cell_index)
            members = list(inst.cell_inst.each_cplx_trans())
            for number, member in enumerate(members):
                step = f"{child.name}[{number}]" if len(members) > 1 else child.name
                placed = trans * member
                if is_pair(child.name, patterns):
                    found.append(Placement(f"{path}/{step}", child, placed))
                else:
                    walk(child, placed, f"{path}/{step}")

    walk(top, kdb.ICplxTrans(), top.name)
    return found


def flat_region(layout, top, layer, skip=()):
    number, datatype = tech.LAYERS[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    shapes = top.begin_shapes_rec(index)
    for pattern in skip:
        shapes.unselect_cells(pattern)
    return kdb.Region(shapes).merged()


def tap_rings(layout, top, patterns=PAIR_PATTERNS):
    """Merged ptap and ntap regions under top, without the taps of any pair cell."""
    tap = flat_region(layout, top, "tap", skip=patterns)
    nwell = flat_region(layout, top, "nwell")
    return {
        "ptap": ((tap & flat_region(layout, top, "psdm")) - nwell).merged(),
        "ntap": (tap & flat_region(layout, top, "nsdm") & nwell).merged(),
    }


def well_kind(layout, placement, nwell):
    """PMOS when most of the pair's diffusion lies in n-well, else NMOS."""
    index = layout.find_layer(*tech.LAYERS["diff"])
    if index is None:
        return "NMOS"
    diff = kdb.Region(placement.cell.begin_shapes_rec(index)).transformed(placement.trans).merged()
    if diff.is_empty():
        return "NMOS"
    return "PMOS" if 2 * (diff & nwell).area() > diff.area() else "NMOS"


def encloses(region, box):
    """'closed' when a hole of region holds the whole box, 'cut' when a hole only overlaps it, else None."""
    target = kdb.Region(box)
    verdict = None
    for polygon in region.each():
        for number in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(number))))
            if (target - hole).is_empty():
                return "closed"
            if not (target & hole).is_empty():
                verdict = "cut"
    return verdict


def judge(rings, placement, well, dbu=tech.DBU):
    """Pass or the reason for one placement."""
    wanted = "ptap" if well == "NMOS" else "ntap"
    other = "ntap" if wanted == "ptap" else "ptap"
    box = placement.box()
    verdict = encloses(rings[wanted], box)
    if verdict == "closed":
        return True, f"{wanted} ring"
    if verdict == "cut":
        return False, f"the {wanted} ring around it cuts into its bounding box"
    if encloses(rings[other], box) == "closed":
        return False, f"needs a closed {wanted} ring, but the ring around it is {other}"
    nearby = rings[wanted].interacting(kdb.Region(box.enlarged(int(round(NEARBY / dbu)))))
    if not nearby.is_empty() and nearby.bbox().contains(box.p1) and nearby.bbox().contains(box.p2):
        return False, f"the {wanted} around it is not closed (a gap)"
    return False, f"no {wanted} ring around it"


def check_layout(layout, label, patterns=PAIR_PATTERNS):
    results = []
    for top in layout.top_cells():
        placements = find_pairs(layout, top, patterns)
        if not placements:
            continue
        rings = tap_rings(layout, top, patterns)
        nwell = flat_region(layout, top, "nwell")
        for placement in placements:
            well = well_kind(layout, placement, nwell)
            ok, reason = judge(rings, placement, well, layout.dbu)
            origin = placement.trans.disp
            results.append(Result(label, ok, reason, placement.path, (origin.x * layout.dbu, origin.y * layout.dbu),
                                  placement.trans.to_s().split()[0], well))
    if not results:
        names = " or ".join(patterns)
        results.append(Result(label, False, f"no cell named {names} is placed in the layout"))
    return results


def check_file(path, patterns=PAIR_PATTERNS):
    label = str(path)
    try:
        layout = read_gds(path)
    except ValueError as error:
        return [Result(label, False, str(error))]
    return check_layout(layout, label, patterns)


def cell_patterns(text):
    patterns = tuple(part.strip() for part in text.split(",") if part.strip())
    if not patterns:
        raise argparse.ArgumentTypeError(f"'{text}' names no cell pattern")
    return patterns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.checks.rings",
                                     description="Each diff_pair instance must sit in a closed tap ring of its well kind.")
    parser.add_argument("layouts", nargs="+", metavar="LAYOUT.gds")
    parser.add_argument("--cells", type=cell_patterns, default=PAIR_PATTERNS,
                        help="comma-separated glob patterns of the cells to check (default pair,pair_*)")
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        for result in check_file(path, args.cells):
            print(result.line())
            failed = failed or not result.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
