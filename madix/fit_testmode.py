"""Fits the test-mode formula's constants over the sign-off corners and two passive crossings and writes
madix/testmode_constants.py, or madix/testmode_iq_constants.py for madix_iq, whose two paths are fitted together.

Run from the project's root: python3 -m madix.fit_testmode [--design madix_iq] [--jobs N] [--out FOLDER]
[--check CORNER@temp=T,vdd=V ...]
"""

import argparse
import concurrent.futures
import importlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from madix.errors import MeasurementError, exit_on_error
from madix import plan
from madix.post import gain_window, logged
from madix.testmode import features, predict_gain_db


@dataclass(frozen=True)
class Design:
    config: str
    corner_files: tuple
    bench: str
    record: str
    output: Path
    # {path: (replica reading, common-mode reading, differential if vectors)}
    paths: dict


DESIGNS = {
    # the crossings configuration holds the sign-off corners and the passive corners against the transistor corners
    "madix": Design("crossings/crossings.toml", (Path("signoff/madix.limits.toml"), Path("crossings/crossings.toml")),
                    "testmode", "testmode.raw", Path("madix/testmode_constants.py"),
                    {"": ("i_rep_ua", "v_cm_v", ("v(ifp)", "v(ifn)"))}),
    "madix_iq": Design("crossings/madix_iq.toml", (Path("signoff/madix_iq.toml"), Path("crossings/madix_iq.toml")),
                       "iq_testmode", "iq_testmode.raw", Path("madix/testmode_iq_constants.py"),
                       {"i": ("i_rep_i_ua", "v_cm_i_v", ("v(ifip)", "v(ifin)")),
                        "q": ("i_rep_q_ua", "v_cm_q_v", ("v(ifqp)", "v(ifqn)"))}),
}
# the four sign-off corners, each also at the other end of the supply range, and one slow and one fast corner
# with the passives at the other extreme, so that the fit sees resistors apart from transistors
FIT_POINTS = ("tt", "ss_cold", "ss_hot", "ff_cold", "tt@vdd=1.62", "ss_cold@vdd=1.98", "ss_hot@vdd=1.98", "ff_cold@vdd=1.62",
              "ss_low_passives_hot", "ff_high_passives_cold")
LIMIT_DB = 1.5
WORKERS = len(os.sched_getaffinity(0))


def corners(design=DESIGNS["madix"]):
    return {entry["name"]: entry for path in design.corner_files for entry in tomllib.loads(path.read_text()).get("corner", [])}


def run_name(corner, changes):
    return re.sub(r"[^\w.+-]", "_", " ".join([corner] + [f"{name}={float(value)}" for name, value in changes]))


def simulate(point, root, design=DESIGNS["madix"]):
    """Readings and gain of each path in one testmode run; point is CORNER or CORNER@temp=T,vdd=V."""
    corner, _, text = point.partition("@")
    known = corners(design)
    if corner not in known:
        raise MeasurementError(f"no corner {corner!r} in {', '.join(str(path) for path in design.corner_files)}")
    conditions = dict(known[corner])
    changes = [change.split("=") for change in filter(None, text.split(","))]
    if any(len(change) != 2 or change[0] not in ("temp", "vdd") or not re.fullmatch(r"-?\d+(\.\d+)?", change[1]) for change in changes):
        raise MeasurementError(f"point {point!r} is not CORNER@temp=T,vdd=V")
    out = root / re.sub(r"[^\w.+-]", "_", point)
    # files left from an earlier fit would otherwise pass for this run
    shutil.rmtree(out, ignore_errors=True)
    # samples 0 keeps the mismatch row out of a corner run; the bench's own at rows still run beside it
    command = ["signoff", "sim", design.config, design.bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for name, value in changes:
        conditions[name] = float(value)
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, capture_output=True, text=True)
    folder = out / "spec" / design.bench / run_name(corner, changes)
    # a missed row makes signoff sim exit non-zero, so the run's own files decide whether it gave its figures.
    # the gain is taken from the waves as the post step does, because the post step stops at constants of another form.
    if not (folder / "run.log").is_file() or not (folder / design.record).is_file():
        raise MeasurementError(f"{design.bench} at {point} did not run: {done.stdout[-400:]} {done.stderr[-400:]}")
    runs = []
    for path, (replica, common_mode, outputs) in design.paths.items():
        runs.append({"point": f"{point}/{path}" if path else point, "vdd": float(conditions["vdd"]),
                     "temp": float(conditions["temp"]), "i_rep_ua": logged(folder, replica),
                     "v_cm_v": logged(folder, common_mode),
                     "cg_db": gain_window(folder / design.record, plan.LO_HZ[2], outputs=outputs)})
    return runs


