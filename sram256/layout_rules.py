"""LU.b and the spacing beside wide lines, measured on the flattened GDS of a drawn block."""
import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from sram256.bisect import bisect, steps_for


class LayoutError(ValueError):
    pass


# SG13G2 layers, from the kit's sg13g2.lyp and its DRC deck. N+ is Activ
# outside pSD and nSD.block, P+ is Activ inside pSD, and the p-well is
# wherever neither NWell nor PWell.block is drawn. A substrate tie is a P+
# area in the p-well that holds a Cont.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"

LU_B_DISTANCE = 20.0

# The ties are grown by a polygon inscribed in the circle, whose reach falls
# short of 20 um by 2 nm at most.
CIRCLE_POINTS = 256
WORST_RESOLUTION = 0.002


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space: float
    width: float
    run: float

    @property
    def figure(self):
        return self.name.lower().replace(".", "_") + "_violations"


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    *(SpacingRule(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0) for level in range(2, 6)),
    *(SpacingRule(f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0) for level in range(1, 6)),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


@dataclass
class Violation:
    rule: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class Measurement:
    figures: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)


def load(path, top=None):
    """Read a GDS file and pick its top cell, or the cell named top."""
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _grown(region, radius):
    if radius < 1:
        return region.dup()
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return region.minkowski_sum(db.Polygon(points)).merged()


def _centre(box, dbu):
    return 0.5 * (box.left + box.right) * dbu, 0.5 * (box.bottom + box.top) * dbu


def latchup(layout, cell):
    """LU.b: N+ areas in the p-well with a part farther than 20 um from every substrate tie.

    This is stricter than the kit's deck, which passes an N+ area when any part
    of it is in reach and also counts a P+ area without a contact as a tie.
    """
    dbu = layout.dbu
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    wells = _region(layout, cell, NWELL) + _region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - _region(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged().overlapping(_region(layout, cell, CONT))

    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    violations = []
    beyond = nplus - _grown(ties, LU_B_DISTANCE / dbu)
    for area in nplus.each():
        part = beyond & db.Region(area)
        if part.is_empty():
            continue
        box = part.bbox()
        x, y = _centre(box, dbu)
        text = (f"N+ area of {area.bbox().width() * dbu:.3f} by {area.bbox().height() * dbu:.3f} um, "
                f"beyond {LU_B_DISTANCE:g} um of every tie from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
        violations.append(Violation("LU.b", x, y, text))
    figures["lu_b_violations"] = len(violations)

    # farthest point of any N+ area from its nearest tie
    if not nplus.is_empty() and not ties.is_empty():
        box = (nplus + ties).bbox()
        limit = 1.01 * math.hypot(box.width(), box.height()) * dbu + 0.01

        def covered(radius):
            return (nplus - _grown(ties, radius / dbu)).is_empty()

        figures["lu_b_worst_distance_um"] = bisect(covered, 0.0, limit,
                                                   steps_for(0.0, limit, WORST_RESOLUTION))
    return figures, violations


def wide_spacing(layout, cell):
    """Gaps narrower than each wide-line rule allows, one count per place.

    A gap between two wide lines is found from both sides, and a gap beside a
    line that is wide only in part can be found in pieces, so the edge pairs
    are merged by their boxes and each merged place counts once.
    """
    dbu = layout.dbu
    figures = {}
    violations = []
    for rule in SPACING_RULES:
        metal = _region(layout, cell, METALS[rule.layer])

        half = round(rule.width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # A parallel run of exactly rule.run passes. Shielding stays off because
        # a wide line's own edge would shield its gap to another wide line, and
        # the kit's deck misses such gaps for that reason.
        pairs = list(metal.separation_check(wide, round(rule.space / dbu),
                                            metrics=db.Region.Euclidian,
                                            min_projection=round(rule.run / dbu) + 1,
                                            shielded=False).each())
        boxes = [db.Polygon(pair.bbox()) for pair in pairs]
        places = db.Region()
        for box in boxes:
            places.insert(box)

        count = 0
        for place in places.merged().each():
            inside = db.Region(place)
            gap = min(pair.distance() for pair, box in zip(pairs, boxes)
                      if not inside.interacting(db.Region(box)).is_empty()) * dbu
            x, y = _centre(place.bbox(), dbu)
            violations.append(Violation(rule.name, x, y,
                                        f"gap of {gap:.3f} um beside a {rule.layer} line wider than "
                                        f"{rule.width:g} um, {rule.space:g} um needed"))
            count += 1
        figures[rule.figure] = count

    figures["wide_space_violations"] = sum(figures.values())
    return figures, violations


def measure(path, top=None):
    layout, cell = load(path, top)
    if _region(layout, cell, ACTIV).is_empty():
        raise LayoutError(f"{path}: no active area in {cell.name}")

    measurement = Measurement()
    for check in (latchup, wide_spacing):
        figures, violations = check(layout, cell)
        measurement.figures.update(figures)
        measurement.violations.extend(violations)
    return measurement


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sram256.layout_rules")
    parser.add_argument("gds", help="GDS file, read with its whole hierarchy")
    parser.add_argument("--top", help="the cell to measure, where the file has more than one top cell")
    options = parser.parse_args(argv)

    try:
        measurement = measure(options.gds, options.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for name, value in measurement.figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for violation in measurement.violations:
        print(violation)
    return 0


if __name__ == "__main__":
    sys.exit(main())
