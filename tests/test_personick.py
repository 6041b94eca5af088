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
