# ==============================================================================
# wenrix/bandgap.py        bandgap sizing from its specification
# ==============================================================================

import math
import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import brentq

from wenrix import kits, simulate
from wenrix.netlist import TEMPLATES, write_atomic
from wenrix.size import THERMAL, SizeError, dumps, law_current, law_length, number, numbers, read_corners, read_toml
from wenrix.size import section as read_section
from wenrix.tables import KELVIN, TableError, open_tables
from wenrix.tia import PREFIX

GENERATOR = "wenrix size bandgap (wenrix/bandgap.py)"
SPAN      = (-40.0, 125.0)      # C, the box of the tempco
LOOP      = "benches/bgr_loop.sp"

SPEC_KEYS = {
    "top":     {"law", "limits", "rows", "tables", "margins", "branch", "mirror", "amp", "miller",
                "startup", "filter", "parts"},
    "margins": {"vref", "iref", "idd", "pm"},
    "branch":  {"units"},
    "mirror":  {"l", "gm_id"},
    "amp":     {"pair_l", "pair_gm_id", "load_l", "load_gm_id", "tail", "stage2", "offset_mv"},
    "miller":  {"sides", "rz_l", "rz_segments"},
    "startup": {"weak_w", "weak_l", "sink", "pull_w", "pull_l"},
    "filter":  {"c1", "sections", "cap_w", "cap_l"},
    "parts":   {"pnp", "pnp_ratio", "resistor", "load", "linear", "capacitor", "mos_cap", "segment_max"},
}

# own rows of signoff/bgr.toml that the sizing holds, and their figures
ROWS = {"vref": "op.vref_v", "iref": "op.iref_err_pct", "idd": "op.idd_ma", "pm": "loop.pm_deg"}

# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    name: str
    low: float
    high: float
    temps: tuple

    def holds(self, value, margin=0.0):
        return value is not None and math.isfinite(value) and self.low + margin <= value <= self.high - margin


@dataclass
class Spec:
    path: Path
    kit: str
    tables: Path
    corners: dict
    limits: dict           # row name -> Limit
    margins: dict
    iref: dict             # the law, from the TIA's sizing spec
    branch: dict
    mirror: dict
    amp: dict
    miller: dict
    startup: dict
    filter: dict
    parts: dict
    options: str = ""      # the sign-off's simulator options, so the check matches it

    @property
    def vdd(self):
        return self.corners["tt"]["vdd"] if "tt" in self.corners else next(iter(self.corners.values()))["vdd"]

    @property
    def conditions(self):
        temps = sorted({temp for limit in self.limits.values() for temp in limit.temps})
        return [(corner, temp) for corner in self.corners for temp in temps]


def section(data, key, path):
    return read_section(data, key, path, SPEC_KEYS)


