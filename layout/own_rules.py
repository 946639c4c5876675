# ==============================================================================
# own_rules.py    LU.b, tie reach and wide-metal spacing on a GDS
# ==============================================================================

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

LU_B_REACH = 20.0   # um from N+ active to the nearest substrate tie
TIE_REACH  = 6.0    # um of tie active beyond a contact, LU.c1 and LU.d1
TIE_STEP   = 0.1    # um a growth step, below GatPoly's 0.13 um width
DISC_SIDES = 256    # inscribed polygon, short of a true circle by 1.5 nm at 20 um


@dataclass(frozen=True)
class SpacingRule:
    name:  str
    layer: str
    width: float   # line wider than this, um
    run:   float   # parallel run longer than this, um
    space: float   # minimum space, um


WIDE_RULES = (
    SpacingRule("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    SpacingRule("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    SpacingRule("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    SpacingRule("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    SpacingRule("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    SpacingRule("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    SpacingRule("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    SpacingRule("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    SpacingRule("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    SpacingRule("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    # The kit runs TM2.bR only as a recommended rule; it is always checked here.
    SpacingRule("TM2.bR", "TopMetal2", 5.0,   50.0, 5.0),
)


@dataclass(frozen=True)
class Violation:
    rule:    str
    layer:   str
    x:       float   # centre of the offending part, um
    y:       float
    measure: str

    def __str__(self):
        return f"{self.rule:<7} {self.layer:<10} at ({self.x:10.3f}, {self.y:10.3f}) um   {self.measure}"


class RuleError(Exception):
    """The layout cannot be judged."""


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def load(path, top_name=None):
    """Read a GDS and return (layout, top cell)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")

    layout = db.Layout()
    try:
        warnings = read_quietly(layout, path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    if warnings:
        raise RuleError(f"{path}: not a clean layout, the reader warned: {warnings}")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
        return layout, top

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: the layout has no top cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        shown = ", ".join(names[:5]) + (f" and {len(names) - 5} more" if len(names) > 5 else "")
        raise RuleError(f"{path}: {len(names)} top cells ({shown}), pick one with --top")
    return layout, tops[0]


def read_quietly(layout, path):
    """Read a layout and return the reader's warnings as one line.

    KLayout patches some broken records (a missing ENDEL, for one) and only
    prints a warning, so its output is caught from the file descriptors and
    any warning is treated as a garbled file.
    """
    saved = [os.dup(1), os.dup(2)]
    with tempfile.TemporaryFile(mode="w+") as caught:
        sys.stdout.flush()
        sys.stderr.flush()
        os.dup2(caught.fileno(), 1)
        os.dup2(caught.fileno(), 2)
        try:
            layout.read(str(path))
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for descriptor in saved:
                os.close(descriptor)
        caught.seek(0)
        return " ".join(line.strip() for line in caught if line.strip())


def region(layout, top, layer):
    """All shapes of one layer under the top cell, flattened and merged."""
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def centre(layout, box):
    point = box.center()
    return point.x * layout.dbu, point.y * layout.dbu


# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Latchup:
    nplus:     db.Region   # N+ active in the p-well
    tap:       db.Region   # P+ active in the p-well, gates cut out
    reached:   db.Region   # active within TIE_REACH of a contact
    contacted: db.Region   # tap polygons holding a reached part
    abutting:  db.Region   # tap polygons that touch N+ active


def latchup_regions(layout, top, reach=TIE_REACH):
    """N+ active, P+ taps and the reach of the tap contacts, all in the p-well.

    The p-well is the extent of the top cell outside NWell and PWell:block.
    nSD is the default implant, so N+ active is Activ not covered by pSD or
    nSD:block, and P+ active is Activ under pSD. Only the part of a tap within
    the reach of a contact, measured inside the active, ties the substrate.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    gates = region(layout, top, GATPOLY)
    well = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)

    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & well
    tap = ((activ & psd) - gates) & well
    conducting = activ - gates
    reached = grow_inside(conducting & region(layout, top, CONT), conducting, to_dbu(layout, reach),
                          to_dbu(layout, TIE_STEP))

    contacted = tap.interacting(reached & tap)
    abutting = tap.interacting(activ - psd)
    return Latchup(nplus, tap, reached, contacted, abutting)


def disc(radius):
    points = []
    for step in range(DISC_SIDES):
        angle = 2 * math.pi * step / DISC_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grow_inside(seeds, inside, distance, step):
    """Seeds grown by distance along paths that stay inside a region.

    The growth is made in steps, each cut back to the region, so it turns
    corners but never crosses a gap wider than a step. Each step cuts every
    corner (sizing mode 0), which keeps the axes exact and comes within
    0.03 um of a circle elsewhere at 6 um.
    """
    grown = seeds & inside
    left = distance
    while left > 0 and not grown.is_empty():
        size = min(step, left)
        grown = grown.sized(size, size, 0) & inside
        left -= size
    return grown


def tie_reach(layout, top, reach=TIE_REACH):
    """Parts of a contacted tap farther than the reach from every contact in its active.

    A tap that touches N+ active is an abutted tie (LU.c1), any other a
    substrate tie (LU.d1). A tap with no contact at all ties nothing, and
    LU.b finds the N+ active it leaves out of reach. The reach is a radius,
    as for LU.b. The kit's deck grows the contacts by squares instead, which
    passes tap up to 8.5 um away along a diagonal.
    """
    regions = latchup_regions(layout, top, reach)
    stranded = regions.contacted - regions.reached

    violations = []
    for polygon in stranded.each():
        abutted = not regions.abutting.interacting(db.Region(polygon)).is_empty()
        box = polygon.bbox()
        x, y = centre(layout, box)
        size = f"part of {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um beyond {reach:g} um of a contact"
        violations.append(Violation("LU.c1" if abutted else "LU.d1", "P+ Activ", x, y, size))
    return violations


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def lu_b_regions(layout, top):
    """N+ active in the p-well, and the parts of the taps that tie the substrate."""
    regions = latchup_regions(layout, top)
    return regions.nplus, regions.tap & regions.reached


def lu_b(layout, top, reach=LU_B_REACH):
    """Parts of N+ active in the p-well farther than 20 um from every substrate tie.

    The ties are grown by a disc of the reach (Minkowski sum with an inscribed
    256-gon) and subtracted from the N+ active, so each leftover part is one
    violation. The kit's deck instead grows every P+ tap by octagons, however
    far it runs from its contact, and flags only N+ regions that the grown
    ties do not touch at all, which passes a large region whose far corner is
    out of reach.
    """
    nplus, ties = lu_b_regions(layout, top)
    covered = ties.minkowski_sum(disc(to_dbu(layout, reach))) if not ties.is_empty() else db.Region()
    stranded = nplus - covered

    violations = []
    for polygon in stranded.each():
        box = polygon.bbox()
        x, y = centre(layout, box)
        size = f"part of {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um beyond {reach:g} um of a tie"
        violations.append(Violation("LU.b", "N+ Activ", x, y, size))
    return violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_parts(metal, width):
    """Parts of a layer wider than width (dbu), by shrinking half of it away and growing back."""
    half = width // 2
    return metal.sized(-half).sized(half)


def edge_key(edge):
    start, end = sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))
    return start + end


def spacing(layout, metal, rule, exempt=None):
    """Edge pairs closer than rule.space between a wide part and any metal of the layer.

    The wide parts are checked against the whole layer with a projection
    limit, as the kit's deck does. The check is shielded, and shielding hides
    a wide part's edge from another wide part's edge lying on the same metal
    edge, so the wide parts are also checked against themselves.
    """
    wide = wide_parts(metal if exempt is None else metal - exempt, to_dbu(layout, rule.width))
    if wide.is_empty():
        return []

    space = to_dbu(layout, rule.space)
    # The run must exceed the limit, so the projection floor is one grid step above it.
    run = to_dbu(layout, rule.run) + 1
    euclidian = db.Region.Euclidian
    pairs = list(metal.separation_check(wide, space, False, euclidian, None, run, None, True).each())
    pairs += list(wide.space_check(space, False, euclidian, None, run, None, True).each())

    seen = set()
    violations = []
    for pair in pairs:
        key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
        if key in seen:
            continue
        seen.add(key)
        x, y = centre(layout, pair.bbox())
        measure = f"space {pair.distance() * layout.dbu:.3f} um < {rule.space:g} um"
        violations.append(Violation(rule.name, rule.layer, x, y, measure))
    return violations


def wide_metal(layout, top, rules=WIDE_RULES):
    """Space beside wide lines on Metal1 to Metal5 and TopMetal2."""
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    inductor = region(layout, top, IND)

    violations = []
    for rule in rules:
        metal = metals[rule.layer]
        if metal.is_empty():
            continue
        # Inductors are exempt from TM2.bR, as in the kit's deck.
        exempt = inductor if rule.layer == "TopMetal2" else None
        violations += spacing(layout, metal, rule, exempt)
    return violations


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def check(path, top_name=None):
    """Run the rules and return (LU.b violations, tie-reach violations, wide-metal violations, notes)."""
    layout, top = load(path, top_name)

    has_activ = not region(layout, top, ACTIV).is_empty()
    has_metal = any(not region(layout, top, layer).is_empty() for layer in METALS.values())
    if not has_activ and not has_metal:
        raise RuleError(f"{path}: cell {top.name} has no shapes on Activ or on any metal layer, "
                        "so neither rule can be judged")

    notes = []
    regions = latchup_regions(layout, top)
    if regions.nplus.is_empty():
        notes.append("LU.b: no N+ active in the p-well, the rule holds trivially")
    if regions.contacted.is_empty():
        notes.append("LU.c1, LU.d1: no contacted P+ tap in the p-well, the rules hold trivially")
    if not has_metal:
        notes.append("wide metal: no shapes on Metal1 to Metal5 or TopMetal2, the rule holds trivially")
    return lu_b(layout, top), tie_reach(layout, top), wide_metal(layout, top), notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b, LU.c1, LU.d1 and wide-metal spacing on a GDS.")
    parser.add_argument("gds", help="layout in GDS format")
    parser.add_argument("--top", help="top cell, when the file holds more than one")
    arguments = parser.parse_args(argv)

    try:
        latchup, reach, metal, notes = check(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 2

    for note in notes:
        print(f"note: {note}")
    print(f"lu_b_violations = {len(latchup)}")
    print(f"tie_reach_violations = {len(reach)}")
    print(f"wide_metal_violations = {len(metal)}")
    for violation in latchup + reach + metal:
        print(violation)
    return 0 if not latchup and not reach and not metal else 1


if __name__ == "__main__":
    sys.exit(main())
