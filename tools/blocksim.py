#!/usr/bin/env python3
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic import MeasurementError
from throic.simulate import ROOT, corner_header, corners, expand, run


def main():
    parser = argparse.ArgumentParser(description="run a block deck outside signoff at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--cells", action="store_true", help="include every built cell netlist")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"blocksim: no corner {args.corner}")
    deck = pathlib.Path(args.deck).resolve()
    folder = pathlib.Path(args.out or ROOT / "build/blocksim" / deck.stem / args.corner)
    cells = "".join(path.read_text() for path in sorted((ROOT / "build/netlist").glob("*.spice")))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    title, body = expand(deck.read_text()).split("\n", 1)
    include = ".include cells.spice\n" if args.cells else ""
    text = title + "\n" + corner_header(table[args.corner]) + include + body
    try:
        for name, value in run(folder, text).items():
            print(f"{args.corner}: {name} = {value:.6g}")
    except MeasurementError as error:
        sys.exit(f"blocksim: {error}")


if __name__ == "__main__":
    main()