def load_spec(path, kit_name="sky130", root=None):
    """The bandgap's sizing input, with the law, corners and rows that it names."""
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    data = read_toml(path, "sizing spec")
    unknown = set(data) - SPEC_KEYS["top"]
    if unknown:
        raise SizeError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("law", "limits", "rows", "tables"):
        if not isinstance(data.get(key), str):
            raise SizeError(f"{path}: '{key}' must name a file or folder")

    # the IREF law as the TIA's spec states it
    law_path = root / data["law"]
    law = read_toml(law_path, "IREF law")
    iref = law.get("iref")
    if not isinstance(iref, dict) or set(iref) != {"tt27_ua", "ratio", "resistor"}:
        raise SizeError(f"{law_path}: [iref] must hold tt27_ua, ratio and resistor")
    number(iref["tt27_ua"], "iref.tt27_ua", law_path)
    if isinstance(iref["ratio"], bool) or not isinstance(iref["ratio"], int) or iref["ratio"] < 1:
        raise SizeError(f"{law_path}: iref.ratio must be a positive whole number")

    # corners
    limits_path = root / data["limits"]
    limits = read_toml(limits_path, "limits file")
    corners = read_corners(limits, limits_path, kit_name, ("f_psrr", "t_start"))

    # own rows
    rows_path = root / data["rows"]
    config = read_toml(rows_path, "rows file")
    own = {entry.get("name"): entry for entry in config.get("spec", [])}
    options = config.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise SizeError(f"{rows_path}: spice.options must be a string")
    rows = {}
    for name, figure in ROWS.items():
        entry = own.get(name)
        if entry is None or entry.get("figure") != figure or entry.get("stretch"):
            raise SizeError(f"{rows_path}: no binding row {name} of {figure}")
        low = float(entry.get("min", -math.inf))
        high = float(entry.get("max", math.inf))
        temps = tuple(float(temp) for temp in entry.get("at", {}).get("temp", []))
        if not temps:
            raise SizeError(f"{rows_path}: row {name} names no temperatures")
        rows[name] = Limit(name, low, high, temps)

    margins = section(data, "margins", path)
    for name, value in margins.items():
        number(value, f"margins.{name}", path, positive=False)

    branch = section(data, "branch", path)
    numbers(branch["units"], "branch.units", path, whole=True)
    mirror = section(data, "mirror", path)
    amp = section(data, "amp", path)
    miller = section(data, "miller", path)
    numbers(miller["sides"], "miller.sides", path)
    startup = section(data, "startup", path)
    filters = section(data, "filter", path)
    parts = section(data, "parts", path)
    for block, label in ((mirror, "mirror"), (amp, "amp"), (startup, "startup")):
        for key, value in block.items():
            number(value, f"{label}.{key}", path)
    for key in ("rz_l", "rz_segments"):
        number(miller[key], f"miller.{key}", path)
    for key in ("c1", "cap_w", "cap_l"):
        number(filters[key], f"filter.{key}", path)
    if not isinstance(filters["sections"], list) or not filters["sections"]:
        raise SizeError(f"{path}: filter.sections must be a non-empty list")
    for index, stage in enumerate(filters["sections"]):
        if not isinstance(stage, dict) or set(stage) != {"l", "segments", "c"}:
            raise SizeError(f"{path}: filter.sections[{index}] must hold l, segments and c")
        for key in ("l", "segments", "c"):
            number(stage[key], f"filter.sections[{index}].{key}", path)
    for key in ("pnp_ratio", "segment_max"):
        number(parts[key], f"parts.{key}", path)
    return Spec(path=path, kit=kit_name, tables=root / data["tables"], corners=corners, limits=rows,
                margins=margins, iref=iref, branch=branch, mirror=mirror, amp=amp, miller=miller,
                startup=startup, filter=filters, parts=parts, options=options)


# ------------------------------------------------------------------------------
# Core model
# ------------------------------------------------------------------------------

def ohms(tables, family, body, segments=1):
    """A resistor of segments in series, body um of them all, at the
    tables' corner and temperature."""
    fit = tables.resistor(family)
    return fit["sheet"] * body / fit["w"] + segments * fit["end"]


def unit_ohms(tables, spec, length):
    return ohms(tables, spec.parts["resistor"], length)


def width(spec, name):
    """Width of one finger of a kit device, as the tables sweep it."""
    return kits.kit(spec.kit).mos[name].width


def branch_current(tables, r1, ratio, offset=None):
    """The current whose V_BE difference between one and ratio PNPs, less the
    amplifier's input offset at that current, equals its drop on r1;
    fixed-point iteration from the ideal U_T ln 8 / R1."""
    kelvin = tables.temp + KELVIN
    current = THERMAL * kelvin / (27 + KELVIN) * math.log(ratio) / r1
    for _ in range(50):
        error = offset(current) if offset else 0.0
        following = (tables.vbe(current, 1) - tables.vbe(current, ratio) - error) / r1
        if abs(following - current) < 1e-12 * current:
            return following
        current = following
    raise SizeError(f"branch current at {tables.corner} {tables.temp:g} C does not settle")


def gate_of(tables, name, l, finger_current, vds):
    """V_GS at which one finger carries finger_current."""
    device = tables.device(f"{PREFIX}{name}")

    def excess(vgs):
        return device.quantities(l, vgs, vds, 0.0)["id"] - finger_current

    low, high = device.vgs[1], device.vgs[-1]
    if excess(low) > 0 or excess(high) < 0:
        raise SizeError(f"{name} at {tables.corner} {tables.temp:g} C: {finger_current * 1e6:.3g} uA "
                        f"a finger is outside the table")
    return brentq(excess, low, high, xtol=1e-7)


def load_diode(tables, spec, sizes, half):
    """Gate voltage of the first stage's diode-connected load at half the
    tail current."""
    diode = 0.6
    for _ in range(4):
        diode = gate_of(tables, "nfet_01v8", spec.amp["load_l"], half / sizes["load"], diode)
    return diode


def mirror_gain(tables, spec, finger_current, vsd_in, vsd_out):
    """Output over input current of the PMOS mirror, from the gate voltage
    that gives finger_current at vsd_in; the outputs sit at other drain
    voltages, and the long-channel gds still moves them by a few percent."""
    l = spec.mirror["l"]
    vgs = gate_of(tables, "pfet_01v8", l, finger_current, vsd_in)
    return tables.device(f"{PREFIX}pfet_01v8").quantities(l, vgs, vsd_out, 0.0)["id"] / finger_current


