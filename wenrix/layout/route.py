# ==============================================================================
# wenrix/layout/route.py        via stacks, straight wires and pin labels
# ==============================================================================

import klayout.db as db

from wenrix.layout.tech import GRID, LABEL, PIN, layer

# ------------------------------------------------------------------------------
# Routing rules, database units
# ------------------------------------------------------------------------------

METALS = ["li", "met1", "met2", "met3", "met4"]

# minimum width and area of each metal
WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
AREA  = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}

# Each enclosure is the larger of a rule's two values and is drawn on all four
# sides, which also meets the two-edge rules (met1.5, via.5a, via2.5, via3.5).
CUTS = {
    #  lower   upper      cut     size  space  lower  upper
    ("li",   "met1"): ("mcon",  170,  190,     0,    60),
    ("met1", "met2"): ("via",   150,  170,    85,    85),
    ("met2", "met3"): ("via2",  200,  200,    85,    65),
    ("met3", "met4"): ("via3",  200,  200,    90,    65),
}


def _half(units):
    if units % (2 * GRID):
        raise ValueError(f"{units} dbu has no half on the {GRID} dbu grid")
    return units // 2


def _centred(x, y, width, height):
    return db.Box(x - _half(width), y - _half(height), x + _half(width), y + _half(height))


def _count(span, size, space):
    return max(1, (span + space) // (size + space))


def _area_fixed(box, name):
    """Lengthens a pad symmetrically along its longer side until it meets the area rule."""
    if box.area() >= AREA[name]:
        return box
    if box.width() > box.height():
        length = -(-AREA[name] // box.height())
        grow = -(-(length - box.width()) // (2 * GRID)) * GRID
        return box.enlarged(grow, 0)
    length = -(-AREA[name] // box.width())
    grow = -(-(length - box.height()) // (2 * GRID)) * GRID
    return box.enlarged(0, grow)


# ------------------------------------------------------------------------------
# Via stack
# ------------------------------------------------------------------------------

def via_stack(cell, x, y, bottom, top, width=0, height=0):
    """Cuts from metal bottom up to metal top, centred on (x, y).

    width and height give the pad every metal may cover; each cut level fills it
    with as many cuts as fit. Zero gives one cut per level. Returns the pad box
    drawn on each metal.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
    if x % GRID or y % GRID:
        raise ValueError(f"via stack at ({x}, {y}) is off the {GRID} dbu grid")

    layout = cell.layout()
    pads = {name: _centred(x, y, width, height) for name in METALS[low:high + 1]}

    # cut arrays
    for lower, upper in zip(METALS[low:high], METALS[low + 1:high + 1]):
        cut, size, space, lower_enclosure, upper_enclosure = CUTS[(lower, upper)]
        enclosure = max(lower_enclosure, upper_enclosure)
        columns = _count(width - 2 * enclosure, size, space)
        rows = _count(height - 2 * enclosure, size, space)
        array = _centred(x, y, columns * size + (columns - 1) * space, rows * size + (rows - 1) * space)
        for column in range(columns):
            for row in range(rows):
                left = array.left + column * (size + space)
                bottom_edge = array.bottom + row * (size + space)
                cell.shapes(layer(layout, cut)).insert(db.Box(left, bottom_edge, left + size, bottom_edge + size))
        pads[lower] += array.enlarged(lower_enclosure, lower_enclosure)
        pads[upper] += array.enlarged(upper_enclosure, upper_enclosure)

    # metal pads
    for name, box in pads.items():
        box = box + _centred(x, y, WIDTH[name], WIDTH[name])
        pads[name] = _area_fixed(box, name)
        cell.shapes(layer(layout, name)).insert(pads[name])
    return pads


# ------------------------------------------------------------------------------
# Wires and labels
# ------------------------------------------------------------------------------

def wire(cell, name, points, width=None):
    """Straight horizontal or vertical segments through points, with square ends."""
    width = WIDTH[name] if width is None else width
    if width < WIDTH[name]:
        raise ValueError(f"{name} wire of {width} dbu is under the {WIDTH[name]} dbu minimum")
    half = _half(width)

    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).enlarged(half, half)
        cell.shapes(layer(cell.layout(), name)).insert(box)
        boxes.append(box)
    return boxes


def label(cell, name, text, x, y, box=None):
    """Pin text and a pin shape at (x, y) on a metal, a min-width square unless box is given.

    The text goes on the label purpose (5), as sky130 GDS carries it, and again
    on the pin purpose (16), the only one Magic reads as a port.
    """
    layout = cell.layout()
    pin = box if box is not None else _centred(x, y, WIDTH[name], WIDTH[name])
    cell.shapes(layout.layer(*PIN[name])).insert(pin)
    cell.shapes(layout.layer(*PIN[name])).insert(db.Text(text, x, y))
    cell.shapes(layout.layer(*LABEL[name])).insert(db.Text(text, x, y))
    return pin
