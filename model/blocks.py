# Block simulations at the corner

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.data import read_scalars, read_table

from .parts import POLY_RESISTORS

# the model's grid, the same as the S-parameter bench's, with 1.575 and 6 GHz on it
SWEEP = "lin 781 0.5g 20g"

CORE_PORTS = ("g", "bias", "x", "d", "vdd")
MIXER_PORTS = ("in", "drain")

# drawn blocks, and the design files whose subcircuits the netlist under test holds in their place
CELL_FILES = {"lna_core": "ip/lna_core.sp", "lna_step": "ip/lna_step.sp"}

# The quadrature readout puts -j f0/f on one current, so one noise run gives the imaginary part
# of a correlation.
QUADRATURE_HZ = 1e10


class SimulationError(Exception):
    """A block simulation that failed or left no usable result."""


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


@dataclass
class Setting:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temp: float
    vdd: float


def setting_from_environment(root):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: the model runs as a signoff command bench")
    setting = Setting(
        root=Path(root),
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        corner=os.environ["SIGNOFF_CORNER"],
        temp=float(os.environ["SIGNOFF_TEMP"]),
        vdd=float(os.environ["SIGNOFF_VDD"]),
    )
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return setting


# ngspice runs

def write_spiceinit(folder):
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit's OSDI models are missing under PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(setting, name, text):
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(text)
    note(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=setting.folder, capture_output=True, text=True)
    output = log.read_text(errors="replace") if log.is_file() else ""
    problems = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise SimulationError(f"{deck.name} failed (exit {result.returncode}): {detail}")


def netlist_cells(setting):
    """The cells of CELL_FILES that the netlist under test defines."""
    found = set()
    for line in setting.netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in CELL_FILES:
            found.add(words[1].lower())
    return found


def bench_cells(arguments):
    """The drawn blocks that a command bench's deck holds, named on its command line as in the
    bench's cell key, because signoff does not tell a command its cell key."""
    if not arguments:
        raise SimulationError("name the drawn blocks of the testbench's cell key on its command line")
    unknown = [name for name in arguments if name not in CELL_FILES]
    if unknown:
        raise SimulationError(f"{', '.join(unknown)}: no drawn block of that name (known: {', '.join(CELL_FILES)})")
    return tuple(dict.fromkeys(arguments))


def replaced_files(setting, lines, cells, source):
    """The design files of a deck that the netlist under test replaces: exactly those of the
    named cells. The deck must include each once and the netlist must define each, and no other."""
    defined = netlist_cells(setting)
    missing = [cell for cell in cells if cell not in defined]
    if missing:
        raise SimulationError(f"{setting.netlist} holds no {', '.join(missing)}")
    extra = sorted(defined - set(cells))
    if extra:
        raise SimulationError(f"{setting.netlist} defines {', '.join(extra)}, which the testbench's cell key does not name")
    for cell in cells:
        if sum(line.strip() == f".include {CELL_FILES[cell]}" for line in lines) != 1:
            raise SimulationError(f"{source.name} must include {CELL_FILES[cell]} once, because the cell key names {cell}")
    return {CELL_FILES[cell] for cell in cells}


def header_lines(setting):
    return [f".include {setting.header}", f".include {setting.netlist}"]


def header_params(setting):
    """The corner's .param lines. A deck repeats them after its design files, whose own .param
    lines set the lumped parts' multipliers to 1, because the last .param of a name wins."""
    return [line.strip() for line in setting.header.read_text().splitlines() if line.strip().lower().startswith(".param")]


# whole circuit

BIAS_VECTORS = ("vg", "vbias", "vx", "vd", "vvdd", "vout", "iref")


def whole_deck(setting, cells):
    """The S-parameter bench on the extracted core, which also saves the bias of the blocks."""
    source = setting.root / "bench" / "sp.sp"
    lines = source.read_text().splitlines()
    anchor = "wrdata op.dat iref iref_target"
    if sum(line.strip() == anchor for line in lines) != 1:
        raise SimulationError(f"{source} must hold the line '{anchor}' once")
    replaced = replaced_files(setting, lines, cells, source)

    # swap the schematic core for the netlist under test, and repeat the corner's params after
    # the last design file
    last_include = max(number for number, line in enumerate(lines) if line.split()[:1] == [".include"])
    deck = [lines[0], *header_lines(setting)]
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] not in replaced:
                deck.append(f".include {setting.root / words[1]}")
            if number == last_include:
                deck += header_params(setting)
            continue
        deck.append(line)
        if line.strip() == anchor:
            deck += [
                "let vg = v(xdut.g) - v(vss)",
                "let vbias = v(xdut.xopen.bias) - v(vss)",
                "let vx = v(xdut.x) - v(vss)",
                "let vd = v(xdut.xopen.d) - v(vss)",
                "let vvdd = v(vdd) - v(vss)",
                "let vout = v(rfout) - v(vss)",
                f"wrdata bias.dat {' '.join(BIAS_VECTORS)}",
            ]
    return "\n".join(deck) + "\n"


