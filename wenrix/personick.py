# ==============================================================================
# wenrix/personick.py        Personick noise-bandwidth coefficients b2 and b3
# ==============================================================================

import math
import re
from dataclasses import dataclass
from functools import cache

import numpy as np
from scipy.integrate import quad, trapezoid
from scipy.optimize import brentq

TOLERANCE = 0.02      # relative, on both b2 and b3, for classify()
TAIL      = 0.01      # sampled data: largest share of an integral beyond the last sample
FALLEN    = 0.01      # sampled data: |H|^2 at the last sample before a slope can mean divergence
HALF      = 0.5       # |H|^2 at the -3 dB frequency

# b2 weighs |H|^2 and b3 weighs f^2 |H|^2.
MOMENTS = {"b2": 0, "b3": 2}
SCALE   = {"b2": 1.0, "b3": 3.0}


class PersonickError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Integral:
    """One coefficient; a divergent one has no value and prints as divergent."""

    value: float | None
    divergent: bool = False

    def __post_init__(self):
        if self.divergent and self.value is not None:
            raise PersonickError("a divergent coefficient carries no value")
        if not self.divergent and (self.value is None or not math.isfinite(self.value)):
            raise PersonickError(f"a convergent coefficient needs a finite value, not {self.value}")

    def __float__(self):
        if self.divergent:
            raise PersonickError("the integral is divergent and has no value")
        return float(self.value)

    def __str__(self):
        return "divergent" if self.divergent else f"{self.value:.4f}"

    def __format__(self, spec):
        if not spec:
            return str(self)
        if not self.divergent:
            return format(self.value, spec)
        # Keeps the width and alignment of a numeric spec such as ">9.4f".
        match = re.match(r"([<>^]?)(\d*)", spec)
        return format("divergent", f"{match.group(1) or '>'}{match.group(2)}")


DIVERGENT = Integral(None, True)


@dataclass(frozen=True)
class Coefficients:
    name: str
    bw: float           # -3 dB frequency, in the units of the response
    b2: Integral
    b3: Integral

    def __str__(self):
        return f"{self.name}: b2 {self.b2}, b3 {self.b3}"


# ------------------------------------------------------------------------------
# Rational responses
# ------------------------------------------------------------------------------

def trim(coefficients, label):
    array = np.atleast_1d(np.asarray(coefficients, dtype=float))
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise PersonickError(f"{label} must be a list of finite numbers")
    nonzero = np.flatnonzero(array)
    if nonzero.size == 0:
        raise PersonickError(f"{label} is zero")
    return array[nonzero[0]:]


def rational(numerator, denominator, name="rational"):
    """b2 and b3 of H(s) = N(s) / D(s), coefficients highest power first.

    The response is scaled to |H(0)| = 1 and its -3 dB frequency is the
    lowest at which |H|^2 falls to one half."""
    numerator   = trim(numerator, f"{name} numerator")
    denominator = trim(denominator, f"{name} denominator")
    if numerator[-1] == 0 or denominator[-1] == 0:
        raise PersonickError(f"{name}: H(0) must be finite and non-zero")
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise PersonickError(f"{name}: every pole must lie in the left half-plane")

    gain = numerator[-1] / denominator[-1]

    def power(x):
        s = 1j * np.asarray(x, dtype=float)
        return np.abs(np.polyval(numerator, s) / np.polyval(denominator, s) / gain) ** 2

    # Edges of the integration pieces: the natural frequencies and the zeros.
    zeros  = np.roots(numerator) if numerator.size > 1 else np.array([])
    marks  = np.abs(np.concatenate([poles, zeros]))
    marks  = np.unique(marks[marks > 0])
    scale  = float(marks.max())

    bw = corner(power, float(marks.min()), scale, name)
    relative = denominator.size - numerator.size

    results = {}
    for key, moment in MOMENTS.items():
        # The integrand falls as x^(moment - 2 relative) at high frequency.
        if 2 * relative - moment <= 1:
            results[key] = DIVERGENT
            continue
        area = moment_integral(lambda x: x ** moment * power(x), sorted({*marks, bw}), scale)
        results[key] = Integral(SCALE[key] * area / bw ** (moment + 1))
    return Coefficients(name, bw, results["b2"], results["b3"])


