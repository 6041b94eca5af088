# ==============================================================================
# wenrix/size.py        TIA core sizing from a written specification
# ==============================================================================

import itertools
import json
import math
import os
import re
import shutil
import tempfile
import tomllib
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from wenrix import kits, rail, simulate, tia
from wenrix.netlist import render_tia, render_tia_core, render_tia_rail, write_atomic
from wenrix.tables import TableError, open_tables

GENERATOR = "wenrix size tia (wenrix/size.py)"
CODES     = (0, 1, 2, 3)
THERMAL   = 0.025852     # V, kT/q at 27 C, for the IREF law's reference point

# figure -> bench and how the model gives it
FIGURES = {
    "ac.zt_dbohm":       "zt_dbohm",
    "ac.bw_ghz":         "bw_ghz",
    "ac.peaking_db":     "peaking_db",
    "noise.in_rms_ua":   "in_rms_ua",
    "tran.thd_pct":      "thd_pct",
    "steps.step_min_db": "step_min_db",
    "op.idd_ma":         "idd_ma",
}
BENCHES = {"ac": "benches/ac.sp", "noise": "benches/noise.sp", "steps": "benches/steps.sp",
           "tran": "benches/tran.sp", "op": "benches/op.sp", "loop": "benches/loop.sp"}

SPEC_KEYS = {
    "top":     {"limits", "rows", "tables", "margins", "unmodelled", "rail", "iref", "grid", "parts",
                "wiring"},
    "iref":    {"tt27_ua", "ratio", "resistor"},
    "grid":    {"l", "nfet_fingers", "pfet_fingers", "gain_step_db", "rf3_step", "leg_step",
                "segment_max", "switch_fingers", "switch_share", "cf_side", "candidates"},
    "parts":   {"resistor", "resistor_w", "capacitor", "switch", "replica_cap", "decoder_nfet_w",
                "decoder_pfet_w", "decoder_l"},
    "wiring":  {"c_in", "c_in_finger", "c_out", "c_out_finger", "c_leg", "c_leg_out", "c_across",
                "r_gate"},
}

# bench parameters that every corner of the TIA's limits must give
TIA_PARAMS = ("cpd_pad", "cpd_j", "rpd_s", "cload", "ipp_thd", "f_thd", "f_mid", "f_noise", "f_noise0")

# R_F3 and leg lengths are searched within these bounds, um
LENGTH_RANGE = (0.5, 200.0)

# [rail] of the spec: "number" is positive, "count" a positive whole number,
# "counts" and "numbers" non-empty lists of them, "temp" any number
DEVICE = {"model": "text", "w": "number", "l": "number", "fingers": "count"}
RAIL_KEYS = {
    "mode":          "text",
    "n":             "count",
    "regulating_mv": "number",
    "regulating_k":  "number",
    "iref_k":        "numbers",
    "bandgap_ma":    "number",
    "mirror":        {"model": "text", "w": "number", "l": "number", "input": "count", "reference": "count",
                      "tail": "count", "sink": "count"},
    "source":        {"model": "text", "w": "number", "l": "number", "reference": "count", "output": "counts"},
    "pass":          {"model": "text", "w": "number", "l": "number", "drop_mv": "number",
                      "drop_corner": "text", "drop_temp": "temp", "most_fingers": "count"},
    "filter":        {"resistor": {"w": "number", "l": "number"},
                      "cap": {"w": "number", "l": "number", "fingers": "count"}},
    "pair":          DEVICE,
    "load":          DEVICE,
    "stage2":        DEVICE,
    "miller":        {"w": "number", "l": "number"},
    "zero":          {"ohm": "number"},
    "keeper":        {"w": "number", "l": "number"},
    "decoupling":    {"mim": {"w": "number", "l": "number", "count": "count"},
                      "mos": {"w": "number", "l": "number", "fingers": "count"}},
}


class SizeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bound: float
    upper: bool                # a max row
    margin: dict               # {"add": x} or {"part": x}
    corners: tuple
    temps: tuple
    gains: tuple
    unit: str = ""
    scales: tuple = (1.0,)     # IREF as a share of the law

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def target(self):
        """The limit moved inward by the margin."""
        kind, value = next(iter(self.margin.items()))
        shift = value if kind == "add" else abs(self.bound) * value
        return self.bound - shift if self.upper else self.bound + shift

    def holds(self, value, limit=None):
        limit = self.target if limit is None else limit
        if value is None or not math.isfinite(value):
            return False
        return value <= limit if self.upper else value >= limit

    def worst(self, values):
        """The (point, value) that stands furthest from the limit's good side;
        an unknown value is the worst of all."""
        def badness(item):
            value = item[1]
            if value is None or not math.isfinite(value):
                return math.inf
            return value if self.upper else -value
        return max(values, key=badness)


@dataclass
class Spec:
    path: Path
    kit: str
    tables: Path
    corners: dict              # name -> {"vdd", "temp", "params", "process", "res", "cap"}
    rows: list
    rail: dict
    iref: dict
    grid: dict
    parts: dict
    allowance: tia.Allowance
    unmodelled: dict = field(default_factory=dict)   # row -> why the model cannot compute it
    simulated: list = field(default_factory=list)    # those rows, judged in the ngspice check alone

    @property
    def conditions(self):
        """Every corner and temperature that a row asks for, in a fixed order."""
        points = []
        for corner in self.corners:
            temps = sorted({temp for row in self.rows if corner in row.corners for temp in row.temps})
            points += [(corner, temp) for temp in temps]
        return points

    @property
    def scales(self):
        """IREF scales that a row asks for, the law's own first."""
        return tuple(sorted({1.0} | {scale for row in self.rows for scale in row.scales},
                            key=lambda scale: (scale != 1.0, scale)))

    @property
    def reported(self):
        """IREF scales at which the rail is predicted."""
        return tuple(sorted({*self.scales, *self.rail["iref_k"], self.rail["regulating_k"]},
                            key=lambda scale: (scale != 1.0, scale)))


def read_toml(path, label):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: {label} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {label} is not valid TOML ({error})") from None


def section(data, key, path, keys=None):
    """A table of the spec with exactly the keys that keys (default the
    TIA's SPEC_KEYS) names for it."""
    keys = SPEC_KEYS if keys is None else keys
    if key not in data or not isinstance(data[key], dict):
        raise SizeError(f"{path}: [{key}] is missing")
    value = data[key]
    unknown = set(value) - keys.get(key, set(value))
    missing = keys.get(key, set()) - set(value)
    if unknown:
        raise SizeError(f"{path}: [{key}] has unknown keys {', '.join(sorted(unknown))}")
    if missing:
        raise SizeError(f"{path}: [{key}] lacks {', '.join(sorted(missing))}")
    return value


