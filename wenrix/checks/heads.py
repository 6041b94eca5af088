# ==============================================================================
# wenrix/checks/heads.py        licon slots in each poly resistor head
# ==============================================================================

import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from wenrix.checks.connect import CheckError, arguments, box_um, columns, load, verdict
from wenrix.layout.tech import DBU, LAYERS

NAME = "resistor-head check"

# ------------------------------------------------------------------------------
# Slot rules, database units
# ------------------------------------------------------------------------------

SLOT_WIDTH  = 190     # licon.1b
SLOT_LENGTH = 2000    # licon.1c
SLOT_SPACE  = 350     # licon.2b, slots side by side
SLOT_BORDER = 80      # licon.8a, poly beside the outer slots

# A head this wide or wider takes slots across the body instead of along it.
WIDE_HEAD = SLOT_LENGTH + 2 * SLOT_BORDER


def needed(width):
    """Slots that fit side by side across a head width dbu wide, at least one."""
    return max(1, (width - 2 * SLOT_BORDER + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE))


# ------------------------------------------------------------------------------
# Resistors and their heads
# ------------------------------------------------------------------------------

@dataclass
class Head:
    side: str
    width: int
    slots: int
    needed: int


@dataclass
class Resistor:
    body: db.Box
    vertical: bool
    heads: list = field(default_factory=list)

    @property
    def position(self):
        centre = self.body.center()
        return f"({centre.x * DBU:.3f}, {centre.y * DBU:.3f})"

    @property
    def width(self):
        return self.body.width() if self.vertical else self.body.height()

    @property
    def length(self):
        return self.body.height() if self.vertical else self.body.width()


def is_slot(polygon, vertical):
    """A whole licon.1b by licon.1c rectangle with its long side along the body."""
    if not polygon.is_box():
        return False
    box = polygon.bbox()
    across, along = (box.width(), box.height()) if vertical else (box.height(), box.width())
    return across == SLOT_WIDTH and along == SLOT_LENGTH


def judge_head(side, polygon, licon, vertical, position):
    box = polygon.bbox()
    width = box.width() if vertical else box.height()
    if width >= WIDE_HEAD:
        raise CheckError(f"the {side} head of the resistor at {position} is {width * DBU:.3f} um wide; "
                         f"heads of {WIDE_HEAD * DBU:.2f} um or more take slots across the body, "
                         "which this check does not judge")
    inside = licon.inside(db.Region(polygon))
    slots = sum(1 for slot in inside.each() if is_slot(slot, vertical))
    return Head(side, width, slots, needed(width))


def find(layout, cell):
    """Every poly resistor of the flat cell, left to right and then bottom to
    top: poly under rpm or urpm crossing the polyres marker, whose two heads
    are the poly outside the marker."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    poly = region("poly").merged()
    marker = region("polyres").merged()
    implant = (region("rpm") + region("urpm")).merged()
    licon = region("licon").merged()

    resistors = []
    for polygon in poly.overlapping(marker).overlapping(implant).each():
        shape = db.Region(polygon)
        bodies = shape & marker
        if bodies.count() != 1:
            raise CheckError(f"the resistor poly at {box_um(polygon.bbox())} holds {bodies.count()} "
                             "polyres bodies, not one")
        body = bodies.bbox()
        heads = list((shape - marker).each())
        if len(heads) != 2:
            centre = body.center()
            noun = "head" if len(heads) == 1 else "heads"
            raise CheckError(f"the resistor at ({centre.x * DBU:.3f}, {centre.y * DBU:.3f}) has "
                             f"{len(heads)} {noun} outside its polyres marker, not two")

        # heads above and below the body, or beside it
        first, second = (head.bbox().center() for head in heads)
        vertical = abs(second.y - first.y) >= abs(second.x - first.x)
        along = (lambda head: head.bbox().center().y) if vertical else (lambda head: head.bbox().center().x)
        sides = ("bottom", "top") if vertical else ("left", "right")
        resistor = Resistor(body, vertical)
        for side, head in zip(sides, sorted(heads, key=along)):
            resistor.heads.append(judge_head(side, head, licon, vertical, resistor.position))
        resistors.append(resistor)

    if not resistors:
        raise CheckError(f"no poly resistor (poly under rpm or urpm crossing a polyres marker) in {cell.name}")
    return sorted(resistors, key=lambda resistor: (resistor.body.center().x, resistor.body.center().y))


def fewest(resistors):
    """(resistor, head) with the least share of its slots; the first one found wins a tie."""
    least = None
    for resistor in resistors:
        for head in resistor.heads:
            share = Fraction(head.slots, head.needed)
            if least is None or share < least[0]:
                least = (share, resistor, head)
    return least[1], least[2]


def failures(resistors):
    return [f"the {head.side} head of the resistor at {resistor.position} holds {head.slots} of "
            f"{head.needed} licon slots"
            for resistor in resistors for head in resistor.heads if head.slots < head.needed]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

HEADING = ["resistor at (um)", "w (um)", "l (um)", "head", "slots", "head", "slots"]
WIDTHS = [22, 8, 8, 8, 7, 8, 0]


def row(resistor):
    cells = [resistor.position, f"{resistor.width * DBU:.3f}", f"{resistor.length * DBU:.3f}"]
    for head in resistor.heads:
        cells += [head.side, f"{head.slots}/{head.needed}"]
    return cells


def main(argv=None):
    args = arguments("wenrix.checks.heads", "Licon slots in both heads of every poly resistor.", argv)

    try:
        layout, cell = load(args.gds, args.cell)
        resistors = find(layout, cell)
    except CheckError as error:
        print(f"{NAME} FAIL: {error}")
        return 2

    print(f"{NAME}: {args.gds}, cell {args.cell}")
    print(columns(HEADING, WIDTHS))
    for resistor in resistors:
        print(columns(row(resistor), WIDTHS))

    resistor, head = fewest(resistors)
    print(f"fewest slots: {head.slots} of {head.needed}, {head.side} head of the resistor at {resistor.position}")
    missed = failures(resistors)
    heads = 2 * len(resistors)
    return verdict(NAME, missed, f"{len(missed)} of {heads} heads",
                   f"{len(resistors)} resistors, {heads} heads, each with its licon slots")


if __name__ == "__main__":
    sys.exit(main())
