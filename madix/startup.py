"""Start-up bench: the supply ramps with lo and rf off (at a 1 ns maximum step for the 1 us ramp and 10 ns for
the 100 us one), and the channel-2 gain window then runs at 20 ps from the state that the ramp left, taken over as
an initial condition on every node."""

import os
import re
import subprocess
from pathlib import Path

from madix import plan
from madix.errors import MeasurementError, exit_on_error
from madix.figures import emit, worst
from madix.measure import cpu_seconds
from madix.post import gain_window
from madix.rawfile import read

ROOT = Path(__file__).resolve().parent.parent
# each ramp and its maximum step: at tt the 100 us ramp ends within 23 uV of its 1 ns run on every node, in a
# fifteenth of the time (design notes, Time step)
RAMPS_S = {"1us": (1e-6, 1e-9), "100us": (100e-6, 10e-9)}
CELL_NET = re.compile(r"^xdut\.(x\w+)\.([^.]+)$")
UNNAMED = re.compile(r"#|^net_|^a_\d+_n?\d+")
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|no convergence")

INCLUDES = """.include "{header}"
.include "{netlist}"
.include "{root}/cells/madix.spice"
.include "{root}/benches/common/pins.spice"
.include "{root}/benches/common/lo.spice"
.include "{root}/benches/common/tones.spice"
"""
COMMON = INCLUDES + ".param flo={flo} tdlo=0 tdrf=0 testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9\n"


def simulate(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        raise MeasurementError(f"ngspice failed on {deck}; see {log}")
    return log


def unnamed(node):
    """Refuses a net of a listed cell's own level that its layout left unlabelled, which Magic names like
    a_123_n456# and the extraction like net_n3_395_0. Kit cells' inner nodes (one level further down) keep
    the kit's names and are carried."""
    found = CELL_NET.match(node)
    if found and UNNAMED.search(found.group(2)):
        raise MeasurementError(f"node {node} of {found.group(1)} has no name in its layout, so the gain window "
                               "can't start from its ramp value")


def ramp(folder, common, label, seconds, step):
    """Ramp with lo and rf off, keeping only its last nanosecond."""
    end = seconds + plan.STARTUP_QUIET_S
    text = (f"* supply ramp of {label}\n{common}.param alo=0 arf=0\n"
            f"vdd vdd 0 pwl(0 0 {seconds:g} {{vdd}})\n"
            f".control\nset num_threads=1\nset filetype=binary\ntran 1n {end:g} {end - 1e-9:g} {step:g}\nwrite ramp_{label}.raw all\nrusage time\n.endc\n.end\n")
    log = simulate(folder, f"ramp_{label}", text)
    return final_state(folder / f"ramp_{label}.raw"), log


def final_state(path):
    """Every node voltage at the last point of a run, ready for .ic lines. Branch currents and the models' own
    internal nodes are left out."""
    state = {}
    for name, values in read(path).items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node == "time" or name.startswith("i(") or node.endswith("#branch") or node.startswith("m."):
            continue
        unnamed(node)
        state[node] = float(values[-1])
    if not state:
        raise MeasurementError(f"{path} left no node voltages")
    return state


def initial_conditions(state):
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items()))


def window(folder, common, label, state):
    """The gain window at 20 ps, started from the ramp's final state with the supply held at its end value."""
    conditions = initial_conditions(state)
    stop = plan.SETTLE_S + plan.WINDOW_S
    text = (f"* gain window after the ramp of {label}\n{common}.param alo=0.447 arf=4m\nvdd vdd 0 {{vdd}}\n{conditions}\n"
            f".control\nset num_threads=1\nset filetype=binary\nsave v(ifp) v(ifn) v(rfp) v(rfn)\ntran 20p {stop:g} 0 20p uic\n"
            f"write window_{label}.raw v(ifp) v(ifn) v(rfp) v(rfn)\nrusage time\n.endc\n.end\n")
    log = simulate(folder, f"window_{label}", text)
    return gain_window(folder / f"window_{label}.raw", plan.LO_HZ[2]), log


def signoff_paths():
    """Run folder, model header and judged netlist that signoff hands a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; the bench runs under signoff") from None


def main():
    folder, header, netlist = signoff_paths()
    common = COMMON.format(header=header, netlist=netlist, root=ROOT, flo=plan.LO_HZ[2])
    gains, seconds = {}, 0.0
    for label, (ramp_s, step_s) in RAMPS_S.items():
        state, log = ramp(folder, common, label, ramp_s, step_s)
        seconds += cpu_seconds(log)
        gains[label], log = window(folder, common, label, state)
        seconds += cpu_seconds(log)
        emit(f"cg_{label}_db", gains[label])
    emit("cg_db", worst(gains)[1])
    emit("cpu_s", seconds)


if __name__ == "__main__":
    exit_on_error(main)
