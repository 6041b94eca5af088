# ==============================================================================
# wenrix/tables.py        device table reader and lookups
# ==============================================================================

import json
import math
import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

MOS_DEVICES  = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
RESISTORS    = ("res_high_po", "res_xhigh_po")
PNP          = "pnp_05v5"
MIM          = "cap_mim_m3_1"
KIT_PREFIX   = "sky130_fd_pr__"

QUANTITIES   = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd")
LOGARITHMIC  = ("id", "gm", "gds", "gmb")
LOG_MASK     = np.array([quantity in LOGARITHMIC for quantity in QUANTITIES])
FINGER_KEYS  = ("ad", "as", "pd", "ps")

# Grid values closer than this to an edge count as on the grid.
EDGE = 1e-9


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# File names
# ------------------------------------------------------------------------------

def temp_token(temp):
    if float(temp) != round(float(temp)):
        raise TableError(f"table temperatures are whole degrees, not {temp}")
    degrees = int(round(float(temp)))
    return f"m{-degrees}" if degrees < 0 else str(degrees)


def table_name(kit, corner, temp):
    return f"{kit}_{corner}_{temp_token(temp)}.npz"


def open_tables(folder, kit, corner, temp):
    path = Path(folder) / table_name(kit, corner, temp)
    if not path.exists():
        command = f"wenrix lut --kit {kit} --corner {corner} --temp {float(temp):g}"
        raise TableError(f"{path}: table is missing; run `{command}` to build it")
    tables = load(path)

    stored = (tables.kit, tables.corner, tables.temp)
    if stored != (kit, corner, float(temp)):
        raise TableError(f"{path}: holds kit {tables.kit}, corner {tables.corner}, {tables.temp:g} C "
                         f"instead of {kit}, {corner}, {float(temp):g} C")
    return tables


# ------------------------------------------------------------------------------
# Loading and checking
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: table is missing; run `wenrix lut` to build it")

    # Every member is read here, so a damaged archive fails now and not at a lookup.
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table file ({error})") from None

    return Tables(path, Reader(path, arrays))


class Reader:
    def __init__(self, path, arrays):
        self.path = path
        self.arrays = arrays

    def fail(self, key, problem):
        raise TableError(f"{self.path}: key '{key}' {problem}")

    def array(self, key, shape=None):
        if key not in self.arrays:
            self.fail(key, "is missing")
        value = self.arrays[key]
        if value.dtype.kind not in "fiu":
            self.fail(key, f"must be numeric, not {value.dtype}")
        if shape is not None and value.shape != tuple(shape):
            self.fail(key, f"has shape {value.shape}, expected {tuple(shape)}")
        if not np.all(np.isfinite(value)):
            self.fail(key, "holds values that are not finite")
        return value.astype(float)

    def scalar(self, key):
        return float(self.array(key, ()))

    def axis(self, key, positive=False):
        value = self.array(key)
        if value.ndim != 1 or value.size == 0:
            self.fail(key, f"must be a non-empty 1-D axis, not shape {value.shape}")
        if np.any(np.diff(value) <= 0):
            self.fail(key, "must be strictly increasing")
        if positive and value[0] <= 0:
            self.fail(key, "must be positive")
        return value

    def text(self, key):
        if key not in self.arrays:
            self.fail(key, "is missing")
        value = self.arrays[key]
        if value.dtype.kind != "U" or value.shape != ():
            self.fail(key, f"must be a 0-d text array, not {value.dtype} {value.shape}")
        return str(value[()])

    def json(self, key):
        try:
            return json.loads(self.text(key))
        except json.JSONDecodeError as error:
            self.fail(key, f"is not JSON text ({error})")


# ------------------------------------------------------------------------------
# Grid location
# ------------------------------------------------------------------------------

# Lookups are multilinear in V_GS, V_DS and V_SB and linear in log L. Currents,
# conductances and S_id are blended in their logarithm where all surrounding grid
# values are positive, because they grow exponentially in weak inversion.
# Pfet axes and currents are magnitudes (V_SG, V_SD, V_BS).

def locate(axis, value, label, owner):
    """Index and fraction of value on an increasing axis; outside is an error."""
    span = max(abs(axis[0]), abs(axis[-1]), 1.0) * EDGE
    if not (axis[0] - span <= value <= axis[-1] + span):
        raise TableError(f"{owner}: {label} = {value:g} is outside the table's "
                         f"{axis[0]:g} .. {axis[-1]:g}")
    if axis.size == 1:
        return 0, 0.0
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), axis.size - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(fraction, 0.0), 1.0)


