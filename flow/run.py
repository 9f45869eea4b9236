import argparse
import difflib
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flow.spice import generate
from tb.icarus import ROOT, BenchError, require_tools, run_logged, work_folder
from tb.netlist import KIT_SPICE, NetlistError, circuit, pdk_path, run_gate_testbench

FLOW = ROOT / "flow"
COMMITTED = ROOT / "cells" / "test_ctrl.spice"
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# slow liberty with maximum wiring rc, fast with minimum
CORNERS = [("slow", "SLOW_LIB_FILES", "max"), ("fast", "FAST_LIB_FILES", "min")]
FLOW_VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]

FLOW_LIMIT_S = 1800
TIMING_LIMIT_S = 600

# openroad reports a slack of 1e30 where no path is constrained
SLACK_BOUND_NS = 1e6


def parse_variables(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.M)
        if len(found) != 1 or not found[0].strip():
            raise BenchError(f"the flow did not print one value of {name}")
        values[name] = found[0].strip()
    return values


def count_violations(text):
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise BenchError("the routing report holds text but no 'violation type:' entry")
    return count


def route_violations(report, metrics):
    if not report.is_file():
        raise BenchError(f"missing routing report: {report}")
    if not metrics.is_file():
        raise BenchError(f"missing routing metrics: {metrics}")
    counted = count_violations(report.read_text(errors="replace"))
    try:
        recorded = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise BenchError(f"no violation count in {metrics}: {error}") from None
    if not isinstance(recorded, int) or recorded != counted:
        raise BenchError(f"{report.name} lists {counted} violations but {metrics.name} records {recorded}")
    return counted


def parse_slacks(text):
    slacks = []
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (\S+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the timing log holds {len(found)} lines '{kind}_slack_ns = X', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"unreadable {kind} slack: {found[0]}") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise BenchError(f"{kind} slack {found[0]} means that no path is constrained")
        slacks.append(value)
    return slacks


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise BenchError(f"{name} is not set to a folder")
    return Path(value)


def run_flow(folder, flow_home):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", "NUM_CORES=2"]
    # yosys-abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")

    log = folder / "flow_variables.log"
    run_logged(make + ["-s"] + [f"print-{name}" for name in FLOW_VARIABLES], log, "flow variables",
               cwd=folder, env=env)
    variables = parse_variables(log.read_text(errors="replace"), FLOW_VARIABLES)
    run_logged(make + ["finish"], folder / "flow.log", "the OpenROAD flow", cwd=folder, env=env,
               limit_s=FLOW_LIMIT_S)
    return variables


def corner_slack(folder, odb, corner, liberty, rc, pdk_root):
    for path in (odb, liberty):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    env = dict(os.environ, TIMING_ODB=str(odb), TIMING_LIB=liberty, TIMING_SDC=str(FLOW / "test_ctrl.sdc"),
               TIMING_RCX=str(pdk_root / RCX_RULES.format(rc)))
    log = folder / f"timing_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "timing.tcl")], log,
               f"timing at the {corner} corner", cwd=folder, env=env, limit_s=TIMING_LIMIT_S)
    return min(parse_slacks(log.read_text(errors="replace")))


def check_spice(folder, netlist, write):
    fresh = generate(netlist.read_text(), pdk_path(KIT_SPICE).read_text())
    (folder / "test_ctrl.spice").write_text(fresh)

    committed = COMMITTED.read_text() if COMMITTED.is_file() else ""
    if fresh != committed:
        if not write:
            difference = difflib.unified_diff(committed.splitlines(), fresh.splitlines(),
                                              "cells/test_ctrl.spice", "generated", lineterm="", n=1)
            raise BenchError("cells/test_ctrl.spice differs from the netlist just routed; run 'make logic' "
                             "and commit the result\n" + "\n".join(list(difference)[:40]))
        COMMITTED.write_text(fresh)
        print(f"logic_flow: rewrote {COMMITTED.relative_to(ROOT)}", file=sys.stderr)

    # the netlist that signoff simulates in the analog benches must be this one too
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if circuit(Path(given).read_text()) != circuit(fresh):
            raise BenchError(f"the test_ctrl of {given} is not the netlist just routed")


def main(argv):
    parser = argparse.ArgumentParser(prog="flow/run.py")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--write", action="store_true", help="rewrite cells/test_ctrl.spice from the routed netlist")
    arguments = parser.parse_args(argv)
    try:
        folder = work_folder([arguments.folder] if arguments.folder else [])
        require_tools("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
        flow_home = environment_path("FLOW_HOME")
        pdk_root = environment_path("PDK_ROOT")

        variables = run_flow(folder, flow_home)
        results = Path(variables["RESULTS_DIR"])
        violations = route_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                      Path(variables["LOG_DIR"]) / "5_2_route.json")
        slacks = {corner: corner_slack(folder, results / "6_final.odb", corner, variables[liberty], rc, pdk_root)
                  for corner, liberty, rc in CORNERS}

        netlist = results / "6_final.v"
        if not netlist.is_file():
            raise BenchError(f"missing {netlist}")
        check_spice(folder, netlist, arguments.write)

        gate = folder / "gate"
        gate.mkdir(exist_ok=True)
        counts = run_gate_testbench(gate, netlist, "gate")
    except (BenchError, NetlistError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"gate_failures = {counts['failures']}")
    print(f"gate_reset_unknowns = {counts['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
