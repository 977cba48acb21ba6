# ----------------------------------------------------------------------------
# pulse.py  Pulse gain, fidelity and quiet output power
# ----------------------------------------------------------------------------
import numpy as np

from ladder_pulse import MeasurementError
from ladder_pulse.spectrum import uniform

QUIET_LIMIT_DBM = -60.0


def dbm(power_watt):
    if power_watt <= 0:
        return -300.0
    return 10.0 * np.log10(power_watt / 1e-3)


def window_samples(time, values, window, step):
    start, stop = window
    if stop <= start:
        raise MeasurementError(f"window {window} is empty")
    points = int(round((stop - start) / step))
    return uniform(time, values, start, stop - start, points)


def quiet_power(time, output, window, step, load=50.0):
    """Mean output power in watts over a window with no input."""
    samples = window_samples(time, output, window, step)
    return float(np.mean(samples ** 2) / load)


def fidelity(source, output):
    """Peak of the normalised cross-correlation of two equal-rate records."""
    source = np.asarray(source, dtype=float) - np.mean(source)
    output = np.asarray(output, dtype=float) - np.mean(output)
    norm = np.sqrt(np.sum(source ** 2) * np.sum(output ** 2))
    if norm == 0:
        raise MeasurementError("a record is flat, so fidelity is undefined")
    return float(np.max(np.abs(np.correlate(output, source, mode="full"))) / norm)


def pulse_figures(time, source, output, pulse_window, quiet_window, step,
                  source_resistance=50.0, load=50.0, quiet_limit_dbm=QUIET_LIMIT_DBM):
    """Pulse gain in dB (output over available input energy), fidelity and quiet power.

    `source` is the open-circuit voltage of the bench generator. The energy
    that the output carries with no input is taken off the pulse energy, and
    a quiet output above `quiet_limit_dbm` (an oscillation) fails.
    """
    quiet = quiet_power(time, output, quiet_window, step, load)
    quiet_dbm = dbm(quiet)
    if quiet_dbm > quiet_limit_dbm:
        raise MeasurementError(
            f"quiet output {quiet_dbm:.1f} dBm is above {quiet_limit_dbm:g} dBm: the amplifier is not quiet")

    drive = window_samples(time, source, pulse_window, step)
    response = window_samples(time, output, pulse_window, step)
    duration = pulse_window[1] - pulse_window[0]
    available = np.sum(drive ** 2) * step / (4.0 * source_resistance)
    delivered = np.sum(response ** 2) * step / load - quiet * duration
    if available <= 0:
        raise MeasurementError("no input pulse in the window")
    if delivered <= 0:
        raise MeasurementError("no output pulse above the quiet level")
    return {
        "pulse_gain_db": float(10.0 * np.log10(delivered / available)),
        "fidelity": fidelity(drive, response),
        "quiet_out_dbm": float(quiet_dbm),
    }
