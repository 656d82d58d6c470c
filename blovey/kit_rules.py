# =============================================================================
# kit_rules.py            Latch-up tie distance and wide-line spacing
# =============================================================================

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# the deck counts a parallel run only when it exceeds the run by 1 nm
RUN_STEP_UM   = 0.001
SEARCH_FACTOR = 4
CIRCLE_POINTS = 512


class KitRuleError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Kit tables
# -----------------------------------------------------------------------------

def deck_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def read_layers(path):
    """Layer and datatype of each drawn layer, by the deck's own names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitRuleError(f"kit layer table {path} cannot be read: {error}") from error
    layers = {}
    for name, layer, datatype in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M):
        layers[name] = (int(layer), int(datatype))
    needed = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw", "cont_drw",
              "metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw", "topmetal2_drw", "ind_drw"]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise KitRuleError(f"kit layer table {path} lacks {', '.join(missing)}")
    return layers


def read_values(path):
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitRuleError(f"kit rule values {path} cannot be read: {error}") from error
    return values


def wide_rules(values):
    """Wide-line rules as (name, deck layer, width, run, space), all in um."""
    rules = []
    for suffix in ("e", "f"):
        rules.append((f"M1.{suffix}", "metal1_drw", values[f"M1_{suffix}_w"], values[f"M1_{suffix}_cr"],
                      values[f"M1_{suffix}"]))
    for number in range(2, 6):
        for suffix in ("e", "f"):
            rules.append((f"M{number}.{suffix}", f"metal{number}_drw", values[f"Mn_{suffix}_w"],
                          values[f"Mn_{suffix}_cr"], values[f"Mn_{suffix}"]))
    rules.append(("TM2.bR", "topmetal2_drw", values["TM2_bR_w"], values["TM2_bR_cr"], values["TM2_bR"]))
    return [(name, layer, float(width), float(run), float(space)) for name, layer, width, run, space in rules]


class Kit:
    def __init__(self, folder=None):
        folder = Path(folder) if folder else deck_folder()
        self.layers = read_layers(folder / "layers_def.drc")
        values = read_values(folder / "sg13g2_tech_default.json")
        try:
            self.tie_limit = float(values["LU_b"])
            self.wide_rules = wide_rules(values)
        except (KeyError, TypeError, ValueError) as error:
            raise KitRuleError(f"kit rule values lack {error}") from error


# -----------------------------------------------------------------------------
# Layout access
# -----------------------------------------------------------------------------

class Cell:
    def __init__(self, path, name, kit):
        path = Path(path)
        if not path.is_file():
            raise KitRuleError(f"{path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise KitRuleError(f"{path} cannot be read: {error}") from error
        if not self.layout.has_cell(name):
            raise KitRuleError(f"{path} holds no cell {name}")
        self.cell = self.layout.cell(name)
        if self.cell.bbox().empty():
            raise KitRuleError(f"cell {name} in {path} is empty")
        self.kit = kit
        self.dbu = self.layout.dbu

    def region(self, name):
        layer, datatype = self.kit.layers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))


# -----------------------------------------------------------------------------
# LU.b: N+ area outside NWell to the nearest substrate tie
# -----------------------------------------------------------------------------

def tie_areas(cell):
    """N+ area as the kit's deck derives it, and substrate ties that carry a contact."""
    digisub = cell.region("digisub_drw")
    pwell = (db.Region(cell.cell.bbox()) - cell.region("pwell_block") - cell.region("nwell_drw")
             - (digisub - digisub.sized(-cell.to_dbu(0.001))))
    activ = cell.region("activ_drw")
    psd = cell.region("psd_drw")
    nplus = (activ - (psd + cell.region("nsd_block"))) & pwell
    ties = ((activ & psd) & pwell).interacting(cell.region("cont_drw"))
    return nplus.merged(), ties.merged()


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# The reach is built edge by edge, because the Minkowski sum of a whole guard
# ring with its holes took seconds for each step of the search.
def covered(nplus, ties, radius):
    if radius <= 0:
        return nplus.is_empty()
    circle = disc(radius)
    reach = db.Region()
    for edge in ties.edges().each():
        reach.insert(circle.minkowski_sum(edge, False))
    return (nplus - (reach + ties).merged()).is_empty()