def corner(power, low, high, name):
    """Lowest frequency where |H|^2 reaches one half, by a log scan and brentq."""
    grid = np.geomspace(low * 1e-4, high * 1e4, 8001)
    below = np.flatnonzero(power(grid) <= HALF)
    if below.size == 0:
        raise PersonickError(f"{name}: |H| never falls 3 dB below its DC value")
    index = below[0]
    if index == 0:
        raise PersonickError(f"{name}: |H| is already 3 dB down at {grid[0]:g}")
    return brentq(lambda x: power(x) - HALF, grid[index - 1], grid[index], xtol=1e-14, rtol=1e-13)


def moment_integral(integrand, marks, scale):
    """Integral from 0 to infinity, in pieces up to ten times the highest
    natural frequency and by the mapping x = edge / t beyond."""
    edge = 10.0 * max(scale, max(marks))
    options = {"epsabs": 0.0, "epsrel": 1e-11, "limit": 400}

    near, _ = quad(integrand, 0.0, edge, points=[mark for mark in marks if mark < edge], **options)
    far, _  = quad(lambda t: integrand(edge / t) * edge / t ** 2 if t > 0 else 0.0, 0.0, 1.0, **options)
    return near + far


# ------------------------------------------------------------------------------
# Named responses
# ------------------------------------------------------------------------------

BUTTERWORTH_Q = 1 / math.sqrt(2)
BESSEL_Q      = 1 / math.sqrt(3)


@cache
def first_order():
    return rational([1.0], [1.0, 1.0], "first-order")


@cache
def second_order(q, name=None):
    if not (q > 0 and math.isfinite(q)):
        raise PersonickError(f"Q must be positive and finite, not {q}")
    return rational([1.0], [1.0, 1.0 / q, 1.0], name or f"second-order Q {q:g}")


@cache
def butterworth():
    return second_order(BUTTERWORTH_Q, "Butterworth")


@cache
def bessel():
    # 3 / (s^2 + 3 s + 3), the second-order Bessel polynomial.
    return rational([3.0], [1.0, 3.0, 3.0], "Bessel")


def named():
    return {response.name: response for response in (first_order(), butterworth(), bessel())}


# ------------------------------------------------------------------------------
# Sampled responses
# ------------------------------------------------------------------------------

