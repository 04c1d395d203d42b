"""Our own measurement of LU.b and the wide-line spacing rules: python3 -m rebcon.rules CONFIG [CELL ...]."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# Layer numbers are those of the KLayout technology in the IHP SG13G2 PDK: its GDS layer
# map for the metals and its layer table for the front-end layers. All are drawing (datatype 0)
# but nSD:block.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# LU.b
# An N+ area is Activ outside pSD and nSD:block, as the kit's deck derives it. The rule table
# (section 7.2, Latch-up) measures to a "pSD-PWell tie", which the deck takes as Activ inside
# pSD outside NWell. We also ask for a contact on the tie, because one without a contact ties
# nothing; the kit's ptap1 PCell draws exactly Activ, pSD, Cont and Metal1.
TIE_REACH = 20.0
DISC_SIDES = 128

# wide-line spacing: layers, line wider than, parallel run above, minimum space (um)
WIDE_RULES = [
    (("Metal1",), 0.30, 1.0, 0.22),
    (("Metal1",), 10.0, 10.0, 0.60),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    (("TopMetal2",), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nplus_areas(layout, cell):
    well = region(layout, cell, NWELL)
    doped = region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK)
    return (region(layout, cell, ACTIV) - doped - well).merged()


def substrate_ties(layout, cell):
    well = region(layout, cell, NWELL)
    ties = (region(layout, cell, ACTIV) & region(layout, cell, PSD)) - well
    return ties.interacting(region(layout, cell, CONT))


def lub_violations(layout, cell):
    """N+ areas outside an n-well with any part beyond TIE_REACH of a tie, as (x, y) in um."""
    areas = nplus_areas(layout, cell)
    if areas.is_empty():
        return []
    ties = substrate_ties(layout, cell)

    # The disc is inscribed in the circle, so a part between 19.994 and 20 um counts as out.
    radius = TIE_REACH / layout.dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                       for k in range(DISC_SIDES)])
    reach = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()

    found = []
    for polygon in areas.each():
        outside = db.Region(polygon) - reach
        if not outside.is_empty():
            centre = outside.bbox().center()
            found.append((centre.x * layout.dbu, centre.y * layout.dbu))
    return found


def run_along(piece, other):
    """Length of piece that projects onto the other edge."""
    direction = db.DVector(other.p2 - other.p1)
    length = direction.length()
    if length == 0:
        return 0.0
    unit = direction / length
    ends = [unit.sprod(db.DVector(point - other.p1)) for point in (piece.p1, piece.p2)]
    return min(max(ends), length) - max(min(ends), 0.0)


def wide_space_violations(layout, cell):
    """Spacings beside a wide line under the rule's limit, as (layer, space, x, y) in um."""
    dbu = layout.dbu
    found = []
    for layers, width, run, space in WIDE_RULES:
        limit = round(space / dbu)
        threshold = round(run / dbu)
        half = round(width / dbu / 2)
        for name in layers:
            metal = region(layout, cell, METALS[name])
            if metal.is_empty():
                continue

            # Opening by half the width keeps only the parts strictly wider than it.
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            wide_edges = metal.edges() & wide.edges()
            pairs = metal.space_check(limit, False, db.Metrics.Projection, None, threshold + 1, None)
            for pair in pairs.each():
                for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
                    pieces = db.Edges([side]) & wide_edges
                    if any(run_along(piece, other) > threshold for piece in pieces.each()):
                        centre = pair.bbox().center()
                        found.append((name, pair.distance() * dbu, centre.x * dbu, centre.y * dbu))
                        break
    return found


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{name}: no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{name}: cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{name}: {path} holds no cell {name}")
    return layout, cell


def layouts(config, cells=None):
    """Each cell's layout path from a sign-off configuration; an undrawn cell is an error."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    library = settings.get("library", {})
    default = library.get("layout", "")
    paths = {name: default.replace("{cell}", name) for name in library.get("cells", [])}
    for entry in settings.get("cell", []):
        if "layout" in entry:
            paths[entry["name"]] = entry["layout"].replace("{cell}", entry["name"])
    for name in cells or []:
        if name not in paths:
            raise RuleError(f"{name}: not a cell of {config}")
    chosen = {name: paths[name] for name in (cells or paths)}
    if not chosen:
        raise RuleError(f"{config} lists no cells")
    for name, path in chosen.items():
        if not path:
            raise RuleError(f"{name}: no layout drawn yet")
    return chosen


def check_netlist(chosen):
    """Under the sign-off run, every measured cell must be one whose netlist the run hands over."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is None:
        return
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the run's netlist {netlist}: {error}") from error
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    for name in chosen:
        if name.lower() not in defined:
            raise RuleError(f"{name}: not in the run's netlist {netlist}")


def main(argv):
    if not argv:
        print("usage: python3 -m rebcon.rules CONFIG [CELL ...]", file=sys.stderr)
        return 2
    try:
        chosen = layouts(argv[0], argv[1:])
        check_netlist(chosen)
        totals = {"lub": 0, "wide": 0}
        for name, path in chosen.items():
            layout, cell = read_cell(path, name)
            lub = lub_violations(layout, cell)
            wide = wide_space_violations(layout, cell)
            for x, y in lub:
                print(f"{name}: LU.b, N+ beyond {TIE_REACH:g} um of a tie near ({x:.2f}, {y:.2f})", file=sys.stderr)
            for layer, distance, x, y in wide:
                print(f"{name}: {layer} space {distance:.3f} um beside a wide line at ({x:.2f}, {y:.2f})", file=sys.stderr)
            totals["lub"] += len(lub)
            totals["wide"] += len(wide)
    except (RuleError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"lub_violations = {totals['lub']}")
    print(f"wide_space_violations = {totals['wide']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
