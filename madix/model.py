"""Model bench: the whole circuit on transistors at the run's corner and sample, the Verilog-A model's parameters
fitted to it, and the model alone with two equal tones for its intercepts."""

import math
import os
import re
import sys
from pathlib import Path

import numpy

from madix import plan
from madix.errors import MeasurementError, exit_on_error
from madix.figures import db20, emit, finite, worst
from madix.measure import analysis_times, conversion_gains
from madix.rawfile import read
from madix.spectrum import phasor, phasors
from madix.startup import ROOT, signoff_paths, simulate

LO_HZ = plan.LO_HZ[2]
LO_AMPLITUDE_V = 0.447
TONES_HZ = (4.06e9, 4.08e9)
SUPPLY_TONE_HZ = 8e6
SUPPLY_TONE_V = 0.01
SMALL_TONE_V = 4e-3

# one transistor run in parts, each switched on by a 2 ns envelope once the part before has been read. At the
# corners it starts with the compression sweep of one tone at 4,060 MHz, stepped every 60 ns once the gain has
# settled and read over the last 50 ns of each step. Then come two equal tones, read over 50 ns (every two-tone
# product lies on a 20 MHz grid), and last the five small tones with the supply tone, read over the gain window.
# A mismatch sample has no sweep, so its two-tone part settles from the operating point, for 100 ns because the
# second-order product is far smaller than the gain tones.
TWO_TONE_DBM = -20.0
TWO_TONE_WINDOW_S = 50e-9
TWO_TONE_SETTLE_S = 100e-9
PART_SETTLE_S = 50e-9

COMPRESSION_DBM = (-30.0, -25.0, -21.0, -18.0, -15.0)
STEP_S = 60e-9
STEP_SETTLE_S = 10e-9
STEP_WINDOW_S = 50e-9
EDGE_S = 2e-9

MODEL_TWO_TONE_DBM = -30.0
# the model alone costs about a second, so its two-tone window keeps 100 ns, where a 50 ns window moved the model's
# iip2 by up to 2 dB at samples whose second-order product is under a microvolt (design notes, Simulation time)
MODEL_TWO_TONE_WINDOW = (100e-9, 200e-9)

# at 20 ps the second-order product moved iip2 by 1.9 dB at tt, so every part runs at 10 ps (design notes, Time step)
STEP = "10p"

# smoothness of the lo switching function: 0.115 V gives the 0.10 dB that the transistors' channel-2 gain rises
# from -3 to +3 dBm of lo at tt (make lo_power)
SWITCH_V = 0.115

STAGES = ("input", "core", "follower")

# products further below the fundamentals than this are rounding, not circuit
NUMERICAL_FLOOR = 1e-9

TRANSISTOR_DECK = """* model bench, transistor run
.include "{header}"
.include "{netlist}"
.include "{root}/cells/madix.spice"
.include "{root}/benches/common/pins.spice"
.include "{root}/benches/common/lo.spice"
.include "{root}/benches/common/sink_copy.spice"
.param flo={lo_hz} alo={lo_v} tdlo=0 testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

{sources}

.control
set num_threads=1
set filetype=binary
op
let sink_vdsat_v = @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
print sink_vdsat_v
save {saved}
tran {step} {stop} 0 {step}
write transistors.raw {saved}
rusage time
.endc
.end
"""

