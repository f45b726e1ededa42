import argparse
import sys

from urbane import prims, tech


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

    pair = kinds.add_parser("mirror", help="interdigitated mirror with end dummies, pins IN OUT S B")
    pair.add_argument("--dev", default="nfet_g5v0d10v5", help=f"device: {devices}")
    pair.add_argument("--ratio", default="1:1", help="reference to output, two positive whole numbers such as 1:4")
    pair.add_argument("--dummies", type=whole, default=1, help="dummy fingers at each end (default 1)")
    pair.add_argument("--w", type=number, default=2.0, help="finger width in um (default 2)")
    pair.add_argument("--l", type=number, default=2.0, help="gate length in um (default 2)")

    for sub in (one, pair):
        sub.add_argument("--name", help="cell name (default from the parameters)")
        sub.add_argument("--out", default="build", help="folder for NAME.gds, NAME.spice and NAME.pins (default build)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.kind == "mosfet":
            cell = prims.mosfet(args.dev, args.w, args.l, args.fingers, name=args.name)
        else:
            cell = prims.mirror(args.dev, args.ratio, args.dummies, args.w, args.l, name=args.name)
        paths = cell.write(args.out)
    except (ValueError, OSError) as error:
        print(f"python -m urbane prim {args.kind}: error: {error}", file=sys.stderr)
        return 1
    for path in paths.values():
        print(path)
    return 0
