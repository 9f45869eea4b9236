import math
import re
from pathlib import Path

import numpy

from madix.errors import MeasurementError
from madix.figures import db20, worst
from madix.spectrum import phasors


def conversion_gains(time, rf, intermediate, lo_hz, if_tones_hz, start, stop):
    """{if tone: gain in dB} from the differential rf pin voltage to the differential if voltage."""
    at_rf = phasors(time, rf, [lo_hz + tone for tone in if_tones_hz], start, stop)
    at_if = phasors(time, intermediate, if_tones_hz, start, stop)
    gains = {}
    for tone, incoming, outgoing in zip(if_tones_hz, at_rf, at_if):
        if abs(incoming) == 0:
            raise MeasurementError(f"no rf tone at {lo_hz + tone:g} Hz")
        gains[tone] = db20(abs(outgoing) / abs(incoming))
    return gains


def lowest_gain(gains):
    tone, gain = worst({f"{tone:g}": gain for tone, gain in gains.items()})
    return float(tone), gain


def return_losses(time, source_p, pin_p, source_n, pin_n, tones_hz, start, stop, reference=100.0):
    """{tone: differential return loss in dB}, from the source and pin voltages.
    The current is read across the source resistors, which must be half the reference each, so a deck sets its
    reference with them and the figure is against twice their value."""
    half = reference / 2
    sp, vp, sn, vn = (phasors(time, wave, tones_hz, start, stop) for wave in (source_p, pin_p, source_n, pin_n))
    losses = {}
    for index, tone in enumerate(tones_hz):
        voltage = vp[index] - vn[index]
        current = ((sp[index] - vp[index]) - (sn[index] - vn[index])) / (2 * half)
        incident = voltage + reference * current
        if abs(incident) == 0:
            raise MeasurementError(f"no incident wave at {tone:g} Hz")
        reflection = abs((voltage - reference * current) / incident)
        if reflection == 0:
            raise MeasurementError(f"no reflection at all at {tone:g} Hz, which no circuit gives")
        losses[tone] = -db20(reflection)
    return losses


def analysis_times(log):
    """Every analysis time that ngspice reports with 'rusage time' in the log, in order."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"no simulator log {path}")
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{path} holds no analysis time")
    values = []
    for text in found:
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: analysis time {text} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: analysis time {text} is not a positive number")
        values.append(value)
    return values


def cpu_seconds(log):
    """The last analysis time in the log."""
    return analysis_times(log)[-1]


def window_mean(time, values, start, stop):
    """Time average over [start, stop], with the samples interpolated onto the window edges."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values are not matching vectors")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasurementError("non-finite sample in the waveform")
    if not start < stop or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window [{start:g}, {stop:g}] is outside the waveform [{time[0]:g}, {time[-1]:g}]")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(grid, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(grid)) / 2 / (stop - start))


def largest_oxide_voltage(time, devices, start, stop):
    """(device terminal pair, volts): the largest gate-to-drain or gate-to-source magnitude in the window,
    from {device: (gate, drain, source)} waveforms."""
    time = numpy.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two samples in [{start:g}, {stop:g}]")
    voltages = {}
    for device, (gate, drain, source) in devices.items():
        gate, drain, source = (numpy.asarray(wave, dtype=float)[inside] for wave in (gate, drain, source))
        voltages[f"{device}_gd"] = float(numpy.max(numpy.abs(gate - drain)))
        voltages[f"{device}_gs"] = float(numpy.max(numpy.abs(gate - source)))
    return worst(voltages, lowest=False)


def differential(waves, positive, negative):
    return numpy.asarray(waves[positive]) - numpy.asarray(waves[negative])
