import sys

from madix import plan
from madix.errors import MeasurementError, exit_on_error
from madix.figures import db20, emit, worst
from madix.measure import analysis_times, conversion_gains, differential, lowest_gain
from madix.post import conditions, logged, run_folder, tone
from madix.rawfile import read
from madix.sideband import image_rejection, quadrature_error
from madix.spectrum import phasors
from madix.testmode import predict_gain_db
from madix.testmode_iq_constants import CONSTANTS

PATHS = {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}
LO_PINS = {"i": ("v(loip)", "v(loin)"), "q": ("v(loqp)", "v(loqn)")}
RF_PINS = ("v(rfp)", "v(rfn)")


def record(path, names):
    return read(path, ["time", *names])


def path_gains(waves, lo_hz, if_tones_hz, start, stop):
    """{path: {if tone: gain in dB}} of both paths from one record."""
    incoming = differential(waves, *RF_PINS)
    return {name: conversion_gains(waves["time"], incoming, differential(waves, *pins), lo_hz, if_tones_hz, start, stop)
            for name, pins in PATHS.items()}


def quadrature_errors(waves, if_tones_hz, start, stop):
    """{if tone: (Q-to-I gain ratio, phase error in degrees)} for rf tones above the lo with the Q lo lagging."""
    in_phase = phasors(waves["time"], differential(waves, *PATHS["i"]), if_tones_hz, start, stop)
    quadrature = phasors(waves["time"], differential(waves, *PATHS["q"]), if_tones_hz, start, stop)
    return {if_hz: quadrature_error(i, q) for if_hz, i, q in zip(if_tones_hz, in_phase, quadrature)}


def largest(named_values):
    """(name, value) of the value largest in magnitude, sign kept."""
    name, _ = worst({key: abs(value) for key, value in named_values.items()}, lowest=False)
    return name, named_values[name]


def function(folder):
    lowest = {}
    start, stop = plan.SETTLE_S, plan.SETTLE_S + plan.WINDOW_S
    for channel, lo_hz in plan.LO_HZ.items():
        waves = record(folder / f"iq_function_ch{channel}.raw", [*PATHS["i"], *PATHS["q"], *RF_PINS])
        for path, gains in path_gains(waves, lo_hz, plan.IF_TONES_HZ, start, stop).items():
            lowest[f"{path}_ch{channel}"] = lowest_gain(gains)[1]
            emit(f"cg_{path}_ch{channel}_db", lowest[f"{path}_ch{channel}"])
        if channel == 2:
            errors = quadrature_errors(waves, plan.IF_TONES_HZ, start, stop)
            emit("imbalance_ch2_db", largest({f"{if_hz:g}": db20(ratio) for if_hz, (ratio, _) in errors.items()})[1])
            emit("phase_error_ch2_deg", largest({f"{if_hz:g}": theta for if_hz, (_, theta) in errors.items()})[1])
    emit("cg_min_db", worst(lowest)[1])


def isolation(folder):
    names = [*LO_PINS["i"], *LO_PINS["q"], *RF_PINS, *PATHS["i"], *PATHS["q"]]
    waves = record(folder / "iq_isolation.raw", names)
    time, lo_hz = waves["time"], plan.LO_HZ[2]
    start, stop = plan.IQ_SETTLE_S, plan.IQ_SETTLE_S + plan.IQ_WINDOW_S
    outputs = {path: differential(waves, *pins) for path, pins in PATHS.items()}

    # image rejection at each tone, the tones checked where they arrive and where they leave
    incoming = differential(waves, *RF_PINS)
    for if_hz in plan.IQ_IF_TONES_HZ:
        tone(time, incoming, lo_hz + if_hz, start, stop, "no rf tone across the rf pins")
        for path, output in outputs.items():
            tone(time, output, if_hz, start, stop, f"no tone at the {path} output")
    in_phase = phasors(time, outputs["i"], plan.IQ_IF_TONES_HZ, start, stop)
    quadrature = phasors(time, outputs["q"], plan.IQ_IF_TONES_HZ, start, stop)
    rejection = {}
    for if_hz, i, q in zip(plan.IQ_IF_TONES_HZ, in_phase, quadrature):
        rejection[if_hz] = image_rejection(i, q)
        emit(f"irr_{if_hz / 1e6:g}mhz_db", rejection[if_hz][0])
    worst_hz, irr = worst({if_hz: figures[0] for if_hz, figures in rejection.items()})
    _, ratio, theta = rejection[worst_hz]
    emit("irr_min_db", irr)
    emit("irr_worst_mhz", worst_hz / 1e6)
    emit("imbalance_db", db20(ratio))
    emit("phase_error_deg", theta)

    # each path's own lo pins against the lo at its if pins
    isolation = {}
    for path, pins in LO_PINS.items():
        driven = tone(time, differential(waves, *pins), lo_hz, start, stop, f"no lo across the {path} lo pins")
        leak = tone(time, outputs[path], lo_hz, start, stop, f"no lo at the {path} output at all, which no circuit gives")
        isolation[path] = db20(driven / leak)
        emit(f"lo_if_{path}_db", isolation[path])
    emit("lo_if_db", worst(isolation)[1])


def testmode(folder):
    vdd, temperature = conditions()
    waves = record(folder / "iq_testmode.raw", [*PATHS["i"], *PATHS["q"], *RF_PINS])
    start = plan.SETTLE_S
    measured = path_gains(waves, plan.LO_HZ[2], plan.IF_TONES_HZ, start, start + plan.WINDOW_S)
    errors = {}
    for path, gains in measured.items():
        gain = lowest_gain(gains)[1]
        replica = logged(folder, f"i_rep_{path}_ua") * 1e-6
        common_mode = logged(folder, f"v_cm_{path}_v")
        predicted = predict_gain_db(replica, common_mode, vdd, temperature, CONSTANTS)
        errors[path] = abs(predicted - gain)
        emit(f"cg_{path}_db", gain)
        emit(f"predicted_{path}_db", predicted)
        emit(f"cg_error_{path}_db", errors[path])
    emit("cg_error_db", worst(errors, lowest=False)[1])


BENCHES = {"function": function, "isolation": isolation, "testmode": testmode}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise MeasurementError(f"usage: python3 -m madix.iq {{{'|'.join(BENCHES)}}}")
    folder = run_folder()
    BENCHES[arguments[0]](folder)
    # a deck that resets between analyses prints the time of each
    emit("cpu_s", sum(analysis_times(folder / "run.log")))


if __name__ == "__main__":
    exit_on_error(lambda: main(sys.argv[1:]))