def largest_tie_distance(nplus, ties):
    """Largest distance in dbu from any point of nplus to the nearest tie.

    The disc is drawn inside its circle, so the figure can only err high, by
    about one dbu.
    """
    box = nplus.bbox() + ties.bbox()
    high = 2 * int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    low = 0
    if not covered(nplus, ties, high):
        raise KitRuleError("N+ area is not covered even at the layout's diagonal")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high


def check_ties(cell):
    nplus, ties = tie_areas(cell)
    limit = cell.kit.tie_limit
    if nplus.is_empty():
        raise KitRuleError("no N+ area outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        return False, None, f"no contacted substrate tie outside NWell, at most {limit:g} um"
    distance = largest_tie_distance(nplus, ties) * cell.dbu
    return distance <= limit, distance, f"{distance:.3f} um, at most {limit:g} um"


# -----------------------------------------------------------------------------
# Space beside a wide line
# -----------------------------------------------------------------------------

# The check runs unshielded. The deck's shielded check lets the neighbour's
# own edge hide a wide line from another wide line, so two wide lines closer
# than the rule's space would pass it.
def wide_pairs(metal, wide, space, run):
    return metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run, None, False)


def least_wide_space(metal, wide, run, search):
    """Least space in dbu beside a wide line, or None when nothing lies within search."""
    if wide_pairs(metal, wide, search, run).is_empty():
        return None
    low, high = 0, search
    while high - low > 1:
        middle = (low + high) // 2
        if wide_pairs(metal, wide, middle, run).is_empty():
            low = middle
        else:
            high = middle
    return low


def check_wide_rule(cell, layer, width, run, space):
    metal = cell.region(layer).merged()
    candidates = metal
    if layer == "topmetal2_drw":
        # inductors are no wide lines for TM2.bR, as in the deck
        candidates = metal - cell.region("ind_drw")
    half = cell.to_dbu(width / 2)
    wide = candidates.sized(-half).sized(half)
    run_dbu = cell.to_dbu(run + RUN_STEP_UM)
    space_dbu = cell.to_dbu(space)
    search = SEARCH_FACTOR * space_dbu
    if wide.is_empty():
        return True, None, f"no line wider than {width:g} um"
    least = least_wide_space(metal, wide, run_dbu, search)
    if least is None:
        return True, None, f"no neighbour within {search * cell.dbu:g} um over a run above {run:g} um"
    distance = least * cell.dbu
    passed = wide_pairs(metal, wide, space_dbu, run_dbu).is_empty()
    return passed, distance, f"{distance:.3f} um, at least {space:g} um"


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(path, name, kit):
    """Print the figures of one cell and return True when every rule passes."""
    cell = Cell(path, name, kit)
    figures = []
    verdicts = []

    passed, distance, text = check_ties(cell)
    verdicts.append(("LU.b", passed, text))
    if distance is not None:
        figures.append(f"{name}.lu_b_distance_um = {distance:.3f}")

    for rule, layer, width, run, space in kit.wide_rules:
        passed, distance, text = check_wide_rule(cell, layer, width, run, space)
        verdicts.append((rule, passed, text))
        if distance is not None:
            figures.append(f"{name}.{rule.lower().replace('.', '_')}_space_um = {distance:.3f}")

    for line in figures:
        print(line)
    for rule, passed, text in verdicts:
        print(f"{name} {rule:7s} {'pass' if passed else 'fail'}  {text}")
    return all(passed for rule, passed, text in verdicts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blovey.kit_rules",
                                     description="Measure LU.b and the wide-line spaces on drawn cells.")
    parser.add_argument("gds", nargs="+", help="GDS of a drawn cell, whose top cell is named as the file")
    parser.add_argument("--cell", help="cell to measure (default: the file's name without .gds)")
    arguments = parser.parse_args(argv)
    status = 0
    try:
        kit = Kit()
    except KitRuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in arguments.gds:
        name = arguments.cell or Path(path).name.removesuffix(".gds")
        try:
            if not report(path, name, kit):
                status = 1
        except KitRuleError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
