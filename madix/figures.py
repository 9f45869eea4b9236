import math
import re
import sys

from madix.errors import MeasurementError

_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def db20(ratio):
    ratio = finite(ratio, "ratio")
    if ratio <= 0:
        raise MeasurementError(f"ratio {ratio:g} has no decibel value")
    return 20.0 * math.log10(ratio)


def emit(name, value, out=None):
    # sys.stdout is looked up at call time so that redirected output is honoured
    if out is None:
        out = sys.stdout
    if not isinstance(name, str) or not _IDENTIFIER.fullmatch(name):
        raise MeasurementError(f"figure name {name!r} is not a plain identifier")
    value = finite(value, name)
    print(f"{name} = {value:.6g}", file=out)


def worst(named_values, lowest=True):
    pairs = list(named_values.items() if hasattr(named_values, "items") else named_values)
    if not pairs:
        raise MeasurementError("no values to choose from")
    checked = []
    for pair in pairs:
        try:
            name, value = pair
        except (TypeError, ValueError):
            raise MeasurementError(f"{pair!r} is not a (name, value) pair") from None
        checked.append((name, finite(value, name)))
    pick = min if lowest else max
    return pick(checked, key=lambda pair: pair[1])


def finite(value, what):
    if isinstance(value, bool):
        raise MeasurementError(f"{what}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{what}: value {number} is not finite")
    return number
