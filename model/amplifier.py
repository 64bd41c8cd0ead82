# Amplifier network from the design files

from dataclasses import dataclass, field

import numpy as np

from .network import GROUND, Network
from .parts import (
    POLY_RESISTORS,
    Stamp,
    capacitor_part,
    inductor_part,
    mim_part,
    poly_resistor_part,
    resistor_part,
    transformer_part,
)
from .spice import NetlistError, logical_lines, parse_line, read_subckts, value

DESIGN_FILES = (
    "ip/inductor.sp",
    "ip/transformer.sp",
    "ip/notch.sp",
    "ip/lna_core.sp",
    "ip/ctrl_driver.sp",
    "ip/lna.sp",
    "bench/package.sp",
    "bench/mixer_input.sp",
    "bench/reference.sp",
    "bench/controls.sp",
)
KIT_PARTS = ("cap_cmim",) + POLY_RESISTORS
HIERARCHY = ("lna", "lna_open", "notch", "package")

# The reference is a current source, open at RF, and the core block takes IREF itself. The
# control levels and their drivers only hold the switches' gates, which the core block ties to
# the same rails.
LEFT_OUT = {"reference_vdd", "controls", "ctrl_driver"}


@dataclass
class Design:
    subckts: dict
    top: list
    shorts: list
    ports: dict
    scales: dict = field(default_factory=dict)


def file_params(path):
    # numeric .param lines outside any subcircuit
    found, inside = {}, False
    for text, where in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword == ".param" and not inside:
            for word in words[1:]:
                key, text_value = word.split("=", 1)
                found[key.lower()] = value(text_value, f"{where}: ")
    return found


def read_design(root, testbench, header=None):
    paths = [root / name for name in DESIGN_FILES]
    subckts = read_subckts(*paths)

    # corner multipliers of the lumped parts, 1 in the design files and moved by the params of a
    # corner's header
    scales = {}
    for name in ("ip/inductor.sp", "ip/transformer.sp"):
        scales.update(file_params(root / name))
    if header is not None:
        moved = file_params(header)
        scales.update({key: number for key, number in moved.items() if key in scales})

    # the testbench's instances, shorts and ports
    top, shorts, ports = [], [], {}
    inside = False
    lines = logical_lines(root / testbench)
    if not lines or not lines[0][1].endswith(":1"):
        raise NetlistError(f"{testbench} has no title line")
    for text, where in lines[1:]:
        words = text.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".control"):
            inside = True
        elif keyword in (".ends", ".endc"):
            inside = False
        if inside or keyword.startswith("."):
            continue
        if keyword[0] == "x":
            top.append(parse_line(text, where))
        elif keyword[0] == "v":
            lowered = [word.lower() for word in words]
            if "portnum" in lowered:
                number = int(lowered[lowered.index("portnum") + 1])
                ports[number] = (lowered[1], lowered[2])
            else:
                shorts.append((lowered[1], lowered[2]))
        else:
            raise NetlistError(f"{where}: the model does not read '{words[0]}' in a testbench")
    if sorted(ports) != [1, 2]:
        raise NetlistError(f"{testbench} must have ports 1 and 2, not {sorted(ports)}")
    return Design(subckts, top, shorts, ports, scales)


def merged(design):
    # DC sources are shorts at AC, and a short to ground makes the node ground
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for first, second in design.shorts:
        first, second = find(first), find(second)
        if first != second:
            if second == GROUND:
                first, second = second, first
            parent[second] = first
    return find


def walk(design, instances, mapping, prefix, visit):
    """Every leaf instance below the testbench, with nodes in the testbench's names."""
    for instance in instances:
        kind = instance.kind.lower()
        nodes = [mapping(node.lower(), prefix) for node in instance.nodes]
        name = f"{prefix}{instance.name.lower()}"
        if kind in HIERARCHY:
            sub = design.subckts.get(kind)
            if sub is None:
                raise NetlistError(f"{instance.where}: subcircuit {kind} is not in the design files")
            if len(sub.ports) != len(nodes):
                raise NetlistError(f"{instance.where}: {kind} has {len(sub.ports)} ports, the instance {len(nodes)}")
            outer = dict(zip((port.lower() for port in sub.ports), nodes))

            def inner(node, inner_prefix, outer=outer):
                if node == GROUND:
                    return GROUND
                return outer.get(node, f"{inner_prefix}{node}")

            walk(design, sub.instances(), inner, f"{name}.", visit)
        elif kind in LEFT_OUT:
            continue
        else:
            visit(name, kind, nodes, instance)


