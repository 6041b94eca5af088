# ==============================================================================
# wenrix/rail.py        three-state model of the regulated rail VDDA
# ==============================================================================

import math
from dataclasses import dataclass, replace

from scipy.optimize import brentq

from wenrix import tia
from wenrix.tables import TableError

REGULATING = "regulating"
TRIODE     = "triode"
SATURATED  = "saturated"

# The bias inverter's supply is searched from here up to VDD.
RAIL_FLOOR = 1.0         # V

# The pass device's drop is searched up to this far below VDD.
DROP_REACH = 0.5         # V

XTOL = 1e-7              # V

# step of the bias source's and pass device's slopes
SLOPE_STEP = 1e-4        # V

# first guesses of VDD - V_Y and of the pass device's drop
HEADROOM_GUESS = 0.2     # V
DROP_GUESS     = 0.02    # V


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mirror:
    """NMOS copies of IREF; each count is in fingers of w by l."""

    model: str
    w: float
    l: float
    input: int
    reference: int
    tail: int
    sink: int


@dataclass(frozen=True)
class Source:
    """PMOS reference diode and the bias source that copies it."""

    model: str
    w: float
    l: float
    reference: int
    output: int


@dataclass(frozen=True)
class Inverter:
    """The bias inverter, read by the core's trip-point solve."""

    l: float
    wn: float                  # um, drawn
    wp: float


@dataclass(frozen=True)
class Pass:
    model: str
    w: float
    l: float
    fingers: int


@dataclass(frozen=True)
class Sizes:
    n: int
    mirror: Mirror
    source: Source
    bias: Inverter
    pass_device: Pass


@dataclass(frozen=True)
class Operating:
    """The rail at one corner, temperature and IREF scale. Currents in A,
    voltages in V."""

    scale: float
    iref: float
    v_y: float
    vdda: float
    headroom: float            # VDD - V_Y
    state: str
    inverter: float            # one core inverter from VDDA
    bias: float                # bias inverter, through the bias source
    mirror: float              # PMOS reference, amplifier tail and sink

    @property
    def supply(self):
        """Current from VDD of both inverters and the rail, A."""
        return 2 * self.inverter + self.bias + self.mirror


class ModelError(tia.ModelError):
    pass


def where(condition, scale=None):
    text = f"{condition.corner} {condition.temp:g} C"
    return text if scale is None else f"{text}, IREF {scale:g} x law"


# ------------------------------------------------------------------------------
# Device reads
# ------------------------------------------------------------------------------

def drain_current(device, l, vgs, vds):
    """I_D of one table finger at V_SB = 0, A.

    The tables start at V_DS = 0.05 V. Below it the current follows
    a v + b v^2 through the first two grid values, as a triode channel does."""
    first_v, second_v = device.vds[0], device.vds[1]
    if vds >= first_v:
        return device.quantities(l, vgs, vds, 0.0)["id"]
    if vds <= 0:
        return 0.0
    first = device.quantities(l, vgs, first_v, 0.0)["id"]
    second = device.quantities(l, vgs, second_v, 0.0)["id"]
    return tia.low_vds_current(first, second, first_v, second_v, vds)


def diode_voltage(device, l, current):
    """V_GS of a diode-connected table finger carrying current (A)."""
    low, high = device.vds[0], min(device.vgs[-1], device.vds[-1])

    def excess(volts):
        return device.quantities(l, volts, volts, 0.0)["id"] - current

    if excess(low) >= 0 or excess(high) <= 0:
        raise ModelError(f"{device.name}: a diode of L {l:g} um carries {current * 1e6:.2f} uA "
                         f"outside {low:g} to {high:g} V")
    return brentq(excess, low, high, xtol=XTOL)


def inverter_current(condition, inverter, rail):
    """Dark current of an inverter whose source sits at rail, input tied to output, A."""
    return inverter_draw(condition, inverter, rail)[0]


def inverter_draw(condition, inverter, rail):
    """Dark current of an inverter at rail, A, and its slope against the rail, S.

    Both devices are diodes at the trip point, so the slope is their two
    conductances in series."""
    at_rail = replace(condition, vdda=rail)
    volts = tia.trip_point(at_rail, inverter)
    nfet, pfet = tia.core_devices(at_rail)
    n = nfet.quantities(inverter.l, volts, volts, 0.0)
    p = pfet.quantities(inverter.l, rail - volts, rail - volts, 0.0)
    n_side = (n["gm"] + n["gds"]) * inverter.wn / nfet.w
    p_side = (p["gm"] + p["gds"]) * inverter.wp / pfet.w
    return n["id"] * inverter.wn / nfet.w, n_side * p_side / (n_side + p_side)


# ------------------------------------------------------------------------------
# Bias branch
# ------------------------------------------------------------------------------