def corners(array, positions):
    """The block of grid values around a point and the weight of each value."""
    first = array.ndim - len(positions)
    window = [slice(None)] * first
    weights = np.ones(())
    for axis, (index, fraction) in enumerate(positions, start=first):
        if array.shape[axis] == 1:
            window.append(slice(0, 1))
            weights = np.multiply.outer(weights, [1.0])
        else:
            window.append(slice(index, index + 2))
            weights = np.multiply.outer(weights, [1.0 - fraction, fraction])
    return array[tuple(window)], weights


def interpolate(array, positions, logarithmic):
    """Multilinear value from (index, fraction) pairs, one pair per axis."""
    block, weights = corners(array, positions)
    return float(blend(block, weights, logarithmic))


# ------------------------------------------------------------------------------
# Operating point result
# ------------------------------------------------------------------------------

class Point(dict):
    """Figures of one bias point; a figure the table cannot give explains why.

    Keys: l, vgs, vds, vsb, w (um, V); id, gm, gds, gmb (A, S); cgg, cgs, cgd,
    cdg, cdd (F); sid (A^2/Hz); gm_id (S/A), ft (Hz), gamma, gain."""

    def __init__(self, figures, missing):
        super().__init__(figures)
        self.missing = missing

    def __missing__(self, key):
        if key in self.missing:
            raise TableError(self.missing[key])
        raise KeyError(key)


# ------------------------------------------------------------------------------
# MOS device
# ------------------------------------------------------------------------------

def blend(block, weights, logarithmic):
    """Weighted sums over the trailing corner axes, in log where all are positive."""
    count = weights.size
    flat = block.reshape(*block.shape[:block.ndim - weights.ndim], count)
    weights = weights.reshape(count)
    linear = flat @ weights
    positive = np.all(flat > 0, axis=-1) & logarithmic
    logged = np.exp(np.log(np.where(flat > 0, flat, 1.0)) @ weights)
    return np.where(positive, logged, linear)