def amp_offset(tables, spec, sizes, current):
    """Input offset that balances the first stage when the second stage's
    resistor load asks its nfet for a current of another density than the
    first stage's loads carry. The resistor's current follows VDD - VG,
    not the PTAT branch, so the offset drifts with temperature."""
    amp, m = spec.amp, sizes["mirror"]
    vbe = tables.vbe(current, 1)
    source = gate_of(tables, "pfet_01v8", spec.mirror["l"], current / m, spec.vdd - vbe)
    load = sizes["stage2_load"]
    second = source / ohms(tables, spec.parts["load"], load["l"] * load["segments"], load["segments"])
    half = current * sizes["tail"] / m / 2

    # first-stage load at its diode bias, second-stage nfet at its drain VG
    diode = load_diode(tables, spec, sizes, half)
    drive = gate_of(tables, "nfet_01v8", amp["load_l"], second / sizes["stage2"], spec.vdd - source)

    # first-stage gain from the pair and its load at balance
    load_width = width(spec, "nfet_01v8") * sizes["load"]
    nfet = tables.point(f"{PREFIX}nfet_01v8", amp["load_l"], diode, diode, w=load_width)
    drop = tail_drop(vbe, diode)
    pair_vgs = gate_of(tables, "pfet_01v8_lvt", amp["pair_l"], half / sizes["pair"], drop)
    pair = tables.point(f"{PREFIX}pfet_01v8_lvt", amp["pair_l"], pair_vgs, drop,
                        w=width(spec, "pfet_01v8_lvt") * sizes["pair"])
    gain = pair["gm"] / (pair["gds"] + nfet["gds"])
    return (drive - diode) / gain


def r2_geometry(spec, hot, cold, length, units):
    """Body length and segment count of R2 that give VREF the same value at
    both ends of the box, from the V_BE of the tables."""
    segment_max = spec.parts["segment_max"]
    ratio = int(spec.parts["pnp_ratio"])
    ends = []
    for tables in (cold, hot):
        current = branch_current(tables, units * unit_ohms(tables, spec, length), ratio)
        fit = tables.resistor(spec.parts["resistor"])
        ends.append((tables.vbe(current, 1), current, fit["sheet"] / fit["w"], fit["end"]))
    (vbe_a, i_a, s_a, e_a), (vbe_b, i_b, s_b, e_b) = ends

    segments = 1
    for _ in range(20):
        slope = i_a * s_a - i_b * s_b
        body = (vbe_b - vbe_a + segments * (i_b * e_b - i_a * e_a)) / slope
        if not body > 0:
            raise SizeError("R2: no positive length gives a zero first-order tempco")
        following = max(1, math.ceil(body / segment_max - 1e-9))
        if following == segments:
            return body, segments
        segments = following
    raise SizeError("R2: the segment count does not settle")


def vref_gain(tables, spec, current, fingers, vsd_out):
    """Current of the VREF branch over the core branch's, whose drain sits at
    one V_BE below VDD."""
    vsd_in = spec.vdd - tables.vbe(current, 1)
    return mirror_gain(tables, spec, current / fingers, vsd_in, vsd_out)


def r2_ohms(tables, spec, body, segments):
    return ohms(tables, spec.parts["resistor"], body, segments)


def box_tempco(temps, vrefs):
    """Box tempco (ppm/C) of the parabola through the three points."""
    fit = np.polyfit(temps, vrefs, 2)
    grid = np.linspace(*SPAN, 166)
    values = np.polyval(fit, grid)
    return float((values.max() - values.min()) / np.polyval(fit, 27.0) / (SPAN[1] - SPAN[0]) * 1e6)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def fingers_for(tables, name, current, gm_id, l, vds):
    """Whole fingers that carry current at about the given gm/ID."""
    try:
        point = tables.by_gm_id(f"{PREFIX}{name}", gm_id, l, vds)
    except TableError as error:
        raise SizeError(str(error)) from None
    return max(1, round(current / point["id"]))