MODEL_DECK = """* model bench, the verilog-a model alone
.param flo={lo_hz} alo={lo_v}
vlop slop 0 dc 0 sin(0 {{alo}} {{flo}} 0 0 0)
vlon slon 0 dc 0 sin(0 {{alo}} {{flo}} 0 0 180)
rlop slop lop 50
rlon slon lon 50
vdd vdd 0 {vdd}
.param enlevel=1
ven en 0 {{{vdd}*enlevel}}

{sources}

cif ifp ifn 2p
rif ifp ifn 10k
nmix rfp rfn lop lon ifp ifn en vdd 0 mixer
.model mixer madix {parameters}

.control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn) v(rfp) v(rfn) v(srfp) v(srfn)
tran 5p {small_stop} 0 5p
write model_small.raw v(ifp) v(ifn) v(rfp) v(rfn)
alterparam small=0
alterparam pair=1
reset
tran 5p {two_tone_stop} 0 5p
write model_two_tone.raw v(ifp) v(ifn) v(rfp) v(rfn) v(srfp) v(srfn)
alterparam pair=0
alterparam small=1
alterparam enlevel=0
reset
tran 5p {small_stop} 0 5p
write model_asleep.raw v(ifp) v(ifn)
rusage time
.endc
.end
"""

SAVED = ("v(ifp) v(ifn) v(rfp) v(rfn) v(srfp) v(srfn) v(lop) v(lon) v(slop) v(slon) v(vdd) "
         "v(xdut.sa) v(xdut.sb) v(xdut.ifc_p) v(xdut.ifc_n)")


def side_amplitude(dbm):
    """Sine amplitude of each 50 ohm side for a power available from the 100 ohm differential source."""
    return math.sqrt(8 * plan.REFERENCE_OHM * 1e-3 * 10 ** (dbm / 10)) / 2


def available_dbm(side_volts):
    return 10 * math.log10((2 * side_volts) ** 2 / (8 * plan.REFERENCE_OHM) / 1e-3)


def sweep_end():
    return plan.SETTLE_S + STEP_S * len(COMPRESSION_DBM)


def two_tone_window(sweep=False):
    """Start and stop of the two-tone window, after the sweep where there is one."""
    start = sweep_end() + PART_SETTLE_S if sweep else TWO_TONE_SETTLE_S
    return start, start + TWO_TONE_WINDOW_S


def small_start(sweep):
    return two_tone_window(sweep)[1]


def small_window(sweep=False):
    """Start and stop of the transistor run's gain window, which follows the two-tone part."""
    start = small_start(sweep) + PART_SETTLE_S
    return start, start + plan.WINDOW_S


def compression_windows():
    starts = [plan.SETTLE_S + STEP_S * index + STEP_SETTLE_S for index in range(len(COMPRESSION_DBM))]
    return [(start, start + STEP_WINDOW_S) for start in starts]


def pwl(points):
    return ", ".join(f"{time:.6g}, {value:.6g}" for time, value in points)


def compression_envelope():
    """pwl pairs of the compression tone's amplitude, stepping at the start of each level and off after the sweep."""
    points = [(0.0, side_amplitude(COMPRESSION_DBM[0]))]
    for index, dbm in enumerate(COMPRESSION_DBM[1:], start=1):
        edge = plan.SETTLE_S + STEP_S * index
        points.append((edge, points[-1][1]))
        points.append((edge + EDGE_S, side_amplitude(dbm)))
    points += [(sweep_end(), points[-1][1]), (sweep_end() + EDGE_S, 0.0), (1.0, 0.0)]
    return pwl(points)


def pair_envelope(sweep):
    """The two equal tones, on from the start or the end of the sweep until the small tones take over."""
    points = [(0.0, 0.0), (sweep_end(), 0.0), (sweep_end() + EDGE_S, 1.0)] if sweep else [(0.0, 1.0)]
    return pwl(points + [(small_start(sweep), 1.0), (small_start(sweep) + EDGE_S, 0.0), (1.0, 0.0)])


def small_envelope(sweep):
    """The small tones and the supply tone, on from the end of the two-tone part."""
    return pwl([(0.0, 0.0), (small_start(sweep), 0.0), (small_start(sweep) + EDGE_S, 1.0), (1.0, 1.0)])


