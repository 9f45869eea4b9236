"""Stability bench: the gain of every feedback loop of the whole circuit at its operating point, from a series
voltage and a shunt current injection at one break (Tian's double injection)."""

from dataclasses import dataclass
from pathlib import Path

import numpy

from madix.errors import MeasurementError, exit_on_error
from madix.figures import emit, worst
from madix.measure import analysis_times
from madix.rawfile import read
from madix.startup import signoff_paths, simulate

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "dec 40 1k 10g"

# a loop above unity at the bottom of the sweep must start on its dc plateau, where T is still real
PLATEAU_DEG = 15.0


@dataclass(frozen=True)
class Break:
    loop: str
    cell: str
    kind: str
    gate: str
    channel: tuple
    held: tuple = ()


# a break opens the gates of every device of its kind with the gate on gate and the drain or source on a
# channel net, so that it also finds its devices in an extracted netlist.
# the bias loops share nodes and are measured as a chain: the cascoded diode of xm1 with the core and the
# cascode gates held open, the cascode gates with the core held open, then the core with all closed.
# opened at xm1 with the core closed, the core alone is a positive loop far above unity, so a margin
# read there would mean nothing.
BREAKS = (
    Break("lo_tail", "lo_buffer", "pfet", "ota_out", ("ref",)),
    Break("gm_core", "bias", "pfet", "pgate", ("ngate",)),
    Break("startup", "bias", "nfet", "kick", ("pgate",)),
    Break("cascode_diode", "bias", "nfet", "ngate", ("drain1",), held=("gm_core", "cascode_bias")),
    Break("cascode_bias", "bias", "nfet", "nbias", ("drain1", "drain2"), held=("gm_core",)),
)


@dataclass(frozen=True)
class Margin:
    dc_gain: float
    peak_gain: float
    pm_deg: float = None
    ugf_hz: float = None


def loop_gain(load_voltage, load_current):
    """T from the load-side voltage with 1 V injected in series and the load-side current with 1 A injected
    in shunt, positive at dc for a negative-feedback loop."""
    voltage = numpy.asarray(load_voltage, dtype=complex)
    current = numpy.asarray(load_current, dtype=complex)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size == 0:
        raise MeasurementError(f"probe readings of {voltage.size} and {current.size} points do not pair up")
    if not (numpy.all(numpy.isfinite(voltage)) and numpy.all(numpy.isfinite(current))):
        raise MeasurementError("probe readings hold a non-finite value")

    # tv = (1 - v)/v and ti = (1 - i)/i combine as (tv ti - 1)/(tv + ti + 2), which reduces to this
    total = voltage + current
    if numpy.any(total == 0):
        raise MeasurementError("probe readings add up to zero, so the loop gain is unbounded")
    return 1 / total - 1


