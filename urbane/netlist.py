"""Schematic to numeric SPICE netlist, through xschem and the generated parameter file.

Device attributes in a schematic name their sizes as bare parameter names
(``W=w_in L=l_in nf=nf_in``), or as a quoted expression (``W='2*w_in'``) when
arithmetic is needed. xschem passes both through unchanged, and ngspice reads
the raw netlist the same way when the parameter file is included. Braces are
read too, but in a ``.sch`` file they must be escaped as ``\\{w_in\\}``.

The written netlist holds numbers only. Every parameter reference is replaced
by its value, and every expression of the kit's symbols (``ad``, ``as``,
``pd``, ``ps``, ``nrd``, ``nrs``) is evaluated with the instance's own ``W``,
``L``, ``nf`` and ``mult``.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

# None puts the schematic's own folder on xschem's library path
LIBRARY = None
KIT = "sky130A"
XSCHEM_TIMEOUT = 300

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?(?![a-z0-9_])"
NAME = r"[a-z_][a-z0-9_]*"
TOKEN = re.compile(rf"\s*(?:(?P<number>{NUMBER})|(?P<name>{NAME})|(?P<operator>[-+*/()]))", re.I)
PARAM_LINE = re.compile(rf"\s*\.param\s+(?P<name>{NAME})\s*=\s*(?P<value>\S+)\s*", re.I)
SIGNED = re.compile(rf"[-+]?{NUMBER}", re.I)
ASSIGNMENT = re.compile(rf"(?P<key>{NAME})\s*=\s*", re.I)

# the instance's own values, which the kit's expressions use
OWN = ("w", "l", "nf", "mult")

# xschem can exit 0 after these, so its output is searched for them
FAULT_LINE = re.compile(r"^Error\b|Symbol not found|unable to open file", re.I)
SKIPPED = re.compile(r"^SKIP RECORD\n(.*?)END SKIP RECORD", re.S | re.M)
AUTOMATIC_NET = re.compile(r"net\d+")


class NetlistError(ValueError):
    """A schematic, a parameter file or an xschem run that cannot give a numeric netlist."""


class UnknownParameter(NetlistError):
    def __init__(self, name):
        super().__init__(name)
        self.name = name


def scaled(text):
    """The value of a SPICE number such as 2, -0.5, 1.5e-6, 40f, 2.2meg (m is milli, as in SPICE)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text, re.I)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def read_params(path):
    """Parameters of a SPICE parameter file, as a dict of lower-case name to float.

    Every line is blank, a comment starting with ``*``, or ``.param name = value``
    with exactly one assignment. A value is a plain number with an optional SPICE
    scale suffix (t, g, meg, k, m, u, n, p, f, in either case, m being milli);
    unit letters after it, expressions and other parameter names are refused.
    Names are case-insensitive, as in ngspice. A name set twice, or one of
    w, l, nf and mult, which the kit's expressions use for the instance's own
    values, is refused too. A missing or empty file, or any other line, raises
    NetlistError with the file name and line number.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such parameter file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    params = {}
    first = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = PARAM_LINE.fullmatch(line)
        if not match:
            raise NetlistError(f"{path}:{number}: expected '.param name = value', found {line.strip()!r}")
        name, value = match.group("name").lower(), match.group("value")
        if not SIGNED.fullmatch(value):
            raise NetlistError(f"{path}:{number}: value of {name} is not a number: {value!r}")
        if name in OWN:
            raise NetlistError(f"{path}:{number}: {name} is the instance's own value in the kit's expressions, "
                               "so it cannot be a parameter name")
        if name in params:
            raise NetlistError(f"{path}:{number}: {name} is set again (first on line {first[name]})")
        params[name] = scaled(value)
        first[name] = number
    if not params:
        raise NetlistError(f"{path}: holds no .param line")
    return params


class Expression:
    """Recursive-descent reader of +, -, *, /, parentheses, int(), numbers and names."""

    def __init__(self, text, scope):
        self.scope = scope
        self.tokens = []
        position = 0
        while position < len(text):
            if not text[position:].strip():
                break
            match = TOKEN.match(text, position)
            if not match:
                raise NetlistError(f"unexpected text at {text[position:].strip()!r}")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind)))
            position = match.end()
        self.index = 0

    def value(self):
        if not self.tokens:
            raise NetlistError("empty expression")
        result = self.sum()
        if self.index < len(self.tokens):
            raise NetlistError(f"unexpected {self.tokens[self.index][1]!r}")
        if not math.isfinite(result):
            raise NetlistError("result is not finite")
        return result

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, operator):
        if self.peek() == ("operator", operator):
            self.index += 1
            return True
        return False

    def sum(self):
        result = self.product()
        while True:
            if self.take("+"):
                result += self.product()
            elif self.take("-"):
                result -= self.product()
            else:
                return result

    def product(self):
        result = self.unary()
        while True:
            if self.take("*"):
                result *= self.unary()
            elif self.take("/"):
                divisor = self.unary()
                if divisor == 0:
                    raise NetlistError("division by zero")
                result /= divisor
            else:
                return result

    def unary(self):
        if self.take("-"):
            return -self.unary()
        if self.take("+"):
            return self.unary()
        return self.primary()

    def primary(self):
        kind, text = self.peek()
        if kind is None:
            raise NetlistError("expression ends too early")
        self.index += 1
        if kind == "number":
            return scaled(text)
        if kind == "name":
            if self.take("("):
                argument = self.sum()
                if not self.take(")"):
                    raise NetlistError(f"missing ')' after the argument of {text}")
                if text.lower() != "int":
                    raise NetlistError(f"unknown function {text}()")
                return float(math.trunc(argument))
            if text.lower() not in self.scope:
                raise UnknownParameter(text)
            return self.scope[text.lower()]
        if text == "(":
            result = self.sum()
            if not self.take(")"):
                raise NetlistError("missing ')'")
            return result
        raise NetlistError(f"unexpected {text!r}")


def evaluate(text, scope):
    """The value of one attribute: a number, a name, or an expression bare, in quotes or in braces.

    scope maps lower-case names to floats. Only +, -, *, /, parentheses and
    int() (which truncates, as in ngspice) are read, and no Python is run.
    """
    inner = text
    if len(text) >= 2 and (text[0], text[-1]) in (("'", "'"), ("{", "}")):
        inner = text[1:-1]
    return Expression(inner, scope).value()


def compact(value):
    """A number in its shortest usual form (12 rather than 12.0, 0.58 rather than 0.5799999999)."""
    text = format(value, ".12g")
    return "0" if text == "-0" else text


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_fields(line):
    """Positional words and key=value pairs of an instance line; quoted and braced values may hold spaces."""
    words, pairs = [], []
    position = 0
    while True:
        while position < len(line) and line[position].isspace():
            position += 1
        if position >= len(line):
            return words, pairs
        assignment = ASSIGNMENT.match(line, position)
        if not assignment:
            end = position
            while end < len(line) and not line[end].isspace():
                end += 1
            if pairs:
                raise NetlistError(f"{line[position:end]!r} follows the parameters")
            words.append(line[position:end])
            position = end
            continue
        position = assignment.end()
        opening = line[position:position + 1]
        if opening == "'":
            end = line.find("'", position + 1)
            if end < 0:
                raise NetlistError(f"unclosed quote in {assignment.group('key')}")
            end += 1
        elif opening == "{":
            depth, end = 0, position
            while end < len(line):
                depth += {"{": 1, "}": -1}.get(line[end], 0)
                end += 1
                if depth == 0:
                    break
            if depth:
                raise NetlistError(f"unclosed brace in {assignment.group('key')}")
        else:
            end = position
            while end < len(line) and not line[end].isspace():
                end += 1
        if end == position:
            raise NetlistError(f"{assignment.group('key')} has no value")
        pairs.append((assignment.group("key"), line[position:end]))
        position = end


def evaluate_instance(line, params, source):
    """An X instance line with every parameter value replaced by its number, and a list of errors."""
    words, pairs = split_fields(line)
    if len(words) < 2:
        raise NetlistError("no subcircuit named")
    name = words[0]
    values, own, errors = {}, {}, []

    def attempt(index, scope):
        key, text = pairs[index]
        try:
            values[index] = evaluate(text, scope)
        except UnknownParameter as error:
            if error.name.lower() in OWN and key.lower() not in OWN:
                errors.append(f"{name}: {key}={text} uses {error.name}, which the instance does not set")
            else:
                errors.append(f"{name}: parameter {error.name} (in {key}={text}) is not in {source}")
        except NetlistError as error:
            errors.append(f"{name}: cannot evaluate {key}={text}: {error}")

    # own sizes come from the file alone, and the kit's expressions then use them
    for index, (key, text) in enumerate(pairs):
        if key.lower() in OWN:
            attempt(index, params)
            if index in values:
                own[key.lower()] = values[index]
    if errors:
        return None, errors
    for index, (key, text) in enumerate(pairs):
        if key.lower() not in OWN:
            attempt(index, {**params, **own})
    if errors:
        return None, errors
    fields = words + [f"{key}={compact(values[index])}" for index, (key, text) in enumerate(pairs)]
    return " ".join(fields), []


def evaluate_netlist(text, params, source="the parameter file"):
    """Numeric SPICE text from xschem's netlist text and a dict of parameters.

    Comment lines, .subckt, .ends and .global are kept, .end is dropped, and every
    instance must be a subcircuit call (X). Any other line, a subcircuit
    with parameters of its own, or a value that cannot be evaluated raises
    NetlistError, which lists every such fault.
    """
    output, errors = [], []
    for line in join_continuations(text):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            output.append(line)
            continue
        keyword = stripped.split()[0].lower()
        if keyword == ".subckt":
            if "=" in stripped:
                errors.append(f"subcircuit parameters are not supported: {stripped}")
            output.append(stripped)
        elif keyword in (".ends", ".global"):
            output.append(stripped)
        elif keyword == ".end":
            continue
        elif keyword.startswith("x"):
            try:
                evaluated, faults = evaluate_instance(stripped, params, source)
            except NetlistError as error:
                errors.append(f"{stripped.split()[0]}: {error}")
                continue
            errors += faults
            if evaluated:
                output.append(evaluated)
        else:
            errors.append(f"unsupported netlist line (only subcircuit instances are read): {stripped}")
    if errors:
        raise NetlistError("\n".join(errors))
    return "\n".join(output) + "\n"


def kit_rcfile():
    """The kit's xschemrc under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise NetlistError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    rcfile = Path(root) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschem set-up of {KIT} at {rcfile}")
    return rcfile