def tone_chain(side, phase, two_tone_dbm, last):
    """One rf side's five gain tones and two equal tones in series from ground, the last source ending on last."""
    lines, node = [], "0"
    for index, tone in enumerate(plan.IF_TONES_HZ, start=1):
        lines.append(f"vrf{side}{index} srf{side}{index} {node} dc 0 sin(0 {{small*{SMALL_TONE_V}}} {{flo+{tone:g}}} 0 0 "
                     f"{(72 * (index - 1) + phase) % 360})")
        node = f"srf{side}{index}"
    for index, tone in enumerate(TONES_HZ, start=1):
        name = last if index == len(TONES_HZ) else f"spair{side}{index}"
        lines.append(f"vpair{side}{index} {name} {node} dc 0 sin(0 {{pair*{side_amplitude(two_tone_dbm):.6g}}} "
                     f"{tone:g} 0 0 {phase})")
        node = name
    return lines


def transistor_sources(vdd, sweep):
    """The supply with its tone, and each rf side behind 50 ohm with the small tones, the two equal tones and, at
    the corners, the compression tone under their envelopes. The negative side is the positive one inverted,
    which is each tone shifted by 180 degrees."""
    small = " + ".join(f"sin(2*pi*{LO_HZ + tone:.10g}*time + {math.radians(72 * index):.9f})"
                       for index, tone in enumerate(plan.IF_TONES_HZ))
    pair = " + ".join(f"sin(2*pi*{tone:g}*time)" for tone in TONES_HZ)
    positive = [f"bsrfp srfp 0 v = {SMALL_TONE_V:g}*pwl(time, {small_envelope(sweep)})*({small})",
                f"+ + {side_amplitude(TWO_TONE_DBM):.6g}*pwl(time, {pair_envelope(sweep)})*({pair})"]
    if sweep:
        positive.append(f"+ + pwl(time, {compression_envelope()})*sin(2*pi*{TONES_HZ[0]:g}*time)")
    return "\n".join([
        f"bvdd vdd 0 v = {vdd:g} + {SUPPLY_TONE_V:g}*pwl(time, {small_envelope(sweep)})"
        f"*sin(2*pi*{SUPPLY_TONE_HZ:g}*(time - {small_start(sweep):g}))",
        *positive,
        "bsrfn srfn 0 v = -v(srfp)",
        "rrfp srfp rfp 50",
        "rrfn srfn rfn 50",
    ])


def model_sources(two_tone_dbm):
    lines = [".param small=1 pair=0"]
    for side, phase in (("p", 0), ("n", 180)):
        lines += tone_chain(side, phase, two_tone_dbm, f"srf{side}")
        lines.append(f"rrf{side} srf{side} rf{side} 50")
    return "\n".join(lines)


def switching_fundamental(lo_volts, switch_volts, points=4096):
    """Fundamental cosine coefficient of tanh(lo cos(theta) / switch): 4/pi for a hard switch, lo/switch when small."""
    lo_volts = finite(lo_volts, "lo amplitude")
    switch_volts = finite(switch_volts, "switch voltage")
    if lo_volts <= 0 or switch_volts <= 0:
        raise MeasurementError("the switching function needs a positive lo amplitude and switch voltage")
    theta = 2 * math.pi * (numpy.arange(points) + 0.5) / points
    return float(2 * numpy.mean(numpy.tanh(lo_volts * numpy.cos(theta) / switch_volts) * numpy.cos(theta)))


def fit_pole(gains_hz):
    """(zero-frequency gain, pole in Hz) from linear gains at if tones, through 1/G^2 = (1 + (f/fp)^2)/G0^2.
    A gain that does not fall with frequency gives no pole, returned as infinity."""
    if len(gains_hz) < 2:
        raise MeasurementError("a pole needs gains at two tones at least")
    tones = numpy.array([finite(tone, "tone") for tone in gains_hz])
    gains = numpy.array([finite(gain, "gain") for gain in gains_hz.values()])
    if numpy.any(gains <= 0):
        raise MeasurementError("a linear gain is not positive")
    slope, intercept = numpy.polyfit(tones ** 2, 1 / gains ** 2, 1)
    if intercept <= 0:
        raise MeasurementError("the gains do not fit one pole")
    if slope <= 0:
        return float(numpy.mean(gains)), math.inf
    return float(1 / math.sqrt(intercept)), float(math.sqrt(intercept / slope))


