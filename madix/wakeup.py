import numpy

from madix import plan, post
from madix.errors import MeasurementError, exit_on_error
from madix.figures import emit
from madix.measure import analysis_times
from madix.rawfile import read
from madix.startup import INCLUDES, ROOT, final_state, initial_conditions, signoff_paths, simulate

SOURCES = (".param flo={flo:.9g} alo=0.447 arf=4m tdlo={delay:.12g} tdrf={delay:.12g} testlevel=0 tsellevel=0 "
           "tpadforce=0 tpadseries=1e9\n")
VECTORS = ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(ven)")
EDGE_S = 1e-9


def runs():
    """{record: (en level, window start)}, the window start on the time of a single run."""
    return {"wakeup": (0, plan.ENABLE_EDGE_S + plan.WAKEUP_DELAY_S), "awake": (1, plan.WAKEUP_SETTLE_S)}


def handover(window):
    """Time at which the coarse run hands its state to the fine one."""
    lead = plan.WAKEUP_LEAD_S
    if not 2 * EDGE_S < lead < window:
        raise MeasurementError(f"a lead of {lead:g} s does not fit ahead of a window at {window:g} s")
    return window - lead


def coarse_deck(includes, name, enable, stop):
    """The run from time zero up to the hand-over, which keeps the recorded vectors at every point and every node
    voltage at its end. linearize puts the last nanosecond of the whole plot onto three points, the last of them
    at the end itself."""
    step = plan.WAKEUP_COARSE_STEP_S
    return (f"* {name} run at a coarse step up to {stop:g} s\n{includes}{SOURCES.format(flo=plan.LO_HZ[2], delay=0)}"
            f".param enlevel={enable} tenable={plan.ENABLE_EDGE_S - EDGE_S:g}\nvdd vdd 0 {{vdd}}\n"
            f".options trtol={plan.WAKEUP_COARSE_TRTOL:g}\n"
            f".control\nset num_threads=1\nset filetype=binary\n"
            f"tran {step:g} {stop:.12g} 0 {step:g}\nwrite {name}_coarse.raw {' '.join(VECTORS)}\n"
            f"let lin-tstart = {stop - 1e-9:.12g}\nlet lin-tstop = {stop:.12g}\nlet lin-tstep = 0.5e-9\nlinearize\n"
            f"write {name}_state.raw all\nrusage time\n.endc\n.end\n")


def fine_deck(includes, name, state, start, stop, window):
    """The run through the window at 20 ps from the coarse run's last state. The lo and rf sources are delayed by
    minus start, so they carry on with the phase that they had there.

    en stays high, but its flat corners are placed 2 and 1 ns ahead of the window, so that both runs restart their
    step at the same breakpoints before it."""
    corner = window - start - 2 * EDGE_S
    saved = " ".join(VECTORS)
    return (f"* {name} run at 20 ps from {start:g} s\n{includes}{SOURCES.format(flo=plan.LO_HZ[2], delay=-start)}"
            f".param enlevel=1 tenable={corner:.12g}\nvdd vdd 0 {{vdd}}\n{initial_conditions(state)}\n"
            f".control\nset num_threads=1\nset filetype=binary\nsave {saved}\n"
            f"tran 20p {stop - start:.12g} 0 20p uic\nwrite {name}_fine.raw {saved}\nrusage time\n.endc\n.end\n")


def join(head, tail, start):
    """One record from the coarse run's vectors before start and the fine run's, whose time begins at start."""
    first = read(head, ["time", *VECTORS])
    second = read(tail, ["time", *VECTORS])
    if abs(first["time"][-1] - start) > 1e-9 * start or not 0 <= second["time"][0] < 10e-12:
        raise MeasurementError(f"{head} and {tail} do not meet at {start:g} s")
    keep = first["time"] < start * (1 - 1e-9)
    waves = {"time": numpy.concatenate((first["time"][keep], second["time"] + start))}
    for name in VECTORS:
        waves[name] = numpy.concatenate((first[name][keep], second[name]))
    return waves


def write_raw(path, waves):
    """A real transient in ngspice's binary raw format, time first."""
    names = list(waves)
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: a record starts with time")
    table = numpy.column_stack([numpy.asarray(waves[name], dtype=float) for name in names])
    kinds = {"v(": "voltage", "i(": "current"}
    if any(name[:2] not in kinds or not name.endswith(")") for name in names[1:]):
        raise MeasurementError(f"{path}: {', '.join(names[1:])} are not all voltages and currents")
    lines = [f"Title: {path.stem}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += ["\t0\ttime\ttime"] + [f"\t{index}\t{name}\t{kinds[name[:2]]}" for index, name in enumerate(names) if index]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def run(folder, includes, name, enable, window):
    """Both parts of one run, joined into name.raw. Returns their analysis seconds."""
    start = handover(window)
    log = simulate(folder, f"{name}_coarse", coarse_deck(includes, name, enable, start))
    seconds = sum(analysis_times(log))
    ends = read(folder / f"{name}_state.raw", ["time"])["time"]
    if abs(ends[-1] - start) > 1e-9 * start:
        raise MeasurementError(f"the coarse {name} run ends at {ends[-1]:g} s, not at {start:g} s")
    state = final_state(folder / f"{name}_state.raw")
    log = simulate(folder, f"{name}_fine", fine_deck(includes, name, state, start, window + plan.WINDOW_S, window))
    seconds += sum(analysis_times(log))
    write_raw(folder / f"{name}.raw", join(folder / f"{name}_coarse.raw", folder / f"{name}_fine.raw", start))
    return seconds


def main():
    folder, header, netlist = signoff_paths()
    includes = INCLUDES.format(header=header, netlist=netlist, root=ROOT)
    seconds = sum(run(folder, includes, name, enable, window) for name, (enable, window) in runs().items())
    post.wakeup(folder)
    emit("cpu_s", seconds)


if __name__ == "__main__":
    exit_on_error(main)
