# ----------------------------------------------------------------------------
# model.py  Small-signal stage model and cascade
# ----------------------------------------------------------------------------
"""Each stage is a two-port built from its own elements:

    Cc    coupling capacitor, stage input to gate (C1 in stage 1)
    Rb    gate resistor from the filtered bias node
    Cgs   gate to ground, with the gate node's other capacitance; Ggs its
          conductance
    Cgd   gate to drain
    gm    transconductance, gds drain conductance, Cd drain capacitance
    R     load resistor, drain to LD
    L, rL peaking inductor and its loss, LD to VDD
    R1, Cfb   stage-1 shunt feedback, drain to gate
    C2    stage-3 series output capacitor

Hk(s) is the voltage gain from the stage input to its output with the next
stage's input admittance as load; stage 3 drives 50 ohm.
"""

import json
import math
from dataclasses import dataclass, field, fields

import numpy as np

from ladder_pulse import MeasurementError
from ladder_pulse.pulse import fidelity

Z0 = 50.0


# ---------------------------------------------------------------- parameters
@dataclass
class Shunt:
    """Node to ground: conductance and capacitance."""
    g: float
    c: float

    def admittance(self, omega):
        return self.g + 1j * omega * self.c


@dataclass
class Stage:
    name: str
    cc: float
    rb: float
    cgs: float
    cgd: float
    gm: float
    gds: float
    cd: float
    r: float
    l: float
    rl: float
    ggs: float
    load: Shunt
    bias: Shunt
    input: Shunt = None
    r1: float = None
    cfb: float = None
    feedback: Shunt = None
    c2: float = None
    output: Shunt = None


@dataclass
class Amplifier:
    l1: float
    rl1: float
    pad: Shunt
    stages: list = field(default_factory=list)


# ---------------------------------------------------------------- nodal stamps
def stamp_branch(matrix, i, j, y):
    matrix[i, i] += y
    matrix[j, j] += y
    if i != j:
        matrix[i, j] -= y
        matrix[j, i] -= y


def stamp_shunt(matrix, i, y):
    matrix[i, i] += y


def stamp_gm(matrix, out, control, gm):
    """Current gm * v(control) drawn from node out to ground."""
    matrix[out, control] += gm


def stage_nodes(stage):
    nodes = ["in", "g", "d", "ld", "bias"]
    if stage.r1 is not None:
        nodes.append("fbm")
    if stage.c2 is not None:
        nodes.append("out")
    return {name: index for index, name in enumerate(nodes)}


def stage_matrix(stage, omega):
    """Nodal admittance matrix of one stage at one frequency.

    The drain's shunt (gds, Cd) belongs to the stage, its input node's shunt
    to whatever drives it (the previous stage's drain, or stage 1's input
    network, which is included here).
    """
    s = 1j * omega
    n = stage_nodes(stage)
    y = np.zeros((len(n), len(n)), dtype=complex)
    stamp_branch(y, n["in"], n["g"], s * stage.cc)
    stamp_branch(y, n["g"], n["bias"], 1.0 / stage.rb)
    stamp_shunt(y, n["g"], stage.ggs + s * stage.cgs)
    stamp_branch(y, n["g"], n["d"], s * stage.cgd)
    stamp_gm(y, n["d"], n["g"], stage.gm)
    stamp_shunt(y, n["d"], stage.gds + s * stage.cd)
    stamp_branch(y, n["d"], n["ld"], 1.0 / stage.r)
    stamp_shunt(y, n["ld"], 1.0 / (stage.rl + s * stage.l) + stage.load.admittance(omega))
    stamp_shunt(y, n["bias"], stage.bias.admittance(omega))
    if stage.input is not None:
        stamp_shunt(y, n["in"], stage.input.admittance(omega))
    if stage.r1 is not None:
        stamp_branch(y, n["d"], n["fbm"], 1.0 / stage.r1)
        stamp_branch(y, n["fbm"], n["g"], s * stage.cfb)
        stamp_shunt(y, n["fbm"], stage.feedback.admittance(omega))
    if stage.c2 is not None:
        stamp_branch(y, n["d"], n["out"], s * stage.c2)
        stamp_shunt(y, n["out"], stage.output.admittance(omega))
    return y, n