def checked(value, keys, label, path):
    """A table of the spec against its key map, nested tables included."""
    if value is None:
        raise SizeError(f"{path}: [{label}] is missing")
    if not isinstance(value, dict):
        raise SizeError(f"{path}: {label} must be a table, not {value!r}")
    unknown = set(value) - set(keys)
    missing = set(keys) - set(value)
    if unknown:
        raise SizeError(f"{path}: [{label}] has unknown keys {', '.join(sorted(unknown))}")
    if missing:
        raise SizeError(f"{path}: [{label}] lacks {', '.join(sorted(missing))}")
    for key, kind in keys.items():
        name = f"{label}.{key}"
        item = value[key]
        if isinstance(kind, dict):
            checked(item, kind, name, path)
        elif kind == "text":
            if not isinstance(item, str) or not item:
                raise SizeError(f"{path}: {name} must be a name, not {item!r}")
        elif kind == "count":
            if isinstance(item, bool) or not isinstance(item, int) or item < 1:
                raise SizeError(f"{path}: {name} must be a positive whole number, not {item!r}")
        elif kind == "counts":
            numbers(item, name, path, whole=True)
        elif kind == "numbers":
            numbers(item, name, path)
        elif kind == "temp":
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise SizeError(f"{path}: {name} must be a number, not {item!r}")
        else:
            number(item, name, path)
    return value


def number(value, label, path, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and not value > 0) or (not positive and value < 0):
        kind = "a positive number" if positive else "a number of at least 0"
        raise SizeError(f"{path}: {label} must be {kind}, not {value!r}")
    return float(value)


def numbers(value, label, path, whole=False, zero=False):
    if not isinstance(value, list) or not value:
        raise SizeError(f"{path}: {label} must be a non-empty list")
    result = []
    for item in value:
        if whole and (isinstance(item, bool) or not isinstance(item, int) or item < 1):
            raise SizeError(f"{path}: {label} takes positive whole numbers, not {item!r}")
        result.append(item if whole else number(item, label, path, positive=not zero))
    return result


def read_corners(limits, limits_path, kit_name, keys):
    """Corners of a limits file, each checked against the tables' corner of
    its name and its bench parameters named in keys."""
    if limits.get("kit") != kit_name:
        raise SizeError(f"{limits_path}: kit is {limits.get('kit')!r}, but the sizing runs on {kit_name}")
    known = kits.kit(kit_name)
    corners = {}
    for entry in limits.get("corner", []):
        name = entry.get("name")
        try:
            kit_corner = known.corner(name)
        except kits.KitError as error:
            raise SizeError(f"{limits_path}: {error}") from None
        if (entry.get("process"), entry.get("res", "nom"), entry.get("cap", "nom")) != \
                (kit_corner.process, kit_corner.res, kit_corner.cap):
            raise SizeError(f"{limits_path}: corner {name} differs from the tables' corner of that name")
        params = entry.get("params", {})
        for key in keys:
            number(params.get(key), f"corner {name} params.{key}", limits_path)
        corners[name] = {"vdd": number(entry.get("vdd"), f"corner {name} vdd", limits_path),
                         "temp": float(entry.get("temp")), "params": dict(params)}
    if not corners:
        raise SizeError(f"{limits_path}: no [[corner]]")
    return corners


def load_spec(path, kit_name="sky130", root=None):
    """The sizing input with the limits and rows that it names."""
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    data = read_toml(path, "sizing spec")
    unknown = set(data) - SPEC_KEYS["top"]
    if unknown:
        raise SizeError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("limits", "rows", "tables"):
        if not isinstance(data.get(key), str):
            raise SizeError(f"{path}: '{key}' must name a file or folder")

    limits_path = root / data["limits"]
    rows_path = root / data["rows"]
    limits = read_toml(limits_path, "limits file")
    own = read_toml(rows_path, "rows file")

    corners = read_corners(limits, limits_path, kit_name, TIA_PARAMS)

    # margins and rows; a row that the model cannot compute is named in
    # [unmodelled] with its reason and judged in the ngspice check alone
    margins = section(data, "margins", path)
    unmodelled = data.get("unmodelled", {})
    if not isinstance(unmodelled, dict) or not all(isinstance(reason, str) and reason.strip()
                                                   for reason in unmodelled.values()):
        raise SizeError(f"{path}: [unmodelled] takes a row name and its reason in words")

    def row_of(entry, margin):
        name = entry.get("name")
        if ("min" in entry) == ("max" in entry):
            raise SizeError(f"row {name}: the sizing takes a row with exactly one of min and max")
        at = entry.get("at", {})
        row_corners = tuple(entry.get("corners", list(corners)))
        temps = tuple(float(temp) for temp in at.get("temp", []))
        if not temps:
            temps = tuple(sorted({corners[corner]["temp"] for corner in row_corners}))
        scales = (1.0,)
        if "iref_k" in at:
            scales = tuple(numbers(at["iref_k"], f"row {name} at.iref_k", rows_path))
        return Row(name=name, figure=entry.get("figure"), bound=float(entry.get("min", entry.get("max"))),
                   upper="max" in entry, margin=dict(margin), corners=row_corners, temps=temps,
                   gains=tuple(int(gain) for gain in at.get("gain", [])), unit=entry.get("unit", ""),
                   scales=scales)

    rows, simulated = [], []
    for entry in limits.get("spec", []) + own.get("spec", []):
        if entry.get("stretch"):
            continue
        name, figure = entry.get("name"), entry.get("figure")
        if name in unmodelled:
            if figure in FIGURES:
                raise SizeError(f"{path}: row {name} is in [unmodelled], but the sizing models {figure}")
            if figure.split(".")[0] not in BENCHES:
                raise SizeError(f"{path}: row {name} is in [unmodelled], but the check has no bench "
                                f"{figure.split('.')[0]}")
            simulated.append(row_of(entry, {"add": 0.0}))
            continue
        if figure not in FIGURES:
            raise SizeError(f"row {name}: the sizing has no model of {figure}")
        if name not in margins:
            raise SizeError(f"{path}: [margins] has no entry for row {name}")
        margin = margins[name]
        if not isinstance(margin, dict) or len(margin) != 1 or next(iter(margin)) not in ("add", "part"):
            raise SizeError(f"{path}: margin of {name} must be {{add = x}} or {{part = x}}")
        number(next(iter(margin.values())), f"margin of {name}", path, positive=False)
        rows.append(row_of(entry, margin))
    extra = set(margins) - {row.name for row in rows}
    if extra:
        raise SizeError(f"{path}: [margins] names rows that no limits file holds: {', '.join(sorted(extra))}")
    stale = set(unmodelled) - {row.name for row in simulated}
    if stale:
        raise SizeError(f"{path}: [unmodelled] names rows that no limits file holds: {', '.join(sorted(stale))}")
    if not rows:
        raise SizeError(f"{path}: the limits hold no binding row")

    # rail, iref, grid, parts, wiring
    rail = checked(data.get("rail"), RAIL_KEYS, "rail", path)
    if rail["mode"] != "regulated":
        raise SizeError(f"{path}: rail.mode must be \"regulated\", not {rail['mode']!r}")
    drop_corner = rail["pass"]["drop_corner"]
    if drop_corner not in corners:
        raise SizeError(f"{path}: rail.pass.drop_corner {drop_corner!r} is no corner of {limits_path}")
    iref = section(data, "iref", path)
    number(iref["tt27_ua"], "iref.tt27_ua", path)
    number(iref["ratio"], "iref.ratio", path)

    grid = section(data, "grid", path)
    numbers(grid["l"], "grid.l", path)
    for key in ("nfet_fingers", "pfet_fingers", "switch_fingers"):
        numbers(grid[key], f"grid.{key}", path, whole=True)
    numbers(grid["gain_step_db"], "grid.gain_step_db", path)
    numbers(grid["cf_side"], "grid.cf_side", path, zero=True)
    for key in ("rf3_step", "leg_step", "segment_max", "switch_share"):
        number(grid[key], f"grid.{key}", path)
    if isinstance(grid["candidates"], bool) or not isinstance(grid["candidates"], int) or grid["candidates"] < 1:
        raise SizeError(f"{path}: grid.candidates must be a positive whole number")

    parts = section(data, "parts", path)
    wiring = section(data, "wiring", path)
    allowance = tia.Allowance(**{key: number(value, f"wiring.{key}", path, positive=False)
                                 for key, value in wiring.items()})
    return Spec(path=path, kit=kit_name, tables=root / data["tables"], corners=corners, rows=rows,
                rail=rail, iref=iref, grid=grid, parts=parts, allowance=allowance,
                unmodelled=dict(unmodelled), simulated=simulated)


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def law_length(iref, reference):
    """Body length (um) of the law's R1 at the tables' width: the one that
    gives tt27_ua at tt 27 C."""
    resistor = iref["resistor"]
    base = reference.resistor(resistor)
    r1 = iref["ratio"] * THERMAL * math.log(8) / (iref["tt27_ua"] * 1e-6)
    squares = (r1 - base["end"]) / base["sheet"]
    if not squares > 0:
        raise SizeError(f"iref: R1 of {r1:.0f} ohm is shorter than the heads of {resistor}")
    return squares * base["w"]


