import math
import os
import re
import sys
from pathlib import Path

import numpy

from madix import plan
from madix.errors import MeasurementError, exit_on_error
from madix.figures import db20, emit, worst
from madix.hop import settling_figures, total_cpu_seconds
from madix.measure import (conversion_gains, cpu_seconds, differential, largest_oxide_voltage, lowest_gain, return_losses,
                           window_mean)
from madix.rawfile import read
from madix.spectrum import phasor, phasors
from madix.testmode import predict_gain_db


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasurementError("SIGNOFF_DIR does not name the run folder")
    return Path(folder)


def gain_window(path, lo_hz, start=plan.SETTLE_S, outputs=("v(ifp)", "v(ifn)")):
    waves = read(path, ["time", *outputs, "v(rfp)", "v(rfn)"])
    gains = conversion_gains(waves["time"], differential(waves, "v(rfp)", "v(rfn)"), differential(waves, *outputs),
                             lo_hz, plan.IF_TONES_HZ, start, start + plan.WINDOW_S)
    return lowest_gain(gains)[1]


def gate_swing(path, lo_hz, start=plan.SETTLE_S):
    waves = read(path, ["time", "v(xdut.gate_p)", "v(xdut.gate_n)"])
    swing = phasor(waves["time"], differential(waves, "v(xdut.gate_p)", "v(xdut.gate_n)"), lo_hz, start, start + plan.WINDOW_S)
    return abs(swing) / 2


def channels(folder):
    gains = {}
    for channel, lo_hz in plan.LO_HZ.items():
        path = folder / f"channels_ch{channel}.raw"
        gains[channel] = gain_window(path, lo_hz)
        emit(f"cg_ch{channel}_db", gains[channel])
        emit(f"gate_amp_ch{channel}_v", gate_swing(path, lo_hz))
    emit("cg_min_db", worst({f"ch{channel}": gain for channel, gain in gains.items()})[1])


def if_common_mode(path, lo_hz, start=plan.SETTLE_S):
    """Amplitudes of the if pins' common mode at the lo and at twice the lo."""
    waves = read(path, ["time", "v(ifp)", "v(ifn)"])
    common = (numpy.asarray(waves["v(ifp)"]) + numpy.asarray(waves["v(ifn)"])) / 2
    at_lo, at_twice = phasors(waves["time"], common, [lo_hz, 2 * lo_hz], start, start + plan.WINDOW_S)
    return abs(at_lo), abs(at_twice)


def gain(folder):
    emit("cg_min_db", gain_window(folder / "gain.raw", plan.LO_HZ[2]))
    at_lo, at_twice = if_common_mode(folder / "gain.raw", plan.LO_HZ[2])
    emit("if_cm_lo_mv", 1e3 * at_lo)
    emit("if_cm_2lo_mv", 1e3 * at_twice)
    emit("if_cm_ripple_mv", 1e3 * max(at_lo, at_twice))


def match(folder):
    waves = read(folder / "match.raw", ["time", "v(srfp)", "v(rfp)", "v(srfn)", "v(rfn)"])
    start = plan.MATCH_SETTLE_S
    losses = return_losses(waves["time"], waves["v(srfp)"], waves["v(rfp)"], waves["v(srfn)"], waves["v(rfn)"],
                           plan.MATCH_TONES_HZ, start, start + plan.MATCH_WINDOW_S, plan.REFERENCE_OHM)
    tone, loss = worst({f"{tone:g}": value for tone, value in losses.items()})
    emit("rl_min_db", loss)
    emit("rl_worst_mhz", float(tone) / 1e6)
    emit("rl_3100_db", losses[plan.MATCH_TONES_HZ[0]])
    emit("rl_4900_db", losses[plan.MATCH_TONES_HZ[-1]])


