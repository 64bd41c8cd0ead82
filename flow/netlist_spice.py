"""Routed lna_ctrl as a SPICE subcircuit"""

import argparse
import re
import sys

PORTS = ["CLK", "RST_N", "EN_REQ", "GAIN_REQ", "EN", "FAST", "LG", "READY"]
SUPPLY = "DVDD"
GROUND = "VSS"
CELL_SUPPLIES = {"VDD": SUPPLY, "VSS": GROUND}
CONSTANTS = {"1'b1": SUPPLY, "1'h1": SUPPLY, "1'b0": GROUND, "1'h0": GROUND}
NO_TRANSISTORS = re.compile(r"sg13g2_fill_\d+$")
IDENTIFIER = r"\\\S+|[A-Za-z_][\w$]*"


def read_subcircuits(path):
    """Pin order of every subcircuit in the kit's SPICE library."""
    pins = {}
    with open(path) as library:
        for line in library:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def plain(name):
    return name[1:] if name.startswith("\\") else name


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", plain(name))


def read_netlist(path):
    """Module name, ports and instances (cell, name, {pin: net}) of a flat Verilog netlist."""
    with open(path) as verilog:
        text = verilog.read()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\bendmodule\b", ";", text)
    module, ports, instances = None, [], []
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] == "module":
            match = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", statement, re.S)
            if not match:
                sys.exit(f"netlist_spice: can't read the module header in {path}")
            module = match.group(1)
            ports = [plain(port.strip()) for port in match.group(2).split(",")]
        elif words[0] in ("input", "output", "inout", "wire"):
            if words[1].startswith("["):
                sys.exit(f"netlist_spice: bus declarations are not handled: {statement}")
        elif words[0] == "assign":
            sys.exit(f"netlist_spice: assign is not handled: {statement}")
        else:
            match = re.fullmatch(rf"(\S+)\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
            if not match:
                sys.exit(f"netlist_spice: can't read: {statement}")
            cell, name, body = match.groups()
            pins = {}
            for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({IDENTIFIER}|\d+'[bh][01])?\s*\)", body):
                pins[pin] = net
            if len(pins) != len(re.findall(r"\.\w+\s*\(", body)):
                sys.exit(f"netlist_spice: can't read the connections of {name}")
            instances.append((cell, name.strip(), pins))
    if module is None:
        sys.exit(f"netlist_spice: no module in {path}")
    return module, ports, instances


def convert(verilog, library, header):
    subcircuits = read_subcircuits(library)
    module, ports, instances = read_netlist(verilog)
    if sorted(ports) != sorted(PORTS):
        sys.exit(f"netlist_spice: {module} has ports {ports}, expected {PORTS}")

    # map nets and names onto SPICE, refusing any two that would merge
    nets = {port: port for port in PORTS}
    taken = set(PORTS) | {SUPPLY, GROUND}
    def node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net not in nets:
            name = spice_name(net)
            if name in taken:
                sys.exit(f"netlist_spice: net {net} would merge with {name}")
            nets[net] = name
            taken.add(name)
        return nets[net]

    lines = [f"* {line}" for line in header]
    lines += ["", f".subckt {module} {' '.join(PORTS)} {SUPPLY} {GROUND}"]
    names = set()
    floating = 0
    count = 0
    for cell, name, pins in instances:
        if cell not in subcircuits:
            if NO_TRANSISTORS.match(cell):
                continue
            sys.exit(f"netlist_spice: {cell} ({name}) is not in {library}")
        instance = "X" + spice_name(name)
        if instance in names:
            sys.exit(f"netlist_spice: instance {name} would merge with another")
        names.add(instance)
        unknown = set(pins) - set(subcircuits[cell])
        if unknown:
            sys.exit(f"netlist_spice: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in subcircuits[cell]:
            if pin in CELL_SUPPLIES:
                nodes.append(CELL_SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(node(pins[pin]))
            else:
                floating += 1
                nodes.append(f"unconnected_{floating}")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        count += 1
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's final netlist (6_final.v)")
    parser.add_argument("library", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--run", default="flow/run.sh", help="the run that wrote the netlist, for the header")
    arguments = parser.parse_args()
    header = [
        "lna_ctrl, routed",
        f"Generated by flow/netlist_spice.py from {arguments.verilog},",
        f"the result of {arguments.run}. Do not edit.",
        "Its cells are the kit's sg13g2_stdcell subcircuits, and VSS is the logic's ground, shared with the LNA.",
    ]
    text, count = convert(arguments.verilog, arguments.library, header)
    with open(arguments.output, "w") as output:
        output.write(text)
    print(f"netlist_spice: {count} cells written to {arguments.output}")


if __name__ == "__main__":
    main()
