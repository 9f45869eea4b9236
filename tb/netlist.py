import os
import re
from pathlib import Path

from tb.icarus import run_testbench

SUBCKT = "test_ctrl"
PORTS = ["en", "test", "tsel", "qsel", "awake", "awake_b", "hold", "hold_b", "sel_rep", "sel_rep_b", "sel_cm", "sel_cm_b",
         "sel_rep_q", "sel_rep_q_b", "sel_cm_q", "sel_cm_q_b"]
INPUTS = ["en", "test", "tsel", "qsel"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# the kit's functional cell models, each cell one unit delay
UNIT_DELAYS = ("FUNCTIONAL", "UNIT_DELAY=#1")


class NetlistError(Exception):
    pass


def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.exists():
        raise NetlistError(f"missing {path}")
    return path


def run_gate_testbench(folder, verilog, name):
    """The testbench on a structural netlist of the kit's standard cells, with their functional models."""
    models = pdk_path(KIT_VERILOG)
    return run_testbench(folder, [models / "primitives.v", models / "sky130_fd_sc_hd.v", verilog],
                         defines=UNIT_DELAYS, name=name)


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subckts(text):
    # name -> (pins, body lines)
    found = {}
    name = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(" ".join(words))
    return found


def kit_cells(text):
    # cell name -> (pin order, whether it holds any device)
    return {name: (pins, bool(body)) for name, (pins, body) in subckts(text).items()}


def circuit(text):
    # the test_ctrl body as lower-case instance lines, for comparing two netlists
    found = {name.lower(): body for name, (pins, body) in subckts(text).items()}
    if SUBCKT not in found:
        raise NetlistError(f"the netlist has no subcircuit {SUBCKT}")
    return [line.lower() for line in found[SUBCKT]]


def identifier(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f"\\{name} "


def spice_to_verilog(text, kit_text):
    definitions = subckts(text)
    if SUBCKT not in definitions:
        raise NetlistError(f"the netlist has no subcircuit {SUBCKT}")
    ports, body = definitions[SUBCKT]
    if [port.lower() for port in ports] != PORTS + ["vdd", "vss"]:
        raise NetlistError(f"{SUBCKT} ports {ports} differ from {PORTS + ['vdd', 'vss']}")
    kit = kit_cells(kit_text)

    nets = set()
    instances = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"only kit cell instances are handled: {line}")
        cell = words[-1]
        if cell in definitions:
            order = definitions[cell][0]
        elif cell in kit:
            order = kit[cell][0]
        else:
            raise NetlistError(f"{words[0]}: cell {cell} is neither defined in the netlist nor in the kit")
        terminals = [word.lower() for word in words[1:-1]]
        if len(terminals) != len(order):
            raise NetlistError(f"{words[0]}: {len(terminals)} terminals on {cell}, which has {len(order)} pins")
        connections = []
        for pin, net in zip(order, terminals):
            if pin in SUPPLIES:
                if net != SUPPLIES[pin]:
                    raise NetlistError(f"{words[0]}: {pin} is on {net}, not {SUPPLIES[pin]}")
                continue
            if net in ("vdd", "vss"):
                raise NetlistError(f"{words[0]}: signal pin {pin} is tied to {net}")
            nets.add(net)
            connections.append(f".{pin}({identifier(net)})")
        instances.append(f"  {cell} {identifier(words[0])} ({', '.join(connections)});")

    lines = [f"module {SUBCKT} ("]
    lines += [f"  {'input' if port in INPUTS else 'output'} wire {port}{',' if port != PORTS[-1] else ''}" for port in PORTS]
    lines.append(");")
    lines += [f"  wire {identifier(net)};" for net in sorted(nets - set(PORTS))]
    lines += instances
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
