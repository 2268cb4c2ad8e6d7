"""Writes build/layout/{cell}.gds for the drawn blocks."""

import importlib
import pathlib
import sys

import klayout.db as db

LEAVES = ("ota", "comparator", "bias", "level_shifter", "drain_switch", "fgcell")
BLOCKS = LEAVES + ("column", "alyinject")


def build(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    module = importlib.import_module(f"layout.{name}")
    cell = module.draw(layout)
    if cell.name != name:
        raise SystemExit(f"layout: {name}.draw made a top cell named {cell.name}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def main(argv):
    folder = pathlib.Path("build/layout")
    names = argv or BLOCKS
    for name in names:
        if name not in BLOCKS:
            raise SystemExit(f"layout: no block '{name}'; the drawn blocks are: {' '.join(BLOCKS)}")
        print(f"layout: wrote {build(name, folder)}")


if __name__ == "__main__":
    main(sys.argv[1:])