def xschem_faults(messages):
    """Lines of xschem's output that make its netlist untrustworthy, each once."""
    faults = []
    skipped = " ".join(" ".join(SKIPPED.findall(messages)).split())
    if skipped:
        faults.append(f"skipped unreadable text (an unescaped {{ or }} in an attribute does this): {skipped}")
    faults += [line.strip() for line in messages.splitlines() if FAULT_LINE.search(line)]
    return list(dict.fromkeys(faults))


def floating_pins(lines):
    """Pins alone on a net that xschem named itself, which is what a label placed off its pin gives."""
    faults = []
    ports, pins = set(), {}
    for line in lines + [".ends"]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            ports, pins = set(words[2:]), {}
        elif keyword == ".ends":
            for net, names in pins.items():
                if len(names) == 1 and net not in ports and AUTOMATIC_NET.fullmatch(net):
                    faults.append(f"{names[0]}: {net} reaches this pin only "
                                  "(a wire or label is missing or off the pin)")
            pins = {}
        elif keyword.startswith("x"):
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word)
            for net in positional[1:-1]:
                pins.setdefault(net, []).append(words[0])
    return faults


def xschem_netlist(schematic):
    """The raw SPICE netlist that xschem writes of a schematic, with its top level as a .subckt.

    xschem runs in batch with the kit's xschemrc, the schematic's own
    folder on its library path, and HOME pointed at a scratch folder, because
    it writes recent_files there even in batch. Its exit status, its messages
    and the netlist are all checked, since a missing symbol or an unreadable
    attribute leaves the exit status at 0.
    """
    schematic = Path(schematic)
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: no such schematic")
    if schematic.suffix != ".sch":
        raise NetlistError(f"{schematic}: not an xschem schematic (.sch)")
    rcfile = kit_rcfile()
    name = schematic.stem

    # the kit's xschemrc opens a TCP port for bespice, which a batch run must not do
    setup = ("set top_is_subckt 1; set spiceprefix 1; set lvs_netlist 0; set bespice_listen_port {}; "
             "append XSCHEM_LIBRARY_PATH :$env(URBANE_XSCHEM_LIBRARY)")
    with tempfile.TemporaryDirectory(prefix="urbane_netlist_") as scratch:
        home = Path(scratch) / "home"
        (home / ".xschem").mkdir(parents=True)
        folder = Path(scratch) / "netlist"
        folder.mkdir()
        library = LIBRARY if LIBRARY is not None else schematic.resolve().parent
        environment = {**os.environ, "HOME": str(home), "PDK": KIT, "URBANE_XSCHEM_LIBRARY": str(library)}

        # -r keeps stdout and stderr open, which xschem otherwise closes when they are pipes
        command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", setup,
                   "-o", str(folder), "-N", f"{name}.spice", str(schematic.resolve())]
        try:
            result = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
        except FileNotFoundError:
            raise NetlistError("xschem is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{schematic}: xschem did not finish in {XSCHEM_TIMEOUT} s") from None
        messages = (result.stdout + "\n" + result.stderr).strip()
        faults = xschem_faults(messages)
        if result.returncode != 0:
            detail = "\n".join(faults) or messages
            raise NetlistError(f"{schematic}: xschem failed (exit {result.returncode}):\n{detail}")
        if faults:
            raise NetlistError(f"{schematic}: xschem reported:\n" + "\n".join(faults))
        target = folder / f"{name}.spice"
        if not target.is_file():
            raise NetlistError(f"{schematic}: xschem wrote no netlist:\n{messages}")
        text = target.read_text()

    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{schematic}: xschem left out instances:\n" + "\n".join(missing))
    lines = join_continuations(text)
    if not any(line.split()[:2] == [".subckt", name] for line in lines):
        raise NetlistError(f"{schematic}: the netlist has no .subckt {name}")
    if not any(line[:1].lower() == "x" for line in lines):
        raise NetlistError(f"{schematic}: the netlist holds no instance")
    floating = floating_pins(lines)
    if floating:
        raise NetlistError(f"{schematic}: unconnected pins:\n" + "\n".join(floating))
    return text