def isolation(folder):
    waves = read(folder / "isolation.raw", ["time", "v(lop)", "v(lon)", "v(srfp)", "v(srfn)", "v(rfp)", "v(rfn)",
                                            "v(ifp)", "v(ifn)", "v(xdut.gate_p)", "v(xdut.gate_n)"])
    lo_hz, start = plan.LO_HZ[2], plan.ISOLATION_SETTLE_S
    stop = start + plan.ISOLATION_WINDOW_S
    pins = abs(phasor(waves["time"], differential(waves, "v(lop)", "v(lon)"), lo_hz, start, stop))
    leak = abs(phasor(waves["time"], differential(waves, "v(ifp)", "v(ifn)"), lo_hz, start, stop))
    gates = abs(phasor(waves["time"], differential(waves, "v(xdut.gate_p)", "v(xdut.gate_n)"), lo_hz, start, stop))
    if leak == 0:
        raise MeasurementError("no lo at the if output at all, which no circuit gives")
    emit("lo_pin_v", pins)
    emit("gate_amp_v", gates / 2)
    emit("lo_if_db", db20(pins / leak))

    # lo and rf tone at the rf pins, rf tone and offset at the if pins
    time, rf_hz = waves["time"], plan.ISOLATION_RF_HZ
    sources = differential(waves, "v(srfp)", "v(srfn)")
    # the pins carry a little of every tone, so the tone is checked where it is sent
    if tone(time, sources, rf_hz, start, stop, "no rf tone at the rf sources") < 0.9 * abs(sources).max():
        raise MeasurementError(f"the rf sources carry more than a tone at {rf_hz / 1e6:g} MHz")
    incoming = differential(waves, "v(rfp)", "v(rfn)")
    output = differential(waves, "v(ifp)", "v(ifn)")
    lo_rf = tone(time, incoming, lo_hz, start, stop, "no lo across the rf pins")
    rf = tone(time, incoming, rf_hz, start, stop, "no rf tone across the rf pins")
    rf_if = tone(time, output, rf_hz, start, stop, "no rf tone at the if output at all, which no circuit gives")
    emit("lo_rf_db", plan.ISOLATION_LO_DBM - dbm(lo_rf, plan.REFERENCE_OHM))
    # the switch sources follow the higher gate, so the rf pins carry a large common mode at 2 flo, printed only
    emit("rf_cm_2lo_v", abs(phasor(time, (waves["v(rfp)"] + waves["v(rfn)"]) / 2, 2 * lo_hz, start, stop)))
    emit("rf_if_db", db20(rf / rf_if))
    emit("if_offset_mv", 1e3 * window_mean(time, output, start, stop))


def tone(time, values, frequency, start, stop, missing, floor=1e-9):
    """Phasor magnitude at frequency. A tone under floor times the record's largest sample is missing,
    which is far below the simulator's error and far above the rounding of the transform."""
    amplitude = abs(phasor(time, values, frequency, start, stop))
    if amplitude <= floor * abs(values).max():
        raise MeasurementError(f"{missing} at {frequency / 1e6:g} MHz")
    return amplitude


def dbm(peak, ohm):
    """Power of a sine of peak volts into ohm, in dBm."""
    return db20(peak / math.sqrt(2 * ohm * 1e-3))


