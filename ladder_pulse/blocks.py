# ----------------------------------------------------------------------------
# blocks.py  Stage elements from Y-parameters at internal nodes
# ----------------------------------------------------------------------------
import math

import numpy as np

from ladder_pulse import MeasurementError
from ladder_pulse.model import Amplifier, Shunt, Stage
from ladder_pulse.wave import read_table

# port order of tb/model/blocks.sp
NODES = ["rfin", "in1", "g1", "fbm1", "d1", "ld1", "bias1",
         "g2", "d2", "ld2", "bias2", "g3", "d3", "ld3", "bias3", "rfout"]
LOW, HIGH = 1e8, 4e9
OP_NODES = ["g1", "d1", "g2", "d2", "g3", "d3"]


# ---------------------------------------------------------------- files
def read_complex(path, count):
    """Rows of a wrdata file whose vectors are complex: a real and an imaginary column each."""
    names, table = read_table(path, 1)
    width = 1 + 2 * count
    if len(names) != width:
        raise MeasurementError(f"{path}: header has {len(names)} columns, expected {width}")
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def read_y(folder, step):
    """Short-circuit Y matrix at LOW and HIGH, from one file a driven port.

    Column j holds the port currents with port j at 1 V; the current that a
    port source drives into its node is minus the current ngspice gives it.
    """
    count = len(NODES)
    y = np.zeros((2, count, count), dtype=complex)
    for column in range(count):
        name = f"y_{step}_{column + 1}.txt"
        frequency, currents = read_complex(folder / name, count)
        for row, wanted in enumerate((LOW, HIGH)):
            match = np.flatnonzero(np.isclose(frequency, wanted, rtol=1e-9))
            if len(match) != 1:
                raise MeasurementError(f"{name}: no single row at {wanted:g} Hz")
            y[row, :, column] = -currents[match[0]]
    return y


def read_op(folder, step):
    """Node voltages of one operating point, a header and one row."""
    path = folder / f"op_{step}.txt"
    header, table = read_table(path, 1)
    if len(table) != 1:
        raise MeasurementError(f"{path}: expected a header and one row")
    names = [name for name in header if name.startswith("v(")]
    if len(names) != len(OP_NODES):
        raise MeasurementError(f"{path}: {len(names)} node voltages, expected {len(OP_NODES)}")
    values = dict(zip(header, table[0]))
    return {node: float(values[name]) for node, name in zip(OP_NODES, names)}


# ---------------------------------------------------------------- identification
class Elements:
    """Reads branch and shunt elements off the Y matrix at two frequencies."""

    def __init__(self, y):
        self.low, self.high = y[0], y[1]
        self.omega_low = 2.0 * math.pi * LOW
        self.omega_high = 2.0 * math.pi * HIGH
        self.taken = {node: [] for node in NODES}
        self.devices = set()

    def index(self, node):
        return NODES.index(node)

    def branch(self, a, b, matrix):
        """Admittance of the element between a and b."""
        return -matrix[self.index(a), self.index(b)]

    def take(self, a, b):
        self.taken[a].append(b)
        self.taken[b].append(a)

    def capacitor(self, a, b):
        self.take(a, b)
        return self.branch(a, b, self.high).imag / self.omega_high

    def resistor(self, a, b):
        self.take(a, b)
        return 1.0 / self.branch(a, b, self.low).real

    def inductor(self, a, b):
        """Series L and r between a and b, from the high-frequency branch."""
        self.take(a, b)
        z = 1.0 / self.branch(a, b, self.high)
        return z.imag / self.omega_high, z.real

    def transconductance(self, drain, gate):
        """gm: Y(d,g) holds gm - jwCgd, Y(g,d) holds -jwCgd."""
        i, j = self.index(drain), self.index(gate)
        self.devices.add((drain, gate))
        return (self.low[i, j] - self.low[j, i]).real

    def residue(self, node, matrix):
        """The node's own admittance less the elements already read off it.

        Couplings to nodes that have no element in the model stay in it, so
        they are counted to ground.
        """
        i = self.index(node)
        total = matrix[i, i]
        for other in self.taken[node]:
            if (node, other) in self.devices:
                # Y(d,g) also holds gm, so the drain sees Cgd through Y(g,d)
                total -= self.branch(other, node, matrix)
            else:
                total -= self.branch(node, other, matrix)
        return total

    def shunt(self, node):
        return Shunt(g=float(self.residue(node, self.low).real),
                     c=float(self.residue(node, self.high).imag / self.omega_high))

    def supply_inductor(self, node):
        """Inductor from node to VDD, which is no port, and the node's capacitance.

        Both stay in the node's residue. L and r are read at LOW once the
        capacitance is taken off, and the capacitance at HIGH once the
        inductor is; a few passes settle both (the first alone leaves L
        about 1e-3 low, because wL is only 1.4 ohm against r at LOW).
        """
        low, high = self.residue(node, self.low), self.residue(node, self.high)
        capacitance = 0.0
        for _ in range(8):
            z = 1.0 / (low - 1j * self.omega_low * capacitance)
            inductance, loss = z.imag / self.omega_low, z.real
            capacitance = (high - 1.0 / (loss + 1j * self.omega_high * inductance)).imag / self.omega_high
        return inductance, loss, float(capacitance)


def identify(y):
    """The amplifier's elements from the Y matrix of tb/model/blocks.sp."""
    e = Elements(y)
    l1, rl1 = e.inductor("rfin", "in1")
    stages = []
    for k, (source, drain) in enumerate([("in1", "d1"), ("d1", "d2"), ("d2", "d3")], 1):
        gate, load, bias = f"g{k}", f"ld{k}", f"bias{k}"
        values = dict(name=f"lp_stage{k}")
        values["cc"] = e.capacitor(source, gate)
        values["rb"] = e.resistor(gate, bias)
        values["cgd"] = e.capacitor(gate, drain)
        values["gm"] = e.transconductance(drain, gate)
        values["r"] = e.resistor(drain, load)
        if k == 1:
            values["cfb"] = e.capacitor(gate, "fbm1")
            values["r1"] = e.resistor("fbm1", drain)
        if k == 3:
            values["c2"] = e.capacitor(drain, "rfout")
        stages.append(values)

    # shunts, once every branch is read off
    for k, values in enumerate(stages, 1):
        gate_shunt = e.shunt(f"g{k}")
        values["ggs"], values["cgs"] = gate_shunt.g, gate_shunt.c
        drain_shunt = e.shunt(f"d{k}")
        values["gds"], values["cd"] = drain_shunt.g, drain_shunt.c
        values["bias"] = e.shunt(f"bias{k}")
        values["l"], values["rl"], capacitance = e.supply_inductor(f"ld{k}")
        values["load"] = Shunt(g=0.0, c=capacitance)
        if k == 1:
            values["input"] = e.shunt("in1")
            values["feedback"] = e.shunt("fbm1")
        if k == 3:
            values["output"] = e.shunt("rfout")
    return Amplifier(l1=l1, rl1=rl1, pad=e.shunt("rfin"), stages=[Stage(**values) for values in stages])
