# ==============================================================================
# tests/test_personick.py        Personick coefficients and the response classifier
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from wenrix import personick
from wenrix.personick import PersonickError

CLOSED = 1e-3         # relative, closed forms
SAMPLED = 1e-2        # relative, sampled data


def second_order_closed(q):
    """b2 and b3 of 1 / (s^2 + s/Q + 1), from the integral pi Q / 2 of both moments."""
    shape = 2 - 1 / q ** 2
    corner = math.sqrt((shape + math.sqrt(shape ** 2 + 4)) / 2)
    return math.pi * q / (2 * corner), 3 * math.pi * q / (2 * corner ** 3)


def sampled_second_order(q, last, count=6000):
    frequency = np.geomspace(1e3, last, count)
    s = 1j * frequency / 1e9
    return frequency, 1 / (s ** 2 + s / q + 1)


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_butterworth_closed_form():
    response = personick.butterworth()
    assert float(response.b2) == pytest.approx(math.pi / (2 * math.sqrt(2)), rel=CLOSED)
    assert float(response.b3) == pytest.approx(3 * math.pi / (2 * math.sqrt(2)), rel=CLOSED)


def test_bessel_closed_form():
    response = personick.bessel()
    assert float(response.b2) == pytest.approx(1.1536, rel=CLOSED)
    assert float(response.b3) == pytest.approx(5.599, rel=CLOSED)


@pytest.mark.parametrize("q", [0.5, 1.0, 2.0])
def test_second_order_any_q(q):
    b2, b3 = second_order_closed(q)
    response = personick.second_order(q)
    assert float(response.b2) == pytest.approx(b2, rel=CLOSED)
    assert float(response.b3) == pytest.approx(b3, rel=CLOSED)


# ------------------------------------------------------------------------------
# First order
# ------------------------------------------------------------------------------

def test_first_order_b3_is_divergent():
    response = personick.first_order()
    assert float(response.b2) == pytest.approx(math.pi / 2, rel=CLOSED)
    assert response.b3.divergent and response.b3.value is None
    assert str(response.b3) == "divergent"
    assert f"{response.b3:>10.4f}".strip() == "divergent"
    with pytest.raises(PersonickError):
        float(response.b3)


def test_first_order_is_not_butterworth():
    response = personick.first_order()
    assert personick.classify(response.b2, response.b3) == "first-order"
    assert personick.deviation(response, personick.butterworth()) == math.inf
    assert personick.classify(personick.butterworth().b2, response.b3) is None


# ------------------------------------------------------------------------------
# Classifier edges around Butterworth
# ------------------------------------------------------------------------------

def butterworth_deviation(q):
    b2, b3 = second_order_closed(q)
    exact = math.pi / (2 * math.sqrt(2))
    return max(abs(b2 / exact - 1), abs(b3 / (3 * exact) - 1))


@pytest.mark.parametrize("side", [-1, 1])
def test_classifier_edges(side):
    centre = 1 / math.sqrt(2)
    far = centre * (1 + 0.3 * side)
    edge = brentq(lambda q: butterworth_deviation(q) - personick.TOLERANCE, *sorted((centre, far)))

    inside  = personick.second_order(edge * (1 - 0.0005 * side))
    outside = personick.second_order(edge * (1 + 0.0005 * side))
    assert personick.classify(inside.b2, inside.b3) == "Butterworth"
    assert personick.classify(outside.b2, outside.b3) is None


# ------------------------------------------------------------------------------
# Sampled data
# ------------------------------------------------------------------------------

def test_sampled_second_order():
    q = 0.9
    b2, b3 = second_order_closed(q)
    result = personick.sampled(*sampled_second_order(q, 1e14))
    assert float(result.b2) == pytest.approx(b2, rel=SAMPLED)
    assert float(result.b3) == pytest.approx(b3, rel=SAMPLED)
    assert personick.classify(result.b2, result.b3) is None


def test_sampled_first_order_b3_is_divergent():
    frequency = np.geomspace(1e3, 1e13, 4000)
    result = personick.sampled(frequency, np.abs(1 / (1 + 1j * frequency / 1e9)))
    assert float(result.b2) == pytest.approx(math.pi / 2, rel=SAMPLED)
    assert result.b3.divergent


