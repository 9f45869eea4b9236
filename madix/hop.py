import math

import numpy

from madix import plan
from madix.errors import MeasurementError
from madix.figures import db20, finite, worst
from madix.measure import analysis_times, differential
from madix.rawfile import read
from madix.spectrum import phasor, resample

HOP_S = 100e-9
HOPS = ((1, 3), (3, 1))
IF_HZ = 136e6

# from the end of the guard interval (5 samples at 528 MHz) into the symbol
WINDOW_START_S = 9.47e-9
WINDOW_STOP_S = 40e-9

# both runs are interpolated onto this grid, because ngspice adds points of its own at breakpoints
STEP_S = 5e-12


def hop_file(first, final):
    return f"hop_{first}to{final}.raw"


def steady_file(channel):
    return f"steady_ch{channel}.raw"


def if_output(path):
    waves = read(path, ["time", "v(ifp)", "v(ifn)"])
    time = waves["time"]
    if time.size < 2 or numpy.any(numpy.diff(time) < 0):
        raise MeasurementError(f"{path}: time vector is not a rising sequence")
    return time, differential(waves, "v(ifp)", "v(ifn)")


def resampled(time, values, start, stop, step=STEP_S):
    slack = 1e-3 * step
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(
            f"window [{start:g}, {stop:g}] is outside the run [{time[0]:g}, {time[-1]:g}]")
    points = int(round((stop - start) / step)) + 1
    grid = numpy.clip(numpy.linspace(start, stop, points), time[0], time[-1])
    return grid, resample(time, values, grid)


def if_amplitude(time, values, hop_s=HOP_S, settle_s=HOP_S):
    """Peak IF amplitude over the whole IF periods that fit between the settling time (the hop's own time) and the end
    of the hop window."""
    stop = hop_s + WINDOW_STOP_S
    periods = math.floor(round((stop - settle_s) * IF_HZ, 9))
    if periods < 1:
        raise MeasurementError(f"no whole {IF_HZ:g} Hz period between {settle_s:g} s and {stop:g} s")
    amplitude = abs(phasor(time, values, IF_HZ, stop - periods / IF_HZ, stop))

    # a converted tone comes near the output's peak, so under a thousandth of it is only leakage
    if amplitude <= 1e-3 * numpy.max(numpy.abs(values)):
        raise MeasurementError(f"no {IF_HZ:g} Hz tone at the if output of the steady run")
    return amplitude


def settling_error_db(hop_time, hop_values, steady_time, steady_values, amplitude, hop_s=HOP_S):
    """Largest difference between the hop run and its steady reference inside the window, in dB of amplitude."""
    amplitude = finite(amplitude, "steady if amplitude")
    if amplitude <= 0:
        raise MeasurementError(f"steady if amplitude {amplitude:g} must be positive")
    start, stop = hop_s + WINDOW_START_S, hop_s + WINDOW_STOP_S
    _, hopped = resampled(hop_time, hop_values, start, stop)
    _, steady = resampled(steady_time, steady_values, start, stop)
    largest = float(numpy.max(numpy.abs(hopped - steady)))

    # an exact match means the hop run never left its final channel
    if largest == 0:
        raise MeasurementError("the hop run equals its steady reference, so no hop was simulated")
    return db20(largest / amplitude)


def settling_figures(folder):
    """{figure name: value} for the two hops in a run folder."""
    amplitudes = {}
    errors = {}
    for first, final in HOPS:
        steady_time, steady_values = if_output(folder / steady_file(final))
        amplitudes[final] = if_amplitude(steady_time, steady_values)
        hop_time, hop_values = if_output(folder / hop_file(first, final))
        errors[f"{first}{final}"] = settling_error_db(hop_time, hop_values, steady_time, steady_values, amplitudes[final])

    figures = {"error_db": worst(errors, lowest=False)[1]}
    figures.update({f"error_{name}_db": error for name, error in errors.items()})
    figures.update({f"if_amp_ch{channel}_mv": 1e3 * amplitude for channel, amplitude in sorted(amplitudes.items())})
    return figures


def total_cpu_seconds(folder):
    # every run restarts ngspice's analysis clock, so the runs are summed
    return sum(analysis_times(folder / "run.log"))