def offset_parts(spec, typical, sizes, current):
    """Sigma (V) of the amplifier's input offset from the pair, from its
    loads and from the core mirror, by Pelgrom from the kit's mismatch. The
    mirror's share is the V_BE error of its current mismatch."""
    kit = kits.kit(spec.kit)
    amp, m = spec.amp, sizes["mirror"]
    half = current * sizes["tail"] / m / 2
    pair_area = width(spec, "pfet_01v8_lvt") * amp["pair_l"] * sizes["pair"]
    load_area = width(spec, "nfet_01v8") * amp["load_l"] * sizes["load"]
    mirror_area = width(spec, "pfet_01v8") * spec.mirror["l"] * m

    diode = gate_of(typical, "nfet_01v8", amp["load_l"], half / sizes["load"], 0.6)
    load = typical.point(f"{PREFIX}nfet_01v8", amp["load_l"], diode, diode,
                         w=width(spec, "nfet_01v8") * sizes["load"])
    pair_vgs = gate_of(typical, "pfet_01v8_lvt", amp["pair_l"], half / sizes["pair"], 0.5)
    pair = typical.point(f"{PREFIX}pfet_01v8_lvt", amp["pair_l"], pair_vgs, 0.5,
                         w=width(spec, "pfet_01v8_lvt") * sizes["pair"])
    mirror_vgs = gate_of(typical, "pfet_01v8", spec.mirror["l"], current / m, 0.9)
    mirror = typical.point(f"{PREFIX}pfet_01v8", spec.mirror["l"], mirror_vgs, 0.9,
                           w=width(spec, "pfet_01v8") * m)
    thermal = THERMAL * (typical.temp + KELVIN) / (27 + KELVIN)
    root2 = math.sqrt(2)
    return {"pair": root2 * kit.pelgrom("pfet_01v8_lvt") / math.sqrt(pair_area),
            "load": root2 * kit.pelgrom("nfet_01v8") / math.sqrt(load_area) * load["gm"] / pair["gm"],
            "mirror": root2 * kit.pelgrom("pfet_01v8") / math.sqrt(mirror_area) * mirror["gm"] / current
                      * thermal}


def device_sizes(spec, typical, current, units):
    """Whole fingers of every mirror and amplifier device, the second stage's
    load resistor, and the shares of the branch current that they draw."""
    mirror, amp = spec.mirror, spec.amp
    m = fingers_for(typical, "pfet_01v8", current, mirror["gm_id"], mirror["l"], 0.9)
    gate = typical.by_gm_id(f"{PREFIX}pfet_01v8", mirror["gm_id"], mirror["l"], 0.9)["vgs"]
    tail = max(1, round(amp["tail"] * m))
    half = current * tail / m / 2
    sizes = {"mirror": m, "iref": spec.iref["ratio"] * units * m, "tail": tail,
             "pair": fingers_for(typical, "pfet_01v8_lvt", half, amp["pair_gm_id"], amp["pair_l"], 0.5),
             "load": fingers_for(typical, "nfet_01v8", half, amp["load_gm_id"], amp["load_l"], 0.6)}

    # pair and loads grow, the larger share first, until the offset meets
    # its budget; the mirror's share is fixed by its fingers
    budget = amp["offset_mv"] * 1e-3
    for _ in range(200):
        parts = offset_parts(spec, typical, sizes, current)
        total = math.sqrt(sum(value ** 2 for value in parts.values()))
        if total <= budget:
            break
        if parts["mirror"] >= budget:
            raise SizeError(f"the mirror alone gives {parts['mirror'] * 1e3:.2f} mV of offset, "
                            f"over the {amp['offset_mv']:g} mV budget")
        grow = "pair" if parts["pair"] >= parts["load"] else "load"
        sizes[grow] = max(sizes[grow] + 1, math.ceil(sizes[grow] * 1.1))
    else:
        raise SizeError("the offset budget is not met within 200 steps")

    # The second stage's load is a resistor from VDD: a mirror of VG would
    # make it a diode seen from VG and close a fast local loop. It is of the
    # linear family, since Newton's steps on the high-impedance VG drove a
    # res_xhigh_po load into its expression's overflow. Its nfet sits at the
    # first-stage load's current density.
    sizes["stage2"] = max(1, round(sizes["load"] * amp["stage2"] / (amp["tail"] / 2)))
    fit = typical.resistor(spec.parts["load"])
    sizes["stage2_load"] = resistor_of(fit, gate / (amp["stage2"] * current), spec.parts["segment_max"])
    sizes["shares"] = {"tail": tail / m, "stage2": amp["stage2"], "sense": 1 / m}
    sizes["offset_mv"] = {name: round(value * 1e3, 4) for name, value in parts.items()}
    return sizes