def simulate_whole(setting, cells):
    run(setting, "whole", whole_deck(setting, cells))
    bias = read_scalars(setting.folder / "bias.dat", BIAS_VECTORS)
    table = read_table(setting.folder / "sp.dat", "frequency", complex=("s11", "s21", "s12", "s22"))
    return bias, table


# multi-port blocks

def noise_runs(ports, source):
    """Noise runs whose outputs give every auto and cross spectrum of the port currents."""
    lines, outputs = [], []

    # each port current as a voltage
    for port in ports:
        lines.append(f"H{port} o{port} 0 V{port} 1")
        outputs.append((f"n_{port}", f"v(o{port})"))

    # sums and quadrature sums of each pair
    for first_index, first in enumerate(ports):
        for second in ports[first_index + 1:]:
            pair = f"{first}_{second}"
            lines += [
                f"ES{pair} s{pair} 0 o{first} 0 1",
                f"ET{pair} t{pair} s{pair} o{second} 0 1",
                f"GQ{pair} 0 q{pair} o{second} 0 1",
                f"CQ{pair} q{pair} 0 {1 / (2 * np.pi * QUADRATURE_HZ):.15e}",
                f"RQ{pair} q{pair} 0 1e15 noisy=0",
                f"EU{pair} u{pair} 0 o{first} 0 1",
                f"EW{pair} w{pair} u{pair} q{pair} 0 1",
            ]
            outputs += [(f"sum_{pair}", f"v(t{pair})"), (f"quad_{pair}", f"v(w{pair})")]

    # one noise analysis each, whose spectra sit in the plot before the integrated one
    control = []
    for name, output in outputs:
        control += [
            f"noise {output} V{source} {SWEEP}",
            "setplot previous",
            f"let {name} = onoise_spectrum",
            f"wrdata noise_{name}.dat {name}",
        ]
    return lines, control, [name for name, _ in outputs]


def ac_runs(ports, block):
    control = []
    for number, driven in enumerate(ports):
        for port in ports:
            control.append(f"alter @V{port}[acmag] = {1 if port == driven else 0}")
        control.append(f"ac {SWEEP}")
        currents = []
        for port in ports:
            control.append(f"let y_{port}_{driven} = -i(V{port})")
            currents.append(f"y_{port}_{driven}")
        control.append(f"wrdata {block}_ac_{driven}.dat {' '.join(currents)}")
    return control


def block_deck(setting, title, instance, sources, ports, block, includes=()):
    noise_lines, noise_control, names = noise_runs(ports, ports[0])
    lines = [title, *header_lines(setting), *(f".include {setting.root / path}" for path in includes), *header_params(setting)]
    lines += [".options sparse", *sources, instance, *noise_lines, ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"let i_{port} = -i(V{port})" for port in ports]
    lines += [f"wrdata {block}_op.dat {' '.join(f'i_{port}' for port in ports)}"]
    lines += ac_runs(ports, block) + noise_control + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_block(setting, block, ports, names):
    # port admittances, one column a driven port
    count = len(ports)
    admittance = None
    for column, driven in enumerate(ports):
        table = read_table(setting.folder / f"{block}_ac_{driven}.dat", "frequency", complex=[f"y_{port}_{driven}" for port in ports])
        if admittance is None:
            frequency = table["frequency"]
            admittance = np.zeros((len(frequency), count, count), complex)
        elif not np.array_equal(table["frequency"], frequency):
            raise SimulationError(f"{block}_ac_{driven}.dat is on another grid")
        for row, port in enumerate(ports):
            admittance[:, row, column] = table[f"y_{port}_{driven}"]

    # noise spectra
    spectra = {}
    for name in names:
        table = read_table(setting.folder / f"noise_{name}.dat", "frequency", real=(name,))
        if not np.allclose(table["frequency"], frequency, rtol=1e-9):
            raise SimulationError(f"noise_{name}.dat is on another grid")
        spectra[name] = table[name] ** 2
    return frequency, admittance, correlation(spectra, ports, frequency)