def law_current(iref, tables, length):
    """IREF of the law (uA) at the tables' corner and temperature, for an R1
    of body length length at the tables' width."""
    fit = tables.resistor(iref["resistor"])
    thermal = THERMAL * (tables.temp + 273.15) / 300.15
    return 1e6 * iref["ratio"] * thermal * math.log(8) / (fit["sheet"] * length / fit["w"] + fit["end"])


def iref_law(spec, tables, reference):
    """IREF of the law at one corner and temperature, uA. R1 keeps the
    geometry that gives tt27_ua at tt 27 C and takes this corner's sheet."""
    return law_current(spec.iref, tables, law_length(spec.iref, reference))


def open_condition(spec, corner, temp, reference):
    """One corner and temperature before the rail is solved: VDDA stands at VDD."""
    tables = open_tables(spec.tables, spec.kit, corner, temp)
    entry = spec.corners[corner]
    params = dict(entry["params"], iref_ua=iref_law(spec, tables, reference))
    return tia.Condition(corner=corner, temp=temp, tables=tables, vdd=entry["vdd"], vdda=entry["vdd"],
                         rail="open", params=params)


def conditions(spec):
    """Every corner and temperature of the rows, before the rail is solved."""
    try:
        reference = open_tables(spec.tables, spec.kit, "tt", 27.0)
        return {(corner, temp): open_condition(spec, corner, temp, reference) for corner, temp in spec.conditions}
    except TableError as error:
        raise SizeError(str(error)) from None


def rail_parts(spec):
    """Mirror, source and pass device of the spec; N, the bias inverter and
    the pass fingers follow from the core."""
    entry = spec.rail
    mirror, source, device = entry["mirror"], entry["source"], entry["pass"]
    return rail.Sizes(
        n=0,
        mirror=rail.Mirror(model=mirror["model"], w=mirror["w"], l=mirror["l"], input=mirror["input"],
                           reference=mirror["reference"], tail=mirror["tail"], sink=mirror["sink"]),
        source=rail.Source(model=source["model"], w=source["w"], l=source["l"], reference=source["reference"],
                           output=0),
        bias=rail.Inverter(l=0.0, wn=0.0, wp=0.0),
        pass_device=rail.Pass(model=device["model"], w=device["w"], l=device["l"],
                              fingers=device["most_fingers"]))


def on_grid(tables, parts):
    """The modelled rail devices sit on the tables' lengths, where the kit's
    threshold is read and not blended."""
    for label, part in (("mirror", parts.mirror), ("source", parts.source), ("pass", parts.pass_device)):
        device = tables.device(part.model)
        if not np.any(np.isclose(device.l, part.l, rtol=0, atol=1e-9)):
            lengths = ", ".join(f"{length:g}" for length in device.l)
            raise SizeError(f"rail.{label}.l = {part.l:g} um is not a length of the {device.name} "
                            f"tables ({lengths})")


def zero_resistor(spec, tables):
    """Fewest equal segments of the feedback resistor type that give the
    Miller zero's resistance at tt 27 C, each within segment_max."""
    fit = tables.resistor(tia.RESISTOR)
    ohm = spec.rail["zero"]["ohm"]
    for segments in range(1, 1000):
        body = (ohm / segments - fit["end"]) * fit["w"] / fit["sheet"]
        if not body >= LENGTH_RANGE[0]:
            break
        if body <= spec.grid["segment_max"]:
            return {"l": snap(body, spec.grid["leg_step"]), "segments": segments}
    raise SizeError(f"rail.zero.ohm: {ohm:g} ohm takes no segments of {LENGTH_RANGE[0]:g} to "
                    f"{spec.grid['segment_max']:g} um")


def supply_ma(spec, operating):
    """Supply current from VDD: both inverters, the rail and the bandgap's budget, mA."""
    return 1e3 * operating.supply + spec.rail["bandgap_ma"]


# ------------------------------------------------------------------------------
# Model figures of one design
# ------------------------------------------------------------------------------

class Evaluation:
    """Model figures of one design, computed once each on demand. The points
    are (corner, temp, IREF scale), each with its bias on the rail."""

    def __init__(self, spec, design, biases):
        self.spec = spec
        self.design = design
        self.biases = biases
        self.cache = {}

    def condition(self, key):
        return self.biases[key].condition

    def response(self, key, code):
        name = ("response", key, code)
        if name not in self.cache:
            condition = self.condition(key)
            frequency = tia.sweep(condition.params["f_mid"])
            zt = tia.transimpedance(condition, self.design, code, frequency, self.spec.allowance,
                                    self.biases[key])
            self.cache[name] = tia.response_figures(frequency, zt, condition.params["f_mid"])
        return self.cache[name]

    def midband(self, key, code):
        name = ("midband", key, code)
        if name not in self.cache:
            condition = self.condition(key)
            zt = tia.transimpedance(condition, self.design, code, np.array([condition.params["f_mid"]]),
                                    self.spec.allowance, self.biases[key])[0]
            self.cache[name] = 20 * math.log10(abs(zt)) if zt.real > 0 else math.nan
        return self.cache[name]

    def figure(self, figure, key, code):
        condition = self.condition(key)
        if figure == "zt_dbohm":
            return self.midband(key, code)
        if figure in ("bw_ghz", "peaking_db"):
            return self.response(key, code)[figure]
        if figure == "in_rms_ua":
            name = ("noise", key, code)
            if name not in self.cache:
                self.cache[name] = 1e6 * tia.input_noise(condition, self.design, code, self.spec.allowance,
                                                         self.biases[key])
            return self.cache[name]
        if figure == "thd_pct":
            name = ("thd", key, code)
            if name not in self.cache:
                try:
                    self.cache[name] = tia.distortion(condition, self.design, code, self.biases[key])
                except (tia.ModelError, TableError, np.linalg.LinAlgError):
                    self.cache[name] = math.nan
            return self.cache[name]
        if figure == "step_min_db":
            levels = [self.midband(key, code) for code in CODES]
            return min(high - low for low, high in zip(levels, levels[1:]))
        if figure == "idd_ma":
            return supply_ma(self.spec, condition.supply)
        raise SizeError(f"no model of {figure}")

    def row_values(self, row):
        figure = FIGURES[row.figure]
        values = []
        for corner in row.corners:
            for temp in row.temps:
                for scale in row.scales:
                    for code in (row.gains or (None,)):
                        point = (corner, temp, code, scale)
                        value = self.figure(figure, (corner, temp, scale), code if code is not None else 3)
                        values.append((point, value))
        return values

    def worst(self, row):
        return row.worst(self.row_values(row))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