def netlist(schematic, params, out):
    """Writes the numeric netlist of schematic to out, and returns out as a Path.

    params is a parameter file (read with read_params), a list of such files,
    which must not set one name twice, or a dict of lower-case names to
    floats. The top level is written as ``.subckt NAME PORTS``, NAME
    being the schematic's base name and the ports in the order of NAME.sym
    beside it, if there is one. The file is written only when every step has
    passed, so a failure (NetlistError) writes nothing, not even part of it.
    """
    schematic, out = Path(schematic), Path(out)
    if isinstance(params, dict):
        values, source = {key.lower(): value for key, value in params.items()}, "the parameters given"
        label = source
    elif isinstance(params, (list, tuple)):
        values, origin = {}, {}
        for path in params:
            for name, value in read_params(path).items():
                if name in values:
                    raise NetlistError(f"{path}: {name} is set in {origin[name]} too")
                values[name], origin[name] = value, path
        source = " and ".join(str(path) for path in params)
        label = " and ".join(Path(path).name for path in params)
    else:
        values, source = read_params(params), str(params)
        label = Path(source).name
    body = evaluate_netlist(xschem_netlist(schematic), values, source)
    text = f"* {schematic.stem} from {schematic.name} with {label}\n" + body

    write_atomically(out, text)
    return out


