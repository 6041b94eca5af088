# ==============================================================================
# wenrix/layout/mos.py        multi-finger MOS rows with shared diffusion
# ==============================================================================

import klayout.db as db

from wenrix.layout.tech import layer, um, snap

# ------------------------------------------------------------------------------
# SKY130 rule values, um
# ------------------------------------------------------------------------------

RULE = {
    "poly_endcap":     0.13,     # poly.8
    "licon":           0.17,     # licon.1
    "licon_space":     0.17,     # licon.2
    "licon_gate":      0.055,    # licon.11
    "diff_licon":      0.06,     # licon.5c
    "end_diff":        0.06,     # licon.5c, outer strip beyond its contact
    "poly_licon":      0.05,     # licon.8
    "poly_licon_end":  0.08,     # licon.8a
    "pc_ndiff":        0.19,     # licon.14
    "pc_pdiff":        0.235,    # licon.9 + psdm.5a
    "npc_licon":       0.10,     # licon.15
    "tap_licon":       0.12,     # licon.7
    "li_licon":        0.08,     # li.5
    "mcon":            0.17,     # ct.1
    "mcon_space":      0.19,     # ct.2
    "m1_mcon":         0.03,     # m1.4
    "m1_mcon_end":     0.06,     # m1.5
    "m1_space":        0.14,     # m1.2
    "via":             0.15,     # via.1a
    "via_space":       0.17,     # via.2
    "m1_via":          0.055,    # via.4a
    "m_via_end":       0.085,    # via.5a, m2.5
    "implant":         0.125,    # nsd.5a, psd.5a
    "nwell_pdiff":     0.18,     # diff/tap.8
    "nwell_ntap":      0.18,     # diff/tap.10
    "lvtn_gate":       0.18,     # lvtn.4b
}

# flavour: kind, min w, min l
FLAVOURS = {
    "nfet_01v8":     ("n", 0.42, 0.15),
    "nfet_01v8_lvt": ("n", 0.42, 0.15),
    "pfet_01v8":     ("p", 0.42, 0.15),
    "pfet_01v8_lvt": ("p", 0.42, 0.35),
}
DEFAULT_FLAVOUR = {"n": "nfet_01v8", "p": "pfet_01v8"}

# contacted strip between two gates, and the spare track around a strap band
STRIP = 2 * RULE["licon_gate"] + RULE["licon"]
BAND_GAP = 0.20
WIDE_BAND = 3.0      # m2.3b: bands this tall need the wide-metal spacing
WIDE_GAP = 0.28

# shortest li bar and met1 gate pad that clear li.6 and m1.6 with some margin
LI_BAR = 0.35
GATE_PAD = 0.41


def rule(name):
    return um(RULE[name])


def _fit(span, size, space):
    """Count and first offset of cuts centred in a span, all in dbu."""
    if span < size:
        return 0, 0
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    return count, (span - used) // 2 // 5 * 5


def add_box(cell, layout, name, left, bottom, right, top):
    box = db.Box(left, bottom, right, top)
    cell.shapes(layer(layout, name)).insert(box)
    return box


def add_shape(cell, layout, name, box):
    cell.shapes(layer(layout, name)).insert(box)
    return box


def cut_row(cell, layout, name, left, right, bottom, size, space):
    count, offset = _fit(right - left, size, space)
    return [add_box(cell, layout, name, left + offset + k * (size + space), bottom,
                    left + offset + k * (size + space) + size, bottom + size)
            for k in range(count)]


def cut_column(cell, layout, name, bottom, top, left, size, space):
    count, offset = _fit(top - bottom, size, space)
    return [add_box(cell, layout, name, left, bottom + offset + k * (size + space),
                    left + size, bottom + offset + k * (size + space) + size)
            for k in range(count)]