class Biases(Mapping):
    """Dark bias of one core at every (corner, temp, IREF scale), each solved
    on first use, so the scaled points cost nothing until a row reads them."""

    def __init__(self, search, core, sizes, points):
        self.search = search
        self.core = core
        self.sizes = sizes
        self.order = tuple(points)
        self.solved = {}

    def __getitem__(self, key):
        if key not in self.solved:
            if key not in self.order:
                raise KeyError(key)
            condition = self.search.condition(self.core, self.sizes, key)
            self.solved[key] = tia.Bias(condition, self.core)
        return self.solved[key]

    def __iter__(self):
        return iter(self.order)

    def __len__(self):
        return len(self.order)

    def solve(self, scale):
        """Every point at one scale, solved now."""
        return [self[key] for key in self.order if key[2] == scale]


@dataclass
class Candidate:
    design: tia.Design
    current: float             # mA from VDD at tt 27 C, the rail and the bandgap's budget included
    step_db: float
    sizes: rail.Sizes = None
    worst: dict = field(default_factory=dict)      # row -> (point, value)
    failed: str = ""

    def shortfall(self, rows):
        """Largest miss of a row's target, as a share of its limit, over the
        rows judged before the first miss."""
        largest = 0.0
        for row in rows:
            if row.name not in self.worst:
                continue
            point, value = self.worst[row.name]
            if value is None or not math.isfinite(value):
                return math.inf
            miss = (value - row.target) if row.upper else (row.target - value)
            largest = max(largest, miss / max(abs(row.bound), 1e-12))
        return largest


def closer(first, second, rows):
    """The candidate with the smaller shortfall; the first on a tie."""
    if first is None:
        return second
    return second if second.shortfall(rows) < first.shortfall(rows) else first


def snap(value, step):
    return round(round(value / step) * step, 6)


def bisect_length(check, step, low=LENGTH_RANGE[0], high=LENGTH_RANGE[1]):
    """Least length on the step grid for which check(length) holds; check must
    turn from False to True as the length grows."""
    low_index, high_index = math.ceil(low / step), math.floor(high / step)
    if not check(high_index * step):
        return None
    if check(low_index * step):
        return snap(low_index * step, step)
    while high_index - low_index > 1:
        middle = (low_index + high_index) // 2
        if check(middle * step):
            high_index = middle
        else:
            low_index = middle
    return snap(high_index * step, step)


def split(length, spec, step):
    """Segments no longer than segment_max, each on the step grid."""
    segments = max(1, math.ceil(length / spec.grid["segment_max"] - 1e-9))
    return segments, snap(length / segments, step)


