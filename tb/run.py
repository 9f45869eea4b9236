import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb.icarus import ROOT, RTL, BenchError, run_testbench, work_folder
from tb.netlist import KIT_SPICE, NetlistError, pdk_path, run_gate_testbench, spice_to_verilog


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
        netlist = run_gate_testbench(folder, verilog, "netlist")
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
