# Lumped parts as admittance matrices

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
TNOM = 27.0

# Every subcircuit adds this much to its capacitors, to keep nodes from floating.
FLOOR = 1e-18


@dataclass
class Stamp:
    """Admittance over frequency between named nodes, with its noise as a correlation matrix."""

    name: str
    nodes: list
    admittance: np.ndarray
    noise: np.ndarray


def thermal(admittance, temp):
    # Twiss: a passive part at one temperature has short-circuit noise 2kT(Y + Y^H)
    kelvin = temp + CELSIUS
    return 2 * BOLTZMANN * kelvin * (admittance + np.conj(np.swapaxes(admittance, -1, -2)))


def two_terminal(admittance):
    matrix = np.zeros((len(admittance), 2, 2), complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = admittance
    matrix[:, 0, 1] = matrix[:, 1, 0] = -admittance
    return matrix


def combine(frequency, nodes, pieces):
    """Sum two-terminal branches (node, node, admittance) into one matrix over the part's nodes."""
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(frequency), len(nodes), len(nodes)), complex)
    for first, second, admittance in pieces:
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            matrix[:, index[a], index[b]] += sign * admittance
    return matrix


def capacitor(frequency, capacitance):
    return 2j * np.pi * frequency * capacitance


def passive(name, nodes, admittance, temp):
    return Stamp(name, list(nodes), admittance, thermal(admittance, temp))


# primitives

def resistor_part(name, nodes, resistance, temp, frequency):
    return passive(name, nodes, two_terminal(np.full(len(frequency), 1 / resistance, complex)), temp)


def capacitor_part(name, nodes, capacitance, temp, frequency):
    return passive(name, nodes, two_terminal(capacitor(frequency, capacitance)), temp)


# spiral and bond wire

def winding_losses(frequency_q, inductance, q, tc1, temp):
    # series metal loss with aluminium's coefficient, parallel substrate loss, half of 1/Q each at fq
    series = 2 * np.pi * frequency_q * inductance / (2 * q) * (1 + tc1 * (temp - TNOM))
    parallel = 2 * np.pi * frequency_q * inductance * 2 * q
    return series, parallel


def inductor_part(name, nodes, frequency, temp, l, q, fq, csub, tc1):
    a, b, substrate = nodes
    series, parallel = winding_losses(fq, l, q, tc1, temp)
    omega = 2 * np.pi * frequency
    winding = 1 / (1j * omega * l + series) + 1 / parallel
    pieces = [
        (a, b, winding),
        (a, substrate, capacitor(frequency, csub / 2 + FLOOR)),
        (b, substrate, capacitor(frequency, csub / 2 + FLOOR)),
    ]
    unique = list(dict.fromkeys(nodes))
    return passive(name, unique, combine(frequency, unique, pieces), temp)


def transformer_part(name, nodes, frequency, temp, lp, ls, k, q, fq, cps, csubp, csubs, tc1):
    p1, p2, s1, s2, substrate = nodes
    omega = 2 * np.pi * frequency
    series_p, parallel_p = winding_losses(fq, lp, q, tc1, temp)
    series_s, parallel_s = winding_losses(fq, ls, q, tc1, temp)
    mutual = k * np.sqrt(lp * ls)

    # winding impedances with the dots on P1 and S1
    impedance = np.zeros((len(frequency), 2, 2), complex)
    impedance[:, 0, 0] = 1j * omega * lp + series_p
    impedance[:, 1, 1] = 1j * omega * ls + series_s
    impedance[:, 0, 1] = impedance[:, 1, 0] = 1j * omega * mutual
    branches = np.linalg.inv(impedance)

    # branch admittance onto the four ends
    unique = list(dict.fromkeys(nodes))
    index = {node: position for position, node in enumerate(unique)}
    incidence = np.zeros((len(unique), 2))
    for branch, (plus, minus) in enumerate(((p1, p2), (s1, s2))):
        incidence[index[plus], branch] += 1
        incidence[index[minus], branch] -= 1
    windings = incidence @ branches @ incidence.T

    # parallel losses and capacitances
    pieces = [
        (p1, p2, np.full(len(frequency), 1 / parallel_p, complex)),
        (s1, s2, np.full(len(frequency), 1 / parallel_s, complex)),
        (p1, s1, capacitor(frequency, cps / 2 + FLOOR)),
        (p2, s2, capacitor(frequency, cps / 2 + FLOOR)),
        (p1, substrate, capacitor(frequency, csubp / 2 + FLOOR)),
        (p2, substrate, capacitor(frequency, csubp / 2 + FLOOR)),
        (s1, substrate, capacitor(frequency, csubs / 2 + FLOOR)),
        (s2, substrate, capacitor(frequency, csubs / 2 + FLOOR)),
    ]
    return passive(name, unique, windings + combine(frequency, unique, pieces), temp)


# kit parts, from their values at the corner

def mim_part(name, nodes, frequency, temp, resistance, capacitance):
    admittance = 1 / (resistance + 1 / capacitor(frequency, capacitance))
    return passive(name, nodes, two_terminal(admittance), temp)


# the kit's poly resistors, which the model takes alike
POLY_RESISTORS = ("rppd", "rsil")


def poly_resistor_part(name, nodes, frequency, temp, resistance, end_capacitance):
    # rppd or rsil: the resistance between its ends and a capacitance from each end to the substrate
    a, b, substrate = nodes
    pieces = [
        (a, b, np.full(len(frequency), 1 / resistance, complex)),
        (a, substrate, capacitor(frequency, end_capacitance)),
        (b, substrate, capacitor(frequency, end_capacitance)),
    ]
    unique = list(dict.fromkeys(nodes))
    return passive(name, unique, combine(frequency, unique, pieces), temp)