class Search:
    def __init__(self, spec, log=print):
        self.spec = spec
        self.points = conditions(spec)
        self.reference = ("tt", 27.0, 1.0)
        if self.reference[:2] not in self.points:
            raise SizeError("the rows ask for no tt 27 C point, which the gain map is set at")
        self.log = log

        # rail parts and the point that sizes the pass device
        self.parts = rail_parts(spec)
        device = spec.rail["pass"]
        try:
            typical = open_tables(spec.tables, spec.kit, "tt", 27.0)
            on_grid(typical, self.parts)
            self.zero = zero_resistor(spec, typical)
            self.drop_point = open_condition(spec, device["drop_corner"], float(device["drop_temp"]), typical)
        except TableError as error:
            raise SizeError(str(error)) from None
        self.passes = {}
        self.models = {}
        self.references = {}

    def row_of(self, figure):
        return [row for row in self.spec.rows if FIGURES[row.figure] == figure]

    def cores(self):
        """(tt 27 C supply in mA, L, nfet fingers, pfet fingers, source
        fingers) of every core and bias source that the rail can bias, in
        rising order of current."""
        grid = self.spec.grid
        found = []
        for l, nfet, pfet in itertools.product(grid["l"], grid["nfet_fingers"], grid["pfet_fingers"]):
            if nfet % 4 or pfet % 4:
                raise SizeError(f"{self.spec.path}: finger counts must be multiples of 4, "
                                f"not {nfet} and {pfet}")
            design = self.blank(l, nfet, pfet)
            try:
                self.pass_of(design)
            except (tia.ModelError, TableError) as error:
                self.log(f"  core {nfet}n/{pfet}p L {l:g}: {error}")
                continue
            for output in self.spec.rail["source"]["output"]:
                try:
                    sizes = self.sizes(design, output)
                    if sizes is None:
                        continue
                    operating = self.model(design, sizes, self.reference[:2]).solve(1.0)
                except (tia.ModelError, TableError) as error:
                    self.log(f"  core {nfet}n/{pfet}p L {l:g}, source {output}: {error}")
                    continue
                found.append((supply_ma(self.spec, operating), l, nfet, pfet, output))
        return sorted(found)

    def blank(self, l, nfet, pfet):
        unit = tia.Branch(l=5.0, segments=1, switch_fingers=max(self.spec.grid["switch_fingers"]))
        return tia.Design(l=l, nfet_fingers=nfet, pfet_fingers=pfet, rf3=tia.Branch(l=5.0, segments=1),
                          legs=(unit, unit, unit), replica_cap=self.spec.parts["replica_cap"])

    # --------------------------------------------------------------------------
    # Rail of one core
    # --------------------------------------------------------------------------

    def pass_of(self, core):
        """Pass fingers and drop of a core, at the dark load of the drop point."""
        key = (core.l, core.nfet_fingers, core.pfet_fingers)
        if key not in self.passes:
            device = self.spec.rail["pass"]
            try:
                self.passes[key] = rail.pass_fingers(self.drop_point, core, self.parts, device["drop_mv"] / 1e3,
                                                     device["most_fingers"])
            except TableError as error:
                raise tia.ModelError(f"{rail.where(self.drop_point)}: {error}") from None
        return self.passes[key]

    def sizes(self, core, output):
        """The rail's sizes for a core and a bias source of output fingers, or
        None where the core's fingers do not divide by N. The bias inverter is
        made of the core's own fingers, so the tables read it as drawn."""
        n = self.spec.rail["n"]
        if core.nfet_fingers % n or core.pfet_fingers % n:
            return None
        fingers, _ = self.pass_of(core)
        return replace(self.parts, n=n, source=replace(self.parts.source, output=output),
                       bias=rail.Inverter(l=core.l, wn=core.wn / n, wp=core.wp / n),
                       pass_device=replace(self.parts.pass_device, fingers=fingers))

    def model(self, core, sizes, point):
        """The rail of a core at one corner and temperature, kept for reuse."""
        name = (point, core.l, core.nfet_fingers, core.pfet_fingers, sizes)
        if name not in self.models:
            condition = self.points[point]
            spec_rail = self.spec.rail
            self.models[name] = rail.Model(condition, core, sizes, condition.params["iref_ua"] * 1e-6,
                                           spec_rail["regulating_mv"] / 1e3, spec_rail["regulating_k"],
                                           self.references.setdefault(point, {}))
        return self.models[name]

    def condition(self, core, sizes, key):
        """One point at one IREF scale, with VDDA and the state of the rail."""
        corner, temp, scale = key
        operating = self.model(core, sizes, (corner, temp)).operate(scale)
        condition = self.points[(corner, temp)]
        params = dict(condition.params, iref_ua=1e6 * operating.iref)
        return replace(condition, vdda=operating.vdda, rail=operating.state, params=params, supply=operating)

    def railed(self, core, sizes, scales):
        """Every point at each IREF scale."""
        return {(*point, scale): self.condition(core, sizes, (*point, scale))
                for point in self.points for scale in scales}

    def biases(self, core, sizes):
        keys = [(*point, scale) for point in self.points for scale in self.spec.scales]
        return Biases(self, core, sizes, keys)

    def evaluation(self, design, biases):
        return Evaluation(self.spec, design, biases)

    def sizing(self, candidate, entries=(), extra=None):
        rail_entry = rail_section(self.spec, candidate.sizes, self.zero)
        return sizing_of(self.spec, candidate.design, rail_entry, list(entries), extra or {})

    # --------------------------------------------------------------------------
    # One core
    # --------------------------------------------------------------------------

    def feedback(self, core, biases, step_db):
        """R_F3, legs, switches and feedback capacitors for one core and gain map."""
        spec = self.spec
        grid = spec.grid
        zt_rows = self.row_of("zt_dbohm")

        # R_F3: the least length that holds every transimpedance row
        def holds_zt(length):
            segments, l = split(length, spec, grid["rf3_step"])
            design = replace(core, rf3=tia.Branch(l=l, segments=segments))
            evaluation = self.evaluation(design, biases)
            return all(row.holds(evaluation.worst(row)[1]) for row in zt_rows)

        if zt_rows:
            length = bisect_length(holds_zt, grid["rf3_step"])
            if length is None:
                return None, "zt_high: no R_F3 length reaches the transimpedance"
        else:
            length = 10.0
        segments, l = split(length, spec, grid["rf3_step"])
        design = replace(core, rf3=tia.Branch(l=l, segments=segments))

        # legs for equal steps at tt 27 C
        top = self.evaluation(design, biases).midband(self.reference, 3)
        legs = list(design.legs)
        for index in range(tia.LEG_COUNT):
            code = 2 - index
            target = top - (3 - code) * step_db
            fingers = max(grid["switch_fingers"])
            for _ in range(2):
                leg = self.solve_leg(design, biases, legs, index, code, target, fingers)
                if leg is None:
                    return None, f"gain_step: leg {index + 1} cannot reach {target:.2f} dBohm"
                fingers = self.switch_fingers(biases, leg)
            legs[index] = self.solve_leg(design, biases, legs, index, code, target, fingers)
            if legs[index] is None:
                return None, f"gain_step: leg {index + 1} cannot reach {target:.2f} dBohm"
            design = replace(design, legs=tuple(legs))

        # feedback capacitors, the smallest that holds the peaking at each code
        peaking_rows = self.row_of("peaking_db")
        for code in (3, 2, 1, 0):
            best = None
            for side in sorted(grid["cf_side"]):
                trial = self.with_cf(design, code, side)
                evaluation = self.evaluation(trial, biases)
                values = [(point, value) for row in peaking_rows
                          for point, value in evaluation.row_values(row) if point[2] in (code, None)]
                worst = max((value for _, value in values), default=0.0)
                if best is None or worst < best[0]:
                    best = (worst, side)
                if all(row.holds(value) for row in peaking_rows for _, value in values):
                    best = (worst, side)
                    break
            design = self.with_cf(design, code, best[1])
        return design, ""

    def with_cf(self, design, code, side):
        if code == 3:
            return replace(design, rf3=replace(design.rf3, cf=side))
        legs = list(design.legs)
        legs[2 - code] = replace(legs[2 - code], cf=side)
        return replace(design, legs=tuple(legs))

    def solve_leg(self, design, biases, legs, index, code, target, fingers):
        grid = self.spec.grid

        def reaches(length):
            segments, l = split(length, self.spec, grid["leg_step"])
            trial = list(legs)
            trial[index] = tia.Branch(l=l, segments=segments, switch_fingers=fingers)
            level = self.evaluation(replace(design, legs=tuple(trial)), biases).midband(self.reference, code)
            return math.isfinite(level) and level >= target

        length = bisect_length(reaches, grid["leg_step"])
        if length is None:
            return None
        # the nearer of the two grid lengths around the target
        below = snap(length - grid["leg_step"], grid["leg_step"])
        choices = [length] if below < LENGTH_RANGE[0] else [below, length]
        best = None
        for choice in choices:
            segments, l = split(choice, self.spec, grid["leg_step"])
            trial = list(legs)
            trial[index] = tia.Branch(l=l, segments=segments, switch_fingers=fingers)
            level = self.evaluation(replace(design, legs=tuple(trial)), biases).midband(self.reference, code)
            if math.isfinite(level) and (best is None or abs(level - target) < best[0]):
                best = (abs(level - target), trial[index])
        return best[1] if best else None

    def switch_fingers(self, biases, leg):
        """Fewest fingers whose on-resistance stays within the share at every corner."""
        grid = self.spec.grid
        for fingers in sorted(grid["switch_fingers"]):
            worst = 0.0
            for bias in (biases[key] for key in biases if key[2] == 1.0):
                resistance = tia.branch_resistance(bias.condition.tables, leg)
                worst = max(worst, 1 / bias.switch(fingers)[0] / resistance)
            if worst <= grid["switch_share"]:
                return fingers
        return max(grid["switch_fingers"])

    def judge(self, candidate, biases):
        """Every row at its worst corner; distortion, the slowest, last."""
        evaluation = self.evaluation(candidate.design, biases)
        order = sorted(self.spec.rows, key=lambda row: FIGURES[row.figure] == "thd_pct")
        for row in order:
            candidate.worst[row.name] = evaluation.worst(row)
            point, value = candidate.worst[row.name]
            if not row.holds(value):
                candidate.failed = f"{row.name}: {value:.4g} {row.unit} at {describe(point)}"
                return False
        return True

    def run(self):
        """Feasible candidates in rising order of tt 27 C current, at most the
        grid's count, and the closest miss."""
        feasible, closest = [], None
        for current, l, nfet, pfet, output in self.cores():
            core = self.blank(l, nfet, pfet)
            name = f"core {nfet}n/{pfet}p L {l:g}, source {output}"
            try:
                sizes = self.sizes(core, output)
                biases = self.biases(core, sizes)
                biases.solve(1.0)
            except (tia.ModelError, TableError) as error:
                self.log(f"  {name}: {error}")
                continue
            for step_db in self.spec.grid["gain_step_db"]:
                try:
                    design, reason = self.feedback(core, biases, step_db)
                except (tia.ModelError, TableError) as error:
                    design, reason = None, str(error)
                candidate = Candidate(design=design, current=current, step_db=step_db, sizes=sizes)
                if design is None:
                    candidate.failed = reason
                else:
                    try:
                        if self.judge(candidate, biases):
                            feasible.append(candidate)
                    except (tia.ModelError, TableError) as error:
                        candidate.failed = str(error)
                self.log(f"  {name}, {current:.3f} mA, steps {step_db:g} dB: "
                         f"{candidate.failed or 'meets every row'}")
                if design is not None:
                    closest = closer(closest, candidate, self.spec.rows)
                if design is not None and not candidate.failed:
                    break
            if len(feasible) >= self.spec.grid["candidates"]:
                break
        return feasible, closest