def weak_current(tables, spec):
    """Static current of the start-up pull-up, scaled from the longest table
    length by W/L; the device lies outside the table's length grid."""
    pfet = tables.device(f"{PREFIX}pfet_01v8")
    longest = max(pfet.l)
    point = tables.point(f"{PREFIX}pfet_01v8", longest, 1.75, 1.75)
    return point["id"] * (spec.startup["weak_w"] / width(spec, "pfet_01v8")) * longest / spec.startup["weak_l"]


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def predict(spec, points, length, units, body, segments, sizes):
    ratio = int(spec.parts["pnp_ratio"])
    entries = []
    gains = {}
    for (corner, temp), tables in points.items():
        r1 = units * unit_ohms(tables, spec, length)
        current = branch_current(tables, r1, ratio, lambda value: amp_offset(tables, spec, sizes, value))
        r2 = r2_ohms(tables, spec, body, segments)

        # The mirror's gain is read at 27 C and kept at the other temperatures:
        # the tables' 0.1 V steps of V_DS drift it by more than ngspice shows.
        if corner not in gains:
            middle = points.get((corner, 27.0), tables)
            typical = branch_current(middle, units * unit_ohms(middle, spec, length), ratio)
            guess = middle.vbe(typical, 1) + typical * r2_ohms(middle, spec, body, segments)
            gains[corner] = vref_gain(middle, spec, typical, sizes["mirror"], spec.vdd - guess)
        third = current * gains[corner]
        vref = tables.vbe(third, 1) + third * r2
        iref = spec.iref["ratio"] * units * current
        law = law_current(spec.iref, tables, length) * 1e-6
        overhead = 3 + sum(sizes["shares"].values())
        weak = weak_current(tables, spec)
        if spec.startup["sink"] * current / sizes["mirror"] < 3 * weak:
            raise SizeError(f"start-up at {corner} {temp:g} C: the sink carries less than three times "
                            f"the {weak * 1e6:.2f} uA of the weak pull-up, so ST would not fall")
        idd = iref + current * overhead + weak
        entries.append({"corner": corner, "temp": temp, "branch_ua": round(current * 1e6, 4),
                        "vref_v": round(float(vref), 5), "iref_ua": round(iref * 1e6, 4),
                        "law_ua": round(law * 1e6, 4), "iref_err_pct": round(100 * (iref / law - 1), 3),
                        "idd_ma": round(idd * 1e3, 5)})
    return entries


def tempcos(entries):
    result = {}
    for corner in dict.fromkeys(entry["corner"] for entry in entries):
        own = [entry for entry in entries if entry["corner"] == corner]
        temps = [entry["temp"] for entry in own]
        if len(temps) < 3 or min(temps) > SPAN[0] or max(temps) < SPAN[1]:
            raise SizeError(f"tempco at {corner} needs three temperatures spanning the box")
        result[corner] = round(box_tempco(temps, [entry["vref_v"] for entry in own]), 2)
    return result


def judge(spec, entries):
    """(row, worst value, holds) for the rows that the model predicts."""
    verdicts = []
    for name, key in (("vref", "vref_v"), ("iref", "iref_err_pct"), ("idd", "idd_ma")):
        limit = spec.limits[name]
        margin = spec.margins[name]
        if name == "idd":
            margin = margin * limit.high
        values = [entry[key] for entry in entries if entry["temp"] in limit.temps]
        worst = max(values, key=lambda value: max(limit.low - value, value - limit.high))
        verdicts.append((name, worst, limit.holds(worst, margin)))
    return verdicts


def bias_guess(spec, typical, sizes, units, length, vref):
    """Node voltages at tt 27 C from the tables, the start of every Newton
    solve of the cell."""
    ratio = int(spec.parts["pnp_ratio"])
    amp, m = spec.amp, sizes["mirror"]
    current = branch_current(typical, units * unit_ohms(typical, spec, length), ratio,
                             lambda value: amp_offset(typical, spec, sizes, value))
    emitter = typical.vbe(current, 1)
    gate = spec.vdd - gate_of(typical, "pfet_01v8", spec.mirror["l"], current / m, spec.vdd - emitter)
    half = current * sizes["tail"] / m / 2
    diode = load_diode(typical, spec, sizes, half)
    tail = emitter + gate_of(typical, "pfet_01v8_lvt", amp["pair_l"], half / sizes["pair"], tail_drop(emitter, diode))
    values = {"VA": emitter, "VB": emitter, "VE2": typical.vbe(current, ratio), "VE3": typical.vbe(current, 1),
              "VR": vref, "VREF": vref, "VG": gate, "OUT": gate, "VT": tail, "D1": diode, "O1": diode,
              "OC": diode, "VDD": spec.vdd}
    return {name: round(float(value), 3) for name, value in values.items()}


def tail_drop(emitter, diode):
    """V_SD of the pair, with its sources about 0.5 V above its gates."""
    return max(0.1, emitter + 0.5 - diode)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def finger(spec, name, l, m):
    """One multi-finger MOS of the schematic, with the junctions of a layout
    finger."""
    device = kits.kit(spec.kit).mos[name]
    junctions = device.finger
    return {"model": device.model, "w": device.width, "l": l, "m": m, "area": junctions["ad"],
            "perimeter": junctions["pd"]}


