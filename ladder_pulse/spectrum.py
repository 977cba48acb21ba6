# ----------------------------------------------------------------------------
# spectrum.py  Tone amplitudes on a coherent window
# ----------------------------------------------------------------------------
import numpy as np

from ladder_pulse import MeasurementError

COHERENCE_TOLERANCE = 1e-6


def uniform(time, values, start, length, points):
    """Resample a transient's output on `points` uniform steps over one window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value columns differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise MeasurementError(
            f"window {start:g} to {start + length:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = start + length * np.arange(points) / points
    return np.interp(grid, time, values)


def tone(samples, length, frequency):
    """Complex amplitude of one tone; the window must hold whole periods of it."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE * max(1.0, cycles):
        raise MeasurementError(f"{frequency:g} Hz is not coherent with a {length:g} s window")
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if frequency * 2 >= points / length:
        raise MeasurementError(f"{frequency:g} Hz is above half the sample rate")
    phase = np.exp(-2j * np.pi * round(cycles) * np.arange(points) / points)
    return 2.0 * np.sum(samples * phase) / points


def sidebands_dbc(samples, length, carrier, offset):
    """Lower and upper sideband at carrier -/+ offset, in dB below the carrier."""
    reference = abs(tone(samples, length, carrier))
    if reference == 0:
        raise MeasurementError("no carrier in the window")
    lower = abs(tone(samples, length, carrier - offset))
    upper = abs(tone(samples, length, carrier + offset))
    floor = 1e-30
    return (20 * np.log10(max(lower, floor) / reference), 20 * np.log10(max(upper, floor) / reference))
