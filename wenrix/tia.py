# ==============================================================================
# wenrix/tia.py        nodal, noise and distortion model of tia_core
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

from wenrix.tables import BOLTZMANN, KELVIN, TableError

NFET     = "nfet_01v8"
PFET     = "pfet_01v8"
SWITCH   = "nfet_01v8_lvt"
RESISTOR = "res_high_po"
PREFIX   = "sky130_fd_pr__"

CORE_FINGER   = 5.0      # um
SWITCH_FINGER = 2.0      # um
SWITCH_L      = 0.15     # um
LEG_COUNT     = 3

# Legs enabled by each gain code, thermometer order.
LEGS_ON = {3: 0, 2: 1, 1: 2, 0: 3}

# ac sweep as the bench runs it
POINTS_PER_DECADE = 100
F_STOP            = 100e9    # Hz

# distortion
HARMONICS = 10
SAMPLES   = 32               # per period of the static solve

# The switch's source sits at the trip point, which climbs above the tables'
# top V_SB at the hot corners. Up to this far past it, the switch is read by
# extrapolating the last V_SB step, which overstates the body effect a little.
VSB_REACH = 0.25             # V


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Branch:
    l: float                   # um, one segment
    segments: int
    cf: float = 0.0            # um, side of a square MIM across the resistor, 0 for none
    switch_fingers: int = 0    # 0 for the always-connected R_F3


@dataclass(frozen=True)
class Design:
    l: float                   # um, both core devices
    nfet_fingers: int
    pfet_fingers: int
    rf3: Branch
    legs: tuple
    replica_cap: float         # um, side of the square MIM on INR

    @property
    def wn(self):
        return self.nfet_fingers * CORE_FINGER

    @property
    def wp(self):
        return self.pfet_fingers * CORE_FINGER


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    """One corner and temperature with its tables, rail and bench values."""

    corner: str
    temp: float
    tables: object
    vdd: float
    vdda: float
    rail: str
    params: dict               # cpd_pad, cpd_j, rpd_s, cload, ipp_thd, f_thd, f_mid, f_noise, f_noise0, iref_ua
    supply: object = None      # rail.Operating of the regulated rail


@dataclass(frozen=True)
class Allowance:
    """Wiring that the schematic lacks and the extraction adds. The node
    capacitances grow with the core's fingers, along the rows' trunks."""

    c_in: float = 0.0          # F, IN and INR
    c_in_finger: float = 0.0   # F a core finger
    c_out: float = 0.0         # F, OUTN and OUTP
    c_out_finger: float = 0.0  # F a core finger
    c_leg: float = 0.0         # F, each leg node to ground
    c_leg_out: float = 0.0     # F, each leg node to OUT, beside its switch
    c_across: float = 0.0      # F, IN to OUT, across the feedback
    r_gate: float = 0.0        # ohm, IN to the gate of one finger; the fingers share it

    def input(self, design):
        return self.c_in + self.c_in_finger * (design.nfet_fingers + design.pfet_fingers)

    def output(self, design):
        return self.c_out + self.c_out_finger * (design.nfet_fingers + design.pfet_fingers)

    def gate(self, design):
        return self.r_gate / (design.nfet_fingers + design.pfet_fingers)


# ------------------------------------------------------------------------------
# Device reads
# ------------------------------------------------------------------------------

def reach_vsb(device, l, vgs, vds, vsb):
    """MOS quantities, with V_SB past the grid's top taken along its last step."""
    top = device.vsb[-1]
    if vsb <= top:
        return device.quantities(l, vgs, vds, vsb)
    if vsb > top + VSB_REACH or device.vsb.size < 2:
        raise ModelError(f"{device.name}: V_SB = {vsb:.3f} V lies beyond the tables' reach "
                         f"({top:g} V + {VSB_REACH:g} V)")
    below = device.vsb[-2]
    upper = device.quantities(l, vgs, vds, top)
    lower = device.quantities(l, vgs, vds, below)
    step = (vsb - top) / (top - below)
    result = {}
    for key, value in upper.items():
        if value > 0 and lower[key] > 0 and key in ("id", "gm", "gds", "gmb"):
            result[key] = value * (value / lower[key]) ** step
        else:
            result[key] = value + (value - lower[key]) * step
    return result


def core_devices(condition):
    tables = condition.tables
    return tables.device(NFET), tables.device(PFET)


