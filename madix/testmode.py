import math

from madix.errors import MeasurementError
from madix.testmode_constants import CONSTANTS

REFERENCE_A = 120e-6
ROOM_K = 300.15
NOMINAL_V = 1.8
REFERENCE_OHM = 3000.0


def features(replica_a, common_mode_v, vdd_v, temperature_c):
    """The known part of the predicted gain in dB, and the terms that multiply the fitted constants.

    Each load carries one held tail current, so vdd - v_cm is I R_L, and the gain goes as gm R_L.
    gm/I of the conducting switch falls as the die warms and as the replica current density rises,
    and a higher supply leaves the switches and the followers further from triode. The ratio of the two readings
    gives the resistor corner apart from the transistor corner, because a low tail resistor takes a larger share
    of the rf current from the switches.
    """
    headroom = vdd_v - common_mode_v
    if not (math.isfinite(replica_a) and replica_a > 0):
        raise MeasurementError(f"replica current {replica_a!r} A is not a positive number")
    if not (math.isfinite(headroom) and headroom > 0):
        raise MeasurementError(f"common mode {common_mode_v!r} V is not below the supply {vdd_v!r} V")
    if not (math.isfinite(temperature_c) and temperature_c > -273.15):
        raise MeasurementError(f"test temperature {temperature_c!r} C is not a temperature")
    known = 20 * math.log10(headroom)
    terms = [1.0, 20 * math.log10((temperature_c + 273.15) / ROOM_K), math.log10(replica_a / REFERENCE_A), vdd_v - NOMINAL_V,
             20 * math.log10(headroom / replica_a / REFERENCE_OHM)]
    return known, terms


def predict_gain_db(replica_a, common_mode_v, vdd_v, temperature_c, constants=CONSTANTS):
    known, terms = features(replica_a, common_mode_v, vdd_v, temperature_c)
    # a constants file left from another form of the formula would otherwise drop terms without a word
    if len(constants) != len(terms):
        raise MeasurementError(f"{len(constants)} constants for a formula of {len(terms)} terms: refit with madix/fit_testmode.py")
    return known + sum(constant * term for constant, term in zip(constants, terms))