def ripple(folder):
    waves = read(folder / "ripple.raw", ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
    start = plan.RIPPLE_SETTLE_S
    stop = start + plan.RIPPLE_WINDOW_S
    output = differential(waves, "v(ifp)", "v(ifn)")
    incoming = abs(phasor(waves["time"], differential(waves, "v(rfp)", "v(rfn)"), plan.LO_HZ[2] + plan.RIPPLE_IF_HZ, start, stop))
    converted = abs(phasor(waves["time"], output, plan.RIPPLE_IF_HZ, start, stop))
    leaked = abs(phasor(waves["time"], output, plan.RIPPLE_HZ, start, stop))
    if incoming == 0 or leaked == 0:
        raise MeasurementError("the rf tone or the ripple is missing from the run")
    conversion = db20(converted / incoming)
    supply = db20(leaked / plan.RIPPLE_V)
    emit("cg_db", conversion)
    emit("ripple_gain_db", supply)
    emit("psrr_db", conversion - supply)


def logged(folder, name, log="run.log"):
    """The one value printed as 'name = number' in a log of the run folder."""
    path = folder / log
    if not path.is_file():
        raise MeasurementError(f"no simulator log {path}")
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasurementError(f"{path} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is not finite")
    return value


def conditions():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD and SIGNOFF_TEMP must give the supply and the temperature") from None


def testmode(folder):
    vdd, temperature = conditions()
    replica = logged(folder, "i_rep_ua") * 1e-6
    common_mode = logged(folder, "v_cm_v")
    measured = gain_window(folder / "testmode.raw", plan.LO_HZ[2])
    emit("cg_db", measured)
    predicted = predict_gain_db(replica, common_mode, vdd, temperature)
    emit("predicted_db", predicted)
    emit("cg_error_db", abs(predicted - measured))


def powerdown(folder):
    names = ["time", "i(vdd)", "v(vdd)", "v(ifp)", "v(ifn)", "v(xdut.lo_gate_p)", "v(xdut.lo_gate_n)", "v(xdut.cml_p)",
             "v(xdut.cml_n)", "v(xdut.lo_tail)"]
    waves = read(folder / "powerdown.raw", names)
    start = plan.POWERDOWN_SETTLE_S
    stop = start + plan.POWERDOWN_WINDOW_S
    # the source's branch current flows into its positive node, so the supply delivers its negative
    emit("idd_ua", -1e6 * window_mean(waves["time"], waves["i(vdd)"], start, stop))
    common = (numpy.asarray(waves["v(ifp)"]) + numpy.asarray(waves["v(ifn)"])) / 2
    emit("if_off_below_vdd_v", window_mean(waves["time"], numpy.asarray(waves["v(vdd)"]) - common, start, stop))

    # lo_pair: xm_p drives cml_n from lo_gate_p and xm_n drives cml_p from lo_gate_n, both on lo_tail
    pair = {"xm_p": (waves["v(xdut.lo_gate_p)"], waves["v(xdut.cml_n)"], waves["v(xdut.lo_tail)"]),
            "xm_n": (waves["v(xdut.lo_gate_n)"], waves["v(xdut.cml_p)"], waves["v(xdut.lo_tail)"])}
    terminals, volts = largest_oxide_voltage(waves["time"], pair, start, stop)
    emit("pair_oxide_v", volts)
    print(f"the largest pair oxide voltage is {terminals}", file=sys.stderr)


def wakeup(folder):
    after = plan.ENABLE_EDGE_S + plan.WAKEUP_DELAY_S
    woken = gain_window(folder / "wakeup.raw", plan.LO_HZ[2], after)
    settled = gain_window(folder / "awake.raw", plan.LO_HZ[2], plan.WAKEUP_SETTLE_S)
    emit("cg_woken_db", woken)
    emit("cg_settled_db", settled)
    emit("cg_error_db", abs(woken - settled))

    # en's pull-down, from the enable source in the run with en high throughout
    waves = read(folder / "awake.raw", ["time", "i(ven)"])
    start = plan.WAKEUP_SETTLE_S
    emit("en_pulldown_ua", -1e6 * window_mean(waves["time"], waves["i(ven)"], start, start + plan.WINDOW_S))


def startup_fine(folder):
    emit("cg_1us_db", gain_window(folder / "startup_1us.raw", plan.LO_HZ[2], 1e-6 + plan.STARTUP_QUIET_S + plan.SETTLE_S))


def hop(folder):
    for name, value in settling_figures(folder).items():
        emit(name, value)
    emit("cpu_total_s", total_cpu_seconds(folder))


BENCHES = {"channels": channels, "gain": gain, "match": match, "isolation": isolation, "ripple": ripple,
           "testmode": testmode, "startup_fine": startup_fine, "powerdown": powerdown, "hop": hop}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise MeasurementError(f"usage: python3 -m madix.post {{{'|'.join(BENCHES)}}}")
    folder = run_folder()
    BENCHES[arguments[0]](folder)
    emit("cpu_s", cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    exit_on_error(lambda: main(sys.argv[1:]))