def reference(condition, sizes, iref):
    """V_SG of the PMOS reference diode and its current, A.

    The NMOS copy that feeds it has its drain at VDD - V_SG, so the two are
    solved together."""
    tables = condition.tables
    mirror, source = sizes.mirror, sizes.source
    nfet, pfet = tables.device(mirror.model), tables.device(source.model)
    vgs = diode_voltage(nfet, mirror.l, iref / mirror.input * nfet.w / mirror.w)
    current = iref * mirror.reference / mirror.input
    for _ in range(4):
        vsg = diode_voltage(pfet, source.l, current / source.reference * pfet.w / source.w)
        current = nfet.quantities(mirror.l, vgs, condition.vdd - vsg, 0.0)["id"] \
            * mirror.reference * mirror.w / nfet.w
    vsg = diode_voltage(pfet, source.l, current / source.reference * pfet.w / source.w)
    return vsg, current


def source_current(condition, sizes, vsg, v_y):
    """Current of the bias source into V_Y, A."""
    source = sizes.source
    pfet = condition.tables.device(source.model)
    return drain_current(pfet, source.l, vsg, condition.vdd - v_y) * source.output * source.w / pfet.w


def settle(function, low, high, start, rising, name):
    """Root of function, which gives a value and its slope, between low and
    high, where the value rises through zero (or falls, if not rising).

    Every value costs trip-point solves, so Newton's steps are taken from
    start, kept inside the bracket that the values so far have narrowed."""
    point = start
    for _ in range(100):
        value, slope = function(point)
        if (value > 0) == rising:
            high = point
        else:
            low = point
        following = point - value / slope if slope else 0.5 * (low + high)
        if not low < following < high:
            following = 0.5 * (low + high)
        if abs(following - point) < XTOL:
            return float(following)
        point = following
    raise ModelError(f"{name} does not settle")


def bias_rail(condition, sizes, vsg):
    """V_Y, where the bias source's current at the reference's V_SG meets the
    bias inverter's, and that current, A."""
    def excess(v_y):
        draw, slope = inverter_draw(condition, sizes.bias, v_y)
        source = source_current(condition, sizes, vsg, v_y)
        nearer = source_current(condition, sizes, vsg, v_y - SLOPE_STEP)
        return draw - source, slope + (nearer - source) / SLOPE_STEP

    if excess(RAIL_FLOOR)[0] >= 0:
        raise ModelError(f"the bias inverter draws more than its source at V_Y = {RAIL_FLOOR:g} V")
    v_y = settle(excess, RAIL_FLOOR, condition.vdd, condition.vdd - HEADROOM_GUESS, True, "V_Y")
    return v_y, source_current(condition, sizes, vsg, v_y)


# ------------------------------------------------------------------------------
# Pass device
# ------------------------------------------------------------------------------

def pass_current(condition, sizes, drop):
    """Current of the pass device with its gate at VSS and drop across it, A."""
    device = sizes.pass_device
    pfet = condition.tables.device(device.model)
    return drain_current(pfet, device.l, condition.vdd, drop) * device.fingers * device.w / pfet.w


def load(condition, core, vdda):
    """Dark current of both core inverters at VDDA, A."""
    return 2 * inverter_current(condition, core, vdda)


def saturated_rail(condition, core, sizes):
    """VDDA with the pass gate at VSS and the dark core as the load."""
    def excess(vdda):
        draw, slope = inverter_draw(condition, core, vdda)
        drop = condition.vdd - vdda
        carried = pass_current(condition, sizes, drop)
        wider = pass_current(condition, sizes, drop + SLOPE_STEP)
        return carried - 2 * draw, -(wider - carried) / SLOPE_STEP - 2 * slope

    low = condition.vdd - DROP_REACH
    if excess(low)[0] <= 0:
        raise ModelError(f"{sizes.pass_device.fingers} pass fingers with the gate at VSS drop more "
                         f"than {DROP_REACH:g} V at the core's load")
    return settle(excess, low, condition.vdd, condition.vdd - DROP_GUESS, False, "VDDA")


def pass_fingers(condition, core, sizes, drop, most):
    """Fewest pass fingers whose drop with the gate at VSS stays within drop
    (V) at the core's dark load, and that drop."""
    def drop_of(fingers):
        trial = replace(sizes, pass_device=replace(sizes.pass_device, fingers=fingers))
        try:
            return condition.vdd - saturated_rail(condition, core, trial)
        except ModelError:
            return math.inf

    widest = drop_of(most)
    if widest > drop:
        raise ModelError(f"{where(condition)}: {most} pass fingers drop {1e3 * widest:.1f} mV "
                         f"with the gate at VSS, over {1e3 * drop:g} mV")
    low, high = 0, most
    while high - low > 1:
        middle = (low + high) // 2
        if drop_of(middle) <= drop:
            high = middle
        else:
            low = middle
    return high, drop_of(high)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def state_of(saturated, headroom, least):
    """The rail's state from the pass gate and the bias source's headroom at
    the scale that regulation is judged at."""
    if saturated:
        return SATURATED
    return REGULATING if headroom >= least else TRIODE