def _widened(left, right, least):
    """A span grown evenly on the grid until it is at least least wide."""
    if right - left < least:
        grow = snap((least - (right - left) + 1) // 2)
        left, right = left - grow, right + grow
    return left, right


def unique_name(layout, base):
    if not layout.has_cell(base):
        return base
    index = 1
    while layout.has_cell(f"{base}_{index}"):
        index += 1
    return f"{base}_{index}"


def finger_pitch(l):
    """Centre-to-centre distance of two gates, um."""
    return round(l + STRIP, 3)


def row_size(kind, w, l, fingers):
    """Diffusion length of a row and its height with gate contacts above and
    below (npc edge to npc edge), um."""
    gate_offset = RULE["pc_ndiff"] if kind == "n" else RULE["pc_pdiff"]
    length = fingers * finger_pitch(l) + 2 * (RULE["licon"] + RULE["end_diff"]) \
        + 2 * RULE["licon_gate"] - STRIP
    height = w + 2 * (gate_offset + RULE["licon"] + RULE["npc_licon"])
    return round(length, 3), round(height, 3)


# ------------------------------------------------------------------------------
# Gate runs
# ------------------------------------------------------------------------------

def _runs(gates):
    """Consecutive fingers on one gate net, as (net, first, last)."""
    runs = []
    for index, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])
    return [tuple(run) for run in runs]


def _sides(runs, sides):
    if sides is None:
        return ["bottom" if k % 2 == 0 else "top" for k in range(len(runs))]
    if len(sides) != len(runs):
        raise ValueError(f"{len(sides)} gate sides given for {len(runs)} gate runs")
    for side in sides:
        if side not in ("bottom", "top", "both"):
            raise ValueError(f"gate side {side!r} is not bottom, top or both")

    # Neighbouring runs must face away from each other, because two poly heads
    # one strip apart break the li and poly spacing.
    for before, after in zip(sides, sides[1:]):
        if before == after or "both" in (before, after):
            raise ValueError("neighbouring gate runs must be contacted on opposite sides")
    return list(sides)


# ------------------------------------------------------------------------------
# Row of fingers
# ------------------------------------------------------------------------------

def mos(layout, kind, w, l, gates, strips, flavour=None, name=None, sides=None,
        straps=None):
    """One diffusion row: gates[i] is finger i's gate net, strips[i] the net of
    the diffusion left of finger i (strips has one more entry). A strip net of
    None is an uncontacted internal node, as in a series stack. Returns the cell
    and its terminals, net -> [(layer name, db.Box)]."""
    flavour = flavour or DEFAULT_FLAVOUR.get(kind)
    if flavour not in FLAVOURS or FLAVOURS[flavour][0] != kind:
        raise ValueError(f"flavour {flavour!r} is not a {kind}-type device")
    _, min_w, min_l = FLAVOURS[flavour]
    if w < min_w or l < min_l:
        raise ValueError(f"{flavour} needs w >= {min_w} and l >= {min_l} um")
    if not gates or len(strips) != len(gates) + 1:
        raise ValueError("strips must hold one more net than gates")
    if strips[0] is None or strips[-1] is None:
        raise ValueError("the outer diffusion strips must be named")
    if any(net is None for net in gates):
        raise ValueError("every gate needs a net")

    cell = layout.create_cell(unique_name(layout, name or f"mos_{flavour}"))
    geometry = _draw(cell, layout, kind, flavour, um(w), um(l), list(gates),
                     list(strips), sides)
    terminals = geometry["terminals"]

    if straps:
        nets = straps if straps is not True else [
            net for net in dict.fromkeys(strips)
            if net is not None and strips.count(net) > 1]
        _strap(cell, layout, geometry, list(nets))
    return cell, terminals


