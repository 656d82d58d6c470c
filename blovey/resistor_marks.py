# =============================================================================
# resistor_marks.py       EXTBlock and nSD marks on Magic's poly resistors
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
NSD      = (7, 0)

# Magic draws the resistor body on PolyRes and its heads on GatPoly. Rppd.d
# and Rhi.e want EXTBlock 0.18 um around both, and Magic's own output rule
# grows nSD by the same amount on rhigh.
MARGIN_UM = 0.18

# Bodies of one generated array lie 0.48 um apart, which leaves their marks
# closer than EXTB.b allows, so gaps under that space are filled.
EXTB_SPACE_UM = 0.31

# Magic's cell names for the generated resistors, and the marks each needs
MARKS = {"rppd": (EXTBLOCK,), "rhigh": (EXTBLOCK, NSD)}
CELL_NAME = re.compile(r"^(rppd|rhigh)(_[A-Z0-9]+)?$")


class MarkError(ValueError):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def mark_cell(layout, cell, kind):
    """Add the marks of one resistor cell and return the number of layers written."""
    marker = region(layout, cell, POLYRES)
    body = (region(layout, cell, GATPOLY) + marker).merged().interacting(marker)
    if marker.is_empty() or body.is_empty():
        raise MarkError(f"resistor cell {cell.name} has no PolyRes body")
    margin = int(round(MARGIN_UM / layout.dbu))
    half_space = int(round(EXTB_SPACE_UM / 2 / layout.dbu))
    mark = body.sized(margin).merged().sized(half_space).sized(-half_space).merged()
    for layer in MARKS[kind]:
        index = layout.layer(*layer)
        existing = db.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert((existing + mark).merged())
    return len(MARKS[kind])


def add_marks(path):
    """Mark every generated rppd and rhigh cell of a GDS in place; returns the cells marked."""
    path = Path(path)
    if not path.is_file():
        raise MarkError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MarkError(f"{path} cannot be read: {error}") from error
    if layout.cells() == 0:
        raise MarkError(f"{path} holds no cell")
    marked = []
    for cell in layout.each_cell():
        match = CELL_NAME.match(cell.name)
        if match:
            mark_cell(layout, cell, match.group(1))
            marked.append(cell.name)
    if marked:
        layout.write(str(path))
    return marked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blovey.resistor_marks",
                                     description="Add EXTBlock and nSD to Magic's rppd and rhigh cells.")
    parser.add_argument("gds", nargs="+", help="GDS written by Magic, changed in place")
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.gds:
        try:
            marked = add_marks(path)
        except MarkError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{path}: {len(marked)} resistor cells marked")
    return status


if __name__ == "__main__":
    sys.exit(main())