def top_mapping(design):
    find = merged(design)
    return lambda node, prefix: find(node)


def kit_parts(design):
    found = []

    def visit(name, kind, nodes, instance):
        if kind in KIT_PARTS:
            found.append((name, kind, {key: instance.params[key] for key in ("w", "l")}))

    walk(design, design.top, top_mapping(design), "", visit)
    return found


def block_stamp(name, nodes, reference, admittance, noise):
    # ports referred to one node: the reference takes minus the sum
    count = len(nodes)
    incidence = np.vstack([np.eye(count), -np.ones((1, count))])
    return Stamp(
        name,
        [*nodes, reference],
        incidence @ admittance @ incidence.T,
        incidence @ noise @ incidence.T,
    )


def part_params(design, kind, instance):
    return {**design.subckts[kind].defaults, **instance.params}


def build(design, frequency, temp, kit, core, mixer):
    network = Network(frequency)
    scale_l = design.scales.get("scale_l", 1.0)
    scale_k = design.scales.get("scale_k", 1.0)
    scale_q = design.scales.get("scale_q", 1.0)
    core_ports = [port.lower() for port in design.subckts["lna_core"].ports]
    mixer_ports = [port.lower() for port in design.subckts["mixer_input"].ports]

    def visit(name, kind, nodes, instance):
        if kind == "inductor":
            p = part_params(design, kind, instance)
            tc1 = design.subckts[kind].body_param("R1", "tc1")
            network.add(inductor_part(name, nodes, frequency, temp, p["l"] * scale_l, p["q"] * scale_q, p["fq"], p["csub"], tc1))
        elif kind == "bondwire":
            p = part_params(design, kind, instance)
            tc1 = design.subckts[kind].body_param("R1", "tc1")
            network.add(inductor_part(name, nodes, frequency, temp, p["l"], p["q"], p["fq"], p["csub"], tc1))
        elif kind == "transformer":
            p = part_params(design, kind, instance)
            tc1 = design.subckts[kind].body_param("RP1", "tc1")
            network.add(
                transformer_part(
                    name, nodes, frequency, temp,
                    p["lp"] * scale_l, p["ls"] * scale_l, p["k"] * scale_k, p["q"] * scale_q,
                    p["fq"], p["cps"], p["csubp"], p["csubs"], tc1,
                )
            )
        elif kind == "cap_cmim":
            network.add(mim_part(name, nodes, frequency, temp, **kit[name]))
        elif kind in POLY_RESISTORS:
            network.add(poly_resistor_part(name, nodes, frequency, temp, **kit[name]))
        elif kind == "c":
            network.add(capacitor_part(name, nodes, instance.params["value"], temp, frequency))
        elif kind == "r":
            network.add(resistor_part(name, nodes, instance.params["value"], temp, frequency))
        elif kind == "lna_core":
            pins = dict(zip(core_ports, nodes))
            network.add(block_stamp(name, [pins[port] for port in core.ports], pins["vss"], core.admittance, core.noise))
        elif kind == "mixer_input":
            pins = dict(zip(mixer_ports, nodes))
            network.add(block_stamp(name, [pins[port] for port in mixer.ports], pins["vss"], mixer.admittance, mixer.noise))
        else:
            raise NetlistError(f"{instance.where}: the model has no equations for {kind}")

    walk(design, design.top, top_mapping(design), "", visit)
    find = merged(design)
    ports = [tuple(find(node) for node in design.ports[number]) for number in (1, 2)]
    return network, ports


@dataclass
class Block:
    ports: tuple
    admittance: np.ndarray
    noise: np.ndarray