def inverter_current(condition, design, vin, vout):
    """Current that the inverter sinks at its output: I_n - I_p, A."""
    nfet, pfet = core_devices(condition)
    vdda = condition.vdda
    n = nfet.quantities(design.l, vin, vout, 0.0)["id"] * design.wn / nfet.w
    p = pfet.quantities(design.l, vdda - vin, vdda - vout, 0.0)["id"] * design.wp / pfet.w
    return n - p


def trip_point(condition, design):
    """Input and output of the dark inverter, where no current flows in R_F."""
    low, high = 0.2, condition.vdda - 0.2

    def excess(volts):
        return inverter_current(condition, design, volts, volts)

    try:
        if excess(low) >= 0 or excess(high) <= 0:
            raise ModelError(f"{condition.corner} {condition.temp:g} C: the inverter has no trip "
                             f"point between {low:g} and {high:g} V")
        return brentq(excess, low, high, xtol=1e-7)
    except TableError as error:
        raise ModelError(f"{condition.corner} {condition.temp:g} C: {error}") from None


class Bias:
    """Dark operating point of one core at one condition, with the switch
    figures read once for each finger count."""

    def __init__(self, condition, design):
        self.condition = condition
        self.volts = trip_point(condition, design)
        nfet, pfet = core_devices(condition)
        swing = condition.vdda - self.volts
        try:
            self.n = nfet.point(design.l, self.volts, self.volts, 0.0, design.wn)
            self.p = pfet.point(design.l, swing, swing, 0.0, design.wp)
        except TableError as error:
            raise ModelError(f"{condition.corner} {condition.temp:g} C: {error}") from None
        self.current = self.n["id"]
        self.switches = {}

    def switch(self, fingers):
        """On conductance, on capacitance and off capacitance of one switch."""
        if fingers not in self.switches:
            conductance, on = switch_on(self.condition, fingers, self.volts)
            off = switch_off(self.condition, fingers, self.volts)
            self.switches[fingers] = (conductance, on, off)
        return self.switches[fingers]


def switch_device(condition):
    return condition.tables.device(SWITCH)


def switch_on(condition, fingers, volts):
    """Conductance and terminal capacitance of an on switch with both ends at volts.

    The tables start at V_DS = 0.05 V, so the channel conductance and the
    terminal capacitance at V_DS = 0 are taken along the line through 0.05 and
    0.15 V."""
    device = switch_device(condition)
    factor = fingers * SWITCH_FINGER / device.w
    vgs = condition.vdd - volts
    first = reach_vsb(device, SWITCH_L, vgs, device.vds[0], volts)
    second = reach_vsb(device, SWITCH_L, vgs, device.vds[1], volts)
    share = device.vds[0] / (device.vds[1] - device.vds[0])
    conductance = (first["gds"] + (first["gds"] - second["gds"]) * share) * factor
    capacitance = (first["cdd"] + (first["cdd"] - second["cdd"]) * share) * factor
    return conductance, capacitance


def switch_off(condition, fingers, volts):
    """Terminal capacitance of an off switch; its gate sits at 0 V, read at V_GS = 0."""
    device = switch_device(condition)
    factor = fingers * SWITCH_FINGER / device.w
    return reach_vsb(device, SWITCH_L, 0.0, device.vds[0], volts)["cdd"] * factor


def switch_current(condition, fingers, high, low):
    """Current from the higher to the lower terminal of an on switch, A.

    Below the tables' first V_DS the current follows a v + b v^2 through the
    first two grid values, as a triode channel does."""
    device = switch_device(condition)
    factor = fingers * SWITCH_FINGER / device.w
    swing = high - low
    if swing < 0:
        return -switch_current(condition, fingers, low, high)
    vgs = condition.vdd - low
    first_v, second_v = device.vds[0], device.vds[1]
    if swing >= first_v:
        return reach_vsb(device, SWITCH_L, vgs, swing, low)["id"] * factor
    first = reach_vsb(device, SWITCH_L, vgs, first_v, low)["id"]
    second = reach_vsb(device, SWITCH_L, vgs, second_v, low)["id"]
    return low_vds_current(first, second, first_v, second_v, swing) * factor


def low_vds_current(first, second, first_v, second_v, vds):
    """a v + b v^2 through the currents at the tables' first two V_DS values."""
    curve = (second / second_v - first / first_v) / (second_v - first_v)
    linear = first / first_v - curve * first_v
    return linear * vds + curve * vds ** 2


