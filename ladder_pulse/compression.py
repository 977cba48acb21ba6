# ----------------------------------------------------------------------------
# compression.py  Output 1 dB compression point
# ----------------------------------------------------------------------------
import numpy as np

from ladder_pulse import MeasurementError


def op1db(input_dbm, output_dbm):
    """Output power where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the gain at the lowest input power, so the sweep
    must start well below compression.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or input_dbm.ndim != 1 or len(input_dbm) < 3:
        raise MeasurementError("need three or more input and output powers, paired")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise MeasurementError("a power is not finite")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input powers must rise")

    gain = output_dbm - input_dbm
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasurementError(f"gain falls only {gain[0] - gain.min():.2f} dB over the sweep")
    index = below[0]
    if index == 0:
        raise MeasurementError("the sweep starts in compression")
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    input_point = input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])
    return float(input_point + target)
