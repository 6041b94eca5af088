# ==============================================================================
# wenrix/bound.py        transimpedance limit and optimum feedback resistor
# ==============================================================================

# The limit is eq. 2.11 and the optimum R_F eq. 2.15b of L. A. Valenzuela,
# "Integrated Electronics for Energy-Efficient Direct and Coherent Detection in
# Data Center Optical Interconnects", PhD dissertation, UC Santa Barbara, 2022,
# section 2.1.2 "Case Study: Shunt Feedback TIA".

import math
import re
from dataclasses import dataclass

from wenrix import personick

# core inverter bias
LENGTH = 0.15         # um
VDS    = 0.9          # V, magnitude for the pfet
VSB    = 0.0          # V
GM_ID  = 10.0         # S/A, default design point
NFET   = "nfet_01v8"
PFET   = "pfet_01v8"

# The thesis rounds these; they are printed beside the computed ones and never used.
THESIS = {
    "Butterworth": (1.11, 3.3),
    "Bessel":      (1.15, 5.64),
}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnumkMG]?)")


class BoundError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def parse_value(text, label):
    """A plain number with at most one engineering suffix and no unit
    (104f, 1.2G, 2.5e9); suffixes are case-sensitive, so m is milli and M mega."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise BoundError(f"{label} '{text}' does not parse; give a number with at most one suffix "
                         f"of {' '.join(PREFIXES)} and no unit (104f, 1.2G)")
    value = float(match.group(1)) * PREFIXES.get(match.group(2), 1.0)
    if not (value > 0 and math.isfinite(value)):
        raise BoundError(f"{label} must be positive, not '{text}'")
    return value


def engineering(value, unit, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    exponent = min(max(3 * math.floor(math.log10(abs(value)) / 3), -15), 12)
    prefix = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}
    return f"{value / 10 ** exponent:.{digits}g} {prefix[exponent]}{unit}"


# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DesignPoint:
    gm_id: float
    nfet: dict            # table figures of one nfet finger
    pfet: dict            # table figures of one pfet finger
    pfet_fingers: float   # pfet fingers per nfet finger for one drain current
    ft: float             # Hz
    gamma: float


def design_point(tables, gm_id=GM_ID):
    """fT and gamma of the core inverter, both devices at one gm/ID.

    Both devices carry one drain current, so the pfet is scaled to the nfet's
    current before the gm and C_gg of the two are added."""
    if not (gm_id > 0 and math.isfinite(gm_id)):
        raise BoundError(f"gm/ID must be positive, not {gm_id}")
    nfet = tables.by_gm_id(NFET, gm_id, LENGTH, VDS, VSB)
    pfet = tables.by_gm_id(PFET, gm_id, LENGTH, VDS, VSB)
    fingers = nfet["id"] / pfet["id"]

    gm_n, gm_p = nfet["gm"], pfet["gm"] * fingers
    ft = (gm_n + gm_p) / (2 * math.pi * (nfet["cgg"] + pfet["cgg"] * fingers))
    gamma = (nfet["gamma"] * gm_n + pfet["gamma"] * gm_p) / (gm_n + gm_p)
    return DesignPoint(gm_id, nfet, pfet, fingers, ft, gamma)


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Optimum:
    coefficients: personick.Coefficients
    thesis: tuple         # (b2, b3) of the thesis
    ratio: float          # 3 b2 / b3
    r_f: float            # ohm


@dataclass(frozen=True)
class Bound:
    point: DesignPoint
    c_pd: float           # F
    c_in: float           # F
    c_t: float            # F
    bw: float             # Hz
    limit: float          # ohm, fT / (2 pi C_T BW^2)
    optima: tuple         # Optimum per response

    @property
    def width_n(self):
        """Total nfet width (um) of an inverter whose C_gg equals C_IN."""
        per_finger = self.point.nfet["cgg"] + self.point.pfet["cgg"] * self.point.pfet_fingers
        return self.point.nfet["w"] * self.c_in / per_finger

    @property
    def width_p(self):
        return self.width_n / self.point.nfet["w"] * self.point.pfet_fingers * self.point.pfet["w"]

    @property
    def current(self):
        return self.point.nfet["id"] * self.width_n / self.point.nfet["w"]


def bound(tables, c_pd, bw, gm_id=GM_ID, c_in=None):
    """Limit and optimum R_F for a source of c_pd farads at bw hertz; C_IN
    defaults to c_pd."""
    given = {"C_PD": c_pd, "BW": bw}
    if c_in is not None:
        given["C_IN"] = c_in
    for label, value in given.items():
        if not (value > 0 and math.isfinite(value)):
            raise BoundError(f"{label} must be positive, not {value}")

    point = design_point(tables, gm_id)
    c_in = c_pd if c_in is None else c_in
    c_t = c_pd + c_in
    limit = point.ft / (2 * math.pi * c_t * bw ** 2)

    optima = []
    for response in (personick.butterworth(), personick.bessel()):
        ratio = 3 * float(response.b2) / float(response.b3)
        r_f = ratio * (c_in / c_t) * (1 / point.gamma) * limit
        optima.append(Optimum(response, THESIS[response.name], ratio, r_f))
    return Bound(point, c_pd, c_in, c_t, bw, limit, tuple(optima))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result, tables, given_c_in):
    point = result.point
    lines = [
        f"wenrix bound: {tables.kit} {tables.corner} {tables.temp:g} C, tables {tables.path}",
        "",
        f"Design point: core inverter at L {LENGTH:g} um, V_DS {VDS:g} V, V_SB {VSB:g} V, "
        f"gm/ID {point.gm_id:g} S/A",
        f"  {'device':<12}{'|V_GS|':>9}{'fT':>13}{'gamma':>9}",
    ]
    for name, figures in ((NFET, point.nfet), (PFET, point.pfet)):
        lines.append(f"  {name:<12}{figures['vgs']:>7.3f} V{engineering(figures['ft'], 'Hz'):>13}"
                     f"{figures['gamma']:>9.3f}")
    lines += [
        f"  {'inverter':<12}{'':>9}{engineering(point.ft, 'Hz'):>13}{point.gamma:>9.3f}"
        "   (pfet at the nfet's current, gamma gm-weighted)",
        "",
        f"C_PD {engineering(result.c_pd, 'F')}, C_IN {engineering(result.c_in, 'F')}"
        f"{'' if given_c_in else ' (= C_PD)'}, C_T {engineering(result.c_t, 'F')}, "
        f"BW {engineering(result.bw, 'Hz')}",
        f"Inverter with C_gg = C_IN: W_n {result.width_n:.1f} um, W_p {result.width_p:.1f} um, "
        f"I_D {engineering(result.current, 'A')}",
        "",
        f"Transimpedance limit fT / (2 pi C_T BW^2)   {engineering(result.limit, 'Ohm')}",
        "",
        "Optimum R_F = (3 b2 / b3) (C_IN / C_T) (1 / gamma) fT / (2 pi C_T BW^2)",
        f"  {'response':<13}{'b2':>8}{'thesis':>8}{'b3':>8}{'thesis':>8}{'3 b2/b3':>9}{'R_F':>12}",
    ]
    for optimum in result.optima:
        coefficients = optimum.coefficients
        thesis_b2, thesis_b3 = optimum.thesis
        lines.append(f"  {coefficients.name:<13}{coefficients.b2:>8.4f}{thesis_b2:>8g}"
                     f"{coefficients.b3:>8.4f}{thesis_b3:>8g}{optimum.ratio:>9.4f}"
                     f"{engineering(optimum.r_f, 'Ohm'):>12}")
    lines += [
        "",
        "b2 and b3 are computed by numeric integration and used; the thesis values",
        "(Valenzuela 2022, section 2.1.2) are printed for comparison only.",
    ]
    return "\n".join(lines)
