# Crossings record

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .data import MeasureError, read_values_lines
from .rst import limit_text, list_table

REPO = Path(__file__).resolve().parents[1]
CONFIG = "crossings/lna.toml"
RECORD = REPO / "doc" / "crossings.rst"
OUT = Path("build") / "crossings"
BENCHES = ("tran", "sp", "stab", "noise", "psrr", "loop", "lg", "stab_gs", "noise_gs", "loop_gs")

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# A row with no limit is measured, never met or missed.
VERDICTS = ("met", "missed", "measured")
NETLISTS = {"configured": "extracted core", "schematic": "schematic"}
CELL_EDGE = re.compile(r"(?<!\\)\|")


class RecordError(Exception):
    """A run folder whose tables can't be read."""


@dataclass
class Line:
    row: str
    figure: str
    value: str
    limit: str
    status: str
    failed: bool = False
    missed: bool = False


def read_config(path):
    config = tomllib.loads((REPO / path).read_text())
    included = config.get("include", [])
    # signoff lists an included file's rows before the file's own
    for name in reversed([included] if isinstance(included, str) else included):
        inner = read_config(name)
        for key in ("spec", "corner", "bench"):
            config[key] = inner.get(key, []) + config.get(key, [])
    return config


def own_corners(path=CONFIG):
    return tomllib.loads((REPO / path).read_text())["corner"]


def bench_rows(config, bench):
    # Leave out the mismatch rows, which --samples 0 does not run.
    return [row for row in config["spec"] if row["figure"].split(".")[0] == bench and "samples" not in row]


def command(crossing, bench):
    return f"signoff sim {CONFIG} {bench} --corner {crossing} --samples 0 --out {OUT / crossing / bench}"


