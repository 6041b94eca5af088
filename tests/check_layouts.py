# ==============================================================================
# tests/check_layouts.py        layouts for the guard-ring and centroid tests
# ==============================================================================

from pathlib import Path

import klayout.db as db

from wenrix.layout import tia
from wenrix.layout.tech import LABEL, LAYERS, new_layout
from wenrix.netlist import load_sizing

SIZING = Path(__file__).resolve().parents[1] / "views" / "tia" / "sizing.json"

# ------------------------------------------------------------------------------
# The drawn tia and edited copies
# ------------------------------------------------------------------------------


def draw_tia(folder):
    """tia.gds drawn from the committed sizes into folder."""
    path = Path(folder) / "tia.gds"
    tia.write_gds(load_sizing(SIZING), path)
    return path


def edited(source, target, edit):
    """A copy of source with edit(layout) applied, written to target."""
    layout = db.Layout()
    layout.read(str(source))
    edit(layout)
    layout.write(str(target))
    return target


def shapes(layout, cell_name, name):
    return layout.cell(cell_name).shapes(layout.layer(*LAYERS[name]))


def cut(layout, cell_name, name, box):
    """Removes box from the cell's own shapes on layer name."""
    own = shapes(layout, cell_name, name)
    kept = db.Region(own) - db.Region(box)
    own.clear()
    own.insert(kept)


def ring_side(layout, cell_name, side, width, depth):
    """A slot width dbu wide cut depth dbu into a ring's tap from its outer
    edge, at the middle of the side (bottom or top)."""
    box = db.Region(shapes(layout, cell_name, "tap")).bbox()
    middle = box.center().x
    if side == "bottom":
        slot = db.Box(middle, box.bottom - 100, middle + width, box.bottom + depth)
    else:
        slot = db.Box(middle, box.top - depth, middle + width, box.top + 100)
    cut(layout, cell_name, "tap", slot)


# ------------------------------------------------------------------------------
# Synthetic pair rows
# ------------------------------------------------------------------------------
# Each finger is (gate, dx, dy): S a dummy on the rail, A main on IN, B replica
# and C a second, separate gate net, moved by dx and dy dbu with the diffusion
# under it. Main gates are tied below the row, dummies further below, replica
# gates above and C gates further above, in li.

LENGTH = 150
WIDTH = 1000
PITCH = 600
END = 300
ROW_GAP = 5000

ABBA = [("S", 0, 0)] + [(gate, 0, 0) for gate in "AABBBBAA"] + [("S", 0, 0)]

# gate: poly bottom and top, contact level, all from the diffusion's bottom edge
REACH = {
    "A": (-950, WIDTH + 150, -800),
    "B": (-150, WIDTH + 950, WIDTH + 800),
    "S": (-1750, WIDTH + 150, -1600),
    "C": (-150, WIDTH + 1750, WIDTH + 1600),
}


def moved(plan, index, dx=0, dy=0):
    """plan with finger index moved by dx and dy more."""
    gate, x, y = plan[index]
    return plan[:index] + [(gate, x + dx, y + dy)] + plan[index + 1:]


def draw_row(cell, base, plan, rail, kind):
    layout = cell.layout()

    def add(name, left, bottom, right, top):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, bottom, right, top))

    # fingers and the diffusion between them
    x = END
    previous = 0
    for gate, dx, dy in plan:
        left = x + dx
        add("diff", previous, base, left, base + WIDTH)
        add("diff", left, base + dy, left + LENGTH, base + WIDTH + dy)
        low, high, level = REACH[gate]
        add("poly", left, base + low, left + LENGTH, base + high)
        add("licon", left, base + level - 80, left + LENGTH, base + level + 80)
        previous = left + LENGTH
        x += PITCH
    right = previous + END
    add("diff", previous, base, right, base + WIDTH)

    # gate ties and their labels
    for gate, text in (("A", "IN"), ("B", None), ("C", None), ("S", rail)):
        level = base + REACH[gate][2]
        add("li", 0, level - 100, right, level + 100)
        if text:
            cell.shapes(layout.layer(*LABEL["li"])).insert(db.Text(text, right // 2, level))

    implant = "nsdm" if kind == "n" else "psdm"
    add(implant, -200, base - 200, right + 200, base + WIDTH + 200)
    if kind == "p":
        add("nwell", -400, base - 400, right + 400, base + WIDTH + 400)


def synthetic(path, nmos=ABBA, pmos=ABBA, cell_name="tia"):
    """An NMOS and a PMOS row in one cell, written to path."""
    layout = new_layout()
    cell = layout.create_cell(cell_name)
    if nmos:
        draw_row(cell, 0, nmos, "VSS", "n")
    if pmos:
        draw_row(cell, ROW_GAP, pmos, "VDDA", "p")
    layout.write(str(path))
    return path