# ------------------------------------------------------------------------------
# Nodal network
# ------------------------------------------------------------------------------

class Network:
    """Conductance and capacitance matrices of a linear circuit, ground implied."""

    def __init__(self):
        self.names = []
        self.entries = []        # (row, column, conductance, capacitance)
        self.sources = []        # (node a, node b, current density A^2/Hz)

    def node(self, name):
        if name not in self.names:
            self.names.append(name)
        return self.names.index(name)

    def entry(self, row, column, conductance=0.0, capacitance=0.0):
        self.entries.append((self.node(row), self.node(column), conductance, capacitance))

    def branch(self, a, b, conductance=0.0, capacitance=0.0):
        """Two-terminal element from a to b; None is ground."""
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row is not None and column is not None:
                self.entry(row, column, sign * conductance, sign * capacitance)

    def noise(self, a, b, density):
        self.sources.append((a, b, density))

    def matrices(self):
        size = len(self.names)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for row, column, g, c in self.entries:
            conductance[row, column] += g
            capacitance[row, column] += c
        return conductance, capacitance

    def adjoint(self, frequency, output):
        """Transfer impedance from a current into every node to the output node,
        one row per frequency."""
        conductance, capacitance = self.matrices()
        omega = 2 * np.pi * np.asarray(frequency)
        matrix = conductance[None] + 1j * omega[:, None, None] * capacitance[None]
        unit = np.zeros(len(self.names))
        unit[self.node(output)] = 1.0
        right = np.broadcast_to(unit, (omega.size, len(self.names)))[..., None]
        return np.linalg.solve(np.transpose(matrix, (0, 2, 1)), right)[..., 0]

    def injected(self, transfer, a, b):
        """Transfer of a current source from a to b (into b) to the output."""
        into_b = transfer[:, self.node(b)] if b is not None else 0.0
        into_a = transfer[:, self.node(a)] if a is not None else 0.0
        return into_b - into_a


def branch_resistance(tables, branch):
    """DC resistance of a branch's resistor segments in series, ohm."""
    return tables.resistance(RESISTOR, branch.l) * branch.segments


def thermal(condition, conductance):
    return 4 * BOLTZMANN * (condition.temp + KELVIN) * conductance


def resistor_chain(network, condition, prefix, start, end, branch):
    """Series kit resistors, each with its body capacitance split over its heads."""
    tables = condition.tables
    resistance = tables.resistance(RESISTOR, branch.l)
    body = tables.body(RESISTOR, branch.l)
    nodes = [start] + [f"{prefix}_{index}" for index in range(1, branch.segments)] + [end]
    for a, b in zip(nodes, nodes[1:]):
        network.branch(a, b, conductance=1 / resistance)
        network.branch(a, None, capacitance=body / 2)
        network.branch(b, None, capacitance=body / 2)
        network.noise(a, b, thermal(condition, 1 / resistance))


def half(condition, design, code, replica=False, allowance=Allowance(), bias=None):
    """Small-signal network of the main half (photodiode at IN) or the replica."""
    if code not in LEGS_ON:
        raise ModelError(f"gain code {code} is not 0 to 3")
    tables = condition.tables
    params = condition.params
    bias = bias or Bias(condition, design)
    network = Network()
    source, output = "IN", "OUT"

    # input side
    if replica:
        network.branch(source, None, capacitance=tables.mim(design.replica_cap))
    else:
        network.branch("PDA", None, capacitance=params["cpd_j"])
        network.branch("PDA", source, conductance=1 / params["rpd_s"])
        network.noise("PDA", source, thermal(condition, 1 / params["rpd_s"]))
        network.branch(source, None, capacitance=params["cpd_pad"])
    network.branch(source, None, capacitance=allowance.input(design))
    network.branch(output, None, capacitance=params["cload"] + allowance.output(design))
    network.branch(source, output, capacitance=allowance.c_across)

    # inverter, its gates behind the poly and trunk resistance
    gate, drain = source, output
    if allowance.r_gate:
        gate = "GATE"
        network.branch(source, gate, conductance=1 / allowance.gate(design))
    for device in (bias.n, bias.p):
        network.entry(gate, gate, capacitance=device["cgg"])
        network.entry(gate, drain, capacitance=-device["cgd"])
        network.entry(drain, gate, conductance=device["gm"], capacitance=-device["cdg"])
        network.entry(drain, drain, conductance=device["gds"], capacitance=device["cdd"])
        network.noise(drain, None, device["sid"])

    # feedback
    resistor_chain(network, condition, "RF3", source, output, design.rf3)
    if design.rf3.cf:
        network.branch(source, output, capacitance=tables.mim(design.rf3.cf))
    for index, leg in enumerate(design.legs, 1):
        node = f"LEG{index}"
        resistor_chain(network, condition, node, source, node, leg)
        if leg.cf:
            network.branch(source, node, capacitance=tables.mim(leg.cf))
        network.branch(node, None, capacitance=allowance.c_leg)
        network.branch(node, output, capacitance=allowance.c_leg_out)
        conductance, on, off = bias.switch(leg.switch_fingers)
        if index <= LEGS_ON[code]:
            network.branch(node, output, conductance=conductance)
            network.noise(node, output, thermal(condition, conductance))
            capacitance = on
        else:
            capacitance = off
        network.branch(node, None, capacitance=capacitance)
        network.branch(output, None, capacitance=capacitance)
    return network


