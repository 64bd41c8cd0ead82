# SPICE netlist reading

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    """A netlist line that the model can't read."""


def value(text, where=""):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{where}'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    kind: str
    params: dict
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)
    where: str = ""

    def instances(self):
        return [parse_line(text, where) for text, where in self.lines if text[0].upper() in "XCRL"]

    def instance(self, name):
        found = [item for item in self.instances() if item.name.upper() == name.upper()]
        if len(found) != 1:
            raise NetlistError(f"{self.where}: subcircuit {self.name} holds {len(found)} instances named {name}")
        return found[0]

    def body_param(self, element, key):
        # a parameter of a primitive line inside the subcircuit, such as tc1 of R1
        for text, where in self.lines:
            words = text.split()
            if words[0].upper() == element.upper():
                for word in words[1:]:
                    if word.lower().startswith(key.lower() + "="):
                        return value(word.split("=", 1)[1], f"{where}: ")
                raise NetlistError(f"{where}: {element} has no {key}")
        raise NetlistError(f"{self.where}: subcircuit {self.name} has no element {element}")


def logical_lines(path):
    # join continuation lines and drop comments
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split(";", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path.name}:{number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + text.lstrip()[1:], lines[-1][1])
            continue
        lines.append((text.strip(), f"{path.name}:{number}"))
    return lines


def split_params(words, where):
    nodes, params = [], {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = value(text, f"{where}: {key}=")
        else:
            if params:
                raise NetlistError(f"{where}: '{word}' follows the parameters")
            nodes.append(word)
    return nodes, params


def parse_line(text, where):
    words = text.split()
    head = words[0]
    kind = head[0].upper()

    # subcircuit instance
    if kind == "X":
        nodes, params = split_params(words[1:], where)
        if len(nodes) < 2:
            raise NetlistError(f"{where}: {head} names no subcircuit")
        return Instance(head, nodes[:-1], nodes[-1], params, where)

    # two-terminal primitive with a plain value
    if len(words) < 4:
        raise NetlistError(f"{where}: {head} needs two nodes and a value")
    nodes, params = split_params(words[4:], where)
    if nodes:
        raise NetlistError(f"{where}: {head} has more than one value")
    params["value"] = value(words[3], f"{where}: {head} ")
    return Instance(head, words[1:3], kind, params, where)


def read_subckts(*paths):
    found = {}
    current = None
    for path in paths:
        for text, where in logical_lines(path):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                ports, defaults = split_params(words[2:], where)
                current = Subckt(words[1].lower(), ports, defaults, where=where)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                found[current.name] = current
                current = None
            elif current is not None and not keyword.startswith("."):
                current.lines.append((text, where))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return found
