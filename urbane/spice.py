"""ngspice runs that the project makes itself, with the kit's combined models."""

import os
import subprocess
from pathlib import Path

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
