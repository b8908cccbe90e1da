"""Draws firmchop's cells: python3 layout/build.py [--pictures] FOLDER [CELL ...] writes FOLDER/CELL.gds or .png.

Each drawn cell is the module of its name in this folder, with draw(layout) returning its Drawing."""

import argparse
import importlib
import os

from draw import new_layout, picture, write

CELLS = ["chopper", "input_stage", "divider", "output_stage", "class_ab_control", "bias", "ripple_loop", "core", "opamp", "firmchop"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--pictures", action="store_true", help="PNG pictures in place of GDS")
    arguments = parser.parse_args()

    os.makedirs(arguments.folder, exist_ok=True)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"no drawn cell {name}; the drawn cells are {', '.join(CELLS)}")
        drawing = importlib.import_module(name).draw(new_layout())
        if arguments.pictures:
            picture(drawing, os.path.join(arguments.folder, f"{name}.png"))
        else:
            write(drawing, arguments.folder)


if __name__ == "__main__":
    main()
