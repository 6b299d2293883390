#!/usr/bin/env python3

import argparse
import json
import re
import sys


def cell_ports(library):
    ports = {}
    for line in open(library):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                if net.get("hide_name"):
                    names[bit] = f"net{bit}"
                else:
                    plain = re.sub(r"\W", "_", name.lstrip("\\"))
                    names[bit] = plain if len(bits) == 1 else f"{plain}_{index}"
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="SPICE subcircuits of the standard cells")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="name of the written subcircuit")
    parser.add_argument("--power", default="vddl")
    parser.add_argument("--ground", default="gnd")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    module = json.load(open(arguments.netlist))["modules"][arguments.top]
    library = cell_ports(arguments.library)
    names = net_names(module)
    supplies = {"VDD": arguments.power, "VSS": arguments.ground}

    # PORTS
    # A port names its own net. An output that shares its net with another port gets a kit
    # buffer, because two ports of a subcircuit cannot be one node.
    port_names, buffered = [], []
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            sys.exit(f"port {port} is a bus, which this script does not split")
        bit = info["bits"][0]
        if not isinstance(bit, int):
            sys.exit(f"port {port} is a constant; map constants to tie cells")
        port_names.append(port)
        if names.get(bit) in port_names[:-1]:
            buffered.append((port, names[bit]))
        else:
            names[bit] = port

    lines = [f".subckt {arguments.name} {' '.join(port_names)} {arguments.power} {arguments.ground}"]

    # CELLS
    for count, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in library:
            sys.exit(f"cell {kind} is not in {arguments.library}")
        nodes = []
        for pin in library[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if not isinstance(bit, int):
                    sys.exit(f"pin {pin} of a {kind} is tied to a constant; map constants to tie cells")
                nodes.append(names[bit])
            else:
                nodes.append(f"unconnected_{count}_{pin.lower()}")
        lines.append(f"x{count} {' '.join(nodes)} {kind}")

    # OUTPUT BUFFERS
    for port, net in buffered:
        nodes = {"X": port, "A": net, **supplies}
        lines.append(f"xbuffer_{port} {' '.join(nodes[pin] for pin in library['sg13g2_buf_1'])} sg13g2_buf_1")

    lines.append(".ends")
    with open(arguments.output, "w") as file:
        file.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
