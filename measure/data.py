"""Reader for ngspice wrdata files."""

import csv
import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    """A data file or a figure that the post can't accept."""


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name} is not a text file") from None
    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    return path.name, lines


def _parse(path):
    name, lines = _lines(path)

    # read the header line
    header = lines[0].split()
    if not header or any(NUMBER.fullmatch(word) or NOT_FINITE.fullmatch(word) for word in header):
        raise MeasureError(f"{name} has no header line of vector names (the deck must set wr_vecnames)")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{name} line {number} has {len(words)} columns where the header has {len(header)}")
        for column, word in enumerate(words):
            if NOT_FINITE.fullmatch(word):
                raise MeasureError(f"{name} line {number} holds {word} in the column of {header[column]}")
            if not NUMBER.fullmatch(word):
                raise MeasureError(f"{name} line {number} holds '{word}', which is not a number")
        rows.append([float(word) for word in words])
    if not rows:
        raise MeasureError(f"{name} has a header but no data")
    return name, header, np.array(rows)


def _vectors(name, words):
    # A complex vector is written as two columns under the same name.
    found = []
    position = 0
    while position < len(words):
        width = 2 if position + 1 < len(words) and words[position + 1] == words[position] else 1
        found.append((words[position], width))
        position += width
    names = [vector for vector, _ in found]
    if len(set(names)) != len(names):
        twice = sorted({vector for vector in names if names.count(vector) > 1})
        raise MeasureError(f"{name} holds {', '.join(twice)} more than once")
    return found


def _match(name, found, wanted):
    have = dict(found)
    missing = [vector for vector in wanted if vector not in have]
    extra = [vector for vector in have if vector not in wanted]
    if missing:
        raise MeasureError(f"{name} lacks {', '.join(missing)} (it holds {', '.join(have) or 'no vector'})")
    if extra:
        raise MeasureError(f"{name} holds {', '.join(extra)}, which the contract does not name")
    for vector, width in have.items():
        if width != wanted[vector]:
            kind = {1: "real", 2: "complex"}
            raise MeasureError(f"{name}: {vector} is {kind[width]} but must be {kind[wanted[vector]]}")


def read_table(path, scale, real=(), complex=()):
    """Columns of a swept file as arrays, complex vectors joined, keyed by vector name."""
    name, header, data = _parse(path)
    if header[0] != scale:
        raise MeasureError(f"{name} begins with the column {header[0]}, not {scale} (the deck must set wr_singlescale)")

    # check the vectors against the contract
    found = _vectors(name, header[1:])
    _match(name, found, {**{vector: 1 for vector in real}, **{vector: 2 for vector in complex}})

    # split the columns
    columns = {scale: data[:, 0]}
    position = 1
    for vector, width in found:
        if width == 1:
            columns[vector] = data[:, position]
        else:
            columns[vector] = data[:, position] + 1j * data[:, position + 1]
        position += width

    # check the scale
    if len(data) < 2:
        raise MeasureError(f"{name} has a single row, so it holds no sweep")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{name}: {scale} does not increase at line {row}")
    return columns


def read_scalars(path, names):
    """Values of a file of scalar vectors, written while the op plot was current."""
    name, header, data = _parse(path)

    # The first column is the current plot's scale, whose name depends on the deck, so it is skipped.
    found = _vectors(name, header[1:])
    _match(name, found, {vector: 1 for vector in names})
    if len(data) != 1:
        raise MeasureError(f"{name} has {len(data)} rows where it must have one (write it while the op plot is current)")
    return {vector: float(data[0, position]) for position, (vector, _) in enumerate(found, start=1)}


def write_table(path, scale, columns):
    """Write columns in the layout that wrdata uses with wr_singlescale and wr_vecnames."""
    names = [scale]
    values = [np.asarray(columns[scale], dtype=float)]
    for vector, column in columns.items():
        if vector == scale:
            continue
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [vector, vector]
            values += [column.real, column.imag]
        else:
            names.append(vector)
            values.append(column.astype(float))
    lines = [" " + "".join(f"{vector:<15} " for vector in names).rstrip()]
    for row in zip(*values):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def write_scalars(path, values, scale="yes"):
    """Write scalar vectors as wrdata does from the op plot, one row under an arbitrary scale."""
    write_table(path, scale, {scale: [1.0], **{vector: [value] for vector, value in values.items()}})


NETLIST_LINE = re.compile(r"\* lna_core, (?P<how>.+)")


def read_netlist(folder):
    """How signoff netlisted lna_core for a run, from the head of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"cells.spice is missing in {folder}, so the netlist of the core is unknown")
    for line in path.read_text(errors="replace").splitlines()[:5]:
        match = NETLIST_LINE.fullmatch(line.strip())
        if match:
            if match["how"] == "extracted by Magic":
                return "extracted core"
            if "schematic" in match["how"]:
                return "schematic"
            raise MeasureError(f"cells.spice in {folder} names lna_core as '{match['how']}'")
    raise MeasureError(f"cells.spice in {folder} does not name the netlist of lna_core")


def one_netlist(netlists):
    kinds = sorted(set(netlists))
    if len(kinds) != 1:
        raise MeasureError(f"the runs used more than one netlist: {', '.join(kinds) or 'none read'}")
    return kinds[0]


# signoff's values.csv

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values_lines(path):
    """The lines of signoff's values.csv as (line number, row, where, value, unit, netlist), each
    value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    lines = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise MeasureError(f"{path.name} begins with {header} where it must begin with {','.join(VALUES_HEADER)}")
        for number, words in enumerate(reader, start=2):
            if len(words) != len(VALUES_HEADER):
                raise MeasureError(f"{path.name} line {number} has {len(words)} fields where it must have {len(VALUES_HEADER)}")
            name, where, text, unit, netlist = words
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path.name} line {number} holds '{text}' for {name}, which is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number} holds {text} for {name}")
            lines.append((number, name, where, value, unit, netlist))
    return lines
