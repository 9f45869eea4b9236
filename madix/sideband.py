import cmath
import math

from madix.errors import MeasurementError
from madix.figures import finite


def quadrature_error(in_phase, quadrature):
    """(g, theta in degrees) of a pair of IF phasors for an RF tone above the LO, with the Q LO lagging.

    The wanted Q output then leads I by 90 degrees, so g = |Q|/|I| and theta = phase(Q) - phase(I) - 90 degrees,
    wrapped to (-180, 180]."""
    in_phase, quadrature = _phasor(in_phase, "I"), _phasor(quadrature, "Q")
    gain = abs(quadrature) / abs(in_phase)
    theta = math.degrees(cmath.phase(quadrature / (1j * in_phase)))
    return gain, 180.0 if theta == -180.0 else theta


def image_rejection_db(gain, theta_deg):
    """IRR = (1 + 2g cos(theta) + g^2) / (1 - 2g cos(theta) + g^2), in dB. A swapped pair reads negative."""
    gain = finite(gain, "gain ratio")
    theta = math.radians(finite(theta_deg, "phase error"))
    if gain <= 0:
        raise MeasurementError(f"gain ratio {gain:g} must be positive")
    wanted = 1 + 2 * gain * math.cos(theta) + gain ** 2
    image = 1 - 2 * gain * math.cos(theta) + gain ** 2

    # only an exact pair reaches zero, which no simulated circuit gives
    if wanted <= 0 or image <= 0:
        raise MeasurementError(f"g = {gain:.9g} and theta = {theta_deg:.9g} deg give no finite image rejection")
    return 10 * math.log10(wanted / image)


def image_rejection(in_phase, quadrature):
    """(IRR in dB, g, theta in degrees) from the I and Q phasors of one IF tone."""
    gain, theta = quadrature_error(in_phase, quadrature)
    return image_rejection_db(gain, theta), gain, theta


def _phasor(value, what):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} phasor {value!r} is not a number") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"{what} phasor {value!r} is not finite")
    if value == 0:
        raise MeasurementError(f"{what} phasor is zero, so there is no tone to compare")
    return value