def read_markdown(path):
    if not path.is_file():
        raise RecordError(f"{path.name} is missing in {path.parent}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path.name} has no table")

    # check the header and its rule, then split the rows
    def cells(number, line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RecordError(f"{path.name} line {number} is not a table row: {line}")
        # A bar inside a cell is escaped, as in |Delta|.
        return [cell.strip().replace("\\|", "|") for cell in CELL_EDGE.split(line[1:-1])]

    if cells(1, lines[0]) != TABLE_HEADER:
        raise RecordError(f"{path.name} begins with {lines[0]}, not the header of signoff's table")
    if set(lines[1].replace("|", "")) != {"-"}:
        raise RecordError(f"{path.name} line 2 is not the header's rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        found = cells(number, line)
        if len(found) != len(TABLE_HEADER):
            raise RecordError(f"{path.name} line {number} has {len(found)} cells where the header has {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, found)))
    return rows


def read_values(path):
    # one value a row, since a crossing is one corner
    values = {}
    for number, name, where, value, unit, netlist in read_values_lines(path):
        if name in values:
            raise RecordError(f"{path.name} holds the row {name} twice")
        values[name] = {"row": name, "where": where, "value": value, "unit": unit, "netlist": netlist}
    return values


def row_line(row, crossing, shown, entry):
    figure = row["figure"].split(".", 1)[1]
    line = Line(row["name"], figure, "none", limit_text(row), "failed: no line in table.md", failed=True)
    if shown is None:
        return line

    # the table's line must be this row's, at this crossing
    verdict, _, remark = shown["Status"].partition(" ")
    if shown["Row"] != row.get("about", row["name"]) or shown["Limit"] != limit_text(row, with_unit=False):
        line.status = f"failed: table.md holds '{shown['Row']}, {shown['Limit']}' in its place"
    elif verdict not in VERDICTS:
        line.status = f"failed: {shown['Status']}"
    elif remark != ("(stretch)" if row.get("stretch") else ""):
        line.status = f"failed: table.md gives the status '{shown['Status']}'"
    elif entry is None:
        line.status = "failed: no value in values.csv"
    elif entry["where"] != crossing or shown["Where"] != crossing:
        line.status = f"failed: the value is from {entry['where'] or shown['Where']}, not {crossing}"
    elif entry["unit"] != row.get("unit", "") or entry["netlist"] not in NETLISTS:
        line.status = f"failed: values.csv gives the unit '{entry['unit']}' on the netlist '{entry['netlist']}'"
    else:
        line.value = f"{entry['value']:.7g} {entry['unit']}".strip()
        line.status = f"{verdict} on the {NETLISTS[entry['netlist']]}"
        line.failed = False
        if row.get("stretch"):
            line.status += " (stretch)"
        elif "corners" in row and crossing not in row["corners"]:
            line.status += f" (row held at {', '.join(row['corners'])} only)"
        else:
            line.missed = verdict == "missed"
    return line


def build_table(bench, crossing, rows, folder):
    try:
        shown = read_markdown(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
    except (RecordError, MeasureError) as error:
        return [Line(row["name"], row["figure"].split(".", 1)[1], "none", limit_text(row), f"failed: {error}",
                     failed=True) for row in rows]

    # signoff writes the rows in the configuration's order
    lines = [row_line(row, crossing, shown[index] if index < len(shown) else None, values.get(row["name"]))
             for index, row in enumerate(rows)]

    # Fail every line or value that belongs to no row of the bench.
    names = {row["name"] for row in rows}
    for extra in shown[len(rows):]:
        lines.append(Line("", "", "none", "", f"failed: table.md holds '{extra['Row']}', no row of {bench}", failed=True))
    for name in values:
        if name not in names:
            lines.append(Line(name, "", "none", "", f"failed: values.csv holds {name}, no row of {bench}", failed=True))
    return lines


def describe(corner):
    passives = ", ".join(f"{corner.get(key, 'typ')}" for key in ("res", "cap", "hbt"))
    params = corner.get("params", {})
    scales = ", ".join(f"{params.get(f'scale_{name}', 1)}" for name in ("l", "k", "q"))
    return [corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives, scales]


def least_k(corners, results):
    # the crossing where lna's K is least, from the stab runs that gave it
    found = [(float(line.value.split()[0]), corner["name"]) for corner in corners
             for line in results.get((corner["name"], "stab"), []) if line.figure == "k_min" and not line.failed]
    if not found:
        return "No stab run gave K, so the crossing with the least K is not named."
    value, crossing = min(found)
    return f"K of lna (stab.k_min) is least at {crossing}, {value:.3f}."


def write_record(corners, benches, results, path=RECORD):
    text = [
        ".. Generated by make crossings (measure/crossings.py). Do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "The LNA is signed off in CI at the four corners of the specification. Its ranges also allow",
        "corners that CI leaves out, and each bench is run once at each of them here: fast transistors",
        "hot at the low supply (fast_hot), and the passives moved by 10% against the transistors of",
        "slow_hot, slow_cold and fast_cold, in both uniform directions and in two mixed ones.",
        "",
        "The kit's resistors (res) sit at the transistors' own corner, wcs with ss and bcs with ff, at",
        "every crossing but fast_cold_res_high_passives_high, which puts them at wcs against fast, cold",
        "transistors with every other passive high. fast_hot keeps the typical resistors.",
        least_k(corners, results),
        "",
        "The lumped parts move with three multipliers, which are 1 in the nominal netlist: scale_l on",
        "every inductor's L and on both windings of each transformer, scale_k on each transformer's",
        "coupling, and scale_q on their Q. The mixer input's source spiral uses the same inductor",
        "model and moves with them. The package does not move. Every MIM moves with the kit's cap",
        "corner, whose bcs and wcs scale the MIM's area capacitance by 0.9 and 1.1. The crossings,",
        "and the reason for each mixed one, are defined in crossings/lna.toml.",
        "",
        "The testbenches tran, sp, stab, noise, psrr and loop hold lna, the amplifier without the",
        "gain step, and lg, stab_gs, noise_gs and loop_gs hold lna_gs, the gain-switched amplifier,",
        "in high gain and in low gain. The margin rows of lna (S21 of 11 dB, NF of 4.0 dB, K of 1.2)",
        "are targets at the four sign-off corners, so their misses at a crossing are listed here but",
        "ask for no mending, where every binding row must hold.",
        "",
        "You regenerate this page with ``make crossings``, which runs ``signoff sim`` once for every",
        "bench and crossing with no mismatch samples (``make -j`` runs several at a time) and then",
        "``python3 -m measure.crossings``. That step starts no simulation. It writes this page from",
        "the table.md and values.csv that each run leaves in its folder, so it can also rebuild the",
        "page from the saved folders alone. The verdicts are signoff's, and each status names the",
        "netlist that was simulated. A run that leaves no table, or a row with no value, is listed as",
        "a failure. Stretch rows, and rows that the specification holds at fewer corners, are printed",
        "but not counted as misses.",
        "",
    ]
    text += list_table(["Crossing", "Transistors", "Supply", "Temperature", "res, cap, hbt", "L, k, Q"],
                       [describe(corner) for corner in corners], [26, 12, 10, 12, 16, 14])

    # list the misses and failures first
    misses = [(corner["name"], bench, line) for corner in corners for bench in benches
              for line in results[corner["name"], bench] if line.missed or line.failed]
    text += ["Misses and failures", "-------------------", ""]
    if misses:
        text += list_table(["Crossing", "Bench", "Row", "Figure", "Value", "Limit", "Status"],
                           [[crossing, bench, line.row, line.figure, line.value, line.limit, line.status]
                            for crossing, bench, line in misses], [18, 8, 12, 18, 10, 12, 22])
    else:
        text += ["Every binding row was met at every crossing, and every run gave its figures.", ""]

    # give each crossing its commands and table
    for corner in corners:
        crossing = corner["name"]
        text += [crossing, "-" * len(crossing), "", "The runs were::", ""]
        text += [f"   {command(crossing, bench)}" for bench in benches] + [""]
        rows = [[line.row, f"{bench}.{line.figure}" if line.figure else bench, line.value, line.limit, line.status]
                for bench in benches for line in results[crossing, bench]]
        text += list_table(["Row", "Figure", "Value", "Limit", "Status"], rows, [14, 26, 14, 16, 30])
    path.write_text("\n".join(text).rstrip() + "\n")
    return misses


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings")
    parser.add_argument("--corners", action="store_true", help="print the crossings' names and stop")
    parser.add_argument("--benches", default=" ".join(BENCHES), help="the benches, separated by spaces")
    parser.add_argument("crossings", nargs="*", help="the crossings to record, all of them by default")
    options = parser.parse_args(arguments)
    corners = own_corners()
    if options.corners:
        print(" ".join(corner["name"] for corner in corners))
        return 0

    # check the names against the configuration
    config = read_config(CONFIG)
    benches = options.benches.split()
    known = {bench["name"] for bench in config["bench"]}
    unknown = [name for name in benches if name not in known]
    unknown += [name for name in options.crossings if name not in {corner["name"] for corner in corners}]
    if unknown or not benches:
        print(f"crossings: unknown bench or crossing: {', '.join(unknown) or 'no bench'}", file=sys.stderr)
        return 2
    if options.crossings:
        corners = [corner for corner in corners if corner["name"] in options.crossings]

    # read each run's tables and write the record
    results = {}
    for corner in corners:
        for bench in benches:
            folder = REPO / OUT / corner["name"] / bench
            results[corner["name"], bench] = build_table(bench, corner["name"], bench_rows(config, bench), folder)
            print(f"crossings: read {folder.relative_to(REPO)}", flush=True)
    misses = write_record(corners, benches, results)
    print(f"crossings: wrote {RECORD.relative_to(REPO)}, {len(misses)} misses and failures", flush=True)
    for crossing, bench, line in misses:
        print(f"crossings: {crossing} {bench}.{line.figure} {line.value} ({line.limit}): {line.status}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