def describe(point):
    corner, temp, code, scale = point
    text = f"{corner} {temp:g} C"
    if code is not None:
        text += f" code {code}"
    return text if scale == 1.0 else f"{text}, IREF {scale:g} x law"


# ------------------------------------------------------------------------------
# ngspice check of a candidate
# ------------------------------------------------------------------------------

def check_runs(spec, candidate):
    """One bench run at the worst point of each modelled row, and at every
    point of each row that only the check judges, shared where they meet."""
    runs = {}
    for row in spec.rows:
        if row.bench not in BENCHES:
            continue
        point, _ = candidate.worst[row.name]
        corner, temp, code, scale = point
        key = (row.bench, corner, temp, code, scale)
        runs.setdefault(key, []).append(row)
    for row in spec.simulated:
        for corner, temp, code, scale in itertools.product(row.corners, row.temps, row.gains or (None,),
                                                           row.scales):
            runs.setdefault((row.bench, corner, temp, code, scale), []).append(row)
    return runs


def check_netlist(spec, sizing, design):
    """The three cells of the block, tia_core with the wiring allowance that
    the model carries."""
    core = with_allowance(render_tia_core(sizing), spec.allowance, design)
    return "\n".join((core, render_tia_rail(sizing), render_tia(sizing)))


def bench_params(code, scale):
    """Parameters of one check run beyond the corner's own."""
    return {"gain": code if code is not None else 3, "iref_k": scale}


def with_allowance(netlist, allowance, design):
    """The schematic with the wiring allowance inside tia_core: capacitors,
    and a resistor between each input and its inverter's gates."""
    lines = ["* wiring allowance of the sizing"]
    inverters = {"IN": ("xmn", "xmp"), "INR": ("xmnr", "xmpr")}
    text = netlist
    for tag, source, output, leg in (("", "IN", "OUTN", "LEG"), ("r", "INR", "OUTP", "RLEG")):
        lines += [f"cwin{tag} {source} VSS {allowance.input(design)!r}",
                  f"cwout{tag} {output} VSS {allowance.output(design)!r}",
                  f"cwacross{tag} {source} {output} {allowance.c_across!r}"]
        for index in range(1, tia.LEG_COUNT + 1):
            lines += [f"cwleg{index}{tag} {leg}{index} VSS {allowance.c_leg!r}",
                      f"cwlegout{index}{tag} {leg}{index} {output} {allowance.c_leg_out!r}"]
        if allowance.r_gate:
            lines.append(f"rwgate{tag} {source} GATE{tag} {allowance.gate(design)!r}")
            for name in inverters[source]:
                pattern = re.compile(rf"^({name}\s+\S+\s+){source}(\s)", re.M)
                text, count = pattern.subn(rf"\g<1>GATE{tag}\g<2>", text)
                if count != 1:
                    raise SizeError(f"the rendered schematic has no single inverter {name}")
    if text.count(".ends tia_core") != 1:
        raise SizeError("the rendered schematic has no single '.ends tia_core'")
    return text.replace(".ends tia_core", "\n".join(lines) + "\n\n.ends tia_core")


def simulate_candidate(search, candidate, folder, jobs):
    """Each row's figure in ngspice at its worst point, on the schematic of
    the block with the wiring allowance that the model carries."""
    spec = search.spec
    netlist = check_netlist(spec, search.sizing(candidate), candidate.design)
    runs = check_runs(spec, candidate)
    root = Path.cwd()

    def one(item):
        (bench, corner, temp, code, scale), _ = item
        entry = spec.corners[corner]
        extra = bench_params(code, scale)
        text = simulate.deck(spec.kit, corner, temp, entry["vdd"], entry["params"], netlist,
                             root / BENCHES[bench], extra)
        name = f"{bench}_{corner}_{temp:g}_{extra['gain']}_{scale:g}"
        return simulate.run(text, Path(folder) / name)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, runs.items()))
    checks = []
    for ((bench, corner, temp, code, scale), rows), figures in zip(runs.items(), results):
        for row in rows:
            name = row.figure.split(".")[1]
            value = figures.get(name, math.nan)
            model = candidate.worst.get(row.name)
            checks.append({"row": row.name, "corner": corner, "temp": temp, "gain": code, "iref_k": scale,
                           "model": round(model[1], 4) if model else None,
                           "ngspice": round(value, 4) if math.isfinite(value) else None,
                           "holds": row.holds(value)})
    return checks


# ------------------------------------------------------------------------------
# Predictions and output
# ------------------------------------------------------------------------------

def predictions(search, candidate, biases):
    """Figures of every corner, temperature and gain code with the law's IREF."""
    evaluation = search.evaluation(candidate.design, biases)
    entries = []
    for corner, temp in search.points:
        key = (corner, temp, 1.0)
        condition = biases[key].condition
        for code in CODES:
            figures = evaluation.response(key, code)
            entries.append({
                "corner": corner, "temp": temp, "gain": code,
                "zt_dbohm": round(figures["zt_dbohm"], 3),
                "bw_ghz": round(figures["bw_ghz"], 4),
                "peaking_db": round(figures["peaking_db"], 3),
                "in_rms_ua": round(evaluation.figure("in_rms_ua", key, code), 4),
                "thd_pct": round(evaluation.figure("thd_pct", key, code), 3) if code == 0 else None,
                "idd_ma": round(evaluation.figure("idd_ma", key, code), 4),
                "v_y": round(condition.supply.v_y, 4),
                "vdda": round(condition.vdda, 4),
                "headroom_mv": round(1e3 * condition.supply.headroom, 1),
                "rail": condition.rail,
                "trip_v": round(biases[key].volts, 4),
                "iref_ua": round(condition.params["iref_ua"], 3),
            })
    return entries


