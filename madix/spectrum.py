import math

import numpy

from madix.errors import MeasurementError
from madix.figures import finite

_MIN_POINTS_PER_PERIOD = 16
_PERIOD_TOLERANCE = 1e-6

# points closer than this share of the mean step are dropped before the cubic, whose weights grow as the
# inverse of the gap and would magnify the solver's own tolerance into the resampled wave
_CLOSEST_GAP = 0.25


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
    samples = resample(time, values, grid)
    return [complex(2.0 / points * numpy.sum(samples * numpy.exp(-2j * math.pi * frequency * grid)))
            for frequency in frequencies]


def resample(time, values, grid):
    """Values at the grid from a four-point cubic through the simulator's own points.

    A linear resampling reads a tone at f low by up to 1 - cos(pi f dt) between points dt apart
    (0.07 dB for 4 GHz at 10 ps), where the cubic stays under 0.01 dB at 20 ps.
    """
    time, values = _waveform(time, values)
    grid = numpy.asarray(grid, dtype=float)
    if grid.ndim != 1:
        raise MeasurementError("grid must be a vector")
    if grid.size and (grid.min() < time[0] or grid.max() > time[-1]):
        raise MeasurementError(
            f"grid [{grid.min():g}, {grid.max():g}] is outside the waveform [{time[0]:g}, {time[-1]:g}]")
    if not grid.size:
        return numpy.zeros(0)
    time, values = _spread(time, values, grid.min(), grid.max())
    if time.size < 4:
        return numpy.interp(grid, time, values)

    # nodes k-1, k, k+1 and k+2 around each grid point, shifted inwards at the ends
    index = numpy.clip(numpy.searchsorted(time, grid, side="right") - 1, 1, time.size - 3)
    nodes = index[:, None] + numpy.arange(-1, 3)[None, :]
    t = time[nodes]
    v = values[nodes]
    result = numpy.zeros(grid.shape)
    for j in range(4):
        weight = numpy.ones(grid.shape)
        for m in range(4):
            if m != j:
                weight *= (grid - t[:, m]) / (t[:, j] - t[:, m])
        result += weight * v[:, j]
    return result


def _spread(time, values, first, last):
    # the points that the grid needs, two more at each side, less those that follow their neighbour too closely
    low = max(numpy.searchsorted(time, first, side="right") - 3, 0)
    high = min(numpy.searchsorted(time, last, side="left") + 3, time.size)
    time, values = time[low:high], values[low:high]
    if time.size < 3:
        return time, values
    gap = _CLOSEST_GAP * (time[-1] - time[0]) / (time.size - 1)
    keep = numpy.concatenate(([True], numpy.diff(time) >= gap))
    if not keep[-1] and numpy.flatnonzero(keep)[-1] > 0:
        # keep the end point, which the grid may reach, in place of its close neighbour
        keep[numpy.flatnonzero(keep)[-1]] = False
        keep[-1] = True
    return time[keep], values[keep]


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