def fit_cubic(levels):
    """(small-signal gain, a3/a1) from [(pin amplitude, linear gain)], through G = G0 (1 + 3/4 (a3/a1) A^2)."""
    if len(levels) < 3:
        raise MeasurementError("a cubic fit needs three levels at least")
    amplitudes = numpy.array([finite(amplitude, "amplitude") for amplitude, _ in levels])
    gains = numpy.array([finite(gain, "gain") for _, gain in levels])
    if numpy.any(amplitudes <= 0) or numpy.any(gains <= 0):
        raise MeasurementError("a level or gain is not positive")
    slope, intercept = numpy.polyfit(amplitudes ** 2, gains, 1)
    if intercept <= 0:
        raise MeasurementError("the compression sweep gives no small-signal gain")
    return float(intercept), float(slope / (0.75 * intercept))


def input_admittance(time, waves, tones_hz, start, stop):
    """Mean admittance of each rf pin to ground, from the two 50 ohm source voltages and the pin voltages."""
    sp, vp, sn, vn = (phasors(time, vector(waves, name), tones_hz, start, stop) for name in ("v(srfp)", "v(rfp)", "v(srfn)", "v(rfn)"))
    admittances = []
    for index in range(len(tones_hz)):
        current = ((sp[index] - vp[index]) - (sn[index] - vn[index])) / plan.REFERENCE_OHM
        voltage = vp[index] - vn[index]
        if abs(voltage) == 0:
            raise MeasurementError(f"no rf voltage at the pins at {tones_hz[index]:g} Hz")
        admittances.append(2 * current / voltage)
    return admittances


def vector(waves, name):
    try:
        return numpy.asarray(waves[name])
    except KeyError:
        raise MeasurementError(f"the run saved no {name}") from None


def difference(waves, positive, negative):
    return vector(waves, positive) - vector(waves, negative)


def small_signal(waves, window=(plan.SETTLE_S, plan.SETTLE_S + plan.WINDOW_S)):
    """Gain, pole, input, lo and supply terms from the window with five small tones, the lo and a supply tone."""
    time = vector(waves, "time")
    start, stop = window
    rf, output = difference(waves, "v(rfp)", "v(rfn)"), difference(waves, "v(ifp)", "v(ifn)")
    gains_db = conversion_gains(time, rf, output, LO_HZ, plan.IF_TONES_HZ, start, stop)

    tones = [LO_HZ + tone for tone in plan.IF_TONES_HZ]
    admittances = input_admittance(time, waves, tones, start, stop)
    conductance = numpy.mean([admittance.real for admittance in admittances])
    capacitance = numpy.mean([admittance.imag / (2 * math.pi * tone) for admittance, tone in zip(admittances, tones)])
    if conductance <= 0:
        raise MeasurementError("the rf input shows no positive conductance")

    pins = phasor(time, difference(waves, "v(lop)", "v(lon)"), LO_HZ, start, stop)
    sources = phasor(time, difference(waves, "v(slop)", "v(slon)"), LO_HZ, start, stop)
    ratio = abs(pins) / abs(sources)
    if not 0 < ratio < 1:
        raise MeasurementError(f"lo pin voltage is {ratio:g} of the open-circuit source, not between 0 and 1")
    leak = phasor(time, output, LO_HZ, start, stop)
    supply = phasor(time, vector(waves, "v(vdd)"), SUPPLY_TONE_HZ, start, stop)
    coupled = phasor(time, output, SUPPLY_TONE_HZ, start, stop)
    if abs(supply) == 0:
        raise MeasurementError("no supply tone on vdd")
    common = (vector(waves, "v(ifp)") + vector(waves, "v(ifn)")) / 2
    inside = (time >= start) & (time <= stop)

    return {
        "gains_db": gains_db,
        "rin": 1 / conductance,
        "cin": max(float(capacitance), 0.0),
        "lo_pin_v": abs(pins),
        "rlo": 50 * ratio / (1 - ratio),
        "klo": abs(leak) / abs(pins),
        "ksup": abs(coupled) / abs(supply),
        "vcm": float(numpy.mean(common[inside])),
    }


