import math

from madix.errors import MeasurementError
from madix.testmode_constants import CONSTANTS

REFERENCE_A = 240e-6
ROOM_K = 300.15
NOMINAL_V = 1.8
# gm/I of a 48/0.15 um switch at its held density (about 30 uA/um) falls by 10 dB a decade of current at tt,
# the square-law end of the range, from a dc sweep of the device at 0.75 and 1.1 V drain to source
DENSITY_DB_PER_DECADE = -10.0


def features(replica_a, common_mode_v, vdd_v, temperature_c):
    """The known part of the predicted gain in dB, and the terms that multiply the fitted constants.

    The gain goes as (2/pi) (gm + gmb) R_L times the losses after the core, which is gm/I times I R_L.
    Known part, each reading at its physical weight:
      20 log10(VDD - V_cm) with weight one, because each load carries one held tail current, so VDD - V_cm is I R_L.
      log10(I_rep / 240 uA) at -10 dB a decade, the slope of the switch's gm/I with its current density.
    Fitted terms:
      1: the offset, which holds 2/pi, gmb/gm, the running-to-held ratio of gm R_L and the follower and IF load losses.
      20 log10(T / 300.15 K): gm/I at a given density falls as the die warms (thermal voltage and mobility).
      VDD - 1.8 V: a lower supply leaves the running switches and the followers closer to triode.
    """
    headroom = vdd_v - common_mode_v
    if not (math.isfinite(replica_a) and replica_a > 0):
        raise MeasurementError(f"replica current {replica_a!r} A is not a positive number")
    if not (math.isfinite(vdd_v) and vdd_v > 0):
        raise MeasurementError(f"supply {vdd_v!r} V is not a positive number")
    if not (math.isfinite(headroom) and headroom > 0):
        raise MeasurementError(f"common mode {common_mode_v!r} V is not below the supply {vdd_v!r} V")
    if not (math.isfinite(temperature_c) and temperature_c > -273.15):
        raise MeasurementError(f"test temperature {temperature_c!r} C is not a temperature")
    known = 20 * math.log10(headroom) + DENSITY_DB_PER_DECADE * math.log10(replica_a / REFERENCE_A)
    terms = [1.0, 20 * math.log10((temperature_c + 273.15) / ROOM_K), vdd_v - NOMINAL_V]
    return known, terms


def predict_gain_db(replica_a, common_mode_v, vdd_v, temperature_c, constants=CONSTANTS):
    known, terms = features(replica_a, common_mode_v, vdd_v, temperature_c)
    # a constants file left from another form of the formula would otherwise drop terms without a word
    if len(constants) != len(terms):
        raise MeasurementError(f"{len(constants)} constants for a formula of {len(terms)} terms: refit with madix/fit_testmode.py")
    if not all(math.isfinite(constant) for constant in constants):
        raise MeasurementError(f"constants {constants!r} are not all finite numbers")
    return known + sum(constant * term for constant, term in zip(constants, terms))
