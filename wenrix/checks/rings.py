# ==============================================================================
# wenrix/checks/rings.py        guard ring around each input pair
# ==============================================================================

import sys

import klayout.db as db

from wenrix.checks import pairs
from wenrix.checks.connect import CheckError, Nets, arguments, box_um, columns, describe, load, verdict
from wenrix.layout.tech import DBU

NAME = "guard-ring check"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def least_width(polygon):
    """Smallest width of polygon in dbu, the largest value that its width check passes."""
    region = db.Region(polygon)
    low, high = 0, min(polygon.bbox().width(), polygon.bbox().height()) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if region.width_check(middle).is_empty():
            low = middle
        else:
            high = middle
    return low


def closed_rings(nets, pair):
    """(tap polygon, hole) of each ring of the pair's tap type whose hole holds
    the whole pair diffusion, innermost first."""
    rules = pairs.PAIRS[pair.name]
    taps = (nets.raw["tap"] & nets.raw[rules["ring_implant"]]).merged()
    if rules["well"]:
        taps = taps.inside(nets.raw["nwell"].merged())
    found = []
    for polygon in taps.each():
        for hole in holes(polygon):
            if (pair.diffusion - db.Region(hole)).is_empty():
                found.append((polygon, hole))
    return sorted(found, key=lambda ring: ring[1].area())


def judge(nets, pair):
    """Row of printed figures and the failure message, or None."""
    rules = pairs.PAIRS[pair.name]
    tap = rules["ring"]
    rings = closed_rings(nets, pair)
    if not rings:
        return [pair.name, "none", tap, "-", "-", "-"], f"no closed {tap} ring on {pair.rail} around the {pair.name} pair"

    named = [(ring, nets.names(nets.net_at(nets.tap, ring[0]))) for ring in rings]
    on_rail = [(ring, names) for ring, names in named if pair.rail in names]
    (polygon, _), names = on_rail[0] if on_rail else named[0]
    row = [pair.name, "closed", tap, describe(names), box_um(polygon.bbox()),
           f"{least_width(polygon) * DBU:.3f}"]
    if not on_rail:
        return row, (f"no closed {tap} ring on {pair.rail} around the {pair.name} pair "
                     f"(its closed {tap} ring is on {describe(names)})")
    return row, None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

HEADING = ["pair", "ring", "tap", "net", "ring box (um)", "least width (um)"]
WIDTHS = [6, 8, 5, 10, 38, 0]


def main(argv=None):
    args = arguments("wenrix.checks.rings", "Closed guard ring of the right tap type around each input pair.", argv)

    try:
        layout, cell = load(args.gds, args.cell)
        nets = Nets(layout, cell)
        found = pairs.find(nets)
    except CheckError as error:
        print(f"{NAME} FAIL: {error}")
        return 2

    print(f"{NAME}: {args.gds}, cell {args.cell}")
    print(columns(HEADING, WIDTHS))
    failures = []
    for pair in found:
        row, failure = judge(nets, pair)
        print(columns(row, WIDTHS))
        if failure:
            failures.append(failure)

    return verdict(NAME, failures, f"{len(failures)} of {len(found)} pairs",
                   f"{len(found)} pairs, each in a closed ring on its rail")


if __name__ == "__main__":
    sys.exit(main())