def _draw(cell, layout, kind, flavour, width, length, gates, strips, sides):
    pitch = length + um(STRIP)
    licon = rule("licon")
    gate_offset = rule("pc_ndiff") if kind == "n" else rule("pc_pdiff")
    count = len(gates)
    terminals = {}

    def gate_left(index):
        return rule("licon") + rule("end_diff") + rule("licon_gate") + index * pitch

    def strip_centre(index):
        return rule("end_diff") + licon // 2 + index * pitch

    # diffusion and implants
    diff_right = gate_left(count - 1) + length + rule("licon_gate") + licon + rule("end_diff")
    diff = add_box(cell, layout, "diff", 0, 0, diff_right, width)
    implant = "nsdm" if kind == "n" else "psdm"
    add_shape(cell, layout, implant, diff.enlarged(rule("implant"), rule("implant")))
    if flavour.endswith("_lvt"):
        add_shape(cell, layout, "lvtn", diff.enlarged(rule("lvtn_gate"), rule("lvtn_gate")))

    # contact tracks beside and beyond the diffusion
    li_low = rule("diff_licon") - rule("li_licon")
    li_high = width - li_low
    m1_low = -(gate_offset - rule("m1_mcon") - rule("m1_space"))
    m1_high = width - m1_low
    mcon_low = max(li_low, m1_low + rule("m1_mcon_end"))
    mcon_high = min(li_high, m1_high - rule("m1_mcon_end"))
    bar_licon = {"bottom": -gate_offset - licon, "top": width + gate_offset}

    # source and drain strips
    strip_boxes = {}
    for index, net in enumerate(strips):
        if net is None:
            continue
        centre = strip_centre(index)
        left, right = centre - licon // 2, centre + licon // 2
        cut_column(cell, layout, "licon", rule("diff_licon"), width - rule("diff_licon"), left,
                   licon, rule("licon_space"))
        li = add_box(cell, layout, "li", left, li_low, right, li_high)
        cut_column(cell, layout, "mcon", mcon_low, mcon_high, left, rule("mcon"),
                   rule("mcon_space"))
        half = um(RULE["via"]) // 2 + rule("m1_via")
        met1 = add_box(cell, layout, "met1", centre - half, m1_low, centre + half, m1_high)
        strip_boxes[index] = (li, met1)
        terminals.setdefault(net, []).append(("met1", met1))

    # gate fingers, bars and their contacts
    runs = _runs(gates)
    run_sides = _sides(runs, sides)
    pads = {"bottom": [], "top": []}
    npc_span = {"bottom": [], "top": []}
    for (net, first, last), side in zip(runs, run_sides):
        run_left, run_right = gate_left(first), gate_left(last) + length
        faces = ["bottom", "top"] if side == "both" else [side]
        low = -rule("poly_endcap")
        high = width + rule("poly_endcap")

        for face in faces:
            licon_bottom = bar_licon[face]
            bar_low = licon_bottom - rule("poly_licon_end")
            bar_high = licon_bottom + licon + rule("poly_licon_end")
            bar_width = max(run_right - run_left, licon + 2 * rule("poly_licon"))
            bar_left = run_left - snap((bar_width - (run_right - run_left)) // 2)
            bar = add_box(cell, layout, "poly", bar_left, bar_low, bar_left + bar_width, bar_high)
            if face == "bottom":
                low = bar_low
            else:
                high = bar_high

            cuts = cut_row(cell, layout, "licon", bar.left + rule("poly_licon"),
                           bar.right - rule("poly_licon"), licon_bottom, licon, rule("licon_space"))
            npc_span[face] += cuts
            li_left, li_right = _widened(cuts[0].left - rule("li_licon"), cuts[-1].right + rule("li_licon"),
                                         um(LI_BAR))
            li = add_box(cell, layout, "li", li_left, licon_bottom, li_right, licon_bottom + licon)

            tie = _tie(strips, first, last, net)
            if tie is not None:
                strip_li = strip_boxes[tie][0]
                reach = strip_li + li
                add_box(cell, layout, "li", strip_li.left, reach.bottom, strip_li.right, reach.top)
                add_box(cell, layout, "li", min(strip_li.left, li.left), li.bottom,
                        max(strip_li.right, li.right), li.top)
                continue

            mcons = cut_row(cell, layout, "mcon", li.left, li.right, licon_bottom, rule("mcon"),
                            rule("mcon_space"))
            pad_left, pad_right = _widened(mcons[0].left - rule("m1_mcon_end"),
                                           mcons[-1].right + rule("m1_mcon_end"), um(GATE_PAD))
            pad = db.Box(pad_left, licon_bottom - rule("m1_mcon"), pad_right,
                         licon_bottom + licon + rule("m1_mcon"))
            pads[face].append([net, pad])
            terminals.setdefault(net, []).append(("li", li))

        for index in range(first, last + 1):
            left = gate_left(index)
            add_box(cell, layout, "poly", left, low, left + length, high)

    # gate pads, joined along a side when neighbours share a net
    for face, items in pads.items():
        merged = []
        for net, pad in sorted(items, key=lambda item: item[1].left):
            if merged and merged[-1][0] == net:
                merged[-1][1] = merged[-1][1] + pad
            else:
                merged.append([net, pad])
        for net, pad in merged:
            cell.shapes(layer(layout, "met1")).insert(pad)
            terminals.setdefault(net, []).append(("met1", pad))

    # nitride cut over every poly contact of a side
    for face, cuts in npc_span.items():
        if cuts:
            span = db.Box()
            for cut in cuts:
                span += cut
            add_shape(cell, layout, "npc", span.enlarged(rule("npc_licon"), rule("npc_licon")))

    # n-well over the whole p-type row
    if kind == "p":
        well = cell.bbox() + diff.enlarged(rule("nwell_pdiff"), rule("nwell_pdiff"))
        add_shape(cell, layout, "nwell", well)

    return {
        "terminals": terminals, "strips": strips, "diff": diff,
        "m1_low": m1_low, "m1_high": m1_high, "strip_centre": strip_centre,
    }


def _tie(strips, first, last, net):
    """Index of a named strip beside a run that shares the run's gate net."""
    for index in (first, last + 1):
        if strips[index] == net:
            return index
    return None


# ------------------------------------------------------------------------------
# Metal-2 straps over the diffusion
# ------------------------------------------------------------------------------

def _strap(cell, layout, geometry, nets):
    """Joins the strips of each net with one met2 band across the row."""
    if not nets:
        return
    unknown = [net for net in nets if net not in geometry["strips"]]
    if unknown:
        raise ValueError(f"no diffusion strip carries {unknown}")
    low, high = geometry["m1_low"], geometry["m1_high"]
    gap = um(BAND_GAP)
    via = um(RULE["via"])
    margin = rule("m_via_end")
    height = ((high - low - (len(nets) - 1) * gap) // len(nets)) // 5 * 5
    if height >= um(WIDE_BAND):
        gap = um(WIDE_GAP)
        height = ((high - low - (len(nets) - 1) * gap) // len(nets)) // 5 * 5
    if height < via + 2 * margin:
        raise ValueError(f"w is too small for {len(nets)} met2 straps over the diffusion")

    diff = geometry["diff"]
    terminals = geometry["terminals"]
    for band, net in enumerate(nets):
        bottom = low + band * (height + gap)
        bus = add_box(cell, layout, "met2", diff.left, bottom, diff.right, bottom + height)
        for index, strip_net in enumerate(geometry["strips"]):
            if strip_net != net:
                continue
            centre = geometry["strip_centre"](index)
            cut_column(cell, layout, "via", bottom + margin, bottom + height - margin,
                       centre - via // 2, via, rule("via_space"))
        terminals[net] = [("met2", bus)]


# ------------------------------------------------------------------------------
# Common-centroid pair
# ------------------------------------------------------------------------------

def pair_row(layout, kind, w, l, fingers, nets, flavour=None, name=None):
    """Devices A and B in ABBA units of two fingers (S g D g S) with a shorted
    dummy at each end. nets maps S, DA, DB, GA and GB to net names; every net
    comes out as one terminal (drains and source on met2, gates on met1)."""
    if fingers <= 0 or fingers % 4:
        raise ValueError(f"fingers per device must be a multiple of 4, not {fingers}")
    keys = ("S", "DA", "DB", "GA", "GB")
    if set(nets) != set(keys) or len({nets[key] for key in keys}) != len(keys):
        raise ValueError(f"pair_row needs five distinct nets for {', '.join(keys)}")

    source = nets["S"]
    gates = [source]
    strips = [source, source]
    for unit in "ABBA" * (fingers // 4):
        gates += [nets["G" + unit]] * 2
        strips += [nets["D" + unit], source]
    gates.append(source)
    strips.append(source)

    runs = _runs(gates)
    sides = ["top" if run[0] != nets["GA"] else "bottom" for run in runs]
    cell, terminals = mos(layout, kind, w, l, gates, strips, flavour=flavour,
                          name=name or f"pair_{kind}", sides=sides,
                          straps=[nets["DA"], source, nets["DB"]])

    # gate bars reach both ends of the row
    diff = _diff_box(cell, layout)
    met1 = layer(layout, "met1")
    for key in ("GA", "GB"):
        pieces = [box for layer_name, box in terminals[nets[key]] if layer_name == "met1"]
        bar = db.Box(diff.left, pieces[0].bottom, diff.right, pieces[0].top)
        cell.shapes(met1).insert(bar)
        terminals[nets[key]] = [("met1", bar)]
    return cell, terminals


def _diff_box(cell, layout):
    return cell.bbox_per_layer(layer(layout, "diff"))