def chain(prefix, start, end, body, segments):
    """Equal series segments of one resistor, named prefix0.. with inner
    nodes PREFIX_1.."""
    length = round(body / segments, 4)
    nodes = [start] + [f"{prefix.upper()}_{index}" for index in range(1, segments)] + [end]
    return [{"name": f"{prefix}{index}", "a": nodes[index], "b": nodes[index + 1], "l": length}
            for index in range(segments)]


def render(sizing):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True,
                                     undefined=jinja2.StrictUndefined)
    devices = sizing["devices"]
    resistors = {
        "r1": chain("xr1", "VB", "VE2", devices["r1"]["l"] * devices["r1"]["units"], devices["r1"]["units"]),
        "r2": chain("xr2", "VR", "VE3", devices["r2"]["l"] * devices["r2"]["segments"], devices["r2"]["segments"]),
        "rz": chain("xrz", "O1", "OC", devices["miller"]["rz"]["l"] * devices["miller"]["rz"]["segments"],
                    devices["miller"]["rz"]["segments"]),
        "load": chain("xl", "VDD", "OUT", devices["stage2_load"]["l"] * devices["stage2_load"]["segments"],
                      devices["stage2_load"]["segments"]),
    }
    filters = []
    node = "VR"
    for index, stage in enumerate(devices["filter"]["sections"], 2):
        end = "VREF" if index == len(devices["filter"]["sections"]) + 1 else f"VF{index}"
        filters.append({"resistors": chain(f"xf{index}", node, end, stage["l"] * stage["segments"],
                                           stage["segments"]),
                        "cap": {"name": f"xc{index}", "node": end, "m": stage["c"]}})
        node = end
    # every node of the core chains and the amplifier, chains interpolated
    # between their ends; the filter's linear resistors need none inside
    guess = dict(sizing["bias"])

    def along(items):
        start, end = guess[items[0]["a"]], guess[items[-1]["b"]]
        for index, item in enumerate(items[:-1], 1):
            guess[item["b"]] = round(start + (end - start) * index / len(items), 3)

    for name in ("r1", "r2", "load"):
        along(resistors[name])
    for stage in filters:
        guess[stage["cap"]["node"]] = guess["VR"]
    core = ["VA", "VB", "VG", "VE2", "VE3", "VR", "VREF"] + [item["b"] for name in ("r1", "r2")
                                                              for item in resistors[name][:-1]]
    core += [stage["cap"]["node"] for stage in filters]
    amp = ["VT", "D1", "O1", "OC", "OUT"] + [item["b"] for item in resistors["load"][:-1]]
    nodesets = {"core": [(node, guess[node]) for node in dict.fromkeys(core)],
                "amp": [(node, guess[node]) for node in dict.fromkeys(amp)]}
    values = {"generator": sizing["generator"], "d": devices, "resistors": resistors, "filters": filters,
              "nodesets": nodesets}
    schematic = environment.get_template("bgr.spice.j2").render(**values)
    law = environment.get_template("iref_law.spice.j2").render(generator=sizing["generator"],
                                                              law=sizing["law"])
    return schematic, law


# ------------------------------------------------------------------------------
# Loop check
# ------------------------------------------------------------------------------

def least_margin(checks):
    """The check with the least phase margin; a missing one is the least."""
    return min(checks, key=lambda check: -math.inf if check["pm_deg"] is None else check["pm_deg"])


def loop_check(spec, netlist, folder, jobs):
    """pm_deg of the loop bench at every corner and temperature."""
    root = Path.cwd()

    def one(point):
        corner, temp = point
        entry = spec.corners[corner]
        cells = netlist + (f"\n.options {spec.options}\n" if spec.options else "")
        text = simulate.deck(spec.kit, corner, temp, entry["vdd"], entry["params"], cells, root / LOOP)
        figures = simulate.run(text, Path(folder) / f"loop_{corner}_{temp:g}")
        return figures.get("pm_deg", math.nan), figures.get("fc_mhz", math.nan)

    points = spec.conditions
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, points))
    return [{"corner": corner, "temp": temp, "pm_deg": round(pm, 2) if math.isfinite(pm) else None,
             "fc_mhz": round(fc, 3) if math.isfinite(fc) else None}
            for (corner, temp), (pm, fc) in zip(points, results)]


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def resistor_of(fit, ohms, segment_max):
    """Segments of equal length that give ohms at tt 27 C."""
    segments = 1
    for _ in range(20):
        body = (ohms - segments * fit["end"]) / fit["sheet"] * fit["w"]
        if not body > 0:
            raise SizeError(f"a resistor of {ohms:.0f} ohm is shorter than its heads")
        following = max(1, math.ceil(body / segment_max - 1e-9))
        if following == segments:
            return {"segments": segments, "l": round(body / segments, 4)}
        segments = following
    raise SizeError("resistor segments do not settle")


