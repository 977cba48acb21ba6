# ----------------------------------------------------------------------------
# detector.py  Gain read from the envelope detector
# ----------------------------------------------------------------------------
import csv

import numpy as np

from ladder_pulse import MeasurementError

CURVE_COLUMNS = ("difference_mv", "output_dbm")
TEST_CURVE_COLUMNS = ("difference_mv", "sense_dbv")


def read_curve(path, columns=CURVE_COLUMNS):
    """A conversion curve: detector-minus-replica voltage to output power, or
    to the SENSE amplitude for the test block's own curve."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not rows or tuple(rows[0]) != tuple(columns):
        raise MeasurementError(f"{path}: header must be {','.join(columns)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 3:
        raise MeasurementError(f"{path}: needs three or more rows of two values")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
        raise MeasurementError(f"{path}: the curve must rise in both columns")
    return table


def output_dbm(curve, difference_v):
    """Output power (or SENSE level) read through the curve; a reading
    outside it fails."""
    difference_mv = difference_v * 1e3
    if not np.isfinite(difference_mv):
        raise MeasurementError("the difference voltage is not finite")
    low, high = curve[0, 0], curve[-1, 0]
    if not low <= difference_mv <= high:
        raise MeasurementError(f"{difference_mv:.1f} mV lies outside the curve ({low:g} to {high:g} mV)")
    return float(np.interp(difference_mv, curve[:, 0], curve[:, 1]))


def gain_error_db(curve, difference_v, input_dbm, s21_db):
    """Absolute difference between the detector's gain reading and S21."""
    reading = output_dbm(curve, difference_v) - input_dbm
    return abs(reading - s21_db), reading


def sense_error_db(curve, difference_v, amplitude_v):
    """SENSE amplitude read through the test block's curve against the
    applied amplitude, in dB (positive when the reading is high)."""
    if not np.isfinite(amplitude_v) or amplitude_v <= 0:
        raise MeasurementError(f"the applied amplitude {amplitude_v} V is not positive")
    reading_dbv = output_dbm(curve, difference_v)
    return reading_dbv - 20.0 * np.log10(amplitude_v), 10.0 ** (reading_dbv / 20.0)
