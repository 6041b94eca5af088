# ==============================================================================
# wenrix/layout/tia.py        TIA block: tia_core beside tia_rail
# ==============================================================================

from pathlib import Path

import klayout.db as db

from wenrix.layout import rail, route, tia_core
from wenrix.layout.tech import PIN, layer, new_layout
from wenrix.netlist import write_all

TOP = "tia"
CORE_PINS = ("IN", "OUTP", "OUTN", "G1", "G0")
METALS = ("met1", "met2", "met3", "met4")

# ------------------------------------------------------------------------------
# Floorplan, database units
# ------------------------------------------------------------------------------

VDD_WIDTH    = 3000    # met4 wires
VSS_WIDTH    = 3000
VDDA_WIDTH   = 4000
FB_WIDTH     = 600
WIRE_SPACE   = 1000    # between neighbouring wires
STACK        = 1200    # via stacks onto the core's met1
LANDING      = 2500    # met1 from a via stack into the core
CLEARANCE    = 200     # other core metal kept this far from a landing
WIDE_SPACE   = 400     # met4 beside metal wider than 3 um
ABOVE        = 1500    # core top to the lowest wire over it
FB_OFFSET    = 3000    # FB down into the core, right of the VDDA wire's centre

# ------------------------------------------------------------------------------
# Core pins and landings
# ------------------------------------------------------------------------------


def pins(cell):
    """{net: (metal, box)} of the pin shapes that carry a text in cell."""
    layout = cell.layout()
    found = {}
    for metal, (number, purpose) in PIN.items():
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        shapes = list(cell.shapes(index).each())
        boxes = [shape.box for shape in shapes if shape.is_box()]
        for shape in shapes:
            if shape.is_text():
                point = shape.text.trans.disp.to_p()
                box = next((box for box in boxes if box.contains(point)), None)
                if box is not None:
                    found[shape.text.string] = (metal, box)
    return found


def metal(cell):
    layout = cell.layout()
    return {name: db.Region(cell.begin_shapes_rec(layer(layout, name))).merged() for name in METALS}


def piece(region, box):
    """The merged polygon of region under box, as its bounding box."""
    hits = list(region.interacting(db.Region(box)).each())
    if len(hits) != 1:
        raise ValueError(f"expected one tia_core shape under {box}, found {len(hits)}")
    return hits[0].bbox()


def require_clear(regions, own, drawn):
    """Raises unless every drawn (metal, box) keeps CLEARANCE from the core's
    metal other than own, the shapes of the net being landed on."""
    for name, box in drawn:
        others = regions[name] - regions[name].interacting(db.Region(own)) if name == "met1" else regions[name]
        if not (others & db.Region(box.enlarged(CLEARANCE, CLEARANCE))).is_empty():
            raise ValueError(f"a landing on tia_core meets other {name} near {box}")


def landing(cell, regions, own, bridge, x, y):
    """A met1 bridge onto the core's shape under own and a via stack up to met4 at (x, y)."""
    tia_core.rect(cell, "met1", bridge.left, bridge.bottom, bridge.right, bridge.top)
    pads = route.via_stack(cell, x, y, "met1", "met4", STACK, STACK)
    require_clear(regions, own, [("met1", bridge)] + list(pads.items()))