def run_all(points, root, design=DESIGNS["madix"], jobs=WORKERS):
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(points))) as pool:
        return [run for runs in pool.map(lambda point: simulate(point, root, design), points) for run in runs]


def fit(runs):
    """Least-squares constants of the fitted terms, with the known part of every run taken off its gain."""
    rows = [features(run["i_rep_ua"] * 1e-6, run["v_cm_v"], run["vdd"], run["temp"]) for run in runs]
    known = numpy.array([row[0] for row in rows])
    basis = numpy.array([row[1] for row in rows])
    if basis.shape[1] >= len(runs):
        raise MeasurementError("the fit needs more points than constants")
    if numpy.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasurementError("the fit points do not separate the terms: vary temperature and supply")
    solution, *_ = numpy.linalg.lstsq(basis, numpy.array([run["cg_db"] for run in runs]) - known, rcond=None)
    return [float(value) for value in solution]


def write(constants, runs, design=DESIGNS["madix"]):
    lines = [f"# generated by madix/fit_testmode.py from {design.bench} runs at " + ", ".join(run["point"] for run in runs) + "; do not edit",
             f"CONSTANTS = ({', '.join(f'{value:.6g}' for value in constants)})"]
    design.output.write_text("\n".join(lines) + "\n")


def report(runs, predict):
    worst = 0.0
    for run in runs:
        error = predict(run) - run["cg_db"]
        worst = max(worst, abs(error))
        print(f"{run['point']}: i_rep {run['i_rep_ua']:.2f} uA, v_cm {run['v_cm_v']:.4f} V, gain {run['cg_db']:.3f} dB, error {error:+.3f} dB")
    return worst


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", choices=sorted(DESIGNS), default="madix", help="macro whose constants are fitted")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="simulations at a time")
    parser.add_argument("--check", nargs="*", default=[], help="held-out points, CORNER@temp=T,vdd=V, judged with the frozen constants")
    parser.add_argument("--out", type=Path, default=Path("build/fit"), help="folder for the runs")
    options = parser.parse_args(arguments)
    design = DESIGNS[options.design]
    if options.jobs < 1:
        raise MeasurementError("--jobs must be at least 1")
    out = options.out if options.design == "madix" else options.out / options.design
    frozen = frozen_constants(design)
    if options.check:
        runs = run_all(options.check, out, design, options.jobs)
        worst = report(runs, lambda run: predict_gain_db(run["i_rep_ua"] * 1e-6, run["v_cm_v"], run["vdd"], run["temp"], frozen))
        print(f"worst error {worst:.3f} dB over {len(runs)} held-out points")
        return 0 if worst <= LIMIT_DB else 1
    runs = run_all(FIT_POINTS, out, design, options.jobs)
    constants = fit(runs)
    write(constants, runs, design)
    worst = report(runs, lambda run: predict_gain_db(run["i_rep_ua"] * 1e-6, run["v_cm_v"], run["vdd"], run["temp"], constants))
    print("constants", ", ".join(f"{value:.6g}" for value in constants))
    print(f"worst error {worst:.3f} dB over {len(runs)} fitted points")
    return 0


def frozen_constants(design):
    """The constants in the design's output file, as the benches import them."""
    return importlib.import_module(".".join(design.output.with_suffix("").parts)).CONSTANTS


if __name__ == "__main__":
    exit_on_error(lambda: main(sys.argv[1:]))