def two_port(matrix, keep):
    """Kron reduction onto the nodes `keep` (the other nodes carry no source)."""
    keep = list(keep)
    drop = [i for i in range(matrix.shape[0]) if i not in keep]
    a = matrix[np.ix_(keep, keep)]
    if not drop:
        return a
    b = matrix[np.ix_(keep, drop)]
    c = matrix[np.ix_(drop, keep)]
    d = matrix[np.ix_(drop, drop)]
    return a - b @ np.linalg.solve(d, c)


def stage_two_port(stage, omega):
    y, n = stage_matrix(stage, omega)
    out = n["out"] if "out" in n else n["d"]
    return two_port(y, [n["in"], out])


def loaded(y, load):
    """Voltage gain and input admittance of a two-port with load admittance."""
    gain = -y[1, 0] / (y[1, 1] + load)
    return gain, y[0, 0] + y[0, 1] * gain


# ---------------------------------------------------------------- cascade
def chain(amplifier, omega):
    """The loaded chain at one frequency, from the output back to the source.

    Returns each stage's load admittance and gain Hk, the input impedance at
    RFIN, and stage 1's input voltage over the source's open-circuit voltage.
    """
    loads, gains = [], []
    load = 1.0 / Z0
    for stage in reversed(amplifier.stages):
        loads.insert(0, load)
        gain, load = loaded(stage_two_port(stage, omega), load)
        gains.insert(0, gain)

    # source, pad and L1 ahead of stage 1
    z_series = amplifier.rl1 + 1j * omega * amplifier.l1
    z_stage = 1.0 / load
    z_in = 1.0 / (amplifier.pad.admittance(omega) + 1.0 / (z_series + z_stage))
    at_input = z_in / (Z0 + z_in) * z_stage / (z_series + z_stage)
    return loads, gains, z_in, at_input


def cascade(amplifier, frequency):
    """S21, S11 and each stage's gain Hk over `frequency` (Hz).

    Returns a dict of complex arrays: s21, s11 and h (stages by rows).
    """
    frequency = np.asarray(frequency, dtype=float)
    count = len(amplifier.stages)
    s21 = np.zeros(len(frequency), dtype=complex)
    s11 = np.zeros(len(frequency), dtype=complex)
    gains = np.zeros((count, len(frequency)), dtype=complex)
    for point, f in enumerate(frequency):
        _, stage_gains, z_in, at_input = chain(amplifier, 2.0 * math.pi * f)
        gains[:, point] = stage_gains
        s21[point] = 2.0 * at_input * np.prod(stage_gains)
        s11[point] = (z_in - Z0) / (z_in + Z0)
    return {"s21": s21, "s11": s11, "h": gains}


