"""The column with its extracted capacitor array in place of Cin and Cf.

`python -m urbane.study.with_array --out build/with_array` writes a copy of the column's netlist in which the
pga_array that `signoff run signoff/prims.toml` extracts replaces the 33 capacitors of Cin and Cf, with an
allowance for the wiring to the switches, and a copy of the pga configuration that simulates it.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urbane.netlist import NetlistError, subcircuit_range, write_atomically
from urbane.prims.capcc import MODEL, unit_capacitance
from urbane.study.extra_sum import CONFIG, NETLIST, config_for

ARRAY = Path("build/signoff/prims/netlists/pga_array.spice")
ARRAY_NAME = "pga_array"
SUBSTRATE = "untied_substrate"
GROUPS = ("A1", "A1P", "A2", "A4", "A8", "B1", "B1P", "B2", "B4", "B8")
UNITS = {"1": 1, "1P": 1, "2": 2, "4": 4, "8": 8}
REQUIRED = ("TOP", "F") + GROUPS
PINS = {"TOP": "SUM", "F": "OUT", "DUM": "VSS", SUBSTRATE.upper(): "VSS", **{group: group for group in GROUPS}}
WIRING = "cwiring_"
INSTANCE = "xarray"

# groups of one side that transfer at each gain code
TRANSFER = {1: ("1",), 2: ("1", "1P"), 4: ("1", "1P", "2"), 8: ("8",), 16: ("1", "1P", "2", "4", "8")}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class WithArrayError(ValueError):
    """A netlist, an array or a wiring load that the copy cannot be made from."""


@dataclass
class Capacitor:
    name: str
    nodes: tuple
    femtofarads: float


@dataclass
class Array:
    name: str
    pins: list
    capacitors: list
    statements: list


@dataclass
class SummingLoad:
    """fF at SUM in one transfer: Cin, Cf, and the load beyond them without and with the wiring."""
    cin: float
    cf: float
    array: float
    wired: float


def replaced():
    """Each capacitor that the array stands for, by name, with its top and bottom nets."""
    capacitors = {"XCF": ("SUM", "OUT")}
    for side in "AB":
        for suffix, count in UNITS.items():
            net = side + suffix
            if count == 1:
                capacitors[f"XC{net}"] = ("SUM", net)
            else:
                for index in range(count - 1, -1, -1):
                    capacitors[f"XC{net}[{index}]"] = ("SUM", net)
    return capacitors


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def femtofarads(text, what):
    """A wiring load in fF, refused unless it is a positive finite number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WithArrayError(f"{what} {text!r} is not a capacitance in fF") from None
    if not (math.isfinite(value) and value > 0):
        raise WithArrayError(f"{what} {text!r} fF is not a positive capacitance")
    return value


