from pathlib import Path

import pytest

from urbane import picture
from urbane.prims import capcc

ROOT = Path(__file__).resolve().parent.parent


def test_draws_a_small_png(tmp_path):
    paths = capcc("40f", "a:1,b:1,f:1", layout="column", width=3.0).write(tmp_path)
    out = picture.draw(paths["gds"], tmp_path / "cell.png")
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    height = int.from_bytes(data[20:24], "big")
    width = int.from_bytes(data[16:20], "big")
    assert height == 640 and 0 < width < height


@pytest.mark.parametrize("source, message", [("missing.gds", "no such file"),
                                             (ROOT / "tests/cases/garbled.gds", "unreadable GDS")])
def test_bad_layout_fails_and_writes_nothing(tmp_path, source, message):
    source = tmp_path / source if isinstance(source, str) else source
    with pytest.raises(ValueError, match=message):
        picture.draw(source, tmp_path / "cell.png")
    assert not (tmp_path / "cell.png").exists()
    assert picture.main([str(source), "-o", str(tmp_path / "cell.png")]) == 1