@pytest.mark.parametrize("last, words", [(5e8, "falls 3 dB"), (5e9, "has fallen")])
def test_sampled_data_that_stop_early_fail(last, words):
    with pytest.raises(PersonickError, match=words):
        personick.sampled(*sampled_second_order(0.9, last))


# ------------------------------------------------------------------------------
# Classifier picks the worse coefficient
# ------------------------------------------------------------------------------

EXACT_B2 = math.pi / (2 * math.sqrt(2))
EXACT_B3 = 3 * EXACT_B2


@pytest.mark.parametrize("off", ["b2", "b3"])
@pytest.mark.parametrize("side", [-1, 1])
def test_either_coefficient_alone_decides(off, side):
    def pair(factor):
        return (EXACT_B2 * factor, EXACT_B3) if off == "b2" else (EXACT_B2, EXACT_B3 * factor)

    inside = 1 + side * personick.TOLERANCE * 0.99
    outside = 1 + side * personick.TOLERANCE * 1.01
    assert personick.classify(*pair(inside)) == "Butterworth"
    assert personick.classify(*pair(outside)) is None

    given = personick.Coefficients("given", math.nan, *(personick.Integral(value) for value in pair(outside)))
    assert personick.deviation(given, personick.butterworth()) == pytest.approx(
        personick.TOLERANCE * 1.01, rel=1e-3)


@pytest.mark.parametrize("b2, b3", [(-1.11, 3.33), (1.11, 0.0), (math.nan, 3.33), (1.11, math.inf),
                                    ("1.11", 3.33), (1.11, None), (True, 3.33)])
def test_classify_refuses_bad_coefficients(b2, b3):
    with pytest.raises(PersonickError, match="must be an Integral or a positive finite number"):
        personick.classify(b2, b3)


# ------------------------------------------------------------------------------
# Rational input guards
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("numerator, denominator, words", [
    ([1.0, 0.0],  [1.0, 1.0],       "H\\(0\\) must be finite and non-zero"),
    ([1.0],       [1.0, 1.0, 0.0],  "H\\(0\\) must be finite and non-zero"),
    ([1.0],       [1.0, -1.0],      "left half-plane"),
    ([1.0],       [1.0, 0.0, 1.0],  "left half-plane"),
    ([0.0],       [1.0, 1.0],       "numerator is zero"),
    ([1.0],       [math.nan, 1.0],  "denominator must be a list of finite numbers"),
    ([1.0, -1.0], [1.0, 1.0],       "never falls 3 dB"),
])
def test_rational_guards(numerator, denominator, words):
    with pytest.raises(PersonickError, match=words):
        personick.rational(numerator, denominator)


@pytest.mark.parametrize("q", [0.0, -1.0, math.inf, math.nan])
def test_second_order_refuses_bad_q(q):
    with pytest.raises(PersonickError, match="Q must be positive and finite"):
        personick.second_order(q)


# ------------------------------------------------------------------------------
# Sampled input guards
# ------------------------------------------------------------------------------

def test_too_few_samples_fail():
    frequency, response = sampled_second_order(0.7, 1e14, count=7)
    with pytest.raises(PersonickError, match="7 samples are too few"):
        personick.sampled(frequency, response)
    personick.sampled(*sampled_second_order(0.7, 1e14, count=400))


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_samples_fail(value):
    frequency, response = sampled_second_order(0.7, 1e14)
    response[100] = value
    with pytest.raises(PersonickError, match="samples must be finite"):
        personick.sampled(frequency, response)
    frequency[100] = value
    with pytest.raises(PersonickError, match="samples must be finite"):
        personick.sampled(frequency, np.abs(sampled_second_order(0.7, 1e14)[1]))


@pytest.mark.parametrize("change", ["repeat", "reverse", "negative"])
def test_frequencies_must_increase(change):
    frequency, response = sampled_second_order(0.7, 1e14)
    if change == "repeat":
        frequency[200] = frequency[199]
    elif change == "reverse":
        frequency, response = frequency[::-1].copy(), response[::-1].copy()
    else:
        frequency[0] = -1.0
    with pytest.raises(PersonickError, match="non-negative and strictly increasing"):
        personick.sampled(frequency, response)