def loop_margin(frequency, gain):
    """Phase margin and unity-gain frequency of T, the worst crossing if it crosses more than once,
    with its dc and peak gains."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise MeasurementError(f"{frequency.size} frequencies and {gain.size} gains are no sweep")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(gain))):
        raise MeasurementError("the sweep holds a non-finite value")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")

    magnitude = numpy.abs(gain)
    if numpy.any(magnitude == 0):
        raise MeasurementError("the loop gain is exactly zero somewhere, so it has no phase")
    if magnitude[-1] >= 1:
        raise MeasurementError(f"|T| is {magnitude[-1]:.3g} at the top of the sweep, {frequency[-1]:g} Hz, "
                               "so a crossing lies beyond it")

    # phase unwrapped from the first point, taken in [-90, 270) so that a negative dc gain starts at 180
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase += (phase[0] + 90.0) % 360.0 - 90.0 - phase[0]

    crossings = []
    if magnitude[0] >= 1:
        if min(abs(phase[0]), abs(phase[0] - 180.0)) > PLATEAU_DEG:
            raise MeasurementError(f"|T| is {magnitude[0]:.3g} at a phase of {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                                   "so the sweep starts above the loop's first pole and a crossing may lie below it")
        # a positive loop at or above unity at dc sits on the -1 point already
        if phase[0] > 90.0:
            crossings.append((180.0 - abs(phase[0]), frequency[0]))

    above = magnitude >= 1
    for index in numpy.flatnonzero(above[:-1] != above[1:]):
        span = slice(index, index + 2)
        level = numpy.log10(magnitude[span])
        where = -level[0] / (level[1] - level[0])
        log_f = numpy.log10(frequency[span])
        ugf = 10 ** (log_f[0] + where * (log_f[1] - log_f[0]))
        lag = phase[index] + where * (phase[index + 1] - phase[index])
        crossings.append((180.0 - abs(lag), ugf))

    dc, peak = float(gain[0].real), float(magnitude.max())
    if not crossings:
        return Margin(dc, peak)
    pm, ugf = min(crossings)
    return Margin(dc, peak, float(pm), float(ugf))


def worst_margin(margins):
    """(loop, phase margin) of the crossing loop with the lowest margin."""
    crossing = {name: margin.pm_deg for name, margin in margins.items() if margin.pm_deg is not None}
    if not crossing:
        raise MeasurementError(f"none of the loops {', '.join(margins) or '(none)'} crosses unity, so no margin can be given")
    return worst(crossing)


# probe insertion

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probed_netlist(text, breaks=BREAKS):
    """The netlist with every break's gates moved to a net of their own and a probe put between."""
    lines = _logical_lines(text)
    for cut in breaks:
        start = next((index for index, line in enumerate(lines)
                      if line.lower().split()[:2] == [".subckt", cut.cell]), None)
        if start is None:
            raise MeasurementError(f"the netlist has no subcircuit {cut.cell} for the {cut.loop} loop")
        end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
        if end is None:
            raise MeasurementError(f"subcircuit {cut.cell} has no .ends")

        load = f"{cut.gate}_{cut.loop}"
        opened = 0
        for index in range(start + 1, end):
            fields = lines[index].split()
            if len(fields) < 6 or fields[0][0].lower() not in "xm":
                continue
            drain, gate, source, model = fields[1].lower(), fields[2].lower(), fields[3].lower(), fields[5].lower()
            if cut.kind in model and gate == cut.gate and (drain in cut.channel or source in cut.channel):
                fields[2] = load
                lines[index] = " ".join(fields)
                opened += 1
        if opened == 0:
            raise MeasurementError(f"no {cut.kind} in {cut.cell} has its gate on {cut.gate} and a channel on "
                                   f"{' or '.join(cut.channel)}, so the {cut.loop} loop cannot be opened")

        # the series source points from the driving net to the load, the shunt current enters the driving net
        lines[end:end] = [f"vloop_{cut.loop} {load} {cut.gate} dc 0 ac {{vac_{cut.loop}}}",
                          f"iloop_{cut.loop} 0 {cut.gate} dc 0 ac {{iac_{cut.loop}}}"]
    return "\n".join(lines) + "\n"


def instances(top_text):
    """{cell: instance name} of the cells placed in the top level."""
    placed = {}
    for line in _logical_lines(top_text):
        fields = line.split()
        if fields and fields[0][0].lower() == "x":
            placed[fields[-1].lower()] = fields[0].lower()
    return placed


# deck

def probe_vectors(cut, placed):
    path = f"xdut.{placed[cut.cell]}"
    return f"v({path}.{cut.gate}_{cut.loop})", f"i(v.{path}.vloop_{cut.loop})"


def deck(header, netlist, placed, breaks=BREAKS):
    """One voltage and one current injection for each loop, every probe read in every run."""
    vectors = " ".join(vector for cut in breaks for vector in probe_vectors(cut, placed))
    text = [
        "* loop gains by double injection at the operating point",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/madix.spice"',
        f'.include "{ROOT}/benches/common/pins.spice"',
        f'.include "{ROOT}/benches/common/lo.spice"',
        f'.include "{ROOT}/benches/common/tones.spice"',
        ".param flo=3.96e9 alo=0 arf=0 tdlo=0 tdrf=0 testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9",
        ".param " + " ".join(f"{kind}ac_{cut.loop}=0" for cut in breaks for kind in "vi"),
        "vdd vdd 0 {vdd}",
        f".save {vectors} v(xdut.nbias) i(vdd)",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write operating_point.raw v(xdut.nbias) i(vdd)",
        "rusage time",
    ]
    previous = None
    for cut in breaks:
        for kind in "vi":
            name = f"{kind}ac_{cut.loop}"
            if previous:
                text.append(f"alterparam {previous}=0")
            text += [f"alterparam {name}=1", "reset", f"ac {SWEEP}", f"write {cut.loop}_{kind}.raw frequency {vectors}", "rusage time"]
            previous = name
    text += [".endc", ".end", ""]
    return "\n".join(text)


