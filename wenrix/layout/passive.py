# ==============================================================================
# wenrix/layout/passive.py        p+ poly resistors and MIM capacitors
# ==============================================================================

import klayout.db as db

from wenrix.layout.route import via_stack
from wenrix.layout.tech import GRID, layer, um

# ------------------------------------------------------------------------------
# Poly resistor rules, database units
# ------------------------------------------------------------------------------

RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_MIN_LENGTH = 0.51    # Magic P+poly.1a flags a shorter body

# The body marker (66/13) runs exactly the schematic's l. Magic reads the
# resistor as the marker less 0.08 um at each end and adds 0.16 um back
# (l=l+0.16), so the extracted l is the marker length.
SLOT_LENGTH  = 2000    # licon.1c
SLOT_WIDTH   = 190     # licon.1b
SLOT_SPACE   = 520     # Magic's slot pitch for the contact count
SLOT_BORDER  = 80      # poly cover of a slot
HEAD         = SLOT_LENGTH + SLOT_BORDER
WIDE_HEAD    = 2014    # heads wider than this take slots across the resistor
TERMINAL_LAP = 80      # head li reaching into the marker, as Magic's xpc does
METAL_INSET  = 20      # head met1 inside the poly edge
SEGMENT_GAP  = 480     # poly.9, also the kit generator's pitch
PSDM_COVER   = 110
NPC_COVER    = 95
RPM_COVER    = 200     # rpm.3
RPM_WIDTH    = 1270    # rpm.1a

# ------------------------------------------------------------------------------
# MIM capacitor rules, database units
# ------------------------------------------------------------------------------

MIM_MIN      = 1.0     # capm.1 least width, um
MIM_MAX      = 30.0
CAPM_COVER   = 140     # capm.3, met3 around capm
VIA3_INSET   = 140     # capm.4, capm around via3
VIA3_SIZE    = 200
VIA3_SPACE   = 200
MET4_COVER   = 65      # met4.3
TAB_GAP      = 600     # bottom tab clear of the top plate's met4 and vias
TAB_WIDTH    = 1000


def _code(value):
    return f"{value:g}".replace(".", "p")


