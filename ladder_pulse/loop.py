# ----------------------------------------------------------------------------
# loop.py  Loop gain by double injection, and its margins
# ----------------------------------------------------------------------------
"""Loop gain from a voltage and a current injection at one break point.

The break lies between the return side (the node that drives the break)
and the forward side (the node the loop goes on from). With the voltage
injected, Tv = -v_return / v_forward; with the current injected into the
forward side, Ti = -i_return / i_forward. Then T = (Tv Ti - 1) / (Tv + Ti + 2),
which is Tian's result, and negative feedback has T > 0 where it is large.
"""

import numpy as np

from ladder_pulse import MeasurementError

NO_CROSSING_DEG = 180.0


def loop_gain(v_return, v_forward, i_return, i_forward):
    v_return, v_forward = np.asarray(v_return), np.asarray(v_forward)
    i_return, i_forward = np.asarray(i_return), np.asarray(i_forward)
    if not (v_return.shape == v_forward.shape == i_return.shape == i_forward.shape):
        raise MeasurementError("injection records differ in length")
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasurementError("a forward-side record is zero")
    tv = -v_return / v_forward
    ti = -i_return / i_forward
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(frequency, gain):
    """Phase margin in degrees and gain margin in dB of a loop gain T.

    A loop whose |T| never reaches 1 has no crossing: its phase margin is
    given as 180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if len(frequency) != len(gain) or len(frequency) < 3:
        raise MeasurementError("need three or more loop-gain points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("a loop-gain point is not finite")

    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.angle(gain))
    phase_margin = NO_CROSSING_DEG
    for index in np.nonzero((magnitude_db[:-1] >= 0) != (magnitude_db[1:] >= 0))[0]:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        step = (phase[index + 1] - phase[index] + 180.0) % 360.0 - 180.0
        crossing = phase[index] + fraction * step
        margin = 180.0 - abs((crossing + 180.0) % 360.0 - 180.0)
        phase_margin = min(phase_margin, margin)

    # phase of -T near zero is where T = -|T|: the gain margin is -|T| there in dB
    flipped = (phase + 360.0) % 360.0 - 180.0
    gain_margin = np.inf
    for index in np.nonzero(np.sign(flipped[:-1]) != np.sign(flipped[1:]))[0]:
        if abs(flipped[index] - flipped[index + 1]) > 180.0:
            continue
        fraction = flipped[index] / (flipped[index] - flipped[index + 1])
        level = magnitude_db[index] + fraction * (magnitude_db[index + 1] - magnitude_db[index])
        gain_margin = min(gain_margin, -level)
    return float(phase_margin), float(gain_margin), float(np.max(magnitude_db))