# ------------------------------------------------------------------------------
# Response and noise
# ------------------------------------------------------------------------------

def sweep(f_mid):
    """The ac bench's grid: 100 points a decade from f_mid / 10 to 100 GHz."""
    start = f_mid / 10
    decades = math.log10(F_STOP / start)
    count = int(round(decades * POINTS_PER_DECADE)) + 1
    return start * 10 ** (np.arange(count) / POINTS_PER_DECADE)


def transimpedance(condition, design, code, frequency, allowance=Allowance(), bias=None):
    """Z_T = (V(OUTP) - V(OUTN)) / I_PD at each frequency, ohm."""
    network = half(condition, design, code, allowance=allowance, bias=bias)
    transfer = network.adjoint(frequency, "OUT")
    return -transfer[:, network.node("PDA")]


def response_figures(frequency, zt, f_mid):
    """Midband Z_T, -3 dB bandwidth and peaking as the ac bench measures them."""
    mid = np.interp(f_mid, frequency, zt.real) + 1j * np.interp(f_mid, frequency, zt.imag)
    if not mid.real > 0:
        return {"zt_dbohm": math.nan, "bw_ghz": math.nan, "peaking_db": math.nan}
    level = 20 * math.log10(abs(mid))
    magnitude = 20 * np.log10(np.abs(zt))

    # first fall through the midband less 3 dB, linear in frequency between points
    below = magnitude < level - 3
    falls = np.flatnonzero(~below[:-1] & below[1:])
    if falls.size:
        index = falls[0]
        share = (magnitude[index] - (level - 3)) / (magnitude[index] - magnitude[index + 1])
        bw = frequency[index] + share * (frequency[index + 1] - frequency[index])
    else:
        bw = math.nan
    peaking = max(float(np.max(magnitude[frequency >= f_mid])) - level, 0.0)
    return {"zt_dbohm": level, "bw_ghz": bw / 1e9, "peaking_db": peaking}


def noise_grid(f_low, f_high):
    decades = math.log10(f_high / f_low)
    count = int(round(decades * POINTS_PER_DECADE)) + 1
    return f_low * 10 ** (np.linspace(0, decades, count))


def output_noise(network, frequency):
    """Output noise density of one half at OUT, V^2/Hz."""
    transfer = network.adjoint(frequency, "OUT")
    total = np.zeros(len(frequency))
    for a, b, density in network.sources:
        total += density * np.abs(network.injected(transfer, a, b)) ** 2
    return total


def power_law_integral(frequency, density):
    """Integral of a density that runs as a power of f between its samples."""
    low, high = frequency[:-1], frequency[1:]
    first, second = density[:-1], density[1:]
    ratio = high / low
    exponent = np.log(second / first) / np.log(ratio)
    flat = np.abs(exponent + 1) < 1e-9
    safe = np.where(flat, 0.0, exponent + 1)
    area = np.where(flat, first * low * np.log(ratio),
                    first * low / np.where(flat, 1.0, safe) * (ratio ** safe - 1))
    return float(np.sum(area))


