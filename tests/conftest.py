import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """The gm/ID tables that make gmid writes, swept into a scratch folder where any is missing."""
    from urbane.sizing import gmid

    folder = ROOT / "build/gmid"
    needed = [(model, corner) for model in gmid.DEVICES for corner in gmid.CORNERS]
    if all((folder / f"{model}_{corner}.npz").is_file() for model, corner in needed):
        return folder
    folder = tmp_path_factory.mktemp("gmid")
    for model, corner in needed:
        gmid.sweep(model, corner, folder)
    return folder
