# ----------------------------------------------------------------------------
# large_signal.py  Compression of the stage model by describing functions
# ----------------------------------------------------------------------------
"""Each stage's drain current is a memoryless function of its gate voltage,
taken from a DC sweep of the gate at the corner with the drain held to its
operating voltage through gds. A gate swing A cos(wt) around Vg0 gives the
fundamental

    I1(A) = (1/pi) integral over 2 pi of Id(Vg0 + A cos t) cos t dt

and the stage keeps the fraction I1(A) / (A dId/dVg) of its small-signal
gain. The fractions multiply along the chain, each stage's gate swing being
the small-signal one times the fractions ahead of it. Drain swing into the
triode region is not modelled.
"""

import math

import numpy as np

from ladder_pulse import MeasurementError
from ladder_pulse.model import Z0, cascade, gate_ratios
from ladder_pulse.wave import read_columns

ANGLES = 256


def read_transfer(path, stage):
    """Gate voltage and drain current of one stage's sweep, with Vd moved back to Vd0 by gds."""
    columns = read_columns(path, [])
    names = [name for name in columns if name.startswith("v(")]
    if len(names) != 3:
        raise MeasurementError(f"{path}: expected gate, drain and LD voltages")
    gate, drain, supply_side = (columns[name] for name in names)
    current = (supply_side - drain) / stage.r
    if np.any(np.diff(gate) <= 0):
        raise MeasurementError(f"{path}: gate voltage does not rise")
    return gate, current, drain


def operating_point(gate, current, drain, stage, vg0):
    """Id(Vg) at the drain voltage of the operating point Vg0."""
    vd0 = float(np.interp(vg0, gate, drain))
    return current + stage.gds * (vd0 - drain)


def fundamental_ratio(gate, current, vg0, amplitudes):
    """I1(A) / (A slope) for each amplitude; 1 at small swing."""
    slope = float(np.interp(vg0 + 1e-3, gate, current) - np.interp(vg0 - 1e-3, gate, current)) / 2e-3
    if slope <= 0:
        raise MeasurementError("drain current does not rise with gate voltage at the operating point")
    theta = (np.arange(ANGLES) + 0.5) * 2.0 * math.pi / ANGLES
    ratios = []
    for amplitude in np.atleast_1d(amplitudes):
        if amplitude <= 0:
            ratios.append(1.0)
            continue
        swing = vg0 + amplitude * np.cos(theta)
        if swing.min() < gate[0] or swing.max() > gate[-1]:
            raise MeasurementError(f"a gate swing of {amplitude:.3f} V leaves the swept range")
        first = np.mean(np.interp(swing, gate, current) * np.cos(theta)) * 2.0
        ratios.append(first / (amplitude * slope))
    return np.array(ratios)


def compression_curve(amplifier, curves, gate_bias, carrier, pin_dbm):
    """Output power and gain at the carrier over input power (available, dBm).

    `curves` holds each stage's (gate, current at Vd0); `gate_bias` each Vg0.
    The sweep stops at the first input power that drives a gate past its DC
    sweep. Returns arrays pin_dbm, pout_dbm, gain_db and op1db_dbm (output
    power where the gain is 1 dB below its small-signal value; nan if the
    sweep ends first).
    """
    ratios = np.abs(gate_ratios(amplifier, carrier))
    linear_db = 20.0 * math.log10(abs(cascade(amplifier, [carrier])["s21"][0]))
    pin, pout, gain = [], [], []
    for power in np.atleast_1d(pin_dbm):
        source_peak = math.sqrt(8.0 * Z0 * 1e-3 * 10.0 ** (power / 10.0))
        kept = 1.0
        for index, (gate, current) in enumerate(curves):
            amplitude = source_peak * ratios[index] * kept
            if gate_bias[index] - amplitude < gate[0] or gate_bias[index] + amplitude > gate[-1]:
                break
            kept *= float(fundamental_ratio(gate, current, gate_bias[index], [amplitude])[0])
        else:
            pin.append(float(power))
            gain.append(linear_db + 20.0 * math.log10(kept))
            pout.append(power + gain[-1])
            continue
        break
    if len(gain) < 2:
        raise MeasurementError("the gate sweeps cover fewer than two input powers")
    gain = np.array(gain)
    pout = np.array(pout)
    drop = gain[0] - 1.0
    below = np.flatnonzero(gain <= drop)
    if len(below) == 0:
        op1db = float("nan")
    else:
        k = below[0]
        if k == 0:
            raise MeasurementError("the gain is already compressed at the lowest input power")
        fraction = (gain[k - 1] - drop) / (gain[k - 1] - gain[k])
        op1db = float(pout[k - 1] + fraction * (pout[k] - pout[k - 1]))
    return {"pin_dbm": np.array(pin), "pout_dbm": pout, "gain_db": gain, "op1db_dbm": op1db}
