# ==============================================================================
# wenrix/layout/rail.py        regulated rail tia_rail
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from wenrix.layout import mos, passive, route, tap
from wenrix.layout.tech import layer, new_layout, um
from wenrix.layout.tia_core import check_models as check_core_models
from wenrix.layout.tia_core import flavour, grid, moved, place, rect
from wenrix.netlist import DECODER_NFET, DECODER_PFET, check_sizing

TOP = "tia_rail"

# port stubs from the bottom up, with their met4 heights
PORTS = [("VDD", 3000), ("VSS", 3000), ("VDDA", 4000), ("FB", 1000), ("IREF", 1000)]
POWER = ("VDD", "VSS", "VDDA")

# ------------------------------------------------------------------------------
# Floorplan, database units
# ------------------------------------------------------------------------------

PIECE_GAP     = 1200    # diffusion to diffusion within a row
ROW_MARGIN    = 500     # tap and tracks beyond the outer diffusions
TRACK         = 300     # met2 track of a signal
POWER_TRACK   = 1000    # met2 track of VDD, VSS or VDDA
TRACK_GAP     = 300
STRIP_GAP     = 400     # strip met1 top to the first track above
GATE_GAP      = 500     # gate pad bottom to the first track below
TAP_GAP       = 500     # last track below to the tap
TRACK_END     = 200     # track beyond its outermost via
ROW_GAP       = 1000    # between rows of one well
WELL_GAP      = 2500    # between rows of different wells
CHANNEL_GAP   = 1500    # longest row to the first trunk
TRUNK         = 500     # met3 trunk of a signal
POWER_TRUNK   = 2000
TRUNK_GAP     = 500
TRUNK_END     = 300     # trunk beyond its outermost connection
STUB_END      = 1500    # port stubs beyond the last trunk
PORT_GAP      = 2000    # lowest drawn shape to the first port stub
PORT_SPACE    = 1000    # between port stubs
ROW_WIDTH     = 40000   # least length of a row
DECAP_GAP     = 1500    # between decoupling capacitors
MILLER_GAP    = 3000    # rows and decoupling array to the Miller capacitor
RESISTOR_GAP  = 1500    # Miller capacitor tab to the zero resistor
BRIDGE        = 3000    # VSS and VDDA bridges from the decoupling array
LINE          = 500     # met4 line of O1 or PG
STRAP         = 1000    # met4 strap from the Miller top plate
LINE_RISE     = 1000    # O1 line above the Miller capacitor and resistor
STACK_HEIGHT  = 1000    # via stacks on the resistor heads

VIA           = 150
VIA_METAL     = 130     # half width of a strip's met1 column
VIA_END       = 85      # met1 beyond the last via of a column
STRIP_LAP     = 200     # column over the strip's own met1
TRACK_MARGIN  = 75      # via inside its met2 track


@dataclass
class Piece:
    """One diffusion: every finger on the gate net, strips from left to right."""
    name: str
    flavour: str
    w: float
    l: float
    gate: str
    strips: list