def stage_gains(waves, start, stop):
    """Linear gain of the input (pins to source nodes), the core (source nodes to load nodes) and the follower."""
    time = vector(waves, "time")
    tone, intermediate = TONES_HZ[0], TONES_HZ[0] - LO_HZ
    pin = abs(phasor(time, difference(waves, "v(rfp)", "v(rfn)"), tone, start, stop))
    source = abs(phasor(time, difference(waves, "v(xdut.sa)", "v(xdut.sb)"), tone, start, stop))
    load = abs(phasor(time, difference(waves, "v(xdut.ifc_p)", "v(xdut.ifc_n)"), intermediate, start, stop))
    output = abs(phasor(time, difference(waves, "v(ifp)", "v(ifn)"), intermediate, start, stop))
    if min(pin, source, load) == 0:
        raise MeasurementError("the compression tone is missing at a stage")
    return pin, {"input": source / pin, "core": load / source, "follower": output / load}, output


def limiting_stage(stages_db):
    """The stage that has compressed most, as (number from 1, name)."""
    unknown = set(stages_db) - set(STAGES)
    if unknown or len(stages_db) != len(STAGES):
        raise MeasurementError(f"stages {sorted(stages_db)} are not {list(STAGES)}")
    name = worst(stages_db)[0]
    return 1 + STAGES.index(name), name


def compression(waves, sink_vdsat):
    """Gain at each level, the cubic fit, and each stage's compression at the top level."""
    time = vector(waves, "time")
    levels, stages = [], []
    for start, stop in compression_windows():
        pin, gains, output = stage_gains(waves, start, stop)
        levels.append((pin, output / pin))
        stages.append(gains)
    small, cubic = fit_cubic(levels)

    top_start, top_stop = compression_windows()[-1]
    inside = (time >= top_start) & (time <= top_stop)
    switch_vds = min(
        numpy.min(vector(waves, drain)[inside] - vector(waves, source)[inside])
        for drain in ("v(xdut.ifc_p)", "v(xdut.ifc_n)") for source in ("v(xdut.sa)", "v(xdut.sb)"))
    output_low = min(numpy.min(vector(waves, node)[inside]) for node in ("v(ifp)", "v(ifn)"))
    return {
        "small": small,
        "cubic": cubic,
        "top_pin_v": levels[-1][0],
        "top_output_v": levels[-1][0] * levels[-1][1],
        "top_db": db20(levels[-1][1] / small),
        "stages_db": {stage: db20(stages[-1][stage] / stages[0][stage]) for stage in STAGES},
        "switch_vds_min_v": float(switch_vds),
        "sink_margin_v": float(output_low - sink_vdsat),
    }


def two_tone(waves, dbm, window=None):
    """Fundamentals, third-order and second-order products at the if, and the intercepts they give at this level."""
    time = vector(waves, "time")
    start, stop = window or two_tone_window()
    output = difference(waves, "v(ifp)", "v(ifn)")
    low, high = (tone - LO_HZ for tone in TONES_HZ)
    spacing = high - low
    found = [abs(value) for value in phasors(time, output, [low, high, low - spacing, high + spacing, spacing], start, stop)]
    fundamental = min(found[0], found[1])
    third, second = max(found[2], found[3]), found[4]
    if min(third, second) < NUMERICAL_FLOOR * fundamental:
        raise MeasurementError("a two-tone product is below the simulator's numerical floor")
    pins = [abs(value) for value in phasors(time, difference(waves, "v(rfp)", "v(rfn)"), list(TONES_HZ), start, stop)]
    return {
        "pins_v": pins,
        "second_v": second,
        "iip3_dbm": dbm + db20(fundamental / third) / 2,
        "iip2_dbm": dbm + db20(fundamental / second),
    }


