import cmath
import math

import pytest

from madix.errors import MeasurementError
from madix.sideband import image_rejection, image_rejection_db, quadrature_error


def pair(gain, theta_deg, reference=0.01 * cmath.exp(0.4j)):
    # q leads i by 90 degrees, plus the error
    return reference, gain * reference * cmath.exp(1j * math.radians(90 + theta_deg))


def test_known_gain_and_phase_error():
    irr, gain, theta = image_rejection(*pair(1.0345, 2.0))
    assert gain == pytest.approx(1.0345)
    assert theta == pytest.approx(2.0)
    expected = (1 + 2 * 1.0345 * math.cos(math.radians(2)) + 1.0345 ** 2) / \
               (1 - 2 * 1.0345 * math.cos(math.radians(2)) + 1.0345 ** 2)
    assert irr == pytest.approx(10 * math.log10(expected))
    # about 0.3 dB and 2 degrees together come near 30 dB
    assert 30.0 < irr < 34.0


def test_phase_error_sign():
    _, early = quadrature_error(*pair(1.0, 3.0))
    _, late = quadrature_error(*pair(1.0, -3.0))
    assert early == pytest.approx(3.0)
    assert late == pytest.approx(-3.0)


def test_gain_ratio_in_both_orders():
    assert quadrature_error(*pair(0.5, 0.0))[0] == pytest.approx(0.5)
    assert quadrature_error(*pair(2.0, 0.0))[0] == pytest.approx(2.0)
    assert image_rejection(*pair(0.5, 1.0))[0] == pytest.approx(image_rejection(*pair(2.0, 1.0))[0])


def test_near_ideal_pair_is_large_and_its_negation_is_the_image():
    wanted, _, theta = image_rejection(*pair(1.001, 0.1))
    assert wanted > 50
    in_phase, quadrature = pair(1.001, 0.1)
    swapped, _, swapped_theta = image_rejection(in_phase, -quadrature)
    assert swapped == pytest.approx(-wanted)
    assert abs(swapped_theta) == pytest.approx(180 - abs(theta), abs=1e-6)


def test_q_lagging_reads_as_the_image():
    in_phase = 0.02
    irr, _, theta = image_rejection(in_phase, -0.0201j * 1)
    assert irr < -40
    assert abs(theta) > 179


def test_exact_pair_has_no_finite_figure():
    with pytest.raises(MeasurementError, match="no finite"):
        image_rejection_db(1.0, 0.0)


@pytest.mark.parametrize("in_phase, quadrature", [(0, 0.01j), (0.01, 0), (float("nan"), 0.01j), ("x", 0.01j)])
def test_missing_or_garbled_tone(in_phase, quadrature):
    with pytest.raises(MeasurementError):
        image_rejection(in_phase, quadrature)


@pytest.mark.parametrize("gain", [0.0, -1.0, float("inf")])
def test_bad_gain_ratio(gain):
    with pytest.raises(MeasurementError):
        image_rejection_db(gain, 1.0)