class Device:
    def __init__(self, reader, name, temp):
        self.name = name
        self.temp = temp
        self.l    = reader.axis(f"{name}/l", positive=True)
        self.vsb  = reader.axis(f"{name}/vsb")
        self.vgs  = reader.axis(f"{name}/vgs")
        self.vds  = reader.axis(f"{name}/vds")
        self.w    = reader.scalar(f"{name}/w")
        if self.w <= 0:
            reader.fail(f"{name}/w", "must be positive")

        self.finger = reader.json(f"{name}/finger")
        if not isinstance(self.finger, dict) or any(
                not isinstance(self.finger.get(key), (int, float)) for key in FINGER_KEYS):
            reader.fail(f"{name}/finger", f"must give numbers for {', '.join(FINGER_KEYS)}")

        shape = (self.l.size, self.vsb.size, self.vgs.size, self.vds.size)
        self.values = np.stack([reader.array(f"{name}/{quantity}", shape) for quantity in QUANTITIES])

        self.noise_vgs = reader.axis(f"{name}/noise_vgs")
        self.noise_vds = reader.axis(f"{name}/noise_vds")
        noise_shape = (self.l.size, self.vsb.size, self.noise_vgs.size, self.noise_vds.size)
        self.sid = reader.array(f"{name}/sid", noise_shape)

        self.log_l = np.log(self.l)

    def __repr__(self):
        return f"Device({self.name}, L {self.l[0]:g}..{self.l[-1]:g} um, finger w {self.w:g} um)"

    def scale(self, w):
        if w is None:
            return 1.0
        if not w > 0:
            raise TableError(f"{self.name}: width must be positive, not {w}")
        return w / self.w

    def place(self, l, vsb):
        if not l > 0:
            raise TableError(f"{self.name}: L must be positive, not {l}")
        locate(self.l, l, "L", self.name)
        return [locate(self.log_l, math.log(l), "log L", self.name),
                locate(self.vsb, vsb, "V_SB", self.name)]

    def quantities(self, l, vgs, vds, vsb):
        positions = self.place(l, vsb) + [locate(self.vgs, vgs, "V_GS", self.name),
                                          locate(self.vds, vds, "V_DS", self.name)]
        block, weights = corners(self.values, positions)
        return dict(zip(QUANTITIES, blend(block, weights, LOG_MASK).tolist()))

    def point(self, l, vgs, vds, vsb=0.0, w=None):
        """Every figure at one bias; w is the total width in um (default one table finger).

        Off-grid lengths are interpolated, but the kit's threshold bends with L
        (I_D up to 22 % and gds up to 29 % off between the grid lengths of
        nfet_01v8), so sizing should keep to the grid lengths."""
        scale = self.scale(w)
        figures = {"l": l, "vgs": vgs, "vds": vds, "vsb": vsb, "w": self.w * scale}
        for quantity, value in self.quantities(l, vgs, vds, vsb).items():
            figures[quantity] = value * scale

        # derived figures
        gm, current = figures["gm"], figures["id"]
        figures["gm_id"] = gm / current if current > 0 else math.nan
        figures["ft"]    = gm / (2 * math.pi * figures["cgg"]) if figures["cgg"] > 0 else math.nan
        figures["gain"]  = gm / figures["gds"] if figures["gds"] > 0 else math.nan

        # noise on its own sub-grid
        missing = {}
        try:
            noise = self.place(l, vsb) + [locate(self.noise_vgs, vgs, "V_GS (noise grid)", self.name),
                                          locate(self.noise_vds, vds, "V_DS (noise grid)", self.name)]
        except TableError as error:
            missing = {"sid": str(error), "gamma": str(error)}
        else:
            figures["sid"]   = interpolate(self.sid, noise, True) * scale
            kelvin           = self.temp + KELVIN
            figures["gamma"] = figures["sid"] / (4 * BOLTZMANN * kelvin * gm) if gm > 0 else math.nan
        return Point(figures, missing)

    def gm_id_curve(self, l, vds, vsb):
        """gm/ID at every grid V_GS for one L, V_DS and V_SB."""
        positions = self.place(l, vsb) + [locate(self.vds, vds, "V_DS", self.name)]
        chosen = self.values[[QUANTITIES.index("gm"), QUANTITIES.index("id")]]
        block, weights = corners(np.moveaxis(chosen, 3, 1), positions)
        gm, current = blend(block, weights, True)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(current > 0, gm / current, np.nan)

    def by_gm_id(self, gm_id, l, vds, vsb=0.0, w=None):
        """The bias of a given gm/ID at the highest V_GS that reaches it."""
        curve = self.gm_id_curve(l, vds, vsb)
        where = f"{self.name} at L = {l:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V"
        if not np.any(np.isfinite(curve)):
            raise TableError(f"{where}: the table holds no positive current")

        # Short pfets flatten their subthreshold slope and cross a given gm/ID
        # more than once; the crossing at the highest V_GS has the most current.
        step = next((index for index in reversed(range(curve.size - 1))
                     if curve[index] >= gm_id >= curve[index + 1]), None)
        if step is None:
            raise TableError(f"{where}: gm/ID = {gm_id:g} S/A is out of reach, the table spans "
                             f"{np.nanmin(curve):.3g} .. {np.nanmax(curve):.3g} S/A")
        low, high = self.vgs[step], self.vgs[step + 1]

        def excess(vgs):
            quantities = self.quantities(l, vgs, vds, vsb)
            return quantities["gm"] / quantities["id"] - gm_id

        if excess(low) == 0:
            vgs = low
        elif excess(high) == 0:
            vgs = high
        else:
            vgs = brentq(excess, low, high, xtol=1e-7)
        return self.point(l, float(vgs), vds, vsb, w)


# ------------------------------------------------------------------------------
# One table file
# ------------------------------------------------------------------------------

