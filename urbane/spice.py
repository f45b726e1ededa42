"""ngspice runs that the project makes itself, with the kit's combined models."""

import os
import subprocess
from pathlib import Path

import numpy as np

ERRORS = ("could not find", "unknown subckt", "no such vector")


def model_library():
    """The combined model library that signoff also loads."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"no combined model library at {path}")
    return path


def run(text, folder, name="deck.sp", timeout=900):
    """Runs a deck in batch on one thread and returns its log, failing on any error that ngspice reports."""
    path = Path(folder) / name
    path.write_text(text)

    # ngspice runs two OpenMP threads unless told otherwise, and two such runs on two cores crawl
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on the PATH") from None
    log = result.stdout + result.stderr
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(error in line.lower() for error in ERRORS)]
    bad += [line for line in result.stderr.splitlines() if "error" in line.lower() and line not in bad]
    if result.returncode != 0 or bad:
        detail = "\n".join(bad) or log[-2000:]
        raise RuntimeError(f"ngspice failed on {path}:\n{detail}")
    return log


def read_table(path, what, columns=None, header=False):
    """The numbers of a file that ngspice's wrdata writes, as (column names or None, array of rows).

    With header, the first line names the columns, as `set wr_vecnames`
    writes it; otherwise columns gives their count. Blank lines are passed
    over. An empty file, a row that is not `what` or has another count of
    numbers, a value that is not finite and fewer than two rows raise
    ValueError naming the file.
    """
    path = Path(path)
    lines = path.read_text(errors="replace").splitlines()
    names = None
    if header:
        if not lines:
            raise ValueError(f"{path}: empty file")
        names = lines[0].split()
        columns = len(names)
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 2 if header else 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = None
        if values is None or len(values) != columns:
            raise ValueError(f"{path}:{number}: not {what}: {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    return names, data
