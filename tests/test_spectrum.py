import cmath
import math

import numpy
import pytest

from madix import spectrum
from madix.errors import MeasurementError

FREQUENCY = 1e9
START = 1.25e-9
STOP = 11.25e-9


def ngspice_time(stop=12e-9, step=20e-12, seed=7):
    # uneven steps with a few very short ones, as the simulator writes around breakpoints
    rng = numpy.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, size=int(2 * stop / step))
    steps[::37] = step * 1e-3
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time < stop]
    return numpy.append(time, stop)


def assert_phasor(measured, expected):
    assert abs(measured) == pytest.approx(abs(expected), rel=5e-3)
    assert abs(math.degrees(cmath.phase(measured / expected))) < 1.0


def tone(time, amplitude, degrees, frequency=FREQUENCY):
    return amplitude * numpy.cos(2 * math.pi * frequency * time + math.radians(degrees))


def test_cosine_on_uniform_grid_is_exact():
    time = numpy.linspace(0, 12e-9, 1201)
    measured = spectrum.phasor(time, tone(time, 0.3, 0), FREQUENCY, START, STOP)
    assert measured == pytest.approx(0.3 + 0j, abs=1e-9)


@pytest.mark.parametrize("amplitude, degrees", [(0.3, 0), (0.3, 180), (0.05, 37), (1.2, -120)])
def test_cosine(amplitude, degrees):
    time = ngspice_time()
    measured = spectrum.phasor(time, tone(time, amplitude, degrees), FREQUENCY, START, STOP)
    assert_phasor(measured, amplitude * cmath.exp(1j * math.radians(degrees)))


def test_sine_lags_cosine():
    time = ngspice_time()
    values = 0.3 * numpy.sin(2 * math.pi * FREQUENCY * time)
    assert_phasor(spectrum.phasor(time, values, FREQUENCY, START, STOP), -0.3j)


def test_negated_tone():
    time = ngspice_time()
    values = -tone(time, 0.3, 25)
    assert_phasor(spectrum.phasor(time, values, FREQUENCY, START, STOP),
                  0.3 * cmath.exp(1j * math.radians(25 - 180)))


def test_two_tones_separated():
    time = ngspice_time()
    values = tone(time, 0.2, 0) + tone(time, 0.01, 60, 1.1e9) + 0.4
    wanted, spur = spectrum.phasors(time, values, [FREQUENCY, 1.1e9], START, STOP)
    assert_phasor(wanted, 0.2)
    assert_phasor(spur, 0.01 * cmath.exp(1j * math.radians(60)))


def test_window_not_whole_periods():
    time = ngspice_time()
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.phasor(time, tone(time, 0.3, 0), FREQUENCY, START, STOP - 0.5e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.phasors(time, tone(time, 0.3, 0), [FREQUENCY, 1.05e9], START, STOP)


@pytest.mark.parametrize("start, stop", [(-1e-9, 9e-9), (3e-9, 13e-9)])
def test_window_outside_waveform(start, stop):
    time = ngspice_time()
    with pytest.raises(MeasurementError, match="outside"):
        spectrum.phasor(time, tone(time, 0.3, 0), FREQUENCY, start, stop)


def test_too_few_points():
    time = ngspice_time()
    with pytest.raises(MeasurementError, match="cannot resolve"):
        spectrum.phasor(time, tone(time, 0.3, 0), FREQUENCY, START, STOP, points=20)


def uniform_time(step, offset, stop=65e-9):
    time = numpy.arange(offset * step, stop + step / 2, step)
    return numpy.concatenate(([0.0], time[time > 0]))


@pytest.mark.parametrize("step", [10e-12, 20e-12])
@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5])
def test_rf_tone_off_the_grid(step, offset):
    # a 4.06 GHz tone on points half a step off the grid read 0.07 dB low at 10 ps with linear resampling
    frequency = 4.06e9
    time = uniform_time(step, offset)
    measured = spectrum.phasor(time, tone(time, 4e-3, 30, frequency), frequency, 10e-9, 60e-9)
    assert abs(20 * math.log10(abs(measured) / 4e-3)) < 0.01
    assert abs(math.degrees(cmath.phase(measured)) - 30) < 0.1


def test_rf_tone_with_breakpoints_and_solver_noise():
    # steps of a thousandth of the usual one, and values good only to a microvolt, as around a breakpoint
    frequency = 4.06e9
    time = ngspice_time(stop=60e-9, step=10e-12, seed=3)
    rng = numpy.random.default_rng(5)
    values = tone(time, 4e-3, 0, frequency) + rng.uniform(-1e-6, 1e-6, size=time.size)
    measured = spectrum.phasor(time, values, frequency, 10e-9, 60e-9)
    assert abs(20 * math.log10(abs(measured) / 4e-3)) < 0.01


def test_resample_is_exact_for_a_cubic():
    time = ngspice_time()
    values = 2.0 - 3.0e9 * time + 4.0e17 * time ** 2 - 5.0e25 * time ** 3
    grid = numpy.linspace(START, STOP, 333)
    expected = 2.0 - 3.0e9 * grid + 4.0e17 * grid ** 2 - 5.0e25 * grid ** 3
    assert numpy.max(numpy.abs(spectrum.resample(time, values, grid) - expected)) < 1e-9


def test_resample_refuses_a_grid_outside_the_waveform():
    time = ngspice_time()
    with pytest.raises(MeasurementError, match="outside"):
        spectrum.resample(time, tone(time, 0.3, 0), numpy.array([1e-9, 13e-9]))


def test_resample_refuses_garbled_values():
    time = ngspice_time()
    values = tone(time, 0.3, 0)
    values[100] = numpy.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        spectrum.resample(time, values, numpy.array([1e-9, 2e-9]))


def test_resample_keeps_close_points_from_magnifying_solver_noise():
    # a cubic through two points a thousandth of a step apart takes their difference as a slope
    time = ngspice_time(step=10e-12)
    rng = numpy.random.default_rng(11)
    values = tone(time, 9e-3, 0, 136e6) + rng.uniform(-1e-6, 1e-6, size=time.size)
    grid = numpy.linspace(START, STOP, 4001)
    error = spectrum.resample(time, values, grid) - tone(grid, 9e-3, 0, 136e6)
    assert numpy.max(numpy.abs(error)) < 1e-5