def halved_length(tables, l, step):
    """Segment length on the step grid with half the resistance of one l um
    long, heads included, at the tables' corner. Halving the length alone
    leaves the heads whole and gives about 0.55 of the resistance."""
    sheet, end = tables.sheet(tia.RESISTOR)
    width = tables.resistor(tia.RESISTOR)["w"]
    length = snap((tables.resistance(tia.RESISTOR, l) / 2 - end) * width / sheet, step)
    if length < LENGTH_RANGE[0]:
        raise SizeError(f"R_F3 of {l:g} um has no half on the {step:g} um grid above {LENGTH_RANGE[0]:g} um")
    return length


def fault_entry(row, evaluation, design_entry):
    """A fault's sizes, its row's value at every corner and temperature (the
    worst gain code where the row has several) and the worst of them."""
    values = evaluation.row_values(row)
    points = {}
    for corner, temp in dict.fromkeys((point[0], point[1]) for point, _ in values):
        _, value = row.worst([(point, value) for point, value in values if point[:2] == (corner, temp)])
        points[f"{corner} {temp:g} C"] = round(value, 4)
    point, value = row.worst(values)
    return {**design_entry, "row": row.name, "limit": row.bound,
            "worst": {"point": describe(point), "value": round(value, 4)},
            "caught": not row.holds(value, row.bound), "points": points}


