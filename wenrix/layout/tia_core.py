# ==============================================================================
# wenrix/layout/tia_core.py        TIA core, replica, gain legs and decoder
# ==============================================================================

import os
import tempfile
from pathlib import Path

import klayout.db as db

from wenrix.layout import mos, passive, route, tap
from wenrix.layout.tech import layer, new_layout, um
from wenrix.netlist import check_sizing

TOP = "tia_core"

RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
MIM_MODEL      = "sky130_fd_pr__cap_mim_m3_1"

# ------------------------------------------------------------------------------
# Floorplan, database units
# ------------------------------------------------------------------------------

COLUMN_GAP   = 1500    # between columns, holds capm 1.34 um off other met3
SWITCH_GAP   = 1000    # switch ring to resistor, past the poly resistor keep-outs
CAP_GAP      = 600     # resistor top to capacitor tab
RAIL_WIDTH   = 400     # met3 rail of a leg node
RAIL_GAP     = 500     # rail beside resistor and switch ring
CAP_MARGIN   = 200     # rail inside the capacitor tab
BUS_WIDTH    = 320     # met2 enable bus, one via pad tall
BUS_SPACE    = 300
OUT_WIDTH    = 500     # met2 output bus of a half
OUT_SPACE    = 400     # enable buses to output bus
SWITCH_SPACE = 600     # output bus to switch rings
IN_WIDTH     = 800     # met4 input bus and trunk
STACK_HEIGHT = 1000    # via stacks on the resistor heads
DROP_WIDTH   = 400     # met2 from a switch's output band to its bus
STUB_WIDTH   = 300     # met1 gate exits
RING_GAP     = 2000    # NMOS ring to PMOS ring, room for two gate exits
EXIT_OFFSET  = 500     # gate exit track beyond its ring
OUT_TRUNK    = 300     # met2 output trunk
CORE_MARGIN  = 750     # ring edge to output trunk centre
TRUNK_PITCH  = 1500    # output trunk to input trunk
HALF_GAP     = 1900    # input trunk centre to a half's edge
STACK        = 600     # via stacks at the gate exits
DECODER_GAP  = 1000    # decoder outputs to the enable buses
MIM_GAP      = 1000    # replica capacitor above the input trunks
MIM_LEFT     = -500    # replica capacitor tab reaches over the centre line
STRAP        = 1000    # met4 strap from a top plate
TIE_WIDTH    = 1000    # met1 rail from the switch rings to the decoder VSS
TIE_GAP      = 300     # tie rail to the output drop and enable buses

# ------------------------------------------------------------------------------
# Decoder, database units
# ------------------------------------------------------------------------------

PFET_BOTTOM  = 1000    # n-tap to PMOS diffusion
ROW_GAP      = 1400    # PMOS diffusion top to NMOS diffusion bottom
PTAP_GAP     = 600     # NMOS diffusion top to p-tap
GATE_GAP     = 800     # between gates
G0_OFFSET    = 800     # G0 riser left of the first gate
EXIT_RISE    = 400     # output via above the p-tap
STRIP_VIA    = 150
STRIP_METAL  = (260, 320)
NWELL_TAP    = 180     # n-well beyond the n-tap

# output, then strips, gates and pad sides of the NMOS and of the PMOS. The G1
# pads face the middle of the cell and the G0 pads face the taps, so that each
# input has a bus of its own.
DECODER = [
    ("EN1", ["EN1", None, "VSS"], ["G1", "G0"], ["bottom", "top"],
            ["VDD", "EN1", "VDD"], ["G1", "G0"], ["top", "bottom"]),
    ("EN2", ["EN2", "VSS"], ["G1"], ["bottom"],
            ["EN2", "VDD"], ["G1"], ["top"]),
    ("EN3", ["VSS", "EN3", "VSS"], ["G1", "G0"], ["bottom", "top"],
            ["EN3", None, "VDD"], ["G0", "G1"], ["bottom", "top"]),
]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def add(cell, name, box):
    return mos.add_shape(cell, cell.layout(), name, box)


