import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("gain", "settle", "supply", "mismatch", "range", "pixel")
CHANGES = ("change_x1_x8", "change_x8_x1", "change_x4_x8", "change_x16_x1", "change_x1_x2")


@pytest.mark.parametrize("bench", DECKS)
def test_bench_probes_ports_only(bench):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    assert text.startswith("* "), "a deck starts with its title line"
    assert not re.search(r"[vi]\(x\w*\.", text, re.I)


def test_change_rows_are_judged():
    config = tomllib.loads((ROOT / "signoff/pga.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for name in CHANGES:
        assert rows[name]["figure"] == f"gain.{name}_mv"
        assert (rows[name]["min"], rows[name]["max"]) == (-1.0, 1.0)