def fit(small, cubic, pair):
    """Model parameters from the transistor runs. Without a compression sweep (cubic None, a mismatch sample)
    the cubic term is zero: the second-order intercept that a sample is judged on does not hang on it."""
    gains = {tone: 10 ** (gain / 20) for tone, gain in small["gains_db"].items()}
    direct, pole = fit_pole(gains)
    switching = switching_fundamental(small["lo_pin_v"], SWITCH_V)
    a1 = 2 * direct / switching
    response = 1 if math.isinf(pole) else 1 / math.sqrt(1 + ((TONES_HZ[1] - TONES_HZ[0]) / pole) ** 2)
    a2 = pair["second_v"] / (pair["pins_v"][0] * pair["pins_v"][1] * response)
    return {
        "rin": small["rin"], "cin": small["cin"], "rlo": small["rlo"],
        "a1": a1, "a2": a2, "a3": 0.0 if cubic is None else cubic["cubic"] * a1, "vsw": SWITCH_V,
        "fpole": min(pole, 1e12), "vcm": small["vcm"], "klo": small["klo"], "ksup": small["ksup"],
    }


def mismatch_sample(header):
    """True when the header that signoff hands the run switches the kit's mismatch on (a fixed-seed sample),
    False at a corner; a header that does not set the switch is refused."""
    try:
        text = Path(header).read_text(errors="replace")
    except OSError:
        raise MeasurementError(f"no model header {header}") from None
    found = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"{header} sets MC_MM_SWITCH {len(found)} times, not once")
    try:
        return float(found[0]) != 0
    except ValueError:
        raise MeasurementError(f"{header}: MC_MM_SWITCH={found[0]} is not a number") from None


def transistor_run(folder, header, netlist, vdd, sweep):
    """The two-tone and small-signal parts, with the compression sweep after them where sweep is set."""
    text = TRANSISTOR_DECK.format(
        header=header, netlist=netlist, root=ROOT, lo_hz=LO_HZ, lo_v=LO_AMPLITUDE_V, sources=transistor_sources(vdd, sweep),
        saved=SAVED, step=STEP, stop=f"{small_window(sweep)[1]:g}")
    log = simulate(folder, "transistors", text)
    found = [line for line in log.read_text(errors="replace").splitlines() if line.strip().startswith("sink_vdsat_v")]
    try:
        sink_vdsat = float(found[-1].split("=")[1])
    except (IndexError, ValueError):
        raise MeasurementError(f"{log} holds no sink_vdsat_v") from None
    return log, finite(sink_vdsat, "sink_vdsat_v")


def asleep_output(waves):
    """Peak differential output and mean common mode of the model with en low, over the gain window."""
    time = vector(waves, "time")
    inside = (time >= plan.SETTLE_S) & (time <= plan.SETTLE_S + plan.WINDOW_S)
    if inside.sum() < 2:
        raise MeasurementError("the power-down run does not reach the gain window")
    positive, negative = vector(waves, "v(ifp)")[inside], vector(waves, "v(ifn)")[inside]
    return {"peak_v": float(numpy.max(numpy.abs(positive - negative))),
            "common_v": float(numpy.mean((positive + negative) / 2))}


def model_run(folder, parameters, vdd):
    text = MODEL_DECK.format(
        lo_hz=LO_HZ, lo_v=LO_AMPLITUDE_V, vdd=vdd, sources=model_sources(MODEL_TWO_TONE_DBM),
        parameters=" ".join(f"{name}={value:.9g}" for name, value in parameters.items()),
        small_stop=f"{plan.SETTLE_S + plan.WINDOW_S:g}", two_tone_stop=f"{MODEL_TWO_TONE_WINDOW[1]:g}")
    return simulate(folder, "model", text)


