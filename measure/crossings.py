# Crossings record

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .rst import limit_text, list_table

REPO = Path(__file__).resolve().parents[1]
CONFIG = "crossings/lna.toml"
RECORD = REPO / "doc" / "crossings.rst"
OUT = Path("build") / "crossings"

# Start the long bench first so that the three workers finish together.
BENCHES = ("tran", "sp", "stab", "noise", "psrr", "loop")
WORKERS = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = re.compile(rf"\w+={NUMBER}(?:, \w+={NUMBER})*")
JUDGED = re.compile(
    rf"row (?P<row>\w+), (?P<status>met|missed)(?: on the (?P<netlist>[\w ]+))?: (?P<value>{NUMBER})"
    rf"(?: \S+)? \([^)]*\) at (?P<corner>\S+?)(?:;.*)?"
)
UNMEASURED = re.compile(r"row (?P<row>\w+), not measured: (?P<reason>.*)")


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
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(name)
        for key in ("spec", "corner", "bench"):
            config.setdefault(key, []).extend(inner.get(key, []))
    return config


def own_corners(path=CONFIG):
    return tomllib.loads((REPO / path).read_text())["corner"]


def bench_rows(config, bench):
    # Leave out the mismatch rows, which --samples 0 does not run.
    return [row for row in config["spec"] if row["figure"].split(".")[0] == bench and "samples" not in row]


def build_table(bench, crossing, rows, output, status):
    figures, judged, problems = {}, {}, []

    # signoff names the schematic in each row, and the extracted core only in its last line
    netlist = "extracted core" if "Configured netlists" in output else None

    # read the figure line and the row lines
    for text in output.splitlines():
        if text.startswith(f"{bench} {crossing}: "):
            body = text.split(": ", 1)[1]
            if FIGURES.fullmatch(body):
                figures.update(item.split("=") for item in body.split(", "))
            else:
                problems.append(body)
        elif text.startswith("row "):
            match = JUDGED.fullmatch(text) or UNMEASURED.fullmatch(text)
            if (match is None or match.groupdict().get("corner", crossing) != crossing
                    or (match.groupdict().get("value") and not (match["netlist"] or netlist))):
                problems.append(f"unread line: {text}")
            else:
                judged[match["row"]] = match

    # judge each row of the bench, then list the figures without one
    lines = []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        match = judged.get(row["name"])
        line = Line(row["name"], figure, "none", limit_text(row), "failed: no figure", failed=True)
        if match is not None and "reason" in match.groupdict():
            line.status = f"failed: {match['reason']}"
        elif match is not None:
            line.value = f"{match['value']} {row.get('unit', '')}".strip()
            line.status = f"{match['status']} on the {match['netlist'] or netlist}"
            line.failed = False
            if row.get("stretch"):
                line.status += " (stretch)"
            elif "corners" in row and crossing not in row["corners"]:
                line.status += f" (row held at {', '.join(row['corners'])} only)"
            else:
                line.missed = match["status"] == "missed"
        lines.append(line)
    named = {row["figure"].split(".", 1)[1] for row in rows}
    lines += [Line("", name, value, "none", "no row") for name, value in figures.items() if name not in named]

    # Fail every line that can't be read, and a status that no line explains.
    for problem in problems:
        lines.append(Line("", "", "none", "", f"failed: {problem}", failed=True))
    if status != 0 and not any(line.failed or "missed" in line.status for line in lines):
        lines.append(Line("", "", "none", "", f"failed: signoff exited with {status}", failed=True))
    return lines


def command(crossing, bench):
    return ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1",
            "--out", str(OUT / crossing / bench)]


def run(crossing, bench):
    print(f"crossings: {bench} at {crossing} started", flush=True)
    result = subprocess.run(command(crossing, bench), cwd=REPO, capture_output=True, text=True)
    log = REPO / OUT / crossing / bench / "signoff.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    (log.parent / "status").write_text(f"{result.returncode}\n")
    print(f"crossings: {bench} at {crossing} ended with status {result.returncode}", flush=True)
    return result.stdout + result.stderr, result.returncode


def describe(corner):
    passives = ", ".join(f"{corner.get(key, 'typ')}" for key in ("res", "cap", "hbt"))
    params = corner.get("params", {})
    scales = ", ".join(f"{params.get(f'scale_{name}', 1)}" for name in ("l", "k", "q"))
    return [corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives, scales]


def write_record(corners, results):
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
        "The lumped parts move with three multipliers, which are 1 in the nominal netlist: scale_l on",
        "every inductor's L and on both windings of each transformer, scale_k on each transformer's",
        "coupling, and scale_q on their Q. The mixer input's source spiral uses the same inductor",
        "model and moves with them. The package does not move. Every MIM moves with the kit's cap",
        "corner, whose bcs and wcs scale the MIM's area capacitance by 0.9 and 1.1. The crossings,",
        "and the reason for each mixed one, are defined in crossings/lna.toml.",
        "",
        "You regenerate this page with ``make crossings``. It runs ``signoff sim`` for every bench and",
        "crossing with no mismatch samples, three runs at a time, and takes the figures and verdicts",
        "from its output. Each status names the netlist that was simulated. A run that fails or",
        "prints no figure is listed as a failure. Stretch rows, and rows that the specification holds",
        "at fewer corners, are printed but not counted as misses.",
        "",
    ]
    text += list_table(["Crossing", "Transistors", "Supply", "Temperature", "res, cap, hbt", "L, k, Q"],
                       [describe(corner) for corner in corners], [26, 12, 10, 12, 16, 14])

    # list the misses and failures first
    misses = [(corner["name"], bench, line) for corner in corners for bench in BENCHES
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
        text += [f"   {' '.join(command(crossing, bench))}" for bench in BENCHES] + [""]
        rows = [[line.row, f"{bench}.{line.figure}" if line.figure else bench, line.value, line.limit, line.status]
                for bench in BENCHES for line in results[crossing, bench]]
        text += list_table(["Row", "Figure", "Value", "Limit", "Status"], rows, [14, 26, 14, 16, 30])
    RECORD.write_text("\n".join(text).rstrip() + "\n")
    return misses


def saved(crossing, bench):
    folder = REPO / OUT / crossing / bench
    return (folder / "signoff.log").read_text(), int((folder / "status").read_text())


def main(arguments):
    config = read_config(CONFIG)
    corners = own_corners()
    jobs = [(corner["name"], bench) for bench in BENCHES for corner in corners]

    # run three signoff processes of one ngspice each, or with --record read their saved logs
    if arguments == ["--record"]:
        outputs = {job: saved(*job) for job in jobs}
    else:
        with ThreadPoolExecutor(WORKERS) as pool:
            outputs = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    # build the tables and write the record
    results = {(crossing, bench): build_table(bench, crossing, bench_rows(config, bench), output, status)
               for (crossing, bench), (output, status) in outputs.items()}
    misses = write_record(corners, results)
    print(f"crossings: wrote {RECORD.relative_to(REPO)}, {len(misses)} misses and failures", flush=True)
    for crossing, bench, line in misses:
        print(f"crossings: {crossing} {bench}.{line.figure} {line.value} ({line.limit}): {line.status}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
