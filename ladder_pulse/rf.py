# ----------------------------------------------------------------------------
# rf.py  Band figures, group delay and stability factor
# ----------------------------------------------------------------------------
import numpy as np

from ladder_pulse import MeasurementError

BAND = (3.1e9, 4.8e9)
MU_RANGE = (10e6, 30e9)
EDGE_TOLERANCE = 1e3


def db(values):
    return 20.0 * np.log10(np.abs(values))


def band_mask(frequency, band=BAND):
    """Points of the band, which must hold both edges as grid points."""
    frequency = np.asarray(frequency, dtype=float)
    for edge in band:
        if np.min(np.abs(frequency - edge)) > EDGE_TOLERANCE:
            raise MeasurementError(f"band edge {edge / 1e9:g} GHz is not on the frequency grid")
    return (frequency >= band[0] - EDGE_TOLERANCE) & (frequency <= band[1] + EDGE_TOLERANCE)


def unwrapped_phase(frequency, response):
    """Phase in radians, unwrapped on a grid fine enough to be unambiguous."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    phase = np.unwrap(np.angle(response))
    if np.any(np.abs(np.diff(phase)) > np.pi / 2):
        raise MeasurementError("phase moves more than 90 degrees between points: the grid is too coarse")
    return phase


def group_delay(frequency, response):
    """Group delay in seconds, -d(phase)/d(omega), by central differences."""
    phase = unwrapped_phase(frequency, response)
    return -np.gradient(phase, 2.0 * np.pi * np.asarray(frequency, dtype=float))


def transmission_figures(frequency, s21):
    """Band average, flatness and group-delay figures of one transmission."""
    inside = band_mask(frequency)
    s21_db = db(s21)[inside]
    delay = group_delay(frequency, s21)[inside]
    return {
        "s21_avg_db": float(np.mean(s21_db)),
        "flatness_db": float(np.max(s21_db) - np.min(s21_db)),
        "gd_var_ps": float((np.max(delay) - np.min(delay)) / 2.0 * 1e12),
        "gd_mean_ps": float(np.mean(delay) * 1e12),
    }


def band_figures(frequency, s):
    """Figures over the band of one two-port, s shaped (points, 2, 2)."""
    s = np.asarray(s)
    if s.shape != (len(frequency), 2, 2):
        raise MeasurementError(f"S-parameter array has shape {s.shape}")
    inside = band_mask(frequency)
    return {
        **transmission_figures(frequency, s[:, 1, 0]),
        "s11_max_db": float(np.max(db(s[:, 0, 0])[inside])),
        "s22_max_db": float(np.max(db(s[:, 1, 1])[inside])),
    }


def mu_factor(s):
    """Edwards-Sinsky mu at every point; above 1 is unconditionally stable."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def worst(values, pick):
    """The worse of several runs' figures: pick is max or min."""
    values = list(values)
    if not values:
        raise MeasurementError("no figure to pick from")
    if any(not np.isfinite(value) for value in values):
        raise MeasurementError("a figure is not finite")
    return pick(values)