def main():
    folder, header, netlist = signoff_paths()
    try:
        vdd = finite(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    except KeyError:
        raise MeasurementError("SIGNOFF_VDD is not set; the bench runs under signoff") from None

    # a mismatch sample is judged on the iip2 row alone, so it skips the compression sweep, which feeds only the
    # cubic term and the iip3 row that the corners judge
    sample = mismatch_sample(header)
    log, sink_vdsat = transistor_run(folder, header, netlist, vdd, sweep=not sample)
    seconds = sum(analysis_times(log))
    waves = read(folder / "transistors.raw")
    small = small_signal(waves, small_window(not sample))
    cubic = None if sample else compression(waves, sink_vdsat)
    pair = two_tone(waves, TWO_TONE_DBM, two_tone_window(not sample))
    parameters = fit(small, cubic, pair)

    log = model_run(folder, parameters, vdd)
    model_small = read(folder / "model_small.raw")
    gains = conversion_gains(vector(model_small, "time"), difference(model_small, "v(rfp)", "v(rfn)"),
                             difference(model_small, "v(ifp)", "v(ifn)"), LO_HZ, plan.IF_TONES_HZ,
                             plan.SETTLE_S, plan.SETTLE_S + plan.WINDOW_S)
    model_gain = worst({f"{tone:g}": gain for tone, gain in gains.items()})[1]
    transistor_gain = worst({f"{tone:g}": gain for tone, gain in small["gains_db"].items()})[1]
    intercepts = two_tone(read(folder / "model_two_tone.raw"), MODEL_TWO_TONE_DBM, MODEL_TWO_TONE_WINDOW)
    asleep = asleep_output(read(folder / "model_asleep.raw"))

    # figures of the model; without the cubic term a sample prints no third-order figure
    if cubic is not None:
        emit("iip3_dbm", intercepts["iip3_dbm"])
    emit("iip2_dbm", intercepts["iip2_dbm"])
    emit("cg_model_db", model_gain)
    emit("cg_error_db", abs(model_gain - transistor_gain))
    emit("asleep_if_uv", 1e6 * asleep["peak_v"])
    emit("asleep_if_cm_v", asleep["common_v"])

    # transistor runs
    emit("cg_transistor_db", transistor_gain)
    emit("iip3_transistor_dbm", pair["iip3_dbm"])
    emit("iip2_transistor_dbm", pair["iip2_dbm"])
    if cubic is not None:
        emit("compression_top_dbm", COMPRESSION_DBM[-1])
        emit("compression_top_db", cubic["top_db"])
        emit("compression_top_if_v", cubic["top_output_v"])
        for stage in STAGES:
            emit(f"compression_{stage}_db", cubic["stages_db"][stage])
        number, name = limiting_stage(cubic["stages_db"])
        emit("limit_stage", number)
        print(f"the {name} stage compresses most at {COMPRESSION_DBM[-1]:g} dBm", file=sys.stderr)
        emit("switch_vds_min_v", cubic["switch_vds_min_v"])
        emit("sink_margin_v", cubic["sink_margin_v"])

    # fitted parameters
    emit("a1", parameters["a1"])
    emit("a2_per_v", parameters["a2"])
    if cubic is not None:
        emit("a3_per_v2", parameters["a3"])
    emit("rin_ohm", parameters["rin"])
    emit("cin_ff", parameters["cin"] * 1e15)
    emit("fpole_mhz", parameters["fpole"] / 1e6)
    emit("lo_pin_v", small["lo_pin_v"])
    emit("lo_if_db", -db20(parameters["klo"]))
    emit("supply_coupling_db", db20(parameters["ksup"]))
    emit("transistor_tran_ns", 1e9 * small_window(cubic is not None)[1])
    emit("cpu_s", seconds + sum(analysis_times(log)))


if __name__ == "__main__":
    exit_on_error(main)
