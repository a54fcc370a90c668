"""Write build/netlists/CELL.spice for the named cells (all when none is named)."""

import argparse
import pathlib
import sys

from . import flop, mux, tristate
from .devices import write_spice

CELLS = {**tristate.CELLS, **mux.CELLS, **flop.CELLS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cells.netlists")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="build/netlists")
    args = parser.parse_args(argv)

    names = args.cells or sorted(CELLS)
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        sys.exit(f"cells.netlists: no netlist for {', '.join(unknown)}")

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        module, ports, *upper = CELLS[name]
        with open(out / f"{name}.spice", "w") as f:
            write_spice(module, ports.split(), f, *upper)
        print(f"wrote {out / name}.spice")


if __name__ == "__main__":
    main()
