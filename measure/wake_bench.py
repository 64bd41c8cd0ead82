# Sleep and wake testbench with the logic's own sleep current

import os
import re
import sys
from pathlib import Path

import numpy as np

from model.blocks import (
    SimulationError, bench_cells, header_lines, header_params, replaced_files, run, setting_from_environment, write_spiceinit,
)

from .data import MeasureError, read_scalars, read_table
from .post import wake
from .transient import mean_over

INCLUDE = re.compile(r"(?i)^\.include\s+(\S+)\s*$")


def note(text):
    print(f"wake: {text}", file=sys.stderr, flush=True)


def deck_text(setting, source, cells=()):
    """A testbench with the corner's header and the netlist under test, its own copies of the
    named cells left out and its paths made absolute."""
    lines = source.read_text().replace("$ROOT", str(setting.root)).splitlines()
    dropped = replaced_files(setting, lines, cells, source) if cells else set()
    kept = [lines[0], *header_lines(setting)]
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and match[1] in dropped:
            continue
        if match:
            path = Path(os.path.expandvars(match[1]))
            line = f".include {path if path.is_absolute() else setting.root / path}"
        if line.strip().lower() == ".control":
            kept += header_params(setting)
        kept.append(line)
    return "\n".join(kept) + "\n"


def logic_sleep(folder):
    """DVDD's current into the routed logic asleep, with the positive half of the clock source's
    current, which the microcontroller's clock driver draws from DVDD to charge the CLK pin."""
    table = read_table(folder / "sleep.dat", "time", real=("idvdd", "iclock", "ven", "vfast", "vlg", "vready", "vdvdd"))
    time = table["time"]
    tstop = time[-1]
    tread = read_scalars(folder / "window.dat", ("tread",))["tread"]
    if not time[0] < tread < tstop:
        raise MeasureError(f"the reading starts at {tread * 1e9:.4g} ns, outside the run to {tstop * 1e9:.4g} ns")
    for name in ("ven", "vfast", "vlg", "vready"):
        if table[name][time >= tread].max() > 0.1 * table["vdvdd"][-1]:
            raise MeasureError(f"the routed logic's {name[1:].upper()} is high while it must sleep")
    logic = mean_over(time, table["idvdd"], tread, tstop)
    clock = mean_over(time, np.maximum(table["iclock"], 0), tread, tstop)
    note(f"routed logic asleep: {logic * 1e6:.4g} uA from DVDD, {clock * 1e6:.4g} uA into CLK")
    return logic + clock


def main(arguments):
    try:
        cells = bench_cells(arguments)
        setting = setting_from_environment(Path.cwd())
        write_spiceinit(setting.folder)
        run(setting, "wake", deck_text(setting, setting.root / "bench" / "wake.sp", cells))
        run(setting, "sleep", deck_text(setting, setting.root / "bench" / "logic" / "sleep.sp"))
        figures = dict(wake(setting.folder))
        logic = logic_sleep(setting.folder)
    except (MeasureError, SimulationError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
    amplifier = figures["sleep_ua"]
    figures["sleep_ua"] = amplifier + logic * 1e6
    figures["amplifier_sleep_ua"] = amplifier
    figures["logic_sleep_ua"] = logic * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