def mirror_current(sizes, iref, reference_current):
    """PMOS reference, amplifier tail and sink, A. The sink is counted at its
    mirrored current in every state, which overstates it by up to its own
    copy of IREF where the pass gate sits at VSS."""
    mirror = sizes.mirror
    return reference_current + iref * (mirror.tail + mirror.sink) / mirror.input


class Model:
    """The rail of one core and set of sizes, at one corner and temperature,
    for the IREF law's current there (A). Each scale is solved once, and the
    reference branch, which no core changes, once for every model that
    shares references."""

    def __init__(self, condition, core, sizes, law, least, judged, references=None):
        self.condition = condition
        self.core = core
        self.sizes = sizes
        self.law = law
        self.least = least            # V, least headroom of a regulating rail
        self.judged = judged          # IREF scale that regulation is judged at
        self.references = {} if references is None else references
        self.rails = {}
        self.points = {}
        self.saturation = None

    def reference(self, scale):
        key = (self.sizes.mirror, self.sizes.source, scale)
        if key not in self.references:
            try:
                self.references[key] = reference(self.condition, self.sizes, scale * self.law)
            except (ModelError, TableError) as error:
                raise ModelError(f"{where(self.condition, scale)}: {error}") from None
        return self.references[key]

    def bias(self, scale):
        if scale not in self.rails:
            vsg, _ = self.reference(scale)
            try:
                self.rails[scale] = bias_rail(self.condition, self.sizes, vsg)
            except (ModelError, TableError) as error:
                raise ModelError(f"{where(self.condition, scale)}: {error}") from None
        return self.rails[scale]

    def saturated_vdda(self):
        if self.saturation is None:
            try:
                self.saturation = saturated_rail(self.condition, self.core, self.sizes)
            except (ModelError, TableError) as error:
                raise ModelError(f"{where(self.condition)}: {error}") from None
        return self.saturation

    def solve(self, scale):
        """The rail at one IREF scale, its state left to operate unless the
        pass gate sits at VSS."""
        if scale in self.points:
            return self.points[scale]
        condition = self.condition
        v_y, bias = self.bias(scale)
        try:
            saturated = pass_current(condition, self.sizes, condition.vdd - v_y) \
                < load(condition, self.core, v_y)
            vdda = self.saturated_vdda() if saturated else v_y
            inverter = inverter_current(condition, self.core, vdda)
            mirror = mirror_current(self.sizes, scale * self.law, self.reference(scale)[1])
        except TableError as error:
            raise ModelError(f"{where(condition, scale)}: {error}") from None
        self.points[scale] = Operating(scale=scale, iref=scale * self.law, v_y=v_y, vdda=vdda,
                                       headroom=condition.vdd - v_y, state=SATURATED if saturated else "",
                                       inverter=inverter, bias=bias, mirror=mirror)
        return self.points[scale]

    def operate(self, scale):
        """The rail at one IREF scale with its state."""
        point = self.solve(scale)
        if point.state == SATURATED:
            return point
        judged_v_y, _ = self.bias(max(scale, self.judged))
        return replace(point, state=state_of(False, self.condition.vdd - judged_v_y, self.least))


# ------------------------------------------------------------------------------
# sizing.json
# ------------------------------------------------------------------------------

def sizes_of(sizing):
    """The model's view of the rail section of a checked sizing.json."""
    entry = sizing["rail"]
    mirror, source, device, bias = entry["mirror"], entry["source"], entry["pass"], entry["bias"]
    if bias["nfet"]["l"] != bias["pfet"]["l"]:
        raise ModelError("the model takes one length for both bias inverter devices")
    return Sizes(
        n=entry["n"],
        mirror=Mirror(model=mirror["model"], w=mirror["w"], l=mirror["l"], input=mirror["input"],
                      reference=mirror["reference"], tail=mirror["tail"], sink=mirror["sink"]),
        source=Source(model=source["model"], w=source["w"], l=source["l"], reference=source["reference"],
                      output=source["output"]),
        bias=Inverter(l=bias["nfet"]["l"], wn=bias["nfet"]["w"] * bias["nfet"]["fingers"],
                      wp=bias["pfet"]["w"] * bias["pfet"]["fingers"]),
        pass_device=Pass(model=device["model"], w=device["w"], l=device["l"], fingers=device["fingers"]))