def correlation(spectra, ports, frequency):
    """Correlation matrix of the port currents from the auto, sum and quadrature spectra."""
    count = len(ports)
    matrix = np.zeros((len(frequency), count, count), complex)
    scale = QUADRATURE_HZ / frequency
    for index, port in enumerate(ports):
        matrix[:, index, index] = spectra[f"n_{port}"]
    for first_index, first in enumerate(ports):
        for second_index in range(first_index + 1, count):
            second = ports[second_index]
            pair = f"{first}_{second}"
            auto_first = spectra[f"n_{first}"]
            auto_second = spectra[f"n_{second}"]

            # |a + b|^2 gives the real part, |a - j s b|^2 the imaginary part
            real = (spectra[f"sum_{pair}"] - auto_first - auto_second) / 2
            imaginary = -(spectra[f"quad_{pair}"] - auto_first - scale**2 * auto_second) / (2 * scale)
            matrix[:, first_index, second_index] = real + 1j * imaginary
            matrix[:, second_index, first_index] = real - 1j * imaginary
    return matrix


def simulate_core(setting, bias):
    ports = CORE_PORTS
    sources = [
        f"Vg g 0 dc {bias['vg']:.12g} ac 0",
        f"Vbias bias 0 dc {bias['vbias']:.12g} ac 0",
        f"Vx x 0 dc {bias['vx']:.12g} ac 0",
        f"Vd d 0 dc {bias['vd']:.12g} ac 0",
        f"Vvdd vdd 0 dc {bias['vvdd']:.12g} ac 0",
        f"Iref 0 iref dc {bias['iref']:.12g}",
    ]
    # awake in high gain: ENB and FAST at ground, FASTB at the supply
    instance = "Xcore g bias x d iref 0 0 vdd vdd 0 lna_core"
    text, names = block_deck(setting, "SPANLO core block", instance, sources, ports, "core")
    run(setting, "core", text)
    op = read_scalars(setting.folder / "core_op.dat", [f"i_{port}" for port in ports])
    return op, *read_block(setting, "core", ports, names)


def simulate_mixer(setting, bias):
    ports = MIXER_PORTS
    sources = [f"Vin in 0 dc {bias['vout']:.12g} ac 0", f"Vdrain drain 0 dc {setting.vdd:.12g} ac 0"]
    instance = "Xmixer in drain 0 mixer_input"
    text, names = block_deck(setting, "SPANLO mixer input block", instance, sources, ports, "mixer", ("ip/inductor.sp", "bench/mixer_input.sp"))
    run(setting, "mixer", text)
    op = read_scalars(setting.folder / "mixer_op.dat", [f"i_{port}" for port in ports])
    return op, *read_block(setting, "mixer", ports, names)


# kit parts

PART_HZ = 1e9


def simulate_kit_parts(setting, parts):
    """Values of the MIM capacitors and poly resistors (rppd, rsil) at the corner, from the kit's models."""
    lines = ["SPANLO kit parts", f".include {setting.header}", ".options sparse"]
    readouts = []
    for number, (name, kind, params) in enumerate(parts):
        size = " ".join(f"{key}={value:.12g}" for key, value in params.items())
        if kind == "cap_cmim":
            lines += [f"Va{number} a{number} 0 dc 0 ac 1", f"X{number} a{number} 0 cap_cmim {size}"]
            readouts.append(f"ya{number}")
        elif kind in POLY_RESISTORS:
            lines += [f"Va{number} a{number} 0 dc 0 ac 1", f"Vb{number} b{number} 0 dc 0 ac 0", f"X{number} a{number} b{number} 0 {kind} {size}"]
            readouts += [f"ya{number}", f"yb{number}"]
        else:
            raise SimulationError(f"{name}: no kit part {kind}")
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"ac lin 3 {PART_HZ:g} {3 * PART_HZ:g}"]
    for number, (name, kind, params) in enumerate(parts):
        control.append(f"let ya{number} = -i(Va{number})")
        if kind != "cap_cmim":
            control.append(f"let yb{number} = -i(Vb{number})")
    control += [f"wrdata parts.dat {' '.join(readouts)}", ".endc", ".end"]
    run(setting, "parts", "\n".join(lines + control) + "\n")

    # read the first point
    table = read_table(setting.folder / "parts.dat", "frequency", complex=readouts)
    table = {name: column[0] for name, column in table.items()}
    omega = 2 * np.pi * PART_HZ
    values = {}
    for number, (name, kind, params) in enumerate(parts):
        if kind == "cap_cmim":
            impedance = 1 / table[f"ya{number}"]
            values[name] = {"resistance": impedance.real, "capacitance": -1 / (omega * impedance.imag)}
        else:
            through, across = table[f"ya{number}"], table[f"yb{number}"]
            values[name] = {"resistance": -1 / across.real, "end_capacitance": (through + across).imag / omega}
        for key, number_value in values[name].items():
            if not number_value > 0:
                raise SimulationError(f"{name}: {key} is {number_value} at the corner")
    return values