def input_noise(condition, design, code, allowance=Allowance(), bias=None):
    """Input-referred rms noise current from f_noise0 to f_noise, both halves, A."""
    params = condition.params
    bias = bias or Bias(condition, design)
    frequency = noise_grid(params["f_noise0"], params["f_noise"])
    main = half(condition, design, code, allowance=allowance, bias=bias)
    replica = half(condition, design, code, replica=True, allowance=allowance, bias=bias)
    transfer = main.adjoint(frequency, "OUT")
    gain = np.abs(transfer[:, main.node("PDA")]) ** 2
    density = (output_noise(main, frequency) + output_noise(replica, frequency)) / gain
    return math.sqrt(power_law_integral(frequency, density))


def personick_noise(condition, design, code, allowance=Allowance(), bias=None):
    """Eq. 2.13b for each half with the design's own b2, b3 and bandwidth, A rms.

    A response that flattens at high frequency has a divergent b3, so both
    coefficients are taken up to f_noise, the bench's own upper limit. Returns
    the estimate with b2 and b3."""
    params = condition.params
    bias = bias or Bias(condition, design)
    frequency = sweep(params["f_mid"])
    zt = np.abs(transimpedance(condition, design, code, frequency, allowance, bias))
    figures = response_figures(frequency, zt.astype(complex), params["f_mid"])
    bw = figures["bw_ghz"] * 1e9
    band = frequency <= params["f_noise"]
    power = (zt[band] / zt[0]) ** 2
    span = frequency[band]
    b2 = (trapezoid(power, span) + span[0]) / bw
    b3 = 3 * (trapezoid(span ** 2 * power, span) + span[0] ** 3 / 3) / bw ** 3

    gm = bias.n["gm"] + bias.p["gm"]
    gamma = (bias.n["sid"] + bias.p["sid"]) / (4 * BOLTZMANN * (condition.temp + KELVIN) * gm)
    c_in = bias.n["cgg"] + bias.p["cgg"] + allowance.input(design)
    rf = feedback_resistance(condition, design, code, bias)
    kt4 = 4 * BOLTZMANN * (condition.temp + KELVIN)
    total = 0.0
    for c_source in (params["cpd_j"] + params["cpd_pad"], condition.tables.mim(design.replica_cap)):
        c_t = c_source + c_in
        total += kt4 / rf * b2 * bw
        total += kt4 * gamma / (3 * gm) * (2 * math.pi * c_t) ** 2 * b3 * bw ** 3
    return math.sqrt(total), float(b2), float(b3)


def feedback_resistance(condition, design, code, bias):
    """DC resistance of the feedback network at a gain code, switches included."""
    tables = condition.tables
    conductance = 1 / branch_resistance(tables, design.rf3)
    for index, leg in enumerate(design.legs, 1):
        if index <= LEGS_ON[code]:
            switch = bias.switch(leg.switch_fingers)[0]
            conductance += 1 / (branch_resistance(tables, leg) + 1 / switch)
    return 1 / conductance


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def static_residual(condition, design, code, current, state):
    """KCL at IN, OUT and the on legs for a DC photocurrent into IN."""
    tables = condition.tables
    vin, vout = state[0], state[1]
    legs = state[2:]
    rf3 = branch_resistance(tables, design.rf3)
    into_out = (vin - vout) / rf3
    residual_in = current - into_out
    residual_legs = []
    for leg, vleg in zip(design.legs[:LEGS_ON[code]], legs):
        resistance = branch_resistance(tables, leg)
        through = (vin - vleg) / resistance
        switch = switch_current(condition, leg.switch_fingers, vleg, vout)
        residual_in -= through
        residual_legs.append(through - switch)
        into_out += switch
    residual_out = into_out - inverter_current(condition, design, vin, vout)
    return np.array([residual_in, residual_out, *residual_legs])


def jacobian_of(condition, design, code, current, state, residual):
    step = 1e-6
    matrix = np.empty((state.size, state.size))
    for column in range(state.size):
        moved = state.copy()
        moved[column] += step
        matrix[:, column] = (static_residual(condition, design, code, current, moved) - residual) / step
    return matrix


