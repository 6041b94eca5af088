# ==============================================================================
# wenrix/checks/centroid.py        common centroid and end dummies of each pair
# ==============================================================================

import sys
from fractions import Fraction

from wenrix.checks import pairs
from wenrix.checks.connect import CheckError, Nets, arguments, columns, load, verdict
from wenrix.layout.tech import DBU, GRID

NAME = "common-centroid check"
AXES = ("x", "y")


# ------------------------------------------------------------------------------
# Gate classes and centroids
# ------------------------------------------------------------------------------

def classify(pair):
    """{main, replica, dummy: [Gate]}. The replica is the one gate net of the
    row that is neither IN nor the row's rail."""
    classes = {"main": [], "replica": [], "dummy": []}
    others = {}
    for gate in pair.gates:
        is_main, is_dummy = pairs.INPUT in gate.names, pair.rail in gate.names
        if is_main and is_dummy:
            raise CheckError(f"a gate net of the {pair.name} pair carries both {pairs.INPUT} and {pair.rail}")
        if is_main:
            classes["main"].append(gate)
        elif is_dummy:
            classes["dummy"].append(gate)
        else:
            others.setdefault(gate.net, []).append(gate)

    if len(others) != 1:
        raise CheckError(f"the {pair.name} pair has gates on {len(others)} nets besides "
                         f"{pairs.INPUT} and {pair.rail}, not one replica net")
    classes["replica"] = next(iter(others.values()))
    return classes


def moments(polygon):
    """Area and first moments of a polygon without holes, exact, in dbu."""
    points = list(polygon.each_point_hull())
    area = moment_x = moment_y = 0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    sign = -1 if area < 0 else 1
    return Fraction(sign * area, 2), Fraction(sign * moment_x, 6), Fraction(sign * moment_y, 6)


def centroid(gates):
    """Area centroid (x, y) of the gates, exact, in dbu."""
    area = moment_x = moment_y = Fraction(0)
    for gate in gates:
        if gate.polygon.holes():
            raise CheckError("a gate with a hole in its diffusion cannot be weighed")
        a, x, y = moments(gate.polygon)
        area, moment_x, moment_y = area + a, moment_x + x, moment_y + y
    return moment_x / area, moment_y / area


def ends(pair):
    """The two outermost gates along the row, the axis on which gate centres spread most."""
    centres = [gate.polygon.bbox().center() for gate in pair.gates]
    spread_x = max(point.x for point in centres) - min(point.x for point in centres)
    spread_y = max(point.y for point in centres) - min(point.y for point in centres)
    along = (lambda gate: gate.polygon.bbox().center().x) if spread_x >= spread_y \
        else (lambda gate: gate.polygon.bbox().center().y)
    ordered = sorted(pair.gates, key=along)
    return ordered[0], ordered[-1]


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(pair):
    """Printed row, the differences {axis: dbu} and the failures of one pair."""
    classes = classify(pair)
    if not classes["main"]:
        raise CheckError(f"the {pair.name} pair has no gate on {pairs.INPUT}")
    main = centroid(classes["main"])
    replica = centroid(classes["replica"])
    difference = {axis: replica[index] - main[index] for index, axis in enumerate(AXES)}

    failures = []
    for axis in AXES:
        if abs(difference[axis]) >= GRID:
            failures.append(f"the {pair.name} pair's replica centroid is {nm(difference[axis])} nm "
                            f"from the main one in {axis}, not under {GRID * DBU * 1000:g} nm")
    dummies = [gate in classes["dummy"] for gate in ends(pair)]
    for side, is_dummy in zip(("first", "last"), dummies):
        if not is_dummy:
            failures.append(f"the {side} gate of the {pair.name} row is not a dummy on {pair.rail}")

    counts = "/".join(str(len(classes[key])) for key in ("main", "replica", "dummy"))
    row = [pair.name, counts, point_um(main), point_um(replica), nm(difference["x"]), nm(difference["y"]),
           ", ".join("dummy" if is_dummy else "active" for is_dummy in dummies)]
    return row, difference, failures


def worst(differences):
    """(pair, axis, dbu) of the largest difference; the first one found wins a tie."""
    largest = None
    for name, difference in differences:
        for axis in AXES:
            if largest is None or abs(difference[axis]) > abs(largest[2]):
                largest = (name, axis, difference[axis])
    return largest


def nm(value):
    return f"{float(value) * DBU * 1000:.2f}"


def point_um(point):
    return f"{float(point[0]) * DBU:.4f} {float(point[1]) * DBU:.4f}"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

HEADING = ["pair", "main/replica/dummy", "main centroid (um)", "replica centroid (um)", "dx (nm)",
           "dy (nm)", "row ends"]
WIDTHS = [6, 20, 22, 23, 9, 9, 0]


def main(argv=None):
    args = arguments("wenrix.checks.centroid", "Common centroid of main and replica gates, with end dummies.", argv)

    try:
        layout, cell = load(args.gds, args.cell)
        found = pairs.find(Nets(layout, cell))
        judged = [(pair.name, judge(pair)) for pair in found]
    except CheckError as error:
        print(f"{NAME} FAIL: {error}")
        return 2

    print(f"{NAME}: {args.gds}, cell {args.cell}")
    print(columns(HEADING, WIDTHS))
    failures = []
    for _, (row, _, missed) in judged:
        print(columns(row, WIDTHS))
        failures += missed

    name, axis, value = worst([(name, difference) for name, (_, difference, _) in judged])
    print(f"largest difference: {nm(abs(value))} nm, {name} {axis}")
    return verdict(NAME, failures, f"{len(failures)} misses", f"{len(found)} pairs")


if __name__ == "__main__":
    sys.exit(main())
