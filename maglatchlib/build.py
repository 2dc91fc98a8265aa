"""Layout build"""

import argparse
import pathlib

from maglatchlib import pdk
from maglatchlib.cells import build_latch, build_pulse_gen
from maglatchlib.testcells import write_test_cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the library's layouts as GDS.")
    parser.add_argument("folder", type=pathlib.Path, help="output folder, such as build/gds")
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)

    # Build the latch cell
    latch = build_latch(pdk.new_layout())
    path = arguments.folder / "latch.gds"
    latch.cell.write(str(path))
    print(f"build: latch {latch.width / 1000:.3f} x {latch.height / 1000:.3f} um = {latch.area_um2:.2f} um2 -> {path}")

    # Build the pulse generator cell
    pulse_gen = build_pulse_gen(pdk.new_layout())
    path = arguments.folder / "pulse_gen.gds"
    pulse_gen.cell.write(str(path))
    print(f"build: pulse_gen {pulse_gen.width / 1000:.3f} x {pulse_gen.height / 1000:.3f} um = {pulse_gen.area_um2:.2f} um2 -> {path}")

    # Build the primitives' test cells
    write_test_cells(arguments.folder)


if __name__ == "__main__":
    main()
