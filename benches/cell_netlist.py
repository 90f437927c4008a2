#!/usr/bin/env python3
"""Writes a Yosys JSON netlist of kit cells as a SPICE subcircuit with its supply pins."""
import json
import re
import sys
from pathlib import Path

SUPPLY, GROUND = "dvdd", "vss"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
CONSTANTS = {"0": GROUND, "1": SUPPLY}


class NetlistError(Exception):
    pass


def read_subckt_ports(lines):
    ports = {}
    header = None
    for line in list(lines) + [""]:
        if header is not None and line.startswith("+"):
            header += line[1:].split()
            continue
        if header is not None:
            ports[header[0]] = header[1:]
            header = None
        match = re.match(r"\.subckt\s+(.*)", line, re.IGNORECASE)
        if match:
            header = match.group(1).split()
    return ports


def port_nets(module):
    nets = {}
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            net = name if len(bits) == 1 else f"{name}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {net} is tied to constant {bit}")
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {net} share one net")
            nets[bit] = net
            order.append(net)
    return nets, order


def net_name(bit, nets):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undefined bit {bit!r} in the netlist")
        return CONSTANTS[bit]
    return nets.get(bit, f"n{bit}")


def to_spice(netlist, top, kit_ports):
    modules = netlist["modules"]
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]
    nets, order = port_nets(module)

    lines = [f".subckt {top} {SUPPLY} {GROUND} {' '.join(order)}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's SPICE does not hold")
        connections = cell["connections"]
        unknown = set(connections) - set(kit_ports[kind])
        if unknown:
            raise NetlistError(f"{kind} has no pins {', '.join(sorted(unknown))}")
        pins = []
        for pin in kit_ports[kind]:
            if pin in POWER_PINS:
                pins.append(POWER_PINS[pin])
            elif pin in connections and len(connections[pin]) == 1:
                pins.append(net_name(connections[pin][0], nets))
            else:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is not connected")
        lines.append(f"x{index} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 4:
        print("usage: cell_netlist.py NETLIST.json KIT.spice TOP OUT.spice", file=sys.stderr)
        return 2
    source, kit, top, target = arguments
    try:
        netlist = json.loads(Path(source).read_text())
        kit_ports = read_subckt_ports(Path(kit).read_text().splitlines())
        text = to_spice(netlist, top, kit_ports)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"cell_netlist: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(f"* {top} in sky130_fd_sc_hd cells, from its synthesis\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
