# Nodal solution of the small-signal network

import numpy as np

from .parts import BOLTZMANN

GROUND = "0"
T0 = 290.0


class NetworkError(Exception):
    """A network that can't be solved as built."""


class Network:
    def __init__(self, frequency):
        self.frequency = np.asarray(frequency, float)
        self.nodes = []
        self.stamps = []

    def node(self, name):
        if name == GROUND:
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def add(self, stamp):
        count = len(stamp.nodes)
        for label, matrix in (("admittance", stamp.admittance), ("noise", stamp.noise)):
            if matrix.shape != (len(self.frequency), count, count):
                raise NetworkError(f"{stamp.name}: {label} has shape {matrix.shape} for {count} nodes")
            if not np.isfinite(matrix).all():
                raise NetworkError(f"{stamp.name}: {label} is not finite")
        for node in stamp.nodes:
            self.node(node)
        self.stamps.append(stamp)

    def assemble(self):
        size = len(self.nodes)
        admittance = np.zeros((len(self.frequency), size, size), complex)
        noise = np.zeros_like(admittance)
        for stamp in self.stamps:
            index = [self.node(node) for node in stamp.nodes]
            for row, outer in enumerate(index):
                if outer is None:
                    continue
                for column, inner in enumerate(index):
                    if inner is None:
                        continue
                    admittance[:, outer, inner] += stamp.admittance[:, row, column]
                    noise[:, outer, inner] += stamp.noise[:, row, column]
        return admittance, noise

    def vector(self, plus, minus, weight=1.0):
        # a unit injection (or a readout) between two nodes
        column = np.zeros(len(self.nodes), complex)
        for name, sign in ((plus, 1), (minus, -1)):
            position = self.node(name)
            if position is not None:
                column[position] += sign * weight
        return column

    def terminated(self, ports, z0):
        for node in (node for port in ports for node in port):
            self.node(node)
        admittance, noise = self.assemble()
        for plus, minus in ports:
            port = self.vector(plus, minus)
            admittance += np.outer(port, port)[None] / z0
        return admittance, noise

    def impedance(self, ports, z0):
        admittance, noise = self.terminated(ports, z0)
        condition = np.linalg.cond(admittance)
        if not (np.isfinite(condition) & (condition < 1e15)).all():
            raise NetworkError("the nodal matrix is singular: a node floats")
        return np.linalg.inv(admittance), noise

    def sparameters(self, ports, z0=50.0):
        """S-parameters between node pairs, each port ended in z0."""
        impedance, _ = self.impedance(ports, z0)
        count = len(ports)
        result = np.zeros((len(self.frequency), count, count), complex)
        for driven, (plus, minus) in enumerate(ports):
            # a 1 V source behind z0 is a current 1/z0 into the port
            voltages = impedance @ self.vector(plus, minus, 1 / z0)
            for seen, (plus_seen, minus_seen) in enumerate(ports):
                across = voltages @ self.vector(plus_seen, minus_seen)
                result[:, seen, driven] = 2 * across - (1 if seen == driven else 0)
        return result

    def noise_factor(self, source, load, z0=50.0):
        """Noise factor from a z0 source at 290 K to a noiseless z0 load."""
        impedance, noise = self.impedance((source, load), z0)
        readout = self.vector(*load)
        transfer = readout @ impedance
        total = np.einsum("fi,fij,fj->f", transfer, noise, np.conj(transfer)).real
        from_source = np.abs(transfer @ self.vector(*source)) ** 2 * 4 * BOLTZMANN * T0 / z0
        return 1 + total / from_source

