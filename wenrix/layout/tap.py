# ==============================================================================
# wenrix/layout/tap.py        well taps and guard rings
# ==============================================================================

import klayout.db as db

from wenrix.layout.mos import RULE, add_box, add_shape, cut_column, cut_row, rule, unique_name
from wenrix.layout.tech import layer, um

# tap strip: one contact plus 0.06 um of tap on each side
TAP_WIDTH = 0.29
TAP_INSET = 0.06

# how far a ring keeps from the drawn shapes it encloses
CLEARANCE = 0.20

# layers a ring must clear; met2, vias and the n-well may cross it
CLEARED = ("diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "lvtn", "li", "mcon", "met1")

IMPLANT = {"p": "psdm", "n": "nsdm"}


def _check(kind):
    if kind not in IMPLANT:
        raise ValueError(f"tap kind must be p (substrate) or n (n-well), not {kind!r}")


# ------------------------------------------------------------------------------
# Straight tap
# ------------------------------------------------------------------------------

def tap(layout, kind, length, net, name=None):
    """Horizontal tap strip from (0, 0): p+ to the substrate or n+ in its own
    n-well, contacted up to met1 along its length."""
    _check(kind)
    size = um(length)
    least = rule("licon") + 2 * rule("tap_licon")
    if size < least:
        raise ValueError(f"a tap needs at least {least / 1000} um of length")

    cell = layout.create_cell(unique_name(layout, name or f"tap_{kind}"))
    height = um(TAP_WIDTH)
    inset = um(TAP_INSET)
    body = add_box(cell, layout, "tap", 0, 0, size, height)
    cut_row(cell, layout, "licon", rule("tap_licon"), size - rule("tap_licon"), inset,
            rule("licon"), rule("licon_space"))
    li = add_box(cell, layout, "li", 0, inset, size, height - inset)
    cut_row(cell, layout, "mcon", rule("m1_mcon_end"), size - rule("m1_mcon_end"), inset,
            rule("mcon"), rule("mcon_space"))
    met1 = add_box(cell, layout, "met1", 0, 0, size, height)

    add_shape(cell, layout, IMPLANT[kind], body.enlarged(rule("implant"), rule("implant")))
    if kind == "n":
        add_shape(cell, layout, "nwell", body.enlarged(rule("nwell_ntap"), rule("nwell_ntap")))
    return cell, {net: [("met1", met1), ("li", li)]}


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def ring(layout, kind, inner, net, name=None, met1_sides="tb"):
    """Closed tap and li ring just outside the box inner (dbu). Met1 with its
    contacts is drawn only on the sides named in met1_sides (t, b, l, r), so
    met1 wiring can leave across the others; met2 may cross anywhere."""
    _check(kind)
    if set(met1_sides) - set("tblr"):
        raise ValueError(f"met1 sides {met1_sides!r} must be drawn from t, b, l, r")
    cell = layout.create_cell(unique_name(layout, name or f"ring_{kind}"))
    width = um(TAP_WIDTH)
    inset = um(TAP_INSET)
    licon = rule("licon")
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    outer = inner.enlarged(width, width)

    # tap, implant and well
    sides = {
        "b": db.Box(outer.left, outer.bottom, outer.right, bottom),
        "t": db.Box(outer.left, top, outer.right, outer.top),
        "l": db.Box(outer.left, bottom, left, top),
        "r": db.Box(right, bottom, outer.right, top),
    }
    for box in sides.values():
        cell.shapes(layer(layout, "tap")).insert(box)
    grown = outer.enlarged(rule("implant"), rule("implant"))
    shrunk = inner.enlarged(-rule("implant"), -rule("implant"))
    implant = db.Region(grown) - db.Region(shrunk)
    cell.shapes(layer(layout, IMPLANT[kind])).insert(implant)
    if kind == "n":
        add_shape(cell, layout, "nwell", outer.enlarged(rule("nwell_ntap"), rule("nwell_ntap")))

    # contacts along the bottom and top rows, then up the left and right columns
    end = inset + rule("li_licon")
    for key in "bt":
        row = sides[key]
        cut_row(cell, layout, "licon", row.left + end, row.right - end, row.bottom + inset,
                licon, rule("licon_space"))
    for key in "lr":
        column = sides[key]
        cut_column(cell, layout, "licon", bottom - inset + rule("licon_space"),
                top + inset - rule("licon_space"), column.left + inset, licon, rule("licon_space"))

    # li closes the ring
    li = []
    for key, box in sides.items():
        if key in "lr":
            box = db.Box(box.left, outer.bottom, box.right, outer.top)
        piece = box.enlarged(-inset, -inset)
        cell.shapes(layer(layout, "li")).insert(piece)
        li.append(("li", piece))

    # met1 with its contacts on the chosen sides
    met1 = []
    mcon = rule("mcon")
    for key in "bt":
        if key not in met1_sides:
            continue
        row = sides[key]
        cut_row(cell, layout, "mcon", row.left + inset, row.right - inset, row.bottom + inset,
                mcon, rule("mcon_space"))
        cell.shapes(layer(layout, "met1")).insert(row)
        met1.append(("met1", row))
    for key in "lr":
        if key not in met1_sides:
            continue
        column = db.Box(sides[key].left, outer.bottom, sides[key].right, outer.top)
        low, high = outer.bottom + inset, outer.top - inset
        if "b" in met1_sides:
            low = bottom - inset + rule("mcon_space")
        if "t" in met1_sides:
            high = top + inset - rule("mcon_space")
        cut_column(cell, layout, "mcon", low, high, column.left + inset, mcon, rule("mcon_space"))
        cell.shapes(layer(layout, "met1")).insert(column)
        met1.append(("met1", column))

    return cell, {net: met1 + li}


def enclose(layout, device, terminals, kind, net, name=None, met1_sides="tb",
            clearance=CLEARANCE, tie=False):
    """A new cell holding device and a guard ring around its drawn shapes;
    returns it with the device's terminals and the ring's added. With tie, every
    met2 terminal of net is run out over the ring's left and right met1 and
    dropped onto it with vias."""
    inner = db.Box()
    for layer_name in CLEARED:
        inner += device.bbox_per_layer(layer(layout, layer_name))
    inner = inner.enlarged(um(clearance), um(clearance))
    inner = db.Box(inner.left // 5 * 5, inner.bottom // 5 * 5,
                   -(-inner.right // 5) * 5, -(-inner.top // 5) * 5)

    cell = layout.create_cell(unique_name(layout, name or f"{device.name}_ring"))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    guard, guard_terminals = ring(layout, kind, inner, net, name=f"{cell.name}_guard",
                                  met1_sides=met1_sides)
    cell.insert(db.CellInstArray(guard.cell_index(), db.Trans()))

    if tie:
        columns = [box for layer_name, box in guard_terminals[net]
                   if layer_name == "met1" and box.height() > box.width()]
        buses = [box for layer_name, box in terminals.get(net, []) if layer_name == "met2"]
        if not columns or not buses:
            raise ValueError(f"tie needs met1 on a ring column and a met2 terminal of {net}")
        for bus in buses:
            for column in columns:
                _tie(cell, layout, bus, column)

    merged = {key: list(value) for key, value in terminals.items()}
    for key, value in guard_terminals.items():
        merged.setdefault(key, []).extend(value)
    return cell, merged


def _tie(cell, layout, bus, column):
    via = um(RULE["via"])
    margin = rule("m_via_end")
    reach = db.Box(min(bus.left, column.left), bus.bottom, max(bus.right, column.right), bus.top)
    cell.shapes(layer(layout, "met2")).insert(reach)
    centre = column.center().x
    cut_column(cell, layout, "via", bus.bottom + margin, bus.top - margin, centre - via // 2,
            via, rule("via_space"))