def rect(cell, name, left, bottom, right, top):
    return add(cell, name, db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def place(parent, child, left, bottom, code=db.Trans.R0):
    """Instance child, turned by code, with its bounding box's lower left at (left, bottom)."""
    turned = child.bbox().transformed(db.Trans(code, 0, 0))
    trans = db.Trans(code, left - turned.left, bottom - turned.bottom)
    parent.insert(db.CellInstArray(child.cell_index(), trans))
    return trans


def moved(terminals, trans):
    return {net: [(name, box.transformed(trans)) for name, box in pieces]
            for net, pieces in terminals.items()}


def pick(terminals, net, name):
    return [box for layer_name, box in terminals.get(net, []) if layer_name == name]


def grid(value):
    return value // 5 * 5


def strip_via(cell, x, y):
    """Via from a strip's met1 to a 0.26 um met2 line.

    The route module's pads are 0.32 um square, too wide for two neighbouring
    strips at the tightest finger pitch, so the met2 here takes the 0.085 um
    end enclosure only along the strip.
    """
    half = STRIP_VIA // 2
    rect(cell, "via", x - half, y - half, x + half, y + half)
    width, height = STRIP_METAL
    return rect(cell, "met2", x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def flavour(model):
    name = model.split("__")[-1]
    if name not in mos.FLAVOURS:
        raise ValueError(f"no layout generator for {model}")
    return name


def check_models(sizing):
    feedback = sizing["feedback"]
    if not feedback["model"].startswith(RESISTOR_MODEL + "_"):
        raise ValueError(f"feedback.model {feedback['model']} is not a {RESISTOR_MODEL}")
    if any("cf" in branch for branch in [feedback["rf3"]] + feedback["legs"]) \
            and feedback["cf_model"] != MIM_MODEL:
        raise ValueError(f"feedback.cf_model {feedback['cf_model']} is not {MIM_MODEL}")
    if sizing["replica_cap"]["model"] != MIM_MODEL:
        raise ValueError(f"replica_cap.model {sizing['replica_cap']['model']} is not {MIM_MODEL}")
    if mos.FLAVOURS[flavour(sizing["switch"]["model"])][0] != "n":
        raise ValueError(f"switch.model {sizing['switch']['model']} is not an n-type device")


# ------------------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------------------

def core_rows(layout, sizing):
    """NMOS and PMOS common-centroid pair rows, each in its guard ring."""
    rows = {}
    for kind, key, rail, ring_kind in (("n", "nfet", "VSS", "p"), ("p", "pfet", "VDDA", "n")):
        device = sizing["core"][key]
        model = flavour(device["model"])
        if mos.FLAVOURS[model][0] != kind:
            raise ValueError(f"core.{key}.model {device['model']} is not a {kind}-type device")
        nets = {"S": rail, "DA": "OUTN", "DB": "OUTP", "GA": "IN", "GB": "INR"}
        row, terminals = mos.pair_row(layout, kind, device["w"], device["l"], device["fingers"], nets,
                                      flavour=model, name=f"pair_{key}")
        rows[kind] = tap.enclose(layout, row, terminals, ring_kind, rail, name=f"core_{key}",
                                 met1_sides="lr", tie=True)
    return rows


# ------------------------------------------------------------------------------
# Feedback half: R_F3, the legs, their switches and capacitors
# ------------------------------------------------------------------------------

def branch_parts(layout, sizing, index, branch):
    """Resistor chain, switch in its ring (legs only) and capacitor (when sized) of one branch."""
    feedback = sizing["feedback"]
    parts = {"index": index}
    parts["resistor"] = passive.res_high_po(layout, branch["l"], feedback["w"], branch["segments"])

    if index is not None:
        switch = sizing["switch"]
        fingers = branch["switch_fingers"]
        strips = [("OUT", "LEG")[position % 2] for position in range(fingers + 1)]
        device, terminals = mos.mos(layout, "n", switch["w"], switch["l"], ["EN"] * fingers, strips,
                                    flavour=flavour(switch["model"]), name=f"switch{index}",
                                    straps=["OUT", "LEG"])
        parts["switch"] = tap.enclose(layout, device, terminals, "p", "VSS", name=f"switch{index}_ring",
                                      met1_sides="lrt")

    # Drawn with w and l exchanged and then turned a quarter, so that the tab is
    # below the plate while the capm keeps the schematic's w across and l up.
    if "cf" in branch:
        parts["cap"] = passive.cap_mim_m3_1(layout, branch["cf"]["l"], branch["cf"]["w"])
    return parts


def half(layout, sizing):
    """One feedback network facing right, towards the core. Returns the cell, its buses and its right edge."""
    feedback = sizing["feedback"]
    branches = [branch_parts(layout, sizing, index, feedback["legs"][index - 1]) for index in (3, 2, 1)]
    branches.append(branch_parts(layout, sizing, None, feedback["rf3"]))
    cell = layout.create_cell("feedback_half")

    # vertical levels
    enable_y = {k: BUS_WIDTH // 2 + (k - 1) * (BUS_WIDTH + BUS_SPACE) for k in (1, 2, 3)}
    out_bottom = enable_y[3] + BUS_WIDTH // 2 + OUT_SPACE
    out_top = out_bottom + OUT_WIDTH
    switch_bottom = out_top + SWITCH_SPACE
    switch_height = max(parts["switch"][0].bbox().height() for parts in branches if "switch" in parts)
    resistor_height = max(parts["resistor"][0].bbox().height() for parts in branches)
    resistor_top = switch_bottom + switch_height + SWITCH_GAP + resistor_height
    cap_bottom = resistor_top + CAP_GAP

    x = 0
    inputs, outputs, gates, rings = [], [], {}, []
    for parts in branches:
        resistor, resistor_ends = parts["resistor"]
        body = resistor.bbox().width()
        if "switch" in parts:
            body = max(body, parts["switch"][0].bbox().width())
        rail_offset = body + RAIL_GAP + RAIL_WIDTH // 2
        content = rail_offset + RAIL_WIDTH // 2 + CAP_MARGIN
        cap_width = 0
        if "cap" in parts:
            cap_width = parts["cap"][0].bbox().transformed(db.Trans(db.Trans.R270, 0, 0)).width()
        width = max(content, cap_width)
        left = x + width - content
        rail_x = left + rail_offset

        # resistor, r0 up
        trans = place(cell, resistor, left, resistor_top - resistor.bbox().height(), db.Trans.M0)
        ends = moved(resistor_ends, trans)
        start = ends["r0"][0][1]
        finish = ends["r1"][0][1]
        route.via_stack(cell, start.center().x, start.center().y, "met1", "met4", start.width(), STACK_HEIGHT)
        route.via_stack(cell, finish.center().x, finish.center().y, "met1", "met3", finish.width(),
                        STACK_HEIGHT)
        route.wire(cell, "met3", [(finish.center().x, finish.center().y), (rail_x, finish.center().y)],
                   RAIL_WIDTH)
        inputs.append(start)
        in_y = start.center().y
        rail_low = rail_high = finish.center().y

        # switch and its buses
        if "switch" in parts:
            ring, switch_pins = parts["switch"]
            ring_trans = place(cell, ring, left, switch_bottom)
            pins = moved(switch_pins, ring_trans)
            out_band = pick(pins, "OUT", "met2")[0]
            rect(cell, "met2", out_band.left, out_bottom, out_band.left + DROP_WIDTH, out_band.top)
            outputs.append(out_band)

            gate = pick(pins, "EN", "met1")[0]
            gate_x = grid(gate.center().x)
            bus_y = enable_y[parts["index"]]
            rect(cell, "met1", gate_x - STUB_WIDTH // 2, bus_y, gate_x + STUB_WIDTH // 2, gate.top)
            route.via_stack(cell, gate_x, bus_y, "met1", "met2")
            gates[parts["index"]] = gate_x

            leg_band = pick(pins, "LEG", "met2")[0]
            leg_y = grid(leg_band.center().y)
            rect(cell, "met2", leg_band.right - 10, leg_band.bottom, rail_x + RAIL_WIDTH // 2, leg_band.top)
            route.via_stack(cell, rail_x, leg_y, "met2", "met3")
            rail_low = min(rail_low, leg_y)
            guard = ring.bbox_per_layer(layer(layout, "tap")).transformed(ring_trans)
            rings.append((guard, leg_band, out_band, gate_x))
        else:
            out_y = (out_bottom + out_top) // 2
            route.via_stack(cell, rail_x, out_y, "met2", "met3", RAIL_WIDTH, OUT_WIDTH)
            rail_low = out_y

        # capacitor above
        if "cap" in parts:
            capacitor, plates = parts["cap"]
            plates = moved(plates, place(cell, capacitor, left + content - cap_width, cap_bottom,
                                         db.Trans.R270))
            rail_high = max(rail_high, plates["bottom"][0][1].bottom + 500)
            plate = plates["top"][0][1]
            strap = min(plate.width(), STRAP) // 10 * 5
            centre = grid(plate.center().x)
            inputs.append(rect(cell, "met4", centre - strap, in_y - IN_WIDTH // 2, centre + strap,
                               plate.center().y))

        rect(cell, "met3", rail_x - RAIL_WIDTH // 2, rail_low - RAIL_WIDTH // 2,
             rail_x + RAIL_WIDTH // 2, rail_high + RAIL_WIDTH // 2)
        x += width + COLUMN_GAP

    # switch rings tied below the leg bands
    side = um(tap.TAP_WIDTH)
    for (box, leg_band, _, _), (after, _, _, _) in zip(rings, rings[1:]):
        rail_top = min(box.bottom + TIE_WIDTH, leg_band.bottom - TIE_GAP)
        rect(cell, "met1", box.right - side, box.bottom, after.left + side, rail_top)
    first, _, out_band, gate_x = rings[0]
    reach = min(out_band.left, gate_x - BUS_WIDTH) - TIE_GAP
    tie = rect(cell, "met1", 0, 0, reach, first.bottom + side)

    # buses to the edge
    right = x - COLUMN_GAP
    buses = {
        "VSS": tie,
        "IN":  rect(cell, "met4", min(box.left for box in inputs), in_y - IN_WIDTH // 2,
                    right, in_y + IN_WIDTH // 2),
        "OUT": rect(cell, "met2", outputs[0].left, out_bottom, right, out_top),
    }
    for k, gate_x in gates.items():
        buses[k] = rect(cell, "met2", gate_x - BUS_WIDTH, enable_y[k] - BUS_WIDTH // 2,
                        right, enable_y[k] + BUS_WIDTH // 2)
    return cell, buses, right


# ------------------------------------------------------------------------------
# Gain decoder
# ------------------------------------------------------------------------------

def decoder(layout, sizing):
    """NAND2, inverter and NOR2 on VDD: n-tap, PMOS row, G1 bus, NMOS row and p-tap from the bottom.
    Returns the cell, its port shapes and the met3 exit of each enable."""
    cell = layout.create_cell("decoder")
    nfet = sizing["decoder"]["nfet"]
    pfet = sizing["decoder"]["pfet"]
    tap_height = um(tap.TAP_WIDTH)
    p_bottom = PFET_BOTTOM
    n_bottom = p_bottom + um(pfet["w"]) + ROW_GAP
    ptap_bottom = n_bottom + um(nfet["w"]) + PTAP_GAP

    def strip_x(l, index):
        return mos.rule("end_diff") + mos.rule("licon") // 2 + index * um(mos.finger_pitch(l))

    # gate columns, outputs aligned
    x = 0
    columns = []
    wells = db.Box()
    for output, n_strips, n_gates, n_sides, p_strips, p_gates, p_sides in DECODER:
        n_cell, n_pins = mos.mos(layout, "n", nfet["w"], nfet["l"], n_gates, n_strips,
                                 name=f"decoder_n_{output}", sides=n_sides)
        p_cell, p_pins = mos.mos(layout, "p", pfet["w"], pfet["l"], p_gates, p_strips,
                                 name=f"decoder_p_{output}", sides=p_sides)
        n_shift = -strip_x(nfet["l"], n_strips.index(output))
        p_shift = -strip_x(pfet["l"], p_strips.index(output))
        low = min(n_cell.bbox().left + n_shift, p_cell.bbox().left + p_shift)
        high = max(n_cell.bbox().right + n_shift, p_cell.bbox().right + p_shift)
        line = x - low
        n_trans = db.Trans(line + n_shift, n_bottom)
        p_trans = db.Trans(line + p_shift, p_bottom)
        cell.insert(db.CellInstArray(n_cell.cell_index(), n_trans))
        cell.insert(db.CellInstArray(p_cell.cell_index(), p_trans))
        wells += p_cell.bbox_per_layer(layer(layout, "nwell")).transformed(p_trans)
        columns.append((output, moved(n_pins, n_trans), moved(p_pins, p_trans)))
        x = line + high + GATE_GAP
    right = x - GATE_GAP
    g0_x = -G0_OFFSET
    left = g0_x - 400

    # taps and n-well
    ntap, _ = tap.tap(layout, "n", (right - left) / 1000, "VDD", name="decoder_ntap")
    ptap, _ = tap.tap(layout, "p", (right - left) / 1000, "VSS", name="decoder_ptap")
    cell.insert(db.CellInstArray(ntap.cell_index(), db.Trans(left, 0)))
    cell.insert(db.CellInstArray(ptap.cell_index(), db.Trans(left, ptap_bottom)))
    vdd = db.Box(left, 0, right, tap_height)
    vss = db.Box(left, ptap_bottom, right, ptap_bottom + tap_height)
    rect(cell, "nwell", left - NWELL_TAP, -NWELL_TAP, right + NWELL_TAP, wells.top)

    # gate buses
    def span(pin_sets, net):
        boxes = [box for pins in pin_sets for box in pick(pins, net, "met1")]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    n_sets = [n_pins for _, n_pins, _ in columns]
    p_sets = [p_pins for _, _, p_pins in columns]
    g1 = rect(cell, "met1", left, span(p_sets, "G1")[0], right, span(n_sets, "G1")[1])
    top_low, top_high = span(n_sets, "G0")
    bottom_low, bottom_high = span(p_sets, "G0")
    g0_top = rect(cell, "met1", g0_x - 130, top_low, right, top_high)
    g0_bottom = rect(cell, "met1", g0_x - 130, bottom_low, right, bottom_high)
    for bus in (g0_top, g0_bottom):
        middle = bus.center().y
        strip_via(cell, g0_x, middle)
        rect(cell, "met1", g0_x - 130, middle - 160, g0_x + 130, middle + 160)
    rect(cell, "met2", g0_x - 130, g0_bottom.center().y, g0_x + 130, g0_top.center().y)

    # sources and outputs
    exits = {}
    for output, n_pins, p_pins in columns:
        for box in pick(n_pins, "VSS", "met1"):
            middle = box.center()
            strip_via(cell, middle.x, middle.y)
            strip_via(cell, middle.x, vss.center().y)
            rect(cell, "met2", middle.x - 130, middle.y, middle.x + 130, vss.center().y)
        for box in pick(p_pins, "VDD", "met1"):
            middle = box.center()
            strip_via(cell, middle.x, middle.y)
            strip_via(cell, middle.x, vdd.center().y)
            rect(cell, "met2", middle.x - 130, vdd.center().y, middle.x + 130, middle.y)
        n_out = pick(n_pins, output, "met1")[0].center()
        p_out = pick(p_pins, output, "met1")[0].center()
        strip_via(cell, n_out.x, n_out.y)
        strip_via(cell, p_out.x, p_out.y)
        exit_y = vss.top + EXIT_RISE
        rect(cell, "met2", n_out.x - 130, p_out.y, n_out.x + 130, exit_y)
        route.via_stack(cell, n_out.x, exit_y, "met2", "met3")
        exits[output] = db.Point(n_out.x, exit_y)

    ports = {"VDD": vdd, "VSS": vss, "G1": g1, "G0": g0_bottom}
    return cell, ports, exits


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def build(sizing):
    """The layout and its top cell tia_core, drawn from the sizes."""
    check_sizing(sizing)
    check_models(sizing)
    layout = new_layout()
    top = layout.create_cell(TOP)

    rows = core_rows(layout, sizing)
    feedback, half_buses, half_right = half(layout, sizing)
    logic, logic_ports, logic_exits = decoder(layout, sizing)

    # columns across
    reach = grid(max(ring.bbox().width() for ring, _ in rows.values()) // 2)
    out_x = -(reach + CORE_MARGIN)
    in_x = out_x - TRUNK_PITCH
    half_edge = in_x - HALF_GAP
    shift = half_edge - half_right
    main = db.Trans(shift, 0)
    replica = db.Trans(db.Trans.M90, -shift, 0)
    top.insert(db.CellInstArray(feedback.cell_index(), main))
    top.insert(db.CellInstArray(feedback.cell_index(), replica))
    in_bus = half_buses["IN"].transformed(main)
    out_bus = half_buses["OUT"].transformed(main)

    # The rings sit as high as the input buses allow. This keeps the input
    # trunks short and puts the length on the output trunks instead.
    n_ring, n_pins = rows["n"]
    p_ring, p_pins = rows["p"]
    core_height = n_ring.bbox().height() + RING_GAP + p_ring.bbox().height()
    n_bottom = max(in_bus.center().y - EXIT_OFFSET - core_height,
                   out_bus.top + STACK + EXIT_OFFSET + 500)
    p_bottom = n_bottom + n_ring.bbox().height() + RING_GAP
    placed = {}
    for kind, ring, bottom in (("n", n_ring, n_bottom), ("p", p_ring, p_bottom)):
        diff = ring.bbox_per_layer(layer(layout, "diff"))
        trans = place(top, ring, grid(ring.bbox().left - diff.center().x), bottom)
        placed[kind] = (moved(rows[kind][1], trans), ring.bbox().transformed(trans), trans)
    n_pins, n_box, n_trans = placed["n"]
    p_pins, p_box, _ = placed["p"]

    # gate exits
    exits = {"IN": [], "INR": []}
    for pins, box in ((n_pins, n_box), (p_pins, p_box)):
        bar = pick(pins, "IN", "met1")[0]
        x = bar.left + 150 + STUB_WIDTH // 2
        y = box.bottom - EXIT_OFFSET
        rect(top, "met1", x - STUB_WIDTH // 2, y - STUB_WIDTH // 2, x + STUB_WIDTH // 2, bar.top)
        exits["IN"].append((x, y))
        bar = pick(pins, "INR", "met1")[0]
        x = bar.right - 150 - STUB_WIDTH // 2
        y = box.top + EXIT_OFFSET
        rect(top, "met1", x - STUB_WIDTH // 2, bar.bottom, x + STUB_WIDTH // 2, y + STUB_WIDTH // 2)
        exits["INR"].append((x, y))

    # Both input trunks and both output trunks span the same heights, so the
    # two halves carry the same wiring whichever ring edge their exits leave.
    levels = [y for points in exits.values() for _, y in points]
    trunk_low = min(levels) - STACK // 2
    trunk_high = max(in_bus.top, max(levels) + STACK // 2)
    out_high = max(band.top for pins in (n_pins, p_pins) for net in ("OUTN", "OUTP")
                   for band in pick(pins, net, "met2"))

    trunks = {}
    for trans, sign, gate_net, drain_net in ((main, 1, "IN", "OUTN"), (replica, -1, "INR", "OUTP")):
        trunk_x = sign * in_x
        out_trunk_x = sign * out_x
        for x, y in exits[gate_net]:
            rect(top, "met1", x, y - STUB_WIDTH // 2, trunk_x, y + STUB_WIDTH // 2)
            route.via_stack(top, trunk_x, y, "met1", "met4", STACK, STACK)
        trunks[gate_net] = rect(top, "met4", trunk_x - IN_WIDTH // 2, trunk_low, trunk_x + IN_WIDTH // 2,
                                trunk_high)
        bus = half_buses["IN"].transformed(trans)
        rect(top, "met4", sign * half_edge, bus.bottom, trunk_x, bus.top)

        for pins in (n_pins, p_pins):
            band = pick(pins, drain_net, "met2")[0]
            edge = band.left if sign > 0 else band.right
            rect(top, "met2", out_trunk_x, band.bottom, edge + sign * 10, band.top)
        bus = half_buses["OUT"].transformed(trans)
        rect(top, "met2", sign * half_edge, bus.bottom, out_trunk_x, bus.top)
        trunks[drain_net] = rect(top, "met2", out_trunk_x - OUT_TRUNK // 2, bus.bottom,
                                 out_trunk_x + OUT_TRUNK // 2, out_high)

    # enable buses and decoder
    enable = {}
    for k in (1, 2, 3):
        bus = half_buses[k].transformed(main)
        enable[k] = rect(top, "met2", half_edge, bus.bottom, -half_edge, bus.top)
    lowest = min(bus.bottom for bus in enable.values())
    logic_box = logic.bbox()
    logic_trans = db.Trans(-grid(logic_box.center().x), lowest - DECODER_GAP - logic_box.top)
    top.insert(db.CellInstArray(logic.cell_index(), logic_trans))
    for k in (1, 2, 3):
        point = logic_trans * logic_exits[f"EN{k}"]
        bus_y = enable[k].center().y
        rect(top, "met3", point.x - 200, point.y - 200, point.x + 200, bus_y + 200)
        route.via_stack(top, point.x, bus_y, "met2", "met3")
    logic_ports = {net: box.transformed(logic_trans) for net, box in logic_ports.items()}

    # decoder VSS to the ring
    ring_tap = n_ring.bbox_per_layer(layer(layout, "tap")).transformed(n_trans)
    ring_bottom = ring_tap.bottom + um(tap.TAP_WIDTH) // 2
    ring_top = ring_tap.top - um(tap.TAP_WIDTH) // 2
    route.via_stack(top, 0, ring_bottom, "li", "met1", 330, 170)
    rect(top, "met1", -STUB_WIDTH // 2, logic_ports["VSS"].bottom, STUB_WIDTH // 2, ring_bottom)

    # The decoder's G0 bus runs to the p-tap's end just below it, so the
    # rails to the p-tap rise from its bottom edge and never reach lower.
    ground = logic_ports["VSS"]
    for trans, sign in ((main, 1), (replica, -1)):
        drop = half_buses["VSS"].transformed(trans)
        outer, end = (drop.left, ground.left) if sign > 0 else (drop.right, ground.right)
        rect(top, "met1", drop.left, ground.bottom, drop.right, drop.bottom)
        rect(top, "met1", outer, ground.bottom, end, ground.bottom + TIE_WIDTH)
        rect(top, "met1", end - 200, ground.bottom, end + 200, ground.top)

    # replica input capacitor
    cap = sizing["replica_cap"]
    mim, mim_plates = passive.cap_mim_m3_1(layout, cap["l"], cap["w"])
    mim_width = mim.bbox().transformed(db.Trans(db.Trans.R270, 0, 0)).width()
    mim_bottom = trunk_high + MIM_GAP
    if MIM_LEFT + mim_width > -half_edge - COLUMN_GAP:
        mim_bottom = max(mim_bottom, feedback.bbox().transformed(main).top + COLUMN_GAP)
    plates = moved(mim_plates, place(top, mim, MIM_LEFT, mim_bottom, db.Trans.R270))

    # plates to VSS and INR
    route.via_stack(top, 0, ring_top, "li", "met3", 330, 170)
    rect(top, "met3", -200, ring_top, 200, plates["bottom"][0][1].bottom + 500)
    plate = plates["top"][0][1]
    strap_x = plate.right - STRAP // 2
    rect(top, "met4", strap_x - STRAP // 2, trunk_high - IN_WIDTH, strap_x + STRAP // 2, plate.center().y)
    rect(top, "met4", strap_x - STRAP // 2, trunk_high - IN_WIDTH, -in_x, trunk_high)

    # port labels
    def pin(net, name, box):
        add(top, name, box)
        route.label(top, name, net, box.center().x, box.center().y, box)

    middle = grid((trunk_low + trunk_high) // 2)
    pin("IN", "met4", db.Box(trunks["IN"].left, middle - 400, trunks["IN"].right, middle + 400))
    for net in ("OUTN", "OUTP"):
        trunk = trunks[net]
        middle = grid((trunk.bottom + trunk.top) // 2)
        pin(net, "met2", db.Box(trunk.left, middle - 400, trunk.right, middle + 400))
    for net, pins in (("VSS", n_pins), ("VDDA", p_pins)):
        column = min(pick(pins, net, "met1"), key=lambda box: box.left)
        middle = grid(column.center().y)
        pin(net, "met1", db.Box(column.left, middle - 200, column.right, middle + 200))
    for net in ("VDD", "G1", "G0"):
        box = logic_ports[net]
        pin(net, "met1", db.Box(box.left, box.bottom, box.left + 600, box.top))
    return layout, top


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_gds(sizing, path):
    """Draws tia_core and writes it to path by way of a temporary name. Bad sizes write nothing."""
    layout, _ = build(sizing)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # The switch is gds2_write_timestamps. A write_timestamp attribute is
    # accepted silently and leaves the clock in the library header.
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        layout.write(temporary, options)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path