def static_solve(condition, design, code, current, guess, jacobian=None):
    """Newton's method that keeps its Jacobian while the residual falls fast."""
    state = np.array(guess, dtype=float)
    residual = static_residual(condition, design, code, current, state)
    for _ in range(60):
        if jacobian is None:
            jacobian = jacobian_of(condition, design, code, current, state, residual)
        change = np.linalg.solve(jacobian, -residual)
        largest = np.max(np.abs(change))
        if largest > 0.1:
            change *= 0.1 / largest
        state = state + change
        if largest < 1e-9:
            return state, jacobian
        previous = np.max(np.abs(residual))
        residual = static_residual(condition, design, code, current, state)
        if np.max(np.abs(residual)) > previous / 4:
            jacobian = None
    raise ModelError(f"{condition.corner} {condition.temp:g} C: the static solve at "
                     f"{current * 1e6:.1f} uA did not converge")


def static_transfer(condition, design, code=0, bias=None):
    """Photocurrent of the unipolar ipp_thd sine at SAMPLES points of one
    period, A, and OUTP - OUTN of the static solve at each, V. The replica
    half carries no signal, so the difference is minus the main output."""
    params = condition.params
    volts = (bias or Bias(condition, design)).volts
    amplitude = params["ipp_thd"] / 2

    # A sine takes each value twice a period, so each level is solved once,
    # in rising order from the dark point.
    sines = np.round(np.sin(2 * np.pi * np.arange(SAMPLES) / SAMPLES), 12)
    levels = np.unique(sines)
    state = np.array([volts, volts] + [volts] * LEGS_ON[code])
    jacobian = None
    solved = {}
    for level in levels:
        state, jacobian = static_solve(condition, design, code, amplitude * (1 + level), state, jacobian)
        solved[level] = state[1]
    currents = amplitude * (1 + sines)
    outputs = -np.array([solved[level] for level in sines])
    return currents, outputs


def harmonic_distortion(samples, harmonics=HARMONICS):
    """THD in % of one period of a waveform, harmonics 2 to harmonics over
    the fundamental."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * harmonics + 1:
        raise ModelError(f"{harmonics} harmonics take at least {2 * harmonics + 1} samples a period")
    if not np.all(np.isfinite(samples)):
        raise ModelError("the waveform holds a value that is not a number")
    spectrum = np.abs(np.fft.rfft(samples)) / samples.size
    fundamental = spectrum[1]
    if not fundamental > 0:
        raise ModelError("the waveform has no fundamental")
    return 100 * math.sqrt(float(np.sum(spectrum[2:harmonics + 1] ** 2))) / fundamental


def distortion(condition, design, code=0, bias=None):
    """THD of OUTP - OUTN in % for the unipolar ipp_thd sine, from the static
    transfer sampled over one period."""
    _, outputs = static_transfer(condition, design, code, bias)
    try:
        return harmonic_distortion(outputs)
    except ModelError as error:
        raise ModelError(f"{condition.corner} {condition.temp:g} C: {error}") from None


# ------------------------------------------------------------------------------
# sizing.json
# ------------------------------------------------------------------------------

def branch_of(entry, switch=False):
    cf = entry.get("cf")
    if cf is not None and cf["w"] != cf["l"]:
        raise ModelError(f"feedback capacitors are square, not {cf['w']} x {cf['l']} um")
    return Branch(l=entry["l"], segments=entry["segments"], cf=cf["w"] if cf else 0.0,
                  switch_fingers=entry["switch_fingers"] if switch else 0)


def design_of(sizing):
    """The model's view of a checked sizing.json."""
    core = sizing["core"]
    if core["nfet"]["l"] != core["pfet"]["l"]:
        raise ModelError("the model takes one length for both core devices")
    for key, width in (("nfet", CORE_FINGER), ("pfet", CORE_FINGER)):
        if core[key]["w"] != width:
            raise ModelError(f"core.{key}.w must be the {width:g} um finger of the tables")
    if sizing["switch"]["w"] != SWITCH_FINGER or sizing["switch"]["l"] != SWITCH_L:
        raise ModelError(f"switch fingers must be {SWITCH_FINGER:g} x {SWITCH_L:g} um")
    cap = sizing["replica_cap"]
    if cap["w"] != cap["l"]:
        raise ModelError("the replica capacitor is square")
    feedback = sizing["feedback"]
    return Design(l=core["nfet"]["l"], nfet_fingers=core["nfet"]["fingers"],
                  pfet_fingers=core["pfet"]["fingers"], rf3=branch_of(feedback["rf3"]),
                  legs=tuple(branch_of(leg, True) for leg in feedback["legs"]),
                  replica_cap=cap["w"])