def _slots(low, high, size, space):
    """Positions of as many cuts as fit in [low, high], centred."""
    count = max(1, (high - low + space) // (size + space))
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // (2 * GRID) * GRID
    return [start + index * (size + space) for index in range(count)]


# ------------------------------------------------------------------------------
# res_high_po
# ------------------------------------------------------------------------------

def res_high_po(layout, l, w=1.41, segments=1):
    """Serpentine sky130_fd_pr__res_high_po chain of segments, each l um long.

    Segments stand side by side, bodies vertical, joined in met1 at alternate
    heads. The cell origin is the lower left corner of the RPM implant. Returns
    the cell and the met1 pads of the chain's ends r0 and r1.
    """
    if round(w, 3) not in RESISTOR_WIDTHS:
        raise ValueError(f"res_high_po width {w} um is none of {RESISTOR_WIDTHS}")
    if l < RESISTOR_MIN_LENGTH:
        raise ValueError(f"res_high_po length {l} um is under {RESISTOR_MIN_LENGTH} um")
    if not isinstance(segments, int) or segments < 1:
        raise ValueError(f"res_high_po needs at least one segment, not {segments}")

    width, length = um(w), um(l)
    pitch = width + SEGMENT_GAP
    span = segments * width + (segments - 1) * SEGMENT_GAP
    margin = max(RPM_COVER, -(-(RPM_WIDTH - span) // (2 * GRID)) * GRID)
    base = RPM_COVER + HEAD

    def contact(index, top):
        left = margin + index * pitch
        edge = base + length if top else base - SLOT_LENGTH
        return db.Box(left, edge, left + width, edge + SLOT_LENGTH)

    def pad(index, top):
        return contact(index, top).enlarged(-METAL_INSET, SLOT_BORDER - METAL_INSET)

    last_top = segments % 2 == 1
    terminals = {
        "r0": [("met1", pad(0, False))],
        "r1": [("met1", pad(segments - 1, last_top))],
    }

    name = f"res_high_po_{_code(w)}_{_code(l)}_x{segments}"
    cell = layout.cell(name)
    if cell is not None:
        return cell, terminals
    cell = layout.create_cell(name)

    def draw(material, box):
        cell.shapes(layer(layout, material)).insert(box)

    # bodies and heads
    for index in range(segments):
        left = margin + index * pitch
        draw("poly", db.Box(left, base - HEAD, left + width, base + length + HEAD))
        draw("polyres", db.Box(left, base, left + width, base + length))

        for top in (False, True):
            slots = contact(index, top)
            draw("li", slots.enlarged(0, TERMINAL_LAP))

            # slots along the body on narrow heads, across it on wide ones
            inner = slots.enlarged(-SLOT_BORDER, 0)
            if width > WIDE_HEAD:
                for bottom in _slots(inner.bottom, inner.top, SLOT_WIDTH, SLOT_SPACE):
                    for start in _slots(inner.left, inner.right, SLOT_LENGTH, SLOT_SPACE):
                        draw("licon", db.Box(start, bottom, start + SLOT_LENGTH, bottom + SLOT_WIDTH))
            else:
                for start in _slots(inner.left, inner.right, SLOT_WIDTH, SLOT_SPACE):
                    draw("licon", db.Box(start, inner.bottom, start + SLOT_WIDTH, inner.top))

            metal = pad(index, top)
            via_stack(cell, metal.center().x, metal.center().y, "li", "met1", metal.width(), metal.height())

    # serpentine joints
    for index in range(segments - 1):
        top = index % 2 == 0
        draw("met1", pad(index, top) + pad(index + 1, top))

    # implants and marker layers
    poly = db.Box(margin, base - HEAD, margin + span, base + length + HEAD)
    draw("psdm", poly.enlarged(PSDM_COVER, PSDM_COVER))
    draw("npc", poly.enlarged(NPC_COVER, NPC_COVER))
    draw("rpm", poly.enlarged(margin, RPM_COVER))
    return cell, terminals


# ------------------------------------------------------------------------------
# cap_mim_m3_1
# ------------------------------------------------------------------------------

def cap_mim_m3_1(layout, w, l):
    """sky130_fd_pr__cap_mim_m3_1 with a w by l um capm top plate.

    The met3 bottom plate reaches past the capm on the right into a tab for its
    connection. The cell origin is the lower left corner of the met3. Returns the
    cell and the plates: top on met4 over the capm, bottom on the met3 tab.
    """
    for value in (w, l):
        if not MIM_MIN <= value <= MIM_MAX:
            raise ValueError(f"cap_mim_m3_1 side {value} um is outside {MIM_MIN} to {MIM_MAX} um")

    width, length = um(w), um(l)
    capm = db.Box(CAPM_COVER, CAPM_COVER, CAPM_COVER + width, CAPM_COVER + length)
    plate = capm.enlarged(CAPM_COVER, CAPM_COVER)
    tab = db.Box(capm.right + TAB_GAP, plate.bottom, capm.right + TAB_GAP + TAB_WIDTH, plate.top)

    inner = capm.enlarged(-VIA3_INSET, -VIA3_INSET)
    columns = _slots(inner.left, inner.right, VIA3_SIZE, VIA3_SPACE)
    rows = _slots(inner.bottom, inner.top, VIA3_SIZE, VIA3_SPACE)
    vias = db.Box(columns[0], rows[0], columns[-1] + VIA3_SIZE, rows[-1] + VIA3_SIZE)
    top = vias.enlarged(MET4_COVER, MET4_COVER)
    terminals = {"top": [("met4", top)], "bottom": [("met3", tab)]}

    name = f"cap_mim_m3_1_{_code(w)}_{_code(l)}"
    cell = layout.cell(name)
    if cell is not None:
        return cell, terminals
    cell = layout.create_cell(name)

    cell.shapes(layer(layout, "met3")).insert(plate + tab)
    cell.shapes(layer(layout, "capm")).insert(capm)
    for left in columns:
        for bottom in rows:
            cell.shapes(layer(layout, "via3")).insert(db.Box(left, bottom, left + VIA3_SIZE, bottom + VIA3_SIZE))
    cell.shapes(layer(layout, "met4")).insert(top)
    return cell, terminals