# ---------------------------------------------------------------- pulse
def pulse_response(amplifier, carrier=3.95e9, width=0.4e-9, peak=0.0632, step=2.5e-12, points=4096):
    """Source and output of the Gaussian-modulated pulse through the model.

    The source is the open-circuit voltage behind 50 ohm, as the main bench
    drives it: peak * exp(-(t / width)^2) * cos(2 pi carrier t).
    """
    time = (np.arange(points) - points // 2) * step
    source = peak * np.exp(-(time / width) ** 2) * np.cos(2.0 * math.pi * carrier * time)
    frequency = np.fft.rfftfreq(points, step)
    response = np.zeros(len(frequency), dtype=complex)
    inside = (frequency > 0) & (frequency < 4.0 * carrier)
    response[inside] = cascade(amplifier, frequency[inside])["s21"] / 2.0
    output = np.fft.irfft(np.fft.rfft(np.fft.ifftshift(source)) * response, points)
    return time, source, np.fft.fftshift(output)


def pulse_figures(amplifier, **pulse):
    """Pulse gain in dB (output energy over the source's available energy) and fidelity."""
    time, source, output = pulse_response(amplifier, **pulse)
    step = time[1] - time[0]
    available = np.sum(source ** 2) * step / (4.0 * Z0)
    delivered = np.sum(output ** 2) * step / Z0
    return float(10.0 * np.log10(delivered / available)), fidelity(source, output)


# ---------------------------------------------------------------- parameter files
def _shunt(value, where):
    if not isinstance(value, dict) or set(value) != {"g", "c"}:
        raise MeasurementError(f"{where}: a shunt needs exactly g and c")
    return Shunt(**{key: _number(value[key], f"{where}.{key}") for key in ("g", "c")})


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{where}: {value!r} is not a finite number")
    return float(value)


def stage_from_dict(data, where):
    names = {item.name for item in fields(Stage)}
    unknown = set(data) - names
    if unknown:
        raise MeasurementError(f"{where}: unknown keys {sorted(unknown)}")
    values = {}
    for item in fields(Stage):
        if item.name not in data:
            if item.default is None:
                continue
            raise MeasurementError(f"{where}: no {item.name}")
        value = data[item.name]
        if item.name == "name":
            values["name"] = str(value)
        elif item.name in ("load", "bias", "input", "feedback", "output"):
            values[item.name] = _shunt(value, f"{where}.{item.name}")
        else:
            values[item.name] = _number(value, f"{where}.{item.name}")
    for positive in ("cc", "rb", "r", "l", "cgd", "gm"):
        if values[positive] <= 0:
            raise MeasurementError(f"{where}: {positive} = {values[positive]:g} is not positive")
    if (values.get("r1") is None) != (values.get("cfb") is None) or \
            (values.get("r1") is None) != (values.get("feedback") is None):
        raise MeasurementError(f"{where}: r1, cfb and feedback go together")
    if (values.get("c2") is None) != (values.get("output") is None):
        raise MeasurementError(f"{where}: c2 and output go together")
    return Stage(**values)


def amplifier_to_dict(amplifier):
    def plain(stage):
        data = {}
        for item in fields(Stage):
            value = getattr(stage, item.name)
            if value is None:
                continue
            data[item.name] = value.__dict__.copy() if isinstance(value, Shunt) else value
        return data
    return {"l1": amplifier.l1, "rl1": amplifier.rl1, "pad": amplifier.pad.__dict__.copy(),
            "stages": [plain(stage) for stage in amplifier.stages]}


def amplifier_from_dict(data, where="parameters"):
    if not isinstance(data, dict):
        raise MeasurementError(f"{where}: not a table of parameters")
    for key in ("l1", "rl1", "pad", "stages"):
        if key not in data:
            raise MeasurementError(f"{where}: no {key}")
    unknown = set(data) - {"l1", "rl1", "pad", "stages"}
    if unknown:
        raise MeasurementError(f"{where}: unknown keys {sorted(unknown)}")
    stages = data["stages"]
    if not isinstance(stages, list) or len(stages) != 3:
        raise MeasurementError(f"{where}: three stages expected")
    return Amplifier(l1=_number(data["l1"], f"{where}.l1"), rl1=_number(data["rl1"], f"{where}.rl1"),
                     pad=_shunt(data["pad"], f"{where}.pad"),
                     stages=[stage_from_dict(stage, f"{where}.stages[{index}]")
                             for index, stage in enumerate(stages)])


def write_parameters(path, amplifier):
    path.write_text(json.dumps(amplifier_to_dict(amplifier), indent=1) + "\n")


def read_parameters(path):
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return amplifier_from_dict(data, str(path))


# ---------------------------------------------------------------- node voltages
def stage_gate_ratio(stage, omega, load):
    """Gate voltage over stage input voltage, with `load` on the stage output."""
    y, n = stage_matrix(stage, omega)
    out = n["out"] if "out" in n else n["d"]
    y[out, out] += load
    inner = [i for i in range(len(n)) if i != n["in"]]
    voltages = np.linalg.solve(y[np.ix_(inner, inner)], -y[inner, n["in"]])
    return voltages[inner.index(n["g"])]


def gate_ratios(amplifier, frequency):
    """Each stage's gate voltage over the source's open-circuit voltage, at one frequency."""
    omega = 2.0 * math.pi * frequency
    loads, gains, _, at_input = chain(amplifier, omega)
    ratios = []
    for stage, stage_load, gain in zip(amplifier.stages, loads, gains):
        ratios.append(at_input * stage_gate_ratio(stage, omega, stage_load))
        at_input *= gain
    return np.array(ratios)