def subcircuit_range(lines, name, what="the netlist"):
    """(start, end): the indices of the one `.subckt NAME` line and of its `.ends`, or NetlistError."""
    pattern = re.compile(rf"\s*\.subckt\s+{re.escape(name)}\s", re.I)
    starts = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(starts) != 1:
        raise NetlistError(f"{what} has {len(starts)} {name} subcircuits, not one")
    ends = [index for index in range(starts[0], len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)]
    if not ends:
        raise NetlistError(f"the {name} subcircuit has no .ends")
    return starts[0], ends[0]


def write_atomically(path, text):
    """Writes text to path through a staged file, so that a reader never sees part of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, staged = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(staged, path)
    finally:
        if os.path.exists(staged):
            os.unlink(staged)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.netlist",
                                     description="Numeric SPICE netlist of an xschem schematic and a parameter file.")
    parser.add_argument("schematic", metavar="SCHEMATIC.sch")
    parser.add_argument("--params", required=True, action="append", metavar="PARAMFILE",
                        help="file of '.param name = value' lines; give it again for another file")
    parser.add_argument("-o", "--out", required=True, metavar="OUT.spice", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        params = args.params[0] if len(args.params) == 1 else args.params
        path = netlist(args.schematic, params, args.out)
    except (NetlistError, OSError) as error:
        print(f"python -m urbane.netlist: error: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