def sizing_of(spec, length, units, body, segments, sizes, side, guess):
    mirror, amp, parts, startup = spec.mirror, spec.amp, spec.parts, spec.startup
    pfet = lambda m: finger(spec, "pfet_01v8", mirror["l"], m)
    nfet = lambda m, l: finger(spec, "nfet_01v8", l, m)
    cap = {"model": parts["mos_cap"], "w": spec.filter["cap_w"], "l": spec.filter["cap_l"]}
    return {
        "generator": f"{GENERATOR} from {spec.path.as_posix()}",
        "bias": guess,
        "law": {"ratio": spec.iref["ratio"], "tt27_ua": spec.iref["tt27_ua"],
                "resistor": f"{PREFIX}{parts['resistor']}", "l": round(length, 4)},
        "devices": {
            "mirror": pfet(sizes["mirror"]),
            "iref": pfet(sizes["iref"]),
            "pnp": {"model": parts["pnp"], "ratio": int(parts["pnp_ratio"])},
            "resistor": f"{PREFIX}{parts['resistor']}",
            "r1": {"units": units, "l": round(length, 4)},
            "r2": {"segments": segments, "l": round(body / segments, 4)},
            "tail": pfet(sizes["tail"]),
            "pair": finger(spec, "pfet_01v8_lvt", amp["pair_l"], sizes["pair"]),
            "load": nfet(sizes["load"], amp["load_l"]),
            "stage2": nfet(sizes["stage2"], amp["load_l"]),
            "stage2_load": sizes["stage2_load"],
            "miller": {"model": parts["capacitor"], "w": side, "l": side,
                       "rz": {"l": spec.miller["rz_l"], "segments": int(spec.miller["rz_segments"])}},
            "startup": {"sense": pfet(1), "sense_n": nfet(1, amp["load_l"]),
                        "sink": nfet(int(startup["sink"]), amp["load_l"]),
                        "weak": {"w": startup["weak_w"], "l": startup["weak_l"]},
                        "pull": {"w": startup["pull_w"], "l": startup["pull_l"]}},
            "linear": parts["linear"],
            "load_resistor": f"{PREFIX}{parts['load']}",
            "filter": {"cap": cap, "c1": int(spec.filter["c1"]),
                       "sections": [{"l": stage["l"], "segments": int(stage["segments"]), "c": int(stage["c"])}
                                    for stage in spec.filter["sections"]]},
        },
    }


def open_points(spec):
    """Tables at tt 27 C, at every corner and temperature of the rows, and at
    tt at the cold and hot ends of the box."""
    try:
        reference = open_tables(spec.tables, spec.kit, "tt", 27.0)
        points = {(corner, temp): open_tables(spec.tables, spec.kit, corner, temp)
                  for corner, temp in spec.conditions}
        cold, hot = (open_tables(spec.tables, spec.kit, "tt", temp) for temp in SPAN)
    except TableError as error:
        raise SizeError(str(error)) from None
    return reference, points, cold, hot


def candidate(spec, tables, length, units):
    """Branch current, device sizes, R2 and predictions with R1 of units law
    resistors; tables as open_points gives them."""
    reference, points, cold, hot = tables
    ratio = int(spec.parts["pnp_ratio"])
    current = branch_current(reference, units * unit_ohms(reference, spec, length), ratio)
    sizes = device_sizes(spec, reference, current, units)
    body, segments = r2_geometry(spec, hot, cold, length, units)
    entries = predict(spec, points, length, units, body, segments, sizes)
    return current, sizes, body, segments, entries


def least_side(sides, holds):
    """The least of the ascending sides for which holds(side) is true, or None
    when the largest fails. The phase margin grows with the side, so the list
    is bisected and the largest is tried first."""
    if not holds(sides[-1]):
        return None
    low, high = -1, len(sides) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if holds(sides[middle]):
            high = middle
        else:
            low = middle
    return sides[high]