@dataclass
class Row:
    name: str
    kind: str
    well: str
    pieces: list


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def interleaved(drains):
    """Two-finger units of the devices in turn, so that each spreads along the row."""
    units = [[net] * (fingers // 2) for net, fingers in drains]
    order = []
    while any(units):
        for left in units:
            if left:
                order.append(left.pop())
    return order


def shared(name, model, w, l, gate, source, drains):
    """Devices on one gate and one source net, drains [(net, fingers)], in as
    few diffusions as their odd finger counts allow: a device with an odd count
    needs a row end for its single drain strip."""
    odd = [drain for drain in drains if drain[1] % 2]
    even = [drain for drain in drains if drain[1] % 2 == 0]
    groups = [odd[start:start + 2] for start in range(0, len(odd), 2)] or [[]]
    pieces = []
    for index, ends in enumerate(groups):
        if ends:
            net, fingers = ends[0]
            strips = [net, source] * ((fingers + 1) // 2)
        else:
            strips = [source]
        for net in interleaved(even if index == 0 else []):
            strips += [net, source]
        if len(ends) > 1:
            net, fingers = ends[1]
            strips += [net, source] * (fingers // 2) + [net]
        pieces.append(Piece(f"{name}{index or ''}", flavour(model), w, l, gate, strips))
    return pieces


def check_models(sizing):
    check_core_models(sizing)
    rail = sizing["rail"]
    for key, kind in (("mirror", "n"), ("source", "p"), ("pair", "n"), ("load", "p"),
                      ("stage2", "p"), ("pass", "p")):
        model = rail[key]["model"]
        if mos.FLAVOURS[flavour(model)][0] != kind:
            raise ValueError(f"rail.{key}.model {model} is not a {kind}-type device")


def length(kind, pieces):
    """Diffusion lengths of pieces side by side in a row, dbu."""
    sizes = [um(mos.row_size(kind, piece.w, piece.l, len(piece.strips) - 1)[0]) for piece in pieces]
    return sum(sizes) + PIECE_GAP * (len(sizes) - 1)


def sections(sizing, width):
    """(name, kind, well, groups) from the bottom up: VDDA's MOS capacitor, the
    VDD n-well, the VY n-well and the NMOS of the bias and the amplifier. Each
    group keeps matched devices in one row; a MOS capacitor is cut into groups
    that fit width (dbu)."""
    rail = sizing["rail"]
    core = sizing["core"]
    mirror, source = rail["mirror"], rail["source"]
    bias, filters, decoupling = rail["bias"], rail["filter"], rail["decoupling"]
    pair, load, stage = rail["pair"], rail["load"], rail["stage2"]

    def device(name, model, size, gate, src, drain, fingers=1):
        return shared(name, model, size["w"], size["l"], gate, src, [(drain, fingers)])

    def capacitor(name, size, gate):
        room = (width - 2 * ROW_MARGIN) / 1000 - 2 * (mos.RULE["licon"] + mos.RULE["end_diff"])
        each = max(1, int(room // mos.finger_pitch(size["l"])))
        count = -(-size["fingers"] // each)
        cuts = [size["fingers"] // count + (index < size["fingers"] % count) for index in range(count)]
        return [device(f"{name}_{index}", DECODER_NFET, size, gate, "VSS", "VSS", fingers)
                for index, fingers in enumerate(cuts)]

    return [
        ("decap", "n", None, capacitor("xcm", decoupling["mos"], "VDDA")),
        ("supply", "p", "VDD", [
            device("xpass", rail["pass"]["model"], rail["pass"], "PG", "VDD", "VDDA", rail["pass"]["fingers"]),
            device("xk", DECODER_PFET, rail["keeper"], "VSS", "VDD", "PG"),
            device("xfr", DECODER_PFET, filters["resistor"], "VSS", "VY", "VYF"),
            shared("xl", load["model"], load["w"], load["l"], "D1", "VDD",
                   [("D1", load["fingers"]), ("O1", load["fingers"])])
            + device("xo", stage["model"], stage, "O1", "VDD", "PG", stage["fingers"]),
            shared("xp", source["model"], source["w"], source["l"], "NP", "VDD",
                   [("NP", source["reference"]), ("VY", source["output"])]),
        ]),
        ("bias_p", "p", "VY", [device("xbp", core["pfet"]["model"], bias["pfet"], "VB", "VY", "VB",
                                             bias["pfet"]["fingers"])]),
        ("bias_n", "n", None, [
            device("xbn", core["nfet"]["model"], bias["nfet"], "VB", "VSS", "VB", bias["nfet"]["fingers"])
            + shared("xm", mirror["model"], mirror["w"], mirror["l"], "IREF", "VSS",
                     [("IREF", mirror["input"]), ("NP", mirror["reference"]),
                      ("TAIL", mirror["tail"]), ("PG", mirror["sink"])]),
            device("xa1", pair["model"], pair, "VYF", "TAIL", "D1", pair["fingers"])
            + device("xa2", pair["model"], pair, "FB", "TAIL", "O1", pair["fingers"]),
        ] + capacitor("xfc", filters["cap"], "VYF")),
    ]


def rows(sizing, width):
    """The sections' groups packed into rows of about width (dbu), in order."""
    packed = []
    for name, kind, well, groups in sections(sizing, width):
        lines = [[]]
        for group in groups:
            if lines[-1] and length(kind, lines[-1] + group) > width - 2 * ROW_MARGIN:
                lines.append([])
            lines[-1] += group
        packed += [Row(f"{name}{index}", kind, well, pieces) for index, pieces in enumerate(lines)]
    return packed


# ------------------------------------------------------------------------------
# One row: diffusions, their tracks and the tap
# ------------------------------------------------------------------------------

def track_height(net):
    return POWER_TRACK if net in POWER else TRACK


def via_column(cell, x, low, high):
    """Via1 cuts up a column centred on x between low and high; returns the span of the cuts."""
    cuts = mos.cut_column(cell, cell.layout(), "via", low, high, x - VIA // 2, VIA, mos.rule("via_space"))
    if not cuts:
        raise ValueError(f"no via fits between {low} and {high}")
    return cuts[0].bottom, cuts[-1].top


def draw_row(layout, row):
    """A row of diffusions with their gate pads below. Every strip rises in met1
    to a met2 track of its net above the row, every gate pad drops to a track of
    its net below, and the tap lies under all. Returns the cell and the tracks
    as [(net, met2 box)], each ending at the row's right edge."""
    cell = layout.create_cell(f"rail_{row.name}")
    gate_offset = mos.rule("pc_ndiff") if row.kind == "n" else mos.rule("pc_pdiff")
    lift = gate_offset - mos.rule("m1_mcon") - mos.rule("m1_space")
    pad_bottom = -(gate_offset + mos.rule("licon") + mos.rule("m1_mcon"))

    # diffusions from the left
    x = 0
    strips, pads = [], []
    highest = 0
    for piece in row.pieces:
        device, terminals = mos.mos(layout, row.kind, piece.w, piece.l, [piece.gate] * (len(piece.strips) - 1),
                                    piece.strips, flavour=piece.flavour, name=f"rail_{piece.name}")
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))
        width = um(piece.w)
        pitch = um(piece.l) + um(mos.STRIP)
        start = mos.rule("end_diff") + mos.rule("licon") // 2
        for index, net in enumerate(piece.strips):
            strips.append((net, x + start + index * pitch, width + lift))
        for name, box in terminals.get(piece.gate, []):
            if name == "met1" and box.top < 0:
                pads.append((piece.gate, box.moved(x, 0)))
        highest = max(highest, width + lift)
        x += device.bbox_per_layer(layer(layout, "diff")).right + PIECE_GAP
    left, right = -ROW_MARGIN, x - PIECE_GAP + ROW_MARGIN

    # track levels
    levels = {}
    y = highest + STRIP_GAP
    for net in dict.fromkeys(net for net, _, _ in strips):
        levels["strip", net] = (y, y + track_height(net))
        y += track_height(net) + TRACK_GAP
    y = pad_bottom - GATE_GAP
    for net in dict.fromkeys(net for net, _ in pads):
        levels["gate", net] = (y - track_height(net), y)
        y -= track_height(net) + TRACK_GAP
    tap_top = min([pad_bottom - GATE_GAP] + [low for low, _ in levels.values() if low < 0]) - TAP_GAP
    tap_top = grid(tap_top)

    # strips up and gate pads down
    reach = {}
    for net, centre, top in strips:
        low, high = levels["strip", net]
        _, cut_high = via_column(cell, centre, low + TRACK_MARGIN, high - TRACK_MARGIN)
        rect(cell, "met1", centre - VIA_METAL, top - STRIP_LAP, centre + VIA_METAL, cut_high + VIA_END)
        reach[("strip", net)] = min(reach.get(("strip", net), centre), centre)
    for net, pad in pads:
        centre = grid(pad.center().x)
        low, high = levels["gate", net]
        cut_low, cut_high = via_column(cell, centre, low + TRACK_MARGIN, high - TRACK_MARGIN)
        rect(cell, "met1", centre - VIA_METAL, cut_low - VIA_END, centre + VIA_METAL, pad.top)
        reach[("gate", net)] = min(reach.get(("gate", net), centre), centre)

    tracks = []
    for key, (low, high) in levels.items():
        start = reach[key] - VIA_METAL - TRACK_END
        tracks.append((key[1], rect(cell, "met2", start, low, right, high)))

    # tap with its own met2 track
    net = "VSS" if row.kind == "n" else row.well
    kind = "p" if row.kind == "n" else "n"
    height = um(tap.TAP_WIDTH)
    strip, _ = tap.tap(layout, kind, (right - left) / 1000, net, name=f"rail_{row.name}_tap")
    cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(left, tap_top - height)))
    margin = (height - VIA) // 2
    mos.cut_row(cell, layout, "via", left + VIA_END, right - VIA_END, tap_top - height + margin, VIA,
                mos.rule("via_space"))
    tracks.append((net, rect(cell, "met2", left, tap_top - height, right, tap_top)))

    # one n-well over the PMOS, the tracks between and the tap
    if row.kind == "p":
        well = cell.bbox_per_layer(layer(layout, "nwell"))
        rect(cell, "nwell", well.left, well.bottom, well.right, well.top)
    return cell, tracks


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def decoupling_cell(layout, sizing):
    """The decoupling MIM, its plates and the array's columns, rows and width (dbu)."""
    mim = sizing["rail"]["decoupling"]["mim"]
    capacitor, plates = passive.cap_mim_m3_1(layout, mim["w"], mim["l"])
    columns = min(2, mim["count"])
    width = columns * (capacitor.bbox().width() + DECAP_GAP) - DECAP_GAP
    return capacitor, plates, columns, -(-mim["count"] // columns), width


def decoupling(layout, top, sizing, left, bottom):
    """Decoupling MIMs two abreast on one met3 bottom plate (VSS) under one met4
    top plate (VDDA), over the rows. Returns the array's met3 and met4 boxes."""
    capacitor, plates, columns, lines, width = decoupling_cell(layout, sizing)
    box = capacitor.bbox()
    step_x, step_y = box.width() + DECAP_GAP, box.height() + DECAP_GAP
    top_plate = db.Box()
    for index in range(sizing["rail"]["decoupling"]["mim"]["count"]):
        trans = db.Trans(left + index % columns * step_x - box.left, bottom + index // columns * step_y - box.bottom)
        top.insert(db.CellInstArray(capacitor.cell_index(), trans))
        top_plate += plates["top"][0][1].transformed(trans)
    array = rect(top, "met3", left, bottom, left + width, bottom + lines * step_y - DECAP_GAP)
    rect(top, "met4", top_plate.left, top_plate.bottom, top_plate.right, top_plate.top)
    return array, top_plate


def compensation(layout, top, sizing, left, bottom):
    """Miller MIM (O1 on top, CZ below) and the zero resistor from CZ to PG to
    its right. Returns the met4 ends of O1 and PG."""
    rail = sizing["rail"]
    miller = rail["miller"]
    capacitor, plates = passive.cap_mim_m3_1(layout, miller["w"], miller["l"])
    plates = moved(plates, place(top, capacitor, left, bottom))
    capacitor_top = capacitor.bbox().height() + bottom

    zero = rail["zero"]
    resistor, ends = passive.res_high_po(layout, zero["l"], sizing["feedback"]["w"], zero["segments"])
    resistor_left = left + capacitor.bbox().width() + RESISTOR_GAP
    ends = moved(ends, place(top, resistor, resistor_left, bottom))
    resistor_top = bottom + resistor.bbox().height()
    right = resistor_left + resistor.bbox().width()

    # CZ: resistor start to the bottom plate's tab
    start = ends["r0"][0][1]
    route.via_stack(top, start.center().x, start.center().y, "met1", "met3", start.width(), STACK_HEIGHT)
    tab = plates["bottom"][0][1]
    rect(top, "met3", tab.left, start.center().y - STACK_HEIGHT // 2, start.center().x,
         start.center().y + STACK_HEIGHT // 2)

    # PG: resistor end up to met4
    finish = ends["r1"][0][1]
    pads = route.via_stack(top, finish.center().x, finish.center().y, "met1", "met4", finish.width(),
                           STACK_HEIGHT)

    # O1: top plate strapped above both parts
    plate = plates["top"][0][1]
    line_y = grid(max(capacitor_top, resistor_top) + LINE_RISE + LINE // 2)
    centre = grid(plate.center().x)
    rect(top, "met4", centre - STRAP // 2, plate.center().y, centre + STRAP // 2, line_y + LINE // 2)
    o1 = rect(top, "met4", centre - STRAP // 2, line_y - LINE // 2, right, line_y + LINE // 2)
    return {"O1": o1, "PG": pads["met4"]}


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def draw(layout, sizing):
    """Draws tia_rail into layout. Returns the cell and its met4 port stubs."""
    check_sizing(sizing)
    check_models(sizing)
    top = layout.create_cell(TOP)
    array_width = decoupling_cell(layout, sizing)[4]

    # rows from the bottom up
    connections = {}
    wells = {}
    y, last = 0, None
    for row in rows(sizing, max(array_width, ROW_WIDTH)):
        cell, tracks = draw_row(layout, row)
        box = cell.bbox()
        if last is not None:
            y += ROW_GAP if (row.kind, row.well) == last else WELL_GAP
        trans = db.Trans(0, y - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        for net, track in tracks:
            connections.setdefault(net, []).append(("met2", track.transformed(trans)))
        if row.well:
            wells[row.well] = wells.get(row.well, db.Box()) + cell.bbox_per_layer(
                layer(layout, "nwell")).transformed(trans)
        y += box.height()
        last = (row.kind, row.well)
    for well in wells.values():
        rect(top, "nwell", well.left, well.bottom, well.right, well.top)
    rows_box = top.bbox()

    # The decoupling MIMs lie over the rows, which use no metal above met2.
    array, top_plate = decoupling(layout, top, sizing, -ROW_MARGIN, rows_box.bottom)
    middle = grid(array.center().y)
    connections["VSS"].append(("met3", rect(top, "met3", array.right - 10, middle - BRIDGE // 2, array.right,
                                            middle + BRIDGE // 2)))
    connections["VDDA"].append(("met4", rect(top, "met4", top_plate.right - 10, middle - BRIDGE // 2,
                                             top_plate.right, middle + BRIDGE // 2)))
    lines = compensation(layout, top, sizing, -ROW_MARGIN, max(rows_box.top, array.top) + MILLER_GAP)
    for net, box in lines.items():
        connections[net].append(("met4", box))

    # trunks: VSS first, so that the array's met3 bridge reaches it over nothing else
    ports = [net for net, _ in PORTS]
    signals = [net for net in connections if net not in ports]
    order = ["VSS"] + signals + [net for net in ports if net != "VSS"]
    width = {net: POWER_TRUNK if net in POWER else TRUNK for net in order}
    x = top.bbox().right + CHANNEL_GAP
    trunk_x = {}
    for net in order:
        trunk_x[net] = x + width[net] // 2
        x += width[net] + TRUNK_GAP
    edge = x - TRUNK_GAP + STUB_END

    # port stubs below everything, the first lowest
    lowest = top.bbox().bottom - PORT_GAP
    stubs = {}
    for net, height in reversed(PORTS):
        stub = db.Box(trunk_x[net] - width[net] // 2, lowest - height, edge, lowest)
        stubs[net] = rect(top, "met4", stub.left, stub.bottom, stub.right, stub.top)
        connections.setdefault(net, []).append(("stub", stub))
        lowest -= height + PORT_SPACE

    # each connection into its trunk
    for net in order:
        x = trunk_x[net]
        low = high = None
        for name, box in connections.get(net, []):
            middle = grid(box.center().y)
            if name == "met2":
                rect(top, "met2", box.right - 10, box.bottom, x, box.top)
                route.via_stack(top, x, middle, "met2", "met3", width[net], box.height())
            elif name == "met3":
                rect(top, "met3", box.left, box.bottom, x, box.top)
            else:
                if name == "met4":
                    rect(top, "met4", box.right - 10, box.bottom, x, box.top)
                route.via_stack(top, x, middle, "met3", "met4", width[net], box.height())
            low = box.bottom if low is None else min(low, box.bottom)
            high = box.top if high is None else max(high, box.top)
        rect(top, "met3", x - width[net] // 2, low - TRUNK_END, x + width[net] // 2, high + TRUNK_END)

    # port labels at the outer end of each stub
    for net, stub in stubs.items():
        pin = db.Box(stub.right - 1000, stub.bottom, stub.right, stub.top)
        route.label(top, "met4", net, pin.center().x, pin.center().y, pin)
    return top, stubs


def build(sizing):
    """The layout, its top cell tia_rail and the met4 port stubs, drawn from the sizes."""
    layout = new_layout()
    top, stubs = draw(layout, sizing)
    return layout, top, stubs
