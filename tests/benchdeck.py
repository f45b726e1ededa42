import re
from pathlib import Path

from urbane import spice

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(bench, cells, folder, corner="tt", vdd=3.3):
    """Runs a bench deck on schematic cells with the kit's models, as ngspice -b, and returns its figures."""
    library = spice.model_library()
    body = (ROOT / bench).read_text().splitlines()
    deck = [f"* {bench} on schematic cells", f".lib {library} {corner}", f".param vdd={vdd}"]
    deck += [line for text in cells for line in text.splitlines()]
    deck += body[1:]
    return parse_figures(spice.run("\n".join(deck) + "\n", folder, timeout=300))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise RuntimeError("the run printed no figure")
    return figures