def size(spec, jobs=None, work=None, log=print):
    """Sizes the bandgap; returns the sizing dictionary. Nothing is written
    here."""
    tables = open_points(spec)
    reference = tables[0]
    length = law_length(spec.iref, reference)

    # branch current: the largest whose predictions hold; of those that miss,
    # the one with the fewest misses and the least current is reported
    chosen, closest = None, None
    for units in sorted(spec.branch["units"]):
        current, sizes, body, segments, entries = candidate(spec, tables, length, units)
        verdicts = judge(spec, entries)
        log(f"  R1 of {units} law units, {current * 1e6:.3f} uA a branch: "
            + ", ".join(f"{name} {value:g} {'holds' if holds else 'misses'}" for name, value, holds in verdicts))
        if all(holds for _, _, holds in verdicts):
            chosen = (units, current, body, segments, sizes, entries)
            break
        misses = sum(not holds for _, _, holds in verdicts)
        if closest is None or misses <= closest[2]:
            closest = (units, verdicts, misses)
    if chosen is None:
        units, verdicts, _ = closest
        missed = [f"{name} at {value:g}" for name, value, holds in verdicts if not holds]
        raise SizeError(f"infeasible: every branch current misses a row; with R1 of {units} units, "
                        + ", ".join(missed))
    units, current, body, segments, sizes, entries = chosen

    typical = next(entry for entry in entries if entry["corner"] == "tt" and entry["temp"] == 27.0)
    guess = bias_guess(spec, reference, sizes, units, length, typical["vref_v"])

    # Miller capacitor: the least side whose loop holds its phase margin in ngspice
    jobs = jobs or len(os.sched_getaffinity(0))
    own = work is None
    work = Path(work or tempfile.mkdtemp(prefix="wenrix-bgr-"))
    target = spec.limits["pm"].low + spec.margins["pm"]
    sides = sorted(spec.miller["sides"])
    results = {}

    def holds(side):
        if side not in results:
            netlist, _ = render(sizing_of(spec, length, units, body, segments, sizes, side, guess))
            checks = loop_check(spec, netlist, work / f"side_{side:g}", jobs)
            least = least_margin(checks)
            log(f"  Miller side {side:g} um: least phase margin {least['pm_deg']} deg at "
                f"{least['corner']} {least['temp']:g} C")
            results[side] = (checks, all(check["pm_deg"] is not None and check["pm_deg"] >= target
                                         for check in checks))
        return results[side][1]

    try:
        side = least_side(sides, holds)
        if side is None:
            least = least_margin(results[sides[-1]][0])
            raise SizeError(f"infeasible: no Miller side reaches {target:g} deg; the largest gave "
                            f"{least['pm_deg']} deg at {least['corner']} {least['temp']:g} C")
        checks = results[side][0]
    finally:
        if own:
            shutil.rmtree(work, ignore_errors=True)

    sizing = sizing_of(spec, length, units, body, segments, sizes, side, guess)
    sizing["spec"] = spec.path.as_posix()
    sizing["branch_ua_tt27"] = round(current * 1e6, 4)
    sizing["r2_over_r1"] = round(r2_ohms(reference, spec, body, segments)
                                 / (units * unit_ohms(reference, spec, length)), 5)
    sizing["offset_sigma_mv"] = sizes["offset_mv"]
    sizing["tempco_ppm"] = tempcos(entries)
    sizing["predictions"] = entries
    sizing["check"] = checks
    return sizing


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(sizing, path):
    """sizing.json, bgr.spice and iref_law.spice, each written whole."""
    path = Path(path)
    schematic, law = render(sizing)
    write_atomic(path, dumps(sizing))
    write_atomic(path.parent / "bgr.spice", schematic)
    write_atomic(path.parent / "iref_law.spice", law)


def report(sizing, log=print):
    devices = sizing["devices"]
    log(f"branch {sizing['branch_ua_tt27']:.3f} uA at tt 27 C; R1 {devices['r1']['units']} x "
        f"{devices['r1']['l']:g} um, R2 {devices['r2']['segments']} x {devices['r2']['l']:g} um "
        f"(R2/R1 {sizing['r2_over_r1']:.4f}); Miller {devices['miller']['w']:g} um side")
    log(f"{'corner':<6} {'C':>5} {'VREF V':>8} {'IREF uA':>8} {'law uA':>8} {'err %':>6} {'idd mA':>7} "
        f"{'PM deg':>6}")
    margins = {(check["corner"], check["temp"]): check["pm_deg"] for check in sizing["check"]}
    for entry in sizing["predictions"]:
        log(f"{entry['corner']:<6} {entry['temp']:>5g} {entry['vref_v']:>8.4f} {entry['iref_ua']:>8.3f} "
            f"{entry['law_ua']:>8.3f} {entry['iref_err_pct']:>6.2f} {entry['idd_ma']:>7.4f} "
            f"{margins.get((entry['corner'], entry['temp'])) or '':>6}")
    log("tempco, box of the parabola: " + ", ".join(f"{corner} {value:g} ppm/C"
                                                   for corner, value in sizing["tempco_ppm"].items()))
