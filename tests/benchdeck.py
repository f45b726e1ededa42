import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(bench, cells, folder, corner="tt", vdd=3.3):
    """Runs a bench deck on schematic cells with the kit's models, as ngspice -b, and returns its figures."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no model library at {library}")
    body = (ROOT / bench).read_text().splitlines()
    deck = [f"* {bench} on schematic cells", f".lib {library} {corner}", f".param vdd={vdd}"]
    deck += [line for text in cells for line in text.splitlines()]
    deck += body[1:]
    path = Path(folder) / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=300)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return parse_figures(result.stdout)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise RuntimeError("the run printed no figure")
    return figures