class Tables:
    def __init__(self, path, reader):
        self.path    = path
        self.kit     = reader.text("meta/kit")
        self.corner  = reader.text("meta/corner")
        self.temp    = reader.scalar("meta/temp")
        self.ngspice = reader.text("meta/ngspice")
        self.grid    = reader.json("meta/grid")

        self.devices = {name: Device(reader, name, self.temp) for name in MOS_DEVICES}

        # pnp
        self.ie       = reader.axis(f"{PNP}/ie", positive=True)
        self.vbe_data = reader.array(f"{PNP}/vbe", self.ie.shape)
        self.pnp_area = reader.scalar(f"{PNP}/area")

        # resistors: R = slope l + end, exact for the kit's head and body model
        self.resistors = {}
        for name in RESISTORS:
            lengths = reader.axis(f"{name}/l", positive=True)
            values  = reader.array(f"{name}/r", lengths.shape)
            width   = reader.scalar(f"{name}/w")
            if lengths.size < 2:
                reader.fail(f"{name}/l", "needs at least two lengths for the fit")
            slope, end = np.polyfit(lengths, values, 1)
            error = np.max(np.abs(slope * lengths + end - values) / values)

            # body capacitance to the substrate, linear in l with the heads' share
            bodies = reader.array(f"{name}/c", lengths.shape)
            if np.any(bodies <= 0):
                reader.fail(f"{name}/c", "must be positive")
            body_slope, body_end = np.polyfit(lengths, bodies, 1)
            self.resistors[name] = {"w": width, "sheet": float(slope * width), "end": float(end),
                                    "l": lengths, "fit_error": float(error),
                                    "body_slope": float(body_slope), "body_end": float(body_end)}

        # mim: C = area density (w + dw)(l + dw), so sqrt(C) is linear in the side
        sides    = reader.axis(f"{MIM}/side", positive=True)
        values   = reader.array(f"{MIM}/c", sides.shape)
        if sides.size < 2 or np.any(values <= 0):
            reader.fail(f"{MIM}/c", "needs at least two positive values for the fit")
        slope, offset = np.polyfit(sides, np.sqrt(values), 1)
        self.mim_density   = float(slope ** 2)
        self.mim_shrink    = float(offset / slope)
        self.mim_sides     = sides
        self.mim_fit_error = float(np.max(np.abs(self.mim(sides) - values) / values))

    def __repr__(self):
        return f"Tables({self.kit} {self.corner} {self.temp:g} C, {self.path})"

    def device(self, name):
        short = name.removeprefix(KIT_PREFIX)
        if short not in self.devices:
            raise TableError(f"{self.path}: no MOS table for {name}; known: {', '.join(MOS_DEVICES)}")
        return self.devices[short]

    def point(self, name, l, vgs, vds, vsb=0.0, w=None):
        return self.device(name).point(l, vgs, vds, vsb, w)

    def by_gm_id(self, name, gm_id, l, vds, vsb=0.0, w=None):
        return self.device(name).by_gm_id(gm_id, l, vds, vsb, w)

    def vbe(self, ie, units=1):
        """pnp_05v5 V_BE at emitter current ie (A) shared by units parallel
        table cells, linear in log I_E."""
        current = ie / units
        if not current > 0:
            raise TableError(f"{PNP}: emitter current must be positive, not {ie}")
        locate(self.ie, current, "I_E per cell", PNP)
        position = locate(np.log(self.ie), math.log(current), "log I_E per cell", PNP)
        return interpolate(self.vbe_data, [position], False)

    def resistor(self, name):
        short = name.removeprefix(KIT_PREFIX).removesuffix("_1p41")
        if short not in self.resistors:
            raise TableError(f"{self.path}: no resistor table for {name}; known: {', '.join(RESISTORS)}")
        return self.resistors[short]

    def resistance(self, name, l):
        """Ohms of one resistor of length l (um) at the table width."""
        fit = self.resistor(name)
        if not l > 0:
            raise TableError(f"{name}: length must be positive, not {l}")
        return fit["sheet"] * l / fit["w"] + fit["end"]

    def body(self, name, l):
        """Farads from one resistor of length l (um) to its body, both heads
        together; the kit puts half at each head."""
        fit = self.resistor(name)
        if not l > 0:
            raise TableError(f"{name}: length must be positive, not {l}")
        return fit["body_slope"] * l + fit["body_end"]

    def sheet(self, name):
        """Body ohms per square and the fixed end resistance of a resistor."""
        fit = self.resistor(name)
        return fit["sheet"], fit["end"]

    def mim(self, side, length=None):
        """Farads of a MIM plate, side by side um (or side by length)."""
        length = side if length is None else length
        if np.any(np.asarray(side) <= 0) or np.any(np.asarray(length) <= 0):
            raise TableError(f"{MIM}: sides must be positive, not {side} x {length}")
        return self.mim_density * (side + self.mim_shrink) * (length + self.mim_shrink)