def readings(folder, cut, placed, breaks=BREAKS):
    """Frequency and T of one loop. The loads of its held loops are forced to zero at every frequency
    by adding their own voltage injection runs in proportion."""
    by_name = {other.loop: other for other in breaks}
    missing = [name for name in cut.held if name not in by_name]
    if missing:
        raise MeasurementError(f"the {cut.loop} loop holds {', '.join(missing)} open, which is no loop of the bench")
    held = [probe_vectors(by_name[name], placed)[0] for name in cut.held]
    load, probe = probe_vectors(cut, placed)
    names = ["frequency", load, probe, *held]

    runs = [read(folder / f"{cut.loop}_{kind}.raw", names) for kind in "vi"]
    openers = [read(folder / f"{name}_v.raw", names) for name in cut.held]
    frequency = runs[0]["frequency"].real
    if any(not numpy.array_equal(frequency, run["frequency"].real) for run in runs[1:] + openers):
        raise MeasurementError(f"the runs for the {cut.loop} loop have different sweeps")

    if held:
        # response[f, m, j] is the load of held loop m under the voltage injection of held loop j
        response = numpy.stack([numpy.stack([opener[m] for opener in openers], axis=-1) for m in held], axis=1)
        for run in runs:
            try:
                shares = numpy.linalg.solve(response, -numpy.stack([run[m] for m in held], axis=-1)[..., None])[..., 0]
            except numpy.linalg.LinAlgError:
                raise MeasurementError(f"the held loops of {cut.loop} cannot be opened together") from None
            for name in (load, probe):
                run[name] = run[name] + sum(shares[:, j] * opener[name] for j, opener in enumerate(openers))

    # ngspice counts a source's current from its + node through it, so the load draws the negative
    return frequency, loop_gain(runs[0][load], -runs[1][probe])


def analysis_seconds(log, runs):
    """The sum of the analysis times that ngspice reports, since every reset starts its count again."""
    values = analysis_times(log)
    if len(values) != runs:
        raise MeasurementError(f"{log} reports {len(values)} analysis times for {runs} runs")
    return sum(values)


def main():
    folder, header, netlist = signoff_paths()
    placed = instances((ROOT / "cells" / "madix.spice").read_text())
    for cut in BREAKS:
        if cut.cell not in placed:
            raise MeasurementError(f"cells/madix.spice places no {cut.cell}")

    probed = folder / "stability_cells.spice"
    probed.write_text(probed_netlist(netlist.read_text()))
    log = simulate(folder, "stability", deck(header, probed, placed))

    margins = {}
    for cut in BREAKS:
        margins[cut.loop] = margin = loop_margin(*readings(folder, cut, placed))
        emit(f"{cut.loop}_dc_gain", margin.dc_gain)
        emit(f"{cut.loop}_peak_gain", margin.peak_gain)
        if margin.pm_deg is not None:
            emit(f"{cut.loop}_pm_deg", margin.pm_deg)
            emit(f"{cut.loop}_ugf_mhz", margin.ugf_hz / 1e6)
    emit("phase_margin_deg", worst_margin(margins)[1])

    # the operating point shows that the bias core left its zero-current state
    point = read(folder / "operating_point.raw", ["v(xdut.nbias)", "i(vdd)"])
    emit("nbias_v", point["v(xdut.nbias)"][0])
    emit("idd_ma", -1e3 * point["i(vdd)"][0])
    emit("cpu_s", analysis_seconds(log, 2 * len(BREAKS) + 1))


if __name__ == "__main__":
    exit_on_error(main)
