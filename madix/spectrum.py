import math

import numpy

from madix.errors import MeasurementError
from madix.figures import finite

_MIN_POINTS_PER_PERIOD = 16
_PERIOD_TOLERANCE = 1e-6


def phasor(time, values, frequency, start, stop, points=None):
    return phasors(time, values, [frequency], start, stop, points)[0]


def phasors(time, values, frequencies, start, stop, points=None):
    time, values = _waveform(time, values)
    frequencies = [_positive(frequency, "frequency") for frequency in frequencies]
    if not frequencies:
        raise MeasurementError("no frequency asked for")
    start = finite(start, "window start")
    stop = finite(stop, "window stop")
    if not start < stop:
        raise MeasurementError(f"bad window [{start:g}, {stop:g})")
    span = stop - start

    # the time vector must reach both window edges
    slack = 1e-9 * span
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"window [{start:g}, {stop:g}) is outside the waveform "
            f"[{time[0]:g}, {time[-1]:g}]")

    cycles = []
    for frequency in frequencies:
        count = span * frequency
        whole = round(count)
        if whole < 1 or abs(count - whole) > _PERIOD_TOLERANCE:
            raise MeasurementError(
                f"window of {span:g} s holds {count:.9g} periods of {frequency:g} Hz, "
                "not a whole number")
        cycles.append(whole)

    if points is None:
        points = max(_raw_points(time, start, stop), _MIN_POINTS_PER_PERIOD * max(cycles))
    elif isinstance(points, bool) or not isinstance(points, (int, numpy.integer)):
        raise MeasurementError(f"point count {points!r} is not an integer")
    elif points <= 2 * max(cycles):
        raise MeasurementError(
            f"{points} points cannot resolve {max(cycles)} periods in the window")

    grid = start + span * numpy.arange(points) / points
    samples = numpy.interp(grid, time, values)
    return [complex(2.0 / points * numpy.sum(samples * numpy.exp(-2j * math.pi * frequency * grid)))
            for frequency in frequencies]


def _raw_points(time, start, stop):
    # the mean raw step, so that a uniform simulator grid maps onto itself
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2 or inside[-1] == inside[0]:
        return 0
    step = (inside[-1] - inside[0]) / (inside.size - 1)
    return int(round((stop - start) / step))


def _waveform(time, values):
    time = numpy.asarray(time)
    values = numpy.asarray(values)
    if numpy.iscomplexobj(time) or numpy.iscomplexobj(values):
        raise MeasurementError("waveform must be real")
    time = time.astype(float)
    values = values.astype(float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError(
            f"time {time.shape} and values {values.shape} are not matching vectors")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasurementError("non-finite sample in the waveform")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time vector goes backwards")
    return time, values


def _positive(number, what):
    number = finite(number, what)
    if number <= 0:
        raise MeasurementError(f"{what} {number:g} must be positive")
    return number
