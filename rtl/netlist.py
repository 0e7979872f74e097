"""One .subckt of kit standard cells as a structural Verilog netlist.

The pins of each cell are taken by position from the kit's own SPICE netlist of that cell.
"""

import argparse
import os
import sys
from pathlib import Path

POWER = {"VPWR": "high", "VPB": "high", "VGND": "low", "VNB": "low"}
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def kit_pins(path):
    pins = {}
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no cells in {path}")
    return pins


def read_subckt(path, name):
    ports, instances, inside = None, [], False
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            return ports, instances
        elif inside and keyword.startswith("x"):
            params = [w for w in words[1:] if "=" in w]
            if params:
                raise NetlistError(f"{words[0]}: parameters on a kit cell ({' '.join(params)})")
            instances.append((words[0], words[-1], words[1:-1]))
        elif inside:
            raise NetlistError(f"only kit cells may stand in {name}, not: {line}")
    raise NetlistError(f".subckt {name} not found, or not closed, in {path}")


def verilog(name, ports, instances, pins, supplies):
    high, low = supplies
    logic_ports = [p for p in ports if p not in supplies]
    nets = set()
    body = []
    for instance, cell, nodes in instances:
        if cell not in pins:
            raise NetlistError(f"{instance}: {cell} is not a cell of the kit")
        if len(nodes) != len(pins[cell]):
            raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(pins[cell])} pins of {cell}")
        connections = []
        for pin, node in zip(pins[cell], nodes):
            if pin in POWER:
                wanted = high if POWER[pin] == "high" else low
                if node != wanted:
                    raise NetlistError(f"{instance}: supply pin {pin} on {node}, not {wanted}")
                continue
            if node == high:
                value = "1'b1"
            elif node == low:
                value = "1'b0"
            else:
                value = node
                nets.add(node)
            connections.append(f".{pin}({value})")
        body.append(f"    {cell} {instance} ({', '.join(connections)});")

    directions = {}
    for instance, cell, nodes in instances:
        for pin, node in zip(pins[cell], nodes):
            if node in logic_ports:
                output = pin in ("X", "Y", "Q", "Q_N")
                directions.setdefault(node, set()).add("output" if output else "input")
    declarations = []
    for port in logic_ports:
        kinds = directions.get(port)
        if not kinds:
            raise NetlistError(f"port {port} is not connected")
        declarations.append(f"    {'output' if 'output' in kinds else 'input'} wire {port}")
    wires = sorted(nets - set(logic_ports))

    text = [f"// written by rtl/netlist.py from the .subckt {name} of its SPICE netlist",
            f"module {name} (", ",\n".join(declarations), ");"]
    text += [f"    wire {w};" for w in wires]
    text += [""] + body + ["endmodule", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spice")
    parser.add_argument("subckt")
    parser.add_argument("output")
    parser.add_argument("--supplies", default="VIN,VSS", help="high and low supply ports")
    parser.add_argument("--swap", action="append", default=[], metavar="INSTANCE=CELL",
                        help="replace the cell of one instance, keeping its nodes")
    args = parser.parse_args()

    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise NetlistError("PDK_ROOT is not set")
        pins = kit_pins(Path(pdk) / KIT_NETLIST)
        ports, instances = read_subckt(args.spice, args.subckt)
        for swap in args.swap:
            instance, _, cell = swap.partition("=")
            hits = [i for i, entry in enumerate(instances) if entry[0] == instance]
            if len(hits) != 1 or not cell:
                raise NetlistError(f"--swap {swap}: no such instance")
            instances[hits[0]] = (instance, cell, instances[hits[0]][2])
        supplies = tuple(args.supplies.split(","))
        if len(supplies) != 2 or any(s not in ports for s in supplies):
            raise NetlistError(f"supplies {args.supplies} are not two ports of {args.subckt}")
        Path(args.output).write_text(verilog(args.subckt, ports, instances, pins, supplies))
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist.py: {error}")


if __name__ == "__main__":
    main()