def planted_faults(search, candidate, biases):
    """Model figures of the two faults planted in the sizing output: R_F3 at
    half its resistance against zt_high, and both core devices at half their
    width against bw. Half the width is modelled as half the fingers, with
    the rail sized for the whole core, as the patched layout draws it."""
    design = candidate.design
    entries = {}
    rows = {row.name: row for row in search.spec.rows}

    if "zt_high" in rows:
        tables = biases[search.reference].condition.tables
        rf3 = design.rf3
        l = halved_length(tables, rf3.l, search.spec.grid["rf3_step"])
        halved = replace(design, rf3=replace(rf3, l=l))
        entries["rf_halved"] = fault_entry(rows["zt_high"], search.evaluation(halved, biases),
                                           {"rf3_l": l, "rf3_segments": rf3.segments})

    if "bw" in rows:
        if design.nfet_fingers % 2 or design.pfet_fingers % 2:
            raise SizeError("the width-halved core needs even finger counts")
        narrow = replace(design, nfet_fingers=design.nfet_fingers // 2, pfet_fingers=design.pfet_fingers // 2)
        keys = [key for key in biases if key[2] == 1.0]
        narrow_biases = Biases(search, narrow, candidate.sizes, keys)
        entries["input_width_halved"] = fault_entry(rows["bw"], search.evaluation(narrow, narrow_biases),
                                                    {"core_w": tia.CORE_FINGER / 2})
    return entries


def rail_states(search, candidate):
    """The rail at every corner and temperature, for the law's IREF and each
    scale that a row or the rail's spec names."""
    entries = []
    railed = search.railed(candidate.design, candidate.sizes, search.spec.reported)
    for (corner, temp, scale), condition in railed.items():
        operating = condition.supply
        entries.append({
            "corner": corner, "temp": temp, "iref_k": scale,
            "iref_ua": round(1e6 * operating.iref, 3),
            "v_y": round(operating.v_y, 4),
            "vdda": round(operating.vdda, 4),
            "headroom_mv": round(1e3 * operating.headroom, 1),
            "rail": operating.state,
            "inverter_ma": round(1e3 * operating.inverter, 4),
            "idd_ma": round(supply_ma(search.spec, operating), 4),
        })
    return entries


def ordered(value, keys):
    """A spec table in the order of its key map, its sizes as floats."""
    result = {}
    for key, kind in keys.items():
        if isinstance(kind, dict):
            result[key] = ordered(value[key], kind)
        else:
            result[key] = float(value[key]) if kind == "number" else value[key]
    return result


def rail_section(spec, sizes, zero):
    """The rail's sizes as the schematic of tia_rail takes them."""
    entry = spec.rail
    mirror, source, device, bias = sizes.mirror, sizes.source, sizes.pass_device, sizes.bias
    return {
        "n": sizes.n,
        "mirror": {"model": mirror.model, "w": mirror.w, "l": mirror.l, "input": mirror.input,
                   "reference": mirror.reference, "tail": mirror.tail, "sink": mirror.sink},
        "source": {"model": source.model, "w": source.w, "l": source.l, "reference": source.reference,
                   "output": source.output},
        "bias": {"nfet": {"w": tia.CORE_FINGER, "l": bias.l, "fingers": round(bias.wn / tia.CORE_FINGER)},
                 "pfet": {"w": tia.CORE_FINGER, "l": bias.l, "fingers": round(bias.wp / tia.CORE_FINGER)}},
        "filter": ordered(entry["filter"], RAIL_KEYS["filter"]),
        "pair": ordered(entry["pair"], DEVICE),
        "load": ordered(entry["load"], DEVICE),
        "stage2": ordered(entry["stage2"], DEVICE),
        "miller": ordered(entry["miller"], RAIL_KEYS["miller"]),
        "zero": dict(zero),
        "keeper": ordered(entry["keeper"], RAIL_KEYS["keeper"]),
        "pass": {"model": device.model, "w": device.w, "l": device.l, "fingers": device.fingers},
        "decoupling": ordered(entry["decoupling"], RAIL_KEYS["decoupling"]),
    }


def sizing_of(spec, design, rail_entry, entries, extra):
    parts = spec.parts

    def branch(item, leg):
        entry = {"l": item.l, "segments": item.segments}
        if leg:
            entry["switch_fingers"] = item.switch_fingers
        if item.cf:
            entry["cf"] = {"w": item.cf, "l": item.cf}
        return entry

    sizing = {
        "generator": f"{GENERATOR} from {spec.path.as_posix()}",
        "core": {
            "nfet": {"model": f"{tia.PREFIX}{tia.NFET}", "w": tia.CORE_FINGER, "l": design.l,
                     "fingers": design.nfet_fingers},
            "pfet": {"model": f"{tia.PREFIX}{tia.PFET}", "w": tia.CORE_FINGER, "l": design.l,
                     "fingers": design.pfet_fingers},
        },
        "feedback": {
            "model": parts["resistor"],
            "w": parts["resistor_w"],
            "cf_model": parts["capacitor"],
            "rf3": branch(design.rf3, False),
            "legs": [branch(leg, True) for leg in design.legs],
        },
        "switch": {"model": parts["switch"], "w": tia.SWITCH_FINGER, "l": tia.SWITCH_L},
        "decoder": {"nfet": {"w": parts["decoder_nfet_w"], "l": parts["decoder_l"]},
                    "pfet": {"w": parts["decoder_pfet_w"], "l": parts["decoder_l"]}},
        "replica_cap": {"model": parts["capacitor"], "w": design.replica_cap, "l": design.replica_cap},
        "rail": rail_entry,
    }
    sizing.update(extra)
    if entries:
        sizing["predictions"] = entries
    return sizing


def size(spec, jobs=None, work=None, log=print):
    """Sizes the core and its rail; returns the sizing dictionary. Nothing is written here."""
    search = Search(spec, log)
    for name, reason in spec.unmodelled.items():
        log(f"  row {name}: judged in the ngspice check alone, {reason}")
    feasible, closest = search.run()
    if not feasible:
        if closest is None:
            raise SizeError("no core of the grid has a trip point inside the tables")
        raise SizeError(f"infeasible: best candidate misses {closest.failed}")

    jobs = jobs or len(os.sched_getaffinity(0))
    own = work is None
    work = Path(work or tempfile.mkdtemp(prefix="wenrix-size-"))
    chosen, checks = None, []
    try:
        for index, candidate in enumerate(feasible):
            checks = simulate_candidate(search, candidate, work / f"candidate{index}", jobs)
            missed = [check for check in checks if not check["holds"]]
            log(f"  ngspice check of candidate {index}: "
                + ("every row holds" if not missed else
                   "; ".join(f"{check['row']} {check['ngspice']} at "
                             f"{describe((check['corner'], check['temp'], check['gain'], check['iref_k']))}"
                             for check in missed)))
            if not missed:
                chosen = candidate
                break
    finally:
        if own:
            shutil.rmtree(work, ignore_errors=True)
    if chosen is None:
        raise SizeError(f"infeasible: every candidate missed a row in ngspice, the last "
                        f"{missed[0]['row']} at {missed[0]['ngspice']}")

    biases = search.biases(chosen.design, chosen.sizes)
    entries = predictions(search, chosen, biases)
    reference = biases[search.reference]
    estimate, b2, b3 = tia.personick_noise(reference.condition, chosen.design, 3, spec.allowance, reference)
    _, drop = search.pass_of(chosen.design)
    extra = {
        "spec": spec.path.as_posix(),
        "gain_step_db": chosen.step_db,
        "current_tt27_ma": round(chosen.current, 4),
        "pass_drop_mv": round(1e3 * drop, 2),
        "worst": {name: {"point": describe(point), "value": round(value, 4)}
                  for name, (point, value) in chosen.worst.items()},
        "personick": {"in_rms_ua": round(estimate * 1e6, 4), "b2": round(b2, 4), "b3": round(b3, 4)},
        "check": checks,
        "rail_states": rail_states(search, chosen),
        "faults": planted_faults(search, chosen, biases),
    }
    return search.sizing(chosen, entries, extra)


def dumps(sizing):
    """JSON with one line for each prediction and check entry."""
    lines = ["{"]
    items = list(sizing.items())
    for position, (key, value) in enumerate(items):
        comma = "," if position < len(items) - 1 else ""
        if key in ("predictions", "check", "rail_states") and isinstance(value, list):
            entries = [f"  {json.dumps(entry)}" for entry in value]
            lines.append(f" {json.dumps(key)}: [")
            lines += [entry + ("," if index < len(entries) - 1 else "") for index, entry in enumerate(entries)]
            lines.append(f" ]{comma}")
        else:
            text = json.dumps(value, indent=1).replace("\n", "\n ")
            lines.append(f" {json.dumps(key)}: {text}{comma}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(sizing, path):
    write_atomic(path, dumps(sizing))


def report(sizing, log=print):
    """The chosen sizes, the gain map, the rail and the predictions, as short tables."""
    core = sizing["core"]
    feedback = sizing["feedback"]
    log(f"core: nfet {core['nfet']['fingers']} x {core['nfet']['w']:g}/{core['nfet']['l']:g} um, "
        f"pfet {core['pfet']['fingers']} x {core['pfet']['w']:g}/{core['pfet']['l']:g} um, "
        f"{sizing['current_tt27_ma']:.3f} mA from VDD at tt 27 C")
    rf3 = feedback["rf3"]
    log(f"R_F3: {rf3['segments']} x {rf3['l']:g} um, C_F {rf3.get('cf', {}).get('w', 0):g} um")
    for index, leg in enumerate(feedback["legs"], 1):
        log(f"leg {index}: {leg['segments']} x {leg['l']:g} um, switch {leg['switch_fingers']} fingers, "
            f"C_F {leg.get('cf', {}).get('w', 0):g} um")

    # rail
    entry = sizing["rail"]
    bias, device, zero = entry["bias"], entry["pass"], entry["zero"]
    log(f"rail: N {entry['n']}, bias inverter {bias['nfet']['fingers']} + {bias['pfet']['fingers']} fingers, "
        f"source {entry['source']['reference']} : {entry['source']['output']} fingers, "
        f"pass {device['fingers']} x {device['w']:g}/{device['l']:g} um ({sizing['pass_drop_mv']:g} mV "
        f"with the gate at VSS), zero resistor {zero['segments']} x {zero['l']:g} um")
    log(f"{'corner':<6} {'C':>5} {'IREF':>4} {'V_Y':>6} {'VDDA':>6} {'VDD-V_Y':>7} {'idd mA':>7} rail")
    for state in sizing["rail_states"]:
        log(f"{state['corner']:<6} {state['temp']:>5g} {state['iref_k']:>4g} {state['v_y']:>6.4f} "
            f"{state['vdda']:>6.4f} {state['headroom_mv']:>7.1f} {state['idd_ma']:>7.3f} {state['rail']}")

    log(f"{'corner':<6} {'C':>5} {'code':>4} {'Z_T dBohm':>9} {'BW GHz':>7} {'peak dB':>7} "
        f"{'noise uA':>8} {'THD %':>6} {'idd mA':>7} {'VDDA':>6} rail")
    for entry in sizing["predictions"]:
        thd = "" if entry["thd_pct"] is None else f"{entry['thd_pct']:.2f}"
        log(f"{entry['corner']:<6} {entry['temp']:>5g} {entry['gain']:>4} {entry['zt_dbohm']:>9.2f} "
            f"{entry['bw_ghz']:>7.3f} {entry['peaking_db']:>7.3f} {entry['in_rms_ua']:>8.4f} {thd:>6} "
            f"{entry['idd_ma']:>7.3f} {entry['vdda']:>6.4f} {entry['rail']}")
    personick = sizing["personick"]
    log(f"Personick at tt 27 C, code 3: {personick['in_rms_ua']:.4f} uA rms "
        f"(b2 {personick['b2']:.3f}, b3 {personick['b3']:.3f}, both taken to f_noise)")
    for name, fault in sizing.get("faults", {}).items():
        log(f"fault {name}: {fault['row']} {fault['worst']['value']:g} at {fault['worst']['point']} "
            f"(limit {fault['limit']:g}), {'caught' if fault['caught'] else 'not caught'} in the model")
    for check in sizing["check"]:
        point = describe((check["corner"], check["temp"], check["gain"], check["iref_k"]))
        model = "none" if check["model"] is None else check["model"]
        log(f"ngspice {check['row']:<10} {point}: model {model}, ngspice {check['ngspice']}")
