import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb.icarus import ROOT, RTL, BenchError, run_testbench, work_folder
from tb.netlist import KIT_SPICE, KIT_VERILOG, NetlistError, pdk_path, spice_to_verilog

UNIT_DELAYS = ("FUNCTIONAL", "UNIT_DELAY=#1")


def netlist_path():
    # signoff hands over the netlist that its analog runs simulate; by hand, the committed one
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else ROOT / "cells" / "test_ctrl.spice"
    if not path.is_file():
        raise BenchError(f"missing netlist: {path}")
    return path


def main(argv):
    try:
        folder = work_folder(argv)
        rtl = run_testbench(folder, [RTL])

        verilog = folder / "test_ctrl_netlist.v"
        verilog.write_text(spice_to_verilog(netlist_path().read_text(), pdk_path(KIT_SPICE).read_text()))
        models = pdk_path(KIT_VERILOG)
        netlist = run_testbench(folder, [models / "primitives.v", models / "sky130_fd_sc_hd.v", verilog],
                                defines=UNIT_DELAYS, name="netlist")
    except (BenchError, NetlistError, OSError) as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        return 1
    print(f"failures = {rtl['failures'] + netlist['failures']}")
    print(f"reset_unknowns = {rtl['reset_unknowns'] + netlist['reset_unknowns']}")
    print(f"rtl_failures = {rtl['failures']}")
    print(f"netlist_failures = {netlist['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
