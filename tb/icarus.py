import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tb" / "test_ctrl_tb.sv"
RTL = ROOT / "rtl" / "test_ctrl.sv"
TOP = "test_ctrl_tb"

# every ordered pair of the 256 input vectors (en, test, tsel and qsel each at 0, 1, x and z), both ends checked
CHECKS = 2 * 256 * 256

# the testbench ends after a fixed number of vectors; this only catches a simulator that hangs
HANG_LIMIT_S = 600


class BenchError(Exception):
    pass


def work_folder(argv):
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("no run folder: give one as the argument or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError("missing tool: " + ", ".join(missing))


def run_logged(command, log, what, cwd=None, env=None, limit_s=HANG_LIMIT_S):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what} did not finish within {limit_s} s; see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"{what} failed with exit code {result.returncode}; see {log}\n{tail}")


def parse_summary(text):
    values = {}
    for key in ("checks", "failures", "reset_unknowns"):
        found = re.findall(rf"^tb: {key} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the simulation log holds {len(found)} lines 'tb: {key} = N', not one")
        values[key] = int(found[0])
    if not re.search(r"^tb: done$", text, re.M):
        raise BenchError("the simulation log has no 'tb: done' line")
    if values["checks"] != CHECKS:
        raise BenchError(f"the testbench made {values['checks']} checks, not {CHECKS}")
    return values


def run_testbench(folder, sources, defines=(), name="rtl"):
    require_tools("iverilog", "vvp")
    for source in [TESTBENCH, *sources]:
        if not Path(source).is_file():
            raise BenchError(f"missing source: {source}")
    image = folder / f"{name}.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in [TESTBENCH, *sources]]
    run_logged(command, folder / f"{name}_compile.log", f"{name} compile")
    log = folder / f"{name}_sim.log"
    run_logged(["vvp", "-n", str(image)], log, f"{name} simulation")
    return parse_summary(log.read_text(errors="replace"))