def statements(text):
    """(first line, last line, tokens) of each statement, continuation lines joined, comments and blanks left out."""
    found = []
    for index, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if stripped.startswith("+") and found:
            first, _, tokens = found[-1]
            found[-1] = (first, index, tokens + stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            found.append((index, index, stripped.split()))
    return found


def mim(tokens, where):
    """fF of a cap_mim_m3_1 instance by the model's area term."""
    sizes = {}
    for token in tokens[4:]:
        key, equals, value = token.partition("=")
        if not equals or key.lower() not in ("w", "l", "m") or number(value) is None or number(value) <= 0:
            raise WithArrayError(f"{where}: cannot read {token!r} of {tokens[0]} (only w=, l= and m= are read)")
        sizes[key.lower()] = number(value)
    if "w" not in sizes or "l" not in sizes:
        raise WithArrayError(f"{where}: {tokens[0]} has no w= and l=")
    if sizes.get("m", 1) != round(sizes.get("m", 1)):
        raise WithArrayError(f"{where}: {tokens[0]} has a multiplier that is not a whole number")
    return unit_capacitance(sizes["w"], sizes["l"]) * sizes.get("m", 1)


def read_array(text, name=ARRAY_NAME, source="the array netlist", alone=True):
    """The pga_array subcircuit of an extracted netlist, each line checked, and nothing else in it if `alone`."""
    found = statements(text)
    starts = [index for index, (_, _, tokens) in enumerate(found)
              if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower()]
    if len(starts) != 1:
        raise WithArrayError(f"{source} has {len(starts)} .subckt {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(found)) if found[index][2][0].lower() == ".ends"]
    if not ends:
        raise WithArrayError(f"{source}: .subckt {name} has no .ends")
    end = ends[0]
    if len(found[end][2]) > 1 and found[end][2][1].lower() != name.lower():
        raise WithArrayError(f"{source}, line {found[end][0] + 1}: .subckt {name} ends as {found[end][2][1]}")

    for index, (first, _, tokens) in enumerate(found):
        if alone and (index < start or index > end) and tokens[0].lower() != ".end":
            raise WithArrayError(f"{source}, line {first + 1}: cannot read {' '.join(tokens)!r} outside the "
                                 f"subcircuit")

    pins = found[start][2][2:]
    upper = [pin.upper() for pin in pins]
    repeated = sorted({pin for pin in upper if upper.count(pin) > 1})
    if repeated:
        raise WithArrayError(f"{source}: {name} repeats the pin {', '.join(repeated)}")
    missing = [pin for pin in REQUIRED if pin not in upper]
    if missing:
        raise WithArrayError(f"{source}: {name} has no pin {', '.join(missing)}")
    unknown = [pin for pin in pins if pin.upper() not in PINS]
    if unknown:
        raise WithArrayError(f"{source}: {name} has a pin {', '.join(unknown)} that maps to no net of the column")

    # magic ties its substrate to ground; the copy makes it a pin on VSS and drops the ties
    capacitors, kept = [], []
    for first, _, tokens in found[start + 1:end]:
        where = f"{source}, line {first + 1}"
        kind = tokens[0][0].lower()
        nodes = tuple(SUBSTRATE if node == "0" or node.lower() == SUBSTRATE else node for node in tokens[1:3])
        if kind == "r" and len(tokens) == 4 and set(nodes) == {SUBSTRATE}:
            continue
        if kind == "c" and len(tokens) == 4 and number(tokens[3]) is not None:
            if number(tokens[3]) <= 0:
                raise WithArrayError(f"{where}: {tokens[0]} has a capacitance that is not positive")
            capacitors.append(Capacitor(tokens[0], nodes, number(tokens[3]) * 1e15))
        elif kind == "x" and len(tokens) >= 4 and tokens[3].lower() == MODEL.lower():
            capacitors.append(Capacitor(tokens[0], nodes, mim(tokens, where)))
        else:
            raise WithArrayError(f"{where}: cannot read {' '.join(tokens)!r} as a capacitor of a "
                                 f"capacitance-only extraction")
        kept.append([tokens[0], *nodes, *tokens[3:]])

    if any(SUBSTRATE in capacitor.nodes for capacitor in capacitors) and SUBSTRATE.upper() not in upper:
        pins = pins + [SUBSTRATE]
    pins = [SUBSTRATE if pin.upper() == SUBSTRATE.upper() else pin for pin in pins]
    return Array(name, pins, capacitors, kept)


def pga_range(lines):
    try:
        return subcircuit_range(lines, "pga", "the column netlist")
    except NetlistError as error:
        raise WithArrayError(str(error)) from None


def unused(name, taken):
    taken = {item.lower() for item in taken}
    candidate, count = name, 0
    while candidate.lower() in taken:
        count += 1
        candidate = f"{name}_{count}"
    return candidate


def subcircuits(text):
    """Pins of each subcircuit that the text defines, by name."""
    return {tokens[1]: tokens[2:] for _, _, tokens in statements(text)
            if tokens[0].lower() == ".subckt" and len(tokens) > 1}


def with_array(column, array_text, group_wiring, sum_wiring, source="the array netlist"):
    """The column netlist with the extracted array in place of its 33 capacitors, and its wiring load."""
    group_wiring = femtofarads(group_wiring, "the group wiring")
    sum_wiring = femtofarads(sum_wiring, "the SUM wiring")
    array = read_array(array_text, source=source)
    lines = column.splitlines()
    start, end = pga_range(lines)
    header = statements("\n".join(lines[start:end]))[0][2]
    if "VSS" not in (port.upper() for port in header[2:]):
        raise WithArrayError("the pga subcircuit has no port VSS")

    # the capacitors that the array replaces
    expected = replaced()
    found = {}
    body = statements("\n".join(lines[start + 1:end]))
    family = re.compile(r"XC(F|[AB](1P?|2|4|8))(\[\d+\])?", re.I)
    for first, last, tokens in body:
        name = tokens[0].upper()
        if name in expected:
            if name in found:
                raise WithArrayError(f"the pga subcircuit has {tokens[0]} twice")
            nodes = tuple(node.upper() for node in tokens[1:3])
            if len(tokens) < 4 or tokens[3].lower() != MODEL.lower() or nodes != expected[name]:
                raise WithArrayError(f"{tokens[0]} is {' '.join(tokens[1:4])}, not a {MODEL} from "
                                     f"{expected[name][0]} to {expected[name][1]}")
            found[name] = (start + 1 + first, start + 1 + last)
        elif family.fullmatch(name):
            raise WithArrayError(f"{tokens[0]} is not one of the 33 capacitors that the array replaces")
    missing = [name for name in expected if name not in found]
    if missing:
        raise WithArrayError(f"the pga subcircuit has no capacitor {', '.join(missing)}")

    # array in its own name
    name = unused(ARRAY_NAME, subcircuits(column))
    elements = [tokens[0] for _, _, tokens in body]
    instance = unused(INSTANCE, elements)
    nets = [PINS[pin.upper()] for pin in array.pins]
    added = ["* extracted array in place of Cin and Cf", " ".join([instance, *nets, name]),
             "* wiring allowance"]
    for net in GROUPS:
        added.append(f"{unused(WIRING + net.lower(), elements)} {net} VSS {group_wiring * 1e-15:.12g}")
    added.append(f"{unused(WIRING + 'sum', elements)} SUM VSS {sum_wiring * 1e-15:.12g}")

    dropped = {index for first, last in found.values() for index in range(first, last + 1)}
    kept = [line for index, line in enumerate(lines[:end]) if index not in dropped]
    definition = [f"* {ARRAY_NAME} from {source}", " ".join([".subckt", name, *array.pins]),
                  *(" ".join(tokens) for tokens in array.statements), f".ends {name}"]
    return "\n".join(kept + added + lines[end:] + definition) + "\n"


def reduced(capacitors, driven, held):
    """fF from the driven node to each held node, every other node floating."""
    nodes = sorted({node for capacitor in capacitors for node in capacitor.nodes} | {driven, *held})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for capacitor in capacitors:
        first, second = (index[node] for node in capacitor.nodes)
        if first != second:
            matrix[first, first] += capacitor.femtofarads
            matrix[second, second] += capacitor.femtofarads
            matrix[first, second] -= capacitor.femtofarads
            matrix[second, first] -= capacitor.femtofarads

    # floating nodes that no fixed node reaches carry no charge and are left out
    fixed = [driven, *held]
    reached, queue = set(fixed), list(fixed)
    while queue:
        node = queue.pop()
        for other in nodes:
            if other not in reached and matrix[index[node], index[other]] != 0:
                reached.add(other)
                queue.append(other)
    keep = [index[node] for node in fixed]
    floating = [index[node] for node in nodes if node in reached and node not in fixed]
    result = matrix[np.ix_(keep, keep)]
    if floating:
        result = result - matrix[np.ix_(keep, floating)] @ np.linalg.solve(
            matrix[np.ix_(floating, floating)], matrix[np.ix_(floating, keep)])
    return {node: -result[0, position] for position, node in enumerate(fixed) if position}


def summing_load(text, gain=8, side="A"):
    """SUM's load in a transfer at `gain` from `side`, read from a copy that `with_array` wrote.

    The transferring groups, OUT and VSS are held and the other groups float, as in benches/floating.sp. The
    array's capacitors are its C elements and its cap_mim_m3_1 instances at the model's area term at tt. This
    leaves out the corners' and Monte Carlo's change of that term, the substrate's ties, and every device of the
    column other than the array and the wiring capacitors (the switches' junctions and overlaps among them).
    """
    if gain not in TRANSFER or side not in ("A", "B"):
        raise WithArrayError(f"no transfer at x{gain} from side {side!r}")
    lines = text.splitlines()
    start, end = pga_range(lines)
    body = statements("\n".join(lines[start + 1:end]))
    defined = {name.lower(): (name, pins) for name, pins in subcircuits(text).items()}

    arrays = []
    for _, _, tokens in body:
        words = [token for token in tokens if "=" not in token]
        if tokens[0][0].lower() == "x" and words[-1].lower() in defined:
            name, pins = defined[words[-1].lower()]
            if {"TOP", "F"} <= {pin.upper() for pin in pins}:
                arrays.append((words, read_array(text, name, "the copy", alone=False)))
    if len(arrays) != 1:
        raise WithArrayError(f"the pga subcircuit has {len(arrays)} instances of an extracted array, not one")
    words, array = arrays[0]
    if len(words) - 2 != len(array.pins):
        raise WithArrayError(f"{words[0]} has {len(words) - 2} nodes for the {len(array.pins)} pins of "
                             f"{array.name}")
    mapping = {pin.upper(): net.upper() for pin, net in zip(array.pins, words[1:-1])}
    network = [Capacitor(capacitor.name, tuple(mapping.get(node.upper(), f"{words[0]}.{node}")
                                               for node in capacitor.nodes), capacitor.femtofarads)
               for capacitor in array.capacitors]
    wiring = [Capacitor(tokens[0], tuple(node.upper() for node in tokens[1:3]), number(tokens[3]) * 1e15)
              for _, _, tokens in body if tokens[0].lower().startswith(WIRING) and len(tokens) == 4
              and number(tokens[3]) is not None]

    groups = [side + suffix for suffix in TRANSFER[gain]]
    held = [*groups, "OUT", "VSS"]
    bare = reduced(network, "SUM", held)
    full = reduced(network + wiring, "SUM", held)
    return SummingLoad(sum(full[group] for group in groups), full["OUT"], bare["VSS"], full["VSS"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.study.with_array")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--array", default=str(ARRAY))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default="build/with_array")
    parser.add_argument("--group-wiring", default="3", help="fF from each group net to VSS")
    parser.add_argument("--sum-wiring", default="5", help="fF from SUM to VSS")
    args = parser.parse_args(argv)
    try:
        group_wiring = femtofarads(args.group_wiring, "--group-wiring")
        sum_wiring = femtofarads(args.sum_wiring, "--sum-wiring")
        for path, what in ((Path(args.netlist), "column netlist (make netlist writes it)"),
                           (Path(args.array), "array netlist (signoff run signoff/prims.toml extracts it)"),
                           (Path(args.config), "configuration")):
            if not path.is_file():
                raise WithArrayError(f"{path}: no {what}")
        out = Path(args.out)
        netlist = out / "pga.spice"
        copied = with_array(Path(args.netlist).read_text(), Path(args.array).read_text(), group_wiring,
                            sum_wiring, source=Path(args.array).as_posix())
        config = config_for(Path(args.config).read_text(), netlist.as_posix())
        load = summing_load(copied)
        write_atomically(netlist, copied)
        write_atomically(out / "pga.toml", config)
    except (ValueError, OSError) as error:
        print(f"python -m urbane.study.with_array: error: {error}", file=sys.stderr)
        return 1
    print(f"{netlist}: the column with the extracted array in place of its 33 capacitors, {group_wiring:g} fF "
          f"from each group and {sum_wiring:g} fF from SUM to VSS; {out / 'pga.toml'} simulates it")
    print(f"SUM at x8, the other groups floating: Cin {load.cin:.2f} fF, Cf {load.cf:.2f} fF, "
          f"{load.array:.2f} fF beyond them from the array, {load.wired:.2f} fF with the wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