def drop(regions, stack_x, sense_x, low, high):
    """Centre and width of the VDDA wire that drops from above the core onto
    the via stack at stack_x, within the free met4 channel between the core's
    met4 and the FB wire at sense_x. Small cores bring their input bus close to
    the PMOS ring's column, so the wire narrows rather than meet it."""
    reach = VDDA_WIDTH // 2 + WIDE_SPACE
    span = db.Box(stack_x - 20 * VDDA_WIDTH, low - reach, stack_x + 20 * VDDA_WIDTH, high + reach)
    blocked = [box for box in (regions["met4"] & db.Region(span)).each()]
    left = max([box.bbox().right for box in blocked if box.bbox().right <= stack_x], default=span.left)
    right = min([box.bbox().left for box in blocked if box.bbox().left >= stack_x], default=span.right)
    left = max(left + WIDE_SPACE, stack_x - VDDA_WIDTH // 2)
    right = min(right - WIDE_SPACE, sense_x - FB_WIDTH // 2 - WIRE_SPACE, left + VDDA_WIDTH)
    if right - left < STACK or left > stack_x - STACK // 2 or right < stack_x + STACK // 2:
        raise ValueError(f"no met4 channel of {STACK} dbu onto the VDDA landing at x = {stack_x}")
    left, right = tia_core.grid(left + 4), tia_core.grid(right)
    return (left + right) // 2 // 5 * 5, (right - left) // 10 * 10


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def build_all(sizing):
    """{cell: (layout, cell)} of tia and of tia_core and tia_rail on their own."""
    core_layout, core_source = tia_core.build(sizing)
    rail_layout, rail_source, stubs = rail.build(sizing)

    layout = new_layout()
    top = layout.create_cell(TOP)
    core = layout.create_cell(tia_core.TOP)
    core.copy_tree(core_source)
    tied = layout.create_cell(rail.TOP)
    tied.copy_tree(rail_source)

    regions = metal(core)
    core_pins = pins(core)
    core_box = core.bbox()
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))

    # VSS on the leftmost switch ring's column and its tie to the decoder,
    # the one met1 shape that reaches the core's left edge
    edge = db.Box(core_box.left, core_box.bottom, core_box.left + 200, core_box.top)
    piece(regions["met1"], edge)
    foot = (regions["met1"] & db.Region(edge)).bbox()
    ground_y = tia_core.grid(foot.bottom + 500)
    ground_x = core_box.left - LANDING + STACK // 2
    landing(top, regions, foot, db.Box(core_box.left - LANDING, foot.bottom, core_box.left + 100, foot.bottom + 1000),
            ground_x, ground_y)

    # VDD on the decoder's n-tap, from its left end
    tap = piece(regions["met1"], core_pins["VDD"][1])
    supply_y = tia_core.grid(tap.center().y)
    supply_x = tap.left - LANDING + STACK // 2
    landing(top, regions, tap, db.Box(tap.left - LANDING, tap.bottom, tap.left + 100, tap.top), supply_x, supply_y)

    # VDDA above the PMOS ring's left column, where the sense is taken too
    column = piece(regions["met1"], core_pins["VDDA"][1])
    rail_x = column.right - STACK // 2
    rail_y = column.top + LANDING - STACK // 2
    landing(top, regions, column, db.Box(column.right - STACK, column.top - 500, column.right, column.top + LANDING),
            rail_x, rail_y)

    # rail left of the core, its VSS stub level with the landing
    rail_box = tied.bbox()
    gap = WIRE_SPACE + FB_WIDTH + WIRE_SPACE + VDDA_WIDTH + WIRE_SPACE + STACK
    dx = core_box.left - LANDING - gap - rail_box.right
    dy = ground_y - stubs["VSS"].center().y
    shift = db.Trans(dx, dy)
    top.insert(db.CellInstArray(tied.cell_index(), shift))
    stubs = {net: box.transformed(shift) for net, box in stubs.items()}
    start = stubs["VSS"].right

    # VSS and VDD
    wires = route.wire(top, "met4", [(start - 10, ground_y), (ground_x, ground_y)], VSS_WIDTH)
    vdd_y = stubs["VDD"].center().y
    turn = tia_core.grid(start + WIRE_SPACE + VDD_WIDTH // 2)
    wires += route.wire(top, "met4", [(start - 10, vdd_y), (turn, vdd_y), (turn, supply_y), (supply_x, supply_y)],
                        VDD_WIDTH)

    # VDDA and FB over the core, FB outside and above
    fb_x = tia_core.grid(start + WIRE_SPACE + FB_WIDTH // 2)
    vdda_x = tia_core.grid(fb_x + FB_WIDTH // 2 + WIRE_SPACE + VDDA_WIDTH // 2)
    vdda_top = tia_core.grid(core_box.top + ABOVE + VDDA_WIDTH // 2)
    fb_top = vdda_top + VDDA_WIDTH // 2 + WIRE_SPACE + FB_WIDTH // 2
    vdda_y = stubs["VDDA"].center().y
    fb_y = stubs["FB"].center().y
    sense_x = rail_x + FB_OFFSET
    drop_x, drop_width = drop(regions, rail_x, sense_x, rail_y, vdda_top)
    wires += route.wire(top, "met4", [(start - 10, vdda_y), (vdda_x, vdda_y), (vdda_x, vdda_top),
                                      (drop_x, vdda_top)], VDDA_WIDTH)
    wires += route.wire(top, "met4", [(drop_x, vdda_top), (drop_x, rail_y)], drop_width)
    wires += route.wire(top, "met4", [(start - 10, fb_y), (fb_x, fb_y), (fb_x, fb_top), (sense_x, fb_top),
                                      (sense_x, rail_y)], FB_WIDTH)
    wires.append(tia_core.rect(top, "met4", rail_x, rail_y - STACK // 2, sense_x + FB_WIDTH // 2,
                               rail_y + STACK // 2))
    require_clear(regions, column, [("met4", box) for box in wires])

    # port labels
    def pin(net, name, box):
        tia_core.rect(top, name, box.left, box.bottom, box.right, box.top)
        route.label(top, name, net, box.center().x, box.center().y, box)

    for net in CORE_PINS:
        name, box = core_pins[net]
        pin(net, name, box)
    for net in ("VDD", "VSS", "IREF"):
        stub = stubs[net]
        pin(net, "met4", db.Box(stub.right - 1000, stub.bottom, stub.right, stub.top))
    return {TOP: (layout, top), tia_core.TOP: (core_layout, core_source), rail.TOP: (rail_layout, rail_source)}


def build(sizing):
    """The layout and its top cell tia, with tia_core and tia_rail as instances."""
    return build_all(sizing)[TOP]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_gds(sizing, path):
    """Writes tia to path and tia_core and tia_rail beside it, all or none. Bad sizes write nothing."""
    path = Path(path)
    cells = {tia_core.TOP: path.with_name(f"{tia_core.TOP}.gds"), rail.TOP: path.with_name(f"{rail.TOP}.gds")}
    if path in cells.values():
        raise ValueError(f"{path.name} is the name of a cell's own GDS; name the top cell's file otherwise")

    drawn = build_all(sizing)
    # The switch is gds2_write_timestamps; see tia_core.write_gds.
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    targets = [(TOP, path)] + list(cells.items())
    write_all([(target, lambda temporary, name=name: drawn[name][0].write(temporary, options))
               for name, target in targets])
    return [target for _, target in targets]