def sampled(frequency, response, name="sampled"):
    """b2 and b3 of a response given at frequencies in Hz (the AC output of a
    bench), complex or as a linear magnitude.

    The first sample stands for DC and must lie a decade or more below the
    -3 dB frequency. The integrals are trapezoid sums over the samples, so the
    data must run until the response has fallen: if the last octave's slope
    leaves more than TAIL of an integral beyond the last sample, that is an
    error. An integrand that does not fall faster than 1/f over the last octave,
    with |H|^2 already below FALLEN there, is reported as divergent."""
    frequency = np.asarray(frequency, dtype=float)
    response  = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise PersonickError(f"{name}: frequency and response must be 1-D arrays of one length")
    if frequency.size < 8:
        raise PersonickError(f"{name}: {frequency.size} samples are too few")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise PersonickError(f"{name}: samples must be finite")
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise PersonickError(f"{name}: frequencies must be non-negative and strictly increasing")
    if not np.iscomplexobj(response) and np.any(response < 0):
        raise PersonickError(f"{name}: a real response is read as a linear magnitude and cannot be "
                             "negative (pass complex values, or magnitudes rather than dB)")

    magnitude = np.abs(response).astype(float)
    if magnitude[0] <= 0:
        raise PersonickError(f"{name}: the low-frequency response is zero")
    power = (magnitude / magnitude[0]) ** 2

    # -3 dB point
    below = np.flatnonzero(power <= HALF)
    if below.size == 0:
        raise PersonickError(f"{name}: the data stop at {frequency[-1]:.4g} Hz before the response "
                             f"falls 3 dB (last sample {10 * math.log10(power[-1]):.2f} dB)")
    index = below[0]
    bw = interpolate_corner(frequency[index - 1:index + 1], power[index - 1:index + 1])
    if frequency[0] > bw / 10:
        raise PersonickError(f"{name}: the first sample ({frequency[0]:.4g} Hz) must lie a decade "
                             f"or more below the -3 dB frequency ({bw:.4g} Hz)")

    # slope of |H|^2 over the last octave
    last = frequency >= frequency[-1] / 2
    if np.count_nonzero(last) < 3 or np.any(power[last] <= 0):
        raise PersonickError(f"{name}: the last octave needs three or more non-zero samples")
    slope = np.polyfit(np.log(frequency[last]), np.log(power[last]), 1)[0]

    results = {}
    for key, moment in MOMENTS.items():
        integrand = frequency ** moment * power
        # The span from DC to the first sample is taken as flat.
        area = trapezoid(integrand, frequency) + frequency[0] ** (moment + 1) / (moment + 1)
        exponent = slope + moment

        if exponent >= -1:
            if power[-1] <= FALLEN and frequency[-1] >= 10 * bw:
                results[key] = DIVERGENT
                continue
            raise PersonickError(f"{name}: the data stop at {frequency[-1]:.4g} Hz before the response "
                                 f"has fallen; the {key} integrand still falls no faster than 1/f")

        tail = integrand[-1] * frequency[-1] / -(exponent + 1)
        share = tail / (area + tail)
        if share > TAIL:
            raise PersonickError(f"{name}: the data stop at {frequency[-1]:.4g} Hz before the response "
                                 f"has fallen; about {share:.1%} of the {key} integral lies beyond "
                                 f"the last sample (limit {TAIL:.0%})")
        results[key] = Integral(SCALE[key] * area / bw ** (moment + 1))
    return Coefficients(name, bw, results["b2"], results["b3"])


def interpolate_corner(frequency, power):
    """-3 dB frequency between two samples, linear in dB against log f."""
    low, high = frequency
    decibels = 10 * np.log10(np.maximum(power, 1e-300))
    target = 10 * math.log10(HALF)
    fraction = (decibels[0] - target) / (decibels[0] - decibels[1])
    if low <= 0:
        return float(low + fraction * (high - low))
    return float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))


# ------------------------------------------------------------------------------
# Classifier
# ------------------------------------------------------------------------------

def deviation(ours, reference):
    """Largest relative difference of b2 and b3; infinite when only one diverges."""
    worst = 0.0
    for key in MOMENTS:
        mine, theirs = getattr(ours, key), getattr(reference, key)
        if mine.divergent or theirs.divergent:
            if mine.divergent != theirs.divergent:
                return math.inf
            continue
        worst = max(worst, abs(mine.value / theirs.value - 1))
    return worst


def classify(b2, b3, tolerance=TOLERANCE):
    """Name of the named response whose b2 and b3 both lie within tolerance
    (relative) of the given pair, or None. A divergent coefficient matches only
    a divergent one, so a first-order response never passes for Butterworth."""
    pair = Coefficients("given", math.nan, as_integral(b2, "b2"), as_integral(b3, "b3"))
    scored = [(deviation(pair, response), name) for name, response in named().items()]
    best, name = min(scored)
    return name if best <= tolerance else None


def as_integral(value, key):
    if isinstance(value, Integral):
        return value
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if number and math.isfinite(value) and value > 0:
        return Integral(float(value))
    raise PersonickError(f"{key} must be an Integral or a positive finite number, not {value!r}")
