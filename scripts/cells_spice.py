#!/usr/bin/env python3
"""Writes a module of a yosys JSON netlist, mapped onto kit cells, as one SPICE subcircuit of kit cell
instances. Its ports are the inputs, then the outputs, a bus's bits from the highest (REQ5 .. REQ0),
then VDDD and VSS."""

import argparse
import json
import pathlib
import re
import sys

SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def kit_ports(text):
    """{cell: [ports]} from the .subckt lines of the kit's SPICE."""
    joined = re.sub(r"\n\+", " ", text)
    return {words[1]: words[2:] for words in (line.split() for line in joined.split("\n"))
            if len(words) > 1 and words[0].lower() == ".subckt"}


def spice_name(name):
    return re.sub(r"\W", "_", name).strip("_")


def port_bits(module):
    """[(SPICE name, bit)] for the inputs, then the outputs."""
    found = []
    for direction in ("input", "output"):
        for name, port in module["ports"].items():
            if port["direction"] == "inout":
                raise NetlistError(f"port {name} is inout")
            if port["direction"] != direction:
                continue
            bits = port["bits"]
            if len(bits) == 1:
                found.append((name.upper(), bits[0]))
            else:
                found += [(f"{name.upper()}{index}", bits[index]) for index in reversed(range(len(bits)))]
    return found


def subcircuit(name, module, kit):
    ports = port_bits(module)
    nets = {}
    for port, bit in ports:
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to the constant {bit!r}; map constants onto tie cells")
        if bit in nets:
            raise NetlistError(f"ports {nets[bit]} and {port} share one net; buffer one of them")
        nets[bit] = port
    taken = set(nets.values()) | set(SUPPLIES.values())
    for net, entry in sorted(module.get("netnames", {}).items()):
        label = spice_name(net)
        if entry.get("hide_name") or len(entry["bits"]) != 1 or label.upper() in taken:
            continue
        bit = entry["bits"][0]
        if isinstance(bit, int) and bit not in nets:
            nets[bit] = label
            taken.add(label.upper())

    lines = [f".subckt {name} {' '.join(port for port, _ in ports)} VDDD VSS"]
    hidden = 0
    for instance, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"{instance} is a {kind}, which the kit's SPICE does not hold")
        if cell.get("hide_name"):
            hidden += 1
            label = f"xcell{hidden}"
        else:
            label = "x" + spice_name(instance)
        connections = cell["connections"]
        if unknown := [pin for pin in connections if pin not in kit[kind]]:
            raise NetlistError(f"{instance} connects {', '.join(unknown)}, which {kind} does not have")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None and cell.get("port_directions", {}).get(pin) == "output":
                nodes.append(f"{label}_{pin}_open")
                continue
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"pin {pin} of {instance} is {bits!r}, not one net")
            nodes.append(nets.setdefault(bits[0], f"n{bits[0]}"))
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="yosys JSON")
    parser.add_argument("module")
    parser.add_argument("kit", help="the kit's cell SPICE")
    parser.add_argument("output")
    options = parser.parse_args()
    try:
        design = json.loads(pathlib.Path(options.netlist).read_text())
        if options.module not in design.get("modules", {}):
            raise NetlistError(f"{options.netlist} holds no module {options.module}")
        lines = subcircuit(options.module, design["modules"][options.module], kit_ports(pathlib.Path(options.kit).read_text()))
    except (NetlistError, OSError, ValueError, KeyError) as error:
        sys.exit(f"cells_spice: {error}")
    header = f"* {options.module} as kit cells, written by scripts/cells_spice.py from {options.netlist}"
    pathlib.Path(options.output).write_text("\n".join([header, *lines]) + "\n")


if __name__ == "__main__":
    main()
