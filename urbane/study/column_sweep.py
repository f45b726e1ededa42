"""Column-layout arrays over a sweep of groups and unit widths, with a configuration that judges them.

`python -m urbane.study.column_sweep --out build/column_sweep` draws the cells and writes
build/column_sweep/sweep.toml; `signoff run build/column_sweep/sweep.toml --only drc,lvs` judges them.
It is a study of the primitive's reach, not part of make test.
"""

import argparse
import sys
from pathlib import Path

from urbane.netlist import write_atomically
from urbane.prims import capcc

COLUMN = "a1:1,b1:1,a1p:1,b1p:1,a2:2,b2:2,a4:4,b4:4,a8:8,b8:8,f:1"
REVERSED = "a8:8,b8:8,a4:4,b4:4,a2:2,b2:2,a1p:1,b1p:1,a1:1,b1:1,f:1"


def cases():
    """(name, groups, width) of every cell in the sweep."""
    out = [(f"one_pair_w{step}", "a:1,b:1,f:1", step / 10) for step in range(10, 120)]
    out += [(f"reversed_w{round(width * 100)}", REVERSED, width) for width in (2.0, 3.0, 3.5, 4.32, 6.0)]
    out += [(f"column_w{round(width * 100)}", COLUMN, width) for width in (1.0, 3.0, 8.0)]
    out += [("uneven_w150", "a:3,b:3,c:1,d:1,f:1", 1.5), ("wide_w1730", "a:2,b:2,x:5,y:5,f:1", 17.3),
            ("sixteen_w432", "a:16,b:16,f:1", 4.32), ("small_w300", "p:1,q:1,r:2,s:2,f:1", 3.0),
            ("two_w1730", "a:2,b:2,f:1", 17.3),
            ("six_pairs_w200", "a:1,b:1,c:1,d:1,e:1,g:1,h:1,i:1,j:1,k:1,m:1,n:1,f:1", 2.0)]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urbane.study.column_sweep")
    parser.add_argument("--out", default="build/column_sweep")
    args = parser.parse_args(argv)
    out = Path(args.out)
    drawn = []
    for name, groups, width in cases():
        try:
            capcc("40f", groups, name=name, layout="column", width=width).write(out)
        except ValueError as error:
            print(f"{name}: refused: {error}")
            continue
        drawn.append(name)
    config = ['include = "signoff/prims.limits.toml"', 'name = "column_sweep"', "", "[library]",
              "cells = [" + ", ".join(f'"{name}"' for name in drawn) + "]",
              f'layout = "{out}/{{cell}}.gds"', f'schematic = "{out}/{{cell}}.spice"']
    write_atomically(out / "sweep.toml", "\n".join(config) + "\n")
    print(f"{len(drawn)} cells in {out}; signoff run {out}/sweep.toml --only drc,lvs judges them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
