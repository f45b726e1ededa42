import argparse
import sys

from urbane import prims, taus, tech


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(2, f"{self.prog}: error: {message}\n")


def number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None


def build_parser():
    parser = Parser(prog="python -m urbane", description="SKY130 layout primitives of the urbane column amplifier.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="draw one primitive cell into build/")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=Parser)
    devices = ", ".join(sorted(tech.DEVICES))

    one = kinds.add_parser("mosfet", help="one multi-finger device, pins D G S B")
    one.add_argument("--dev", default="nfet_g5v0d10v5", help=f"device: {devices}")
    one.add_argument("--w", type=number, default=2.0, help="finger width in um (default 2)")
    one.add_argument("--l", type=number, default=0.5, help="gate length in um (default 0.5)")
    one.add_argument("--fingers", type=whole, default=1, help="number of gate fingers (default 1)")

    ratio = kinds.add_parser("mirror", help="interdigitated mirror with end dummies, pins IN OUT S B")
    ratio.add_argument("--dev", default="nfet_g5v0d10v5", help=f"device: {devices}")
    ratio.add_argument("--ratio", default="1:1", help="reference to output, two positive whole numbers such as 1:4")
    ratio.add_argument("--dummies", type=whole, default=1, help="dummy fingers at each end (default 1)")
    ratio.add_argument("--w", type=number, default=2.0, help="finger width in um (default 2)")
    ratio.add_argument("--l", type=number, default=2.0, help="gate length in um (default 2)")

    diff = kinds.add_parser("pair", help="common-centroid input pair (ABBA) with end dummies, pins D1 D2 G1 G2 S B")
    diff.add_argument("--dev", default="nfet_g5v0d10v5", help=f"device: {devices}")
    diff.add_argument("--w", type=number, default=2.0, help="finger width in um (default 2)")
    diff.add_argument("--l", type=number, default=1.0, help="gate length in um (default 1)")
    diff.add_argument("--fingers", type=whole, default=4, help="gate fingers per device, a multiple of 4 (default 4)")
    diff.add_argument("--dummies", type=whole, default=1, help="dummy fingers at each end (default 1)")

    native = kinds.add_parser("switch", help="native nfet_03v3_nvt switch, pins D G S B")
    native.add_argument("--w", type=number, default=2.0, help="finger width in um (default 2)")
    native.add_argument("--l", type=number, default=0.5, help="gate length in um (default 0.5)")
    native.add_argument("--fingers", type=whole, default=1, help="number of gate fingers (default 1)")

    array = kinds.add_parser("capcc", help="common-centroid MIM capacitor array with a dummy border")
    array.add_argument("--unit", default="40f", help="unit capacitance in fF, such as 40f (default 40f)")
    array.add_argument("--groups", default="a:16,b:16,f:1", help="groups as name:units, such as a:16,b:16,f:1")
    array.add_argument("--columns", type=whole, help="columns of unit sites, dummy border excluded (default chosen)")
    array.add_argument("--layout", default="grid", choices=("grid", "column"),
                       help="grid: common-centroid grid in a dummy border (default); column: paired groups in two "
                            "mirrored columns with shielded lanes to the top edge and the one unpaired unit on the axis")
    array.add_argument("--width", type=float, help="unit width across the column in um; the length follows from "
                                                   "the capacitance (column layout, default square)")
    array.add_argument("--strip", type=float, help="border strip width in um (column layout, default the capm minimum)")
    array.add_argument("--unit-file", help="parameter file whose w_cap and l_cap give the unit, such as "
                                           "xschem/pga_sizes.spice (column layout, in place of --width)")

    guard = kinds.add_parser("ring", help="closed tap ring around a drawn cell, which it instantiates")
    guard.add_argument("--kind", dest="well", required=True, help="ptap or ntap")
    guard.add_argument("--around", required=True, help="GDS file of the inner cell, with its .spice and .pins beside it")

    tile = kinds.add_parser("abut", help="two copies of a drawn cell side by side at its own width")
    tile.add_argument("--around", required=True, help="GDS file of the cell, with its .spice and .pins beside it")
    tile.add_argument("--shared", default="DUM", help="comma-separated pins that the two copies share (default DUM)")

    for sub in (one, ratio, diff, native, array, guard, tile):
        sub.add_argument("--name", help="cell name (default from the parameters)")
        sub.add_argument("--out", default="build", help="folder for NAME.gds, NAME.spice and NAME.pins (default build)")

    delays = commands.add_parser("taus", help="recompute the pixel array time constants of the pipeline row paper's Table I")
    delays.add_argument("--table", help="TOML file of the table (default the packaged Table I)")
    return parser


def draw(args):
    if args.kind == "mosfet":
        return prims.mosfet(args.dev, args.w, args.l, args.fingers, name=args.name)
    if args.kind == "mirror":
        return prims.mirror(args.dev, args.ratio, args.dummies, args.w, args.l, name=args.name)
    if args.kind == "pair":
        return prims.diff_pair(args.dev, args.w, args.l, args.fingers, args.dummies, name=args.name)
    if args.kind == "switch":
        return prims.switch(args.w, args.l, args.fingers, name=args.name)
    if args.kind == "capcc":
        return prims.capcc(args.unit, args.groups, name=args.name, columns=args.columns, layout=args.layout,
                           width=args.width, strip=args.strip, unit_file=args.unit_file)
    if args.kind == "abut":
        return prims.abut(args.around, name=args.name, shared=[pin.strip() for pin in args.shared.split(",")])
    return prims.ring(args.well, args.around, name=args.name)


def report_taus(args):
    try:
        table = taus.load(args.table)
    except (ValueError, OSError) as error:
        print(f"python -m urbane taus: error: {error}", file=sys.stderr)
        return 1
    print(taus.report(table), end="")
    return 0


def main(argv=None):
    args = build_parser().parse_args(argv)
    if args.command == "taus":
        return report_taus(args)
    try:
        cell = draw(args)
        paths = cell.write(args.out)
    except (ValueError, OSError) as error:
        print(f"python -m urbane prim {args.kind}: error: {error}", file=sys.stderr)
        return 1
    for path in paths.values():
        print(path)
    return 0