def test_shape_mismatch_fails():
    frequency, response = sampled_second_order(0.7, 1e14)
    with pytest.raises(PersonickError, match="1-D arrays of one length"):
        personick.sampled(frequency, response[:-1])


def test_decibel_magnitude_fails():
    frequency, response = sampled_second_order(0.7, 1e14)
    decibels = 20 * np.log10(np.abs(response))
    with pytest.raises(PersonickError, match="cannot be negative"):
        personick.sampled(frequency, decibels)


def test_all_zero_response_fails():
    frequency, _ = sampled_second_order(0.7, 1e14)
    with pytest.raises(PersonickError, match="low-frequency response is zero"):
        personick.sampled(frequency, np.zeros(frequency.size))


def test_first_sample_must_lie_a_decade_below():
    # The -3 dB frequency of Q = 1/sqrt(2) at 1 GHz is 1 GHz itself.
    frequency, response = sampled_second_order(1 / math.sqrt(2), 1e14)
    for first, fails in ((0.99e8, False), (1.01e8, True)):
        keep = frequency >= first
        if fails:
            with pytest.raises(PersonickError, match="must lie a decade"):
                personick.sampled(frequency[keep], response[keep])
        else:
            personick.sampled(frequency[keep], response[keep])


# ------------------------------------------------------------------------------
# Sampled tail rules
# ------------------------------------------------------------------------------
# |H|^2 is flat to KNEE, then falls as KNEE^4 / f^4. The b3 integrand is then
# f^2 beneath the knee and KNEE^4 / f^2 above it, so the share of the b3
# integral beyond a last sample at F is (KNEE / F) / (4 / 3), and 75 KNEE is
# exactly the TAIL edge of 1 %. b2's share there is 3e-7.

KNEE = 1e9


def knee_response(last, floor=0.0, count=20000):
    frequency = np.unique(np.concatenate([np.geomspace(KNEE / 1e3, KNEE, count),
                                          np.geomspace(KNEE, last, count)]))
    power = np.where(frequency <= KNEE, 1.0, (KNEE / frequency) ** 4)
    return frequency, np.sqrt(np.maximum(power, floor))


def test_tail_edge_by_hand():
    assert 0.75 * KNEE / (75 * KNEE) == pytest.approx(personick.TAIL)


@pytest.mark.parametrize("factor, fails", [(1.02, False), (1 / 1.02, True)])
def test_tail_share_edge(factor, fails):
    frequency, magnitude = knee_response(75 * KNEE * factor)
    if fails:
        with pytest.raises(PersonickError, match=r"of the b3 integral lies beyond"):
            personick.sampled(frequency, magnitude)
    else:
        result = personick.sampled(frequency, magnitude)
        assert float(result.b3) > 0


# A floor that |H|^2 reaches ends the fall, so the last octave is flat and
# both integrands fall no faster than 1/f. Below FALLEN, and a decade or more
# beyond the -3 dB frequency, that is a divergence; above it the data are
# taken to stop too early.

@pytest.mark.parametrize("floor, last, divergent", [
    (personick.FALLEN * 0.99, 1e3 * KNEE, True),
    (personick.FALLEN * 1.01, 1e3 * KNEE, False),
    (personick.FALLEN * 0.5,  8 * KNEE,   False),
])
def test_fallen_edge(floor, last, divergent):
    frequency, magnitude = knee_response(last, floor)
    if divergent:
        result = personick.sampled(frequency, magnitude)
        assert result.b2.divergent and result.b3.divergent
    else:
        with pytest.raises(PersonickError, match="falls no faster than 1/f"):
            personick.sampled(frequency, magnitude)


def test_last_octave_needs_non_zero_samples():
    frequency, magnitude = knee_response(1e3 * KNEE)
    magnitude[frequency >= frequency[-1] / 2] = 0.0
    with pytest.raises(PersonickError, match="last octave needs three or more non-zero samples"):
        personick.sampled(frequency, magnitude)
